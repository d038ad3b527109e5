# Bad spec for tests: tries to run a program; the loader must refuse it.
exec touch /tmp/oratrim-spec-test-exec-marker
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
