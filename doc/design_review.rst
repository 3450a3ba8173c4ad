Design review table
===================

The plan of fathom-tile went through four rounds of design review: ordinary operation (O),
limits and mode changes (L) and budgets (B) on the first plan, the first primitives and the
sizing read and simulated (S), the plan changes with the next six work items (T), and place,
route, write, extraction and the repairs of the third round (R). The
project's own second review of the plan adds case 1. Each row below gives the failing case as
the review states it (its figures are the review's own), our severity, the fix now in the
architecture (its section in parentheses) or the reason there is none, and the test or run that
covers it.

Tests are tcltest cases (``tests/tcl``) and pytest cases (``tests/python``), and runs are
``signoff run`` configurations. "Not built yet" names the row of ``signoff/pending`` or the
repair under way that will cover the case. The rows S4, S5 and S6 are split into the repairs
that mend them, and two more repairs have no review row (the balanced ports of pair_abba and
the ports rule of ``ft::check``).

Severity is high for wrong silicon or a false pass, medium for a wrong figure or a user's
first-day failure, and low for style or speed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - O1. The user's nine lines stop before ``ft::write``. ``ft::place`` has no cell loaded,
       ``ft::route`` has no netlist, ``ft::check`` reads from disk a layout not yet written
       (stale or absent), and GDS loses the cell properties that the check needs.
     - high
     - ``ft::place`` builds a fresh top cell. ``ft::route`` finds the one netlist whose device
       names cover the placed primitives (or ``-netlist``). ``ft::check`` names the top cell,
       writes the .mag tree to an emptied ``build/<kit>/check/CELL/``, and reloads and
       extracts it there (5).
     - route.user.whole runs the nine lines verbatim in a fresh magic on sky130A with their
       own netlist: ft::check passes and ft::write leaves the GDS, LEF and netlist. The same
       run on ihp-sg13g2 waits on that kit's leaves (``unbuilt/kit:sg13g2``).
   * - O2, L1. A Tcl error does not make ``magic -dnull`` exit non-zero, so a failed check, a
       failed tcltest and the pair_aabb and ring_open fault commands all exit 0.
     - high
     - Every batch entry runs with ``</dev/null``, its body in catch, ``exit 1`` on error and
       ``exit 0`` at the end. The tcltest driver exits with the failed count. ``ft::check``
       returns its verdict and raises with ``-strict``, and ``make check-layout`` fails on
       FAIL (5).
     - sky130A.batch.error (a script whose body raises exits 1) and sky130A.batch.ok. The
       gallery build runs its script this way. check.strict.fail and check.strict.pass
       (``-strict`` raises on FAIL); check.centroid.aabb_batch runs an AABB layout through the
       batch script of ``make check-layout`` and expects exit 1 and the word centroid.
   * - O3. pfets get no n-well unless a ring draws it. The user's ``ld`` has no ring, so DRC
       and LVS fail on both kits.
     - medium
     - pfet fingers, dummies and tap strips draw n-well out to their abutment box, every pfet
       primitive gets an n-well tap strip, and ``-tap nwell`` paints the well from ring to
       primitive (3).
     - mirror.drc.112bare (mirror_112 without its ring, Magic full DRC clean), mirror.well,
       leaf.pfet.* (each pfet and n-well leaf draws its well to every side of its box), and
       sky130A.pair.drc.pfet_bare (a pfet pair without a ring, clean since DrawPair paints the
       well over its box).
   * - O4, L3. The doubling of ``ft::mirror`` for 1:1:2 draws 8/8/16 um against 4/4/8 um in
       the schematic, so LVS fails and the bias moves. The fallback order leaves half a pitch
       of offset and fails ``ft::check``.
     - medium
     - Units that cannot be common-centroid are split so that every device keeps its width.
       One routine in tile.tcl decides the split and the order, and size.py calls it and
       writes the tiled counts into ``sizes_<kit>.json`` (4, with T1).
     - tile.mirror.112, tile.mirror.112_letters (tclsh), mirror.extract.112 (the extracted
       widths 4, 4 and 8 um), mirror.centroid.* (every device on the group's centroid); the
       hand-over of size.py's counts is not built yet.
   * - O5. The corners pair slow devices only with high R and C, so ss with a low nulling
       resistor (the worst case for the zero) and ff with high R and C are never simulated.
     - high
     - The locked corners add the crossings, ss with low and ff with high R and C, at the four
       supply and temperature ends, 25 corners in all (8).
     - The 25 locked corners are in ``signoff/amp_fc2_*.limits.toml``, and size.py estimates
       every row at all of them (B3). Not simulated yet: the amp_fc2 configurations
       (``unbuilt/config:amp_fc2_*``).
   * - O6, L4. ``ft::check`` held the dummies against ``ft_dummies`` times the rows (4 for the
       example pair, which draws 8), so a pair missing one end's dummies passed.
     - high
     - Dummies are counted at each row end against ``ft_dummies``, and a cap array's dummy
       ring against (C+2)(R+2) - C*R, with tests at 7 and 8 (5, 10).
     - sky130A.pair.rowends holds that the tiler puts 2 dummies at each of the 4 row ends of
       the gallery pair (4 left, 4 right). check.dummies.count (8, 2 at each row end),
       check.dummies.deleted and check.dummies.right (one dummy deleted at either end fails
       with dummies and names the row end). check.cap.ring ((C+2)(R+2) - C*R = 16 for a 4 x 2
       array, worked in the test) and check.cap.ring_deleted (15 fails with dummies).
   * - L2. ``ft::kit sky130A`` then ``ft::kit ihp-sg13g2`` in one magic loads the new tech
       over the old cells, ring and tap leaves of the same name are taken from the first kit,
       and a failed switch leaves the new tech loaded. ``make KIT=ihp-sg13g2`` with
       PDK=sky130A breaks the .spiceinit and xschemrc of ihp-sg13g2.
     - high
     - ``ft::kit`` checks both files before ``tech load``. The same kit again is a no-op, and
       another kit with cells in memory is an error. Each kit's tests run in their own
       process, and the Makefile exports PDK=$(KIT) (3).
     - sky130A.kit.nokit, sky130A.kit.again, sky130A.kit.switch, ihp-sg13g2.kit.load,
       ihp-sg13g2.kit.switch and kitname.mismatch, each suite in a fresh magic. Not built
       yet: the ihp-sg13g2 benches that read .spiceinit.
   * - L5. The lock copy of CI fails on a clean clone without the shared lock, and where the
       lock exists it overwrites the committed copies, so the lock check compares the lock
       with itself.
     - high
     - The copies are committed. ``make lock`` is run by a developer only, ``.ci/run`` and
       ``make test`` never depend on it, and signoff compares the copies with the lock (9).
     - Neither ``.ci/run`` nor ``make test`` names the shared lock. The lock check of signoff
       passes in the gallery_sky130 run, and ``signoff lock`` passes.
   * - B1. Noise was budgeted on the white floor only. On sky130 the thick-oxide 1/f of the
       example pair gives about 27 nV/rtHz at 100 kHz and 125 C, over 30 with the white floor.
     - medium
     - The budget is at 100 kHz and 125 C with 1/f, with a pair of about 130 um2 a side or more
       and nfet sinks of 40 um2 or more on sky130. size.py prints the expected noise (6).
     - size.py estimates the noise at 100 kHz with 1/f from the table at every corner, 22.0
       nV/rtHz worst (ff_rchigh_3v6_125) with a pair of 192 um2 a side (doc/study_sizing.md,
       run f2a8bf6). Its table gives the plan's 27 nV/rtHz for a pair of 48 um2 (26.4 at tt,
       30.1 at ss and 125 C). Not built yet: the noise bench after extraction
       (``amp_fc2_sky130:spec:noise``).
   * - B2. The example pair alone uses the 5 mV offset budget on sky130 (sigma about 1.7 mV),
       the folding sources add more, and 40 samples read sigma within about 0.8 to 1.2 of the
       truth.
     - medium
     - size.py carries a mismatch term aimed at a true 3 sigma of 4 mV, and the layout script
       reads the sizes from ``sizes_<kit>.json``, never from the example lines (6).
     - lut.py measures the kit's Pelgrom coefficients (nfet 11.1, pfet 18.2 mV um), so the
       plan's 8 mV um was low. size.py gives 3.23 mV (3 sigma) against the 4 mV aim, with
       pair 192, folding sources 720 and sinks 48 um2 a side (run f2a8bf6).
       test_offset_coefficient_against_monte_carlo holds the offset formula within 15% of 100
       Monte Carlo pairs. Not built yet: the layout script that reads the file, and the
       40-sample offset bench (``amp_fc2_sky130:spec:offset``).
   * - B3. UGF, PM and PSRR were budgeted at tt. A typical UGF of 7 MHz falls to about 4.7 MHz
       at ss, 3.0 V and 125 C, and a typical 10 MHz with 100 uA in the second stage gives
       about 43 deg at ff, -40 C and low C.
     - medium
     - A typical UGF of 8 MHz or more, a second stage of 150 uA or more, every figure aimed at
       its worst corner, and PSRR by an nfet output device or a higher UGF (6).
     - size.py estimates UGF, PM and PSRR at all 25 locked corners (run f2a8bf6). UGF is 8.9
       MHz worst (ss_3v0_125) and PM 62.9 deg worst (ss_rclow_3v0_125, with the temperature
       coefficient of Rz in silicon), with 200 uA in the second stage and an nfet output
       device. PSRR at 59.3 dB is a stretch miss and is printed as such. Not built yet: the
       loop and psrr benches.
   * - B4. The w2 rows of shaper2 cannot be met by amp_fc2. With a noise gain near 6, a GBW of
       5/10/20/50 MHz shifts w2 by about -31/-20/-11/-5%, and the corners move absolute R and
       C by about -22/+34%.
     - medium
     - The stage is built and measured once per kit. Its rows stay printed as unmet with the
       best figure and go to ``out_of_reach`` after three recorded attempts. The cap unit for
       C21 and C31 is chosen apart from the unit of Cc (7).
     - Not built yet (``unbuilt/config:shaper2_*``).
   * - B5. Each of the nine work items was many issues, about 100 to 140 hours in all against
       issues of about three hours.
     - low
     - Section 11 lists the work as issues of one deliverable and its check each, about 35 in
       all.
     - None, because this is a finding on the plan of work. The issues are filed one
       deliverable each.
   * - B6. CI cannot both run a small LUT and rebuild the committed sizes from the full one.
     - medium
     - The LUT is small and is committed as a generated file with its generator. CI
       re-simulates a few of its points and rebuilds the sizes from it (6, 9).
     - ``lut_sky130.npz`` (2.32 MB, nine corners a device) names its generator inside. ``tests/run`` re-simulates 4 of
       its points (``lut.py --check 4``), and test_sizes_rebuilt_equal_committed rebuilds
       ``sizes_sky130.json`` from it and compares.
   * - S1. size.py reads sf as the nfet's ss table and the pfet's ff table, but the kit's
       thick-oxide sf is the reverse (a fast nfet and a slow pfet). size.py misses its true
       worst corners.
     - medium
     - Tables at all five process corners as the kit defines them (6).
     - tests/python/test_corners.py: the table holds tt at 27 C and ss, ff, sf, fs at -40 and
       125 C for both devices, sf's nfet is faster and its pfet slower than tt (fs the
       reverse), each locked corner reads its own table, and a table without one corner fails.
       ``lut.py --check 4`` re-simulates points at all nine corners in CI. The worst out1
       headroom moved to sf_3v0_125 (0.12 V, run d6c799d).
   * - S2. With a plain diode cascode bias, the nfet cascode on the out1 side keeps only 6 mV
       above vdsat at sf_3v6_125 (17 mV at sf_3v0_125), and the gain falls to 87 dB there.
     - medium
     - A cascode bias that tracks the stack (a replica), and every device's vds - vdsat over
       the 25 corners reported at schematic level (6).
     - The schematic's replica bias of the nfet cascode gate (doc/study_sizing.md, "The
       bias"), and the bench headroom.sp in ``signoff run signoff/amp_fc2_sky130.toml``, whose
       goal holds the least vds - vdsat of every device at 50 mV or more at every corner. At
       f8d9d5d the out1-side cascode keeps 98 mV at sf_3v6_125, and every device 97 mV or
       more.
   * - S3. Each of these damaged layouts gets SIGNOFF PASS: both ring-to-strip ties deleted,
       one strip leaf deleted, one ring edge leaf deleted, or one BAAB row edited to BABA.
     - high
     - ``ft::check`` traces the ring and strip ties through metal, contacts and local
       interconnect only, and reads the centroids from the extracted devices (5). Once rings
       are tied in metal1 along the tap (S6), the ``ring untied`` case deletes every metal
       and local-interconnect path.
     - check.ring.edge_*, check.ring.corner_* (ring open), check.tie.untied_* (ring untied),
       check.tie.strip_leaf_* (strip open) and check.centroid.baba (0.8 um, centroid), each on
       a damaged copy of a gallery cell made by a script in tests/cases/. The faults pair_aabb
       and ring_open of amp_fc2 wait on its layout (``unbuilt/fault:*``).
   * - S4, leaf check. A garbled or empty finger leaf builds a pair with no A or B transistor
       and no error, and a leaf at 1.7 um pitch (the kit says 1.6) builds with 43 DRC errors.
     - medium
     - Each leaf is checked when a primitive first uses it. Its FIXED_BBOX must equal the kit
       record's pitch and row box for its family, and it must hold the device, tap or plate
       that its name says, read with Magic's own commands. An empty, garbled or mis-sized leaf
       is an error that names the file, and no tiled cell is built from it (3).
     - tcltest suite leaf (leaf.finger.empty, leaf.finger.garbled, leaf.finger.pitch17,
       leaf.strip.nodiff and 14 more cases, each on a damaged copy of the kit); kitschema (53
       cases: every key of the kit record removed or garbled in turn).
   * - S5, decimal numbers. ``-fingers 010`` builds 8 fingers, read as octal.
     - medium
     - Numbers are read as decimal, a width or length must name a drawn leaf exactly, an
       option given twice is an error, and a finger count has a stated upper bound (4).
     - sky130A.pair.opt.decimal010, decimal016, decimal08, dummies08, dummies010,
       size_w6p0004, size_l1p00001, twice, noname, nopattern, fingers1024, fingers1032,
       fingers100000.
   * - S5, linear tiling. Tiling time grows with the square of the finger count (1024 fingers
       took 232 s, 173 s of it for the ring), and 100000 fingers hang.
     - low
     - Every placed instance is given its own name as it is placed, so that tiling time grows
       linearly, and a benchmark against the kit's own device generator keeps it so (3). The
       finger count has a stated upper bound (4).
     - sky130A.place.names (every instance named as placed); geometry.test (the gallery's
       cells flatten to the rects of 2666509); ``make bench``, run in doc/bench_tiling.md
       (dc0a747: 1600 fingers in 288 ms, 0.015 to 0.052 of the generator's time). The tiler
       writes each cell as .mag text that Magic loads once. The time a finger is 0.261 ms at
       96 fingers and 0.175 to 0.204 ms from 400 up, 1.49 times from least to most, against
       the 1.25 expected: the 96-finger cell holds 25% more instances a finger (ring sides,
       row-end dummies and spine vias do not grow with the count).
   * - S6, metal ties. The ring reaches the strip only through about 29 ohm of local
       interconnect.
     - medium
     - Rings and strips are tied to their terminal by metal1 over the whole tap, not only by
       local interconnect (4).
     - layout.tie.ring, layout.tie.strips, layout.tie.untied (a metal2 bridge over the
       spines ties each strip to its ring on via1 arrays; doc/tiler.md, section Ties, vias and
       ports of the pair).
   * - S6, two-cut vias. Every strap crossing has one via cut (52 single cuts in pair_abba),
       so one lost cut loses two fingers.
     - medium
     - Every via between straps, spines and columns has two cuts where the pitch allows (4).
     - layout.vias.abba (pair_abba: 0 single cuts, 54 two-cut crossings, 128 cuts) and the
       vias cases of the five other shapes.
   * - Balanced ports of pair_abba (no review row). All five signal ports sit on the left edge
       while the spine of db is on the right, so db sees more drain resistance from its port
       than da does.
     - medium
     - The architecture states no rule for it. The repair under way places the terminals so
       that A and B see the same resistance from their ports.
     - layout.ports.turn; designs/gallery/port_res.py with its pytest (da and db to their
       fingers joined: 7.005 ohm each, against 8.224 and 10.228 before, run 5c72f7a).
   * - The ports rule (no review row). Two damages of a draw (seed 1797909021) passed
       ``ft::check`` and failed LVS: mirror_112 with the labels of s and d3 swapped, which the
       check read as the devices d1+d3, d2+d3 and d3, and a metal1 bar from the drain of d2 to
       s, which it read as a device named s and no d2.
     - high
     - Each drain port of a primitive is the drain of exactly one device, no device's drain is
       on s or b, and every port of ft_ports is on a net of its own. A breach fails with
       ``ports`` and names the port (5).
     - check.ports.swap and check.ports.short (damage_port_swap.tcl and damage_port_short.tcl
       on copies of mirror_112), check.ports.cap_short (top and bottom are one net),
       check.ports.res_short, and check.ports.rule_* (each breach, and a drain port of no
       device and of two, the second device first and last).
   * - T1. The mirror order C A B C C B A C of single fingers cannot be drawn. Neighbouring
       fingers share a contact column, so a lone A finger shares its drain column with C or B
       and shorts them.
     - medium
     - A unit is two fingers of W/2 around its own drain. The split makes half-units of two
       fingers of W/4, so 1:1:2 of W 4 is CC AA BB CC CC BB AA CC in fingers of W 1, with the
       widths 4, 4 and 8 um kept (4).
     - tile.mirror.112_letters and mirror.extract.112; mirror_112 signed off in gallery_sky130
       (DRC, LVS and extraction clean).
   * - T2. The cascodes (M5/M6, M7/M8) share a gate but not a source. Built with
       ``ft::mirror`` (common source) they short the two folding nodes, and a test that only
       builds each device passes. A mirror call of ``-w 6 -ratio 1:1`` builds 6 um where the
       sizing has 180 um.
     - high
     - A ratio of one entry is a single device, and the cascodes are built that way. size.py
       writes counts that tile, and a test compares each built cell's terminals and widths
       with the schematic netlist (4, 6).
     - mirror.single (``-ratio 6`` builds one device with terminals g s d1 b) and
       mirror.extract.*; the test that builds every device of sizes_sky130.json from its call
       and compares it with the schematic netlist is not built yet.
   * - T3. A mirror ratio row read with the outputs at vdd/2 reads +1.31% on the schematic
       alone at ff_3v6_125 (channel-length modulation), so a row of 0.5% could never pass.
     - medium
     - The outputs are held at the diode's voltage by a controlled source, and the row prints
       the magnitude.
     - The rows mirror_112_ratio and mirror_tail_ratio of gallery_sky130 (outputs held at
       v(g) by a controlled source; the schematics read about 1e-12%, the layouts 0.13% at
       most) and mirror_bench.* (sense and magnitude against widened devices). With the
       outputs at vdd/2 the schematics read +2.75% (mirror_112) and +0.96% (mirror_tail) at
       ff_3v6_125, not the review's 1.31%.
   * - T4. The centroid figures of the plan were distances from A to B, not offsets from the
       group's centroid. BAAB edited to BABA is 0.8 um, and AABB on one row of 8 fingers a
       device is 3.2 um (two pitches, not one).
     - medium
     - The figures are corrected in section 10 and in the work item of ``ft::check``.
     - sky130A.tile.centroid holds the tiler's own centroid routine. ABBA/BAAB puts both
       devices on one point, and AABB puts each device two finger pitches (3.2 um at 1.6 um)
       off the group's centroid. check.centroid.abba (0), check.centroid.aabb (3.2 um, worked
       in the test from the kit's pitch) and check.centroid.baba (0.8 um) read the same
       figures from the extracted devices.
   * - T5. The resistor hand figure of segments times 2.12 kOhm a square misses short
       segments by 9 to 25% (heads of about 80 ohm), and the cap figure of 2.02 fF/um2 leaves
       out the perimeter term of 0.19 fF/um (2 to 3% on small units).
     - medium
     - Hand figures are taken from the model cards, unit by unit.
     - caparray.value.* and resarray.value.*, and the gallery rows cc4_c, cc_amp_c, rz6_r and
       rz_amp_r (within 3% of hand figures from the model cards, doc/tiler.md). The k2 and w2
       hand figures wait on ``unbuilt/config:shaper2_*``.
   * - Case 1 of the second review of the plan. A guard ring with no metal tie to its supply
       passes the check and LVS, because the plan's ring check looks only at the closed tap
       loop and Magic's extraction joins all psub taps through the substrate. pair_abba built
       with both local-interconnect ties of its ring deleted still passed the LVS of signoff
       (gallery_sky130, ``--only lvs``, 2026-12-21).
     - high
     - ``ft::check`` traces each ring to its supply through metal, contacts and local
       interconnect only, and fails with ``ring untied`` (doc/tiler.md). ``ft::guardring``
       already ties every ring to the primitive's strip, and the gallery ring is tied.
     - check.tie.untied_pair (pair_abba) and the same case on both mirrors: every metal and
       local-interconnect path from the ring cut in the clearance fails with ring untied.
   * - R1. Binding devices by "name, then ``_``" fails on amp_fc2. ``ld`` (2:3:2) also takes
       the 40 fingers of XMld_out (ld_out is its own primitive), so four groups meet three
       devices and nothing is routed. The ten single devices (pcas_a ... cbn_replica) are
       named exactly like their primitive and bind to nothing, and xschem writes
       XMinp_a[31] and XCc[46].
     - high
     - A device's base name is its name without the SPICE letter and the bus index, compared
       without case, and the longest placed name that equals it or is followed by ``_`` wins.
       Every differing primitive is named (5).
     - route.bind.amp (every primitive of sizes_sky130.json, placed, binds to the amplifier's
       netlist, ld and ld_out apart) and the route.bind cases of each rule's boundary.
   * - R2. Every mirror port sits on the left edge (sink 2:2 has sa and sb both at x 0, fold's
       d2 and d3 both leave left, the pair's db is on the right), and no block can be
       mirrored, so fa/fb and sa/sb cannot come within 5% in length without a meander a
       block wide.
     - medium
     - Ports are labelled at both ends of their straps and the router takes the end facing
       the partner. ``ft::place -mirror`` flips a block. Matched nets are judged by their
       extracted R and C against limits from the offset and PM budgets (5).
     - mirror.ports and layout.ports.turn (every port labelled at both ends of its strap),
       place.mirror.flip and place.mirror.halves (``-mirror``). The comparison of the matched
       nets' extracted R and C with limits from the budgets is not built yet (the amplifier's
       routed layout).
   * - R3. ``-w 6 -ratio 1 -dummies 1`` gives the columns s s d1 s. The right dummy's gate is on
       d1 and its far side on s, a second diode beside the bias diode, which halves every
       mirrored current. LVS, ``dummies`` and ``ports`` fail.
     - high
     - At an end whose last column is a drain, the dummies are strapped to the drain (4).
     - tile.single.* (the columns of odd and even counts), mirror.single.r1_d1 to r5_d2
       (``-ratio 1``, 3 and 5 with one and two dummies: the extracted device against the
       call, every dummy shorted), mirror.single.check.* (ft::check passes each) and
       mirror.drc.single_odd.
   * - R4. The budget aimed at 30 minutes on 8 cores. "rc" made pair_abba's run 6.7 times
       slower (0.33 s to 0.61 s wall, 469 R). At that rate both amplifiers take about 910 s
       on 8 cores and more than 60 minutes on 2.
     - medium
     - The limit is 60 minutes on 2 cores, measured with taskset at each phase, and the
       amplifier's run at most 5 minutes a kit on 8 cores. The levers are shorter benches, one
       AC run, and signoff's ``extracted`` setting (9).
     - Not built yet (the amplifier's layout). doc/ci-times.md keeps each measured run. The
       work item of the amplifier after extraction runs ``.ci/run`` under
       ``taskset -c 0,1`` and times the "rc" and "c" extractions at tt.
   * - R5. A 0.3 um metal3 trunk 0.3 um below cc4 gives capm.11 (unrelated metal3 1.34 um from
       a plate, 0.66 um outside the array) and met3.3d (0.4 um from wide metal3) in Magic's
       DRC. The array's ports are on metal3 and metal4, not metal2.
     - medium
     - kit.tcl gives the unit's keep-outs and the wide-metal spacings. The router blocks the
       grown array box and connects the array's ports on their own layers (5).
     - wire.mim.clear and wire.mim.keepout; user_example in gallery_sky130 (the nine lines
       routed, cc4 beside the routing) is clean in signoff's DRC and LVS.
   * - R6. The planned Rz correction used the model card's tc1 (0.78 at 125 C), but the kit's
       own library already applies a smaller coefficient (978.8, 891.1 and 781.5 ohm at -40,
       27 and 125 C, a factor of 0.877), while signoff's combined models apply none (889.0,
       891.1 and 877.3 ohm). A hand factor would overstate the loss, and would be applied
       twice under the kit's library.
     - high
     - pm_rztc scales Rz by R(kit library)/R(signoff's models), both simulated at the
       corner (6).
     - Not built yet (``amp_fc2_sky130:spec:pm_rztc``). The work item of the amplifier at its
       hardest points brings the command bench and a pytest that compares the ratio at -40,
       27 and 125 C with a plain resistor of the card's values.
   * - R7. The nine-line test expected a failure naming ld, but inp (8 against 32 fingers), cc
       (4 against 47 units) and rz (6 in series against 2 in parallel) differ too.
     - low
     - The error names every differing primitive (5).
     - route.user.amp (the nine lines against the amplifier's netlist fail at ft::route,
       naming inp, ld, cc and rz with both sides).
