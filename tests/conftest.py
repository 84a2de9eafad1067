"""Paths to what `make lib` built, for the tests that read it."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


@pytest.fixture
def built_libs() -> list[Path]:
    libs = sorted((BUILD / "lib").glob("*/*.lib"))
    if not libs:
        pytest.fail("no Liberty under build/lib: run `make lib` first")
    return libs
