from pathlib import Path

import pytest

from railda.kit import read_metal_facts

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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
    """The default sized design built once into a scratch folder."""
    from railda import design

    folder = tmp_path_factory.mktemp("da")
    result = design.build(ROOT / "designs" / "da.sized.yaml", folder)
    result["folder"] = folder
    return result


def library_cases(miss_prefix):
    """Every library spiral, with a strict expected failure where pending lists it as a miss."""
    from railda.spiral import load_library

    misses = pending_keys()
    cases = []
    for spiral in load_library(LIBRARY):
        key = f"miss:{miss_prefix}_{spiral.name}"
        marks = [pytest.mark.xfail(strict=True, reason=f"listed as {key}")] if key in misses else []
        cases.append(pytest.param(spiral, marks=marks, id=spiral.name))
    return cases
