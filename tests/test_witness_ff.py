"""Witness decks for a flip-flop (tests/witness/ff_*.sp): SPICE written directly, that shares
no code with bulty's characterisation checks the Liberty file of the scan flop
sky130_fd_sc_hd__sdfxtp_1, and catches sabotaged copies of it.

First every witness check of the file under test passes (CLK->Q rising_edge; setup_rising
and hold_rising of D, SCD and SCE against CLK; CLK's min_pulse_width, high and low; the
four input pins' capacitances; every leakage state and cell_leakage_power). Then each
sabotaged copy (made by editing the file with bulty.liberty) FAILS on the arc and table it
touched, while every untouched table still passes. Sabotages: (a) values x2, (b) rise and
fall swapped, (c) cell_rise given rise_transition's values, (d) setup given hold's values,
(e) a timing_type naming the wrong edge, (g) SCE's setup and hold claiming the smaller of
its two cases; and (h) a single table moved just past its tolerance fails alone, moved just
inside it passes.

The file under test is the session fixture ``ff_lib`` (conftest), checked on ``ff_netlist``
(the SPICE file of the subckt it was made on) with the leakage of ``ff_report`` (its bulty
report: a file without leakage groups claims leakage there); or $BULTY_WITNESS_FF_LIB when
set, with $BULTY_WITNESS_FF_NETLIST (unset: the kit's plain subckt) and
$BULTY_WITNESS_FF_REPORT. The witness runs once per test run (conftest._once), ngspice runs
cached by their text under build/test/witness_ff/runs: a copy whose claims stimulate the same
way as the good file reuses its runs (values x2, swaps, copies of the same axes, moved tables
cost no ngspice). $BULTY_WITNESS_JOBS caps the ngspice processes (default: this process's
CPUs).

The committed sample is the library of record: it leaves out CLK->D's setup and hold and
CLK->SCE's hold (UNMET.md). The tests of those entries stay in as strict xfails named by
their rows; the same sabotages of a kind are also planted on SCD's setup, which is written.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import _jobs, _once
from listed import arc_row, need_arc, xfail
from witness.sabotage import (CAP_BOUND, CONS_BOUND, DELAY_BOUND, LEAK_BOUND, PULSE_BOUND, wjobs,
                              CAPS, CONS, DELAY, UnderTest, all_pass, caught, claim_caught, copy_timing,
                              fails_alone, file_tables, file_values, planted_shifts, retype, runs_made,
                              sabotaged_copy, shifted, smaller_case, swap_caught, swap_caps, swap_leakage,
                              swap_timing, under_test, x2_caps, x2_leakage, x2_timing)
from witness.witness import run as witness_run

FF_CELL = "sky130_fd_sc_hd__sdfxtp_1"
DATA = ("D", "SCD", "SCE")
EDGE = "CLK->Q rising_edge"
SETUP = {p: f"CLK->{p} setup_rising" for p in DATA}
HOLD = {p: f"CLK->{p} hold_rising" for p in DATA}
MPW = "CLK->CLK min_pulse_width"
INPUTS = ("CLK", "D", "SCD", "SCE")
PINS = tuple(f"pin {p}" for p in INPUTS)
LEAK = "leakage"
# the entries the library of record leaves out (their medians against the kit's tables miss
# 10 %): the tests of them stay in as strict xfails named by their UNMET.md rows (a file given
# by $BULTY_WITNESS_FF_LIB is judged as it is)
LEFT_OUT = {SETUP["D"]: "CLK->D setup_rising", HOLD["D"]: "CLK->D hold_rising", HOLD["SCE"]: "CLK->SCE hold_rising"}


_ARC = re.compile(r"^(\w+)->(\w+) (\w+)$")


def _arc(entry: str) -> tuple[str, str, str]:
    """An entry "CLK->D setup_rising" as (pin, related pin, timing_type)."""
    rel, pin, ttype = _ARC.match(entry).groups()
    return pin, rel, ttype


def _row(entry: str) -> str:
    return arc_row(FF_CELL, *_arc(entry))


def _on(entry: str | None, *row, id: str | None = None):
    """A parametrisation touching ``entry``: a strict xfail by its row where the sample leaves it
    out (the test raises a ListedMiss by that row where it meets the entry: :func:`_needs`)."""
    marks = ([xfail(_row(entry))] if entry in LEFT_OUT and not os.environ.get("BULTY_WITNESS_FF_LIB") else [])
    return pytest.param(*row, marks=marks, id=id)


def _needs(under: UnderTest, *entries: str) -> None:
    """The test needs these timing entries in the file under test: a ListedMiss by the row of
    the first one the file leaves out (read from the file)."""
    for e in entries:
        if _ARC.match(e):
            need_arc(under.lib, FF_CELL, *_arc(e))


def _written(entry: str) -> bool:
    return entry not in LEFT_OUT or bool(os.environ.get("BULTY_WITNESS_FF_LIB"))


def _wjobs() -> int:
    return wjobs(_jobs())


@pytest.fixture(scope="session")
def under(request) -> UnderTest:
    """The file under test, its netlist and its report: ff_lib, ff_netlist, ff_report, or
    $BULTY_WITNESS_FF_LIB with $BULTY_WITNESS_FF_NETLIST and $BULTY_WITNESS_FF_REPORT."""
    return under_test(request, "BULTY_WITNESS_FF_LIB", "ff_lib", "ff_netlist", "ff_report")


@pytest.fixture(scope="session")
def good(under):
    """The witness checks of the file under test (a fresh cache of ngspice runs per test run)."""
    def make(folder: Path):
        shutil.rmtree(folder / "runs", ignore_errors=True)
        return witness_run(under.lib, folder, jobs=_wjobs(), netlist=under.netlist, report=under.report)
    return _once("witness_ff", make)


def _sabotaged(good, under, name: str, edit, no_new_runs: bool = False):
    """The witness checks of a copy of the file (and of its report) with ``edit`` applied
    (``no_new_runs``: the copy must reuse the good file's ngspice runs, every one)."""
    def make(folder: Path):
        lib, report = sabotaged_copy(under, edit, folder, name)
        before = runs_made(folder.parent)
        checks = witness_run(lib, folder.parent, jobs=_wjobs(), netlist=under.netlist, report=report)
        assert not no_new_runs or runs_made(folder.parent) == before, f"{name}: the copy ran ngspice anew"
        return checks
    assert good          # the good file's runs (and the cache) come first
    return _once(f"witness_ff/{name}", make)


# -- the good file ---------------------------------------------------------------------

ENTRIES = ([(EDGE, DELAY, DELAY_BOUND)]
           + [(SETUP[p], CONS, CONS_BOUND) for p in DATA]
           + [(HOLD[p], CONS, CONS_BOUND) for p in DATA]
           + [(MPW, CONS, PULSE_BOUND)]
           + [(p, CAPS, CAP_BOUND) for p in PINS]
           + [(LEAK, ("leakage_power", "cell_leakage_power"), LEAK_BOUND)])


@pytest.mark.parametrize("entry, tables, bound", [_on(e, e, t, b, id=f"{e} within {b}") for e, t, b in ENTRIES])
def test_good_file_agrees_with_witness(good, under, entry, tables, bound):
    """Every table of the entry is checked at off-grid points and agrees within the bound."""
    _needs(under, entry)
    mine = [c for c in good if c.entry == entry]
    for t in tables:
        assert any(c.table.split("[")[0] == t for c in mine), f"{entry}: no {t} checked"
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, f"{entry}: the file disagrees with the witness beyond {bound}:\n" + "\n".join(bad)


def test_every_witness_check_passes(good):
    """The whole file: nothing the witness checks is off (and it checks every entry above the
    sample holds, every leakage state of the 32)."""
    assert {c.entry for c in good} == {e for e, _, _ in ENTRIES if _written(e)}
    assert len([c for c in good if c.table.startswith("leakage_power[")]) == 2 ** len(INPUTS + ("Q",))
    bad = [str(c) for c in good if not c.ok]
    assert not bad, "\n".join(bad)


# -- sabotage ------------------------------------------------------------------------------

def _leak_pairs(good) -> list:
    """Each state with Q paired with the same inputs' state with !Q (the two values the
    flop can hold: the leakage analogue of rise for fall), as the claims spell them (the
    file's leakage groups, or its report's)."""
    whens = [c.table[len("leakage_power["):-1] for c in good if c.table.startswith("leakage_power[")]
    pairs = []
    for w in whens:
        lits = w.split("&")
        if "Q" in lits:
            other = "&".join("!Q" if x == "Q" else x for x in lits)
            if other in whens:
                pairs.append((w, other))
    return pairs


def _ids(rows, what):
    return [f"{r[0]}: {what(r)}" for r in rows]


# (a) values x2 -------------------------------------------------------------------------------

X2 = ([("x2_edge", x2_timing("Q", "rising_edge", DELAY), [(EDGE, t) for t in DELAY], DELAY_BOUND)]
      + [(f"x2_setup_{p}", x2_timing(p, "setup_rising", CONS), [(SETUP[p], t) for t in CONS], CONS_BOUND)
         for p in DATA]
      + [(f"x2_hold_{p}", x2_timing(p, "hold_rising", CONS), [(HOLD[p], t) for t in CONS], CONS_BOUND)
         for p in DATA]
      + [("x2_mpw", x2_timing("CLK", "min_pulse_width", CONS), [(MPW, t) for t in CONS], PULSE_BOUND),
         ("x2_caps", x2_caps(INPUTS), [(p, a) for p in PINS for a in CAPS], CAP_BOUND),
         ("x2_leakage", x2_leakage, [(LEAK, "leakage_power"), (LEAK, "cell_leakage_power")], LEAK_BOUND)])


@pytest.mark.parametrize("name, edit, touched, bound", [
    _on(r[2][0][0], *r, id=i) for r, i in zip(X2, _ids(
        X2, lambda r: f"{' and '.join(sorted({e for e, _ in r[2]}))} tables x2 outside {r[3]}"))])
def test_values_times_two_are_caught(good, under, name, edit, touched, bound):
    """Every doubled table fails wherever doubling moves it by more than the tolerance
    (plus the good file's own error there), and at one point at least."""
    _needs(under, *(e for e, _ in touched))
    caught(good, _sabotaged(good, under, name, edit), touched, bound, "x2")


# (b) rise and fall swapped -----------------------------------------------------------------

EDGE_PAIRS = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]
SWAP = ([("swap_edge", swap_timing("Q", "rising_edge", EDGE_PAIRS), EDGE, EDGE_PAIRS, DELAY_BOUND, True)]
        + [(f"swap_setup_{p}", swap_timing(p, "setup_rising", [CONS]), SETUP[p], [CONS], CONS_BOUND, True)
           for p in DATA]
        + [(f"swap_hold_{p}", swap_timing(p, "hold_rising", [CONS]), HOLD[p], [CONS], CONS_BOUND, True)
           for p in DATA]
        + [("swap_mpw", swap_timing("CLK", "min_pulse_width", [CONS]), MPW, [CONS], PULSE_BOUND, True),
           ("swap_caps", swap_caps(INPUTS), None, [("rise_capacitance", "fall_capacitance")], CAP_BOUND,
            False)])


@pytest.mark.parametrize("name, edit, entry, pairs, bound, differ", [
    _on(r[2], *r, id=i) for r, i in zip(SWAP, _ids(
        SWAP, lambda r: f"{r[2] or 'pins ' + ', '.join(INPUTS)} rise and fall swapped outside {r[4]}"))])
def test_rise_fall_swap_is_caught(good, under, name, edit, entry, pairs, bound, differ):
    """First, from the witness values, where the two tables differ by more than the
    tolerance; there the swapped copy must fail (elsewhere the swap need not be caught).
    ``differ``: the witness does see such a point (pin capacitance: it does not; its rise
    and fall of each pin lie within the 10 % tolerance plus the good file's own error on
    the other value, so a swap is harmless: asserted)."""
    _needs(under, *([entry] if entry else []))
    sab = _sabotaged(good, under, name, edit)
    swap_caught(good, sab, [entry] if entry else list(PINS), pairs, bound, differ, entry or "pins")


def test_leakage_q_swap_is_caught(good, under):
    """Each state with Q trades values with the same inputs' state with !Q (16 pairs): the
    copy fails wherever the witness's two values differ by more than 10 % (it sees such a
    pair); cell_leakage_power, their mean, is untouched and still passes."""
    pairs = _leak_pairs(good)
    assert len(pairs) == 2 ** len(INPUTS), f"{len(pairs)} Q/!Q pairs of leakage states"
    sab = _sabotaged(good, under, "swap_leakage", swap_leakage(pairs))
    swap_caught(good, sab, [LEAK], [(f"leakage_power[{a}]", f"leakage_power[{b}]") for a, b in pairs],
                LEAK_BOUND, True, LEAK)


# (c) cell_rise given rise_transition's values; (d) setup given hold's values -----------------

COPY = [
    ("rise_as_transition_edge", copy_timing("Q", "rising_edge", ["cell_rise"], "rising_edge",
                                            ["rise_transition"]), [(EDGE, "cell_rise")], DELAY_BOUND),
    ("setup_as_hold_D", copy_timing("D", "setup_rising", CONS, "hold_rising", CONS),
     [(SETUP["D"], t) for t in CONS], CONS_BOUND),
    ("setup_as_hold_SCD", copy_timing("SCD", "setup_rising", CONS, "hold_rising", CONS),
     [(SETUP["SCD"], t) for t in CONS], CONS_BOUND),
]


@pytest.mark.parametrize("name, edit, touched, bound", [
    _on(r[2][0][0], *r, id=i) for r, i in zip(COPY, _ids(
        COPY, lambda r: f"{r[2][0][0]} {' and '.join(t for _, t in r[2])} given another table outside {r[3]}"))])
def test_wrong_table_values_are_caught(good, under, name, edit, touched, bound):
    """A table given another table's values fails wherever the witness of the two
    differs by more than the tolerance (the good file's error added), at one point at least."""
    _needs(under, *(e for e, _ in touched))
    caught(good, _sabotaged(good, under, name, edit), touched, bound, "another table's values",
           good_file=file_values(under.lib))


# (e) a timing_type naming the wrong edge -------------------------------------------------------

CLAIM = [
    ("falling_edge", retype("Q", "rising_edge", "timing_type", "falling_edge"),
     "CLK->Q falling_edge", DELAY, EDGE),
    ("setup_falling", retype("D", "setup_rising", "timing_type", "setup_falling"),
     "CLK->D setup_falling", CONS, SETUP["D"]),
    ("hold_falling", retype("D", "hold_rising", "timing_type", "hold_falling"),
     "CLK->D hold_falling", CONS, HOLD["D"]),
    ("setup_falling_SCD", retype("SCD", "setup_rising", "timing_type", "setup_falling"),
     "CLK->SCD setup_falling", CONS, SETUP["SCD"]),
]


@pytest.mark.parametrize("name, edit, entry, tables, was", [
    _on(r[4], *r, id=f"{r[4]} claimed as {r[2].split()[1]}: every table fails") for r in CLAIM])
def test_wrong_claim_is_caught(good, under, name, edit, entry, tables, was):
    """The witness stimulates what the copy claims: the flop captures on CLK's rising edge,
    not its falling one, so every table of the arc fails at every point (no Q edge after
    the falling edge; no offset in the window passes); the other arcs still pass."""
    _needs(under, was)
    claim_caught(_sabotaged(good, under, name, edit), entry, tables, was)


# (g) SCE's setup and hold claiming the smaller of its two cases ----------------------------------

SMALLER = [(SETUP["SCE"], CONS), (HOLD["SCE"], CONS)]


@pytest.mark.parametrize("entry, tables", [_on(e, e, t, id=f"{e}: the smaller case claimed") for e, t in SMALLER])
def test_smaller_case_is_caught(good, under, entry, tables):
    """SCE decides the next state in two sensitizations (D=0, SCD=1 and D=1, SCD=0); the
    witness measures both at each point and judges by the worse, larger one, as bulty writes
    it. A copy whose tables claim the smaller case at the witness's points (each moved there by
    the witness's smaller minus larger case) fails wherever the two cases differ by more than
    the tolerance plus the good file's own error, at one point at least (the witness sees such
    a point); every untouched table still passes; the copy costs no ngspice."""
    _needs(under, entry)
    edit = smaller_case(good, file_tables(under.lib), entry, tables)
    name = "smaller_case_" + entry.split()[1].split("_")[0] + "_SCE"
    sab = _sabotaged(good, under, name, edit, no_new_runs=True)
    caught(good, sab, [(entry, t) for t in tables], CONS_BOUND, "the smaller case")


# (h) one table of one arc just past its tolerance fails alone; just inside, passes ---------------

PLANTED = [_on(e, e, "rise_constraint", id=f"{e} rise_constraint") for e in (SETUP["D"], SETUP["SCD"])]


@pytest.mark.parametrize("entry, table", PLANTED)
def test_one_table_just_past_its_tolerance_fails_alone(good, under, entry, table):
    """A setup rise_constraint (CLK->D's; CLK->SCD's) moved by its tolerance less the good
    file's own error at the checked points, plus 2 % of the tolerance: every check of that
    table fails, every other check of the file passes; the copy costs no ngspice."""
    _needs(under, entry)
    past, _ = planted_shifts(good, entry, table)
    sab = _sabotaged(good, under, f"planted_past_{entry.split()[0][5:]}", shifted(entry, table, past),
                     no_new_runs=True)
    fails_alone(good, sab, entry, table)


@pytest.mark.parametrize("entry, table", PLANTED)
def test_one_table_just_inside_its_tolerance_passes(good, under, entry, table):
    """The same table moved by a bit less (2 % of the tolerance) than its tolerance less the
    good file's own error: every check passes; the copy costs no ngspice."""
    _needs(under, entry)
    _, inside = planted_shifts(good, entry, table)
    all_pass(good, _sabotaged(good, under, f"planted_inside_{entry.split()[0][5:]}", shifted(entry, table, inside),
                              no_new_runs=True))
