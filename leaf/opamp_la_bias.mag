magic
tech sky130A
magscale 1 2
timestamp 1798132330
<< checkpaint >>
rect -1260 -1260 16354 3761
<< nwell >>
rect 0 2329 15094 2501
rect 662 1714 15094 2329
rect 11750 1410 15094 1714
<< nmos >>
rect 137 1446 537 2246
rect 705 1446 4305 1646
rect 4365 1446 7965 1646
rect 8025 1446 11625 1646
rect 137 902 3737 1222
rect 3797 902 7397 1222
rect 7457 902 11057 1222
rect 11117 902 14717 1222
rect 137 528 3737 848
rect 3797 528 7397 848
rect 7457 528 11057 848
rect 11117 528 14717 848
rect 137 154 3737 474
rect 3797 154 7397 474
rect 7457 154 11057 474
rect 11117 154 14717 474
<< pmoslvt >>
rect 8475 1750 11675 1910
rect 11843 1446 12243 2246
rect 12411 1446 13211 2246
rect 13271 1446 14071 2246
<< ndiff >>
rect 80 2230 137 2246
rect 80 1462 92 2230
rect 126 1462 137 2230
rect 80 1446 137 1462
rect 537 2230 594 2246
rect 537 1462 548 2230
rect 582 1462 594 2230
rect 537 1446 594 1462
rect 648 1630 705 1646
rect 648 1462 660 1630
rect 694 1462 705 1630
rect 648 1446 705 1462
rect 4305 1446 4365 1646
rect 7965 1446 8025 1646
rect 11625 1630 11682 1646
rect 11625 1462 11636 1630
rect 11670 1462 11682 1630
rect 11625 1446 11682 1462
rect 80 1206 137 1222
rect 80 918 92 1206
rect 126 918 137 1206
rect 80 902 137 918
rect 3737 902 3797 1222
rect 7397 902 7457 1222
rect 11057 902 11117 1222
rect 14717 1206 14774 1222
rect 14717 918 14728 1206
rect 14762 918 14774 1206
rect 14717 902 14774 918
rect 80 832 137 848
rect 80 544 92 832
rect 126 544 137 832
rect 80 528 137 544
rect 3737 528 3797 848
rect 7397 528 7457 848
rect 11057 528 11117 848
rect 14717 832 14894 848
rect 14717 544 14848 832
rect 14882 544 14894 832
rect 14717 528 14894 544
rect 80 458 137 474
rect 80 170 92 458
rect 126 170 137 458
rect 80 154 137 170
rect 3737 154 3797 474
rect 7397 154 7457 474
rect 11057 154 11117 474
rect 14717 458 15014 474
rect 14717 170 14968 458
rect 15002 170 15014 458
rect 14717 154 15014 170
<< pdiff >>
rect 11786 2230 11843 2246
rect 8418 1894 8475 1910
rect 8418 1766 8430 1894
rect 8464 1766 8475 1894
rect 8418 1750 8475 1766
rect 11675 1894 11732 1910
rect 11675 1766 11686 1894
rect 11720 1766 11732 1894
rect 11675 1750 11732 1766
rect 11786 1462 11798 2230
rect 11832 1462 11843 2230
rect 11786 1446 11843 1462
rect 12243 2230 12300 2246
rect 12243 1462 12254 2230
rect 12288 1462 12300 2230
rect 12243 1446 12300 1462
rect 12354 2230 12411 2246
rect 12354 1462 12366 2230
rect 12400 1462 12411 2230
rect 12354 1446 12411 1462
rect 13211 2230 13271 2246
rect 13211 1462 13224 2230
rect 13258 1462 13271 2230
rect 13211 1446 13271 1462
rect 14071 2230 14128 2246
rect 14071 1462 14082 2230
rect 14116 1462 14128 2230
rect 14071 1446 14128 1462
<< ndiffc >>
rect 92 1462 126 2230
rect 548 1462 582 2230
rect 660 1462 694 1630
rect 11636 1462 11670 1630
rect 92 918 126 1206
rect 14728 918 14762 1206
rect 92 544 126 832
rect 14848 544 14882 832
rect 92 170 126 458
rect 14968 170 15002 458
<< pdiffc >>
rect 8430 1766 8464 1894
rect 11686 1766 11720 1894
rect 11798 1462 11832 2230
rect 12254 1462 12288 2230
rect 12366 1462 12400 2230
rect 13224 1462 13258 2230
rect 14082 1462 14116 2230
<< psubdiff >>
rect 0 67 15094 100
rect 0 33 50 67
rect 15044 33 15094 67
rect 0 0 15094 33
<< nsubdiff >>
rect 64 2432 15030 2465
rect 64 2398 97 2432
rect 14997 2398 15030 2432
rect 64 2365 15030 2398
<< psubdiffcont >>
rect 50 33 15044 67
<< nsubdiffcont >>
rect 97 2398 14997 2432
<< poly >>
rect 8475 2327 12243 2337
rect 8475 2293 8525 2327
rect 12193 2293 12243 2327
rect 8475 2283 12243 2293
rect 137 2246 537 2272
rect 8475 1910 11675 2283
rect 11843 2246 12243 2283
rect 12411 2327 14071 2337
rect 12411 2293 12461 2327
rect 13161 2293 13321 2327
rect 14021 2293 14071 2327
rect 12411 2283 14071 2293
rect 12411 2246 13211 2283
rect 13271 2246 14071 2283
rect 8475 1724 11675 1750
rect 705 1646 4305 1672
rect 4365 1646 7965 1672
rect 8025 1646 11625 1672
rect 137 1420 537 1446
rect 705 1420 4305 1446
rect 4365 1420 7965 1446
rect 8025 1420 11625 1446
rect 11843 1420 12243 1446
rect 12411 1420 13211 1446
rect 13271 1420 14071 1446
rect 137 1399 11625 1420
rect 137 1365 187 1399
rect 11575 1365 11625 1399
rect 137 1355 11625 1365
rect 137 1303 14717 1313
rect 137 1269 187 1303
rect 14667 1269 14717 1303
rect 137 1248 14717 1269
rect 137 1222 3737 1248
rect 3797 1222 7397 1248
rect 7457 1222 11057 1248
rect 11117 1222 14717 1248
rect 137 848 3737 902
rect 3797 848 7397 902
rect 7457 848 11057 902
rect 11117 848 14717 902
rect 137 474 3737 528
rect 3797 474 7397 528
rect 7457 474 11057 528
rect 11117 474 14717 528
rect 137 128 3737 154
rect 3797 128 7397 154
rect 7457 128 11057 154
rect 11117 128 14717 154
<< polycont >>
rect 8525 2293 12193 2327
rect 12461 2293 13161 2327
rect 13321 2293 14021 2327
rect 187 1365 11575 1399
rect 187 1269 14667 1303
<< locali >>
rect 0 2432 15094 2465
rect 0 2398 50 2432
rect 15044 2398 15094 2432
rect 0 2365 15094 2398
rect 92 2230 126 2246
rect 92 1399 126 1462
rect 548 2230 582 2246
rect 8430 1894 8464 2365
rect 8509 2293 8525 2327
rect 12193 2293 12288 2327
rect 12445 2293 12461 2327
rect 13161 2293 13177 2327
rect 11798 2230 11832 2246
rect 8430 1750 8464 1766
rect 11686 1894 11720 1910
rect 11720 1766 11798 1894
rect 11686 1750 11720 1766
rect 660 1630 694 1646
rect 582 1462 660 1630
rect 548 1446 582 1462
rect 660 1446 694 1462
rect 11636 1630 11670 1646
rect 11636 1446 11670 1462
rect 11798 1446 11832 1462
rect 12254 2230 12288 2293
rect 12254 1446 12288 1462
rect 12366 2230 12400 2246
rect 12366 1399 12400 1462
rect 13224 2230 13258 2365
rect 13305 2293 13321 2327
rect 14021 2293 14116 2327
rect 13224 1446 13258 1462
rect 14082 2230 14116 2293
rect 14082 1446 14116 1462
rect 92 1365 187 1399
rect 11575 1365 12400 1399
rect 171 1269 187 1303
rect 14667 1269 14762 1303
rect 92 1206 126 1222
rect 92 832 126 918
rect 14728 1206 14762 1269
rect 14728 902 14762 918
rect 92 458 126 544
rect 14848 832 14882 848
rect 14848 528 14882 544
rect 92 100 126 170
rect 14968 458 15002 474
rect 14968 154 15002 170
rect 0 67 15094 100
rect 0 33 50 67
rect 15044 33 15094 67
rect 0 0 15094 33
<< viali >>
rect 50 2398 97 2432
rect 97 2398 14997 2432
rect 14997 2398 15044 2432
rect 11636 1462 11670 1630
rect 12254 1983 12288 2017
rect 12366 1683 12400 1717
rect 14082 1603 14116 1637
rect 14728 1045 14762 1079
rect 14848 544 14882 832
rect 14968 170 15002 458
rect 50 33 15044 67
<< metal1 >>
rect 0 2432 15094 2465
rect 0 2398 50 2432
rect 15044 2398 15094 2432
rect 0 2365 15094 2398
rect 12231 2017 15025 2040
rect 12231 1983 12254 2017
rect 12288 1983 15025 2017
rect 12231 1960 15025 1983
rect 12343 1717 12423 1740
rect 12343 1683 12366 1717
rect 12400 1683 12423 1717
rect 12343 1660 12423 1683
rect 11630 1630 11676 1642
rect 11630 1462 11636 1630
rect 11670 1462 11676 1630
rect 14059 1637 14905 1660
rect 14059 1603 14082 1637
rect 14116 1603 14905 1637
rect 14059 1580 14905 1603
rect 11630 100 11676 1462
rect 14705 1079 14785 1102
rect 14705 1045 14728 1079
rect 14762 1045 14785 1079
rect 14705 1022 14785 1045
rect 14825 832 14905 1580
rect 14825 544 14848 832
rect 14882 544 14905 832
rect 14825 532 14905 544
rect 14945 458 15025 1960
rect 14945 170 14968 458
rect 15002 170 15025 458
rect 14945 158 15025 170
rect 0 67 15094 100
rect 0 33 50 67
rect 15044 33 15094 67
rect 0 0 15094 33
<< labels >>
rlabel metal1 0 0 15094 100 0 VSS
port 6 nsew
rlabel metal1 0 2365 15094 2465 0 VDD
port 5 nsew
rlabel metal1 14825 620 14905 700 0 PB
port 2 nsew
rlabel metal1 14945 220 15025 300 0 CP
port 4 nsew
rlabel metal1 14705 1022 14785 1102 0 NB
port 1 nsew
rlabel metal1 12343 1660 12423 1740 0 CN
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 15094 2501
<< end >>
