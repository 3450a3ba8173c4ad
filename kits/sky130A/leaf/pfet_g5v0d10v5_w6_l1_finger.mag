magic
tech sky130A
magscale 1 2
timestamp 1797811200
<< nwell >>
rect 0 -540 320 1680
<< mvpmos >>
rect 120 0 320 1200
<< mvpdiff >>
rect 0 0 120 20
rect 0 20 43 1180
rect 77 20 120 1180
rect 0 1180 120 1200
<< mvpdiffc >>
rect 43 20 77 1180
<< poly >>
rect 120 -40 320 0
rect 120 1200 320 1270
rect 120 1270 140 1304
rect 300 1270 320 1304
rect 120 1304 320 1320
<< polycont >>
rect 140 1270 300 1304
<< locali >>
rect 43 4 77 20
rect 43 1180 77 1196
rect 124 1270 140 1304
rect 300 1270 316 1304
<< viali >>
rect 43 20 77 1180
rect 140 1270 300 1304
<< metal1 >>
rect 31 -500 89 20
rect 31 20 43 1180
rect 77 20 89 1180
rect 31 1180 89 1192
rect 128 1264 312 1270
rect 128 1270 140 1304
rect 300 1270 312 1304
rect 128 1304 191 1310
rect 249 1304 312 1310
rect 191 1304 249 1640
<< labels >>
rlabel metal1 31 -500 89 -460 0 sd
rlabel metal1 191 1600 249 1640 0 g
<< properties >>
string FIXED_BBOX 0 -540 320 1680
<< end >>
