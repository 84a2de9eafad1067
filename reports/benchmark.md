# Run times

These are measurements, not timed tests. Nothing in CI fails on them.

## CPU per job before and after the speed work

The engine before (commit 690955d, checked out with `git worktree add /tmp/old 690955d`) and after (commit 182b241, whose engine is unchanged through 91c4681) characterised the first five cells at both sample corners in one run on this eight-core machine, side by side and with no cache:

```
cd /tmp/old && PYTHONPATH=/tmp/old/src taskset -c 0-3 .venv/bin/python -m ixcor.cli char \
    --cells inv_1,nand2_1,xnor2_1,a21oi_1,dfxtp_1 --corners ss_100C_1v60,ff_n40C_1v95 --jobs 4 --no-cache --out /tmp/bench/old
taskset -c 4-7 .venv/bin/ixcor char \
    --cells inv_1,nand2_1,xnor2_1,a21oi_1,dfxtp_1 --corners ss_100C_1v60,ff_n40C_1v95 --jobs 4 --no-cache --out /tmp/bench/new
```

CPU is the ngspice CPU time of each job, as its progress line printed it (user and system time of its ngspice processes).

| Cell | Corner | Transients before | CPU before (s) | Transients after | CPU after (s) | Ratio |
|---|---|---:|---:|---:|---:|---:|
| a21oi_1 | ff_n40C_1v95 | 565 | 297.6 | 469 | 77.6 | 3.84 |
| a21oi_1 | ss_100C_1v60 | 299 | 123.4 | 253 | 41.3 | 2.99 |
| dfxtp_1 | ff_n40C_1v95 | 24 | 172.2 | 24 | 66.6 | 2.59 |
| dfxtp_1 | ss_100C_1v60 | 21 | 140.6 | 21 | 50.6 | 2.78 |
| inv_1 | ff_n40C_1v95 | 207 | 37.5 | 109 | 10.6 | 3.54 |
| inv_1 | ss_100C_1v60 | 121 | 26.5 | 167 | 14.1 | 1.88 |
| nand2_1 | ff_n40C_1v95 | 370 | 123.6 | 283 | 39.3 | 3.15 |
| nand2_1 | ss_100C_1v60 | 212 | 70.6 | 212 | 27.4 | 2.58 |
| xnor2_1 | ff_n40C_1v95 | 536 | 462.6 | 494 | 132.6 | 3.49 |
| xnor2_1 | ss_100C_1v60 | 260 | 196.3 | 260 | 72.1 | 2.72 |
| all ten | | 2615 | 1650.9 | 2292 | 532.2 | 3.10 |

Over the ten jobs the work took 3.10 times less CPU, and a job from 1.88 to 3.84 times less. inv_1 at ss_100C_1v60 gained least because its grid grew (167 transients against 121). The transient counts differ where the screening margin dropped cases and where the refinement rounds inserted different index values.

## Where it comes from

| Change | Measured effect | Run |
|---|---|---|
| model library trimmed to the cells' devices | loading a section takes 0.10 to 0.13 CPU s instead of 4.7 to 6.4 s, with the same printed measurements | `/usr/bin/time -v ngspice -b` on a deck with one `.lib` line, tt, ss and ff, three runs each; tests/test_trim.py |
| trapezoidal integration, reltol 5e-4, 200 ps maximum step | within 0.84 of the bound (0.5% or 0.2 ps) of gear at reltol 1e-6 and a 0.2 ps step | tests/test_accuracy.py, three points each of xnor2_1 at ff_n40C_1v95 (worst 0.84) and dfxtp_1 at ss_100C_1v60 (worst 0.60). At 91c4681 the test also held dfrtp_2 at ss_100C_1v60, both arcs at four points, to 0.62 |
| benches of 1, 2, 4 or 8 copies | a row of one or two loads no longer costs eight copies | part of the ratio above, not timed on its own |
| second max_capacitance ladder at a quarter either side of the guess | the ladder settles for 2 ns plus 6 times the limit instead of 10 | part of the ratio above |
| screening margin of 0.1% or 0.05 ps | transients 345 to 253 (a21oi_1), 169 to 109 (dfrtp_2), 264 to 249 (ha_1), 788 to 631 (fa_1), unchanged for xnor2_1 (260) and maj3_1 (246). Tables moved by 0.43% at most (fa_1), 0.20% at most in the other cells | each cell at ss_100C_1v60 characterised twice from one cache, with the margin at zero and at its default, and the tables compared at their shared grid points, by a script kept outside the repository |

The integration settings were not timed apart from the other changes in this run.

Two changes were not built. Starting a register from a stored value cannot be done from a DC operating point (doc/design_review.rst, K3), so each register transient still spends its first clock cycle storing the opposite value. A cheaper test than checking the centre of every grid cell was not tried.

## ngspice CPU time per cell and corner

reports/cpu.flight.md gives all five flight corners and reports/cpu.sample.md the two sample corners (tt_025C_1v80 and ss_n40C_1v60), both written by `ixcor cpu` from the per-job summaries of `make flight JOBS=6` at commit 0d87549, run on a fresh clone with an empty cache under `taskset -c 2-7`. That run characterised every cell at every corner, the left-out ones too, for the candidate libraries, with the registers from their extracted netlists. It took 10689 CPU seconds over 75 jobs and 41.4 minutes for the whole target, its sign-off runs and the plain registers included. fa_1 took 814 to 1020 s a corner and dfrtp_2 175 to 250 s. The run of d007212 before it took 10091 CPU seconds and 30.5 minutes with the registers from the kit's plain netlists.

## The mapping set at the sample corners

`make lib JOBS=6` at commit 182b241 (`taskset -c 2-7`, empty cache) took 3823 ngspice CPU seconds over its thirty jobs. fa_1 took 740 s at ss_100C_1v60 and 886 s at ff_n40C_1v95 (625 and 837 transients), because nine timing groups with four cases each run on a 28-transistor cell. dfrtp_2 took 160 s and 265 s, of which its clear arc took about half (125 s of 254 s at ff_n40C_1v95, in a profile that timed each transient by the caller that asked for it, a script kept outside the repository). The other cells took 4.5 to 199 s each.

## CI stages on two cores

`bash .ci/run` was run on fresh clones with an empty HOME, an empty cache and `taskset -c 0,1` (so `nproc` gave 2). A flight run used the other six cores during the 91c4681 run and during part of the e4f54fb run. The stage times are the ones `.ci/run` printed.

| Stage | 91c4681 (s) | e4f54fb (s) | 8756a2c (s) | 6fc71dd (s) | 6a557fc (s) | 1a6591c (s) | 456ed80 (s) | 68c2545 (s) | bf86915 (s) | d4cbc79 (s) | ef1f149 (s) | Planned (min) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| install (`make setup`, a fresh virtual environment) | 40 | 41 | 40 | 56 | 76 | 52 | 71 | 74 | 68 | 63 | 66 | 5, with the tests |
| the fixed sample's Liberty afresh at the sample corners of the time (`make sample`) | 544 | 316 | 314 | 434 | 409 | 426 | 465 | 390 | 406 | 470 | 432 | 6 |
| tests (`make test`, with the sample already cached) | 412 | 247 | 251 | 222 | 205 | 238 | 257 | 219 | 206 | 327 | 265 | 5, with the install |
| path correlation (`make paths`) at both sample corners, setup paths, from bf86915 hold paths and eight full-netlist decks, and from d4cbc79 two decks of extracted cells for each path | | | | | 83 | 134 | 148 | 123 | 456 | 976 | 605 | 8 |
| `signoff run signoff/sample.toml`, every committed library and the rebuilt sample | 36 | 27 | 27 | 38 | 37 | 46 | 46 | 47 | 43 | 49 | 33 | 10 |
| install to sign-off | 1032 | 631 | 632 | 750 | 810 | 896 | 987 | 853 | 1179 | 1885 | 1401 | 60 |

At 91c4681 the sample was inv_1, nand2_1, ha_1 and dfrtp_2 at both corners, eight jobs and 898 ngspice CPU seconds, of which dfrtp_2 took 446 s and ha_1 349 s, and tests/test_accuracy.py held dfrtp_2 at four points (225 s in a separate `pytest --durations=10` run of the same tests on two cores). At e4f54fb buf_1 joined the sample, ha_1 and dfrtp_2 were left out at ss_100C_1v60 (configs/left_out.toml), and the accuracy test held dfxtp_1 at three points. The sample took 604 CPU seconds, and 373 tests passed in 238 s. At 8756a2c, the last commit before this report's own, the sample took 598 CPU seconds (dfrtp_2 274 s and ha_1 216 s at ff_n40C_1v95) and 374 tests passed in 243 s. Nothing else ran on the machine during the 8756a2c run.

At 6fc71dd the sample corners are tt_025C_1v80 and ss_n40C_1v60, the sample adds xor2_1, and dfrtp_2 is written at both corners. The sample took 812 CPU seconds (dfrtp_2 325 s, ha_1 187 s at tt_025C_1v80) on benches sized by the cell, and 562 tests passed in 202 s on two test workers, with the long ngspice runs collected last. Nothing else ran on the machine. The run of 0f953a8 on another fresh clone, before the tests' ngspice runs were held to one thread and the long tests collected last, took 63 s, 476 s, 421 s and 46 s, 1027 s in all.

At 6a557fc `make paths` joined CI. It mapped the datapath, chose eight setup paths at each sample corner and ran 17 reduced decks of 128 to 242 devices. The 16 correlated decks took 91.6 ngspice CPU seconds (reports/paths.md), and one more deck at tt_025C_1v80 glitched, so a ninth path took its place, and 724 tests passed in 187 s. A `make flight` run used the other six cores during the whole CI run. At 1a6591c each corner also correlates a path through each cell of the netlist that the first eight do not cross (inv_1 and or2_1), so 20 correlated decks took 124.5 ngspice CPU seconds and one more was called glitched (falsely, row V10 of doc/design_review.rst), and 732 tests passed in 216 s. Another CI run that was stopped in its first minute shared the two cores at the start of the 1a6591c run, and nothing else ran after it. The run of 456ed80 changed only documents and gave the same path figures, with 141.0 CPU seconds for the decks, while a test of six seconds ran on two of the other cores. Install and tests took 328 s there, over their 5 minutes, which the row `ixcor:budget:install-tests` in signoff/pending holds. At 68c2545 the second-crossing check compares the last crossing with the first (row V10), no deck glitched, and the 20 correlated decks took 117.9 ngspice CPU seconds (reports/paths.md). 744 tests passed in 201 s, and nothing else ran on the machine.

At bf86915 `make paths` correlates hold paths beside the setup paths, eight of each kind at each sample corner and the two setup cover paths, and runs the first two correlated paths of each kind at each corner again as full-netlist decks of 2566 transistors. The 36 reduced decks took 91.3 ngspice CPU seconds and the 8 full decks 670.8 s (115 s to 135 s for a setup path, 35 s to 53 s for a hold path). The stage took 456 s of its 8 minutes, and 843 tests passed in 188 s. Install and tests took 274 s, within their 5 minutes as at 68c2545 (293 s), so the row `ixcor:budget:install-tests` left signoff/pending. Nothing else ran on the machine.

At d4cbc79 every correlated path at the sample corners is also run as two decks of extracted cells, one with the combined and one with the original models, and OpenSTA checks an SDF round trip at each corner. The 36 reduced decks took 116.3 ngspice CPU seconds, the 72 extracted decks 495.8 s and the 8 full decks 771.8 s (build/paths/paths.md of that run). A deck of the original models spends about 7 s loading its library (doc/design_review.rst, Y9). The path stage took 976 s, over its 8 minutes, which the row `ixcor:budget:path-stage` in signoff/pending holds, and 991 tests passed in 299 s. `make flight-paths` for reports/paths.md ran on the other six cores during the whole of this run, so the stages are slower than on an idle machine. At ef1f149, with nothing else running, the path stage took 605 s (36 reduced decks 95.3 CPU s, 72 extracted decks 319.3 s, 8 full decks 601.3 s), still over its 8 minutes, and 994 tests passed in 235 s. Install and tests took 331 s, over their 5 minutes, which the row `ixcor:budget:install-tests` holds again.

## Bench widths

With dfrtp_2 written at both new sample corners (tt_025C_1v80 and ss_n40C_1v60), `ixcor char --set sample --corner-set sample --jobs 2 --no-cache` under `taskset -c 4,5` took 742 s at commit 3418fb0's engine, which ran every cell on benches of up to eight copies. dfrtp_2 alone took 326 and 374 CPU seconds. One transient steps every copy at the pace of its fastest output, so a wide bench costs a large cell more per load than a narrow one. `tools/bench_width.py CELL tt_025C_1v80 8,4,2,1` (commit f806927, one core each, no cache, while `make flight` used six other cores) runs each arc's first case at three input transitions by eight loads on benches of each width:

| Cell | Transistors | 8 copies (s per load) | 4 copies | 2 copies | 1 copy | Chosen |
|---|---:|---:|---:|---:|---:|---:|
| inv_1 | 2 | 0.040 | 0.030 | 0.033 | 0.037 | 8 |
| xor2_1 | 10 | 0.090 | 0.069 | 0.057 | 0.065 | 2 |
| ha_1 | 14 | 0.157 | 0.118 | 0.095 | 0.093 | 2 |
| dfrtp_2 | 30 | 0.832 | | 0.517 | 0.476 | 1 |

A bench now holds at most 30 of the cell's transistors. That rule picks the cheapest width or one within 3% of it for xor2_1, ha_1 and dfrtp_2, and eight copies of inv_1, which cost a third more than four there but add only a few CPU seconds a corner. fa_1 (28 transistors, one copy) was not run side by side. CPU seconds of runs on different days do not compare: this landing's flight run (0d87549) took 10689 CPU seconds against 10091 at d007212, and xor2_1 took 24% more there on two copies than at d007212 on eight, against 37% less in the side-by-side runs above.

The values move between widths by numerical noise. Against eight copies, the largest movement was 0.87 of the bound that tests/test_accuracy.py holds the integration settings to (the larger of 0.5% and 0.2 ps) on xor2_1, 0.83 on ha_1 and 0.54 on dfrtp_2, but 1.10 and 1.26 of it on inv_1 at two copies and one (1.4 and 3.4 ps). inv_1 stays on eight copies, while the accuracy test runs one copy, so for inv_1 the test does not bound the width's own share of the error.

The same sample run with the new rule took 506 s on two cores (938 CPU seconds, dfrtp_2 175 and 228 s), and with two copies for every cell 475 s (896 CPU seconds), both with other runs on the machine. Both are still over the sample stage's 6 minutes, which the row `ixcor:budget:sample-stage` in signoff/pending holds.
