# Test case of tests/budget.test: measured figures (the sensing core of both chips, as the committed file)
dict create \
    chip_a [dict create \
        core [list 0.067 "sigma of Delta V_EB at 25 C, 40 samples (test case)" "test case"]] \
    chip_b [dict create \
        core [list 0.079 "sigma of Delta V_EB at 25 C, 40 samples (test case)" "test case"]]
