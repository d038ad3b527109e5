# Test case of tests/budget.test: an area without its run.
dict create chip_a [dict create la [list 1500 "test area" ""]]
