# Char tables for tests/char.test, tests/size.test and tests/equations.test

Written by `tclsh tests/cases/char/make_cases.tcl` (from the repository root),
which uses no code of oratrim. The good tables hold hand-chosen excess values:
at each I_1 the excess in % is p + q (T + 40 C) / 165 K, and delta V_EB follows
from it. Every other file is `hand.csv` with one defect; the error each must
raise is in the test that reads it.

| file | what it holds |
|---|---|
| hand.csv | good; I_2/I_1 = 12; p, q = 1.40, 0.10 at 0.10 uA; 1.30, 0.10 at 0.125; 1.20, 0.20 at 0.15; 1.10, 0.20 at 0.175; 1.00, 0.40 at 0.20 |
| hand_ratio_12p5.csv | good, the same excess at I_2/I_1 = 12.5 |
| hand_ratio_16.csv | good, the same excess at I_2/I_1 = 16 |
| hand_ratio_1500.csv | good, the same excess at I_2/I_1 = 1500 (a ratio no finger count reaches) |
| garbled_number.csv | dvbe_mV `60.3O4` (a letter O) at 0.15 uA, 5 C (line 80) |
| garbled_fields.csv | four fields on that line |
| missing_column.csv | no excess_pct column |
| missing_header.csv | no header line |
| empty.csv | a comment only |
| wrong_grid_point.csv | the point 0.15 uA, 5 C left out |
| duplicate_point.csv | 0.15 uA, 0 C twice and 5 C left out |
| wrong_grid_i1.csv | I_1 0.12 uA in place of 0.125 uA |
| excess_mismatch.csv | excess_pct 0.01 over what dvbe_mV gives at 0.15 uA, 5 C |
| mixed_ratio.csv | the row of 0.15 uA, 5 C at I_2/I_1 = 16 |
