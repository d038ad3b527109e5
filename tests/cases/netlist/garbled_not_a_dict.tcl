# Bad sizes file for tests: TOML-like text, not a Tcl dict.
[sizes]
chip = "chip_a"
r1_series = 16
r1_parallel = 1
r2_series = 11
r2_parallel = 8
pnp_units_per_branch = 4
