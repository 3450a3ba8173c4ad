* amp_fold_ratio: current ratio errors of amp_fold (the amplifier's folding sources) from its layout
* As the amplifier biases it: s and b at vdd, 40 uA drawn from the diode fold_ref (device 1, its
* drain tied to g) into ground. Each output is held at the diode's own voltage by a VCVS that
* copies v(g), so that channel-length modulation adds nothing, and a 0 V source reads its current.
* The error of output k is (Ik / I1) / (Rk / R1) - 1 for the ratio 8:16:16.
Xdut g vdd vdd d1 d2 d3 amp_fold
Vdd vdd 0 {vdd}
Vd1 d1 g 0
Iref g 0 40u
E2 n2 0 g 0 1
V2 n2 d2 0
E3 n3 0 g 0 1
V3 n3 d3 0
.control
op
let i1 = i(vd1)
let i2 = -i(v2)
let i3 = -i(v3)
let err_d2 = 100 * (i2 / (2 * i1) - 1)
let err_d3 = 100 * (i3 / (2 * i1) - 1)
let a2 = abs(err_d2)
let a3 = abs(err_d3)
let worst = (a2 gt a3) * a2 + (a2 le a3) * a3
let i1_ua = 1e6 * i1
echo "ratio_err_d2_pct = $&err_d2"
echo "ratio_err_d3_pct = $&err_d3"
echo "abs_ratio_err_pct = $&worst"
echo "diode_ua = $&i1_ua"
.endc
.end
