magic
tech sky130A
magscale 1 2
timestamp 1797811200
<< nwell >>
rect 0 -540 920 1680
<< mvpmos >>
rect 120 0 920 1200
<< mvpdiff >>
rect 0 0 120 20
rect 0 20 43 1180
rect 77 20 120 1180
rect 0 1180 120 1200
<< mvpdiffc >>
rect 43 20 77 1180
<< poly >>
rect 120 -40 920 0
rect 120 1200 920 1270
rect 120 1270 440 1304
rect 600 1270 920 1304
rect 120 1304 920 1320
<< polycont >>
rect 440 1270 600 1304
<< locali >>
rect 43 4 77 20
rect 43 1180 77 1196
rect 424 1270 440 1304
rect 600 1270 616 1304
<< viali >>
rect 43 20 77 1180
rect 440 1270 600 1304
<< metal1 >>
rect 31 -500 89 20
rect 31 20 43 1180
rect 77 20 89 1180
rect 31 1180 89 1192
rect 428 1264 612 1270
rect 428 1270 440 1304
rect 600 1270 612 1304
rect 428 1304 491 1310
rect 549 1304 612 1310
rect 491 1304 549 1640
<< labels >>
rlabel metal1 31 -500 89 -460 0 sd
rlabel metal1 491 1600 549 1640 0 g
<< properties >>
string FIXED_BBOX 0 -540 920 1680
<< end >>
