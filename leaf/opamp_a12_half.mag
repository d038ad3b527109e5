magic
tech sky130A
magscale 1 2
timestamp 1798132331
<< checkpaint >>
rect -1260 3769 5524 7877
rect -1225 3341 5418 3769
rect -1225 1360 5489 3341
rect -1260 -1260 5524 1360
<< nwell >>
rect 0 5029 4264 6617
<< nmos >>
rect 132 4409 4132 4889
rect 132 3869 4132 4349
rect 132 3329 4132 3809
rect 132 2789 4132 3269
rect 132 2249 4132 2729
rect 132 1681 532 2081
rect 3732 1681 4132 2081
rect 137 1330 4137 1570
rect 137 1036 4137 1276
rect 137 742 4137 982
rect 137 448 4137 688
rect 137 154 4137 394
<< pmos >>
rect 137 6127 3537 6427
rect 137 5773 3537 6073
rect 137 5419 3537 5719
rect 137 5065 3537 5365
<< pmoslvt >>
rect 3705 5065 4105 5465
<< ndiff >>
rect 132 4935 4132 4946
rect 132 4901 148 4935
rect 4116 4901 4132 4935
rect 132 4889 4132 4901
rect 132 4396 4132 4409
rect 132 4362 148 4396
rect 4116 4362 4132 4396
rect 132 4349 4132 4362
rect 132 3856 4132 3869
rect 132 3822 148 3856
rect 4116 3822 4132 3856
rect 132 3809 4132 3822
rect 132 3316 4132 3329
rect 132 3282 148 3316
rect 4116 3282 4132 3316
rect 132 3269 4132 3282
rect 132 2776 4132 2789
rect 132 2742 148 2776
rect 4116 2742 4132 2776
rect 132 2729 4132 2742
rect 132 2238 4132 2249
rect 132 2203 148 2238
rect 4116 2203 4132 2238
rect 132 2192 4132 2203
rect 132 2127 532 2138
rect 132 2092 148 2127
rect 516 2092 532 2127
rect 132 2081 532 2092
rect 3732 2127 4132 2138
rect 3732 2092 3748 2127
rect 4116 2092 4132 2127
rect 3732 2081 4132 2092
rect 132 1670 532 1681
rect 132 1635 148 1670
rect 516 1635 532 1670
rect 3732 1670 4132 1681
rect 132 1624 532 1635
rect 3732 1635 3748 1670
rect 4116 1635 4132 1670
rect 3732 1624 4132 1635
rect 80 1554 137 1570
rect 80 1346 92 1554
rect 126 1346 137 1554
rect 80 1330 137 1346
rect 4137 1554 4194 1570
rect 4137 1346 4148 1554
rect 4182 1346 4194 1554
rect 4137 1330 4194 1346
rect 80 1260 137 1276
rect 80 1052 92 1260
rect 126 1052 137 1260
rect 80 1036 137 1052
rect 4137 1260 4194 1276
rect 4137 1052 4148 1260
rect 4182 1052 4194 1260
rect 4137 1036 4194 1052
rect 80 966 137 982
rect 80 758 92 966
rect 126 758 137 966
rect 80 742 137 758
rect 4137 966 4194 982
rect 4137 758 4148 966
rect 4182 758 4194 966
rect 4137 742 4194 758
rect 80 672 137 688
rect 80 464 92 672
rect 126 464 137 672
rect 80 448 137 464
rect 4137 672 4194 688
rect 4137 464 4148 672
rect 4182 464 4194 672
rect 4137 448 4194 464
rect 80 378 137 394
rect 80 170 92 378
rect 126 170 137 378
rect 80 154 137 170
rect 4137 378 4194 394
rect 4137 170 4148 378
rect 4182 170 4194 378
rect 4137 154 4194 170
<< pdiff >>
rect 80 6411 137 6427
rect 80 6143 92 6411
rect 126 6143 137 6411
rect 80 6127 137 6143
rect 3537 6411 3594 6427
rect 3537 6143 3548 6411
rect 3582 6143 3594 6411
rect 3537 6127 3594 6143
rect 80 6057 137 6073
rect 80 5789 92 6057
rect 126 5789 137 6057
rect 80 5773 137 5789
rect 3537 6057 3594 6073
rect 3537 5789 3548 6057
rect 3582 5789 3594 6057
rect 3537 5773 3594 5789
rect 80 5703 137 5719
rect 80 5435 92 5703
rect 126 5435 137 5703
rect 80 5419 137 5435
rect 3537 5703 3594 5719
rect 3537 5435 3548 5703
rect 3582 5435 3594 5703
rect 3537 5419 3594 5435
rect 3648 5449 3705 5465
rect 80 5349 137 5365
rect 80 5081 92 5349
rect 126 5081 137 5349
rect 80 5065 137 5081
rect 3537 5349 3594 5365
rect 3537 5081 3548 5349
rect 3582 5081 3594 5349
rect 3537 5065 3594 5081
rect 3648 5081 3660 5449
rect 3694 5081 3705 5449
rect 3648 5065 3705 5081
rect 4105 5449 4162 5465
rect 4105 5081 4116 5449
rect 4150 5081 4162 5449
rect 4105 5065 4162 5081
<< ndiffc >>
rect 148 4901 4116 4935
rect 148 4362 4116 4396
rect 148 3822 4116 3856
rect 148 3282 4116 3316
rect 148 2742 4116 2776
rect 148 2203 4116 2238
rect 148 2092 516 2127
rect 3748 2092 4116 2127
rect 148 1635 516 1670
rect 3748 1635 4116 1670
rect 92 1346 126 1554
rect 4148 1346 4182 1554
rect 92 1052 126 1260
rect 4148 1052 4182 1260
rect 92 758 126 966
rect 4148 758 4182 966
rect 92 464 126 672
rect 4148 464 4182 672
rect 92 170 126 378
rect 4148 170 4182 378
<< pdiffc >>
rect 92 6143 126 6411
rect 3548 6143 3582 6411
rect 92 5789 126 6057
rect 3548 5789 3582 6057
rect 92 5435 126 5703
rect 3548 5435 3582 5703
rect 92 5081 126 5349
rect 3548 5081 3582 5349
rect 3660 5081 3694 5449
rect 4116 5081 4150 5449
<< psubdiff >>
rect 586 2105 3678 2138
rect 586 2071 619 2105
rect 3645 2071 3678 2105
rect 586 2038 3678 2071
rect 0 67 4264 100
rect 0 33 50 67
rect 4214 33 4264 67
rect 0 0 4264 33
<< nsubdiff >>
rect 64 6548 4200 6581
rect 64 6514 97 6548
rect 4167 6514 4200 6548
rect 64 6481 4200 6514
<< psubdiffcont >>
rect 619 2071 3645 2105
rect 50 33 4214 67
<< nsubdiffcont >>
rect 97 6514 4167 6548
<< poly >>
rect 137 6427 3537 6453
rect 137 6073 3537 6127
rect 137 5719 3537 5773
rect 3709 5546 4101 5556
rect 3709 5512 3725 5546
rect 4085 5512 4101 5546
rect 3709 5491 4101 5512
rect 3705 5465 4105 5491
rect 137 5365 3537 5419
rect 137 5039 3537 5065
rect 3705 5039 4105 5065
rect 141 5018 3514 5039
rect 141 4984 157 5018
rect 3498 4984 3514 5018
rect 141 4974 3514 4984
rect 35 4869 132 4889
rect 35 4429 51 4869
rect 85 4429 132 4869
rect 35 4409 132 4429
rect 4132 4409 4158 4889
rect 35 4329 132 4349
rect 35 3889 51 4329
rect 85 3889 132 4329
rect 35 3869 132 3889
rect 4132 3869 4158 4349
rect 35 3789 132 3809
rect 35 3349 51 3789
rect 85 3349 132 3789
rect 35 3329 132 3349
rect 4132 3329 4158 3809
rect 35 3249 132 3269
rect 35 2809 51 3249
rect 85 2809 132 3249
rect 35 2789 132 2809
rect 4132 2789 4158 3269
rect 35 2709 132 2729
rect 35 2269 51 2709
rect 85 2269 132 2709
rect 35 2249 132 2269
rect 4132 2249 4158 2729
rect 35 2061 132 2081
rect 35 1701 51 2061
rect 85 1701 132 2061
rect 35 1681 132 1701
rect 532 1681 558 2081
rect 3706 1681 3732 2081
rect 4132 2061 4229 2081
rect 4132 1701 4179 2061
rect 4213 1701 4229 2061
rect 4132 1681 4229 1701
rect 600 1651 3664 1661
rect 600 1617 616 1651
rect 3648 1617 3664 1651
rect 600 1596 3664 1617
rect 137 1570 4137 1596
rect 137 1276 4137 1330
rect 137 982 4137 1036
rect 137 688 4137 742
rect 137 394 4137 448
rect 137 128 4137 154
<< polycont >>
rect 3725 5512 4085 5546
rect 157 4984 3498 5018
rect 51 4429 85 4869
rect 51 3889 85 4329
rect 51 3349 85 3789
rect 51 2809 85 3249
rect 51 2269 85 2709
rect 51 1701 85 2061
rect 4179 1701 4213 2061
rect 616 1617 3648 1651
<< locali >>
rect 0 6548 4264 6581
rect 0 6514 50 6548
rect 4214 6514 4264 6548
rect 0 6481 4264 6514
rect 92 6411 126 6427
rect 92 6057 126 6143
rect 3548 6411 3582 6481
rect 3548 6127 3582 6143
rect 92 5773 126 5789
rect 3548 6057 3582 6073
rect 92 5703 126 5719
rect 92 5349 126 5435
rect 3548 5703 3582 5789
rect 3709 5512 3725 5546
rect 4085 5512 4101 5546
rect 3548 5419 3582 5435
rect 3660 5449 3694 5465
rect 92 5065 126 5081
rect 3548 5349 3582 5365
rect 3582 5081 3660 5349
rect 141 4984 157 5018
rect 3498 4984 3514 5018
rect 3548 4935 3694 5081
rect 4116 5449 4150 5465
rect 4116 5065 4150 5081
rect 132 4901 148 4935
rect 4116 4901 4132 4935
rect 51 4869 85 4889
rect 51 4409 85 4429
rect 132 4362 148 4396
rect 4116 4362 4132 4396
rect 51 4329 85 4349
rect 51 3869 85 3889
rect 132 3822 148 3856
rect 4116 3822 4132 3856
rect 51 3789 85 3809
rect 51 3329 85 3349
rect 132 3282 148 3316
rect 4116 3282 4132 3316
rect 51 3249 85 3269
rect 51 2789 85 2809
rect 132 2742 148 2776
rect 4116 2742 4132 2776
rect 51 2709 85 2729
rect 51 2249 85 2269
rect 132 2203 148 2238
rect 4116 2203 4132 2238
rect 132 2127 532 2203
rect 132 2092 148 2127
rect 516 2092 532 2127
rect 586 2105 3678 2138
rect 51 2061 85 2081
rect 586 2071 619 2105
rect 3645 2071 3678 2105
rect 3732 2092 3748 2127
rect 4116 2092 4132 2127
rect 586 2038 3678 2071
rect 4179 2061 4213 2081
rect 51 1681 85 1701
rect 4179 1681 4213 1701
rect 132 1635 148 1670
rect 516 1635 532 1670
rect 600 1617 616 1651
rect 3648 1617 3664 1651
rect 3732 1635 3748 1670
rect 4116 1635 4132 1670
rect 4082 1570 4116 1635
rect 92 1554 126 1570
rect 4082 1554 4182 1570
rect 4082 1536 4148 1554
rect 92 1260 126 1346
rect 4148 1330 4182 1346
rect 92 1036 126 1052
rect 4148 1260 4182 1276
rect 92 966 126 982
rect 92 672 126 758
rect 4148 966 4182 1052
rect 4148 742 4182 758
rect 92 448 126 464
rect 4148 672 4182 688
rect 92 378 126 394
rect 92 100 126 170
rect 4148 378 4182 464
rect 4148 154 4182 170
rect 0 67 4264 100
rect 0 33 50 67
rect 4214 33 4264 67
rect 0 0 4264 33
<< viali >>
rect 50 6514 97 6548
rect 97 6514 4167 6548
rect 4167 6514 4214 6548
rect 3725 5512 4085 5546
rect 157 4984 308 5018
rect 4116 5081 4150 5449
rect 593 4901 969 4935
rect 51 4429 85 4869
rect 165 4362 541 4396
rect 51 3889 85 4329
rect 593 3822 969 3856
rect 51 3349 85 3789
rect 165 3282 541 3316
rect 51 2809 85 3249
rect 593 2742 969 2776
rect 51 2269 85 2709
rect 165 2203 541 2238
rect 51 1701 85 2061
rect 3932 2092 4099 2127
rect 4179 1701 4213 2061
rect 172 1635 268 1670
rect 2104 1617 2160 1651
rect 50 33 4214 67
<< metal1 >>
rect 0 6548 4264 6581
rect 0 6514 50 6548
rect 4214 6514 4264 6548
rect 0 6481 4264 6514
rect 3713 5546 4097 5561
rect 3713 5512 3725 5546
rect 4085 5512 4097 5546
rect 3713 5497 4097 5512
rect 3920 5449 4156 5461
rect 3920 5081 4116 5449
rect 4150 5081 4156 5449
rect 3920 5069 4156 5081
rect 45 5018 320 5033
rect 45 4984 157 5018
rect 308 4984 320 5018
rect 45 4969 320 4984
rect 581 4935 981 4947
rect 581 4901 593 4935
rect 969 4901 981 4935
rect 45 4869 125 4881
rect 45 4429 51 4869
rect 85 4429 125 4869
rect 45 4329 125 4429
rect 45 3889 51 4329
rect 85 3889 125 4329
rect 45 3789 125 3889
rect 45 3349 51 3789
rect 85 3349 125 3789
rect 45 3249 125 3349
rect 45 2809 51 3249
rect 85 2809 125 3249
rect 45 2709 125 2809
rect 45 2269 51 2709
rect 85 2269 125 2709
rect 45 2257 125 2269
rect 153 4396 553 4408
rect 153 4362 165 4396
rect 541 4362 553 4396
rect 153 3316 553 4362
rect 153 3282 165 3316
rect 541 3282 553 3316
rect 153 2238 553 3282
rect 581 3856 981 4901
rect 581 3822 593 3856
rect 969 3822 981 3856
rect 581 2776 981 3822
rect 581 2742 593 2776
rect 969 2742 981 2776
rect 581 2730 981 2742
rect 153 2203 165 2238
rect 541 2203 553 2238
rect 153 2192 553 2203
rect 3920 2127 4111 5069
rect 3920 2092 3932 2127
rect 4099 2092 4111 2127
rect 45 2061 125 2073
rect 3920 2070 4111 2092
rect 45 1701 51 2061
rect 85 1701 125 2061
rect 45 1689 125 1701
rect 4139 2061 4219 2073
rect 4139 1701 4179 2061
rect 4213 1701 4219 2061
rect 4139 1689 4219 1701
rect 160 1670 280 1682
rect 160 1635 172 1670
rect 268 1635 280 1670
rect 160 100 280 1635
rect 2092 1651 2172 1666
rect 2092 1617 2104 1651
rect 2160 1617 2172 1651
rect 2092 1602 2172 1617
rect 0 67 4264 100
rect 0 33 50 67
rect 4214 33 4264 67
rect 0 0 4264 33
<< labels >>
rlabel metal1 0 0 4264 100 0 VSS
port 10 nsew
rlabel metal1 0 6481 4264 6581 0 VDD
port 9 nsew
rlabel metal1 2092 1602 2172 1666 0 XM
port 3 nsew
rlabel metal1 45 1689 125 2073 0 TG
port 5 nsew
rlabel metal1 4139 1689 4219 2073 0 CN
port 8 nsew
rlabel metal1 45 2257 125 4881 0 G
port 1 nsew
rlabel metal1 153 2192 553 4408 0 S
port 4 nsew
rlabel metal1 45 4969 320 5033 0 FB
port 6 nsew
rlabel metal1 3713 5497 4097 5561 0 CP
port 7 nsew
rlabel metal1 3920 2070 4111 5461 0 X
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 4264 6617
<< end >>
