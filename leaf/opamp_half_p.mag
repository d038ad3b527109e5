magic
tech sky130A
magscale 1 2
timestamp 1798090420
<< checkpaint >>
rect -1260 -1260 1986 3530
<< nwell >>
rect 0 1530 726 2270
rect 127 736 599 1276
<< nmos >>
rect 163 211 563 611
<< pmoslvt >>
rect 163 1623 563 2023
rect 163 829 563 1029
<< ndiff >>
rect 163 657 563 668
rect 163 623 179 657
rect 547 623 563 657
rect 163 611 563 623
rect 163 200 563 211
rect 163 166 179 200
rect 547 166 563 200
rect 163 154 563 166
<< pdiff >>
rect 163 2069 563 2080
rect 163 2034 179 2069
rect 547 2034 563 2069
rect 163 2023 563 2034
rect 163 1611 563 1623
rect 163 1577 179 1611
rect 547 1577 563 1611
rect 163 1566 563 1577
rect 163 1075 563 1086
rect 163 1041 179 1075
rect 547 1041 563 1075
rect 163 1029 563 1041
rect 163 817 563 829
rect 163 783 179 817
rect 547 783 563 817
rect 163 772 563 783
<< ndiffc >>
rect 179 623 547 657
rect 179 166 547 200
<< pdiffc >>
rect 179 2034 547 2069
rect 179 1577 547 1611
rect 179 1041 547 1075
rect 179 783 547 817
<< psubdiff >>
rect 0 67 726 100
rect 0 33 50 67
rect 676 33 726 67
rect 0 0 726 33
<< nsubdiff >>
rect 64 2201 662 2234
rect 64 2167 97 2201
rect 629 2167 662 2201
rect 64 2134 662 2167
rect 163 1207 563 1240
rect 163 1173 196 1207
rect 530 1173 563 1207
rect 163 1140 563 1173
<< psubdiffcont >>
rect 50 33 676 67
<< nsubdiffcont >>
rect 97 2167 629 2201
rect 196 1173 530 1207
<< poly >>
rect 137 1623 163 2023
rect 563 2003 660 2023
rect 563 1643 610 2003
rect 644 1643 660 2003
rect 563 1623 660 1643
rect 137 829 163 1029
rect 563 1009 660 1029
rect 563 849 610 1009
rect 644 849 660 1009
rect 563 829 660 849
rect 137 211 163 611
rect 563 591 660 611
rect 563 231 610 591
rect 644 231 660 591
rect 563 211 660 231
<< polycont >>
rect 610 1643 644 2003
rect 610 849 644 1009
rect 610 231 644 591
<< locali >>
rect 0 2201 726 2234
rect 0 2167 50 2201
rect 676 2167 726 2201
rect 0 2134 726 2167
rect 163 2069 563 2134
rect 163 2034 179 2069
rect 547 2034 563 2069
rect 610 2003 644 2023
rect 610 1623 644 1643
rect 163 1577 175 1611
rect 547 1577 563 1611
rect 163 1207 563 1577
rect 163 1173 196 1207
rect 530 1173 563 1207
rect 163 1075 563 1173
rect 163 1041 175 1075
rect 547 1041 563 1075
rect 610 1009 644 1029
rect 610 829 644 849
rect 163 783 175 817
rect 547 783 563 817
rect 163 657 563 783
rect 163 623 175 657
rect 547 623 563 657
rect 610 591 644 611
rect 610 211 644 231
rect 163 166 179 200
rect 547 166 563 200
rect 163 100 563 166
rect 0 67 726 100
rect 0 33 50 67
rect 676 33 726 67
rect 0 0 726 33
<< viali >>
rect 50 2167 97 2201
rect 97 2167 629 2201
rect 629 2167 676 2201
rect 610 1643 644 2003
rect 175 1577 179 1611
rect 179 1577 530 1611
rect 175 1041 179 1075
rect 179 1041 530 1075
rect 610 849 644 1009
rect 175 783 179 817
rect 179 783 530 817
rect 175 623 179 657
rect 179 623 530 657
rect 610 231 644 591
rect 50 33 676 67
<< metal1 >>
rect 0 2201 726 2234
rect 0 2167 50 2201
rect 676 2167 726 2201
rect 0 2134 726 2167
rect 570 2003 650 2015
rect 570 1643 610 2003
rect 644 1643 650 2003
rect 570 1631 650 1643
rect 163 1611 542 1624
rect 163 1577 175 1611
rect 530 1577 542 1611
rect 163 1075 542 1577
rect 163 1041 175 1075
rect 530 1041 542 1075
rect 163 1029 542 1041
rect 570 1009 650 1021
rect 570 849 610 1009
rect 644 849 650 1009
rect 570 837 650 849
rect 163 817 542 829
rect 163 783 175 817
rect 530 783 542 817
rect 163 657 542 783
rect 163 623 175 657
rect 530 623 542 657
rect 163 611 542 623
rect 570 591 650 603
rect 570 231 610 591
rect 644 231 650 591
rect 570 219 650 231
rect 0 67 726 100
rect 0 33 50 67
rect 676 33 726 67
rect 0 0 726 33
<< labels >>
rlabel metal1 0 0 726 100 0 VSS
port 7 nsew
rlabel metal1 570 219 650 603 0 LG
port 3 nsew
rlabel metal1 570 837 650 1021 0 G
port 1 nsew
rlabel metal1 0 2134 726 2234 0 VDD
port 6 nsew
rlabel metal1 570 1631 650 2015 0 TG
port 5 nsew
rlabel metal1 163 611 542 829 0 D
port 2 nsew
rlabel metal1 163 1029 542 1624 0 S
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 726 2270
<< end >>
