# Bad sizes file for tests: no r2_parallel.
dict create \
    chip                   chip_a \
    m_r                    0.0833333333333 \
    gain                   3 \
    vdd_V                  1.8 \
    vbias_V                0.3 \
    pnp_units_per_branch   4 \
    r1_series              16 \
    r1_parallel            1 \
    r2_series              11
