# Bad spec dicts for tests/spec.test and tests/equations.test

Each file here must fail `oratrim::spec::load` (or, for `mr_not_whole.tcl`,
`oratrim::equations::sizes`). The error each one must raise is in the test
that reads it.

| file | what is wrong |
|---|---|
| garbled_not_a_dict.tcl | TOML-like text, not a Tcl dict |
| garbled_odd_length.tcl | last value is a list of 19 elements |
| garbled_syntax.tcl | unbalanced brace |
| garbled_exec.tcl | tries `exec` (must not run) |
| garbled_file_delete.tcl | tries `file delete` (must not run) |
| garbled_loop.tcl | tries an endless `while` loop |
| garbled_expr_power.tcl | `**` in expr (a huge integer power) |
| garbled_empty.tcl | empty: no keys |
| duplicate_key.tcl | m_r given twice |
| unknown_key.tcl | misspelled key `default_gian` |
| missing_key.tcl | no `fuse_blown_ohm` |
| mr_integer_division.tcl | `expr {1/12}` is 0 (integer division): m_r = 0 |
| mr_not_whole.tcl | m_r = 1/12.5: 1/m_r is not a whole number |
