# Layout: amp_fc2 on sky130A, placed

amp_fc2 is placed from its sizing. `designs/amp_fc2/layout.tcl` builds every primitive and array
of `sizes_sky130.json` from the ft:: call that the file gives it, rings each primitive in the
tap of its device, places the 17 blocks in four rows with `ft::place` from the floorplan table
at the top of the script, and writes the block with `ft::write`, all in one magic process.
The block is not routed yet, so its nets are open. Placement alone is not signed off, and
`signoff/amp_fc2_sky130.toml` stays at schematic level.

Run: `make layout KIT=sky130A`, commit eea2172, 2026-12-22 (magic 8.3.629, sky130A, the sizing
of `size.py` at c1da6d8, the picture by KLayout 0.30.12). Every figure of this note comes from
that run.

![amp_fc2 placed on sky130A](layout_amp_fc2.png)

The picture is `doc/layout_amp_fc2.png`, a copy of `build/sky130A/amp_fc2/amp_fc2.png`, which
`tools/render_gds.py` renders from the run's GDS with KLayout in batch. It draws the n-well,
diffusion, tap, poly, metal2, metal3 and the MIM plate, an outline around each block's GDS
extent, each block's name from its instance name in the GDS, and the block's vertical axis
dashed. The PNG's text chunks name the generator and the run. KLayout's standard font has
capitals only, so the names read in capitals.

## Floorplan

The rows from the bottom up, as the table of `layout.tcl` gives them:

| row | blocks, left to right | on the axis |
|---|---|---|
| 3 | fold | fold |
| 2 | ld_out, cbn_follower, pcas_b (flipped), inp, pcas_a, cc, ld | inp, with pcas_b and pcas_a about it |
| 1 | ncas_b (flipped), sink, ncas_a | sink, with ncas_b and ncas_a about it |
| 0 | cbn_replica, cbn_level, nb, cbp_diode, drv, rz | none |

The first stage stands on the block's vertical axis. The pfet folding sources (fold, one
8:16:16 mirror of fold_ref, fold_a and fold_b) take the top row, where a vdd rail can run
along the block's top edge. The nfet sinks (sink, 2:2) sit below the pair, nearer the vss side,
and the bias mirror nb with its tail output takes the bottom row. The current of each branch so
runs from the top down: from fold through the folding nodes into the pair and into the pfet
cascodes, and from the cascodes through the nfet cascodes into the sinks.

Each cascode stands beside the device whose drain is its source. The folding nodes fa and fb
join the pair's drains, fold's d2 and d3, and the sources of pcas_a and pcas_b, so the pfet
cascodes flank the pair in its row. The sink's drains sa and sb are the sources of ncas_a and
ncas_b, which flank the sink. In a row of their own above the pair, or beside fold, the pfet
cascodes would add a row or widen the top row from 391.6 to 460.1 um. Beside the pair they
cost no area, because cc sets that row's height anyway.

The a halves stand on the right, upright, and the b halves on the left, flipped about their own
axis (`-mirror`), so that each pair of halves is a mirror image about the block's axis and the
ports of both halves face the axis. The a side carries out1 (the drains of pcas_a and ncas_a),
the high-impedance node that drives drv's gate and meets Rz, so cc stands on that side, next
to pcas_a.

cc is the tallest block of its row (78.3 um), so its top edge borders the channel towards the
fold row and its bottom edge the channel towards the sinks' row. Its ports (top on metal4 and
bottom on metal3, at its left corners) therefore face a channel each, and the column gap to
pcas_a. The router can reach both without crossing the array.

### Balance

ft::place centres every row as a whole on the widest row. A block stands on the block's axis
only if the blocks on its left take as much width as those on its right. We went through every
way of putting drv, rz, ld_out, ld and cbn_follower (the blocks whose calls do not change with
the coming resizing of the bias diodes) on the sides of rows 1 and 2 or into row 0, with cc on
the right of the pair, in a short script that redoes ft::place's arithmetic on the blocks'
sizes. Every way that keeps inp, sink and fold within half a grid step (0.3 um) of the axis
puts ld_out (75.6 um) on the far side from cc (77.0 um) and drv and rz into row 0. The table
uses ld_out and cbn_follower (117.0 um from the row's start to pcas_b) against cc and ld
(117.6 um from pcas_a to the row's end).

| block | offset of its centre from the axis (um) |
|---|---|
| fold | 0.000 |
| inp | -0.250 |
| sink | 0.000 |
| pcas_b and pcas_a, their mid-point | -0.250 |
| ncas_b and ncas_a, their mid-point | 0.000 |

`layout.tcl` checks this after placing. A block of the axis, or a pair of halves, more than half
a grid step off the axis stops the run with an error that names it and its offset, so a change
of the sizing cannot leave the pair off the axis unnoticed.

The balance costs the second stage its place on one side. ld_out, the pfet load of the output,
stands at the left end of the pair's row, and drv and rz stand in the bottom row, at its right
end below cc. The output net out therefore crosses the block from ld_out to drv and cc. It is
the low-impedance node of the amplifier. out1 stays on the right.

The bias sits at the far end from the pair in the bottom row, except ld and cbn_follower, which
stand at the two ends of the pair's row as counterweights. The three bias diodes cbp_diode,
cbn_level and cbn_replica are in the bottom row, which centres nothing. With their calls as
`-w 6 -ratio 1` instead of `-w 12 -ratio 1` (a copy of the sizing with only those three calls
changed, run through the same script on the same day), they are 28.6, 27.2 and 12.2 um wide,
the bottom row narrows from 351.8 to 341.6 um, every block of the axis stays where it is, and the block
keeps its size of 391.6 x 147.2 um.

## Blocks

Each box is the block's FIXED_BBOX, the primitive in its ring (cc and rz have no ring). N is
upright and FN flipped.

| block | devices (schematic) | row | orient | size (um) | area (um2) |
|---|---|---|---|---|---|
| fold | fold_ref, fold_a, fold_b | 3 | N | 391.6 x 17.6 | 6892.2 |
| ld_out | ld_out | 2 | N | 75.6 x 16.6 | 1255.0 |
| cbn_follower | cbn_follower | 2 | N | 35.2 x 14.7 | 517.4 |
| pcas_b | pcas_b | 2 | FN | 31.1 x 16.6 | 516.3 |
| inp | inp_a, inp_b | 2 | N | 64.7 x 25.7 | 1662.8 |
| pcas_a | pcas_a | 2 | N | 31.1 x 16.6 | 516.3 |
| cc | Cc (47 units) | 2 | N | 77.0 x 78.3 | 6029.1 |
| ld | ld_ref, ld_level, ld_replica | 2 | N | 34.1 x 17.6 | 600.2 |
| ncas_b | ncas_b | 1 | FN | 20.2 x 14.7 | 296.9 |
| sink | sink_a, sink_b | 1 | N | 35.2 x 14.7 | 517.4 |
| ncas_a | ncas_a | 1 | N | 20.2 x 14.7 | 296.9 |
| cbn_replica | cbn_replica | 0 | N | 13.7 x 14.7 | 201.4 |
| cbn_level | cbn_level | 0 | N | 31.7 x 14.7 | 466.0 |
| nb | nb_ref, nb_tail, nb_fold, nb_pcas, nb_load, nb_cbn | 0 | N | 232.7 x 17.7 | 4118.8 |
| cbp_diode | cbp_diode | 0 | N | 33.1 x 16.6 | 549.5 |
| drv | drv | 0 | N | 19.2 x 14.7 | 282.2 |
| rz | Rz (2 segments) | 0 | N | 5.6 x 5.4 | 30.2 |
| all 17 | | | | | 24748.6 |

## Area

| measure | width (um) | height (um) | area (um2) | aspect (width / height) |
|---|---|---|---|---|
| placed block, the top cell's FIXED_BBOX | 391.600 | 147.200 | 57643.5 | 2.660 |
| GDS extent, with the n-well and thick-oxide marker past the rings | 392.280 | 147.880 | 58010.4 | 2.653 |

The stretch row `area` asks for less than 40000 um2. The placed block misses it by 44 %
(57643.5 um2), and its blocks fill 42.9 % of it. The GDS extent is 0.34 um larger on every
side. signoff takes its area from the GDS, as the tiler manual notes for the gallery's mirrors.

The figure is the least that this kind of floorplan allows with these blocks:
- fold is one row of 80 fingers of L 4 um and its dummies, 391.6 um long, because the tiler
  keeps every mirror on one row. It sets the block's width.
- A row of ft::place is as tall as its tallest block, so the row that holds cc is 78.3 um tall.
  We put the pair in that row, since the pair is the tallest of the other blocks.
- nb (232.7 um) beside a block of the axis would need as much width on the other side, which
  makes a row of about 540 um. It takes a row of its own, so the floorplan has four rows.
- Four rows of 17.7, 14.7, 78.3 and 17.6 um with three channels of 6.0 um give 146.3 um, and
  147.2 um once every row starts on the 0.6 um grid.

The levers towards 40000 um2 are outside this script: a fold mirror on two rows, and a placement
that stacks rows beside cc instead of giving cc a row of its own height.

## What is written

The Makefile runs the script in `build/sky130A/amp_fc2/`, and ft::write writes into the
`build/sky130A/` below the folder that it runs in. The run leaves:

| file | contents |
|---|---|
| build/sky130A/amp_fc2/layout.log | the run's output, whose lines that start with `layout:` `make layout` prints |
| build/sky130A/amp_fc2/amp_fc2.png | the picture |
| build/sky130A/amp_fc2/build/sky130A/mag/ | the .mag tree, 38 files: amp_fc2, the 17 blocks, 15 rings and 5 via cells |
| build/sky130A/amp_fc2/build/sky130A/amp_fc2.gds | the GDS of the whole hierarchy |
| build/sky130A/amp_fc2/build/sky130A/amp_fc2.spice | the netlist that Magic extracts from the written tree |

There is no LEF. ft::write -lef needs the block's port labels, which ft::route will draw. The
netlist holds each block as a subcircuit whose ports are nets of their own at the top
(cc/top, inp/da), because nothing joins them yet. The nfet blocks' body terminals and rz's
substrate meet in SUB. The run took 23 s. Building the 17 blocks takes about 1 s in a magic
of its own, so most of the rest is ft::write's extraction of the netlist.

ft::route and ft::check come after the placement in the same script, before ft::write, once
they exist. Each net's R and C from extraction will be given here then.

## Checks

`layout.tcl` stops with exit 1 and an error that names the fault, before anything is built,
for a PDK that is no kit of fathom-tile, a kit without a sizing file or without leaves (both
named at once, as for ihp-sg13g2 today), a sizing that does not parse as JSON, names another
kit or gives a block no call, a call whose command is not one of pair, mirror, caparray and
resarray, and a floorplan that leaves out, doubles or adds a name. After placing, it stops on a
block off the axis. Magic exits 0 on a script that does not parse, so `make layout` also fails
when the log lacks the area line. `make layout` names the missing sizing and leaves of a kit
before it starts magic.

| suite | what its cases hold |
|---|---|
| tests/tcl/amp_layout.test | the table against sizes_sky130.json, every one of the 17 names once |
| | a table with a name left out, doubled across rows, doubled in one row or unknown, and stray names in the mirrored and axis lists, each named |
| | the axis check at 0.300 um and 0.301 um on either side, for a block and for a pair of halves |
| | the batch run on a garbled, absent, renamed, doubled, wrong-command, wrong-kit and unbalancing sizing, and with PDK=nokit and PDK=ihp-sg13g2, each exit 1 with its message |
| | the whole run, whose printed width, height, area, aspect and block sizes equal the written top cell's FIXED_BBOX and ft_blocks, with fold, inp and sink on the axis, the b halves flipped, a GDS and no LEF |
| tests/python/test_layout_picture.py | the render of a two-block GDS (its size, extent and text chunks) |
| | a missing and a garbled GDS, a top cell without blocks, a GDS without the kit's layers and two top cells, each exit 1 |
| | the committed picture, under 200 KB and naming its generator |
| | `make layout` with KIT=ihp-sg13g2 and KIT=nokit, naming what is missing |
