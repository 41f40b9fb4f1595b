"""The accuracy budget (bulty.char.budget): ngspice's adopted transient settings (PRODUCT)
against tight ones (REFERENCE: reltol 1e-6, a 0.999 ps maximum step) on a fixed set of
points.

First the budget's parts without ngspice: the committed reference's points (chosen from
the samples when it was measured) and how they were chosen, how it finds a table's bend,
and the judge tried on made-up values just inside and just past each bound (constraints
0.3 ps, delays and slews 0.2 %), on both sides, with one failing point among passing ones,
and with a point missing or not a number. Then the real check: PRODUCT simulated afresh on
every point (bisections to 0.02 ps) against the committed reference, every record ok.

Units: times in seconds (PS = 1e-12 s), relative errors as fractions.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from bulty import gates
from bulty.char.budget import DELAY_ARCS, FLOP, LATCH, RESOLUTION, Point, bend_point, judge, load, measure
from bulty.char.cells import spec
from bulty.char.reference import CONSTRAINT_TABLES, reference, tables_of
from bulty.spice.accuracy import PRODUCT, REFERENCE

from conftest import CASES, _jobs, _once

PS = 1e-12
PASS, FAIL = True, False

SETUP = Point(FLOP, "CLK->D setup_rising", "rise_constraint", (0.0265915, 0.0707107))
HOLD = Point(FLOP, "CLK->D hold_rising", "fall_constraint", (0.115307, 0.0707107))
PULSE = Point(LATCH, "GATE->GATE min_pulse_width", "rise_constraint", (0.0663877,))
DELAY = Point(LATCH, "D->Q combinational", "cell_rise", (0.122474, 0.00895062))
SLEW = Point(FLOP, "CLK->Q rising_edge", "fall_transition", (1.5, 0.162974))


# ======================================================================================
# The points
# ======================================================================================

REFERENCE_FILE = CASES / "accuracy" / "reference.json"


@pytest.fixture(scope="session")
def committed():
    """The committed reference: its fixed points (chosen from the samples when it was
    written) and their values under REFERENCE (`python -m bulty.char.budget`)."""
    assert REFERENCE_FILE.exists(), f"{REFERENCE_FILE} is not committed"
    return load(REFERENCE_FILE)


@pytest.fixture(scope="module")
def points(committed) -> list[Point]:
    return committed[0]


def test_the_committed_reference_is_every_point_under_reference_settings(committed):
    """Measured with REFERENCE (reltol 1e-6, a 0.999 ps step) to 0.02 ps, every point a value,
    no run failed; the rule that picks the points, run on the samples the reference was
    measured from, is tested on made-up tables below."""
    pts, ref = committed
    assert ref.settings == REFERENCE and ref.resolution == RESOLUTION
    assert not ref.failures
    assert set(ref.values) == set(pts) and all(math.isfinite(v) for v in ref.values.values())
    assert len(pts) == len(set(pts))


def test_delay_points_are_the_kit_grids_smallest_middle_and_largest(points):
    """CLK->Q of sdfxtp_1 and D->Q of dlxtp_1: every delay and slew table at the smallest,
    the middle and the largest (slew, load) of the 7x7 grid."""
    for cell, arc in DELAY_ARCS.items():
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            got = [p for p in points if (p.cell, p.arc, p.table) == (cell, arc, table)]
            assert [p.why for p in got] == ["smallest", "middle", "largest"]
            assert got[0].point[0] == pytest.approx(0.01) and got[2].point[0] == pytest.approx(1.5)
            assert got[0].point[1] < got[1].point[1] < got[2].point[1]
    # no delay of any other arc
    assert {(p.cell, p.arc) for p in points if not p.constraint} == set(DELAY_ARCS.items())


def test_every_constraint_table_has_its_bend_and_every_setup_table_a_point_near_metastability(points):
    for cell in (FLOP, LATCH):
        for arc in spec(cell).arcs:
            for table in tables_of(arc):
                if table not in CONSTRAINT_TABLES or arc.name == DELAY_ARCS[cell]:
                    continue
                got = {p.why: p for p in points if (p.cell, p.arc, p.table) == (cell, arc.name, table)}
                setup = arc.timing_type.startswith("setup")
                assert set(got) == ({"bend", "metastability"} if setup else {"bend"}), (arc.name, table)
                if setup:      # both slews at the grid's smallest
                    assert got["metastability"].point == pytest.approx((0.01, 0.01))
                # a bend is interior: at neither end of an axis
                assert all(0.01 < x < 1.5 for x in got["bend"].point), (arc.name, table, got["bend"].point)
                # the sample's own value there seeds the bisection
                assert all(math.isfinite(p.sample) for p in got.values())
    assert len(points) == 51


def test_bend_is_the_largest_change_of_slope_not_the_widest_interval():
    """A pulse-width-like axis: flat at the cell's own limit, then the ramp limit (slew / 0.6)
    from 0.07 on, a straight line out to 1.5 over widening intervals. The raw second
    difference is largest at 0.5, where only the intervals widen; the change of slope finds
    the kink at 0.07."""
    x = (0.01, 0.04, 0.07, 0.5, 1.5)
    v = np.array([0.118, 0.118, 0.07 / 0.6 + 0.002, 0.5 / 0.6, 1.5 / 0.6])
    assert int(np.argmax(np.abs(np.diff(v, 2)))) + 1 == 3          # the raw one: 0.5
    assert bend_point(x, (), v) == (2,)


def test_bend_of_a_two_axis_table_is_interior():
    """Along either axis, the larger; never at an axis end."""
    x, y = (0.01, 0.04, 0.07, 0.5, 1.5), (0.01, 0.1, 0.3, 1.0)
    vals = np.add.outer(np.array(x), 2 * np.array(y))              # a plane: no bend anywhere
    vals[1, 2] += 0.05                                             # a bump inside
    assert bend_point(x, y, vals) == (1, 2)
    rng = np.random.default_rng(1)
    for _ in range(20):
        i, j = bend_point(x, y, rng.normal(size=(5, 4)))
        assert 0 < i < 4 and 0 < j < 3


# ======================================================================================
# The judge
# ======================================================================================

def _one(point: Point, ref_ps: float, got_ps: float):
    (rec,) = judge({point: ref_ps * PS}, {point: got_ps * PS})
    return rec


# -- constraints (setup, hold, pulse width): 0.3 ps, whatever the value ------------------
@pytest.mark.parametrize("point", [SETUP, HOLD, PULSE], ids=["setup", "hold", "pulse"])
@pytest.mark.parametrize("ref_ps, got_ps, ok", [
    (80.0, 80.29, PASS), (80.0, 79.71, PASS),
    (80.0, 80.31, FAIL), (80.0, 79.69, FAIL),
    # a hold time is often negative: still 0.3 ps
    (-71.0, -70.71, PASS), (-71.0, -71.29, PASS),
    (-71.0, -70.69, FAIL), (-71.0, -71.31, FAIL),
])
def test_constraint_bound_is_0p3_ps(point, ref_ps, got_ps, ok):
    rec = _one(point, ref_ps, got_ps)
    assert rec.ok == ok
    assert rec.bound == gates.BUDGET_CONSTRAINT_ABS == 0.3 * PS
    assert rec.error == pytest.approx((got_ps - ref_ps) * PS)
    assert gates.budget_constraint_ok(ref_ps * PS, got_ps * PS) == ok


# -- delays and slews: 0.2 % of the reference value -------------------------------------
@pytest.mark.parametrize("point", [DELAY, SLEW], ids=["delay", "slew"])
@pytest.mark.parametrize("ref_ps, got_ps, ok", [
    (200.0, 200.39, PASS), (200.0, 199.61, PASS),
    (200.0, 200.41, FAIL), (200.0, 199.59, FAIL),
    # 0.2 % of the reference, not of the value: 1002.003 is within 0.2 % of itself, yet fails
    (1000.0, 1001.99, PASS), (1000.0, 998.01, PASS),
    (1000.0, 1002.003, FAIL), (1000.0, 997.99, FAIL),
    # a fast slew: 10.8 ps, so 0.0216 ps
    (10.8, 10.821, PASS), (10.8, 10.779, PASS),
    (10.8, 10.822, FAIL), (10.8, 10.778, FAIL),
])
def test_delay_bound_is_0p2_pct(point, ref_ps, got_ps, ok):
    rec = _one(point, ref_ps, got_ps)
    assert rec.ok == ok
    assert rec.bound == gates.BUDGET_DELAY_REL == 0.002
    assert rec.error == pytest.approx((got_ps - ref_ps) / ref_ps)
    assert gates.budget_delay_ok(ref_ps * PS, got_ps * PS) == ok


def test_one_failing_point_among_passing_ones_is_the_only_record_not_ok():
    ref = {SETUP: 80.0 * PS, HOLD: -71.0 * PS, PULSE: 111.9 * PS, DELAY: 302.8 * PS, SLEW: 692.2 * PS}
    got = {SETUP: 80.2 * PS, HOLD: -71.25 * PS, PULSE: 112.4 * PS, DELAY: 303.3 * PS, SLEW: 691.0 * PS}
    recs = judge(ref, got)
    assert [r.ok for r in recs] == [True, True, False, True, True]
    bad = recs[2]
    assert (bad.cell, bad.arc, bad.table, bad.point) == (PULSE.cell, PULSE.arc, PULSE.table, PULSE.point)
    assert (bad.reference, bad.value) == (111.9 * PS, 112.4 * PS)
    assert bad.error == pytest.approx(0.5 * PS)


@pytest.mark.parametrize("point", [SETUP, DELAY], ids=["constraint", "delay"])
def test_a_point_missing_or_not_a_number_fails(point):
    pts = [SETUP, DELAY]
    ref = {SETUP: 80.0 * PS, DELAY: 302.8 * PS}
    want = [p != point for p in pts]            # only ``point`` fails
    # missing from the measurement: a record all the same, without a value
    recs = judge(ref, {p: v for p, v in ref.items() if p != point}, points=pts)
    assert [r.ok for r in recs] == want
    assert math.isnan(recs[pts.index(point)].value)
    # garbled: not a number, or infinite
    for bad in (math.nan, math.inf, -math.inf):
        assert [r.ok for r in judge(ref, {**ref, point: bad}, points=pts)] == want
    # missing from the reference, or garbled there
    assert [r.ok for r in judge({p: v for p, v in ref.items() if p != point}, ref, points=pts)] == want
    assert [r.ok for r in judge({**ref, point: math.nan}, ref, points=pts)] == want


# ======================================================================================
# The real check: PRODUCT against REFERENCE on every point
# ======================================================================================

@pytest.fixture(scope="session")
def budget_measured(kit, committed):
    """Every point of the committed reference measured afresh under PRODUCT (bisections to
    0.02 ps, each around the sample's value then), once per test run."""
    pts, ref = committed
    return pts, ref, _once("budget", lambda folder: measure(kit, pts, PRODUCT, folder / "product", jobs=_jobs()))


def test_every_point_is_simulated_under_both_settings(budget_measured):
    pts, ref, prod = budget_measured
    assert ref.resolution == prod.resolution == RESOLUTION
    for m in (ref, prod):
        assert not m.failures, f"{m.settings}:\n" + "\n".join(f"{k}: {v}" for k, v in m.failures.items())
        assert set(m.values) == set(pts)
        assert all(math.isfinite(v) for v in m.values.values())


def test_product_settings_are_within_the_budget_of_the_reference(budget_measured):
    """Constraints within 0.3 ps and delays and slews within 0.2 % of REFERENCE's values."""
    pts, ref, prod = budget_measured
    recs = judge(ref, prod, points=pts)
    assert len(recs) == len(pts)
    bad = [f"{r.cell} {r.arc} {r.table} {r.point}: {r.reference / PS:.3f} ps -> {r.value / PS:.3f} ps "
           + (f"({r.error / PS:+.3f} ps)" if r.table in CONSTRAINT_TABLES else f"({r.error:+.3%})")
           for r in recs if not r.ok]
    assert not bad, "outside the budget:\n" + "\n".join(bad)
