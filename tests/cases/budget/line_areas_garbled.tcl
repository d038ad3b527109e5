# Test case of tests/budget.test: a garbled line-areas file (an unclosed bracket).
dict create chip_a [dict create la [list 1500 "x" "y"]
