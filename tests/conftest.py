from pathlib import Path

import pytest

from railda.kit import read_metal_facts

pytest_plugins = ["pytester"]

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the plain cell's sized design, which the cases of plain-cell behaviour build and read
PLAIN_SIZED = CASES / "plain.sized.yaml"
LIBRARY = ROOT / "designs" / "spirals.yaml"


@pytest.fixture(scope="session")
def facts():
    return read_metal_facts()


def pending_keys():
    """Keys of signoff/pending, for cases that stand as listed misses."""
    from railda.report import pending_keys as read_keys

    return read_keys(ROOT / "signoff" / "pending")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The plain cell's sized design built once into a scratch folder."""
    from railda import design

    folder = tmp_path_factory.mktemp("da")
    result = design.build(PLAIN_SIZED, folder)
    result["folder"] = folder
    return result


@pytest.fixture(scope="session")
def drawn_ladder(built):
    """The default design's esd_ladder drawn by Magic from the build's Tcl."""
    from railda.layout.ladder import draw

    return draw(built["folder"] / "esd_ladder.tcl")


class FigureMiss(AssertionError):
    """A listed figure outside its limit."""


def expect_figure(condition, message):
    if not condition:
        raise FigureMiss(message)


def miss_mark(key):
    """Expected failure of a case listed in pending as `key`.

    Only a FigureMiss counts, so a crash, a missing figure or another assertion in the same
    case still fails.
    """
    return pytest.mark.xfail(strict=True, raises=FigureMiss, reason=f"listed as {key}")


def library_cases(miss_prefix):
    """Every library spiral, marked where pending lists it as a miss."""
    from railda.spiral import load_library

    misses = pending_keys()
    cases = []
    for spiral in load_library(LIBRARY):
        key = f"miss:{miss_prefix}_{spiral.name}"
        marks = [miss_mark(key)] if key in misses else []
        cases.append(pytest.param(spiral, marks=marks, id=spiral.name))
    return cases
