* Test case of tests/study_area.test: a half whose pair line has no w=
.subckt opamp_half_p G X XM S TG NB CP CN VDD VSS
xmin F G S S sky130_fd_pr__pfet_01v8 l=7
.ends opamp_half_p
