* pair_offset: systematic input offset of pair_abba from its layout (wiring after extraction)
* The pair as the input stage sees it: common mode vdd/2, 100 uA tail, both drains held at vdd.
* The offset is the differential gate voltage that balances the two drain currents:
* vos = -(Ia - Ib)/gm with gm = d(Ia - Ib)/dvin, the transconductance of one device, from two
* operating points 1 mV apart.
Xdut da db ga gb s 0 pair_abba
Vda da 0 {vdd}
Vdb db 0 {vdd}
Vga ga 0 {vdd/2}
Vgb gb 0 {vdd/2}
Itail s 0 100u
.control
op
let vg0 = v(ga)
let vg1 = v(ga) + 1e-3
dc vga $&vg0 $&vg1 1e-3
let d = i(vda) - i(vdb)
let gmd = (d[1] - d[0]) / 1e-3
let vos_uv = -1e6 * d[0] / gmd
let gm_us = 1e6 * abs(gmd)
echo "vos_uv = $&vos_uv"
echo "gm_us = $&gm_us"
.endc
.end
