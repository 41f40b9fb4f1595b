"""Checks over several items, each with one planted item just past its bound among items that
pass (the verdict fails on that item alone) and the same item just inside (the verdict
passes), on both sides. No ngspice: synthetic Liberty text, made-up measurements.

* The kit comparison (bulty.char.vskit ``compare``, ``missing``, ``summary``): every arc
  class of dlxtp_1 within its median bound (25 % plain, 10 % extracted) but one, whose
  median |error| is 0.01 % past the bound, written values above the kit's or below; the
  same class 0.01 % inside; and ``bulty char``'s kit check (char.cli ``kit_check``), which
  leaves out the one class past the bound of its netlist's kind. Statement of work
  (bulty), acceptance B; the CI paragraph's 10 % for extracted netlists.
* Playback (bulty.char.playback ``check``): among points within tolerance, one just past
  it (model above the direct value, or below) fails alone; just inside, none fails. A
  delay in the relative regime (5 %), a slew in the absolute one (2 ps), setup and hold
  (5 ps) and min_pulse_width (5 ps). Acceptance C.
* Leakage settling (bulty.char.leakage, SETTLED = 1 %): among settled states, one whose
  power moves just past 1 % between half-time and the end in every run raises, naming
  that state, after SETTLE_ROUNDS doublings; just inside, it is taken in the first run.
* Gates: what tests/test_gates.py does not try: each gate exactly on its bound (passes:
  "at most") and a hair past it; the flip-flop lab's judges (bulty ffpath: arrivals by
  the path gate, printed table values within TABLE_ABS) with one item planted past.

Units: seconds (PS = 1e-12 s), relative errors as fractions; Liberty numbers in ns, pF, nW.
"""
from __future__ import annotations

import random
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bulty import gates
from bulty.char.cells import spec

CASES = Path(__file__).resolve().parent / "cases" / "single_item"
KIT = CASES / "dlxtp_1_kit.lib"          # made-up dlxtp_1 tables on small non-square grids
CELL = "sky130_fd_sc_hd__dlxtp_1"
CORNER = "tt_025C_1v80"
PS = 1e-12
NS = 1e-9

PASS, FAIL = True, False


def _kit():
    from bulty.char.reference import read_reference
    return read_reference(KIT)


# ======================================================================================
# (a) The kit comparison: one arc class planted past its median bound
# ======================================================================================

CLASSES = ["D->Q combinational delay", "D->Q combinational transition", "GATE->Q rising_edge delay",
           "GATE->Q rising_edge transition", "GATE->D setup_falling", "GATE->D hold_falling",
           "GATE->GATE min_pulse_width", "pin capacitance", "leakage"]
BOUNDS = {"plain": gates.MEDIAN_PLAIN, "extracted": gates.MEDIAN_EXTRACTED}


def _magnitudes(n: int, m: float, hi: float) -> list[float]:
    """``n`` magnitudes whose median is exactly ``m``: below it, values 0.2 m to 0.7 m;
    above it, values up to ``hi`` x m (an even count has two m in the middle)."""
    half = (n - 1) // 2 if n % 2 else n // 2 - 1
    small = [m * (0.2 + 0.5 * k / max(half, 1)) for k in range(half)]
    large = [m * (hi - 0.3 * k / max(half, 1)) for k in range(half)]
    return small + ([m] if n % 2 else [m, m]) + large


def _points() -> dict[str, list[tuple]]:
    """Every point of every class of the kit file, as (label, where): label as vskit names
    it (``cell_rise[i,j]``, ``rise_constraint[i]``, ``D rise_capacitance``, a ``when``),
    where: how to find the number in the file."""
    from bulty.char.reference import tables_of
    from bulty.char.vskit import arc_class
    kit, sp = _kit(), spec(CELL)
    out: dict[str, list[tuple]] = {c: [] for c in CLASSES}
    for arc in sp.arcs:
        for t in tables_of(arc):
            g, v = kit.table(sp, arc, t)
            cls = arc_class(arc, t)
            if not g.index_2:
                out[cls] += [(f"{t}[{i}]", ("table", arc, t, 0, i)) for i in range(len(g.index_1))]
            else:
                out[cls] += [(f"{t}[{i},{j}]", ("table", arc, t, i, j))
                             for i in range(len(g.index_1)) for j in range(len(g.index_2))]
    out["pin capacitance"] = [(f"{p} {k}", ("pin", p, k)) for p in ("D", "GATE")
                              for k in ("rise_capacitance", "fall_capacitance")]
    out["leakage"] = [(w, ("leakage", w)) for w in kit.leakage(sp)[0]]
    return out


def _plan(bound: float, planted: str, m: float, sign: int) -> dict[str, dict[str, float]]:
    """Relative errors per class and point: ``planted`` has median |error| ``m``, every
    error of sign ``sign``; every other class median 0.6 x bound with some single points
    up to 1.5 x bound, of both signs (a median, not a worst: they pass)."""
    plan = {}
    for cls, pts in _points().items():
        if cls == planted:
            mags, signs = _magnitudes(len(pts), m, 1.5), [sign] * len(pts)
        else:
            mags, signs = _magnitudes(len(pts), 0.6 * bound, 2.5), [(-1) ** k for k in range(len(pts))]
        errs = [s * e for s, e in zip(signs, mags)]
        random.Random(len(pts) + len(cls)).shuffle(errs)       # the middle values anywhere
        plan[cls] = {label: e for (label, _), e in zip(pts, errs)}
    return plan


def _written(tmp_path: Path, plan: dict[str, dict[str, float]]) -> Path:
    """A copy of the kit file with every number moved by its planned relative error e: each
    value k becomes k + e |k| (vskit's error at a point is relative to the kit's value
    there, a negative hold time's too); none of this file's constraint values lies within
    vskit's near-zero step (1 ps) and none of its pulse widths written back sits on the
    one-full-ramp floor, so each error reads back as planned."""
    from bulty.liberty.parser import read
    lib = read(KIT)
    cell = lib.cells()[0]
    tables = {}
    for cls, pts in _points().items():
        for label, where in pts:
            e = plan[cls][label]
            if where[0] == "table":
                _, arc, t, i, j = where
                if (arc.name, t) not in tables:
                    timing = next(g for g in cell.group("pin", arc.pin).groups("timing")
                                  if g.value("related_pin").strip('"') == arc.related_pin
                                  and g.value("timing_type").strip('"') == arc.timing_type)
                    grp = timing.group(t)
                    kv = np.asarray(grp.table("values"), float)
                    tables[(arc.name, t)] = (grp, kv, kv.copy())
                grp, kv, new = tables[(arc.name, t)]
                new[i, j] = kv[i, j] + e * abs(kv[i, j])
            elif where[0] == "pin":
                _, p, k = where
                pin = cell.group("pin", p)
                pin.set(k, "%.15f" % (float(pin.value(k)) * (1 + e)))
            else:
                g = next(g for g in cell.groups("leakage_power") if g.value("when").strip('"') == where[1])
                g.set("value", "%.15f" % (float(g.value("value")) * (1 + e)))
    for grp, _, new in tables.values():
        grp.set_table("values", new, "%.15f")
    out = tmp_path / "written.lib"
    out.write_text(lib.render())
    return out


@pytest.mark.parametrize("side", ["above-kit", "below-kit"])
@pytest.mark.parametrize("where, ok", [("past", FAIL), ("inside", PASS)])
@pytest.mark.parametrize("netlist", list(BOUNDS))
@pytest.mark.parametrize("planted", CLASSES)
def test_kit_median_fails_on_the_planted_class_only(tmp_path, planted, netlist, where, ok, side):
    """vskit: every class of dlxtp_1 within the median bound (25 % plain, 10 % extracted)
    but ``planted``, whose median |relative error| is the bound + 0.01 % (past) or - 0.01 %
    (inside), all its written values above the kit's (or all below). ``missing`` names the
    planted class alone when past and nothing when inside; ``summary`` keeps every other."""
    from bulty.char.vskit import compare, missing, summary

    bound = BOUNDS[netlist]
    m = bound + 1e-4 if where == "past" else bound - 1e-4
    sign = +1 if side == "above-kit" else -1
    plan = _plan(bound, planted, m, sign)
    classes = compare(_written(tmp_path, plan), _kit(), spec(CELL))
    assert sorted(classes) == sorted(CLASSES)
    for name, c in classes.items():             # each point's error read back as planted
        assert dict(zip(c.points, c.errors)) == pytest.approx(plan[name], abs=1e-9), name
    assert classes[planted].median_abs == pytest.approx(m, abs=1e-9)
    assert missing(classes, bound) == ([] if ok else [planted])
    s = summary(classes, bound)
    assert {n: r["kept"] for n, r in s.items()} == {n: ok or n != planted for n in CLASSES}
    assert np.sign(s[planted]["median"]) == sign


@pytest.mark.parametrize("where, ok", [("past", FAIL), ("inside", PASS)])
def test_kit_median_leakage_from_a_report(where, ok):
    """vskit.compare with the leakage states given as a report's ``{"leakage": {when:
    value}}`` (as ``bulty char`` passes them) instead of the file's groups: the kit file's
    own tables (every other class 0 %), leakage planted 0.01 % past or inside 25 %."""
    from bulty.char.vskit import compare, missing

    kit = _kit()
    kl, _ = kit.leakage(spec(CELL))
    m = gates.MEDIAN_PLAIN + (1e-4 if where == "past" else -1e-4)
    mags = _magnitudes(len(kl), m, 1.5)
    report = {"leakage": {w: v * (1 - e) for (w, v), e in zip(kl.items(), mags)}}
    classes = compare(KIT, kit, spec(CELL), leakage=report)
    assert classes["leakage"].median_abs == pytest.approx(m, abs=1e-12)
    assert missing(classes, gates.MEDIAN_PLAIN) == ([] if ok else ["leakage"])


def _result_of(path: Path):
    """A dlxtp_1 CellResult holding ``path``'s numbers (tables, pin capacitances, leakage),
    as a characterisation would hand them to ``bulty char``'s kit check."""
    from bulty.char.characterise import CellResult
    from bulty.char.procedures import Grid, Table
    from bulty.char.reference import read_reference, tables_of

    ref, sp = read_reference(path), spec(CELL)
    tables = {}
    for arc in sp.arcs:
        tabs = []
        for t in tables_of(arc):
            g, v = ref.table(sp, arc, t)
            tabs.append(Table(t, Grid(g.template, g.index_1, g.index_2),
                              np.asarray(v, float).ravel() if not g.index_2 else np.asarray(v, float)))
        tables[arc.name] = tabs
    cell = ref.cell(sp.name)
    caps = {}
    for p in ("D", "GATE"):
        r, f = (float(cell.group("pin", p).value(k)) for k in ("rise_capacitance", "fall_capacitance"))
        caps[p] = {"rise_capacitance": r, "fall_capacitance": f, "capacitance": 0.5 * (r + f)}
    leak, _ = ref.leakage(sp)
    return CellResult(sp, ref.header, CORNER, tables, caps,
                      leakage={"leakage": leak, "cell_leakage_power": sum(leak.values()) / len(leak)})


@pytest.mark.parametrize("planted", ["GATE->Q rising_edge delay", "GATE->D hold_falling", "leakage"])
def test_kit_check_leaves_out_the_planted_class_by_the_netlist_bound(tmp_path, planted):
    """char.cli.kit_check (what ``bulty char`` writes and leaves out): ``planted`` at a
    median |error| of 15 %, every other class at 6 % or less: on an extracted netlist
    (bound 10 %) it alone is left out; on a plain one (25 %) nothing is. A netlist given as
    a file is one of the two kinds (bulty.char.source.kind_of): no kind skips the check."""
    from bulty.char.cli import kit_check

    plan = _plan(gates.MEDIAN_EXTRACTED, planted, 0.15, +1)
    res = _result_of(_written(tmp_path, plan))
    for kind, want in (("extracted", [planted]), ("plain", [])):
        runs = tmp_path / kind
        runs.mkdir()
        got = kit_check(res, _kit(), 15.0, runs, kind)
        assert got["left_out"] == want, kind
        assert got["classes"][planted]["median_abs"] == pytest.approx(0.15, abs=1e-5)
        assert [n for n, c in got["classes"].items() if not c["kept"]] == want
    with pytest.raises(KeyError):
        kit_check(res, _kit(), 15.0, tmp_path, "a file")


# ======================================================================================
# (b) Playback: one point planted past its tolerance among passing ones
# ======================================================================================

def _quarters(index):
    """A quarter and three quarters of the way along every interval (arithmetically)."""
    return tuple(x for a, b in zip(index, index[1:]) for x in (a + 0.25 * (b - a), a + 0.75 * (b - a)))


def _interpolated_directly(xs, ys, v, x, y=None) -> float:
    """Linear interpolation inside the grid, written out: the bracketing interval and the
    weights of its two (or four) corners."""
    def where(axis, q):
        k = next(k for k in range(len(axis) - 1) if axis[k] <= q <= axis[k + 1])
        return k, (q - axis[k]) / (axis[k + 1] - axis[k])
    i, f = where(xs, x)
    if y is None:
        return (1 - f) * v[i] + f * v[i + 1]
    j, g = where(ys, y)
    return ((1 - f) * (1 - g) * v[i][j] + (1 - f) * g * v[i][j + 1]
            + f * (1 - g) * v[i + 1][j] + f * g * v[i + 1][j + 1])


# arc, table, and how the tolerance is judged there
PLAYBACK_TABLES = [
    ("D->Q combinational", "cell_rise", "relative"),         # 0.14-0.97 ns: 5 % is above 2 ps
    ("GATE->Q rising_edge", "fall_transition", "absolute"),  # 9-28 ps: 2 ps is above 5 %
    ("GATE->D setup_falling", "rise_constraint", "constraint"),
    ("GATE->D hold_falling", "fall_constraint", "constraint"),
    ("GATE->GATE min_pulse_width", "rise_constraint", "pulse"),
]
# (others' error, planted error just past, planted error just inside): a fraction of the
# direct value (relative) or ps
ERRORS = {"relative": (0.025, 0.0501, 0.0499), "absolute": (1.0, 2.01, 1.99),
          "constraint": (2.5, 5.01, 4.99), "pulse": (2.5, 5.01, 4.99)}


@pytest.mark.parametrize("side", ["model-above", "model-below"])
@pytest.mark.parametrize("where, ok", [("past", FAIL), ("inside", PASS)])
@pytest.mark.parametrize("at", ["first", "middle", "last"])
@pytest.mark.parametrize("arc_name, table, kind", PLAYBACK_TABLES, ids=[f"{a} {t}" for a, t, _ in PLAYBACK_TABLES])
def test_playback_fails_the_planted_point_only(arc_name, table, kind, at, where, ok, side):
    """playback.check on the kit file's {arc} {table} at the quarter points of its grid
    (the direct values made up): every point off its model value by about half its
    tolerance, alternating sides, but one (the first, a middle or the last) off by just
    past its tolerance (5 % of the direct value; 2 ps; 5 ps; 5 ps) or just inside it, the
    model above the direct value or below. Only that point fails, and only when past."""
    from bulty.char.characterise import CellResult
    from bulty.char.playback import check
    from bulty.char.procedures import Grid, Table

    kit, sp = _kit(), spec(CELL)
    arc = next(a for a in sp.arcs if a.name == arc_name)
    grid, values = kit.table(sp, arc, table)
    one_axis = not grid.index_2
    x1 = _quarters(grid.index_1)
    x2 = (None,) if one_axis else _quarters(grid.index_2)
    pts = [(a, b) for a in x1 for b in x2]
    planted = {"first": 0, "middle": len(pts) // 2, "last": len(pts) - 1}[at]
    other, past, inside = ERRORS[kind]
    s = +1 if side == "model-above" else -1
    direct = {}
    for n, (a, b) in enumerate(pts):
        model = NS * (_interpolated_directly(grid.index_1, None, values[0], a) if one_axis
                      else _interpolated_directly(grid.index_1, grid.index_2, values, a, b))
        e = s * (past if where == "past" else inside) if n == planted else other * (-1) ** n
        # model - direct = e x direct (relative) or e ps
        direct[(a, b)] = (model / (1 + e)) if kind == "relative" else model - e * PS
    vals = (np.array([direct[(a, None)] for a in x1]) if one_axis
            else np.array([[direct[(a, b)] for b in x2] for a in x1])) / kit.header.time_unit
    g = Grid("playback", x1, () if one_axis else x2)
    measured = CellResult(sp, kit.header, CORNER, {arc.name: [Table(table, g, vals)]}, {})
    checks = check(KIT, measured, arcs=[arc.name])
    assert len(checks) == len(pts)
    unit2 = kit.header.cap_unit if kind in ("relative", "absolute") else kit.header.time_unit
    for c, (a, b) in zip(checks, pts):
        assert (c.x1, c.x2) == (pytest.approx(a * NS), None if b is None else pytest.approx(b * unit2))
        model = NS * (_interpolated_directly(grid.index_1, None, values[0], a) if one_axis
                      else _interpolated_directly(grid.index_1, grid.index_2, values, a, b))
        assert c.model == pytest.approx(model, rel=1e-12)
        assert c.direct == pytest.approx(direct[(a, b)], rel=1e-12)
    want_tol = {"relative": gates.DELAY_REL * checks[planted].direct, "absolute": gates.DELAY_ABS,
                "constraint": gates.CONSTRAINT_ABS, "pulse": gates.PULSE_ABS}[kind]
    assert checks[planted].tolerance == pytest.approx(want_tol, rel=1e-12)
    assert np.sign(checks[planted].error) == s
    failing = [n for n, c in enumerate(checks) if not c.ok]
    assert failing == ([] if ok else [planted]), [str(c) for c in checks]


# ======================================================================================
# (c) Leakage: one state planted past the settling bound among settled ones
# ======================================================================================

VDD = 1.8


def _leak_ctx():
    from bulty.char.procedures import Context
    return Context(hdr=_kit().header, spec=spec(CELL), subckt="* none", model_lib="none", grids={},
                   constraint_load=0.0005)


def _drive_leakage(drift_of):
    """Drive the leakage procedure; ``drift_of(when)``: a state's relative change of power
    from half-time to the end, (p_half - p_end) / p_end, in every run. Each state's end
    power is its own (10 pW x (1 + 0.1 k)), delivered by VPB; the output sits at the
    state's level. Returns (report, the states each run held)."""
    from bulty.char import leakage
    from bulty.char.procedures import steps

    ctx = _leak_ctx()
    order = [leakage.when(s) for s in leakage.states(ctx.spec)]
    level = {leakage.when(s): s[ctx.spec.output] for s in leakage.states(ctx.spec)}
    end = {w: 10 * PS * (1 + 0.1 * k) for k, w in enumerate(order)}
    gen = steps(ctx, "leakage", None)
    tasks, held, todo = next(gen), [], list(order)
    while True:
        (task,) = tasks
        keys = re.findall(r'BULTY_POINT (\S+)"', task.deck)
        assert len(keys) == len(todo), (keys, todo)
        held.append(list(todo))
        res = {}
        for key, w in zip(keys, todo):
            res[f"{key}_q"] = VDD * level[w]
            for pin in ("VGND", "VNB", "VPWR"):
                res[f"{key}_{pin}_half"] = res[f"{key}_{pin}_end"] = 0.0 if pin == "VPWR" else 1e-12
            res[f"{key}_VPB_end"] = -end[w] / VDD
            res[f"{key}_VPB_half"] = -end[w] * (1 + drift_of(w)) / VDD
        todo = [w for w in todo if abs(drift_of(w)) > leakage.SETTLED]      # the ones run again
        try:
            tasks = gen.send({task.key: res})
        except StopIteration as stop:
            return stop.value[1], held, end


def _states():
    from bulty.char import leakage
    return [leakage.when(s) for s in leakage.states(spec(CELL))]


@pytest.mark.parametrize("side", ["falling", "rising"])
@pytest.mark.parametrize("planted", range(6))
def test_leakage_one_state_past_1pct_raises_naming_it(planted, side):
    """Five states settled (power moving +-0.5 % between half-time and the end), one moving
    1.01 % (down or up) in every run: it alone is run again, twice as long each time, and
    after SETTLE_ROUNDS doublings (idle 8 ms) the error names that state."""
    from bulty.char import leakage
    from bulty.errors import SimulationError

    w = _states()[planted]
    s = +1 if side == "falling" else -1
    drift = {x: (s * 0.0101 if x == w else 0.005 * (-1) ** k) for k, x in enumerate(_states())}
    with pytest.raises(SimulationError, match=rf"dlxtp_1 leakage in state {re.escape(w)}: not settled after 0.008 s"):
        _drive_leakage(drift.get)
    assert leakage.SETTLED == 0.01 and leakage.SETTLE_ROUNDS == 3


@pytest.mark.parametrize("side", ["falling", "rising"])
@pytest.mark.parametrize("planted", range(6))
def test_leakage_one_state_just_inside_1pct_is_taken_in_the_first_run(planted, side):
    """The same state moving 0.99 %: every state is taken from the first run (idle 1 ms),
    each at its own end power."""
    w = _states()[planted]
    s = +1 if side == "falling" else -1
    drift = {x: (s * 0.0099 if x == w else 0.005 * (-1) ** k) for k, x in enumerate(_states())}
    report, held, end = _drive_leakage(drift.get)
    assert held == [_states()]
    unit = _kit().header.leakage_unit
    assert report["leakage"] == pytest.approx({x: end[x] / unit for x in _states()}, rel=1e-12)
    assert report["leakage_record"][w]["idle_s"] == pytest.approx(1e-3)


@pytest.mark.parametrize("planted", [0, 3, 5])
def test_leakage_one_state_past_1pct_once_is_rerun_alone_and_taken(planted):
    """A state moving 1.01 % in the first run only: it alone is run again (idle 2 ms) and
    taken from that run; the others keep their first run's values."""
    from bulty.char import leakage
    from bulty.char.procedures import steps

    w = _states()[planted]
    runs = {"n": 0}
    ctx = _leak_ctx()
    level = {leakage.when(s): s[ctx.spec.output] for s in leakage.states(ctx.spec)}
    gen = steps(ctx, "leakage", None)
    tasks, held = next(gen), []
    while True:
        (task,) = tasks
        keys = re.findall(r'BULTY_POINT (\S+)"', task.deck)
        todo = _states() if runs["n"] == 0 else [w]
        assert len(keys) == len(todo)
        held.append(todo)
        res = {}
        for key, x in zip(keys, todo):
            d = 0.0101 if (x == w and runs["n"] == 0) else 0.002
            res[f"{key}_q"] = VDD * level[x]
            for pin in ("VGND", "VNB", "VPWR"):
                res[f"{key}_{pin}_half"] = res[f"{key}_{pin}_end"] = 0.0
            res[f"{key}_VPB_end"] = -(10 + runs["n"]) * PS / VDD
            res[f"{key}_VPB_half"] = -(10 + runs["n"]) * PS * (1 + d) / VDD
        runs["n"] += 1
        try:
            tasks = gen.send({task.key: res})
        except StopIteration as stop:
            report = stop.value[1]
            break
    assert held == [_states(), [w]]
    unit = ctx.hdr.leakage_unit
    assert report["leakage"] == pytest.approx({x: (11 if x == w else 10) * PS / unit for x in _states()})
    assert report["leakage_record"][w]["idle_s"] == pytest.approx(2e-3)


# ======================================================================================
# (d) Gates: exactly on each bound, and a hair past it (test_gates tries 0.01 ps either side)
# ======================================================================================

# (gate, reference value, bound as an error, absolute?): each gate's error exactly at its
# bound, reached by adding in floating point as a measurement does
ON_BOUND = [
    pytest.param(gates.delay_ok, 10.3 * PS, gates.DELAY_ABS, True, id="delay-2ps"),
    pytest.param(gates.delay_ok, 211.1 * PS, 0.05 * 211.1 * PS, False, id="delay-5pct"),
    pytest.param(gates.constraint_ok, 142.285 * PS, gates.CONSTRAINT_ABS, True, id="setup-hold-5ps"),
    pytest.param(gates.constraint_ok, -137.24 * PS, gates.CONSTRAINT_ABS, True, id="hold-negative-5ps"),
    pytest.param(gates.pulse_ok, 115.3 * PS, gates.PULSE_ABS, True, id="pulse-5ps"),
    pytest.param(gates.grid_rule_ok, 150.7 * PS, gates.GRID_RULE_ABS, True, id="grid-rule-2ps"),
    pytest.param(gates.sample_ok, 142.285 * PS, gates.SAMPLE_ABS, True, id="sample-0.1ps"),
    pytest.param(gates.budget_constraint_ok, 80.3 * PS, gates.BUDGET_CONSTRAINT_ABS, True, id="budget-0.3ps"),
    pytest.param(gates.budget_delay_ok, 302.8 * PS, 0.002 * 302.8 * PS, False, id="budget-0.2pct"),
    pytest.param(gates.path_ok, 0.7025 * NS, 0.10 * 0.7025 * NS, False, id="path-10pct"),
    pytest.param(gates.cap_ok, 1.3314e-15, 0.10 * 1.3314e-15, False, id="cap-10pct"),
    pytest.param(gates.leakage_ok, 9.98e-12, 0.10 * 9.98e-12, False, id="leakage-10pct"),
]


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("gate, ref, bound, absolute", ON_BOUND)
def test_gate_exactly_on_its_bound_passes_and_a_hair_past_fails(gate, ref, bound, absolute, sign):
    """"At most" the bound: an error of exactly the bound passes (the model above the
    reference and below); 1 fs past an absolute bound, or 1 ppm past a relative one, fails."""
    assert gate(ref, ref + sign * bound) == PASS
    hair = 1e-15 if absolute else 1e-6 * bound
    assert gate(ref, ref + sign * (bound + hair)) == FAIL


@pytest.mark.parametrize("bound", [gates.MEDIAN_PLAIN, gates.MEDIAN_EXTRACTED], ids=["plain-25pct", "extracted-10pct"])
def test_median_exactly_on_its_bound_passes(bound):
    """median_ok: "at most" 25 % (plain) or 10 % (extracted): a median |error| of exactly
    the bound passes, 1 ppm past it fails."""
    assert gates.median_ok([0.01, -bound, bound * 1.5], bound) == PASS
    assert gates.median_ok([0.01, -bound * (1 + 1e-6), bound * 1.5], bound) == FAIL


# -- the flip-flop lab (bulty ffpath): its arrivals and printed table values, both modes --------

def _ff_labs(arrival_err=None, table_err=None):
    """Both scan modes' labs: ngspice arrivals of 0.9 / 0.8 ns at ff2 (rise / fall), OpenSTA's
    5 % above them; four printed table values equal to the tables' but for the planted ones.
    ``arrival_err``: (mode, edge, relative error); ``table_err``: (mode, key, ns)."""
    from bulty.signoff import ffpath

    labs = {}
    for sce, pin in ffpath.MODES.items():
        spice = {"rise": 0.9, "fall": 0.8}
        sta = {}
        for e, v in spice.items():
            rel = 0.05 * (1 if e == "rise" else -1)
            if arrival_err and arrival_err[:2] == (sce, e):
                rel = arrival_err[2]
            sta[f"arrival_ff2_{pin}_{e}"] = v * (1 + rel)
        table = {"clk_to_q_rise": 0.3012, "clk_to_q_fall": 0.3345, "setup_rise": 0.1234, "hold_fall": -0.0456}
        printed = dict(table)
        if table_err and table_err[0] == sce:
            printed[table_err[1]] += table_err[2]
        labs[sce] = ffpath.FfLab(ffpath.StaResult(sce, {}, {**sta, **printed}, "", Path("sta.log")), table,
                                 ffpath.SpiceResult(sce, spice, Path("deck.sp")))
    return labs


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("rel, ok", [(0.1001, FAIL), (0.0999, PASS)])
@pytest.mark.parametrize("sce, edge", [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")])
def test_ffpath_lab_fails_the_planted_arrival_only(sce, edge, rel, ok, side):
    """The flip-flop lab's judge of arrivals (ffpath.FfLab.path_ok, the path gate): OpenSTA's
    arrival at ff2 (D with se = 0, SCD with se = 1) 5 % off ngspice's on three of the four,
    and 10.01 % (fails) or 9.99 % (passes) off on the planted one, above or below: only
    that mode's edge fails; no table value is a miss."""
    from bulty.signoff import ffpath

    labs = _ff_labs(arrival_err=(sce, edge, side * rel))
    failing = [(m, e) for m, lab in labs.items() for e in ffpath.EDGES if not lab.path_ok(e)]
    assert failing == ([] if ok else [(sce, edge)])
    assert labs[sce].error_pct(edge) == pytest.approx(side * rel * 100)
    assert all(lab.table_misses() == [] for lab in labs.values())


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("factor, ok", [(1.01, FAIL), (0.99, PASS)])
@pytest.mark.parametrize("sce, key", [(0, "clk_to_q_rise"), (1, "hold_fall"), (1, "setup_rise")])
def test_ffpath_lab_fails_the_planted_table_value_only(sce, key, factor, ok, side):
    """The flip-flop lab's judge of printed values (ffpath.FfLab.table_misses, TABLE_ABS =
    1e-5 ns): every value OpenSTA prints equal to the written table's interpolation but
    one, off by 1.01 x TABLE_ABS (a miss) or 0.99 x (not), above or below: that value
    alone, in that mode alone; every arrival passes."""
    from bulty.signoff import ffpath

    labs = _ff_labs(table_err=(sce, key, side * factor * ffpath.TABLE_ABS))
    misses = [(m, x) for m, lab in labs.items() for x in lab.table_misses()]
    assert len(misses) == (0 if ok else 1)
    assert all(m == sce and x.startswith(f"{key}: OpenSTA ") for m, x in misses)
    assert all(lab.path_ok(e) for lab in labs.values() for e in ffpath.EDGES)


# -- what the written library leaves out with one class that misses ---------------------------
@pytest.mark.parametrize("cell, miss, dropped", [
    ("sky130_fd_sc_hd__dlxtp_1", "GATE->Q rising_edge delay", {"GATE->Q rising_edge", "D->Q combinational"}),
    ("sky130_fd_sc_hd__dlxtp_1", "GATE->Q rising_edge transition", {"GATE->Q rising_edge", "D->Q combinational"}),
    ("sky130_fd_sc_hd__dlxtp_1", "D->Q combinational delay", {"D->Q combinational"}),
    ("sky130_fd_sc_hd__dlxtp_1", "GATE->D setup_falling", {"GATE->D setup_falling"}),
    ("sky130_fd_sc_hd__dlxtp_1", "pin capacitance", set()),
    ("sky130_fd_sc_hd__dlxtp_1", "leakage", set()),
    ("sky130_fd_sc_hd__sdfxtp_1", "CLK->Q rising_edge delay", {"CLK->Q rising_edge"}),
    ("sky130_fd_sc_hd__sdfxtp_1", "CLK->SCE hold_rising", {"CLK->SCE hold_rising"}),
])
def test_one_class_that_misses_takes_only_its_timing_group(cell, miss, dropped):
    """bulty.char.write.dropped_arcs: one class left out takes its own timing group and, for
    a latch's enable arc, the transparent D->Q arc OpenSTA times through it; nothing else."""
    from bulty.char.cells import spec
    from bulty.char.write import dropped_arcs
    assert dropped_arcs(spec(cell), [miss]) == dropped
    assert dropped_arcs(spec(cell), []) == set()
