"""Path decks written directly as SPICE: OpenSTA's timed paths of the two labs against SPICE that
shares no code with bulty.

The borrow lab (three dlxtp_1, ``sta/borrow_lab.tcl``) and the flip-flop lab (two
sdfxtp_1, ``sta/ffpath_lab.tcl``) compare OpenSTA with ngspice decks rendered from
bulty's own templates. The decks here (``borrow_path.sp``, ``ffpath_path.sp``) are
written directly as SPICE, parametrised by a params file this runner writes per run: the
settings OpenSTA printed for the scenario and the Liberty's header, read with the
peer parser liberty-parser. The cell netlist comes from a SPICE file given to the
runner (Magic's extraction written with ``bulty.char.source.Netlist.write``, or the
kit's plain subckt), the models from ``$PDK_ROOT`` at run time (``path_kit.inc``).

The runner runs OpenSTA on the lab's Tcl itself, reads from its report where each
arrival was launched (the borrow lab: a latch's Q edge whose path report shows
"time given to startpoint" was launched where its D was, one without it by its
GATE's opening edge; the flop lab: ff1's clock edge), times the deck's crossing
from the latest such edge before it and judges OpenSTA's arrival from its launch
with ``bulty.gates.path_ok`` (10 %). From bulty it uses only bulty.gates.

Scenarios (each a set of overrides of the Tcl's defaults, passed as BULTY_<NAME>):

* borrow ``borrow``: the defaults, L2 borrows (L2/Q rises D->Q, launched at phi1);
* borrow ``open``: phi1 [0, 1.0), phi2 [1.1, 1.9), d 1.2 ns after phi2: d's edges
  pass the open L1 (D->Q from d's own edge, rising and falling);
* ffpath ``se0`` / ``se1``: se held at 0 (the path into ff2/D) or 1 (into ff2/SCD);
* ffpath ``se0_load``: se at 0 with 0.05 pF on n1, where ff1's CLK->Q rise and fall lie
  far apart (at the Tcl's 0.01 pF they are within 8 % of each other on the extraction).

    python tests/witness/paths.py borrow FILE.lib CELL.sp [--folder DIR]
    python tests/witness/paths.py ffpath FILE.lib CELL.sp [--folder DIR]
"""
from __future__ import annotations

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from bulty import gates

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
STA_DIR = ROOT / "sta"

LABS = {
    "borrow": dict(deck="borrow_path", tcl="borrow_lab.tcl", cell="sky130_fd_sc_hd__dlxtp_1",
                   ports=["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
                   scenarios={"borrow": {}, "open": {"phi1_fall": 1.0, "phi2_rise": 1.1, "d_delay": 1.2}}),
    "ffpath": dict(deck="ffpath_path", tcl="ffpath_lab.tcl", cell="sky130_fd_sc_hd__sdfxtp_1",
                   ports=["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"],
                   scenarios={"se0": {"sce": 0}, "se1": {"sce": 1}, "se0_load": {"sce": 0, "load_n1": 0.05}}),
}
EDGES = ("rise", "fall")
# the borrow pipeline: latch -> (what drives its D, its clock)
PIPE = {"L1": ("d", "phi1"), "L2": ("L1", "phi2"), "L3": ("L2", "phi1")}


@dataclass
class PathCheck:
    lab: str
    scenario: str
    arrival: str            # "L2_Q_rise", "ff2_D_fall"
    source: str             # the launching edge: "phi1", "phi2", "d", "clk"
    through: tuple          # the arcs OpenSTA times on the way
    sta: float              # s from the launching edge
    deck: float             # s from the same edge in the independent deck

    @property
    def error(self) -> float:
        return (self.sta - self.deck) / self.deck if self.deck else math.inf

    @property
    def ok(self) -> bool:
        return math.isfinite(self.deck) and gates.path_ok(self.deck, self.sta)

    def __str__(self) -> str:
        return (f"{self.lab:<7}{self.scenario:<9}{self.arrival:<13}{self.source:<6}"
                f"{self.sta * 1e9:>9.4f}{self.deck * 1e9:>9.4f}{100 * self.error:>+9.2f} %  "
                f"{'ok' if self.ok else 'FAIL'}  {', '.join(self.through)}")


# -- the Liberty's header (liberty-parser) -------------------------------------------------

def _s(x) -> str:
    return str(x.value) if hasattr(x, "value") else str(x).strip('"')


_PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]*)\s*", text)
    if not m or not m.group(2).lower().endswith(base):
        raise ValueError(f"unit {text!r} is not in {base}")
    return (float(m.group(1)) if m.group(1) else 1.0) * _PREFIX[m.group(2)[:-len(base)].lower()]


def header(lib_path: str | os.PathLike) -> dict:
    """vdd, temperature, model section, units and thresholds of the file under test."""
    lib = parse_liberty(Path(lib_path).read_text())
    cond_name = _s(lib["default_operating_conditions"])
    cond = {_s(g.args[0]): g for g in lib.get_groups("operating_conditions")}[cond_name]
    cap = lib["capacitive_load_unit"]
    pct = lambda k: float(lib[k]) / 100.0  # noqa: E731
    return dict(vdd=float(cond["voltage"]), temp=float(cond["temperature"]),
                section=cond_name.split("_")[0].lower(), time_unit=_unit(_s(lib["time_unit"]), "s"),
                cap_unit=float(cap[0]) * _unit(_s(cap[1]), "f"),
                in_r=pct("input_threshold_pct_rise"), in_f=pct("input_threshold_pct_fall"),
                out_r=pct("output_threshold_pct_rise"), out_f=pct("output_threshold_pct_fall"),
                slo_r=pct("slew_lower_threshold_pct_rise"), sup_r=pct("slew_upper_threshold_pct_rise"),
                slo_f=pct("slew_lower_threshold_pct_fall"), sup_f=pct("slew_upper_threshold_pct_fall"),
                derate=float(lib.get("slew_derate_from_library", 1.0)))


# -- OpenSTA ---------------------------------------------------------------------------------

@dataclass
class Sta:
    params: dict
    values: dict
    text: str


def run_sta(lab: str, lib: str | os.PathLike, scenario: str, folder: Path) -> Sta:
    """The lab's Tcl on ``lib`` with the scenario's overrides; its BULTY lines and report."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BULTY_LIB=str(Path(lib).resolve()))
    env.update({f"BULTY_{k.upper()}": repr(v) for k, v in LABS[lab]["scenarios"][scenario].items()})
    r = subprocess.run(["sta", "-no_init", "-exit", str(STA_DIR / LABS[lab]["tcl"])], cwd=folder, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"sta_{lab}_{scenario}.log"
    log.write_text(r.stdout)
    bad = re.findall(r"^\s*(?:warning|error)\b.*$", r.stdout, re.IGNORECASE | re.MULTILINE)
    if r.returncode != 0 or bad or "Startpoint:" not in r.stdout:
        raise RuntimeError(f"OpenSTA on {lib} ({lab} {scenario}): rc {r.returncode} {bad[:3]} (log {log})")
    vals = {k: float(v) for k, v in re.findall(r"^BULTY\s+(\S+)\s+(\S+)\s*$", r.stdout, re.MULTILINE)}
    params = {k[6:]: v for k, v in vals.items() if k.startswith("param_")}
    return Sta(params, {k: v for k, v in vals.items() if not k.startswith("param_")}, r.stdout)


def _num(pattern: str, text: str):
    m = re.search(pattern, text, re.MULTILINE)
    return float(m.group(1)) if m else None


def borrow_launches(sta: Sta) -> dict:
    """Each latch Q edge -> (launching source, ns from it, arcs), from the Tcl's reports
    "== launch X/Q rise ==" (report_checks from X through X/Q, 6 decimals)."""
    out = {}
    for x, (drv, clock) in PIPE.items():
        for e in EDGES:
            head = f"== launch {x}/Q {e} =="
            if head not in sta.text:
                raise RuntimeError(f"OpenSTA's log has no '{head}'")
            block = sta.text.split(head, 1)[1].split("\n== ", 1)[0]
            arrow = "^" if e == "rise" else "v"
            delay = _num(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+{re.escape(arrow)} {x}/Q ", block)
            launched = re.search(r"clock (\S+) \(rise edge\)", block)
            if delay is None or launched is None or launched.group(1) != clock:
                raise RuntimeError(f"{head}: no {arrow} {x}/Q line or not launched by {clock}")
            given = _num(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+time given to startpoint", block)
            if not given:
                out[f"{x}_Q_{e}"] = (clock, delay, (f"{x} GATE->Q",))
            elif drv == "d":
                out[f"{x}_Q_{e}"] = ("d", delay, (f"{x} D->Q",))
            else:
                src, before, arcs = out[f"{drv}_Q_{e}"]
                out[f"{x}_Q_{e}"] = (src, before + delay, arcs + (f"{x} D->Q",))
    return out


# -- the deck ----------------------------------------------------------------------------------

def kit_inc(section: str) -> str:
    """path_kit.inc: the models from $PDK_ROOT and the cell netlist (cell.sp, beside it)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("nokit: $PDK_ROOT is not set")
    models = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.exists():
        raise RuntimeError(f"nokit: {models} is missing")
    return ("* path_kit.inc -- written by paths.py: the models and the cell netlist under test\n"
            f".lib \"{models}\" {section}\n.include \"cell.sp\"\n")


def cell_text(cell_sp: str | os.PathLike, cell: str, ports: list) -> str:
    """The SPICE file's text; its .subckt ``cell`` must have the ports the deck wires, in order."""
    text = Path(cell_sp).read_text()
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise RuntimeError(f"{cell_sp}: no .subckt {cell}")
    got = [w for w in m.group(1).split() if "=" not in w]
    if got != ports:
        raise RuntimeError(f"{cell_sp}: {cell} has ports {got}, the deck wires {ports}")
    return text


def params_text(lab: str, scenario: str, hdr: dict, sta: Sta) -> str:
    p = dict(sta.params)
    lines = [f"* {LABS[lab]['deck']}.params -- written by paths.py: scenario {scenario}",
             "* the Liberty's header: supply (V), temperature (C), units (s, F), thresholds",
             f".param vdd={hdr['vdd']:.12g}", f".temp {hdr['temp']:.12g}",
             f".param time_unit={hdr['time_unit']:.12g} cap_unit={hdr['cap_unit']:.12g}",
             ".param " + " ".join(f"{k}={hdr[k]:.12g}" for k in ("in_r", "in_f", "out_r", "out_f")),
             ".param " + " ".join(f"{k}={hdr[k]:.12g}" for k in ("slo_r", "sup_r", "slo_f", "sup_f", "derate")),
             "* the settings OpenSTA printed, in the Liberty's units (time_unit, cap_unit)"]
    keys = sorted(p)
    lines += [".param " + " ".join(f"{k}={p[k]:.12g}" for k in keys[i:i + 5]) for i in range(0, len(keys), 5)]
    return "\n".join(lines) + "\n"


def run_deck(lab: str, params: str, kit: str, cell: str, folder: Path) -> dict:
    """ngspice on the lab's deck (cached by its text under folder/runs); PATH key -> values (s)."""
    deck = (HERE / f"{LABS[lab]['deck']}.sp").read_text()
    key = hashlib.sha256("\0".join((deck, params, kit, cell)).encode()).hexdigest()[:16]
    d = folder / "runs" / key
    log = d / "ngspice.log"
    if not (d / "done").exists():
        d.mkdir(parents=True, exist_ok=True)
        name = LABS[lab]["deck"]
        (d / f"{name}.sp").write_text(deck)
        (d / f"{name}.params").write_text(params)
        (d / "path_kit.inc").write_text(kit)
        (d / "cell.sp").write_text(cell)
        with open(log, "w") as f:
            rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
        if rc != 0 or "PATH " not in log.read_text(errors="replace"):
            raise RuntimeError(f"ngspice failed on {d / (name + '.sp')} (rc {rc}): see {log}")
        (d / "done").write_text("")
    out = {}
    for k, vs in re.findall(r"^PATH (\S+) (.*)$", log.read_text(errors="replace"), re.MULTILINE):
        out[k] = [float(v) if re.fullmatch(r"[-+0-9.eE]+", v) else math.nan for v in vs.split()]
    return out


def _from(t: float, edges: list) -> float:
    """s from the latest of ``edges`` at or before ``t`` (inf: none, or no crossing)."""
    before = [e for e in edges if math.isfinite(e) and e <= t] if math.isfinite(t) else []
    return t - max(before) if before else math.inf


def run(lab: str, lib: str | os.PathLike, cell_sp: str | os.PathLike, folder: str | os.PathLike) -> list:
    """Every timed arrival of ``lab`` on ``lib``, OpenSTA against the independent deck on the
    netlist in ``cell_sp``."""
    spec, folder = LABS[lab], Path(folder)
    hdr = header(lib)
    cell = cell_text(cell_sp, spec["cell"], spec["ports"])
    kit = kit_inc(hdr["section"])
    tu = hdr["time_unit"]
    checks = []
    for scenario in spec["scenarios"]:
        sta = run_sta(lab, lib, scenario, folder)
        w = run_deck(lab, params_text(lab, scenario, hdr, sta), kit, cell, folder)
        if lab == "borrow":
            for key, (src, delay, arcs) in borrow_launches(sta).items():
                edges = w[f"d_{key.rsplit('_', 1)[1]}"] if src == "d" else w[src]
                checks.append(PathCheck(lab, scenario, key, src, arcs, delay * tu, _from(w[key][0], edges)))
        else:
            pin = "SCD" if int(sta.params["sce"]) else "D"
            for e in EDGES:
                # ideal clock, no wire: the arrival at ff2's pin is ff1's Q, launched at clk's edge at 0
                arr = sta.values[f"arrival_ff2_{pin}_{e}"]
                checks.append(PathCheck(lab, scenario, f"ff2_{pin}_{e}", "clk", ("ff1 CLK->Q",), arr * tu,
                                        _from(w[f"n1_{e}"][0], w["clk"])))
    return checks


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lab", choices=sorted(LABS))
    ap.add_argument("lib", help="the Liberty file under test")
    ap.add_argument("cell_sp", help="a SPICE file holding the cell's .subckt (the netlist the Liberty was made on)")
    ap.add_argument("--folder", default="build/test/paths", help="run folder (default build/test/paths)")
    a = ap.parse_args(argv)
    checks = run(a.lab, a.lib, a.cell_sp, a.folder)
    print(f"{'lab':<7}{'scenario':<9}{'arrival':<13}{'from':<6}{'OpenSTA':>9}{'deck':>9}{'error':>11}"
          f"  (ns from the launching edge; bound {gates.PATH_REL:.0%})")
    print("\n".join(map(str, checks)))
    return 0 if all(c.ok for c in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
