# ixcor

ixcor shows, cell by cell and path by path, that OpenSTA's numbers for the SkyWater sky130_fd_sc_hd library hold at transistor level. It characterises the kit's cells in ngspice from their transistor netlists and writes Liberty that OpenSTA and Yosys read. Every capacitance, max_capacitance and timing table in that Liberty comes from ixcor's own ngspice runs. The rest is taken from the kit's shipped Liberty of the same corner:

| Taken from the kit | Where it is written |
|---|---|
| cell, pin and pg_pin names, pin directions, functions, clock flags and ff groups | each cell |
| cell areas | each cell |
| units, thresholds, slew derate, nominal and operating conditions, voltage_map | the library header |
| default_max_transition, a limit that also sets where max_capacitance is measured | the library header |
| each input pin's max_transition, a limit of the kit and not a measurement | each input pin |

What is built so far is the characterisation engine and the fifteen cells of the mapping set in configs/cells.toml, with their combinational, rising_edge and clear arcs. The two registers, dfxtp_1 and dfrtp_2, are characterised from netlists that Magic extracts from the kit's layouts with their capacitance. Cells that lie too far from the kit's tables at a corner are left out of the Liberty written there and listed. Timed path correlation is built for setup and hold paths at the two sample corners: OpenSTA's worst register-to-register paths through a multiply-accumulate of our own are rebuilt as reduced ngspice decks and compared with OpenSTA's arrivals from ixcor's Liberty and from the shipped one, and the first paths of each kind are run again as decks of the whole netlist, to measure what the reduction costs. Each correlated path is also run as two decks of Magic-extracted cells, with the kit's combined and original model libraries, which measure the shipped Liberty on the same paths at all five flight corners, and OpenSTA writes an SDF from ixcor's Liberty and reads it back. Slack with ixcor's own setup and hold, endpoint constraints by bisection, SPEF and current-source models are not built yet, and each stands as an `unbuilt:` row in signoff/pending.

## What it needs

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, in pipe mode (`ngspice -p`) |
| OpenSTA (`sta`) | reading the written Liberty, in the tests and in sign-off, and timing the datapath's paths |
| Yosys | mapping a small design with every written Liberty, and the datapath to the path set |
| Magic 8.3 | `ixcor extract`, the netlists of every mapping cell with capacitance, from the kit's layouts |
| the sky130A kit in `$PDK_ROOT` | transistor netlists, device models (`libs.tech/combined`, and `libs.tech/ngspice` for the path decks of the original models), shipped Liberty headers and, for the path decks, its pin capacitances |
| `signoff` | the project's sign-off command |
| Python 3.11 or newer | ixcor itself, with numpy, scipy, liberty-parser, matplotlib, pycosat and pytest, installed into `.venv` by `make setup` |

The sign-off command `signoff` is a tool this project needs, and it is not part of ixcor. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands on signoff/pending.

## Two commands

On a fresh machine with the tools above, these do all set-up.

```
make lib     # the mapping set at tt_025C_1v80 and ss_n40C_1v60, into lib/
make test    # the fixed sample afresh into build/lib/, then every test
```

`make lib` is the main job. It characterises the fifteen cells of the mapping set in configs/cells.toml and writes lib/ixcor_tt_025C_1v80.lib and lib/ixcor_ss_n40C_1v60.lib, which are committed. These two sample corners are the flight corners whose written libraries hold both registers. The libraries of the other three flight corners are written by `make flight` into build/ only. `make test` characterises only the fixed sample and then runs every test.

A cell whose own median error against the kit's tables is over its group's bound at a corner (25% for a plain netlist, 10% for an extracted register) is left out of the Liberty written there. configs/left_out.toml lists those cells with their errors, and its `[bounds]` table records the bounds and the extracted cells it was made for. `ixcor char` refuses a list made for other extracted cells. `make flight` writes the file with `ixcor corners --left-out`, from candidate libraries that hold every cell, and `ixcor char --left-out` reads it. Each left-out cell stands in signoff/pending with its error, and tests/test_pending.py holds the list and those rows to each other. Because of them the sign-off verdict of the sample and of the flight run is `SIGNOFF OPEN`, not `SIGNOFF PASS`.

The sample of inv_1, buf_1, nand2_1, xor2_1, ha_1 and dfrtp_2 holds a single-stage inverting cell, a buffer, the two-input NAND that ABC needs beside them to map a design with the sample alone, a pin pair with both senses (xor2_1), a cell with two outputs whose SUM comes from an OAI21 stage, and a register with its clock and clear arcs. configs/left_out.toml leaves ha_1 out at ss_n40C_1v60, so two-output arcs are rebuilt at tt_025C_1v80 only, while xor2_1 carries both senses and dfrtp_2 its register arcs at both sample corners. `make sample` writes it to build/lib/CORNER/ixcor_sample_CORNER.lib, and `make lib` writes its committed counterpart to lib/sample/ from the same cache as the mapping set. `ixcor char` prints a line as each cell and corner job ends, with its transients and ngspice CPU seconds. A wrong cell, corner or config name stops it with one line before anything is simulated. The first lines of each Liberty give the command and the source commit it was built from. `make signoff` builds the sample and runs `signoff run signoff/sample.toml`, which judges the committed mapping-set Liberty and compares the fresh sample with lib/sample/. `make flight` characterises the mapping set at all five flight corners into build/flight/, with the cache in build/cache. It measures every cell's error in candidate libraries that hold every cell, with `signoff run signoff/candidates.toml --only reference`, and writes configs/left_out.toml from them. It then writes the libraries without the cells that miss into build/flight/written/, from the same cache, and judges them with signoff/flight.toml. It also characterises the registers from the kit's plain netlists, for their errors beside the extracted ones, and writes reports/flight.md. `make paths` runs the timed path correlation below with the committed libraries. CI runs `bash .ci/run`, which calls `make sample`, `make test` and `make paths`, then runs `signoff run signoff/sample.toml` whole and prints signoff/pending.

## How a cell is characterised

`ixcor char` runs one job per cell and corner on a pool of workers. Before the first job it writes a device model library trimmed to the devices the cells call (sky130_fd_pr__nfet_01v8, pfet_01v8_hvt and, in the registers, special_nfet_01v8) from the kit's libs.tech/combined files into build/models/. It has the kit's sections and loads in about 0.1 s of CPU instead of about 5 s (reports/benchmark.md gives the runs), and tests/test_trim.py shows that it prints the same digits as the full library at tt, ss and ff.

Each job keeps one ngspice session for each bench size it uses (1, 2, 4 or 8 copies of the cell on shared input sources, each copy with its own output load). A bench holds at most 30 of the cell's transistors, so inv_1 runs up to eight copies, xor2_1 and ha_1 two, and the registers one. One transient steps every copy at the pace of its fastest output, so a wide bench costs a large cell more CPU per load than a narrow one, while a small cell gains from spreading each transient's fixed cost (reports/benchmark.md). A session first receives the commands of the kit's ngspice init (libs.tech/combined/spinit, which selects the `hsa` compatibility mode for BSIM's `nf` and `W`), and fails if ngspice still notes that no compatibility mode is selected. It then receives `alter`, `tran` and `meas` commands for every run. Integration is trapezoidal with reltol 5e-4 and a 200 ps maximum step. tests/test_accuracy.py holds these settings to within 0.5% or 0.2 ps of gear at reltol 1e-6 with a 0.2 ps step, at three points each of xnor2_1 at ff_n40C_1v95 and dfxtp_1 from its extracted netlist at ss_100C_1v60, one copy a transient (the worst at 0.79 of that bound on xnor2_1 and 0.51 on the extracted dfxtp_1, by `pytest -s -p no:xdist tests/test_accuracy.py` at f806927). The sign-off command's arcs check judges dfrtp_2's clear arc against ngspice at its own 5% or 2 ps wherever dfrtp_2 is written, which is now only in `make flight`. Thresholds, slew derate and units are read from the shipped Liberty header of the same corner, and an input transition `s` becomes a straight ramp whose full swing takes `s` times the derate over the slew thresholds' span (s/0.6 with the kit's 20/80 thresholds).

| Step | What is simulated |
|---|---|
| max_capacitance | a ladder of eight loads from 0.5 to 50 fF at the largest input transition, then a ladder from the guess divided by 1.25 to the guess times 1.25, moved for up to three tries until it brackets the header's default_max_transition. The least load over every case and edge at which the output slew reaches that limit is written. The first ladder settles for 2 ns plus four times the limit after each edge, and a bench whose output has not settled runs again with that window doubled, at most twice, because the top load of a weak cell can be far past the limit (nor4_1 A at ss_n40C_1v60 needs 9.5 ns) |
| screening | every case at the grid's four corners and centre, where a case is a side state run with either input edge first. Cases are taken greedily until, at each of those points, a taken case comes within the larger of 0.1% and 0.05 ps of the slowest delay and slew |
| tables | an 8 by 8 geometric grid, 5 ps to 1.5 ns by 0.5 fF to max_capacitance, with the greatest value over the chosen cases at each point |
| centre checks | the centre of every grid cell against a fresh run. Where bilinear interpolation misses by more than the larger of 2.5% and 1 ps, index values are inserted on the axis whose curvature explains the miss, for at most three rounds |
| pin capacitance | charge drawn between the slew thresholds of a 100 ps input ramp, over the voltage between them, for rise and fall, output at 0.5 fF, the greatest over the pin's side states |

Running each side state with either input edge first matters where an internal node floats before the edge. In a21oi_1 with A2 high and B1 low, node a_113_297 sits between two off pfets while A1 is high, and a falling A1 raises Y more slowly when that node has settled from the DC operating point than right after a rising A1. The screening margin drops a case only where another carried case comes within 0.1% or 0.05 ps of it at all five points. On a21oi_1, ha_1, xnor2_1, maj3_1, fa_1 and dfrtp_2 at ss_100C_1v60 it changed no table point by more than 0.43% (fa_1) and saved up to 35% of the transients (dfrtp_2), by the comparison runs that reports/benchmark.md describes.

Registers get their clock-to-output arc (rising_edge), measured one clock cycle after the opposite value was stored. dfrtp_2 also gets its RESET_B clear arc (timing_type clear, positive_unate, cell_fall and fall_transition only). A clock edge first stores a 1, CLK and D are then set to one of their four combinations, and RESET_B falls with the table's input transition. The table takes the slowest combination at each point, as for side states. A second output that a run does not measure (ha_1 and fa_1) carries 0.5 fF.

An output counts as settled within 1% of its rail, and a run whose output is not settled before an edge or at the end of its window fails. A pin pair whose side states give both senses (xnor2_1, xor2_1, the SUM outputs of ha_1 and fa_1) is written as a positive_unate and a negative_unate timing group, each from its own side states. An arc that still misses after three rounds is left out with its cell and reported with its error. A run whose measurement is missing or not a number, or where ngspice reports an error, fails the job and keeps its deck and log in build/runs/.

The cache in build/cache holds raw ngspice output only, keyed by a hash of the commands sent, the deck, every model file it includes, ngspice's version and the init commands. Every measurement and table is recomputed from that output on each run.

## Registers from extracted netlists

The kit's plain netlists carry no parasitics, not even junction areas, while the kit's register tables were made from netlists that had them, so the plain-netlist registers lie 35% to 40% from the kit's tables at ss_100C_1v60. `ixcor extract` (`make extract`, which runs `ixcor extract --set mapping`) runs Magic 8.3 in batch mode with the kit's rcfile and tcl/extract.tcl on a copy of each mapping cell's .mag file and writes build/extracted/CELL.spice. The characterisation takes only the registers from these netlists. The path decks of extracted cells take every cell from them. It extracts capacitance only, coupling included, with `ext2spice scale off` (scale on would write `.option scale=5m`, which overrides the models' own scale), `cthresh 0`, `merge none` and `subcircuit top on`. dfxtp_1 gains 80 capacitors (11.54 fF) and dfrtp_2 96 (15.28 fF).

Magic writes the capacitor lines in a new order on every run, and the netlist's hash keys the ngspice cache. The lines are therefore sorted, zero capacitors dropped and every element renumbered before the file is written, and two extractions give the same bytes (tests/test_extract.py). The extracted devices must equal the plain netlist's in model, W, L, multipliers, gate, body and the unordered drain and source nets, and the ports must keep the kit's order. The file's second line holds the SHA-256 of the .mag file and of the Tcl script. `ixcor char` and `ixcor path` refuse a netlist that `ixcor extract` did not write, one extracted from another layout or script, one without capacitance and one whose devices differ.

configs/cells.toml names the extracted cells, and every run (`make sample`, `make lib`, `make flight`) includes their extracted netlists in the benches in place of the kit's. The sign-off configurations name the same files with `[[cell]] extracted`, so the sign-off command simulates what ixcor simulated and judges the registers as a separate group against the 10% extracted bound, while the other cells stay in the plain group against 25%.

`make study` characterises both registers at ss_100C_1v60 and ff_n40C_1v95, the sample corners of that time, in seven variants and writes reports/extraction.md (`make study` at 532201d, 4524 CPU s). The variants are the plain netlist, C only, R and C (`extresist tolerance 10`), C without the kit's `ngbehavior=hsa`, C with the kit's older libs.tech/ngspice models, and C at the neighbouring sections sf and fs. The libs.tech/ngspice variant holds dfxtp_1 only, because dfrtp_2's DC start at ff_n40C_1v95 needs gmin stepping with those models. The characterisation refuses a stepping that failed and passes one that converged (doc/design_review.rst, Y8), and which of the two that run met was not recorded.

| Variant | ss_100C_1v60 (%) | ff_n40C_1v95 (%) |
|---|---:|---:|
| plain netlist (25% bound) | 35.89 | 14.76 |
| C only | 11.95 | 13.16 |
| R and C | 11.78 | 16.76 |
| C, without `hsa` | 11.96 | 13.27 |
| C, libs.tech/ngspice models (dfxtp_1 only) | 4.07 | 5.81 |
| C, section sf | 31.87 | 47.22 |
| C, section fs | 30.00 | 22.06 |

The figures are the sign-off command's medians over both registers. The extracted registers are fast at ss_100C_1v60, where their tables' signed medians lie 2% to 19% below the kit's, and slow at ff_n40C_1v95, 3% to 35% above (rise transitions most). Resistance only slows a register, so it helps a little at ss and hurts at ff, and C only is kept because it lies closest on the worse corner. Without `hsa` the medians move by a tenth of a point, and the neighbouring sections lie much further away. The same dfxtp_1 netlist with the kit's older libs.tech/ngspice models lies 4.07% and 5.81% from the kit's tables, against 11.30% and 16.77% with libs.tech/combined. So most of what remains comes from the model library, not from the extraction. ixcor keeps libs.tech/combined, because the sign-off command simulates with it and its arcs check would then judge tables made from other models.

`make flight` at 0d87549 (a fresh clone with an empty cache, 10689 ngspice CPU seconds over 75 jobs and 41 minutes on six cores) put both extracted registers within 10% at tt_025C_1v80 (dfxtp_1 5.17%, dfrtp_2 4.15%) and ss_n40C_1v60 (5.11% and 8.66%), and dfrtp_2 at ff_100C_1v95 (9.50%). They miss at ss_100C_1v60 (11.29% and 12.35%) and ff_n40C_1v95 (16.77% and 10.27%), and dfxtp_1 at ff_100C_1v95 (15.09%), and those are left out and listed. The sample corners therefore moved from ss_100C_1v60 and ff_n40C_1v95 to tt_025C_1v80 and ss_n40C_1v60, whose libraries hold both registers, and the extremes stay in the flight run. `make flight` at 2d0c849, on a fresh clone with an empty cache and six cores while CI ran on the other two, gave the same medians and the same left-out cells in 9963 ngspice CPU seconds. reports/flight.md, from that run, gives every register's median at every corner, plain and extracted side by side.

## Timed path correlation

`ixcor path` (`make paths`) maps designs/mac.v, a 6 by 6 multiply-accumulate with registered operands and product (dfxtp_1) and a 16-bit accumulator (dfrtp_2), once to the path set. The path set is the mapping set less the cells left out at either sample corner (inv_1, buf_1, nand2_1, nor2_1, or2_1, xor2_1, xnor2_1, a21oi_1, o21ai_0, dfxtp_1 and dfrtp_2 today), and a register left out at a sample corner stops the command with one line before Yosys runs. At each sample corner OpenSTA lists the 120 worst register-to-register setup paths and the 120 worst hold paths (`report_checks -path_delay min`) with the shipped Liberty, at most five an endpoint. ixcor sensitises each kind in order of slack over two frames, with only the launch register clocked, and chooses eight of each, each the worst sensitisable path to an endpoint not yet taken, from new launch registers first. For each cell of the netlist that no chosen setup path runs through, the worst sensitisable setup path through one of its instances is added. Unsensitisable paths are listed in the report with their reasons. Each chosen path is timed again pin for pin with ixcor's committed Liberty and rebuilt as a reduced deck of the netlists its Liberty was made from (the kit's plain netlists, and the registers' extracted ones), with every register set by `.ic` on its storage nodes. A deck whose side input moves more than 10% of the supply, or whose path net crosses its threshold twice, is listed as glitched and another path takes its place. Both kinds' arrivals run from the launch clock's threshold crossing at the register's CLK pin, so a hold path's arrival is mostly the register's CLK to Q. The first two correlated paths of each kind at each corner (`--full 2`, in CI) or every one (`--full all`, in `make flight`) are run again as a deck of the whole netlist, 2566 transistors, with the same assignment and sources, and the report prints the reduced deck's arrival against the full deck's per stage and per path, both decks' device counts and CPU seconds, and the cells the reduced deck replaced on any stage that differs by more than 1%. That difference is measured, not gated, but a full deck whose side input moves more than 10% fails its path. The gate holds every correlated path's whole-path arrival with ixcor's Liberty within 10% of ngspice's reduced deck, with at least five correlated setup paths and five hold paths at each corner, and fails `make paths` otherwise. doc/paths.rst describes the design and its limits.

Every correlated path is also run as two decks of the reduced deck's shape with every cell from its Magic netlist (`ixcor extract`), once with the corner's section of libs.tech/combined and once with the same section of libs.tech/ngspice, the kit's original models, each with the kit's ngspice init beside it. These decks measure the shipped Liberty, which the flight team signs off with: its per-stage and whole-path errors against the plain reduced deck and both extracted decks, with a histogram per corner and deck kind and a verdict per path against 10%, are reported and not gated, because they measure the kit's tables. They also hold OpenSTA's graph-based timing, which gives a pin the worst slew over every arc into it, and path-based timing is not built yet (`unbuilt:paths:path-based`). `make paths` runs them at the two sample corners. The path decks take every cell's netlist as extracted with capacitance only, and refuse one extracted with resistance. `make flight` calls `make flight-paths`, which also runs them at ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 (`--shipped-corners`) on each corner's own worst setup and hold paths of the same netlist, with no timing by ixcor's Liberty there. A path deck may find its operating point by ngspice's own gmin or source stepping, which the deck's result and the report name. A deck whose operating point is not found, or whose launch or held register is away from its state at the launch edge, fails, naming the register. An extracted deck that gives no figure fails the command after the report is written. At each sample corner OpenSTA also writes an SDF of the netlist from ixcor's Liberty (`write_sdf`), reads it back with no error or warning, and times the shipped Liberty's worst setup path with the annotated delays. The check needs that arrival within 1 ps of the Liberty's, every cell arc annotated, and the SDF that OpenSTA writes again from the annotated design equal to the first in every value. ixcor's Liberty gives the two timing groups of a pin pair with both senses (xor2_1, xnor2_1, the sums of ha_1 and fa_1) `when` and `sdf_cond` from their side states, because without them `write_sdf` writes two IOPATHs that the reader cannot tell apart.

reports/paths.md is the report of `make flight-paths JOBS=6` (`ixcor path --jobs 6 --out build/flight/paths --full all --shipped-corners tt_025C_1v80,ss_100C_1v60,ss_n40C_1v60,ff_n40C_1v95,ff_100C_1v95`) on the clean tree of 4d5ef79 on six cores (16.5 minutes, 4652 ngspice CPU seconds: 224 s for the 84 reduced decks, 1122 s for the 168 extracted decks and 3306 s for the 36 full-netlist decks), with every correlated path at the sample corners also run as a full-netlist deck. At each sample corner it correlates ten setup paths (5 to 17 stages) and eight hold paths (2 to 4 stages), and at each of the three other corners eight of each. With ixcor's Liberty the setup paths lie +0.03% to +5.08% from ngspice at tt_025C_1v80 and -1.57% to +5.72% at ss_n40C_1v60, and the hold paths -0.88% to +2.76% and -2.69% to -0.14%. Every reduced deck lies within 15.08 ps (0.69%) of its full-netlist deck over the whole path. The SDF round trip differs by 0.002 ps at tt_025C_1v80 and 0.001 ps at ss_n40C_1v60, with all 734 cell arcs annotated. The shipped Liberty's whole-path errors are these:

| Corner | Kind | Plain reduced deck (%) | Extracted cells, combined models (%) | Extracted cells, original models (%) |
|---|---|---|---|---|
| tt_025C_1v80 | setup | +8.57 to +24.16 | -10.59 to -4.57 | -2.28 to +1.82 |
| tt_025C_1v80 | hold | -2.11 to +3.97 | -6.77 to -2.82 | +0.59 to +4.24 |
| ss_100C_1v60 | setup | +44.58 to +56.42 | +10.72 to +19.85 | -6.13 to -0.11 |
| ss_100C_1v60 | hold | +16.54 to +31.63 | +10.38 to +21.59 | -3.55 to +2.05 |
| ss_n40C_1v60 | setup | +27.24 to +57.50 | -0.16 to +18.79 | -8.68 to -1.98 |
| ss_n40C_1v60 | hold | +8.98 to +26.09 | +1.04 to +19.94 | -8.44 to +0.77 |
| ff_n40C_1v95 | setup | -3.36 to +7.74 | -20.92 to -16.15 | +1.50 to +3.97 |
| ff_n40C_1v95 | hold | -10.54 to -6.34 | -18.43 to -13.12 | +3.32 to +5.64 |
| ff_100C_1v95 | setup | +2.63 to +6.89 | -19.32 to -16.46 | +2.73 to +8.72 |
| ff_100C_1v95 | hold | -9.89 to -5.98 | -18.98 to -12.33 | +4.26 to +6.50 |

Against the extracted decks with the original models, every path at every flight corner lies within 10% (8.72% at most), so what remains against the combined models is the drift between the kit's two model libraries, as the extraction study found for the registers. Every cell of the netlist lies on a correlated setup path at the sample corners, and the netlist holds no buf_1.

## Which figures are checked where

| Figure | Checked by |
|---|---|
| delay and slew tables against fresh ngspice runs, on and between grid points | `signoff run signoff/sample.toml` in CI (two corners); `make flight` (five corners) |
| median error against the kit's shipped tables, at most 25% for the plain netlists and 10% for the extracted registers, for each corner's written library | the same |
| each cell's own median error against the kit's tables, which decides configs/left_out.toml, and the registers' plain and extracted errors side by side | only `make flight`; figures in reports/flight.md |
| the extraction study at ss_100C_1v60 and ff_n40C_1v95 | only `make study`; figures in reports/extraction.md |
| the extracted netlists' devices and ports against the kit's, and their fixed order | tests/test_extract.py, in CI |
| OpenSTA and Yosys reading each Liberty | the same |
| pin capacitance against an AC analysis, rise_capacitance and fall_capacitance each against a deck of their own, max_capacitance against one transient, and a21oi_1 A1 cell_rise against a run from the DC operating point, all at ss_n40C_1v60 | tests/test_second_simulation.py, in CI |
| production integration settings against a tight reference run, within 0.5% or 0.2 ps | tests/test_accuracy.py, in CI |
| the trimmed model library against the kit's full one, the same printed digits at tt, ss and ff | tests/test_trim.py, in CI |
| Yosys mapping a small design with every written Liberty | tests/test_mapping.py, in CI |
| the three other corners (ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95) | only `make flight`; figures in reports/flight.md |
| whole-path arrival of every correlated setup and hold path within 10% of ngspice with ixcor's Liberty, and at least five paths of each kind at each sample corner | `make paths`, in CI; figures in reports/paths.md |
| the reduced deck against the full-netlist deck, per stage and per path, with both decks' device counts and CPU seconds | `make paths` for the first two paths of each kind at each sample corner, and `make flight` for every correlated path; reported, not gated |
| the shipped Liberty's whole-path and per-stage errors on the same paths, against the plain reduced deck and the decks of extracted cells with the combined and the original models, with a verdict per path against 10% | reported by `make paths` at the sample corners and by `make flight-paths` at all five flight corners, not gated; an extracted deck that gives no figure fails the command |
| the SDF from ixcor's Liberty read back with no error or warning, every cell arc annotated, every value written again unchanged and the worst setup path's arrival within 1 ps | `make paths` at both sample corners, in CI; tests/test_sdf.py |
| the side states of an arc slowest first, ngspice's operating-point stepping named, and a launch or held register away from its state | tests/test_side_order.py, test_stepping.py and test_path_deck.py, in CI |
| a one-stage deck against ixcor's delay table and its extracted-original deck against the shipped table at ff_n40C_1v95, a held register that flips, the path set and the one-line stop, sensitisation, OpenSTA's setup and hold reports, the full deck's side-input check, a side input tied in the reduced deck that shows at its stage, and the report's figures against hand calculations | tests/test_path_*.py, test_full_deck.py, test_sensitise.py, test_sta.py and test_paths_report.py, in CI |

## Layout

| Path | Contents |
|---|---|
| src/ixcor/kit.py, corners.py | kit paths, cell netlists and views, corner names |
| src/ixcor/extract/, tcl/extract.tcl | Magic re-extraction of the registers |
| src/ixcor/reports/, study.py | the sign-off report readers, the corner report, the left-out list, the CPU report and the extraction study's report |
| src/ixcor/spice/ | deck templates, ngspice sessions, cache, worker pool |
| src/ixcor/nldm/ | arcs and side states, the bench, tables and characterisation |
| src/ixcor/liberty/ | header reading and the Liberty writer |
| src/ixcor/path/, tcl/map.tcl, tcl/paths.tcl | the path set and mapping, OpenSTA's setup and hold path reports, sensitisation, reduced and full-netlist decks and the gate |
| designs/ | the multiply-accumulate datapath and its SDC |
| configs/cells.toml | cell and corner lists |
| signoff/ | sign-off configurations, their locked limits and the pending list; signoff/study/ holds one configuration for each study variant |
| lib/ | the committed mapping-set Liberty at the two sample corners, judged whole in CI, and in lib/sample/ the fixed sample that CI builds afresh and compares |
| reports/ | short committed reports, each naming its run |
| doc/ | design notes, and doc/design_review.rst, the table of review findings and the test or run that covers each |
| tests/ | unit tests, tests/cases (inputs written here), tests/fixtures (files from elsewhere) |

All packages named in the specification (numpy, scipy, liberty-parser, matplotlib, pytest) are served by the package registry and used as they are. The tests also use pytest-xdist, which runs them on every core, and path sensitisation uses the SAT solver pycosat.
