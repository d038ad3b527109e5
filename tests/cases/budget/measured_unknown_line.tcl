# Test case of tests/budget.test: a measured line that table 2.6 does not have
dict create \
    chip_a [dict create \
        pnp [list 0.067 "sigma of Delta V_EB" "test case"]]
