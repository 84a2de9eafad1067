"""The list of what is not met yet, and the rule that no accuracy gate may stand on it."""

import re
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_.*-]+:[A-Za-z0-9_-]+(?::\S+)?$")
GATE_CHECKS = {"reference", "arcs"}
GATE_WORDS = re.compile(r"median error|kit median|never saw|unseen|timed paths? gate|whole-path gate", re.IGNORECASE)


class PendingError(ValueError):
    pass


def read_pending(path: Path) -> list[tuple[str, str]]:
    """Rows of key and reason; comment and blank lines are passed over, anything else must parse."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: not a row of key and reason: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def gate_rows(rows: list[tuple[str, str]]) -> list[tuple[str, str]]:
    """Rows that would excuse an accuracy gate: kit median, points the fit never saw, timed paths."""
    found = []
    for key, reason in rows:
        check = key.split(":")[1]
        if check in GATE_CHECKS or "gate" in key.lower() or GATE_WORDS.search(reason):
            found.append((key, reason))
    return found
