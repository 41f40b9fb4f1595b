"""The checker's case shared/cases/c-6: the labs on the library of record, run as the README
shows them, from the project's root with the default output folder (no --out-dir).

The commands are read from the case's ``expected.txt`` and run as a user runs them, as
processes (``bulty`` of the project's environment), one after the other (they share the
default folder build/signoff; the module is one xdist group). What each must show: exit 1
(the lab fails, for the checks the file leaves out), no Python traceback, every FAIL line
naming a check the file leaves out and nothing else, no slack given as a number where
OpenSTA timed no path, and every other part run and reported: the sign-off's Yosys,
OpenROAD and OpenSTA; the clock-gating lab's arrivals against ngspice and Yosys's clockgate
writing enable_reg_gated.v, one gate and four sdfxtp_1, into the default folder."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bulty.char.reference import read_reference
from bulty.signoff import borrow, gated

from conftest import ROOT

pytestmark = pytest.mark.xdist_group("case_c6")

BULTY = str(Path(sys.executable).with_name("bulty"))
C6 = ROOT.parent / "shared" / "cases" / "c-6"
CLOCKGATE_NETLIST = ROOT / "build" / "signoff" / "gating" / "clockgate" / "enable_reg_gated.v"
_NUMBER = r"-?\d+\.\d+"


def _commands() -> list[list[str]]:
    """The case's bulty commands, in order ($PDK_ROOT expanded as the shell would)."""
    assert (C6 / "expected.txt").is_file(), f"{C6}/expected.txt is not there: the case cannot run"
    cmds = []
    for ln in (C6 / "expected.txt").read_text().splitlines():
        m = re.search(r"(?:^\s*\d+\.\s+|then:\s+)(bulty \S.*?)\s*$", ln)
        if m:
            cmds.append(os.path.expandvars(m.group(1)).split())
    assert [c[1] for c in cmds] == ["signoff", "gating", "gating", "char", "signoff"], cmds
    assert not any("--out-dir" in c for c in cmds), "the case runs with the default output folder"
    return cmds


def _arg(cmd: list[str], opt: str) -> str:
    return cmd[cmd.index(opt) + 1]


class Ran:
    def __init__(self, cmd: list[str]):
        r = subprocess.run([BULTY, *cmd[1:]], cwd=ROOT, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        self.cmd, self.rc, self.out, self.err = cmd, r.returncode, r.stdout, r.stderr
        self.fails = re.findall(r"^FAIL (.*)$", r.stdout, re.MULTILINE)
        self.netlist = CLOCKGATE_NETLIST.read_text() if cmd[1] == "gating" and CLOCKGATE_NETLIST.exists() else None

    def __str__(self) -> str:
        return f"$ {' '.join(self.cmd)}\nexit {self.rc}\n{self.out}\n{self.err}"


@pytest.fixture(scope="module")
def ran() -> dict[str, Ran]:
    """Each command of the case, run from the root in order: "signoff", "gating dlclkp_1",
    "gating sdlclkp_4", "char plain", "signoff plain". The plain file is removed afterwards."""
    cmds = _commands()
    plain = ROOT / _arg(cmds[3], "--out")
    assert not plain.exists(), f"{plain} is there before the case"
    out = {}
    try:
        out["signoff"] = Ran(cmds[0])
        CLOCKGATE_NETLIST.unlink(missing_ok=True)        # the case's gating run must write it anew
        out["gating dlclkp_1"] = Ran(cmds[1])
        CLOCKGATE_NETLIST.unlink(missing_ok=True)
        out["gating sdlclkp_4"] = Ran(cmds[2])
        out["char plain"] = Ran(cmds[3])
        assert out["char plain"].rc == 0 and plain.is_file(), str(out["char plain"])
        out["signoff plain"] = Ran(cmds[4])
        out["left out"] = {"signoff": _left_out_latch(ROOT / _arg(cmds[0], "--lib")),
                           "signoff plain": _left_out_latch(plain)}
    finally:
        plain.unlink(missing_ok=True)
    return out


def _left_out_latch(lib: Path) -> set[str]:
    """The timing types of dlxtp_1's arcs the lab and the design's paths need that ``lib`` leaves
    out (read from the file)."""
    ref = read_reference(lib)
    need = [("D", "GATE", k) for k in borrow.LATCH_CHECKS] + list(borrow.LATCH_DELAYS)
    return {t for pin, rel, t in need if t not in ref.timing_types(borrow.CELL, pin, rel)}


LABS = ["signoff", "gating dlclkp_1", "gating sdlclkp_4", "signoff plain"]


@pytest.mark.parametrize("run", LABS)
def test_exit_1_and_no_traceback(ran, run):
    r = ran[run]
    assert "Traceback" not in r.err and "Traceback" not in r.out, str(r)
    assert r.rc == 1, str(r)
    assert r.fails, f"exit 1 with no FAIL line\n{r}"


@pytest.mark.parametrize("run", ["signoff", "signoff plain"])
def test_signoff_fails_only_for_the_checks_the_file_leaves_out(ran, run):
    """Every FAIL line names a check of dlxtp_1 the file leaves out; the lab that cannot run is
    among them, and no FAIL is a slack, an arrival or a tool's error."""
    r, lacks = ran[run], ran["left out"][run]
    assert "setup_falling" in lacks, lacks
    for f in r.fails:
        assert any(t in f for t in lacks), f"a FAIL line names no check the file leaves out: {f}\n{r}"
        assert not re.search(rf"slack {_NUMBER} ns|OpenSTA {_NUMBER} ns, ngspice", f), f
    assert any(f.startswith("the time-borrowing lab was not run: ") and "setup_falling" in f for f in r.fails), str(r)
    assert re.search(r"^signoff: FAIL ", r.out, re.MULTILINE), str(r)


def test_signoff_runs_yosys_openroad_and_opensta(ran):
    """On the library of record every part but the lab runs and reports: the netlist, SPEF and
    SDF written, OpenSTA with no warnings and a slack for each of setup and hold."""
    r = ran["signoff"]
    assert "6 x sky130_fd_sc_hd__dlxtp_1" in r.out and "OpenSTA: no warnings" in r.out, str(r)
    for what in ("setup", "hold"):
        assert re.search(rf"worst {what} slack {_NUMBER} ns", r.out), str(r)
    for f in ("synth/latch_pipe2.v", "pnr/latch_pipe2.spef", "pnr/latch_pipe2.sdf"):
        assert (ROOT / "build" / "signoff" / f).is_file(), f
    assert len(r.fails) == 1, str(r)


def test_no_slack_where_opensta_timed_no_path(ran):
    """The plain file holds no timing arc: OpenSTA times no path, so there is no slack to give;
    each is a FAIL naming the arcs the file leaves out, and no slack is printed as a number."""
    r = ran["signoff plain"]
    assert ran["left out"]["signoff plain"] >= {"rising_edge", "combinational", "setup_falling"}
    assert not re.search(rf"slack {_NUMBER}", r.out), str(r)
    assert not re.search(r"\d{20,}", r.out), str(r)
    for what in ("setup", "hold"):
        assert f"no {what} path timed" in r.out, str(r)
        assert any(f.startswith(f"OpenSTA timed no {what} path") for f in r.fails), str(r)
    assert "OpenSTA: no warnings" in r.out, str(r)


@pytest.mark.parametrize("run, cell", [("gating dlclkp_1", gated.DLCLKP_1), ("gating sdlclkp_4", gated.SDLCLKP_4)])
def test_gating_fails_only_for_the_enable_checks(ran, run, cell):
    """Every FAIL line is GATE's setup or hold, which the gate's file leaves out, in a run of
    the lab or in the clock-gating read-back that needs them; every arrival is compared with
    ngspice and within the path gate."""
    r = ran[run]
    lib = ROOT / _arg(r.cmd, "--lib")
    assert not {"setup_rising", "hold_rising"} & read_reference(lib).timing_types(cell, "GATE", "CLK")
    want = {f"{name}: icg/GATE {role}: the file has no {k} arc from CLK, so OpenSTA times no clock-gating "
            f"{role} check on the gate" for name in gated.RUNS[cell] for k, role in gated.GATE_CHECKS.items()}
    lab = [f for f in r.fails if not f.startswith("clockgate: ")]
    assert set(lab) == want and len(lab) == len(want), str(r)
    cg = [f for f in r.fails if f.startswith("clockgate: ")]
    assert len(cg) == 1 and "not a clock-gating check end-point: the file has no setup_rising and no " \
                            "hold_rising arc on GATE from CLK" in cg[0], str(r)
    for name in gated.RUNS[cell]:
        assert f"gated lab {name}: {cell} on designs/{gated.GATES[cell].design}.v," in r.out, str(r)
    rows = re.findall(r"^  (icg_GATE|ff1_CLK|ff2_CLK|ff2_D)_(rise|fall)\s+(\S+)\s+(\S+)\s+(\S+)\s+(ok|FAIL)$",
                      r.out, re.MULTILINE)
    assert len(rows) == 8 * len(gated.RUNS[cell]) and all(x[-1] == "ok" for x in rows), str(r)


@pytest.mark.parametrize("run, cell", [("gating dlclkp_1", gated.DLCLKP_1), ("gating sdlclkp_4", gated.SDLCLKP_4)])
def test_clockgate_writes_its_netlist_in_the_default_folder(ran, run, cell):
    """Yosys clockgate writes build/signoff/gating/clockgate/enable_reg_gated.v with one gate and
    four sdfxtp_1, and reads it back: no "Can't open output file"."""
    r = ran[run]
    assert "Can't open output file" not in r.out + r.err, str(r)
    assert f"clockgate: Yosys selected {cell} (rising edge)" in r.out, str(r)
    assert f"1 gate(s) and 4 {gated.FF} written, Yosys read back 1 and 4" in r.out, str(r)
    assert r.netlist is not None, f"{CLOCKGATE_NETLIST} was not written\n{r}"
    assert len(re.findall(rf"^\s*{cell}\s", r.netlist, re.MULTILINE)) == 1
    assert len(re.findall(rf"^\s*{gated.FF}\s", r.netlist, re.MULTILINE)) == 4
