"""Sign-off of a written Liberty on a small design: Yosys -> OpenROAD -> OpenSTA.

:func:`synth` maps ``designs/latch_pipe2.sv`` onto the one latch cell with
``dfflibmap`` (``synth.tcl``); :func:`pnr` floorplans, places, routes and
extracts it with OpenROAD (``pnr.tcl``) reading the kit's LEFs in place and
the kit's OpenRCX rules paired with the Liberty's corner (:mod:`bulty.signoff.rc`;
ORFS sky130hd's setRC.tcl gives the layer RC for placement estimates), and
writes SPEF and SDF; :func:`sta` times the
netlist with the Liberty, SPEF and SDF (``sta/signoff.tcl``) and fails on any
Warning or Error line. Each step runs in its own folder under ``out_dir``.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from bulty import kit as kitmod
from bulty.fsutil import write_atomic
from bulty.progress import say
from bulty.signoff import rc
from bulty.signoff.borrow import REPO, SignoffError, _need, problems

HERE = Path(__file__).resolve().parent
DESIGN = REPO / "designs" / "latch_pipe2.sv"
TOP = "latch_pipe2"
CELL = kitmod.DEFAULT_CELL
SIGNOFF_TCL = REPO / "sta" / "signoff.tcl"
YOSYS = os.environ.get("BULTY_YOSYS", "yosys")
OPENROAD = os.environ.get("BULTY_OPENROAD", "openroad")
STA = os.environ.get("BULTY_STA", "sta")

# OpenROAD messages that the kit's own LEF or a tiny floorplan always cause
# and that do not touch what sign-off checks
OPENROAD_BENIGN = (
    r"LEFPARS-2008",          # NOWIREEXTENSIONATPIN is obsolete (kit tech LEF)
    r"DRT-0349",              # LEF58_ENCLOSURE without CUTCLASS (kit tech LEF)
    r"IFP-0028",              # core origin snapped to the site grid
)
_RESULT = re.compile(r"^BULTY\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def orfs_platform() -> Path:
    """ORFS' sky130hd platform folder ($FLOW_HOME/platforms/sky130hd), read in place (setRC.tcl)."""
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    p = Path(flow) / "platforms" / "sky130hd"
    if not (p / "setRC.tcl").exists():
        raise SignoffError(f"no OpenROAD-flow-scripts sky130hd platform at {p} (set FLOW_HOME)")
    return p


def _run(cmd: list[str], cwd: Path, env: dict, log_name: str, what: str) -> str:
    say("bulty signoff", f"running {what}")
    proc = subprocess.run(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    log = write_atomic(cwd / log_name, proc.stdout)
    if proc.returncode != 0:
        tail = "; ".join(problems(proc.stdout)[:3]) or proc.stdout.strip().splitlines()[-1:]
        raise SignoffError(f"{what} failed (exit {proc.returncode}): {tail} (log {log})")
    return proc.stdout


def synth(lib: Path, out_dir: Path, design: Path = DESIGN, top: str = TOP) -> Path:
    """Yosys: ``design`` mapped onto ``CELL`` only; returns the gate netlist."""
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{top}.v"
    env = dict(os.environ, TMPDIR="/tmp", BULTY_DESIGN=str(design), BULTY_TOP=top,
               BULTY_LIB=str(lib), BULTY_CELL=CELL, BULTY_NETLIST=str(netlist))
    _run([_need(YOSYS), "-q", "-c", str(HERE / "synth.tcl")], out_dir, env, "yosys.log",
         f"yosys on {design.name} with {lib}")
    cells = set(re.findall(r"^\s*(\S+)\s+\S+\s*\($", netlist.read_text(), re.MULTILINE))
    if cells != {CELL}:
        raise SignoffError(f"{netlist}: expected only {CELL} instances, found {sorted(cells)}")
    return netlist


@dataclass
class PnrResult:
    def_: Path
    spef: Path
    sdf: Path
    log: str


def pnr(lib: Path, netlist: Path, out_dir: Path, kit: kitmod.Kit, top: str = TOP,
        rcx: Path | None = None) -> PnrResult:
    """OpenROAD: floorplan, tapcells, rails, place, route, extract; SPEF and SDF.

    ``rcx``: the OpenRCX rules; by default the kit's rules paired with ``lib``'s corner."""
    rcx = rcx or rc.rules_for(kit, lib)
    out_dir.mkdir(parents=True, exist_ok=True)
    plat = orfs_platform()
    env = dict(os.environ, TMPDIR="/tmp", BULTY_TECH_LEF=str(kit.techlef), BULTY_CELL_LEF=str(kit.lef),
               BULTY_LIB=str(lib), BULTY_NETLIST=str(netlist), BULTY_TOP=top,
               BULTY_RCX=str(rcx), BULTY_SETRC=str(plat / "setRC.tcl"),
               BULTY_OUT=str(out_dir))
    out = _run([_need(OPENROAD), "-no_init", "-no_splash", "-exit", str(HERE / "pnr.tcl")], out_dir, env,
               "openroad.log", f"openroad on {netlist.name}")
    bad = [ln for ln in problems(re.sub(r"^\[(WARNING|ERROR) ", r"\1 ", out, flags=re.MULTILINE))
           if not any(re.search(b, ln) for b in OPENROAD_BENIGN)]
    if bad or "BULTY_PNR_DONE" not in out:
        raise SignoffError(f"openroad on {netlist.name}: {'; '.join(bad[:5]) or 'did not finish'} "
                           f"(log {out_dir / 'openroad.log'})")
    res = PnrResult(out_dir / f"{top}.def", out_dir / f"{top}.spef", out_dir / f"{top}.sdf", out)
    for p in (res.def_, res.spef, res.sdf):
        if not p.exists() or p.stat().st_size == 0:
            raise SignoffError(f"openroad on {netlist.name}: did not write {p}")
    return res


@dataclass
class StaSignoff:
    text: str
    log: Path
    values: dict[str, float]
    unannotated: dict[str, int]     # "delay"/"check" -> arcs with no SDF value


def sta(lib: Path, netlist: Path, spef: Path, sdf: Path, out_dir: Path, top: str = TOP) -> StaSignoff:
    """OpenSTA on the Liberty, netlist, SPEF and SDF; any Warning/Error line fails."""
    out_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BULTY_LIB=str(lib), BULTY_NETLIST=str(netlist), BULTY_TOP=top,
               BULTY_SPEF=str(spef), BULTY_SDF=str(sdf))
    text = _run([_need(STA), "-no_init", "-exit", str(SIGNOFF_TCL)], out_dir, env, "sta.log",
                f"OpenSTA on {netlist.name}")
    log = out_dir / "sta.log"
    bad = problems(text)
    if bad:
        raise SignoffError(f"OpenSTA on {netlist.name} with {lib}: {'; '.join(bad[:5])} (log {log})")
    values = {k: float(v) for k, v in _RESULT.findall(text)}
    unann = {"delay": 0, "check": 0}
    for kind, _tot, _ann, un in re.findall(r"^((?:cell|internal|net)[a-z ]*? arcs[a-z ]*?)\s+(\d+)\s+(\d+)\s+(\d+)\s*$",
                                          text, re.MULTILINE):
        is_check = any(w in kind for w in ("setup", "hold", "width", "recovery", "removal", "period"))
        unann["check" if is_check else "delay"] += int(un)
    drivers = re.search(r"Found (\d+) unannotated drivers", text)
    if drivers is None or int(drivers.group(1)) or "worst_slack_max" not in values:
        raise SignoffError(f"OpenSTA on {netlist.name}: SPEF not fully annotated or no result (log {log})")
    return StaSignoff(text, log, values, unann)


@dataclass
class Signoff:
    netlist: Path
    pnr: PnrResult
    sta: StaSignoff
    seconds: dict[str, float] = field(default_factory=dict)
    borrow: object | None = None

    def summary(self) -> str:
        v = self.sta.values
        lines = [f"sign-off of {TOP} ({int(v.get('instances', 0))} x {CELL}):",
                 f"  netlist {self.netlist}", f"  SPEF {self.pnr.spef}", f"  SDF  {self.pnr.sdf}",
                 f"  OpenSTA: no warnings, worst setup slack {v['worst_slack_max']:.4f} ns, "
                 f"worst hold slack {v['worst_slack_min']:.4f} ns, unannotated SDF arcs "
                 f"{self.sta.unannotated['delay']} delay / {self.sta.unannotated['check']} check",
                 "  time: " + ", ".join(f"{k} {s:.1f} s" for k, s in self.seconds.items())]
        if self.borrow is not None:
            lines.append(self.borrow.summary())
        return "\n".join(lines)


def run(lib: str | os.PathLike, out_dir: str | os.PathLike, kit: kitmod.Kit | None = None,
        borrow_lab: bool = True) -> Signoff:
    """The whole sign-off in ``out_dir``: synth/, pnr/, sta/ and borrow/."""
    from bulty.signoff import borrow

    lib = Path(lib).resolve()
    if not lib.exists():
        raise SignoffError(f"{lib}: no such Liberty file")
    out_dir = Path(out_dir).resolve()
    kit = kit or kitmod.load()
    rcx = rc.rules_for(kit, lib)          # before any tool runs: a corner with no rules stops here
    secs: dict[str, float] = {}
    t = time.monotonic()
    netlist = synth(lib, out_dir / "synth")
    secs["yosys"], t = time.monotonic() - t, time.monotonic()
    p = pnr(lib, netlist, out_dir / "pnr", kit, rcx=rcx)
    secs["openroad"], t = time.monotonic() - t, time.monotonic()
    s = sta(lib, netlist, p.spef, p.sdf, out_dir / "sta")
    secs["sta"], t = time.monotonic() - t, time.monotonic()
    res = Signoff(netlist, p, s, secs)
    if borrow_lab:
        res.borrow = borrow.run(lib, out_dir / "borrow", kit)
        secs["borrow lab"] = time.monotonic() - t
    write_atomic(out_dir / "summary.txt", res.summary() + "\n")
    return res
