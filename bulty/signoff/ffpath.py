"""The flip-flop lab: OpenSTA's timing of a two-flop path against the written tables and ngspice.

``sta/ffpath_lab.tcl`` times ``designs/scan_pipe.v`` (ff1 -> ff2, two
sky130_fd_sc_hd__sdfxtp_1 on one clock; n1 = ff1.Q feeds ff2's D and SCD) with
a given Liberty file, in one scan mode: se held at 0 (the functional path, the
checks on ff2/D) or 1 (the scan shift, the checks on ff2/SCD). It prints its
settings and values as ``BULTY key value`` lines; :func:`run_sta` runs it and
parses them.

The physics the lab checks. With an ideal clock and no wires, the arrival at
ff2's data pin is ff1's CLK->Q delay: the ``rising_edge`` arc's cell_rise or
cell_fall at (the clock's transition, the load on n1), the load being ff2's D
and SCD pin capacitances for that edge plus the set_load. ff2's setup and hold
times are its ``setup_rising`` / ``hold_rising`` tables at (the clock's
transition at ff2/CLK, the data's transition at the pin), the latter ff1's
rise/fall_transition at the same point. :func:`expected` interpolates the
written tables there (bilinear, as OpenSTA does): OpenSTA must time exactly
what was written.

:func:`run_spice` builds the same path at transistor level (``scan_pipe.sp.j2``)
on the netlist the Liberty was made from (:mod:`bulty.char.source`: Magic's
extraction by default, or the kit's plain subckt) with the same clock and input
ramps and loads, se held at the mode's level, and measures ff1.Q's crossing of the output threshold after
the launching clock edge's input-threshold crossing: the arrival OpenSTA
reports at ff2's data pin. ff1 first captures the old value, then the new one,
so each edge launches from a settled state.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from bulty import gates
from bulty import kit as kitmod
from bulty.char import source as netsource
from bulty.char.compare import lookup
from bulty.char.reference import Reference, read_reference
from bulty.errors import BultyError
from bulty.fsutil import write_atomic
from bulty.liberty.model import unquote
from bulty.signoff.borrow import (STA, LabCannotRun, SignoffError, _need, cell_netlist, instance_nodes,
                                 preflight, problems, untimed)
from bulty.spice import pwl
from bulty.progress import say
from bulty.spice.run import parse_results, run_ngspice

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
LAB_TCL = REPO / "sta" / "ffpath_lab.tcl"
NETLIST = REPO / "designs" / "scan_pipe.v"
TEMPLATE = "scan_pipe.sp.j2"
CELL = "sky130_fd_sc_hd__sdfxtp_1"
MODES = {0: "D", 1: "SCD"}         # se level -> the data pin of ff2 that captures n1
# the lab's runs: name -> (se level, overrides of sta/ffpath_lab.tcl's defaults). Both scan
# modes at the Tcl's settings, and the functional path with n1 loaded by 0.05 pF: on the
# extraction ff1's CLK->Q rise and fall lie within 8 % of each other at the Tcl's 0.01 pF,
# about 1.35x apart at 0.05 pF, so a file with them swapped misses ngspice's arrival there.
RUNS: dict[str, tuple[int, dict[str, float]]] = {"se0": (0, {}), "se1": (1, {}),
                                                 "se0_load": (0, {"load_n1": 0.05})}
EDGES = ("rise", "fall")
CHECKS = ("setup", "hold")         # ff2's checks on the mode's pin: its setup_rising and hold_rising arcs

# OpenSTA prints the arcs' values with 6 decimals (ns); the tables are stored as
# 32-bit floats. Equal to the table interpolation means within this (ns).
TABLE_ABS = 1e-5

T0 = 1.0            # ns of quiet before the first clock edge in the simulation
CYCLES = 4          # edges 0..3: ff1 captures old (0), new (1: n1 rises), new (2: n1 falls); ff2 follows

_RESULT = re.compile(r"^BULTY[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.MULTILINE)


@dataclass
class StaResult:
    sce: int
    params: dict[str, float]
    values: dict[str, float]        # clk_to_q_rise, setup_fall, slew_ff1_Q_rise, arrival_ff2_D_rise, ...
    report: str
    log: Path
    checks: tuple[str, ...] = CHECKS  # the checks on the pin the file holds (so OpenSTA times)

    @property
    def pin(self) -> str:
        return MODES[self.sce]

    def arrival(self, edge: str) -> float:
        """ns after the launching clock edge at ff2's data pin (``edge``: rise or fall)."""
        return self.values[f"arrival_ff2_{self.pin}_{edge}"]


def run_sta(lib: str | os.PathLike, out_dir: str | os.PathLike, sce: int = 0,
            overrides: dict[str, float] | None = None, name: str | None = None,
            checks: tuple[str, ...] = CHECKS) -> StaResult:
    """Run ``sta/ffpath_lab.tcl`` on ``lib`` with se held at ``sce``; fail on any Warning/Error line.
    ``checks``: the checks on the mode's pin the file holds, whose values OpenSTA must print
    (a check the file leaves out has none: the report shows the path unconstrained)."""
    if sce not in MODES:
        raise SignoffError(f"ffpath lab: se is held at 0 or 1, not {sce!r}")
    out_dir = Path(out_dir).resolve()          # the tools run in it: every path they get is absolute
    if not Path(lib).is_file():
        raise SignoffError(f"{lib}: no such Liberty file")
    out_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BULTY_LIB=str(Path(lib).resolve()), BULTY_NETLIST=str(NETLIST), BULTY_SCE=str(sce))
    for k, v in (overrides or {}).items():
        env[f"BULTY_{k.upper()}"] = repr(float(v))
    proc = subprocess.run([_need(STA), "-no_init", "-exit", str(LAB_TCL)], cwd=out_dir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = proc.stdout
    log = write_atomic(out_dir / f"ffpath_sta_{name or f'se{sce}'}.log", text)
    bad = problems(text)
    if proc.returncode != 0 or bad:
        raise SignoffError(f"OpenSTA on {lib}: {'; '.join(bad[:5]) or f'exit code {proc.returncode}'} (log {log})")
    try:
        vals = {k: float(v) for k, v in _RESULT.findall(text)}
    except ValueError as e:
        raise SignoffError(f"OpenSTA on {lib}: unreadable value in {log}: {e}") from None
    params = {k[len("param_"):]: v for k, v in vals.items() if k.startswith("param_")}
    values = {k: v for k, v in vals.items() if not k.startswith("param_")}
    gone = untimed(values)
    if gone:
        raise LabCannotRun(f"OpenSTA on {lib}: timed no path for {', '.join(gone)} (its value is OpenSTA's "
                           f"infinite: a check that could not run) (log {log})")
    pin = MODES[sce]
    need = [f"{k}_{e}" for k in ("clk_to_q", *checks, "slew_ff1_Q", f"arrival_ff2_{pin}") for e in EDGES]
    missing = [k for k in need if k not in values]
    if missing or params.get("sce") != sce or "Startpoint:" not in text:
        raise SignoffError(f"OpenSTA on {lib}: no {', '.join(missing) or 'report'} in {log}")
    return StaResult(sce, params, values, text, log, tuple(checks))


# -- the written tables ---------------------------------------------------------------
def _timing(ref: Reference, pin: str, timing_type: str, related: str = "CLK", cell: str = CELL):
    """The one timing group of ``cell``'s ``pin`` of ``timing_type`` from ``related`` (the
    labs share this: the clock-gating lab names its cells)."""
    p = ref.cell(cell).group("pin", pin)
    if p is None:
        raise BultyError(f"{ref.path}: {cell} has no pin {pin}")
    found = [t for t in p.groups("timing") if unquote(t.value("related_pin") or "") == related
             and unquote(t.value("timing_type") or "combinational") == timing_type]
    if len(found) != 1:
        raise BultyError(f"{ref.path}: {cell} pin {pin}: {len(found)} {timing_type} arcs from {related} "
                         f"(the lab reads exactly one)")
    return found[0]


def checks_in(ref: Reference, pin: str, cell: str = CELL) -> tuple[str, ...]:
    """The checks of ``cell``'s data ``pin`` against CLK that the file holds (of CHECKS: its
    setup_rising and hold_rising timing groups); a class that misses the kit's tables is
    left out of the written library, and OpenSTA then times no such check."""
    if ref.cell(cell).group("pin", pin) is None:
        raise BultyError(f"{ref.path}: {cell} has no pin {pin}")
    types = ref.timing_types(cell, pin, "CLK")
    return tuple(k for k in CHECKS if f"{k}_rising" in types)


def table_at(ref: Reference, pin: str, timing_type: str, table: str, at: dict[str, float],
             cell: str = CELL) -> float:
    """The written ``table`` of ``cell``'s ``pin``'s ``timing_type`` arc from CLK, interpolated
    at ``at`` (template variable -> value, library units), as OpenSTA interpolates it."""
    g = _timing(ref, pin, timing_type, cell=cell).group(table)
    if g is None:
        raise BultyError(f"{ref.path}: {cell} pin {pin} {timing_type} has no {table}")
    template = unquote(g.args[0])
    v1, v2 = ref.axes(template)
    tpl = ref.lib.group("lu_table_template", template)
    idx = [(g if g.attr(f"index_{k}") is not None else tpl).floats(f"index_{k}") if v else []
           for k, v in ((1, v1), (2, v2))]
    try:
        x1, x2 = at[v1], (at[v2] if v2 else None)
    except KeyError as e:
        raise BultyError(f"{ref.path}: {cell} pin {pin} {table}: an axis the lab does not know: {e}") from None
    return lookup(idx[0], idx[1], g.table("values"), x1, x2)


def pin_cap(ref: Reference, pin: str, edge: str, cell: str = CELL) -> float:
    """``cell``'s ``pin``'s rise_ or fall_capacitance, else its capacitance, else (a file that
    leaves the pin capacitances out) the library's ``default_input_pin_cap``; library units."""
    p = ref.cell(cell).group("pin", pin)
    if p is None:
        raise BultyError(f"{ref.path}: {cell} has no pin {pin}")
    v = p.value(f"{edge}_capacitance")
    v = v if v is not None else p.value("capacitance")
    v = v if v is not None else ref.lib.value("default_input_pin_cap")
    if v is None:
        raise BultyError(f"{ref.path}: {cell} pin {pin} has no capacitance and the library no "
                         f"default_input_pin_cap")
    return float(v)


def n1_load(ref: Reference, params: dict[str, float], edge: str) -> float:
    """What ff1.Q drives on an ``edge``: ff2's D and SCD pins plus the set_load on n1 (pF)."""
    return pin_cap(ref, "D", edge) + pin_cap(ref, "SCD", edge) + params["load_n1"]


def expected(ref: Reference, params: dict[str, float], sce: int,
             checks: tuple[str, ...] = CHECKS) -> dict[str, float]:
    """The written tables at the design's slews and loads: the values OpenSTA should print
    (same keys as :attr:`StaResult.values`); of the checks, those in ``checks``."""
    pin, clk = MODES[sce], params["clock_tran"]
    out = {}
    for e in EDGES:
        at = {"input_net_transition": clk, "total_output_net_capacitance": n1_load(ref, params, e)}
        out[f"clk_to_q_{e}"] = table_at(ref, "Q", "rising_edge", f"cell_{e}", at)
        out[f"slew_ff1_Q_{e}"] = slew = table_at(ref, "Q", "rising_edge", f"{e}_transition", at)
        out[f"arrival_ff2_{pin}_{e}"] = out[f"clk_to_q_{e}"]
        at = {"related_pin_transition": clk, "constrained_pin_transition": slew}
        for kind in checks:
            out[f"{kind}_{e}"] = table_at(ref, pin, f"{kind}_rising", f"{e}_constraint", at)
    return out


# -- ngspice ----------------------------------------------------------------------------
@dataclass
class SpiceResult:
    sce: int
    arrivals: dict[str, float]      # "rise"/"fall" -> ns after the launching clock edge, ff1.Q (n1)
    deck: Path
    raw: dict[str, float] = field(default_factory=dict)


def wave(edges: list[tuple[float, bool]], tran: float, h, start: float, lab: str = "ffpath lab") -> str:
    """PWL text of rail-to-rail linear ramps crossing the input threshold at the given
    times (ns), 20-80 % time ``tran`` (ns) measured as the library measures it; an error
    names ``lab`` (the labs' decks share this)."""
    unit = h.time_unit
    try:
        pts = pwl.pwl_points([pwl.Edge(t * unit, rising, tran * unit) for t, rising in edges], h.vdd, start,
                             h.in_rise, h.in_fall, h.slew_lower_rise, h.slew_upper_rise, h.slew_derate)
    except ValueError as e:
        raise BultyError(f"{lab}: {e} (a transition too slow for the period or input delay?)") from None
    return pwl.spice_vector(pts)


def build_deck(params: dict[str, float], sce: int, ref: Reference, kit: kitmod.Kit,
               subckt: str) -> tuple[str, dict]:
    """The ngspice deck for the lab's settings (library units) with se held at ``sce``, on the
    cell netlist ``subckt`` (its ports mapped by name), and
    what it measures: ``arrivals`` edge -> (measure of n1's crossing, launching clock edge in
    library units) and ``settled`` edge -> n1's level (V) just before that edge."""
    p, h = params, ref.header
    P = p["period"]
    clock = []
    for k in range(CYCLES):
        clock += [(T0 + k * P, True), (T0 + k * P + p["clock_fall"], False)]
    # the selected input: 0 at edge 0 (ff1 captures the old value), 1 at edge 1 (n1 rises),
    # 0 at edge 2 (n1 falls); the other data input moves the opposite way, so a wrong
    # selection shows as a missing or wrong-way edge on n1
    data = [(T0 + p["in_delay"], True), (T0 + P + p["in_delay"], False)]
    other = [(t, not r) for t, r in data]
    sel, unsel = ("d", "si") if sce == 0 else ("si", "d")
    waves = {sel: wave(data, p["input_tran"], h, 0.0), unsel: wave(other, p["input_tran"], h, h.vdd)}
    launch = {"rise": T0 + P, "fall": T0 + 2 * P}
    th = {"rise": h.out_rise * h.vdd, "fall": h.out_fall * h.vdd}
    settled = {"rise": 0.0, "fall": h.vdd}        # n1 just before its launching edge
    measures = []
    for e in EDGES:
        measures.append(dict(name=f"t_n1_{e}", node="n1", kind="when", level=th[e], edge=e,
                             at=launch[e] * h.time_unit))
        # just before the clock starts to move: the launch starts from a settled n1
        ramp = pwl.full_ramp(p["clock_tran"], h.slew_lower_rise, h.slew_upper_rise, h.slew_derate)
        before = launch[e] - h.in_rise * ramp - 0.01      # 10 ps before, in ns
        measures.append(dict(name=f"v_n1_before_{e}", node="n1", kind="at", at=before * h.time_unit))
        # ff2 captures n1's new value at the next edge
        measures.append(dict(name=f"t_q_{e}", node="q", kind="when", level=th[e], edge=e,
                             at=(launch[e] + P) * h.time_unit))
    subckt = subckt.strip()
    nets = {"ff1": dict(CLK="clk", D="d", SCD="si", SCE="se", Q="n1"),       # designs/scan_pipe.v
            "ff2": dict(CLK="clk", D="n1", SCD="n1", SCE="se", Q="q")}
    inst = {name: instance_nodes(subckt, n, CELL) for name, n in nets.items()}
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    deck = env.get_template(TEMPLATE).render(
        corner=h.corner, model_lib=kit.model_lib, model_corner=h.process, temp=h.temperature, vdd=h.vdd,
        subckt=subckt, cell=CELL, sce=sce, se=sce * h.vdd, inst=inst,
        clk=wave(clock, p["clock_tran"], h, 0.0), d=waves["d"], si=waves["si"],
        load_n1=p["load_n1"] * h.cap_unit, load_q=p["load_q"] * h.cap_unit,
        tstep=2e-12, tstop=(T0 + CYCLES * P) * h.time_unit, tmax=20e-12, measures=measures)
    refs = {e: (f"t_n1_{e}", launch[e]) for e in EDGES}
    return deck, {"arrivals": refs, "settled": settled}


def run_spice(params: dict[str, float], sce: int, ref: Reference, out_dir: str | os.PathLike,
              subckt: str, kit: kitmod.Kit | None = None, tag: str | None = None) -> SpiceResult:
    out_dir = Path(out_dir).resolve()          # ngspice runs in it
    kit = kit or kitmod.load()
    deck, what = build_deck(params, sce, ref, kit, subckt)
    name = f"scan_pipe_{tag or f'se{sce}'}.sp"
    say("bulty ffpath", "running ngspice on the lab's deck")
    out = run_ngspice(deck, out_dir, what=f"{CELL} scan_pipe (ff1 -> ff2, se = {sce})", name=name)
    raw = parse_results(out)
    h = ref.header
    path = Path(out_dir) / name
    arrivals = {}
    for e, (meas, launch) in what["arrivals"].items():
        v = raw.get(f"v_n1_before_{e}")
        if v is None or v != v or abs(v - what["settled"][e]) > 0.1 * h.vdd:
            raise BultyError(f"ngspice ffpath lab: n1 at {v} V before the launching edge, not settled at "
                             f"{what['settled'][e]} V (deck {path})")
        for m in (meas, f"t_q_{e}"):
            t = raw.get(m)
            if t is None or t != t:
                raise BultyError(f"ngspice ffpath lab: no {e} crossing of {m} (deck {path})")
        arrivals[e] = raw[meas] / h.time_unit - launch
    return SpiceResult(sce, arrivals, path, raw)


# -- the lab --------------------------------------------------------------------------------
@dataclass
class FfLab:
    sta: StaResult
    table: dict[str, float]         # the written tables at the design's point (keys as sta.values)
    spice: SpiceResult
    source: str = netsource.DEFAULT  # the netlist ngspice ran: "extracted" or "plain"

    def error_pct(self, edge: str) -> float:
        """(OpenSTA - ngspice) / ngspice arrival at ff2's data pin, in %."""
        s = self.spice.arrivals[edge]
        return 100.0 * (self.sta.arrival(edge) - s) / s

    def table_misses(self) -> list[str]:
        """The values OpenSTA printed that are not the written tables' (beyond TABLE_ABS ns)."""
        return [f"{k}: OpenSTA {self.sta.values[k]:.6f}, table {v:.6f}" for k, v in self.table.items()
                if abs(self.sta.values[k] - v) > TABLE_ABS]

    def path_ok(self, edge: str) -> bool:
        return gates.path_ok(self.spice.arrivals[edge], self.sta.arrival(edge))

    def missing_checks(self) -> list[str]:
        """ff2's checks on the mode's pin that the file does not hold: OpenSTA times no such
        check (the path is unconstrained), and there is nothing to compare (not a pass)."""
        pin = self.sta.pin
        return [f"ff2/{pin} {k}: the file has no {k}_rising arc from CLK, so OpenSTA times no {k} check at ff2/{pin}"
                for k in CHECKS if k not in self.sta.checks]

    def summary(self) -> str:
        pin = self.sta.pin
        lines = [f"ffpath lab, se = {self.sta.sce}, n1 loaded by {self.sta.params['load_n1']:g} pF "
                 f"(checks on ff2/{pin}; ngspice on the {self.source} netlist):",
                 f"  {'value (ns)':<22}{'OpenSTA':>10}{'table':>10}"]
        for k, v in self.table.items():
            lines.append(f"  {k:<22}{self.sta.values[k]:>10.6f}{v:>10.6f}")
        for m in self.missing_checks():
            lines.append(f"  no check: {m}")
        lines.append(f"  {'arrival at ff2/' + pin:<22}{'OpenSTA':>10}{'ngspice':>10}{'error %':>10}")
        for e in EDGES:
            lines.append(f"  {e:<22}{self.sta.arrival(e):>10.4f}{self.spice.arrivals[e]:>10.4f}"
                         f"{self.error_pct(e):>+10.2f}")
        return "\n".join(lines)


# the delay arc every path of the lab crosses: ff1's CLK->Q (pin, related pin, timing_type)
DELAYS = (("Q", "CLK", "rising_edge"),)


def delays_missing(ref: Reference) -> list[str]:
    """The delay arcs of the flop every path of the lab crosses (DELAYS) that the file leaves
    out, as "CLK->Q rising_edge": without them OpenSTA times no path at all."""
    return [f"{rel}->{pin} {ttype}" for pin, rel, ttype in DELAYS if ttype not in ref.timing_types(CELL, pin, rel)]


def read_lib(lib: str | os.PathLike) -> Reference:
    """The Liberty file under test, read; a missing file, a file that does not parse or one
    without the flop stops here, named."""
    if not Path(lib).is_file():
        raise SignoffError(f"{lib}: no such Liberty file")
    ref = read_reference(lib)
    ref.cell(CELL)
    return ref


def run(lib: str | os.PathLike, out_dir: str | os.PathLike, sce: int = 0, kit: kitmod.Kit | None = None,
        overrides: dict[str, float] | None = None, source: str = netsource.DEFAULT,
        netlist: netsource.Netlist | None = None, name: str | None = None) -> FfLab:
    """OpenSTA, the written tables, then ngspice on the lab in one scan mode; logs in ``out_dir``.
    ``source``: the netlist the Liberty was made from (``extracted`` or ``plain``); ``netlist``:
    that netlist already made (:func:`bulty.signoff.borrow.cell_netlist`); ``name``: the run's
    name in its files' names (default ``se<sce>``)."""
    ref = read_lib(lib)
    out_dir = Path(out_dir).resolve()          # the tools run in it: every path they get is absolute
    preflight(source if netlist is None else "plain")    # a netlist given: nothing to extract
    kit = kit or kitmod.load()
    name = name or f"se{sce}"
    lacks = delays_missing(ref)
    if lacks:
        raise LabCannotRun(f"{lib}: {CELL} has no {', no '.join(lacks)} arc, so OpenSTA times no path of the "
                           f"lab (a class that misses the kit's tables is left out of the written library: "
                           f"UNMET.md)")
    checks = checks_in(ref, MODES[sce])
    sta = run_sta(lib, out_dir, sce, overrides, name, checks)
    nl = netlist or cell_netlist(kit, source, out_dir, CELL)
    lab = FfLab(sta, expected(ref, sta.params, sce, checks), run_spice(sta.params, sce, ref, out_dir, nl.subckt, kit, name),
                nl.source)
    write_atomic(out_dir / f"ffpath_summary_{name}.txt", lab.summary() + "\n")
    return lab
