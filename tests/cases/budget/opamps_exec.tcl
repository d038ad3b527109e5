# Test case of tests/budget.test: a counts file that runs a command the safe loader does not have
dict create \
    la_offset_mV  [exec echo 0.8257] \
    a12_offset_mV 0.3064 \
    a3_offset_mV  0.35
