magic
tech sky130A
magscale 1 2
timestamp 1798090420
<< checkpaint >>
rect -1260 -1260 1872 2996
<< nwell >>
rect 0 996 612 1736
<< nmos >>
rect 80 671 480 871
rect 80 211 480 611
<< pmoslvt >>
rect 80 1089 480 1489
<< ndiff >>
rect 80 916 480 928
rect 80 882 96 916
rect 464 882 480 916
rect 80 871 480 882
rect 80 658 480 671
rect 80 624 96 658
rect 464 624 480 658
rect 80 611 480 624
rect 80 200 480 211
rect 80 166 96 200
rect 464 166 480 200
rect 80 154 480 166
<< pdiff >>
rect 80 1535 480 1546
rect 80 1501 96 1535
rect 464 1501 480 1535
rect 80 1489 480 1501
rect 80 1077 480 1089
rect 80 1043 96 1077
rect 464 1043 480 1077
rect 80 1032 480 1043
<< ndiffc >>
rect 96 882 464 916
rect 96 624 464 658
rect 96 166 464 200
<< pdiffc >>
rect 96 1501 464 1535
rect 96 1043 464 1077
<< psubdiff >>
rect 0 67 612 100
rect 0 33 50 67
rect 562 33 612 67
rect 0 0 612 33
<< nsubdiff >>
rect 64 1667 548 1700
rect 64 1633 97 1667
rect 515 1633 548 1667
rect 64 1600 548 1633
<< psubdiffcont >>
rect 50 33 562 67
<< nsubdiffcont >>
rect 97 1633 515 1667
<< poly >>
rect 54 1089 80 1489
rect 480 1469 577 1489
rect 480 1109 527 1469
rect 561 1109 577 1469
rect 480 1089 577 1109
rect 54 671 80 871
rect 480 851 577 871
rect 480 691 527 851
rect 561 691 577 851
rect 480 671 577 691
rect 54 211 80 611
rect 480 591 577 611
rect 480 231 527 591
rect 561 231 577 591
rect 480 211 577 231
<< polycont >>
rect 527 1109 561 1469
rect 527 691 561 851
rect 527 231 561 591
<< locali >>
rect 0 1667 612 1700
rect 0 1633 50 1667
rect 562 1633 612 1667
rect 0 1600 612 1633
rect 80 1535 480 1600
rect 80 1501 96 1535
rect 464 1501 480 1535
rect 527 1469 561 1489
rect 527 1089 561 1109
rect 80 1043 92 1077
rect 464 1043 480 1077
rect 80 916 480 1043
rect 80 882 92 916
rect 464 882 480 916
rect 527 851 561 871
rect 527 671 561 691
rect 80 624 92 658
rect 464 624 480 658
rect 527 591 561 611
rect 527 211 561 231
rect 80 166 96 200
rect 464 166 480 200
rect 80 100 480 166
rect 0 67 612 100
rect 0 33 50 67
rect 562 33 612 67
rect 0 0 612 33
<< viali >>
rect 50 1633 97 1667
rect 97 1633 515 1667
rect 515 1633 562 1667
rect 527 1109 561 1469
rect 92 1043 96 1077
rect 96 1043 447 1077
rect 92 882 96 916
rect 96 882 447 916
rect 527 691 561 851
rect 92 624 96 658
rect 96 624 447 658
rect 527 231 561 591
rect 50 33 562 67
<< metal1 >>
rect 0 1667 612 1700
rect 0 1633 50 1667
rect 562 1633 612 1667
rect 0 1600 612 1633
rect 487 1469 567 1481
rect 487 1109 527 1469
rect 561 1109 567 1469
rect 487 1097 567 1109
rect 80 1077 459 1089
rect 80 1043 92 1077
rect 447 1043 459 1077
rect 80 916 459 1043
rect 80 882 92 916
rect 447 882 459 916
rect 80 871 459 882
rect 487 851 567 863
rect 487 691 527 851
rect 561 691 567 851
rect 80 658 459 681
rect 487 679 567 691
rect 80 624 92 658
rect 447 624 459 658
rect 80 601 459 624
rect 487 591 567 603
rect 487 231 527 591
rect 561 231 567 591
rect 487 219 567 231
rect 0 67 612 100
rect 0 33 50 67
rect 562 33 612 67
rect 0 0 612 33
<< labels >>
rlabel metal1 0 0 612 100 0 VSS
port 7 nsew
rlabel metal1 80 601 459 681 0 S
port 4 nsew
rlabel metal1 487 219 567 603 0 TG
port 5 nsew
rlabel metal1 487 679 567 863 0 G
port 1 nsew
rlabel metal1 0 1600 612 1700 0 VDD
port 6 nsew
rlabel metal1 487 1097 567 1481 0 LG
port 3 nsew
rlabel metal1 80 871 459 1089 0 D
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 612 1736
<< end >>
