# Run times

These are measurements, not timed tests. Nothing in CI fails on them.

## CI stages on two cores

`bash .ci/run` was run on a fresh clone of commit e3603be on 2026-12-20, with an empty HOME, an empty cache and `taskset -c 0,1` (so `nproc` gave 2), on this project's eight-core machine while `make flight` ran on the other six cores. The stage times are the ones `.ci/run` printed, and the last column is its own sum from the start of the install to the end of sign-off.

| Stage | Time (s) | Planned (min) |
|---|---:|---:|
| install (`make setup`, a fresh virtual environment) | 32 | 5, with the tests |
| Liberty, five cells at ss_100C_1v60 and ff_n40C_1v95 (`make lib`) | 679 | 13, for the whole mapping set |
| tests (`make test`, with the Liberty already cached) | 39 | 5, with the install |
| `signoff run signoff/sample.toml` | 8 | 8, with its planted faults |
| install to sign-off | 758 | 60 |

The Liberty stage spent 1285 ngspice CPU seconds on its ten jobs, by the progress lines of that run. It still takes 11.3 minutes for five of the fifteen cells of the mapping set, so the planned 13 minutes cannot hold the whole set. This stands as `ixcor:ci:liberty-budget` in signoff/pending.

Running every side state with either input edge first doubles the transients of the screening and of the grid. At commit 36304c9 the same stage took 758 s and 1483 CPU seconds, so it came out shorter all the same. Where the time went was not profiled.

## ngspice CPU time per cell and corner

reports/cpu.flight.md gives all five flight corners and reports/cpu.sample.md the two sample corners, both written by `ixcor cpu` from the per-job summaries of `make flight JOBS=6` at commit e3603be, run on a fresh clone with an empty cache under `taskset -c 2-7`. dfxtp_1 costs 115 to 145 CPU seconds a corner in 21 to 24 transients, because each transient carries eight register copies through three clock edges. The combinational cells cost 21 to 343 CPU seconds, most of it in the grid and the centre checks of xnor2_1 and a21oi_1.
