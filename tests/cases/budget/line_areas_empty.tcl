# Test case of tests/budget.test: no op-amp area at its line (every drawn op-amp cell stands in the area rows).
dict create
