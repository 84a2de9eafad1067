"""CPU per load of one cell's arcs on benches of each width, and how far the values move between widths.

    python tools/bench_width.py CELL CORNER 8,4,2,1

Each arc's first case is run at three input transitions by eight loads, with no cache, once for each width.
The first width is the one the others are compared with, also as a share of the larger of 0.5% and 0.2 ps,
the bound that tests/test_accuracy.py holds the integration settings to.
"""

import sys
from dataclasses import replace
from pathlib import Path
from tempfile import mkdtemp

from ixcor.kit import Kit
from ixcor.nldm.arcs import cell_arcs
from ixcor.nldm.characterise import Characteriser, Settings
from ixcor.nldm.tables import geometric
from ixcor.spice.cache import Cache
from ixcor.spice.trim import devices, trimmed_library

LOADS = geometric(0.5e-15, 60e-15, 8)
SLEWS = [5e-12, 0.2e-9, 1.5e-9]


def main(cell: str, corner: str, widths: list[int]) -> None:
    kit = Kit()
    folder = Path(mkdtemp(prefix="bench_width."))
    models = trimmed_library(kit.models_lib(), devices(kit.subckt(cell)[1]), folder / "models")
    netlist = (Path("build/extracted") / f"{kit.full_name(cell)}.spice").resolve()
    first = None
    for width in widths:
        # every bench up to this width, and none wider, whatever the cell's size
        settings = replace(Settings(), benches=tuple(size for size in (1, 2, 4, 8) if size <= width),
                           bench_transistors=10**6)
        characteriser = Characteriser.from_kit(kit, cell, corner, folder, Cache(None), settings, models,
                                               netlist=netlist if netlist.exists() else None)
        measured = {}
        for arc in cell_arcs(characteriser.view):
            case = characteriser.cases(arc)[0]
            before = characteriser.bench.cpu_seconds()
            characteriser.measure(arc, case, [(slew, load) for slew in SLEWS for load in LOADS], characteriser.window())
            name = f"{arc.related_pin}-{arc.output} {arc.timing_sense} {arc.timing_type}"
            measured[name] = (characteriser.bench.cpu_seconds() - before, characteriser.points[(id(arc), case)])
        characteriser.bench.close()

        for name, (cpu, store) in measured.items():
            moved = ""
            if first:
                reference = first[name][1]
                worst = max(abs(store[point][key] - reference[point][key]) for point in store for key in store[point])
                share = max(abs(store[point][key] - reference[point][key])
                            / max(0.005 * abs(reference[point][key]), 0.2e-12)
                            for point in store for key in store[point])
                moved = f", values move by at most {worst * 1e12:.3f} ps and {share:.2f} of 0.5% or 0.2 ps"
            print(f"{width} copies, {name}: {cpu:.2f} CPU s, {cpu / len(store):.3f} s per load{moved}", flush=True)
        first = first or measured


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], [int(width) for width in sys.argv[3].split(",")])
