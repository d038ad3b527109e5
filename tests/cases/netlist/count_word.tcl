# Bad sizes file for tests: r1_series written as a word.
dict create \
    chip                   chip_a \
    m_r                    0.0833333333333 \
    gain                   3 \
    vdd_V                  1.8 \
    vbias_V                0.3 \
    pnp_units_per_branch   4 \
    r1_series              sixteen \
    r1_parallel            1 \
    r2_series              11 \
    r2_parallel            8
