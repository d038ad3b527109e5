magic
tech sky130A
magscale 1 2
timestamp 1798132330
<< checkpaint >>
rect -1260 9176 3740 14036
rect -1194 5071 3613 9176
rect -1194 2151 3705 5071
rect -1194 2094 3608 2151
rect -1194 1360 3283 2094
rect -1260 -1260 3740 1360
<< nwell >>
rect 0 10436 2480 12776
rect 127 3936 2353 10182
<< nmos >>
rect 163 211 531 3811
rect 585 211 953 3811
rect 1007 211 1375 3811
rect 1429 211 1797 3811
rect 2148 3411 2348 3811
<< pmos >>
rect 163 10529 283 12529
rect 163 7089 2163 10089
rect 163 4029 2163 7029
<< pmoslvt >>
rect 1548 11097 2348 11897
rect 2148 10529 2348 10929
<< ndiff >>
rect 163 3857 531 3868
rect 163 3822 179 3857
rect 515 3822 531 3857
rect 163 3811 531 3822
rect 585 3857 953 3868
rect 585 3822 601 3857
rect 937 3822 953 3857
rect 585 3811 953 3822
rect 1007 3857 1375 3868
rect 1007 3822 1023 3857
rect 1359 3822 1375 3857
rect 1007 3811 1375 3822
rect 1429 3857 1797 3868
rect 1429 3822 1445 3857
rect 1781 3822 1797 3857
rect 1429 3811 1797 3822
rect 2148 3857 2348 3868
rect 2148 3822 2164 3857
rect 2332 3822 2348 3857
rect 2148 3811 2348 3822
rect 2148 3400 2348 3411
rect 2148 3366 2164 3400
rect 2332 3366 2348 3400
rect 2148 3354 2348 3366
rect 163 200 531 211
rect 163 166 179 200
rect 515 166 531 200
rect 163 154 531 166
rect 585 200 953 211
rect 585 166 601 200
rect 937 166 953 200
rect 585 154 953 166
rect 1007 200 1375 211
rect 1007 166 1023 200
rect 1359 166 1375 200
rect 1007 154 1375 166
rect 1429 200 1797 211
rect 1429 166 1445 200
rect 1781 166 1797 200
rect 1429 154 1797 166
<< pdiff >>
rect 163 12575 283 12586
rect 163 12541 179 12575
rect 267 12541 283 12575
rect 163 12529 283 12541
rect 1548 11943 2348 11954
rect 1548 11909 1564 11943
rect 2332 11909 2348 11943
rect 1548 11897 2348 11909
rect 1548 11086 2348 11097
rect 1548 11052 1564 11086
rect 2332 11052 2348 11086
rect 1548 11040 2348 11052
rect 2148 10975 2348 10986
rect 2148 10941 2164 10975
rect 2332 10941 2348 10975
rect 2148 10929 2348 10941
rect 163 10518 283 10529
rect 163 10484 179 10518
rect 267 10484 283 10518
rect 163 10472 283 10484
rect 2148 10518 2348 10529
rect 2148 10484 2164 10518
rect 2332 10484 2348 10518
rect 2148 10472 2348 10484
rect 163 10134 2163 10146
rect 163 10100 179 10134
rect 2147 10100 2163 10134
rect 163 10089 2163 10100
rect 163 7076 2163 7089
rect 163 7042 179 7076
rect 2147 7042 2163 7076
rect 163 7029 2163 7042
rect 163 4017 2163 4029
rect 163 3983 179 4017
rect 2147 3983 2163 4017
rect 163 3972 2163 3983
<< ndiffc >>
rect 179 3822 515 3857
rect 601 3822 937 3857
rect 1023 3822 1359 3857
rect 1445 3822 1781 3857
rect 2164 3822 2332 3857
rect 2164 3366 2332 3400
rect 179 166 515 200
rect 601 166 937 200
rect 1023 166 1359 200
rect 1445 166 1781 200
<< pdiffc >>
rect 179 12541 267 12575
rect 1564 11909 2332 11943
rect 1564 11052 2332 11086
rect 2164 10941 2332 10975
rect 179 10484 267 10518
rect 2164 10484 2332 10518
rect 179 10100 2147 10134
rect 179 7042 2147 7076
rect 179 3983 2147 4017
<< psubdiff >>
rect 1923 3267 2023 3300
rect 1923 133 1956 3267
rect 1990 133 2023 3267
rect 1923 100 2023 133
rect 0 67 2480 100
rect 0 33 50 67
rect 2430 33 2480 67
rect 0 0 2480 33
<< nsubdiff >>
rect 64 12707 2416 12740
rect 64 12673 97 12707
rect 2383 12673 2416 12707
rect 64 12640 2416 12673
rect 2217 10113 2317 10146
rect 2217 4034 2250 10113
rect 2284 4034 2317 10113
rect 2217 4001 2317 4034
<< psubdiffcont >>
rect 1956 133 1990 3267
rect 50 33 2430 67
<< nsubdiffcont >>
rect 97 12673 2383 12707
rect 2250 4034 2284 10113
<< poly >>
rect 66 12509 163 12529
rect 66 10549 82 12509
rect 116 10549 163 12509
rect 66 10529 163 10549
rect 283 10529 309 12529
rect 1522 11097 1548 11897
rect 2348 11877 2445 11897
rect 2348 11117 2395 11877
rect 2429 11117 2445 11877
rect 2348 11097 2445 11117
rect 2122 10529 2148 10929
rect 2348 10909 2445 10929
rect 2348 10549 2395 10909
rect 2429 10549 2445 10909
rect 2348 10529 2445 10549
rect 66 10069 163 10089
rect 66 7109 82 10069
rect 116 7109 163 10069
rect 66 7089 163 7109
rect 2163 7089 2189 10089
rect 66 7009 163 7029
rect 66 4049 82 7009
rect 116 4049 163 7009
rect 66 4029 163 4049
rect 2163 4029 2189 7029
rect 66 3791 163 3811
rect 66 231 82 3791
rect 116 231 163 3791
rect 66 211 163 231
rect 531 211 585 3811
rect 953 211 1007 3811
rect 1375 211 1429 3811
rect 1797 211 1823 3811
rect 2122 3411 2148 3811
rect 2348 3791 2445 3811
rect 2348 3431 2395 3791
rect 2429 3431 2445 3791
rect 2348 3411 2445 3431
<< polycont >>
rect 82 10549 116 12509
rect 2395 11117 2429 11877
rect 2395 10549 2429 10909
rect 82 7109 116 10069
rect 82 4049 116 7009
rect 82 231 116 3791
rect 2395 3431 2429 3791
<< locali >>
rect 0 12707 2480 12740
rect 0 12673 50 12707
rect 2430 12673 2480 12707
rect 0 12640 2480 12673
rect 163 12575 283 12640
rect 163 12541 179 12575
rect 267 12541 283 12575
rect 82 12509 116 12529
rect 1548 11943 2348 12640
rect 1548 11909 1564 11943
rect 2332 11909 2348 11943
rect 2395 11877 2429 11897
rect 2395 11097 2429 11117
rect 1548 11052 1560 11086
rect 2332 11052 2348 11086
rect 2148 10941 2160 10975
rect 2332 10941 2348 10975
rect 82 10529 116 10549
rect 2395 10909 2429 10929
rect 2395 10529 2429 10549
rect 163 10484 179 10518
rect 267 10484 2164 10518
rect 2332 10484 2348 10518
rect 163 10100 179 10134
rect 2147 10100 2163 10134
rect 2217 10113 2317 10146
rect 82 10069 116 10089
rect 82 7089 116 7109
rect 2217 7076 2250 10113
rect 163 7042 179 7076
rect 2147 7042 2250 7076
rect 82 7009 116 7029
rect 82 4029 116 4049
rect 2217 4034 2250 7042
rect 2284 4034 2317 10113
rect 163 3983 179 4017
rect 2147 3983 2163 4017
rect 2217 4001 2317 4034
rect 1429 3857 1797 3983
rect 163 3822 179 3857
rect 519 3822 531 3857
rect 585 3822 601 3857
rect 937 3822 1023 3857
rect 1359 3822 1375 3857
rect 1429 3822 1445 3857
rect 1781 3822 1837 3857
rect 2148 3822 2160 3857
rect 2332 3822 2348 3857
rect 82 3791 116 3811
rect 1797 3400 1837 3822
rect 2395 3791 2429 3811
rect 2395 3411 2429 3431
rect 1797 3366 2164 3400
rect 2332 3366 2348 3400
rect 82 211 116 231
rect 1923 3267 2023 3300
rect 163 166 179 200
rect 515 166 601 200
rect 937 166 953 200
rect 1007 166 1023 200
rect 1359 166 1445 200
rect 1781 166 1797 200
rect 1923 133 1956 3267
rect 1990 133 2023 3267
rect 1923 100 2023 133
rect 0 67 2480 100
rect 0 33 50 67
rect 2430 33 2480 67
rect 0 0 2480 33
<< viali >>
rect 50 12673 97 12707
rect 97 12673 2383 12707
rect 2383 12673 2430 12707
rect 82 10549 116 12509
rect 2395 11117 2429 11877
rect 1560 11052 1564 11086
rect 1564 11052 2108 11086
rect 2160 10941 2164 10975
rect 2164 10941 2315 10975
rect 2395 10549 2429 10909
rect 972 10100 1508 10134
rect 82 7109 116 10069
rect 1560 7042 2108 7076
rect 82 4049 116 7009
rect 972 3983 1508 4017
rect 196 3822 515 3857
rect 515 3822 519 3857
rect 2160 3822 2164 3857
rect 2164 3822 2315 3857
rect 82 231 116 3791
rect 2395 3431 2429 3791
rect 50 33 2430 67
<< metal1 >>
rect 0 12707 2480 12740
rect 0 12673 50 12707
rect 2430 12673 2480 12707
rect 0 12640 2480 12673
rect 76 12509 156 12521
rect 76 10549 82 12509
rect 116 10549 156 12509
rect 2355 11877 2435 11889
rect 2355 11117 2395 11877
rect 2429 11117 2435 11877
rect 2355 11105 2435 11117
rect 76 10537 156 10549
rect 1548 11086 2120 11098
rect 1548 11052 1560 11086
rect 2108 11052 2120 11086
rect 960 10134 1520 10146
rect 960 10100 972 10134
rect 1508 10100 1520 10134
rect 76 10069 156 10081
rect 76 7109 82 10069
rect 116 7109 156 10069
rect 76 7009 156 7109
rect 76 4049 82 7009
rect 116 4049 156 7009
rect 76 4037 156 4049
rect 960 4017 1520 10100
rect 1548 7076 2120 11052
rect 1548 7042 1560 7076
rect 2108 7042 2120 7076
rect 1548 7030 2120 7042
rect 2148 10975 2327 10987
rect 2148 10941 2160 10975
rect 2315 10941 2327 10975
rect 960 3983 972 4017
rect 1508 3983 1520 4017
rect 960 3971 1520 3983
rect 184 3857 531 3868
rect 184 3822 196 3857
rect 519 3822 531 3857
rect 76 3791 156 3803
rect 76 231 82 3791
rect 116 231 156 3791
rect 76 219 156 231
rect 184 100 531 3822
rect 2148 3857 2327 10941
rect 2355 10909 2435 10921
rect 2355 10549 2395 10909
rect 2429 10549 2435 10909
rect 2355 10537 2435 10549
rect 2148 3822 2160 3857
rect 2315 3822 2327 3857
rect 2148 3810 2327 3822
rect 2355 3791 2435 3803
rect 2355 3431 2395 3791
rect 2429 3431 2435 3791
rect 2355 3419 2435 3431
rect 0 67 2480 100
rect 0 33 50 67
rect 2430 33 2480 67
rect 0 0 2480 33
<< labels >>
rlabel metal1 0 0 2480 100 0 VSS
port 10 nsew
rlabel metal1 0 12640 2480 12740 0 VDD
port 9 nsew
rlabel metal1 76 219 156 3803 0 NB
port 6 nsew
rlabel metal1 76 4037 156 10081 0 G
port 1 nsew
rlabel metal1 76 10537 156 12521 0 XM
port 3 nsew
rlabel metal1 2355 3419 2435 3803 0 CN
port 8 nsew
rlabel metal1 2355 10537 2435 10921 0 CP
port 7 nsew
rlabel metal1 2355 11105 2435 11889 0 TG
port 5 nsew
rlabel metal1 1548 7030 2120 11098 0 S
port 4 nsew
rlabel metal1 2148 3810 2327 10987 0 X
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 2480 12776
<< end >>
