magic
tech sky130A
magscale 1 2
timestamp 1798087764
<< checkpaint >>
rect -1209 1360 1449 9328
rect -1260 -1260 1500 1360
<< psubdiff >>
rect 0 67 240 100
rect 0 33 50 67
rect 190 33 240 67
rect 0 0 240 33
<< psubdiffcont >>
rect 50 33 190 67
<< xpolycontact >>
rect 51 7636 189 8068
rect 51 204 189 636
<< xpolyres >>
rect 51 636 189 7636
<< locali >>
rect 0 67 240 100
rect 0 33 50 67
rect 190 33 240 67
rect 0 0 240 33
<< viali >>
rect 71 7656 169 8048
rect 71 224 169 616
rect 50 33 190 67
<< metal1 >>
rect 51 8048 189 8068
rect 51 7656 71 8048
rect 169 7656 189 8048
rect 51 7636 189 7656
rect 51 616 189 636
rect 51 224 71 616
rect 169 224 189 616
rect 51 204 189 224
rect 0 67 240 100
rect 0 33 50 67
rect 190 33 240 67
rect 0 0 240 33
<< labels >>
rlabel metal1 51 7636 189 8068 0 R0
port 1 nsew
rlabel metal1 51 204 189 636 0 R1
port 2 nsew
rlabel metal1 0 0 240 100 0 SUB
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 240 8068
<< end >>
