* Test case of tests/study_area.test: a cell of two halves a side and a bias leaf
.subckt opamp_r1 INP INN OUT IB VDD VSS
xh_s0 VDD VSS VDD VDD VDD VSS VDD VSS VDD VSS opamp_half_p
xbias IB PB CN CP VDD VSS opamp_bias
.ends opamp_r1
