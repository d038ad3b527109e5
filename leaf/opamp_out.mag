magic
tech sky130A
magscale 1 2
timestamp 1798090421
<< checkpaint >>
rect -1260 -1260 1872 2336
<< nwell >>
rect 0 536 612 1076
<< nmos >>
rect 80 211 480 411
<< pmoslvt >>
rect 80 629 480 829
<< ndiff >>
rect 80 456 480 468
rect 80 422 96 456
rect 464 422 480 456
rect 80 411 480 422
rect 80 200 480 211
rect 80 166 96 200
rect 464 166 480 200
rect 80 154 480 166
<< pdiff >>
rect 80 874 480 886
rect 80 840 96 874
rect 464 840 480 874
rect 80 829 480 840
rect 80 618 480 629
rect 80 584 96 618
rect 464 584 480 618
rect 80 572 480 584
<< ndiffc >>
rect 96 422 464 456
rect 96 166 464 200
<< pdiffc >>
rect 96 840 464 874
rect 96 584 464 618
<< psubdiff >>
rect 0 67 612 100
rect 0 33 50 67
rect 562 33 612 67
rect 0 0 612 33
<< nsubdiff >>
rect 64 1007 548 1040
rect 64 973 97 1007
rect 515 973 548 1007
rect 64 940 548 973
<< psubdiffcont >>
rect 50 33 562 67
<< nsubdiffcont >>
rect 97 973 515 1007
<< poly >>
rect 54 629 80 829
rect 480 809 577 829
rect 480 649 527 809
rect 561 649 577 809
rect 480 629 577 649
rect 54 211 80 411
rect 480 391 577 411
rect 480 231 527 391
rect 561 231 577 391
rect 480 211 577 231
<< polycont >>
rect 527 649 561 809
rect 527 231 561 391
<< locali >>
rect 0 1007 612 1040
rect 0 973 50 1007
rect 562 973 612 1007
rect 0 940 612 973
rect 80 874 480 940
rect 80 840 96 874
rect 464 840 480 874
rect 527 809 561 829
rect 527 629 561 649
rect 80 584 92 618
rect 464 584 480 618
rect 80 456 480 584
rect 80 422 92 456
rect 464 422 480 456
rect 527 391 561 411
rect 527 211 561 231
rect 80 166 96 200
rect 464 166 480 200
rect 80 100 480 166
rect 0 67 612 100
rect 0 33 50 67
rect 562 33 612 67
rect 0 0 612 33
<< viali >>
rect 50 973 97 1007
rect 97 973 515 1007
rect 515 973 562 1007
rect 527 649 561 809
rect 92 584 96 618
rect 96 584 447 618
rect 92 422 96 456
rect 96 422 447 456
rect 527 231 561 391
rect 50 33 562 67
<< metal1 >>
rect 0 1007 612 1040
rect 0 973 50 1007
rect 562 973 612 1007
rect 0 940 612 973
rect 487 809 567 821
rect 487 649 527 809
rect 561 649 567 809
rect 487 637 567 649
rect 80 618 459 630
rect 80 584 92 618
rect 447 584 459 618
rect 80 456 459 584
rect 80 422 92 456
rect 447 422 459 456
rect 80 410 459 422
rect 487 391 567 403
rect 487 231 527 391
rect 561 231 567 391
rect 487 219 567 231
rect 0 67 612 100
rect 0 33 50 67
rect 562 33 612 67
rect 0 0 612 33
<< labels >>
rlabel metal1 0 0 612 100 0 VSS
port 5 nsew
rlabel metal1 487 219 567 403 0 GN
port 2 nsew
rlabel metal1 0 940 612 1040 0 VDD
port 4 nsew
rlabel metal1 487 637 567 821 0 GP
port 3 nsew
rlabel metal1 80 410 459 630 0 OUT
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 612 1076
<< end >>
