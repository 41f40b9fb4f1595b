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


def test_written_cell_uses_liberty_names(char_lib):
    lib = read(char_lib)
    assert lib.name == f"bulty_{CELL}__{CORNER}"
    cell = lib.group("cell", CELL)
    assert cell.group("latch") is not None and cell.group("latch").value("enable") == "GATE"
    q = cell.group("pin", "Q")
    kinds = sorted((t.value("related_pin"), t.value("timing_type"), t.value("timing_sense"))
                   for t in q.groups("timing"))
    assert kinds == [("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")]
    d = cell.group("pin", "D")
    assert sorted(t.value("timing_type") for t in d.groups("timing")) == ["hold_falling", "setup_falling"]
    assert cell.group("pin", "GATE").value("clock") == "true"
    assert gates.file_size_ok(char_lib), f"{char_lib}: {char_lib.stat().st_size} bytes"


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


def test_no_table_of_the_kit_is_copied_into_the_written_file(kit, char_lib):
    """Only grid points (index_1/index_2, read on purpose) may match the kit's text;
    every values row comes from ngspice, and the kit's driver-waveform and wire-load
    tables are left out of the header."""
    shipped = kit.liberty(CORNER).read_text()
    lines = [ln.strip() for ln in char_lib.read_text().splitlines()]
    rows = [ln for ln in lines if ln.startswith(('values(', '"'))]
    lib = read(char_lib)
    tables = [g for t in lib.cell(CELL).walk() if getattr(t, "type", "") == "timing" for g in t.groups()]
    n_rows = sum(len(g.table("values")) for g in tables)
    assert len(tables) == 2 * 4 + 2 * 2        # two delay arcs, four tables each; setup, hold: two each
    assert len(rows) == n_rows >= 2 * 4 * 7 + 4 * 10   # 7x7 delay tables, grown constraint tables
    copied = [ln for ln in rows if ln in shipped]
    assert copied == [], copied[:5]
    assert not any(ln.startswith(("normalized_driver_waveform", "wire_load", "default_wire_load"))
                   for ln in lines)


def test_constraint_grids_meet_the_grid_rule(kit, char_lib):
    """setup_falling and hold_falling of D: each axis keeps the kit's points and every
    interval's midpoint, simulated by the rule, interpolates within 2 ps (bulty.char.grid)."""
    import json
    from bulty.char.reference import read_reference
    rep = json.loads((char_lib.parent / "report.json").read_text())["grid_rule"]
    ref, ours = reference(kit, CORNER), read_reference(char_lib)
    s = spec(CELL)
    for arc in (a for a in s.arcs if a.procedure in ("latch_setup", "latch_hold")):
        r = rep[arc.name]
        assert r["converged"] and r["worst_last_round_ps"] <= gates.GRID_RULE_ABS * 1e12 + 1e-6, r["worst_last_round_ps"]
        for table in ("rise_constraint", "fall_constraint"):
            kg, _ = ref.table(s, arc, table)
            og, _ = ours.table(s, arc, table)
            assert set(kg.index_1) <= set(og.index_1) and set(kg.index_2) <= set(og.index_2)
            assert list(og.index_1) == sorted(og.index_1) and len(og.index_1) > len(kg.index_1)
            assert og.index_1 == tuple(round(x, 10) for x in r["index_1"])
            assert og.index_2 == tuple(round(x, 10) for x in r["index_2"])
        last = [m for m in r["midpoints"] if m[0] == r["rounds"]]
        n1, n2 = len(r["index_1"]), len(r["index_2"])
        # every interval of both axes, at every grid line of the other axis, both tables
        assert len(last) == 2 * ((n1 - 1) * n2 + (n2 - 1) * n1)
