"""Written tables against the kit's shipped tt tables, median relative error per arc class
(delay, transition, setup, hold, min_pulse_width, and leakage per `when` state): at most
25 % on the plain netlist, at most 10 % on Magic's extraction with parasitic C (the kind of
netlist the kit's tables were made on); a histogram PNG per class, cell and netlist in
build/test/hist/<cell>/<netlist>/. dlxtp_1: a fresh run (plain) and a fresh extraction on
the kit's points; sdfxtp_1: the committed sample (plain) and a fresh extraction on the
kit's points."""
import pytest

from bulty.char.cells import spec
from bulty.char.reference import reference
from bulty.char.vskit import compare, histogram_png, histograms
from bulty.gates import MEDIAN_EXTRACTED, MEDIAN_PLAIN

from conftest import BUILD, CELL, CORNER, FF

BOUND = {"plain": MEDIAN_PLAIN, "extracted": MEDIAN_EXTRACTED}

# cell -> its Liberty fixture per netlist, its arc classes, the points compared per class, and
# the rows of UNMET.md (the only tests allowed to xfail) per netlist
CELLS = {
    "dlxtp_1": dict(
        name=CELL, libs={"plain": "char_lib", "extracted": "char_extracted_lib"},
        classes=["D->Q combinational delay", "D->Q combinational transition",
                 "GATE->Q rising_edge delay", "GATE->Q rising_edge transition",
                 "GATE->D setup_falling", "GATE->D hold_falling", "GATE->GATE min_pulse_width", "leakage"],
        # 7x7 delay tables (two each), the kit's 3x3 constraint grids (two tables), its
        # 3-point pulse-width axis, its 6 leakage states
        points={"delay": 98, "transition": 98, "setup": 18, "hold": 18, "min_pulse_width": 3, "leakage": 6},
        unmet={"plain": {
            "GATE->Q rising_edge delay": "UNMET.md: GATE->Q delay median error vs kit (plain netlist)",
            "leakage": "UNMET.md: dlxtp_1 leakage median error vs kit (plain netlist)"},
            "extracted": {"leakage": "UNMET.md: dlxtp_1 leakage median error vs kit (extracted netlist)"}}),
    "sdfxtp_1": dict(
        name=FF, libs={"plain": "ff_lib", "extracted": "ff_extracted_lib"},
        classes=(["CLK->Q rising_edge delay", "CLK->Q rising_edge transition"]
                 + [f"CLK->{p} {k}_rising" for p in ("D", "SCD", "SCE") for k in ("setup", "hold")]
                 + ["CLK->CLK min_pulse_width", "leakage"]),
        # 7x7 delay tables, the kit's 3x3 constraint grids, two 3-point pulse-width axes
        # (CLK high and low), 32 leakage states
        points={"delay": 98, "transition": 98, "setup": 18, "hold": 18, "min_pulse_width": 6, "leakage": 32},
        unmet={"plain": {
            "CLK->Q rising_edge delay": "UNMET.md: sdfxtp_1 CLK->Q delay median error vs kit (plain netlist)",
            "leakage": "UNMET.md: sdfxtp_1 leakage median error vs kit (plain netlist)"},
            "extracted": {"leakage": "UNMET.md: sdfxtp_1 leakage median error vs kit (extracted netlist)"}}),
}


def _kind(name: str) -> str:
    """An arc class's kind: delay, transition, setup, hold, min_pulse_width, leakage."""
    last = name.split()[-1]
    return last.split("_")[0] if last.startswith(("setup", "hold")) else last


_CLASSES: dict[tuple[str, str], dict] = {}


def _classes(request, kit, cell: str, netlist: str):
    """Errors per arc class of the cell's file against the kit's tables (once per test run),
    histograms in hist/<cell>/<netlist>/."""
    if (cell, netlist) not in _CLASSES:
        row = CELLS[cell]
        lib = request.getfixturevalue(row["libs"][netlist])
        got = compare(lib, reference(kit, CORNER), spec(row["name"]))
        histograms(got, BUILD / "hist" / cell / netlist, BOUND[netlist])
        _CLASSES[(cell, netlist)] = got
    return _CLASSES[(cell, netlist)]


@pytest.fixture(scope="module")
def classes(request, kit):
    return _classes(request, kit, "dlxtp_1", "plain")


@pytest.fixture(scope="module")
def classes_extracted(request, kit):
    return _classes(request, kit, "dlxtp_1", "extracted")


CASES = [(cell, netlist, name) for cell, row in CELLS.items() for netlist in BOUND for name in row["classes"]]


@pytest.mark.parametrize("cell, netlist, name", [
    pytest.param(c, n, a, marks=pytest.mark.xfail(strict=True, reason=CELLS[c]["unmet"][n][a]))
    if a in CELLS[c]["unmet"][n] else (c, n, a) for c, n, a in CASES],
    ids=[f"{c} {n} {a}" for c, n, a in CASES])
def test_median_error_against_kit_tables(request, kit, cell, netlist, name):
    """At most 25 % (plain netlist) or 10 % (extracted), every class with all its points."""
    c = _classes(request, kit, cell, netlist)[name]
    want = CELLS[cell]["points"][_kind(name)]
    assert len(c.errors) == want, f"{cell} {name}: {len(c.errors)} points compared, not {want}"
    assert c.ok(BOUND[netlist]), (
        f"{cell} {name} ({netlist} netlist): median |error| against the kit's tables "
        f"{c.median_abs:.1%} > {BOUND[netlist]:.0%}")


@pytest.mark.parametrize("cell, netlist", [(c, n) for c in CELLS for n in BOUND])
def test_every_arc_class_is_compared_and_has_a_histogram(request, kit, cell, netlist):
    got = _classes(request, kit, cell, netlist)
    assert sorted(got) == sorted(CELLS[cell]["classes"])
    for name in CELLS[cell]["classes"]:
        png = histogram_png(BUILD / "hist" / cell / netlist, name)
        assert png.exists() and png.stat().st_size > 1000, png


def test_parasitics_close_the_gap_to_the_kit_on_gate_to_q(classes, classes_extracted):
    """The plain netlist's GATE->Q delays fall below the kit's (no junction or wiring C:
    the gap shrinks only where the output load dominates); the extracted netlist's error
    is less than half as large: the UNMET row's reason, measured."""
    import numpy as np
    name = "GATE->Q rising_edge delay"
    plain, ext = classes[name], classes_extracted[name]
    assert np.median(plain.errors) < -MEDIAN_PLAIN / 2, np.median(plain.errors)
    assert ext.median_abs < plain.median_abs / 2, (ext.median_abs, plain.median_abs)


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
