# Test case of tests/budget.test: an area of zero.
dict create chip_a [dict create la [list 0 "test" "test run"]]
