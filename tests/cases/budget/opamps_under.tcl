# Test case of tests/budget.test: chip A just under the gate: a12 0.364203 mV input, RSS 1.9995 mV (as opamps_past.tcl otherwise)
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
    a12_offset_mV 0.364203 \
    a3_offset_mV  0.35
