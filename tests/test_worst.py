"""Every worst, least or greatest value bulty computes, on unequal inputs in both orders, no
ngspice: the larger one must win wherever it stands, and whatever its sign.

* SCE's worse case: a constraint measured in several sensitizations carries the larger
  value at each point (bulty.char.constraint ``_bisect_points``, the procedure's table, and
  ``_case_offset``, which seeds each case's search that far below the worse one at the
  nearest point measured so far);
* the wider pulse-width capture (bulty.char.pulse ``_widths`` and the procedure's table);
* the grid rule's worse probe in an interval that misses (grid ``_checks``) and the worst
  miss it names when unmet (grid ``require``);
* playback's worst point per table (char.cli ``summary``: by share of its tolerance), the
  report's worst rule miss (``report_dict``) and the short report's case spread
  (``short_report``);
* the accuracy budget's bend (budget ``bend_point``) and the worst errors its check prints;
* the sample comparison's worst difference in a table (sample ``differences``);
* the smallest delay load the constraints are measured at (characterise);
* the design limits written on the output pin, the largest load and slew of the delay grids
  (write ``cell_group``), and where a refined grid's template goes: after the header's
  last template (write ``library``);
* the fastest slew a pulse width's data pin moves with (pulse ``_bisection``); the budget's
  layers, as many as an arc's fullest table (budget ``_layers``).

Procedures are driven directly (their generators yield ngspice tasks; the test answers with
made-up results). Statement of work (bulty), requirement 2 (setup and hold by bisection to
1 ps, scan SCE and SCD) and acceptance B and C.

Units: seconds (PS = 1e-12 s) unless a name says otherwise; table numbers in ns.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bulty.char.cells import spec
from bulty.char.procedures import Context, Grid, steps

CASES = Path(__file__).resolve().parent / "cases" / "single_item"
KIT = CASES / "dlxtp_1_kit.lib"          # made-up dlxtp_1 tables; its header serves every cell here
LATCH = "sky130_fd_sc_hd__dlxtp_1"
FLOP = "sky130_fd_sc_hd__sdfxtp_1"
PS = 1e-12
NS = 1e-9

ORDERS = pytest.mark.parametrize("order", ["larger-first", "larger-second"])


def _header():
    from bulty.char.reference import read_reference
    return read_reference(KIT).header


def _arc(cell: str, name: str):
    sp = spec(cell)
    return sp, next(a for a in sp.arcs if a.name == name)


def _ordered(pair, order):
    """``pair`` (larger, smaller) in the order asked."""
    return tuple(pair) if order == "larger-first" else tuple(reversed(pair))


# ======================================================================================
# SCE: the worse of its cases
# ======================================================================================

def _flop_ctx(**kw) -> Context:
    sp = spec(FLOP)
    return Context(hdr=_header(), spec=sp, subckt="* none", model_lib="none", grids=kw.pop("grids", {}),
                   constraint_load=0.0005, **kw)


# per kind: at two points, the (larger, smaller) of the two cases (s); hold times negative
CASE_VALUES = {
    "setup": {(0.01, 0.5): (120 * PS, 100 * PS), (0.5, 0.01): (90 * PS, 60 * PS)},
    "hold": {(0.01, 0.5): (-30 * PS, -50 * PS), (0.5, 0.01): (-12 * PS, -13 * PS)},
}


@ORDERS
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_sce_constraint_takes_the_worse_case_at_each_point(kind, order):
    """constraint._bisect_points on CLK->SCE {kind}_rising (two cases: D=1, SCD=0 and
    D=0, SCD=1): each point's value is the larger of the two cases' bisections, the report
    keeps both in case order."""
    from bulty.char import constraint

    sp, arc = _arc(FLOP, f"CLK->SCE {kind}_rising")
    assert len(arc.cases) == 2
    ctx = _flop_ctx()
    want = {p: _ordered(v, order) for p, v in CASE_VALUES[kind].items()}     # p -> (case0, case1)
    points = list(want)
    report: dict = {}
    gen = constraint._bisect_points(ctx, arc, kind, "rise_constraint", {p: None for p in points},
                                    "pushout", "t", report)
    tasks = next(gen)
    results = {}
    for t in tasks:
        k = int(re.search(r"_case(\d)$", t.key).group(1))
        results[t.key] = {f"b{n}": want[p][k] for n, p in enumerate(points)}
    with pytest.raises(StopIteration) as stop:
        gen.send(results)
    out = stop.value.value
    for p in points:
        assert out[p] == (max(CASE_VALUES[kind][p]),), p
        assert report["cases"][("rise_constraint", "pushout", *p)] == list(want[p])


@ORDERS
def test_sce_setup_table_carries_the_worse_case(order):
    """The ff_setup procedure on CLK->SCE setup_rising, on given 2 x 2 grids (no grid rule),
    pushout only: both Liberty tables (ns) hold the larger case at every point."""
    sp, arc = _arc(FLOP, "CLK->SCE setup_rising")
    grid = Grid("vio_3_2", (0.01, 0.5), (0.01, 1.5))
    ctx = _flop_ctx(grids={(arc.name, t): grid for t in ("rise_constraint", "fall_constraint")},
                    refine=False, criteria=("pushout",))
    points = [(a, b) for a in grid.index_1 for b in grid.index_2]
    # a distinct (larger, smaller) pair per table and point, in ps
    pairs = {(t, p): (200.0 + 10 * n + 50 * ti, 150.0 + 10 * n + 50 * ti - 7 * n)
             for ti, t in enumerate(("rise_constraint", "fall_constraint")) for n, p in enumerate(points)}
    gen = steps(ctx, "ff_setup", arc)
    tasks = next(gen)
    while True:
        results = {}
        for t in tasks:
            table = "rise_constraint" if "_rise_constraint_" in t.key else "fall_constraint"
            k = int(re.search(r"_case(\d)$", t.key).group(1))
            results[t.key] = {f"b{n}": _ordered(pairs[(table, p)], order)[k] * PS for n, p in enumerate(points)}
        try:
            tasks = gen.send(results)
        except StopIteration as stop:
            tables, report = stop.value
            break
    assert [t.name for t in tables] == ["rise_constraint", "fall_constraint"]
    for tab in tables:
        want = np.array([[max(pairs[(tab.name, (a, b))]) for b in grid.index_2] for a in grid.index_1]) * PS / NS
        np.testing.assert_allclose(tab.values, want, rtol=1e-12)


@ORDERS
def test_case_offset_is_how_far_each_case_lies_below_the_worse(order):
    """constraint._case_offset: with cases (120, 100) ps (in either order) at the nearest
    point, the worse case's search starts where it is (offset 0), the other 20 ps lower."""
    from bulty.char.constraint import _case_offset

    c0, c1 = _ordered((120 * PS, 100 * PS), order)
    report = {"cases": {("rise_constraint", "pushout", 0.01, 0.5): [c0, c1]}}
    offs = [_case_offset(report, "rise_constraint", "pushout", (0.012, 0.45), k) for k in (0, 1)]
    big = 0 if order == "larger-first" else 1
    assert offs[big] == pytest.approx(0.0, abs=1e-18)
    assert offs[1 - big] == pytest.approx(20 * PS)
    # nothing measured yet for this table or criterion: no offset
    assert _case_offset(report, "fall_constraint", "pushout", (0.012, 0.45), 0) == 0.0
    assert _case_offset(report, "rise_constraint", "pass_fail", (0.012, 0.45), 1) == 0.0


@pytest.mark.parametrize("inserted", ["near-first", "near-second"])
def test_case_offset_takes_the_nearest_point_on_the_log_axes(inserted):
    """Two points measured: (0.01, 0.01) with cases (100, 80) ps and (1.0, 1.0) with
    (100, 40) ps. At (0.02, 0.02), nearest on the logarithms, case 1 starts 20 ps below;
    at (0.5, 0.5), 60 ps below; whichever was measured first."""
    from bulty.char.constraint import _case_offset

    near = {("rise_constraint", "pushout", 0.01, 0.01): [100 * PS, 80 * PS]}
    far = {("rise_constraint", "pushout", 1.0, 1.0): [100 * PS, 40 * PS]}
    cases = {**near, **far} if inserted == "near-first" else {**far, **near}
    report = {"cases": cases}
    assert _case_offset(report, "rise_constraint", "pushout", (0.02, 0.02), 1) == pytest.approx(20 * PS)
    assert _case_offset(report, "rise_constraint", "pushout", (0.5, 0.5), 1) == pytest.approx(60 * PS)
    # (0.2, 0.2) lies nearer (0.01, 0.01) on a linear scale (0.27 against 1.13) but nearer
    # (1, 1) on the logarithms (squared distance 2 x 1.61^2 = 5.2 against 2 x 3.00^2 = 18.0)
    assert _case_offset(report, "rise_constraint", "pushout", (0.2, 0.2), 1) == pytest.approx(60 * PS)


# ======================================================================================
# min_pulse_width: the wider of the two captures
# ======================================================================================

PULSE_ARC = "GATE->GATE min_pulse_width"


def _latch_ctx(**kw) -> Context:
    sp = spec(LATCH)
    grid = Grid("constraint_3", (0.01, 0.5, 1.5), ())
    return Context(hdr=_header(), spec=sp, subckt="* none", model_lib="none",
                   grids={(PULSE_ARC, "rise_constraint"): grid}, constraint_load=0.0005, **kw)


# per related slew (ns): the (wider, narrower) capture, ps
CAPTURES = {0.01: (115.3, 101.2), 0.5: (833.4, 833.3), 1.5: (2500.0, 2412.0)}


def _answer_widths(tasks, points, by_key):
    """Results for ``_widths``' tasks: bisection b{k} is job k of (point n, new 1 then 0)."""
    vals = {}
    for n, p in enumerate(points):
        w1, w0 = by_key[p]
        vals[f"b{2 * n}"], vals[f"b{2 * n + 1}"] = w1 * PS, w0 * PS
    return {t.key: vals for t in tasks}


@ORDERS
def test_pulse_width_takes_the_wider_capture(order):
    """pulse._widths on dlxtp_1 GATE->GATE min_pulse_width: at each related slew the value
    is the wider of the captures of a new 1 and a new 0; the report keeps (new 1, new 0)."""
    from bulty.char import pulse

    sp, arc = _arc(LATCH, PULSE_ARC)
    points = [(x, 0.0) for x in CAPTURES]
    caps = {p: _ordered(CAPTURES[p[0]], order) for p in points}      # (new 1, new 0)
    report: dict = {}
    gen = pulse._widths(_latch_ctx(), arc, ("rise_constraint",), {p: None for p in points}, "t", report)
    tasks = next(gen)
    with pytest.raises(StopIteration) as stop:
        gen.send(_answer_widths(tasks, points, caps))
    out = stop.value.value
    for p in points:
        assert out[p] == (pytest.approx(max(CAPTURES[p[0]]) * PS, rel=1e-12),)
        assert report["captures"][("rise_constraint", p[0])] == pytest.approx(tuple(c * PS for c in caps[p]))


@ORDERS
def test_pulse_width_table_carries_the_wider_capture(order):
    """The min_pulse_width procedure on the kit file's three slews (no grid rule): the
    Liberty table (ns) holds the wider capture at each."""
    sp, arc = _arc(LATCH, PULSE_ARC)
    points = [(x, 0.0) for x in CAPTURES]
    caps = {p: _ordered(CAPTURES[p[0]], order) for p in points}
    gen = steps(_latch_ctx(refine=False), "min_pulse_width", arc)
    tasks = next(gen)
    with pytest.raises(StopIteration) as stop:
        gen.send(_answer_widths(tasks, points, caps))
    tables, _ = stop.value.value
    (tab,) = tables
    np.testing.assert_allclose(tab.values, [max(CAPTURES[x]) * PS / NS for x in CAPTURES], rtol=1e-12)


# ======================================================================================
# The grid rule: the worse probe of a missing interval; the worst miss of an unmet rule
# ======================================================================================

# one-axis interval [0.01, 0.5] (a pulse width's): probes at its geometric and arithmetic midpoints
G_MID, A_MID = math.sqrt(0.01 * 0.5), 0.5 * (0.01 + 0.5)


def _one_axis_checks(direct_g, direct_a):
    """grid._checks on [0.01, 0.5] with the ends at 0 (interpolation reads 0 at both
    probes), the probes' direct values as given (one value per table)."""
    from bulty.char.grid import _checks

    vals = {(0.01, 0.0): (0.0,) * len(direct_g), (0.5, 0.0): (0.0,) * len(direct_g),
            (G_MID, 0.0): direct_g, (A_MID, 0.0): direct_a}
    return _checks([0.01, 0.5], [0.0], vals, 1, True)


@pytest.mark.parametrize("miss_g, miss_a, want", [
    (3.0, 2.5, G_MID), (2.5, 3.0, A_MID),          # both past 2 ps: the larger miss
    (-3.0, 2.5, G_MID), (2.5, -3.0, A_MID),        # by magnitude, whatever the sign
    (1.0, -2.1, A_MID), (-2.1, 1.0, G_MID),        # only one past: that one
])
def test_grid_rule_splits_an_interval_at_its_worse_probe(miss_g, miss_a, want):
    """grid._checks, one-axis table: an interval whose two probes miss 2 ps gets one new
    point, the probe that misses more (ps are the probes' errors)."""
    _, split_x, split_y = _one_axis_checks((miss_g * PS,), (miss_a * PS,))
    assert split_x == {want} and split_y == set()


@ORDERS
def test_grid_rule_worse_probe_is_by_its_worst_table(order):
    """Two tables: the geometric probe misses (3.0, 0.0) ps, the arithmetic one (2.6, 2.6):
    the probe's miss is its worst table's (3.0 > 2.6), not a sum over tables (5.2 > 3.0).
    The same with the probes' roles exchanged."""
    big, small = (3.0 * PS, 0.0), (2.6 * PS, 2.6 * PS)
    g, a = (big, small) if order == "larger-first" else (small, big)
    _, split_x, _ = _one_axis_checks(g, a)
    assert split_x == {G_MID if order == "larger-first" else A_MID}


def _refined_unmet(errors_ps):
    """A Refined grid, unmet after round 2; ``errors_ps``: per check (round, table, point, error)."""
    from bulty.char.grid import Refined, RuleCheck

    checks = [RuleCheck(r, 1, p, t, 100 * PS, (100 + e) * PS) for r, t, p, e in errors_ps]
    return Refined((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), {}, checks, rounds=2, converged=False)


@pytest.mark.parametrize("order", ["worst-first", "worst-last"])
def test_unmet_grid_rule_names_its_worst_miss_of_the_last_round(order):
    """grid.require: the last round misses +3 ps on rise_constraint at (0.0707, 0.01) and
    -4 ps on fall_constraint at (0.5, 0.274): the error names the -4 ps one (by magnitude),
    whatever the order; round 1's -9 ps is history, and a 1 ps check passes."""
    from bulty.char.grid import require
    from bulty.errors import SimulationError

    last = [(2, 0, (0.0707, 0.01), +3.0), (2, 1, (0.5, 0.274), -4.0), (2, 0, (1.0, 1.0), 1.0)]
    if order == "worst-last":
        last = [last[0], last[2], last[1]]
    res = _refined_unmet([(1, 0, (0.2, 0.2), -9.0)] + last)
    with pytest.raises(SimulationError, match=r"fall_constraint at \(0\.5, 0\.274\) interpolates -4\.00 ps"):
        require(res, "sky130_fd_sc_hd__dlxtp_1 arc GATE->D setup_falling", ["rise_constraint", "fall_constraint"])


# ======================================================================================
# playback's worst point, the report's worst rule miss, the short report's case spread
# ======================================================================================

def _check(x1_ps, direct_ps, error_ps, table="cell_rise"):
    from bulty.char.compare import Check
    from bulty.gates import delay_tolerance
    d = direct_ps * PS
    return Check("D->Q combinational", table, x1_ps * PS, 0.004e-12, d, d + error_ps * PS, delay_tolerance(d))


@ORDERS
def test_playback_summary_worst_is_by_share_of_tolerance(order):
    """char.cli.summary, D->Q combinational cell_rise: +8 ps off 400 ps (tolerance 20 ps:
    40 %) and -3 ps off 20 ps (tolerance 2 ps: 150 %). The worst is the -3 ps point,
    though its error is the smaller; in either order."""
    from bulty.char.cli import summary

    a, b = _check(100, 400.0, +8.0), _check(500, 20.0, -3.0)
    (line,) = summary([b, a] if order == "larger-first" else [a, b])
    assert line.startswith("D->Q combinational cell_rise: 2 points, 1 outside; worst -3.00 ps (150% of its 2.00 ps)")
    assert "at (5e-10, " in line


@ORDERS
def test_playback_summary_worst_by_magnitude_of_a_negative_error(order):
    """Equal tolerances (5 ps, setup): -4.5 ps is worse than +4.0 ps."""
    from bulty.char.cli import summary
    from bulty.char.compare import Check

    a = Check("GATE->D setup_falling", "rise_constraint", 0.1 * NS, 0.2 * NS, 100 * PS, 95.5 * PS, 5 * PS)
    b = Check("GATE->D setup_falling", "rise_constraint", 0.3 * NS, 0.2 * NS, 100 * PS, 104.0 * PS, 5 * PS)
    (line,) = summary([a, b] if order == "larger-first" else [b, a])
    assert "0 outside; worst -4.50 ps (90% of its 5.00 ps) at (1e-10, 2e-10)" in line


def _res_with_rule(checks, rounds):
    from bulty.char.grid import Refined
    ref = Refined((0.01, 0.5), (0.01, 0.5), {}, checks, rounds=rounds, converged=True)
    return SimpleNamespace(spec=SimpleNamespace(name=LATCH), corner="tt_025C_1v80", netlist="kit",
                           pin_caps={}, leakage={},
                           constraints={"GATE->D setup_falling": {"grid_rule": {"rise_constraint": ref}}})


@ORDERS
def test_report_worst_rule_miss_overall_and_in_the_last_round(order):
    """char.cli.report_dict: rule misses -7 and +5 ps in round 1, +1.8 and -1.5 ps in round 2
    (the last): worst_ps 7, worst_last_round_ps 1.8, whatever the order."""
    from bulty.char.cli import report_dict
    from bulty.char.grid import RuleCheck

    r1 = [RuleCheck(1, 1, (0.07, 0.01), 0, 100 * PS, 93 * PS), RuleCheck(1, 2, (0.01, 0.07), 0, 100 * PS, 105 * PS)]
    r2 = [RuleCheck(2, 1, (0.03, 0.01), 0, 100 * PS, 101.8 * PS), RuleCheck(2, 1, (0.2, 0.01), 0, 100 * PS, 98.5 * PS)]
    if order == "larger-second":
        r1, r2 = r1[::-1], r2[::-1]
    rep = report_dict(_res_with_rule(r2 + r1 if order == "larger-second" else r1 + r2, rounds=2))
    rule = rep["grid_rule"]["GATE->D setup_falling"]["rise_constraint"]
    assert rule["worst_ps"] == pytest.approx(7.0)
    assert rule["worst_last_round_ps"] == pytest.approx(1.8)


def _res_with_cases(per_point):
    rep = {"cases": {("rise_constraint", "pushout", x1, x2): list(v) for (x1, x2), v in per_point.items()}}
    return SimpleNamespace(spec=SimpleNamespace(name=FLOP), corner="tt_025C_1v80", netlist="kit",
                           pin_caps={}, leakage={}, constraints={"CLK->SCE setup_rising": rep})


@ORDERS
def test_short_report_case_spread_is_the_largest_difference(order):
    """char.cli.short_report's cases_spread_ps: CLK->SCE setup_rising with cases
    (100, 120) ps at one point and (90, 60) ps at another: 30 ps, whichever point comes
    first and whichever case is the larger."""
    from bulty.char.cli import report_dict, short_report

    pts = {(0.01, 0.5): (100 * PS, 120 * PS), (0.5, 0.01): (90 * PS, 60 * PS)}
    if order == "larger-second":
        pts = {p: v[::-1] for p, v in reversed(list(pts.items()))}
    full = report_dict(_res_with_cases(pts))
    short = short_report(full)
    assert short["cases_spread_ps"] == {"CLK->SCE setup_rising": {"rise_constraint/pushout": pytest.approx(30.0)}}


def test_short_report_case_spread_counts_every_case():
    """An arc measured in three cases (Arc.cases is any number of sensitizations): the
    spread at a point is its largest difference, 170 - 100 = 70 ps here. short_report reads
    only the first two cases of each row (row[2] - row[3]) and reports 20 ps."""
    from bulty.char.cli import report_dict, short_report

    full = report_dict(_res_with_cases({(0.01, 0.5): (100 * PS, 120 * PS, 170 * PS)}))
    spread = short_report(full)["cases_spread_ps"]["CLK->SCE setup_rising"]["rise_constraint/pushout"]
    assert spread == pytest.approx(70.0)


# ======================================================================================
# The accuracy budget: the bend, and the worst errors its check prints
# ======================================================================================

@pytest.mark.parametrize("values, want", [
    ((0.0, 0.0, 1.0, 2.0, 5.0), (3,)),     # slope changes 1 at index 1, 2 at index 3
    ((0.0, 0.0, 2.0, 4.0, 5.0), (1,)),     # slope changes 2 at index 1, 1 at index 3
    ((5.0, 2.0, 1.0, 0.0, 0.0), (1,)),     # the first mirrored
    ((5.0, 4.0, 2.0, 0.0, 0.0), (3,)),     # the second mirrored
])
def test_budget_bend_of_a_one_axis_table_is_the_larger_change_of_slope(values, want):
    """budget.bend_point on an evenly spaced axis with two bends of unequal size."""
    from bulty.char.budget import bend_point
    assert bend_point((0.0, 1.0, 2.0, 3.0, 4.0), (), np.array(values)) == want


@pytest.mark.parametrize("a, b, want", [(2.0, 1.0, (2, 1)), (1.0, 2.0, (1, 1))])
def test_budget_bend_of_a_two_axis_table_takes_the_larger_axis(a, b, want):
    """budget.bend_point on a 4 x 4 table bending by ``a`` along index_1 at row 2 and by
    ``b`` along index_2 at column 1: the larger bend wins (the first interior point of its
    line)."""
    from bulty.char.budget import bend_point
    x = y = (0.0, 1.0, 2.0, 3.0)
    v = np.array([[a * max(0.0, xi - 2.0) + b * max(0.0, yj - 1.0) for yj in y] for xi in x])
    assert bend_point(x, y, v) == want


@ORDERS
def test_budget_check_prints_the_worst_error_of_each_kind(tmp_path, monkeypatch, capsys, order):
    """``python -m bulty.char.budget --check REF`` (the product's settings measured by a
    stand-in): constraint errors +0.2 and -0.25 ps, delay errors +0.1 % and -0.15 %: it
    prints worst constraint 0.250 ps and worst delay or slew 0.150 %, and exits 0."""
    import bulty.kit
    from bulty.char import budget
    from bulty.spice.accuracy import PRODUCT, REFERENCE

    pts = [budget.Point(FLOP, "CLK->D setup_rising", "rise_constraint", (0.01, 0.01)),
           budget.Point(FLOP, "CLK->D hold_rising", "fall_constraint", (0.5, 0.5)),
           budget.Point(FLOP, "CLK->Q rising_edge", "cell_rise", (0.01, 0.0005)),
           budget.Point(FLOP, "CLK->Q rising_edge", "rise_transition", (1.5, 0.16))]
    ref = {pts[0]: 80 * PS, pts[1]: -70 * PS, pts[2]: 300 * PS, pts[3]: 700 * PS}
    errs = _ordered((-0.25 * PS, 0.2 * PS), order) + _ordered((-0.0015, 0.001), order)
    got = {p: ref[p] + (e if p.constraint else e * ref[p]) for p, e in zip(pts, errs)}
    path = tmp_path / "reference.json"
    budget.save(pts, budget.Measurement(REFERENCE, budget.RESOLUTION, ref), path)
    monkeypatch.setattr(bulty.kit, "load", lambda *a, **k: SimpleNamespace())
    monkeypatch.setattr(budget, "measure", lambda kit, points, sim, runs, jobs=None, **k:
                        budget.Measurement(PRODUCT, budget.RESOLUTION, {p: got[p] for p in points}))
    assert budget.main(["--check", str(path), "--runs", str(tmp_path / "runs")]) == 0
    out = capsys.readouterr().out
    assert "budget: 4/4 points within it; worst constraint 0.250 ps (bound 0.3 ps), worst delay or slew 0.150%" in out


# ======================================================================================
# The sample comparison's worst difference in a table
# ======================================================================================

@ORDERS
def test_sample_differences_reports_the_largest_difference_in_a_table(tmp_path, order):
    """sample.differences on a copy of the kit file whose D->Q cell_rise moved by +0.3 ps at
    its first value and -0.5 ps at its last (or the other way round): the table differs by
    0.0005 ns, the larger."""
    from bulty.char.sample import differences
    from bulty.liberty.parser import read

    lib = read(KIT)
    t = next(t for t in lib.cells()[0].group("pin", "Q").groups("timing") if t.value("timing_type") == "combinational")
    rows = t.group("cell_rise").table("values")
    first, last = _ordered((-0.5e-3, 0.3e-3), order)            # ns
    rows[0][0] += first
    rows[-1][-1] += last
    t.group("cell_rise").set_table("values", rows, "%.10f")
    copy = tmp_path / "copy.lib"
    copy.write_text(lib.render())
    diffs = differences(copy, KIT)
    assert len(diffs) == 1 and diffs[0].endswith("/cell_rise(del_3_4)/values: differs by 0.0005 > 0.0001"), diffs


# ======================================================================================
# The smallest delay load (constraints, pulse widths, pin caps and leakage are measured at it)
# ======================================================================================

class _Stop(Exception):
    pass


@ORDERS
def test_constraint_load_is_the_smallest_load_of_every_delay_grid(monkeypatch, order):
    """characterise: the output load of the constraint runs is the smallest load over the
    cell_rise grids of all delay arcs: 0.0003 pF on one arc's grid, 0.0005 pF on the
    other's (either arc); the runs are stopped before any ngspice."""
    from bulty.char import characterise as ch

    sp = spec(LATCH)
    small, large = (0.0003, 0.002, 0.02), (0.0005, 0.001, 0.03)
    loads = dict(zip(("D->Q combinational", "GATE->Q rising_edge"), _ordered((large, small), order)))
    from bulty.char.reference import tables_of
    grids = {}
    for arc in sp.arcs:
        for t in tables_of(arc):
            if arc.name in loads:
                grids[(arc.name, t)] = Grid("del", (0.01, 0.1, 1.0), loads[arc.name])
            else:
                grids[(arc.name, t)] = Grid("vio", (0.01, 0.5, 1.5), () if "pulse" in arc.name else (0.01, 1.5))
    ref = SimpleNamespace(header=_header(), grids=lambda s: dict(grids), pushout_pct=lambda s: 0.1)
    seen = []
    monkeypatch.setattr(ch, "steps", lambda ctx, name, arc: seen.append(ctx))
    monkeypatch.setattr(ch, "drive", lambda *a, **k: (_ for _ in ()).throw(_Stop()))
    with pytest.raises(_Stop):
        ch.characterise(SimpleNamespace(model_lib="none"), LATCH, "tt_025C_1v80", "unused", subckt="* none",
                        ref=ref, trimmed=False)
    assert seen and all(c.constraint_load == 0.0003 for c in seen)


# ======================================================================================
# The design limits on the output pin: the largest load and slew of the delay grids
# ======================================================================================

def _latch_result(delay_grids: dict, extra_constraint: Grid | None = None):
    """A dlxtp_1 CellResult with made-up values: the delay arcs' tables on ``delay_grids``
    (arc -> (index_1, index_2)), the constraint tables on the kit file's 3 x 2 grid (or,
    for setup_falling, on ``extra_constraint``), the pulse width on its 3 slews."""
    from bulty.char.characterise import CellResult
    from bulty.char.procedures import Table
    from bulty.char.reference import tables_of

    sp = spec(LATCH)
    tables = {}
    for arc in sp.arcs:
        tabs = []
        for t in tables_of(arc):
            if arc.name in delay_grids:
                g = Grid("del_3_4", *delay_grids[arc.name])
                tabs.append(Table(t, g, np.full((len(g.index_1), len(g.index_2)), 0.2)))
            elif arc.procedure == "min_pulse_width":
                tabs.append(Table(t, Grid("constraint_3", (0.01, 0.5, 1.5), ()), np.array([0.1, 0.8, 2.5])))
            elif extra_constraint is not None and arc.name == "GATE->D setup_falling":
                g = extra_constraint
                tabs.append(Table(t, g, np.full((len(g.index_1), len(g.index_2)), 0.1)))
            else:
                tabs.append(Table(t, Grid("vio_3_2", (0.01, 0.5, 1.5), (0.01, 1.5)), np.full((3, 2), 0.1)))
        tables[arc.name] = tabs
    caps = {p: {"capacitance": 0.0017, "rise_capacitance": 0.0017, "fall_capacitance": 0.0017} for p in ("D", "GATE")}
    return CellResult(sp, _header(), "tt_025C_1v80", tables, caps)


KIT_DELAY_GRID = ((0.01, 0.1, 1.0), (0.001, 0.004, 0.016, 0.064))


@ORDERS
def test_written_max_capacitance_and_max_transition_are_the_largest_grid_values(order):
    """write.cell_group: Q's max_capacitance and max_transition are the largest load and
    slew over the cell_rise grids of both delay arcs (0.16 pF and 1.5 ns on one, 0.12 pF
    and 1.2 ns on the other, either arc)."""
    from bulty.char.write import cell_group

    big, small = ((0.01, 0.1, 1.5), (0.0005, 0.01, 0.16)), ((0.01, 0.2, 1.2), (0.0005, 0.02, 0.12))
    grids = dict(zip(("D->Q combinational", "GATE->Q rising_edge"), _ordered((big, small), order)))
    q = cell_group(_latch_result(grids), 15.0).group("pin", "Q")
    assert float(q.value("max_capacitance")) == pytest.approx(0.16)
    assert float(q.value("max_transition")) == pytest.approx(1.5)


@pytest.mark.parametrize("leave_out, written", [((), True), (("GATE->D setup_falling",), False),
                                                 (("GATE->D hold_falling",), True)])
def test_a_refined_template_goes_with_its_table(leave_out, written):
    """write.library: the refined grid of setup_falling (bulty_vio_4_3) has its template in
    the file when the table is written, and none when its class is left out (a header that
    names templates no table uses misleads a reader); leaving out another class keeps it."""
    from bulty.char.procedures import named_grid
    from bulty.char.reference import read_reference
    from bulty.char.write import library

    shipped = Grid("vio_3_2", (0.01, 0.5, 1.5), (0.01, 1.5))
    refined = named_grid(Grid("", (0.01, 0.07, 0.5, 1.5), (0.01, 0.12, 1.5)), shipped, "rise_constraint")
    out = library(_latch_result({a: KIT_DELAY_GRID for a in ("D->Q combinational", "GATE->Q rising_edge")},
                                refined), read_reference(KIT), 15.0, leave_out=leave_out)
    names = {g.args[0].strip('"') for g in out.groups("lu_table_template")}
    assert ("bulty_vio_4_3" in names) == written
    assert "vio_3_2" in names                  # the header's own templates stay


@pytest.mark.parametrize("layout", ["templates-together", "statement-between"])
def test_written_new_template_goes_after_the_last_kit_template(tmp_path, layout):
    """write.library: a refined grid's template (bulty_vio_4_3, on the header's vio_3_2) is
    placed right after the header's last lu_table_template, also when another statement
    stands between the header's templates."""
    from bulty.char.procedures import named_grid
    from bulty.char.reference import read_reference
    from bulty.char.write import library
    from bulty.liberty.model import Group
    from bulty.liberty.parser import read

    path = KIT
    if layout == "statement-between":
        lib = read(KIT)
        kids = list(lib.children)
        first = next(i for i, n in enumerate(kids) if isinstance(n, Group) and n.type == "lu_table_template")
        attr = lib.attr("input_threshold_pct_rise")
        lib.remove(attr)
        lib.add(attr, first + 1)
        path = tmp_path / "kit.lib"
        path.write_text(lib.render())
    ref = read_reference(path)
    shipped = Grid("vio_3_2", (0.01, 0.5, 1.5), (0.01, 1.5))
    refined = named_grid(Grid("", (0.01, 0.07, 0.5, 1.5), (0.01, 0.12, 1.5)), shipped, "rise_constraint")
    assert refined.template == "bulty_vio_4_3"
    out = library(_latch_result({a: KIT_DELAY_GRID for a in ("D->Q combinational", "GATE->Q rising_edge")},
                                refined), ref, 15.0)
    kids = list(out.children)
    names = [(n.type, n.args[0].strip('"')) if isinstance(n, Group) else None for n in kids]
    templates = [k for k, n in enumerate(names) if n and n[0] == "lu_table_template"]
    assert names[templates[-1]] == ("lu_table_template", "bulty_vio_4_3")
    assert templates[-1] == templates[-2] + 1
    assert names[templates[-2]] == ("lu_table_template", "constraint_3")


@ORDERS
def test_pulse_width_data_ramp_is_the_fastest_slew_of_the_grid(order):
    """pulse._bisection: the data pin moves with the fastest slew of the table's grid
    (0.01 ns), wherever it stands in the grid's points."""
    from bulty.char import pulse

    sp, arc = _arc(LATCH, PULSE_ARC)
    pts = (0.01, 0.5, 1.5) if order == "larger-second" else (1.5, 0.5, 0.01)
    ctx = _latch_ctx()
    ctx.grids[(PULSE_ARC, "rise_constraint")] = Grid("constraint_3", pts, ())
    for new in (1, 0):
        b = pulse._bisection(ctx, arc, "rise_constraint", new, "b0", 0.5, None)
        assert b["d1"] - b["d0"] == pytest.approx(ctx.ramp(0.01 * NS, bool(new)), rel=1e-12)


@ORDERS
def test_budget_layers_are_as_many_as_the_arcs_fullest_table(order):
    """budget._layers: one arc's tables with 3 and 1 points (either table first): three
    layers, the second and third without the one-point table."""
    from bulty.char.budget import Point, _layers

    arc = "CLK->D setup_rising"
    rise = [Point(FLOP, arc, "rise_constraint", (x, 0.01)) for x in (0.01, 0.1, 1.0)]
    fall = [Point(FLOP, arc, "fall_constraint", (0.5, 0.5))]
    pts = rise + fall if order == "larger-first" else fall + rise
    layers = _layers(pts)[(FLOP, arc)]
    assert [sorted(layer) for layer in layers] == [["fall_constraint", "rise_constraint"],
                                                    ["rise_constraint"], ["rise_constraint"]]
    assert [layer["rise_constraint"] for layer in layers] == rise


# -- the data pin's ramp in a clock-to-output deck: the grid's fastest slew -------------------
@pytest.mark.parametrize("index_1", [(0.01, 1.5, 0.23), (1.5, 0.23, 0.01)])
def test_data_slew_is_the_fastest_of_the_grid_in_either_order(index_1):
    """bulty.char.delay.data_slew: the least input slew of the delay grid (s), whatever the
    order of its index (unequal values, both orders)."""
    from types import SimpleNamespace
    from bulty.char.delay import data_slew
    ctx = SimpleNamespace(t=lambda x: x * 1e-9)
    assert data_slew(ctx, SimpleNamespace(index_1=index_1)) == pytest.approx(0.01e-9)
