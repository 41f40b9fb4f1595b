"""Witness decks: an independent check of a latch's or a flip-flop's Liberty file with
SPICE written directly (a cell with a latch group: the decks comb, edge, setup, hold, mpw,
pincap, leak; with an ff group: the ff_* decks, see plan_ff).

bulty's playback reuses bulty's own procedures, so a definitional error (a swapped
edge, a wrong criterion, rise for fall) would pass it. This runner shares no code
with bulty's characterisation: it reads the file under test with the peer parser
(liberty-parser), derives every stimulus from what the FILE claims (the edge its
timing_type names, the sense its timing_sense names, the pulse level its
rise/fall_constraint names, its own units, thresholds and derate), runs the
decks beside this file (``*.sp``, parametrised by a small params file
written per run), interpolates the file's tables itself (bilinear, linear beyond
the ends) at off-grid points and judges with bulty.gates' tolerances.

    from witness.witness import run        # with tests/ on sys.path
    checks = run("samples/x.lib", Path("build/test/witness"), jobs=2,
                 netlist="cell.spice", report="x.report.json")
    print("\\n".join(map(str, checks)))

or alone:    python tests/witness/witness.py FILE.lib [--netlist SPICE] [--report JSON]
             [--folder DIR] [--jobs N]
             python tests/witness/witness.py --example-include DIR   (a folder to run the decks alone)

The cell's netlist: the kit's plain subckt, or (``netlist``) the .subckt of the cell in a
SPICE file (e.g. Magic's extraction with parasitic C the file was made on). Leakage: the
file's leakage_power groups and cell_leakage_power; a file without them is checked against
the leakage of a bulty report (``report``, its "leakage" key); with neither, leakage is not
claimed and not checked (said on stderr).

A measurement the cell does not produce (no Q edge in the claimed direction, no
passing offset in the whole window) is a value of +-inf: outside any tolerance.
ngspice runs are cached by their text (deck + params + kit.inc) under
``folder/runs/<hash>``: a sabotaged copy whose claims stimulate the same way reuses
the good file's runs.
"""
from __future__ import annotations

import argparse
import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np
from liberty.parser import parse_liberty

from bulty import gates

HERE = Path(__file__).resolve().parent

# -- fixed choices of the method (not claims of the file) ---------------------------
RES = gates.RESOLUTION            # bisections stop at 1 ps
XWIN = 2048 * RES                 # setup/hold: x in [-2.048, +2.048] ns, halved to 1 ps
XEARLY = 3e-9                     # setup's reference: D 3 ns before the edge
WWIN = 2048 * RES                 # min_pulse_width: w in [wmin, wmin + 2.048 ns]
PUSHOUT = gates.PUSHOUT           # when a constraint group names no violation_delay_degrade_pct

INF = math.inf


# -- the file ------------------------------------------------------------------------

def _s(x) -> str:
    """A liberty-parser value as text (strings lose their quotes)."""
    if hasattr(x, "value"):
        return str(x.value)
    return str(x).strip('"')


_PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _unit(text: str, base: str) -> float:
    """'1ns' with base 's' -> 1e-9; '1nW' with 'W' -> 1e-9; 'pf' with 'f' -> 1e-12."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]*)\s*", text)
    if not m or not m.group(2).lower().endswith(base.lower()):
        raise ValueError(f"unit {text!r} is not in {base}")
    num = float(m.group(1)) if m.group(1) else 1.0
    prefix = m.group(2)[: -len(base)]
    if prefix not in _PREFIX:
        prefix = prefix.lower()
    return num * _PREFIX[prefix]


@dataclass
class Header:
    vdd: float
    temp: float
    section: str          # the model section, from default_operating_conditions
    time: float           # s per time_unit
    cap: float            # F per capacitive_load_unit
    power: float          # W per leakage_power_unit
    in_r: float
    in_f: float
    out_r: float
    out_f: float
    slo_r: float
    sup_r: float
    slo_f: float
    sup_f: float
    derate: float

    def spice(self) -> str:
        """The header as .param lines of a params file."""
        return ("* the file's header: supply (V), temperature (C), input and output thresholds,\n"
                "* slew thresholds (fractions of vdd) and slew_derate_from_library\n"
                f".param vdd={self.vdd:.12g}\n.temp {self.temp:.12g}\n"
                f".param in_r={self.in_r:.12g} in_f={self.in_f:.12g} "
                f"out_r={self.out_r:.12g} out_f={self.out_f:.12g}\n"
                f".param slo_r={self.slo_r:.12g} sup_r={self.sup_r:.12g} "
                f"slo_f={self.slo_f:.12g} sup_f={self.sup_f:.12g} derate={self.derate:.12g}\n")


def _header(lib) -> Header:
    cond_name = _s(lib["default_operating_conditions"])
    conds = {_s(g.args[0]): g for g in lib.get_groups("operating_conditions")}
    cond = conds.get(cond_name)
    vdd = float(cond["voltage"]) if cond is not None else float(lib["nom_voltage"])
    temp = float(cond["temperature"]) if cond is not None else float(lib["nom_temperature"])
    cap = lib["capacitive_load_unit"]
    pct = lambda k: float(lib[k]) / 100.0   # noqa: E731
    return Header(
        vdd=vdd, temp=temp, section=cond_name.split("_")[0].lower(),
        time=_unit(_s(lib["time_unit"]), "s"),
        cap=float(cap[0]) * _unit(_s(cap[1]), "f"),
        power=_unit(_s(lib["leakage_power_unit"]), "W"),
        in_r=pct("input_threshold_pct_rise"), in_f=pct("input_threshold_pct_fall"),
        out_r=pct("output_threshold_pct_rise"), out_f=pct("output_threshold_pct_fall"),
        slo_r=pct("slew_lower_threshold_pct_rise"), sup_r=pct("slew_upper_threshold_pct_rise"),
        slo_f=pct("slew_lower_threshold_pct_fall"), sup_f=pct("slew_upper_threshold_pct_fall"),
        derate=float(lib.get("slew_derate_from_library", 1.0)))


@dataclass
class Cell:
    name: str
    group: object
    data: str             # the latch's data_in pin  -> deck node d
    enable: str           # the latch's enable pin   -> deck node gate
    enable_high: bool     # enable "GATE": transparent while high; "!GATE": while low
    out: str              # the output pin           -> deck node q
    qinv: bool            # Q is the latch's inverted variable
    inputs: list
    pg: dict              # deck node -> pg_pin name
    min_load: float       # F: the smallest load of the cell's delay tables


def _cell_group(lib, name: str | None):
    """The cell group ``name`` (default: the file's only cell)."""
    cells = lib.get_groups("cell")
    if name:
        g = next((c for c in cells if _s(c.args[0]) == name), None)
    else:
        g = cells[0] if len(cells) == 1 else None
    if g is None:
        raise ValueError(f"no single cell {name or ''} in the file")
    return g


def _min_load(lib, hdr: Header, g) -> float:
    """F: the smallest load of the cell's delay tables."""
    loads = []
    for p in g.get_groups("pin"):
        for t in p.get_groups("timing"):
            for tab in t.groups:
                if tab.group_name in ("cell_rise", "cell_fall"):
                    for var, axis in _axes(lib, tab):
                        if var == "total_output_net_capacitance":
                            loads.extend(axis)
    if not loads:
        raise ValueError(f"{_s(g.args[0])}: no delay table gives a load axis")
    return min(loads) * hdr.cap


def _pins(g, iq: str, iqn: str, kind: str) -> tuple[str, bool, list]:
    """The output pin that shows the storage (``iq`` or ``!iqn``: Q; ``iqn`` or ``!iq``: Q
    inverted), whether it is inverted, and the input pins, of cell group ``g``."""
    out, qinv, inputs = None, False, []
    for p in g.get_groups("pin"):
        pname, direction = _s(p.args[0]), _s(p.get("direction", ""))
        if direction == "input":
            inputs.append(pname)
        elif direction == "output":
            fn = _s(p.get("function", "")).replace(" ", "")
            if fn in (iq, f"!{iqn}"):
                out, qinv = pname, False
            elif fn in (iqn, f"!{iq}"):
                out, qinv = pname, True
    if out is None:
        raise ValueError(f"{_s(g.args[0])}: no output pin follows the {kind}")
    return out, qinv, inputs


def _cell(lib, hdr: Header, name: str | None) -> Cell:
    g = _cell_group(lib, name)
    latch = g.get_groups("latch")
    if len(latch) != 1:
        raise ValueError(f"{_s(g.args[0])}: the witness decks are for a latch (one latch group)")
    latch = latch[0]
    iq, iqn = (_s(a) for a in latch.args[:2])
    data = _s(latch["data_in"])
    en = _s(latch["enable"]).replace(" ", "")
    enable_high = not en.startswith("!")
    enable = en.lstrip("!")
    out, qinv, inputs = _pins(g, iq, iqn, "latch")
    roles = {"primary_power": "vpwr", "primary_ground": "vgnd", "nwell": "vpb", "pwell": "vnb"}
    pg = {}
    for p in g.get_groups("pg_pin"):
        role = roles.get(_s(p.get("pg_type", "")))
        if role:
            pg[role] = _s(p.args[0])
    return Cell(_s(g.args[0]), g, data, enable, enable_high, out, qinv, inputs, pg,
                _min_load(lib, hdr, g))


def _axes(lib, tab) -> list:
    """[(variable, axis values in the file's units), ...] of a table, variables from
    the lu_table_template the table names, axes from the table (else the template)."""
    tname = _s(tab.args[0]) if tab.args else None
    tmpl = None
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.get_groups(kind):
            if _s(t.args[0]) == tname:
                tmpl = t
    out = []
    for k in (1, 2, 3):
        var = tmpl.get(f"variable_{k}") if tmpl is not None else None
        if var is None:
            break
        src = tab if f"index_{k}" in tab else tmpl
        out.append((_s(var), [float(x) for x in np.asarray(src.get_array(f"index_{k}")).ravel()]))
    return out


def _values(tab, shape) -> np.ndarray:
    return np.asarray(tab.get_array("values"), float).reshape(shape)


# -- interpolation (as OpenSTA: bilinear, linear extrapolation beyond the ends) ---------

def _weights(axis, x):
    a = np.asarray(axis, float)
    if a.size == 1:
        return 0, 0.0
    i = int(np.clip(np.searchsorted(a, x) - 1, 0, a.size - 2))
    return i, (x - a[i]) / (a[i + 1] - a[i])


def lookup(axes: list, values: np.ndarray, point: dict) -> float:
    """The table's value at ``point`` ({variable: value}, file units)."""
    if len(axes) == 0:
        return float(values)
    if len(axes) == 1:
        (v1, a1), = axes
        i, t = _weights(a1, point[v1])
        y = values.ravel()
        return float(y[i] if len(a1) == 1 else y[i] + t * (y[i + 1] - y[i]))
    (v1, a1), (v2, a2) = axes
    i, t = _weights(a1, point[v1])
    j, u = _weights(a2, point[v2])
    z = values.reshape(len(a1), len(a2))
    i1 = i + 1 if len(a1) > 1 else i
    j1 = j + 1 if len(a2) > 1 else j
    return float((1 - t) * (1 - u) * z[i, j] + t * (1 - u) * z[i1, j]
                 + (1 - t) * u * z[i, j1] + t * u * z[i1, j1])


def _mids(axis) -> list:
    a = list(axis)
    geo = all(x > 0 for x in a)
    return [math.sqrt(a[k] * a[k + 1]) if geo else 0.5 * (a[k] + a[k + 1]) for k in range(len(a) - 1)]


def offgrid_points(axes: list) -> list:
    """Points off the table's grid: geometric midpoints of interior intervals (all
    intervals of an axis with fewer than three): for two axes (first, middle),
    (middle, first), (last, last) of the interior midpoints; for one axis up to three."""
    mids = []
    for _, a in axes:
        m = _mids(a)
        mids.append(m[1:-1] if len(m) >= 3 else m)
    if len(axes) == 1:
        m = mids[0]
        pick = m if len(m) <= 3 else [m[0], m[len(m) // 2], m[-1]]
        return [{axes[0][0]: x} for x in pick]
    if len(axes) == 2:
        a, b = mids
        pts = [(a[0], b[len(b) // 2]), (a[len(a) // 2], b[0]), (a[-1], b[-1])]
        out = []
        for x, y in pts:
            p = {axes[0][0]: x, axes[1][0]: y}
            if p not in out:
                out.append(p)
        return out
    raise ValueError("tables of more than two axes are not witnessed")


# -- checks ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    entry: str            # "D->Q combinational", "GATE->D setup_falling", "pin D", "leakage"
    table: str            # "cell_rise", "rise_constraint", "rise_capacitance", "leakage_power[D&!GATE&Q]"
    point: tuple          # ((variable, value), ...) in the file's units
    witness: float        # the decks' value, file units (+-inf: the cell does not produce it)
    file: float           # the file's value there, file units
    tol: float            # the tolerance, file units
    ok: bool
    unit: str = ""
    cases: tuple = ()     # the witness's value per case (file units), where it takes the worse of several
    source: str = ""      # where the claim comes from, when not the file ("report": a bulty report)

    def __str__(self) -> str:
        at = ", ".join(f"{k}={v:.6g}" for k, v in self.point)
        w = _shown(self.witness)
        if self.cases:
            w += " (the worse of " + ", ".join(f"{x:.6g}" for x in self.cases) + ")"
        claim = "report" if self.source == "report" else "file"
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.entry} {self.table}"
                f"{' at ' + at if at else ''}: witness {w} {claim} {self.file:.6g} "
                f"(|diff| {abs(self.file - self.witness):.3g}, tolerance {self.tol:.3g} {self.unit})")


def _shown(w: float) -> str:
    if math.isfinite(w):
        return f"{w:.6g}"
    if w > 0:
        return "inf (not produced: no such edge, or no passing value in the window)"
    return "-inf (every value in the window passes)"


def _judge(kind: str, w_si: float, f_si: float) -> tuple[bool, float]:
    """(ok, tolerance in SI) by the project's gates; a non-finite witness never passes."""
    fin = math.isfinite(w_si)
    if kind == "delay":
        return fin and gates.delay_ok(w_si, f_si), (gates.delay_tolerance(w_si) if fin else gates.DELAY_ABS)
    if kind == "constraint":
        return fin and gates.constraint_ok(w_si, f_si), gates.CONSTRAINT_ABS
    if kind == "pulse":
        return fin and gates.pulse_ok(w_si, f_si), gates.PULSE_ABS
    if kind == "cap":
        return fin and gates.cap_ok(w_si, f_si), (gates.CAP_REL * abs(w_si) if fin else 0.0)
    if kind == "leak":
        return fin and gates.leakage_ok(w_si, f_si), (gates.LEAKAGE_REL * abs(w_si) if fin else 0.0)
    raise ValueError(kind)


def _check(entry, table, point, kind, w_si, f_file, scale, unit, cases=(), source="") -> Check:
    ok, tol = _judge(kind, w_si, f_file * scale)
    return Check(entry, table, tuple((k, float(v)) for k, v in point.items()),
                 w_si / scale, f_file, tol / scale, ok, unit, tuple(x / scale for x in cases), source)


def worse(values: list, n: int) -> float:
    """The worse (larger) of a point's ``n`` values (cases of a sensitization, captures of
    a new 1 and a new 0): a setup, hold or pulse width must hold for all of them. A value
    missing (fewer than ``n``) is +inf: not produced."""
    return max(values) if len(values) == n else INF


# -- runs --------------------------------------------------------------------------------

@dataclass
class Task:
    deck: str                               # "comb", ...
    params: str                             # the params file's text
    collect: Callable[[list], list]         # WITNESS records -> checks
    kit: str = ""
    records: list = field(default_factory=list)
    kit_name: str = "kit.inc"              # the file name the deck .includes the kit as
    files: tuple = ()                      # ((name, text), ...): more files the kit .includes

    def text(self) -> str:
        return (HERE / f"{self.deck}.sp").read_text()

    def key(self) -> str:
        h = hashlib.sha256()
        for part in (self.deck, self.text(), self.params, self.kit, *(x for f in self.files for x in f)):
            h.update(part.encode())
            h.update(b"\0")
        return h.hexdigest()[:20]


def _parse(log: str) -> list:
    out = []
    for line in re.split(r"[\r\n]+", log):
        k = line.find("WITNESS ")
        if k < 0:
            continue
        rec = {}
        for kv in line[k + len("WITNESS "):].split():
            if "=" in kv:
                a, b = kv.split("=", 1)
                rec[a] = b.strip('"')
        out.append(rec)
    return out


def _num(s: str | None) -> float:
    """A printed value; 'none' (not produced, or no record) and 'above' (even the latest
    offset of the window fails) are +inf, 'below' (even the earliest passes) -inf."""
    if s in (None, "", "none", "above"):
        return INF
    if s == "below":
        return -INF
    return float(s)


def _execute(tasks: list, folder: Path, jobs: int) -> None:
    runs = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    def one(task: Task) -> None:
        d = runs / task.key()
        log = d / "ngspice.log"
        if not (d / "done").exists():
            d.mkdir(parents=True, exist_ok=True)
            (d / f"{task.deck}.sp").write_text(task.text())
            (d / f"{task.deck}.params").write_text(task.params)
            (d / task.kit_name).write_text(task.kit)
            for name, text in task.files:
                (d / name).write_text(text)
            env = dict(os.environ, OMP_NUM_THREADS="1")
            with open(log, "w") as f:
                rc = subprocess.run(["ngspice", "-b", f"{task.deck}.sp"], cwd=d, stdout=f,
                                    stderr=subprocess.STDOUT, env=env).returncode
            text = log.read_text(errors="replace")
            if rc != 0 or "WITNESS" not in text:
                raise RuntimeError(f"ngspice failed on {d / (task.deck + '.sp')} (rc {rc}): see {log}")
            (d / "done").write_text("")
        task.records = _parse(log.read_text(errors="replace"))

    uniq = {}
    for t in tasks:
        uniq.setdefault(t.key(), []).append(t)
    firsts = [v[0] for v in uniq.values()]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(firsts)))) as pool:
        list(pool.map(one, firsts))
    for v in uniq.values():
        for t in v[1:]:
            t.records = v[0].records


# -- the kit --------------------------------------------------------------------------

NETLIST_NAME = "cell.spice"       # a given netlist's copy beside the decks in a run folder


def kit_inc(cell: Cell, hdr: Header, netlist=None) -> tuple:
    """kit.inc: the models (the file's process corner), the cell's netlist (the kit's, or
    the SPICE file ``netlist``) and a wrapper ``dut`` with the decks' node names, mapped by
    name onto the netlist's ports. (text, files): ``files`` the netlist's copy to write
    beside it, if any."""
    node = {cell.data: "d", cell.enable: "gate", cell.out: "q"}
    node.update({pin: role for role, pin in cell.pg.items()})
    return _kit_text("kit.inc", cell.name, hdr, node, "d gate q vpwr vpb vgnd vnb", netlist)


def _subckt_ports(lines: list, name: str) -> list | None:
    """The ports of ``.subckt name`` in SPICE ``lines`` (with its '+' continuation lines;
    SPICE is case-insensitive: so is the match), None when there is no such subckt."""
    for k, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == name.lower():
            ports = w[2:]
            j = k + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return [p for p in ports if "=" not in p]      # name=value: a parameter, no port
    return None


def _kit_text(fname: str, name: str, hdr: Header, node: dict, wrapper: str, netlist=None) -> tuple:
    """The text of ``fname``: the models, the cell's netlist and the subckt ``dut`` with
    the ports ``wrapper`` (the decks' node names); ``node``: the cell's port -> deck node.
    A deck node no port maps to stays unconnected inside ``dut``. The netlist: the kit's
    (included where it is), or ``netlist``, a SPICE file holding ``.subckt name`` with the
    kit's ports (copied beside the decks as cell.spice). (text, files to write beside it)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("nokit: $PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    family = name.split("__")[0]
    kit_netlist = kit / "libs.ref" / family / "spice" / f"{family}.spice"
    models = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    for f in (kit_netlist, models):
        if not f.exists():
            raise RuntimeError(f"nokit: {f} is missing")
    kit_ports = _subckt_ports(kit_netlist.read_text(errors="replace").splitlines(), name)
    if kit_ports is None:
        raise RuntimeError(f"nokit: no .subckt {name} in {kit_netlist}")
    if netlist is None:
        ports, files = kit_ports, ()
        what, include, order = "the kit's netlist", str(kit_netlist), "the kit's port order"
    else:
        text = Path(netlist).read_text(errors="replace")
        lines = text.splitlines()
        ports = _subckt_ports(lines, name)
        if ports is None:
            raise ValueError(f"{netlist}: no .subckt {name}")
        if sorted(ports) != sorted(kit_ports):
            raise ValueError(f"{netlist}: .subckt {name} has the ports {ports}, the kit's has {kit_ports}")
        for line in lines:
            w = line.split()
            if w and w[0].lower() in (".include", ".inc", ".lib", ".end"):
                raise ValueError(f"{netlist}: {line.strip()!r}: the netlist must hold its subckts only "
                                 f"(the witness copies it beside the decks, after the models)")
        files = ((NETLIST_NAME, text),)
        what, include = "the cell's netlist given to the witness", NETLIST_NAME
        order = "the netlist's port order"
    missing = [p for p in ports if p not in node]
    if missing:
        raise ValueError(f"{name}: ports {missing} have no role in the decks")
    return (f"* {fname} -- written by witness.py: the models, {what}, the cell as dut\n"
            f".lib \"{models}\" {hdr.section}\n"
            f".include \"{include}\"\n"
            f"* {order}: {' '.join(ports)}\n"
            f".subckt dut {wrapper}\n"
            f"x0 {' '.join(node[p] for p in ports)} {name}\n"
            f".ends dut\n"), files


# -- planning: one task per deck and claim ----------------------------------------------

def _list(name: str, xs) -> str:
    return f"set {name} = ( " + " ".join(f"{x:.9g}" for x in xs) + " )\n"


def _params(deck: str, what: str, hdr: Header, body: str, lists: str) -> str:
    # what the file claims, not the file's name: a copy claiming the same shares the run
    return (f"* {deck}.params -- written by witness.py: {what}\n" + hdr.spice() + body
            + ".control\n" + lists + ".endc\n")


@dataclass
class Entry:
    """A timing group (or cell-level entry) of the file with its tables."""
    name: str
    group: object
    tables: list          # [(table name, axes, values)]


def _timing_entries(lib, cell: Cell) -> list:
    out = []
    for p in cell.group.get_groups("pin"):
        pname = _s(p.args[0])
        for t in p.get_groups("timing"):
            rel = _s(t.get("related_pin", ""))
            ttype = _s(t.get("timing_type", "combinational"))
            tabs = []
            for tab in t.groups:
                axes = _axes(lib, tab)
                shape = tuple(len(a) for _, a in axes) or (1,)
                tabs.append((tab.group_name, axes, _values(tab, shape)))
            out.append((pname, rel, ttype, t, Entry(f"{rel}->{pname} {ttype}", t, tabs)))
    return out


def _points(tables) -> list:
    pts = []
    for _, axes, _ in tables:
        for p in offgrid_points(axes):
            if p not in pts:
                pts.append(p)
    return pts


def _delay_task(deck: str, label: str, entry, claim: str, hdr: Header, kit: str, tu: str,
                kit_name: str = "kit.inc") -> Task:
    """A delay deck's task: the claim's .param lines, then the off-grid (slew, load) points."""
    T, C = hdr.time, hdr.cap
    pts = _points(entry.tables)
    slews = [p["input_net_transition"] * T for p in pts]
    loads = [p["total_output_net_capacitance"] * C for p in pts]
    body = (claim + "* points: input_net_transition (s) and load (F), one pair per point\n"
            f".param slew={slews[0]:.9g} cload={loads[0]:.9g}\n")
    params = _params(deck, label, hdr, body, _list("slews", slews) + _list("loads", loads))
    return Task(deck, params, _delay_collect(entry, pts, T, tu), kit, kit_name=kit_name)


def _say(text: str) -> None:
    print(f"witness: {text}", file=sys.stderr)


def _leak_claims(lib, g, report) -> tuple:
    """The leakage the cell group ``g`` is claimed to draw: ([(when, value), ...], the
    cell_leakage_power or None, the source: "" the file, "report" a bulty report), values
    in the file's leakage_power_unit. The file's leakage_power groups and
    cell_leakage_power when it has any; else those of ``report`` (a bulty report JSON:
    "leakage": {"leakage": {when: value}, "cell_leakage_power": value}, in the library's
    leakage_power_unit), which must be of the same cell and corner; with neither, no
    claims (said on stderr)."""
    states = [(_s(x["when"]), float(x["value"])) for x in g.get_groups("leakage_power") if "when" in x]
    total = g.get("cell_leakage_power")
    if states or total is not None:
        if report is not None:
            _say(f"leakage: the file claims it; the report {Path(report).name} is not read for it")
        return states, (None if total is None else float(total)), ""
    if report is None:
        _say("leakage: not claimed (no leakage groups in the file, no report given): not checked")
        return [], None, ""
    rep = json.loads(Path(report).read_text())
    name, corner = _s(g.args[0]), _s(lib["default_operating_conditions"])
    if rep.get("cell") != name or rep.get("corner") != corner:
        raise ValueError(f"{report}: a report of {rep.get('cell')!r} at {rep.get('corner')!r}, "
                         f"the file is {name} at {corner}")
    leak = rep.get("leakage")
    per = leak.get("leakage") if isinstance(leak, dict) else None
    if not isinstance(per, dict) or not per or "cell_leakage_power" not in leak:
        raise ValueError(f"{report}: no leakage per state and cell_leakage_power "
                         f"(\"leakage\": {{\"leakage\": {{when: value}}, \"cell_leakage_power\": value}})")
    return [(str(w), float(v)) for w, v in per.items()], float(leak["cell_leakage_power"]), "report"


def plan(path: str | os.PathLike, cell_name: str | None = None, entries=None, netlist=None,
         report=None) -> list:
    """The tasks that witness the file: each with its deck, params and how its records
    become checks. ``entries``: a subset of {"combinational", "edge", "setup", "hold",
    "min_pulse_width", "capacitance", "leakage"} (default all the file has); ``netlist``:
    a SPICE file holding the cell's .subckt (default the kit's); ``report``: a bulty
    report whose leakage is checked when the file claims none."""
    path = Path(path)
    lib = parse_liberty(path.read_text())
    hdr = _header(lib)
    if _cell_group(lib, cell_name).get_groups("ff"):
        return plan_ff(lib, hdr, _cell_group(lib, cell_name), entries, netlist, report)
    if is_clock_gate(_cell_group(lib, cell_name)):
        return plan_icg(lib, hdr, _cell_group(lib, cell_name), entries, netlist, report)
    cell = _cell(lib, hdr, cell_name)
    kit, files = kit_inc(cell, hdr, netlist)
    want = set(entries) if entries else None
    T, C = hdr.time, hdr.cap
    tu = _s(lib["time_unit"]).lstrip("0123456789.")
    cu = _s(lib["capacitive_load_unit"][1])
    pu = _s(lib["leakage_power_unit"]).lstrip("0123456789.")
    vdd = hdr.vdd
    tasks = []

    def lvl(high: bool) -> float:
        return vdd if high else 0.0

    def delay_task(deck: str, label: str, entry, claim: str) -> Task:
        return _delay_task(deck, label, entry, claim, hdr, kit, tu)

    for pname, rel, ttype, tg, entry in _timing_entries(lib, cell):
        tabs = entry.tables
        # -- combinational: the data pin -> the output, latch transparent ------------
        if ttype == "combinational" and (want is None or "combinational" in want):
            sense = _s(tg.get("timing_sense", ""))
            if pname != cell.out or rel != cell.data or sense not in ("positive_unate", "negative_unate"):
                raise ValueError(f"{entry.name} ({sense}): not a data->output arc the comb deck knows")
            s = 1 if sense == "positive_unate" else -1
            tasks.append(delay_task("comb", f"{entry.name}, {sense}", entry,
                                    f"* the enable held at its active level; the claimed sense "
                                    f"(1: D rises to make Q rise)\n"
                                    f".param en_on={lvl(cell.enable_high):.12g} sense={s}\n"))
        # -- edge: the enable pin's claimed edge -> the output -------------------------
        elif ttype in ("rising_edge", "falling_edge") and (want is None or "edge" in want):
            if pname != cell.out or rel != cell.enable:
                raise ValueError(f"{entry.name}: not an enable->output arc the edge deck knows")
            post = ttype == "rising_edge"
            tasks.append(delay_task("edge", entry.name, entry,
                                    f"* gate's level before and after the claimed edge ({ttype})\n"
                                    f".param g_pre={lvl(not post):.12g} g_post={lvl(post):.12g}\n"))
        # -- setup / hold of the data pin against the enable pin's claimed edge --------
        elif ttype.split("_")[0] in ("setup", "hold") and len(ttype.split("_")) == 2 \
                and (want is None or ttype.split("_")[0] in want):
            kind, edge = ttype.split("_")
            if pname != cell.data or rel != cell.enable or edge not in ("rising", "falling"):
                raise ValueError(f"{entry.name}: not a data-against-enable constraint the decks know")
            post = edge == "rising"
            pushout = float(tg.get("violation_delay_degrade_pct", 100 * PUSHOUT)) / 100
            for tname, axes, values in tabs:
                if tname not in ("rise_constraint", "fall_constraint"):
                    continue
                d_new = tname == "rise_constraint"
                q_new = d_new != cell.qinv
                pts = offgrid_points(axes)
                rs = [p["related_pin_transition"] * T for p in pts]
                cs = [p.get("constrained_pin_transition", p["related_pin_transition"]) * T for p in pts]
                body = (f"* gate's level before and after the claimed edge ({edge}); D's old and new\n"
                        f"* levels ({tname}) and Q's (Q follows D through the latch)\n"
                        f".param g_pre={lvl(not post):.12g} g_post={lvl(post):.12g}\n"
                        f".param d_old={lvl(not d_new):.12g} d_new={lvl(d_new):.12g} "
                        f"q_old={lvl(not q_new):.12g} q_new={lvl(q_new):.12g}\n"
                        f"* the smallest load of the delay tables (F); the window of x and its resolution\n"
                        f".param cload={cell.min_load:.9g}\n"
                        f".param xlo={-XWIN:.9g} xhi={XWIN:.9g} xres={RES:.9g}"
                        + (f" xearly={XEARLY:.9g} pushout={pushout:.9g}\n" if kind == "setup" else "\n")
                        + "* points: related_pin_transition, constrained_pin_transition (s)\n"
                        + f".param rslew={rs[0]:.9g} cslew={cs[0]:.9g} x=0\n")
                params = _params(kind, f"{entry.name} {tname}", hdr, body,
                                 _list("rslews", rs) + _list("cslews", cs))
                tasks.append(Task(kind, params, _constraint_collect(entry, tname, axes, values, pts,
                                                                    kind, T, tu), kit))
        # -- min_pulse_width of the enable pin ------------------------------------------
        elif ttype == "min_pulse_width" and (want is None or "min_pulse_width" in want):
            if pname != cell.enable:
                raise ValueError(f"{entry.name}: the mpw deck pulses the latch's enable pin only")
            for tname, axes, values in tabs:
                if tname not in ("rise_constraint", "fall_constraint"):
                    continue
                high = tname == "rise_constraint"
                pts = offgrid_points(axes)
                slews = [p["related_pin_transition"] * T for p in pts]
                body = (f"* gate's level outside and inside the pulse ({tname}); Q inverted or not\n"
                        f".param p_base={lvl(not high):.12g} p_top={lvl(high):.12g} "
                        f"qinv={int(cell.qinv)}\n"
                        f"* the smallest load of the delay tables (F); the window of w and its resolution\n"
                        f".param cload={cell.min_load:.9g}\n"
                        f".param wwin={WWIN:.9g} wres={RES:.9g}\n"
                        f"* points: related_pin_transition (s)\n"
                        f".param slew={slews[0]:.9g} dnew={vdd:.12g} wx=0\n")
                params = _params("mpw", f"{entry.name} {tname}", hdr, body, _list("slews", slews))
                tasks.append(Task("mpw", params, _mpw_collect(entry, tname, axes, values, pts, T, tu), kit))

    # -- pin capacitance -----------------------------------------------------------------
    if want is None or "capacitance" in want:
        pins = [p for p in cell.group.get_groups("pin") if _s(p.args[0]) in cell.inputs
                and any(k in p for k in ("capacitance", "rise_capacitance", "fall_capacitance"))]
        if pins:
            if set(cell.inputs) - {cell.data, cell.enable}:
                raise ValueError(f"{cell.name}: inputs beyond data and enable: the pincap deck has two")
            body = f"* the smallest load of the delay tables (F)\n.param cload={cell.min_load:.9g}\n"
            params = (f"* pincap.params -- written by witness.py: pins {cell.data}, {cell.enable}\n"
                      + hdr.spice() + body)
            tasks.append(Task("pincap", params, _cap_collect(cell, pins, C, cu), kit))

    # -- leakage ---------------------------------------------------------------------------
    if want is None or "leakage" in want:
        states, total, source = _leak_claims(lib, cell.group, report)
        if states or total is not None:
            whens = [w for w, _ in states] or _all_states(cell)
            st = [_state(w, cell) for w in whens]
            g_on = lvl(cell.enable_high)
            dsets = [lvl(q != cell.qinv) for _, _, q in st]
            gfins = [lvl(g) for _, g, _ in st]
            dfins = [lvl(d) for d, _, _ in st]
            body = (f"* the enable's transparent level; per state: D while gate is at g_on (sets Q),\n"
                    f"* then gate's and D's levels in the state\n"
                    f".param g_on={g_on:.12g} cload={cell.min_load:.9g}\n"
                    f".param d_set={dsets[0]:.12g} g_fin={gfins[0]:.12g} d_fin={dfins[0]:.12g}\n")
            lists = _list("dsets", dsets) + _list("gfins", gfins) + _list("dfins", dfins)
            params = _params("leak", "leakage states " + "  ".join(whens), hdr, body, lists)
            tasks.append(Task("leak", params,
                              _leak_collect(cell, whens, st, states, total, hdr.power, pu, vdd, source),
                              kit))
    for t in tasks:
        t.files = files
    return tasks


# -- collectors: WITNESS records -> checks -------------------------------------------------

def _delay_collect(entry: Entry, pts: list, T: float, tu: str):
    def collect(records: list) -> list:
        by = {int(r["point"]): r for r in records}
        out = []
        for tname, axes, values in entry.tables:
            if tname not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                continue
            for p in offgrid_points(axes):
                rec = by.get(pts.index(p) + 1, {})
                out.append(_check(entry.name, tname, p, "delay", _num(rec.get(tname)),
                                  lookup(axes, values, p), T, tu))
        return out
    return collect


def _constraint_collect(entry: Entry, tname, axes, values, pts, kind, T, tu):
    def collect(records: list) -> list:
        by = {int(r["point"]): r for r in records}
        out = []
        for k, p in enumerate(pts):
            w = _num(by.get(k + 1, {}).get(kind))
            out.append(_check(entry.name, tname, p, "constraint", w, lookup(axes, values, p), T, tu))
        return out
    return collect


def _mpw_collect(entry: Entry, tname, axes, values, pts, T, tu):
    def collect(records: list) -> list:
        out = []
        for k, p in enumerate(pts):
            ws = [_num(r.get("width")) for r in records if int(r["point"]) == k + 1]
            w = worse(ws, 2)                          # the worse of the two data values
            out.append(_check(entry.name, tname, p, "pulse", w, lookup(axes, values, p), T, tu, cases=ws))
        return out
    return collect


def _cap_collect(cell: Cell, pins, C, cu):
    node = {cell.data: "d", cell.enable: "gate"}

    def collect(records: list) -> list:
        by = {r["pin"]: r for r in records}
        out = []
        for p in pins:
            name = _s(p.args[0])
            rec = by.get(node[name], {})
            w = {"rise_capacitance": _num(rec.get("rise_capacitance")),
                 "fall_capacitance": _num(rec.get("fall_capacitance"))}
            w["capacitance"] = 0.5 * (w["rise_capacitance"] + w["fall_capacitance"])
            for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
                if attr in p:
                    out.append(_check(f"pin {name}", attr, {}, "cap", w[attr], float(p[attr]), C, cu))
        return out
    return collect


def _all_states(cell: Cell) -> list:
    """Every state of data, enable and output the latch can hold (output = data when open)."""
    out = []
    for d in (1, 0):
        for g in (1, 0):
            for q in (1, 0):
                opened = g == int(cell.enable_high)
                if opened and q != (d ^ int(cell.qinv)):
                    continue
                lit = lambda n, v: n if v else "!" + n    # noqa: E731
                out.append("&".join((lit(cell.data, d), lit(cell.enable, g), lit(cell.out, q))))
    return out


def _state(when: str, cell: Cell) -> tuple:
    """(D, GATE, Q) levels (0/1) of a ``when`` conjunction such as "D&!GATE&Q"."""
    lits = [x for x in re.split(r"[&*\s]+", when.strip()) if x]
    val = {}
    for x in lits:
        neg = x.startswith("!") or x.endswith("'")
        n = x.strip("!'()")
        val[n] = 0 if neg else 1
    if set(val) - {cell.data, cell.enable, cell.out} or cell.data not in val or cell.enable not in val:
        raise ValueError(f"leakage when {when!r}: the leak deck sets {cell.data}, {cell.enable}, {cell.out}")
    d, g = val[cell.data], val[cell.enable]
    q = val.get(cell.out, d ^ int(cell.qinv))
    return d, g, q


def _leak_collect(cell, whens, st, states, total, P, pu, vdd, source=""):
    def collect(records: list) -> list:
        by = {int(r["state"]): r for r in records}
        w = []
        for k, (d, g, q) in enumerate(st):
            rec = by.get(k + 1, {})
            v = _num(rec.get("leakage"))
            qend = _num(rec.get("q"))
            if not (math.isfinite(qend) and abs(qend - vdd * q) < 0.1 * vdd):
                v = INF          # the state was not reached
            w.append(v)
        out = []
        for (when, fv), v in zip(states, w):
            out.append(_check("leakage", f"leakage_power[{when}]", {}, "leak", v, fv, P, pu, source=source))
        if total is not None:
            out.append(_check("leakage", "cell_leakage_power", {}, "leak",
                              float(np.mean(w)), float(total), P, pu, source=source))
        return out
    return collect


# == flip-flops: a cell with an ff group =====================================================
#
# The ff decks (ff_*.sp) drive the nodes clk, d, scd, sce and read q: the clock pin is
# the ff group's clocked_on, the data pins are the other pins of its next_state (each
# on the node of its lower-case name; a node no pin takes is left unconnected). Every
# data level comes from next_state: which levels let a pin decide the next state, which
# give Q high or low.

XLATE = 3e-9                      # hold's reference: P 3 ns after the edge
LEAK_CHUNK = 8                    # leakage states per ngspice run (each state: a 1 ms transient)
FF_NODES = ("d", "scd", "sce")    # the ff decks' data nodes


def _bool_expr(text: str):
    """A Liberty boolean function ("(D&!SCE) | (SCD&SCE)", "A' B + C", "!(A^B)") as
    (f, names): f(levels: {name: 0/1}) -> 0/1, names in order of first appearance."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_.\[\]]*|[01]|[!'&*|+^()]", text)
    if "".join(toks) != re.sub(r"\s+", "", text):
        raise ValueError(f"function {text!r}: not a boolean expression the witness reads")
    names = []
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def primary():
        t = take()
        if t == "(":
            f = alt()
            if take() != ")":
                raise ValueError(f"function {text!r}: unbalanced parentheses")
        elif t == "!":
            g = primary()
            f = lambda e, g=g: 1 - g(e)          # noqa: E731
        elif t in ("0", "1"):
            f = lambda e, v=int(t): v            # noqa: E731
        elif re.match(r"[A-Za-z_]", t):
            if t not in names:
                names.append(t)
            f = lambda e, n=t: int(e[n])         # noqa: E731
        else:
            raise ValueError(f"function {text!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            f = lambda e, g=f: 1 - g(e)          # noqa: E731
        return f

    def conj():
        fs = [primary()]
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            fs.append(primary())               # a space between operands is an AND too
        return fs[0] if len(fs) == 1 else (lambda e, fs=fs: int(all(f(e) for f in fs)))

    def xor():
        fs = [conj()]
        while peek() == "^":
            take()
            fs.append(conj())
        return fs[0] if len(fs) == 1 else (lambda e, fs=fs: sum(f(e) for f in fs) % 2)

    def alt():
        fs = [xor()]
        while peek() in ("|", "+"):
            take()
            fs.append(xor())
        return fs[0] if len(fs) == 1 else (lambda e, fs=fs: int(any(f(e) for f in fs)))

    f = alt()
    if pos[0] != len(toks):
        raise ValueError(f"function {text!r}: trailing {toks[pos[0]:]}")
    return f, names


@dataclass
class Flop:
    name: str
    group: object
    clock: str            # clocked_on's pin                 -> deck node clk
    rising: bool          # clocked_on "CLK": the rising edge captures; "!CLK": the falling
    data: list            # next_state's other pins, in order of appearance -> their nodes
    node: dict            # every signal pin -> deck node
    next_state: Callable  # {data pin: 0/1} -> 0/1
    out: str              # the output pin                    -> deck node q
    qinv: bool            # Q is the ff's inverted variable
    inputs: list
    pg: dict              # deck node -> pg_pin name
    min_load: float       # F: the smallest load of the cell's delay tables

    def q(self, levels: dict) -> int:
        """Q after a capture with the data pins at ``levels`` (0/1)."""
        return self.next_state(levels) ^ int(self.qinv)


def _flop(lib, hdr: Header, g) -> Flop:
    name = _s(g.args[0])
    ffs = g.get_groups("ff")
    if len(ffs) != 1:
        raise ValueError(f"{name}: the ff decks are for one ff group")
    ff = ffs[0]
    iq, iqn = (_s(a) for a in ff.args[:2])
    for k in ("clear", "preset"):
        if k in ff:
            raise ValueError(f"{name}: the ff decks know no {k}")
    clk = _s(ff["clocked_on"]).replace(" ", "")
    rising = not clk.startswith("!")
    clock = clk.lstrip("!")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", clock):
        raise ValueError(f"{name}: clocked_on {clk!r} is not one pin")
    ns, names = _bool_expr(_s(ff["next_state"]))
    data = [n for n in names if n != clock]
    if clock in names:
        raise ValueError(f"{name}: the clock in next_state")
    out, qinv, inputs = _pins(g, iq, iqn, "ff")
    if set(inputs) != {clock, *data}:
        raise ValueError(f"{name}: inputs {inputs}: the ff decks drive the clock and "
                         f"next_state's pins {data} only")
    node = {clock: "clk", out: "q"}
    for d in data:
        if d.lower() not in FF_NODES or d.lower() in node.values():
            raise ValueError(f"{name}: data pin {d}: the ff decks drive {FF_NODES}")
        node[d] = d.lower()
    roles = {"primary_power": "vpwr", "primary_ground": "vgnd", "nwell": "vpb", "pwell": "vnb"}
    pg = {}
    for p in g.get_groups("pg_pin"):
        role = roles.get(_s(p.get("pg_type", "")))
        if role:
            pg[role] = _s(p.args[0])
    return Flop(name, g, clock, rising, data, node, ns, out, qinv, inputs, pg,
                _min_load(lib, hdr, g))


def ff_kit_inc(cell: Flop, hdr: Header, netlist=None) -> tuple:
    """ff_kit.inc: as kit.inc, the wrapper ``dut`` with the ff decks' node names."""
    node = dict(cell.node)
    node.update({pin: role for role, pin in cell.pg.items()})
    return _kit_text("ff_kit.inc", cell.name, hdr, node, "clk d scd sce q vpwr vpb vgnd vnb", netlist)


def _sensitizations(cell: Flop, pin: str) -> list:
    """The levels of the other data pins that let ``pin`` decide the next state, one
    dict per case: every assignment under which the next state differs with ``pin``,
    but a pin whose level does not change what ``pin`` does there (a don't-care) is
    held low. (D&!SCE)|(SCD&SCE): D -> [SCE=0, SCD=0]; SCD -> [SCE=1, D=0];
    SCE -> [D=0, SCD=1] and [D=1, SCD=0]."""
    others = [p for p in cell.data if p != pin]

    def fn(env):
        return cell.next_state({**env, pin: 0}), cell.next_state({**env, pin: 1})

    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        f = fn(env)
        if f[0] == f[1]:
            continue
        if any(env[y] and fn({**env, y: 0}) == f for y in others):
            continue                   # a don't-care held high: its low case stands for it
        out.append(env)
    if not out:
        raise ValueError(f"{cell.name}: {pin} never decides next_state")
    return out


def _q_levels(cell: Flop) -> tuple:
    """The pin the edge, pulse and leakage decks move (the first of next_state's pins,
    the first case of its sensitizations) and the data levels (0/1) giving Q low and Q
    high: ({pin: level} for Q = 0, {pin: level} for Q = 1, the moving pin)."""
    pin = cell.data[0]
    env = _sensitizations(cell, pin)[0]
    by_q = {}
    for v in (0, 1):
        lv = {**env, pin: v}
        by_q[cell.q(lv)] = lv
    return by_q[0], by_q[1], pin


def _node_levels(cell: Flop, levels: dict, vdd: float) -> dict:
    """{deck data node: volts}: the pins' levels, 0 V on a node no pin takes."""
    out = {n: 0.0 for n in FF_NODES}
    for pin, v in levels.items():
        out[cell.node[pin]] = vdd * v
    return out


def plan_ff(lib, hdr: Header, g, entries=None, netlist=None, report=None) -> list:
    """The tasks that witness a flip-flop's file (the cell group ``g`` with an ff group)."""
    cell = _flop(lib, hdr, g)
    kit, files = ff_kit_inc(cell, hdr, netlist)
    want = set(entries) if entries else None
    T, C = hdr.time, hdr.cap
    tu = _s(lib["time_unit"]).lstrip("0123456789.")
    cu = _s(lib["capacitive_load_unit"][1])
    pu = _s(lib["leakage_power_unit"]).lstrip("0123456789.")
    vdd = hdr.vdd
    tasks = []

    def lvl(high: bool) -> float:
        return vdd if high else 0.0

    def task(deck, params, collect) -> Task:
        return Task(deck, params, collect, kit, kit_name="ff_kit.inc")

    lq0, lq1, mover = _q_levels(cell)
    n0, n1 = _node_levels(cell, lq0, vdd), _node_levels(cell, lq1, vdd)
    q_levels = (f"* the data levels that make the next state give Q low (_q0) and Q high (_q1):\n"
                f"* {mover} moves, " + (", ".join(f"{k}={v}" for k, v in lq0.items() if k != mover)
                                       or "no other data pin") + "\n"
                + ".param " + " ".join(f"{n}_q0={n0[n]:.12g}" for n in FF_NODES) + "\n"
                + ".param " + " ".join(f"{n}_q1={n1[n]:.12g}" for n in FF_NODES) + "\n")

    for pname, rel, ttype, tg, entry in _timing_entries(lib, cell):
        tabs = entry.tables
        parts = ttype.split("_")
        # -- edge: the clock's claimed edge -> Q -----------------------------------------
        if ttype in ("rising_edge", "falling_edge"):
            if want is not None and "edge" not in want:
                continue
            if pname != cell.out or rel != cell.clock:
                raise ValueError(f"{entry.name}: not a clock->output arc the ff_edge deck knows")
            post = ttype == "rising_edge"
            claim = (f"* the clock's level before and after the claimed edge ({ttype})\n"
                     f".param c_pre={lvl(not post):.12g} c_post={lvl(post):.12g}\n" + q_levels)
            tasks.append(_delay_task("ff_edge", entry.name, entry, claim, hdr, kit, tu,
                                     kit_name="ff_kit.inc"))
        # -- setup / hold of a data pin against the clock's claimed edge -----------------
        elif len(parts) == 2 and parts[0] in ("setup", "hold"):
            kind, edge = parts
            if want is not None and kind not in want:
                continue
            if pname not in cell.data or rel != cell.clock or edge not in ("rising", "falling"):
                raise ValueError(f"{entry.name}: not a data-against-clock constraint the ff decks know")
            post = edge == "rising"
            pushout = float(tg.get("violation_delay_degrade_pct", 100 * PUSHOUT)) / 100
            cases = _sensitizations(cell, pname)
            for tname, axes, values in tabs:
                if tname not in ("rise_constraint", "fall_constraint"):
                    continue
                p_new = int(tname == "rise_constraint")
                pts = offgrid_points(axes)
                items = [(k, env) for k in range(len(pts)) for env in cases]
                rs = [pts[k]["related_pin_transition"] * T for k, _ in items]
                cs = [pts[k].get("constrained_pin_transition", pts[k]["related_pin_transition"]) * T
                      for k, _ in items]
                old = [_node_levels(cell, {**env, pname: 1 - p_new}, vdd) for _, env in items]
                new = [_node_levels(cell, {**env, pname: p_new}, vdd) for _, env in items]
                # setup: Q old -> new; hold: Q (set with P new) -> held (P old)
                qa = [lvl(cell.q({**env, pname: 1 - p_new})) for _, env in items]
                qb = [lvl(cell.q({**env, pname: p_new})) for _, env in items]
                qnames = ("q_old", "q_new") if kind == "setup" else ("q_held", "q_pre")
                lists = "".join(_list(f"{n}olds", [o[n] for o in old]) + _list(f"{n}news", [o[n] for o in new])
                                for n in FF_NODES)
                lists = _list("rslews", rs) + _list("cslews", cs) + lists \
                    + _list(qnames[0].replace("_", "") + "s", qa) + _list(qnames[1].replace("_", "") + "s", qb)
                what = "; ".join(" ".join(f"{k}={v}" for k, v in env.items()) or "-" for env in cases)
                ref = f"xearly={XEARLY:.9g}" if kind == "setup" else f"xlate={XLATE:.9g}"
                body = (f"* the clock's level before and after the claimed edge ({edge}); {pname} "
                        f"({tname}: p_rise={p_new})\n"
                        f"* the other data pins per case (from next_state): {what}\n"
                        f".param c_pre={lvl(not post):.12g} c_post={lvl(post):.12g} p_rise={p_new}\n"
                        f"* the smallest load of the delay tables (F); the window of x and its resolution\n"
                        f".param cload={cell.min_load:.9g}\n"
                        f".param xlo={-XWIN:.9g} xhi={XWIN:.9g} xres={RES:.9g} {ref} "
                        f"pushout={pushout:.9g}\n"
                        f"* items (point x case): related_pin_transition, constrained_pin_transition (s),\n"
                        f"* the data's old and new levels (V), Q's ({qnames[0]}: with {pname} old, "
                        f"{qnames[1]}: new)\n"
                        f".param rslew={rs[0]:.9g} cslew={cs[0]:.9g} x=0\n"
                        + ".param " + " ".join(f"{n}_old=0 {n}_new=0" for n in FF_NODES)
                        + f" {qnames[0]}=0 {qnames[1]}=0\n")
                params = _params(f"ff_{kind}", f"{entry.name} {tname}", hdr, body, lists)
                tasks.append(task(f"ff_{kind}", params,
                                  _ff_constraint_collect(entry, tname, axes, values, pts, items,
                                                         kind, T, tu)))
        # -- min_pulse_width of the clock ----------------------------------------------------
        elif ttype == "min_pulse_width":
            if want is not None and "min_pulse_width" not in want:
                continue
            if pname != cell.clock:
                raise ValueError(f"{entry.name}: the ff_mpw deck pulses the clock only")
            for tname, axes, values in tabs:
                if tname not in ("rise_constraint", "fall_constraint"):
                    continue
                high = tname == "rise_constraint"
                pts = offgrid_points(axes)
                slews = [p["related_pin_transition"] * T for p in pts]
                body = (f"* the clock's level outside and inside the pulse ({tname})\n"
                        f".param p_base={lvl(not high):.12g} p_top={lvl(high):.12g}\n" + q_levels
                        + f"* the smallest load of the delay tables (F); the window of w and its resolution\n"
                        f".param cload={cell.min_load:.9g}\n"
                        f".param wwin={WWIN:.9g} wres={RES:.9g}\n"
                        f"* points: related_pin_transition (s)\n"
                        f".param slew={slews[0]:.9g} qn=1 wx=0\n")
                params = _params("ff_mpw", f"{entry.name} {tname}", hdr, body, _list("slews", slews))
                tasks.append(task("ff_mpw", params, _mpw_collect(entry, tname, axes, values, pts, T, tu)))
        else:
            raise ValueError(f"{entry.name}: a timing_type the ff decks do not know")

    # -- pin capacitance -------------------------------------------------------------------
    if want is None or "capacitance" in want:
        pins = [p for p in cell.group.get_groups("pin") if _s(p.args[0]) in cell.inputs
                and any(k in p for k in ("capacitance", "rise_capacitance", "fall_capacitance"))]
        if pins:
            body = f"* the smallest load of the delay tables (F)\n.param cload={cell.min_load:.9g}\n"
            params = (f"* ff_pincap.params -- written by witness.py: pins "
                      + ", ".join(f"{p} ({cell.node[p]})" for p in cell.inputs) + "\n" + hdr.spice() + body)
            tasks.append(task("ff_pincap", params, _ff_cap_collect(cell, pins, C, cu)))

    # -- leakage ---------------------------------------------------------------------------------
    if want is None or "leakage" in want:
        states, total, source = _leak_claims(lib, cell.group, report)
        if states or total is not None:
            whens = [w for w, _ in states] or _ff_all_states(cell)
            st = [_ff_state(w, cell) for w in whens]
            body = (f"* the clock's capturing edge (clocked_on {'' if cell.rising else '!'}{cell.clock}); "
                    f"per state: the data\n"
                    f"* levels that give the wanted Q ({mover} moves), then the clock's and the data's "
                    f"levels in the state\n"
                    f".param c_pre={lvl(not cell.rising):.12g} c_post={lvl(cell.rising):.12g} "
                    f"cload={cell.min_load:.9g}\n"
                    + ".param " + " ".join(f"{n}_set=0" for n in FF_NODES) + " c_fin=0 "
                    + " ".join(f"{n}_fin=0" for n in FF_NODES) + "\n")
            # LEAK_CHUNK states per ngspice run: the runs go side by side
            chunks = []
            for c0 in range(0, len(st), LEAK_CHUNK):
                part = st[c0:c0 + LEAK_CHUNK]
                sets = [_node_levels(cell, lq1 if lv[cell.out] else lq0, vdd) for lv in part]
                fins = [_node_levels(cell, {p: lv[p] for p in cell.data}, vdd) for lv in part]
                lists = ("".join(_list(f"{n}sets", [x[n] for x in sets]) for n in FF_NODES)
                         + _list("cfins", [lvl(lv[cell.clock]) for lv in part])
                         + "".join(_list(f"{n}fins", [x[n] for x in fins]) for n in FF_NODES))
                params = _params("ff_leak", "leakage states " + "  ".join(whens[c0:c0 + LEAK_CHUNK]),
                                 hdr, body, lists)
                chunks.append(task("ff_leak", params, lambda records: []))
            every = _ff_leak_collect([lv[cell.out] for lv in st], states, total, hdr.power, pu, vdd, source)

            def collect(_records, chunks=chunks):
                """All the chunks' records, states numbered over the whole list."""
                recs = [{**r, "state": str(int(r["state"]) + c * LEAK_CHUNK)}
                        for c, t in enumerate(chunks) for r in t.records]
                return every(recs)
            chunks[-1].collect = collect
            tasks.extend(chunks)
    for t in tasks:
        t.files = files
    return tasks


def _ff_constraint_collect(entry: Entry, tname, axes, values, pts, items, kind, T, tu):
    """Per point the worse (larger) value over its cases; a missing case is +inf."""
    def collect(records: list) -> list:
        by = {int(r["item"]): r for r in records}
        out = []
        for k, p in enumerate(pts):
            ws = [_num(by.get(i + 1, {}).get(kind)) for i, (kk, _) in enumerate(items) if kk == k]
            out.append(_check(entry.name, tname, p, "constraint", worse(ws, len(ws)),
                              lookup(axes, values, p), T, tu, cases=ws if len(ws) > 1 else ()))
        return out
    return collect


def _ff_cap_collect(cell: Flop, pins, C, cu):
    def collect(records: list) -> list:
        by = {r["pin"]: r for r in records}
        out = []
        for p in pins:
            name = _s(p.args[0])
            rec = by.get(cell.node[name], {})
            w = {"rise_capacitance": _num(rec.get("rise_capacitance")),
                 "fall_capacitance": _num(rec.get("fall_capacitance"))}
            w["capacitance"] = 0.5 * (w["rise_capacitance"] + w["fall_capacitance"])
            for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
                if attr in p:
                    out.append(_check(f"pin {name}", attr, {}, "cap", w[attr], float(p[attr]), C, cu))
        return out
    return collect


def _ff_all_states(cell: Flop) -> list:
    """Every state of the inputs and Q (Q is free: the flop holds either)."""
    pins = [cell.clock, *cell.data, cell.out]
    lit = lambda n, v: n if v else "!" + n    # noqa: E731
    return ["&".join(lit(n, v) for n, v in zip(pins, bits))
            for bits in itertools.product((1, 0), repeat=len(pins))]


def _ff_state(when: str, cell: Flop) -> dict:
    """{pin: 0/1} of a ``when`` conjunction such as "!CLK&D&!SCD&SCE&Q": every input and Q."""
    val = {}
    for x in [x for x in re.split(r"[&*\s]+", when.strip()) if x]:
        neg = x.startswith("!") or x.endswith("'")
        val[x.strip("!'()")] = 0 if neg else 1
    need = {cell.clock, *cell.data, cell.out}
    if set(val) != need:
        raise ValueError(f"leakage when {when!r}: the ff_leak deck sets exactly {sorted(need)}")
    return val


def _ff_leak_collect(qs, states, total, P, pu, vdd, source=""):
    def collect(records: list) -> list:
        by = {int(r["state"]): r for r in records}
        w = []
        for k, q in enumerate(qs):
            rec = by.get(k + 1, {})
            v = _num(rec.get("leakage"))
            qend = _num(rec.get("q"))
            if not (math.isfinite(qend) and abs(qend - vdd * q) < 0.1 * vdd):
                v = INF          # the state was not reached
            w.append(v)
        out = []
        for (when, fv), v in zip(states, w):
            out.append(_check("leakage", f"leakage_power[{when}]", {}, "leak", v, fv, P, pu, source=source))
        if total is not None:
            out.append(_check("leakage", "cell_leakage_power", {}, "leak",
                              float(np.mean(w)), float(total), P, pu, source=source))
        return out
    return collect


# == integrated clock gates: clock_gating_integrated_cell, clock_gate_*_pin ====================
#
# The icg decks (icg_*.sp) drive the nodes clk, gate, sce and read gclk: the pin the file
# marks clock_gate_clock_pin on clk, clock_gate_enable_pin on gate, clock_gate_test_pin on
# sce (a node no pin takes is left unconnected), clock_gate_out_pin on gclk. The latch comes
# from the file's statetable (the clock level at which it follows the enables, and the value
# it takes from them), GCLK from the out pin's state_function (of the clock and the latch's
# internal node). The edges, senses and pulse levels are those the file's timing groups claim.

ICG_NODES = ("gate", "sce")       # the icg decks' enable nodes
ICG_ROLES = (("clock_gate_clock_pin", "clk"), ("clock_gate_enable_pin", "gate"),
             ("clock_gate_test_pin", "sce"), ("clock_gate_out_pin", "gclk"))


def _is_true(x) -> bool:
    return x is not None and _s(x).strip().lower() == "true"


def is_clock_gate(g) -> bool:
    """A cell group the file marks as an integrated clock gate (clock_gating_integrated_cell,
    or a pin with a clock_gate_*_pin attribute)."""
    if g.get("clock_gating_integrated_cell") is not None:
        return True
    return any(_is_true(p.get(a)) for p in g.get_groups("pin") for a, _ in ICG_ROLES)


def _statetable(g) -> tuple:
    """The cell's statetable as (input names, the internal node's name, f): f(levels
    {input: 0/1}, current 0/1) -> the next value of the node (0/1), by the first row that
    matches (L, H, - on the inputs and the current value; L, H, N on the next)."""
    sts = g.get_groups("statetable")
    name = _s(g.args[0])
    if len(sts) != 1:
        raise ValueError(f"{name}: the icg decks read the latch from one statetable group")
    st = sts[0]
    ins = _s(st.args[0]).split()
    nodes = _s(st.args[1]).split()
    if len(nodes) != 1:
        raise ValueError(f"{name}: a statetable of {nodes}: the icg decks know one internal node")
    rows = []
    for row in _s(st["table"]).replace("\\", " ").split(","):
        parts = [x.split() for x in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(ins) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise ValueError(f"{name}: statetable row {row.strip()!r}: not 'inputs : current : next'")
        if any(x not in ("L", "H", "-") for x in parts[0] + parts[1]) or parts[2][0] not in ("L", "H", "N"):
            raise ValueError(f"{name}: statetable row {row.strip()!r}: a symbol the icg decks do not read")
        rows.append((parts[0], parts[1][0], parts[2][0]))

    def hit(sym: str, v: int) -> bool:
        return sym == "-" or (sym == "H") == bool(v)

    def f(levels: dict, cur: int) -> int:
        for i, c, n in rows:
            if all(hit(s, levels[p]) for s, p in zip(i, ins)) and hit(c, cur):
                return cur if n == "N" else int(n == "H")
        raise ValueError(f"{name}: no statetable row for {levels}, current {cur}")
    return ins, nodes[0], f


@dataclass
class ClockGate:
    name: str
    group: object
    clock: str            # clock_gate_clock_pin              -> deck node clk
    enables: list         # clock_gate_enable_pin, clock_gate_test_pin (if any) -> gate, sce
    node: dict            # every signal pin -> deck node
    state: str            # the latch's internal node (the statetable's)
    open_level: int       # the clock level at which the latch follows the enables
    take: Callable        # {enable: 0/1} -> the value the open latch takes
    out_fn: Callable      # {clock: 0/1, state: 0/1} -> GCLK
    out: str              # clock_gate_out_pin                -> deck node gclk
    inputs: list
    pg: dict              # deck node -> pg_pin name
    min_load: float       # F: the smallest load of the cell's delay tables

    # as a Flop for _sensitizations: the pins that decide what the latch takes, and how
    @property
    def data(self) -> list:
        return self.enables

    def next_state(self, levels: dict) -> int:
        return self.take(levels)

    def gclk(self, clk: int, m: int) -> int:
        """GCLK (the file's state_function) with the clock at ``clk`` and the latch at ``m``."""
        return self.out_fn({self.clock: clk, self.state: m})


def _clock_gate(lib, hdr: Header, g) -> ClockGate:
    name = _s(g.args[0])
    role = {}
    for p in g.get_groups("pin"):
        for attr, node in ICG_ROLES:
            if _is_true(p.get(attr)):
                if node in role:
                    raise ValueError(f"{name}: two pins with {attr}")
                role[node] = _s(p.args[0])
    for attr, node in ICG_ROLES:
        if node not in role and node != "sce":
            raise ValueError(f"{name}: no pin with {attr}: not a clock gate the icg decks know")
    clock, out = role["clk"], role["gclk"]
    enables = [role[n] for n in ICG_NODES if n in role]
    inputs = [_s(p.args[0]) for p in g.get_groups("pin") if _s(p.get("direction", "")) == "input"]
    if set(inputs) != {clock, *enables}:
        raise ValueError(f"{name}: inputs {inputs}: the icg decks drive the clock and the enables "
                         f"{enables} only")
    ins, state, nxt = _statetable(g)
    if set(ins) != {clock, *enables}:
        raise ValueError(f"{name}: the statetable's inputs {ins} are not the clock and the enables")
    # the clock level at which the latch follows the enables, and the one at which it holds
    envs = [dict(zip(enables, bits)) for bits in itertools.product((0, 1), repeat=len(enables))]
    follows = [c for c in (0, 1) if all(nxt({clock: c, **e}, 0) == nxt({clock: c, **e}, 1) for e in envs)]
    holds = [c for c in (0, 1) if all(nxt({clock: c, **e}, m) == m for e in envs for m in (0, 1))]
    if len(follows) != 1 or holds != [1 - follows[0]]:
        raise ValueError(f"{name}: the statetable is not a latch open at one clock level and "
                         f"holding at the other")
    open_level = follows[0]

    def take(levels: dict, c=open_level) -> int:
        return nxt({clock: c, **{p: levels[p] for p in enables}}, 0)
    outp = next(p for p in g.get_groups("pin") if _s(p.args[0]) == out)
    text = _s(outp.get("state_function", outp.get("function", "")))
    if not text:
        raise ValueError(f"{name}: {out} has no state_function")
    fn, names = _bool_expr(text)
    if not set(names) <= {clock, state}:
        raise ValueError(f"{name}: {out} = {text}: the icg decks know GCLK of the clock and "
                         f"the latch {state} only")
    node = {clock: "clk", out: "gclk"}
    node.update({role[n]: n for n in ICG_NODES if n in role})
    roles = {"primary_power": "vpwr", "primary_ground": "vgnd", "nwell": "vpb", "pwell": "vnb"}
    pg = {}
    for p in g.get_groups("pg_pin"):
        r = roles.get(_s(p.get("pg_type", "")))
        if r:
            pg[r] = _s(p.args[0])
    return ClockGate(name, g, clock, enables, node, state, open_level, take,
                     lambda e, fn=fn: fn({k: e.get(k, 0) for k in (clock, state)}), out, inputs, pg,
                     _min_load(lib, hdr, g))


def icg_kit_inc(cell: ClockGate, hdr: Header, netlist=None) -> tuple:
    """icg_kit.inc: as kit.inc, the wrapper ``dut`` with the icg decks' node names."""
    node = dict(cell.node)
    node.update({pin: role for role, pin in cell.pg.items()})
    return _kit_text("icg_kit.inc", cell.name, hdr, node, "clk gate sce gclk vpwr vpb vgnd vnb", netlist)


def _icg_levels(cell: ClockGate, levels: dict, vdd: float) -> dict:
    """{deck enable node: volts}: the enables' levels, 0 V on a node no pin takes."""
    out = {n: 0.0 for n in ICG_NODES}
    for pin, v in levels.items():
        out[cell.node[pin]] = vdd * v
    return out


def _icg_take_levels(cell: ClockGate) -> tuple:
    """The enable levels (0/1) that make the open latch take 0 and 1: the first enable
    moves, the others at its first sensitization. ({pin: level} for 0, for 1, the pin)."""
    pin = cell.enables[0]
    env = _sensitizations(cell, pin)[0]
    by = {}
    for v in (0, 1):
        lv = {**env, pin: v}
        by[cell.take(lv)] = lv
    return by[0], by[1], pin


def _icg_when(cell: ClockGate, tg) -> dict | None:
    """The enable levels a timing group's ``when`` sets ({pin: 0/1}), None without one."""
    w = tg.get("when")
    if w is None:
        return None
    val = {}
    for x in [x for x in re.split(r"[&*\s]+", _s(w).strip()) if x]:
        neg = x.startswith("!") or x.endswith("'")
        val[x.strip("!'()")] = 0 if neg else 1
    if set(val) != set(cell.enables):
        raise ValueError(f"when {_s(w)!r}: the icg_comb deck sets exactly {cell.enables}")
    return val


def _icg_state(when: str, cell: ClockGate) -> dict:
    """{pin: 0/1} of a leakage ``when`` over the clock, the enables and (optionally) GCLK."""
    val = {}
    for x in [x for x in re.split(r"[&*\s]+", when.strip()) if x]:
        neg = x.startswith("!") or x.endswith("'")
        val[x.strip("!'()")] = 0 if neg else 1
    need = {cell.clock, *cell.enables}
    if not need <= set(val) or not set(val) <= need | {cell.out}:
        raise ValueError(f"leakage when {when!r}: the icg_leak deck sets {sorted(need)} (and {cell.out})")
    return val


def _icg_latch_of(cell: ClockGate, st: dict, when: str) -> int:
    """The latch's value in a leakage state: with the clock at its open level, what the
    latch takes from the enables; else the value GCLK shows (where both values show the
    same GCLK, or the state names no GCLK: what the enables would give)."""
    c = st[cell.clock]
    took = cell.take(st)
    if c == cell.open_level or cell.out not in st:
        m = took
    else:
        shows = [m for m in (0, 1) if cell.gclk(c, m) == st[cell.out]]
        m = took if took in shows or not shows else shows[0]
    if cell.out in st and cell.gclk(c, m) != st[cell.out]:
        raise ValueError(f"leakage when {when!r}: a state the clock gate cannot hold")
    return m


def _icg_all_states(cell: ClockGate) -> list:
    """Every state of the clock, the enables and GCLK the cell can hold."""
    pins = [cell.clock, *cell.enables]
    lit = lambda n, v: n if v else "!" + n    # noqa: E731
    out = []
    for bits in itertools.product((1, 0), repeat=len(pins)):
        st = dict(zip(pins, bits))
        c = st[cell.clock]
        ms = [cell.take(st)] if c == cell.open_level else [0, 1]
        for q in sorted({cell.gclk(c, m) for m in ms}, reverse=True):
            out.append("&".join(lit(n, v) for n, v in (*st.items(), (cell.out, q))))
    return out


CAP_ATTRS = ("rise_capacitance", "fall_capacitance", "capacitance")


def _icg_cap_claims(lib, cell: ClockGate, report) -> tuple:
    """The input pins' capacitances the file claims ({pin: {attribute: value}}, file units)
    and their source: the file's pins where any has one ("" ); else the ``pin_capacitance``
    of a bulty report ("report": {pin: {attribute: value}} in the library's capacitive_load
    unit; a file made on the plain netlist leaves them out), which must be of the file's
    cell and corner; else none."""
    claims = {}
    for p in cell.group.get_groups("pin"):
        name = _s(p.args[0])
        if name in cell.inputs:
            got = {a: float(p[a]) for a in CAP_ATTRS if a in p}
            if got:
                claims[name] = got
    if claims or report is None:
        return claims, ""
    rep = json.loads(Path(report).read_text())
    corner = _s(lib["default_operating_conditions"])
    if rep.get("cell") != cell.name or rep.get("corner") != corner:
        raise ValueError(f"{report}: a report of {rep.get('cell')!r} at {rep.get('corner')!r}, "
                         f"the file is {cell.name} at {corner}")
    pc = rep.get("pin_capacitance") or {}
    for name in cell.inputs:
        got = {a: float(pc[name][a]) for a in CAP_ATTRS if isinstance(pc.get(name), dict) and a in pc[name]}
        if got:
            claims[name] = got
    if not claims:
        _say("pin capacitance: not claimed (none in the file, none in the report): not checked")
    return claims, ("report" if claims else "")


def _icg_cap_collect(cell: ClockGate, claims: dict, C, cu, source=""):
    def collect(records: list) -> list:
        by = {r["pin"]: r for r in records}
        out = []
        for name, got in claims.items():
            rec = by.get(cell.node[name], {})
            w = {"rise_capacitance": _num(rec.get("rise_capacitance")),
                 "fall_capacitance": _num(rec.get("fall_capacitance"))}
            w["capacitance"] = 0.5 * (w["rise_capacitance"] + w["fall_capacitance"])
            for attr in CAP_ATTRS:
                if attr in got:
                    out.append(_check(f"pin {name}", attr, {}, "cap", w[attr], got[attr], C, cu, source=source))
        return out
    return collect


def plan_icg(lib, hdr: Header, g, entries=None, netlist=None, report=None) -> list:
    """The tasks that witness an integrated clock gate's file (the cell group ``g``)."""
    cell = _clock_gate(lib, hdr, g)
    kit, files = icg_kit_inc(cell, hdr, netlist)
    want = set(entries) if entries else None
    T, C = hdr.time, hdr.cap
    tu = _s(lib["time_unit"]).lstrip("0123456789.")
    cu = _s(lib["capacitive_load_unit"][1])
    pu = _s(lib["leakage_power_unit"]).lstrip("0123456789.")
    vdd = hdr.vdd
    tasks = []

    def lvl(high) -> float:
        return vdd if high else 0.0

    def task(deck, params, collect) -> Task:
        return Task(deck, params, collect, kit, kit_name="icg_kit.inc")

    l0, l1, mover = _icg_take_levels(cell)
    n0, n1 = _icg_levels(cell, l0, vdd), _icg_levels(cell, l1, vdd)
    take_levels = (f"* the enable levels that make the open latch take 0 (_q0) and 1 (_q1): {mover} "
                   f"moves, " + (", ".join(f"{k}={v}" for k, v in l0.items() if k != mover)
                                 or "no other enable") + "\n"
                   + ".param " + " ".join(f"{n}_q0={n0[n]:.12g}" for n in ICG_NODES) + "\n"
                   + ".param " + " ".join(f"{n}_q1={n1[n]:.12g}" for n in ICG_NODES) + "\n")

    for pname, rel, ttype, tg, entry in _timing_entries(lib, cell):
        tabs = entry.tables
        parts = ttype.split("_")
        # -- combinational: the clock -> GCLK, the enable on --------------------------------
        if ttype == "combinational":
            if want is not None and "combinational" not in want:
                continue
            sense = _s(tg.get("timing_sense", ""))
            if pname != cell.out or rel != cell.clock or sense not in ("positive_unate", "negative_unate"):
                raise ValueError(f"{entry.name} ({sense}): not a clock->GCLK arc the icg_comb deck knows")
            # the latch value under which GCLK follows the clock, and enables that give it
            on = [m for m in (0, 1) if cell.gclk(0, m) != cell.gclk(1, m)]
            if len(on) != 1:
                raise ValueError(f"{cell.name}: GCLK follows the clock under {on} latch values")
            levels = _icg_when(cell, tg) or (l1 if on[0] else l0)
            if cell.take(levels) != on[0]:
                raise ValueError(f"{entry.name}: when {levels}: the latch does not let the clock through")
            en = _icg_levels(cell, levels, vdd)
            s = 1 if sense == "positive_unate" else -1
            claim = (f"* the enables held at levels that let the clock through "
                     f"({', '.join(f'{k}={v}' for k, v in levels.items())}); the claimed sense "
                     f"(1: clk rises to make GCLK rise)\n"
                     f".param gate_on={en['gate']:.12g} sce_on={en['sce']:.12g} sense={s}\n")
            tasks.append(_delay_task("icg_comb", f"{entry.name}, {sense}", entry, claim, hdr, kit, tu,
                                     kit_name="icg_kit.inc"))
        # -- setup / hold of an enable against the clock's claimed edge --------------------
        elif len(parts) == 2 and parts[0] in ("setup", "hold"):
            kind, edge = parts
            if want is not None and kind not in want:
                continue
            if pname not in cell.enables or rel != cell.clock or edge not in ("rising", "falling"):
                raise ValueError(f"{entry.name}: not an enable-against-clock constraint the icg decks know")
            post = edge == "rising"
            pushout = float(tg.get("violation_delay_degrade_pct", 100 * PUSHOUT)) / 100
            cases = _sensitizations(cell, pname)
            for tname, axes, values in tabs:
                if tname not in ("rise_constraint", "fall_constraint"):
                    continue
                p_new = int(tname == "rise_constraint")
                pts = offgrid_points(axes)
                items = [(k, env) for k in range(len(pts)) for env in cases]
                rs = [pts[k]["related_pin_transition"] * T for k, _ in items]
                cs = [pts[k].get("constrained_pin_transition", pts[k]["related_pin_transition"]) * T
                      for k, _ in items]
                old = [_icg_levels(cell, {**env, pname: 1 - p_new}, vdd) for _, env in items]
                new = [_icg_levels(cell, {**env, pname: p_new}, vdd) for _, env in items]
                # GCLK after the measured edge, the clock at its level after it, the latch
                # holding the new value (setup) or the old one (hold)
                held = [cell.take({**env, pname: p_new if kind == "setup" else 1 - p_new}) for _, env in items]
                qs = [lvl(cell.gclk(int(post), m)) for m in held]
                qname = "q_new" if kind == "setup" else "q_held"
                lists = "".join(_list(f"{n}olds", [o[n] for o in old]) + _list(f"{n}news", [o[n] for o in new])
                                for n in ICG_NODES)
                lists = _list("rslews", rs) + _list("cslews", cs) + lists + _list(qname.replace("_", "") + "s", qs)
                what = "; ".join(" ".join(f"{k}={v}" for k, v in env.items()) or "-" for env in cases)
                ref = f"xearly={XEARLY:.9g}" if kind == "setup" else f"xlate={XLATE:.9g}"
                body = (f"* the clock's level before and after the claimed edge ({edge}); {pname} "
                        f"({tname}: p_rise={p_new})\n"
                        f"* the other enables per case (from the statetable): {what}\n"
                        f".param c_pre={lvl(not post):.12g} c_post={lvl(post):.12g} p_rise={p_new}\n"
                        f"* the smallest load of the delay tables (F); the window of x and its resolution\n"
                        f".param cload={cell.min_load:.9g}\n"
                        f".param xlo={-XWIN:.9g} xhi={XWIN:.9g} xres={RES:.9g} {ref} "
                        f"pushout={pushout:.9g}\n"
                        f"* items (point x case): related_pin_transition, constrained_pin_transition (s),\n"
                        f"* the enables' old and new levels (V), GCLK's after the edge ({qname}: the "
                        f"latch {'new' if kind == 'setup' else 'old'})\n"
                        f".param rslew={rs[0]:.9g} cslew={cs[0]:.9g} x=0\n"
                        + ".param " + " ".join(f"{n}_old=0 {n}_new=0" for n in ICG_NODES)
                        + f" {qname}=0\n")
                params = _params(f"icg_{kind}", f"{entry.name} {tname}", hdr, body, lists)
                tasks.append(task(f"icg_{kind}", params,
                                  _ff_constraint_collect(entry, tname, axes, values, pts, items,
                                                         kind, T, tu)))
        # -- min_pulse_width of the clock ----------------------------------------------------
        elif ttype == "min_pulse_width":
            if want is not None and "min_pulse_width" not in want:
                continue
            if pname != cell.clock:
                raise ValueError(f"{entry.name}: the icg_mpw deck pulses the clock only")
            for tname, axes, values in tabs:
                if tname not in ("rise_constraint", "fall_constraint"):
                    continue
                high = tname == "rise_constraint"
                capture = int(cell.open_level == int(high))
                pts = offgrid_points(axes)
                slews = [p["related_pin_transition"] * T for p in pts]
                body = (f"* the clock's level outside and inside the pulse ({tname}); capture: the latch "
                        f"is open at the\n* pulse's top level (1: it must take the new enable in the "
                        f"pulse; 0: GCLK must pass the pulse)\n"
                        f".param p_base={lvl(not high):.12g} p_top={lvl(high):.12g} capture={capture}\n"
                        + take_levels
                        + f"* GCLK (state_function) at the pulse's top and base levels with the latch "
                          f"at 1 and 0\n"
                        f".param g_top1={lvl(cell.gclk(int(high), 1)):.12g} "
                        f"g_top0={lvl(cell.gclk(int(high), 0)):.12g} "
                        f"g_base1={lvl(cell.gclk(int(not high), 1)):.12g} "
                        f"g_base0={lvl(cell.gclk(int(not high), 0)):.12g}\n"
                        f"* the smallest load of the delay tables (F); the window of w and its resolution\n"
                        f".param cload={cell.min_load:.9g}\n"
                        f".param wwin={WWIN:.9g} wres={RES:.9g}\n"
                        f"* points: related_pin_transition (s)\n"
                        f".param slew={slews[0]:.9g} qn=1 wx=0\n")
                params = _params("icg_mpw", f"{entry.name} {tname}", hdr, body, _list("slews", slews))
                tasks.append(task("icg_mpw", params, _mpw_collect(entry, tname, axes, values, pts, T, tu)))
        else:
            raise ValueError(f"{entry.name}: a timing_type the icg decks do not know")

    # -- pin capacitance: the file's, else the report's ---------------------------------------
    if want is None or "capacitance" in want:
        claims, source = _icg_cap_claims(lib, cell, report)
        if claims:
            body = f"* the smallest load of the delay tables (F)\n.param cload={cell.min_load:.9g}\n"
            params = (f"* icg_pincap.params -- written by witness.py: pins "
                      + ", ".join(f"{p} ({cell.node[p]})" for p in cell.inputs) + "\n" + hdr.spice() + body)
            tasks.append(task("icg_pincap", params, _icg_cap_collect(cell, claims, C, cu, source)))

    # -- leakage -----------------------------------------------------------------------------
    if want is None or "leakage" in want:
        states, total, source = _leak_claims(lib, cell.group, report)
        if states or total is not None:
            whens = [w for w, _ in states] or _icg_all_states(cell)
            st = [_icg_state(w, cell) for w in whens]
            ms = [_icg_latch_of(cell, s, w) for s, w in zip(st, whens)]
            qs = [cell.gclk(s[cell.clock], m) for s, m in zip(st, ms)]
            body = (f"* the clock's level that opens the latch; per state: the enable levels that make "
                    f"it take\n* the state's value ({mover} moves), then the clock's and the enables' "
                    f"levels in the state\n"
                    f".param c_open={lvl(cell.open_level):.12g} cload={cell.min_load:.9g}\n"
                    + ".param " + " ".join(f"{n}_set=0" for n in ICG_NODES) + " c_fin=0 "
                    + " ".join(f"{n}_fin=0" for n in ICG_NODES) + "\n")
            chunks = []
            for c0 in range(0, len(st), LEAK_CHUNK):
                part, mpart = st[c0:c0 + LEAK_CHUNK], ms[c0:c0 + LEAK_CHUNK]
                sets = [_icg_levels(cell, l1 if m else l0, vdd) for m in mpart]
                fins = [_icg_levels(cell, {p: s[p] for p in cell.enables}, vdd) for s in part]
                lists = ("".join(_list(f"{n}sets", [x[n] for x in sets]) for n in ICG_NODES)
                         + _list("cfins", [lvl(s[cell.clock]) for s in part])
                         + "".join(_list(f"{n}fins", [x[n] for x in fins]) for n in ICG_NODES))
                params = _params("icg_leak", "leakage states " + "  ".join(whens[c0:c0 + LEAK_CHUNK]),
                                 hdr, body, lists)
                chunks.append(task("icg_leak", params, lambda records: []))
            every = _ff_leak_collect(qs, states, total, hdr.power, pu, vdd, source)

            def collect(_records, chunks=chunks):
                """All the chunks' records, states numbered over the whole list."""
                recs = [{**r, "state": str(int(r["state"]) + c * LEAK_CHUNK)}
                        for c, t in enumerate(chunks) for r in t.records]
                return every(recs)
            chunks[-1].collect = collect
            tasks.extend(chunks)
    for t in tasks:
        t.files = files
    return tasks


# -- the whole run -----------------------------------------------------------------------------

def run(path: str | os.PathLike, folder: str | os.PathLike, jobs: int | None = None,
        cell: str | None = None, entries=None, netlist=None, report=None) -> list:
    """Witness the Liberty file ``path``: ngspice runs under ``folder/runs`` (cached by
    their text), at most ``jobs`` at once (default: this process's CPUs). ``netlist``: a
    SPICE file holding the cell's .subckt with the kit's ports (default the kit's plain
    subckt); ``report``: a bulty report JSON whose leakage is checked when the file
    claims none. The checks."""
    tasks = plan(path, cell, entries, netlist, report)
    jobs = jobs or len(os.sched_getaffinity(0))
    _execute(tasks, Path(folder), jobs)
    return [c for t in tasks for c in t.collect(t.records)]


def write_examples(path: str | os.PathLike, where: str | os.PathLike = HERE) -> None:
    """The checked-in example params files (one per deck) from the file ``path``."""
    where = Path(where)
    seen = set()
    for t in plan(path):
        if t.deck in seen:
            continue
        seen.add(t.deck)
        (where / f"{t.deck}.params").write_text(_example(t.params, path))


def _example(params: str, path) -> str:
    return params.replace("-- written by witness.py:", f"-- an example (witness.py writes its own per run) "
                          f"from\n* {Path(path).name}:")


# the committed samples, the latch's and the flop's
SAMPLES = [HERE.parents[1] / "samples" / f"sky130_fd_sc_hd__{c}__tt_025C_1v80.lib"
           for c in ("dlxtp_1", "sdfxtp_1")]


def write_example_include(where: str | os.PathLike, libs=None, netlist=None, report=None) -> list:
    """A folder to run the decks alone: kit.inc and ff_kit.inc (from $PDK_ROOT: the
    models and the cell's netlist, the kit's or ``netlist``) of the Liberty files ``libs``
    (default the committed samples, the latch's and the flop's), beside a copy of every
    deck and its example params (the first task of each deck). The files written."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    libs = [Path(x) for x in (libs or SAMPLES)]
    out, seen = [], set()
    for lib in libs:
        if not lib.exists():
            raise FileNotFoundError(f"{lib}: no such Liberty file")
        for t in plan(lib, netlist=netlist, report=report):
            if t.deck in seen:
                continue
            seen.add(t.deck)
            for name, text in ((t.kit_name, t.kit), *t.files, (f"{t.deck}.sp", t.text()),
                               (f"{t.deck}.params", _example(t.params, lib))):
                (where / name).write_text(text)
                out.append(where / name)
    return sorted(set(out))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("lib", nargs="?", help="the Liberty file to witness")
    ap.add_argument("--netlist", default=None, metavar="FILE",
                    help="a SPICE file holding the cell's .subckt with the kit's ports (e.g. the "
                         "extraction the file was made on); default the kit's plain subckt")
    ap.add_argument("--report", default=None, metavar="FILE",
                    help="a bulty report JSON: its leakage is checked when the file claims none")
    ap.add_argument("--folder", default="build/test/witness")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--cell", default=None)
    ap.add_argument("--only", nargs="*", default=None)
    ap.add_argument("--example-include", default=None, metavar="DIR",
                    help="write kit.inc, ff_kit.inc, the decks and example params into DIR to run "
                         "them alone (from LIB, else the committed samples), and stop")
    a = ap.parse_args(argv)
    if a.example_include:
        for f in write_example_include(a.example_include, [a.lib] if a.lib else None, a.netlist, a.report):
            print(f)
        return 0
    if not a.lib:
        ap.error("a Liberty file to witness (or --example-include DIR)")
    checks = run(a.lib, a.folder, a.jobs, a.cell, a.only, a.netlist, a.report)
    for c in checks:
        print(c)
    bad = sum(not c.ok for c in checks)
    print(f"{len(checks) - bad} of {len(checks)} checks pass")
    if not checks:
        print("nothing was checked: that is no pass")
    return 1 if bad or not checks else 0


if __name__ == "__main__":
    sys.exit(main())
