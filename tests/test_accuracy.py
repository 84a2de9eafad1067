"""Production integration settings against a tight reference run of the same benches."""

import pytest

from ixcor.extract import extract
from ixcor.kit import Kit
from ixcor.nldm.arcs import cell_arcs
from ixcor.nldm.characterise import Characteriser, QUANTITIES, Settings
from ixcor.spice.cache import Cache
from ixcor.spice.trim import devices, trimmed_library

PS = 1e-12
FF = 1e-15

# within 0.5% or 0.2 ps, whichever is larger
BOUND_PCT = 0.5
BOUND_PS = 0.2

REFERENCE = Settings(method="gear", reltol=1e-6, max_step=0.2 * PS)

# (input_net_transition, total_output_net_capacitance): the grid's first corner, a far corner, and the slowest
# input into the least load, where step control sees least of the output's charge
POINTS = [(5 * PS, 0.5 * FF), (1500 * PS, 60 * FF), (1500 * PS, 0.5 * FF)]


def share_of_bound(value: float, reference: float) -> float:
    """The error as a share of the larger of 0.5% and 0.2 ps; above 1 misses."""
    return abs(value - reference) / max(BOUND_PCT / 100 * abs(reference), BOUND_PS * PS)


def test_share_of_bound_just_inside_and_just_past():
    assert share_of_bound(100.49 * PS, 100 * PS) < 1 < share_of_bound(100.51 * PS, 100 * PS)
    assert share_of_bound(10.19 * PS, 10 * PS) < 1 < share_of_bound(10.21 * PS, 10 * PS)
    assert share_of_bound(9.81 * PS, 10 * PS) < 1 < share_of_bound(9.79 * PS, 10 * PS)


def measured(cell: str, corner: str, settings: Settings, folder, points, netlist=None):
    """Every quantity at the points for each arc's first case, on benches of one copy."""
    kit = Kit()
    models = trimmed_library(kit.models_lib(), devices(kit.subckt(cell)[1]), folder / "models")
    characteriser = Characteriser.from_kit(kit, cell, corner, folder, Cache(None), settings, models, netlist=netlist)
    values = {}
    try:
        for arc in cell_arcs(characteriser.view):
            case = characteriser.cases(arc)[0]
            characteriser.measure(arc, case, points, characteriser.window())
            store = characteriser.points[(id(arc), case)]
            for point in points:
                for name, value in store[point].items():
                    values[(arc.related_pin, arc.timing_sense, arc.timing_type, point, name)] = value
    finally:
        characteriser.bench.close()
    return values


# the register as it is characterised, from its Magic netlist; one test a point, so the test workers share them
@pytest.mark.long
@pytest.mark.parametrize("point", POINTS, ids=["first", "far", "slow_input"])
@pytest.mark.parametrize("cell, corner, extracted", [("xnor2_1", "ff_n40C_1v95", False),
                                                     ("dfxtp_1", "ss_100C_1v60", True)])
def test_production_settings_against_the_tight_reference(cell, corner, extracted, point, tmp_path):
    netlist = extract(Kit(), cell, tmp_path / "extracted") if extracted else None
    production = measured(cell, corner, Settings(), tmp_path / "production", [point], netlist)
    reference = measured(cell, corner, REFERENCE, tmp_path / "reference", [point], netlist)
    assert production.keys() == reference.keys() and production

    shares = {key: share_of_bound(production[key], reference[key]) for key in reference}
    worst = max(shares, key=shares.get)
    print(f"{cell} {corner}: worst {shares[worst]:.2f} of the bound at {worst}, "
          f"{production[worst] / PS:.3f} ps against {reference[worst] / PS:.3f} ps")
    assert shares[worst] <= 1, f"{worst}: {production[worst]:.4g} s against {reference[worst]:.4g} s"
    assert {key[-1] for key in reference} == set(QUANTITIES)
