magic
tech sky130A
magscale 1 2
timestamp 1798132332
<< checkpaint >>
rect -1260 10572 6020 13264
rect -1225 6744 6020 10572
rect -1225 1360 5985 6744
rect -1260 -1260 6020 1360
<< nwell >>
rect 0 11832 4760 12004
rect 3584 8004 4760 11832
<< nmos >>
rect 828 11231 1122 11531
rect 132 7451 426 11151
rect 480 7451 774 11151
rect 828 7451 1122 11151
rect 132 3691 426 7391
rect 480 3691 774 7391
rect 828 3691 1122 7391
rect 132 211 426 3611
rect 2026 11231 2320 11531
rect 3070 11231 3364 11531
rect 1330 7451 1624 11151
rect 1678 7451 1972 11151
rect 2026 7451 2320 11151
rect 2374 7451 2668 11151
rect 2722 7451 3016 11151
rect 3070 7451 3364 11151
rect 1330 3691 1624 7391
rect 1678 3691 1972 7391
rect 2026 3691 2320 7391
rect 2374 3691 2668 7391
rect 2722 3691 3016 7391
rect 3070 3691 3364 7391
rect 1330 211 1624 3611
rect 2374 211 2668 3611
rect 3828 7679 4628 7879
rect 3666 3891 3866 7511
rect 3920 3891 4120 7511
rect 4174 3891 4374 7511
rect 4428 3891 4628 7511
rect 3666 211 3866 3831
rect 3920 211 4120 3831
rect 4174 211 4374 3831
rect 4428 211 4628 3831
<< pmoslvt >>
rect 3620 8557 4020 11757
rect 3620 8097 4020 8497
rect 4228 9757 4628 11357
rect 4228 8097 4628 9697
<< ndiff >>
rect 828 11576 1122 11588
rect 828 11542 844 11576
rect 1106 11542 1122 11576
rect 828 11531 1122 11542
rect 132 11196 426 11208
rect 132 11162 148 11196
rect 410 11162 426 11196
rect 132 11151 426 11162
rect 480 11196 774 11208
rect 480 11162 496 11196
rect 758 11162 774 11196
rect 480 11151 774 11162
rect 828 11151 1122 11231
rect 132 7391 426 7451
rect 480 7391 774 7451
rect 828 7391 1122 7451
rect 132 3611 426 3691
rect 480 3680 774 3691
rect 480 3646 496 3680
rect 758 3646 774 3680
rect 480 3634 774 3646
rect 828 3680 1122 3691
rect 828 3646 844 3680
rect 1106 3646 1122 3680
rect 828 3634 1122 3646
rect 132 200 426 211
rect 132 166 148 200
rect 410 166 426 200
rect 132 154 426 166
rect 2026 11576 2320 11588
rect 2026 11542 2042 11576
rect 2304 11542 2320 11576
rect 2026 11531 2320 11542
rect 3070 11576 3364 11588
rect 3070 11542 3086 11576
rect 3348 11542 3364 11576
rect 3070 11531 3364 11542
rect 1330 11196 1624 11208
rect 1330 11162 1346 11196
rect 1608 11162 1624 11196
rect 1330 11151 1624 11162
rect 1678 11196 1972 11208
rect 1678 11162 1694 11196
rect 1956 11162 1972 11196
rect 1678 11151 1972 11162
rect 2026 11151 2320 11231
rect 2374 11196 2668 11208
rect 2374 11162 2390 11196
rect 2652 11162 2668 11196
rect 2374 11151 2668 11162
rect 2722 11196 3016 11208
rect 2722 11162 2738 11196
rect 3000 11162 3016 11196
rect 2722 11151 3016 11162
rect 3070 11151 3364 11231
rect 1330 7391 1624 7451
rect 1678 7391 1972 7451
rect 2026 7391 2320 7451
rect 2374 7391 2668 7451
rect 2722 7391 3016 7451
rect 3070 7391 3364 7451
rect 1330 3611 1624 3691
rect 1678 3680 1972 3691
rect 1678 3646 1694 3680
rect 1956 3646 1972 3680
rect 1678 3634 1972 3646
rect 2026 3680 2320 3691
rect 2026 3646 2042 3680
rect 2304 3646 2320 3680
rect 2026 3634 2320 3646
rect 2374 3611 2668 3691
rect 2722 3680 3016 3691
rect 2722 3646 2738 3680
rect 3000 3646 3016 3680
rect 2722 3634 3016 3646
rect 3070 3680 3364 3691
rect 3070 3646 3086 3680
rect 3348 3646 3364 3680
rect 3070 3634 3364 3646
rect 1330 200 1624 211
rect 1330 166 1346 200
rect 1608 166 1624 200
rect 1330 154 1624 166
rect 2374 200 2668 211
rect 2374 166 2390 200
rect 2652 166 2668 200
rect 2374 154 2668 166
rect 3828 7925 4628 7936
rect 3828 7891 3844 7925
rect 4612 7891 4628 7925
rect 3828 7879 4628 7891
rect 3828 7668 4628 7679
rect 3828 7634 3844 7668
rect 4612 7634 4628 7668
rect 3828 7622 4628 7634
rect 3666 7557 3866 7568
rect 3666 7523 3682 7557
rect 3850 7523 3866 7557
rect 3666 7511 3866 7523
rect 3920 7557 4120 7568
rect 3920 7523 3936 7557
rect 4104 7523 4120 7557
rect 3920 7511 4120 7523
rect 4174 7557 4374 7568
rect 4174 7523 4190 7557
rect 4358 7523 4374 7557
rect 4174 7511 4374 7523
rect 4428 7557 4628 7568
rect 4428 7523 4444 7557
rect 4612 7523 4628 7557
rect 4428 7511 4628 7523
rect 3666 3831 3866 3891
rect 3920 3831 4120 3891
rect 4174 3831 4374 3891
rect 4428 3831 4628 3891
rect 3666 200 3866 211
rect 3666 166 3682 200
rect 3850 166 3866 200
rect 3666 154 3866 166
rect 3920 200 4120 211
rect 3920 166 3936 200
rect 4104 166 4120 200
rect 3920 154 4120 166
rect 4174 200 4374 211
rect 4174 166 4190 200
rect 4358 166 4374 200
rect 4174 154 4374 166
rect 4428 200 4628 211
rect 4428 166 4444 200
rect 4612 166 4628 200
rect 4428 154 4628 166
<< pdiff >>
rect 3620 11803 4020 11814
rect 3620 11769 3636 11803
rect 4004 11769 4020 11803
rect 3620 11757 4020 11769
rect 3620 8497 4020 8557
rect 3620 8086 4020 8097
rect 3620 8052 3636 8086
rect 4004 8052 4020 8086
rect 3620 8040 4020 8052
rect 4228 11403 4628 11414
rect 4228 11369 4244 11403
rect 4612 11369 4628 11403
rect 4228 11357 4628 11369
rect 4228 9744 4628 9757
rect 4228 9710 4244 9744
rect 4612 9710 4628 9744
rect 4228 9697 4628 9710
rect 4228 8086 4628 8097
rect 4228 8052 4244 8086
rect 4612 8052 4628 8086
rect 4228 8040 4628 8052
<< ndiffc >>
rect 844 11542 1106 11576
rect 148 11162 410 11196
rect 496 11162 758 11196
rect 496 3646 758 3680
rect 844 3646 1106 3680
rect 148 166 410 200
rect 2042 11542 2304 11576
rect 3086 11542 3348 11576
rect 1346 11162 1608 11196
rect 1694 11162 1956 11196
rect 2390 11162 2652 11196
rect 2738 11162 3000 11196
rect 1694 3646 1956 3680
rect 2042 3646 2304 3680
rect 2738 3646 3000 3680
rect 3086 3646 3348 3680
rect 1346 166 1608 200
rect 2390 166 2652 200
rect 3844 7891 4612 7925
rect 3844 7634 4612 7668
rect 3682 7523 3850 7557
rect 3936 7523 4104 7557
rect 4190 7523 4358 7557
rect 4444 7523 4612 7557
rect 3682 166 3850 200
rect 3936 166 4104 200
rect 4190 166 4358 200
rect 4444 166 4612 200
<< pdiffc >>
rect 3636 11769 4004 11803
rect 3636 8052 4004 8086
rect 4244 11369 4612 11403
rect 4244 9710 4612 9744
rect 4244 8052 4612 8086
<< psubdiff >>
rect 1176 11548 1276 11588
rect 1176 140 1209 11548
rect 1243 140 1276 11548
rect 3499 7896 3599 7936
rect 1176 100 1276 140
rect 3499 140 3532 7896
rect 3566 140 3599 7896
rect 3499 100 3599 140
rect 0 67 4760 100
rect 0 33 50 67
rect 4710 33 4760 67
rect 0 0 4760 33
<< nsubdiff >>
rect 64 11935 4696 11968
rect 64 11901 97 11935
rect 4663 11901 4696 11935
rect 64 11868 4696 11901
rect 4074 11828 4174 11868
rect 4074 8080 4107 11828
rect 4141 8080 4174 11828
rect 4074 8040 4174 8080
<< psubdiffcont >>
rect 1209 140 1243 11548
rect 3532 140 3566 7896
rect 50 33 4710 67
<< nsubdiffcont >>
rect 97 11901 4663 11935
rect 4107 8080 4141 11828
<< poly >>
rect 3523 11737 3620 11757
rect 35 11511 828 11531
rect 35 11251 51 11511
rect 85 11251 828 11511
rect 35 11231 828 11251
rect 1122 11231 1148 11531
rect 35 11131 132 11151
rect 35 7471 51 11131
rect 85 7471 132 11131
rect 35 7451 132 7471
rect 426 7451 480 11151
rect 774 7451 828 11151
rect 1122 7451 1148 11151
rect 35 7371 132 7391
rect 35 3711 51 7371
rect 85 3711 132 7371
rect 35 3691 132 3711
rect 426 3691 480 7391
rect 774 3691 828 7391
rect 1122 3691 1148 7391
rect 35 3591 132 3611
rect 35 231 51 3591
rect 85 231 132 3591
rect 35 211 132 231
rect 426 211 1148 3611
rect 1304 11231 2026 11531
rect 2320 11231 3070 11531
rect 3364 11511 3461 11531
rect 3364 11251 3411 11511
rect 3445 11251 3461 11511
rect 3364 11231 3461 11251
rect 1304 7451 1330 11151
rect 1624 7451 1678 11151
rect 1972 7451 2026 11151
rect 2320 7451 2374 11151
rect 2668 7451 2722 11151
rect 3016 7451 3070 11151
rect 3364 11131 3461 11151
rect 3364 7471 3411 11131
rect 3445 7471 3461 11131
rect 3523 8577 3539 11737
rect 3573 8577 3620 11737
rect 3523 8557 3620 8577
rect 4020 8557 4046 11757
rect 3523 8477 3620 8497
rect 3523 8117 3539 8477
rect 3573 8117 3620 8477
rect 3523 8097 3620 8117
rect 4020 8097 4046 8497
rect 4202 9757 4228 11357
rect 4628 11337 4725 11357
rect 4628 9777 4675 11337
rect 4709 9777 4725 11337
rect 4628 9757 4725 9777
rect 4202 8097 4228 9697
rect 4628 9677 4725 9697
rect 4628 8117 4675 9677
rect 4709 8117 4725 9677
rect 4628 8097 4725 8117
rect 3364 7451 3461 7471
rect 1304 3691 1330 7391
rect 1624 3691 1678 7391
rect 1972 3691 2026 7391
rect 2320 3691 2374 7391
rect 2668 3691 2722 7391
rect 3016 3691 3070 7391
rect 3364 7371 3461 7391
rect 3364 3711 3411 7371
rect 3445 3711 3461 7371
rect 3364 3691 3461 3711
rect 1304 211 1330 3611
rect 1624 211 2374 3611
rect 2668 3591 3461 3611
rect 2668 231 3411 3591
rect 3445 231 3461 3591
rect 2668 211 3461 231
rect 3802 7679 3828 7879
rect 4628 7859 4725 7879
rect 4628 7699 4675 7859
rect 4709 7699 4725 7859
rect 4628 7679 4725 7699
rect 3640 3891 3666 7511
rect 3866 3891 3920 7511
rect 4120 3891 4174 7511
rect 4374 3891 4428 7511
rect 4628 7491 4725 7511
rect 4628 3911 4675 7491
rect 4709 3911 4725 7491
rect 4628 3891 4725 3911
rect 3640 211 3666 3831
rect 3866 211 3920 3831
rect 4120 211 4174 3831
rect 4374 211 4428 3831
rect 4628 3811 4725 3831
rect 4628 231 4675 3811
rect 4709 231 4725 3811
rect 4628 211 4725 231
<< polycont >>
rect 51 11251 85 11511
rect 51 7471 85 11131
rect 51 3711 85 7371
rect 51 231 85 3591
rect 3411 11251 3445 11511
rect 3411 7471 3445 11131
rect 3539 8577 3573 11737
rect 3539 8117 3573 8477
rect 4675 9777 4709 11337
rect 4675 8117 4709 9677
rect 3411 3711 3445 7371
rect 3411 231 3445 3591
rect 4675 7699 4709 7859
rect 4675 3911 4709 7491
rect 4675 231 4709 3811
<< locali >>
rect 0 11935 4760 11968
rect 0 11901 50 11935
rect 4710 11901 4760 11935
rect 0 11868 4760 11901
rect 4074 11828 4174 11868
rect 4074 11803 4107 11828
rect 3620 11769 3636 11803
rect 4004 11769 4107 11803
rect 3539 11737 3573 11757
rect 828 11542 844 11576
rect 1106 11542 1122 11576
rect 1176 11548 1276 11588
rect 51 11511 85 11531
rect 51 11231 85 11251
rect 132 11162 148 11196
rect 410 11162 496 11196
rect 758 11162 774 11196
rect 51 11131 85 11151
rect 51 7451 85 7471
rect 51 7371 85 7391
rect 51 3691 85 3711
rect 480 3646 496 3680
rect 758 3646 844 3680
rect 1106 3646 1122 3680
rect 51 3591 85 3611
rect 51 211 85 231
rect 132 166 148 200
rect 410 166 426 200
rect 132 100 426 166
rect 1176 140 1209 11548
rect 1243 140 1276 11548
rect 2026 11542 2042 11576
rect 2304 11542 2320 11576
rect 3070 11542 3086 11576
rect 3348 11542 3364 11576
rect 3411 11511 3445 11531
rect 3411 11231 3445 11251
rect 1330 11162 1346 11196
rect 1608 11162 1694 11196
rect 1956 11162 1972 11196
rect 2374 11162 2390 11196
rect 2652 11162 2738 11196
rect 3000 11162 3016 11196
rect 3411 11131 3445 11151
rect 3539 8557 3573 8577
rect 3539 8477 3573 8497
rect 3539 8097 3573 8117
rect 3620 8052 3636 8086
rect 4004 8052 4020 8086
rect 4074 8080 4107 11769
rect 4141 9744 4174 11828
rect 4228 11369 4244 11403
rect 4612 11369 4628 11403
rect 4675 11337 4709 11357
rect 4675 9757 4709 9777
rect 4141 9710 4244 9744
rect 4612 9710 4628 9744
rect 4141 8080 4174 9710
rect 4675 9677 4709 9697
rect 4675 8097 4709 8117
rect 4074 8040 4174 8080
rect 4228 8052 4244 8086
rect 4612 8052 4628 8086
rect 3411 7451 3445 7471
rect 3499 7896 3599 7936
rect 3411 7371 3445 7391
rect 3411 3691 3445 3711
rect 1678 3646 1694 3680
rect 1956 3646 2042 3680
rect 2304 3646 2320 3680
rect 2722 3646 2738 3680
rect 3000 3646 3086 3680
rect 3348 3646 3364 3680
rect 3411 3591 3445 3611
rect 3411 211 3445 231
rect 1176 100 1276 140
rect 1330 166 1346 200
rect 1608 166 1624 200
rect 1330 100 1624 166
rect 2374 166 2390 200
rect 2652 166 2668 200
rect 2374 100 2668 166
rect 3499 140 3532 7896
rect 3566 7557 3599 7896
rect 3828 7891 3844 7925
rect 4612 7891 4628 7925
rect 4675 7859 4709 7879
rect 4675 7679 4709 7699
rect 3828 7634 3844 7668
rect 4612 7634 4628 7668
rect 4428 7557 4628 7634
rect 3566 7523 3682 7557
rect 3850 7523 3866 7557
rect 3920 7523 3936 7557
rect 4104 7523 4190 7557
rect 4358 7523 4374 7557
rect 4428 7523 4444 7557
rect 4612 7523 4628 7557
rect 3566 140 3599 7523
rect 4675 7491 4709 7511
rect 4675 3891 4709 3911
rect 4675 3811 4709 3831
rect 4675 211 4709 231
rect 3666 166 3682 200
rect 3850 166 3936 200
rect 4104 166 4120 200
rect 4174 166 4190 200
rect 4358 166 4444 200
rect 4612 166 4628 200
rect 3499 100 3599 140
rect 0 67 4760 100
rect 0 33 50 67
rect 4710 33 4760 67
rect 0 0 4760 33
<< viali >>
rect 50 11901 97 11935
rect 97 11901 4663 11935
rect 4663 11901 4710 11935
rect 844 11542 1106 11576
rect 51 11251 85 11511
rect 51 7471 85 11131
rect 51 3711 85 7371
rect 51 231 85 3591
rect 2042 11542 2304 11576
rect 3086 11542 3331 11576
rect 3411 11251 3445 11511
rect 3411 7471 3445 11131
rect 3539 8577 3573 11737
rect 3539 8117 3573 8477
rect 3636 8052 4004 8086
rect 4244 11369 4612 11403
rect 4675 9777 4709 11337
rect 4675 8117 4709 9677
rect 4244 8052 4595 8086
rect 3411 3711 3445 7371
rect 3411 231 3445 3591
rect 3844 7891 4612 7925
rect 4675 7699 4709 7859
rect 4675 3911 4709 7491
rect 4675 231 4709 3811
rect 50 33 4710 67
<< metal1 >>
rect 0 11935 4760 11968
rect 0 11901 50 11935
rect 4710 11901 4760 11935
rect 0 11868 4760 11901
rect 2026 11777 4715 11835
rect 45 11576 1122 11589
rect 45 11542 844 11576
rect 1106 11542 1122 11576
rect 45 11530 1122 11542
rect 2026 11576 2320 11777
rect 3533 11737 3613 11749
rect 3533 11674 3539 11737
rect 2026 11542 2042 11576
rect 2304 11542 2320 11576
rect 2026 11530 2320 11542
rect 3070 11617 3539 11674
rect 3070 11576 3343 11617
rect 3070 11542 3086 11576
rect 3331 11542 3343 11576
rect 3070 11530 3343 11542
rect 45 11511 125 11530
rect 45 11251 51 11511
rect 85 11251 125 11511
rect 45 11131 125 11251
rect 45 7471 51 11131
rect 85 7471 125 11131
rect 45 7371 125 7471
rect 45 3711 51 7371
rect 85 3711 125 7371
rect 45 3591 125 3711
rect 45 231 51 3591
rect 85 1640 125 3591
rect 3371 11511 3451 11523
rect 3371 11251 3411 11511
rect 3445 11251 3451 11511
rect 3371 11131 3451 11251
rect 3371 7471 3411 11131
rect 3445 7471 3451 11131
rect 3533 8577 3539 11617
rect 3573 8577 3613 11737
rect 4635 11415 4715 11777
rect 4228 11403 4715 11415
rect 4228 11369 4244 11403
rect 4612 11369 4715 11403
rect 4228 11357 4715 11369
rect 3533 8477 3613 8577
rect 3533 8117 3539 8477
rect 3573 8117 3613 8477
rect 3533 8098 3613 8117
rect 4635 11337 4715 11357
rect 4635 9777 4675 11337
rect 4709 9777 4715 11337
rect 4635 9677 4715 9777
rect 4635 8117 4675 9677
rect 4709 8117 4715 9677
rect 4635 8105 4715 8117
rect 3533 8086 4020 8098
rect 3533 8052 3636 8086
rect 4004 8052 4020 8086
rect 3533 8040 4020 8052
rect 4228 8086 4607 8098
rect 4228 8052 4244 8086
rect 4595 8052 4607 8086
rect 4228 7937 4607 8052
rect 3828 7925 4715 7937
rect 3828 7891 3844 7925
rect 4612 7891 4715 7925
rect 3828 7879 4715 7891
rect 3371 7371 3451 7471
rect 3371 3711 3411 7371
rect 3445 3711 3451 7371
rect 3371 3591 3451 3711
rect 3371 1640 3411 3591
rect 85 1560 3411 1640
rect 85 231 125 1560
rect 45 219 125 231
rect 3371 231 3411 1560
rect 3445 231 3451 3591
rect 3371 219 3451 231
rect 4635 7859 4715 7879
rect 4635 7699 4675 7859
rect 4709 7699 4715 7859
rect 4635 7491 4715 7699
rect 4635 3911 4675 7491
rect 4709 3911 4715 7491
rect 4635 3811 4715 3911
rect 4635 231 4675 3811
rect 4709 231 4715 3811
rect 4635 219 4715 231
rect 0 67 4760 100
rect 0 33 50 67
rect 4710 33 4760 67
rect 0 0 4760 33
<< labels >>
rlabel metal1 45 219 125 11589 0 NB
port 1 nsew
rlabel metal1 4635 8105 4715 11835 0 PB
port 2 nsew
rlabel metal1 4635 219 4715 7937 0 CN
port 3 nsew
rlabel metal1 3533 8040 3613 11749 0 CP
port 4 nsew
rlabel metal1 0 0 4760 100 0 VSS
port 6 nsew
rlabel metal1 0 11868 4760 11968 0 VDD
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 4760 12004
<< end >>
