"""The scan flip-flop sky130_fd_sc_hd__sdfxtp_1 at tt: its description, the committed
sample (what it holds, its grids, pulse widths, the SCE cases, leakage) and a fresh run at
a fixed sample of points (the kit's grid points) agreeing with the sample within 0.1 ps.

The sample is the library of record: it leaves out CLK->D's setup and hold and CLK->SCE's
hold (their medians against the kit's tables miss 10 %, UNMET.md). The grid rule's record
of every constraint arc is in the sample's short report; the SCE cases are checked on the
fresh run's library with every class."""
import json
from dataclasses import replace

import pytest

from bulty import gates
from bulty.char.cells import SDFXTP_1, evaluate, spec
from bulty.char.reference import read_reference, reference
from bulty.char.sample import point_differences
from bulty.liberty.model import unquote
from bulty.liberty.parser import read

from conftest import CORNER, FF, FF_REPORT

CONSTRAINT_ARCS = [f"CLK->{p} {k}_rising" for p in ("D", "SCD", "SCE") for k in ("setup", "hold")]
# the constraint arcs the library of record leaves out (UNMET.md)
LEFT_OUT = ["CLK->D setup_rising", "CLK->D hold_rising", "CLK->SCE hold_rising"]
WRITTEN = [a for a in CONSTRAINT_ARCS if a not in LEFT_OUT]
MPW = "CLK->CLK min_pulse_width"


def _report() -> dict:
    assert FF_REPORT.exists(), f"{FF_REPORT} is not committed"
    return json.loads(FF_REPORT.read_text())


# -- the description -------------------------------------------------------------------
def test_ports_are_the_kit_netlists(kit):
    words = kit.subckt(FF).splitlines()[0].split()
    assert tuple(words[2:]) == SDFXTP_1.ports


@pytest.mark.parametrize("levels, q", [
    ({"D": 1, "SCD": 0, "SCE": 0}, 1), ({"D": 0, "SCD": 1, "SCE": 0}, 0),
    ({"D": 0, "SCD": 1, "SCE": 1}, 1), ({"D": 1, "SCD": 0, "SCE": 1}, 0)])
def test_next_state_is_the_scan_mux(levels, q):
    """D when SCE is low, SCD when it is high."""
    assert SDFXTP_1.next_state(levels) == q


@pytest.mark.parametrize("expr, levels, want", [
    ("!(A B)+C'", {"A": 1, "B": 1, "C": 0}, 1), ("A^B", {"A": 1, "B": 1}, 0),
    ("(A*!B) | (B&C)", {"A": 0, "B": 1, "C": 1}, 1), ("!A'", {"A": 1}, 1)])
def test_liberty_functions_evaluate(expr, levels, want):
    assert evaluate(expr, levels) == want


def test_unreadable_function_is_an_error_naming_it():
    with pytest.raises(ValueError, match=r"A & \(B"):
        evaluate("A & (B", {"A": 1, "B": 1})
    with pytest.raises(ValueError, match="no level for 'C'"):
        evaluate("A & C", {"A": 1})


def test_a_sensitization_that_leaves_q_undecided_is_a_bulty_error(kit, tmp_path, monkeypatch):
    """SCD's setup measured with SCE held low: SCD cannot move Q, and the procedure says so,
    naming the cell, arc and pin, before any ngspice run."""
    import bulty.char.cells as cells
    from bulty.char.characterise import characterise
    from bulty.errors import SimulationError
    bad = replace(SDFXTP_1, arcs=tuple(replace(a, sensitize=(("SCE", 0), ("D", 0)))
                                       if a.name == "CLK->SCD setup_rising" else a for a in SDFXTP_1.arcs))
    monkeypatch.setitem(cells.CELLS, FF, bad)
    with pytest.raises(SimulationError, match=r"sdfxtp_1 arc CLK->SCD setup_rising: SCD does not decide Q"):
        # the arc alone (cell_level off: no pin-capacitance or leakage task may start meanwhile)
        characterise(kit, FF, CORNER, tmp_path, jobs=1, arcs=["CLK->SCD setup_rising"], cell_level=False)
    # the run folder holds only the trimmed model include, written before the procedures
    # plan their decks: no deck was written, so no ngspice ran
    assert not list(tmp_path.rglob("*.sp")), "ngspice ran"
    assert [p.name for p in tmp_path.iterdir()] == ["models"]


# -- the committed file ------------------------------------------------------------------
def test_written_cell_uses_liberty_names(kit, ff_lib):
    lib = read(ff_lib)
    assert lib.name == f"bulty_{FF}__{CORNER}"
    cell = lib.group("cell", FF)
    ff = cell.group("ff")
    assert ff.args == ['"IQ"', '"IQ_N"']
    assert (ff.value("clocked_on"), ff.value("next_state")) == ("CLK", "(D&!SCE) | (SCD&SCE)")
    w, h = kit.cell_size(FF)
    assert float(cell.value("area")) == pytest.approx(w * h)
    assert [unquote(g.args[0]) for g in cell.groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    pins = {p.name: p for p in cell.groups("pin")}
    assert sorted(pins) == ["CLK", "D", "Q", "SCD", "SCE"]
    assert pins["CLK"].value("clock") == "true"
    assert {n: unquote(pins[n].value("nextstate_type")) for n in ("D", "SCD", "SCE")} == {
        "D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    assert pins["Q"].value("function") == "IQ"
    kinds = sorted((p, unquote(t.value("related_pin")), unquote(t.value("timing_type")),
                    unquote(t.value("timing_sense") or ""), tuple(g.type for g in t.groups()))
                   for p, g in pins.items() for t in g.groups("timing"))
    cons = ("rise_constraint", "fall_constraint")
    assert kinds == sorted(
        [("Q", "CLK", "rising_edge", "non_unate", ("cell_rise", "rise_transition", "cell_fall", "fall_transition")),
         ("CLK", "CLK", "min_pulse_width", "", cons)]
        + [(a.split("->")[1].split()[0], "CLK", a.split()[1], "", cons) for a in WRITTEN])
    mpw = pins["CLK"].group("timing")
    assert unquote(mpw.value("related_output_pin")) == "Q"
    assert all(g.attr("index_2") is None for g in mpw.groups())
    # the test_cell: the non-scan view for DFT tools
    tc = cell.group("test_cell")
    assert tc.group("ff").value("next_state") == "D" and tc.group("ff").value("clocked_on") == "CLK"
    sig = {p.name: unquote(p.value("signal_type") or "") for p in tc.groups("pin")}
    assert sig == {"CLK": "", "D": "", "SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out"}
    assert unquote(tc.group("pin", "Q").value("function")) == "IQ"
    assert gates.file_size_ok(ff_lib), f"{ff_lib}: {ff_lib.stat().st_size} bytes"


def test_no_table_of_the_kit_is_copied_into_the_written_file(kit, ff_lib):
    shipped = kit.liberty(CORNER).read_text()
    rows = [ln.strip() for ln in ff_lib.read_text().splitlines() if ln.strip().startswith(('values(', '"'))]
    tables = [g for t in read(ff_lib).cells()[0].walk() if getattr(t, "type", "") == "timing" for g in t.groups()]
    # every values row of every table is compared: CLK->Q's four 7 x 7 tables at least
    assert len(rows) == sum(len(g.table("values")) for g in tables) >= 4 * 7
    copied = [ln for ln in rows if ln in shipped]
    assert copied == [], copied[:5]


def test_constraint_grids_keep_the_kit_points_and_meet_the_grid_rule(kit, ff_lib):
    """Every setup and hold table: each axis holds the kit's points, and in the rule's last
    round every interval midpoint interpolates within 2 ps (the committed short report); a
    written table's axes are the rule's."""
    rep = _report()["grid_rule"]
    ref, ours = reference(kit, CORNER), read_reference(ff_lib)
    s = spec(FF)
    for arc in (a for a in s.arcs if a.name in CONSTRAINT_ARCS):
        for table in ("rise_constraint", "fall_constraint"):
            r = rep[arc.name][table]
            assert r["converged"] and r["worst_last_round_ps"] <= gates.GRID_RULE_ABS * 1e12 + 1e-6, (
                arc.name, table, r["worst_last_round_ps"])
            kg, _ = ref.table(s, arc, table)
            assert set(kg.index_1) <= {round(x, 10) for x in r["index_1"]}, arc.name
            assert set(kg.index_2) <= {round(x, 10) for x in r["index_2"]}, arc.name
            assert ours.has_arc(s, arc) == (arc.name in WRITTEN), arc.name
            if arc.name in WRITTEN:
                og, _ = ours.table(s, arc, table)
                assert og.index_1 == tuple(round(x, 10) for x in r["index_1"])
                assert og.index_2 == tuple(round(x, 10) for x in r["index_2"])
            n1, n2 = len(r["index_1"]), len(r["index_2"])
            assert r["last_round_probes"] == (n1 - 1) * n2 + (n2 - 1) * n1


def test_sce_tables_carry_the_worse_of_its_two_cases(ff_fresh):
    """SCE is measured with D high and SCD low, and the other way round: the setup and hold
    tables hold the larger of the two at every point (the fresh run at the kit's points,
    whose report keeps both cases; its library with every class, as SCE's hold is left out
    of the written one), and the two do differ."""
    from conftest import unchecked_of
    rep = json.loads((ff_fresh.parent / "report.json").read_text())
    s, ours = spec(FF), read_reference(unchecked_of(ff_fresh, FF))
    spread = 0.0
    for kind in ("setup", "hold"):
        arc = next(a for a in s.arcs if a.name == f"CLK->SCE {kind}_rising")
        for table in ("rise_constraint", "fall_constraint"):
            g, values = ours.table(s, arc, table)
            got = {(round(x1, 10), round(x2, 10)): (a, b)
                   for x1, x2, a, b in rep["cases"][arc.name][f"{table}/pushout"]}
            assert len(got) == 9
            for i, x1 in enumerate(g.index_1):
                for j, x2 in enumerate(g.index_2):
                    a, b = got[(x1, x2)]
                    spread = max(spread, abs(a - b))
                    assert values[i][j] * 1e3 == pytest.approx(max(a, b), abs=0.05 + 1e-9), (
                        arc.name, table, x1, x2)
    assert spread > gates.CONSTRAINT_ABS * 1e12, spread


def test_min_pulse_width_high_and_low_are_the_wider_capture_and_never_below_one_ramp(ff_lib):
    """CLK high (rise_constraint) and low (fall_constraint) pulses: each value the wider of
    the two captures (a new 1, a new 0) and no narrower than one full ramp (slew / 0.6)."""
    rep = _report()
    s, ours = spec(FF), read_reference(ff_lib)
    arc = next(a for a in s.arcs if a.name == MPW)
    for table in ("rise_constraint", "fall_constraint"):
        r = rep["grid_rule"][MPW][table]
        assert r["converged"] and r["worst_last_round_ps"] <= gates.GRID_RULE_ABS * 1e12 + 1e-6
        g, values = ours.table(s, arc, table)
        assert {0.01, 0.5, 1.5} <= set(g.index_1)
        caps = {round(x, 10): (w1, w0) for x, w1, w0 in rep["pulse_width"][MPW][table]}
        for x, v in zip(g.index_1, values[0]):
            assert v * 1e3 == pytest.approx(max(caps[round(x, 10)]), abs=0.05 + 1e-9), (table, x)
            assert v >= x / 0.6 - 0.5e-4, (table, x, v)
        # at the fastest slew the cell's own limit sets it, well above the ramp
        assert values[0][0] > 3 * 0.01 / 0.6, (table, values[0][0])


def test_leakage_has_every_state_of_the_inputs_and_the_stored_value(kit, ff_lib):
    """32 states (CLK, D, SCD, SCE and Q: a flop holds either value at any input levels),
    as the kit lists them, in 1nW, and their mean, in the sample's report; VPB carries most
    of it and every state settled within 1 %. The written library holds no leakage: it
    misses the kit's values by more than the 10 % bound (UNMET.md)."""
    from bulty.char.leakage import SETTLED
    rep = _report()
    ours, total = rep["leakage"]["leakage"], rep["leakage"]["cell_leakage_power"]
    cell = read_reference(ff_lib).cell(FF)
    assert not cell.groups("leakage_power") and cell.value("cell_leakage_power") is None
    assert "leakage" in rep["kit_check"]["left_out"]
    kit_states, _ = reference(kit, CORNER).leakage(spec(FF))
    assert sorted(ours) == sorted(kit_states) and len(ours) == 32
    assert total == pytest.approx(sum(ours.values()) / 32, rel=1e-6)
    assert 1e-3 < total < 1.0
    rec = _report()["leakage"]["leakage_record"]
    assert len(rec) == 32
    for w, r in rec.items():
        assert r["share"]["VPB"] > 0.8, (w, r["share"])
        assert abs(r["power_end_w"] - r["power_half_w"]) <= SETTLED * r["power_end_w"], (w, r)


# -- a fresh run at the fixed sample of points ---------------------------------------------
def test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps(kit, ff_fresh, ff_lib):
    """CI re-characterises sdfxtp_1 at the kit's grid points only (the full grid rule does
    not fit its time): every value agrees with the sample's within 0.1 ps, every other
    statement (pin caps, leakage, ff and test_cell) is the same text."""
    diffs = point_differences(ff_fresh, ff_lib)
    assert not diffs, "\n".join(diffs[:20])
    # the sample covers every table: 7x7 delay, 3x3 constraint, 3-point pulse widths
    lib = read(ff_fresh)
    n = {}
    for pin in lib.cells()[0].groups("pin"):
        for t in pin.groups("timing"):
            for tab in t.groups():
                n[(pin.name, unquote(t.value("timing_type")), tab.type)] = sum(len(r) for r in tab.table("values"))
    assert len(n) == 4 + len(WRITTEN) * 2 + 2
    assert all(v == (49 if k[1] == "rising_edge" else 3 if k[1] == "min_pulse_width" else 9) for k, v in n.items()), n
