"""Written dlxtp_1 tables against the kit's shipped tt tables, median relative error per arc
class (delay, transition, setup, hold, min_pulse_width, and leakage per `when` state): at
most 25 % on the plain netlist, at most 10 % on Magic's extraction with parasitic C (the
kind of netlist the kit's tables were made on); a histogram PNG per class and netlist in
build/test/hist/."""
import pytest

from bulty.char.cells import spec
from bulty.char.reference import reference
from bulty.char.vskit import compare, histogram_png, histograms
from bulty.gates import MEDIAN_EXTRACTED, MEDIAN_PLAIN

from conftest import BUILD, CELL, CORNER

CLASSES = [
    "D->Q combinational delay",
    "D->Q combinational transition",
    "GATE->Q rising_edge delay",
    "GATE->Q rising_edge transition",
    "GATE->D setup_falling",
    "GATE->D hold_falling",
    "GATE->GATE min_pulse_width",
    "leakage",
]
# points compared per class: 7x7 delay tables (two each), the kit's 3x3 constraint grids
# (two tables), its 3-point pulse-width axis, its 6 leakage states
POINTS = {c: 98 for c in CLASSES[:4]} | {c: 18 for c in CLASSES[4:6]} | {
    "GATE->GATE min_pulse_width": 3, "leakage": 6}
# rows of UNMET.md: the only tests allowed to xfail
UNMET = {
    "GATE->Q rising_edge delay": "UNMET.md: GATE->Q delay median error vs kit (plain netlist)",
    "leakage": "UNMET.md: leakage median error vs kit (plain netlist)",
}
UNMET_EXTRACTED = {
    "leakage": "UNMET.md: leakage median error vs kit (extracted netlist)",
}


def _classes(kit, lib, netlist: str, bound: float):
    """Errors per arc class of ``lib`` against the kit's tables, histograms in hist/<netlist>/."""
    got = compare(lib, reference(kit, CORNER), spec(CELL))
    histograms(got, BUILD / "hist" / netlist, bound)
    return got


@pytest.fixture(scope="module")
def classes(kit, char_lib):
    return _classes(kit, char_lib, "plain", MEDIAN_PLAIN)


@pytest.fixture(scope="module")
def classes_extracted(kit, char_extracted_lib):
    return _classes(kit, char_extracted_lib, "extracted", MEDIAN_EXTRACTED)


@pytest.mark.parametrize("name", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=UNMET[c])) if c in UNMET else c
    for c in CLASSES])
def test_median_error_against_kit_tables(classes, name):
    c = classes[name]
    assert len(c.errors) == POINTS[name], f"{name}: {len(c.errors)} points compared"
    assert c.ok(MEDIAN_PLAIN), (
        f"{name}: median |error| against the kit's tables {c.median_abs:.1%} > {MEDIAN_PLAIN:.0%}")


@pytest.mark.parametrize("name", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=UNMET_EXTRACTED[c])) if c in UNMET_EXTRACTED else c
    for c in CLASSES])
def test_extracted_netlist_median_error_against_kit_tables_within_10pct(classes_extracted, name):
    c = classes_extracted[name]
    assert len(c.errors) == POINTS[name], f"{name}: {len(c.errors)} points compared"
    assert c.ok(MEDIAN_EXTRACTED), (
        f"{name} (extracted netlist): median |error| against the kit's tables "
        f"{c.median_abs:.1%} > {MEDIAN_EXTRACTED:.0%}")


def test_parasitics_close_the_gap_to_the_kit_on_gate_to_q(classes, classes_extracted):
    """The plain netlist's GATE->Q delays fall below the kit's (no junction or wiring C:
    the gap shrinks only where the output load dominates); the extracted netlist's error
    is less than half as large: the UNMET row's reason, measured."""
    import numpy as np
    name = "GATE->Q rising_edge delay"
    plain, ext = classes[name], classes_extracted[name]
    assert np.median(plain.errors) < -MEDIAN_PLAIN / 2, np.median(plain.errors)
    assert ext.median_abs < plain.median_abs / 2, (ext.median_abs, plain.median_abs)


@pytest.mark.parametrize("netlist", ["plain", "extracted"])
def test_every_arc_class_is_compared_and_has_a_histogram(classes, classes_extracted, netlist):
    got = classes if netlist == "plain" else classes_extracted
    assert sorted(got) == sorted(CLASSES)
    for name in CLASSES:
        png = histogram_png(BUILD / "hist" / netlist, name)
        assert png.exists() and png.stat().st_size > 1000, png


def test_opensta_reads_the_extracted_liberty_without_warning(char_extracted_lib, tmp_path):
    import subprocess
    from bulty.signoff.borrow import problems
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {char_extracted_lib}\n"
                      f"puts \"CELLS [llength [get_lib_cells */{CELL}]]\"\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "CELLS 1" in log, log
    assert problems(log) == [], log


def test_leakage_miss_is_not_a_parasitic_effect(classes, classes_extracted):
    """The leakage row's measured reason: the extracted netlist (junction areas and
    perimeters, wiring C) reads within 3 points of the plain one in every state, so the
    gap to the kit is not the netlist's; the states storing 0 read high and those storing
    1 low against the kit."""
    import numpy as np
    plain, ext = classes["leakage"], classes_extracted["leakage"]
    assert plain.points == ext.points
    assert np.max(np.abs(np.subtract(plain.errors, ext.errors))) < 0.03
    by = dict(zip(plain.points, plain.errors))
    zeros = [e for w, e in by.items() if w.endswith("!Q")]
    ones = [e for w, e in by.items() if not w.endswith("!Q")]
    assert min(zeros) > 0.25 and max(ones) < 0.0, by
