magic
tech sky130A
magscale 1 2
timestamp 1798094145
<< checkpaint >>
rect -1260 -1260 2424 3656
<< nwell >>
rect 0 1196 1164 2396
<< nmos >>
rect 132 671 532 871
rect 632 671 1032 1071
rect 132 211 532 611
rect 632 211 1032 611
<< pmoslvt >>
rect 132 1749 532 2149
rect 632 1749 1032 2149
rect 632 1289 1032 1689
<< ndiff >>
rect 632 1117 1032 1128
rect 632 1083 648 1117
rect 1016 1083 1032 1117
rect 632 1071 1032 1083
rect 132 916 532 928
rect 132 882 148 916
rect 516 882 532 916
rect 132 871 532 882
rect 132 658 532 671
rect 132 624 148 658
rect 516 624 532 658
rect 132 611 532 624
rect 632 611 1032 671
rect 132 200 532 211
rect 132 166 148 200
rect 516 166 532 200
rect 132 154 532 166
rect 632 200 1032 211
rect 632 166 648 200
rect 1016 166 1032 200
rect 632 154 1032 166
<< pdiff >>
rect 132 2195 532 2206
rect 132 2161 148 2195
rect 516 2161 532 2195
rect 132 2149 532 2161
rect 632 2195 1032 2206
rect 632 2161 648 2195
rect 1016 2161 1032 2195
rect 632 2149 1032 2161
rect 132 1736 532 1749
rect 132 1702 148 1736
rect 516 1702 532 1736
rect 132 1689 532 1702
rect 632 1736 1032 1749
rect 632 1702 648 1736
rect 1016 1702 1032 1736
rect 632 1689 1032 1702
rect 632 1278 1032 1289
rect 632 1244 648 1278
rect 1016 1244 1032 1278
rect 632 1232 1032 1244
<< ndiffc >>
rect 648 1083 1016 1117
rect 148 882 516 916
rect 148 624 516 658
rect 148 166 516 200
rect 648 166 1016 200
<< pdiffc >>
rect 148 2161 516 2195
rect 648 2161 1016 2195
rect 148 1702 516 1736
rect 648 1702 1016 1736
rect 648 1244 1016 1278
<< psubdiff >>
rect 0 67 1164 100
rect 0 33 50 67
rect 1114 33 1164 67
rect 0 0 1164 33
<< nsubdiff >>
rect 64 2327 1100 2360
rect 64 2293 97 2327
rect 1067 2293 1100 2327
rect 64 2260 1100 2293
<< psubdiffcont >>
rect 50 33 1114 67
<< nsubdiffcont >>
rect 97 2293 1067 2327
<< poly >>
rect 35 2129 132 2149
rect 35 1769 51 2129
rect 85 1769 132 2129
rect 35 1749 132 1769
rect 532 1749 632 2149
rect 1032 1749 1058 2149
rect 606 1289 632 1689
rect 1032 1669 1129 1689
rect 1032 1309 1079 1669
rect 1113 1309 1129 1669
rect 1032 1289 1129 1309
rect 35 851 132 871
rect 35 691 51 851
rect 85 691 132 851
rect 35 671 132 691
rect 532 671 558 871
rect 606 671 632 1071
rect 1032 1051 1129 1071
rect 1032 691 1079 1051
rect 1113 691 1129 1051
rect 1032 671 1129 691
rect 35 591 132 611
rect 35 231 51 591
rect 85 231 132 591
rect 35 211 132 231
rect 532 211 558 611
rect 606 211 632 611
rect 1032 591 1129 611
rect 1032 231 1079 591
rect 1113 231 1129 591
rect 1032 211 1129 231
<< polycont >>
rect 51 1769 85 2129
rect 1079 1309 1113 1669
rect 51 691 85 851
rect 1079 691 1113 1051
rect 51 231 85 591
rect 1079 231 1113 591
<< locali >>
rect 0 2327 1164 2360
rect 0 2293 50 2327
rect 1114 2293 1164 2327
rect 0 2260 1164 2293
rect 132 2195 532 2260
rect 132 2161 148 2195
rect 516 2161 532 2195
rect 632 2195 1032 2260
rect 632 2161 648 2195
rect 1016 2161 1032 2195
rect 51 2129 85 2149
rect 51 1749 85 1769
rect 132 1702 148 1736
rect 516 1702 648 1736
rect 1016 1702 1032 1736
rect 132 916 532 1702
rect 1079 1669 1113 1689
rect 1079 1289 1113 1309
rect 632 1244 644 1278
rect 1016 1244 1032 1278
rect 632 1117 1032 1244
rect 632 1083 644 1117
rect 1016 1083 1032 1117
rect 132 882 148 916
rect 516 882 532 916
rect 1079 1051 1113 1071
rect 51 851 85 871
rect 51 671 85 691
rect 1079 671 1113 691
rect 132 624 148 658
rect 520 624 532 658
rect 51 591 85 611
rect 51 211 85 231
rect 1079 591 1113 611
rect 1079 211 1113 231
rect 132 166 148 200
rect 516 166 532 200
rect 132 100 532 166
rect 632 166 648 200
rect 1016 166 1032 200
rect 632 100 1032 166
rect 0 67 1164 100
rect 0 33 50 67
rect 1114 33 1164 67
rect 0 0 1164 33
<< viali >>
rect 50 2293 97 2327
rect 97 2293 1067 2327
rect 1067 2293 1114 2327
rect 51 1769 85 2129
rect 1079 1309 1113 1669
rect 644 1244 648 1278
rect 648 1244 999 1278
rect 644 1083 648 1117
rect 648 1083 999 1117
rect 51 691 85 851
rect 1079 691 1113 1051
rect 165 624 516 658
rect 516 624 520 658
rect 51 231 85 591
rect 1079 231 1113 591
rect 50 33 1114 67
<< metal1 >>
rect 0 2327 1164 2360
rect 0 2293 50 2327
rect 1114 2293 1164 2327
rect 0 2260 1164 2293
rect 45 2129 125 2141
rect 45 1769 51 2129
rect 85 1769 125 2129
rect 45 1757 125 1769
rect 1039 1669 1119 1681
rect 1039 1309 1079 1669
rect 1113 1309 1119 1669
rect 1039 1297 1119 1309
rect 632 1278 1011 1290
rect 632 1244 644 1278
rect 999 1244 1011 1278
rect 632 1117 1011 1244
rect 632 1083 644 1117
rect 999 1083 1011 1117
rect 632 1071 1011 1083
rect 1039 1051 1119 1063
rect 45 851 125 882
rect 45 691 51 851
rect 85 691 125 851
rect 45 679 125 691
rect 1039 691 1079 1051
rect 1113 691 1119 1051
rect 153 658 532 681
rect 1039 679 1119 691
rect 153 624 165 658
rect 520 624 532 658
rect 45 591 125 603
rect 153 601 532 624
rect 45 231 51 591
rect 85 231 125 591
rect 45 219 125 231
rect 1039 591 1119 603
rect 1039 231 1079 591
rect 1113 231 1119 591
rect 1039 219 1119 231
rect 0 67 1164 100
rect 0 33 50 67
rect 1114 33 1164 67
rect 0 0 1164 33
<< labels >>
rlabel metal1 0 0 1164 100 0 VSS
port 10 nsew
rlabel metal1 0 2260 1164 2360 0 VDD
port 9 nsew
rlabel metal1 45 219 125 603 0 TG
port 5 nsew
rlabel metal1 45 679 125 882 0 G
port 1 nsew
rlabel metal1 45 1757 125 2141 0 PB
port 6 nsew
rlabel metal1 1039 219 1119 603 0 XM
port 3 nsew
rlabel metal1 1039 679 1119 1063 0 CN
port 8 nsew
rlabel metal1 1039 1297 1119 1681 0 CP
port 7 nsew
rlabel metal1 632 1071 1011 1290 0 X
port 2 nsew
rlabel metal1 153 601 532 681 0 S
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1164 2396
<< end >>
