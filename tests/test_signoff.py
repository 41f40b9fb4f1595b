"""Sign-off of the written Liberty: Yosys -> OpenROAD -> OpenSTA on
designs/latch_pipe2.sv, and the time-borrowing lab (OpenSTA against ngspice).

One run of the whole flow (``signoff`` fixture, about 15 s) serves the tests
that read its results; they share one xdist worker."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from bulty import cli, gates
from bulty.signoff import borrow, flow

pytestmark = pytest.mark.xdist_group("signoff")

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff" / "pytest"
_BAD_LINE = re.compile(r"^\s*\[?(warning|error)\b", re.IGNORECASE | re.MULTILINE)


@pytest.fixture(scope="module")
def signoff(char_lib, kit):
    shutil.rmtree(OUT / "flow", ignore_errors=True)
    return flow.run(char_lib, OUT / "flow", kit)


# -- Yosys ---------------------------------------------------------------------
def test_synth_maps_every_latch_onto_dlxtp_1(signoff):
    text = signoff.netlist.read_text()
    cells = re.findall(r"^\s*(\S+)\s+(\S+)\s*\($", text, re.MULTILINE)
    assert [c for c, _ in cells] == ["sky130_fd_sc_hd__dlxtp_1"] * 6
    # phi1 gates four latches (first and last stage), phi2 two
    assert len(re.findall(r"\.GATE\(phi1\)", text)) == 4
    assert len(re.findall(r"\.GATE\(phi2\)", text)) == 2


def test_synth_refuses_a_design_with_logic(char_lib, tmp_path):
    bad = tmp_path / "gated.sv"
    bad.write_text("module gated(input logic g, a, b, output logic q);\n"
                   "  always_latch if (g) q = a & b;\nendmodule\n")
    with pytest.raises(flow.SignoffError, match="yosys on gated.sv"):
        flow.synth(Path(char_lib), tmp_path / "synth", design=bad, top="gated")


# -- OpenROAD ------------------------------------------------------------------
def test_pnr_routes_and_extracts_every_net(signoff):
    log = signoff.pnr.log
    assert "BULTY drc_violations 0" in log
    spef = signoff.pnr.spef.read_text()
    nets = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef, re.MULTILINE)
    assert len(nets) == 10                     # 2 in, 2 l1, 2 l2, 2 out, phi1, phi2
    assert all(float(cap) > 0 for _, cap in nets)
    assert spef.count("*RES") == 10
    sdf = signoff.pnr.sdf.read_text()
    assert sdf.count('(CELLTYPE "sky130_fd_sc_hd__dlxtp_1")') == 6
    assert sdf.count("(IOPATH D Q") == 6 and sdf.count("(IOPATH GATE Q") == 6


# -- OpenSTA -------------------------------------------------------------------
def test_sta_reads_lib_netlist_spef_sdf_without_warning(signoff):
    text = signoff.sta.log.read_text()
    assert "Startpoint:" in text               # it did time the design
    assert _BAD_LINE.findall(text) == [], _BAD_LINE.findall(text)
    assert "Found 0 unannotated drivers" in text
    assert signoff.sta.unannotated == {"delay": 0, "check": 0}
    assert "time borrowed from endpoint" in text
    assert signoff.sta.values["instances"] == 6
    assert signoff.sta.values["worst_slack_max"] >= 0
    assert signoff.sta.values["worst_slack_min"] >= 0


def test_problem_filter_sees_warnings_and_errors():
    text = ("Startpoint: x\nWarning: foo.lib line 3, unknown attribute\n"
            "  error: bad\n[WARNING STA-1] y\nslack (MET)\n")
    assert flow.problems(text) == ["Warning: foo.lib line 3, unknown attribute", "error: bad"]
    assert len(_BAD_LINE.findall(text)) == 3


# -- the borrow lab ------------------------------------------------------------
def test_borrow_lab_sta_reports_the_borrow(signoff):
    sta = signoff.borrow.sta
    assert "time borrowed from endpoint" in sta.report and "time given to startpoint" in sta.report
    p, arr = sta.params, sta.arrivals
    # L2 opens at phi2's edge; its D arrives later: the difference is borrowed
    assert 0.02 < sta.borrowed < sta.max_borrow
    assert arr["L2_D_rise"] == pytest.approx(p["phi2_rise"] + sta.borrowed, abs=2e-4)
    # so L2's Q follows D, not phi2's edge
    assert arr["L2_Q_rise"] > arr["L2_D_rise"] > p["phi2_rise"]
    assert _BAD_LINE.findall(sta.report) == []


def test_borrow_lab_latch_borrows_in_ngspice_too(signoff):
    lab = signoff.borrow
    # the transistors' L1/Q also reaches L2 after phi2 opened
    assert lab.spice.arrivals["L1_Q_rise"] > lab.sta.params["phi2_rise"] + 0.02
    assert lab.spice.arrivals["L2_Q_rise"] > lab.spice.arrivals["L1_Q_rise"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_borrow_lab_arrival_matches_ngspice(signoff, edge):
    lab = signoff.borrow
    key = f"L2_Q_{edge}"
    assert gates.path_ok(lab.spice.arrivals[key], lab.sta.arrivals[key]), (
        f"{key}: OpenSTA {lab.sta.arrivals[key]:.4f} ns, ngspice {lab.spice.arrivals[key]:.4f} ns, "
        f"{lab.error_pct(key):+.2f} % (bound {gates.PATH_REL:.0%})\n{lab.summary()}")


def test_borrow_ramps_have_the_sta_transition():
    pwl = borrow._ramp_points([(1.0, 1.8), (2.0, 0.0)], 0.1, 1.8)
    pts = [(float(t[:-1]), float(v)) for t, v in zip(pwl.split()[::2], pwl.split()[1::2])]
    (a, _), (b, hi) = pts[1], pts[2]
    assert hi == 1.8 and (a + b) / 2 == pytest.approx(1.0)
    assert 0.6 * (b - a) == pytest.approx(0.1)          # 20-80 % time = STA transition
    with pytest.raises(Exception, match="closer than a ramp"):
        borrow._ramp_points([(1.0, 1.8), (1.05, 0.0)], 0.1, 1.8)


# -- command line ---------------------------------------------------------------
def test_cli_signoff_without_borrow(char_lib, capsys):
    out_dir = OUT / "cli"
    shutil.rmtree(out_dir, ignore_errors=True)
    assert cli.main(["signoff", "--lib", str(char_lib), "--out-dir", str(out_dir), "--no-borrow"]) == 0
    out = capsys.readouterr().out
    assert "OpenSTA: no warnings" in out and "6 x sky130_fd_sc_hd__dlxtp_1" in out
    assert (out_dir / "pnr" / "latch_pipe2.spef").exists() and (out_dir / "summary.txt").exists()


def test_cli_borrow_names_a_missing_liberty(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert cli.main(["borrow", "--lib", str(missing), "--out-dir", str(tmp_path)]) == 2
    assert f"bulty: {missing}: no such Liberty file" in capsys.readouterr().err

