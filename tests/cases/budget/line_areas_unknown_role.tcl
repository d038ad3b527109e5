# Test case of tests/budget.test: a role that is not an op-amp role of the sensor.
dict create chip_a [dict create a4 [list 1500 "test" "test run"]]
