"""Sign-off of the integrated clock gates sky130_fd_sc_hd__dlclkp_1 and sky130_fd_sc_hd__sdlclkp_4:
OpenSTA reads each written Liberty (alone, with the written sdfxtp_1, and merged with it)
cleanly, times the clock-gating checks on icg/GATE of the gate's design (designs/gated_pipe.v,
designs/gated_pipe_s4.v: the same pipeline, sdlclkp_4's test pin SCE on a port held at 0) and
the gated clock's arrivals with exactly the written tables, and those arrivals agree with
ngspice on the netlists the files were made from (the extractions), in bulty's lab deck and
in an independent one (tests/witness/gated_path.sp). Yosys's clockgate picks the written
gate for an enable register, and the netlist it maps onto the written cells reads back;
on one library of both gates it picks dlclkp_1 (fewer test pins), and sdlclkp_4 (its SCE
tied low) when told not to use dlclkp_1.

The files under test are the committed samples samples/<cell>__tt_025C_1v80.lib and the
sdfxtp_1 one (the fixture ``ff_lib``); $BULTY_ICG_LIB (dlclkp_1), $BULTY_SICG_LIB
(sdlclkp_4) and $BULTY_ICG_FF_LIB stand in for them (a library made on the extraction).
Every test that needs a gate is run on both (the fixture ``cell``, parametrised
indirectly). Neither gate's library of record holds GATE's setup_rising or hold_rising arc,
and sdfxtp_1's holds no CLK->D setup_rising (listed misses of UNMET.md: their medians against
the kit's tables miss 10 %): OpenSTA times no clock-gating check on GATE, and the gated
clock's path to ff2/D has no capture check. The tests that need those arcs stay in as strict
xfails named by their rows (``on``; each raises a ListedMiss by its row where it reads the file
and finds the arc missing), and GATE's checks run and pass on each gate's fresh run's library with
every class (``unchecked.lib``); the rest passes on both gates, and the lab names each
check the file lacks as a FAIL (test_cli_gating_fails_a_planted_clk_to_gclk). One lab run
per run of gated.RUNS[cell] (OpenSTA, then one ngspice deck) serves the tests of that run
and gate; a planted copy whose OpenSTA settings are the good file's is judged against the
good file's ngspice run (its deck is the same text, checked). The tests of each gate run in
an xdist group of their own (two workers can take the two gates)."""
from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bulty import cli, gates
from bulty.liberty.model import unquote
from bulty.liberty.parser import read
from bulty.signoff import borrow, gated
from listed import arc_row, need_arc, xfail
from witness import paths
from witness.sabotage import DELAY, scale, swap_timing, timing, x2_timing

pytestmark = pytest.mark.xdist_group("signoff_icg")

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff" / "pytest_icg"
DL, S4 = gated.DLCLKP_1, gated.SDLCLKP_4
SHORT = {DL: "dlclkp_1", S4: "sdlclkp_4"}
STAND_IN = {DL: "BULTY_ICG_LIB", S4: "BULTY_SICG_LIB"}     # env overrides of the samples
_BAD_LINE = re.compile(r"^\s*\[?(warning|error)\b", re.IGNORECASE | re.MULTILINE)
GCLK_ARRIVALS = ("ff1_CLK", "ff2_CLK", "ff2_D")      # the arrivals whose paths cross CLK->GCLK

# the listed misses: each gate's library of record leaves out GATE's setup_rising and
# hold_rising (their medians against the kit's tables miss 10 %), and sdfxtp_1's its CLK->D
# setup_rising, the check at ff2/D the gated clock's capture path is reported to (a stand-in
# file given by $BULTY_ICG_LIB, $BULTY_SICG_LIB or $BULTY_ICG_FF_LIB is judged as it is)
MISSES = {(c, k): arc_row(c, "GATE", "CLK", f"{k}_rising") for c in (DL, S4) for k in ("setup", "hold")}
FLOP_SETUP_MISS = arc_row(gated.FF, "D", "CLK", "setup_rising")


def on(cell: str, *more, setup: bool = False, hold: bool = False, check: bool = False,
       flop_setup: bool = False):
    """A parametrisation on the gate ``cell`` (and ``more`` arguments), in the gate's xdist group.
    A strict xfail named by its UNMET.md row(s) where the test needs what the library of record
    leaves out (the test raises a ListedMiss by that row where it meets the missing arc):
    ``setup`` / ``hold``, GATE's setup_rising / hold_rising arc; ``check``, a clock-gating
    check of either kind on GATE; ``flop_setup``, sdfxtp_1's CLK->D setup."""
    marks = [pytest.mark.xdist_group(f"signoff_icg_{SHORT[cell]}")]
    reasons = []
    if not os.environ.get(STAND_IN[cell]):
        lacks = [k for k in ("setup", "hold") if (cell, k) in MISSES]
        reasons += [MISSES[(cell, k)] for k in lacks if (k == "setup" and setup) or (k == "hold" and hold)]
        if check and len(lacks) == 2:
            reasons += [MISSES[(cell, k)] for k in lacks]
    if flop_setup and not os.environ.get("BULTY_ICG_FF_LIB"):
        reasons.append(FLOP_SETUP_MISS)
    if reasons:
        marks.append(xfail(*dict.fromkeys(reasons)))
    return pytest.param(cell, *more, marks=marks, id="-".join([SHORT[cell], *map(str, more)]))


BOTH = [on(c) for c in gated.GATES]
NEED_CHECKS = [on(c, setup=True, hold=True) for c in gated.GATES]
NEED_A_CHECK = [on(c, check=True) for c in gated.GATES]


# -- the files under test, the lab's runs -----------------------------------------------------
def _gate_lib(cell: str) -> Path:
    env = os.environ.get(STAND_IN[cell])
    if env:
        return Path(env).resolve()
    sample = ROOT / "samples" / f"{cell}__tt_025C_1v80.lib"
    assert sample.exists(), f"{sample} is not committed: the written {cell} file is the one under test"
    return sample


@pytest.fixture(scope="module")
def cell(request) -> str:
    """The clock gate under test (tests parametrise it indirectly: BOTH, NEED_CHECKS, on())."""
    return request.param


@pytest.fixture(scope="module")
def gate_lib(cell) -> Path:
    return _gate_lib(cell)


@pytest.fixture(scope="module")
def flop_lib(request) -> Path:
    env = os.environ.get("BULTY_ICG_FF_LIB")
    return Path(env).resolve() if env else Path(request.getfixturevalue("ff_lib"))


@pytest.fixture(scope="module")
def libs(gate_lib, flop_lib, cell) -> gated.Libs:
    return gated.read_libs(gate_lib, flop_lib, cell)


@pytest.fixture(scope="module")
def out(cell) -> Path:
    return OUT / SHORT[cell]


@pytest.fixture(scope="module")
def nets(kit, cell, out):
    """The gate's and the flop's extractions (LVS-matched), made once per gate."""
    shutil.rmtree(out / "lab", ignore_errors=True)
    return gated.netlists(kit, "extracted", out / "lab", cell)


@pytest.fixture(scope="module")
def runs(gate_lib, flop_lib, kit, nets, cell, out) -> dict[str, gated.GatedLab]:
    """Every run of the lab (gated.RUNS[cell]) on the extractions."""
    return {name: gated.run(gate_lib, flop_lib, out / "lab", kit, ov, name, nets=nets, cell=cell)
            for name, ov in gated.RUNS[cell].items()}


@pytest.fixture(scope="module")
def merged_gates(request, tmp_path_factory) -> Path:
    """One library (`bulty merge`) of both written gates and the written flop."""
    flop = os.environ.get("BULTY_ICG_FF_LIB") or request.getfixturevalue("ff_lib")
    path = tmp_path_factory.mktemp("merged_gates") / "bulty__tt_025C_1v80.lib"
    assert cli.main(["merge", "--out", str(path), str(_gate_lib(DL)), str(_gate_lib(S4)), str(flop)]) == 0
    return path


def _read_in_sta(tmp_path: Path, *libs: Path) -> str:
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {p}\n" for p in libs) + 'puts "LIBS [llength [get_libs *]]"\n')
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and f"LIBS {len(libs)}" in log, log
    return log


def _copy(lib: Path, folder: Path, name: str, edit, cell: str) -> Path:
    """A copy of ``lib`` with ``edit(cell group)`` applied to its ``cell``."""
    folder.mkdir(parents=True, exist_ok=True)
    planted = read(lib)
    edit(planted.cell(cell))
    out = folder / f"{name}.lib"
    out.write_text(planted.render())
    return out


# -- 1. OpenSTA reads the written gate, the pair, and their merge -------------------------------
@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_opensta_reads_the_written_gate_without_warning(gate_lib, tmp_path):
    log = _read_in_sta(tmp_path, gate_lib)
    assert borrow.problems(log) == [] and _BAD_LINE.findall(log) == [], log


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_opensta_reads_the_gate_and_the_flop_without_warning(gate_lib, flop_lib, tmp_path):
    log = _read_in_sta(tmp_path, gate_lib, flop_lib)
    assert borrow.problems(log) == [] and _BAD_LINE.findall(log) == [], log


def _has(libs, kind: str) -> None:
    """The gate's file holds GATE's ``kind`` check: else OpenSTA times no such clock-gating
    check on the gate, and a test of it cannot run: a ListedMiss by the arc's UNMET.md row
    (read from the file)."""
    need_arc(libs.icg.path, libs.cell, "GATE", "CLK", kind)


def _has_a_check(lib: Path, cell: str) -> None:
    """``lib`` holds a clock-gating check of either kind on ``cell``'s GATE (OpenSTA then sees
    the gate as a clock-gating check end-point): else a ListedMiss by the first one's row."""
    from bulty.char.reference import read_reference
    if not set(gated.GATE_CHECKS) & read_reference(lib).timing_types(cell, "GATE", "CLK"):
        need_arc(lib, cell, "GATE", "CLK", next(iter(gated.GATE_CHECKS)))


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_written_gate_says_what_it_is(libs, cell):
    """The Liberty groups OpenSTA and Yosys recognise a clock gate by: the cell's
    clock_gating_integrated_cell (latch_posedge, sdlclkp_4 latch_posedge_precontrol: the
    enable latch shuts on CLK's rising edge, the test pin ORed in before it), the pins'
    clock_gate_*_pin roles, CLK->GCLK combinational and positive_unate."""
    c = libs.icg.cell(cell)
    gate = gated.GATES[cell]
    assert unquote(c.value("clock_gating_integrated_cell")) == gate.kind
    roles = {"clock_gate_clock_pin": "CLK", "clock_gate_enable_pin": "GATE", "clock_gate_out_pin": "GCLK",
             "clock_gate_test_pin": gate.test_pin}
    for role, pin in roles.items():
        have = [unquote(p.args[0]) for p in c.groups("pin") if unquote(p.value(role) or "") == "true"]
        assert have == ([pin] if pin else []), (role, have)
    t = gated._timing(libs.icg, cell, "GCLK", "combinational")
    assert unquote(t.value("timing_sense") or "") == "positive_unate"


ENABLE_CHECKS = [on(c, k, setup=k == "setup_rising", hold=k == "hold_rising")
                 for c in gated.GATES for k in sorted(gated.GATE_CHECKS)]


@pytest.mark.parametrize("cell,kind", ENABLE_CHECKS, indirect=["cell"])
def test_written_gate_has_its_enable_check(libs, cell, kind):
    """GATE's setup and hold against CLK's rising edge, both tables."""
    _has(libs, kind)
    t = gated._timing(libs.icg, cell, "GATE", kind)
    assert t.group("rise_constraint") is not None and t.group("fall_constraint") is not None


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_merged_pair_is_read_without_warning_and_times_the_same(gate_lib, flop_lib, runs, tmp_path):
    """One merged file (`bulty merge`) in place of the pair: read with no warning, and the
    lab's OpenSTA run on it prints the same values."""
    merged = tmp_path / "bulty__tt_025C_1v80.lib"
    assert cli.main(["merge", "--out", str(merged), str(gate_lib), str(flop_lib)]) == 0
    log = _read_in_sta(tmp_path, merged)
    assert borrow.problems(log) == [] and _BAD_LINE.findall(log) == [], log
    sta = gated.run_sta(merged, None, tmp_path / "merged")
    assert sta.values == runs["base"].sta.values


def test_library_of_both_gates_needs_the_gate_named(merged_gates, tmp_path):
    """A file holding dlclkp_1 and sdlclkp_4: the lab cannot tell which to time, and says so;
    OpenSTA reads it with no warning, and the lab's Tcl refuses it without BULTY_ICG."""
    log = _read_in_sta(tmp_path, merged_gates)
    assert borrow.problems(log) == [] and _BAD_LINE.findall(log) == [], log
    with pytest.raises(gated.SignoffError, match="holds 2 clock gates the lab knows .*pick one with --cell"):
        gated.read_libs(merged_gates)
    r = subprocess.run(["sta", "-no_init", "-exit", str(gated.LAB_TCL)], cwd=tmp_path, text=True,
                       env=dict(os.environ, BULTY_LIB=str(merged_gates)), stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT)
    assert r.returncode != 0 and "Error: gated_lab.tcl: the libraries hold 2 of the lab's clock gates" in r.stdout


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_library_of_both_gates_times_the_named_gate_the_same(merged_gates, runs, cell, tmp_path):
    """The file of both gates and the flop, with the gate named: the lab times that gate on its
    design with the same values as on the gate's own file."""
    assert gated.read_libs(merged_gates, None, cell).cell == cell
    sta = gated.run_sta(merged_gates, None, tmp_path / "merged", cell=cell)
    assert sta.values == runs["base"].sta.values


# -- 2. the lab's report -----------------------------------------------------------------------
@pytest.mark.parametrize("cell,kind", ENABLE_CHECKS, indirect=["cell"])
def test_gate_check_is_a_clock_gating_check_with_the_printed_times(runs, libs, kind):
    """Each GATE check is reported (enable rising and falling) as a clock-gating check of icg,
    its library time is the value printed, and its slack is built from it: setup against the
    next rising edge, hold against the launching one."""
    _has(libs, kind)
    role = gated.GATE_CHECKS[kind]
    sta = runs["base"].sta
    text, p = sta.report, sta.params
    assert _BAD_LINE.findall(text) == []
    blocks = [b for b in text.split("\n== ")[1:] if b.startswith(f"en_ff -> icg/GATE: clock-gating {role}")]
    assert len(blocks) == 2
    times = []
    for b in blocks:
        assert "Endpoint: icg (rising clock gating-check end-point clocked by clk)" in b, b
        assert f"icg/GATE ({libs.cell})" in b, b
        times += [float(x) for x in re.findall(rf"^\s+(-?\d+\.\d+)\s+\S+\s+library {role} time", b, re.MULTILINE)]
    sign = -1 if role == "setup" else 1              # the report subtracts a setup time
    assert [sign * t for t in times] == pytest.approx([sta.values[f"gate_{role}_rise"], sta.values[f"gate_{role}_fall"]],
                                                      abs=5e-5)
    for e in ("rise", "fall"):
        arr, t = sta.values[f"arrival_icg_GATE_{e}"], sta.values[f"gate_{role}_{e}"]
        want = p["period"] - t - arr if role == "setup" else arr - t
        assert sta.values[f"slack_gate_{role}_{e}"] == pytest.approx(want, abs=2e-6)


RUN_NAMES = sorted(gated.RUNS[DL])
assert all(sorted(r) == RUN_NAMES for r in gated.RUNS.values())
ON_RUNS = [on(c, r) for c in gated.GATES for r in RUN_NAMES]


@pytest.mark.parametrize("cell,run", [on(c, r, flop_setup=True) for c in gated.GATES for r in RUN_NAMES],
                         indirect=["cell"])
def test_gated_clock_reaches_the_flops_through_clk_to_gclk(runs, libs, run):
    """The expanded clock path of ff1 -> ff2: clk at 0 with the clock's transition, icg/GCLK
    CLK->GCLK later at gclk's load, ff1/CLK and ff2/CLK at that same time (no wires). The path
    is reported to ff2/D's setup check: the flop's file must hold it."""
    need_arc(libs.ff.path, gated.FF, "D", "CLK", "setup_rising")
    sta = runs[run].sta
    text, p = sta.report, sta.params
    block = text.split("== ff1 -> ff2/D on the gated clock ==", 1)[1]
    assert block.count("clock source latency") == 2        # a propagated clock, expanded
    g = re.findall(r"^\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+) \^ icg/GCLK ", block, re.MULTILINE)
    assert len(g) == 2, block                           # launch and capture clock paths
    cap, slew, delay, _ = (float(x) for x in g[0])
    assert cap == pytest.approx(gated.loads(libs, p, "rise")["gclk"], abs=5e-5)
    assert slew == pytest.approx(sta.values["slew_gclk_rise"], abs=5e-5)
    assert delay == pytest.approx(sta.values["clk_to_gclk_rise"], abs=5e-5)
    for ff, at in (("ff1", float(g[0][3])), ("ff2", float(g[1][3]))):
        assert re.search(rf"^\s+{re.escape(g[0][1])}\s+0\.0000\s+{re.escape(f'{at:.4f}')} \^ {ff}/CLK ", block,
                         re.MULTILINE), block
    assert float(g[1][3]) == pytest.approx(p["period"] + float(g[0][3]), abs=1e-4)
    for ff in ("ff1", "ff2"):
        assert sta.values[f"arrival_{ff}_CLK_rise"] == sta.values["clk_to_gclk_rise"]
        assert sta.values[f"arrival_{ff}_CLK_fall"] == pytest.approx(p["clock_fall"] + sta.values["clk_to_gclk_fall"],
                                                                     abs=2e-6)


# -- 3. OpenSTA times exactly what was written ---------------------------------------------------
TABLE_CASES = [on(c, r, v, e, setup=v == "gate_setup", hold=v == "gate_hold") for c in gated.GATES for r in RUN_NAMES
               for v in gated.TABLE_VALUES for e in ("rise", "fall")]


@pytest.mark.parametrize("cell,run,value,edge", TABLE_CASES, indirect=["cell"])
def test_opensta_value_is_the_written_table(runs, libs, run, value, edge):
    lab = runs[run]
    key = f"{value}_{edge}"
    if value.startswith("gate_"):
        _has(libs, next(k for k, r in gated.GATE_CHECKS.items() if value == f"gate_{r}"))
    got, want = lab.sta.values[key], lab.table[key]
    assert abs(got - want) <= gated.TABLE_ABS, (
        f"{key} ({run}): OpenSTA {got:.6f} ns, the written table {want:.6f} ns at the design's point\n"
        f"{lab.summary()}")


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_table_lookup_is_bilinear(libs, cell):
    """The comparison's own lookup: at a grid point the written value, between two the line."""
    ref = libs.icg
    t = gated._timing(ref, cell, "GCLK", "combinational").group("cell_rise")
    tpl = ref.lib.group("lu_table_template", t.args[0].strip('"'))
    i1 = (t if t.attr("index_1") is not None else tpl).floats("index_1")
    i2 = (t if t.attr("index_2") is not None else tpl).floats("index_2")
    v = t.table("values")
    v1, v2 = ref.axes(t.args[0].strip('"'))

    def at(a, b):
        return {v1: a, v2: b}
    get = lambda a, b: gated.table_at(ref, cell, "GCLK", "combinational", "cell_rise", at(a, b))  # noqa: E731
    assert get(i1[1], i2[2]) == pytest.approx(v[1][2], abs=1e-12)
    assert get((i1[1] + i1[2]) / 2, i2[2]) == pytest.approx((v[1][2] + v[2][2]) / 2, abs=1e-12)


# -- 4. OpenSTA against ngspice ---------------------------------------------------------------------
@pytest.mark.parametrize("cell,run", ON_RUNS, indirect=["cell"])
def test_ngspice_gate_gates(runs, libs, run):
    """At transistor level the gate does what OpenSTA assumes: no GCLK pulse at the edges
    whose enable was 0, ff2 keeps n1's 1 when its clock is blocked, every timed node settled
    before its launching edge (run_spice refuses otherwise; here the levels are shown)."""
    raw, vdd = runs[run].spice.raw, libs.icg.header.vdd
    for k in gated.GATED_OFF:
        assert raw[f"vmax_gclk_edge{k}"] < 0.1 * vdd
    assert raw["v_end_q"] > 0.9 * vdd and raw["v_end_n1"] < 0.1 * vdd
    assert raw["v_before_ff1_clk_rise"] < 0.1 * vdd and raw["v_before_ff1_clk_fall"] > 0.9 * vdd


ARRIVAL_CASES = [on(c, r, p, e) for c in gated.GATES for r in RUN_NAMES for p in sorted(gated.ARRIVALS)
                 for e in ("rise", "fall")]


@pytest.mark.parametrize("cell,run,pin,edge", ARRIVAL_CASES, indirect=["cell"])
def test_arrival_matches_ngspice(runs, cell, run, pin, edge):
    lab = runs[run]
    assert lab.source == "extracted" and lab.cell == cell
    c = next(c for c in lab.checks() if c.key == f"{pin}_{edge}")
    assert c.ok, (f"{pin} {edge} ({run}): OpenSTA {c.sta:.4f} ns, ngspice {c.spice:.4f} ns, {c.error_pct:+.2f} % "
                  f"(bound {gates.PATH_REL:.0%})\n{lab.summary()}")


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_loaded_run_sets_gclk_rise_and_fall_apart(runs):
    """With gclk heavily loaded CLK->GCLK's rise and fall differ by more than twice the path
    gate: there a file with them swapped cannot pass."""
    v = runs["gclk_load"].table
    assert v["clk_to_gclk_rise"] > (1 + 2 * gates.PATH_REL) * v["clk_to_gclk_fall"], v


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_deck_has_the_sta_ramps_and_loads(libs, kit, nets, cell, tmp_path):
    p = {"period": 2.0, "clock_fall": 1.0, "clock_tran": 0.1, "input_tran": 0.2, "in_delay": 0.5,
         "load_en": 0.005, "load_gclk": 0.02, "load_n1": 0.01, "load_q": 0.005}
    deck, _ = gated.build_deck(p, libs, kit, {c: n.subckt for c, n in nets.items()}, tmp_path)
    h = libs.icg.header

    def pts(src):
        body = re.search(rf"^{src}\s+\S+\s+0\s+PWL\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
        return [(float(t), float(v)) for t, v in zip(body[::2], body[1::2])]

    clk, en, d = pts("Vclk"), pts("Ven"), pts("Vd")
    assert clk[2][0] - clk[1][0] == pytest.approx(0.1 / 0.6 * h.time_unit)
    assert (clk[1][0] + clk[2][0]) / 2 == pytest.approx(gated.T0 * h.time_unit)
    assert len(clk) == 1 + 4 * gated.CYCLES
    assert en[2][0] - en[1][0] == pytest.approx(0.2 / 0.6 * h.time_unit)
    assert (en[1][0] + en[2][0]) / 2 == pytest.approx((gated.T0 + 0.5) * h.time_unit)
    assert (en[3][0] + en[4][0]) / 2 == pytest.approx((gated.T0 + 3 * 2.0 + 0.5) * h.time_unit)
    assert (d[1][0] + d[2][0]) / 2 == pytest.approx((gated.T0 + 2 * 2.0 + 0.5) * h.time_unit)
    assert re.search(r"^Cgclk gclk 0 2\.000000e-14$", deck, re.MULTILINE)
    if cell == S4:      # the test pin on se, a 0 V source (designs/gated_pipe_s4.v holds se at 0)
        assert re.search(rf"^Xicg\s+clk en_q se vgnd vgnd vpwr vpwr gclk {cell}$", deck, re.MULTILINE), deck
        assert re.search(r"^Vse\s+se\s+0\s+0$", deck, re.MULTILINE), deck
    else:
        assert re.search(rf"^Xicg\s+clk en_q vgnd vgnd vpwr vpwr gclk {cell}$", deck, re.MULTILINE), deck
        assert not re.search(r"^Vse\b", deck, re.MULTILINE)
    assert re.search(rf"^Xff1\s+gclk d vgnd vgnd vgnd vgnd vpwr vpwr n1 {gated.FF}$", deck, re.MULTILINE)
    # the models: the kit's, trimmed to the devices of the two subckts, written beside the deck
    inc = re.findall(r'^\.include "([^"]+)"$', deck, re.MULTILINE)
    assert len(inc) == 1 and Path(inc[0]).parent == tmp_path.resolve() and Path(inc[0]).is_file(), inc
    assert not re.search(r"^\.lib\b", deck, re.MULTILINE)


# -- 5. each gate, just past its limit on each side -------------------------------------------------
def _shift(kind: str, delta: float):
    """GATE's ``kind`` (setup_rising / hold_rising) tables moved by ``delta`` ns everywhere."""
    def edit(cell):
        t = timing(cell, "GATE", kind)
        for name in ("rise_constraint", "fall_constraint"):
            g = t.group(name)
            g.set_table("values", [[x + delta for x in row] for row in g.table("values")])
    return edit


SHIFT_CASES = [on(c, k, s, setup=k == "setup_rising", hold=k == "hold_rising") for c in gated.GATES
               for k in ("setup_rising", "hold_rising")
               for s in (1, -1)]


@pytest.mark.parametrize("cell,kind,sign", SHIFT_CASES, indirect=["cell"])
def test_table_gate_just_past_and_just_inside(gate_lib, flop_lib, libs, runs, cell, kind, sign, tmp_path):
    """OpenSTA given a copy whose GATE check tables differ from the written ones by a bit more
    than the table gate (1.2 x TABLE_ABS) misses the written tables on exactly that check,
    both edges; by a bit less (0.8 x) it passes."""
    _has(libs, kind)
    good = runs["base"]
    role = kind.split("_")[0]
    for factor, fails in ((1.2, True), (0.8, False)):
        copy = _copy(gate_lib, tmp_path, f"{role}_{factor}", _shift(kind, sign * factor * gated.TABLE_ABS), cell)
        sta = gated.run_sta(copy, flop_lib, tmp_path / f"sta_{factor}", cell=cell)
        lab = gated.GatedLab("base", sta, good.table, good.spice, cell=cell)
        missed = {m.split(":")[0] for m in lab.table_misses()}
        assert missed == ({f"gate_{role}_rise", f"gate_{role}_fall"} if fails else set()), (factor, lab.table_misses())


def _limits(lab: gated.GatedLab) -> tuple[float, float]:
    """The factors on CLK->GCLK's cell_rise and cell_fall at which the first arrival leaves the
    path gate, upwards and downwards: an arrival is a x k + b with a the CLK->GCLK part."""
    v, up, down = lab.sta.values, [], []
    for c in lab.checks():
        pin, e = c.key.rsplit("_", 1)
        if pin not in GCLK_ARRIVALS:
            continue
        a = v["clk_to_gclk_rise" if pin == "ff2_D" else f"clk_to_gclk_{e}"]
        b = c.sta - a
        up.append(((1 + gates.PATH_REL) * c.spice - b) / a)
        down.append(((1 - gates.PATH_REL) * c.spice - b) / a)
    return min(up), max(down)


@pytest.mark.parametrize("cell,side", [on(c, s) for c in gated.GATES for s in ("up", "down")], indirect=["cell"])
def test_path_gate_just_past_and_just_inside(gate_lib, flop_lib, runs, libs, kit, nets, cell, out, side, tmp_path):
    """Copies with CLK->GCLK's cell_rise and cell_fall scaled so that the worst arrival is off
    ngspice's by a bit more than the path gate (10.5 % where the good file's own error is
    counted) fail on an arrival through GCLK, and by a bit less pass, in every run. OpenSTA
    times what the copy says (its own tables check passes); ngspice is the good file's run:
    the copy's settings are the good file's, so its deck is the same text."""
    m = 0.005
    for name, good in runs.items():
        up, down = _limits(good)
        k_past, k_in = (up * (1 + m), up * (1 - m)) if side == "up" else (down * (1 - m), down * (1 + m))
        for k, fails in ((k_past, True), (k_in, False)):
            def edit(c, k=k):
                t = timing(c, "GCLK", "combinational")
                for tab in ("cell_rise", "cell_fall"):
                    scale(t.group(tab), k)
            copy = _copy(gate_lib, tmp_path, f"{name}_{k:.4f}", edit, cell)
            sta = gated.run_sta(copy, flop_lib, tmp_path / f"sta_{name}_{k:.4f}", gated.RUNS[cell][name], name, cell)
            assert sta.params == good.sta.params
            deck = gated.build_deck(sta.params, libs, kit, {c: n.subckt for c, n in nets.items()},
                                    out / "lab" / "models")[0]
            assert deck == good.spice.deck.read_text()
            lab = gated.GatedLab(name, sta, gated.expected(gated.read_libs(copy, flop_lib, cell), sta.params),
                                 good.spice, cell=cell)
            assert lab.table_misses() == [], lab.table_misses()
            missed = lab.path_misses()
            if fails:
                assert missed, f"{name}, CLK->GCLK x{k:.4f}: no arrival off by more than the gate\n{lab.summary()}"
                assert all(c.key.rsplit("_", 1)[0] in GCLK_ARRIVALS for c in missed), lab.summary()
            else:
                assert not missed, f"{name}, CLK->GCLK x{k:.4f}: arrivals fail\n{lab.summary()}"


# -- 6. Yosys: clockgate onto the written gate, read back ------------------------------------------
@pytest.fixture(scope="module")
def clockgated(gate_lib, flop_lib, cell, out) -> gated.ClockGateResult:
    shutil.rmtree(out / "clockgate", ignore_errors=True)
    return gated.clockgate(gate_lib, flop_lib, out / "clockgate", cell)


@pytest.mark.parametrize("cell", NEED_A_CHECK, indirect=True)
def test_clockgate_selects_the_written_gate(clockgated, gate_lib, cell):
    if clockgated.misses():
        _has_a_check(gate_lib, cell)
    assert clockgated.misses() == [], (clockgated.misses(), clockgated.summary())
    assert (clockgated.selected, clockgated.edge, clockgated.dont_use) == (cell, "rising", ())


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_clockgate_maps_onto_the_written_gate_and_flops(clockgated, cell):
    """Yosys's part alone (the read-back in OpenSTA also needs a clock-gating check on the gate:
    test_clockgated_netlist_reads_back): clockgate picks the written gate on its rising edge,
    and one gate and four written flops are mapped, with no Yosys warning."""
    assert (clockgated.selected, clockgated.edge, clockgated.dont_use) == (cell, "rising", ())
    c = clockgated.counts
    assert (c["mapped_icg"], c["mapped_ff"]) == (1, 4) and (c["readback_icg"], c["readback_ff"]) == (1, 4)
    text = clockgated.yosys_log.read_text()
    assert borrow.problems(text) == [] and _BAD_LINE.findall(text) == [], text


def _read_back_ok(res: gated.ClockGateResult, cell: str) -> None:
    """designs/enable_reg.v is 4 bits with one enable: one gate, four flops with the scan held
    off, all clocked by the gate (a gate's test pin tied low); Yosys and OpenSTA read the same
    back, OpenSTA with no warning and the gate's enable a clock-gating check end-point."""
    c = res.counts
    assert (c["mapped_icg"], c["mapped_ff"]) == (1, 4)
    assert (c["readback_icg"], c["readback_ff"]) == (1, 4) and (c["sta_icg"], c["sta_ff"], c["sta_cells"]) == (1, 4, 5)
    for log in (res.yosys_log, res.sta_log):
        text = log.read_text()
        assert borrow.problems(text) == [] and _BAD_LINE.findall(text) == [], text
    assert "clock gating-check end-point" in res.sta_log.read_text()
    text = res.netlist.read_text()
    inst = re.search(rf"{cell}\s+\S+\s*\(([^;]*)\);", text)
    assert inst, text
    pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", inst.group(1)))
    test_pin = gated.GATES[cell].test_pin
    assert pins == {"CLK": "clk", "GATE": "en", "GCLK": pins["GCLK"], **({test_pin: "1'b0"} if test_pin else {})}, pins
    flops = re.findall(rf"{gated.FF}\s+\S+\s*\(([^;]*)\);", text)
    assert len(flops) == 4
    for f in flops:
        assert f".CLK({pins['GCLK']})" in f and ".SCE(1'b0)" in f and ".SCD(1'b0)" in f, f


@pytest.mark.parametrize("cell", NEED_A_CHECK, indirect=True)
def test_clockgated_netlist_reads_back(clockgated, gate_lib, cell):
    _has_a_check(gate_lib, cell)
    _read_back_ok(clockgated, cell)


READ_BACK_MISS = xfail(*MISSES.values(), condition=not (os.environ.get(STAND_IN[DL]) and os.environ.get(STAND_IN[S4])))


@READ_BACK_MISS
def test_clockgate_on_a_library_of_both_gates_picks_dlclkp_1(merged_gates, tmp_path):
    """The merged written library of dlclkp_1, sdlclkp_4 and sdfxtp_1: left to itself clockgate
    picks the gate with the fewest test pins, dlclkp_1, and its netlist reads back; asked for
    sdlclkp_4 without -dont_use it still picks dlclkp_1 (a miss, named)."""
    _has_a_check(merged_gates, DL)
    res = gated.clockgate(merged_gates, None, tmp_path / "own", DL, dont_use=())
    assert res.misses() == [] and res.selected == DL, (res.misses(), res.summary())
    _read_back_ok(res, DL)
    res = gated.clockgate(merged_gates, None, tmp_path / "s4", S4, dont_use=())
    assert res.selected == DL
    assert any(f"clockgate selected {DL} (rising edge), not {S4}" in m for m in res.misses()), res.misses()


@READ_BACK_MISS
def test_clockgate_told_not_to_use_dlclkp_1_picks_sdlclkp_4(merged_gates, tmp_path):
    """The same library with -dont_use dlclkp_1 (what the lab passes when it signs off
    sdlclkp_4 from a file of both): clockgate picks sdlclkp_4, ties its test pin SCE low, and
    the netlist reads back into Yosys and OpenSTA with no warning."""
    _has_a_check(merged_gates, S4)
    res = gated.clockgate(merged_gates, None, tmp_path, S4)
    assert res.dont_use == (DL,)
    assert res.misses() == [] and (res.selected, res.edge, res.test_tie) == (S4, "rising", "1'b0"), \
        (res.misses(), res.summary())
    _read_back_ok(res, S4)


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_clockgate_misses_a_gate_without_clock_gating_integrated_cell(gate_lib, flop_lib, cell, tmp_path):
    """Without the attribute Yosys has no ICG to pick: the check fails (no gate selected),
    it does not pass by default."""
    def edit(c):
        c.remove(c.attr("clock_gating_integrated_cell"))
    copy = _copy(gate_lib, tmp_path, "no_icg", edit, cell)
    res = gated.clockgate(copy, flop_lib, tmp_path / "cg", cell)
    assert res.selected is None
    assert any(f"selected no ICG, not {cell}" in m for m in res.misses()), res.misses()


# -- 7. the command line ------------------------------------------------------------------------
@pytest.mark.parametrize("cell", NEED_CHECKS, indirect=True)
def test_cli_gating_passes_the_written_files(gate_lib, flop_lib, libs, cell, tmp_path, capsys):
    """`bulty gating` on the written gate and flop: PASS, every run printed, clockgate on the
    gate. It needs GATE's setup arc in the file (without it OpenSTA times no setup check and
    the command FAILs: test_cli_gating_fails_a_gate_without_its_setup_check), so that is
    checked first."""
    _has(libs, "setup_rising")
    _has(libs, "hold_rising")
    assert cli.main(["gating", "--quiet", "--lib", str(gate_lib), "--ff-lib", str(flop_lib), "--cell", cell,
                     "--out-dir", str(tmp_path)]) == 0, capsys.readouterr().out
    out = capsys.readouterr().out
    assert re.search(rf"^gating: PASS \({cell} on designs/{gated.GATES[cell].design}\.v", out, re.MULTILINE), out
    assert "FAIL" not in out, out
    for name in gated.RUNS[cell]:
        assert f"gated lab {name}: {cell} on designs/{gated.GATES[cell].design}.v," in out
    assert f"clockgate: Yosys selected {cell}" in out


PLANTED = {
    "gclk_swap": swap_timing("GCLK", "combinational", [("cell_rise", "cell_fall")]),
    "gclk_x2": x2_timing("GCLK", "combinational", DELAY),
}


def _lacks(lib: Path, flop: Path, cell: str) -> list[str]:
    """The FAIL lines for the GATE checks the file itself lacks (dlclkp_1's setup), every run."""
    have = gated.read_libs(lib, flop, cell).gate_checks()
    return [f"{r}: icg/GATE {role}: the file has no {k} arc from CLK, so OpenSTA times no clock-gating {role} "
            f"check on the gate" for r in gated.RUNS[cell] for k, role in gated.GATE_CHECKS.items() if not have[k]]


@pytest.mark.parametrize("cell,name", [on(c, n) for c in gated.GATES for n in sorted(PLANTED)], indirect=["cell"])
def test_cli_gating_fails_a_planted_clk_to_gclk(gate_lib, flop_lib, cell, name, tmp_path, capsys):
    """`bulty gating` on a copy with CLK->GCLK's rise and fall swapped, or its tables doubled,
    is a FAIL on the arrivals through GCLK (OpenSTA times what the copy says: no table FAIL),
    and only on those (besides a GATE check the file itself lacks)."""
    copy = _copy(gate_lib, tmp_path, name, PLANTED[name], cell)
    assert cli.main(["gating", "--quiet", "--lib", str(copy), "--ff-lib", str(flop_lib),
                     "--out-dir", str(tmp_path / "out")]) == 1
    out = capsys.readouterr().out
    fails = set(re.findall(r"^FAIL (\S+): arrival (\S+) off ngspice", out, re.MULTILINE))
    assert {("gclk_load", "ff1_CLK_rise"), ("gclk_load", "ff1_CLK_fall"), ("gclk_load", "ff2_CLK_rise"),
            ("gclk_load", "ff2_CLK_fall")} <= fails, out
    if name == "gclk_x2":
        every = {(r, f"{p}_{e}") for r in gated.RUNS[cell] for p in GCLK_ARRIVALS for e in ("rise", "fall")}
        assert every <= fails, out
    assert all(k.rsplit("_", 1)[0] in GCLK_ARRIVALS for _, k in fails), out
    # no other FAIL but a GATE check the file itself lacks (the good file's own, in every run),
    # and, where it lacks every one, clockgate's read-back finding no clock-gating check end-point
    others = re.findall(r"^FAIL (?!\S+: arrival)(?!clockgate: )(.*)$", out, re.MULTILINE)
    assert sorted(others) == sorted(_lacks(gate_lib, flop_lib, cell)), out
    cg = re.findall(r"^FAIL clockgate: (.*)$", out, re.MULTILINE)
    checks = gated.read_libs(gate_lib, flop_lib, cell).gate_checks()
    assert all("not a clock-gating check end-point" in m for m in cg) and bool(cg) == (not any(checks.values())), out


def test_cli_gating_names_a_missing_liberty(flop_lib, tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert cli.main(["gating", "--lib", str(missing), "--ff-lib", str(flop_lib), "--out-dir", str(tmp_path)]) == 2
    assert f"bulty: {missing}: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_cli_gating_names_a_missing_flop_liberty(gate_lib, tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert cli.main(["gating", "--lib", str(gate_lib), "--ff-lib", str(missing), "--out-dir", str(tmp_path)]) == 2
    assert f"bulty: {missing}: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_cli_gating_names_a_flop_liberty_without_the_flop(gate_lib, tmp_path, capsys):
    """The gate's file given as the flop's too (no --ff-lib): no sdfxtp_1 in it."""
    assert cli.main(["gating", "--lib", str(gate_lib), "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {gate_lib}: no cell '{gated.FF}'") and "Traceback" not in err, err


def test_cli_gating_names_a_liberty_without_a_gate(request, tmp_path, capsys):
    """The flop's file given as the gate's: neither dlclkp_1 nor sdlclkp_4 in it."""
    flop = request.getfixturevalue("ff_lib")
    assert cli.main(["gating", "--lib", str(flop), "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {flop}: no clock gate the lab knows ({DL} or {S4})") and "Traceback" not in err, err


def test_cli_gating_names_a_library_of_both_gates_without_cell(merged_gates, tmp_path, capsys):
    """A file of both gates needs --cell; --cell must name a gate the lab knows, in the file."""
    assert cli.main(["gating", "--lib", str(merged_gates), "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {merged_gates}: holds 2 clock gates the lab knows ({DL}, {S4}): pick one with "
                          f"--cell"), err
    dlxtp = "sky130_fd_sc_hd__dlxtp_1"
    assert cli.main(["gating", "--lib", str(merged_gates), "--cell", dlxtp, "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {dlxtp} is not a clock gate the lab knows"), err
    dl = _gate_lib(DL)
    assert cli.main(["gating", "--lib", str(dl), "--cell", S4, "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {dl}: no cell '{S4}'") and "Traceback" not in err, err


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_cli_gating_names_a_broken_liberty(flop_lib, cell, tmp_path, capsys):
    bad = tmp_path / "broken.lib"
    bad.write_text(f'library (x) {{\n  cell ("{cell}") {{\n')
    assert cli.main(["gating", "--lib", str(bad), "--ff-lib", str(flop_lib), "--out-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {bad}") and "Traceback" not in err, err


@pytest.mark.parametrize("cell", [on(c, hold=True) for c in gated.GATES], indirect=True)
def test_cli_gating_fails_a_gate_without_its_setup_check(gate_lib, flop_lib, libs, cell, tmp_path, capsys):
    """A file without GATE's setup_rising group (as a class left out of a written file takes
    its arc: dlclkp_1's library of record is such a file, and the copy is the file itself):
    OpenSTA times no clock-gating setup check on the gate, so `bulty gating` FAILs on it in
    every run, while every other check still runs and is printed. The copy must keep GATE's
    hold (the file's own), so that a clock-gating check is timed."""
    _has(libs, "hold_rising")
    def edit(c):
        pin = c.group("pin", "GATE")
        for t in [t for t in pin.groups("timing") if (t.value("timing_type") or "").strip('"') == "setup_rising"]:
            pin.remove(t)
    copy = _copy(gate_lib, tmp_path, "no_setup", edit, cell)
    assert cli.main(["gating", "--quiet", "--lib", str(copy), "--ff-lib", str(flop_lib),
                     "--out-dir", str(tmp_path / "o")]) == 1
    out = capsys.readouterr().out
    fails = re.findall(r"^FAIL (.*)$", out, re.MULTILINE)
    assert fails == [f"{r}: icg/GATE setup: the file has no setup_rising arc from CLK, so OpenSTA times no "
                     f"clock-gating setup check on the gate" for r in gated.RUNS[cell]], out
    for row in ("gate_hold_rise", "ff1_CLK_rise"):            # the other checks, in every run
        assert len(re.findall(rf"^\s+{row}\s", out, re.MULTILINE)) == len(gated.RUNS[cell]), out
    assert f"clockgate: Yosys selected {cell}" in out and re.search(r"^gating: FAIL ", out, re.MULTILINE)


@pytest.mark.parametrize("cell,tool", [on(c, t) for c in gated.GATES for t in ("sta", "yosys", "ngspice")],
                         indirect=["cell"])
def test_cli_gating_names_a_missing_tool(gate_lib, flop_lib, tool, tmp_path, monkeypatch, capsys):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in gated.lab_tools():
        if t != tool:
            (bindir / t).symlink_to(shutil.which(t))
    monkeypatch.setenv("PATH", str(bindir))
    assert cli.main(["gating", "--lib", str(gate_lib), "--ff-lib", str(flop_lib),
                     "--out-dir", str(tmp_path / "o")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("bulty: ") and f"{tool}: not found on PATH" in err, err


# -- 8. the independent deck (tests/witness/gated_path.sp) ----------------------------------------
# Its runner, here: OpenSTA on sta/gated_lab.tcl per scenario (BULTY_ICG names the gate), the
# params file from OpenSTA's settings and the Liberty's header (read with liberty-parser), the
# models from $PDK_ROOT, the cells' subckts in cell.sp with the deck's gate_under_test around the
# gate's; ngspice runs cached by their text. From bulty: only the gates.
WITNESS = ROOT / "tests" / "witness" / "gated_path.sp"
# per gate: gate_under_test (the deck's instance of the gate, with sdlclkp_4's ports), and the
# scenarios (overrides of the Tcl's defaults)
WITNESS_GATES = {
    "sky130_fd_sc_hd__dlclkp_1": (
        "* the gate under test: dlclkp_1 (no SCE: the port is left open inside)\n"
        ".subckt gate_under_test CLK GATE SCE VGND VNB VPB VPWR GCLK\n"
        "x0 CLK GATE VGND VNB VPB VPWR GCLK sky130_fd_sc_hd__dlclkp_1\n.ends\n",
        {"base": {}, "gclk_load": {"load_gclk": 0.05, "period": 4.0, "clock_fall": 2.0}}),
    "sky130_fd_sc_hd__sdlclkp_4": (
        "* the gate under test: sdlclkp_4\n"
        ".subckt gate_under_test CLK GATE SCE VGND VNB VPB VPWR GCLK\n"
        "x0 CLK GATE SCE VGND VNB VPB VPWR GCLK sky130_fd_sc_hd__sdlclkp_4\n.ends\n",
        {"base": {}, "gclk_load": {"load_gclk": 0.2, "period": 4.0, "clock_fall": 2.0}}),
}


def _witness_sta(icg: Path, ff: Path, cell: str, scenario: str, folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BULTY_LIB=str(icg.resolve()), BULTY_FF_LIB=str(ff.resolve()), BULTY_ICG=cell)
    env.update({f"BULTY_{k.upper()}": repr(v) for k, v in WITNESS_GATES[cell][1][scenario].items()})
    r = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "sta" / "gated_lab.tcl")], cwd=folder, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert r.returncode == 0 and not _BAD_LINE.findall(r.stdout), r.stdout
    return {k: float(v) for k, v in re.findall(r"^BULTY\s+(\S+)\s+(\S+)\s*$", r.stdout, re.MULTILINE)}


def _witness_params(hdr: dict, vals: dict) -> str:
    p = {k[6:]: v for k, v in vals.items() if k.startswith("param_")}
    lines = ["* gated_path.params -- written by tests/test_signoff_icg.py",
             f".param vdd={hdr['vdd']:.12g}", f".temp {hdr['temp']:.12g}",
             f".param time_unit={hdr['time_unit']:.12g} cap_unit={hdr['cap_unit']:.12g}",
             ".param " + " ".join(f"{k}={hdr[k]:.12g}" for k in ("in_r", "in_f", "out_r", "out_f")),
             ".param " + " ".join(f"{k}={hdr[k]:.12g}" for k in ("slo_r", "sup_r", "slo_f", "sup_f", "derate"))]
    lines += [f".param {k}={p[k]:.12g}" for k in sorted(p)]
    return "\n".join(lines) + "\n"


def _witness_deck(params: str, kit_inc: str, cell: str, folder: Path) -> dict:
    deck = WITNESS.read_text()
    key = hashlib.sha256("\0".join((deck, params, kit_inc, cell)).encode()).hexdigest()[:16]
    d = folder / "runs" / key
    log = d / "ngspice.log"
    if not (d / "done").exists():
        d.mkdir(parents=True, exist_ok=True)
        for name, text in (("gated_path.sp", deck), ("gated_path.params", params), ("path_kit.inc", kit_inc),
                           ("cell.sp", cell)):
            (d / name).write_text(text)
        with open(log, "w") as f:
            rc = subprocess.run(["ngspice", "-b", "gated_path.sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
        assert rc == 0 and "PATH " in log.read_text(errors="replace"), f"ngspice failed on {d}: see {log}"
        (d / "done").write_text("")
    out = {}
    for k, v in re.findall(r"^PATH (\S+) (\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE):
        out[k] = float(v) if re.fullmatch(r"[-+0-9.eE]+", v) else math.nan
    return out


def _latest(t: float, edges: list) -> float:
    before = [e for e in edges if math.isfinite(e) and e <= t] if math.isfinite(t) else []
    return t - max(before) if before else math.inf


def witness(icg: Path, ff: Path, cell_name: str, cell_sp: Path, folder: Path) -> dict:
    """(scenario, arrival) -> (OpenSTA s, deck s) from the launching edge; and the deck's raw values."""
    hdr = paths.header(icg)
    kit_inc = paths.kit_inc(hdr["section"])
    cell = cell_sp.read_text()
    scenarios = WITNESS_GATES[cell_name][1]
    tu, out, raw = hdr["time_unit"], {}, {}
    for sc in scenarios:
        vals = _witness_sta(icg, ff, cell_name, sc, folder)
        w = _witness_deck(_witness_params(hdr, vals), kit_inc, cell, folder)
        raw[sc] = w
        rises = [w[f"clk_rise_{k}"] for k in range(1, 7)]
        falls = [w[f"clk_fall_{k}"] for k in range(1, 7)]
        node = {"icg_GATE": "en_q", "ff1_CLK": "gclk", "ff2_CLK": "gclk", "ff2_D": "n1"}
        for pin, n in node.items():
            for e in ("rise", "fall"):
                by_fall = pin.endswith("_CLK") and e == "fall"
                sta = vals[f"arrival_{pin}_{e}"] - (vals["param_clock_fall"] if by_fall else 0.0)
                out[(sc, f"{pin}_{e}")] = (sta * tu, _latest(w[f"{n}_{e}"], falls if by_fall else rises))
    return {"arrivals": out, "raw": raw}


def _ok(sta: float, deck: float) -> bool:
    return math.isfinite(deck) and gates.path_ok(deck, sta)


def _table(arr: dict) -> str:
    return "\n".join(f"{sc:<10}{k:<14}{s * 1e9:>9.4f}{d * 1e9:>9.4f}{100 * (s - d) / d:>+9.2f} %  "
                     f"{'ok' if _ok(s, d) else 'FAIL'}" for (sc, k), (s, d) in arr.items())


@pytest.fixture(scope="module")
def cell_sp(nets, cell, out) -> Path:
    """Both extractions in one SPICE file, as the independent deck .includes them, and the
    deck's gate_under_test around the gate's."""
    p = out / "witness" / "cell.sp"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("".join(f"* {n.description}\n{n.subckt.strip()}\n\n" for n in nets.values())
                 + WITNESS_GATES[cell][0])
    return p


@pytest.fixture(scope="module")
def witnessed(gate_lib, flop_lib, cell, cell_sp, out) -> dict:
    return witness(gate_lib, flop_lib, cell, cell_sp, out / "witness")


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_independent_deck_agrees_with_opensta(witnessed, libs):
    arr = witnessed["arrivals"]
    assert len(arr) == 16
    assert all(_ok(s, d) for s, d in arr.values()), f"OpenSTA off the independent deck:\n{_table(arr)}"
    vdd = libs.icg.header.vdd
    for sc, w in witnessed["raw"].items():
        assert w["gclk_max_1"] < 0.1 * vdd and w["gclk_max_5"] < 0.1 * vdd, (sc, w)
        assert w["q_end"] > 0.9 * vdd and w["n1_end"] < 0.1 * vdd, (sc, w)


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_independent_deck_agrees_with_the_lab_deck(witnessed, runs, cell):
    """Two decks written apart, one netlist: the same arrivals to 0.5 %."""
    assert WITNESS_GATES[cell][1] == gated.RUNS[cell]
    for (sc, key), (_, deck) in witnessed["arrivals"].items():
        lab = runs[sc].spice.arrivals[key] * 1e-9
        assert deck == pytest.approx(lab, rel=5e-3), (sc, key, deck, lab)


@pytest.mark.parametrize("cell,name", [on(c, n) for c in gated.GATES for n in sorted(PLANTED)], indirect=["cell"])
def test_independent_deck_misses_a_planted_clk_to_gclk(gate_lib, flop_lib, cell, cell_sp, out, name):
    """The copy with CLK->GCLK x2 misses the deck on every arrival through GCLK; the copy with
    cell_rise and cell_fall swapped on both of GCLK's edges in the loaded scenario. The
    enable's arrivals at icg/GATE still pass."""
    copy = _copy(gate_lib, out / "witness" / "planted", name, PLANTED[name], cell)
    arr = witness(copy, flop_lib, cell, cell_sp, out / "witness")["arrivals"]
    failed = {k for k, (s, d) in arr.items() if not _ok(s, d)}
    want = {("gclk_load", f"{p}_{e}") for p in ("ff1_CLK", "ff2_CLK") for e in ("rise", "fall")}
    if name == "gclk_x2":
        want = {(sc, f"{p}_{e}") for sc in WITNESS_GATES[cell][1] for p in GCLK_ARRIVALS for e in ("rise", "fall")}
    assert want <= failed, _table(arr)
    assert not any(k.startswith("icg_GATE") for _, k in failed), _table(arr)


# -- 9. GATE's checks on a file that holds them ------------------------------------------------------
#
# Neither gate's library of record holds GATE's setup or hold, so there the lab cannot compare
# them (the strict xfails above). The lab's comparison of those checks runs here under passing
# tests, on each gate's fresh run's library with every class (`unchecked.lib` in the run folder
# of the fixture icg_fresh or sicg_fresh, on the extraction), with the written flop.

FRESH = {DL: "icg_fresh", S4: "sicg_fresh"}


@pytest.fixture(scope="module")
def every_class(request, cell) -> Path:
    """The gate's fresh run's library with every class (GATE's setup and hold among them)."""
    from conftest import unchecked_of
    lib = unchecked_of(Path(request.getfixturevalue(FRESH[cell])), cell)
    assert gated.read_libs(lib, request.getfixturevalue("flop_lib"), cell).gate_checks() == \
        dict.fromkeys(gated.GATE_CHECKS, True), f"{lib}: no GATE setup and hold"
    return lib


@pytest.fixture(scope="module")
def every_runs(every_class, flop_lib, kit, nets, cell, out) -> dict[str, gated.GatedLab]:
    """Every run of the lab on ``every_class`` and the written flop, on the extractions."""
    return {name: gated.run(every_class, flop_lib, out / "every_class", kit, ov, name, nets=nets, cell=cell)
            for name, ov in gated.RUNS[cell].items()}


@pytest.mark.parametrize("cell,run", ON_RUNS, indirect=["cell"])
@pytest.mark.parametrize("kind", sorted(gated.GATE_CHECKS))
def test_every_class_gate_check_is_the_written_table(every_runs, cell, run, kind):
    """On a file that holds them, OpenSTA times GATE's setup and hold as clock-gating checks,
    each edge the written table at the design's point."""
    lab = every_runs[run]
    assert lab.missing_checks() == []
    role = gated.GATE_CHECKS[kind]
    for e in ("rise", "fall"):
        key = f"gate_{role}_{e}"
        got, want = lab.sta.values[key], lab.table[key]
        assert abs(got - want) <= gated.TABLE_ABS, f"{key} ({run}): OpenSTA {got:.6f} ns, table {want:.6f} ns"
        assert f"slack_gate_{role}_{e}" in lab.sta.values


@pytest.mark.parametrize("cell,run", ON_RUNS, indirect=["cell"])
def test_every_class_file_passes_the_lab(every_runs, cell, run):
    """Every check the lab makes passes on that file: the tables (GATE's checks among them) and
    the arrivals against ngspice."""
    lab = every_runs[run]
    assert lab.table_misses() == [] and lab.missing_checks() == [] and lab.path_misses() == [], lab.summary()


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_every_class_file_clockgated_netlist_reads_back(every_class, flop_lib, cell, out):
    """clockgate onto the file with GATE's checks: OpenSTA reads the netlist back with the gate
    a clock-gating check end-point, and nothing is missed."""
    res = gated.clockgate(every_class, flop_lib, out / "every_class_clockgate", cell)
    assert res.misses() == [], (res.misses(), res.summary())
    _read_back_ok(res, cell)


OTHER_EDGE_GATE_BUG = ('''                out[f"gate_{GATE_CHECKS[ttype]}_{e}"] = table_at(libs.icg, libs.cell, "GATE", ttype,
                                                                 f"{e}_constraint", at)''',
                       '''                other = "fall" if e == "rise" else "rise"
                out[f"gate_{GATE_CHECKS[ttype]}_{e}"] = table_at(libs.icg, libs.cell, "GATE", ttype,
                                                                 f"{other}_constraint", at)''')


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_a_lab_reading_the_other_edges_gate_table_is_caught(every_runs, every_class, flop_lib, cell, out):
    """A deliberate test bug in a copy of the lab's comparison (bulty/signoff/gated.py's
    expected() reading each GATE check from the other edge's constraint table), given the same
    OpenSTA and ngspice runs on the file with every class: the copy's tables miss OpenSTA's
    values on GATE's checks, which the suite's judgement
    (test_every_class_gate_check_is_the_written_table) fails."""
    from planted_labs import patched_module
    bad_mod = patched_module(gated, *OTHER_EDGE_GATE_BUG, "each GATE check read from the other edge's table",
                             out / "planted_lab")
    libs = bad_mod.read_libs(every_class, flop_lib, cell)
    for name, lab in every_runs.items():
        bad = bad_mod.GatedLab(name, lab.sta, bad_mod.expected(libs, lab.sta.params), lab.spice, lab.source,
                               libs.gate_checks(), cell)
        missed = {m.split(":")[0] for m in bad.table_misses()}
        assert missed and missed <= {f"gate_{r}_{e}" for r in gated.GATE_CHECKS.values() for e in ("rise", "fall")}, \
            (name, missed)
        assert lab.table_misses() == []


@pytest.mark.parametrize("cell", BOTH, indirect=True)
def test_clockgate_writes_into_a_relative_folder(gate_lib, flop_lib, cell, tmp_path, monkeypatch):
    """Yosys runs in the folder it writes to: given a folder relative to the working directory
    (as `bulty gating`'s default build/signoff is), every path it is handed must still name
    the right place, so the netlist is written and read back there."""
    monkeypatch.chdir(tmp_path)
    res = gated.clockgate(gate_lib, flop_lib, Path("build") / "signoff" / "gating" / "clockgate", cell)
    assert not any("Can't open output file" in m for m in res.errors), res.errors
    assert res.netlist == tmp_path / "build" / "signoff" / "gating" / "clockgate" / "enable_reg_gated.v"
    assert res.netlist.is_file() and (res.counts["mapped_icg"], res.counts["readback_ff"]) == (1, 4), res.summary()
