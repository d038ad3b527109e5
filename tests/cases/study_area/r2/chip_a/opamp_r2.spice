* Test case of tests/study_area.test: a cell naming a leaf that no schematic holds
.subckt opamp_r2 INP INN OUT IB VDD VSS
xh_s0 VDD VSS VDD VDD VDD VSS VDD VSS VDD VSS opamp_half_nokit
.ends opamp_r2
