# CI times

The last measured `.ci/run` on a clean clone, with an empty HOME. Each signoff run prints its
own time; the table keeps the last one of each.

Run: commit a773af3, 2026-12-21, on an 8-core machine of the `chip` kind (CI's limit is
60 minutes on 2 cores).

| step | time |
|---|---|
| tcltest suites (bench, ihp-sg13g2, sky130A; one magic each) | 19 s |
| build: gallery (sky130A) | under 1 s |
| signoff run signoff/gallery_sky130.toml (SIGNOFF PASS) | 6 s |
| whole `.ci/run` | 34 s |
