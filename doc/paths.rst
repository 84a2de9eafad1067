Timed path correlation
======================

``ixcor path`` maps the datapath once, lets OpenSTA choose its worst register-to-register setup and hold
paths with the kit's shipped Liberty at each sample corner, times the same paths again pin for pin with
ixcor's committed Liberty, and rebuilds each as a reduced ngspice deck. The first paths of each kind are run
again as a deck of the whole netlist at transistor level, and the difference between the two decks is
printed per stage. The gate holds ixcor's whole-path arrival within 10% of the reduced deck's on every
correlated path, with at least five correlated setup paths and five hold paths at each of tt_025C_1v80 and
ss_n40C_1v60. Each correlated path is also run as two decks of extracted cells, which measure the shipped
Liberty, and at three more flight corners the shipped Liberty's own worst paths are run that way alone. OpenSTA
writes an SDF from ixcor's Liberty at each sample corner and reads it back. ``make paths`` runs it in CI,
``make flight-paths`` at all five flight corners, and reports/paths.md holds a run's figures.

Datapath and mapping
--------------------

designs/mac.v is a 6 by 6 multiply-accumulate. The operands and the 12-bit product sit in dfxtp_1
registers, and the 16-bit accumulator in dfrtp_2 registers on an active-low reset. The product register is
there because of sensitisation. In the same design without it, the multiplier array reconverges on every
adder bit. Of the 387 setup paths that OpenSTA listed at tt_025C_1v80 (25 an endpoint), 35 could be
sensitised with side inputs held over both frames, all into acc[0] to acc[3] and none longer than nine
stages. With it, the worst paths run through the
multiplier into the product register and cannot be sensitised, and the next ones run through the
accumulator's adder and can. designs/mac.sdc sets a 6.7 ns clock, which leaves the worst path 0.07 ns
of slack at ss_n40C_1v60 with the shipped Liberty (the first report of ``make paths`` at 1a6591c). Its clock and input transitions (0.1 ns) and output load
(5 fF) are the ramps and load of the decks.

The path set is the mapping set less every cell left out at either sample corner in configs/left_out.toml,
and the run prints it. A register left out at a sample corner stops ``ixcor path`` with one line before
Yosys runs. tcl/map.tcl maps the design with the shipped tt_025C_1v80 Liberty and every other cell of it
``-dont_use``, renames the cells, and writes Verilog for OpenSTA and JSON for ixcor. ABC aborts when the
path set has no buffer, so buf_1 stays in the set though the netlist holds none.

Choosing the paths
------------------

tcl/paths.tcl runs ``report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers
-data_pins]`` for setup paths and the same with ``-path_delay min`` for hold paths, each with ``-format json``
and again as a text report with six decimals. OpenSTA 3.1.0's JSON has
no rise or fall marks and prints four significant digits, so ixcor takes every number from the text and
checks each against the JSON to the digits each prints. OpenSTA lists the 120 worst paths, at most five an
endpoint, and ixcor takes them in order of slack. A path is chosen when it can be sensitised and its endpoint
is not yet taken. A first pass also asks for a launch register that no chosen path has, and a second pass
fills the count of eight from the paths left. Without the first pass every chosen path at a corner started at
acc[0] and shared its first nine stages, and a copy of ixcor's libraries with the delays of dfxtp_1, inv_1
and or2_1 doubled passed the gate unchanged. An unsensitisable path is kept for the report with its reason.
The chosen paths are then timed with ixcor's Liberty through every pin and edge (``-rise_through`` and
``-fall_through``, ``-unconstrained``, with the path's own ``-path_delay``), and a path that comes back through
other pins or edges fails the run.
Even so, the first choice at each corner ran through no inv_1 or or2_1, because their instances lie off the
worst sensitisable paths. So for each cell of the netlist that no chosen path runs through, OpenSTA lists up to
120 paths through an output of its instances (``-through``), and the worst sensitisable one whose deck does
not glitch is correlated as well, at most three tried a cell. The report names these paths, and any cell of
the netlist that still lies on no correlated path, because the gate would not judge its tables there. This
cover pass runs for setup paths only.

Hold paths are chosen the same way from OpenSTA's min paths, worst hold slack first, ties going to the earlier
arrival. In the MAC they are short: a register's CLK to Q and one to three gates, and in a run of ``ixcor path
--jobs 2 --out /tmp/p2 --full 2`` at 4bc1b99 four of the eight at each corner were an accumulator bit feeding
back to its own D. Their whole-path arrival is measured like that of a setup path, from the launch
clock's threshold crossing at the register's CLK pin, in the deck and in OpenSTA, so it is mostly the
register's CLK to Q. ixcor's registers have no hold time yet, so OpenSTA calls these paths unconstrained with
ixcor's Liberty too. The side states of a hold path run slowest first, as for setup, because ixcor's Liberty
holds one table an arc, made from its slowest side state, and the deck must match what the table claims.

Sensitisation
-------------

Two copies of the combinational netlist, before and after the launch edge, differ only in the launch
register's Q. Every other register holds one state in both frames, primary inputs hold their values, and the
reset input is held inactive. The launch register's D is driven by an ideal source in the deck, so its value
is free. Each path net must take its reported edge, and every side input of a path stage must hold one value
in both frames, taken from the side states of the stage's reported sense. Each cell is encoded by its truth
table and pycosat solves the clauses. Side states run slowest first, and the order is measured: for an arc
with more than one side state of its sense (a21oi_1 and o21ai_0 at B1), the characterisation engine
simulates each at the stage's input slew and load from ixcor's timing, with either input edge first. Round r
lets every stage take any of its first r + 1 side states, and the first round with an assignment is taken.
The assignment is then simulated at logic level over both frames, and any side input that moves fails it.

The reduced deck
----------------

The deck (src/ixcor/spice/templates/path.sp) keeps the launch register, every path cell, every cell with an
input on a path net, and the cells between the launch register's Q and each side input that it reaches, and
each other input of those load cells that it reaches. Without the last, a load cell's input that follows the
launch was tied to a rail and moved, which stopped the run (the hold path ``_489_/CLK -> _510_/D`` at
ss_n40C_1v60, met by ``ixcor path --corners ss_n40C_1v60 --kinds hold --count 30 --full 0`` at 4bc1b99). A net
that no cell in the deck drives is tied to the rail of its value before the launch. Each net a cell in the
deck drives carries a capacitor for the input pins outside the deck, from ixcor's Liberty of the corner, and
the SDC's load where the net is an output port. Cells use the netlists their Liberty came from, the kit's
for the combinational cells and the Magic netlists for the registers.

Every register starts at its state by ``.ic`` on both nodes of its slave latch (named in STORAGE of
src/ixcor/path/deck.py, from the kit's layouts), the launch register at the value before the launch. The
launch register alone is clocked, by one edge at 4.2 ns that launches the path. With its clock low its master
latch follows D, which moves to the new value at 2.2 ns. The held registers' CLK pins are tied low. The first
decks clocked the launch register twice, a first edge at 0.2 ns storing the value before the launch and the
second launching. Before the launch register was set by ``.ic`` too, that first edge had moved paths that were
still settling at the launch edge at ss_n40C_1v60. Once it was set, the first edge only stored the same value
again. In a full deck of a hold path at tt_025C_1v80, ngspice took 1292 Newton iterations and 32 s up to the
launch edge with it, and 614 iterations and 20 s without it (``rusage all`` on a deck of an ``ixcor path`` run at
4bc1b99, kept outside the repository), so it was dropped.

The run fails when a held register is more than 10% of the supply from its state at the launch edge, when a
path net does not move rail to rail between the launch edge and the end, and when a net crosses before the net
that drives it. Arrivals run from the launch clock's input threshold crossing at the register's CLK pin to
each net's output threshold crossing, with the thresholds of the shipped Liberty's header.

Two-frame sensitisation holds every side input at one logic value before and after the launch, but a side
input in the launch register's cone can still glitch, and the path's last stage is then timed from the
glitch. A side input driven by a cell in the deck that moves more than 10% of the supply after the launch
edge, or a path net whose last crossing of its edge after the launch is not its first, marks the deck as
glitched. Its path is listed in the report with the glitch, and another path is chosen in its place in a
further round. A first form of the second check took the net's extremum from its first crossing on, which
starts at the threshold itself, and it called ``_519_/CLK -> _494_/D`` glitched at tt_025C_1v80 with net
``_215_`` "back to 0.9 V" in the CI run of 1a6591c. The same deck at gear, reltol 1e-6 and a 0.2 ps step
falls once, with its largest value after the crossing 0.897 V at the crossing itself.

The shipped Liberty's evidence
------------------------------

The flight team signs off with the shipped Liberty, so each correlated path is timed with it too and run in two
more decks of the reduced deck's shape: the same instances, sources, ``.ic`` lines and measurements, with every
cell from its Magic netlist. One deck (extracted-combined) loads the corner's section of libs.tech/combined, the
other (extracted-original) the same section of libs.tech/ngspice, the kit's original micro-binned models, each
trimmed to the cells' devices and channel lengths and with the kit's ngspice init from its own folder. The
plain reduced deck cannot serve here. Its combinational cells are the kit's plain netlists, which lack even
junction areas, while the shipped tables were made from extracted ones. On ``_508_/CLK -> _525_/D`` the
shipped Liberty lies +21.61% from the plain deck at tt_025C_1v80 and -6.37% and -0.05% from the two extracted
decks (reports/paths.md).

``ixcor extract --set mapping`` (``make extract``) writes every mapping cell's netlist with the registers'
settings: capacitance and coupling, no resistance, and no ``extract no all``, which at review made Magic write
about 10 fF between every pair of nets of inv_1. ``ixcor path`` checks each netlist device by device against the
kit's, as ``ixcor char`` does for the registers. A cell that an extracted deck replaces with a capacitor takes
the shipped Liberty's pin capacitance, because the shipped tables were made from extracted cells. The plain
deck takes ixcor's at the sample corners, as before, and the shipped Liberty's at the other corners, where
ixcor's library lacks cells.

At the sample corners the evidence runs on the gate's own correlated paths. ``--shipped-corners`` adds corners
where it runs alone: there the paths are chosen from the shipped Liberty's worst setup and hold paths as at a
sample corner, with the same count and rounds, on the same netlist, and rebuilt as plain and extracted decks.
Side states are ordered by the characterisation engine at the shipped Liberty's slews and loads, since there is
no timing by ixcor's Liberty there, and there are no cover paths and no full-netlist decks. ``make flight-paths``,
which ``make flight`` calls, runs all five flight corners. The shipped Liberty's errors are reported per stage
and per path against each of the three decks, with a verdict per path against 10% and a histogram of stage delay
errors per corner and deck kind (text in the report, PNG in the run's folder). They are not gated, because they
measure the kit's tables. An extracted deck that gives no figure is listed with its reason and makes the
command's exit status 1 after the report is written.

The shipped Liberty gives every arc of the path cells without ``when``, so for an arc with more than one side
state of its sense (a21oi_1 and o21ai_0 at B1, the sums of fa_1 and ha_1) one table stands for all of them. The
deck takes the slowest side state that the path allows, as ixcor's tables do, and the report names the side
state used and its rank. In ``make flight-paths`` at 4d5ef79 one stage did so, an a21oi_1 B1 stage of a setup
path at ss_n40C_1v60, at its slowest state (``A1=1 A2=0``, first of three).

The operating point of many decks needs ngspice's own dynamic gmin stepping, with either model library. In
reports/paths.md it named 24 of the 84 plain reduced decks, 32 of the 84 extracted-combined decks and 48 of the
84 extracted-original decks, the gate's own decks at the sample corners among them (12 of 36). ngspice tries
dynamic gmin, true gmin, spice3 gmin and source stepping in turn after the direct solution fails, and prints a
note as each starts and ends. A path deck accepts those notes from a closed list (``STEPPING`` in
src/ixcor/spice/session.py, each line copied from a run in tests/cases/stepping), records the steppings in the
deck's result, and the report names them. A failed stepping followed by one that converged is accepted, one
that fails last fails the deck, and any other line about stepping fails it. ngspice's last fallback, a transient
operating point, is not accepted. The gate's reduced decks take the same reading, so a failed stepping followed
by one that converged no longer stops them, as it did before this reading was built. The characterisation keeps
its own reading, in which a failed stepping fails the run and a converged one passes unseen (design review row
Y8). The launch register's Q and every held register's Q are checked at the launch edge, and one that
is more than 10% of the supply from its state fails the deck with the register's name. When the measurements
themselves fail after a clean transient, the register values the batch printed are read first, so a register
that flipped is named rather than a missing crossing.

SDF
---

At each sample corner OpenSTA writes an SDF of the netlist from ixcor's Liberty (``write_sdf -digits 6``), and a
second run reads the netlist, the Liberty, the SDC and the SDF. Any Error or Warning line fails. The run times
the shipped Liberty's worst setup path pin for pin with the annotated delays, and a third without the SDF. The
check needs the two arrivals within 1 ps, every cell arc annotated (``report_annotated_delay``), every
interconnect delay zero, and the SDF that OpenSTA writes again from the annotated design equal to the first in
every value within 1 fs, which finds a wrong value on an arc off the path as well.

ixcor's xor2_1 and xnor2_1 have a positive_unate and a negative_unate timing group between each pin pair, as the
sums of ha_1 and fa_1 do. Without a condition ``write_sdf`` wrote two IOPATHs for such a pair, and OpenSTA's
reader gave both groups the values of the last. On the datapath's worst setup path that moved the arrival by
-64.9 ps at tt_025C_1v80 and -124.0 ps at ss_n40C_1v60, with every arc annotated and no warning (``sdf.round_trip``
on the netlist of ``make paths`` and lib/ of cd79c01, a probe kept outside the repository). So ixcor's
Liberty gives those two groups ``when`` and ``sdf_cond`` from their side states (``!B`` and ``B == 1'b0`` for
xor2_1's A to X positive_unate group), which leaves OpenSTA's timing with the Liberty alone unchanged, and
``make lib`` at b5d7059 wrote lib/ again with the same tables. tests/test_sdf.py holds the round trip through
all four edge pairs of an xor2 and fails it on a copy of the Liberty without the conditions.

The full-netlist deck
---------------------

The full deck (src/ixcor/spice/templates/full.sp) holds every cell of the mapped netlist at transistor level,
with the reduced deck's assignment, sources, ``.ic`` lines and measurements. Only the input ports are tied to
rails, and only the launch register is clocked. The launch register's D pin is driven by the same ideal
source in both decks, so that it launches the assigned edge whatever its own fan-in computes, and its net
carries the pin's Liberty capacitance in both. Every side input of the path that is not an input port is driven
by a cell here, and any that moves more than 10% of the supply from its held value after the launch
edge fails the path with the net's name, as does a path net that crosses its threshold twice. A held
register that leaves its state, or a failed operating point, fails the run.

The difference is the reduced deck's arrival less the full deck's, per stage and per path, in ps and in
percent of the full deck's figure, with the stage delay's difference beside it. It is measured and printed,
not gated. Where a stage's delay differs by more than 1%, the report lists the cells on that stage's nets that
the reduced deck replaced, a load outside the deck by a capacitor and the driver of a tied side input by an
ideal source.

The whole netlist is 2566 transistors. The first full deck, of ``_508_/CLK -> _525_/D`` at ss_n40C_1v60,
took 318 ngspice CPU seconds with ngspice's default matrix solver and 159 s with KLU (a probe script kept
outside the repository, through ixcor's own runner), so both path templates use KLU. ngspice also copies
every bin of a device's binned models for every instance, because the combined models' cards depend on the
instance's width. In an operating-point run of a full deck with the kit's init, that cost 9.3 s of
subcircuit expansion and 1564 MB of memory, and a library trimmed to the bins that the cells' channel length
can select took 4.5 s and 275 MB with the same node voltages to 16 digits (also a probe kept outside the
repository). The path decks load that library, and tests/test_trim.py holds its crossings equal to those of
the library trimmed by device alone. In a run of ``ixcor path --jobs 2 --out /tmp/p2 --full 2`` at 4bc1b99 the
same deck took 139 s. In CI
the full deck runs for the first two correlated paths of each kind at each corner (``--full 2``), and
``make flight`` runs it for every correlated path.

Known limits
------------

- The netlist holds no buf_1, so no path judges its tables. The gate does not fail on a cell it does not
  cross, and a cell is judged by one path alone where only its cover path crosses it.
- A register's D pin in the deck loads less than its Liberty capacitance. In a probe of the deck of
  tests/test_path_deck.py (a script kept outside the repository, on the tree committed as 2f5e958), the
  inverter driving two register D pins took 31.81 ps falling and 47.29 ps rising, 12% and 14% less than
  with a capacitor of their Liberty capacitance in their place (36.22 ps and 55.16 ps).
- The extracted decks load cells outside the deck with the shipped Liberty's pin capacitance, which a review
  probe found -10.0% to +9.5% from what the extracted cells draw with either model library (design review
  row Y6).
- A deck of the original models spends about 7 s of CPU loading its library (row Y9), so the 36 such decks of
  ``make paths`` cost about four minutes of CPU before they simulate.
- The SDF check compares OpenSTA with itself. It shows that the SDF carries what OpenSTA computed from the
  Liberty, not that OpenSTA read the Liberty right, and the SDF has no timing checks yet.
- Hold paths are judged against the slowest side state of each arc, because ixcor's Liberty has one table
  an arc. A hold path through an arc whose other side state is faster (a21oi_1 and o21ai_0 at B1) can be
  faster in the circuit than OpenSTA says with that Liberty, which no deck here measures.
