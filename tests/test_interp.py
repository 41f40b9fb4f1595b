"""Interpolation in bulty.char, against values computed in the test from the stated formula, no ngspice.

Every reader of a table interpolates it as OpenSTA does for NLDM: linearly along each
axis (bilinear on two), linearly extrapolated beyond the end points (bulty.char.compare's
``lookup``). The readers are: ``lookup`` itself; the grid rule's prediction at a new point
(bulty.char.grid ``_predict``); playback's seed of a bisection (bulty.char.playback
``predictor``) and its model value at a point off the grid (``check``); the comparison
with the kit's tables at the kit's own points (bulty.char.vskit ``compare``).

The tables are non-square (index_1 and index_2 of different lengths, so a transposed
table cannot even be indexed alike) and their four corners all differ. Each reader is
tried off the grid in both axes, in the last interval of each axis, on grid lines, and
beyond both ends; one-axis tables (min_pulse_width against the related pin's
transition) as a flat list, as the one row a Liberty file holds, and as a column.

Statement of work (bulty), acceptance B (medians against the kit's tables at the kit's
points) and C (playback at points the fit never saw) both read written tables between
their points; so does OpenSTA on every file bulty writes (acceptance A).

Units: table numbers as written (ns, pF), physical values in seconds.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from bulty.char.compare import lookup

CASES = Path(__file__).resolve().parent / "cases" / "single_item"
KIT = CASES / "dlxtp_1_kit.lib"          # made-up dlxtp_1 tables on small non-square grids
CELL = "sky130_fd_sc_hd__dlxtp_1"
NS = 1e-9

# -- a 3 x 4 table: index_1 three points, index_2 four; corners 10, 30, 25, 60 ------------
X1 = (0.1, 0.3, 0.7)
X2 = (1.0, 2.0, 4.0, 8.0)
V = ((10.0, 12.0, 17.0, 30.0),
     (14.0, 15.0, 23.0, 41.0),
     (25.0, 29.0, 31.0, 60.0))

# (x1, x2, value computed here from the formula (1-f)(1-g) a + (1-f) g b + f (1-g) c + f g d, where
# a, b, c, d are the corners of the interval pair and f, g the fractions along it)
HAND_2D = [
    # first cell, off grid in both axes: f = 0.5, g = 0.5 over (10, 12, 14, 15)
    pytest.param(0.2, 1.5, 12.75, id="first-cell-centre"),
    # last interval of both axes: f = 0.75 over [0.3, 0.7], g = 0.75 over [4, 8], corners
    # (23, 41, 31, 60): 0.0625*23 + 0.1875*41 + 0.1875*31 + 0.5625*60
    pytest.param(0.6, 7.0, 48.6875, id="last-interval-both-axes"),
    # beyond both upper ends: f = g = 1.5 on the last intervals, weights 0.25, -0.75, -0.75, 2.25
    pytest.param(0.9, 10.0, 86.75, id="beyond-both-upper-ends"),
    # below both lower ends: f = g = -0.5 on the first intervals (10, 12, 14, 15),
    # weights 2.25, -0.75, -0.75, 0.25
    pytest.param(0.0, 0.5, 6.75, id="below-both-lower-ends"),
    # beyond index_1's end, below index_2's start: f = 1.5 over [0.3, 0.7], g = -0.5 over
    # [1, 2], corners (14, 15, 25, 29): -0.75*14 + 0.25*15 + 2.25*25 - 0.75*29
    pytest.param(0.9, 0.5, 27.75, id="beyond-x1-below-x2"),
    # below index_1's start, beyond index_2's end: f = -0.5 over [0.1, 0.3], g = 1.5 over
    # [4, 8], corners (17, 30, 23, 41): -0.75*17 + 2.25*30 + 0.25*23 - 0.75*41
    pytest.param(0.0, 10.0, 29.75, id="below-x1-beyond-x2"),
    # on index_1's grid line 0.3, halfway along [2, 4]: (15 + 23) / 2
    pytest.param(0.3, 3.0, 19.0, id="on-x1-grid-line"),
    # halfway along [0.3, 0.7], on index_2's grid line 4: (23 + 31) / 2
    pytest.param(0.5, 4.0, 27.0, id="on-x2-grid-line"),
    # the last corner itself (the last interval's far end) and the first
    pytest.param(0.7, 8.0, 60.0, id="last-corner"),
    pytest.param(0.1, 1.0, 10.0, id="first-corner"),
    # the two other corners: a transposed reading would mix them up
    pytest.param(0.1, 8.0, 30.0, id="corner-first-row-last-column"),
    pytest.param(0.7, 1.0, 25.0, id="corner-last-row-first-column"),
]


@pytest.mark.parametrize("x1, x2, want", HAND_2D)
def test_lookup_two_axes_against_the_formula(x1, x2, want):
    """compare.lookup on the 3 x 4 table (index_1 3 points, index_2 4) at ``(x1, x2)``."""
    assert lookup(X1, X2, V, x1, x2) == pytest.approx(want, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("x1, x2, want", HAND_2D)
def test_lookup_of_the_transposed_table_with_swapped_axes_is_the_same(x1, x2, want):
    """The same table stored the other way round (index_1 the four points, values 4 x 3),
    read with the point's coordinates swapped: the same value. A reader that took rows
    for columns gets one of the two wrong."""
    vt = np.asarray(V).T
    assert lookup(X2, X1, vt, x2, x1) == pytest.approx(want, rel=1e-12, abs=1e-12)


def test_lookup_on_every_grid_point_is_the_table_value():
    for i, a in enumerate(X1):
        for j, b in enumerate(X2):
            assert lookup(X1, X2, V, a, b) == pytest.approx(V[i][j], rel=1e-12), (a, b)


# -- one axis: a pulse width against its related pin's transition -------------------------
P1 = (0.01, 0.05, 0.5, 1.5)
PV = (0.115, 0.112, 0.833, 2.5)

HAND_1D = [
    pytest.param(0.03, 0.1135, id="first-interval-middle"),       # (0.115 + 0.112) / 2
    pytest.param(1.0, 1.6665, id="last-interval-middle"),          # 0.833 + 0.5 * 1.667
    pytest.param(2.0, 3.3335, id="beyond-the-end"),                # 0.833 + 1.5 * 1.667
    pytest.param(0.0, 0.11575, id="below-the-start"),              # 0.115 - 0.25 * (-0.003)
    pytest.param(0.5, 0.833, id="on-a-grid-point"),
    pytest.param(1.5, 2.5, id="last-point"),
    pytest.param(0.2, 0.112 + (0.15 / 0.45) * 0.721, id="third-of-the-way"),
]


@pytest.mark.parametrize("x, want", HAND_1D)
@pytest.mark.parametrize("shape", ["flat", "one-row", "one-column"])
def test_lookup_one_axis_against_the_formula(shape, x, want):
    """A min_pulse_width table (one axis) read as a flat list, as the one row a Liberty
    file writes (``values("a, b, c, d")``) and as a column (index_2 of one point)."""
    if shape == "flat":
        got = lookup(P1, (), PV, x)
    elif shape == "one-row":
        got = lookup(P1, (), [list(PV)], x)
    else:
        got = lookup(P1, (0.3,), [[v] for v in PV], x, 0.3)
    assert got == pytest.approx(want, rel=1e-12)


def test_lookup_one_point_axis_is_a_constant():
    """A one-axis table of a single point reads its value everywhere."""
    for x in (0.0, 0.2, 5.0):
        assert lookup((0.2,), (), [[7.0]], x) == 7.0


def test_lookup_table_of_one_column_reads_along_index_1():
    """Two axes, index_2 of one point (values n x 1): linear along index_1 only, the
    same wherever index_2 is asked."""
    col = [[10.0], [14.0], [25.0]]
    for x2 in (0.5, 1.0, 3.0):
        assert lookup(X1, (1.0,), col, 0.6, x2) == pytest.approx(14.0 + 0.75 * 11.0)
        assert lookup(X1, (1.0,), col, 0.9, x2) == pytest.approx(14.0 + 1.5 * 11.0)


def test_lookup_table_of_one_row_reads_along_index_2():
    """The transpose of the case above: index_1 of one point (values 1 x n), read
    linearly along index_2 as the one-column table is read along index_1. bulty's lookup
    handles the one-column table but, here, indexes a second row that a one-row table
    does not have (IndexError)."""
    row = [[10.0, 12.0, 17.0, 30.0]]
    for x1 in (0.05, 0.1, 0.4):
        assert lookup((0.1,), X2, row, x1, 7.0) == pytest.approx(17.0 + 0.75 * 13.0)
        assert lookup((0.1,), X2, row, x1, 10.0) == pytest.approx(17.0 + 1.5 * 13.0)


# -- the grid rule's prediction at a new point (bulty.char.grid._predict) ---------------------
# the kit file's setup_falling tables on its 3 (related) x 2 (constrained) grid
SX1 = (0.01, 0.5, 1.5)
SX2 = (0.01, 1.5)
SETUP_RISE = ((0.14, 0.19), (0.08, 0.12), (0.03, 0.07))
SETUP_FALL = ((0.04, 0.35), (-0.12, 0.19), (-0.29, 0.01))

HAND_SETUP = [
    # middle of the last related interval [0.5, 1.5] and of the one constrained interval:
    # rise (0.08 + 0.12 + 0.03 + 0.07) / 4, fall (-0.12 + 0.19 - 0.29 + 0.01) / 4
    pytest.param((1.0, 0.755), (0.075, -0.0525), id="last-interval-centre"),
    # beyond both upper ends (f = g = 1.5; weights 0.25, -0.75, -0.75, 2.25):
    # rise 0.02 - 0.09 - 0.0225 + 0.1575, fall -0.03 - 0.1425 + 0.2175 + 0.0225
    pytest.param((2.0, 2.245), (0.065, 0.0675), id="beyond-both-ends"),
    # first related interval, a quarter along: f = 0.245 / 0.49 = 0.5, g = 0.25:
    # rise 0.375*0.14 + 0.125*0.19 + 0.375*0.08 + 0.125*0.12,
    # fall 0.375*0.04 + 0.125*0.35 - 0.375*0.12 + 0.125*0.19
    pytest.param((0.255, 0.3825), (0.12125, 0.0375), id="first-interval-quarter"),
]


@pytest.mark.parametrize("point, want", HAND_SETUP)
def test_grid_rule_prediction_against_the_formula(point, want):
    """grid._predict (the seed of a new point's bisection) of two tables at once."""
    from bulty.char.grid import _predict

    vals = {(a, b): (SETUP_RISE[i][j], SETUP_FALL[i][j]) for i, a in enumerate(SX1) for j, b in enumerate(SX2)}
    got = _predict(list(SX1), list(SX2), vals, point)
    assert got == pytest.approx(want, rel=1e-12, abs=1e-15)


def test_grid_rule_prediction_one_axis_against_the_formula():
    """grid._predict on a one-axis table (asked at (x, 0.0), as the rule asks a pulse width)."""
    from bulty.char.grid import _predict

    vals = {(x, 0.0): (v,) for x, v in zip(P1, PV)}
    for x, want in ((1.0, 1.6665), (2.0, 3.3335), (0.03, 0.1135)):
        assert _predict(list(P1), [0.0], vals, (x, 0.0)) == pytest.approx((want,), rel=1e-12)


# -- playback: the seed of a bisection and the model value at a point off the grid ----------

def _kit():
    from bulty.char.reference import read_reference
    return read_reference(KIT)


def _arc(name: str):
    from bulty.char.cells import spec
    sp = spec(CELL)
    return sp, next(a for a in sp.arcs if a.name == name)


def _swapped_copy(tmp_path, pin: str, ttype: str, table: str, template: str, v1: str, v2: str) -> Path:
    """A copy of the kit file with one table stored the other way round: a template of its
    own whose variable_1 is the table's second axis, index_1 and index_2 exchanged, the
    values transposed. The same table, read right, gives the same numbers."""
    from bulty.liberty.model import Attr, ComplexAttr, Group, quote
    from bulty.liberty.parser import read

    lib = read(KIT)
    t = next(t for t in lib.cells()[0].group("pin", pin).groups("timing") if t.value("timing_type") == ttype)
    g = t.group(table)
    i1, i2, vals = g.floats("index_1"), g.floats("index_2"), g.table("values")
    count = lambda n: '"' + ", ".join(str(k + 1) for k in range(n)) + '"'
    lib.add(Group("lu_table_template", [quote(template)], children=[
        Attr("variable_1", quote(v1)), Attr("variable_2", quote(v2)),
        ComplexAttr("index_1", [count(len(i2))]), ComplexAttr("index_2", [count(len(i1))])]), 1)
    g.args = [quote(template)]
    g.set_table("index_1", i2, "%.10f")
    g.set_table("index_2", i1, "%.10f")
    g.set_table("values", np.asarray(vals).T, "%.10f")
    out = tmp_path / "swapped.lib"
    out.write_text(lib.render())
    return out


@pytest.mark.parametrize("stored", ["as-the-kit", "transposed"])
@pytest.mark.parametrize("point, want", HAND_SETUP)
def test_playback_predictor_setup_against_the_formula(tmp_path, stored, point, want):
    """playback.predictor: GATE->D setup_falling rise_constraint at (related, constrained)
    in seconds, from the kit file's template (related first) and from a copy whose
    template puts the constrained transition first."""
    from bulty.char.playback import predictor
    from bulty.char.reference import read_reference

    sp, arc = _arc("GATE->D setup_falling")
    model = _kit() if stored == "as-the-kit" else read_reference(_swapped_copy(
        tmp_path, "D", "setup_falling", "rise_constraint", "vio_swapped",
        "constrained_pin_transition", "related_pin_transition"))
    predict = predictor(model, sp, _kit())
    assert predict(arc, "rise_constraint", point) == pytest.approx(want[0] * NS, rel=1e-12)


def test_playback_predictor_pulse_width_against_the_formula():
    """playback.predictor on GATE->GATE min_pulse_width (kit file axis 0.01, 0.5, 1.5 ns,
    values 0.115, 0.833, 2.5 ns)."""
    from bulty.char.playback import predictor

    sp, arc = _arc("GATE->GATE min_pulse_width")
    predict = predictor(_kit(), sp, _kit())
    # last interval's middle: 0.833 + 0.5 * 1.667; beyond the end: 0.833 + 1.5 * 1.667;
    # first interval, 0.255 = halfway: (0.115 + 0.833) / 2
    for x, want in ((1.0, 1.6665), (2.0, 3.3335), (0.255, 0.474)):
        assert predict(arc, "rise_constraint", (x, 0.0)) == pytest.approx(want * NS, rel=1e-12)


# D->Q cell_rise of the kit file: slews 0.01, 0.1, 1.0 ns x loads 0.001, 0.004, 0.016, 0.064 pF
DQ_RISE_POINTS = {
    # slew halfway along [0.1, 1.0], load halfway along [0.016, 0.064] (both last intervals):
    # (0.40 + 0.86 + 0.49 + 0.97) / 4
    (0.55, 0.04): 0.68,
    # slew halfway, load beyond the end (g = 1.5): -0.25*0.40 + 0.75*0.86 - 0.25*0.49 + 0.75*0.97
    (0.55, 0.088): 1.15,
    # slew beyond the end (f = 1.5), load halfway: -0.25*0.40 - 0.25*0.86 + 0.75*0.49 + 0.75*0.97
    (1.45, 0.04): 0.78,
    # both beyond: 0.25*0.40 - 0.75*0.86 - 0.75*0.49 + 2.25*0.97
    (1.45, 0.088): 1.27,
}


@pytest.mark.parametrize("stored", ["as-the-kit", "transposed"])
def test_playback_check_model_value_off_the_grid_against_the_formula(tmp_path, stored):
    """playback.check's model value (Check.model, s) of D->Q combinational cell_rise at
    four points of the last intervals and beyond, from the kit file and from a copy whose
    template puts the load first (values transposed)."""
    from bulty.char.characterise import CellResult
    from bulty.char.playback import check
    from bulty.char.procedures import Grid, Table

    sp, arc = _arc("D->Q combinational")
    lib = KIT if stored == "as-the-kit" else _swapped_copy(
        tmp_path, "Q", "combinational", "cell_rise", "del_swapped",
        "total_output_net_capacitance", "input_net_transition")
    slews, loads = (0.55, 1.45), (0.04, 0.088)
    measured = CellResult(sp, _kit().header, "tt_025C_1v80",
                          {arc.name: [Table("cell_rise", Grid("playback", slews, loads), np.zeros((2, 2)))]}, {})
    checks = check(lib, measured, arcs=[arc.name])
    assert len(checks) == 4
    for c in checks:
        want = DQ_RISE_POINTS[(round(c.x1 / NS, 6), round(c.x2 / 1e-12, 6))]
        assert c.model == pytest.approx(want * NS, rel=1e-12), str(c)


# -- the kit comparison: a written table on a grid of its own, read at the kit's points ------

def _corner_offsets():
    """Four offsets that sum to zero: the mean of a cell's four corners is unchanged, each
    corner differs."""
    return ((+0.02, -0.01), (+0.01, -0.02))


def test_vskit_compare_reads_a_finer_written_grid_at_the_kit_points(tmp_path):
    """vskit.compare, D->Q combinational delay: the written cell_rise is on a 6 x 8 grid
    whose cells are centred (arithmetically) on the kit's 3 x 4 points; its four corners
    around each kit point are 1.1 x the kit's value plus +0.02, -0.01, +0.01, -0.02 ns, so
    bilinear interpolation there gives exactly 1.1 x the kit's value: a relative error of
    +10 % at each of the 12 points. Its cell_fall is the kit's own (0 %). A reader that
    took the wrong cell, or the table transposed, reads another number."""
    from bulty.char.cells import spec
    from bulty.char.vskit import compare
    from bulty.liberty.parser import read

    k1, k2 = (0.01, 0.1, 1.0), (0.001, 0.004, 0.016, 0.064)
    w1 = (0.0, 0.02, 0.05, 0.15, 0.5, 1.5)                      # kit point i = middle of rows 2i, 2i+1
    w2 = (0.0, 0.002, 0.003, 0.005, 0.01, 0.022, 0.04, 0.088)   # kit point j = middle of cols 2j, 2j+1
    kit_rise = ((0.20, 0.23, 0.35, 0.80), (0.24, 0.27, 0.40, 0.86), (0.31, 0.35, 0.49, 0.97))
    off = _corner_offsets()
    w = np.zeros((6, 8))
    for i in range(3):
        for j in range(4):
            for a in range(2):
                for b in range(2):
                    w[2 * i + a, 2 * j + b] = 1.1 * kit_rise[i][j] + off[a][b]
    assert len(set(np.round(w.ravel(), 9))) > 12                 # the corners differ
    lib = read(KIT)
    t = next(t for t in lib.cells()[0].group("pin", "Q").groups("timing") if t.value("timing_type") == "combinational")
    g = t.group("cell_rise")
    assert tuple(g.floats("index_1")) == k1 and tuple(g.floats("index_2")) == k2
    g.set_table("index_1", w1, "%.10f")
    g.set_table("index_2", w2, "%.10f")
    g.set_table("values", w, "%.12f")
    written = tmp_path / "written.lib"
    written.write_text(lib.render())
    got = compare(written, _kit(), spec(CELL))["D->Q combinational delay"]
    rise = [e for e, p in zip(got.errors, got.points) if p.startswith("cell_rise")]
    fall = [e for e, p in zip(got.errors, got.points) if p.startswith("cell_fall")]
    assert rise == pytest.approx([0.10] * 12, abs=1e-9)
    assert fall == pytest.approx([0.0] * 12, abs=1e-12)


def test_vskit_compare_reads_a_finer_written_pulse_width_axis_at_the_kit_points(tmp_path):
    """vskit.compare, GATE->GATE min_pulse_width (one axis): the written axis 0, 0.02, 0.3,
    0.7, 1.0, 2.0 ns centres an interval on each kit point (0.01, 0.5, 1.5); the two ends
    of each are 1.2 x the kit's value -/+ 0.03 ns, so the kit point reads +20 %."""
    from bulty.char.cells import spec
    from bulty.char.vskit import compare
    from bulty.liberty.parser import read

    kit_w = (0.115, 0.833, 2.5)
    axis = (0.0, 0.02, 0.3, 0.7, 1.0, 2.0)
    vals = [v for k in kit_w for v in (1.2 * k - 0.03, 1.2 * k + 0.03)]
    lib = read(KIT)
    t = lib.cells()[0].group("pin", "GATE").groups("timing")[0]
    g = t.group("rise_constraint")
    g.set_table("index_1", axis, "%.10f")
    g.set_table("values", [vals], "%.12f")
    written = tmp_path / "written.lib"
    written.write_text(lib.render())
    got = compare(written, _kit(), spec(CELL))["GATE->GATE min_pulse_width"]
    assert got.errors == pytest.approx([0.20] * 3, abs=1e-9)
