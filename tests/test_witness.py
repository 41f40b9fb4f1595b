"""Witness decks (tests/witness/): hand-written SPICE that shares no code with bulty's
characterisation checks the written Liberty, and catches sabotaged copies of it.

First every witness check of the fresh `bulty char` file passes; then each sabotaged
copy (made by editing the file with bulty.liberty) FAILS on the arc and table it
touched, while every untouched table still passes. Sabotages: (a) values x2,
(b) rise and fall swapped, (c) cell_rise given rise_transition's values, (d) setup
given hold's values, (e) a timing_type naming the wrong edge, (f) a wrong timing_sense.

The witness runs once per test run (conftest._once), ngspice runs cached by their
text under build/test/witness/runs: a copy whose claims stimulate the same way as
the good file reuses its runs. $BULTY_WITNESS_LIB (a Liberty file) stands in for
char_lib, e.g. the committed sample for a quick run; $BULTY_WITNESS_JOBS caps the
ngspice processes (default: this process's CPUs).
"""
from __future__ import annotations

import math
import os
import shutil
from pathlib import Path

import pytest

from bulty import gates
from bulty.liberty.model import Group, quote
from bulty.liberty.parser import read
from conftest import _jobs, _once
from witness.witness import run as witness_run

DELAY = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONS = ("rise_constraint", "fall_constraint")
COMB, EDGE = "D->Q combinational", "GATE->Q rising_edge"
SETUP, HOLD = "GATE->D setup_falling", "GATE->D hold_falling"
MPW = "GATE->GATE min_pulse_width"
PINS = ("pin D", "pin GATE")
CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")
LEAK = "leakage"

DELAY_BOUND = f"{gates.DELAY_REL:.0%} or {gates.DELAY_ABS * 1e12:g} ps"
CONS_BOUND = f"{gates.CONSTRAINT_ABS * 1e12:g} ps"
PULSE_BOUND = f"{gates.PULSE_ABS * 1e12:g} ps"
CAP_BOUND = f"{gates.CAP_REL:.0%}"
LEAK_BOUND = f"{gates.LEAKAGE_REL:.0%}"


def _wjobs() -> int:
    return int(os.environ.get("BULTY_WITNESS_JOBS") or _jobs())


@pytest.fixture(scope="session")
def witness_lib(request) -> Path:
    """The file under test: char_lib, or $BULTY_WITNESS_LIB when set."""
    p = os.environ.get("BULTY_WITNESS_LIB")
    return Path(p).resolve() if p else request.getfixturevalue("char_lib")


@pytest.fixture(scope="session")
def good(witness_lib):
    """The witness checks of the file under test (a fresh cache of ngspice runs per test run)."""
    def make(folder: Path):
        shutil.rmtree(folder / "runs", ignore_errors=True)
        return witness_run(witness_lib, folder, jobs=_wjobs())
    return _once("witness", make)


# -- the good file ---------------------------------------------------------------------

ENTRIES = [
    (COMB, DELAY, DELAY_BOUND), (EDGE, DELAY, DELAY_BOUND),
    (SETUP, CONS, CONS_BOUND), (HOLD, CONS, CONS_BOUND),
    (MPW, ("rise_constraint",), PULSE_BOUND),
    ("pin D", CAPS, CAP_BOUND), ("pin GATE", CAPS, CAP_BOUND),
    (LEAK, ("leakage_power", "cell_leakage_power"), LEAK_BOUND),
]


@pytest.mark.parametrize("entry, tables, bound", ENTRIES,
                         ids=[f"{e} within {b}" for e, _, b in ENTRIES])
def test_good_file_agrees_with_witness(good, entry, tables, bound):
    """Every table of the entry is checked at off-grid points and agrees within the bound."""
    mine = [c for c in good if c.entry == entry]
    for t in tables:
        assert any(c.table.split("[")[0] == t for c in mine), f"{entry}: no {t} checked"
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, f"{entry}: the file disagrees with the witness beyond {bound}:\n" + "\n".join(bad)


def test_every_witness_check_passes(good):
    """The whole file: nothing the witness checks is off (and it checks every entry above)."""
    assert {c.entry for c in good} == {e for e, _, _ in ENTRIES}
    bad = [str(c) for c in good if not c.ok]
    assert not bad, "\n".join(bad)


# -- sabotage ------------------------------------------------------------------------------

def _timing(cell, pin: str, ttype: str) -> Group:
    found = [t for t in cell.group("pin", pin).groups("timing") if t.value("timing_type") == ttype]
    assert found, f"the file has no {ttype} timing group under pin {pin} to sabotage"
    return found[0]


def _scale(tab: Group, k: float) -> None:
    tab.set_table("values", [[k * v for v in row] for row in tab.table("values")])


def _swap_tables(t: Group, a: str, b: str) -> None:
    """Tables a and b of timing group t trade places (a missing one: the other is renamed)."""
    ga, gb = t.group(a), t.group(b)
    for g, new in ((ga, b), (gb, a)):
        if g is not None:
            k = t.children.index(g)
            t.remove(g)
            t.add(Group(new, g.args, children=[c.clone() for c in g.children]), k)


def _copy_values(t_to: Group, name_to: str, t_from: Group, name_from: str) -> None:
    src, dst = t_from.group(name_from), t_to.group(name_to)
    for attr in ("index_1", "index_2"):
        if src.attr(attr) is not None:
            dst.set_table(attr, src.floats(attr))
    dst.set_table("values", src.table("values"))


def _set_float(g: Group, name: str, v: float) -> None:
    g.set(name, "%.10f" % v)


def x2_timing(pin, ttype, tables):
    def edit(cell):
        t = _timing(cell, pin, ttype)
        for name in tables:
            _scale(t.group(name), 2.0)
    return edit


def x2_caps(cell):
    for pin in ("D", "GATE"):
        p = cell.group("pin", pin)
        for a in CAPS:
            _set_float(p, a, 2 * float(p.value(a)))


def x2_leakage(cell):
    for g in cell.groups("leakage_power"):
        _set_float(g, "value", 2 * float(g.value("value")))
    _set_float(cell, "cell_leakage_power", 2 * float(cell.value("cell_leakage_power")))


def swap_timing(pin, ttype, pairs):
    def edit(cell):
        t = _timing(cell, pin, ttype)
        for a, b in pairs:
            _swap_tables(t, a, b)
    return edit


def swap_caps(cell):
    for pin in ("D", "GATE"):
        p = cell.group("pin", pin)
        r, f = p.value("rise_capacitance"), p.value("fall_capacitance")
        p.set("rise_capacitance", f)
        p.set("fall_capacitance", r)


LEAK_PAIRS = [("D&!GATE&Q", "D&!GATE&!Q"), ("!D&!GATE&Q", "!D&!GATE&!Q")]


def swap_leakage(cell):
    """The held value's two states trade values (the leakage analogue of rise for fall)."""
    by = {g.value("when"): g for g in cell.groups("leakage_power")}
    for a, b in LEAK_PAIRS:
        va, vb = by[a].value("value"), by[b].value("value")
        by[a].set("value", vb)
        by[b].set("value", va)


def copy_timing(pin, ttype_to, name_to, ttype_from, name_from):
    def edit(cell):
        for nt, nf in zip(name_to, name_from):
            _copy_values(_timing(cell, pin, ttype_to), nt, _timing(cell, pin, ttype_from), nf)
    return edit


def retype(pin, ttype, attr, new):
    def edit(cell):
        _timing(cell, pin, ttype).set(attr, quote(new))
    return edit


def _sabotaged(good, witness_lib, name: str, edit):
    """The witness checks of a copy of the file with ``edit`` applied to its cell."""
    def make(folder: Path):
        lib = read(witness_lib)
        edit(lib.cells()[0])
        copy = folder / f"{name}.lib"
        copy.write_text(lib.render())
        return witness_run(copy, folder.parent, jobs=_wjobs())
    assert good          # the good file's runs (and the cache) come first
    return _once(f"witness/{name}", make)


def _key(c):
    return c.entry, c.table, c.point


def _untouched_pass(sab, touched):
    bad = [str(c) for c in sab if (c.entry, c.table.split("[")[0]) not in touched
           and (c.entry, c.table) not in touched and not c.ok]
    assert not bad, "an untouched table fails on the sabotaged copy:\n" + "\n".join(bad)


def _touched(sab, entry, table):
    mine = [c for c in sab if c.entry == entry and (c.table == table or c.table.split("[")[0] == table)]
    assert mine, f"no check of {entry} {table} on the sabotaged copy"
    return mine


# (a) values x2 -------------------------------------------------------------------------------

X2 = [
    ("x2_comb", x2_timing("Q", "combinational", DELAY), [(COMB, t) for t in DELAY], DELAY_BOUND),
    ("x2_edge", x2_timing("Q", "rising_edge", DELAY), [(EDGE, t) for t in DELAY], DELAY_BOUND),
    ("x2_setup", x2_timing("D", "setup_falling", CONS), [(SETUP, t) for t in CONS], CONS_BOUND),
    ("x2_hold", x2_timing("D", "hold_falling", CONS), [(HOLD, t) for t in CONS], CONS_BOUND),
    ("x2_mpw", x2_timing("GATE", "min_pulse_width", ("rise_constraint",)),
     [(MPW, "rise_constraint")], PULSE_BOUND),
    ("x2_caps", x2_caps, [(p, a) for p in PINS for a in CAPS], CAP_BOUND),
    ("x2_leakage", x2_leakage, [(LEAK, "leakage_power"), (LEAK, "cell_leakage_power")], LEAK_BOUND),
]


def _ids(rows, what):
    return [f"{r[0]}: {what(r)}" for r in rows]


def _caught(good, sab, touched, bound: str, what: str) -> None:
    """Every touched table of ``sab`` fails wherever its values moved from the good file's
    by more than the tolerance (plus the good file's own error there), at one point at
    least; every untouched table still passes."""
    g = {_key(c): c for c in good}
    for entry, table in touched:
        mine = _touched(sab, entry, table)
        must = [c for c in mine if abs(c.file - g[_key(c)].file) > c.tol + abs(g[_key(c)].file - c.witness)]
        assert must, f"{entry} {table}: {what} moves no checked value beyond {bound}"
        missed = [str(c) for c in must if c.ok]
        assert not missed, f"{entry} {table}: {what} not caught ({bound}):\n" + "\n".join(missed)
    _untouched_pass(sab, set(touched))


@pytest.mark.parametrize("name, edit, touched, bound", X2, ids=_ids(
    X2, lambda r: f"{' and '.join(sorted({e for e, _ in r[2]}))} tables x2 outside {r[3]}"))
def test_values_times_two_are_caught(good, witness_lib, name, edit, touched, bound):
    """Every doubled table fails wherever doubling moves it by more than the tolerance
    (plus the good file's own error there), and at one point at least."""
    _caught(good, _sabotaged(good, witness_lib, name, edit), touched, bound, "x2")


# (b) rise and fall swapped -----------------------------------------------------------------

SWAP = [
    ("swap_comb", swap_timing("Q", "combinational", [("cell_rise", "cell_fall"),
                                                     ("rise_transition", "fall_transition")]),
     COMB, [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")], DELAY_BOUND, True),
    ("swap_edge", swap_timing("Q", "rising_edge", [("cell_rise", "cell_fall"),
                                                   ("rise_transition", "fall_transition")]),
     EDGE, [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")], DELAY_BOUND, True),
    ("swap_setup", swap_timing("D", "setup_falling", [CONS]), SETUP, [CONS], CONS_BOUND, True),
    ("swap_hold", swap_timing("D", "hold_falling", [CONS]), HOLD, [CONS], CONS_BOUND, True),
    ("swap_mpw", swap_timing("GATE", "min_pulse_width", [CONS]), MPW, [CONS], PULSE_BOUND, True),
    ("swap_caps", swap_caps, None, [("rise_capacitance", "fall_capacitance")], CAP_BOUND, False),
    ("swap_leakage", swap_leakage, LEAK,
     [(f"leakage_power[{a}]", f"leakage_power[{b}]") for a, b in LEAK_PAIRS], LEAK_BOUND, True),
]


@pytest.mark.parametrize("name, edit, entry, pairs, bound, differ", SWAP, ids=_ids(
    SWAP, lambda r: f"{r[2] or 'pins D and GATE'} rise and fall swapped outside {r[4]}"))
def test_rise_fall_swap_is_caught(good, witness_lib, name, edit, entry, pairs, bound, differ):
    """First, from the witness values, where the two tables differ by more than the
    tolerance; there the swapped copy must fail (elsewhere the swap need not be caught).
    ``differ``: the witness does see such a point (pin capacitance: it does not, rise
    and fall of each pin are within 10 % of each other, so a swap is harmless)."""
    sab = _sabotaged(good, witness_lib, name, edit)
    # witness values do not depend on the file's values: good and sabotaged runs together
    w = {}
    for c in good + sab:
        w[_key(c)] = c.witness
    entries = [entry] if entry else list(PINS)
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
        f"{entry or 'pins'}: the witness {'sees no' if differ else 'sees a'} point where "
        f"{pairs} differ by more than {bound}")
    missed = [str(c) for c in differing if c.ok]
    assert not missed, f"{entry or 'pins'} rise/fall swap not caught ({bound}):\n" + "\n".join(missed)
    _untouched_pass(sab, touched)


# (c) cell_rise given rise_transition's values; (d) setup given hold's values -----------------

COPY = [
    ("rise_as_transition_comb", copy_timing("Q", "combinational", ["cell_rise"], "combinational",
                                            ["rise_transition"]), [(COMB, "cell_rise")], DELAY_BOUND),
    ("rise_as_transition_edge", copy_timing("Q", "rising_edge", ["cell_rise"], "rising_edge",
                                            ["rise_transition"]), [(EDGE, "cell_rise")], DELAY_BOUND),
    ("setup_as_hold", copy_timing("D", "setup_falling", CONS, "hold_falling", CONS),
     [(SETUP, t) for t in CONS], CONS_BOUND),
]


@pytest.mark.parametrize("name, edit, touched, bound", COPY, ids=_ids(
    COPY, lambda r: f"{r[2][0][0]} {' and '.join(t for _, t in r[2])} given another table outside {r[3]}"))
def test_wrong_table_values_are_caught(good, witness_lib, name, edit, touched, bound):
    """A table given another table's values fails wherever the witness of the two
    differs by more than the tolerance (the good file's error added), at one point at least."""
    _caught(good, _sabotaged(good, witness_lib, name, edit), touched, bound, "another table's values")


# (e) a timing_type naming the wrong edge; (f) a wrong timing_sense ---------------------------

CLAIM = [
    ("falling_edge", retype("Q", "rising_edge", "timing_type", "falling_edge"),
     "GATE->Q falling_edge", DELAY, EDGE),
    ("setup_rising", retype("D", "setup_falling", "timing_type", "setup_rising"),
     "GATE->D setup_rising", CONS, SETUP),
    ("hold_rising", retype("D", "hold_falling", "timing_type", "hold_rising"),
     "GATE->D hold_rising", CONS, HOLD),
    ("negative_unate", retype("Q", "combinational", "timing_sense", "negative_unate"),
     COMB, DELAY, COMB),
]


@pytest.mark.parametrize("name, edit, entry, tables, was", CLAIM,
                         ids=[f"{was} claimed as {n}: every table fails" for n, _, _, _, was in CLAIM])
def test_wrong_claim_is_caught(good, witness_lib, name, edit, entry, tables, was):
    """The witness stimulates what the copy claims: the latch does not do it, so every
    table of the arc fails at every point (by a value: the cell produces no such edge,
    or no offset in the window passes / every one does); the other arcs still pass."""
    sab = _sabotaged(good, witness_lib, name, edit)
    for t in tables:
        mine = _touched(sab, entry, t)
        passed = [str(c) for c in mine if c.ok]
        assert not passed, f"{entry} {t} (really {was}) passes the witness:\n" + "\n".join(passed)
    assert not any(c.entry == was for c in sab) or entry == was
    _untouched_pass(sab, {(entry, t) for t in tables})
