"""Witness decks for an integrated clock gate (tests/witness/icg_*.sp): SPICE written directly
that shares no code with bulty's characterisation checks the Liberty file of
sky130_fd_sc_hd__dlclkp_1, and catches sabotaged copies of it.

First every witness check of the file under test passes (CLK->GCLK combinational; GATE's
setup_rising and hold_rising against CLK; CLK's min_pulse_width, high and low; the input
pins' capacitances; every leakage state and cell_leakage_power). Then each sabotaged copy
(made by editing the file with bulty.liberty) FAILS on the arc and table it touched, while
every untouched table still passes. Sabotages: (a) values x2, (b) rise and fall swapped
(GATE's setup among them: the statement's fault (a), caught on that arc alone, and the
witness's own values show its rise and fall apart by more than the tolerance), (c)
cell_rise given rise_transition's values, (d) setup given hold's values, (e) a
timing_type naming the wrong edge, (f) a wrong timing_sense; and (h) a single table moved
just past its tolerance fails alone, moved just inside it passes.

The file under test is the session fixture ``icg_plain_unchecked`` (conftest: a fresh `bulty
char --plain` of dlclkp_1, every arc with the grid rule; its library with every class, before
the kit check left GATE's setup and hold out, UNMET.md), checked on the subckt it was made on
(``runs/<cell>__<corner>/netlist.spice`` beside it) with the leakage and pin capacitances of
its report (``report.json`` beside it: a file made on the plain netlist claims them there);
or $BULTY_WITNESS_ICG_LIB when set, with $BULTY_WITNESS_ICG_NETLIST (unset: the kit's plain
subckt) and $BULTY_WITNESS_ICG_REPORT. The witness runs once per test run (conftest._once),
ngspice runs cached by their text under build/test/witness_icg/runs: a copy whose claims
stimulate the same way as the good file reuses its runs. $BULTY_WITNESS_JOBS caps the
ngspice processes (default: this process's CPUs).

It also witnesses the committed samples, the library of record on each cell's extraction
(``icg_lib`` on ``icg_netlist``, ``sicg_lib`` on ``sicg_netlist``, each with the report
committed beside it): dlclkp_1 and sdlclkp_4, whose test pin SCE is ORed with GATE before the
latch; every check passes, and SCE's setup doubled or with rise and fall swapped is caught on
that arc alone. And, without ngspice, what the runner plans from a clock gate's file.
"""
from __future__ import annotations

import math
import os
import shutil
from pathlib import Path

import pytest

from conftest import _jobs, _once, netlist_of
from listed import arc_row, need_arc, xfail
from witness.sabotage import (CAP_BOUND, CONS_BOUND, DELAY_BOUND, LEAK_BOUND, PULSE_BOUND, wjobs,
                              CAPS, CONS, DELAY, UnderTest, all_pass, caught, claim_caught, copy_timing,
                              fails_alone, file_values, planted_shifts, retype, runs_made, sabotaged_copy,
                              shifted, swap_caught, swap_caps_claims, swap_leakage, swap_timing, under_test,
                              x2_caps_claims, x2_leakage, x2_timing)
from witness.witness import run as witness_run

ICG = "sky130_fd_sc_hd__dlclkp_1"
COMB = "CLK->GCLK combinational"
SETUP, HOLD = "CLK->GATE setup_rising", "CLK->GATE hold_rising"
MPW = "CLK->CLK min_pulse_width"
INPUTS = ("CLK", "GATE")
PINS = tuple(f"pin {p}" for p in INPUTS)
LEAK = "leakage"


def _wjobs() -> int:
    return wjobs(_jobs())


@pytest.fixture(scope="session")
def under(request) -> UnderTest:
    """The file under test, its netlist and its report: icg_plain_unchecked with the netlist
    and report of its `bulty char` run, or $BULTY_WITNESS_ICG_LIB with
    $BULTY_WITNESS_ICG_NETLIST and $BULTY_WITNESS_ICG_REPORT."""
    if os.environ.get("BULTY_WITNESS_ICG_LIB"):
        return under_test(request, "BULTY_WITNESS_ICG_LIB", "", "", "")
    lib = Path(request.getfixturevalue("icg_plain_lib"))
    return UnderTest(Path(request.getfixturevalue("icg_plain_unchecked")), netlist_of(lib, ICG),
                     lib.parent / "report.json")


@pytest.fixture(scope="session")
def good(under):
    """The witness checks of the file under test (a fresh cache of ngspice runs per test run)."""
    def make(folder: Path):
        shutil.rmtree(folder / "runs", ignore_errors=True)
        return witness_run(under.lib, folder, jobs=_wjobs(), netlist=under.netlist, report=under.report)
    return _once("witness_icg", make)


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
    return _once(f"witness_icg/{name}", make)


# -- the good file ---------------------------------------------------------------------

ENTRIES = [
    (COMB, DELAY, DELAY_BOUND),
    (SETUP, CONS, CONS_BOUND), (HOLD, CONS, CONS_BOUND),
    (MPW, CONS, PULSE_BOUND),
    *[(p, CAPS, CAP_BOUND) for p in PINS],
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
    """The whole file: nothing the witness checks is off (and it checks every entry above,
    each of the 6 leakage states a clock gate over CLK, GATE and GCLK can hold)."""
    assert {c.entry for c in good} == {e for e, _, _ in ENTRIES}
    assert len([c for c in good if c.table.startswith("leakage_power[")]) == 6
    bad = [str(c) for c in good if not c.ok]
    assert not bad, "\n".join(bad)


# -- sabotage ------------------------------------------------------------------------------

def _ids(rows, what):
    return [f"{r[0]}: {what(r)}" for r in rows]


# (a) values x2 -------------------------------------------------------------------------------

X2 = [
    ("x2_comb", x2_timing("GCLK", "combinational", DELAY), [(COMB, t) for t in DELAY], DELAY_BOUND),
    ("x2_setup", x2_timing("GATE", "setup_rising", CONS), [(SETUP, t) for t in CONS], CONS_BOUND),
    ("x2_hold", x2_timing("GATE", "hold_rising", CONS), [(HOLD, t) for t in CONS], CONS_BOUND),
    ("x2_mpw", x2_timing("CLK", "min_pulse_width", CONS), [(MPW, t) for t in CONS], PULSE_BOUND),
    ("x2_caps", x2_caps_claims(INPUTS), [(p, a) for p in PINS for a in CAPS], CAP_BOUND),
    ("x2_leakage", x2_leakage, [(LEAK, "leakage_power"), (LEAK, "cell_leakage_power")], LEAK_BOUND),
]


@pytest.mark.parametrize("name, edit, touched, bound", X2, ids=_ids(
    X2, lambda r: f"{' and '.join(sorted({e for e, _ in r[2]}))} tables x2 outside {r[3]}"))
def test_values_times_two_are_caught(good, under, name, edit, touched, bound):
    """Every doubled table fails wherever doubling moves it by more than the tolerance
    (plus the good file's own error there), and at one point at least."""
    caught(good, _sabotaged(good, under, name, edit), touched, bound, "x2")


# (b) rise and fall swapped -----------------------------------------------------------------

COMB_PAIRS = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]
SWAP = [
    ("swap_comb", swap_timing("GCLK", "combinational", COMB_PAIRS), COMB, COMB_PAIRS, DELAY_BOUND, True),
    ("swap_setup", swap_timing("GATE", "setup_rising", [CONS]), SETUP, [CONS], CONS_BOUND, True),
    ("swap_hold", swap_timing("GATE", "hold_rising", [CONS]), HOLD, [CONS], CONS_BOUND, True),
    ("swap_mpw", swap_timing("CLK", "min_pulse_width", [CONS]), MPW, [CONS], PULSE_BOUND, True),
    ("swap_caps", swap_caps_claims(INPUTS), None, [("rise_capacitance", "fall_capacitance")], CAP_BOUND, False),
]


@pytest.mark.parametrize("name, edit, entry, pairs, bound, differ", SWAP, ids=_ids(
    SWAP, lambda r: f"{r[2] or 'pins ' + ', '.join(INPUTS)} rise and fall swapped outside {r[4]}"))
def test_rise_fall_swap_is_caught(good, under, name, edit, entry, pairs, bound, differ):
    """First, from the witness values, where the two tables differ by more than the
    tolerance plus the good file's own error on the other table; there the swapped copy
    must fail (elsewhere the swap need not be caught), and every untouched table (every
    other arc) still passes. ``differ``: the witness does see such a point. GATE's setup is
    the statement's fault (a): caught on that arc alone. Pin capacitance: the witness's rise
    and fall of each pin lie within the 10 % tolerance plus the good file's own error on the
    other value (7-8 % apart, on the plain netlist and on the extraction), so a swap is
    harmless: asserted."""
    sab = _sabotaged(good, under, name, edit)
    swap_caught(good, sab, [entry] if entry else list(PINS), pairs, bound, differ, entry or "pins")


def test_gate_setup_rise_and_fall_differ_beyond_the_tolerance(good, under):
    """The statement's fault (a) is visible to the witness: at the points it checks GATE's
    setup (the rise table's and the fall table's), its own rise_constraint and
    fall_constraint values (GATE rising, GATE falling: both measured at every one of those
    points, by the good file's runs and the swapped copy's) differ by more than the 5 ps
    tolerance plus the good file's own error there, at one point of each table at least: so
    a copy with the two swapped is bound to fail on each table. Where the two surfaces cross
    (on the plain netlist, near CLK 0.4 ns and GATE 0.1 ns: 3 ps apart) a swap is harmless
    and is not required to fail; the values per point are in the message of a failure."""
    sab = _sabotaged(good, under, "swap_setup", swap_timing("GATE", "setup_rising", [CONS]))
    w, claimed = {}, {}
    for c in good + sab:
        if c.entry == SETUP:
            w.setdefault(c.point, {})[c.table] = c
    for c in good:
        if c.entry == SETUP:
            claimed[(c.table, c.point)] = c.file
    lines = []
    for point, v in sorted(w.items()):
        assert set(v) == set(CONS), f"{SETUP} at {dict(point)}: not both tables measured ({sorted(v)})"
        r, f = v["rise_constraint"].witness, v["fall_constraint"].witness
        assert math.isfinite(r) and math.isfinite(f), f"{SETUP} at {dict(point)}: rise {r}, fall {f}"
        lines.append(f"{dict(point)}: rise {r:.4g} fall {f:.4g} (|diff| {abs(r - f):.3g} ns)")
    for table, other in (CONS, CONS[::-1]):
        apart = []
        for c in [c for c in good if c.entry == SETUP and c.table == table]:
            wo = w[c.point][other].witness
            own = abs(claimed[(table, c.point)] - c.witness)
            if abs(wo - c.witness) > c.tol + own:
                apart.append(c.point)
        assert apart, (f"{SETUP} {table}: at none of its checked points do the witness's rise and "
                       f"fall differ by more than the tolerance plus the file's own error:\n" + "\n".join(lines))


def _leak_pairs(good) -> list:
    """Each state with GCLK paired with the same inputs' state with !GCLK (the two values
    the latch can hold with the clock high: the leakage analogue of rise for fall), as the
    claims spell them."""
    whens = [c.table[len("leakage_power["):-1] for c in good if c.table.startswith("leakage_power[")]
    pairs = []
    for w in whens:
        lits = w.split("&")
        if "GCLK" in lits:
            other = "&".join("!GCLK" if x == "GCLK" else x for x in lits)
            if other in whens:
                pairs.append((w, other))
    return pairs


def test_leakage_gclk_swap_is_caught(good, under):
    """Each state with GCLK (the clock high, the latch holding 1) trades values with the
    same inputs' state with !GCLK (the latch holding 0): 2 pairs; the copy fails wherever
    the witness's two values differ by more than 10 % (it sees such a pair);
    cell_leakage_power, their mean, is untouched and still passes."""
    pairs = _leak_pairs(good)
    assert len(pairs) == 2, f"{len(pairs)} GCLK/!GCLK pairs of leakage states"
    sab = _sabotaged(good, under, "swap_leakage", swap_leakage(pairs))
    swap_caught(good, sab, [LEAK], [(f"leakage_power[{a}]", f"leakage_power[{b}]") for a, b in pairs],
                LEAK_BOUND, True, LEAK)


# (c) cell_rise given rise_transition's values; (d) setup given hold's values -----------------

COPY = [
    ("rise_as_transition_comb", copy_timing("GCLK", "combinational", ["cell_rise"], "combinational",
                                            ["rise_transition"]), [(COMB, "cell_rise")], DELAY_BOUND),
    ("setup_as_hold", copy_timing("GATE", "setup_rising", CONS, "hold_rising", CONS),
     [(SETUP, t) for t in CONS], CONS_BOUND),
]


@pytest.mark.parametrize("name, edit, touched, bound", COPY, ids=_ids(
    COPY, lambda r: f"{r[2][0][0]} {' and '.join(t for _, t in r[2])} given another table outside {r[3]}"))
def test_wrong_table_values_are_caught(good, under, name, edit, touched, bound):
    """A table given another table's values fails wherever the witness of the two differs
    by more than the tolerance (the good file's error added), at one point at least. Setup
    given hold's tables takes hold's axes too (bulty's grids differ by arc): the checked
    points move, and the good file's value there is interpolated from the file."""
    caught(good, _sabotaged(good, under, name, edit), touched, bound, "another table's values",
           good_file=file_values(under.lib))


# (e) a timing_type naming the wrong edge; (f) a wrong timing_sense -------------------------------

CLAIM = [
    ("setup_falling", retype("GATE", "setup_rising", "timing_type", "setup_falling"),
     "CLK->GATE setup_falling", CONS, SETUP),
    ("hold_falling", retype("GATE", "hold_rising", "timing_type", "hold_falling"),
     "CLK->GATE hold_falling", CONS, HOLD),
    ("negative_unate", retype("GCLK", "combinational", "timing_sense", "negative_unate"),
     COMB, DELAY, COMB),
]


@pytest.mark.parametrize("name, edit, entry, tables, was", CLAIM,
                         ids=[f"{was} claimed as {n}: every table fails" for n, _, _, _, was in CLAIM])
def test_wrong_claim_is_caught(good, under, name, edit, entry, tables, was):
    """The witness stimulates what the copy claims, and the cell does not do it, so every
    table of the arc fails at every point; the other arcs still pass. setup_falling: after
    CLK's falling edge GCLK is low whatever the latch holds: GATE rising never brings GCLK
    high, and GATE falling finds GCLK high when the edge starts (a latch that held 1): no
    offset passes the glitch rule for one, every offset passes for the other (+-inf).
    hold_falling: GATE rising after it finds GCLK high as the edge starts (the first pulse
    stored GATE's new level, 1, and GATE's move back came with CLK high, the latch shut):
    no offset passes (inf); GATE falling: GCLK is low after CLK's falling edge whatever GATE
    does: every offset passes (-inf).
    negative_unate: CLK falling does not make GCLK rise (inf)."""
    claim_caught(_sabotaged(good, under, name, edit), entry, tables, was)


# (h) one table of one arc just past its tolerance fails alone; just inside, passes ---------------

PLANTED = (SETUP, "rise_constraint")


def test_one_table_just_past_its_tolerance_fails_alone(good, under):
    """CLK->GATE setup rise_constraint moved by its tolerance less the good file's own error
    at the checked points, plus 2 % of the tolerance: every check of that table fails, every
    other check of the file passes; the copy costs no ngspice."""
    past, _ = planted_shifts(good, *PLANTED)
    sab = _sabotaged(good, under, "planted_past", shifted(*PLANTED, past), no_new_runs=True)
    fails_alone(good, sab, *PLANTED)


def test_one_table_just_inside_its_tolerance_passes(good, under):
    """The same table moved by a bit less (2 % of the tolerance) than its tolerance less the
    good file's own error: every check passes; the copy costs no ngspice."""
    _, inside = planted_shifts(good, *PLANTED)
    all_pass(good, _sabotaged(good, under, "planted_inside", shifted(*PLANTED, inside), no_new_runs=True))


# -- the committed samples: the library of record on each cell's extraction --------------------

SAMPLES = {"dlclkp_1": ("icg_lib", "icg_netlist", "sky130_fd_sc_hd__dlclkp_1"),
           "sdlclkp_4": ("sicg_lib", "sicg_netlist", "sky130_fd_sc_hd__sdlclkp_4")}


def _sample(request, which: str):
    """The witness checks of a committed clock-gate sample, on the extraction it was made on,
    with its committed report (the leakage it claims)."""
    lib_fx, net_fx, cell = SAMPLES[which]
    lib = Path(request.getfixturevalue(lib_fx))
    net = Path(request.getfixturevalue(net_fx))
    report = lib.with_name(f"{lib.stem}.report.json")
    assert lib.stem.startswith(cell) and report.exists(), f"{lib}: no {report.name} beside it"

    def make(folder: Path):
        shutil.rmtree(folder / "runs", ignore_errors=True)
        return UnderTest(lib, net, report), witness_run(lib, folder, jobs=_wjobs(), netlist=net, report=report)
    return _once(f"witness_icg_{which}", make)


# what each library of record holds: CLK->GCLK, the pin capacitances and (from its report)
# leakage; the enable checks and the CLK pulse widths miss the kit's tables and are left out
# (UNMET.md)
SAMPLE_ENTRIES = {
    "dlclkp_1": [COMB, *PINS, LEAK],
    "sdlclkp_4": [COMB, *PINS, "pin SCE", LEAK],
}
SICG = "sky130_fd_sc_hd__sdlclkp_4"
# left out of the library of record: no SCE setup to sabotage (the test raises a ListedMiss by
# its row where it reads the file)
SCE_SETUP_ROW = arc_row(SICG, "SCE", "CLK", "setup_rising")


@pytest.mark.parametrize("which", sorted(SAMPLES), ids=[f"{w} sample: every check passes" for w in sorted(SAMPLES)])
def test_sample_agrees_with_witness(request, which):
    """Every entry the sample claims is witnessed (neither library of record holds an enable
    check or a CLK pulse width: they miss the kit's tables and are left out), every state of
    leakage (6 and 12), and every check passes."""
    _, checks = _sample(request, which)
    assert {c.entry for c in checks} == set(SAMPLE_ENTRIES[which])
    n_states = len([c for c in checks if c.table.startswith("leakage_power[")])
    assert n_states == {"dlclkp_1": 6, "sdlclkp_4": 12}[which]
    bad = [str(c) for c in checks if not c.ok]
    assert not bad, "\n".join(bad)


SCE_SETUP = "CLK->SCE setup_rising"
SCE_SAB = [
    ("x2_sce_setup", x2_timing("SCE", "setup_rising", CONS), "x2"),
    ("swap_sce_setup", swap_timing("SCE", "setup_rising", [CONS]), "swap"),
]


@xfail(SCE_SETUP_ROW)
@pytest.mark.parametrize("name, edit, how", SCE_SAB, ids=[f"sdlclkp_4 {SCE_SETUP} {h}: caught on that arc alone"
                                                         for _, _, h in SCE_SAB])
def test_sdlclkp_4_test_pin_sabotage_is_caught(request, name, edit, how):
    """The test pin's setup (SCE, GATE held low) is witnessed as its own arc: doubled, or with
    rise and fall swapped, it fails there (wherever the move is beyond the tolerance plus the
    sample's own error; for the swap where the witness's rise and fall differ so: it sees such
    a point), and every other table of the sample still passes."""
    ut, good_s = _sample(request, "sdlclkp_4")
    need_arc(ut.lib, SICG, "SCE", "CLK", "setup_rising")

    def make(folder: Path):
        lib, report = sabotaged_copy(ut, edit, folder, name)
        return witness_run(lib, folder.parent, jobs=_wjobs(), netlist=ut.netlist, report=report)
    sab = _once(f"witness_icg_sdlclkp_4/{name}", make)
    if how == "x2":
        caught(good_s, sab, [(SCE_SETUP, t) for t in CONS], CONS_BOUND, "x2")
    else:
        swap_caught(good_s, sab, [SCE_SETUP], [CONS], CONS_BOUND, True, SCE_SETUP)


# -- what the runner plans from a clock gate's file (no ngspice) --------------------------------

def _with_sce_setup(tmp_path: Path) -> Path:
    """A copy of the sdlclkp_4 sample with a made-up SCE setup_rising timing group (3 x 3,
    on the header's vio_3_3_1): the sample leaves the real one out (UNMET.md)."""
    from bulty.liberty.model import Attr, ComplexAttr, Group, format_floats, quote, table_args
    from bulty.liberty.parser import read

    from conftest import ROOT
    lib = read(ROOT / "samples" / "sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib")
    axis = (0.01, 0.5, 1.5)

    def table(name, base):
        return Group(name, [quote("vio_3_3_1")], children=[
            ComplexAttr("index_1", [format_floats(axis, "%.4f")]), ComplexAttr("index_2", [format_floats(axis, "%.4f")]),
            ComplexAttr("values", table_args([[base + 0.1 * i + 0.05 * j for j in range(3)] for i in range(3)], "%.4f"))])
    lib.cells()[0].group("pin", "SCE").add(Group("timing", [], children=[
        Attr("related_pin", quote("CLK")), Attr("timing_type", quote("setup_rising")),
        table("rise_constraint", 0.15), table("fall_constraint", 0.2)]))
    out = tmp_path / "sdlclkp_4_with_sce_setup.lib"
    out.write_text(lib.render())
    return out


def test_plan_reads_the_clock_gate_from_the_file(tmp_path):
    """From the file alone: the pins by their clock_gate_*_pin attributes (CLK on clk, GATE on
    gate, SCE on sce, GCLK on gclk), the latch open while CLK is low (the statetable), the
    value it takes (GATE, or GATE|SCE), GCLK = CLK&M0 (state_function); the decks each
    timing group calls for; each enable moved with the other at the level that lets it
    decide (SCE's setup: GATE low)."""
    from liberty.parser import parse_liberty

    from conftest import ROOT
    from witness.witness import _clock_gate, _header, _sensitizations, plan
    lib_path = ROOT / "samples" / "sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib"
    lib = parse_liberty(lib_path.read_text())
    cell = _clock_gate(lib, _header(lib), lib.get_groups("cell")[0])
    assert (cell.clock, cell.enables, cell.out, cell.state) == ("CLK", ["GATE", "SCE"], "GCLK", "M0")
    assert cell.node == {"CLK": "clk", "GATE": "gate", "SCE": "sce", "GCLK": "gclk"}
    assert cell.open_level == 0
    for g, s in ((0, 0), (0, 1), (1, 0), (1, 1)):
        assert cell.take({"GATE": g, "SCE": s}) == (g | s)
    assert [cell.gclk(c, m) for c in (0, 1) for m in (0, 1)] == [0, 0, 0, 1]
    assert _sensitizations(cell, "GATE") == [{"SCE": 0}] and _sensitizations(cell, "SCE") == [{"GATE": 0}]
    tasks = plan(lib_path, report=lib_path.with_name(lib_path.stem + ".report.json"))
    # the sample leaves out the enable checks and CLK's pulse widths (UNMET.md): no decks for them
    assert {t.deck for t in tasks} == {"icg_comb", "icg_pincap", "icg_leak"}
    # a copy of the sample with SCE's setup (the fresh run's, at the kit's points) put back
    lib_path = _with_sce_setup(tmp_path)
    tasks = plan(lib_path, report=ROOT / "samples" / "sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.report.json")
    assert {t.deck for t in tasks} == {"icg_comb", "icg_setup", "icg_pincap", "icg_leak"}
    assert all(t.kit_name == "icg_kit.inc" for t in tasks)
    assert "x0 clk gate sce vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__sdlclkp_4" in tasks[0].kit
    sce_setup = [t for t in tasks if t.deck == "icg_setup" and "CLK->SCE setup_rising rise_constraint" in t.params]
    assert len(sce_setup) == 1
    p = sce_setup[0].params
    assert "set gateolds = ( 0 0 0 )" in p and "set gatenews = ( 0 0 0 )" in p
    assert "set sceolds = ( 0 0 0 )" in p and "set scenews = ( 1.8 1.8 1.8 )" in p
    assert "set qnews = ( 1.8 1.8 1.8 )" in p          # the latch takes 1: GCLK high after CLK rises


def test_plan_refuses_what_the_icg_decks_do_not_know(tmp_path):
    """A clock gate without a statetable, or with one that is not a latch open at one clock
    level, is an error, not skipped."""
    from conftest import ROOT
    from witness.witness import plan
    text = (ROOT / "samples" / "sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib").read_text()
    table = 'table : "L L L : - : L,L L H : - : H,L H L : - : H,L H H : - : H,H - - : - : N";'
    assert table in text
    cases = {"no_statetable": text.replace('statetable ("CLK GATE SCE", "M0")', 'ignored_group ("x")'),
             "not_a_latch": text.replace(table, 'table : "- L L : - : L,- L H : - : H,- H - : - : H";')}
    for name, t in cases.items():
        f = tmp_path / f"{name}.lib"
        f.write_text(t)
        with pytest.raises(ValueError):
            plan(f)
