"""Sign-off of the written Liberty: Yosys -> OpenROAD -> OpenSTA on
designs/latch_pipe2.sv, and the time-borrowing lab (OpenSTA against ngspice on the
netlist the Liberty was made from: the extraction, or the kit's plain subckt with
--plain).

The Liberty under test is $BULTY_SIGNOFF_LIB if set (a library made on the extraction),
else the session fixture ``char_lib``, the library of record. It leaves out dlxtp_1's setup
and hold (their medians against the kit's tables miss 10 %, UNMET.md): OpenSTA then times no
check at a latch's D, borrows no time and times no D->Q through an open latch, so the
borrowing lab cannot run (the sign-off names that and fails:
test_the_lab_that_cannot_run_is_named_and_is_not_a_pass). The tests that need the
borrowing stay in as strict xfails named by that row (each raises a ListedMiss by it where it reads
the file and finds no setup_falling: tests/listed.py), and run, and pass, on the same run's library
with every class (``unchecked.lib``, which holds the setup): there the lab's comparison with ngspice
runs under passing tests, catches copies with D->Q swapped or doubled, and a deliberate bug in a
copy of the comparison is caught. One run of the whole flow per file (about 15 s) serves the tests
that read its results; they share one xdist worker."""
from __future__ import annotations

import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest

from bulty import cli, gates
from bulty.liberty.parser import read
from bulty.signoff import borrow, flow
from conftest import unchecked_of
from listed import arc_row, need_arc, xfail
from witness.sabotage import DELAY, swap_timing, x2_timing

pytestmark = pytest.mark.xdist_group("signoff")

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff" / "pytest"
CASE_WITH_CHECKS = ROOT / "tests" / "cases" / "single_item" / "dlxtp_1_kit.lib"   # made-up dlxtp_1, every arc
_BAD_LINE = re.compile(r"^\s*\[?(warning|error)\b", re.IGNORECASE | re.MULTILINE)
# the latch's setup at D, left out of the library of record (a file named by $BULTY_SIGNOFF_LIB
# is judged as it is): without it OpenSTA borrows no time at the latches
SETUP_ROW = arc_row(borrow.CELL, "D", "GATE", "setup_falling")
NO_BORROW = xfail(SETUP_ROW, condition=not os.environ.get("BULTY_SIGNOFF_LIB"))
# the lab's tests run on two files: the library of record (a strict xfail by that row: it
# leaves the setup out) and the same run's library with every class (`unchecked.lib`, which
# holds it: there they pass, so the lab's comparison runs under passing tests)
FILES = [pytest.param("record", marks=NO_BORROW), "every class"]


def _borrows(lib: Path) -> None:
    """The test needs the latch's setup at D: a ListedMiss by its row where the file leaves it out."""
    need_arc(lib, borrow.CELL, "D", "GATE", "setup_falling")


def _lab(run: flow.Signoff, lib: Path):
    """The sign-off's borrow lab. Where it did not run: a ListedMiss if the file leaves the
    latch's setup out (the reason the lab gives), else a failure."""
    if run.borrow is None:
        _borrows(lib)
        pytest.fail(f"the borrow lab did not run on {lib}, which holds the latch's setup: {run.borrow_why}")
    return run.borrow


@pytest.fixture(scope="module")
def lib(request) -> Path:
    env = os.environ.get("BULTY_SIGNOFF_LIB")
    return Path(env).resolve() if env else Path(request.getfixturevalue("char_lib"))


_FLOWS: dict[Path, flow.Signoff] = {}


def _flow(lib: Path, kit, name: str) -> flow.Signoff:
    """One run of the whole flow per file (shared by the tests of this module's worker)."""
    if lib not in _FLOWS:
        shutil.rmtree(OUT / name, ignore_errors=True)
        _FLOWS[lib] = flow.run(lib, OUT / name, kit)
    return _FLOWS[lib]


@pytest.fixture(scope="module")
def signoff(lib, kit):
    return _flow(lib, kit, "flow")


@pytest.fixture(scope="module")
def file(request, lib) -> Path:
    """The file a lab test runs on (parametrised indirectly by FILES): the library of record
    (``lib``), or the same run's library with every class."""
    return lib if request.param == "record" else unchecked_of(Path(request.getfixturevalue("char_lib")))


@pytest.fixture(scope="module")
def run(file, kit) -> flow.Signoff:
    """The whole flow on ``file``."""
    return _flow(file, kit, "flow" if "unchecked" not in file.name else "flow_every_class")


# -- Yosys ---------------------------------------------------------------------
def test_synth_maps_every_latch_onto_dlxtp_1(signoff):
    text = signoff.netlist.read_text()
    cells = re.findall(r"^\s*(\S+)\s+(\S+)\s*\($", text, re.MULTILINE)
    assert [c for c, _ in cells] == ["sky130_fd_sc_hd__dlxtp_1"] * 6
    # phi1 gates four latches (first and last stage), phi2 two
    assert len(re.findall(r"\.GATE\(phi1\)", text)) == 4
    assert len(re.findall(r"\.GATE\(phi2\)", text)) == 2


def test_synth_refuses_a_design_with_logic(lib, tmp_path):
    bad = tmp_path / "gated.sv"
    bad.write_text("module gated(input logic g, a, b, output logic q);\n"
                   "  always_latch if (g) q = a & b;\nendmodule\n")
    with pytest.raises(flow.SignoffError, match="yosys on gated.sv"):
        flow.synth(Path(lib), tmp_path / "synth", design=bad, top="gated")


def test_the_flow_runs_in_a_relative_folder(lib, tmp_path, monkeypatch):
    """Yosys runs in the folder it writes to: a folder given relative to the working directory
    (as the default build/signoff is) still gets its netlist."""
    monkeypatch.chdir(tmp_path)
    netlist = flow.synth(Path(lib), Path("build") / "signoff" / "synth")
    assert netlist == tmp_path / "build" / "signoff" / "synth" / "latch_pipe2.v" and netlist.is_file()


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
    assert signoff.sta.values["instances"] == 6
    assert signoff.sta.values["worst_slack_max"] >= 0
    assert signoff.sta.values["worst_slack_min"] >= 0


@pytest.mark.parametrize("file", FILES, indirect=True)
def test_sta_borrows_time_at_the_latches(run, file):
    text = run.sta.log.read_text()
    if "time borrowed from endpoint" not in text:
        _borrows(file)
    assert "time borrowed from endpoint" in text


def test_problem_filter_sees_warnings_and_errors():
    text = ("Startpoint: x\nWarning: foo.lib line 3, unknown attribute\n"
            "  error: bad\n[WARNING STA-1] y\nslack (MET)\n")
    assert flow.problems(text) == ["Warning: foo.lib line 3, unknown attribute", "error: bad"]
    assert len(_BAD_LINE.findall(text)) == 3


# -- the verdict ---------------------------------------------------------------
@pytest.mark.parametrize("file", FILES, indirect=True)
def test_signoff_passes_with_every_part_run(run, file):
    assert _lab(run, file).source == "extracted"
    assert run.misses() == [], "\n".join(run.misses())


def test_a_signoff_without_its_lab_is_not_a_pass(signoff):
    """A verdict that did not run all its parts is not a pass."""
    assert "the time-borrowing lab was not run" in dataclasses.replace(signoff, borrow=None, borrow_why=None).misses()


def test_the_lab_that_cannot_run_is_named_and_is_not_a_pass(lib, signoff, tmp_path, capsys):
    """A file without the latch's setup_falling (the library of record leaves it out): the
    sign-off runs Yosys, OpenROAD and OpenSTA, then names the lab it could not run and fails;
    `bulty borrow` prints why and exits 1. The check reads the file, not its name: a copy
    of a file with both checks, less setup_falling, is refused the same way."""
    lacks = borrow.latch_checks_missing(lib)
    if "setup_falling" not in lacks:            # a file with the arc ($BULTY_SIGNOFF_LIB)
        assert signoff.borrow is not None
    else:
        assert signoff.borrow is None and "has no setup_falling" in signoff.borrow_why
        assert any(m.startswith("the time-borrowing lab was not run: ") for m in signoff.misses())
        assert cli.main(["borrow", "--quiet", "--lib", str(lib), "--out-dir", str(tmp_path / "b")]) == 1
        out = capsys.readouterr().out
        assert "has no setup_falling" in out and "borrow: FAIL (the lab was not run)" in out
    both = read(CASE_WITH_CHECKS)
    d = both.cells()[0].group("pin", "D")
    assert borrow.latch_checks_missing(CASE_WITH_CHECKS) == []
    d.remove(next(t for t in d.groups("timing") if t.value("timing_type").strip('"') == "setup_falling"))
    (tmp_path / "no_setup.lib").write_text(both.render())
    assert borrow.latch_checks_missing(tmp_path / "no_setup.lib") == ["setup_falling"]
    with pytest.raises(borrow.LabCannotRun, match="has no setup_falling arc on D from GATE"):
        borrow.run(tmp_path / "no_setup.lib", tmp_path / "lab")


def test_a_negative_slack_is_not_a_pass(signoff):
    sta = dataclasses.replace(signoff.sta, values={**signoff.sta.values, "worst_slack_min": -0.001})
    assert any("hold slack" in m for m in dataclasses.replace(signoff, sta=sta).misses())


@pytest.mark.parametrize("inf", [1e30, 1.0000000433e39, float("inf")])
def test_a_slack_where_opensta_timed_no_path_is_a_check_that_could_not_run(signoff, inf):
    """OpenSTA gives its infinite as the worst slack when it timed no path (a file without the
    cell's delay arcs): no slack to judge, a FAIL naming the arcs the file leaves out, and the
    summary shows no number for it."""
    sta = dataclasses.replace(signoff.sta, values={**signoff.sta.values, "worst_slack_max": inf})
    res = dataclasses.replace(signoff, sta=sta, left_out=["GATE->Q rising_edge"])
    assert res.untimed() == ["setup"]
    bad = [m for m in res.misses() if "setup" in m and "slack" in m]
    assert bad == ["OpenSTA timed no setup path, so there is no worst setup slack to judge (a check that could not "
                   "run): the file has no GATE->Q rising_edge arc of sky130_fd_sc_hd__dlxtp_1"], res.misses()
    text = res.summary()
    assert "no setup path timed (no worst setup slack)" in text and not re.search(r"\d{20,}|inf ns", text), text


def test_cli_borrow_names_the_delay_arcs_a_file_leaves_out(tmp_path, capsys):
    """A file without dlxtp_1's GATE->Q: the lab cannot time any path; `bulty borrow` prints a
    FAIL line naming it and exits 1, no traceback."""
    both = read(CASE_WITH_CHECKS)
    q = both.cells()[0].group("pin", "Q")
    q.remove(next(t for t in q.groups("timing") if t.value("timing_type").strip('"') == "rising_edge"))
    (tmp_path / "no_gate_q.lib").write_text(both.render())
    assert borrow.delays_missing(tmp_path / "no_gate_q.lib") == ["GATE->Q rising_edge"]
    assert cli.main(["borrow", "--quiet", "--lib", str(tmp_path / "no_gate_q.lib"), "--out-dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    fails = re.findall(r"^FAIL (.*)$", out, re.MULTILINE)
    assert len(fails) == 1 and "has no GATE->Q rising_edge arc" in fails[0], out


# -- the borrow lab ------------------------------------------------------------
@pytest.mark.parametrize("file", FILES, indirect=True)
def test_borrow_lab_sta_reports_the_borrow(run, file):
    sta = _lab(run, file).sta
    assert "time borrowed from endpoint" in sta.report and "time given to startpoint" in sta.report
    p, arr = sta.params, sta.arrivals
    # L2 opens at phi2's edge; its D arrives later: the difference is borrowed
    assert 0.02 < sta.borrowed < sta.max_borrow
    assert arr["L2_D_rise"] == pytest.approx(p["phi2_rise"] + sta.borrowed, abs=2e-4)
    # so L2's Q follows D, not phi2's edge
    assert arr["L2_Q_rise"] > arr["L2_D_rise"] > p["phi2_rise"]
    assert _BAD_LINE.findall(sta.report) == []


@pytest.mark.parametrize("file", FILES, indirect=True)
def test_borrow_lab_latch_borrows_in_ngspice_too(run, file):
    lab = _lab(run, file)
    # the transistors' L1/Q also reaches L2 after phi2 opened, and L2/Q follows it
    assert lab.spice_borrowed > 0.02
    s = lab.spice
    assert s.times["L2_Q_rise"] > s.times["L1_Q_rise"]


@pytest.mark.parametrize("file", FILES, indirect=True)
def test_borrow_lab_times_each_arrival_from_its_launching_edge(run, file):
    """A GATE->Q edge from its latch's clock edge, a D->Q edge from where its D was launched:
    the borrowing L2's rising Q from phi1 (over L1's GATE->Q), and in the open scenario both
    of L1's edges from d's own edge (D->Q), as OpenSTA's reports say."""
    runs = _lab(run, file).runs
    assert set(runs) == set(borrow.SCENARIOS)
    b = runs["borrow"].sta
    assert b.launches["L2_Q_rise"].through == ("L1 GATE->Q", "L2 D->Q")
    assert b.launches["L2_Q_rise"].source == "phi1"
    assert b.from_launch("L2_Q_rise") == pytest.approx(b.arrivals["L2_Q_rise"] - b.params["phi1_rise"], abs=2e-6)
    o = runs["open"].sta
    d_edge = o.params["phi2_rise"] + o.params["d_delay"] - o.params["period"]   # 0.3 ns into phi1's pulse
    assert o.params["phi1_rise"] < d_edge < o.params["phi1_fall"]
    for e in ("rise", "fall"):
        la = o.launches[f"L1_Q_{e}"]
        assert (la.source, la.through) == ("d", ("L1 D->Q",))
        assert la.delay == pytest.approx(o.arrivals[f"L1_Q_{e}"] - d_edge, abs=2e-6)
    for sc in runs.values():
        for key, la in sc.sta.launches.items():
            if la.through[-1].endswith("GATE->Q"):
                edge = sc.sta.params[f"{la.source}_rise"]
                assert la.delay == pytest.approx(sc.sta.arrivals[key] - edge, abs=2e-6), key
            assert 0 < sc.spice.from_edge(key, la.source) < sc.sta.params["period"], key


def arrival_misses(lab) -> list[str]:
    """The arrivals of a borrow lab off ngspice's by more than the path gate, each from its
    launching edge (what test_borrow_lab_arrival_matches_ngspice asserts, arrival by arrival)."""
    return [f"{c.scenario} {c.key} from {c.launch.source}: OpenSTA {c.sta:.4f} ns, ngspice {c.spice:.4f} ns, "
            f"{c.error_pct:+.2f} % (bound {gates.PATH_REL:.0%})" for c in lab.checks()
            if not gates.path_ok(c.spice, c.sta)]


@pytest.mark.parametrize("file", FILES, indirect=True)
@pytest.mark.parametrize("scenario", sorted(borrow.SCENARIOS))
@pytest.mark.parametrize("key", borrow.ARRIVALS)
def test_borrow_lab_arrival_matches_ngspice(run, file, scenario, key):
    lab = _lab(run, file)
    c = lab.runs[scenario].check(key)
    assert gates.path_ok(c.spice, c.sta), (
        f"{scenario} {key} from {c.launch.source}: OpenSTA {c.sta:.4f} ns, ngspice {c.spice:.4f} ns, "
        f"{c.error_pct:+.2f} % (bound {gates.PATH_REL:.0%})\n{lab.summary()}")


OTHER_EDGE_BUG = ("        return Check(self.name, key, la, la.delay, self.spice.from_edge(key, la.source))",
                  "        other = key.replace('_rise', '_RISE').replace('_fall', '_rise').replace('_RISE', '_fall')\n"
                  "        return Check(self.name, key, la, la.delay, self.spice.from_edge(other, la.source))")


def test_a_lab_comparing_the_other_edge_is_caught(char_lib, kit, tmp_path):
    """A deliberate test bug in a copy of the lab's comparison (bulty/signoff/borrow.py's
    ScenarioRun.check comparing each OpenSTA arrival of a latch's Q with ngspice's arrival
    of the other edge), fed the same OpenSTA and ngspice runs as the lab on the run's library
    with every class: the unchanged lab passes every arrival, the copy misses some, and the
    suite's judgement of each arrival (test_borrow_lab_arrival_matches_ngspice) fails them."""
    from planted_labs import patched_module

    every = unchecked_of(char_lib)
    good = _lab(_flow(every, kit, "flow_every_class"), every)
    assert arrival_misses(good) == [], good.summary()
    bad_mod = patched_module(borrow, *OTHER_EDGE_BUG, "each Q arrival compared with ngspice's other edge",
                             tmp_path)
    bad = bad_mod.BorrowLab({n: bad_mod.ScenarioRun(n, r.sta, r.spice) for n, r in good.runs.items()}, good.source)
    missed = arrival_misses(bad)
    assert missed, f"the deliberate bug was not caught:\n{bad.summary()}"
    assert any(c.key.endswith("_rise") for c in bad.misses()) and any(c.key.endswith("_fall") for c in bad.misses())


def test_borrow_ramps_have_the_sta_transition():
    pwl = borrow._ramp_points([(1.0, 1.8), (2.0, 0.0)], 0.1, 1.8)
    pts = [(float(t[:-1]), float(v)) for t, v in zip(pwl.split()[::2], pwl.split()[1::2])]
    (a, _), (b, hi) = pts[1], pts[2]
    assert hi == 1.8 and (a + b) / 2 == pytest.approx(1.0)
    assert 0.6 * (b - a) == pytest.approx(0.1)          # 20-80 % time = STA transition
    with pytest.raises(Exception, match="closer than a ramp"):
        borrow._ramp_points([(1.0, 1.8), (1.05, 0.0)], 0.1, 1.8)


PLANTED = {
    # D->Q rise and fall trade tables: at the borrowing L2 (slew 0.34 ns) they nearly agree;
    # at the open L1 (d's 0.1 ns, n1's 30 fF) they lie far apart
    "dq_swap": swap_timing("Q", "combinational", [("cell_rise", "cell_fall")]),
    "dq_x2": x2_timing("Q", "combinational", DELAY),
}


@pytest.mark.parametrize("file", FILES, indirect=True)
@pytest.mark.parametrize("name", sorted(PLANTED))
def test_borrow_lab_fails_a_planted_d_to_q(file, name, tmp_path, capsys):
    """`bulty borrow` on a copy with D->Q's rise and fall swapped, or D->Q doubled, is a FAIL:
    both edges of the open L1 are timed D->Q from d's own edge. (A file without the latch's
    setup FAILs too, for that reason alone: the planted fault is not what failed it.)"""
    copy = tmp_path / f"{name}.lib"
    planted = read(file)
    PLANTED[name](planted.cells()[0])
    copy.write_text("/* DELIBERATE TEST FAULT (tests/test_signoff.py): " + name + ". Not a real library. */\n"
                    + planted.render())
    assert cli.main(["borrow", "--quiet", "--lib", str(copy), "--out-dir", str(tmp_path / "out")]) == 1
    out = capsys.readouterr().out
    if "borrow: FAIL (the lab was not run)" in out:
        _borrows(copy)
    fails = re.findall(r"^FAIL (\S+ \S+):", out, re.MULTILINE)
    assert {"open L1_Q_rise", "open L1_Q_fall"} <= set(fails), out
    assert "borrow: FAIL" in out


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_signoff_fails_a_planted_d_to_q_on_the_file_with_every_class(char_lib, kit, name, tmp_path):
    """The whole sign-off on a copy of the run's library with every class (which passes it)
    with D->Q's rise and fall swapped, or D->Q doubled: Yosys, OpenROAD and OpenSTA still run,
    and the verdict FAILs on the lab's arrivals through the open L1 (a doubled D->Q may also
    cost slack), never on a check that could not run."""
    copy = tmp_path / f"{name}.lib"
    planted = read(unchecked_of(char_lib))
    PLANTED[name](planted.cells()[0])
    copy.write_text("/* DELIBERATE TEST FAULT (tests/test_signoff.py): " + name + ". Not a real library. */\n"
                    + planted.render())
    res = flow.run(copy, tmp_path / "flow", kit)
    assert res.borrow is not None, res.borrow_why
    misses = res.misses()
    assert all(m.startswith(("borrow lab: ", "OpenSTA: worst ")) for m in misses), misses
    assert {"open L1_Q_rise", "open L1_Q_fall"} <= {" ".join(m.split()[2:4]) for m in misses}, misses


# -- command line ---------------------------------------------------------------
@pytest.mark.parametrize("file", FILES, indirect=True)
def test_cli_signoff_runs_every_part(file, capsys):
    out_dir = OUT / ("cli" if "unchecked" not in file.name else "cli_every_class")
    shutil.rmtree(out_dir, ignore_errors=True)
    rc = cli.main(["signoff", "--quiet", "--lib", str(file), "--out-dir", str(out_dir)])
    out = capsys.readouterr().out
    assert "Traceback" not in out
    if "FAIL the time-borrowing lab was not run" in out:
        _borrows(file)
    assert rc == 0, out
    assert "OpenSTA: no warnings" in out and "6 x sky130_fd_sc_hd__dlxtp_1" in out
    assert "borrow lab (extracted netlist)" in out and "signoff: PASS" in out
    assert (out_dir / "pnr" / "latch_pipe2.spef").exists() and (out_dir / "summary.txt").exists()
    assert (out_dir / "borrow" / "borrow_summary.txt").exists()


@pytest.mark.parametrize("argv", [["signoff", "--no-borrow"], ["signoff", "--tolerance", "50"],
                                  ["borrow", "--tolerance", "50"]])
def test_cli_has_no_option_to_skip_the_lab_or_widen_the_gate(lib, argv, tmp_path, capsys):
    """The lab always runs, and the 10 % path gate is bulty.gates' alone: the option is a
    usage error (one bulty: line naming it, exit 2)."""
    assert cli.main([*argv, "--lib", str(lib), "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and err[0].startswith("bulty: ") and argv[1] in err[0], err
    assert not (tmp_path / "synth").exists() and not (tmp_path / "borrow").exists()


@pytest.mark.parametrize("file", FILES, indirect=True)
def test_borrow_lab_plain_simulates_the_kits_subckt(file, kit, run):
    """source "plain": the lab's ngspice runs on the kit's plain subckt; there every arrival
    comes sooner than on the extraction (no junction or wiring capacitance)."""
    out_dir = OUT / ("plain" if "unchecked" not in file.name else "plain_every_class")
    shutil.rmtree(out_dir, ignore_errors=True)
    try:
        lab = borrow.run(file, out_dir, kit, source="plain")
    except borrow.LabCannotRun:
        _borrows(file)
        raise
    extracted = _lab(run, file)
    plain = kit.subckt(borrow.CELL).strip()
    assert lab.source == "plain" and plain in (out_dir / f"{borrow.CELL}.plain.sp").read_text()
    assert all(plain in r.spice.deck.read_text() for r in lab.runs.values())
    assert not any(plain in r.spice.deck.read_text() for r in extracted.runs.values())
    for c in extracted.checks():
        p = lab.runs[c.scenario].check(c.key)
        assert p.launch == c.launch and p.spice < c.spice, (c.scenario, c.key, p.spice, c.spice)


@pytest.mark.parametrize("argv, source", [(["borrow"], "extracted"), (["borrow", "--plain"], "plain"),
                                          (["signoff"], "extracted"), (["signoff", "--plain"], "plain")])
def test_cli_passes_the_netlist_kind_to_the_lab(lib, argv, source, tmp_path, monkeypatch, capsys):
    """`bulty borrow` and `bulty signoff` simulate the extraction unless told --plain."""
    seen = []

    def stop(*args, **kw):
        seen.append(kw.get("source"))
        raise borrow.SignoffError("stopped here")
    monkeypatch.setattr(borrow, "run", stop)
    monkeypatch.setattr(flow, "run", stop)
    assert cli.main([*argv, "--lib", str(lib), "--out-dir", str(tmp_path)]) == 2
    assert seen == [source] and "bulty: stopped here" in capsys.readouterr().err


def test_cli_borrow_names_a_missing_liberty(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert cli.main(["borrow", "--lib", str(missing), "--out-dir", str(tmp_path)]) == 2
    assert f"bulty: {missing}: no such file" in capsys.readouterr().err


def _path_without(tmp_path: Path, tool: str, tools: list[str]) -> str:
    """A PATH holding every program of ``tools`` but ``tool``."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in tools:
        if t != tool:
            found = shutil.which(t)
            assert found, f"{t} is not on PATH"
            (bindir / t).symlink_to(found)
    return str(bindir)


@pytest.mark.parametrize("tool", ["sta", "yosys", "openroad"])
def test_cli_signoff_names_a_missing_tool(lib, tool, tmp_path, monkeypatch, capsys):
    """Each tool missing from PATH: a bulty: error naming it, exit 2, before any tool runs."""
    monkeypatch.setenv("PATH", _path_without(tmp_path, tool, flow.tools()))
    out_dir = tmp_path / "out"
    assert cli.main(["signoff", "--lib", str(lib), "--out-dir", str(out_dir)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("bulty: ") and f"{tool}: not found on PATH" in err, err
    assert not (out_dir / "synth").exists()


def test_cli_borrow_names_a_missing_sta(lib, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", _path_without(tmp_path, "sta", borrow.lab_tools()))
    assert cli.main(["borrow", "--lib", str(lib), "--out-dir", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("bulty: ") and "sta: not found on PATH" in err, err


def test_cli_signoff_names_an_unset_flow_home(lib, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv(flow.FLOW_HOME, raising=False)
    out_dir = tmp_path / "out"
    assert cli.main(["signoff", "--lib", str(lib), "--out-dir", str(out_dir)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("bulty: $FLOW_HOME is not set"), err
    assert not (out_dir / "synth").exists()


def test_cli_signoff_names_a_flow_home_without_the_platform(lib, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv(flow.FLOW_HOME, str(tmp_path))
    assert cli.main(["signoff", "--lib", str(lib), "--out-dir", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: $FLOW_HOME = {tmp_path}") and "setRC.tcl" in err, err
