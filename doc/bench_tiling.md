# Tiling benchmark

We time the tiler against the device generator of the kit, for the same device at the same
finger count, on one machine and in one Magic process. The benchmark is
`tools/bench_tiling.tcl`, run by `make bench`. It exits 1 when any build fails, and then
`make bench` prints the log. It is not part of `make test`.

We expect two things of the tiler, and the benchmark prints each as met or not met under its
table:

- its time a finger is flat within 25% from 96 to 1600 fingers (the largest time a finger over
  the smallest is at most 1.25), so that tiling time grows linearly with the finger count;
- it takes at most 0.1 of the generator's time at every row.

## What is built

Each row of the table is one finger count N (fingers of both devices together), built twice:

- with fathom-tile, `ft::pair pair_N -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers N/2 -pattern ABBA/BAAB -dummies 2`
  and then `ft::guardring pair_N -tap psub`.
- with the generator, `magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 dev w 6 l 1 nf N guard 1`
  in an empty cell `gen_N`, after `tools/bench_tiling.tcl` has sourced the generator file
  `sky130A.tcl` from `$PDK_ROOT/sky130A/libs.tech/magic` (ft::kit loads the tech alone).

The generator is called with these parameters. Every other parameter keeps the generator's
default, which draws contacts on all four sides of its ring and full metal over it.

| parameter | value | meaning |
|---|---|---|
| w | 6 | gate width a finger, um |
| l | 1 | gate length, um |
| nf | N | fingers of the one device |
| guard | 1 | the generator's own substrate guard ring is drawn |

The rows are N = 96, 400, 800 and 1600. A run builds every row once, from small to large, and
the benchmark makes three runs in one Magic process; each figure of the table is the median of
its three. Only the first build of a process reads the leaf files, so that cost falls on one of
the three builds of the smallest row and not on its median. Every build is deleted once it is
timed, so that each starts with the bench cell, the leaves and the via cells in memory.
`FT_BENCH_FINGERS` (fingers a device, ascending, such as `FT_BENCH_FINGERS="8 64" make bench`)
runs other sizes, and `FT_BENCH_RUNS` another count of runs.

## How it is timed

Each call is timed with `::tcl::clock::microseconds`, because Magic's Tcl has no `clock`
command.

| column | what it gives |
|---|---|
| instances | the instances of the pair and of its ring together (leaves and via cells) |
| pair ms | `ft::pair` |
| ring ms | `ft::guardring` |
| fathom-tile ms | both, from the start of `ft::pair` to the end of `ft::guardring` |
| generator ms | `magic::gencell`, and the `getcell` that places its cell when gencell does not |
| ratio | fathom-tile ms / generator ms |
| fathom-tile ms a finger | fathom-tile ms / N |

Under `-dnull`, gencell draws its device cell but does not place it when Magic's box was last
set in another cell, because its `getcell` follows the box. The script then places the cell
itself. In a run of 478f4d4 that printed where each device cell came from, gencell placed its
own cell in every row.

The results are checked outside the timed part. The pair must carry `ft_fingers` N/2 and
`ft_ring psub`. The generator only prints a bad parameter and draws with its own limit instead,
and it catches its own drawing errors, so its cell is held against the call: exactly one new
cell, placed in `gen_N`, whose `parameters` property has the w, l, nf and guard asked for, and
at least nf x l wide. A failed check is a failed build.

`make bench` runs the script in `build/bench/` and prints a line with the commit
(`git describe --always --dirty`), the date and `nproc`, then the table, which the script also
writes to `build/bench/table.md`.

## What the figures mean

The two builds do not draw the same layout. The pair is two devices of N/2 fingers with 8 dummy
fingers (not counted in N), metal2 straps, metal1 spines and tap strips, placed as leaf
instances and via cells. The generator's cell is one device of N fingers with its ring, painted
flat. The ratio compares the cost of the same finger count at one W and L, not of equal layouts.

## Run at dc0a747

The tiler writes each pair and each ring as .mag text that Magic reads once, and the pads and
cuts of every crossing are an instance of a via cell (doc/tiler.md, How a tiled cell is
written). `make bench` at commit dc0a747, 2026-12-22, nproc 8, with other simulations running
on the machine (load average 2.4 to 4.3):

| fingers | instances | pair ms | ring ms | fathom-tile ms | generator ms | ratio | fathom-tile ms a finger |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 96 | 950 | 13.3 | 11.8 | 25.1 | 480.6 | 0.052 | 0.261 |
| 400 | 3321 | 44.2 | 37.3 | 81.4 | 3046.0 | 0.027 | 0.204 |
| 800 | 6441 | 80.2 | 59.6 | 139.8 | 6142.1 | 0.023 | 0.175 |
| 1600 | 12681 | 163.9 | 124.2 | 288.0 | 19396.5 | 0.015 | 0.180 |

    Medians of 3 runs.
    time a finger, largest over smallest: 1.495 (not met: at most 1.25)
    ratio to the generator, largest: 0.052 (met: at most 0.1)

The ratio is met at every row. A run of the same commit made an hour earlier, at a lower load,
gave 0.256, 0.181, 0.165 and 0.169 ms a finger and ratios of 0.058 and less.

For comparison, the script of dc0a747 run on the package of 2666509, whose tiler placed and
painted by commands (the same day, load average 1.8 to 3.4):

| fingers | instances | pair ms | ring ms | fathom-tile ms | generator ms | ratio | fathom-tile ms a finger |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 96 | 732 | 74.3 | 68.6 | 142.7 | 386.0 | 0.370 | 1.486 |
| 400 | 2495 | 349.8 | 326.5 | 676.3 | 1985.0 | 0.341 | 1.691 |
| 800 | 4815 | 956.4 | 891.0 | 1847.4 | 5726.2 | 0.323 | 2.309 |
| 1600 | 9455 | 3174.8 | 3068.2 | 6242.9 | 22712.6 | 0.275 | 3.902 |

Its instances hold no via cells: it painted the pads and cuts of each crossing into the cell.

The time a finger is not flat within 25%. It is 0.261 ms at 96 fingers against 0.175 ms at 800,
1.49 times as much. The time grows linearly with the count of instances: it is 26.4, 24.5,
21.7 and 22.7 us an instance over the four rows. The count of instances does not grow in
proportion to the fingers, though. The cell of 96 fingers holds 9.9 instances a finger and the
cell of 1600 fingers 7.9, because the ring's vertical sides and corners, the dummies and end
leaves at the row ends and the spines' vias are the same at every finger count. So the row of
96 fingers carries 25% more instances a finger before anything else, and the fixed cost of the
two calls comes on top. A linear tiler on this layout meets the expectation only with no fixed
cost at all. We keep the expectation as it is and report it as not met.

Where the time goes, from one build of each size at dc0a747 with the ft:: procedures and
Magic's `load` timed (the same day, a profile outside the benchmark, so its totals differ a
little from the table's):

| part | 96 fingers | 1600 fingers |
|---|---:|---:|
| composing the uses and rects in Tcl (DrawPair and DrawRing) | 12.0 ms | 170.0 ms |
| Magic reading the two texts | 5.4 ms | 73.5 ms |
| writing the texts (SheetText and WriteText) | 1.4 ms | 16.6 ms |
| the rest: options, leaf checks, the temporary folder, the loads that give the edit cell back, the ring placed into the pair, the sheet freed | 5.9 ms | 40.2 ms |
| total | 24.7 ms | 300.3 ms |

The ring is placed into the pair with one `getcell`, which walks the pair's instances once: 0.4
ms at 96 fingers and 6.9 ms at 1600.

## Run at 7086aa6

The tiler names every instance as it is placed, with a name that does not begin with its leaf's
name (Magic's `getcell` searches the parent's instances whose names do). `make bench` at commit
7086aa6, 2026-12-21, nproc 8, with other simulations running on the machine:

| fingers | pair ms | ring ms | fathom-tile ms | generator ms | ratio | fathom-tile us a finger |
|---:|---:|---:|---:|---:|---:|---:|
| 16 | 22 | 26 | 48 | 78 | 0.62 | 3000 |
| 128 | 70 | 69 | 139 | 364 | 0.38 | 1086 |
| 400 | 190 | 177 | 367 | 1044 | 0.35 | 918 |
| 800 | 531 | 521 | 1052 | 2803 | 0.38 | 1315 |
| 1024 | 827 | 846 | 1673 | 4684 | 0.36 | 1634 |

A second run of the same commit with `FT_BENCH_FINGERS="512 1024"` built 1024 fingers in
1507 ms (generator 4087 ms) and 2048 fingers, the bound of 1024 a device, in 5149 ms
(generator 17813 ms, ratio 0.29).

The time a finger is 0.92 ms at 400 fingers and 1.32 ms at 800, so the growth is not yet
linear. What is left is Magic's own update of the parent's bounding box over every instance
already in it, which `getcell` and `paint` both make: one `getcell` took 35 us into an empty
cell and 800 us into a cell of 8000 instances. At the bound the build stays near 5 s, and the
tiler is about three times as fast as the generator from 128 fingers up.

## Run at 478f4d4

This is the tiler before the placement fix, so every leaf instance still gets Magic's default
name. `make bench` at commit 478f4d4, 2026-12-21, nproc 8:

| fingers | pair ms | ring ms | fathom-tile ms | generator ms | ratio | fathom-tile us a finger |
|---:|---:|---:|---:|---:|---:|---:|
| 16 | 9 | 11 | 20 | 46 | 0.43 | 1250 |
| 128 | 35 | 66 | 101 | 291 | 0.35 | 789 |
| 400 | 217 | 456 | 673 | 1057 | 0.64 | 1682 |
| 800 | 773 | 1842 | 2615 | 2731 | 0.96 | 3269 |
| 1024 | 1312 | 3085 | 4397 | 4747 | 0.93 | 4294 |

The tiler's time a finger is 1.68 ms at 400 fingers and 3.27 ms at 800. It nearly doubles when
the finger count doubles, so the tiler's time grows with the square of the finger count. The
ring takes about 70% of it. It places more instances of one leaf than the pair does: at 800
fingers the ring has 2608 horizontal edge leaves, and the pair 1294 strip leaves and 800 finger
leaves (counted in the cells of `-fingers 400` built at 478f4d4). Over the same step the
generator's time a finger grows from 2.64 ms to 3.41 ms. Two further runs of the same commit
moved each ratio by up to 0.11.
