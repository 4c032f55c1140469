from conftest import ROOT

CASES = '''
import sys
sys.path.insert(0, {tests!r})

from conftest import expect_figure, miss_mark

LISTED = miss_mark("miss:example")


@LISTED
def test_geometry_crash():
    raise ValueError("turns must lie on the half-turn grid")


@LISTED
def test_missing_figure():
    {{}}["spiral_t1p5.wiring_fF"]


@LISTED
def test_other_assertion():
    assert 1 == 2


@LISTED
def test_listed_figure_outside():
    expect_figure(False, "Wheeler 16.7% below Greenhouse")


@LISTED
def test_listed_figure_met():
    expect_figure(True, "")
'''


def test_only_the_listed_figure_is_an_expected_failure(pytester):
    pytester.makepyfile(test_cases=CASES.format(tests=str(ROOT / "tests")))
    result = pytester.runpytest_subprocess("-p", "no:cacheprovider", "-rA")
    result.assert_outcomes(failed=4, xfailed=1)
    result.stdout.fnmatch_lines(["XFAIL*test_listed_figure_outside*"])
    result.stdout.fnmatch_lines(["FAILED*test_listed_figure_met*XPASS(strict)*"])
