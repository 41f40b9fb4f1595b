"""Witness decks (tests/witness/): SPICE written directly, sharing no code with bulty's
characterisation checks the written Liberty, and catches sabotaged copies of it.

First every witness check of the fresh `bulty char` file passes; then each sabotaged
copy (made by editing the file with bulty.liberty) FAILS on the arc and table it
touched, while every untouched table still passes. Sabotages: (a) values x2,
(b) rise and fall swapped, (c) cell_rise given rise_transition's values, (d) setup
given hold's values, (e) a timing_type naming the wrong edge, (f) a wrong timing_sense;
and (h) a single table moved just past its tolerance fails alone, moved just inside it
passes.

The file under test is ``char_unchecked``: the fresh `bulty char` run's library with every
class it measured, before the kit check left any out (the library of record, ``char_lib``,
leaves out dlxtp_1's setup and hold, UNMET.md; the witness checks bulty's measurement of
every entry, as it checks leakage, which no written file holds, from the report). It is
checked on ``char_netlist`` (the SPICE file of the subckt it was made on) with the leakage
of ``char_report``. The witness runs once per test run
(conftest._once), ngspice runs cached by their text under build/test/witness/runs: a copy
whose claims stimulate the same way as the good file reuses its runs. $BULTY_WITNESS_LIB
(a Liberty file, e.g. the committed sample for a quick run) stands in for char_lib, with
$BULTY_WITNESS_NETLIST (unset: the kit's plain subckt) and $BULTY_WITNESS_REPORT
(its report); $BULTY_WITNESS_JOBS caps the ngspice processes (default: this process's CPUs).
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from bulty.liberty.parser import read
from conftest import ROOT, _jobs, _once
from witness.sabotage import (CAP_BOUND, CONS_BOUND, DELAY_BOUND, LEAK_BOUND, PULSE_BOUND, wjobs,
                              CAPS, CONS, DELAY, UnderTest, all_pass, caught, claim_caught, copy_timing,
                              fails_alone, file_values, planted_shifts, retype, runs_made, sabotaged_copy,
                              shifted, swap_caught, swap_caps, swap_leakage, swap_timing, under_test,
                              x2_caps, x2_leakage, x2_timing)
from witness.witness import NETLIST_NAME, plan
from witness.witness import run as witness_run

COMB, EDGE = "D->Q combinational", "GATE->Q rising_edge"
SETUP, HOLD = "GATE->D setup_falling", "GATE->D hold_falling"
MPW = "GATE->GATE min_pulse_width"
PINS = ("pin D", "pin GATE")
LEAK = "leakage"


def _wjobs() -> int:
    return wjobs(_jobs())


@pytest.fixture(scope="session")
def under(request) -> UnderTest:
    """The file under test, its netlist and its report: char_unchecked, char_netlist,
    char_report, or $BULTY_WITNESS_LIB with $BULTY_WITNESS_NETLIST and $BULTY_WITNESS_REPORT."""
    return under_test(request, "BULTY_WITNESS_LIB", "char_unchecked", "char_netlist", "char_report")


@pytest.fixture(scope="session")
def good(under):
    """The witness checks of the file under test (a fresh cache of ngspice runs per test run)."""
    def make(folder: Path):
        shutil.rmtree(folder / "runs", ignore_errors=True)
        return witness_run(under.lib, folder, jobs=_wjobs(), netlist=under.netlist, report=under.report)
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
def test_values_times_two_are_caught(good, under, name, edit, touched, bound):
    """Every doubled table fails wherever doubling moves it by more than the tolerance
    (plus the good file's own error there), and at one point at least."""
    caught(good, _sabotaged(good, under, name, edit), touched, bound, "x2")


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
    ("swap_caps", swap_caps(("D", "GATE")), None, [("rise_capacitance", "fall_capacitance")], CAP_BOUND, True),
    ("swap_leakage", swap_leakage(LEAK_PAIRS), LEAK,
     [(f"leakage_power[{a}]", f"leakage_power[{b}]") for a, b in LEAK_PAIRS], LEAK_BOUND, True),
]


@pytest.mark.parametrize("name, edit, entry, pairs, bound, differ", SWAP, ids=_ids(
    SWAP, lambda r: f"{r[2] or 'pins D and GATE'} rise and fall swapped outside {r[4]}"))
def test_rise_fall_swap_is_caught(good, under, name, edit, entry, pairs, bound, differ):
    """First, from the witness values, where the two tables differ by more than the
    tolerance; there the swapped copy must fail (elsewhere the swap need not be caught).
    ``differ``: the witness does see such a point (pin capacitance too: over the input
    ramp alone, rise and fall of a pin differ by 12-14 %)."""
    sab = _sabotaged(good, under, name, edit)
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
def test_wrong_table_values_are_caught(good, under, name, edit, touched, bound):
    """A table given another table's values fails wherever the witness of the two
    differs by more than the tolerance (the good file's error added), at one point at least."""
    caught(good, _sabotaged(good, under, name, edit), touched, bound, "another table's values",
           good_file=file_values(under.lib))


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
def test_wrong_claim_is_caught(good, under, name, edit, entry, tables, was):
    """The witness stimulates what the copy claims: the latch does not do it, so every
    table of the arc fails at every point (by a value: the cell produces no such edge,
    or no offset in the window passes / every one does); the other arcs still pass."""
    claim_caught(_sabotaged(good, under, name, edit), entry, tables, was)


# (h) one table of one arc just past its tolerance fails alone; just inside, passes ---------------

PLANTED = (SETUP, "rise_constraint")


def test_one_table_just_past_its_tolerance_fails_alone(good, under):
    """GATE->D setup rise_constraint moved by its tolerance less the good file's own error at
    the checked points, plus 2 % of the tolerance: every check of that table fails, every
    other check of the file passes; the copy costs no ngspice."""
    past, _ = planted_shifts(good, *PLANTED)
    sab = _sabotaged(good, under, "planted_past", shifted(*PLANTED, past), no_new_runs=True)
    fails_alone(good, sab, *PLANTED)


def test_one_table_just_inside_its_tolerance_passes(good, under):
    """The same table moved by a bit less (2 % of the tolerance) than its tolerance less the
    good file's own error: every check passes; the copy costs no ngspice."""
    _, inside = planted_shifts(good, *PLANTED)
    all_pass(good, _sabotaged(good, under, "planted_inside", shifted(*PLANTED, inside), no_new_runs=True))


# -- the runner's inputs: the netlist (--netlist) and the report's leakage (--report) --------------
#
# No ngspice: what the runner plans from them (the kit's models still come from $PDK_ROOT).

SAMPLE = ROOT / "samples" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib"
SAMPLE_REPORT = ROOT / "samples" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.report.json"
CELL_NAME = "sky130_fd_sc_hd__dlxtp_1"
PORTS = "D GATE VGND VNB VPB VPWR Q"


def _netlist(tmp_path, text: str) -> Path:
    f = tmp_path / "cell_ext.spice"
    f.write_text(text)
    return f


def _subckt(ports: str = PORTS, body: str = "") -> str:
    return (f"* an extraction\n.subckt {CELL_NAME} {ports}\n"
            "X0 VPWR D a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n"
            f"C0 a_299_47# VGND 0.09042f\n{body}.ends\n")


def test_netlist_option_runs_the_given_subckt(kit, tmp_path):
    """--netlist: every task includes the given file's copy (cell.spice), not the kit's
    netlist, maps its ports by name, and the runs are keyed by its text."""
    f = _netlist(tmp_path, _subckt(ports="Q D GATE VGND VNB VPB VPWR"))
    plain = plan(SAMPLE, entries=["combinational"])
    given = plan(SAMPLE, entries=["combinational"], netlist=f)
    assert plain and len(given) == len(plain)
    for t in given:
        assert t.files == ((NETLIST_NAME, f.read_text()),)
        assert f'.include "{NETLIST_NAME}"' in t.kit and "libs.ref" not in t.kit
        assert f"x0 q d gate vgnd vnb vpb vpwr {CELL_NAME}" in t.kit    # the file's port order
    assert all(t.files == () and "libs.ref" in t.kit for t in plain)
    assert {t.key() for t in given}.isdisjoint({t.key() for t in plain})
    f.write_text(_subckt().replace("0.09042f", "0.1f"))
    assert {t.key() for t in plan(SAMPLE, entries=["combinational"], netlist=f)}.isdisjoint(
        {t.key() for t in given}), "a changed netlist reuses the old runs"


@pytest.mark.parametrize("text, says", [
    (_subckt(ports="D GATE VGND VNB VPWR Q"), "ports"),
    (_subckt(ports="D GATE VGND VNB VPB VPWR Q X"), "ports"),
    (_subckt().replace(CELL_NAME, "sky130_fd_sc_hd__dlxtp_2"), "no .subckt"),
    (_subckt(body='.include "models.spice"\n'), "subckts only"),
    (_subckt() + ".end\n", "subckts only"),
], ids=["a port missing", "a port more", "another cell", "an include", "an .end"])
def test_netlist_option_refuses_a_wrong_file(kit, tmp_path, text, says):
    """A netlist that is not the cell's subckt with the kit's ports, or not self-contained,
    stops the run with an error naming why (it never runs or passes)."""
    with pytest.raises(ValueError, match=says):
        plan(SAMPLE, entries=["combinational"], netlist=_netlist(tmp_path, text))


def _without_leakage(tmp_path) -> tuple:
    """The committed sample (no written library holds leakage) and a report of its measured
    leakage (the sample's committed short report)."""
    full = json.loads(SAMPLE_REPORT.read_text())
    per = dict(full["leakage"]["leakage"])
    total = float(full["leakage"]["cell_leakage_power"])
    cell = read(SAMPLE).cells()[0]
    assert not cell.groups("leakage_power") and cell.value("cell_leakage_power") is None
    rep = {"cell": CELL_NAME, "corner": "tt_025C_1v80",
           "leakage": {"leakage": per, "cell_leakage_power": total}}
    return SAMPLE, rep, per, total


def _with_leakage(tmp_path, per: dict, total: float) -> Path:
    """A copy of the sample claiming leakage itself: leakage_power groups and
    cell_leakage_power from ``per`` and ``total``."""
    from bulty.liberty.model import Attr, Group, quote
    lib = read(SAMPLE)
    cell = lib.cells()[0]
    cell.add(Attr("cell_leakage_power", f"{total:.10f}"), 1)
    for w, v in per.items():
        cell.add(Group("leakage_power", [], children=[Attr("value", f"{v:.10f}"), Attr("when", quote(w))]), 2)
    copy = tmp_path / "withleak.lib"
    copy.write_text(lib.render())
    return copy


def _report(tmp_path, rep) -> Path:
    f = tmp_path / "report.json"
    f.write_text(json.dumps(rep))
    return f


def test_report_leakage_is_checked_when_the_file_has_none(kit, tmp_path):
    """A file without leakage groups: the states and cell_leakage_power of --report are the
    claims, checked as the file's would be (here against records holding the claims
    themselves: every check passes, and says it is the report's)."""
    copy, rep, per, total = _without_leakage(tmp_path)
    (task,) = plan(copy, entries=["leakage"], report=_report(tmp_path, rep))
    assert task.deck == "leak" and all(w in task.params for w in per)
    vdd = 1.8
    records = [{"state": str(k + 1), "leakage": repr(v * 1e-9), "q": repr(vdd * ("&Q" in "&" + w))}
               for k, (w, v) in enumerate(per.items())]
    checks = task.collect(records)
    assert [c.table for c in checks] == [f"leakage_power[{w}]" for w in per] + ["cell_leakage_power"]
    assert all(c.ok and c.source == "report" and c.entry == "leakage" for c in checks)
    assert checks[-1].file == pytest.approx(total)
    rep["leakage"]["leakage"] = {w: 2 * v for w, v in per.items()}
    (task,) = plan(copy, entries=["leakage"], report=_report(tmp_path, rep))
    assert not any(c.ok for c in task.collect(records)[:-1]), "the report's x2 leakage passes"


@pytest.mark.parametrize("change, says", [
    (lambda r: r.update(cell="sky130_fd_sc_hd__sdfxtp_1"), "a report of"),
    (lambda r: r.update(corner="ss_100C_1v60"), "a report of"),
    (lambda r: r.pop("leakage"), "no leakage"),
    (lambda r: r["leakage"].pop("cell_leakage_power"), "no leakage"),
    (lambda r: r["leakage"].update(leakage={}), "no leakage"),
], ids=["another cell", "another corner", "no leakage key", "no cell_leakage_power", "no states"])
def test_report_that_does_not_fit_is_an_error(kit, tmp_path, change, says):
    copy, rep, _, _ = _without_leakage(tmp_path)
    change(rep)
    with pytest.raises(ValueError, match=says):
        plan(copy, entries=["leakage"], report=_report(tmp_path, rep))


def test_leakage_claimed_nowhere_is_said_and_not_checked(kit, tmp_path, capsys):
    copy, _, _, _ = _without_leakage(tmp_path)
    assert plan(copy, entries=["leakage"]) == []
    assert "leakage: not claimed" in capsys.readouterr().err


def test_the_file_s_own_leakage_comes_first(kit, tmp_path, capsys):
    """A file that claims leakage is checked on its own claims; a report given too is not read."""
    _, rep, per, total = _without_leakage(tmp_path)
    own = _with_leakage(tmp_path, per, total)
    rep["leakage"]["leakage"] = {w: 2 * v for w, v in rep["leakage"]["leakage"].items()}
    (task,) = plan(own, entries=["leakage"], report=_report(tmp_path, rep))
    assert "is not read" in capsys.readouterr().err
    assert all(c.source == "" for c in task.collect([]))
