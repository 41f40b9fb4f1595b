"""The time-borrowing lab: OpenSTA's latch arrival against ngspice's, on one path.

``sta/borrow_lab.tcl`` times ``designs/borrow_pipe.v`` (d -> L1(phi1) -> L2(phi2)
-> L3(phi1), three sky130_fd_sc_hd__dlxtp_1) with a given Liberty file; L2
borrows. It prints its settings and the arrivals as ``BULTY key value`` lines.
:func:`run_sta` runs it and parses them, plus the borrowed time from the
report text. :func:`run_spice` builds the same pipeline from the kit's
transistor netlist (``borrow_pipe.sp.j2``) with the same clock and input
ramps and the same loads, and measures the 50 % crossings. Both arrivals are
times after the phi1 rising edge (50 %) that launches L1, as in the report.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from bulty import kit as kitmod
from bulty.errors import BultyError
from bulty.fsutil import write_atomic
from bulty.progress import say
from bulty.spice.run import parse_results, run_ngspice

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
LAB_TCL = REPO / "sta" / "borrow_lab.tcl"
NETLIST = REPO / "designs" / "borrow_pipe.v"
TEMPLATE = "borrow_pipe.sp.j2"
STA = os.environ.get("BULTY_STA", "sta")

# the library's slew thresholds are 20 % and 80 %: a linear ramp's full
# swing takes transition / 0.6
SLEW_SPAN = 0.6
T0 = 1.0          # ns of quiet before the first phi1 edge in the simulation

_RESULT = re.compile(r"^BULTY\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
_PROBLEM = re.compile(r"^\s*(Warning|Error)\b.*$", re.MULTILINE | re.IGNORECASE)
_BORROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+time borrowed from endpoint\s*$", re.MULTILINE)
_ACTUAL = re.compile(r"^actual time borrow\s+(-?\d+\.\d+)\s*$", re.MULTILINE)


class SignoffError(BultyError):
    """A sign-off tool failed or printed a warning or an error."""


def problems(text: str) -> list[str]:
    """The Warning/Error lines of a tool's output (OpenSTA's and OpenROAD's style)."""
    return [m.group(0).strip() for m in _PROBLEM.finditer(text)]


def _need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise SignoffError(f"{tool}: not found on PATH")
    return path


@dataclass
class StaResult:
    params: dict[str, float]
    arrivals: dict[str, float]      # e.g. "L2_Q_rise" -> ns after phi1's edge
    borrowed: float                 # ns L2 borrows (path L1 -> L2)
    max_borrow: float
    report: str
    log: Path

    @property
    def launch(self) -> float:
        return self.params["phi1_rise"]


def run_sta(lib: str | os.PathLike, out_dir: str | os.PathLike,
            overrides: dict[str, float] | None = None) -> StaResult:
    """Run ``sta/borrow_lab.tcl`` on ``lib``; fail on any Warning/Error line."""
    out_dir = Path(out_dir)
    if not Path(lib).is_file():
        raise SignoffError(f"{lib}: no such Liberty file")
    out_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BULTY_LIB=str(Path(lib).resolve()), BULTY_NETLIST=str(NETLIST))
    for k, v in (overrides or {}).items():
        env[f"BULTY_{k.upper()}"] = repr(float(v))
    proc = subprocess.run([_need(STA), "-no_init", "-exit", str(LAB_TCL)], cwd=out_dir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = proc.stdout
    log = write_atomic(out_dir / "borrow_sta.log", text)
    bad = problems(text)
    if proc.returncode != 0 or bad:
        raise SignoffError(f"OpenSTA on {lib}: {'; '.join(bad[:5]) or f'exit code {proc.returncode}'} (log {log})")
    vals = {k: float(v) for k, v in _RESULT.findall(text)}
    params = {k[len("param_"):]: v for k, v in vals.items() if k.startswith("param_")}
    arrivals = {k[len("arrival_"):]: v for k, v in vals.items() if k.startswith("arrival_")}
    # the first report is L1 -> L2: its "time borrowed from endpoint" is L2's borrow
    first = text.split("== L2 -> L3", 1)[0]
    m, a = _BORROW.search(first), _ACTUAL.search(first)
    mb = re.search(r"^max time borrow\s+(-?\d+\.\d+)\s*$", first, re.MULTILINE)
    if not (m and a and mb) or len(arrivals) < 6:
        raise SignoffError(f"OpenSTA on {lib}: no borrow report or arrivals in {log}")
    if abs(float(m.group(1)) - float(a.group(1))) > 1e-3:
        raise SignoffError(f"{log}: borrowed {m.group(1)} differs from actual time borrow {a.group(1)}")
    return StaResult(params, arrivals, float(m.group(1)), float(mb.group(1)), text, log)


@dataclass
class SpiceResult:
    arrivals: dict[str, float]      # same keys as StaResult.arrivals, L1_Q_* and L2_Q_*
    deck: Path
    raw: dict[str, float] = field(default_factory=dict)


def _ramp_points(edges: list[tuple[float, float]], tran: float, vdd: float) -> str:
    """PWL text for a signal starting at 0 V with (time of 50 % crossing, new level) edges."""
    full = tran / SLEW_SPAN
    pts = [(0.0, 0.0)]
    level = 0.0
    for t, new in sorted(edges):
        a, b = t - full / 2, t + full / 2
        if a <= pts[-1][0]:
            raise BultyError(f"borrow lab: edges closer than a ramp ({full:.3f} ns) at {t} ns")
        pts += [(a, level), (b, new)]
        level = new
    return " ".join(f"{t:.9g}n {v:.6g}" for t, v in pts)


def build_deck(params: dict[str, float], kit: kitmod.Kit, corner: str = kitmod.DEFAULT_CORNER,
               vdd: float = 1.8, temp: float = 25.0) -> tuple[str, dict[str, float]]:
    """The ngspice deck for the lab's settings, and the launch edge time of each measure."""
    p = params
    P = p["period"]
    cycles = 3
    phi1, phi2 = [], []
    for k in range(cycles):
        base = T0 + k * P
        phi1 += [(base + p["phi1_rise"], vdd), (base + p["phi1_fall"], 0.0)]
        phi2 += [(base + p["phi2_rise"], vdd), (base + p["phi2_fall"], 0.0)]
    # d changes d_delay after phi2 opens in cycle 0 (rise) and cycle 1 (fall);
    # L1 launches it at phi1's edge of cycle 1 (rise) and cycle 2 (fall)
    d = [(T0 + p["phi2_rise"] + p["d_delay"], vdd), (T0 + P + p["phi2_rise"] + p["d_delay"], 0.0)]
    launch = {"rise": T0 + P, "fall": T0 + 2 * P}     # phi1's time 0 in those cycles
    measures = []
    for node, name in (("n1", "L1_Q"), ("n2", "L2_Q")):
        for rf in ("rise", "fall"):
            # ngspice folds names to lower case
            measures.append((f"t_{name.lower()}_{rf}", node, rf, launch[rf] + p["phi1_rise"]))
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    corner_name = corner.split("_")[0]
    deck = env.get_template(TEMPLATE).render(
        corner=corner, model_lib=kit.model_lib, model_corner=corner_name, temp=temp, vdd=vdd,
        subckt=kit.subckt("sky130_fd_sc_hd__dlxtp_1").strip(),
        phi1=_ramp_points(phi1, p["clock_tran"], vdd), phi2=_ramp_points(phi2, p["clock_tran"], vdd),
        d=_ramp_points(d, p["input_tran"], vdd),
        load_n1=p["load_n1"], load_q=p["load_q"],
        tstep=0.002, tstop=T0 + cycles * P, tmax=0.02, measures=measures)
    refs = {f"{name}_{rf}": (f"t_{name.lower()}_{rf}", launch[rf])
            for name in ("L1_Q", "L2_Q") for rf in ("rise", "fall")}
    return deck, refs


def run_spice(params: dict[str, float], out_dir: str | os.PathLike, kit: kitmod.Kit | None = None,
              corner: str = kitmod.DEFAULT_CORNER) -> SpiceResult:
    kit = kit or kitmod.load()
    deck, refs = build_deck(params, kit, corner)
    say("bulty borrow", "running ngspice on the lab's deck")
    out = run_ngspice(deck, out_dir, what="sky130_fd_sc_hd__dlxtp_1 borrow_pipe (L1 -> L2 -> L3)",
                      name="borrow_pipe.sp")
    raw = parse_results(out)
    arrivals = {}
    for key, (meas, ref) in refs.items():
        t = raw.get(meas)
        if t is None or t != t:
            raise BultyError(f"ngspice borrow lab: no 50 % crossing for {key} (deck {Path(out_dir) / 'borrow_pipe.sp'})")
        arrivals[key] = t * 1e9 - ref
    return SpiceResult(arrivals, Path(out_dir) / "borrow_pipe.sp", raw)


@dataclass
class BorrowLab:
    sta: StaResult
    spice: SpiceResult

    def error_pct(self, key: str) -> float:
        """(OpenSTA - ngspice) / ngspice arrival, in %, for e.g. ``L2_Q_rise``."""
        s = self.spice.arrivals[key]
        return 100.0 * (self.sta.arrivals[key] - s) / s

    @property
    def spice_borrowed(self) -> float:
        """How long after phi2 opened the rising data reached L2's D, in ngspice."""
        return self.spice.arrivals["L1_Q_rise"] - self.sta.params["phi2_rise"]

    def summary(self) -> str:
        lines = [f"borrow lab: L2 borrows {self.sta.borrowed:.4f} ns in OpenSTA "
                 f"(max {self.sta.max_borrow:.4f}), {self.spice_borrowed:.4f} ns in ngspice",
                 f"{'arrival after phi1 edge':<24}{'OpenSTA':>10}{'ngspice':>10}{'error %':>10}"]
        for key in ("L1_Q_rise", "L1_Q_fall", "L2_Q_rise", "L2_Q_fall"):
            lines.append(f"{key:<24}{self.sta.arrivals[key]:>10.4f}{self.spice.arrivals[key]:>10.4f}"
                         f"{self.error_pct(key):>+10.2f}")
        return "\n".join(lines)


def run(lib: str | os.PathLike, out_dir: str | os.PathLike, kit: kitmod.Kit | None = None,
        overrides: dict[str, float] | None = None) -> BorrowLab:
    """OpenSTA then ngspice on the same lab; results and logs in ``out_dir``."""
    out_dir = Path(out_dir)
    sta = run_sta(lib, out_dir, overrides)
    spice = run_spice(sta.params, out_dir, kit)
    lab = BorrowLab(sta, spice)
    write_atomic(out_dir / "borrow_summary.txt", lab.summary() + "\n")
    return lab
