# Test case of tests/budget.test: a measured A1/A2 input offset of chip A, 0.2 mV, replaces the prediction
dict create \
    chip_a [dict create \
        a12 [list 0.2 "input-referred offset sigma of opamp_a12, 40 samples (test case)" "test case"]]
