magic
tech sky130A
magscale 1 2
timestamp 1798132332
<< checkpaint >>
rect -1260 11464 8863 14156
rect -1225 1360 8863 11464
rect -1260 -1260 8863 1360
<< nwell >>
rect 0 12724 7603 12896
rect 1392 140 7603 12724
<< nmos >>
rect 1128 11699 1212 12599
rect 888 11231 1212 11531
rect 132 7451 456 11151
rect 510 7451 834 11151
rect 888 7451 1212 11151
rect 132 3691 456 7391
rect 510 3691 834 7391
rect 888 3691 1212 7391
rect 132 211 456 3611
<< pmos >>
rect 6271 9031 7471 12031
rect 6271 5971 7471 8971
<< pmoslvt >>
rect 1582 8593 5982 10593
rect 1582 6533 5982 8533
rect 1582 4473 5982 6473
rect 1582 2413 5982 4413
rect 1582 353 5982 2353
rect 7071 12199 7471 12599
rect 7071 233 7471 1833
<< ndiff >>
rect 1128 12644 1212 12656
rect 1128 12610 1144 12644
rect 1196 12610 1212 12644
rect 1128 12599 1212 12610
rect 1128 11687 1212 11699
rect 1128 11653 1144 11687
rect 1196 11653 1212 11687
rect 1128 11642 1212 11653
rect 888 11576 1212 11588
rect 888 11542 904 11576
rect 1196 11542 1212 11576
rect 888 11531 1212 11542
rect 132 11196 456 11208
rect 132 11162 148 11196
rect 440 11162 456 11196
rect 132 11151 456 11162
rect 510 11196 834 11208
rect 510 11162 526 11196
rect 818 11162 834 11196
rect 510 11151 834 11162
rect 888 11151 1212 11231
rect 132 7391 456 7451
rect 510 7391 834 7451
rect 888 7391 1212 7451
rect 132 3611 456 3691
rect 510 3680 834 3691
rect 510 3646 526 3680
rect 818 3646 834 3680
rect 510 3634 834 3646
rect 888 3680 1212 3691
rect 888 3646 904 3680
rect 1196 3646 1212 3680
rect 888 3634 1212 3646
rect 132 200 456 211
rect 132 166 148 200
rect 440 166 456 200
rect 132 154 456 166
<< pdiff >>
rect 1582 10639 5982 10650
rect 1582 10604 1598 10639
rect 5966 10604 5982 10639
rect 1582 10593 5982 10604
rect 1582 8580 5982 8593
rect 1582 8546 1598 8580
rect 5966 8546 5982 8580
rect 1582 8533 5982 8546
rect 1582 6520 5982 6533
rect 1582 6486 1598 6520
rect 5966 6486 5982 6520
rect 1582 6473 5982 6486
rect 1582 4460 5982 4473
rect 1582 4426 1598 4460
rect 5966 4426 5982 4460
rect 1582 4413 5982 4426
rect 1582 2400 5982 2413
rect 1582 2366 1598 2400
rect 5966 2366 5982 2400
rect 1582 2353 5982 2366
rect 1582 342 5982 353
rect 1582 308 1598 342
rect 5966 308 5982 342
rect 1582 296 5982 308
rect 7071 12644 7471 12656
rect 7071 12610 7087 12644
rect 7455 12610 7471 12644
rect 7071 12599 7471 12610
rect 7071 12187 7471 12199
rect 7071 12153 7087 12187
rect 7455 12153 7471 12187
rect 7071 12142 7471 12153
rect 6271 12076 7471 12088
rect 6271 12042 6287 12076
rect 7455 12042 7471 12076
rect 6271 12031 7471 12042
rect 6271 8971 7471 9031
rect 6271 5959 7471 5971
rect 6271 5925 6287 5959
rect 7455 5925 7471 5959
rect 6271 5914 7471 5925
rect 7071 1879 7471 1890
rect 7071 1844 7087 1879
rect 7455 1844 7471 1879
rect 7071 1833 7471 1844
rect 7071 222 7471 233
rect 7071 188 7087 222
rect 7455 188 7471 222
rect 7071 176 7471 188
<< ndiffc >>
rect 1144 12610 1196 12644
rect 1144 11653 1196 11687
rect 904 11542 1196 11576
rect 148 11162 440 11196
rect 526 11162 818 11196
rect 526 3646 818 3680
rect 904 3646 1196 3680
rect 148 166 440 200
<< pdiffc >>
rect 1598 10604 5966 10639
rect 1598 8546 5966 8580
rect 1598 6486 5966 6520
rect 1598 4426 5966 4460
rect 1598 2366 5966 2400
rect 1598 308 5966 342
rect 7087 12610 7455 12644
rect 7087 12153 7455 12187
rect 6287 12042 7455 12076
rect 6287 5925 7455 5959
rect 7087 1844 7455 1879
rect 7087 188 7455 222
<< psubdiff >>
rect 1266 12618 1366 12658
rect 1266 140 1299 12618
rect 1333 140 1366 12618
rect 1266 100 1366 140
rect 0 67 7603 100
rect 0 33 50 67
rect 7553 33 7603 67
rect 0 0 7603 33
<< nsubdiff >>
rect 64 12827 7539 12860
rect 64 12793 97 12827
rect 7506 12793 7539 12827
rect 64 12760 7539 12793
rect 1428 12720 1528 12760
rect 1428 216 1461 12720
rect 1495 216 1528 12720
rect 6117 12720 6217 12760
rect 1428 176 1528 216
rect 6117 216 6150 12720
rect 6184 216 6217 12720
rect 6117 176 6217 216
<< psubdiffcont >>
rect 1299 140 1333 12618
rect 50 33 7553 67
<< nsubdiffcont >>
rect 97 12793 7506 12827
rect 1461 216 1495 12720
rect 6150 216 6184 12720
<< poly >>
rect 35 12579 1128 12599
rect 35 11719 51 12579
rect 85 11719 1128 12579
rect 35 11699 1128 11719
rect 1212 11699 1238 12599
rect 35 11511 888 11531
rect 35 11251 51 11511
rect 85 11251 888 11511
rect 35 11231 888 11251
rect 1212 11231 1238 11531
rect 35 11131 132 11151
rect 35 7471 51 11131
rect 85 7471 132 11131
rect 35 7451 132 7471
rect 456 7451 510 11151
rect 834 7451 888 11151
rect 1212 7451 1238 11151
rect 35 7371 132 7391
rect 35 3711 51 7371
rect 85 3711 132 7371
rect 35 3691 132 3711
rect 456 3691 510 7391
rect 834 3691 888 7391
rect 1212 3691 1238 7391
rect 35 3591 132 3611
rect 35 231 51 3591
rect 85 231 132 3591
rect 35 211 132 231
rect 456 211 1238 3611
rect 1556 8593 1582 10593
rect 5982 10573 6079 10593
rect 5982 8613 6029 10573
rect 6063 8613 6079 10573
rect 5982 8593 6079 8613
rect 1556 6533 1582 8533
rect 5982 8513 6079 8533
rect 5982 6553 6029 8513
rect 6063 6553 6079 8513
rect 5982 6533 6079 6553
rect 1556 4473 1582 6473
rect 5982 6453 6079 6473
rect 5982 4493 6029 6453
rect 6063 4493 6079 6453
rect 5982 4473 6079 4493
rect 1556 2413 1582 4413
rect 5982 4393 6079 4413
rect 5982 2433 6029 4393
rect 6063 2433 6079 4393
rect 5982 2413 6079 2433
rect 1556 353 1582 2353
rect 5982 2333 6079 2353
rect 5982 373 6029 2333
rect 6063 373 6079 2333
rect 5982 353 6079 373
rect 7045 12199 7071 12599
rect 7471 12579 7568 12599
rect 7471 12219 7518 12579
rect 7552 12219 7568 12579
rect 7471 12199 7568 12219
rect 6245 9031 6271 12031
rect 7471 12011 7568 12031
rect 7471 9051 7518 12011
rect 7552 9051 7568 12011
rect 7471 9031 7568 9051
rect 6245 5971 6271 8971
rect 7471 8951 7568 8971
rect 7471 5991 7518 8951
rect 7552 5991 7568 8951
rect 7471 5971 7568 5991
rect 7045 233 7071 1833
rect 7471 1813 7568 1833
rect 7471 253 7518 1813
rect 7552 253 7568 1813
rect 7471 233 7568 253
<< polycont >>
rect 51 11719 85 12579
rect 51 11251 85 11511
rect 51 7471 85 11131
rect 51 3711 85 7371
rect 51 231 85 3591
rect 6029 8613 6063 10573
rect 6029 6553 6063 8513
rect 6029 4493 6063 6453
rect 6029 2433 6063 4393
rect 6029 373 6063 2333
rect 7518 12219 7552 12579
rect 7518 9051 7552 12011
rect 7518 5991 7552 8951
rect 7518 253 7552 1813
<< locali >>
rect 0 12827 7603 12860
rect 0 12793 50 12827
rect 7553 12793 7603 12827
rect 0 12760 7603 12793
rect 1428 12720 1528 12760
rect 1128 12610 1144 12644
rect 1196 12610 1212 12644
rect 1266 12618 1366 12658
rect 51 12579 85 12599
rect 51 11699 85 11719
rect 1128 11653 1144 11687
rect 1196 11653 1212 11687
rect 1128 11576 1212 11653
rect 888 11542 904 11576
rect 1196 11542 1212 11576
rect 51 11511 85 11531
rect 51 11231 85 11251
rect 132 11162 148 11196
rect 440 11162 526 11196
rect 818 11162 834 11196
rect 51 11131 85 11151
rect 51 7451 85 7471
rect 51 7371 85 7391
rect 51 3691 85 3711
rect 510 3646 526 3680
rect 818 3646 904 3680
rect 1196 3646 1212 3680
rect 51 3591 85 3611
rect 51 211 85 231
rect 132 166 148 200
rect 440 166 456 200
rect 132 100 456 166
rect 1266 140 1299 12618
rect 1333 140 1366 12618
rect 1428 216 1461 12720
rect 1495 216 1528 12720
rect 6117 12720 6217 12760
rect 1582 10604 1594 10639
rect 5966 10604 5982 10639
rect 6029 10573 6063 10593
rect 6029 8593 6063 8613
rect 1582 8546 1598 8580
rect 5966 8546 5982 8580
rect 6029 8513 6063 8533
rect 6029 6533 6063 6553
rect 1582 6486 1594 6520
rect 5966 6486 5982 6520
rect 6029 6453 6063 6473
rect 6029 4473 6063 4493
rect 1582 4426 1598 4460
rect 5966 4426 5982 4460
rect 6029 4393 6063 4413
rect 6029 2413 6063 2433
rect 1582 2366 1594 2400
rect 5966 2366 5982 2400
rect 6029 2333 6063 2353
rect 6029 353 6063 373
rect 1582 308 1598 342
rect 5966 308 5982 342
rect 1428 176 1528 216
rect 6117 216 6150 12720
rect 6184 5959 6217 12720
rect 7071 12610 7087 12644
rect 7455 12610 7471 12644
rect 7518 12579 7552 12599
rect 7518 12199 7552 12219
rect 7071 12153 7087 12187
rect 7455 12153 7471 12187
rect 7071 12076 7471 12153
rect 6271 12042 6287 12076
rect 7455 12042 7471 12076
rect 7518 12011 7552 12031
rect 7518 9031 7552 9051
rect 7518 8951 7552 8971
rect 7518 5971 7552 5991
rect 6184 5925 6287 5959
rect 7455 5925 7471 5959
rect 6184 1879 6217 5925
rect 6184 1844 7087 1879
rect 7455 1844 7471 1879
rect 6184 216 6217 1844
rect 7518 1813 7552 1833
rect 7518 233 7552 253
rect 6117 176 6217 216
rect 7071 188 7087 222
rect 7455 188 7471 222
rect 1266 100 1366 140
rect 0 67 7603 100
rect 0 33 50 67
rect 7553 33 7603 67
rect 0 0 7603 33
<< viali >>
rect 50 12793 97 12827
rect 97 12793 7506 12827
rect 7506 12793 7553 12827
rect 1144 12610 1196 12644
rect 51 11719 85 12579
rect 904 11542 1196 11576
rect 51 11251 85 11511
rect 51 7471 85 11131
rect 51 3711 85 7371
rect 51 231 85 3591
rect 1594 10604 1598 10639
rect 1598 10604 3717 10639
rect 6029 8613 6063 10573
rect 3797 8546 5921 8580
rect 6029 6553 6063 8513
rect 1594 6486 1598 6520
rect 1598 6486 3717 6520
rect 6029 4493 6063 6453
rect 3797 4426 5921 4460
rect 6029 2433 6063 4393
rect 1594 2366 1598 2400
rect 1598 2366 3717 2400
rect 6029 373 6063 2333
rect 3797 308 5921 342
rect 7087 12610 7438 12644
rect 7518 12219 7552 12579
rect 7518 9051 7552 12011
rect 7518 5991 7552 8951
rect 7518 253 7552 1813
rect 7087 188 7438 222
rect 50 33 7553 67
<< metal1 >>
rect 0 12827 7603 12860
rect 0 12793 50 12827
rect 7553 12793 7603 12827
rect 0 12760 7603 12793
rect 1128 12644 7450 12656
rect 1128 12610 1144 12644
rect 1196 12610 7087 12644
rect 7438 12610 7450 12644
rect 1128 12598 7450 12610
rect 45 12579 125 12591
rect 45 11719 51 12579
rect 85 11719 125 12579
rect 3742 12478 3822 12598
rect 7478 12579 7558 12591
rect 7478 12219 7518 12579
rect 7552 12219 7558 12579
rect 7478 12207 7558 12219
rect 45 11707 125 11719
rect 7478 12011 7558 12023
rect 888 11576 3729 11589
rect 888 11542 904 11576
rect 1196 11542 3729 11576
rect 888 11530 3729 11542
rect 45 11511 125 11523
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
rect 85 231 125 3591
rect 1582 10639 3729 11530
rect 1582 10604 1594 10639
rect 3717 10604 3729 10639
rect 1582 6520 3729 10604
rect 5989 10573 6069 10585
rect 5989 8613 6029 10573
rect 6063 8613 6069 10573
rect 1582 6486 1594 6520
rect 3717 6486 3729 6520
rect 1582 2400 3729 6486
rect 1582 2366 1594 2400
rect 3717 2366 3729 2400
rect 1582 2354 3729 2366
rect 3785 8580 5933 8592
rect 3785 8546 3797 8580
rect 5921 8546 5933 8580
rect 3785 4460 5933 8546
rect 3785 4426 3797 4460
rect 5921 4426 5933 4460
rect 45 219 125 231
rect 3785 342 5933 4426
rect 5989 8513 6069 8613
rect 5989 6553 6029 8513
rect 6063 6553 6069 8513
rect 5989 6453 6069 6553
rect 5989 4493 6029 6453
rect 6063 4493 6069 6453
rect 7478 9051 7518 12011
rect 7552 9051 7558 12011
rect 7478 8951 7558 9051
rect 7478 5991 7518 8951
rect 7552 5991 7558 8951
rect 7478 5979 7558 5991
rect 5989 4393 6069 4493
rect 5989 2433 6029 4393
rect 6063 2433 6069 4393
rect 5989 2333 6069 2433
rect 5989 373 6029 2333
rect 6063 373 6069 2333
rect 5989 361 6069 373
rect 7478 1813 7558 1825
rect 3785 308 3797 342
rect 5921 308 5933 342
rect 3785 234 5933 308
rect 7478 253 7518 1813
rect 7552 253 7558 1813
rect 7478 241 7558 253
rect 3785 222 7450 234
rect 3785 188 7087 222
rect 7438 188 7450 222
rect 3785 176 7450 188
rect 0 67 7603 100
rect 0 33 50 67
rect 7553 33 7603 67
rect 0 0 7603 33
<< labels >>
rlabel metal1 0 0 7603 100 0 VSS
port 10 nsew
rlabel metal1 0 12760 7603 12860 0 VDD
port 9 nsew
rlabel metal1 45 219 125 11523 0 NB
port 6 nsew
rlabel metal1 5989 361 6069 10585 0 G
port 1 nsew
rlabel metal1 7478 241 7558 1825 0 TG
port 5 nsew
rlabel metal1 7478 5979 7558 12023 0 XM
port 3 nsew
rlabel metal1 7478 12207 7558 12591 0 CP
port 7 nsew
rlabel metal1 45 11707 125 12591 0 CN
port 8 nsew
rlabel metal1 3785 176 5933 8592 0 S
port 4 nsew
rlabel metal1 3742 12478 3822 12656 0 X
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 7603 12896
<< end >>
