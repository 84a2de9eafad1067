"""Corner names, model sections, supply and temperature."""

import re
from dataclasses import dataclass

FLIGHT = ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]
SAMPLE = ["tt_025C_1v80", "ss_n40C_1v60"]

NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner(name: str) -> Corner:
    """The model section, supply and temperature that a shipped corner name states."""
    match = NAME.match(name)
    if not match:
        raise CornerError(f"not a corner name of the form ss_100C_1v60: {name!r}")
    process, minus, temp, volts, hundredths = match.groups()
    temp_c = -float(temp) if minus else float(temp)
    vdd = float(f"{volts}.{hundredths}")
    return Corner(name, process, vdd, temp_c)
