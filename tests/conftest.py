"""Paths to the sample that `make sample` built and to the committed Liberty."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


@pytest.fixture
def built_libs() -> list[Path]:
    libs = sorted((BUILD / "lib").glob("*/*.lib"))
    if not libs:
        pytest.fail("no Liberty under build/lib: run `make sample` first")
    return libs


@pytest.fixture
def committed_libs() -> list[Path]:
    libs = sorted((ROOT / "lib").glob("ixcor_*.lib"))
    if not libs:
        pytest.fail("no lib/ixcor_*.lib: run `make lib` and commit what it writes")
    return libs


def pytest_collection_modifyitems(items):
    # the long runs go last, where a test worker that has run out of tests takes half of those left to another
    items.sort(key=lambda item: item.get_closest_marker("long") is not None)
