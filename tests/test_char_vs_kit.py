"""Written tables against the kit's shipped tt tables, median relative error per arc class
(delay, transition, setup, hold, min_pulse_width, pin capacitance, and leakage per `when`
state), with a histogram PNG per class, cell and netlist in build/test/hist/<cell>/<netlist>/.

Every point's error is relative to the kit's value at that point (bulty.char.vskit; a
min_pulse_width point on the one-full-ramp floor in both files is set aside,
tests/test_vskit_points.py). The library of record is characterised on the cell's
extraction (parasitic C, the kind of netlist the kit's tables were made on): every timing
class and the pin capacitances are within 10 % of the kit's (the statement's bound for
extracted netlists), or CI fails, but for the classes that miss there (EXTRACTED_MISSES:
setup and hold classes of every cell, the clock gates' pulse widths), which are left out of
the written file and stand in UNMET.md with their measured medians, as the next test
requires. A written file that leaves classes out is compared through the library with every
class that `bulty char` keeps beside it (``unchecked.lib``), of a fresh run. The
kit's plain subckt is characterised on the kit's points and written as a second library
(the statement's acceptance B, 25 %): a class within the bound is in it; a class that
misses is left out of it and stands in UNMET.md by name with its measured median. Leakage
misses the kit's values on either netlist (UNMET.md gives the measured reason): it is in
no written library, and each leakage row of UNMET.md holds the median measured here.

dlxtp_1: fresh runs (extracted: the full grid rule, at the kit's points by interpolation;
plain: at the kit's points). sdfxtp_1, dlclkp_1 and sdlclkp_4: a fresh run on the extraction
at the kit's points (within 0.1 ps of the committed sample there, tests/test_char_ff.py and
tests/test_char_icg.py), the committed sample for what is written, and a fresh plain run (at
the kit's points; dlclkp_1's with the grid rule, the file fault (a) is planted on)."""
import json
import re
from pathlib import Path

import numpy as np
import pytest

from bulty.char.cells import spec
from bulty.char.reference import read_reference, reference
from bulty.char.vskit import LEAKAGE, PIN_CAP, compare, histogram_png, histograms
from bulty.char.write import dropped_arcs
from bulty.gates import MEDIAN_EXTRACTED, MEDIAN_PLAIN

from conftest import BUILD, CELL, CORNER, FF, ICG, ROOT, SICG, unchecked_of

BOUND = {"plain": MEDIAN_PLAIN, "extracted": MEDIAN_EXTRACTED}
TIMING = "timing classes and pin capacitance"

# cell -> its Liberty and report fixtures per netlist, its arc classes, the points compared per class
CELLS = {
    "dlxtp_1": dict(
        name=CELL, libs={"extracted": "char_lib", "plain": "char_plain_lib"},
        classes=["D->Q combinational delay", "D->Q combinational transition",
                 "GATE->Q rising_edge delay", "GATE->Q rising_edge transition",
                 "GATE->D setup_falling", "GATE->D hold_falling", "GATE->GATE min_pulse_width",
                 PIN_CAP, LEAKAGE],
        # 7x7 delay tables (two each), the kit's 3x3 constraint grids (two tables), its
        # 3-point pulse-width axis, rise and fall of two input pins, its 6 leakage states
        points={"delay": 98, "transition": 98, "setup": 18, "hold": 18, "min_pulse_width": 3,
                PIN_CAP: 4, LEAKAGE: 6}),
    "sdfxtp_1": dict(
        name=FF, libs={"extracted": "ff_lib", "plain": "ff_plain_lib"}, measured={"extracted": "ff_fresh"},
        classes=(["CLK->Q rising_edge delay", "CLK->Q rising_edge transition"]
                 + [f"CLK->{p} {k}_rising" for p in ("D", "SCD", "SCE") for k in ("setup", "hold")]
                 + ["CLK->CLK min_pulse_width", PIN_CAP, LEAKAGE]),
        # 7x7 delay tables, the kit's 3x3 constraint grids, two 3-point pulse-width axes
        # (CLK high and low), rise and fall of four input pins, 32 leakage states
        points={"delay": 98, "transition": 98, "setup": 18, "hold": 18, "min_pulse_width": 6,
                PIN_CAP: 8, LEAKAGE: 32}),
    "dlclkp_1": dict(
        name=ICG, libs={"extracted": "icg_lib", "plain": "icg_plain_lib"},
        measured={"extracted": "icg_fresh"},
        classes=["CLK->GCLK combinational delay", "CLK->GCLK combinational transition",
                 "CLK->GATE setup_rising", "CLK->GATE hold_rising", "CLK->CLK min_pulse_width",
                 PIN_CAP, LEAKAGE],
        # 7x7 delay tables, the kit's 3x3 constraint grids, its 3-point low-pulse axis (it
        # gives no high pulse), rise and fall of two input pins, 6 leakage states
        points={"delay": 98, "transition": 98, "setup": 18, "hold": 18, "min_pulse_width": 3,
                PIN_CAP: 4, LEAKAGE: 6}),
    "sdlclkp_4": dict(
        name=SICG, libs={"extracted": "sicg_lib", "plain": "sicg_plain_lib"}, measured={"extracted": "sicg_fresh"},
        classes=(["CLK->GCLK combinational delay", "CLK->GCLK combinational transition"]
                 + [f"CLK->{p} {k}_rising" for p in ("GATE", "SCE") for k in ("setup", "hold")]
                 + ["CLK->CLK min_pulse_width", PIN_CAP, LEAKAGE]),
        points={"delay": 98, "transition": 98, "setup": 18, "hold": 18, "min_pulse_width": 3,
                PIN_CAP: 6, LEAKAGE: 12}),
}
# classes of the library of record (extracted) that miss the kit's tables: left out of the
# written file and listed in UNMET.md with the median measured here (the test below holds
# both to it); every other class but leakage is held to 10 % by the accuracy gate
EXTRACTED_MISSES = {("dlxtp_1", "GATE->D setup_falling"), ("dlxtp_1", "GATE->D hold_falling"),
                    ("sdfxtp_1", "CLK->D setup_rising"), ("sdfxtp_1", "CLK->D hold_rising"),
                    ("sdfxtp_1", "CLK->SCE hold_rising"),
                    ("dlclkp_1", "CLK->GATE setup_rising"), ("dlclkp_1", "CLK->GATE hold_rising"),
                    ("dlclkp_1", "CLK->CLK min_pulse_width"),
                    ("sdlclkp_4", "CLK->GATE setup_rising"), ("sdlclkp_4", "CLK->GATE hold_rising"),
                    ("sdlclkp_4", "CLK->SCE setup_rising"), ("sdlclkp_4", "CLK->SCE hold_rising"),
                    ("sdlclkp_4", "CLK->CLK min_pulse_width")}
GATED = [(c, n) for c, row in CELLS.items() for n in row["classes"]
         if n != LEAKAGE and (c, n) not in EXTRACTED_MISSES]


def _kind(name: str) -> str:
    """An arc class's kind: delay, transition, setup, hold, min_pulse_width, pin capacitance, leakage."""
    if name in (PIN_CAP, LEAKAGE):
        return name
    last = name.split()[-1]
    return last.split("_")[0] if last.startswith(("setup", "hold")) else last


def _report(lib: Path) -> dict:
    """The report written beside a fresh run (report.json), or the sample's committed one."""
    for p in (lib.parent / "report.json", lib.parent / lib.name.replace(".lib", ".report.json")):
        if p.exists():
            return json.loads(p.read_text())
    raise AssertionError(f"no report beside {lib}")


_CLASSES: dict[tuple[str, str], dict] = {}


def _classes(request, kit, cell: str, netlist: str):
    """Errors per arc class against the kit's tables (once per test run), histograms in
    hist/<cell>/<netlist>/: a fresh run as characterised, before the classes that miss
    were left out (``unchecked.lib``): of the written library's own run (dlxtp_1 on either
    netlist, every plain file), or, for a committed sample, of the fresh run at the kit's
    points (``measured``). Leakage comes from the run's report."""
    if (cell, netlist) not in _CLASSES:
        row = CELLS[cell]
        lib = request.getfixturevalue(row.get("measured", {}).get(netlist) or row["libs"][netlist])
        src = unchecked_of(lib, row["name"])
        got = compare(src, reference(kit, CORNER), spec(row["name"]), leakage=_report(lib)["leakage"])
        histograms(got, BUILD / "hist" / cell / netlist, BOUND[netlist])
        _CLASSES[(cell, netlist)] = got
    return _CLASSES[(cell, netlist)]


def _all_points_compared(cell: str, name: str, c) -> None:
    """Every point of the class compared at the kit's points; a pulse width's points on the
    one-full-ramp floor in both files (set aside: vskit) are counted with them, and at least
    one is measured."""
    n = len(c.errors) + (len(c.set_aside) if _kind(name) == "min_pulse_width" else 0)
    assert n == CELLS[cell]["points"][_kind(name)], f"{cell} {name}: {n} points compared"
    assert c.errors, f"{cell} {name}: no measured point"


def _arc_of(cell: str, name: str) -> str | None:
    """The arc (timing group) of a timing class; None for pin capacitance and leakage."""
    if name in (PIN_CAP, LEAKAGE):
        return None
    return next(a.name for a in spec(cell).arcs if name.startswith(a.name))


def _in_library(lib: Path, cell: str, name: str) -> bool:
    """Whether the written library holds class ``name`` of ``cell``."""
    c = read_reference(lib).cell(cell)
    if name == LEAKAGE:
        return bool(c.groups("leakage_power")) or c.value("cell_leakage_power") is not None
    if name == PIN_CAP:
        return all(p.value("rise_capacitance") is not None for p in c.groups("pin")
                   if p.value("direction") == '"input"' or p.value("direction") == "input")
    arc = next(a for a in spec(cell).arcs if name.startswith(a.name))
    pin = c.group("pin", arc.pin)
    return pin is not None and any(
        t.value("related_pin").strip('"') == arc.related_pin and t.value("timing_type").strip('"') == arc.timing_type
        for t in pin.groups("timing"))


# -- UNMET.md: the rows of classes that miss ----------------------------------------------
def unmet_rows(text: str) -> list[list[str]]:
    """The table rows of UNMET.md, as lists of cells."""
    return [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in text.splitlines()
            if ln.startswith("|") and not ln.startswith("|---") and not ln.startswith("| figure")]


def unmet_median(text: str, cell: str, name: str, netlist: str) -> float | None:
    """The measured median (a fraction) of the UNMET.md row for ``cell``'s class ``name`` on
    ``netlist``: the row whose figure names the cell, the class in backticks and the
    netlist; its 'measured' column starts with the median in %. None: no such row."""
    for r in unmet_rows(text):
        if f"`{cell}`" in r[0] and f"`{name}`" in r[0] and f"{netlist} netlist" in r[0]:
            m = re.match(r"\s*(\d+(?:\.\d+)?) %", r[2])
            assert m, f"UNMET.md: the row for {cell} {name} ({netlist}) gives no median first: {r[2]!r}"
            return float(m.group(1)) / 100
    return None


UNMET = ROOT / "UNMET.md"
CASES = [(cell, netlist, name) for cell, row in CELLS.items() for netlist in BOUND for name in row["classes"]]


@pytest.mark.parametrize("cell, name", GATED, ids=[f"{c} extracted {n}" for c, n in GATED])
def test_library_of_record_every_class_within_10pct_of_the_kit(request, kit, cell, name):
    """The accuracy gate of the library of record: median |error| against the kit's tables at
    most 10 %, every point of the class compared, and the class written."""
    c = _classes(request, kit, cell, "extracted")[name]
    _all_points_compared(cell, name, c)
    assert c.ok(MEDIAN_EXTRACTED), (
        f"{cell} {name} (extracted netlist): median |error| against the kit's tables "
        f"{c.median_abs:.1%} > {MEDIAN_EXTRACTED:.0%}")
    lib = request.getfixturevalue(CELLS[cell]["libs"]["extracted"])
    assert _in_library(lib, CELLS[cell]["name"], name), f"{lib}: {name} is not written"


@pytest.mark.parametrize("cell, netlist, name", CASES, ids=[f"{c} {n} {a}" for c, n, a in CASES])
def test_each_class_is_written_if_within_its_bound_else_left_out_and_listed(request, kit, cell, netlist, name):
    """Acceptance B (plain, 25 %) and the library of record (extracted, 10 %): a class within
    its bound is in the written library (unless its timing group goes with a class that
    misses); one that misses is not, and UNMET.md holds its row with the median measured
    here (to half a point)."""
    c = _classes(request, kit, cell, netlist)[name]
    _all_points_compared(cell, name, c)
    lib = request.getfixturevalue(CELLS[cell]["libs"][netlist])
    written = _in_library(lib, CELLS[cell]["name"], name)
    listed = unmet_median(UNMET.read_text(), cell, name, netlist)
    classes = _classes(request, kit, cell, netlist)
    missing = [n for n, k in classes.items() if not k.ok(BOUND[netlist])]
    if c.ok(BOUND[netlist]):
        assert listed is None, f"UNMET.md lists {cell} {name} ({netlist}), which is within its bound"
        arc = _arc_of(CELLS[cell]["name"], name)
        if arc is not None and arc in dropped_arcs(spec(CELLS[cell]["name"]), missing):
            # its timing group goes with a class that misses (the same group, or a latch's
            # enable arc, through which OpenSTA times D->Q): that class's UNMET row says so
            assert not written, f"{lib}: {name} is written though its timing group goes with {missing}"
            return
        assert written, f"{lib}: {name} is within {BOUND[netlist]:.0%} ({c.median_abs:.1%}) but not written"
    else:
        assert not written, f"{lib}: {name} misses the kit by {c.median_abs:.1%} but is written"
        assert listed is not None, (f"UNMET.md has no row for {cell} `{name}` ({netlist} netlist), "
                                    f"measured {c.median_abs:.1%} > {BOUND[netlist]:.0%}")
        assert abs(listed - c.median_abs) <= 0.005, (
            f"UNMET.md gives {listed:.1%} for {cell} {name} ({netlist}); measured {c.median_abs:.1%}")


def test_the_report_records_the_same_verdicts_as_the_test(request, kit):
    """`bulty char`'s own kit check (report key kit_check) leaves out exactly the classes
    this test finds over the bound, with the same medians."""
    for cell, row in CELLS.items():
        for netlist in BOUND:
            lib = request.getfixturevalue(row["libs"][netlist])
            rep = _report(lib)["kit_check"]
            got = _classes(request, kit, cell, netlist)
            assert rep["netlist"] == netlist and rep["bound"] == BOUND[netlist]
            assert sorted(rep["left_out"]) == sorted(n for n, c in got.items() if not c.ok(BOUND[netlist]))
            for n, c in got.items():
                assert rep["classes"][n]["median_abs"] == pytest.approx(c.median_abs, abs=1e-4), (cell, netlist, n)


@pytest.mark.parametrize("cell, netlist", [(c, n) for c in CELLS for n in BOUND])
def test_every_arc_class_is_compared_and_has_a_histogram(request, kit, cell, netlist):
    got = _classes(request, kit, cell, netlist)
    assert sorted(got) == sorted(CELLS[cell]["classes"])
    for name in CELLS[cell]["classes"]:
        png = histogram_png(BUILD / "hist" / cell / netlist, name)
        assert png.exists() and png.stat().st_size > 1000, png


@pytest.mark.parametrize("cell, name", [("dlxtp_1", "GATE->Q rising_edge delay"),
                                        ("sdfxtp_1", "CLK->Q rising_edge delay")])
def test_parasitics_close_the_gap_to_the_kit_on_clock_to_q(request, kit, cell, name):
    """The plain netlist's clock-to-Q delays fall below the kit's (no junction or wiring C:
    the gap shrinks only where the output load dominates); the extracted netlist's error is
    less than half as large: the measured reason of the plain rows in UNMET.md."""
    plain = _classes(request, kit, cell, "plain")[name]
    ext = _classes(request, kit, cell, "extracted")[name]
    assert np.median(plain.errors) < -MEDIAN_PLAIN / 2, np.median(plain.errors)
    assert ext.median_abs < plain.median_abs / 2, (ext.median_abs, plain.median_abs)


@pytest.mark.parametrize("cell", list(CELLS))
def test_opensta_reads_the_plain_liberty_without_warning(request, cell, tmp_path):
    import subprocess
    from bulty.signoff.borrow import problems
    lib = request.getfixturevalue(CELLS[cell]["libs"]["plain"])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\n"
                      f"puts \"CELLS [llength [get_lib_cells */{CELLS[cell]['name']}]]\"\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "CELLS 1" in log, log
    assert problems(log) == [], log


@pytest.mark.parametrize("cell", list(CELLS))
def test_leakage_miss_is_not_a_parasitic_effect(request, kit, cell):
    """The leakage rows' measured reason: the extracted netlist (junction areas and
    perimeters, wiring C) reads within 4 points of the plain one in every state, so the gap
    to the kit is not the netlist's."""
    plain = _classes(request, kit, cell, "plain")[LEAKAGE]
    ext = _classes(request, kit, cell, "extracted")[LEAKAGE]
    assert plain.points == ext.points
    assert np.max(np.abs(np.subtract(plain.errors, ext.errors))) < 0.04


def test_dlxtp_1_leakage_reads_high_storing_0_and_low_storing_1(request, kit):
    """dlxtp_1's leakage against the kit's: the states storing 0 read high and those storing 1
    low, on both netlists (the kit's values are flat across states, these models' are not)."""
    for netlist in BOUND:
        by = dict(zip(*(lambda c: (c.points, c.errors))(_classes(request, kit, "dlxtp_1", netlist)[LEAKAGE])))
        zeros = [e for w, e in by.items() if w.endswith("!Q")]
        ones = [e for w, e in by.items() if not w.endswith("!Q")]
        assert min(zeros) > 0.25 and max(ones) < 0.0, (netlist, by)


@pytest.mark.parametrize("cell, netlist", [(c, n) for c in CELLS for n in BOUND])
def test_the_near_zero_rule_sets_no_verdict(request, kit, cell, netlist):
    """The measured reason for vskit's near-zero rule (a setup or hold kit value within 1 ps of
    zero divided by 1 ps): no kit value of these cells lies there, and a divisor floored much
    higher, at the statement's 5 ps constraint tolerance over the bound (50 ps extracted, 20 ps
    plain: an error of 5 ps then never counts past the bound), gives every setup and hold class
    the same verdict as the error relative to each point's own value."""
    from bulty.gates import CONSTRAINT_ABS, KIT_NEAR_ZERO
    bound = BOUND[netlist]
    floor = CONSTRAINT_ABS / bound
    for name, c in _classes(request, kit, cell, netlist).items():
        if _kind(name) not in ("setup", "hold"):
            continue
        assert min(abs(k) for k in c.kit) >= KIT_NEAR_ZERO, (cell, name)
        floored = [e * abs(k) / max(abs(k), floor) for e, k in zip(c.errors, c.kit)]
        assert (float(np.median(np.abs(floored))) <= bound) == c.ok(bound), (
            f"{cell} {name} ({netlist}): {c.median_abs:.1%} per point, "
            f"{float(np.median(np.abs(floored))):.1%} with the divisor floored at {floor * 1e12:g} ps")
