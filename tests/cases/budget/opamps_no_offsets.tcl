# Test case of tests/budget.test: the counts of today's op-amp sizing without the offset keys ROLE_offset_mV
dict create \
    la_k         2 \
    la_m         2 \
    la_c         9 \
    la_ib_uA     0.56 \
    a12_k        2 \
    a12_m        5 \
    a12_c        6 \
    a12_ib_uA    0.33 \
    a3_k         2 \
    a3_m         2 \
    a3_c         16 \
    a3_ib_uA     0.56
