# Test case of tests/budget.test: chip A just past the gate: a12 0.364508 mV input gives 1.546490 mV out, RSS 2.0005 mV with la 0.8257, a3 0.35 and the case's measured core (0.201 mV)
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
    a3_ib_uA     0.56 \
    la_offset_mV  0.8257 \
    a12_offset_mV 0.364508 \
    a3_offset_mV  0.35
