# Run times

These are measurements, not timed tests. Nothing in CI fails on them.

## CI stages on two cores

`bash .ci/run` was run on a fresh clone of commit 24e61e2, with an empty HOME, an empty cache and `taskset -c 0,1` (so `nproc` gave 2), on this project's eight-core machine on 2026-12-19. The stage times are the ones `.ci/run` printed.

| Stage | Time (s) | Planned (min) |
|---|---:|---:|
| install (`make setup`, a fresh virtual environment) | 56 | 5, with the tests |
| Liberty, five cells at ss_100C_1v60 and ff_n40C_1v95 (`make lib`) | 758 | 13, for the whole mapping set |
| tests (`make test`, with the Liberty already cached) | 33 | 5, with the install |
| `signoff run signoff/sample.toml` | 15 | 8, with its planted faults |
| whole run | 861 | 60 |

The Liberty stage already takes 12.6 minutes for five of the fifteen cells of the mapping set, so the planned 13 minutes cannot hold the whole set. This stands as `ixcor:ci:liberty-budget` in signoff/pending.

## ngspice CPU time per cell and corner

reports/cpu.sample.md gives the two sample corners, from the same CI run (two workers). reports/cpu.flight.md gives the other three flight corners, from `make flight JOBS=8` at commit d5592fc, whose two sample corners came from the cache and are left out. Both were written by `ixcor cpu` from the per-job summaries. dfxtp_1 costs 220 to 265 CPU seconds a corner in 21 to 24 transients, because each transient carries eight register copies through three clock edges. The combinational cells cost 24 to 336 CPU seconds, most of it in the centre checks and the rows they insert.
