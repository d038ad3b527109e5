# Spec dict of chip A: temperature sensor tsense_a and trim path trim4.
# Read by oratrim::spec::load in a safe child interpreter: the value of the
# last command is the dict. Only dict create, list and plain arithmetic in
# expr are available there. Units are in the key names.
dict create \
    chip            chip_a \
    m_r             [expr {1.0 / 12}] \
    default_gain    3 \
    gain_set        {1 3 5} \
    mb_set          {1 2 3 4} \
    vtop_ratio      [expr {1.0 / 6}] \
    vdd_V           {1.62 1.8 1.98} \
    temp_C          {-40 125} \
    fuse_intact_ohm 200.0 \
    fuse_blown_ohm  10000.0
