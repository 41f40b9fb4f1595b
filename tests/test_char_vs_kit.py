"""Written dlxtp_1 tables against the kit's shipped tt tables (plain netlist): median
relative error per arc class at most 25 %, with a histogram PNG per class in build/test/hist/."""
import pytest

from bulty.char.cells import spec
from bulty.char.reference import reference
from bulty.char.vskit import MEDIAN_BOUND_PLAIN, compare, histograms

from conftest import BUILD, CELL, CORNER

CLASSES = [
    "D->Q combinational delay",
    "D->Q combinational transition",
    "GATE->Q rising_edge delay",
    "GATE->Q rising_edge transition",
    "GATE->D setup_falling",
    "GATE->D hold_falling",
]
# rows of UNMET.md: the only tests allowed to xfail
UNMET = {
    "GATE->Q rising_edge delay": "UNMET.md: GATE->Q delay median error vs kit (plain netlist)",
}


@pytest.fixture(scope="module")
def classes(kit, char_lib):
    got = compare(char_lib, reference(kit, CORNER), spec(CELL))
    histograms(got, BUILD / "hist", MEDIAN_BOUND_PLAIN)
    return got


@pytest.mark.parametrize("name", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=UNMET[c])) if c in UNMET else c
    for c in CLASSES])
def test_median_error_against_kit_tables(classes, name):
    c = classes[name]
    assert len(c.errors) >= 18, f"{name}: only {len(c.errors)} points compared"
    assert c.median_abs <= MEDIAN_BOUND_PLAIN, (
        f"{name}: median |error| against the kit's tables {c.median_abs:.1%} > {MEDIAN_BOUND_PLAIN:.0%}")


def test_every_arc_class_is_compared_and_has_a_histogram(classes):
    assert sorted(classes) == sorted(CLASSES)
    for name in CLASSES:
        png = BUILD / "hist" / (name.replace(">", "").replace(" ", "_") + ".png")
        assert png.exists() and png.stat().st_size > 1000, png
