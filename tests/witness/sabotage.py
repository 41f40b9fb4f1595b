"""Sabotaged copies of a Liberty file, and what their witness checks must show.

Test-side helpers shared by tests/test_witness.py (the latch) and
tests/test_witness_ff.py (the flip-flop). They are not part of the witness: the
witness (witness.py and the decks) reads the file with liberty-parser and imports
only bulty.gates from bulty; these helpers edit copies of the file under test with
bulty.liberty and judge the witness's checks of them.

Edits (``edit(cell)``, the cell group of bulty.liberty; ``Edit(cell=..., report=...)``
when the copy of the file's bulty report is edited too: leakage, which a file without
leakage groups claims in its report) are made by the factories below; judges take the
witness checks (witness.Check) of the good file and of the sabotaged copy.
"""
from __future__ import annotations

import json
import math
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from bulty import gates
from bulty.liberty.model import Group, quote

DELAY = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONS = ("rise_constraint", "fall_constraint")
CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")

# each entry's bound, as the tests name it
DELAY_BOUND = f"{gates.DELAY_REL:.0%} or {gates.DELAY_ABS * 1e12:g} ps"
CONS_BOUND = f"{gates.CONSTRAINT_ABS * 1e12:g} ps"
PULSE_BOUND = f"{gates.PULSE_ABS * 1e12:g} ps"
CAP_BOUND = f"{gates.CAP_REL:.0%}"
LEAK_BOUND = f"{gates.LEAKAGE_REL:.0%}"


def wjobs(default: int) -> int:
    """ngspice processes for the witness: $BULTY_WITNESS_JOBS, else ``default``."""
    return int(os.environ.get("BULTY_WITNESS_JOBS") or default)


@dataclass(frozen=True)
class UnderTest:
    """What the witness checks: the Liberty file, the SPICE file of the subckt it was made on
    (None: the kit's plain subckt) and its bulty report (the leakage a file without leakage
    groups claims)."""
    lib: Path
    netlist: Path | None
    report: Path


def under_test(request, env: str, lib: str, netlist: str, report: str) -> UnderTest:
    """The fixtures ``lib``, ``netlist``, ``report``; or, when $``env`` (a name ending in
    _LIB) names a Liberty file, that file with $..._NETLIST (unset: the kit's plain subckt)
    and $..._REPORT (needed: leakage is checked from it when the file has none), e.g.
    $BULTY_WITNESS_FF_LIB, $BULTY_WITNESS_FF_NETLIST, $BULTY_WITNESS_FF_REPORT."""
    path = os.environ.get(env)
    if not path:
        return UnderTest(*(Path(request.getfixturevalue(f)) for f in (lib, netlist, report)))
    stem = env.removesuffix("_LIB")
    net, rep = os.environ.get(f"{stem}_NETLIST"), os.environ.get(f"{stem}_REPORT")
    assert rep, f"${env} is set: ${stem}_REPORT must name its bulty report (the leakage it claims)"
    return UnderTest(Path(path).resolve(), Path(net).resolve() if net else None, Path(rep).resolve())


@dataclass(frozen=True)
class Edit:
    """A sabotage: ``cell(cell group)`` edits the copy of the Liberty file, ``report(dict)``
    the copy of its report's JSON."""
    cell: Callable | None = None
    report: Callable | None = None


def as_edit(edit) -> Edit:
    return edit if isinstance(edit, Edit) else Edit(cell=edit)


def runs_made(folder: Path) -> int:
    """The ngspice runs in a witness cache folder (``folder``/runs)."""
    runs = Path(folder) / "runs"
    return sum(1 for d in runs.iterdir() if (d / "done").exists()) if runs.exists() else 0


def sabotaged_copy(ut: UnderTest, edit, folder: Path, name: str) -> tuple:
    """The copies of ``ut``'s Liberty file and report with ``edit`` applied, in ``folder``: (lib, report)."""
    from bulty.liberty.parser import read
    e = as_edit(edit)
    lib = read(ut.lib)
    if e.cell:
        e.cell(lib.cells()[0])
    copy = Path(folder) / f"{name}.lib"
    copy.write_text(lib.render())
    rep = json.loads(Path(ut.report).read_text())
    if e.report:
        e.report(rep)
    rcopy = Path(folder) / f"{name}.report.json"
    rcopy.write_text(json.dumps(rep, indent=1) + "\n")
    return copy, rcopy


# -- edits ------------------------------------------------------------------------------------

def timing(cell, pin: str, ttype: str) -> Group:
    found = [t for t in cell.group("pin", pin).groups("timing") if t.value("timing_type") == ttype]
    assert found, f"the file has no {ttype} timing group under pin {pin} to sabotage"
    return found[0]


def scale(tab: Group, k: float) -> None:
    tab.set_table("values", [[k * v for v in row] for row in tab.table("values")])


def swap_tables(t: Group, a: str, b: str) -> None:
    """Tables a and b of timing group t trade places (a missing one: the other is renamed)."""
    ga, gb = t.group(a), t.group(b)
    for g, new in ((ga, b), (gb, a)):
        if g is not None:
            k = t.children.index(g)
            t.remove(g)
            t.add(Group(new, g.args, children=[c.clone() for c in g.children]), k)


def copy_values(t_to: Group, name_to: str, t_from: Group, name_from: str) -> None:
    src, dst = t_from.group(name_from), t_to.group(name_to)
    for attr in ("index_1", "index_2"):
        if src.attr(attr) is not None:
            dst.set_table(attr, src.floats(attr))
    dst.set_table("values", src.table("values"))


def set_float(g: Group, name: str, v: float) -> None:
    g.set(name, "%.10f" % v)


def x2_timing(pin, ttype, tables):
    def edit(cell):
        t = timing(cell, pin, ttype)
        for name in tables:
            scale(t.group(name), 2.0)
    return edit


def x2_caps(pins):
    def edit(cell):
        for pin in pins:
            p = cell.group("pin", pin)
            for a in CAPS:
                set_float(p, a, 2 * float(p.value(a)))
    return edit


def _report_caps(rep, pins) -> dict:
    pc = rep.get("pin_capacitance") or {}
    return {pin: pc[pin] for pin in pins if isinstance(pc.get(pin), dict)}


def x2_caps_claims(pins) -> Edit:
    """The pins' capacitances x2 wherever they are claimed: in the file where its pins have
    them, and in the report's ``pin_capacitance`` (what a file without them is checked
    against: a clock gate's file made on the plain netlist leaves them out)."""
    def edit(cell):
        for pin in pins:
            p = cell.group("pin", pin)
            for a in CAPS:
                if p.value(a) is not None:
                    set_float(p, a, 2 * float(p.value(a)))

    def edit_report(rep):
        for caps in _report_caps(rep, pins).values():
            for a in CAPS:
                if a in caps:
                    caps[a] = 2 * caps[a]
    return Edit(cell=edit, report=edit_report)


def swap_caps_claims(pins) -> Edit:
    """rise_capacitance and fall_capacitance swapped wherever they are claimed (the file's
    pins where they have them, the report's ``pin_capacitance``)."""
    def edit(cell):
        for pin in pins:
            p = cell.group("pin", pin)
            r, f = p.value("rise_capacitance"), p.value("fall_capacitance")
            if r is not None and f is not None:
                p.set("rise_capacitance", f)
                p.set("fall_capacitance", r)

    def edit_report(rep):
        for caps in _report_caps(rep, pins).values():
            caps["rise_capacitance"], caps["fall_capacitance"] = caps["fall_capacitance"], caps["rise_capacitance"]
    return Edit(cell=edit, report=edit_report)


def x2_leakage_lib(cell):
    """The file's leakage x2, where it has any (a file without leakage groups claims it in
    its report: x2_leakage_report)."""
    for g in cell.groups("leakage_power"):
        set_float(g, "value", 2 * float(g.value("value")))
    if cell.value("cell_leakage_power") is not None:
        set_float(cell, "cell_leakage_power", 2 * float(cell.value("cell_leakage_power")))


def x2_leakage_report(rep):
    leak = rep["leakage"]
    leak["leakage"] = {w: 2 * v for w, v in leak["leakage"].items()}
    leak["cell_leakage_power"] = 2 * leak["cell_leakage_power"]


x2_leakage = Edit(cell=x2_leakage_lib, report=x2_leakage_report)


def swap_timing(pin, ttype, pairs):
    def edit(cell):
        t = timing(cell, pin, ttype)
        for a, b in pairs:
            swap_tables(t, a, b)
    return edit


def swap_caps(pins):
    def edit(cell):
        for pin in pins:
            p = cell.group("pin", pin)
            r, f = p.value("rise_capacitance"), p.value("fall_capacitance")
            p.set("rise_capacitance", f)
            p.set("fall_capacitance", r)
    return edit


def swap_leakage(pairs) -> Edit:
    """The states of each pair (``when`` texts) trade values (the leakage analogue of
    rise for fall: the two values a held output can have): in the file where it has
    leakage groups, and in the report."""
    def edit(cell):
        by = {g.value("when"): g for g in cell.groups("leakage_power")}
        if not by:
            return                 # the file claims no leakage: its report does
        for a, b in pairs:
            va, vb = by[a].value("value"), by[b].value("value")
            by[a].set("value", vb)
            by[b].set("value", va)

    def edit_report(rep):
        per = rep["leakage"]["leakage"]
        for a, b in pairs:
            per[a], per[b] = per[b], per[a]
    return Edit(cell=edit, report=edit_report)


def copy_timing(pin, ttype_to, name_to, ttype_from, name_from):
    def edit(cell):
        for nt, nf in zip(name_to, name_from):
            copy_values(timing(cell, pin, ttype_to), nt, timing(cell, pin, ttype_from), nf)
    return edit


def retype(pin, ttype, attr, new):
    def edit(cell):
        timing(cell, pin, ttype).set(attr, quote(new))
    return edit


def arc(entry: str) -> tuple:
    """(pin, timing_type) of a witness entry "REL->PIN timing_type"."""
    rel_pin, ttype = entry.split(" ", 1)
    return rel_pin.split("->", 1)[1], ttype


def shifted(entry: str, table: str, by: float):
    """Edit: the table ``table`` of ``entry`` moved by ``by`` (the file's units) at every
    grid point, so at every point it is looked up (the weights of an interpolation sum
    to 1)."""
    def edit(cell):
        tab = timing(cell, *arc(entry)).group(table)
        assert tab is not None, f"{entry}: no {table} to move"
        tab.set_table("values", [[v + by for v in row] for row in tab.table("values")])
    return edit


def lookup_weights(axes, shape, points) -> np.ndarray:
    """W with W @ values.ravel() = the witness's lookup at each point: its interpolation is
    linear in the table's values, so column j is the lookup of the table that is 1 at grid
    point j and 0 elsewhere."""
    from witness.witness import lookup
    n = int(np.prod(shape))
    w = np.zeros((len(points), n))
    for j in range(n):
        unit = np.zeros(n)
        unit[j] = 1.0
        for k, p in enumerate(points):
            w[k, j] = lookup(axes, unit.reshape(shape), p)
    return w


def smaller_case(good, tables: dict, entry: str, names):
    """Edit: the tables ``names`` of ``entry`` (an arc the witness measures in several
    sensitizations and judges by the worse, larger case: SCE of sdfxtp_1) made to claim the
    SMALLER case at every point the witness checks: each table moved there by the witness's
    smaller case minus its larger one (Check.cases of the good file's checks; the grid's
    change is the least one, in the sum of squares, that moves the looked-up values so).
    What a file written from the smaller case would claim at those points, the good file's
    own error aside. ``tables``: file_tables of the good file (its axes)."""
    moves = {}
    for name in names:
        mine = [c for c in good if c.entry == entry and c.table == name]
        assert mine, f"no witness check of {entry} {name}"
        few = [str(c) for c in mine if len(c.cases) < 2 or not all(map(math.isfinite, c.cases))]
        assert not few, f"{entry} {name}: checks without two measured cases:\n" + "\n".join(few)
        axes, values = tables[(entry, name)]
        pts = [dict(c.point) for c in mine]
        w = lookup_weights(axes, values.shape, pts)
        d = np.array([min(c.cases) - max(c.cases) for c in mine])
        delta, *_ = np.linalg.lstsq(w, d, rcond=None)       # the least change with these moves
        assert np.allclose(w @ delta, d, rtol=0, atol=1e-9), f"{entry} {name}: the moves do not fit"
        moves[name] = delta.reshape(values.shape)

    def edit(cell):
        t = timing(cell, *arc(entry))
        for name, delta in moves.items():
            tab = t.group(name)
            z = np.asarray(tab.table("values"), float)
            assert z.shape == delta.shape, f"{entry} {name}: {z.shape} values, the witness read {delta.shape}"
            tab.set_table("values", (z + delta).tolist())
    return edit


# -- judges -----------------------------------------------------------------------------------

def key(c):
    return c.entry, c.table, c.point


def untouched_pass(sab, touched):
    bad = [str(c) for c in sab if (c.entry, c.table.split("[")[0]) not in touched
           and (c.entry, c.table) not in touched and not c.ok]
    assert not bad, "an untouched table fails on the sabotaged copy:\n" + "\n".join(bad)


def touched_checks(sab, entry, table):
    mine = [c for c in sab if c.entry == entry and (c.table == table or c.table.split("[")[0] == table)]
    assert mine, f"no check of {entry} {table} on the sabotaged copy"
    return mine


def file_tables(path) -> dict:
    """(entry, table) -> (axes, values) of the file ``path``'s timing tables, read with
    liberty-parser as the witness reads them."""
    from liberty.parser import parse_liberty

    from witness.witness import _axes, _s, _values
    lib = parse_liberty(Path(path).read_text())
    tabs = {}
    for p in lib.get_groups("cell")[0].get_groups("pin"):
        for t in p.get_groups("timing"):
            entry = (f"{_s(t.get('related_pin', ''))}->{_s(p.args[0])} "
                     f"{_s(t.get('timing_type', 'combinational'))}")
            for tab in t.groups:
                axes = _axes(lib, tab)
                tabs[(entry, tab.group_name)] = (axes, _values(tab, tuple(len(a) for _, a in axes) or (1,)))
    return tabs


def file_values(path):
    """(entry, table, point) -> the value of the file ``path``'s table there (read with
    liberty-parser, interpolated as the witness does): the good file's value at a point
    its own checks do not have (a sabotaged copy given another table's axes)."""
    from witness.witness import lookup
    tabs = file_tables(path)

    def value(entry, table, point):
        axes, values = tabs[(entry, table)]
        return lookup(axes, values, dict(point))
    return value


def caught(good, sab, touched, bound: str, what: str, good_file=None) -> None:
    """Every touched table of ``sab`` fails wherever its values moved from the good file's
    by more than the tolerance (plus the good file's own error there), at one point at
    least; every untouched table still passes. ``good_file`` (file_values of the good
    file): its value at a point the good file's checks do not have."""
    g = {key(c): c.file for c in good}

    def gf(c):
        return g[key(c)] if key(c) in g else good_file(c.entry, c.table, c.point)
    for entry, table in touched:
        mine = touched_checks(sab, entry, table)
        must = [c for c in mine if abs(c.file - gf(c)) > c.tol + abs(gf(c) - c.witness)]
        assert must, f"{entry} {table}: {what} moves no checked value beyond {bound}"
        missed = [str(c) for c in must if c.ok]
        assert not missed, f"{entry} {table}: {what} not caught ({bound}):\n" + "\n".join(missed)
    untouched_pass(sab, set(touched))


def swap_caught(good, sab, entries, pairs, bound: str, differ: bool, label: str) -> None:
    """First, from the witness values, where the two tables of a pair differ by more than
    the tolerance plus the good file's own error on the other table there; there the
    swapped copy must fail (elsewhere the swap need not be caught). ``differ``: the witness does see such a point (when it sees none, a swap
    is harmless and that is asserted instead). Every untouched table still passes."""
    # witness values do not depend on the file's values: good and sabotaged runs together
    w = {}
    for c in good + sab:
        w[key(c)] = c.witness
    # the swap moves a table onto the file's OTHER table, which lies off the witness's other
    # value by the good file's own error there: the swap is bound to show only where the
    # witness's two values differ by more than the tolerance plus that error
    mine = {key(c): c.file for c in good}
    touched, differing = set(), []
    for e in entries:
        for a, b in pairs:
            touched |= {(e, a), (e, b)}
            for this, other in ((a, b), (b, a)):
                for c in [c for c in sab if c.entry == e and c.table == this]:
                    wo = w.get((e, other, c.point))
                    fo = mine.get((e, other, c.point))
                    own = abs(fo - wo) if fo is not None and wo is not None and math.isfinite(wo) \
                        and math.isfinite(fo) else 0.0
                    if wo is not None and (not math.isfinite(wo) or abs(wo - c.witness) > c.tol + own):
                        differing.append(c)
    assert bool(differing) == differ, (
        f"{label}: the witness {'sees no' if differ else 'sees a'} point where "
        f"{pairs} differ by more than {bound}")
    missed = [str(c) for c in differing if c.ok]
    assert not missed, f"{label} rise/fall swap not caught ({bound}):\n" + "\n".join(missed)
    untouched_pass(sab, touched)


def claim_caught(sab, entry, tables, was) -> None:
    """The copy claims ``entry`` where the file had ``was``: the witness stimulates the
    claim, the cell does not do it, so every table of the arc fails at every point; the
    old entry is gone; every other arc still passes."""
    for t in tables:
        mine = touched_checks(sab, entry, t)
        passed = [str(c) for c in mine if c.ok]
        assert not passed, f"{entry} {t} (really {was}) passes the witness:\n" + "\n".join(passed)
    assert not any(c.entry == was for c in sab) or entry == was
    untouched_pass(sab, {(entry, t) for t in tables})


def planted_shifts(good, entry: str, table: str, margin: float = 0.02) -> tuple:
    """(past, inside): moves of the table ``table`` of ``entry`` (file units; an entry
    whose tolerance is one figure: setup, hold, pulse width) that put it just past its
    tolerance at every checked point, and just inside it at every one. With e the good
    file's own error at each point (file - witness) and the move towards the side with the
    more room: past = tol - (the smallest e that way) + margin x tol, inside = tol - (the
    largest e that way) - margin x tol (the tolerance less the good file's own error, a
    bit less)."""
    mine = [c for c in good if c.entry == entry and c.table == table]
    assert mine, f"no witness check of {entry} {table}"
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, f"{entry} {table}: the good file fails already:\n" + "\n".join(bad)
    tol = mine[0].tol
    assert all(c.tol == tol for c in mine), f"{entry} {table}: the tolerance differs between points"
    e = [c.file - c.witness for c in mine]
    up, down = tol - max(e), tol + min(e)           # room before the first check leaves
    sign = 1.0 if up >= down else -1.0
    es = [sign * x for x in e]
    past = tol - min(es) + margin * tol
    inside = tol - max(es) - margin * tol
    assert inside > 0, f"{entry} {table}: the good file's own error leaves no room inside {tol}"
    return sign * past, sign * inside


def fails_alone(good, sab, entry: str, table: str) -> None:
    """The copy fails every check of ``entry`` ``table`` (as many as the good file's) and
    passes every other check."""
    mine = [c for c in sab if c.entry == entry and c.table == table]
    assert len(mine) == len([c for c in good if c.entry == entry and c.table == table]) > 0, \
        f"{entry} {table}: not checked on the copy as on the good file"
    passed = [str(c) for c in mine if c.ok]
    assert not passed, f"{entry} {table} moved past its tolerance passes:\n" + "\n".join(passed)
    others = [str(c) for c in sab if (c.entry, c.table) != (entry, table) and not c.ok]
    assert not others, f"with only {entry} {table} moved, other checks fail:\n" + "\n".join(others)
    assert len(sab) == len(good), "the copy is not checked at the good file's points"


def all_pass(good, sab) -> None:
    assert len(sab) == len(good), "the copy is not checked at the good file's points"
    bad = [str(c) for c in sab if not c.ok]
    assert not bad, "a copy moved within its tolerance fails:\n" + "\n".join(bad)
