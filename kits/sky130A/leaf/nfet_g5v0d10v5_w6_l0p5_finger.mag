magic
tech sky130A
magscale 1 2
timestamp 1797811200
<< mvnmos >>
rect 120 0 220 1200
<< mvndiff >>
rect 0 0 120 20
rect 0 20 43 1180
rect 77 20 120 1180
rect 0 1180 120 1200
<< mvndiffc >>
rect 43 20 77 1180
<< poly >>
rect 120 -40 220 0
rect 120 1200 220 1270
rect 120 1270 140 1304
rect 200 1270 220 1304
rect 120 1304 220 1320
<< polycont >>
rect 140 1270 200 1304
<< locali >>
rect 43 4 77 20
rect 43 1180 77 1196
rect 124 1270 140 1304
rect 200 1270 216 1304
<< viali >>
rect 43 20 77 1180
rect 140 1270 200 1304
<< metal1 >>
rect 31 -500 89 20
rect 31 20 43 1180
rect 77 20 89 1180
rect 31 1180 89 1192
rect 128 1264 212 1270
rect 128 1270 140 1304
rect 200 1270 212 1304
rect 128 1304 141 1310
rect 199 1304 212 1310
rect 141 1304 199 1640
<< labels >>
rlabel metal1 31 -500 89 -460 0 sd
rlabel metal1 141 1600 199 1640 0 g
<< properties >>
string FIXED_BBOX 0 -540 220 1680
<< end >>
