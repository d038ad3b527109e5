# Bad spec for tests: the spec written as TOML, not as a Tcl dict.
chip = "chip_a"
m_r = 0.0833333
default_gain = 3
