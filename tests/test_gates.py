"""Every acceptance gate of bulty.gates, tried just inside its limit (must pass) and just past
it (must fail), on both sides (the model above and below the reference) and of each kind
(relative, absolute, one byte over).

The first half calls the bare judging functions; the second half drives the real judges the
same way: playback's Check (built by bulty.char.playback.check on the committed sample, and
for setup and hold on the made-up dlxtp_1 file tests/cases/single_item/dlxtp_1_kit.lib: the
library of record leaves dlxtp_1's setup and hold out, UNMET.md), the grid rule's RuleCheck,
bulty.char.sample.differences on an edited copy of either file, vskit's
ClassErrors, and the sign-off command's verdict on the borrowing path. None runs ngspice.

Units: times in seconds (PS = 1e-12 s), relative errors as fractions, sizes in bytes.
"""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from bulty import gates
from bulty.gates import (CONSTRAINT_ABS, DELAY_ABS, LIB_SIZE_LIMIT, MEDIAN_EXTRACTED, MEDIAN_PLAIN,
                         PATH_REL, SAMPLE_ABS)

from conftest import CELL, CORNER, ROOT

PS = 1e-12
SAMPLE = ROOT / "samples" / f"{CELL}__{CORNER}.lib"
# setup and hold tables of dlxtp_1 (made up: the sample leaves them out, UNMET.md)
CONSTRAINTS = ROOT / "tests" / "cases" / "single_item" / "dlxtp_1_kit.lib"

PASS, FAIL = True, False


# ======================================================================================
# The bare judging functions
# ======================================================================================

# -- delay and slew: 5 % of the direct value or 2 ps, whichever is larger ---------------
@pytest.mark.parametrize("direct_ps, model_ps, ok", [
    # relative regime: direct 100 ps, so 5 % (5 ps) is larger than 2 ps
    (100.0, 104.99, PASS), (100.0, 95.01, PASS),
    (100.0, 105.01, FAIL), (100.0, 94.99, FAIL),
    # (5 % of the direct value, not of the model's: 105.01 is within 5 % of itself, yet fails)
    # absolute regime: direct 10 ps, so 2 ps is larger than 5 % (0.5 ps)
    (10.0, 11.99, PASS), (10.0, 8.01, PASS),
    (10.0, 12.01, FAIL), (10.0, 7.99, FAIL),
    # where the two regimes meet: 5 % of 40 ps is 2 ps
    (40.0, 41.99, PASS), (40.0, 38.01, PASS),
    (40.0, 42.01, FAIL), (40.0, 37.99, FAIL),
])
def test_delay_gate_5pct_or_2ps(direct_ps, model_ps, ok):
    """delay_ok: |model - direct| <= max(5 % of direct, 2 ps)."""
    assert gates.delay_ok(direct_ps * PS, model_ps * PS) == ok
    assert gates.delay_tolerance(direct_ps * PS) == pytest.approx(max(0.05 * direct_ps, 2.0) * PS)


# -- setup and hold: 5 ps absolute, whatever the value ---------------------------------
@pytest.mark.parametrize("direct_ps, model_ps, ok", [
    (50.0, 54.99, PASS), (50.0, 45.01, PASS),
    (50.0, 55.01, FAIL), (50.0, 44.99, FAIL),
    # a hold time is often negative: still 5 ps
    (-30.0, -25.01, PASS), (-30.0, -34.99, PASS),
    (-30.0, -24.99, FAIL), (-30.0, -35.01, FAIL),
    # no relative regime: 5.01 ps off a 1 ns setup fails (it is only 0.5 %)
    (1000.0, 1004.99, PASS), (1000.0, 1005.01, FAIL), (1000.0, 994.99, FAIL),
])
def test_constraint_gate_5ps(direct_ps, model_ps, ok):
    """constraint_ok: |model - direct| <= 5 ps."""
    assert gates.constraint_ok(direct_ps * PS, model_ps * PS) == ok


# -- min_pulse_width: 5 ps absolute --------------------------------------------------------
@pytest.mark.parametrize("direct_ps, model_ps, ok", [
    (115.0, 119.99, PASS), (115.0, 110.01, PASS),
    (115.0, 120.01, FAIL), (115.0, 109.99, FAIL),
    # no relative regime: 5.01 ps off a 2.5 ns ramp-limited width fails (0.2 %)
    (2500.0, 2504.99, PASS), (2500.0, 2505.01, FAIL), (2500.0, 2494.99, FAIL),
])
def test_pulse_width_gate_5ps(direct_ps, model_ps, ok):
    """pulse_ok: |model - direct| <= 5 ps."""
    assert gates.pulse_ok(direct_ps * PS, model_ps * PS) == ok


# -- pin capacitance and leakage: 10 % relative ------------------------------------------
FF, PW = 1e-15, 1e-12


@pytest.mark.parametrize("direct, model, ok", [
    (1.331, 1.4641, PASS), (1.331, 1.1979, PASS),        # +-9.99..10 % exactly on the bound
    (1.331, 1.4645, FAIL), (1.331, 1.1975, FAIL),
    # no absolute floor: 0.011 fF off 0.1 fF fails
    (0.1, 0.109, PASS), (0.1, 0.111, FAIL), (0.1, 0.089, FAIL),
])
def test_capacitance_gate_10pct(direct, model, ok):
    """cap_ok: |model - direct| <= 10 % of direct."""
    assert gates.cap_ok(direct * FF, model * FF) == ok


@pytest.mark.parametrize("direct, model, ok", [
    (12.5, 13.749, PASS), (12.5, 11.251, PASS),
    (12.5, 13.751, FAIL), (12.5, 11.249, FAIL),
    # no absolute floor: 0.6 pW off 5.9 pW fails
    (5.9, 6.48, PASS), (5.9, 6.5, FAIL), (5.9, 5.3, FAIL),
])
def test_leakage_gate_10pct(direct, model, ok):
    """leakage_ok: |model - direct| <= 10 % of direct."""
    assert gates.leakage_ok(direct * PW, model * PW) == ok


# -- a whole timed path: 10 % of ngspice's arrival --------------------------------------
@pytest.mark.parametrize("direct_ps, model_ps, ok", [
    (700.0, 769.9, PASS), (700.0, 630.1, PASS),
    (700.0, 770.1, FAIL), (700.0, 629.9, FAIL),
    # purely relative, no 2 ps floor: a 10 ps path may be off by at most 1 ps
    (10.0, 10.99, PASS), (10.0, 11.01, FAIL), (10.0, 8.99, FAIL),
])
def test_path_gate_10pct(direct_ps, model_ps, ok):
    """path_ok: |OpenSTA - ngspice| <= 10 % of ngspice's arrival."""
    assert gates.path_ok(direct_ps * PS, model_ps * PS) == ok


# -- against the kit's tables: median |relative error| per arc class -------------------
def _just(bound: float, side: str) -> float:
    """A magnitude 0.01 % just inside or just past ``bound``."""
    return bound - 1e-4 if side == "inside" else bound + 1e-4


MEDIAN_CASES = []
for bound, name in ((MEDIAN_PLAIN, "plain 25%"), (MEDIAN_EXTRACTED, "extracted 10%")):
    for side, ok in (("inside", PASS), ("past", FAIL)):
        m = _just(bound, side)
        MEDIAN_CASES += [
            # odd count: the middle |error| decides
            pytest.param([0.01, m, 0.90], bound, ok, id=f"{name}-positive-{side}"),
            pytest.param([-0.01, -m, -0.90], bound, ok, id=f"{name}-negative-{side}"),
            pytest.param([0.01, -m, 0.90], bound, ok, id=f"{name}-mixed-{side}"),
            # even count: the mean of the two middle |errors|
            pytest.param([-0.01, m - 0.02, -(m + 0.02), 0.90], bound, ok, id=f"{name}-even-{side}"),
        ]
    # signs do not cancel: errors of +-(bound + 0.01 %) average to about zero, yet fail
    MEDIAN_CASES.append(pytest.param([_just(bound, "past"), -_just(bound, "past"), _just(bound, "past")],
                                     bound, FAIL, id=f"{name}-signs-do-not-cancel"))


@pytest.mark.parametrize("errors, bound, ok", MEDIAN_CASES)
def test_median_gate(errors, bound, ok):
    """median_ok: median of |relative error| <= 25 % (plain netlist) or 10 % (extracted)."""
    assert gates.median_ok(errors, bound) == ok


def test_median_of_no_errors_is_an_error():
    with pytest.raises(ValueError, match="no errors"):
        gates.median_abs([])


# -- the grid rule: a midpoint interpolates within 2 ps ----------------------------------
@pytest.mark.parametrize("direct_ps, interpolated_ps, ok", [
    (100.0, 101.99, PASS), (100.0, 98.01, PASS),
    (100.0, 102.01, FAIL), (100.0, 97.99, FAIL),
    # absolute at any size: 2.01 ps off 1 ns fails
    (1000.0, 1002.01, FAIL), (-150.0, -152.01, FAIL), (-150.0, -148.01, PASS),
])
def test_grid_rule_gate_2ps(direct_ps, interpolated_ps, ok):
    """grid_rule_ok: |interpolated - direct| <= 2 ps."""
    assert gates.grid_rule_ok(direct_ps * PS, interpolated_ps * PS) == ok


# -- a fresh run against the committed sample: 0.1 ps ----------------------------------
@pytest.mark.parametrize("sample_ps, fresh_ps, ok", [
    (142.285, 142.375, PASS), (142.285, 142.195, PASS),     # +-0.09 ps
    (142.285, 142.395, FAIL), (142.285, 142.175, FAIL),     # +-0.11 ps
    (-137.24, -137.15, PASS), (-137.24, -137.35, FAIL),
])
def test_sample_gate_0p1ps(sample_ps, fresh_ps, ok):
    """sample_ok: |fresh - sample| <= 0.1 ps."""
    assert gates.sample_ok(fresh_ps * PS, sample_ps * PS) == ok


# -- one file per cell and corner: under 50 KB ----------------------------------------
@pytest.mark.parametrize("n_bytes, ok", [
    (LIB_SIZE_LIMIT - 1, PASS),        # under the limit
    (LIB_SIZE_LIMIT, FAIL),            # "under" 50 KB: the limit itself is too big
    (LIB_SIZE_LIMIT + 1, FAIL),        # one byte over
])
def test_size_gate_50kb(n_bytes, ok, tmp_path):
    """size_ok and file_size_ok: a Liberty file is smaller than LIB_SIZE_LIMIT bytes."""
    assert gates.size_ok(n_bytes) == ok
    f = tmp_path / "cell__corner.lib"
    f.write_bytes(b"x" * n_bytes)
    assert gates.file_size_ok(f) == ok


# ======================================================================================
# The real judges
# ======================================================================================

def _sample_table(arc_name: str, table: str, lib=SAMPLE):
    """A model file (the committed sample) read as playback reads it; the arc and its
    table's first point."""
    from bulty.char.cells import spec
    from bulty.char.reference import read_reference

    model = read_reference(lib)
    sp = spec(CELL)
    arc = next(a for a in sp.arcs if a.name == arc_name)
    grid, values = model.table(sp, arc, table)
    return model, sp, arc, grid, values[0][0] * model.header.time_unit


def _playback_check(arc_name: str, table: str, direct_of_model, lib=SAMPLE):
    """bulty.char.playback.check on a model file (the sample), with the 'direct ngspice' value
    at the table's first grid point set to ``direct_of_model(model value)``: the Check it builds."""
    from bulty.char.characterise import CellResult
    from bulty.char.playback import check
    from bulty.char.procedures import Grid, Table

    model, sp, arc, grid, m = _sample_table(arc_name, table, lib)
    t = model.header.time_unit
    direct = direct_of_model(m)
    point = Grid("playback", (grid.index_1[0],), (grid.index_2[0],))
    measured = CellResult(sp, model.header, CORNER, {arc.name: [Table(table, point, np.array([[direct / t]]))]}, {})
    [c] = check(lib, measured, arcs=[arc.name])
    assert c.direct == pytest.approx(direct, abs=1e-18) and c.model == pytest.approx(m, abs=1e-18)
    return c


@pytest.mark.parametrize("rel, ok", [(+0.0499, PASS), (-0.0499, PASS), (+0.0501, FAIL), (-0.0501, FAIL)])
def test_playback_check_D_to_Q_cell_rise_5pct_relative(rel, ok):
    """D->Q cell_rise (about 211 ps at the first point: 5 % > 2 ps): the model is off the
    direct value by ``rel`` of the direct value."""
    c = _playback_check("D->Q combinational", "cell_rise", lambda m: m / (1 + rel))
    assert c.tolerance == pytest.approx(gates.DELAY_REL * c.direct)
    assert c.ok == ok, str(c)


@pytest.mark.parametrize("err_ps, ok", [(+1.99, PASS), (-1.99, PASS), (+2.01, FAIL), (-2.01, FAIL)])
def test_playback_check_D_to_Q_rise_transition_2ps_absolute(err_ps, ok):
    """D->Q rise_transition (about 15 ps at the first point: 2 ps > 5 %)."""
    c = _playback_check("D->Q combinational", "rise_transition", lambda m: m - err_ps * PS)
    assert c.tolerance == DELAY_ABS
    assert c.ok == ok, str(c)


@pytest.mark.parametrize("arc", ["GATE->D setup_falling", "GATE->D hold_falling"])
@pytest.mark.parametrize("err_ps, ok", [(+4.99, PASS), (-4.99, PASS), (+5.01, FAIL), (-5.01, FAIL)])
def test_playback_check_setup_and_hold_rise_constraint_5ps(arc, err_ps, ok):
    """GATE->D setup_falling (+140 ps) and hold_falling (-130 ps) rise_constraint, of the
    made-up dlxtp_1 file."""
    c = _playback_check(arc, "rise_constraint", lambda m: m - err_ps * PS, lib=CONSTRAINTS)
    assert c.tolerance == CONSTRAINT_ABS
    assert c.ok == ok, str(c)


@pytest.mark.parametrize("err_ps, ok", [(+1.99, PASS), (-1.99, PASS), (+2.01, FAIL), (-2.01, FAIL)])
def test_grid_rule_check_of_a_midpoint_2ps(err_ps, ok):
    """bulty.char.grid.RuleCheck: a setup midpoint of 150 ps, interpolated ``err_ps`` off."""
    from bulty.char.grid import RuleCheck

    c = RuleCheck(round=1, axis=1, point=(0.0707, 0.01), table=0, direct=150 * PS,
                  interpolated=(150 + err_ps) * PS)
    assert c.ok == ok


# three dlxtp_1 tables: (pin, timing_type, table, the file: setup and hold of the made-up file)
SAMPLE_TABLES = [("D", "setup_falling", "rise_constraint", CONSTRAINTS), ("D", "hold_falling", "rise_constraint", CONSTRAINTS),
                 ("Q", "combinational", "cell_rise", SAMPLE)]


def _shifted_copy(sample, tmp_path, where, shift_ps):
    """A copy of ``sample`` with the first value of one table moved by ``shift_ps``."""
    from bulty.liberty.parser import read
    lib = read(sample)
    pin, ttype, table = where[:3]
    t = next(t for t in lib.cells()[0].group("pin", pin).groups("timing") if t.value("timing_type") == ttype)
    rows = t.group(table).table("values")
    rows[0][0] += shift_ps * 1e-3                     # ps -> ns
    t.group(table).set_table("values", rows)
    copy = tmp_path / sample.name
    copy.write_text(lib.render())
    return copy


@pytest.mark.parametrize("where", SAMPLE_TABLES, ids=["/".join(w[:3]) for w in SAMPLE_TABLES])
@pytest.mark.parametrize("shift_ps, ok", [(+0.09, PASS), (-0.09, PASS), (+0.11, FAIL), (-0.11, FAIL)])
def test_sample_differences_0p1ps_on_an_edited_copy(tmp_path, where, shift_ps, ok):
    """bulty.char.sample.differences with its default tolerance (0.1 ps, in the file's ns): a copy
    of the file with one value of one table moved by ``shift_ps``."""
    from bulty.char.sample import differences
    diffs = differences(_shifted_copy(where[3], tmp_path, where, shift_ps), where[3])
    if ok:
        assert diffs == []
    else:
        assert len(diffs) == 1 and diffs[0].endswith("/values: differs by "
                                                     f"{abs(shift_ps) * 1e-3:g} > {SAMPLE_ABS / 1e-9:g}"), diffs


@pytest.mark.parametrize("bound, side, ok", [
    (MEDIAN_PLAIN, "inside", PASS), (MEDIAN_PLAIN, "past", FAIL),
    (MEDIAN_EXTRACTED, "inside", PASS), (MEDIAN_EXTRACTED, "past", FAIL),
])
@pytest.mark.parametrize("sign", [+1, -1])
def test_vskit_class_errors_median(bound, side, ok, sign):
    """bulty.char.vskit.ClassErrors.ok: an arc class whose errors are all of one sign and
    whose median |error| is just inside or just past the bound."""
    from bulty.char.vskit import ClassErrors

    m = _just(bound, side)
    c = ClassErrors("GATE->Q rising_edge delay", [sign * e for e in (0.001, 0.002, m, 0.5, 0.6)],
                    [f"cell_rise[0,{j}]" for j in range(5)])
    assert c.median_abs == pytest.approx(m)
    assert c.ok(bound) == ok


KEYS = ("L1_Q_rise", "L1_Q_fall", "L2_Q_rise", "L2_Q_fall", "L3_Q_rise", "L3_Q_fall")


def _lab(planted: dict[str, float] | None = None):
    """A borrow lab whose OpenSTA arrivals (two scenarios, both edges of each latch's Q, each
    from its launching edge) equal ngspice's except the planted ones, off by the given
    fractions: one item past its bound while the rest pass."""
    from bulty.signoff.borrow import Check, Launch

    planted = planted or {}
    checks = []
    for scenario in ("borrow", "open"):
        for i, key in enumerate(KEYS):
            spice = 0.30 + 0.05 * i                                   # ns from the launching edge
            sta = spice * (1 + planted.get(f"{scenario} {key}", 0.0))
            checks.append(Check(scenario, key, Launch("phi1", sta, ("L1 GATE->Q",)), sta, spice))
    return SimpleNamespace(checks=lambda: checks, source="extracted")


@pytest.mark.parametrize("item", [f"{s} {k}" for s in ("borrow", "open") for k in KEYS])
@pytest.mark.parametrize("rel, ok", [(+0.0999, PASS), (-0.0999, PASS), (+0.1001, FAIL), (-0.1001, FAIL)])
def test_signoff_verdict_on_every_arrival_10pct(item, rel, ok, capsys):
    """bulty signoff's verdict (exit 0 or 1): each of the lab's arrivals, OpenSTA against
    ngspice, 10 % (gates.path_ok); one arrival planted just inside or just past, on either
    side, while every other arrival agrees exactly."""
    from bulty.signoff.cli import _verdict

    assert _verdict(_lab({item: rel})) == (0 if ok else 1)
    out = capsys.readouterr().out
    assert ("PASS" if ok else "FAIL") in out
    if not ok:
        assert f"FAIL {item}" in out


def test_signoff_verdict_without_a_lab_is_not_a_pass(capsys):
    """A verdict that did not run all its parts is not a pass; the gate has no other bound."""
    import inspect
    from bulty.signoff import cli
    assert cli._verdict(None) == 1
    assert "not run" in capsys.readouterr().out
    assert "tolerance" not in inspect.signature(cli._verdict).parameters


# -- the fixed sample of points against the committed sdfxtp_1 sample: 0.1 ps -----------
FF_TABLES = [("Q", "rising_edge", "cell_fall"), ("SCD", "setup_rising", "rise_constraint"),
             ("SCD", "hold_rising", "fall_constraint"), ("CLK", "min_pulse_width", "fall_constraint")]


@pytest.mark.parametrize("where", FF_TABLES, ids=["/".join(w) for w in FF_TABLES])
@pytest.mark.parametrize("shift_ps, ok", [(+0.09, PASS), (-0.09, PASS), (+0.11, FAIL), (-0.11, FAIL)])
def test_point_differences_0p1ps_on_an_edited_copy(tmp_path, where, shift_ps, ok):
    """bulty.char.sample.point_differences (the fresh sdfxtp_1 run at the kit's points against
    the committed sample) with its default tolerance: a copy of the sample with the first
    value of one table moved by ``shift_ps``."""
    from bulty.char.sample import point_differences
    from conftest import FF_SAMPLE
    pin, ttype, table = where
    diffs = point_differences(_shifted_copy(FF_SAMPLE, tmp_path, where, shift_ps), FF_SAMPLE)
    assert (diffs == []) == ok, diffs
    if not ok:
        assert len(diffs) == 1 and diffs[0].startswith(f"{pin}/CLK/{ttype}/{table} at "), diffs


def test_point_differences_other_statements_exactly(tmp_path):
    from bulty.char.sample import point_differences
    from conftest import FF_SAMPLE
    import re
    text = FF_SAMPLE.read_text()
    # a pin's capacitance: a statement of the cell outside its tables, compared as text
    i = re.search(r"^\s*rise_capacitance : ", text, re.M).end()
    j = text.index(";", i)
    v = text[i:j]
    copy = tmp_path / FF_SAMPLE.name
    copy.write_text(text[:i] + v[:-1] + str((int(v[-1]) + 1) % 10) + text[j:])
    diffs = point_differences(copy, FF_SAMPLE)
    assert len(diffs) == 1 and "rise_capacitance" in diffs[0], diffs
