# Bad sizes files for tests/netlist.test and tests/tile.test

Each file here stands in for `build/CHIP/sizes.tcl` and must be refused by
`oratrim::netlist::read_sizes` or by the netlist writer, with nothing
written. The tests copy a file into a scratch folder under `build/` (for
tile.test with the chip name replaced); the error each one must raise is in
the test that reads it.

| file | what is wrong |
|---|---|
| garbled_syntax.tcl | unbalanced brace |
| garbled_not_a_dict.tcl | TOML-like text, not a Tcl dict |
| garbled_odd_length.tcl | a list of 19 elements: r2_parallel has no value |
| garbled_exec.tcl | tries `exec` (must not run) |
| garbled_empty.tcl | empty: no keys |
| count_word.tcl | r1_series is the word `sixteen` |
| missing_key.tcl | no r2_parallel |
