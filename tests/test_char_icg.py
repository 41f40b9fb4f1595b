"""The integrated clock gates sky130_fd_sc_hd__dlclkp_1 and __sdlclkp_4 at tt: their
descriptions, the measured closing edge, the committed samples (what they hold and what
nothing of the kit's is in them), the enable checks' two criteria, the pulse widths, the
leakage states, a fresh run at the kit's grid points agreeing with each sample within
0.1 ps, and fault (a): rise_constraint and fall_constraint swapped on dlclkp_1's GATE
setup, caught by the playback on that arc alone.

dlclkp_1's GATE setup misses the kit's tables on both netlists (extracted 39.8 % > 10 %,
plain 25.2 % > 25 %: UNMET.md), so no written dlclkp_1 file holds it. Fault (a) is planted
on the plain run's library with every class (``unchecked.lib``, the tables of its own
ngspice runs, which the kit check judged); the test that the written plain file holds the
arc stays in as a strict xfail named by UNMET.md's row."""
import json
from dataclasses import replace

import numpy as np
import pytest

from bulty import gates
from bulty.char.cells import DLCLKP_1, SDLCLKP_4, spec
from bulty.char.playback import check
from bulty.char.sample import point_differences
from bulty.liberty.model import unquote
from bulty.liberty.parser import read

import planted as faults
from conftest import BUILD, CORNER, GATES, ICG, SICG, sample_lib, sample_report
from listed import arc_row, need_arc, xfail

SETUP, HOLD = "CLK->GATE setup_rising", "CLK->GATE hold_rising"
# the plain file leaves dlclkp_1's GATE setup out: the test that needs it there is a strict xfail
# by that row, raising a ListedMiss where it reads the file
PLAIN_SETUP_ROW = arc_row(ICG, "GATE", "CLK", "setup_rising", "plain")
MPW = "CLK->CLK min_pulse_width"
SPECS = {"dlclkp_1": DLCLKP_1, "sdlclkp_4": SDLCLKP_4}


def _report(cell: str) -> dict:
    return json.loads(sample_report(cell).read_text())


# -- the descriptions ----------------------------------------------------------------------
@pytest.mark.parametrize("short", list(GATES))
def test_ports_are_the_kit_netlists(kit, short):
    words = kit.subckt(GATES[short]).splitlines()[0].split()
    assert tuple(words[2:]) == SPECS[short].ports


@pytest.mark.parametrize("levels, on", [({"GATE": 0, "SCE": 0}, 0), ({"GATE": 1, "SCE": 0}, 1),
                                        ({"GATE": 0, "SCE": 1}, 1), ({"GATE": 1, "SCE": 1}, 1)])
def test_sdlclkp_4_latch_takes_gate_or_sce(levels, on):
    """latch_posedge_precontrol: the test pin is ORed with GATE before the latch."""
    assert SDLCLKP_4.next_state(levels) == on
    assert DLCLKP_1.next_state({"GATE": levels["GATE"]}) == levels["GATE"]


def test_statetable_is_derived_from_the_description():
    """The latch node follows its data function while CLK is low (L) and holds (N) while it
    is high, one row per level of the other inputs."""
    assert DLCLKP_1.statetable() == ("CLK GATE", "M0", "L L : - : L,L H : - : H,H - : - : N")
    ins, node, table = SDLCLKP_4.statetable()
    assert (ins, node) == ("CLK GATE SCE", "M0")
    rows = table.split(",")
    assert rows[-1] == "H - - : - : N" and len(rows) == 5
    assert rows[:4] == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H"]


# -- the closing edge, measured ------------------------------------------------------------
@pytest.mark.parametrize("short", list(GATES))
def test_the_latch_is_measured_transparent_while_clk_is_low(short):
    """The probe (bulty.char.gating.closing_edge): with the enable raised while CLK is low
    and dropped once CLK is high, GCLK ends high; raised while CLK is high, GCLK stays low.
    So the latch shuts on CLK's rising edge: setup_rising and hold_rising."""
    got = _report(GATES[short])["closing_edge"]
    assert got["transparent_while"] == "low" and got["shuts_on"] == "rising"
    assert got["gclk"]["low"] > 0.9 * 1.8 and got["gclk"]["high"] < 0.1 * 1.8
    arcs = {a.timing_type for a in SPECS[short].arcs if a.procedure in ("gate_setup", "gate_hold")}
    assert arcs == {"setup_rising", "hold_rising"}


def test_a_description_claiming_the_other_edge_stops_the_run(kit, tmp_path, monkeypatch):
    """A description of dlclkp_1 as latch_negedge (transparent while CLK is high) would
    write its checks against CLK's falling edge; the probe measures the opposite and the
    run stops naming the cell, before any check's deck is written."""
    import bulty.char.cells as cells
    from bulty.char.characterise import characterise
    from bulty.errors import SimulationError
    bad = replace(DLCLKP_1, clock_gate={**DLCLKP_1.clock_gate, "type": "latch_negedge"})
    monkeypatch.setitem(cells.CELLS, ICG, bad)
    with pytest.raises(SimulationError, match=r"dlclkp_1: the enable latch is transparent while CLK is low, "
                                              r"so it shuts on CLK rising; the description \(latch_negedge\) "
                                              r"claims falling"):
        characterise(kit, ICG, CORNER, tmp_path, jobs=1, arcs=[HOLD], cell_level=False)
    decks = sorted(p.parent.name for p in tmp_path.rglob("deck.sp"))
    assert decks == ["closing_edge"], decks


# -- the committed samples -----------------------------------------------------------------
@pytest.mark.parametrize("short, kind", [("dlclkp_1", "latch_posedge"), ("sdlclkp_4", "latch_posedge_precontrol")])
def test_written_cell_is_a_clock_gate_in_liberty_names(short, kind):
    cell_name = GATES[short]
    lib = read(sample_lib(cell_name))
    assert lib.name == f"bulty_{cell_name}__{CORNER}"
    cell = lib.group("cell", cell_name)
    assert unquote(cell.value("clock_gating_integrated_cell")) == kind
    roles = {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin", "GCLK": "clock_gate_out_pin"}
    if short == "sdlclkp_4":
        roles["SCE"] = "clock_gate_test_pin"
    for pin, role in roles.items():
        assert unquote(cell.group("pin", pin).value(role)) == "true", (pin, role)
    gclk = cell.group("pin", "GCLK")
    assert unquote(gclk.value("state_function")) == "CLK&M0" and gclk.value("function") is None
    m0 = cell.group("pin", "M0")
    assert unquote(m0.value("direction")) == "internal" and unquote(m0.value("internal_node")) == "M0"
    st = cell.group("statetable")
    ins, node, table = SPECS[short].statetable()
    assert [unquote(a) for a in st.args] == [ins, node] and unquote(st.value("table")) == table
    # nothing of the shipped cell group: no simulator options, power tables or footprint
    text = cell.render()
    for word in ("sim_opt", "internal_power", "cell_footprint", "power_down_function"):
        assert word not in text, word


@pytest.mark.parametrize("short", list(GATES))
def test_every_written_table_has_its_grid_rule_record(short):
    """Each constraint and pulse-width table the sample holds was grown by the grid rule and
    converged: its last round's midpoints all interpolate within 2 ps."""
    rep = _report(GATES[short])
    rule = rep["grid_rule"]
    lib = read(sample_lib(GATES[short]))
    cell = lib.group("cell", GATES[short])
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            tt = unquote(t.value("timing_type"))
            if tt in ("combinational",):
                continue
            arc = f"{unquote(t.value('related_pin'))}->{unquote(pin.args[0])} {tt}"
            for tab in t.groups():
                r = rule[arc][tab.type]
                assert r["converged"] and r["worst_last_round_ps"] <= gates.GRID_RULE_ABS * 1e12 + 1e-9, (arc, tab.type, r)


def test_both_criteria_in_the_report_the_stricter_in_the_tables(icg_fresh):
    """Both criteria of every enable check are in the report; the tables carry the second:
    the 10 % pushout of CLK->GCLK for an enable that must let GCLK pulse, the glitch rule
    (GCLK under 10 % of VDD) for one that must keep it low. The pass-fail boundary, judged
    at the logic threshold (GCLK ends high, or never reaches half VDD), lies at or below
    it at every point, within a bisection step (the fresh dlclkp_1 run on its extraction,
    at the kit's nine points of each table)."""
    rep = json.loads((icg_fresh.parent / "report.json").read_text())
    for name in (SETUP, HOLD):
        for table in ("rise_constraint", "fall_constraint"):
            po = np.array(rep["constraints"][name][f"{table}/pushout"])
            pf = np.array(rep["constraints"][name][f"{table}/pass_fail"])
            assert po.shape == pf.shape and po.size >= 9
            assert np.all(pf <= po + 1.5e-3), (name, table, (pf - po).max())
    # an enable's setup: the pushout lies well above pass-fail (GCLK comes late long before
    # it fails to come); a disable's: the glitch rule above pass-fail (a runt under half VDD
    # passes the one and fails the other)
    for table in ("rise_constraint", "fall_constraint"):
        po = np.array(rep["constraints"][SETUP][f"{table}/pushout"])
        pf = np.array(rep["constraints"][SETUP][f"{table}/pass_fail"])
        assert np.median(po - pf) > 2 * gates.RESOLUTION / 1e-9, (table, np.median(po - pf))


@pytest.mark.parametrize("short, states", [("dlclkp_1", 6), ("sdlclkp_4", 12)])
def test_leakage_has_every_state_the_gate_can_hold(kit, short, states):
    """GCLK is low while CLK is low (the latch then follows the enable) and at either level
    while CLK is high: 2 + 4 states for dlclkp_1, 4 + 8 for sdlclkp_4, the kit's states
    (in another order of literals)."""
    from bulty.char.reference import reference
    rep = _report(GATES[short])
    got = {frozenset(w.split("&")) for w in rep["leakage"]["leakage"]}
    kit_states, _ = reference(kit, CORNER).leakage(spec(GATES[short]))
    assert len(got) == states and got == {frozenset(w.split("&")) for w in kit_states}
    assert rep["leakage"]["cell_leakage_power"] == pytest.approx(
        np.mean(list(rep["leakage"]["leakage"].values())), rel=1e-9)


@pytest.mark.parametrize("short", list(GATES))
def test_clk_pulse_widths_high_and_low(request, short):
    """CLK's min_pulse_width, a high pulse (GCLK must pass it whole) and a low one (the latch
    must take a new enable during it): both tables, never narrower than one full ramp. The
    library of record leaves them out (they miss the kit's low pulse by 85.4 % and 69.2 %:
    UNMET.md): they are read from the fresh run's library with every class, at the kit's
    points."""
    from bulty.char.reference import read_reference
    from conftest import unchecked_of
    fresh = request.getfixturevalue({"dlclkp_1": "icg_fresh", "sdlclkp_4": "sicg_fresh"}[short])
    ref = read_reference(unchecked_of(fresh, GATES[short]))
    arc = next(a for a in spec(GATES[short]).arcs if a.name == MPW)
    for table in ("rise_constraint", "fall_constraint"):
        grid, values = ref.table(spec(GATES[short]), arc, table)
        for slew, w in zip(grid.index_1, np.ravel(values)):
            assert w >= slew / 0.6 - 1e-4, (table, slew, w)


# -- a fresh run against the samples -------------------------------------------------------
@pytest.mark.parametrize("short", list(GATES))
def test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps(request, short):
    """CI re-characterises each clock gate at the kit's grid points (the full grid rule does
    not fit its time): every value agrees with the sample's within 0.1 ps, every other
    statement (pin caps, the clock-gate attributes, statetable) is the same text."""
    fresh = request.getfixturevalue({"dlclkp_1": "icg_fresh", "sdlclkp_4": "sicg_fresh"}[short])
    diffs = point_differences(fresh, sample_lib(GATES[short]))
    assert not diffs, "\n".join(diffs[:20])


# -- fault (a): GATE setup's rise and fall swapped on dlclkp_1 ------------------------------
def _setup_checks(checks):
    return [c for c in checks if c.arc == SETUP]


def _gaps(lib, measured) -> dict[tuple[str, float, float], float]:
    """At every point the playback checks on either table of dlclkp_1's GATE setup: the
    measured value (direct ngspice) against the *other* table's value there in the file
    (what a swapped copy would claim), in s."""
    from bulty.char.compare import lookup
    from bulty.char.reference import read_reference
    ref = read_reference(lib)
    arc = next(a for a in spec(ICG).arcs if a.name == SETUP)
    unit = measured.header.time_unit
    other = {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}
    out = {}
    for tab in measured.tables[SETUP]:
        grid, values = ref.table(spec(ICG), arc, other[tab.name])
        for i, x1 in enumerate(tab.grid.index_1):
            for j, x2 in enumerate(tab.grid.index_2):
                theirs = lookup(grid.index_1, grid.index_2, values, x1, x2) * ref.header.time_unit
                out[(tab.name, x1 * unit, x2 * unit)] = abs(tab.values[i, j] * unit - theirs)
    return out


def test_gate_setup_rise_and_fall_differ_beyond_the_tolerance(icg_plain_unchecked, icg_plain_playback):
    """Before the fault is planted: GATE setup with GATE rising and with GATE falling differ
    by more than twice the 5 ps tolerance at 106 of the 112 points the playback checks
    (the two tables cross near a few of them: measured on the plain subckt, the smallest
    gap 2.1 ps), so a swap shows at almost every point."""
    gaps = _gaps(icg_plain_unchecked, icg_plain_playback)
    wide = [k for k, g in gaps.items() if g > 2 * gates.CONSTRAINT_ABS]
    assert len(gaps) >= 100 and len(wide) >= 0.9 * len(gaps), (len(wide), len(gaps))


def _written_arcs(lib) -> list[str]:
    from bulty.char.reference import read_reference
    ref = read_reference(lib)
    return [a.name for a in spec(ICG).arcs if ref.has_arc(spec(ICG), a)]


@xfail(PLAIN_SETUP_ROW)
def test_plain_file_holds_the_gate_setup_fault_a_is_planted_on(icg_plain_lib):
    need_arc(icg_plain_lib, ICG, "GATE", "CLK", "setup_rising", "plain")
    assert SETUP in _written_arcs(icg_plain_lib), "the plain file has no GATE setup to plant the fault on"


@pytest.mark.parametrize("which", ["written", "every class"])
def test_plain_file_passes_its_own_playback(icg_plain_lib, icg_plain_unchecked, icg_plain_playback, which):
    """The unchanged plain dlclkp_1 file (its written arcs), and the run's library with every
    class (GATE setup among them), pass every check."""
    lib = icg_plain_lib if which == "written" else icg_plain_unchecked
    checks = check(lib, icg_plain_playback, arcs=_written_arcs(lib))
    assert (SETUP in {c.arc for c in checks}) == (which == "every class")
    bad = [str(c) for c in checks if not c.ok]
    assert not bad, "\n".join(bad)


def test_gate_setup_rise_fall_swap_caught_on_that_arc_alone(icg_plain_unchecked, icg_plain_playback):
    """Fault (a) of the statement: rise_constraint and fall_constraint swapped on GATE's
    setup_rising in a copy of the plain run's library with every class. The playback flags
    that arc and no other, at every point where the swapped claim lies more than twice the
    tolerance from the measured value."""
    bad_lib = faults.swap_tables(icg_plain_unchecked, BUILD / "faults" / "swap_icg_gate_setup.lib", ICG, "GATE",
                                 "CLK", "setup_rising", "rise_constraint", "fall_constraint")
    checks = check(bad_lib, icg_plain_playback)
    failing = {c.arc for c in checks if not c.ok}
    assert failing == {SETUP}, failing
    # at every point where the swapped table's claim lies more than twice the tolerance from
    # the measured value, the point is flagged
    gaps = _gaps(icg_plain_unchecked, icg_plain_playback)
    mine = _setup_checks(checks)
    assert len(mine) == len(gaps)
    missed = [str(c) for c in mine if c.ok and gaps[(c.table, c.x1, c.x2)] > 2 * gates.CONSTRAINT_ABS]
    assert not missed, missed
    assert sum(not c.ok for c in mine) >= 0.9 * len(mine)


# -- OpenSTA reads each written file and the merge of every characterised cell ---------------
def test_opensta_reads_each_clock_gate_and_the_merge_of_all_samples_without_warning(tmp_path):
    """Each written clock gate alone, and `bulty merge` of every committed sample (dlxtp_1,
    sdfxtp_1, dlclkp_1, sdlclkp_4): read with no error and no warning, every cell there,
    the clock gates as clock gates."""
    import subprocess
    from bulty.cli import main
    from bulty.signoff.borrow import problems
    from conftest import CELL, FF
    cells = [CELL, FF, ICG, SICG]
    files = [sample_lib(c) for c in cells]
    merged = tmp_path / f"bulty__{CORNER}.lib"
    assert main(["merge", "--out", str(merged), *map(str, files)]) == 0
    for f in (sample_lib(ICG), sample_lib(SICG), merged):
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {f}\nforeach c [get_lib_cells */*] {{ puts \"CELL [get_name $c]\" }}\n")
        r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
        log = r.stdout + r.stderr
        assert r.returncode == 0 and problems(log) == [], log
        got = {ln.split()[1] for ln in log.splitlines() if ln.startswith("CELL ")}
        assert got == ({f.name.split("__tt")[0]} if f != merged else set(cells)), log
    lib = read(merged)
    for c in (ICG, SICG):
        assert lib.group("cell", c).value("clock_gating_integrated_cell") is not None


# -- the measured reason of dlclkp_1's setup row in UNMET.md ---------------------------------
def test_gate_setup_enable_side_depends_on_the_gclk_load(kit, icg_netlist, tmp_path, monkeypatch):
    """The GATE setup class of the library of record misses the kit's tables (UNMET.md). Its
    enable side (rise_constraint) is judged by the 10 % CLK->GCLK pushout, a window of 10 %
    of a delay that grows with GCLK's load, while a constraint table has no load axis: bulty
    measures at the smallest load of the delay tables, the strictest. Measured at the kit's
    (0.01, 0.01) ns point on the extraction: at 0.05 pF the setup is over 30 ps smaller than
    at the smallest load, and within 10 ps of the kit's value there."""
    import bulty.char.characterise as C
    from bulty.char.procedures import Grid
    from bulty.char.reference import reference
    from bulty.char.source import from_file
    net = from_file(icg_netlist, ICG)
    g = Grid("vio_3_3_1", (0.01,), (0.01,))
    got = {}
    for load in (None, 0.05):
        orig = C.Context
        if load is not None:
            monkeypatch.setattr(C, "Context", lambda **kw: orig(**{**kw, "constraint_load": load}))
        res = C.characterise(kit, ICG, CORNER, tmp_path / f"load_{load}", jobs=2, subckt=net.subckt,
                             arcs=[SETUP], grids={(SETUP, t): g for t in ("rise_constraint", "fall_constraint")},
                             cell_level=False, criteria=("pushout",))
        monkeypatch.setattr(C, "Context", orig)
        got[load] = next(t for t in res.tables[SETUP] if t.name == "rise_constraint").values[0, 0]
    _, kit_values = reference(kit, CORNER).table(spec(ICG), next(a for a in spec(ICG).arcs if a.name == SETUP),
                                                  "rise_constraint")
    assert got[None] - got[0.05] > 0.030, got
    assert abs(got[0.05] - kit_values[0][0]) < 0.010, (got, kit_values[0][0])


# -- the probe's verdict on made-up readings (no ngspice) -----------------------------------
@pytest.mark.parametrize("low, high, verdict", [
    (1.8, 0.0, "rising"),                                   # dlclkp_1 as measured
    (1.8, 1.8, "GCLK ends high in runs \\['low', 'high'\\]"),  # follows GATE at both levels
    (0.0, 0.0, "GCLK ends high in runs \\[\\]"),             # never passes the enable
    (0.0, 1.8, "transparent while CLK is high, so it shuts on CLK falling"),
    (0.91, 0.0, "rising"), (0.89, 0.0, "GCLK ends high in runs \\[\\]"),   # half VDD, either side
    (None, 0.0, "run low: measurement low_gclk missing"),     # a reading that did not come
    (float("nan"), 0.0, "run low: measurement low_gclk missing")])
def test_closing_edge_verdict(kit, low, high, verdict):
    """The probe needs exactly one run to end with GCLK above half VDD; both, neither, a
    missing or garbled reading is an error naming the cell, never a default."""
    from bulty.char.gating import closing_edge
    from bulty.char.procedures import Context
    from bulty.char.reference import reference
    from bulty.errors import SimulationError
    ctx = Context(hdr=reference(kit, CORNER).header, spec=DLCLKP_1, subckt="* none", model_lib="none",
                  grids={}, constraint_load=0.0005, cap_slew=0.1)
    planned = closing_edge(ctx)
    res = {"high_gclk": high}
    if low is not None:
        res["low_gclk"] = low
    if verdict == "rising":
        planned.collect({"closing_edge": res})
        assert planned.report["closing_edge"]["shuts_on"] == "rising"
    else:
        with pytest.raises(SimulationError, match=f"sky130_fd_sc_hd__dlclkp_1.*{verdict}"):
            planned.collect({"closing_edge": res})
