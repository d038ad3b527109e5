# Test case of tests/budget.test: a measured figure that names no run
dict create \
    chip_a [dict create \
        core [list 0.067 "sigma of Delta V_EB" ""]]
