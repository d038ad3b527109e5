magic
tech sky130A
timestamp 1798090421
<< checkpaint >>
rect -570 630 1718 1784
rect -630 -570 1718 630
rect -630 -630 630 -570
<< metal3 >>
rect 60 60 1088 1154
<< mimcap >>
rect 74 1132 1074 1140
rect 74 148 82 1132
rect 1066 148 1074 1132
rect 74 140 1074 148
<< mimcapcontact >>
rect 82 148 1066 1132
<< metal4 >>
rect 74 1132 1074 1140
rect 74 148 82 1132
rect 1066 148 1074 1132
rect 74 140 1074 148
<< labels >>
rlabel metal4 74 140 1074 1140 0 TOP
port 1 nsew
rlabel metal3 60 60 1088 140 0 BOT
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 1148 1214
<< end >>
