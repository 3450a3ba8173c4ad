# Sizing study: amp_fc2 on sky130A

How amp_fc2's devices were sized by gm/ID from ngspice tables, what the sizing expects of
each row of the specification at its worst corner, and how the transistor-level schematic
compares with it. The figures of the sections before "Schematic against the estimates" are
estimates of `size.py`. The rows themselves are judged by `signoff`, after extraction once the
layout exists.

Run: `python3 designs/amp_fc2/sizing/size.py`, commit d6c799d, 2026-12-21, table
`lut_sky130.npz` from `lut.py` at 05b4576, 2026-12-21 (ngspice 45; sky130A Magic tech 1.0.493,
models_fet.spice sha1 a7e5a7c65428). The sizes, the Pelgrom coefficients and the passives are
the same as in the earlier run at f2a8bf6, whose table had five corners.

## Method

1. `lut.py` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 of W 6 um (the leaves' finger width) and
   L 0.5, 1, 2 and 4 um in ngspice, one deck per device and corner in its own folder, one
   thread: VGS 0 to 2.5 V (25 mV steps from 0.4 to 1.6 V), VDS 0.2 to 3.3 V (7 values), VSB 0,
   0.4 and 0.8 V, at tt 27 C and at each of ss, ff, sf and fs at -40 and 125 C (nine corners,
   each the kit's own `.lib` section). Per um of W: id, gm, gds, gmbs, cgg and cgd (BSIM4's
   intrinsic cgd plus the overlap cgdo), vth in volts, and the drain current noise
   density at 100 kHz, 1 MHz and 10 MHz at VDS 1 V (a 1 ohm noiseless resistor reads it), split
   into its thermal part and its 1/f part at 100 kHz by fitting A/f^a + B to the three. The
   file is 2.32 MB; a pfet is stored with the magnitudes of its voltages and currents.
2. `size.py` holds the whole budget in one dict (currents, gm/ID and L of each device, least
   area for noise and offset, Cc, Rz). Each device's ID/W at tt comes from pygmid's lookup;
   W is rounded up to whole 6 um fingers, the pair to a multiple of 8 (its ABBA/BAAB tile).
3. Every figure is then estimated at the 25 locked corners with each device's ID/W fixed
   (every current is mirrored from the fixed 10 uA reference). Both devices are read from the
   table of the corner's own process and temperature (sf_3v0_125 from sf at 125 C), and a
   locked corner without its table stops size.py with an error that names it. The worst
   corner of each row is printed with its limit; an estimate past its limit prints `MISS`.

| figure | estimate |
|---|---|
| gain | gm1 (Rup ∥ Rdown) gm11 (ro11 ∥ ro12 ∥ 20 kOhm); both first-stage branches cascoded |
| UGF, PM | the loop gain of the follower with p1, p2, the zero of Cc and Rz, the pole of Rz and C1, the folding-node pole and the mirror's pole-zero doublet, evaluated from 1 kHz to 10 GHz |
| noise | input-referred drain noise at 100 kHz of both sides of the pair, the folding sources and the sinks, 1/f included, at each device's current density |
| offset | 3 sigma at tt from the Pelgrom coefficients below, pair plus folding sources and sinks referred by gm/gm1 |
| PSRR | the loop gain at 10 kHz (architecture section 6) |
| swing | the saturation voltage of M11 (carrying its current plus the load's) and M12: 2/(gm/ID), at least 4 kT/q |
| area | 7.2 times the gate area (pair_abba's signed-off cell over its gate area) plus the MIM plate and 30% |

## Sizes (tt, 27 C)

| device | model | L um | fingers x 6 um | gate area um2 | ID uA | gm/ID 1/V | gm uS | leaf family |
|---|---|---|---|---|---|---|---|---|
| pair M1/M2 | nfet | 1 | 32 each | 192 each | 40 | 19.6 | 785 | nfet_g5v0d10v5_w6_l1 (drawn) |
| tail M0 | nfet | 2 | 32 | 384 | 80 | 12.8 | 1027 | nfet_g5v0d10v5_w6_l2 (drawn) |
| bias M13 | nfet | 2 | 4 | 48 | 10 | 12.8 | 128 | nfet_g5v0d10v5_w6_l2 (drawn) |
| folding sources M3/M4 | pfet | 4 | 32 each | 768 each | 80 | 6.3 | 504 | pfet_g5v0d10v5_w6_l4 |
| pfet cascodes M5/M6 | pfet | 1 | 12 each | 72 each | 40 | 12.0 | 482 | pfet_g5v0d10v5_w6_l1 |
| nfet cascodes M7/M8 | nfet | 1 | 6 each | 36 each | 40 | 12.6 | 503 | nfet_g5v0d10v5_w6_l1 (drawn) |
| sinks M9/M10 | nfet | 2 | 4 each | 48 each | 40 | 7.1 | 283 | nfet_g5v0d10v5_w6_l2 (drawn) |
| output M11 | nfet | 0.5 | 10 | 30 | 200 | 12.3 | 2468 | nfet_g5v0d10v5_w6_l0p5 |
| load M12 | pfet | 1 | 40 | 240 | 200 | 10.2 | 2034 | pfet_g5v0d10v5_w6_l1 |

The table is of size.py at ccdf8ba (2026-12-22), after the hand-over to the tiler snapped the
tail, its diode and the folding sources to counts that tile, and with the load copying ld_ref's
finger current (section "Hand-over to the tiler"). Cc is 47 units of cap_mim_m3_1 of 9.64 x 9.64 um (9.01 pF by the model card) and
Rz two res_xhigh_po segments of W 1, L 0.825 um in parallel (891 ohm), as ft::caparray and
ft::resarray build them; Rz was chosen as 2.2/gm11 at tt. Supply current 505 uA: the 10 uA
reference, 135 uA of bias branches (the schematic's), 2 x 80 uA in the folding sources and 200 uA
in the second stage. The leaves of every family in the table are drawn on sky130A
(leaves_drawn in sizes_sky130.json).

## Process corners of the kit

The kit's five process corners are `.lib` sections of `sky130.lib.spice`, each with its own
`parameters_fet_<corner>.spice`. For the thick-oxide devices the corner enters as a vth0 shift
(`delvto`), scaled by the device's geometry in its subcircuit in `models_fet.spice`. The
switches of u0 and vsat are set in every corner file, but the subcircuits of nfet_g5v0d10v5
and pfet_g5v0d10v5 hold `mulu0` and `mulvsat` only as comments, so they have no effect. Only
ss and ff also move the drawn dimensions and the oxide (poly CD 5.5 nm, active CD 22.5 nm, tox
0.5 nm, which scales the overlap capacitances). sf and fs move vth0 alone, by more than ss and
ff do, and sf is a fast nfet with a slow pfet.

The table below gives each corner's vth0 shift at W 6 um, L 1 um (the corner file's value
times the geometry factor, 1.70 for the nfet and 1.10 for the pfet) and the vth that lut.py
tabulates at that geometry, VDS 1.5 V and VSB 0. The tt values at -40 and 125 C are not in the
table; they come from the fresh ngspice run of `test_sf_and_fs_against_tt_at_the_same_temperature`
at the same bias.

| process | nfet vth0 shift | nfet vth -40 / 27 / 125 C | pfet abs(vth0) shift | pfet abs(vth) -40 / 27 / 125 C | L, W and tox |
|---|---|---|---|---|---|
| tt | 0 | 0.893 / 0.811 / 0.690 V | 0 | 1.117 / 0.978 / 0.775 V | nominal |
| ss | +34 mV (slow) | 0.926 / - / 0.723 V | +44 mV (slow) | 1.162 / - / 0.819 V | longer, narrower, thicker |
| ff | -34 mV (fast) | 0.860 / - / 0.657 V | -44 mV (fast) | 1.073 / - / 0.730 V | shorter, wider, thinner |
| sf | -77 mV (fast) | 0.816 / - / 0.614 V | +88 mV (slow) | 1.205 / - / 0.863 V | nominal |
| fs | +77 mV (slow) | 0.970 / - / 0.767 V | -88 mV (fast) | 1.029 / - / 0.687 V | nominal |

The measured shifts against tt at the same temperature equal the corner files' values within
1 mV. At sf the nfet's vth is 43 to 44 mV below its ff value and the pfet's 43 to 44 mV above
its ss value. Reading sf as the nfet's ss table and the pfet's ff table, as size.py did
before, put the nfet's vth 109 mV too high and the pfet's 133 mV too low at 125 C. The
geometry factor grows as L shrinks, so at L 0.5 um the nfet's sf shift is -112 mV (2.49 times
the file's value).

The junction capacitances also move with the corner (at sf the nfet's area junction is 0.77
of tt and the pfet's 1.09), but the table holds no drain junction and size.py takes a fixed
0.8 fF per um of W at every corner.

## Budget table

One row per row of the specification: the estimate at tt and at its worst of the 25 corners.

| row | kind | tt | worst | corner | limit | margin |
|---|---|---|---|---|---|---|
| gain | binding | 104 dB | 93.6 dB | ff_3v0_125 | >= 70 dB | 23.6 dB |
| ugf | binding | 13.8 MHz | 8.9 MHz | ss_3v0_125 | >= 5 MHz | 3.9 MHz |
| pm | binding | 81.8 deg | 62.8 deg | ss_rclow_3v0_125 | >= 55 deg | 7.8 deg |
| noise | binding | 18.3 nV/rtHz | 22.1 nV/rtHz | fs_3v6_125 | <= 30 nV/rtHz | 7.9 nV/rtHz |
| offset | binding | 3.23 mV (3 sigma) | same | tt, mismatch | <= 5 mV | 1.8 mV |
| supply_current | binding | 505 uA | 505 uA | every corner | <= 600 uA | 95 uA |
| model_gain, model_ugf, model_swing | binding | not estimated: they compare the macromodel with the transistor level, which come later | | | | |
| psrr | stretch | 62.8 dB | 59.3 dB | ss_3v0_125 | >= 60 dB | MISS by 0.7 dB |
| swing_low | stretch | 0.19 V | 0.25 V | ss_rclow_3v6_125 | <= 0.3 V | 0.05 V |
| swing_high | stretch | 0.20 V | 0.24 V | ss_rclow_3v6_125 | <= 0.3 V | 0.06 V |
| area | stretch | 35 300 um2 | same | layout | < 40 000 um2 | 4 700 um2 |
| noise_vs_hand | stretch | not estimated: a figure of the noise bench | | | | |
| k2, w2, w2_tt | stretch (shaper2) | not estimated here (architecture section 7) | | | | |

The noise at 100 kHz is mostly 1/f: at tt 18.2 nV/rtHz is 8.8 thermal and 16.0 1/f; at
fs_3v6_125 22.1 is 12.1 and 18.4. The pair's thermal part is 0.97 of 4kT gm at tt (weak
inversion), and the thermal floor 8.8 nV/rtHz agrees with 4kT/gm of the same devices,
9.1 nV/rtHz, within 4%. More pair area lowers the 1/f part as 1/sqrt(area) and costs input
capacitance, which a charge-sensitive front end pays for in series noise.

Design checks that are not rows: the tail keeps 0.27 V at vdd/2 input common mode (worst
fs_3v0_m40), and M11's gate (out1) keeps 0.12 V above the saturation voltages of the sink M9
and the nfet cascode M7 (worst sf_3v0_125).

### What the kit's sf and fs changed

The run at d6c799d reads sf and fs from their own tables. The run before it (f2a8bf6) read
sf as the nfet's ss table with the pfet's ff table, and fs the other way. Every estimate at
tt, ss and ff is the same in both runs. The estimates that moved:

| figure | before (f2a8bf6) | now (d6c799d) | change |
|---|---|---|---|
| out1 headroom (M11's VGS less the saturation voltages of M9 and M7) | 0.179 V at ff_3v0_125 | 0.120 V at sf_3v0_125 | -0.059 V |
| tail headroom at vdd/2 | 0.264 V at sf_3v0_m40 | 0.233 V at fs_3v0_m40 | -0.031 V |
| noise | 22.01 nV/rtHz at ff_rchigh_3v6_125 | 22.06 nV/rtHz at fs_3v6_125 | +0.05 nV/rtHz |
| psrr (stretch) | 59.34 dB at sf_3v0_125 | 59.34 dB at ss_3v0_125 | less than 0.01 dB |

Gain, UGF, PM, offset, supply current, swing and area keep their worst values and corners.
At sf, 125 C the fast nfet M11 needs only 0.686 V of VGS for its 200 uA, while M9 and M7 at
their fixed current densities need 0.361 V and 0.205 V, which barely depend on the process.
The out1 headroom is therefore worst where the nfet is fastest and hottest, as the plan
expected. The tail is worst at fs, -40 C, because the slow and cold input pair needs 1.223 V
of VGS and leaves its source the lowest.

No estimate crosses its limit with the new corners, and the budget is unchanged. The out1
headroom of 0.12 V is the thinnest margin, and its saturation voltages are estimates of
2/(gm/ID). If the schematic's operating point shows less, the first change is the sinks' gm/ID.
At gm/ID 8 instead of 6 the sinks take 6 fingers instead of 4, and size.py gives 0.186 V at
sf_3v0_125, worst noise 21.8 nV/rtHz, the same offset (3.23 mV) and worst PM 62.7 degrees
(size.py's functions at d6c799d with the sinks' gm/ID set to 8, run once on 2026-12-21, not
committed).

The one miss: PSRR, a stretch row, estimated as the loop gain at 10 kHz, 59.3 dB where the UGF
is lowest (ss, 125 C). It needs a worst-case UGF of about 10 MHz, so Cc near 8 pF, which costs
the worst PM about 3 degrees. The binding PM margin was kept; the PSRR bench (an nfet output
device, as chosen here, rejects vdd better than the loop gain alone suggests) decides whether
the stretch row is met. The psrr bench on the schematic meets it at every corner (section
"The supply rejection bench").

The table is of the run at ccdf8ba (2026-12-22), which counts the schematic's 135 uA of bias
branches and its twelve bias devices and the counts that the hand-over snapped. Against the run
at d6c799d the supply current, the area, the gain (+0.4 dB), PM (-0.1 deg) and the tail's headroom moved.

## Schematic against the estimates

The schematic is designs/amp_fc2/xschem/amp_fc2_sky130.sch, netlisted by `make netlist` and
simulated by `signoff run signoff/amp_fc2_sky130.toml` at commit e9efa79, 2026-12-22, on the 25
locked corners (SIGNOFF OPEN: every schematic item of the binding rows passed and both goals
held; the extracted items wait for the layout). The estimates are those of size.py at 53f9fff,
the same sizes. A difference is the estimate over the simulation, less one (for PM, in degrees).

| row | where | estimate | schematic | difference |
|---|---|---|---|---|
| gain | tt | 104.1 dB | 105.9 dB | -1.7% |
| gain | ff_3v0_125 (estimate's worst) | 93.6 dB | 95.5 dB | -1.9% |
| gain | sf_3v0_125 (schematic's worst) | 93.9 dB | 92.3 dB | +1.7% |
| ugf | tt | 13.8 MHz | 12.6 MHz | +9.1% |
| ugf | ss_3v0_125 (worst of both) | 8.90 MHz | 8.23 MHz | +8.0% |
| pm | tt | 81.8 deg | 83.6 deg | -1.8 deg |
| pm | ss_rclow_3v0_125 (worst of both) | 62.8 deg | 69.8 deg | -7.0 deg |
| supply_current | tt | 520 uA | 529.8 uA | -1.8% |
| supply_current | fs_3v6_125 (schematic's worst) | 520 uA | 539.8 uA | -3.7% |
| noise | tt | 18.26 nV/rtHz | 18.22 nV/rtHz | +0.2% |
| noise | fs_3v0_125 (worst of both) | 22.09 nV/rtHz | 22.11 nV/rtHz | -0.1% |
| offset | tt, 40 samples | 3.23 mV (3 sigma) | 3.95 mV (abs(mean) + 3 sigma) | -18% |

The earlier run of this comparison, at f8d9d5d on the schematic before the hand-over (100 uA of
bias, 30 folding fingers, five large Cc plates), gave the same picture within 0.4 dB, 0.2 MHz
and 1 deg (PM at ss_rclow_3v0_125 6.7 deg apart there). PSRR and swing are compared with their
benches in "Estimates against the benches" below.

Gain, UGF and supply current agree within 20%, and PM at tt within 5 deg. The UGF estimate is
8 to 10% high; that is inside the study's error, and its cause was not looked into.

PM at ss_rclow_3v0_125 differs by 7.0 deg, more than the 5 deg that the study allows. The cause
is the nulling resistor. size.py applies silicon's temperature coefficients of res_xhigh_po
(Rz is 0.78 of its 25 C value at 125 C), and the kit's model under ngspice applies none. In the
run at 6466ec4, with the coefficients set to zero, size.py gave 67.9 deg at that corner against
62.9 deg with them and 69.7 deg on the schematic of f8d9d5d: 4.9 deg of the difference is the
resistor's temperature behaviour that ngspice does not model, and 1.8 deg is the error of
size.py's pole and zero model. Nothing was changed
to hide it: the schematic's 69.7 deg is optimistic by about 5 deg at the hot corners with low
R, and the 62.9 deg estimate is the figure to design against there. The other ss_rclow corners
read about 70 deg (3.6 V, 125 C) and 80 deg (-40 C), where the coefficients matter little.

The supply current estimate is within 4% of the schematic. It was 17% low before 6466ec4,
because the budget counted 30 uA of bias branches where the schematic drew 100 uA (150 uA since
the hand-over). The offset's 18% is inside the spread that 40 samples give (about 0.8 to 1.2 of
the true sigma); the margin to the 5 mV limit is 1.05 mV.

### The loop bench against a second method

At tt the loop bench (Tian's probe) and the same follower with its loop broken for AC by an
inductor of 1 TH from out to inn and a capacitor of 1 F from a 1 V AC source to inn agree: gain
105.54 and 105.54 dB, UGF 12.46 and 12.50 MHz (0.3%), PM 82.9 and 83.5 deg (pytest
test_loop_second, one thread, at dea0548).

### The bias

This section is the design as first drawn (run f8d9d5d). The hand-over to the tiler doubled the
diode of each branch that had one finger, and with it the branch (nb_pcas and ld_level 30 uA,
ld_replica 20 uA, nb_cbn 30 uA, nb_load and ld_ref 20 uA), and snapped nb_ref to 4 fingers and the
tail to 32; the bias branches drew 150 uA ("The bias diodes" below), and they still do: single
devices of any finger count tile now, but none of the three diodes could return to one finger
("Single devices of any finger count" below). The topology is the same.

Every bias current is mirrored from the 10 uA reference through the diode nb_ref (nfet, L 2
um, two fingers of 6 um, 5 uA a finger).

| branch | current | devices |
|---|---|---|
| tail | 80 uA | nb_tail, 16 fingers |
| folding sources' gate vbp | 40 uA | nb_fold (8 fingers) into the diode fold_ref (pfet, L 4 um, 15 fingers), so that fold_a and fold_b (30 fingers each) carry 80 uA |
| pfet cascode gate vbpc | 15 uA | nb_pcas (3 fingers) into the diode cbp_diode (pfet, L 4 um, one finger) |
| second-stage load gate vbl | 10 uA | nb_load (2 fingers) into the diode ld_ref (pfet, L 1 um, 2 fingers); ld_out (39 fingers) carries 195 uA by ratio, 204 uA simulated at tt |
| nfet cascode level | 15 uA | ld_level (3 fingers) into the diode cbn_level (nfet, L 4 um, one finger), at vlevel |
| nfet cascode gate vbnc | 2 x 10 uA | ld_replica (2 fingers) into the diode cbn_replica (nfet, L 1 um, one finger), over vrep; cbn_follower (L 2 um, 8 fingers, gate at vlevel) also into vrep, where nb_cbn (4 fingers) sinks 20 uA |

The nfet cascode gate is the gate-source voltage of a replica of the cascode plus vrep, and vrep
is the gate-source voltage of the strong-inversion level diode less that of the weak-inversion
follower. The replica has the cascodes' type and length, and its source sits near the
cascodes' sources, so process, temperature and body effect move the gate as they move the
cascodes. vrep runs from 0.24 V at -40 C to 0.39 V at 125 C, and the sinks' drains with it
(0.26 to 0.42 V). A triode replica of the Sooch kind was not used, because its lower device
sits below its saturation voltage by design and every device of the block is held in
saturation here. The pfet cascode gate is a plain diode. The bias branches draw 100 uA besides
the 10 uA reference.

### Headroom of every device

The least vds - vdsat of each device over the 25 corners, from the bench headroom.sp (BSIM4's
vdsat, which lies below the knee in moderate inversion, so a margin near 100 mV is less room
than it reads), run e9efa79 (every finger of an array alike).

| device | least margin | corner |
|---|---|---|
| ncas_a (the out1 side) | 94 mV | sf_3v6_125 |
| sink_a, sink_b | 99 mV | fs_3v0_m40 |
| nb_cbn | 151 mV | fs_3v0_m40 |
| fold_a, fold_b | 199 mV | sf_3v0_m40 |
| nb_tail | 306 mV | fs_3v0_m40 |
| ncas_b | 337 mV | sf_3v6_125 |
| nb_ref | 603 mV | sf_3v6_125 |
| every other device | 723 mV or more | |

With a plain diode for the nfet cascode gate, the out1-side cascode kept 6 mV at sf_3v6_125
(design review S2); the replica gives it 94 mV there (98 mV before the hand-over, run f8d9d5d). The temperature slope of the level
(about +1.2 mV/K) caps this bias near 98 mV at both ends of temperature.

### The crossings

Run e9efa79, the schematic at each crossing of the locked corners.

| corner | gain | UGF | PM | supply | noise | least margin |
|---|---|---|---|---|---|---|
| ss_3v0_m40 | 109.2 dB | 15.8 MHz | 97.4 deg | 521 uA | 15.5 nV/rtHz | 101 mV |
| ff_3v0_125 | 95.5 dB | 10.3 MHz | 71.2 deg | 533 uA | 22.1 nV/rtHz | 159 mV |
| ss_rclow_3v0_m40 | 109.2 dB | 17.7 MHz | 79.8 deg | 521 uA | 15.5 nV/rtHz | 101 mV |
| ss_rclow_3v0_125 | 99.6 dB | 10.2 MHz | 69.8 deg | 529 uA | 22.0 nV/rtHz | 149 mV |
| ss_rclow_3v6_m40 | 111.3 dB | 18.3 MHz | 80.4 deg | 528 uA | 15.5 nV/rtHz | 112 mV |
| ss_rclow_3v6_125 | 101.3 dB | 10.5 MHz | 70.1 deg | 536 uA | 21.9 nV/rtHz | 164 mV |
| ff_rchigh_3v0_m40 | 107.9 dB | 16.3 MHz | 99.1 deg | 524 uA | 15.6 nV/rtHz | 110 mV |
| ff_rchigh_3v0_125 | 95.5 dB | 8.3 MHz | 84.0 deg | 533 uA | 22.1 nV/rtHz | 159 mV |
| ff_rchigh_3v6_m40 | 109.9 dB | 17.0 MHz | 100.1 deg | 532 uA | 15.6 nV/rtHz | 121 mV |
| ff_rchigh_3v6_125 | 96.3 dB | 8.6 MHz | 84.5 deg | 540 uA | 22.0 nV/rtHz | 150 mV |

Every row holds at every crossing. The start-up bench (ibias applied while the supply ramps)
settles at every corner in 9.94 to 9.96 us, within the 10 us ramp of the supply, so no state of
zero current was found. Note that the bench's reference is an ideal 10 uA source even while
vdd is low, so it does not test a reference that starts with the supply.

## Noise, swing and supply rejection on the schematic

The benches noise, swing and psrr ran with the others in `signoff run -j 3
signoff/amp_fc2_sky130.toml` at commit 91d3e33, 2026-12-22, on the schematic's netlist at the
25 locked corners. The run ended SIGNOFF OPEN after 225 s. The item noise/schematic passed at
every corner, and the stretch rows psrr, swing_low, swing_high and noise_vs_hand were met. The
schematic is the one of the sections above, and the binding rows kept their worst figures: gain
92.06 dB (sf_3v0_125), UGF 8.25 MHz (ss_3v0_125), PM 69.67 deg (ss_rclow_3v0_125), offset
3.87 mV (3 sigma), supply current 481.7 uA (fs_3v6_125), and the least headroom 96.6 mV
(fs_3v0_m40).

| row | figure | tt | worst | corner | limit |
|---|---|---|---|---|---|
| noise | noise.en_nv | 18.19 nV/rtHz | 22.07 nV/rtHz | fs_3v0_125 | <= 30 nV/rtHz |
| swing_low (stretch) | swing.from_vss_v | 0.067 V | 0.092 V | ss_3v6_125 | <= 0.3 V |
| swing_high (stretch) | swing.from_vdd_v | 0.092 V | 0.159 V | sf_3v6_125 | <= 0.3 V |
| psrr (stretch) | psrr.psrr_db | 104.8 dB | 97.2 dB | sf_3v0_125 | >= 60 dB |
| noise_vs_hand (stretch) | noise.hand_ratio | 1.014 | judged at tt only | tt | 0.8 to 1.25 |

The three benches keep the test conditions of the others: vdd from the corner, 10 uA into ibias
from vdd, and the load of 20 kOhm in parallel with 10 pF returned to vdd/2. hand_ratio is
printed at every corner and lies between 1.006 and 1.029.

### The noise bench

noise.sp is the follower with its load. The load returns to a source of its own at vdd/2, so
that the input's AC does not drive it. ngspice's noise analysis runs from 10 kHz to 10 MHz at
ten points a decade, and en_nv is the input-referred density at 100 kHz. The analysis also
keeps the output density of every single noise source (the channel's thermal and 1/f noise of
each finger, its resistances, and each resistor). The post script noise.py reads these, the
operating point (`show`) and the noise coefficients of each device (`showmod`).

The thermal floor is read at 1 MHz as the total less every 1/f source, referred to the input
by the follower's gain (0.9975 there). It therefore holds no 1/f noise by construction. The
floor could not be read where 1/f has fallen below 10% of the total, as planned, because there
is no such frequency where the floor is flat (tt, same run, densities at the input):

| frequency | total nV/rtHz | 1/f share of the total | thermal part nV/rtHz | pair, folding sources and sinks nV/rtHz | other thermal sources nV/rtHz |
|---|---|---|---|---|---|
| 10 kHz | 44.92 | 96.0% | 9.018 | 9.017 | 0.13 |
| 100 kHz | 18.19 | 75.4% | 9.019 | 9.017 | 0.20 |
| 316 kHz | 13.10 | 52.5% | 9.030 | 9.017 | 0.49 |
| 1 MHz | 10.83 | 28.8% | 9.138 | 9.017 | 1.48 |
| 3.16 MHz | 10.96 | 14.6% | 10.13 | 9.023 | 4.61 |
| 10 MHz | 16.59 | 8.3% | 15.88 | 9.060 | 13.04 |

The thick-oxide 1/f noise keeps 29% of the total at 1 MHz and 15% at 3.16 MHz. Above 1 MHz the
thermal noise of the second stage's load bias rises (nb_load, nb_ref and ld_ref give 8.9, 7.0
and 6.0 nV/rtHz at 10 MHz), because the first stage's gain that divides it falls with
frequency. At 1 MHz these other sources add 1.48 nV/rtHz, 2.6% of the floor's power. The floor
is therefore taken at 1 MHz from ngspice's own split of the sources, and the 10% condition is
left unmet. A capacitor on vbl would remove the rise above 1 MHz, and it was not added, because
no row asks for it.

The gamma of each device is the kit's own. BSIM4's holistic thermal noise (tnoimod 1) gives
the drain a density of 4kT (vdseff/id) ((rnoia (gm + gmbs) + gds)^2 - (rnoib (gm + gmbs +
gds))^2), and gamma is that density over 4kT gm. rnoia and rnoib are 0.794 and 0.38 in every bin
of nfet_g5v0d10v5, and 0.577 and 0.37 in every bin of pfet_g5v0d10v5. The formula leaves out
the velocity-saturation terms (tnoia, tnoib), because they need EsatL, which ngspice does not
print. One finger of each group alone at its printed bias (tt, 1 MHz, run once, not committed)
gets from ngspice a channel noise that the formula meets within 0.04% (pair), 0.33% (folding
source) and 1.4% (sink, L 2 um, where the velocity saturation counts most).

noise.py finds the devices by their nets in the run's netlist: the pair by its gates at inp and
inn, the folding sources as pfets from vdd into the pair's drains, and the sinks as nfets to
vss under the nfet cascodes that the pfet cascodes feed. It fails when a noise source is
negative or not a number (the kit's trap of a fully-on nfet_g5v0d10v5, and no switch sits in
this bench), when the sources do not add up to the output noise within 0.1%, and on a missing or
garbled file.

### Hand figure of the noise at tt

The figures come from the printed operating point of the noise bench at tt (noise.show of the
same run). The fingers of a group share their bias within 0.1%, and the first finger of side a
is listed.

| group | fingers | id uA | gm uS | gmbs uS | gds uS | vdseff mV | gamma | 4kT gamma gm of the group, A^2/Hz | at the input, nV/rtHz |
|---|---|---|---|---|---|---|---|---|---|
| pair (inp_a, inp_b) | 2 x 32 | 1.243 | 23.69 | 6.844 | 0.049 | 66.4 | 1.026 | 2.579e-23 | 6.701 |
| folding sources (fold_a, fold_b) | 2 x 30 | 2.633 | 16.25 | 5.411 | 0.128 | 266.4 | 0.588 | 9.502e-24 | 4.068 |
| sinks (sink_a, sink_b) | 2 x 4 | 9.813 | 69.00 | 27.45 | 2.404 | 173.6 | 1.237 | 1.133e-23 | 4.441 |

With 4kT = 1.6576e-20 J at 27 C, a pair finger has gamma = (66.42 mV / 1.243 uA) x
((0.794 x 30.53 uS + 0.049 uS)^2 - (0.38 x 30.58 uS)^2) / 23.69 uS = 53 438 x (5.900e-10 -
1.350e-10) / 23.69e-6 = 1.026. The three groups put 4.662e-23 A^2/Hz on the drains. Each side
of the pair has 757.8 uS, and a noise current at the drain of either side reaches out1 once
(from side b through the mirror), so the input sees 4.662e-23 / (757.8 uS)^2 = 8.117e-17
V^2/Hz, which is 9.009 nV/rtHz.

The bench's floor is 9.138 nV/rtHz, 1.4% above the hand figure (hand_ratio 1.014, inside the
20% asked). The difference is the other thermal sources at 1 MHz. ngspice's channel noise of
the same 132 fingers adds up to 9.017 nV/rtHz, 0.1% from the formula. The pytest test_noise
works the figure apart from noise.py (devices by instance name, coefficients from the kit's
model cards) and also gets 9.009 nV/rtHz.

The kit's gamma lies well above the long-channel values, which are about n/2 = 0.645 for the pair
in weak to moderate inversion (n = 1 + gmbs/gm = 1.29, gm/ID 19.1) and 2/3 for the sinks in
strong inversion. The holistic model's body term and a vdseff near vdsat give the pair 1.03
and the sinks 1.24. Because the hand figure takes gamma from the kit's formula, it checks the
bench's referral and its choice of devices, not the kit's noise model.

### The swing bench

swing.sp holds the amplifier at an inverting gain of -1 with 100 kOhm resistors, its positive
input at vdd/2. The input ramps from vdd/2 to vss in 0.5 ms, back to vdd/2 and on to vdd in
1 ms, and the gain is d(out)/d(in) of that transient (reltol 1e-5, because the gain is a
derivative). Each limit is where the gain leaves 1% of its value at mid-rail while out moves
from mid-rail toward that rail, so that neither limit is read while the amplifier recovers from
the other rail. A single ramp from vss to vdd was tried first, and its upper limit fell in the
amplifier's recovery from saturation at vdd, where the gain reads -2.6. A DC sweep was tried
before that and stopped after 10 minutes at tt, because under the HSPICE compatibility that
signoff selects ngspice runs the whole operating-point search (source stepping here) at every
point of a DC sweep.

The saturation voltages at the printed operating point of tt (BSIM4's vdsat in noise.show) are
96.7 mV for drv (20.4 uA a finger) and 178.6 mV for ld_out (5.2 uA a finger).

| limit | bench at tt | vdsat at the operating point | difference | within 50 mV |
|---|---|---|---|---|
| from_vss_v | 67.2 mV | 96.7 mV (drv) | 29.5 mV | yes |
| from_vdd_v | 91.7 mV | 178.6 mV (ld_out) | 86.9 mV | no |

The high side misses the 50 mV that the comparison allows. With 105 dB of open-loop gain the
1% criterion holds until that gain has fallen to about 46 dB, so both output devices go deep
into triode before the limit is reached. Operating points of the swing circuit with the input
held at the two limits (tt, run once, not committed) show it:
- At the high limit (in 0.091 V, out 3.208 V) ld_out has 91 mV of vds against a vdsat of
  179 mV and carries 116 uA, 57% of its 204 uA, while drv is down to 22 uA.
- At the low limit (in 3.233 V, out 0.067 V) drv has 65 mV of vds against a vdsat of 224 mV at
  its raised gate (out1 at 1.12 V, 0.89 V at mid-rail) and sinks 314 uA.

The saturation voltage at mid-rail marks where the gain starts to fall, not where it has
fallen by 1%. Nothing was changed to close the comparison.

### The supply rejection bench

psrr.sp drives vdd with 1 V of AC in the follower. The input and the load's return sit on
sources of vdd/2 referred to vss, so that they carry no ripple, and the reference current is
drawn from vdd, as a real reference would be. That source is ideal, so its side carries no
ripple current, and a real reference would add its own rejection to the figure. psrr_db is
20 log(1/abs(v(out))) at 10 kHz. It lies between 97.2 dB (sf_3v0_125) and 111.3 dB over the 25
corners, 104.8 dB at tt, and the stretch row of 60 dB is met with 37 dB to spare.

The loop gain at 10 kHz is loop.sp's figure loop_10k_db of the same run.

| corner | loop gain at 10 kHz | psrr_db | psrr_db less the loop gain |
|---|---|---|---|
| tt | 62.0 dB | 104.8 dB | 42.8 dB |
| ss_3v0_125 (least loop gain) | 58.5 dB | 98.6 dB | 40.1 dB |
| sf_3v0_125 (least psrr_db) | 58.6 dB | 97.2 dB | 38.6 dB |
| all 25 corners | 58.5 to 65.3 dB | 97.2 to 111.3 dB | 37.3 to 46.3 dB |

PSRR is larger than the loop gain at every corner, by 37 to 46 dB. In the follower out/vdd =
Ad/(1 + T), with Ad the open-loop gain from vdd to out, and the estimate PSRR = T takes Ad as
1. Here Ad is about -43 dB at 10 kHz, because every pfet gate is biased from a diode to vdd
(fold_ref for the folding sources, cbp_diode for the pfet cascodes, ld_ref for the load), so
that the pfets' source-gate voltages ride with vdd, and the gate of the nfet output device is
held by the first stage from vss.

Two runs of the bench at tt with part of the block moved to a separate clean supply (run once,
not committed) split the paths:
- With only the load branch (ld_ref, ld_level, ld_replica, ld_out) on the rippled vdd, psrr_db
  is 106.2 dB at 10 kHz and 87.2 dB at 100 kHz.
- With every other device on it, psrr_db is 116.0 dB at 10 kHz and 122.6 dB at 100 kHz.

The load's output conductance is the main path, and its rejection falls at 20 dB a decade above
10 kHz with the loop gain. As a hand figure, the 39 fingers of ld_out have 12.7 uS of gds, so a
volt on vdd pushes 12.7 uA into out. Above the dominant pole Cc ties out1 to out, and the output
node sees about 1/gm11 (drv's 2.50 mS) rather than the 20 kOhm load, so Ad is about gds12/gm11
= 1/197 (-45.9 dB) and the rejection about 62.0 + 45.9 = 107.9 dB at tt, against 106.2 dB
simulated for that path alone. The first stage's path enters at out1, where the loop divides it
as it divides the signal, so its rejection stays flat up to 100 kHz.

As a second method at DC, two operating points at vdd 3.30 and 3.31 V, with the input and the
load's return at 1.650 V and reltol 1e-7, move out by 38.1 nV, which is 108.4 dB. The AC bench
reads 108.35 dB at 10 Hz.

No PSRR attempt was made. The attempts planned for a miss (the second stage's bias referred to
the rail it should track, then Cc toward 8 pF) apply below 60 dB, and psrr_db is at least
97.2 dB at every corner, so the schematic and size.py's budget are unchanged. Note that the loop
gain at 10 kHz is below 60 dB at six corners (58.5 dB at least, at ss_3v0_125), as size.py
estimated (59.3 dB), so a rejection equal to the loop gain would have missed the row.

### Estimates against the benches

The estimates are those of size.py at 6466ec4, the benches those of the run at 91d3e33. A
difference is the estimate over the simulation, less one.

| row | where | estimate | bench | difference |
|---|---|---|---|---|
| noise | tt | 18.24 nV/rtHz | 18.19 nV/rtHz | +0.3% |
| noise | fs_3v6_125 (estimate's worst) | 22.06 nV/rtHz | 21.97 nV/rtHz | +0.4% |
| noise | fs_3v0_125 (bench's worst) | 22.06 nV/rtHz | 22.07 nV/rtHz | -0.05% |
| noise, thermal part | tt | 8.82 nV/rtHz | 9.14 nV/rtHz (floor) | -3.5% |
| swing_low | tt | 0.188 V | 0.067 V | +179% |
| swing_low | ss_rclow_3v6_125 (estimate's worst) | 0.249 V | 0.086 V | +188% |
| swing_low | ss_3v6_125 (bench's worst) | 0.249 V | 0.092 V | +169% |
| swing_high | tt | 0.199 V | 0.092 V | +117% |
| swing_high | ss_rclow_3v6_125 (estimate's worst) | 0.237 V | 0.124 V | +91% |
| swing_high | sf_3v6_125 (bench's worst) | 0.235 V | 0.159 V | +48% |
| psrr | tt | 62.8 dB | 104.8 dB | -40% |
| psrr | ss_3v0_125 (estimate's worst) | 59.3 dB | 98.6 dB | -40% |
| psrr | sf_3v0_125 (bench's worst) | 59.4 dB | 97.2 dB | -39% |

The noise agrees within 0.5%, and its thermal part within 4%. The two other rows differ by more
than 20%, each for a reason of the estimate's model, not of the circuit:
- The swing estimate is 2/(gm/ID) of the output device and of its load, the edge of saturation.
  The bench's 1% criterion lets both devices into triode (section "The swing bench"), so the
  estimate is 1.5 to 2.9 times the bench.
- The PSRR estimate is the loop gain at 10 kHz, the rule of architecture section 6.
  Its loop gain agrees with the loop bench (62.8 against 62.0 dB at tt, 59.3 against 58.5 dB at
  ss_3v0_125), but the supply's open-loop gain to out is about -40 dB, not 0 dB (section "The
  supply rejection bench").

## Mismatch: Pelgrom coefficients of the kit

100 pairs each, on the kit's tt_mm models at 27 C, diode-connected at the current density of
gm/ID 15 (and of gm/ID 6 for the same devices, same seed), fixed seeds:

| device | W/L um | gm/ID | seed | sigma(dVth) mV | sigma(dVgs) mV | A_VT mV um |
|---|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 6/1 | 15 | 1101 | 4.53 | 4.53 | 11.1 |
| nfet_g5v0d10v5 | 12/2 | 15 | 1102 | 2.21 | 2.22 | 10.8 |
| nfet_g5v0d10v5 | 6/1 | 6 | 1101 | 4.53 | 4.55 | 11.1 |
| pfet_g5v0d10v5 | 6/1 | 15 | 2101 | 6.22 | 6.29 | 15.2 |
| pfet_g5v0d10v5 | 12/2 | 15 | 2102 | 3.72 | 3.81 | 18.2 |
| pfet_g5v0d10v5 | 6/1 | 6 | 2101 | 6.22 | 6.39 | 15.2 |

A_VT is sigma(dVth) of a pair times sqrt(WL). The nfet follows Pelgrom's area law (11.1 and
10.8); the pfet reads 15.2 and 18.2, a spread larger than the about 7% that 100 pairs leave
on a sigma, so size.py takes the larger coefficient of each device (11.1 and 18.2 mV um). The
current-factor term, from the two densities on the same devices: 0.68 %um (nfet) and 2.2 %um
(pfet). The plan's 8 mV um (architecture section 6) is low for this kit: at 11.1 mV um the
pair alone needs 192 um2 a side for 0.80 mV of sigma. Offset terms at tt (1 sigma): pair
0.80 mV, folding sources 0.43 mV, sinks 0.58 mV; 3 sigma 3.23 mV against the 4 mV aim.

Mismatch in a schematic: the kit draws one random value for each subcircuit instance, so a
device written as one instance with m=8 gets one draw, not eight; the extracted layout has
each finger as its own device. The offset bench on a schematic must therefore write the
fingers as separate instances, or it reads sigma too high by sqrt(fingers).

## Passives at their corners

| corner | res_xhigh_po ohm/sq (W 1, L 20 um, heads included) | cap_mim_m3_1 fF/um2 (30 x 30 um) |
|---|---|---|
| nom | 2120 | 2.020 |
| high | 2438 (+15.0%) | 2.267 (+12.2%) |
| low | 1803 (-15.0%) | 1.787 (-11.6%) |

The kit's res_xhigh_po has a behavioural body whose model card carries tc1 -2.47e-3/K and tc2
2.7e-6/K^2, but ngspice does not apply them to it: R at -40 and 125 C came out within 0.1% of
27 C. Silicon would be 22% lower at 125 C and 17% higher at -40 C. size.py estimates PM with
both (the worse counts): the worst PM, 62.9 degrees at ss_rclow_3v0_125, is the silicon case
(Rz 0.66 of nominal); signoff's simulation will not show it.

## pygmid

pygmid 1.2.12 (PyPI) is used for what it serves: its `Lookup` turns gm/ID into ID/W (its
ratio-against-ratio mode with pchip interpolation) for each device at tt, from a pickled dict
that lutfile.py builds from the table. Not used:
- its sweep tool, which writes Spectre netlists (`simulatorOptions`, `sweep ... noise`) and
  tabulates noise at one frequency; lut.py drives ngspice itself and keeps noise at three
  frequencies and nine corners;
- its lookup off the table: asked for a gm/ID above the table's largest it prints a warning
  and returns a value anyway (gm/ID 20 for nfet L 1 um at tt, VDS 1 V, gave ID/W 1.4e-5 A/um,
  where the largest gm/ID is 18.6). size.py checks the largest gm/ID itself and fails first;
- its lookup between grid points of VDS or VSB, which interpolates currents linearly. At VSB
  0.6 V (between 0.4 and 0.8 V) pygmid's ID/W for gm/ID 12 (nfet, L 1 um, tt, VDS 1 V) is
  1.69e-6 A/um; ngspice at that density gives gm/ID 10.96, size.py's interpolation of
  logarithms 10.71. So size.py reads the corners with its own interpolation, and every device
  of amp_fc2 is sized on the grid's VDS and VSB.
The test `test_pygmid_and_own_interpolation_agree` holds both within 2% on the grid.

## Checks of the method

| check | against | result |
|---|---|---|
| 4 table points at each of the 9 corners (id, gm, gds, vth) | fresh ngspice operating points (`lut.py --check 4`, in CI) | 144 values, equal to 0.01% |
| the sense of each corner (nfet and pfet vth and id at L 1 um, VGS 1.2 V, VDS 1.5 V) | ss and ff from the table, and tt at -40 and 125 C from a fresh ngspice run (pytest) | sf is a fast nfet and a slow pfet at both temperatures, fs the reverse |
| noise of a 48 um2 pair alone at 40 uA | the plan's 27 nV/rtHz at 125 C | 26.4 (tt, 27 C), 30.1 (ss, 125 C) nV/rtHz |
| gm/ID printed for each device | printed gm over printed ID (pytest) | within 0.01 |
| offset formula, 4-finger pairs (W 24, L 1 um) at the pair's 1.25 uA a finger | 100 fixed-seed Monte Carlo pairs of separate fingers (pytest, in CI) | within 15% |
| the pair's offset term, 0.80 mV (32 fingers a side, 1.25 uA a finger) | 100 Monte Carlo pairs of 32 separate fingers, diode-connected, tt_mm, six seeds, run once outside CI (about 15 minutes each) | seeds 11, 22, 33, 44, 777: 0.78, 0.81, 0.78, 0.85, 0.81 mV; seed 4242: 1.00 mV. Pooled over the 600 pairs 0.84 mV, 5% above the estimate; with it the 3 sigma offset is 3.3 mV |
| the pair's gm (785 uS at tt) | the gallery bench, a second simulation: 669 uS for 48 um of W at 50 uA | not comparable in size; gain, UGF, PM and current are compared with the schematic in "Schematic against the estimates" |

What size.py estimates and does not simulate: junction capacitance (0.8 fF per um of W) and
wiring (50 fF per inner node). The saturation voltages and the bias branches are simulated on
the schematic (sections "The bias" and "Headroom of every device").

## Hand-over to the tiler

Each device in sizes_sky130.json carries the ft:: call that builds it (`tile`, a Tcl list of
the command and its options, without the cell's name), and the file lists the primitives under
`primitives`, each with the schematic's devices that it builds in the order of the call's
devices (A and B of a pair, d1 to dk of a mirror). The schematic's instance names are the
binding. Every call has `-dummies 2`.

| primitive | call | devices |
|---|---|---|
| inp | `pair -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 32 -pattern ABBA/BAAB` | inp_a, inp_b |
| nb | `mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 2:16:8:3:4:6` | nb_ref, nb_tail, nb_fold, nb_pcas, nb_load, nb_cbn |
| fold | `mirror -dev pfet_g5v0d10v5 -w 12 -l 4 -ratio 8:16:16` | fold_ref, fold_a, fold_b |
| sink | `mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 2:2` | sink_a, sink_b |
| ld | `mirror -dev pfet_g5v0d10v5 -w 12 -l 1 -ratio 2:3:2` | ld_ref, ld_level, ld_replica |
| pcas_a, pcas_b | `mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio 12` | one each |
| ncas_a, ncas_b | `mirror -dev nfet_g5v0d10v5 -w 6 -l 1 -ratio 6` | one each |
| drv | `mirror -dev nfet_g5v0d10v5 -w 6 -l 0.5 -ratio 10` | drv |
| ld_out | `mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio 40` | ld_out |
| cbp_diode | `mirror -dev pfet_g5v0d10v5 -w 6 -l 4 -ratio 1` | cbp_diode |
| cbn_level | `mirror -dev nfet_g5v0d10v5 -w 6 -l 4 -ratio 2` | cbn_level |
| cbn_follower | `mirror -dev nfet_g5v0d10v5 -w 6 -l 2 -ratio 8` | cbn_follower |
| cbn_replica | `mirror -dev nfet_g5v0d10v5 -w 6 -l 1 -ratio 2` | cbn_replica |

The devices of a mirror share one gate and one source. The cascodes pcas_a/pcas_b and
ncas_a/ncas_b share a gate but not a source, so each is a single device (a ratio of one entry).
A single device is plain fingers of the widest drawn leaf whose width divides its whole width,
so size.py writes its call with the finger width as -w and its fingers as the ratio.
ld_out shares the gate and source of ld, and it is a single device of its own so that it can
be placed with drv in the second stage.

Cc and Rz are the tiler's arrays and stand under `arrays`, with the options of the gallery's
cc_amp and rz_amp (`caparray -unit cap_mim_m3_1 -n 47 -centroid` and `resarray -dev
res_xhigh_po -w 1 -segments 2 -parallel -dummies 1`). size.py takes the count nearest to cc_f
and rz_ohm in units of 191.688 fF and segments of 1782.36 ohm (the hand figures of
designs/gallery/hand.tcl) and marks a count that misses by more than 0.5 % as MISS. The 47
units give 9.0093 pF (+0.10 %) and the two segments 891.18 ohm (-0.03 %). The schematic draws
them as Cc[46:0] of 9.64 x 9.64 um and Rz[1:0] of W 1 um and L 0.825 um with the body on vss.
The card grows every plate by sw_cap_mim_dw, which the cap corners move by 0.095 um, so the
small units spread further than the five plates of 29.85 um did (by the card Cc is 13.7 % over
nominal at the high corner, 12.2 % before). In `signoff run signoff/amp_fc2_sky130.toml` on
2026-12-22 the worst UGF fell from 8.35 MHz (at 1e78ddb) to 8.23 MHz (at e9efa79, ss_3v0_125)
and the worst PM from 70.24 to 69.84 deg (ss_rclow_3v0_125). The other rows moved by at most
0.4 % (swing_low), and both runs ended SIGNOFF OPEN with both goals passed.

### Snapping

size.py reads every call in tclsh with the tiler's own code: the command's option table
(ft::Options), ft::tile::rows for a pair or ft::tile::mirror for a mirror, and the leaf family
from the kit record's stem and ft::SizeName. The tiler asks for the finger leaf of each width
it tries, and tclsh answers the drawn leaf's file. For a leaf of the budget's 6 um that is not
drawn yet it answers a file that exists (kit.tcl), so that the tiling of a family still to draw
can be read, and for any other width the leaf's own file, so that a single device reads the
finger width that the tiler will give it. A call tiles when the tiler accepts it and gives
each device exactly its fingers of 6 um. A mirror that would split its units into fingers of
3 um does not count, because the schematic draws fingers of 6 um. In each primitive the one
device that copies no other rises from its sized count to the least count that tiles, and the
devices that copy it follow with whole counts at its finger current, so every current stays.
ld_out shares its gate with ld, so it copies ld_ref, the free device of ld, at ld_ref's final
finger current.
A primitive that no count up to 4n + 8 fingers tiles, a call that the tiler refuses, and a
machine without tclsh are errors.

| device | fingers before | after | reason |
|---|---|---|---|
| nb_ref, nb_tail, nb_fold, nb_pcas, nb_load, nb_cbn | 2, 16, 8, 6, 4, 6 | 4, 32, 16, 12, 8, 12 | nb_ref and nb_load had one unit each, and whole units tile only with one odd count |
| fold_ref, fold_a, fold_b | 15, 30, 30 | 16, 32, 32 | 15 fingers is not a whole number of units |
| ld_out | 39 | 40 | 39 fingers was not a whole number of units; since ccdf8ba ld_out copies ld_ref, and 200 uA is 40 fingers of its 5 uA |

The counts before are those of size.py at a8589ba, after the change to the bias diodes below.
Since ccdf8ba nb_pcas has 6 fingers (section "Single devices of any finger count").

### The bias diodes

cbp_diode, cbn_level and cbn_replica were one finger each, and the least device that the tiler
builds is a unit of two fingers. At two fingers and the old current their gate voltages fall by
245, 138 and 56 mV at tt (size.py's table). With those three at two fingers, and nb and fold
snapped as above, the schematic lost its headroom goal (the sinks at -42.1 mV and the folding
sources at 39 mV, from a signoff run on an edited netlist). So each of them takes two fingers
at the current density that one finger had, and the branch that feeds it carries twice the
current.

| branch | before | after |
|---|---|---|
| nb_pcas into cbp_diode | 15 uA | 30 uA |
| ld_level into cbn_level | 15 uA | 30 uA |
| ld_replica into cbn_replica | 10 uA | 20 uA |
| nb_cbn (the follower keeps 10 uA) | 20 uA | 30 uA |
| nb_load into ld_ref | 10 uA | 20 uA |

ld_ref takes 20 uA on 4 fingers, at its own density, so that the 6 fingers of ld_level tile
in one mirror with it and ld_out keeps its current. The bias branches draw 150 uA instead of
100 uA. The tables "Sizes", "Budget table" and "The bias" above describe the amplifier before
this change.

### The schematic after the hand-over

size.py at 134c2bf (sizes_sky130.json of cb89c4e) estimates 520 uA of supply current, a layout
area of 36 000 um2 (30 100 before, the doubled nb mirror most of the difference) and the same
gain, UGF, PM, noise and offset within 0.4 dB, 0.01 MHz, 0.2 deg, 0.03 nV/rtHz and 0.01 mV.
The schematic's arrays were changed to the new counts, except ld_out, and simulated with
`signoff run signoff/amp_fc2_sky130.toml` on 2026-12-22 at the 25 locked corners.

| figure (worst corner) | before (ad411c7) | after (134c2bf) |
|---|---|---|
| gain | 92.06 dB | 92.03 dB (sf_3v0_125) |
| ugf | 8.25 MHz | 8.33 MHz (ss_3v0_125) |
| pm | 69.67 deg | 69.77 deg (ss_rclow_3v0_125) |
| supply_current | 481.7 uA | 534.4 uA (ff_rchigh_3v6_125) |
| offset, 3 sigma of 40 samples at tt | -3.87 mV | -3.96 mV |
| headroom goal | 96.59 mV (fs_3v0_m40, sink_a) | 91.73 mV (sf_3v6_125, ncas_a) |
| settle | 9.962 us | 9.962 us |

The verdict is SIGNOFF OPEN in both runs, with both goals passed. ld_out keeps 39 fingers in
the schematic, because the second stage belongs to other work, while the sizes give it 40. The
four transistor tests of tests/python/test_schematic.py fail on ld_out until its array is
`Mld_out[39:0]`. With that array (the netlist edited, one signoff run on 2026-12-22, not
committed) the schematic gave 92.29 dB, 8.35 MHz, 70.24 deg, 539.8 uA and 94.39 mV at the
same worst corners.

### Single devices of any finger count

Since 750ea10 the tiler builds a ratio of one entry as plain fingers of the widest drawn leaf
whose width divides the device's width, any count, odd included. size.py writes every single
device as `mirror -dev D -w 6 -l L -ratio N` for N fingers of 6 um, so a one-finger diode is
`-w 6 -ratio 1`. Before this change size.py's tclsh answered kit.tcl for the leaf of every
width, so a single device read as one finger of its whole width, and two tests of
test_handover.py failed (section "Snapping" gives the reading now).

The doubling of a8589ba was tried again for each diode, and none returns:

| diode | fingers | its branches | why it keeps two fingers |
|---|---|---|---|
| cbp_diode | 2 | nb_pcas 30 uA (12 fingers) | at one finger nb_pcas is 3 units, and the bias mirror fails its ratio row |
| cbn_level | 2 | ld_level 30 uA | the ld mirror cannot feed 15 uA in whole units |
| cbn_replica | 2 | ld_replica 20 uA, nb_cbn 30 uA | the ld mirror cannot feed 10 uA in whole units |

cbp_diode tiles as one finger, and one finger at 15 uA sets vbpc where two fingers at 30 uA do
(1.7885 V at tt, the same to 0.1 mV at sf_3v6_125 and fs_3v0_m40 in the headroom bench). With it
nb_pcas carries 15 uA in 6 fingers, nb tiles 2:16:8:3:4:6, and the schematic met every item at
the 25 corners with 524.62 uA of worst supply current at fs_3v6_125 (run d54ced8, signoff on
the schematic, 2026-12-22). The gallery's amp_nb then read a ratio error of 0.555 % after
extraction at ff_3v6_m40, against the row's 0.5 % (0.442 % at tt). Every output read high
against the diode by 0.4 to 0.55 %, nb_pcas least. The source strap of the row carries about
195 uA over some 200 um of metal2, about 5 mV from end to end, and the drop grows with the
square of the distance from the port. The diode's two units sit 8 units from the row's centre,
nearer than the spread of the other devices, so the drop reads as a ratio error that the
common centroid does not cancel. At 2:16:8:6:4:6 the diode's units sit 11.5 units out and the
row reads 0.180 %. So cbp_diode keeps two fingers and nb_pcas 30 uA. A tiler order that matches
each device's second moment along the row, or a source strap fed from both ends, would let it
return.

The other two diodes cannot return, because ld_ref's finger current is also ld_out's. ld_out
shares the gate of ld and carries 200 uA in 40 fingers, 5 uA a finger. At that current
ld_level's 15 uA would be 3 fingers, which is not a whole number of units of two. With ld_level
at 30 uA (3 units), ld_replica's 10 uA would be one unit, a second odd count, and the units
would split into leaves of W 3 um, which are not drawn. The ld mirror tiles 15 and 10 uA only
at half the finger current (ld_ref 20 uA on 8 fingers, 4:3:2 units), and ld_out would then need
80 fingers, twice its width, for its 200 uA. That would change the second stage, so nb_load and
ld_ref keep 20 uA, and ld_level, ld_replica and nb_cbn keep the currents of a8589ba.

A single device can now also take the 39 fingers that the load's gm/ID asked for, and at ld_ref's
5 uA a finger those would carry 195 uA. The load therefore copies ld_ref's finger current in
size.py, as the mirror outputs do, and keeps 40 fingers.

The three diodes are now written as single devices of two fingers of W 6 (`-w 6 -ratio 2`),
and the schematic holds the sizes of 750ea10. Its figures are those of that run (signoff on the
schematic at the 25 corners, 2026-12-22): worst supply current 539.78 uA at fs_3v6_125 (529.76
uA at tt), gain 92.286 dB at sf_3v0_125, UGF 8.2335 MHz at ss_3v0_125, PM 69.844 deg at
ss_rclow_3v0_125, offset 3.953 mV, noise 22.108 nV/rtHz at fs_3v0_125, headroom 94.39 mV at
sf_3v6_125. The trial with cbp_diode at one finger (d54ced8) moved no row but the supply current
by more than 0.3 %.

### Tests

tests/python/test_handover.py reads every call through tclsh and checks that it tiles the
sizes' fingers, that the netlist's devices of each primitive share what its command shares,
and the snapping on made-up primitives. One magic (tests/cases/handover_build.tcl) builds
every primitive from its call and three calls that must fail, and the test compares each
built cell's ports, each device's model, L and total width, and the net of each port with the
netlist. The leaves of every family that the sizes name are drawn on sky130A, so every
primitive is built. A primitive whose leaves are not drawn must fail with the tiler's error
naming the finger leaf that the sizes name. Cases of single devices of one finger, of an odd
count, of a family still to draw (pfet L 2 um, where only W 1 um is drawn, reads as the
planned 6 um) and of a width that no leaf divides hold the leaf answer in tclsh.
