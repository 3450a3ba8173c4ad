* amp_nb_ratio: current ratio errors of amp_nb (the amplifier's bias mirror) from its layout
* As the amplifier biases it: s and b at ground, 10 uA from vdd into the diode nb_ref (device 1,
* its drain tied to g). Each output is held at the diode's own voltage by a VCVS that copies
* v(g), so that channel-length modulation adds nothing, and a 0 V source reads its current.
* The error of output k is (Ik / I1) / (Rk / R1) - 1 for the ratio 2:16:8:6:4:6.
Xdut g 0 0 d1 d2 d3 d4 d5 d6 amp_nb
Vdd vdd 0 {vdd}
Iref vdd g 10u
Vd1 g d1 0
E2 n2 0 g 0 1
V2 n2 d2 0
E3 n3 0 g 0 1
V3 n3 d3 0
E4 n4 0 g 0 1
V4 n4 d4 0
E5 n5 0 g 0 1
V5 n5 d5 0
E6 n6 0 g 0 1
V6 n6 d6 0
.control
op
let i1 = i(vd1)
let err_d2 = 100 * (i(v2) / (8 * i1) - 1)
let err_d3 = 100 * (i(v3) / (4 * i1) - 1)
let err_d4 = 100 * (i(v4) / (3 * i1) - 1)
let err_d5 = 100 * (i(v5) / (2 * i1) - 1)
let err_d6 = 100 * (i(v6) / (3 * i1) - 1)
let worst = abs(err_d2)
let a = abs(err_d3)
let worst = (a gt worst) * a + (a le worst) * worst
let a = abs(err_d4)
let worst = (a gt worst) * a + (a le worst) * worst
let a = abs(err_d5)
let worst = (a gt worst) * a + (a le worst) * worst
let a = abs(err_d6)
let worst = (a gt worst) * a + (a le worst) * worst
let i1_ua = 1e6 * i1
echo "ratio_err_d2_pct = $&err_d2"
echo "ratio_err_d3_pct = $&err_d3"
echo "ratio_err_d4_pct = $&err_d4"
echo "ratio_err_d5_pct = $&err_d5"
echo "ratio_err_d6_pct = $&err_d6"
echo "abs_ratio_err_pct = $&worst"
echo "diode_ua = $&i1_ua"
.endc
.end
