magic
tech sky130A
magscale 1 2
timestamp 1798086079
<< checkpaint >>
rect -1260 2630 1360 2760
rect -1260 -1130 2680 2630
rect -1260 -1260 1360 -1130
<< nbase >>
rect 180 130 1420 1370
<< pdiff >>
rect 460 1070 1140 1090
rect 460 430 480 1070
rect 1120 430 1140 1070
rect 460 410 1140 430
<< pdiffc >>
rect 480 430 1120 1070
<< psubdiff >>
rect 0 1450 100 1500
rect 0 50 33 1450
rect 67 50 100 1450
rect 0 0 100 50
<< nsubdiff >>
rect 240 1277 1360 1310
rect 240 223 273 1277
rect 307 1210 1293 1243
rect 307 290 340 1210
rect 1260 290 1293 1210
rect 307 257 1293 290
rect 1327 223 1360 1277
rect 240 190 1360 223
<< psubdiffcont >>
rect 33 50 67 1450
<< nsubdiffcont >>
rect 273 1243 1327 1277
rect 273 257 307 1243
rect 1293 257 1327 1243
rect 273 223 1327 257
<< locali >>
rect 0 1450 100 1500
rect 0 50 33 1450
rect 67 50 100 1450
rect 240 1277 1360 1310
rect 240 223 273 1277
rect 307 1210 1293 1243
rect 307 290 340 1210
rect 460 1070 1140 1090
rect 460 430 480 1070
rect 1120 430 1140 1070
rect 460 410 1140 430
rect 1260 290 1293 1210
rect 307 257 1293 290
rect 1327 223 1360 1277
rect 240 190 1360 223
rect 0 0 100 50
<< viali >>
rect 33 50 67 1450
rect 273 1243 1327 1277
rect 273 257 307 1243
rect 480 430 1120 1070
rect 1293 257 1327 1243
rect 273 223 1327 257
<< metal1 >>
rect 0 1450 100 1500
rect 0 50 33 1450
rect 67 50 100 1450
rect 240 1277 1360 1310
rect 240 223 273 1277
rect 307 1210 1293 1243
rect 307 290 340 1210
rect 460 1070 1140 1090
rect 460 430 480 1070
rect 1120 430 1140 1070
rect 460 410 1140 430
rect 1260 290 1293 1210
rect 307 257 1293 290
rect 1327 223 1360 1277
rect 240 190 1360 223
rect 0 0 100 50
<< labels >>
rlabel metal1 0 700 100 800 0 C
port 1 nsew
rlabel metal1 240 700 340 800 0 B
port 2 nsew
rlabel metal1 460 410 1140 1090 0 E
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1500 1500
<< end >>
