# Review table

One row for each finding of the design review of the plan (O1 to B6) and of the second review
of the plan, with the test or run that covers it now, or 'not built yet' and the part that will.
Test names are tcltest cases (tests/tcl); runs are `signoff run` configurations.

## Design review of the architecture

| id | what covers it now | still open |
|---|---|---|
| O1 | not built yet | ft::place, ft::route, ft::check, ft::write, and the tcltest of the user's nine lines (unbuilt/tiler:*) |
| O2, L1 | sky130A.batch.error (a script whose body raises exits 1), sky130A.batch.ok; the gallery build runs as `magic -dnull -noconsole SCRIPT </dev/null` with its body in catch and `exit 1`; the tcltest driver exits with the failed count | ft::check's verdict and -strict, `make check-layout` (unbuilt/tiler:check) |
| O3 | not built yet | pfet leaves with n-well to the abutment box and the n-well tap strip (ft::mirror issue, unbuilt/kit:sky130) |
| O4, L3 | not built yet | the split rule in tile.tcl and ft::mirror (unbuilt/tiler:mirror) |
| O5 | the 25 locked corners are in signoff/amp_fc2_*.limits.toml | not simulated yet: amp_fc2 configurations (unbuilt/config:amp_fc2_*) |
| O6, L4 | sky130A.pair.rowends: the tiler puts 2 dummies at each of the 4 row ends of the gallery pair (4 left, 4 right) | ft::check's count per row end (unbuilt/tiler:check) |
| L2 | sky130A.kit.nokit, sky130A.kit.again, sky130A.kit.switch, ihp-sg13g2.kit.load, ihp-sg13g2.kit.switch (each suite in a fresh magic); the Makefile exports PDK=$(KIT) | the ihp-sg13g2 benches that read .spiceinit (later issues) |
| L5 | the limits files are committed copies; `make lock` is a developer's target; neither .ci/run nor `make test` names the shared lock; signoff's lock check passed in the gallery_sky130 run | |
| B1 | not built yet | noise budget with 1/f at 125 C in size.py (unbuilt/study:sizing) |
| B2 | not built yet | mismatch term in size.py, sizes read from sizes_sky130.json (unbuilt/study:sizing) |
| B3 | not built yet | worst-corner UGF, PM and PSRR in size.py (unbuilt/study:sizing) |
| B4 | not built yet | shaper2, measured once per kit (unbuilt/config:shaper2_*) |
| B5 | the issues are filed one deliverable each | |
| B6 | not built yet | the small committed LUT and its re-simulated points (unbuilt/study:sizing) |

## Second review of the plan

| case | held for the plan | state |
|---|---|---|
| 1: a guard ring with no metal tie to its supply passes the check and LVS | yes. The plan's ring check looks only at the closed tap loop, and Magic's extraction joins all psub taps through the substrate. Run: pair_abba built with both local-interconnect ties of its ring deleted still passed signoff's LVS (gallery_sky130, --only lvs, 2026-12-21). | not built yet: ft::check must trace each ring to its supply through metal, contacts and local interconnect only and fail with `ring untied` (docs/tiler.md; row unbuilt/tiler:check). ft::guardring already ties every ring to the primitive's strip, and the gallery ring is tied. |
