"""Sign-off of a written Liberty on a small design: Yosys -> OpenROAD -> OpenSTA.

:func:`synth` maps ``designs/latch_pipe2.sv`` onto the one latch cell with
``dfflibmap`` (``synth.tcl``); :func:`pnr` floorplans, places, routes and
extracts it with OpenROAD (``pnr.tcl``) reading the kit's LEFs in place and
the kit's OpenRCX rules paired with the Liberty's corner (:mod:`bulty.signoff.rc`;
ORFS sky130hd's setRC.tcl gives the layer RC for placement estimates), and
writes SPEF and SDF; :func:`sta` times the
netlist with the Liberty, SPEF and SDF (``sta/signoff.tcl``) and fails on any
Warning or Error line; then the time-borrowing lab (:mod:`bulty.signoff.borrow`)
on the netlist the Liberty was made from. Each step runs in its own folder under
``out_dir``. Before any tool runs, :func:`preflight` finds every tool the run
will need on PATH and ``$FLOW_HOME`` (OpenROAD-flow-scripts, for the sky130hd
platform's setRC.tcl), and stops with an error naming what is missing.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from bulty import gates
from bulty import kit as kitmod
from bulty.char import source as netsource
from bulty.fsutil import write_atomic
from bulty.progress import say
from bulty.signoff import rc
from bulty.signoff.borrow import REPO, SignoffError, _need, delays_missing, latch_checks_missing, problems, untimed
from bulty.spice.run import NGSPICE

HERE = Path(__file__).resolve().parent
DESIGN = REPO / "designs" / "latch_pipe2.sv"
TOP = "latch_pipe2"
CELL = kitmod.DEFAULT_CELL
SIGNOFF_TCL = REPO / "sta" / "signoff.tcl"
YOSYS = os.environ.get("BULTY_YOSYS", "yosys")
OPENROAD = os.environ.get("BULTY_OPENROAD", "openroad")
STA = os.environ.get("BULTY_STA", "sta")
FLOW_HOME = "FLOW_HOME"           # the variable naming the OpenROAD-flow-scripts flow folder

# OpenROAD messages that the kit's own LEF or a tiny floorplan always cause
# and that do not touch what sign-off checks
OPENROAD_BENIGN = (
    r"LEFPARS-2008",          # NOWIREEXTENSIONATPIN is obsolete (kit tech LEF)
    r"DRT-0349",              # LEF58_ENCLOSURE without CUTCLASS (kit tech LEF)
    r"IFP-0028",              # core origin snapped to the site grid
)
_RESULT = re.compile(r"^BULTY[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.MULTILINE)
SLACKS = (("worst_slack_max", "setup"), ("worst_slack_min", "hold"))


def left_out(lib: str | os.PathLike) -> list[str]:
    """The arcs of CELL the design's paths and checks cross that ``lib`` leaves out (its delay
    arcs, then D's checks against GATE), as "GATE->Q rising_edge", "GATE->D setup_falling"."""
    return delays_missing(lib, CELL) + [f"GATE->D {k}" for k in latch_checks_missing(lib, CELL)]


def orfs_platform() -> Path:
    """ORFS' sky130hd platform folder ($FLOW_HOME/platforms/sky130hd), read in place (setRC.tcl).
    ``$FLOW_HOME`` is the OpenROAD-flow-scripts ``flow`` folder, as ORFS' own setup exports it."""
    flow = os.environ.get(FLOW_HOME)
    if not flow:
        raise SignoffError(f"${FLOW_HOME} is not set: it names the OpenROAD-flow-scripts flow folder, "
                           f"whose platforms/sky130hd/setRC.tcl the placement reads")
    p = Path(flow) / "platforms" / "sky130hd"
    if not (p / "setRC.tcl").exists():
        raise SignoffError(f"${FLOW_HOME} = {flow}: no OpenROAD-flow-scripts sky130hd platform there "
                           f"({p / 'setRC.tcl'} is missing)")
    return p


def tools(source: str = netsource.DEFAULT) -> list[str]:
    """Every program a whole sign-off runs: Yosys, OpenROAD, OpenSTA, ngspice (the lab), and
    Magic and netgen when the lab's netlist is the extraction."""
    need = [YOSYS, OPENROAD, STA, NGSPICE]
    return need + (["magic", "netgen"] if source == "extracted" else [])


def preflight(source: str = netsource.DEFAULT) -> Path:
    """Before any tool runs: every program on PATH and ``$FLOW_HOME``'s platform; the platform
    folder. The first one missing is a :class:`SignoffError` naming it."""
    for tool in tools(source):
        _need(tool)
    return orfs_platform()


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
    """Yosys: ``design`` mapped onto ``CELL`` only; returns the gate netlist. Yosys runs in
    ``out_dir``: every path it is given is absolute."""
    out_dir, lib, design = Path(out_dir).resolve(), Path(lib).resolve(), Path(design).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{top}.v"
    env = dict(os.environ, TMPDIR=tempfile.gettempdir(), BULTY_DESIGN=str(design), BULTY_TOP=top,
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
    out_dir, lib, netlist = Path(out_dir).resolve(), Path(lib).resolve(), Path(netlist).resolve()
    rcx = Path(rcx or rc.rules_for(kit, lib)).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    plat = orfs_platform()
    env = dict(os.environ, TMPDIR=tempfile.gettempdir(), BULTY_TECH_LEF=str(kit.techlef), BULTY_CELL_LEF=str(kit.lef),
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
    out_dir, lib, netlist, spef, sdf = (Path(p).resolve() for p in (out_dir, lib, netlist, spef, sdf))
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
    borrow_why: str | None = None     # why the lab could not run (borrow.LabCannotRun)
    left_out: list[str] = field(default_factory=list)   # CELL's delay arcs and D checks the file lacks

    def untimed(self) -> list[str]:
        """The worst slacks ("setup", "hold") where OpenSTA timed no path: its value is OpenSTA's
        infinite (:data:`bulty.signoff.borrow.NO_PATH`), a check that could not run."""
        v = self.sta.values
        return [what for key, what in SLACKS if untimed({key: v[key]})]

    def misses(self) -> list[str]:
        """Why the sign-off does not pass: a slack OpenSTA could not time (no path: the checks
        the file leaves out named), a negative slack, the lab not run, or an arrival of the lab
        off ngspice's by more than the path gate. Empty: it passes."""
        v, bad = self.sta.values, []
        gone = self.untimed()
        lacks = self.left_out
        for key, what in SLACKS:
            if what in gone:
                bad.append(f"OpenSTA timed no {what} path, so there is no worst {what} slack to judge (a check "
                           f"that could not run)" + (f": the file has no {', no '.join(lacks)} arc of {CELL}"
                                                    if lacks else ""))
            elif not v[key] >= 0:
                bad.append(f"OpenSTA: worst {what} slack {v[key]:.4f} ns")
        if self.borrow is None:
            bad.append("the time-borrowing lab was not run" + (f": {self.borrow_why}" if self.borrow_why else ""))
        else:
            bad += [f"borrow lab: {c.scenario} {c.key} from {c.launch.source}: OpenSTA {c.sta:.4f} ns, ngspice "
                    f"{c.spice:.4f} ns, {c.error_pct:+.2f} % (bound {gates.PATH_REL * 100:g} %)"
                    for c in self.borrow.misses()]
        return bad

    def summary(self) -> str:
        v, gone = self.sta.values, self.untimed()
        slack = ", ".join(f"no {what} path timed (no worst {what} slack)" if what in gone
                          else f"worst {what} slack {v[key]:.4f} ns" for key, what in SLACKS)
        lines = [f"sign-off of {TOP} ({int(v.get('instances', 0))} x {CELL}):",
                 f"  netlist {self.netlist}", f"  SPEF {self.pnr.spef}", f"  SDF  {self.pnr.sdf}",
                 f"  OpenSTA: no warnings, {slack}, unannotated SDF arcs "
                 f"{self.sta.unannotated['delay']} delay / {self.sta.unannotated['check']} check",
                 "  time: " + ", ".join(f"{k} {s:.1f} s" for k, s in self.seconds.items())]
        if self.borrow is not None:
            lines.append(self.borrow.summary())
        elif self.borrow_why:
            lines.append(f"  the time-borrowing lab was not run: {self.borrow_why}")
        return "\n".join(lines)


def run(lib: str | os.PathLike, out_dir: str | os.PathLike, kit: kitmod.Kit | None = None,
        source: str = netsource.DEFAULT) -> Signoff:
    """The whole sign-off in ``out_dir``: synth/, pnr/, sta/ and borrow/ (the lab's ngspice on
    the ``source`` netlist: the one the Liberty was made from)."""
    from bulty.signoff import borrow

    lib = Path(lib).resolve()
    if not lib.exists():
        raise SignoffError(f"{lib}: no such Liberty file")
    if source not in netsource.SOURCES:
        raise SignoffError(f"no netlist kind {source!r} (one of {', '.join(netsource.SOURCES)})")
    out_dir = Path(out_dir).resolve()
    kit = kit or kitmod.load()
    rcx = rc.rules_for(kit, lib)          # before any tool runs: a corner with no rules stops here
    preflight(source)                     # ... and so does a missing tool or $FLOW_HOME
    secs: dict[str, float] = {}
    t = time.monotonic()
    netlist = synth(lib, out_dir / "synth")
    secs["yosys"], t = time.monotonic() - t, time.monotonic()
    p = pnr(lib, netlist, out_dir / "pnr", kit, rcx=rcx)
    secs["openroad"], t = time.monotonic() - t, time.monotonic()
    s = sta(lib, netlist, p.spef, p.sdf, out_dir / "sta")
    secs["sta"], t = time.monotonic() - t, time.monotonic()
    res = Signoff(netlist, p, s, secs, left_out=left_out(lib))
    try:
        res.borrow = borrow.run(lib, out_dir / "borrow", kit, source)
    except borrow.LabCannotRun as e:
        res.borrow_why = str(e)        # the verdict names it: not a pass
    secs["borrow lab"] = time.monotonic() - t
    write_atomic(out_dir / "summary.txt", res.summary() + "\n")
    return res
