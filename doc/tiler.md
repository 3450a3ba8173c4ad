# The tiler: ft::kit, ft::pair, ft::mirror, ft::guardring, ft::caparray, ft::resarray, ft::place, ft::route, ft::check, ft::write

What the package does now, on sky130A. ft::route binds a placement to its netlist, and its
wiring is not built yet, so it stands as the row `unbuilt/tiler:route` in signoff/pending.

## ft::kit NAME

    ft::kit sky130A

Checks that `$PDK_ROOT/NAME/libs.tech/magic/NAME.tech` and `kits/NAME/kit.tcl` exist, that
kit.tcl reads as data (it is evaluated in a safe interpreter that knows only `set`, `list` and
`dict`) and that the record it sets holds every key that drawing needs, then loads the tech with
`tech load FILE -noprompt`, checks that `tech name` answers the record's name, sets
`scalegrid 1 2` and puts `kits/NAME/leaf` on Magic's search path.

### The schema of the kit record

The record is checked against the schema table in tcl/fathomtile/kit.tcl before the tech is
loaded. A failure is an error that names kit.tcl, the record and the key (for instance
`kit.tcl: mos nfet_g5v0d10v5_w6_l1 has no key 'pitch'`), and nothing is loaded.

| record | keys |
|---|---|
| variables of kit.tcl | tech, scalegrid, grid, abut_grid, devices, mos, route, taps, and units, resistors, segments where the kit has cap or resistor leaves, place where ft::place can place, metals where ft::write can write a LEF |
| each device | magic, model, stem, tap (its tap must have a record in taps) |
| each MOS family | pitch, end, ybox, sd_x, g_x, sd_straps, g_straps, strap_w, device_layer, contact_layer, and well_layer where its device sits in a well |
| each tap | corner, edge_h, edge_v, strip, width, pitch, clearance, strip_gap, metal, tie_w, tap_layer, contact_layer, bridge, strip_cuts, ring_cuts, and well where the tap sits in a well |
| route | strap, spine, via, via_size, tie, spine_w, spine_space, spine_gap, edge, stub, via_pitch, via_surround, strap_pitch, stub_w, row_margin |
| each cap unit (units) | model, pitch, plate, plate_layer, contact_layer, tie_layer, bottom, top, strip_y, strip_w, strip_inset, bus_w, join_w, space, edge |
| each resistor (resistors) | model, stem |
| each segment family (segments) | pitch, ybox, body_layer, contact_layer, p_head, m_head, head_x, head_cuts, length |
| place | grid, spacing, gap, channel (gap and channel at least spacing) |

well_layer and well are the only keys that a record may leave out (psub and the nfet families
have no well), and units, resistors, segments, place and metals the only variables (ihp-sg13g2
sets none of them yet, and ft::kit reads them as empty). The place record, where a kit has one,
must hold all four keys. The key tie_w is checked and not read by any command.

Each value is checked for its kind as well. A length must be a positive decimal number (no
exponent, Inf or NaN), ybox two numbers with the lower first, sd_straps three numbers and
g_straps two, scalegrid two positive whole numbers, a name or layer one word, metals one word or
more, and a record a list of keys and values. Keys that the schema does not list are kept and not checked. A kit without
devices (ihp-sg13g2 today) draws nothing, so its route may leave out the keys that only drawing
needs; the keys it gives are still checked.

| call | result |
|---|---|
| the loaded kit again | nothing happens; returns NAME |
| another kit while a layout cell is in memory | error naming the loaded kit and the cells; start a new magic |
| `ft::kit nokit` | error naming both files it tried, before anything is loaded |
| a tech that loads as another name | error naming the tech file |
| a kit record that lacks a key or holds a bad value | error naming kit.tcl, the record and the key, before anything is loaded |

ihp-sg13g2 has a kit record with no devices yet: `ft::kit ihp-sg13g2` loads, `ft::pair` and
`ft::mirror` there say that the kit has no devices yet.

## ft::pair NAME -dev D -w W -l L -fingers N -pattern P ?-dummies K?

    ft::pair inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2

Two devices A and B of N gate fingers each, W and L in um. The options are declared once, in the
table `pair_options` of tcl/fathomtile/pair.tcl, and every option is checked before anything is
drawn. The usage message (`ft::pair` alone) is made from the same table.

| option | default | allowed | meaning |
|---|---|---|---|
| -dev | required | a device of the kit record | the device |
| -w | required | a positive decimal number that names a drawn leaf exactly | gate width of one finger, um, so that each device is W x N wide (`-w 6 -fingers 8` is 48 um) |
| -l | required | a positive decimal number that names a drawn leaf exactly | gate length, um |
| -fingers | required | a whole number from 1 to 1024 | gate fingers of each device |
| -pattern | required | rows of A and B separated by `/`, see below | the tile, top row first |
| -dummies | 1 | a whole number from 0 to 8 | dummy fingers at each end of each row |

Whole numbers are read as decimal, so `-fingers 010` is ten and `-fingers 08` is eight. A size
is read as exact decimal text and never rounded, so `-w 6.0004` asks for the leaf
`nfet_g5v0d10v5_w6p0004_l1_finger` and is refused when it is not drawn. `-w 6.0` names the leaf
of W 6, and ft_w records 6, as the leaf name writes it.

The upper bound of -fingers is 1024 a device. With ABBA/BAAB and two dummies such a row holds
1028 gates and is about 1.65 mm long. The sizing of amp_fc2 (sizes_sky130.json) asks for 39
fingers a device at most. The pair of 1024 fingers a device and its ring build in 2.1 s and
2.2 s (commit 6cc1be2, 2026-12-21, one magic 8.3.629 on an 8-core machine, pattern ABBA/BAAB,
2 dummies). Because the bound is checked before anything is tiled, a mistyped count fails at
once instead of tiling for minutes.

- **Pattern.** Rows separated by `/`, top row first, letters A and B only, rows of equal length,
  as many A as B. One letter is one *unit*: two gate fingers of that device around its own drain,
  with the source on both outer sides, so that neighbouring units share a source column. Row
  `ABBA` is the gate order `A A B B B B A A` and the contact columns `S Da S Db S Db S Da S`.
  One tile gives each device 2 x (its letters) fingers; the tile repeats along each row until
  each device has N. ABBA/BAAB gives 8 fingers a device a tile, so N = 8 is one tile
  (rows ABBA and BAAB) and N = 16 two (ABBAABBA and BAABBAAB); N = 12 is an error.
- **Dummies.** K dummy fingers (default 1, at most 8) close each end of each row. They share
  the row's end source diffusion; each has its gate tied to its own source column on local
  interconnect and all its columns on the source strap, so gate, source and drain are one net
  (s) and LVS drops it as a shorted device. The pair above has 2 x 2 ends x 2 rows = 8.
- **Rows.** The first pattern row is on top. Rows alternate in orientation: two rows face each
  other with their source/drain channels across a shared psub tap strip, and their gate channels
  outwards. A row whose source/drain channel faces out gets a strip of its own.
- **Straps and terminals.** Every contact column has a metal1 stub through the channel below its
  row and every gate a stub through the channel above; metal2 straps cross the channels, one per
  net: da, s, db below each row (da nearest the upright rows, db nearest the flipped ones, so
  that A and B see the same), ga and gb above. Metal1 spines at the cell's sides join each net's
  straps of all rows: s, da, ga on the left and s, db, gb on the right. Every crossing of a stub
  or a spine with its strap is a via1 of two cuts. Each tap strip is tied to both side edges of
  the cell by a metal2 bridge over the spines and by local interconnect under them. Ports, in
  this order: da db ga gb s b. da, ga and s are on metal2 at both ends of their top straps, db
  and gb at both ends of their bottom straps, and b is on the first strip's metal1. The two
  labels of a port are one port of Magic (one index), so that a router can take the end that
  faces the port's partner. The section on ties, vias and ports below gives the reasons.
- **Properties.** ft_kind pair, ft_pattern, ft_dummies, ft_fingers, ft_split 0, ft_dev, ft_w,
  ft_l; FIXED_BBOX is the abutment box; ft_ports and ft_ties (strip bands, um) are for
  ft::guardring.

Bad input is an error that says what was wrong and what is allowed, and leaves no cell behind.
The cell is built in a scratch cell `ft_scratch_NAME`, which is deleted on any error and renamed
at the end. The leaves that the call loaded are taken out of memory again when it fails, and the
edit cell found (the cell shown in the window) is given back.

| input | error |
|---|---|
| NAME left out, or a first word that starts with `-` | the usage, made from the option table |
| an unknown option | names it and lists the allowed ones |
| an option given twice | names the option and both values |
| an option without its value, at the end or before the next option | names the option |
| required options left out | names each missing option and lists the required ones |
| a count out of its range, or not a whole decimal number | names the option and its range |
| a size that is not a positive decimal number | names the option |
| an unknown device | lists the devices of the kit, or says that the kit has none yet |
| a size with no leaf | names the leaf file to draw and lists the sizes (W x L) drawn for the device |
| a pattern with another letter, rows of unequal length, unequal A and B counts | names the pattern and what is wrong |
| N that the tile cannot fill | names the fingers a tile gives |
| a leaf that fails its check (see below) | names the leaf file and what is wrong |
| a NAME in memory, the name of a leaf, of a scratch cell or of a via cell (ft_via_...) | names it |

## ft::mirror NAME -dev D -w W -l L -ratio R1:R2:... ?-dummies K?

    ft::mirror ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1

Devices 1 to k of Ri units each, with a common gate g and source s and a drain each (d1 to dk).
W is the width of one unit, as a schematic writes the unit transistor, so device i is Ri x W wide
however it is tiled. The options are declared once, in the table `mirror_options` of
tcl/fathomtile/mirror.tcl, and read as ft::pair reads its own (usage, unknown option, an option
given twice, a missing option or value, whole numbers in decimal, sizes as exact decimal text).

| option | default | allowed | meaning |
|---|---|---|---|
| -dev | required | a device of the kit record | the device |
| -w | required | a positive decimal number whose finger leaf (W/2, or W/4 where the units split) is drawn | width of one unit of the ratio, um, so that device i is Ri x W wide (`-w 4 -ratio 1:1:2` is 4, 4 and 8 um), never the width of a finger |
| -l | required | a positive decimal number that names a drawn leaf exactly | gate length, um |
| -ratio | required | 1 to 8 whole numbers of at least 1, joined by `:` | the units of each device |
| -dummies | 1 | a whole number from 0 to 8 | dummy fingers at each end of the row |

A ratio of one entry (`-ratio 6`) is a single device with the terminals g s b d1. Entries are
read as decimal, so `-ratio 01:010` is one to ten. The row holds at most 2048 fingers, not
counting its dummies, which is the pair's bound of 1024 fingers a device.

### Split and order

A unit is two gate fingers of W/2 around its own drain, with the source on both outer sides, as
a letter of the pair's pattern is. Neighbouring fingers share a contact column, so a lone finger
would share its drain with another device. The routine ft::tile::mirror in tcl/fathomtile/tile.tcl
decides the split and the order. It calls no Magic command, and tclsh runs it as well.

- Whole units are kept when at most one device has an odd number of units. The row is then a
  palindrome with that device's odd unit in the middle, so every device's centroid lies on the
  row's centre in x. All fingers stand on the one row, so every centroid has the row's y.
- Otherwise every unit splits into two half-units of two fingers of W/4. Every count is then
  even and the palindrome always exists. The devices keep their widths of Ri x W.
- One half of the palindrome is filled place by place with the device that lags most behind its
  even share of that half. A tie goes to the larger device, then to the lower number.

| -ratio | -w (um) | split | finger width (um) | order, one unit or half-unit a number | fingers |
|---|---|---|---|---|---|
| 1:1:2 | 4 | 1 | 1 | 3 1 2 3 3 2 1 3 (gates CC AA BB CC CC BB AA CC) | 4, 4, 8 |
| 1:8 | 12 | 0 | 6 | 2 2 2 2 1 2 2 2 2 | 2, 16 |
| 1:1 | 4 | 1 | 1 | 1 2 2 1 | 4, 4 |
| 1:2 | 2 | 0 | 1 | 2 1 2 | 2, 4 |
| 2:3 | 2 | 0 | 1 | 2 1 2 1 2 | 4, 6 |
| 1:3 | 4 | 1 | 1 | 2 2 1 2 2 1 2 2 | 4, 12 |
| 6 | 2 | 0 | 1 | 1 1 1 1 1 1 | 12 |

A split whose leaf is not drawn is an error that names the leaf file. The routine never falls
back to an order off the centre. Note that the rule is sufficient but not necessary: 3:3:3 can be
centred with whole units in an order that is no palindrome (1 2 3 3 1 2 2 3 1), which the routine
does not look for, so 3:3:3 splits.

We keep every mirror on one row. A device of one unit must sit on the group's centroid, which
in a stack of two rows lies between them, so a second row would force the split on every ratio
with a single-unit device, the amplifier's 1:8 among them. The tail's row is 57.8 um long.

### Row, channel and strip

- The row is upright, with its source/drain channel below and its gate channel above. Each net
  has one metal2 strap across the whole cell: g on the leaf's first gate track, s on the track
  nearest the row below it, then d1 to dk. s is nearest because its stubs carry the current of
  every finger.
- A leaf family has three tracks below the row (sd_straps). A mirror of three or more devices
  needs more, so the further straps are laid at strap_pitch (0.8 um) below the last track, the
  channel grows by as much, and the tiler draws the stubs of those columns on at stub_w
  (0.29 um) down to their strap. mirror_112 has one such strap (d3).
- Every crossing of a stub with its strap is a via1 of two cuts on a metal1 pad, as in the pair.
- The dummies are the pair's: gate, source and drain on s, dropped by LVS as shorted devices.
- The tap strip lies under the channel and is tied to both side edges by local interconnect and
  by a metal2 bridge on via1 arrays, as in the pair, so that ft::guardring ties it to the ring in
  metal the same way.
- The row keeps row_margin (0.5 um) to the cell's side edges, since a mirror has no spines.
- A pfet mirror (a device whose tap names a well) paints its n-well over its whole box, so that
  it passes DRC without a ring. The well then overlaps the p-diffusion by 0.5 um at the row's
  ends, where diff/tap.17 asks 0.33 um.

### Ports

Ports, in this order: g s b d1 ... dk. Each is labelled twice, a 0.5 um patch on metal2 at both
side edges (one port of Magic, one index), g, s and each drain on its own strap and b on the
strip's bridges. A router takes the end that faces the port's partner. A strap is uniform along
the row, so its resistance from one end to a unit grows linearly with the unit's distance. The
mean over a device's fingers is therefore the resistance to the device's centroid, which is the
same for every device. That holds for the source strap's voltage drop only to first order: the
drop under the current of every unit grows with the square of the distance, and its mean over a
device is set by the spread of its units as well (doc/study_sizing.md, "Single devices of any
finger count", gives a case where it fails the ratio row). This is an argument from the geometry. We have not measured the mirror's
resistances from port to finger, because designs/gallery/port_res.py reads pairs only.

### Properties

| property | value in mirror_112 |
|---|---|
| ft_kind | mirror |
| ft_ratio | 1:1:2 (the ratio as read, leading zeros dropped) |
| ft_dummies | 1 |
| ft_split | 1 (0 for whole units) |
| ft_fingers | 4 4 8 (fingers of each device) |
| ft_order | 3 1 2 3 3 2 1 3 (as in the order table) |
| ft_dev, ft_w, ft_l, ft_finger_w | pfet_g5v0d10v5, 4 (the unit width asked), 2, 1 |
| FIXED_BBOX | the abutment box |
| ft_ports, ft_ties | the ports and the strip band, for ft::guardring as in the pair |

### Bad input

Bad input is an error that says what was wrong and leaves no cell behind, built and cleaned up
as ft::pair's is. The errors of ft::pair's table hold for ft::mirror too, and these are its own:

| input | error |
|---|---|
| a ratio of more than 8 entries, or an empty one | names the ratio and the bound |
| an entry of 0 (`-ratio 0`, `1:0:2`, `0:0`) | names the device that has no units |
| an entry that is not a whole decimal number (`1:x`, `1::2`, `1.5:1`) | names the device and the entry |
| a row of more than 2048 fingers | names the fingers it would take, after the split where there is one |
| whole units whose W/2 leaf is not drawn | names the leaf file to draw and lists the sizes drawn for the device |
| a split whose W/4 leaf is not drawn | the same, and says that the units split |

### The gallery's mirrors

| cell | built by | fingers | box with ring (um) | area_um2 (signoff) |
|---|---|---|---|---|
| mirror_112 | `ft::mirror ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1`, `ft::guardring ld -tap nwell` | 4, 4, 8 of W 1, L 2 (split) | 52.1 x 12.6 | 700.92 |
| mirror_tail | `ft::mirror tail -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2`, `ft::guardring tail -tap psub` | 2, 16 of W 6, L 2 (whole units) | 61.2 x 14.7 | 927.86 |

Without their rings the boxes are 48.4 x 8.8 um and 58.8 x 12.3 um. signoff's area is that of the
GDS, in which the well and the thick-oxide marker grow past the ring.

Each mirror has a bench (designs/gallery/benches/mirror_112_ratio.sp, mirror_tail_ratio.sp) that
forces 10 uA into the diode (device 1, its drain tied to g) and holds each output at the diode's
own voltage with a VCVS that copies v(g), so that channel-length modulation adds nothing. The
pfet mirror has s and b at vdd and its diode current drawn to ground. The nfet mirror has s and b
at ground and its diode fed from vdd. The error of output k is (Ik / I1) / (Rk / R1) - 1, and
the bench prints the largest magnitude over the outputs as abs_ratio_err_pct, which the rows
mirror_112_ratio_err and mirror_tail_ratio_err hold to 0.5 %.

| ratio error after extraction (%) | tt | ss_3v0_125 | ff_3v6_m40 |
|---|---|---|---|
| mirror_112, d2 | -0.006 | -0.005 | -0.007 |
| mirror_112, d3 | +0.104 | +0.081 | +0.127 |
| mirror_tail, d2 | +0.087 | +0.068 | +0.109 |

From `signoff run signoff/gallery_sky130.toml` at commit f2acc8c on 2026-12-22 (signoff 1.6c,
SIGNOFF PASS, DRC, LVS and extraction clean on pair_abba, mirror_112 and mirror_tail). On the
schematics the same benches read below 1e-9 %. Held at vdd/2 instead of v(g), the schematics
alone read +2.747 % (mirror_112) and +0.962 % (mirror_tail) at ff, 3.6 V, 125 C (ngspice 45 with
the kit's ff models and low R and C, run on the same day), so a row read that way could never
pass.

The error after extraction comes mostly from the sources. Magic's extraction puts about 660 ohm
between the s strap and the source terminal of each finger of mirror_112. The two outer source
columns of the row, next to the dummies, carry the current of one finger where every other
source column carries two, so the devices at the row's ends see a smaller drop. In the
extracted netlist at tt the mean source voltage of d3's fingers is 0.24 mV nearer vdd than
d1's, and that of the tail's d2 is 63 uV below d1's. In both mirrors the device at the ends
reads high.

## ft::guardring NAME -tap psub|nwell

    ft::guardring inp -tap psub

Draws the ring in its own cell `NAME_ring` (scratch cell, renamed at the end) and places it in
NAME at the origin; NAME's FIXED_BBOX grows to the ring's outer edge and it gets the properties
ft_ring and ft_ring_count (edge leaves on a horizontal and on a vertical side). The ring is the
smallest closed ring of corner and edge leaves whose inner edge stands at least the kit's
clearance (0.5 um on sky130A) off NAME's abutment box; the slack is split between both sides.
The ring takes each strip's metal2 bridge across the clearance and lands it on its own metal1,
so that it reaches b on metal. Local interconnect across the clearance runs in parallel. NAME
must be a fathom-tile primitive with a strip, without a ring yet.

For the gallery pair: the box is 23.8 x 23.4 um, the ring encloses 24.8 x 24.4 um, closed by 50
edge leaves of 0.5 um on each horizontal side and 49 on each vertical side, and 4 corners.

| option | default | allowed | meaning |
|---|---|---|---|
| -tap | required | the tap of the primitive's device in the kit record (psub or nwell on sky130A) | the tap of the ring |

The options are declared in `ring_options` of tcl/fathomtile/ring.tcl and handled as for
ft::pair (usage, unknown option, an option given twice, a missing option or value). The corner
and edge leaves must pass the leaf check.

The tap must be the tap of the primitive's device (ft_dev), because the ring is tied to the
primitive's strip in metal. A psub ring around a pfet mirror would tie the n-well strip (b at
vdd) to the substrate, so it is an error naming the tap to use.

A tap that sits in a well (nwell on sky130A) has its well painted by the ring over its whole
outer box, so that ring, strip and devices sit in one n-well. The ring is tied to b in metal as
the psub ring is. The corner leaf is drawn for the lower left corner and flipped into the other
three, because the n-well corner's tap is an L that keeps 0.35 um off both outer edges. The psub
corner is symmetric, so its ring is drawn as before.

| ring | box enclosed (um) | edge leaves, horizontal and vertical side | corners |
|---|---|---|---|
| mirror_112 (nwell, 1.3 um wide) | 49.5 x 10.0 | 99, 20 | 4 |
| mirror_tail (psub) | 60.0 x 13.5 | 120, 27 | 4 |

## ft::caparray NAME -unit U -n N ?-centroid? ?-ratio R1:R2? ?-dummies 1?

    ft::caparray cc -unit cap_mim_m3_1 -n 4 -centroid

N unit capacitors on one grid, in parallel, or shared by two capacitors in the ratio R1:R2.
The unit is a hand-drawn leaf `U_unit` (and `U_unit_dummy` for the ring), and all units of an
array are the same leaf, so a capacitor's value is its count of units. The options are declared
in `caparray_options` of tcl/fathomtile/caparray.tcl and read as ft::pair reads its own.

| option | default | allowed | meaning |
|---|---|---|---|
| -unit | required | a unit of the kit record (cap_mim_m3_1 on sky130A) | the unit capacitor |
| -n | required | a whole number from 1 to 1024 | units of the array, dummies not counted |
| -centroid | off | a flag, given without a value | every capacitor's units centred on the array's centre |
| -ratio | none | two whole numbers of at least 1, joined by `:`, that divide N into whole units | two capacitors sharing the N units |
| -dummies | 0 | 0 or 1 | a ring of dummy units around the grid |

`-n 12 -ratio 1:2` gives capacitors of 4 and 8 units. The upper bound of 1024 units is a grid of
32 x 32 units, 352 um square. signoff's help gives 2 to 3 minutes of Magic's resistance
extraction for 256 MIM units, so an array much larger than the amplifier's 47 units takes its
time in sign-off.

### The unit

| leaf | box (um) | what it holds |
|---|---|---|
| cap_mim_m3_1_unit | 11.0 x 11.0 | metal3 over the whole box (the bottom plate), a MIM plate (mimcap) of 9.64 x 9.64 um in the middle, and a row of top plate contact (mimcapcontact) 0.32 um high across it under a metal4 strip 0.37 um wide, ending 0.735 um from both side edges |
| cap_mim_m3_1_unit_dummy | 11.0 x 11.0 | the same, and the strip taken down through the plate's middle to a metal4 pad on a via3 of two cuts in the margin below the plate, which ties the top plate to the bottom plate |

Abutted units share one bottom plate. The plates stand 1.36 um apart, where capm.2a asks
0.84 um, and metal3 surrounds each plate by 0.68 um (capm.3 asks 0.14 um). The via3 of the
dummy keeps 0.09 um to the plate in Magic's terms, so its cut keeps the 0.14 um of capm.5.

Only the strip crosses the plate on metal4. Magic's extraction counts metal4 over metal3 as
wiring capacitance between the plates even where the MIM plate, on the top plate's own net,
lies between them. A unit whose metal4 covered the whole plate read 9.2 fF of it beside its
191.7 fF (4.8 %), and the unit with its strip reads 1.6 fF.

### The unit's size and the counts

We chose the plate so that the amplifier's Cc and the shaper's C21 and C31 are whole numbers of
units within 1 %. C31 = 2.3 pF sets the unit at 2.3/12 pF, and 9.64 um is the plate that gives it
on the 5 nm grid. The hand figure of a unit is 191.688 fF (see the hand figures below).

| capacitor | wanted (pF) | units | grid | by the model card (pF) | rounding |
|---|---|---|---|---|---|
| Cc of the amplifier (sizes_sky130.json, cc_f) | 9.0 | 47 | 7 x 7, two corners empty | 9.0093 | +0.10 % |
| C21 of the shaper | 11.9 | 62 | 8 x 8, two corners empty | 11.8847 | -0.13 % |
| C31 of the shaper | 2.3 | 12 | 4 x 3 | 2.3003 | +0.01 % |

### Grid and order

The routine ft::tile::caparray in tcl/fathomtile/tile.tcl lays the units out. It calls no
Magic command, and tclsh runs it as well.

- The grid is the smallest one that holds all units, of at most three times as many columns as
  rows, the squarer first. -n 4 is 2 x 2, -n 10 is 5 x 2 and -n 47 is 7 x 7 with two places
  empty.
- Without -centroid the places are filled row by row from the bottom left, capacitor 1 first,
  and the places left over stay empty at the end of the top row.
- With -centroid the grid is kept by a half turn about its centre, so that every capacitor's
  centroid is the centre in both axes. Each place pairs with its image under the half turn. A
  grid of an odd number of places has a centre place, which takes the unit of the capacitor of
  odd count. An even count never gets a grid with a centre, so the centre is never left empty
  (-n 62 is 8 x 8, not 9 x 7). The empty pairs are the ones farthest from the centre. The other
  pairs of the lower half are taken in serpentine order and dealt to the capacitors as the
  mirror deals its units, each as evenly spread as whole pairs allow.
- Two capacitors of odd counts cannot both be centred this way (a half turn keeps only one
  place), so `-n 2 -ratio 1:1 -centroid` and `-n 8 -ratio 3:5 -centroid` are errors.

| call | grid, top row first | centroid of each capacitor from the grid's centre |
|---|---|---|
| `-n 4 -centroid` | 11 / 11 | 0, 0 |
| `-n 8 -ratio 1:3 -centroid` | 2122 / 2212 | 0, 0 for both |
| `-n 8 -ratio 1:3` | 2222 / 1122 | capacitor 1 at -11, -5.5 um |
| `-n 47 -centroid` | 1111110 / 1111111 (five rows) / 0111111 | 0, 0 |

A -ratio array holds two capacitors and no more, because each gap between two columns carries
one top plate bus (see below).

### Plates, buses and ports

- The bottom plate is the units' metal3, painted over the whole grid as one piece, empty places
  included.
- Each unit's strip runs on into the gap on one side of it, to a vertical metal4 bus of 0.5 um in
  the middle of that gap. A single capacitor's units reach inwards (those of the left half to
  the gap on their right, the others to the gap on their left), so that a grid of two or more
  columns needs no outer gap. Of two capacitors, capacitor 1 has the even gaps (0 at the left
  edge) and capacitor 2 the odd ones, and each unit reaches the one of its two gaps that carries
  its own bus.
- Capacitor 1's buses run from the grid's foot up to a join bus of 1 um across the array, 0.3 um
  above the grid. Capacitor 2's run from a join bus 0.3 um below the grid up to the grid's top, so
  that no bus meets the other capacitor's join.
- An outer gap that carries a bus gets a band of metal3 of 0.7 um outside it, so that the bus lies
  over the bottom plate as every inner one does. With a ring of dummies no gap of the grid is
  outer.
- Nothing but a capacitor's own plates crosses a MIM plate on metal3 and metal4. The buses and
  joins lie in the gaps and outside the grid, and the test caparray.cross.none reads every metal4
  shape over a plate back to that plate's own contact.
- Ports, in this order: top (or top1 and top2) and bottom, the top plates first as LVS wants a
  MIM. Each is a 0.5 um patch at both side edges of the cell (one port of Magic), top and top1
  on the upper join, top2 on the lower join and bottom on the metal3 at the grid's lower
  corners. The joins run the cell's whole width for that.
- The cell's lower left corner is its origin. cc4's box is 22.0 x 23.3 um.

### The ratio after extraction

The centroids are exact for the plates, but the wiring is not shared in proportion to the units.
Each capacitor's metal4 over the bottom plate grows with its strips and with its buses, and a
capacitor has one bus in every other gap whatever its count of units. Magic's extraction of the
flattened arrays (commit 11f4160, 2026-12-22) reads, with 191.688 fF a unit from the model card:

| array | wiring of capacitor 1 and 2 (fF) | ratio C2 / C1, or C1 / C2 for 31:6 | against the counts |
|---|---|---|---|
| `-n 8 -ratio 1:1 -centroid` | 19.17, 16.28 | 0.9963 | -0.37 % |
| `-n 8 -ratio 1:3 -centroid` | 8.47, 19.56 | 2.9850 | -0.50 % |
| `-n 8 -ratio 1:3 -centroid -dummies 1` | 13.91, 29.70 | 2.9697 | -1.01 % |
| `-n 74 -ratio 31:6 -centroid` | 188.84, 73.26 | 5.0868 | -1.55 % |

An array whose ratio must hold better than that needs buses whose metal over the bottom plate
grows with the units they serve, which the tiler does not draw yet.

### Dummies

-dummies 1 puts a dummy unit on every place of the ring around the grid, (C + 2)(R + 2) - C R
of them for a grid of C x R (16 around the 4 x 2 grid of -n 8, 32 around the 7 x 7 grid of
-n 47). Empty places of the grid stay empty. A dummy's top plate is tied to the bottom plate in
its leaf, so it is a shorted device, which LVS drops, and its metal4 lies over its own plate
alone.

### Properties

| property | value in cc4 |
|---|---|
| ft_kind | caparray |
| ft_unit, ft_n | cap_mim_m3_1, 4 |
| ft_ratio | left out (1:3 for `-ratio 1:3`, leading zeros dropped) |
| ft_counts | 4 (units of each capacitor) |
| ft_centroid | 1 |
| ft_grid | 2 2 (columns and rows, the ring not counted) |
| ft_order | 11/11 (the grid, bottom row first, 0 for an empty place) |
| ft_holes, ft_dummies | 0, 0 (empty places, dummy units) |
| FIXED_BBOX, ft_ports | the abutment box, the ports |

### Bad input

The errors of ft::pair's table hold for ft::caparray too, and these are its own:

| input | error |
|---|---|
| -n 0, or past 1024 | names the option and its range |
| a ratio of one or of three or more entries | says that an array holds two capacitors |
| a ratio that does not divide N (`-n 10 -ratio 1:2`) | names the parts and the multiple that N must be |
| an entry of 0, or not a whole decimal number | names the capacitor and the entry |
| two odd counts with -centroid | names the counts and why they cannot both be centred |
| -dummies 2 | names the option and its range |
| a unit leaf, or the dummy leaf of a ring, that is not drawn | names the file to draw |
| a unit leaf that fails its check | names the file and what is wrong |

## ft::resarray NAME -dev D -w W -segments S ?-series|-parallel? ?-dummies K?

    ft::resarray rz -dev res_xhigh_po -w 1 -segments 6

S segments of a resistor on one row, joined on metal in series (the default) or in parallel,
with K dummy segments at each end. Each segment is the hand-drawn leaf `<stem>_w<W>_seg`, so the
array's value is a whole number of segments in series or a segment divided by a whole number.
The options are declared in `resarray_options` of tcl/fathomtile/resarray.tcl.

| option | default | allowed | meaning |
|---|---|---|---|
| -dev | required | a resistor of the kit record (res_xhigh_po on sky130A) | the resistor |
| -w | required | a positive decimal number that names a drawn segment exactly | body width, um |
| -segments | required | a whole number from 1 to 256 | segments, dummies not counted |
| -series, -parallel | -series | flags, at most one of them | how the segments are joined |
| -dummies | 0 | a whole number from 0 to 8 | dummy segments at each end of the row |

The row of 256 segments is 358 um long. The shaper's 60 kOhm, the largest resistor of the plan,
takes 34 segments in series.

### The segment

| leaf | box (um) | what it holds |
|---|---|---|
| res_xhigh_po_w1_seg | 1.4 x 5.4 | a body of xpolyres 1 um wide and 0.665 um long between two heads of xpolycontact 1 x 2.16 um (licon.1c), each with one licon slot and eight mcon cuts under metal1, p below and m above |
| res_xhigh_po_w1_seg_dummy | 1.4 x 5.4 | the same, its two heads joined on metal1 over the body |

Magic extracts the body as `sky130_fd_pr__res_xhigh_po w=1 l=0.825`, the drawn length and
0.16 um. The kit record gives that L as the family's length, which ft::route compares with the
schematic's segments. Segments stand 0.4 um apart (poly.2 asks 0.21 um between precision resistors), close
enough that the implants which Magic's GDS grows around each of them merge.

### Joins, straps and ports

- In series, segment k's m head meets segment k + 1's m head on metal1 when k is odd (counted
  from 1) and its p head when k is even, so that the chain runs up one segment and down the next.
  The chain ends at the last segment's m head when S is odd and at its p head when S is even.
- In parallel every p head is taken to a metal2 strap along the p heads and every m head to one
  along the m heads.
- Each strap is metal2 over its row of heads, from the head at the end of the chain (or the
  last one taken) to the cell's edge, on a via1 array of 2 x 6 cuts in every head that it takes.
- The dummies at the left end are tied to p and those at the right end to m, on the same via1
  arrays. A dummy's heads are one net in its leaf, so it is a shorted device, which LVS drops,
  and no net of the cell floats (with floating dummies signoff's operating point needed
  ngspice's transient fallback).
- Ports, in this order: p and m, metal2 patches of 0.5 um. In parallel each strap runs the whole
  width and each port is labelled at both ends of it. In series p is at the left edge on its
  strap and m at the right edge on its own, the two ends of the chain (with an even count both
  straps lie on the row of p heads, so neither can run the whole width).
- The bodies sit on the substrate, which the array does not tap. Its schematic names that node
  sub.

### Properties

ft_kind resarray, ft_dev, ft_w, ft_segments, ft_join (series or parallel), ft_dummies (a side),
FIXED_BBOX and ft_ports. rz6 has the box 8.4 x 5.4 um.

### Bad input

The errors of ft::pair's table hold here too, and these are its own:

| input | error |
|---|---|
| -segments 0, or past 256 | names the option and its range |
| -series and -parallel both | says that they exclude each other |
| a width with no segment leaf | names the leaf file to draw and lists the widths drawn |
| a leaf without its geometry in the kit record | names kit.tcl and the record |
| dummies asked for without a dummy leaf drawn | names the file to draw |

## The gallery's arrays and their hand figures

| cell | built by | units or segments | box (um) | area_um2 (signoff) |
|---|---|---|---|---|
| cc4 | `ft::caparray cc -unit cap_mim_m3_1 -n 4 -centroid` | 4 on 2 x 2 | 22.0 x 23.3 | 512.6 |
| rz6 | `ft::resarray rz -dev res_xhigh_po -w 1 -segments 6` | 6 in series | 8.4 x 5.4 | 45.36 |
| cc_amp | `ft::caparray cc_amp -unit cap_mim_m3_1 -n 47 -centroid` (the amplifier's Cc) | 47 on 7 x 7 | 77.0 x 78.3 | 6029.1 |
| rz_amp | `ft::resarray rz_amp -dev res_xhigh_po -w 1 -segments 2 -parallel -dummies 1` (the amplifier's Rz) | 2 in parallel, 1 dummy a side | 5.6 x 5.4 | 30.24 |

The amplifier's layout script is to build them as `ft::caparray cc ...` and `ft::resarray rz
...` with the same options. The gallery cannot use those names a second time, because Magic
refuses to rename a cell to the name that a renamed cell had.

### Hand figures from the model cards

signoff simulates the combined cards of the kit ($PDK_ROOT/sky130A/libs.tech/combined). The
figures below are taken from them unit by unit, and designs/gallery/hand.tcl computes them from
the card files (`tclsh designs/gallery/hand.tcl`).

- **cap_mim_m3_1.** The card grows the plate by sw_cap_mim_dw = 0.15 um in each direction and
  gives it sw_cap_mim_ca = 2.0 fF/um2, so a unit is 2.0 x (9.64 + 0.15)^2 = 191.688 fF. Area times
  density alone is 185.86 fF, 3.1 % under it. The ngspice card (libs.tech/ngspice) writes the
  same unit as 2.0 fF/um2 over the plate shrunk by 0.025 um and 0.19 fF/um of perimeter, which
  gives 192.20 fF, 0.27 % apart.
- **res_xhigh_po.** The card's body is 2000 ohm a square over l - 0.0592 um by W - 0.056 um,
  and each of its two heads is 188.2 / (W - 0.056 + 1.41) ohm. With Magic's l of 0.825 um and W
  of 1 um a segment is 1622.46 + 2 x 79.95 = 1782.36 ohm. The long-resistor figure of 2.12 kOhm a
  square, over the drawn 0.665 um by 1 um, gives 1409.8 ohm and misses it by 21 %. A segment of
  l 0.5 um reads 1093.8 ohm by the same card.
- The card's temperature coefficient of the body (-2.47e-3 /K about 25 C) would lower a segment
  by 0.49 % at 27 C. ngspice 45 does not apply it as written. One segment read 1792.94 ohm at
  25 C, 1792.79 ohm at 27 C and 1765.3 ohm at 125 C at l 0.83 um (run on 2026-12-22 with the tt
  card). The hand figures leave it out.

### After extraction

| cell | hand figure | after extraction (tt) | difference | to the substrate |
|---|---|---|---|---|
| cc4 | 0.76675 pF | 0.77785 pF | +1.45 % | top plate 2.52 fF, bottom plate 9.59 fF |
| cc_amp | 9.0093 pF | 9.17155 pF | +1.80 % | top plate 30.4 fF, bottom plate 86.0 fF |
| rz6 | 10.694 kOhm | 10.819 kOhm | +1.17 % | 6.11 fF, p and m together |
| rz_amp | 0.89118 kOhm | 0.90094 kOhm | +1.10 % | 4.63 fF, p and m together |

From `signoff run signoff/gallery_sky130.toml` at commit 5f19461 on 2026-12-22 (signoff 1.6c, SIGNOFF PASS in 7 s),
read by the value benches (designs/gallery/benches/*_value.sp) on signoff's rc netlists. The
benches drive the top plate with 1 V at 1 MHz and read the bottom plate's current, then swap the
plates, or put 10 mV across the resistor and then drive both ends together.

The difference is the wiring that the hand figures leave out. For the caps it is Magic's metal4
over metal3 of the strips (1.7 fF a unit) and of the buses in the gaps (2.0 fF for 11 um of
bus), from Magic's 84.0 aF/um2 and 70.5 aF/um of edge. By those figures cc4 has 11.0 fF of wiring
and reads 11.1 fF more than the hand figure, and cc_amp 166 fF against 162 fF. For the resistors it is Magic's resistance of each head's
contact and local interconnect, about 17 ohm on the p head and 3 ohm on the m head in signoff's
netlist, part of which the card's head term holds already.

Each array has a row in signoff/gallery_sky130.toml (cc4_c, cc_amp_c, rz6_r, rz_amp_r) that
holds it within 3 % of its hand figure at tt. A full metal4 top plate (+4.8 %) would fail it. The
rows are judged at tt alone, because the kit's cap and resistor corners move the values by 11 to
15 %. LVS holds the counts of units and segments. The tests caparray.value.* and resarray.value.*
run the same benches on Magic's own extraction of each array against the same hand figures, and
a hand figure twice as large fails them.

## ft::place LIST ?-cell NAME? ?-rows {ROW ...}? ?-mirror {NAME ...}?

    ft::place {inp ld cc rz}
    ft::place {inp ld cc rz} -cell amp_fc2 -rows {{cc rz} {inp} {ld}} -mirror {ld}

ft::place puts the primitives of LIST into a new top cell and records the floorplan on it, so
that ft::route can read it. Each primitive is one block with its ring, because ft::guardring
places the ring inside the primitive's own cell, and the block's box is the primitive's
FIXED_BBOX. Every block is an instance of its primitive named after it (`inp`). ft::place
builds nothing else and returns the top cell's name.

| option | default | allowed | meaning |
|---|---|---|---|
| -cell | none | a new cell name (a letter or `_`, then letters, digits and `_`) | the top cell; without it the top cell is left unnamed (see below) |
| -rows | none | a list of rows, each a list of primitive names, that holds every name of LIST once | the rows from the bottom up; without it one row of LIST in its order |
| -mirror | none | names of LIST | blocks flipped about their own vertical axis |

The options are declared in the table `place_options` of tcl/fathomtile/place.tcl, and read as
the primitives' options are (an unknown option, an option given twice, a missing value).

### The floorplan

The bottom row stands at y = 0, and the first block of each row at x = 0 before the row is
centred. The lower left corner of every block's box lies on the kit's routing grid. A block
starts on the first grid point at least the column gap after the right edge of the block before
it, and a row on the first grid point at least the channel above the highest block of the row
below. Blocks of a row stand on the row's bottom edge. Every row is then moved right by half the
difference between its width and the widest row's width, rounded to the grid, so that the
centre of every row lies within half a grid step (0.3 um on sky130A) of the widest row's centre.
A pair placed alone in its row therefore sits on the block's vertical axis.

A block named in -mirror is flipped about its own vertical axis in its own box (Magic's sideways
orientation), so that two matched halves in one row face each other across the row's centre. The
properties write its orientation FN, as DEF does, and an upright block's N.

The user's line `ft::place {inp ld cc rz}` gives these boxes (um), with gaps of 3.2, 3.2 and 3.2
um that the grid rounds up from 3.0 (commit f6b3c70, magic 8.3.629, 2026-12-22). Placing took
2.4 ms.

| block | box (x0 y0 x1 y1) |
|---|---|
| inp (in its psub ring) | 0.000 0.000 26.200 25.700 |
| ld | 29.400 0.000 77.800 8.800 |
| cc | 81.000 0.000 103.000 23.300 |
| rz | 106.200 0.000 114.600 5.400 |

### The kit's place record

| key | sky130A | meaning |
|---|---|---|
| grid | 0.6 | routing grid, um, the track pitch of metal3 and metal4 (0.3 um wide, 0.3 um apart) |
| spacing | 2.0 | the least distance between two blocks, um |
| gap | 3.0 | the column gap between the blocks of a row, um |
| channel | 6.0 | the routing channel between rows, um |

gap and channel must be at least spacing, or ft::kit fails naming the key. A kit without a place
record (ihp-sg13g2 today) loads, and ft::place there says that the kit has none yet.

The spacing is the largest of the least distances that Magic's full rule deck (`drc(full)`)
allows between two blocks. We swept the distance in steps of 0.1 um for every ordered pair of
seven kinds of block, side by side and one above the other: the gallery pair in its psub ring and
without it, the pfet mirror of the user's line without a ring and in its n-well ring, an nfet
mirror (-w 12 -l 2 -ratio 2:2), the cap array and the resistor array of the user's lines (the
primitives of commit e0156c4, magic 8.3.629, 2026-12-22). Two pfet blocks need the most, because
two high-voltage n-wells must be 2.0 um apart (nwell.8). The others need less.

| blocks | least distance (um) | rule |
|---|---|---|
| two pfet blocks, with or without rings | 2.0 | nwell.8 |
| two cap arrays side by side | 0.7 | capm.11 |
| a pair in its psub ring beside a pfet mirror in its n-well ring | 0.5 | diff/tap.20 |
| a pair in its psub ring beside a resistor array, or beside another such pair | 0.3 | poly.9, diff/tap.3 |
| the others | 0.3 or less | met2.2, met4.2, li.3, diff/tap.11, diff/tap.20 |

The test place.drc.spacing places every two kinds exactly the spacing apart, both ways, and
finds Magic's full DRC clean. place.drc.past places two pfet mirrors 0.1 um closer and finds
nwell.8.

### Properties of the top cell

Every value reads back as a Tcl list or dict, from memory and from the saved .mag. Lengths are
in um with three decimals, as ft_ports writes them. ft::route may move rows and blocks apart to
fit its tracks, never closer.

| property | value | example |
|---|---|---|
| FIXED_BBOX | the box around all blocks, in Magic's internal units | `0 0 22920 5140` |
| ft_rows | the rows from the bottom up, each a list of names | `{inp ld} {cc rz}` |
| ft_blocks | a dict of each block's row (0 at the bottom), box and orientation | `inp {row 0 box {0.000 0.000 26.200 25.700} orient N} ...` |
| ft_route_grid | the routing grid | `0.600` |
| ft_spacing | the least distance between two blocks | `2.000` |
| ft_gap | the column gap | `3.000` |
| ft_channel | the routing channel | `6.000` |

The top cell carries no ft_kind, so ft::check does not take it for a primitive.

### The unnamed top cell

Without -cell, the top cell is made under the name `ft_placed` and ft::place returns that name.
The proc `ft::PlacedTop CELL` renames it to CELL when no cell CELL is in memory and returns CELL.
ft::write calls it first, so that `ft::place {inp ld cc rz}` followed by
`ft::write amp_fc2 -gds` writes amp_fc2. A second ft::place without -cell while ft_placed is in
memory is an error, so there is never more than one unnamed placement. ft::check calls it as
well, after reading its options, so that `ft::check amp_fc2` after an unnamed placement names it
amp_fc2 and checks it.

### Bad input

Every error below is raised before the top cell is made, and leaves the cells in memory as they
were. The edit cell found is given back.

| input | error |
|---|---|
| a call before ft::kit | asks for ft::kit |
| LIST left out, or a first word that starts with `-` | the usage |
| an empty LIST | says so |
| a name that is no cell in memory | asks to build it first |
| a cell without ft_kind, or a guard ring (ft_kind ring) | names the cell |
| a name twice in LIST, twice in a row or in two rows | names it |
| a -rows that leaves out a primitive of LIST, adds one or holds an empty row | names the primitives |
| a -mirror name that is not in LIST | names it |
| a -cell name in memory, the name of a leaf or of a scratch cell, or no cell name | names it |
| a second unnamed placement | asks to name the first by ft::write, or to give -cell |
| a kit without a place record | names its kit.tcl |
| an unknown option, a missing or repeated option or value | names the option |

## ft::route ?-netlist FILE? ?-cell NAME?

    ft::route
    ft::route -netlist build/sky130A/netlist/amp_fc2.spice -cell amp_fc2

ft::route connects the nets of a placement as its schematic netlist gives them. Its first step
binds every placed primitive to the devices of one subcircuit of the netlist. Only a binding
without a single difference goes on to the wiring, so that a netlist that does not fit the
placement leaves it as it was. The wiring is not built yet. A binding that succeeds ends in an
error that says so and names the bound primitives, and the row `unbuilt/tiler:route` of
signoff/pending stands.

| option | default | allowed | meaning |
|---|---|---|---|
| -netlist | none | a readable SPICE file | the schematic netlist; without it, the one subcircuit on netlist_path that covers the placement |
| -cell | none | a placement in memory | the placement to route; needed only when more than one is in memory |

The options are declared in `route_options` of tcl/fathomtile/route.tcl and read as the
primitives' options are. A placement is a cell that carries ft_blocks, as ft::place writes it.
Without -cell, ft::route takes the one placement in memory, named or not. ft::route is not
exported, because Magic has a global `route` command that `namespace import ft::*` must keep.

### ft::config KEY ?VALUE?

A small store of settings. `ft::config KEY` answers the value of KEY, and `ft::config KEY VALUE`
sets it and answers it. An unknown key or a bad value is an error that keeps the value.

| key | default | allowed | meaning |
|---|---|---|---|
| netlist_path | `. build/<kit>/netlist` | a Tcl list of one folder or more | folders that ft::route searches for the netlist, relative to the current folder; `<kit>` stands for the current kit's name |

`make netlist KIT=sky130A` writes the amplifier's netlist to build/sky130A/netlist/amp_fc2.spice,
so from the project's root the default path finds it. The Makefile deletes xschem's own file
(amp_fc2_sky130.spice) there, which holds the same devices under another subcircuit name and
would make the search find two.

### The netlist

The reader takes SPICE as xschem writes it and as ngspice reads it. Names and parameters are
compared without case, and messages give them as the file writes them.

| input | read as |
|---|---|
| a line that starts with `*`, an empty line | nothing |
| a line that starts with `+` | the end of the line before |
| text after `;`, or after a blank and `$` | a comment |
| `.subckt NAME PORTS`, `.ends` | a subcircuit and its ports, up to a word with `=` or `params:` |
| `.control` ... `.endc` | nothing (ngspice's commands) |
| `.end` | the end of the file |
| any other command (`.param`, `.include`, `.lib`, `.model`) | nothing; an included file is not read |
| `X... NODES SUBCKT key=value ...` | a device of the model SUBCKT (every device of a kit, as xschem writes it) |
| `M... D G S B MODEL ...` | a MOS |
| `C... N1 N2 VALUE\|MODEL ...`, `R...` | a capacitor or a resistor; its model is the first word after the nodes that is no number |
| any other letter | a device with no model |

W and L are read in um, as the kits' models take them. A value with a scale factor or below
0.001 (`6u`, `6e-06`) is read in metres and converted. nf and the multiplier (m, mult or MF,
which must agree where more than one is given) must be whole. Instances outside a subcircuit
are read, so that a garbled one fails, and then left. Each error below names the file and the
line.

| garbled input | error |
|---|---|
| a quote or brace that is not closed | says so |
| a `+` line before any other | says so |
| `.ends` without `.subckt`, `.subckt` without `.ends` or without a name, a `.subckt` inside another | says which |
| a subcircuit defined twice, two instances of one name in a subcircuit | names both lines |
| a line that starts with neither a letter nor `.`, `*` or `+` | quotes the line |
| an X line without a node or a model, an M line with fewer than four nodes, a C or R line without two nodes and a value | names the instance |
| a word without `=` after the parameters, a parameter name that is no name | quotes the word |

### Binding

A device's base name is its name without the bus index (`[31]`) and without its SPICE letter.
xschem writes every device of a kit as a subcircuit call, X followed by the schematic's own
instance name, and that name starts with a SPICE letter of its own (`XMinp_a`). The schematic of
amp_fc2 names its arrays `Cc` and `Rz` after the primitives cc and rz, though, so an X device has
two base names, the name after the X and that name without its first letter. A device belongs to
the longest placed primitive name that equals one of its base names, or is followed in it by
`_`.

| device | base names | placed | binds to |
|---|---|---|---|
| `XMinp_a[31]` | minp_a, inp_a | inp | inp |
| `XCc[46]` | cc, c | cc | cc |
| `XRz[1]` | rz, z | rz | rz |
| `XMld_out[3]` | mld_out, ld_out | ld, ld_out | ld_out |
| `XMld_out[3]` | mld_out, ld_out | ld | ld |
| `XMncas_a[2]` | mncas_a, ncas_a | ncas_a, ncas_b | ncas_a |
| `XMldx` | mldx, ldx | ld | nothing |
| `Ccc[1]` | cc | cc | cc |

The instances of one name without its bus index make one netlist device, in the order of their
first line. Each primitive's layout devices are then matched with its netlist devices.

| primitive | layout devices | matched by | compared |
|---|---|---|---|
| pair | A, B | netlist order (the first device is A) | kind, fingers (nf x m summed), finger width (W / nf), L |
| mirror (a single device too) | d1 ... dk, Ri x W wide | width, equal widths in netlist order | kind, width (W x m summed), L |
| caparray | top (or top1, top2 of a ratio) | units, equal counts in netlist order | kind, units (m summed), W and L against the unit's plate |
| resarray | one resistor | every device bound to it is a segment | kind, segments, W, L against the kit's segment length, the join |

The kind is the kit's name of the device's model (nfet_g5v0d10v5 for sky130_fd_pr__nfet_g5v0d10v5).
A resistor's segments are in parallel when every one joins the same two nets, and in series when
they form one chain. An array of one segment is joined either way. The instances of a MOS or a
capacitor must share their nodes. Every difference is gathered, and one error names each
primitive that differs with both sides, then the devices that bind to no placed primitive.

Each matched device then gives its nets to the primitive's terminals. A terminal that would take
two nets, and an inner net of a resistor chain that anything else reaches, are differences too.
Once nothing differs, every port of the subcircuit must be the net of a terminal.

| primitive | terminals from the netlist |
|---|---|
| pair | da, ga (A's drain and gate), db, gb (B's), s and b (the sources and bodies of both) |
| mirror | di (the drain of device i), g, s and b (shared by all devices) |
| caparray | top (the first node), bottom (the second) |
| resarray | p and m, the ends of the chain, p the end that the netlist names first |

The binding is a dict (`ft::RouteBinding KIT TOP FILE`) of the file, the subcircuit, its ports,
each primitive's devices with their instances and its terminals' nets, and each net's terminals.
The wiring will start from it.

### The search

Without -netlist, ft::route reads every file `*.spice`, `*.sp`, `*.cir` and `*.spi` in the
folders of netlist_path (a folder that does not exist is passed over) and takes the one
subcircuit that covers the placement, that is, to whose devices every placed primitive binds at
least one. A subcircuit may hold more devices, and the binding then names them. No covering
subcircuit is an error that lists the folders searched and every subcircuit found with the
primitives that it lacks. Two are an error that lists both and asks for -netlist. A file given
with -netlist must hold exactly one covering subcircuit. A garbled file on the path stops the
search with its file and line.

### The user's lines

tests/cases/route_user.spice is a netlist of the user's nine lines: the pair inp loaded by the
mirror ld (1:1:2 of W 4, L 2), and Rz (6 segments in series) and Cc (4 units) in series from the
first stage's output to the output. With it in the current folder the lines bind and stop at
the wiring. Against the amplifier's netlist they fail at ft::route, naming inp, ld, cc and rz
(commit 884f414, magic 8.3.629, 2026-12-22; the list of unbound devices is cut short here):

    ft::route: the placement ft_placed does not match subcircuit amp_fc2 of build/sky130A/netlist/amp_fc2.spice, so nothing is routed:
      inp (pair): the layout has A (nfet_g5v0d10v5, 8 fingers of W 6 um, L 1 um), B (nfet_g5v0d10v5, 8 fingers of W 6 um, L 1 um); the netlist has XMinp_a (nfet_g5v0d10v5, 32 fingers of W 6 um, L 1 um), XMinp_b (nfet_g5v0d10v5, 32 fingers of W 6 um, L 1 um)
      ld (mirror): the layout has d1 (pfet_g5v0d10v5, W 4 um, L 2 um), d2 (pfet_g5v0d10v5, W 4 um, L 2 um), d3 (pfet_g5v0d10v5, W 8 um, L 2 um); the netlist has XMld_out (pfet_g5v0d10v5, W 240 um, L 1 um), XMld_ref (pfet_g5v0d10v5, W 24 um, L 1 um), XMld_level (pfet_g5v0d10v5, W 36 um, L 1 um), XMld_replica (pfet_g5v0d10v5, W 24 um, L 1 um)
      cc (caparray): the layout has top (cap_mim_m3_1, 4 units of W 9.64 um, L 9.64 um); the netlist has XCc (cap_mim_m3_1, 47 units of W 9.64 um, L 9.64 um)
      rz (resarray): the layout has rz (res_xhigh_po, 6 segments of W 1 um, L 0.825 um, in series); the netlist has XRz (res_xhigh_po, 2 segments of W 1 um, L 0.825 um, in parallel)
      devices of the netlist that bind to no placed primitive: XMfold_ref (16 instances), XMfold_a (32 instances), ...

All 17 primitives of sizes_sky130.json, placed in one row, bind to the amplifier's netlist: all
399 instances, each primitive's devices in the order of its call, ld and ld_out apart. The
binding took 125 ms, 70 ms of it reading the netlist (the same commit and day).

### Bad input

Every error leaves the cells in memory and the placement as they were.

| input | error |
|---|---|
| a call before ft::kit | asks for ft::kit |
| no placement in memory (ft::route before ft::place) | asks for ft::place |
| two placements and no -cell | names both |
| -cell naming no cell, or a cell without ft_blocks | names it |
| a placed primitive without a property that binding reads, or whose kit entry is gone | names the primitive and the property or entry |
| a netlist that cannot be read or is garbled | names the file (and the line) |
| no subcircuit, or two, covering the placement | lists what was found |
| a primitive whose devices differ, devices of no placed primitive, a terminal with two nets, a port that no terminal reaches | lists every one |
| an unknown option, a missing or repeated option or value | names the option |

## Wiring

    ft::Wire TOP NETS PORTS ?-rails NETS? ?-fixed?

ft::Wire wires a cell placed by ft::place. ft::route calls it once the primitives are bound to
the netlist's devices. NETS is a dict from each net to its terminals, each a block (the placed
instance, named after its primitive) and one of the block's ports (a name of its ft_ports).
PORTS are the subcircuit's ports in order (vdd vss inp inn out ibias), each a net of NETS.
ft::Wire returns a dict from each net to its drawn length (um) and its count of routing layers,
stores it as the property ft_wire of TOP, and prints one line a net and one line for each
matched pair with the two lengths.

| option | default | allowed | meaning |
|---|---|---|---|
| -rails | the ports named vdd and vss | nets of NETS | nets drawn at the rail width |
| -fixed | off | flag | keep the floorplan, so that a channel too small for its tracks is an error |

### Layers and tracks

Trunks run horizontally on metal3 in the channels, and branches vertically on metal4 over the
blocks. Channel r lies below row r and channel r + 1 above it, so one row has a channel on each
side. Each terminal is wired the same way:

1. The port's end is lifted by a via2 from metal2 to metal3. A port on metal1 (a pair's b) is
   lifted from the metal2 bridge that the tiler lays over it.
2. A metal3 stub at the port's height runs over the block to the branch's track, where a via3
   takes it to metal4.
3. The metal4 branch runs up or down to the net's trunk in the channel above or below the row,
   crossing the ring above its metal1.

The branch tracks lie on a grid of the track pitch over the block that holds the port. A branch
keeps the space from every branch of its own block whose height it shares, and from every branch
that ends in the same channel. The trunks of each channel get their tracks by left edge. A net
whose terminals reach no common channel, and every port net, has a metal4 riser beside the
blocks on the side nearer its terminals, which joins its trunks. The risers of the ports run down
to the bottom edge of the cell and end in the pins.

Every terminal takes the end of its port nearer the net's other terminals in its channel (or its
riser). The two ports of a matched pair (a pair's da and db, ga and gb, and a mirror's drains of
equal fingers) are labelled at the same two edges, so both take the same end and their branches
lie on neighbouring tracks.

The track pitch is 0.7 um on both layers, not the 0.6 um of the routing grid. A via pad is the
cut plus its enclosure on both sides (0.33 um for via2 in metal3, 0.38 um for via3 in metal3), so
a pad on one track of 0.6 um would keep only 0.26 um from a wire of 0.3 um on the next track.
Row moves are still made in steps of the routing grid, so every block stays on it.

### The kit's wire record

| key | sky130A | meaning |
|---|---|---|
| horizontal, vertical | metal3, metal4 | the trunk and the branch layer |
| width, space | 0.3, 0.3 | signal wire width and least space, um (met3.1, met3.2, met4.1, met4.2) |
| pitch | 0.7 | track pitch on both layers, um |
| rail_w | 0.6 | width of vdd and vss, um, at least twice width |
| wide_space | 0.4 | metal3 beside metal3 wider than 3 um, um (met3.3d) |
| via2, via2_size, via2_below, via2_above | via2, 0.28, 0.045, 0.025 | via2 area and the metal2 and metal3 beyond it, um |
| via3, via3_size, via3_below, via3_above | via3, 0.32, 0.03, 0.005 | via3 area and the metal3 and metal4 beyond it, um |
| min_area | 0.24 | least area of a metal3 or metal4 shape, um2 (met3.6, met4.4a) |

The units record gives each MIM unit its keepout (0.66 um for cap_mim_m3_1). capm.11 asks 1.34 um
from the plate to unrelated metal3, and the plate lies 0.68 um inside the unit's box. The wire
record and the keepout are optional in the schema, so a kit without them loads (ihp-sg13g2 today),
and ft::Wire there says that the kit has no wire record. A rail narrower than twice the width,
or a pitch that leaves less than the space between the pads of two tracks, is an error naming
kit.tcl.

### The MIM array and the rails

Nothing but the array's own nets crosses a MIM array. Its top (metal4, at the upper corners)
rises straight into the channel above it, and its bottom (metal3, at the lower corners) takes a
via3 at the port and drops into the channel below. No stub or branch of another net is drawn over
its box. The first track of a channel keeps the keepout (the larger of the unit's keepout and
wide_space) from a row that holds a MIM array, and the wire space from any other row. The risers
keep the largest of these from every block.

vdd and vss (or the nets of -rails) are drawn at rail_w (0.6 um) on their trunks, branches and
risers. A rail takes two tracks. The stub from a port to its branch keeps the signal width,
because two supply ports (a pfet mirror's s and b) can lie 0.8 um apart. Every ring and tap strip
is tied to its primitive's b port in metal by the tiler, so the wire to b ties it to its supply.

### Rows moved apart

When a channel between two rows needs more tracks than it holds, ft::Wire moves that row and
every row above it up by whole steps of the routing grid, never down, and records the new boxes
in ft_blocks and the new outline (wiring included) in FIXED_BBOX. The channels below the bottom
row and above the top row grow outwards. With -fixed the floorplan is kept and the first net
that finds no track is an error:

    ft::route: net n1 cannot be routed in channel 1 (between rows 0 and 1): the channel holds 8
    tracks of 0.7 um and its nets need 9; leave out -fixed to move the rows apart

### Pins

Each port of PORTS gets a pin on metal4 at the bottom edge of the wired cell, at the foot of its
riser, labelled with the port's name and numbered in the order of PORTS. ft::write's LEF takes
its pins from these labels.

### Results

The user's four blocks in one row, with the front end of tests/tcl/wire.test (the pair's drains
to the mirror's drains, cc and rz in series to the output), wire in 30 ms. Magic's full rule deck
finds no error, and the netlist that ft::write extracts joins every net's terminals in one node
of its own (commit 41014c4, magic 8.3.629, 2026-12-22). The same holds for the blocks in three
rows with ld mirrored, and for two rows whose channel had to move apart.

The amplifier, built from sizes_sky130.json and placed in the four rows of
designs/amp_fc2/layout.tcl, wires its 20 nets (with the nets of tests/cases/amp_fc2_nets.tcl) in
0.23 s, without moving a row. Magic's full rule deck finds no error (7.6 s), and every net of the
schematic is one extracted node of its own (commit 8e1252a, magic 8.3.629, 2026-12-22). Netgen's
LVS against the schematic netlist (sky130A_setup.tcl, run alone, not through signoff) does not
match yet. The layout holds 184 pfet and 230 nfet fingers against the schematic's 160 and 190,
53 devices against 28 once parallel fingers are combined, and the top cell fails pin matching. We
take the extra fingers for the dummies, but have not traced them.

| test | checks |
|---|---|
| wire.row.drc, wire.rows.drc, wire.rows.apart | Magic's full DRC over the wired cell finds nothing |
| wire.row.nets, wire.rows.drc, wire.rows.apart | every net's terminals are one extracted node, no node holds two nets, each port is its net's node |
| wire.rails.width | vdd and vss are 0.6 um wide under their pins, the signals 0.3 um |
| wire.pins.edge | a metal4 pin per port at the bottom edge, numbered in the order of PORTS |
| wire.mim.clear | no metal3, metal4, via2 or via3 of the top cell over the array's box away from its corners |
| wire.bad.fixed | the error names the net and the channel, and the cell keeps its floorplan and has no wiring |
| wire.amp | the amplifier: Magic's full DRC finds nothing, and its nets extract as the schematic's |

### Bad input

Every error below is raised before the top cell is changed.

| input | error |
|---|---|
| a cell not in memory, or not placed by ft::place | names the cell |
| a cell wired already | says so |
| NETS that is not a dict | says so |
| a terminal of no placed block, or a port the block lacks | names the net, the terminal and what exists |
| a terminal on two nets | names both nets |
| a port of PORTS that is no net of NETS | names it |
| a port of a MIM array on a layer other than the routing layers | names it |
| no free branch track over a block | names the net, the channel and the block |
| with -fixed, a channel too small | names the net and the channel |
| a kit without a wire record, a rail too narrow, a pitch too small | names the kit's kit.tcl |

## ft::check CELL ?-tol um? ?-strict?

    ft::check pair_abba
    make check-layout KIT=sky130A CELL=pair_abba

ft::check reads the finished layout as written, not the tiler's memory. It writes every cell of
CELL's hierarchy, apart from the kit's leaves, into an emptied `build/<kit>/check/CELL/` and has
Magic read each of them back from there (`flush`). The leaves are read again from the kit. Magic
then extracts the whole hierarchy into the same folder with every option of its extraction off
(`extract no all`, then `extract all`), which writes one .ext file for each cell, the leaves
included. The check reads the .mag and .ext files as text. It never flattens a cell and never
selects a net in Magic, so its time grows linearly with the layout (see Time below).

Each cell of the hierarchy whose ft_kind is pair, mirror, caparray or resarray is a group. A ring
(ft_kind ring) is checked with the primitive that holds it. A primitive may hold its leaves at
any depth, in row cells or via cells of its own, because every cell is read through its uses
and their transforms. For each group the check reads:

- the nets, from the `merge` and `equiv` records of the .ext of every cell under the primitive,
  each node named by its path of instances from the primitive (`ring/edge_h_0_m1p05/b`). A net
  goes by the name of the primitive's port on it.
- the devices, from the `device` records of the leaves, placed by the transforms of the uses
  above them. A MIM unit or a resistor segment is whole in its leaf, and its record gives its
  terminals. A finger is not whole in its leaf. The finger leaf holds the diffusion on one side
  of its gate only, and the column on the other side belongs to the leaf beside it, so the
  leaf's record names its own side twice. The check therefore takes the gate of each finger
  from its record (the region of the device's layer under the record's corner) and finds the
  diffusion beside each side of the gate in the cells around it, each piece of diffusion on the
  node of its own cell's .ext. The gate's width and length are read from the gate.
- the properties of the primitive.

| kind | properties read |
|---|---|
| pair | ft_kind, ft_dev, ft_w, ft_l, ft_dummies, ft_ports, ft_ties, ft_ring, FIXED_BBOX |
| mirror | ft_kind, ft_dev, ft_finger_w, ft_l, ft_ratio, ft_dummies, ft_ports, ft_ties, ft_ring, FIXED_BBOX |
| caparray | ft_kind, ft_unit, ft_n, ft_counts, ft_grid, ft_dummies, ft_ports, FIXED_BBOX |
| resarray | ft_kind, ft_dev, ft_w, ft_segments, ft_join, ft_dummies, ft_ports, FIXED_BBOX |

| option | default | allowed | meaning |
|---|---|---|---|
| -tol | 0.01 | a decimal number of at least 0, um | the largest offset of a device's centroid from its group's, in x and in y |
| -strict | off | no value | a FAIL is a Tcl error |

It prints one line a group and a last line `ft::check CELL: PASS` or
`ft::check CELL: FAIL: <reasons>`, and returns the verdict (`PASS` or `FAIL: <reasons>`). With
-strict a FAIL is a Tcl error whose message is the last line. The options are declared in the
table `check_options` of tcl/fathomtile/check.tcl.

    ft::check pair_abba: pair_abba (pair): centroid x y (um) da 0.000 0.000, db 0.000 0.000, worst 0.000 (tol 0.010); dummies at the row ends (left right, top row first) row 1 2 2, row 2 2 2 of 2; ring psub closed (1 piece, 0 of 24 fingers outside), tied; strip 1 whole and tied
    ft::check pair_abba: PASS

The arrays print lines of their own:

    ft::check cc4: cc4 (caparray): centroid: one capacitor (top), so no centroid to compare; units top 4 of 4; dummy units 0 of 0
    ft::check rz_amp: rz_amp (resarray): segments 2 of 2 (parallel); dummies at the ends (left right) 1 1 of 1

A breach of the ports rule adds a part to the group's line (`; ports s and d2 are one net, ...`).

The shared readers and the verdict are in tcl/fathomtile/check.tcl (the .mag and .ext readers,
the nets, the devices of the arrays, the trace through metal and contacts, the ports rule and the
centroids). Each kind's reader sits in the section CHECK at the end of its own file: CheckPair in
pair.tcl, with the code that a pair and a mirror share (the group, the fingers with the
diffusion beside their gates, the ring and strips with their ties), CheckMirror in mirror.tcl,
CheckCapArray in caparray.tcl and CheckResArray in resarray.tcl.

### What a group is checked for

- **Centroids.** Every device record under the primitive is a finger of the primitive's device
  model, and its position is the lower left corner of its gate. A finger whose gate and
  diffusion terminals are all one net is a dummy. The other fingers form the devices, a device
  being the fingers that share gate and drain nets (the drain is the diffusion terminal that is
  not s). Each device's centroid is taken against the centroid of all fingers that are not
  dummies, in x and in y. The worst is the largest magnitude over every device and both axes,
  and a group whose worst exceeds -tol fails with `centroid`. An offset equal to -tol passes.
- **Fingers.** No gate may lie over diffusion or over another gate, and both sides of a gate
  across its channel must lie wholly beside diffusion. Otherwise the check stops with an error
  that names each finger at fault by its instance and the corner of its gate, and says what is
  wrong with it. A dummy may lack the diffusion of one side, as the neighbour of a deleted dummy
  does, and is still counted as a dummy. The fingers that are not dummies must have one width
  and one length, and the error for two sizes names each finger of the size that fewer fingers
  have.
- **Dummies.** A row is the fingers whose gate corners have the same y, and rows are numbered
  from the top, as the pattern writes them. At each end of a row the dummies are counted from
  that end to the first finger that is not one. Every end whose count differs from ft_dummies
  fails with `dummies`, naming the row and the end (`row 2 left end has 1, ft_dummies 2`).
- **Ring closure.** The ring is the tap diffusion of the ring's tap (tap_layer and
  contact_layer) that does not lie inside the box one ring width within FIXED_BBOX. It is closed
  when it is one piece and no finger can be reached from outside it. Rects are joined only across
  a shared edge, and the way out may pass between two rects that touch at a corner point, so such
  a ring is open. An open ring fails with `ring open`.
- **Ring and strip ties.** Each ring and strip is traced from the port b through metal,
  contacts and local interconnect only (see The trace of the ties). A ring piece that the trace
  does not reach fails with `ring untied`, a strip piece with `strip open` (`not on b`).
- **Strips.** Each band of ft_ties must hold one piece of the device's tap diffusion, or the
  group fails with `strip open` (`in 2 pieces`). Traced within the box of the primitive's own
  paint alone (its straps run across its whole width), the strip must reach both side edges of
  that box, since the tiler ties every strip at both ends (`not tied at its right end`).
- **Ports.** Each drain port (da and db of a pair, d1 to dk of a mirror) must be the drain of
  exactly one device, no device's drain may be on s or b, and every port of ft_ports must be on
  a net of its own. A breach fails with `ports` and names the port
  (`ports (mirror_112: d3 is the drain of 3 devices (d3, d1+d3, d2+d3))`).

A primitive without ft_ring has no ring to check, and its line says so. Its strips are still
traced to b, so a pair of four rows without a ring fails with `strip open (... strip 2 not on b)`.
Its second strip reaches b only through the substrate.

### What an array is checked for

- **Capacitors and their centroids.** Every device record of a cap array is a MIM unit of the
  unit's model (ft_unit in the kit record), and its position is the lower left corner of its
  plate. A unit whose top plate is on the net of its bottom plate is a dummy. The other units
  form the capacitors, a capacitor being the units that share a top plate net. Each capacitor's
  centroid is taken against the centroid of all units that are not dummies, in x and in y, and
  the worst offset is held against -tol as for the fingers (`centroid`). A -ratio array without
  -centroid is filled row by row and fails (`-n 8 -ratio 1:3` puts capacitor 1 at -11.0,
  -5.5 um). An array of one capacitor has no other centroid to compare its own with, and its
  line says so.
- **Units.** The top plate ports name the capacitors (top, or top1 and top2), and each must hold
  the units that ft_counts gives it, or the group fails with `units` (`top has 3, ft_counts 4`).
  Units on a top plate net that is no port, and units whose bottom plate is off the net bottom,
  fail with `units` as well.
- **Dummy units.** The dummies are counted against ft_dummies, which is 0 or the ring of a
  C x R grid, (C + 2)(R + 2) - C R (16 around the 4 x 2 grid of `-n 8 -ratio 1:3`). Another count
  fails with `dummies` (`15 dummy units, ft_dummies 16`).
- **Segments.** Every device record of a resistor array is a segment of the resistor's model,
  and a segment whose two ends are on one net is a dummy. The segments that are not dummies are
  counted against ft_segments (`segments`, as in `5 segments, ft_segments 6`).
- **End dummies.** Along the row from either end, the dummies are counted to the first segment
  that is not one. Each end whose count differs from ft_dummies fails with `dummies`, naming the
  end (`left end has 0, ft_dummies 1`).
- **Ports.** Every port of ft_ports (top or top1 and top2 and bottom, p and m) must be on a net
  of its own, or the group fails with `ports`. A cap array whose plates are shorted reads every
  unit as a dummy, and fails with `ports (cc4: top and bottom are one net)`.

### The trace of the ties

Magic's extraction joins every psub tap to the substrate and every n-tap to its well, so its
.ext cannot show whether a ring is tied. The ties are traced instead by a pass of the check's own
over the rects of the .mag text. A type is traced when it lies on a plane of the kit's routing
layers (the route's tie, strap, spine, stub and via, and each tap's metal and bridge, which are locali,
metal1 and metal2 on sky130A) or is the diffusion of a kit tap. The types, their planes and the
residues of each contact are read from the tech file that Magic loaded (its types and contact
sections). Each traced type has keys, its plane or the tap type itself, and a contact has the
keys of its residues (locali and metal1 for viali, mvpsubdiff and locali for mvpsubdiffcont). Two
rects that overlap or share an edge are joined when they share a key. Wells, the substrate, poly
and the devices' own diffusion are never traced, so a ring tied only through its n-well or the
substrate is untied.

The pieces of each cell definition are worked out once, its rects of one key merged where they
abut in a row or a column, so that a ring of 6900 edge leaves is a few rects. The primitive's
own paint and the children that hold tap diffusion (its strip leaves, its ring) are read in at
once. Any other child (a finger) is read in only when the trace comes near its box, so that the
fingers that no tie comes near are never read. The trace from a strip to the side edges keeps to
the pieces that lie within the box of the primitive's own paint, and a piece within the box is
never merged with one outside it.

### Errors

Nothing passes by finding nothing. These are errors, never a FAIL or a PASS:

| input | error |
|---|---|
| a cell that is not in memory, or a name that cannot be a folder | names the cell |
| a plain file in place of the check folder or of a folder above it (build/<kit>/check) | names ft::check and the file to delete or move |
| a cell whose file is gone or that Magic did not find (Magic reads a child only when it is needed) | names the file |
| a .mag line of another form, a layer that the tech does not know, a file without its `<< end >>` line, a layout of another tech, an arrayed use, a use without its transform | names the file (and the line) |
| a hierarchy without a cell of kind pair, mirror, caparray or resarray | names the cell and the kinds read |
| a primitive of another kind | names the cell and the kind |
| a primitive that lacks a property of its kind (see the table above), or a port s, b or a drain port (pair, mirror), top or top1 and top2 and bottom (caparray), p or m (resarray) | names the property or port |
| a finger width and length (ft_w or ft_finger_w, ft_l) of no leaf family, a segment width (ft_w) of no segment family | names the properties |
| an array property that is not whole numbers (ft_n, ft_counts, ft_grid, ft_dummies, ft_segments), ft_counts of more than two capacitors or not adding up to ft_n, ft_dummies of a cap array that is neither 0 nor the ring of ft_grid | names the property |
| a .ext line of another form, a device of a class other than msubckt, csubckt and rsubckt, a device without a terminal beside its gate, a device of another model, a device record on no paint of its device's layer, lengths in other units than the kit's grid | names the .ext file and the line |
| a .ext that lists other uses than its cell's .mag, a diffusion that is on no node of its cell's .ext | names the .ext file |
| a gate over diffusion or over another gate, a finger that is not a dummy with a side of its gate not wholly beside diffusion, fingers or units of two sizes among those that are not dummies | names the primitive and each finger at fault, by its instance and position |
| no finger, unit or segment but dummies, when the ports are on nets of their own | names the primitive |
| a terminal of the primitive (a port of ft_ports) that the .ext lacks | names the .ext file and the terminal |
| a cell that Magic does not save (read as read-only, as from a file that another magic locks) | names the file it should have written |
| an unknown option, a missing or repeated option or value, a -tol that is not a decimal number | names the option |

Three such errors, from tests/tcl/check.test, for a finger of the top row of ABBA/BAAB moved
0.5 um right, flipped in place, and moved 0.5 um up:

    ft::check: the fingers of f_moved cannot be read as devices: the gate of finger_5p2_12p3 at 6.3 15 um lies over the diffusion of finger_6p8_12p3; finger_5p2_12p3 at 6.3 15 um has no diffusion beside its gate on its right
    ft::check: the fingers of f_flipped cannot be read as devices: finger_5p2_12p3 at 5.2 15 um has no diffusion beside its gate on its left, where it meets the gate of dummy_3p6_12p3
    ft::check: the fingers of f_raised cannot be read as devices: finger_5p2_12p3 at 5.8 15.5 um meets diffusion along 5.5 um of the 6 um of its gate's right side

### make check-layout

`make check-layout KIT=sky130A CELL=pair_abba` runs tools/check_layout.tcl in a fresh batch magic
on the .mag tree `TREE` (by default `build/<kit>/gallery/`, after `make gallery`), with `TOL` as
-tol when it is given. Magic's file locks are disabled in that process, because a tree that
another magic holds open would be read as read-only cells, which ft::check could not write. The
target prints the lines of ft::check from `build/<kit>/check/CELL.log`. The batch magic exits 1
on FAIL or on any error, so the target fails, and a magic that exits 0 without printing the
verdict PASS fails as well. make itself then exits 2, its status for every failed recipe (GNU
make exits 0, 2, or 1 under -q only), so the recipe prints the script's own status before it
fails (`tools/check_layout.tcl exited 1`). A plain file in place of build/<kit>/check stops the
target with a message that names it.
`make test` (tests/run) runs the target on every cell of signoff/gallery_sky130.toml, each a
counted step. check.test runs each batch magic under a limit of 300 s, and a magic that has not
exited by then is killed and fails the case.

The check folder then holds the written cells (`pair_abba.mag`, `inp_ring.mag` and the via
cells, such as `ft_via_2x1_via1_metal1.mag`), one .ext for each cell of the hierarchy, the
leaves' included, and the file `owner`. After the check, the cells of the hierarchy in memory
are the ones read back from that folder, and each cell that the check wrote has the path, the
timestamp and the modified state again that it had before. So no cell points into the check
folder, which the next check of that name empties, and `save` writes a cell where it would have
before the check: a built cell into the current folder, a loaded one into its own folder. This
matters most for the via cells, which every tree of a Magic process shares. Magic has no command
that marks a cell modified, so the check sets and removes the property ft_check_pending on each
cell that was modified before. Magic cannot report
its extraction options, so ft::check sets them back to Magic's defaults (adjust, capacitance,
coupling, length and lumped resistance on) and empties the extraction path when it ends.

Two checks of cells of the same name share one folder, so a check that another one empties while
it runs could read the other's files. The file `owner` holds a token of the run that made the
folder, and a run that finds another token, before each cell it writes, after reading them back
or at its end, stops with an error. Only one check of a cell name should run at a time.
check.test checks copies of the gallery under the gallery's names, so it must not run beside
`make check-layout`.

### The gallery

| cell | verdict | ft::check alone | make check-layout |
|---|---|---|---|
| pair_abba | PASS with offsets 0, 2 dummies at each of 4 ends, psub ring closed and tied, 1 strip | 0.11 s to 0.13 s | 0.83 s |
| mirror_112 | PASS with offsets 0 (d1 d2 d3), 1 dummy at each end, n-well ring closed and tied, 1 strip | 0.12 s to 0.13 s | 0.82 s |
| mirror_tail | PASS with offsets 0 (d1 d2), 2 dummies at each end, psub ring closed and tied, 1 strip | 0.14 s to 0.16 s | 1.11 s |
| cc4 | PASS with one capacitor, 4 of 4 units, no dummy | 10 ms to 12 ms | 0.58 s |
| rz6 | PASS with 6 of 6 segments in series, no dummy | 11 ms to 15 ms | 0.63 s |
| cc_amp | PASS with one capacitor, 47 of 47 units, no dummy | 33 ms to 39 ms | 0.69 s |
| rz_amp | PASS with 2 of 2 segments in parallel, 1 dummy at each end | 12 ms to 13 ms | 0.58 s |

The rows are from commit 4d3ac5a on 2026-12-22, with one magic 8.3.629 on an 8-core machine
that other jobs shared (load average about 3.5 to 4). ft::check alone was timed with
`::tcl::clock::microseconds` around four calls of ft::CheckCell on each cell, in a magic that had
loaded the gallery tree. The time of make check-layout includes the start of magic and the
loading of the kit.

### Time

A ringed ABBA/BAAB pair with 2 dummies (`ft::pair pN -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers N
-pattern ABBA/BAAB -dummies 2`, then `ft::guardring pN -tap psub`), saved as a tree and checked
through tools/check_layout.tcl (`make check-layout ... TREE=<tree>` runs the same script). The
check of the commit before this one (2666509, which flattened each primitive and selected nets in
Magic) was run in the same rounds, after each new run.

| fingers a device | check_layout.tcl | ft::check alone | ft::check a finger | check_layout.tcl, 2666509 |
|---|---|---|---|---|
| 64 | 0.89 s to 0.99 s | 0.36 s | 5.5 ms | 1.50 s to 2.23 s |
| 256 | 1.80 s to 2.00 s | 1.15 s to 1.16 s | 4.5 ms | 5.72 s to 5.97 s |
| 512 | 2.70 s to 2.96 s | 2.06 s to 2.24 s | 4.0 ms | 17.4 s to 18.2 s |
| 1024 | 5.21 s to 6.20 s | 4.52 s to 5.30 s | 4.4 ms | 65.1 s |

The rows are from commit 4d3ac5a on 2026-12-22, two rounds (three runs at 1024), on the machine
of the gallery's rows (nproc 8) at a load average of 1.9 to 3.8. ft::check's time a finger,
taken from its least time at each size, stays within 1.4 times its least from 64 to 1024
fingers. The whole script's time a finger falls with size, because 0.5 s to 0.7 s of it is the
start of magic and the loading of the kit and of the tree. An earlier measurement of 2666509
read 0.68, 2.89, 10.8 and 47.2 s, so the old check ran 1.4 (at 1024) to 3.3 (at 64) times
slower in these rounds than there.

The check does not yet reach 5 s at 1024 fingers a device on this machine. In two profiled runs
at 1024 fingers (ft::check 4.6 s and 5.0 s), Magic's hierarchical extraction took 1.9 s to 2.1 s
and its read-back of the two written cells (`flush`) 0.7 s. Reading the .mag text of the tree
twice (the cells as found and as written) took 0.5 s, the .ext text 0.1 s, the trace of the
ties 0.8 s and the fingers with their diffusion 0.3 s. In a run of its own, Magic's extraction
alone took 0.16 s at 64 fingers and 2.5 s at 1024, 1.2 s of that for the ring of 6900 edge
leaves.

### Damage that ft::check fails

Each script in tests/cases/ edits a copy of a built gallery cell, or of an array that check.test
builds and saves (`damage_*.tcl`, run in the copy's folder with FT_CELL naming the cell), and
check.test runs tools/check_layout.tcl on the copy. Every run below exits 1.

| script | edit | cell | ft::check's reason |
|---|---|---|---|
| damage_ring_edge.tcl | the middle edge leaf of the ring's bottom side deleted | pair_abba | `ring open (pair_abba: the psub ring's tap diffusion is in 1 piece and leaves 24 of 24 fingers outside)` |
| damage_ring_corner.tcl | the ring's lower left corner deleted | pair_abba | `ring open (...)`, as for the edge |
| damage_ring_untied.tcl | metal1, metal2, via1, mcon and local interconnect erased in the clearance along the ring's inner edge, the n-well kept | pair_abba, mirror_112, mirror_tail | `ring untied (pair_abba: no path from b to the ring through metal, contacts and local interconnect)` |
| damage_strip_leaf.tcl | the middle leaf of the lowest strip deleted | pair_abba, mirror_112, mirror_tail | `strip open (pair_abba: strip 1 in 2 pieces)` |
| damage_strip_tie.tcl | local interconnect and metal2 cut in a slice of 0.3 um past the strip's right end | pair_abba, mirror_112, mirror_tail | `strip open (pair_abba: strip 1 not tied at its right end)` |
| damage_dummy.tcl | the outer dummy at the left end of the lowest row deleted | pair_abba | `dummies (pair_abba: row 2 left end has 1, ft_dummies 2)` |
| damage_baba.tcl | the bottom row BAAB edited to BABA: drain and gate vias of its third and fourth unit swapped | pair_abba | `centroid (pair_abba: da 0.800 um off in x, tol 0.010)`, db -0.800 |
| damage_mirror_swap.tcl | the drain vias of the second and third unit swapped (order 3 2 1 3 3 2 1 3) | mirror_112 | `centroid (mirror_112: d1 2.600 um off in x, tol 0.010)`, d2 -2.600 |
| damage_port_swap.tcl | the labels of the ports s and d3 swapped, each keeping its place and port number | mirror_112 | `ports (mirror_112: d3 is the drain of 3 devices (d3, d1+d3, d2+d3))` |
| damage_port_short.tcl | a metal1 bar from the drain column of device 2 to the source column beside it, in the channel below the row | mirror_112 | `ports (mirror_112: s and d2 are one net, a device of gate g has its drain on s)` |
| damage_cap_swap.tcl | the metal4 stubs of two neighbouring units of the bottom row moved to the other capacitor's bus, in the gap on each unit's other side | `-n 8 -ratio 1:3 -centroid` (a_swap) | `centroid (a_swap: top1 5.500 um off in x, tol 0.010)`, top2 1.833 |
| damage_cap_dummy.tcl | the dummy unit at the ring's lower left corner deleted | `-n 8 -ratio 1:3 -centroid -dummies 1` (a_gone) | `dummies (a_gone: 15 dummy units, ft_dummies 16)` |
| damage_res_dummy.tcl | the dummy segment at the end FT_END (left or right) deleted | rz_amp, at each end | `dummies (rz_amp: left end has 0, ft_dummies 1)` |
| damage_res_segment.tcl | the fourth of the six segments deleted | rz6 | `segments (rz6: 5 segments, ft_segments 6)` |

The ring edge and corner cases were also run on mirror_112 and mirror_tail. Worked from the pitch, BABA puts
A's units at places 0 and 3 of the top row and 1 and 3 of the bottom row, so A stands a quarter
of a unit (two pitches of 1.6 um) right of the group's centroid, 0.8 um, and B as far left.

The cap swap turns the bottom row 2212 of the array (bottom row first, 2212/2122) into 2122.
Capacitor 1 then stands at column 1 of both rows, half a pitch of 11 um left of the grid's
centre (5.5 um), and capacitor 2's six units balance its two at a sixth of a pitch (1.833 um).
Each unit sits between a gap of capacitor 1 and a gap of capacitor 2, and the two units trade
capacitors, so each capacitor keeps its count of units and the netlist is kept. The array scripts disable Magic's file locks, because check.test saves these arrays from
its own magic and another magic would read them as read-only, and they fail when the file is
left unchanged.

Each via of a crossing is an instance of a via cell (see How a tiled cell is written), and the
swaps move those instances, pads and cuts together. The BABA edit swaps the gate vias with the
drain vias. With the drain vias alone swapped, each
of the two units would join one device's gate to the other's drain, which LVS does not take.
The mirror's devices share their gate, so its swap moves the drain vias only.

The two port scripts make two damages like those of the draw of seed 1797909021, which the
check before the ports rule passed and LVS failed. We have not run LVS on the copies that these
scripts make. With s and d3 swapped, the fingers of device 1 have their
drain on d1 and their source on the net that the label d3 now names, so the devices read as
d1+d3, d2+d3 and d3, each on the group's centroid. With the bar, the drain of device 2 is on s.
Both keep every centroid, dummy, ring and strip as built.

The second review of the plan (finding S3) found that deleting both ring ties, one strip leaf or
one ring edge leaf, or editing a BAAB row to BABA, each gets SIGNOFF PASS, because Magic's
extraction joins every psub tap through the substrate and the edit keeps the netlist. We have
not run signoff on the copies that these scripts make.

### Limits

- The centroid is read from one corner of each gate, so every finger of a group must have the
  same size. Fingers of two sizes are an error, dummies apart.
- Devices are read from the records of each cell's .ext. A device that forms only where two
  cells overlap (the poly of one cell across the diffusion of another) is not read. LVS sees it.
- The trace joins every type of a traced plane, as it does not read the tech's connect section.
  An obstruction or fill type on metal1 that Magic does not connect would carry a tie here.
- A piece of a child cell that crosses the edge of the box of the primitive's own paint is left
  out of the trace from the strips to the side edges, whole.
- A strip that has lost the leaf at one of its ends still passes. Its bridge lands on a via1
  array that spans two strip leaves, so the bridge still reaches the leaf beside it. Only DRC
  sees the via1 over the missing metal1.
- Each primitive is checked as a cell definition, once however often it is placed. Routing
  above the primitives is not read.
- A cap array of one capacitor is not held against the centre of its grid, so such an array with
  its empty places moved off the half-turn symmetry would still pass.
- The dummy units are counted, not placed. A dummy moved from the ring into an empty place of
  the grid keeps the count and passes.
- The series chain of a resistor array is not traced, and the segments' sizes are not compared.
  A cut join on metal1 keeps every segment and passes ft::check. LVS sees it.
- The .mag reader takes the line forms that Magic 8.3 writes (rect, tri, use, transform, box,
  rlabel, flabel, port, string, timestamp, magscale and tech). Any other line is an error, even
  one that Magic would read, and so is an arrayed use. The .ext reader takes devices of the
  classes msubckt, csubckt and rsubckt only, which is what the sky130A extraction writes for the
  MOS devices, the MIM units and the segments.
- The ring is found as the tap diffusion in its band. A ring drawn elsewhere than FIXED_BBOX
  says is not found and fails as open.
- ft::check leaves Magic's extraction options at Magic's defaults, whatever they were before.

## How a tiled cell is written

Every primitive and every ring is composed in Tcl first: the leaf instances with their names and
transforms, the tiler's own rects by layer, the port labels and the properties. One writer
(`ft::WriteSheet` in build.tcl) turns that into the .mag text of the scratch cell, with the
leaves' magscale (`magscale 1 2` on sky130A), and Magic reads it with one `load`. Placed and
painted by commands instead, each `getcell` walks every instance of the cell to name the new one
and both `getcell` and `paint` grow the cell's bounding box over every instance, so that the
time a finger grew with the finger count. doc/bench_tiling.md gives the figures.

The pads and cuts of a crossing are one instance of a via cell, one cell per stack, named after
what it holds. Each is written as .mag text the first time a cell uses it in a Magic process.
Via cells are never written into `kits/`.

| via cell | holds | used for |
|---|---|---|
| ft_via_2x1_via1_metal1 | via1 0.58 x 0.26 um on a metal1 pad 0.58 x 0.32 um | a column or gate stub and its strap |
| ft_via_1x2_via1_metal2 | via1 0.26 x 0.58 um under a metal2 pad 0.30 x 0.64 um | a spine and its strap |
| ft_via_3x2_via1 | via1 0.90 x 0.58 um | a strip's landing (kit key strip_cuts) |
| ft_via_2x2_via1 | via1 0.58 x 0.58 um | a ring's landing (kit key ring_cuts) |
| ft_via_2x6_via1 | via1 0.58 x 1.86 um | a resistor head (kit key head_cuts) |

An instance of a via cell is named after the stack and its centre in um (via_2x1_via1_metal1_2p3_7p15).

The text is written into a folder of its own under the system's temporary folder, which is
removed once Magic has read it. No cell keeps a path into it. A new cell has Magic's default
path, so `save` writes it into the current folder, and a via cell does the same. The leaves keep
their path in `kits/<kit>/leaf`. To save a built cell, save every cell of its tree that is not a
leaf, children first, as designs/gallery/gallery_sky130.tcl does, so that the via cells and the
ring come along.

Every cell written so carries a timestamp, and a use of it records that stamp. A cell built by
commands had the stamp 0 until it was itself saved. The gallery used to save each primitive
before its ring, so the primitive's use of the ring recorded 0, and Magic reports a use that
records 0 as a mismatch (`Timestamp mismatches found in these cells: inp_ring` when pair_abba
was loaded). magtext.test saves a ringed pair before its ring and checks the stamp that the use
records.

## ft::write CELL ?-gds? ?-lef? ?-spice?

    ft::write amp_fc2 -gds -lef -spice

ft::write writes CELL to disk under `build/<kit>/` of the current folder. Run from the project's
root, that is the project's own build folder. Elsewhere it is a build folder in the current
folder, which ft::write makes when it is missing. CELL may be any built cell, a primitive or a
top cell of ft::place, and an unnamed placement is named CELL first (see ft::place).

| file | written | contents |
|---|---|---|
| `build/<kit>/mag/*.mag` | always | the .mag tree: CELL and every cell under it but the kit's leaves |
| `build/<kit>/CELL.gds` | with -gds | Magic's GDS of the whole hierarchy, leaves included |
| `build/<kit>/CELL.spice` | with -spice | the netlist extracted from the written tree (`ext2spice lvs`, one subcircuit a cell) |
| `build/<kit>/CELL.lef` | with -lef | Magic's LEF of CELL, one pin a port label |

| option | default | allowed | meaning |
|---|---|---|---|
| -gds | off | no value | write CELL.gds |
| -lef | off | no value | write CELL.lef |
| -spice | off | no value | write CELL.spice |

The options are declared in `write_options` of tcl/fathomtile/write.tcl. ft::write returns the
files it wrote, relative to the current folder.

### A write that fails leaves nothing

Every file is written first into the scratch folder `build/<kit>/CELL.writing.PID/` (PID of the
magic process), in this order: the .mag tree, the GDS, the netlist and the LEF. Only when every
step has passed are the files renamed into their places, and the scratch folder is deleted. A
step that fails deletes the scratch folder and leaves the files of an earlier write as they were.
Before anything is written, each target must be a file or absent, so that a folder in the way
fails at once. Because Magic reports a failed GDS or LEF write as a message and not as a Tcl
error, each step checks that its file is there and not empty.

After a write, Magic's cells name their files in `build/<kit>/mag/`. A failed write gives every
cell back the file it had before (or none).

### The .mag tree

Magic saves every cell of the hierarchy that is not a leaf of the kit, children before their
parents, so that the use lines between them name no folder. The use lines of the leaves name the
kit's leaf folder relative to `build/<kit>/mag/`, which is `../../../kits/sky130A/leaf` when run
from the project's root. Magic itself writes the leaf's path with the folders it shares with the
parent's path cut off and no `..`, which reads back from nowhere, so ft::write rewrites those
lines. A use line that names a folder for a cell that is not a leaf is an error. The tree reads
back in a fresh magic that has only the kit's tech loaded and no search path:

    tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
    load build/sky130A/mag/amp_fc2.mag

### The netlist

The tree is extracted from the scratch folder by a magic of its own (`extract all`, then
`ext2spice lvs`), with its extraction path in the scratch folder. A magic of its own reads the
tree as written and starts clean. In the magic that built the layout, ext2spice leaves out the
subcircuits that an earlier ext2spice run wrote, and after a GDS write it left out the instances
of the pair and of the resistor array. Without an extraction path Magic writes each leaf's .ext
into the kit's leaf folder, where it may write.

### The LEF

The LEF is Magic's `lef write` of CELL. It holds no date and no path, so that a committed copy
can be held equal to a rebuilt one; write.lef.nodate looks for dates, times and paths in it, and
write.lef.twice writes one cell into two folders and finds the LEFs equal byte for byte. The GDS
is not held so, because Magic stamps the time of writing into it.

-lef needs pins. CELL must have a port label at least, and every port label of CELL must lie on
a metal layer of the kit record (`metals`, metal1 to metal5 on sky130A). A top cell that ft::place
made has no port until ft::route labels the block's ports, so `ft::write CELL -lef` of it fails.

The user's placement with one port label, written with -gds -lef -spice, took 1.8 s, of which the
netlist's magic took about 1.5 s (commit f6b3c70, magic 8.3.629, 2026-12-22).

### Errors

| input | error |
|---|---|
| a call before ft::kit | asks for ft::kit |
| CELL left out, or a first word that starts with `-` | the usage |
| a name that cannot name a file (letters, digits, `_`, `.`, `+`, `-`) | names it |
| a cell that is not in memory | names the cell |
| a leaf of the kit | names its file |
| -lef in a kit without metals | names its kit.tcl |
| -lef of a cell without a port label, or with a port label on a layer that is no metal | names the cell, the ports and their layers |
| a target that exists and is not a file | names it |
| a .mag file that Magic did not write (a read-only cell) | names the file |
| a GDS, LEF or netlist that Magic did not write, or an extraction that failed | names the file, or gives the extraction's last lines |
| an unknown option, an option given twice | names the option |

## Ties, vias and ports of the pair

These are the parts of DrawPair and DrawRing that carry current between the leaves and the
ports. The figures are for the gallery cell pair_abba and come from the runs named under each
table.

### Strip and ring ties

Each tap strip is tied to its ring by a metal2 bridge. The strip's own metal1 cannot run out to
the ring, because all six metal1 spines cross every strip band. We also looked at letting each
spine hop over the strip band on metal2, so that the strip's metal1 could run on into the
ring's. We did not draw it, because the band leaves 0.5 um between the strip and the nearest
strap, which holds one via1 cut on each side of a hop and no more. Every drain, gate and source
spine would then carry two single cuts in series, and the bottom row would reach its ports only
through them. The bridge keeps the spines whole and puts its cuts on the b path alone, in the
strip band where no strap runs.

| part | drawn by | geometry |
|---|---|---|
| landing on the strip | DrawPair | via1 area 0.90 x 0.58 um (3 x 2 cuts, kit key strip_cuts) at each end of the strip |
| bridge | DrawPair, DrawRing | metal2 0.64 um high from the landing over the spines and the clearance to the ring |
| landing on the ring | DrawRing | via1 area 0.58 x 0.58 um (2 x 2 cuts, kit key ring_cuts) on the ring's vertical side |
| local interconnect | DrawPair, DrawRing | 0.6 um high along the strip band, kept in parallel |

Worked from the values of Magic's ngspice extraction style (metal2 0.125 ohm a square, via1
4.5 ohm a cut, local interconnect 12.8 ohm a square), one side of pair_abba's strip is about
2.6 ohm on the bridge (1.1 ohm ring landing, 0.7 ohm metal2, 0.75 ohm strip landing) against
59 ohm on local interconnect. Both sides together tie ring and strip with about 1.2 ohm, where
the local interconnect alone gave about 29 ohm. These two figures are computed and not
extracted, because Magic's extraction also joins ring and strip through the substrate, so the rc
netlist does not give the tie on its own.

The landings lie over the contacts of the strip and ring leaves (via1 stacked on mcon), which
Magic's full DRC and signoff's DRC pass.

The test layout.tie.ring erases all local interconnect in the clearance of a ringed pair and
traces the strip's net with Magic's net selection, which follows paint and contacts only and
never the substrate. The net must still reach the ring. layout.tie.strips does the same for
both strips of a four-row pair, and layout.tie.untied erases the metal2 in the clearance as well
and must find the ring apart.

Note that a pair without a ring ties its strips to each other only through the substrate when
it has more than one (three or more rows). The b port is on the first strip, and the bridges
end at the cell edges, where a ring meets them.

### Vias

Every via1 where a stub or a spine meets its strap has two cuts. Magic's GDS output puts n cuts
in a via1 area of via_size + (n - 1) via_pitch um, so 0.26 um takes one and 0.58 um two. Metal
must overlap the area by via_surround (0.03 um) in one direction, and neither a 0.29 um stub nor
a 0.5 um strap can do that around 0.58 um, so each crossing has a pad.

| crossing | via1 area | pad |
|---|---|---|
| column or gate stub and its strap | 0.58 x 0.26 um, across the stub | metal1, 0.58 x 0.32 um |
| spine and its strap | 0.26 x 0.58 um, along the spine | metal2, 0.30 x 0.64 um, and the spine runs on 0.07 um past its outer straps |

A metal2 pad keeps 0.23 um to the neighbouring strap, and the metal1 pads of the end columns
keep 0.31 um to the inner spines. No crossing is left with a single cut in pair_abba or in the
five shapes of Magic's full-DRC cases (layout.test, vias cases).

| via1 in pair_abba | a5d35f0 | 5c72f7a |
|---|---|---|
| areas of one cut | 52 | 0 |
| areas of two cuts (crossings) | 0 | 54 |
| areas of 2 x 2 cuts (ring landings) | 0 | 2 |
| areas of 3 x 2 cuts (strip landings) | 0 | 2 |
| cuts | 52 | 128 |

Counted with layout.test's via_cuts (the cuts of Magic's `cif see VIA1` in each via1 area of the
flattened cell). The crossings are 13 contact columns and 8 gates a row and 6 spines on 2 straps
each. At a5d35f0 the left s spine was not drawn at all (the spines were kept by net, and the
right s spine replaced the left one), which accounts for the 2 crossings fewer.

### Ports and drain resistance

The two-row pair is symmetric under a half turn that swaps A and B. The spines s, da, ga on the
left go onto s, db, gb on the right, the top row's straps onto the bottom row's, and the flipped
bottom row onto the upright top row. So da and ga are placed at the left edge on their top
straps and db and gb at the right edge on their bottom straps, where the half turn takes them.
Since the ports are labelled at both ends, da, ga and s are at the right edge as well and db and
gb at the left, and the half turn still takes each end of da to an end of db. The figures below
were measured with the left labels alone. The common source s stays on its top strap. It carries the current of both
devices, and the only point that the half turn keeps is the middle of the strip band, which is
b's, so no single s port on an edge is balanced in the same way. For pattern shapes other than
two rows the same edges and straps are used, without that symmetry.

The resistance from a port to one finger is taken with the device's other fingers open and
averaged over its 8 fingers. The joined figure is to all 8 fingers tied together. Both come from
designs/gallery/port_res.py on the rc netlist that `signoff run signoff/gallery_sky130.toml`
writes (build/signoff/gallery_sky130/netlists/pair_abba.spice), after `make gallery`, on
2026-12-21.

| figure (ohm) | a5d35f0 | ba1cf5f (two-cut vias) | 5c72f7a (ports) |
|---|---|---|---|
| da to one finger of A | 31.627 | 27.037 | 27.037 |
| db to one finger of B | 34.364 | 29.775 | 27.037 |
| da to A's fingers joined | 8.224 | 7.005 | 7.005 |
| db to B's fingers joined | 10.228 | 9.146 | 7.005 |
| s to one finger of A | 32.365 | 23.650 | 23.650 |
| s to one finger of B | 32.342 | 23.645 | 23.645 |
| s to A's fingers joined | 6.201 | 4.617 | 4.617 |
| s to B's fingers joined | 8.105 | 5.182 | 5.182 |

The drains now differ by 0.001 ohm. The source differs by 0.006 ohm to one finger and by 0.565 ohm
to the joined fingers, from the s port's place. The layout offset row of the same runs:

| pair_vos_sys (uV) | a5d35f0 | 5c72f7a |
|---|---|---|
| tt | -0.128 | 0.136 |
| ss_3v0_125 | 0.127 | 0.188 |
| ff_3v6_m40 | -0.430 | 0.080 |

## The leaves of sky130A

Written as .mag text, rectangle by rectangle (magscale 1 2, so one unit is 5 nm), one cell per file, each with a
FIXED_BBOX abutment box and its terminals labelled on metal (metal1, and metal3 and metal4 on
the cap units). No kit cell, PCell or device
generator made any of them; the test sky130A.leaf.original reads every file for such a name.

| leaf | box (um) | what it holds |
|---|---|---|
| nfet_g5v0d10v5_w6_l1_finger | 1.6 x 11.1 | the contact column (x 0.215 to 0.385) and a gate of L 1 um over W 6 um; source/drain stub down to 2.5 um below the diffusion, gate contact and stub up to 8.2 um |
| nfet_g5v0d10v5_w6_l1_dummy | 1.6 x 11.1 | the same, its gate tied to its contact column on local interconnect, no gate stub |
| nfet_g5v0d10v5_w6_l1_end | 0.6 x 11.1 | the contact column that closes a row |
| nfet_g5v0d10v5_w6_l2_finger, _dummy, _end | 2.6 x 11.1, 2.6 x 11.1, 0.6 x 11.1 | drawn as the leaves of L 1 um, with a gate of L 2 um and the gate contact and stub centred on it at x 1.6 um |
| pfet_g5v0d10v5_w1_l2_finger, _dummy, _end | 2.6 x 6.1, 2.6 x 6.1, 0.6 x 6.1 | the same column and gate of L 2 um over W 1 um in mvpdiff and mvpmos, the source/drain stub down to 2.5 um below the diffusion and the gate stub up to 3.2 um, nwell over the whole box |
| nfet_g5v0d10v5_w6_l0p5_finger, _dummy, _end | 1.1 x 11.1, 1.1 x 11.1, 0.6 x 11.1 | drawn as the leaves of L 1 um, with a gate of L 0.5 um, a gate contact 0.3 um wide and the stub centred on the gate at x 0.85 um |
| nfet_g5v0d10v5_w6_l4_finger, _dummy, _end | 4.6 x 11.1, 4.6 x 11.1, 0.6 x 11.1 | drawn as the leaves of L 2 um, with a gate of L 4 um and the gate contact and stub centred on it at x 2.6 um |
| pfet_g5v0d10v5_w6_l1_finger, _dummy, _end | 1.6 x 11.1, 1.6 x 11.1, 0.6 x 11.1 | the nfet leaves of W 6 um, L 1 um in mvpdiff and mvpmos, nwell over the whole box |
| pfet_g5v0d10v5_w6_l4_finger, _dummy, _end | 4.6 x 11.1, 4.6 x 11.1, 0.6 x 11.1 | the nfet leaves of W 6 um, L 4 um in mvpdiff and mvpmos, nwell over the whole box |
| tap_psub_strip | 0.5 x 0.6 | a piece of the psub tap strip: mvpsd, one contact, li, mcon, metal1 |
| ring_psub_edge_h, ring_psub_edge_v, ring_psub_corner | 0.5 x 0.6, 0.6 x 0.5, 0.6 x 0.6 | pieces of the psub ring, drawn as the strip |
| tap_nwell_strip, ring_nwell_edge_h | 0.5 x 1.3 | a piece of the n-well tap strip or ring: a band of mvnsd 0.6 um wide in the middle, one contact, li, mcon and metal1 over the whole box, nwell over the whole box |
| ring_nwell_edge_v | 1.3 x 0.5 | the same, upright |
| ring_nwell_corner | 1.3 x 1.3 | an L of mvnsd that joins the edge to its right and the edge above, for the lower left corner |
| cap_mim_m3_1_unit, cap_mim_m3_1_unit_dummy | 11.0 x 11.0 | a MIM unit and its dummy (see ft::caparray), p labelled on metal4 and m on metal3 |
| res_xhigh_po_w1_seg, res_xhigh_po_w1_seg_dummy | 1.4 x 5.4 | a segment of res_xhigh_po and its dummy (see ft::resarray), p and m labelled on metal1 |

The device rules that set these numbers: gate to contact 0.215 um (licon.11 asks 0.055 um),
diffusion past the gate 0.6 um (poly.7: 0.25 um), poly past the diffusion 0.2 um below and
0.6 um above to the gate contact (poly.8: 0.13 um), poly contact 0.35 um off the diffusion
(licon.14: 0.19 um). Thick oxide: the mv types carry it and Magic's GDS grows HVI back around
the whole row and ring. The end leaf is one more than architecture section 3 lists: with the
contact column on one side of each finger, a row of n gates needs n + 1 columns, and the dummy
cannot close the row because its far side is the next dummy's column.

The pitch of a W 6 um family is its L plus the 0.6 um of the contact column. The pfet families of
W 6 um keep the nfet's row box, since the well over that box already reaches 2.7 um below and
2.4 um above the diffusion (diff/tap.17 asks 0.33 um).

The n-well leaves are 1.3 um wide because the well must overlap a thick-oxide n-tap by 0.33 um
(diff/tap.19) on both sides of the ring, and an edge leaf is placed unturned on both sides. The
strip is the same leaf as the horizontal edge so that strip and ring have one width in the kit
record.

## The leaf check

Each leaf is checked when a primitive first uses it, once a process, as the last step before
anything is drawn. ft::pair and ft::mirror check the finger, dummy, end and strip leaves,
ft::guardring the corner and edge leaves, ft::caparray the unit (and its dummy for a ring) and
ft::resarray the segment (and its dummy where dummies are asked for). A leaf that fails is an error that names its file and what was wrong,
and no cell is built from it. The check reads:

- the FIXED_BBOX in the leaf's text, which must equal the box that the kit record gives its kind
  exactly (see the table);
- the same box as Magic reads it after loading the file by its path, which fails for a file that
  does not read as a Magic cell;
- each layer that the kit record names for the kind, selected inside that box with
  `select area LAYER` and read back with `what -list`; a layer that the tech does not know is an
  error naming kit.tcl;
- the well that the family (well_layer) or the tap (well) names, whose selection inside the box
  must have the box itself as its bounding box, so that it reaches every side. A well with a
  hole inside the box passes this check.

| kind | box (um) from the kit record | layers |
|---|---|---|
| finger, dummy | 0 to pitch, ybox | device_layer (mvnmos, mvpmos), contact_layer (mvndiffc, mvpdiffc), well_layer (nwell) of a pfet family |
| end | 0 to end, ybox | contact_layer, well_layer of a pfet family |
| strip, horizontal ring edge | pitch x width | tap_layer (mvpsubdiff, mvnsubdiff), contact_layer (mvpsubdiffcont, mvnsubdiffcont), well (nwell) of the nwell tap |
| vertical ring edge | width x pitch | the same |
| corner | width x width | the same |
| unit | pitch x pitch | plate_layer (mimcap), contact_layer (mimcapcontact) |
| dummy unit | pitch x pitch | the same, and tie_layer (via3) |
| segment, dummy segment | 0 to pitch, ybox | body_layer (xpolyres), contact_layer (xpolycontact) |

Magic keeps a cell that it has read under its name for the rest of the process. A leaf file
changed after its first use is therefore not read again in that process. The tests of the check
copy the leaves under names of their own for this reason.

Every placed instance is named as it is placed, after the kind its leaf was checked as and the
lower-left corner of its abutment box in um, with `.` written `p` and `-` written `m`
(`dummy_2_0`, `strip_2p15_11p4`, `corner_m1p2_m1p15` in pair_abba). The ring in its primitive
is named `ring`. A leaf that no check has passed is never placed, and a leaf placed twice on the
same spot is an error.

Magic's own names (LEAF_N) are found by a search over the parent's instances of that leaf,
which made tiling quadratic in the finger count. The pair and ring of 1024 fingers a device took
6.3 s and 13.9 s with Magic's names (commit a5d35f0) and 2.1 s and 2.2 s with ours (commit
6cc1be2), each in one magic on the same machine on 2026-12-21. What is left still grows faster
than the count, because getcell and paint both update the parent's bounding box over all its
instances. Measured the same day by placing 8000 tap strips into one cell, a getcell took 35 us
into the empty cell and 800 us into the cell of 8000 instances.

## Adding a primitive

A new primitive touches these places today. The list is kept here so that none is forgotten;
each is small.

| place | what it gets |
|---|---|
| tcl/fathomtile/NAME.tcl | the option table, the command (options read, leaves checked, then `Build`), the drawing routine, and the reader that ft::check calls for its kind |
| tcl/fathomtile/pkgIndex.tcl | the file in the list that the package sources |
| tcl/fathomtile/kit.tcl | the command in `namespace export`, and the schema of any new record of kit.tcl |
| tcl/fathomtile/build.tcl | the command and its option table in `ft::help` |
| tcl/fathomtile/check.tcl | the kind in `check_kinds` and the call of its reader |
| kits/<kit>/kit.tcl and kits/<kit>/leaf/ | the record of the new leaves and the leaves themselves, drawn in Magic |
| tests/cases/golden/record.tcl | the gallery cell's build lines, and its record written by tests/cases/golden/write.tcl |
| tests/tcl/NAME.test | its own tcltest suite: options, bad input, geometry, extracted devices against the call |
| designs/gallery/gallery_sky130.tcl | a gallery cell built by the user's line, with its schematic netlist in designs/gallery/ |
| signoff/gallery_sky130.toml | the cell in `cells`, with a bench and a row where the primitive has a figure of its own; CI runs `make check-layout` on every listed cell |
