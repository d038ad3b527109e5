magic
tech sky130A
magscale 1 2
timestamp 1798086079
<< checkpaint >>
rect -1260 -1260 2760 1360
<< psubdiff >>
rect 0 67 1500 100
rect 0 33 50 67
rect 1450 33 1500 67
rect 0 0 1500 33
<< psubdiffcont >>
rect 50 33 1450 67
<< locali >>
rect 0 67 1500 100
rect 0 33 50 67
rect 1450 33 1500 67
rect 0 0 1500 33
<< viali >>
rect 50 33 1450 67
<< metal1 >>
rect 0 67 1500 100
rect 0 33 50 67
rect 1450 33 1500 67
rect 0 0 1500 33
<< labels >>
rlabel metal1 0 0 1500 100 0 VSS
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 1500 100
<< end >>
