"""Characterisation of dlxtp_1 at tt: header read from the kit, ramps shaped as Liberty
measures them, the fresh run agreeing with the committed sample within 0.1 ps, errors
that name cell, arc and point."""

import pytest

from bulty import gates
from bulty.char.cells import spec
from bulty.char.characterise import characterise
from bulty.char.procedures import Grid
from bulty.char.reference import reference
from bulty.char.sample import differences
from bulty.errors import SimulationError
from bulty.liberty.parser import read
from bulty.spice.pwl import Edge, pwl_points

from conftest import CELL, CORNER, ROOT

SAMPLE = ROOT / "samples" / f"{CELL}__{CORNER}.lib"


def test_header_thresholds_and_units_come_from_the_kit(kit):
    h = reference(kit, CORNER).header
    text = kit.liberty(CORNER).read_text()[:20000]
    for key, val in (("slew_lower_threshold_pct_rise", h.slew_lower_rise),
                     ("slew_upper_threshold_pct_fall", h.slew_upper_fall),
                     ("input_threshold_pct_rise", h.in_rise),
                     ("output_threshold_pct_fall", h.out_fall)):
        line = next(ln for ln in text.splitlines() if ln.strip().startswith(key))
        assert float(line.split(":")[1].strip(" ;")) / 100 == pytest.approx(val), key
    assert (h.time_unit, h.cap_unit, h.vdd, h.temperature, h.process) == (1e-9, 1e-12, 1.8, 25.0, "tt")


def test_ramp_20_80_time_is_the_library_slew():
    slew = 100e-12
    pts = pwl_points([Edge(1e-9, True, slew)], 1.8, 0.0, 0.5, 0.5, 0.2, 0.8, 1.0)
    (t0, v0), (t1, v1) = pts[1], pts[2]
    t20 = t0 + (0.2 * 1.8 - v0) / (v1 - v0) * (t1 - t0)
    t80 = t0 + (0.8 * 1.8 - v0) / (v1 - v0) * (t1 - t0)
    t50 = t0 + (0.5 * 1.8 - v0) / (v1 - v0) * (t1 - t0)
    assert t80 - t20 == pytest.approx(slew)
    assert t1 - t0 == pytest.approx(slew / 0.6)
    assert t50 == pytest.approx(1e-9)


@pytest.mark.parametrize("which", ["written", "every class"])
def test_written_cell_uses_liberty_names(char_lib, char_unchecked, which):
    """The library of record (its setup and hold left out: they miss the kit's tables,
    UNMET.md) and the run's library with every class, which holds them."""
    path = char_lib if which == "written" else char_unchecked
    lib = read(path)
    assert lib.name == f"bulty_{CELL}__{CORNER}"
    cell = lib.group("cell", CELL)
    assert cell.group("latch") is not None and cell.group("latch").value("enable") == "GATE"
    q = cell.group("pin", "Q")
    kinds = sorted((t.value("related_pin"), t.value("timing_type"), t.value("timing_sense"))
                   for t in q.groups("timing"))
    assert kinds == [("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")]
    d = cell.group("pin", "D")
    assert sorted(t.value("timing_type") for t in d.groups("timing")) == (
        [] if which == "written" else ["hold_falling", "setup_falling"])
    gate = cell.group("pin", "GATE")
    assert gate.value("clock") == "true"
    # min_pulse_width of GATE high: a rise_constraint (the pulse starts rising) against GATE's slew
    (mpw,) = gate.groups("timing")
    assert (mpw.value("related_pin"), mpw.value("related_output_pin"), mpw.value("timing_type")) == (
        "GATE", "Q", "min_pulse_width")
    assert [g.type for g in mpw.groups()] == ["rise_constraint"]
    assert mpw.group("rise_constraint").attr("index_2") is None
    assert gates.file_size_ok(path), f"{path}: {path.stat().st_size} bytes"


def test_fresh_run_matches_committed_sample_within_0p1ps(char_lib):
    assert SAMPLE.exists(), f"{SAMPLE} is not committed"
    diffs = differences(char_lib, SAMPLE)     # gates.SAMPLE_ABS: 0.1 ps
    assert not diffs, "\n".join(diffs[:20])


def test_failed_measurement_names_cell_arc_and_point(kit, tmp_path):
    # Q's pull-up X17 removed: Q never rises, the cell_rise meas fails
    sub = "\n".join(ln for ln in kit.subckt(CELL).splitlines() if not ln.startswith("X17 "))
    g = Grid("del_1_7_7", (0.1,), (0.01,))
    grids = {("D->Q combinational", t): g for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    with pytest.raises(SimulationError, match=r"dlxtp_1 arc D->Q combinational.*point p0_0"):
        characterise(kit, CELL, CORNER, tmp_path, jobs=1, subckt=sub, arcs=["D->Q combinational"],
                     grids=grids)


@pytest.mark.parametrize("which", ["written", "every class"])
def test_no_table_of_the_kit_is_copied_into_the_written_file(kit, char_lib, char_unchecked, which):
    """Only grid points (index_1/index_2, read on purpose) may match the kit's text;
    every values row comes from ngspice, and the kit's driver-waveform and wire-load
    tables are left out of the header: in the library of record and in the run's library
    with every class (setup and hold too)."""
    path = char_lib if which == "written" else char_unchecked
    shipped = kit.liberty(CORNER).read_text()
    lines = [ln.strip() for ln in path.read_text().splitlines()]
    rows = [ln for ln in lines if ln.startswith(('values(', '"'))]
    lib = read(path)
    tables = [g for t in lib.cell(CELL).walk() if getattr(t, "type", "") == "timing" for g in t.groups()]
    n_rows = sum(len(g.table("values")) for g in tables)
    # two delay arcs, four tables each; min_pulse_width: one; with every class setup, hold: two each
    cons = 0 if which == "written" else 2 * 2
    assert len(tables) == 2 * 4 + cons + 1
    assert len(rows) == n_rows >= 2 * 4 * 7 + 4 * cons + 1    # 7x7 delay, grown constraint, one-row pulse width
    copied = [ln for ln in rows if ln in shipped]
    assert copied == [], copied[:5]
    assert not any(ln.startswith(("normalized_driver_waveform", "wire_load", "default_wire_load"))
                   for ln in lines)


def test_constraint_grids_meet_the_grid_rule(kit, char_lib, char_unchecked):
    """setup_falling and hold_falling of D (in the run's library with every class: the
    library of record leaves them out): each table's axes keep the kit's points and every
    interval's midpoint, simulated by the rule, interpolates within 2 ps (bulty.char.grid);
    each table grows its own grid."""
    import json
    from bulty.char.reference import read_reference
    rep = json.loads((char_lib.parent / "report.json").read_text())["grid_rule"]
    ref, ours = reference(kit, CORNER), read_reference(char_unchecked)
    s = spec(CELL)
    for arc in (a for a in s.arcs if a.procedure in ("latch_setup", "latch_hold")):
        for table in ("rise_constraint", "fall_constraint"):
            r = rep[arc.name][table]
            assert r["converged"] and r["worst_last_round_ps"] <= gates.GRID_RULE_ABS * 1e12 + 1e-6, (
                arc.name, table, r["worst_last_round_ps"])
            kg, _ = ref.table(s, arc, table)
            og, _ = ours.table(s, arc, table)
            assert set(kg.index_1) <= set(og.index_1) and set(kg.index_2) <= set(og.index_2)
            assert list(og.index_1) == sorted(og.index_1) and len(og.index_1) > len(kg.index_1)
            assert og.index_1 == tuple(round(x, 10) for x in r["index_1"])
            assert og.index_2 == tuple(round(x, 10) for x in r["index_2"])
            last = [m for m in r["midpoints"] if m[0] == r["rounds"]]
            n1, n2 = len(r["index_1"]), len(r["index_2"])
            # every interval of both axes, at every grid line of the other axis
            assert len(last) == (n1 - 1) * n2 + (n2 - 1) * n1


def _report(char_lib) -> dict:
    import json
    return json.loads((char_lib.parent / "report.json").read_text())


MPW = "GATE->GATE min_pulse_width"


def test_min_pulse_width_grid_holds_the_kit_points_and_the_kink(kit, char_lib):
    """GATE high min_pulse_width: the kit's 0.01, 0.5, 1.5 ns kept; the rule met (every
    midpoint within 2 ps) with points where the cell's own limit meets the ramp limit
    (near 0.1 ns on the extraction): the kit's 3-point axis misses there by tens of ps."""
    r = _report(char_lib)["grid_rule"][MPW]["rise_constraint"]
    assert r["converged"] and r["worst_last_round_ps"] <= gates.GRID_RULE_ABS * 1e12 + 1e-6
    assert r["index_2"] == []
    assert {0.01, 0.5, 1.5} <= {round(x, 10) for x in r["index_1"]}
    # the kink: the slew whose full ramp (slew / 0.6) is as wide as the cell's own limit at
    # the fastest slew (about 0.1 ns on the extraction, whose limit there is about 170 ps)
    values = read(char_lib).cells()[0].group("pin", "GATE").group("timing").group("rise_constraint").table("values")
    kink = 0.6 * values[0][0]
    near_kink = [x for x in r["index_1"] if kink / 1.6 <= x <= kink * 1.25]
    assert len(near_kink) >= 3, (kink, r["index_1"])
    # the rule's first round saw the kit's axis miss by tens of ps
    assert r["worst_ps"] > 20, r["worst_ps"]


def test_min_pulse_width_is_the_wider_capture_and_never_below_one_full_ramp(char_lib):
    """Each value is the wider of the two captures (a new 1, a new 0) in the report, and no
    narrower than one full ramp (slew / 0.6 with 20-80 % thresholds, derate 1): at the
    slow slews, where the cell's limit lies below the ramp's, it is exactly that."""
    from bulty.char.reference import read_reference
    lib = read_reference(char_lib)
    s = spec(CELL)
    arc = next(a for a in s.arcs if a.name == MPW)
    g, values = lib.table(s, arc, "rise_constraint")
    caps = {round(x, 10): (w1, w0) for x, w1, w0 in _report(char_lib)["pulse_width"][MPW]["rise_constraint"]}
    for x, v in zip(g.index_1, values[0]):
        w1, w0 = caps[round(x, 10)]
        assert v * 1e3 == pytest.approx(max(w1, w0), abs=0.05 + 1e-9), x   # ns vs ps; the file keeps 0.1 ps
        # the file keeps 0.1 ps: at most 0.05 ps below
        assert v >= x / 0.6 - 0.5e-4, (x, v)
        if x >= 0.5:
            assert v == pytest.approx(x / 0.6, abs=1e-4), (x, v)     # the file keeps 0.1 ps
    # at the fastest slew the cell's own limit sets it, well above the ramp (16.7 ps)
    assert values[0][0] > 3 * 0.01 / 0.6


def test_leakage_per_state_and_cell_mean_in_the_header_unit(kit, char_lib):
    """The report holds one leakage value per state of D, GATE and the stored value (Q = D
    while GATE is high: 6 states, as the kit lists them), in leakage_power_unit (1nW), and
    their mean; the written library holds no leakage (it misses the kit's values by more
    than the 10 % bound: a model that misses is not written, UNMET.md)."""
    from bulty.char.reference import read_reference, reference
    ours = read_reference(char_lib)
    rep = _report(char_lib)["leakage"]
    states, total = rep["leakage"], rep["cell_leakage_power"]
    kit_states, _ = reference(kit, CORNER).leakage(spec(CELL))
    assert sorted(states) == sorted(kit_states) and len(states) == 6
    assert all(v > 0 for v in states.values())
    assert total == pytest.approx(sum(states.values()) / 6, rel=1e-6)
    assert ours.header.leakage_unit == 1e-9
    # pW-scale: the values are in nW, not W or pW
    assert 1e-3 < total < 1.0, total
    cell = ours.cell(CELL)
    assert not cell.groups("leakage_power") and cell.value("cell_leakage_power") is None
    assert "leakage" in _report(char_lib)["kit_check"]["left_out"]


def test_leakage_counts_every_supply_and_is_settled(char_lib):
    """VPB (the off PMOS drains' junctions to the n-well) carries most of it, so VPWR alone
    would read a small part; each state's power changed by at most 1 % between half-time
    and the end of its idle run (bulty.char.leakage.SETTLED)."""
    from bulty.char.leakage import SETTLED
    rec = _report(char_lib)["leakage"]["leakage_record"]
    assert len(rec) == 6
    for w, r in rec.items():
        assert r["share"]["VPB"] > 0.85 and r["share"]["VPWR"] < 0.15, (w, r["share"])
        assert abs(r["power_end_w"] - r["power_half_w"]) <= SETTLED * r["power_end_w"], (w, r)


def test_leakage_gmin_is_far_below_the_leakage_conductances(kit, char_lib, tmp_path, monkeypatch):
    """ngspice's gmin sits across every junction: at bulty's 1e-15 S the leakage of every
    state moves by under 1 % when gmin is 100x smaller again; the default 1e-12 S would
    inflate it by more than 2x."""
    from bulty.char import leakage
    from conftest import netlist_of
    from bulty.char.source import from_file
    ours = _report(char_lib)["leakage"]["leakage"]
    sub = from_file(netlist_of(char_lib), CELL).subckt
    for gmin, check in ((leakage.GMIN / 100, lambda a, b: abs(a / b - 1) < 0.01),
                        (1e-12, lambda a, b: a / b > 2.0)):
        monkeypatch.setattr(leakage, "GMIN", gmin)
        res = characterise(kit, CELL, CORNER, tmp_path / f"g{gmin:g}", jobs=2, arcs=[], subckt=sub)
        got = res.leakage["leakage"]
        bad = {w: (got[w], ours[w]) for w in ours if not check(got[w], ours[w])}
        assert not bad, (gmin, bad)


@pytest.mark.parametrize("cell", ["dlxtp_1", "sdfxtp_1", "dlclkp_1", "sdlclkp_4"])
def test_every_refined_template_written_is_used_by_a_written_table(cell):
    """write.library adds a template per refined grid of the tables it writes: a class left
    out of the file (the samples leave out the classes that miss the kit's tables) takes its
    templates with it, and every bulty_ template of a committed sample names a table of it."""
    from conftest import ROOT
    from bulty.liberty.model import unquote
    lib = read(ROOT / "samples" / f"sky130_fd_sc_hd__{cell}__{CORNER}.lib")
    ours = {unquote(g.args[0]) for g in lib.groups("lu_table_template") if unquote(g.args[0]).startswith("bulty_")}
    used = {unquote(g.args[0]) for t in lib.cells()[0].walk() if getattr(t, "type", "") == "timing" for g in t.groups()}
    assert ours <= used, sorted(ours - used)
