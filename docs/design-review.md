# Review findings and what covers them

Two readings of the plan, both before any code, gave ten findings (R1 to R10) and four cases (S1 to S4). The cases of the second reading were found by reading alone, with nothing simulated. This table names, for each, the test or run that covers it now, or the part that will cover it and its row in signoff/pending. A finding whose part is not built is covered by nothing yet, and says so.

## First reading

| Finding | Covered by | State |
|---|---|---|
| R1. Non-unate arcs written as one group | tests/test_arcs.py (xnor2_1 A gives a positive_unate group with B=1 and a negative_unate group with B=0); the sign-off command's senses check on xnor2_1 in CI | built for Liberty. Sensitising each path stage with the reported sense comes with path correlation (`unbuilt:paths:correlation`) |
| R2. The CI sample could not map the datapath | configs/cells.toml holds the mapping set; tests/test_mapping.py maps a small design with every written Liberty | the first five cells map a small design. The rest of the mapping set is `unbuilt:cells:*` |
| R3. Side inputs that the launch register reaches switch | two-frame sensitisation and the full-netlist deck | not built (`unbuilt:paths:correlation`, `unbuilt:paths:full-netlist`) |
| R4. Stages with two moving inputs | current-source tables over every moving input | not built (`unbuilt:csm:tables`) |
| R5. Miller capacitance counted twice | C_m stamped at both nodes, with a hand-calculation check | not built (`unbuilt:csm:tables`, `unbuilt:faults:dropped-miller`) |
| R6. The swapped-bounds fault could not show as a value | the cache holds raw ngspice output only: tests/test_engine.py shows a changed deck simulated again and a changed derived computation recomputed from cached text | cache built. The capture window and the fault come with constraints (`unbuilt:constraints:dfrtp_2`, `unbuilt:faults:swapped-bounds`) |
| R7. Constraint runs would take hours | persistent sessions, parallel copies in one transient | sessions built and measured in reports/benchmark.md. Constraints not built |
| R8. The Liberty stage was over budget | persistent sessions, side-state screening, a row of loads in one transient | built; the CI stage times are in reports/benchmark.md |
| R9. Sign-off and the planted faults did not fit | sign-off time measured in reports/benchmark.md | sign-off measured. Faults not built (`unbuilt:faults:*`) |
| R10. Constraint tables need points between points | centre checks with index insertion, built for delay and slew tables in src/ixcor/nldm/characterise.py | not built for constraint tables (`unbuilt:constraints:dfrtp_2`) |

## Second reading

| Case | Covered by | State |
|---|---|---|
| S1. Nominal clock-to-Q measured at the pass bound hides a setup error | the rule that the capture window closes at a clock-to-Q measured in its own run, data settled long before the clock and held long after it, independent of both bounds, in the bisection and the dense sweep | not built (`unbuilt:constraints:nominal-clock-to-q`) |
| S2. A hold test passes when Q shows the old value briefly | the rule that a pass also needs Q to keep the expected value, with no second crossing, to the end of the clock cycle, in the bisection and the dense sweep | not built (`unbuilt:constraints:stored-value`) |
| S3. Falling-launch multiplier paths are called unsensitisable | the rule that both decks clock only the launch register and hold every other register at its assigned state, so the other registers' D inputs need not equal their present states | not built (`unbuilt:paths:launch-only-clocking`) |
| S4. Plain-netlist registers may miss the 25% median | the per-cell medians against the shipped tables in reports/flight.md, from `make flight` at commit d5592fc | held for dfxtp_1 at three corners: its own median error is 40.0% at ss_100C_1v60, 36.5% at ss_n40C_1v60 and 25.8% at tt_025C_1v80, and 24.7% and 23.4% at the two ff corners. Every corner's median over the five cells is within 25% (6.9% to 20.7%), so no corner misses. The remedy, characterising dfxtp_1 and dfrtp_2 from Magic-extracted netlists, is `unbuilt:extract:dfxtp_1` and `unbuilt:extract:dfrtp_2` |
