magic
tech sky130A
magscale 1 2
timestamp 1798132331
<< checkpaint >>
rect -1260 -1260 1872 4636
<< nwell >>
rect 0 796 612 3376
<< nmos >>
rect 80 471 480 671
rect 80 211 480 411
<< pmoslvt >>
rect 80 2729 480 3129
rect 80 2269 480 2669
rect 80 1809 480 2209
rect 80 1349 480 1749
rect 80 889 480 1289
<< ndiff >>
rect 80 716 480 728
rect 80 682 96 716
rect 464 682 480 716
rect 80 671 480 682
rect 80 458 480 471
rect 80 424 96 458
rect 464 424 480 458
rect 80 411 480 424
rect 80 200 480 211
rect 80 166 96 200
rect 464 166 480 200
rect 80 154 480 166
<< pdiff >>
rect 80 3175 480 3186
rect 80 3141 96 3175
rect 464 3141 480 3175
rect 80 3129 480 3141
rect 80 2716 480 2729
rect 80 2682 96 2716
rect 464 2682 480 2716
rect 80 2669 480 2682
rect 80 2256 480 2269
rect 80 2222 96 2256
rect 464 2222 480 2256
rect 80 2209 480 2222
rect 80 1796 480 1809
rect 80 1762 96 1796
rect 464 1762 480 1796
rect 80 1749 480 1762
rect 80 1336 480 1349
rect 80 1302 96 1336
rect 464 1302 480 1336
rect 80 1289 480 1302
rect 80 878 480 889
rect 80 844 96 878
rect 464 844 480 878
rect 80 832 480 844
<< ndiffc >>
rect 96 682 464 716
rect 96 424 464 458
rect 96 166 464 200
<< pdiffc >>
rect 96 3141 464 3175
rect 96 2682 464 2716
rect 96 2222 464 2256
rect 96 1762 464 1796
rect 96 1302 464 1336
rect 96 844 464 878
<< psubdiff >>
rect 0 67 612 100
rect 0 33 50 67
rect 562 33 612 67
rect 0 0 612 33
<< nsubdiff >>
rect 64 3307 548 3340
rect 64 3273 97 3307
rect 515 3273 548 3307
rect 64 3240 548 3273
<< psubdiffcont >>
rect 50 33 562 67
<< nsubdiffcont >>
rect 97 3273 515 3307
<< poly >>
rect 54 2729 80 3129
rect 480 3109 577 3129
rect 480 2749 527 3109
rect 561 2749 577 3109
rect 480 2729 577 2749
rect 54 2269 80 2669
rect 480 2649 577 2669
rect 480 2289 527 2649
rect 561 2289 577 2649
rect 480 2269 577 2289
rect 54 1809 80 2209
rect 480 2189 577 2209
rect 480 1829 527 2189
rect 561 1829 577 2189
rect 480 1809 577 1829
rect 54 1349 80 1749
rect 480 1729 577 1749
rect 480 1369 527 1729
rect 561 1369 577 1729
rect 480 1349 577 1369
rect 54 889 80 1289
rect 480 1269 577 1289
rect 480 909 527 1269
rect 561 909 577 1269
rect 480 889 577 909
rect 54 471 80 671
rect 480 651 577 671
rect 480 491 527 651
rect 561 491 577 651
rect 480 471 577 491
rect 54 211 80 411
rect 480 391 577 411
rect 480 231 527 391
rect 561 231 577 391
rect 480 211 577 231
<< polycont >>
rect 527 2749 561 3109
rect 527 2289 561 2649
rect 527 1829 561 2189
rect 527 1369 561 1729
rect 527 909 561 1269
rect 527 491 561 651
rect 527 231 561 391
<< locali >>
rect 0 3307 612 3340
rect 0 3273 50 3307
rect 562 3273 612 3307
rect 0 3240 612 3273
rect 80 3175 480 3240
rect 80 3141 92 3175
rect 464 3141 480 3175
rect 527 3109 561 3129
rect 527 2729 561 2749
rect 80 2682 96 2716
rect 464 2682 480 2716
rect 527 2649 561 2669
rect 527 2269 561 2289
rect 80 2222 92 2256
rect 464 2222 480 2256
rect 527 2189 561 2209
rect 527 1809 561 1829
rect 80 1762 96 1796
rect 464 1762 480 1796
rect 527 1729 561 1749
rect 527 1349 561 1369
rect 80 1302 92 1336
rect 464 1302 480 1336
rect 527 1269 561 1289
rect 527 889 561 909
rect 80 844 96 878
rect 464 844 480 878
rect 80 682 92 716
rect 464 682 480 716
rect 527 651 561 671
rect 527 471 561 491
rect 80 424 96 458
rect 464 424 480 458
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
rect 50 3273 97 3307
rect 97 3273 515 3307
rect 515 3273 562 3307
rect 92 3141 96 3175
rect 96 3141 243 3175
rect 527 2749 561 3109
rect 296 2682 447 2716
rect 527 2289 561 2649
rect 92 2222 96 2256
rect 96 2222 243 2256
rect 527 1829 561 2189
rect 296 1762 447 1796
rect 527 1369 561 1729
rect 92 1302 96 1336
rect 96 1302 243 1336
rect 527 909 561 1269
rect 296 844 447 878
rect 92 682 96 716
rect 96 682 243 716
rect 527 491 561 651
rect 296 424 447 458
rect 527 231 561 391
rect 50 33 562 67
<< metal1 >>
rect 0 3307 612 3340
rect 0 3273 50 3307
rect 562 3273 612 3307
rect 0 3240 612 3273
rect 80 3175 255 3240
rect 80 3141 92 3175
rect 243 3141 255 3175
rect 80 2256 255 3141
rect 487 3109 567 3121
rect 487 2749 527 3109
rect 561 2749 567 3109
rect 80 2222 92 2256
rect 243 2222 255 2256
rect 80 1336 255 2222
rect 80 1302 92 1336
rect 243 1302 255 1336
rect 80 1290 255 1302
rect 284 2716 459 2728
rect 284 2682 296 2716
rect 447 2682 459 2716
rect 284 1796 459 2682
rect 284 1762 296 1796
rect 447 1762 459 1796
rect 284 878 459 1762
rect 487 2649 567 2749
rect 487 2289 527 2649
rect 561 2289 567 2649
rect 487 2189 567 2289
rect 487 1829 527 2189
rect 561 1829 567 2189
rect 487 1729 567 1829
rect 487 1369 527 1729
rect 561 1369 567 1729
rect 487 1269 567 1369
rect 487 909 527 1269
rect 561 909 567 1269
rect 487 897 567 909
rect 284 844 296 878
rect 447 844 459 878
rect 80 716 255 728
rect 80 682 92 716
rect 243 682 255 716
rect 80 100 255 682
rect 284 458 459 844
rect 284 424 296 458
rect 447 424 459 458
rect 284 412 459 424
rect 487 651 567 663
rect 487 491 527 651
rect 561 491 567 651
rect 487 391 567 491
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
rlabel metal1 0 3240 612 3340 0 VDD
port 4 nsew
rlabel metal1 487 219 567 663 0 GN
port 2 nsew
rlabel metal1 487 897 567 3121 0 GP
port 3 nsew
rlabel metal1 284 412 459 2728 0 OUT
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 612 3376
<< end >>
