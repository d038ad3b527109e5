magic
tech sky130A
magscale 1 2
timestamp 1798132331
<< checkpaint >>
rect -1260 -1260 6102 4183
<< nwell >>
rect 0 1042 4842 2923
<< nmos >>
rect 137 428 537 928
rect 597 428 997 928
rect 1057 428 1457 928
rect 1517 428 1917 928
rect 2085 428 2485 828
rect 2545 428 2945 828
rect 137 154 4137 334
rect 4305 154 4705 554
<< pmos >>
rect 137 2533 3537 2733
rect 137 2279 3537 2479
rect 137 2025 3537 2225
rect 137 1771 3537 1971
rect 137 1372 4137 1612
rect 137 1078 4137 1318
<< pmoslvt >>
rect 3705 2253 4105 2653
rect 4165 2253 4565 2653
rect 4305 1078 4705 1478
<< ndiff >>
rect 80 912 137 928
rect 80 444 92 912
rect 126 444 137 912
rect 80 428 137 444
rect 537 912 597 928
rect 537 444 550 912
rect 584 444 597 912
rect 537 428 597 444
rect 997 912 1057 928
rect 997 444 1010 912
rect 1044 444 1057 912
rect 997 428 1057 444
rect 1457 912 1517 928
rect 1457 444 1470 912
rect 1504 444 1517 912
rect 1457 428 1517 444
rect 1917 912 1974 928
rect 1917 444 1928 912
rect 1962 444 1974 912
rect 1917 428 1974 444
rect 2028 812 2085 828
rect 2028 444 2040 812
rect 2074 444 2085 812
rect 2028 428 2085 444
rect 2485 812 2545 828
rect 2485 444 2498 812
rect 2532 444 2545 812
rect 2485 428 2545 444
rect 2945 812 3002 828
rect 2945 444 2956 812
rect 2990 444 3002 812
rect 2945 428 3002 444
rect 4248 538 4305 554
rect 80 318 137 334
rect 80 170 92 318
rect 126 170 137 318
rect 80 154 137 170
rect 4137 318 4194 334
rect 4137 170 4148 318
rect 4182 170 4194 318
rect 4137 154 4194 170
rect 4248 170 4260 538
rect 4294 170 4305 538
rect 4248 154 4305 170
rect 4705 538 4762 554
rect 4705 170 4716 538
rect 4750 170 4762 538
rect 4705 154 4762 170
<< pdiff >>
rect 80 2717 137 2733
rect 80 2549 92 2717
rect 126 2549 137 2717
rect 80 2533 137 2549
rect 3537 2717 3594 2733
rect 3537 2549 3548 2717
rect 3582 2549 3594 2717
rect 3537 2533 3594 2549
rect 3648 2637 3705 2653
rect 80 2463 137 2479
rect 80 2295 92 2463
rect 126 2295 137 2463
rect 80 2279 137 2295
rect 3537 2463 3594 2479
rect 3537 2295 3548 2463
rect 3582 2295 3594 2463
rect 3537 2279 3594 2295
rect 3648 2269 3660 2637
rect 3694 2269 3705 2637
rect 3648 2253 3705 2269
rect 4105 2637 4165 2653
rect 4105 2269 4118 2637
rect 4152 2269 4165 2637
rect 4105 2253 4165 2269
rect 4565 2637 4622 2653
rect 4565 2269 4576 2637
rect 4610 2269 4622 2637
rect 4565 2253 4622 2269
rect 80 2209 137 2225
rect 80 2041 92 2209
rect 126 2041 137 2209
rect 80 2025 137 2041
rect 3537 2209 3594 2225
rect 3537 2041 3548 2209
rect 3582 2041 3594 2209
rect 3537 2025 3594 2041
rect 80 1955 137 1971
rect 80 1787 92 1955
rect 126 1787 137 1955
rect 80 1771 137 1787
rect 3537 1955 3594 1971
rect 3537 1787 3548 1955
rect 3582 1787 3594 1955
rect 3537 1771 3594 1787
rect 80 1596 137 1612
rect 80 1388 92 1596
rect 126 1388 137 1596
rect 80 1372 137 1388
rect 4137 1596 4194 1612
rect 4137 1388 4148 1596
rect 4182 1388 4194 1596
rect 4137 1372 4194 1388
rect 4248 1462 4305 1478
rect 80 1302 137 1318
rect 80 1094 92 1302
rect 126 1094 137 1302
rect 80 1078 137 1094
rect 4137 1302 4194 1318
rect 4137 1094 4148 1302
rect 4182 1094 4194 1302
rect 4137 1078 4194 1094
rect 4248 1094 4260 1462
rect 4294 1094 4305 1462
rect 4248 1078 4305 1094
rect 4705 1462 4762 1478
rect 4705 1094 4716 1462
rect 4750 1094 4762 1462
rect 4705 1078 4762 1094
<< ndiffc >>
rect 92 444 126 912
rect 550 444 584 912
rect 1010 444 1044 912
rect 1470 444 1504 912
rect 1928 444 1962 912
rect 2040 444 2074 812
rect 2498 444 2532 812
rect 2956 444 2990 812
rect 92 170 126 318
rect 4148 170 4182 318
rect 4260 170 4294 538
rect 4716 170 4750 538
<< pdiffc >>
rect 92 2549 126 2717
rect 3548 2549 3582 2717
rect 92 2295 126 2463
rect 3548 2295 3582 2463
rect 3660 2269 3694 2637
rect 4118 2269 4152 2637
rect 4576 2269 4610 2637
rect 92 2041 126 2209
rect 3548 2041 3582 2209
rect 92 1787 126 1955
rect 3548 1787 3582 1955
rect 92 1388 126 1596
rect 4148 1388 4182 1596
rect 92 1094 126 1302
rect 4148 1094 4182 1302
rect 4260 1094 4294 1462
rect 4716 1094 4750 1462
<< psubdiff >>
rect 0 67 4842 100
rect 0 33 50 67
rect 4792 33 4842 67
rect 0 0 4842 33
<< nsubdiff >>
rect 64 2854 4778 2887
rect 64 2820 97 2854
rect 4745 2820 4778 2854
rect 64 2787 4778 2820
<< psubdiffcont >>
rect 50 33 4792 67
<< nsubdiffcont >>
rect 97 2820 4745 2854
<< poly >>
rect 137 2733 3537 2759
rect 3709 2734 4561 2744
rect 3709 2700 3725 2734
rect 4545 2700 4561 2734
rect 3709 2679 4561 2700
rect 3705 2653 4105 2679
rect 4165 2653 4565 2679
rect 137 2479 3537 2533
rect 137 2225 3537 2279
rect 3705 2227 4105 2253
rect 4165 2227 4565 2253
rect 137 1971 3537 2025
rect 137 1745 3537 1771
rect 2024 1724 3514 1745
rect 2024 1690 2040 1724
rect 3498 1690 3514 1724
rect 2024 1680 3514 1690
rect 137 1612 4137 1638
rect 4305 1478 4705 1504
rect 137 1318 4137 1372
rect 137 1052 4137 1078
rect 4305 1052 4705 1078
rect 2987 1031 4701 1052
rect 137 1000 2945 1010
rect 137 966 1010 1000
rect 1044 966 2945 1000
rect 2987 997 3003 1031
rect 4685 997 4701 1031
rect 2987 987 4701 997
rect 137 956 2945 966
rect 137 928 537 956
rect 597 928 997 956
rect 1057 928 1457 956
rect 1517 928 1917 956
rect 2085 828 2485 956
rect 2545 828 2945 956
rect 4309 635 4701 645
rect 4309 601 4325 635
rect 4685 601 4701 635
rect 4309 580 4701 601
rect 4305 554 4705 580
rect 137 402 537 428
rect 597 402 997 428
rect 1057 402 1457 428
rect 1517 402 1917 428
rect 2085 402 2485 428
rect 2545 402 2945 428
rect 3883 415 4133 425
rect 3883 381 3899 415
rect 4117 381 4133 415
rect 3883 360 4133 381
rect 137 334 4137 360
rect 137 128 4137 154
rect 4305 128 4705 154
<< polycont >>
rect 3725 2700 4545 2734
rect 2040 1690 3498 1724
rect 1010 966 1044 1000
rect 3003 997 4685 1031
rect 4325 601 4685 635
rect 3899 381 4117 415
<< locali >>
rect 0 2854 4842 2887
rect 0 2820 50 2854
rect 4792 2820 4842 2854
rect 0 2787 4842 2820
rect 92 2717 126 2733
rect 92 2463 126 2549
rect 3548 2717 3582 2787
rect 3548 2533 3582 2549
rect 3660 2700 3725 2734
rect 4545 2700 4561 2734
rect 3660 2653 3709 2700
rect 3660 2637 3694 2653
rect 92 2279 126 2295
rect 3548 2463 3582 2479
rect 92 2209 126 2225
rect 92 1955 126 2041
rect 3548 2209 3582 2295
rect 3660 2253 3694 2269
rect 4118 2637 4152 2653
rect 4576 2637 4610 2653
rect 3548 2025 3582 2041
rect 92 1771 126 1787
rect 3548 1955 3582 1971
rect 3548 1724 3582 1787
rect 2024 1690 2040 1724
rect 3498 1690 3582 1724
rect 92 1596 126 1612
rect 92 1302 126 1388
rect 92 1078 126 1094
rect 2040 1328 2074 1690
rect 4118 1596 4182 2269
rect 4576 2253 4610 2269
rect 4118 1388 4148 1596
rect 4148 1372 4182 1388
rect 4260 1462 4294 1478
rect 1010 1000 1044 1016
rect 92 912 126 928
rect 92 428 126 444
rect 550 912 584 928
rect 550 428 584 444
rect 1010 912 1044 966
rect 1010 428 1044 444
rect 1470 912 1504 928
rect 1470 428 1504 444
rect 1928 912 1962 928
rect 1928 428 1962 444
rect 2040 812 2074 1272
rect 4148 1302 4182 1318
rect 4182 1094 4260 1302
rect 4148 1078 4182 1094
rect 4260 1078 4294 1094
rect 4716 1462 4750 1478
rect 4716 1031 4750 1094
rect 2956 997 3003 1031
rect 4685 997 4750 1031
rect 2040 428 2074 444
rect 2498 812 2532 828
rect 2498 428 2532 444
rect 2956 812 2990 997
rect 4309 601 4325 635
rect 4685 601 4750 635
rect 2956 428 2990 444
rect 4260 538 4294 554
rect 3883 381 3899 415
rect 4117 381 4133 415
rect 92 318 126 334
rect 92 100 126 170
rect 4148 318 4182 334
rect 4182 170 4260 318
rect 4148 154 4182 170
rect 4260 154 4294 170
rect 4716 538 4750 601
rect 4716 154 4750 170
rect 0 67 4842 100
rect 0 33 50 67
rect 4792 33 4842 67
rect 0 0 4842 33
<< viali >>
rect 50 2820 97 2854
rect 97 2820 4745 2854
rect 4745 2820 4792 2854
rect 3660 2269 3694 2637
rect 4118 2269 4152 2637
rect 4576 2269 4610 2637
rect 2040 1272 2074 1328
rect 92 852 126 908
rect 550 444 584 640
rect 1010 692 1044 748
rect 1470 444 1504 640
rect 1928 852 1962 908
rect 3052 997 3108 1031
rect 2498 444 2532 640
rect 4325 601 4626 635
rect 3992 381 4088 415
rect 50 33 4792 67
<< metal1 >>
rect 0 2854 4842 2887
rect 0 2820 50 2854
rect 4792 2820 4842 2854
rect 0 2787 4842 2820
rect 3640 2637 3720 2649
rect 3640 2269 3660 2637
rect 3694 2269 3720 2637
rect 2017 1328 2097 1340
rect 2017 1272 2040 1328
rect 2074 1272 2097 1328
rect 2017 1260 2097 1272
rect 3040 1031 3120 1054
rect 3040 997 3052 1031
rect 3108 997 3120 1031
rect 3040 974 3120 997
rect 3640 920 3720 2269
rect 4112 2637 4158 2787
rect 4112 2269 4118 2637
rect 4152 2269 4158 2637
rect 4112 2257 4158 2269
rect 4558 2637 4638 2649
rect 4558 2269 4576 2637
rect 4610 2269 4638 2637
rect 80 908 3720 920
rect 80 852 92 908
rect 126 852 1928 908
rect 1962 852 3720 908
rect 80 840 3720 852
rect 987 748 1067 760
rect 987 692 1010 748
rect 1044 692 1067 748
rect 987 680 1067 692
rect 4558 658 4638 2269
rect 544 640 590 652
rect 544 444 550 640
rect 584 444 590 640
rect 544 100 590 444
rect 1464 640 1510 652
rect 1464 444 1470 640
rect 1504 444 1510 640
rect 1464 100 1510 444
rect 2492 640 2538 652
rect 2492 444 2498 640
rect 2532 444 2538 640
rect 2492 100 2538 444
rect 3980 635 4638 658
rect 3980 601 4325 635
rect 4626 601 4638 635
rect 3980 578 4638 601
rect 3980 415 4100 578
rect 3980 381 3992 415
rect 4088 381 4100 415
rect 3980 375 4100 381
rect 0 67 4842 100
rect 0 33 50 67
rect 4792 33 4842 67
rect 0 0 4842 33
<< labels >>
rlabel metal1 0 0 4842 100 0 VSS
port 7 nsew
rlabel metal1 0 2787 4842 2887 0 VDD
port 6 nsew
rlabel metal1 3980 578 4638 658 0 CN
port 3 nsew
rlabel metal1 987 680 1067 760 0 NB
port 1 nsew
rlabel metal1 80 840 3720 920 0 PB
port 2 nsew
rlabel metal1 3040 974 3120 1054 0 CP
port 4 nsew
rlabel metal1 2017 1260 2097 1340 0 FB
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 4842 2923
<< end >>
