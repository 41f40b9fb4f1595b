"""Sign-off of the first flip-flop, sky130_fd_sc_hd__sdfxtp_1: OpenSTA reads the written
Liberty (alone and merged with dlxtp_1) cleanly, times designs/scan_pipe.v (ff1 -> ff2)
with exactly the written tables, and its arrival at ff2 agrees with ngspice on the
netlist the Liberty was made from (the extraction).

The library of record leaves sdfxtp_1's CLK->D setup_rising and hold_rising out (listed
misses of UNMET.md: their medians against the kit's tables are over 10 %), so OpenSTA times
no check at ff2/D in the functional runs (se0, se0_load): the lab names the two checks it
lacks and fails (test_the_lab_names_the_checks_the_file_leaves_out), and the tests that
need them stay in as strict xfails on those runs (each raises a ListedMiss by its row where it
reads the file and finds the check missing). On the fresh run's library with every class
(``unchecked.lib``, which holds them) the functional runs' checks at ff2/D run and pass. The scan
runs' checks at ff2/SCD are written and pass.

The Liberty under test is $BULTY_FF_LIB if set (a library made on the extraction), else
the session fixture ``ff_lib`` (bulty's own sdfxtp_1 at tt). One lab run per run of
ffpath.RUNS (OpenSTA, then one ngspice deck: both scan modes, and the functional path
with a heavier n1) serves the tests of that run."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bulty import cli, gates
from bulty.char.reference import read_reference
from bulty.liberty.parser import read
from bulty.signoff import borrow, ffpath
from listed import arc_row, need_arc, xfail
from witness.sabotage import DELAY, swap_timing, x2_timing

pytestmark = pytest.mark.xdist_group("signoff_ff")

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff" / "pytest_ff"
DLXTP_SAMPLE = ROOT / "samples" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib"
# the checks at ff2/D: left out of the library of record (a file named by $BULTY_FF_LIB is
# judged as it is)
D_ROWS = {k: arc_row(ffpath.CELL, "D", "CLK", f"{k}_rising") for k in ffpath.CHECKS}
STAND_IN = bool(os.environ.get("BULTY_FF_LIB"))
NO_D_CHECKS = xfail(*D_ROWS.values(), condition=not STAND_IN)


def _needs_d_checks(run: str, value: str, *more):
    """A parametrisation on the lab run ``run`` and a check ``value`` (setup, hold): on a
    functional run (checks at ff2/D) a strict xfail by that check's row."""
    marks = [xfail(D_ROWS[value], condition=not STAND_IN)] if ffpath.RUNS[run][0] == 0 else []
    return pytest.param(run, value, *more, marks=marks)


def _checked_at(lib: Path, pin: str, *kinds: str) -> None:
    """The test needs ff2's ``kinds`` checks on ``pin``: a ListedMiss by the row of the first
    the file leaves out."""
    for k in kinds:
        need_arc(lib, ffpath.CELL, pin, "CLK", f"{k}_rising")
_BAD_LINE = re.compile(r"^\s*\[?(warning|error)\b", re.IGNORECASE | re.MULTILINE)


@pytest.fixture(scope="module")
def lib(request) -> Path:
    env = os.environ.get("BULTY_FF_LIB")
    return Path(env).resolve() if env else Path(request.getfixturevalue("ff_lib"))


@pytest.fixture(scope="module")
def ref(lib):
    return read_reference(lib)


@pytest.fixture(scope="module")
def runs(lib, kit) -> dict[str, ffpath.FfLab]:
    """Every run of the lab (ffpath.RUNS) on one extraction of the cell."""
    shutil.rmtree(OUT / "lab", ignore_errors=True)
    nl = borrow.cell_netlist(kit, "extracted", OUT / "lab", ffpath.CELL)
    return {name: ffpath.run(lib, OUT / "lab", sce, kit, ov, netlist=nl, name=name)
            for name, (sce, ov) in ffpath.RUNS.items()}


@pytest.fixture(scope="module")
def labs(runs) -> dict[int, ffpath.FfLab]:
    """The lab in both scan modes at the Tcl's settings: se = 0 (checks on ff2/D), se = 1 (on ff2/SCD)."""
    return {sce: runs[f"se{sce}"] for sce in ffpath.MODES}


def _read_in_sta(tmp_path: Path, *libs: Path) -> str:
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {p}\n" for p in libs) + 'puts "LIBS [llength [get_libs *]]"\n')
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and f"LIBS {len(libs)}" in log, log
    return log


# -- 1. OpenSTA reads the written file, and its merge with dlxtp_1 ---------------------------
def test_opensta_reads_the_written_flop_without_warning(lib, tmp_path):
    log = _read_in_sta(tmp_path, lib)
    assert ffpath.problems(log) == [] and _BAD_LINE.findall(log) == [], log


def test_merge_with_dlxtp_1_is_read_without_warning(lib, tmp_path):
    merged = tmp_path / "bulty__tt_025C_1v80.lib"
    assert cli.main(["merge", "--out", str(merged), str(DLXTP_SAMPLE), str(lib)]) == 0
    log = _read_in_sta(tmp_path, merged)
    assert ffpath.problems(log) == [] and _BAD_LINE.findall(log) == [], log
    cells = {c.name for c in read_reference(merged).lib.groups("cell")}
    assert {"sky130_fd_sc_hd__dlxtp_1", ffpath.CELL} <= cells


# -- 2. the lab's report ------------------------------------------------------------------------
@pytest.mark.parametrize("sce", [pytest.param(0, marks=NO_D_CHECKS), 1])
def test_report_shows_clk_to_q_and_the_checks_on_the_modes_pin(labs, lib, ref, sce):
    sta = labs[sce].sta
    text, pin, p = sta.report, sta.pin, sta.params
    _checked_at(lib, pin, *ffpath.CHECKS)
    assert _BAD_LINE.findall(text) == []
    assert p["sce"] == sce and p["clock_tran"] > 0
    for e, arrow in (("rise", "^"), ("fall", "v")):
        # ff1's launch: the clock's transition on CLK; on Q the load, the slew and CLK->Q
        clk = re.findall(r"^\s+(\d+\.\d+)\s+0\.0000\s+0\.0000 \^ ff1/CLK", text, re.MULTILINE)
        assert clk and all(float(c) == pytest.approx(p["clock_tran"], abs=5e-5) for c in clk)
        q = re.findall(rf"^\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+\S+ {re.escape(arrow)} ff1/Q ", text, re.MULTILINE)
        assert q, f"no {e} of ff1/Q in the report"
        cap, slew, delay = (float(x) for x in q[0])
        assert cap == pytest.approx(ffpath.n1_load(ref, p, e), abs=5e-5)
        assert slew == pytest.approx(sta.values[f"slew_ff1_Q_{e}"], abs=5e-5)
        assert delay == pytest.approx(sta.values[f"clk_to_q_{e}"], abs=5e-5)
        assert re.search(rf"{re.escape(arrow)} ff2/{pin} ", text)
    # the report's library setup and hold times are the values printed (setup is subtracted)
    setups = [-float(x) for x in re.findall(r"^\s+(-?\d+\.\d+)\s+\S+\s+library setup time", text, re.MULTILINE)]
    holds = [float(x) for x in re.findall(r"^\s+(-?\d+\.\d+)\s+\S+\s+library hold time", text, re.MULTILINE)]
    assert setups == pytest.approx([sta.values["setup_rise"], sta.values["setup_fall"]], abs=5e-5)
    assert holds == pytest.approx([sta.values["hold_rise"], sta.values["hold_fall"]], abs=5e-5)
    other = ffpath.MODES[1 - sce]
    assert f"ff2/{other} " not in text          # only the mode's pin is reported
    # and the slacks are built from them: setup at the next edge, hold at the launching one
    for e in ("rise", "fall"):
        arr = sta.arrival(e)
        assert sta.values[f"slack_setup_{e}"] == pytest.approx(p["period"] - sta.values[f"setup_{e}"] - arr, abs=2e-6)
        assert sta.values[f"slack_hold_{e}"] == pytest.approx(arr - sta.values[f"hold_{e}"], abs=2e-6)


# -- 3. OpenSTA times exactly what was written --------------------------------------------------
@pytest.mark.parametrize("run, value", [(r, v) for r in sorted(ffpath.RUNS) for v in ("clk_to_q", "slew_ff1_Q")]
                         + [_needs_d_checks(r, v) for r in sorted(ffpath.RUNS) for v in ffpath.CHECKS])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_opensta_value_is_the_written_table(runs, lib, run, value, edge):
    lab = runs[run]
    key = f"{value}_{edge}"
    if value in ffpath.CHECKS:
        _checked_at(lib, lab.sta.pin, value)
    got, want = lab.sta.values[key], lab.table[key]
    assert abs(got - want) <= ffpath.TABLE_ABS, (
        f"{key} ({run}): OpenSTA {got:.6f} ns, the written table {want:.6f} ns at the design's point\n"
        f"{lab.summary()}")


def test_the_lab_names_the_checks_the_file_leaves_out(runs, ref, lib, tmp_path, capsys):
    """Every run names the checks at its pin that the file does not hold (OpenSTA reports the
    path unconstrained there) and no other; `bulty ffpath` prints each as a FAIL line and
    exits 1: a lab that cannot time a check is not a pass. On a copy without CLK->SCD's
    hold_rising, the scan runs name that one alone."""
    for name, lab in runs.items():
        pin = lab.sta.pin
        lacks = [k for k in ffpath.CHECKS if k not in ffpath.checks_in(ref, pin)]
        assert [m.split(":")[0] for m in lab.missing_checks()] == [f"ff2/{pin} {k}" for k in lacks], name
        for k in lacks:
            assert f"{k}_rise" not in lab.sta.values and f"{k}_rise" not in lab.table
            assert "(Path is unconstrained)" in lab.sta.report
    copy = tmp_path / "no_scd_hold.lib"
    planted = read(lib)
    scd = planted.cells()[0].group("pin", "SCD")
    scd.remove(next(t for t in scd.groups("timing") if t.value("timing_type").strip('"') == "hold_rising"))
    copy.write_text(planted.render())
    assert ffpath.checks_in(read_reference(copy), "SCD") == ("setup",)
    assert ffpath.checks_in(read_reference(lib), "SCD") == ffpath.CHECKS
    labs = {n: ffpath.run(copy, tmp_path / "lab", sce, None, ov, netlist=None, name=n)
            for n, (sce, ov) in ffpath.RUNS.items() if sce == 1}
    assert [m.split(":")[0] for lab in labs.values() for m in lab.missing_checks()] == ["ff2/SCD hold"]


def test_cli_ffpath_fails_on_a_check_the_file_leaves_out(lib, tmp_path, capsys):
    """The library of record's functional runs lack ff2/D's checks: `bulty ffpath` prints a
    FAIL line for each and exits 1, with every other part run and printed."""
    rc = cli.main(["ffpath", "--quiet", "--lib", str(lib), "--out-dir", str(tmp_path / "out")])
    out = capsys.readouterr().out
    lacks = [k for k in ffpath.CHECKS if k not in ffpath.checks_in(read_reference(lib), "D")]
    for run in ("se0", "se0_load"):
        for k in lacks:
            assert f"FAIL {run}: ff2/D {k}: the file has no {k}_rising arc from CLK" in out, out
    assert rc == (1 if lacks else 0), out
    assert "arrival at ff2/SCD" in out and "arrival at ff2/D" in out


def test_cli_ffpath_names_a_left_out_clk_to_q(lib, tmp_path, capsys):
    """A file without CLK->Q (a class left out takes its arc): OpenSTA would time no path of
    the lab; `bulty ffpath` prints a FAIL line for each run naming it, exits 1, no traceback."""
    copy = tmp_path / "no_clk_to_q.lib"
    planted = read(lib)
    q = planted.cells()[0].group("pin", "Q")
    q.remove(next(t for t in q.groups("timing") if t.value("timing_type").strip('"') == "rising_edge"))
    copy.write_text(planted.render())
    assert ffpath.delays_missing(read_reference(copy)) == ["CLK->Q rising_edge"]
    rc = cli.main(["ffpath", "--quiet", "--lib", str(copy), "--out-dir", str(tmp_path / "out")])
    out = capsys.readouterr().out
    fails = re.findall(r"^FAIL (\S+): the lab was not run: .*has no CLK->Q rising_edge arc", out, re.MULTILINE)
    assert rc == 1 and fails == list(ffpath.RUNS), out


def test_table_lookup_is_bilinear_at_the_design_point(ref):
    """The lookup the lab compares with is the tables' own: at a grid point it is the
    written value, between points the straight line (a check on the comparison itself)."""
    t = ffpath._timing(ref, "Q", "rising_edge").group("cell_rise")
    tpl = ref.lib.group("lu_table_template", t.args[0].strip('"'))
    i1 = (t if t.attr("index_1") is not None else tpl).floats("index_1")
    i2 = (t if t.attr("index_2") is not None else tpl).floats("index_2")
    v = t.table("values")
    v1, _ = ref.axes(t.args[0].strip('"'))
    at = (lambda a, b: {"input_net_transition": a, "total_output_net_capacitance": b}) \
        if v1 == "input_net_transition" else (lambda a, b: {"input_net_transition": b, "total_output_net_capacitance": a})
    assert ffpath.table_at(ref, "Q", "rising_edge", "cell_rise", at(i1[1], i2[2])) == pytest.approx(v[1][2], abs=1e-12)
    mid = ffpath.table_at(ref, "Q", "rising_edge", "cell_rise", at((i1[1] + i1[2]) / 2, i2[2]))
    assert mid == pytest.approx((v[1][2] + v[2][2]) / 2, abs=1e-12)


# -- 4. OpenSTA against ngspice on the same path ---------------------------------------------------
@pytest.mark.parametrize("sce", [0, 1])
def test_ngspice_launches_from_a_settled_state_and_ff2_captures(labs, ref, sce):
    raw, vdd = labs[sce].spice.raw, ref.header.vdd
    assert raw["v_n1_before_rise"] < 0.1 * vdd and raw["v_n1_before_fall"] > 0.9 * vdd
    P = labs[sce].sta.params["period"]
    # ff2 takes n1's new value one period after ff1 launched it
    for e in ("rise", "fall"):
        assert raw[f"t_q_{e}"] - raw[f"t_n1_{e}"] == pytest.approx(P * ref.header.time_unit, rel=0.2)


@pytest.mark.parametrize("run", sorted(ffpath.RUNS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_arrival_at_ff2_matches_ngspice(runs, run, edge):
    lab = runs[run]
    assert lab.source == "extracted"
    assert gates.path_ok(lab.spice.arrivals[edge], lab.sta.arrival(edge)), (
        f"ff2/{lab.sta.pin} {edge} ({run}): OpenSTA {lab.sta.arrival(edge):.4f} ns, ngspice "
        f"{lab.spice.arrivals[edge]:.4f} ns, {lab.error_pct(edge):+.2f} % (bound {gates.PATH_REL:.0%})\n{lab.summary()}")


def test_deck_has_the_sta_ramps_loads_and_se_level(ref, kit):
    p = {"period": 2.0, "clock_fall": 1.0, "clock_tran": 0.1, "input_tran": 0.2, "in_delay": 0.5,
         "load_n1": 0.01, "load_q": 0.005, "sce": 1}
    deck, _ = ffpath.build_deck(p, 1, ref, kit, kit.subckt(ffpath.CELL))
    h = ref.header

    def pts(src):
        body = re.search(rf"^{src}\s+\S+\s+0\s+PWL\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
        return [(float(t), float(v)) for t, v in zip(body[::2], body[1::2])]

    clk, si, d = pts("Vclk"), pts("Vsi"), pts("Vd")
    full = 0.1 / 0.6 * h.time_unit                         # 20-80 % = the STA transition
    assert clk[2][0] - clk[1][0] == pytest.approx(full) and (clk[1][0] + clk[2][0]) / 2 == pytest.approx(ffpath.T0 * h.time_unit)
    assert si[2][0] - si[1][0] == pytest.approx(0.2 / 0.6 * h.time_unit)
    assert (si[1][0] + si[2][0]) / 2 == pytest.approx((ffpath.T0 + 0.5) * h.time_unit)
    assert si[0][1] == 0 and si[2][1] == h.vdd and d[0][1] == h.vdd and d[2][1] == 0   # se = 1: si selected
    assert re.search(rf"^Vse\s+se\s+0\s+{h.vdd:g}\s*$", deck, re.MULTILINE)
    assert re.search(r"^Cn1 n1 0 1\.000000e-14$", deck, re.MULTILINE)
    assert re.search(r"^Xff2 clk n1 n1 se vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__sdfxtp_1$", deck, re.MULTILINE)
    with pytest.raises(Exception, match="ffpath lab: .*overlaps"):
        ffpath.build_deck({**p, "input_tran": 1.5}, 1, ref, kit, kit.subckt(ffpath.CELL))


# -- 5. command line -----------------------------------------------------------------------------
def test_cli_ffpath_names_a_missing_liberty(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert cli.main(["ffpath", "--lib", str(missing), "--out-dir", str(tmp_path)]) == 2
    assert f"bulty: {missing}: no such file" in capsys.readouterr().err


def test_cli_ffpath_names_a_liberty_without_the_flop(tmp_path, capsys):
    assert cli.main(["ffpath", "--lib", str(DLXTP_SAMPLE), "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {DLXTP_SAMPLE}: no cell 'sky130_fd_sc_hd__sdfxtp_1'") and "Traceback" not in err


def test_cli_ffpath_names_a_broken_liberty(tmp_path, capsys):
    bad = tmp_path / "broken.lib"
    bad.write_text('library (x) {\n  cell ("sky130_fd_sc_hd__sdfxtp_1") {\n')
    assert cli.main(["ffpath", "--lib", str(bad), "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {bad}") and "Traceback" not in err


def test_the_loaded_run_sets_clk_to_q_rise_and_fall_apart(runs):
    """The heavier n1 is where ff1's CLK->Q rise and fall differ by more than the path gate
    (with the Tcl's load they may not): there a swap of the two cannot pass."""
    v = runs["se0_load"].table
    assert v["clk_to_q_rise"] > (1 + 2 * gates.PATH_REL) * v["clk_to_q_fall"], v


PLANTED = {
    "ck_swap": swap_timing("Q", "rising_edge", [("cell_rise", "cell_fall")]),
    "ck_x2": x2_timing("Q", "rising_edge", DELAY),
}


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_ffpath_fails_a_planted_clk_to_q(lib, name, tmp_path, capsys):
    """`bulty ffpath` on a copy with CLK->Q's rise and fall swapped, or CLK->Q doubled, is a
    FAIL: OpenSTA times what the copy says (the tables check passes), ngspice does not."""
    copy = tmp_path / f"{name}.lib"
    planted = read(lib)
    PLANTED[name](planted.cells()[0])
    copy.write_text(planted.render())
    assert cli.main(["ffpath", "--quiet", "--lib", str(copy), "--out-dir", str(tmp_path / "out")]) == 1
    out = capsys.readouterr().out
    fails = re.findall(r"^FAIL (\S+): arrival (\S+) off ngspice", out, re.MULTILINE)
    assert {("se0_load", "rise"), ("se0_load", "fall")} <= set(fails), out
    assert not re.search(r"^FAIL \S+: (clk_to_q|slew|setup|hold)", out, re.MULTILINE), out


def test_cli_ffpath_names_a_missing_sta(lib, tmp_path, monkeypatch, capsys):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in borrow.lab_tools():
        if t != "sta":
            (bindir / t).symlink_to(shutil.which(t))
    monkeypatch.setenv("PATH", str(bindir))
    assert cli.main(["ffpath", "--lib", str(lib), "--out-dir", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("bulty: ") and "sta: not found on PATH" in err, err


@pytest.mark.parametrize("argv, source", [(["ffpath"], "extracted"), (["ffpath", "--plain"], "plain")])
def test_cli_ffpath_passes_the_netlist_kind_to_the_lab(lib, argv, source, tmp_path, monkeypatch, capsys):
    """`bulty ffpath` simulates the extraction unless told --plain."""
    seen = []

    def stop(kit, src, *args, **kw):
        seen.append(src)
        raise ffpath.SignoffError("stopped here")
    monkeypatch.setattr(borrow, "cell_netlist", stop)
    assert cli.main([*argv, "--lib", str(lib), "--out-dir", str(tmp_path)]) == 2
    assert seen == [source] and "bulty: stopped here" in capsys.readouterr().err


# -- 6. the checks at ff2/D on a file that holds them -----------------------------------------------
#
# The library of record leaves CLK->D's setup and hold out, so its functional runs cannot
# compare them (the strict xfails above). The lab's comparison of those checks runs here under
# passing tests, on the fresh run's library with every class (`unchecked.lib`, which `bulty
# char` keeps in its run folder: the fixture ff_fresh's), on the extraction.

FUNCTIONAL = [r for r, (sce, _) in ffpath.RUNS.items() if sce == 0]


@pytest.fixture(scope="module")
def every_class(request) -> Path:
    """ff_fresh's run's library with every class (CLK->D's setup and hold among them)."""
    from conftest import FF, unchecked_of
    lib = unchecked_of(Path(request.getfixturevalue("ff_fresh")), FF)
    assert ffpath.checks_in(read_reference(lib), "D") == ffpath.CHECKS
    return lib


@pytest.fixture(scope="module")
def every_runs(every_class, kit) -> dict[str, ffpath.FfLab]:
    """The functional runs of the lab on ``every_class``, on the extraction."""
    out = OUT / "every_class"
    shutil.rmtree(out, ignore_errors=True)
    nl = borrow.cell_netlist(kit, "extracted", out, ffpath.CELL)
    return {name: ffpath.run(every_class, out, ffpath.RUNS[name][0], kit, ffpath.RUNS[name][1], netlist=nl,
                             name=name) for name in FUNCTIONAL}


@pytest.mark.parametrize("run", FUNCTIONAL)
@pytest.mark.parametrize("value", ffpath.CHECKS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_every_class_file_check_at_ff2_d_is_the_written_table(every_runs, run, value, edge):
    """OpenSTA's setup and hold at ff2/D on a file that holds them are the written tables."""
    lab = every_runs[run]
    assert lab.missing_checks() == [] and lab.sta.checks == ffpath.CHECKS
    key = f"{value}_{edge}"
    got, want = lab.sta.values[key], lab.table[key]
    assert abs(got - want) <= ffpath.TABLE_ABS, f"{key} ({run}): OpenSTA {got:.6f} ns, table {want:.6f} ns"
    assert f"slack_{value}_{edge}" in lab.sta.values


@pytest.mark.parametrize("run", FUNCTIONAL)
def test_every_class_file_passes_the_lab(every_runs, run):
    """Every check the lab makes passes on that file: the tables, the checks at ff2/D, and the
    arrivals against ngspice."""
    lab = every_runs[run]
    assert lab.table_misses() == [] and lab.missing_checks() == [], lab.summary()
    assert all(lab.path_ok(e) for e in ffpath.EDGES), lab.summary()


OTHER_EDGE_CHECK_BUG = ('            out[f"{kind}_{e}"] = table_at(ref, pin, f"{kind}_rising", f"{e}_constraint", at)',
                        '            other = "fall" if e == "rise" else "rise"\n'
                        '            out[f"{kind}_{e}"] = table_at(ref, pin, f"{kind}_rising", f"{other}_constraint", at)')


def test_a_lab_reading_the_other_edges_check_table_is_caught(every_runs, every_class):
    """A deliberate test bug in a copy of the lab's comparison (bulty/signoff/ffpath.py's
    expected() reading each check at ff2 from the other edge's constraint table), given the
    same OpenSTA runs on the file with every class: the copy's tables miss OpenSTA's values
    on the checks at ff2/D, which the suite's judgement
    (test_every_class_file_check_at_ff2_d_is_the_written_table) fails."""
    from planted_labs import patched_module
    bad_mod = patched_module(ffpath, *OTHER_EDGE_CHECK_BUG, "each check read from the other edge's table",
                             OUT / "planted_lab")
    ref = read_reference(every_class)
    for name, lab in every_runs.items():
        table = bad_mod.expected(ref, lab.sta.params, lab.sta.sce, lab.sta.checks)
        bad = bad_mod.FfLab(lab.sta, table, lab.spice, lab.source)
        missed = {m.split(":")[0] for m in bad.table_misses()}
        assert missed and missed <= {f"{k}_{e}" for k in ffpath.CHECKS for e in ffpath.EDGES}, (name, missed)
        assert lab.table_misses() == []
