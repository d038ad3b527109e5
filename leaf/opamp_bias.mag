magic
tech sky130A
magscale 1 2
timestamp 1798094196
<< checkpaint >>
rect -1260 -1260 5194 3124
<< nwell >>
rect 0 1238 3934 1864
rect 2844 678 3934 1238
<< nmos >>
rect 137 714 537 1114
rect 597 714 997 1114
rect 1165 714 1565 1114
rect 137 154 3337 554
rect 3397 154 3797 554
<< pmoslvt >>
rect 137 1274 537 1674
rect 597 1274 3797 1674
rect 2937 714 3337 1114
rect 3397 714 3797 1114
<< ndiff >>
rect 80 1098 137 1114
rect 80 730 92 1098
rect 126 730 137 1098
rect 80 714 137 730
rect 537 1098 597 1114
rect 537 730 550 1098
rect 584 730 597 1098
rect 537 714 597 730
rect 997 1098 1054 1114
rect 997 730 1008 1098
rect 1042 730 1054 1098
rect 997 714 1054 730
rect 1108 1098 1165 1114
rect 1108 730 1120 1098
rect 1154 730 1165 1098
rect 1108 714 1165 730
rect 1565 1098 1622 1114
rect 1565 730 1576 1098
rect 1610 730 1622 1098
rect 1565 714 1622 730
rect 80 538 137 554
rect 80 170 92 538
rect 126 170 137 538
rect 80 154 137 170
rect 3337 154 3397 554
rect 3797 538 3854 554
rect 3797 170 3808 538
rect 3842 170 3854 538
rect 3797 154 3854 170
<< pdiff >>
rect 80 1658 137 1674
rect 80 1290 92 1658
rect 126 1290 137 1658
rect 80 1274 137 1290
rect 537 1274 597 1674
rect 3797 1658 3854 1674
rect 3797 1290 3808 1658
rect 3842 1290 3854 1658
rect 3797 1274 3854 1290
rect 2880 1098 2937 1114
rect 2880 730 2892 1098
rect 2926 730 2937 1098
rect 2880 714 2937 730
rect 3337 1098 3397 1114
rect 3337 730 3350 1098
rect 3384 730 3397 1098
rect 3337 714 3397 730
rect 3797 1098 3854 1114
rect 3797 730 3808 1098
rect 3842 730 3854 1098
rect 3797 714 3854 730
<< ndiffc >>
rect 92 730 126 1098
rect 550 730 584 1098
rect 1008 730 1042 1098
rect 1120 730 1154 1098
rect 1576 730 1610 1098
rect 92 170 126 538
rect 3808 170 3842 538
<< pdiffc >>
rect 92 1290 126 1658
rect 3808 1290 3842 1658
rect 2892 730 2926 1098
rect 3350 730 3384 1098
rect 3808 730 3842 1098
<< psubdiff >>
rect 0 67 3934 100
rect 0 33 50 67
rect 3884 33 3934 67
rect 0 0 3934 33
<< nsubdiff >>
rect 64 1795 3870 1828
rect 64 1761 97 1795
rect 3837 1761 3870 1795
rect 64 1728 3870 1761
<< psubdiffcont >>
rect 50 33 3884 67
<< nsubdiffcont >>
rect 97 1761 3837 1795
<< poly >>
rect 137 1674 537 1700
rect 597 1674 3797 1700
rect 137 1248 537 1274
rect 597 1248 3797 1274
rect 137 1227 657 1248
rect 137 1193 157 1227
rect 517 1193 657 1227
rect 137 1183 657 1193
rect 2937 1195 3797 1205
rect 2937 1161 2957 1195
rect 3317 1161 3797 1195
rect 2937 1140 3797 1161
rect 137 1114 537 1140
rect 597 1114 997 1140
rect 1165 1114 1565 1140
rect 2937 1114 3337 1140
rect 3397 1114 3797 1140
rect 137 688 537 714
rect 597 688 997 714
rect 1165 688 1565 714
rect 2937 688 3337 714
rect 3397 688 3797 714
rect 137 667 1565 688
rect 137 633 617 667
rect 977 633 1565 667
rect 137 623 1565 633
rect 3277 635 3797 645
rect 3277 601 3417 635
rect 3777 601 3797 635
rect 3277 580 3797 601
rect 137 554 3337 580
rect 3397 554 3797 580
rect 137 128 3337 154
rect 3397 128 3797 154
<< polycont >>
rect 157 1193 517 1227
rect 2957 1161 3317 1195
rect 617 633 977 667
rect 3417 601 3777 635
<< locali >>
rect 0 1795 3934 1828
rect 0 1761 50 1795
rect 3884 1761 3934 1795
rect 0 1728 3934 1761
rect 92 1658 126 1674
rect 92 1227 126 1290
rect 3808 1658 3842 1728
rect 3808 1274 3842 1290
rect 92 1193 157 1227
rect 517 1193 533 1227
rect 92 1098 126 1193
rect 2892 1161 2957 1195
rect 3317 1161 3333 1195
rect 92 714 126 730
rect 550 1098 584 1114
rect 550 714 584 730
rect 1008 1098 1042 1114
rect 1008 667 1042 730
rect 1120 1098 1154 1114
rect 1120 714 1154 730
rect 1576 1098 1610 1114
rect 2892 1098 2926 1161
rect 1610 1031 2892 1054
rect 1610 997 2223 1031
rect 2279 997 2892 1031
rect 1610 974 2892 997
rect 1576 714 1610 730
rect 2892 714 2926 730
rect 3350 1098 3384 1114
rect 3350 714 3384 730
rect 3808 1098 3842 1114
rect 601 633 617 667
rect 977 633 1042 667
rect 3808 635 3842 730
rect 3401 601 3417 635
rect 3777 601 3842 635
rect 92 538 126 554
rect 92 100 126 170
rect 3808 538 3842 601
rect 3808 154 3842 170
rect 0 67 3934 100
rect 0 33 50 67
rect 3884 33 3934 67
rect 0 0 3934 33
<< viali >>
rect 50 1761 97 1795
rect 97 1761 3837 1795
rect 3837 1761 3884 1795
rect 92 1446 126 1502
rect 550 730 584 1098
rect 1008 786 1042 842
rect 1120 730 1154 1098
rect 2223 997 2279 1031
rect 3350 730 3384 1098
rect 3808 326 3842 382
rect 50 33 3884 67
<< metal1 >>
rect 0 1795 3934 1828
rect 0 1761 50 1795
rect 3884 1761 3934 1795
rect 0 1728 3934 1761
rect 86 1502 166 1514
rect 86 1446 92 1502
rect 126 1446 166 1502
rect 86 1434 166 1446
rect 544 1098 590 1110
rect 544 730 550 1098
rect 584 730 590 1098
rect 1114 1098 1160 1110
rect 968 842 1048 854
rect 968 786 1008 842
rect 1042 786 1048 842
rect 968 774 1048 786
rect 544 100 590 730
rect 1114 730 1120 1098
rect 1154 730 1160 1098
rect 3344 1098 3390 1728
rect 2211 1031 2291 1054
rect 2211 997 2223 1031
rect 2279 997 2291 1031
rect 2211 974 2291 997
rect 1114 100 1160 730
rect 3344 730 3350 1098
rect 3384 730 3390 1098
rect 3344 718 3390 730
rect 3768 382 3848 394
rect 3768 326 3808 382
rect 3842 326 3848 382
rect 3768 314 3848 326
rect 0 67 3934 100
rect 0 33 50 67
rect 3884 33 3934 67
rect 0 0 3934 33
<< labels >>
rlabel metal1 0 0 3934 100 0 VSS
port 6 nsew
rlabel metal1 0 1728 3934 1828 0 VDD
port 5 nsew
rlabel metal1 968 774 1048 854 0 NB
port 1 nsew
rlabel metal1 2211 974 2291 1054 0 PB
port 2 nsew
rlabel metal1 3768 314 3848 394 0 CN
port 3 nsew
rlabel metal1 86 1434 166 1514 0 CP
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 3934 1864
<< end >>
