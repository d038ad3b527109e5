# Test case of tests/budget.test: a measured figure that is not a number
dict create \
    chip_a [dict create \
        core [list 0.o67 "sigma of Delta V_EB" "test case"]]
