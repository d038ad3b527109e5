# Inputs of tests/mismatch.test

The tables are written by hand (with a few lines of arithmetic: sigma_dvgs_mV =
a_mV_um / sqrt(w_um l_um), rounded to 5 and 4 decimals); no simulation made them.
Every garbled file is `hand.csv` with one defect; the error each must raise is in
the test that reads it (mismatch-2.x).

| file | what it holds |
|---|---|
| hand.csv | good; nfet_01v8 a = 7, 5, 1 mV um at 2/1, 10/10, 20/20 with 50, 100, 50 samples (A = 5); pfet_01v8 a = 11, 7, 5, 1 at 2/1, 10/10, 20/20, 4/20, 200 samples each (A = 7) |
| hand_swapped.csv | good; the same a values at the sizes in reverse (the largest a at the largest area), rows in reverse order (A = 5 and 7 again) |
| hand_weighted.csv | good; nfet_01v8 only, a = 7, 5, 1 with 200, 100, 100 samples (A = sqrt 31) |
| missing_header.csv | no header line |
| missing_column.csv | no samples column |
| non_numeric.csv | sigma_dvgs_mV `0.5OOOO` (letters O) on line 4 |
| nan_value.csv | sigma_dvgs_mV `nan` on line 7 |
| negative_value.csv | sigma_dvgs_mV -0.25 on line 8 |
| zero_value.csv | sigma_dvgs_mV 0 on line 5 |
| zero_samples.csv | samples 0 on line 3 |
| short_row.csv | five fields on line 6 |
| two_sizes.csv | nfet_01v8 at two sizes only (first row line 3) |
| a_mismatch.csv | a_mV_um 5.5 on line 4, where sigma x sqrt(W L) is 5.0 |
| duplicate_size.csv | pfet_01v8 at 2/1 twice (the second on line 7) |
| nfet_pair_offset.sp | the second simulation: ngspice deck of ten nfet_01v8 differential pairs, W/L 8/8 um, at 0.5 uA a side, each nulled by a high-gain loop; 30 fixed seeds; prints sigma_offset_mV (mismatch-5.1) |
