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

import os
import shutil
from pathlib import Path

import pytest

from bulty.liberty.parser import read
from conftest import _jobs, _once
from witness.sabotage import (CAP_BOUND, CONS_BOUND, DELAY_BOUND, LEAK_BOUND, PULSE_BOUND, wjobs,
                              CAPS, CONS, DELAY, caught, claim_caught, copy_timing, file_values, retype,
                              swap_caught, swap_caps, swap_leakage, swap_timing, x2_caps,
                              x2_leakage, x2_timing)
from witness.witness import run as witness_run

COMB, EDGE = "D->Q combinational", "GATE->Q rising_edge"
SETUP, HOLD = "GATE->D setup_falling", "GATE->D hold_falling"
MPW = "GATE->GATE min_pulse_width"
PINS = ("pin D", "pin GATE")
LEAK = "leakage"


def _wjobs() -> int:
    return wjobs(_jobs())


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

LEAK_PAIRS = [("D&!GATE&Q", "D&!GATE&!Q"), ("!D&!GATE&Q", "!D&!GATE&!Q")]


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


# (a) values x2 -------------------------------------------------------------------------------

X2 = [
    ("x2_comb", x2_timing("Q", "combinational", DELAY), [(COMB, t) for t in DELAY], DELAY_BOUND),
    ("x2_edge", x2_timing("Q", "rising_edge", DELAY), [(EDGE, t) for t in DELAY], DELAY_BOUND),
    ("x2_setup", x2_timing("D", "setup_falling", CONS), [(SETUP, t) for t in CONS], CONS_BOUND),
    ("x2_hold", x2_timing("D", "hold_falling", CONS), [(HOLD, t) for t in CONS], CONS_BOUND),
    ("x2_mpw", x2_timing("GATE", "min_pulse_width", ("rise_constraint",)),
     [(MPW, "rise_constraint")], PULSE_BOUND),
    ("x2_caps", x2_caps(("D", "GATE")), [(p, a) for p in PINS for a in CAPS], CAP_BOUND),
    ("x2_leakage", x2_leakage, [(LEAK, "leakage_power"), (LEAK, "cell_leakage_power")], LEAK_BOUND),
]


def _ids(rows, what):
    return [f"{r[0]}: {what(r)}" for r in rows]


@pytest.mark.parametrize("name, edit, touched, bound", X2, ids=_ids(
    X2, lambda r: f"{' and '.join(sorted({e for e, _ in r[2]}))} tables x2 outside {r[3]}"))
def test_values_times_two_are_caught(good, witness_lib, name, edit, touched, bound):
    """Every doubled table fails wherever doubling moves it by more than the tolerance
    (plus the good file's own error there), and at one point at least."""
    caught(good, _sabotaged(good, witness_lib, name, edit), touched, bound, "x2")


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
    ("swap_caps", swap_caps(("D", "GATE")), None, [("rise_capacitance", "fall_capacitance")], CAP_BOUND, False),
    ("swap_leakage", swap_leakage(LEAK_PAIRS), LEAK,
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
    swap_caught(good, sab, [entry] if entry else list(PINS), pairs, bound, differ, entry or "pins")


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
    caught(good, _sabotaged(good, witness_lib, name, edit), touched, bound, "another table's values",
           good_file=file_values(witness_lib))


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
    claim_caught(_sabotaged(good, witness_lib, name, edit), entry, tables, was)
