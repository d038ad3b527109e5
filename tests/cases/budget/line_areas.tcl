# Test case of tests/budget.test: op-amp areas at their offset lines for chip A (hand figures, not a study's).
dict create \
    chip_a [dict create \
        la  [list 1500.5 "test area of la" "test run"] \
        a3  [list 5000 "test area of a3" "test run"]] \
    chip_b [dict create \
        a12 [list 4000 "test area of a12" "test run"]]
