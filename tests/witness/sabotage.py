"""Sabotaged copies of a Liberty file, and what their witness checks must show.

Test-side helpers shared by tests/test_witness.py (the latch) and
tests/test_witness_ff.py (the flip-flop). They are not part of the witness: the
witness (witness.py and the decks) reads the file with liberty-parser and imports
only bulty.gates from bulty; these helpers edit copies of the file under test with
bulty.liberty and judge the witness's checks of them.

Edits (``edit(cell)``, the cell group of bulty.liberty) are made by the factories
below; judges take the witness checks (witness.Check) of the good file and of the
sabotaged copy.
"""
from __future__ import annotations

import math
import os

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


def x2_leakage(cell):
    for g in cell.groups("leakage_power"):
        set_float(g, "value", 2 * float(g.value("value")))
    set_float(cell, "cell_leakage_power", 2 * float(cell.value("cell_leakage_power")))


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


def swap_leakage(pairs):
    """The states of each pair (``when`` texts) trade values (the leakage analogue of
    rise for fall: the two values a held output can have)."""
    def edit(cell):
        by = {g.value("when"): g for g in cell.groups("leakage_power")}
        for a, b in pairs:
            va, vb = by[a].value("value"), by[b].value("value")
            by[a].set("value", vb)
            by[b].set("value", va)
    return edit


def copy_timing(pin, ttype_to, name_to, ttype_from, name_from):
    def edit(cell):
        for nt, nf in zip(name_to, name_from):
            copy_values(timing(cell, pin, ttype_to), nt, timing(cell, pin, ttype_from), nf)
    return edit


def retype(pin, ttype, attr, new):
    def edit(cell):
        timing(cell, pin, ttype).set(attr, quote(new))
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


def file_values(path):
    """(entry, table, point) -> the value of the file ``path``'s table there (read with
    liberty-parser, interpolated as the witness does): the good file's value at a point
    its own checks do not have (a sabotaged copy given another table's axes)."""
    from pathlib import Path

    from liberty.parser import parse_liberty

    from witness.witness import _axes, _s, _values, lookup
    lib = parse_liberty(Path(path).read_text())
    tabs = {}
    for p in lib.get_groups("cell")[0].get_groups("pin"):
        for t in p.get_groups("timing"):
            entry = (f"{_s(t.get('related_pin', ''))}->{_s(p.args[0])} "
                     f"{_s(t.get('timing_type', 'combinational'))}")
            for tab in t.groups:
                axes = _axes(lib, tab)
                tabs[(entry, tab.group_name)] = (axes, _values(tab, tuple(len(a) for _, a in axes) or (1,)))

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
    the tolerance; there the swapped copy must fail (elsewhere the swap need not be
    caught). ``differ``: the witness does see such a point (when it sees none, a swap
    is harmless and that is asserted instead). Every untouched table still passes."""
    # witness values do not depend on the file's values: good and sabotaged runs together
    w = {}
    for c in good + sab:
        w[key(c)] = c.witness
    touched, differing = set(), []
    for e in entries:
        for a, b in pairs:
            touched |= {(e, a), (e, b)}
            for this, other in ((a, b), (b, a)):
                for c in [c for c in sab if c.entry == e and c.table == this]:
                    wo = w.get((e, other, c.point))
                    if wo is not None and (not math.isfinite(wo) or abs(wo - c.witness) > c.tol):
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
