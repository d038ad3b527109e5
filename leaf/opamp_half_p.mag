magic
tech sky130A
magscale 1 2
timestamp 1798213462
<< checkpaint >>
rect -1260 -1260 2459 4081
<< nwell >>
rect 0 1533 1199 2821
rect 127 739 599 1279
<< nmos >>
rect 667 671 1067 1071
rect 163 211 563 611
rect 667 211 1067 611
<< pmos >>
rect 667 2174 1067 2574
<< pmoslvt >>
rect 163 2174 563 2574
rect 667 1626 1067 2026
rect 163 832 563 1032
<< ndiff >>
rect 667 1117 1067 1128
rect 667 1083 683 1117
rect 1051 1083 1067 1117
rect 667 1071 1067 1083
rect 163 658 563 671
rect 163 624 179 658
rect 547 624 563 658
rect 163 611 563 624
rect 667 658 1067 671
rect 667 624 683 658
rect 1051 624 1067 658
rect 667 611 1067 624
rect 163 200 563 211
rect 163 166 179 200
rect 547 166 563 200
rect 163 154 563 166
rect 667 200 1067 211
rect 667 166 683 200
rect 1051 166 1067 200
rect 667 154 1067 166
<< pdiff >>
rect 163 2620 563 2631
rect 163 2585 179 2620
rect 547 2585 563 2620
rect 163 2574 563 2585
rect 667 2620 1067 2631
rect 667 2585 683 2620
rect 1051 2585 1067 2620
rect 667 2574 1067 2585
rect 163 2163 563 2174
rect 163 2128 179 2163
rect 547 2128 563 2163
rect 163 2117 563 2128
rect 667 2026 1067 2174
rect 667 1615 1067 1626
rect 667 1580 683 1615
rect 1051 1580 1067 1615
rect 667 1569 1067 1580
rect 163 1078 563 1089
rect 163 1044 179 1078
rect 547 1044 563 1078
rect 163 1032 563 1044
rect 163 821 563 832
rect 163 787 179 821
rect 547 787 563 821
rect 163 775 563 787
<< ndiffc >>
rect 683 1083 1051 1117
rect 179 624 547 658
rect 683 624 1051 658
rect 179 166 547 200
rect 683 166 1051 200
<< pdiffc >>
rect 179 2585 547 2620
rect 683 2585 1051 2620
rect 179 2128 547 2163
rect 683 1580 1051 1615
rect 179 1044 547 1078
rect 179 787 547 821
<< psubdiff >>
rect 0 67 1199 100
rect 0 33 50 67
rect 1149 33 1199 67
rect 0 0 1199 33
<< nsubdiff >>
rect 64 2752 1135 2785
rect 64 2718 97 2752
rect 1102 2718 1135 2752
rect 64 2685 1135 2718
rect 163 1210 533 1243
rect 163 1176 196 1210
rect 500 1176 533 1210
rect 163 1143 533 1176
<< psubdiffcont >>
rect 50 33 1149 67
<< nsubdiffcont >>
rect 97 2718 1102 2752
rect 196 1176 500 1210
<< poly >>
rect 66 2554 163 2574
rect 66 2194 82 2554
rect 116 2194 163 2554
rect 66 2174 163 2194
rect 563 2174 589 2574
rect 641 2174 667 2574
rect 1067 2554 1164 2574
rect 1067 2194 1114 2554
rect 1148 2194 1164 2554
rect 1067 2174 1164 2194
rect 641 1626 667 2026
rect 1067 2006 1164 2026
rect 1067 1646 1114 2006
rect 1148 1646 1164 2006
rect 1067 1626 1164 1646
rect 66 1012 163 1032
rect 66 852 82 1012
rect 116 852 163 1012
rect 66 832 163 852
rect 563 832 589 1032
rect 641 671 667 1071
rect 1067 1051 1164 1071
rect 1067 691 1114 1051
rect 1148 691 1164 1051
rect 1067 671 1164 691
rect 66 591 163 611
rect 66 231 82 591
rect 116 231 163 591
rect 66 211 163 231
rect 563 211 667 611
rect 1067 211 1093 611
<< polycont >>
rect 82 2194 116 2554
rect 1114 2194 1148 2554
rect 1114 1646 1148 2006
rect 82 852 116 1012
rect 1114 691 1148 1051
rect 82 231 116 591
<< locali >>
rect 0 2752 1199 2785
rect 0 2718 50 2752
rect 1149 2718 1199 2752
rect 0 2685 1199 2718
rect 163 2620 563 2685
rect 163 2585 179 2620
rect 547 2585 563 2620
rect 667 2620 1067 2685
rect 667 2585 683 2620
rect 1051 2585 1067 2620
rect 82 2554 116 2574
rect 82 2174 116 2194
rect 1114 2554 1148 2574
rect 1114 2174 1148 2194
rect 163 2128 179 2163
rect 547 2128 563 2163
rect 163 1210 563 2128
rect 1114 2006 1148 2026
rect 1114 1626 1148 1646
rect 163 1176 196 1210
rect 500 1176 563 1210
rect 163 1078 563 1176
rect 667 1580 683 1615
rect 1051 1580 1067 1615
rect 667 1117 1067 1580
rect 667 1083 679 1117
rect 1051 1083 1067 1117
rect 163 1044 179 1078
rect 551 1044 563 1078
rect 1114 1051 1148 1071
rect 82 1012 116 1032
rect 82 832 116 852
rect 163 787 179 821
rect 547 787 563 821
rect 163 658 563 787
rect 1114 671 1148 691
rect 163 624 179 658
rect 547 624 683 658
rect 1051 624 1067 658
rect 82 591 116 611
rect 82 211 116 231
rect 163 166 179 200
rect 547 166 563 200
rect 163 100 563 166
rect 667 166 683 200
rect 1051 166 1067 200
rect 667 100 1067 166
rect 0 67 1199 100
rect 0 33 50 67
rect 1149 33 1199 67
rect 0 0 1199 33
<< viali >>
rect 50 2718 97 2752
rect 97 2718 1102 2752
rect 1102 2718 1149 2752
rect 82 2194 116 2554
rect 1114 2194 1148 2554
rect 1114 1646 1148 2006
rect 679 1083 683 1117
rect 683 1083 1034 1117
rect 196 1044 547 1078
rect 547 1044 551 1078
rect 82 852 116 1012
rect 1114 691 1148 1051
rect 82 231 116 591
rect 50 33 1149 67
<< metal1 >>
rect 0 2752 1199 2785
rect 0 2718 50 2752
rect 1149 2718 1199 2752
rect 0 2685 1199 2718
rect 76 2554 156 2566
rect 76 2194 82 2554
rect 116 2194 156 2554
rect 76 2178 156 2194
rect 1074 2554 1154 2566
rect 1074 2194 1114 2554
rect 1148 2194 1154 2554
rect 1074 2182 1154 2194
rect 1074 2006 1154 2018
rect 1074 1646 1114 2006
rect 1148 1646 1154 2006
rect 1074 1634 1154 1646
rect 667 1117 1046 1302
rect 184 1078 563 1102
rect 184 1044 196 1078
rect 551 1044 563 1078
rect 667 1083 679 1117
rect 1034 1083 1046 1117
rect 667 1060 1046 1083
rect 76 1012 156 1024
rect 184 1021 563 1044
rect 1074 1051 1154 1063
rect 76 852 82 1012
rect 116 852 156 1012
rect 76 840 156 852
rect 1074 691 1114 1051
rect 1148 691 1154 1051
rect 1074 679 1154 691
rect 76 591 156 603
rect 76 231 82 591
rect 116 231 156 591
rect 76 219 156 231
rect 0 67 1199 100
rect 0 33 50 67
rect 1149 33 1199 67
rect 0 0 1199 33
<< labels >>
rlabel metal1 0 0 1199 100 0 VSS
port 10 nsew
rlabel metal1 0 2685 1199 2785 0 VDD
port 9 nsew
rlabel metal1 76 219 156 603 0 NB
port 6 nsew
rlabel metal1 76 840 156 1024 0 G
port 1 nsew
rlabel metal1 76 2178 156 2566 0 TG
port 5 nsew
rlabel metal1 1074 679 1154 1063 0 CN
port 8 nsew
rlabel metal1 1074 1634 1154 2018 0 CP
port 7 nsew
rlabel metal1 1074 2182 1154 2566 0 XM
port 3 nsew
rlabel metal1 667 1060 1046 1302 0 X
port 2 nsew
rlabel metal1 184 1021 563 1102 0 S
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1199 2821
<< end >>
