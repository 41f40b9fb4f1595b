"""The time-borrowing lab: OpenSTA's latch arrivals against ngspice's, on one pipeline.

``sta/borrow_lab.tcl`` times ``designs/borrow_pipe.v`` (d -> L1(phi1) -> L2(phi2)
-> L3(phi1), three sky130_fd_sc_hd__dlxtp_1) with a given Liberty file. It prints
its settings and the arrivals as ``BULTY key value`` lines and, for each latch and
each edge of its Q, the report of the path that starts there: a report with
"time given to startpoint" is a Q edge launched by the data at D (the latch was
open when D arrived: D->Q), one without it a Q edge launched by GATE's opening
edge (GATE->Q). :func:`run_sta` runs it and parses them.

Every arrival is timed from the edge that launched it, in OpenSTA and in ngspice
alike: a GATE->Q edge from that latch's clock edge, a D->Q edge from whatever
launched its D (the previous latch's launching edge, or the input d's own edge).
So a path launched at phi2 is not timed from phi1, and the error of the arcs on
it is not diluted by the ideal time before its launch.

The lab runs two scenarios (:data:`SCENARIOS`), each a set of overrides of the
Tcl's defaults: ``borrow`` (the defaults: L2 opens before L1's Q arrives and
borrows; its rising Q is D->Q at the slow slew of the loaded n1) and ``open`` (d
changes while L1 is open, so both edges of L1's Q are D->Q from d's own edge,
at d's input transition and n1's load, where D->Q rise and fall differ most).
Every arrival at L1/Q, L2/Q and L3/Q, rising and falling, in both scenarios, is
held to the path gate (:func:`bulty.gates.path_ok`).

:func:`run_spice` builds the same pipeline at transistor level
(``borrow_pipe.sp.j2``) with the same clock and input ramps and the same loads,
on the netlist the Liberty was made from (:mod:`bulty.char.source`: Magic's
extraction by default, or the kit's plain subckt), and measures the 50 %
crossings.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from bulty import gates
from bulty import kit as kitmod
from bulty.char import source as netsource
from bulty.errors import BultyError
from bulty.fsutil import write_atomic
from bulty.layout.netlist import parse_subckt
from bulty.progress import say
from bulty.spice.run import parse_results, run_ngspice

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
LAB_TCL = REPO / "sta" / "borrow_lab.tcl"
NETLIST = REPO / "designs" / "borrow_pipe.v"
TEMPLATE = "borrow_pipe.sp.j2"
STA = os.environ.get("BULTY_STA", "sta")
CELL = "sky130_fd_sc_hd__dlxtp_1"

# the library's slew thresholds are 20 % and 80 %: a linear ramp's full
# swing takes transition / 0.6
SLEW_SPAN = 0.6
T0 = 1.0          # ns of quiet before the first phi1 edge in the simulation
CYCLES = 4        # d moves in cycle 0 or 1; L3's falling Q comes in cycle 3 at the latest
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Latch:
    d: str          # what drives D: the input port "d" or another latch
    clock: str      # the clock on GATE
    q: str          # the net on Q (designs/borrow_pipe.v, and the deck's node)


# designs/borrow_pipe.v, in the order the data flows
LATCHES = {"L1": Latch("d", "phi1", "n1"), "L2": Latch("L1", "phi2", "n2"), "L3": Latch("L2", "phi1", "q")}
ARRIVALS = tuple(f"{x}_Q_{e}" for x in LATCHES for e in EDGES)

# each scenario: overrides of sta/borrow_lab.tcl's defaults (ns)
SCENARIOS: dict[str, dict[str, float]] = {
    # the defaults: phi1 [0, 0.25), phi2 [0.3, 1.9), d 0.5 ns after phi2 (L1 shut):
    # L1 launches from phi1, its loaded Q reaches L2 after phi2 opened, L2 borrows
    "borrow": {},
    # phi1 [0, 1.0), phi2 [1.1, 1.9), d 1.2 ns after phi2 = 0.3 ns after phi1 opened:
    # the data edge passes the open L1 (D->Q from d's edge, both edges); L2 and L3 launch
    # from their clocks
    "open": {"phi1_fall": 1.0, "phi2_rise": 1.1, "d_delay": 1.2},
}

_RESULT = re.compile(r"^BULTY[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.MULTILINE)
_PROBLEM = re.compile(r"^\s*(Warning|Error)\b.*$", re.MULTILINE | re.IGNORECASE)
_BORROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+time borrowed from endpoint\s*$", re.MULTILINE)
_ACTUAL = re.compile(r"^actual time borrow\s+(-?\d+\.\d+)\s*$", re.MULTILINE)
_LAUNCH_HEAD = re.compile(r"^== launch (\w+)/Q (rise|fall) ==\s*$", re.MULTILINE)
_CLOCK_EDGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock (\S+) \(rise edge\)\s*$", re.MULTILINE)
_GIVEN = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+time given to startpoint\s*$", re.MULTILINE)
# OpenSTA prints "time given to startpoint" only when it gives time; below this (ns) it is none
GIVEN_EPS = 1e-6
# the report's 6 decimals: two times that must meet agree to this (ns)
MEET_ABS = 2e-6


class SignoffError(BultyError):
    """A sign-off tool failed or printed a warning or an error."""


class LabCannotRun(SignoffError):
    """The Liberty lacks an arc the lab's story needs (a class that misses the kit's tables
    is left out of the written library): the lab cannot run, which is not a pass."""


# the latch's checks at its closing edge: OpenSTA borrows time only at a D with a setup arc
LATCH_CHECKS = ("setup_falling", "hold_falling")
# the delay arcs every path of the lab crosses: (pin, related pin, timing_type)
LATCH_DELAYS = (("Q", "GATE", "rising_edge"), ("Q", "D", "combinational"))

# OpenSTA's "infinite" time: what it gives for a slack or an arrival where it timed no path
# (1e30, or about 1e39 once it went through a 32-bit float). No time of these designs comes
# near it: such a value is a check that could not run, never a result.
NO_PATH = 1e29


def untimed(values: dict[str, float]) -> list[str]:
    """The keys of OpenSTA's ``values`` that are not a time it computed: not finite, or at its
    infinite (no path timed)."""
    return [k for k, v in values.items() if not math.isfinite(v) or abs(v) >= NO_PATH]


def delays_missing(lib: str | os.PathLike, cell: str = CELL) -> list[str]:
    """The delay arcs of ``cell`` every path of the lab crosses (LATCH_DELAYS) that ``lib``
    leaves out, as "GATE->Q rising_edge": without them OpenSTA times no path at all."""
    from bulty.char.reference import read_reference
    ref = read_reference(lib)
    return [f"{rel}->{pin} {ttype}" for pin, rel, ttype in LATCH_DELAYS if ttype not in ref.timing_types(cell, pin, rel)]


def latch_checks_missing(lib: str | os.PathLike, cell: str = CELL) -> list[str]:
    """The latch checks of ``cell``'s D against GATE (LATCH_CHECKS) that ``lib`` lacks. Without
    setup_falling OpenSTA times no check at a latch's D, so it neither borrows time nor
    times D->Q through the open latch: every path of the lab is unconstrained."""
    from bulty.char.reference import read_reference
    have = read_reference(lib).timing_types(cell, "D", "GATE")
    return [k for k in LATCH_CHECKS if k not in have]


def cannot_run(lib: str | os.PathLike) -> str | None:
    """Why the lab cannot run on ``lib`` (None: it can): the latch's setup_falling on D, or a
    delay arc every path crosses, left out of the file. The message names each check the
    file leaves out."""
    lacks, delays = latch_checks_missing(lib), delays_missing(lib)
    if "setup_falling" not in lacks and not delays:
        return None
    why = []
    if "setup_falling" in lacks:
        why.append(f"{CELL} has no {' or '.join(lacks)} arc on D from GATE, so OpenSTA times no check at a "
                   f"latch's D: it neither borrows time nor times D->Q through the open latch")
    if delays:
        why.append(f"{CELL} has no {', no '.join(delays)} arc, so OpenSTA times no path through the latch")
    return (f"{lib}: {'; '.join(why)} (a class that misses the kit's tables is left out of the written "
            f"library: UNMET.md)")


def problems(text: str) -> list[str]:
    """The Warning/Error lines of a tool's output (OpenSTA's and OpenROAD's style)."""
    return [m.group(0).strip() for m in _PROBLEM.finditer(text)]


def _need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise SignoffError(f"{tool}: not found on PATH")
    return path


def lab_tools(source: str = netsource.DEFAULT) -> list[str]:
    """The programs a lab runs: OpenSTA and ngspice, and Magic and netgen to extract the cell."""
    from bulty.spice.run import NGSPICE
    return [STA, NGSPICE] + (["magic", "netgen"] if source == "extracted" else [])


def preflight(source: str = netsource.DEFAULT) -> None:
    """Before a lab runs anything: each of its programs on PATH (else an error naming it), and
    ``source`` a netlist kind :mod:`bulty.char.source` knows."""
    if source not in netsource.SOURCES:
        raise SignoffError(f"no netlist kind {source!r} (one of {', '.join(netsource.SOURCES)})")
    for tool in lab_tools(source):
        _need(tool)


@dataclass(frozen=True)
class Launch:
    """How OpenSTA times one Q edge: from which edge it was launched, and over which arcs."""
    source: str                 # "phi1" or "phi2" (a clock's rising edge) or "d" (the input's own edge)
    delay: float                # ns from that edge to the Q edge
    through: tuple[str, ...]    # the arcs on the way, e.g. ("L1 GATE->Q", "L2 D->Q")


@dataclass
class StaResult:
    params: dict[str, float]
    arrivals: dict[str, float]      # the pins' arrival_max, e.g. "L2_Q_rise" -> ns in OpenSTA's frame
    launches: dict[str, Launch]     # "L2_Q_rise" -> where it was launched and how long after
    borrowed: float                 # ns L2 borrows (path L1 -> L2)
    max_borrow: float
    report: str
    log: Path

    def from_launch(self, key: str) -> float:
        return self.launches[key].delay


def _launch_blocks(text: str, log: Path) -> dict[tuple[str, str], str]:
    heads = list(_LAUNCH_HEAD.finditer(text))
    out = {}
    for i, m in enumerate(heads):
        end = heads[i + 1].start() if i + 1 < len(heads) else len(text)
        block = text[m.end():end]
        nxt = re.search(r"^== ", block, re.MULTILINE)
        out[(m.group(1), m.group(2))] = block[:nxt.start()] if nxt else block
    missing = [f"{x}/Q {e}" for x in LATCHES for e in EDGES if (x, e) not in out]
    if missing:
        raise SignoffError(f"{log}: no launch report for {', '.join(missing)}")
    return out


def launches(text: str, params: dict[str, float], log: Path) -> dict[str, Launch]:
    """Each latch's Q edges, timed from the edge that launched them, from the Tcl's launch
    reports (6 decimals): a report with time given to the startpoint is a D->Q edge, launched
    where the latch's D was; one without it a GATE->Q edge, launched by the latch's clock."""
    blocks = _launch_blocks(text, log)
    P = params["period"]
    d_edge = params["phi2_rise"] + params["d_delay"]          # the input's edge, OpenSTA's frame
    out: dict[str, Launch] = {}
    for x, latch in LATCHES.items():
        for e in EDGES:
            block, where = blocks[(x, e)], f"{log}: launch report of {x}/Q {e}"
            clk = _CLOCK_EDGE.search(block)
            arrow = "^" if e == "rise" else "v"
            q = re.search(rf"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+{re.escape(arrow)} {x}/Q ", block, re.MULTILINE)
            if not (clk and q):
                raise SignoffError(f"{where}: no clock edge or no {arrow} {x}/Q line")
            if clk.group(3) != latch.clock:
                raise SignoffError(f"{where}: launched by clock {clk.group(3)}, {x} is on {latch.clock}")
            given = _GIVEN.search(block)
            g = float(given.group(1)) if given else 0.0
            delay, edge = float(q.group(1)), float(clk.group(2))
            if g <= GIVEN_EPS:
                out[f"{x}_Q_{e}"] = Launch(latch.clock, delay, (f"{x} GATE->Q",))
                continue
            # D->Q: the data reached D (at the clock edge + the time given) while open
            at_d = edge + g
            if latch.d == "d":
                before, src, path = 0.0, "d", ()
                meet = d_edge
            else:
                prev = out[f"{latch.d}_Q_{e}"]           # dlxtp_1's D->Q is positive_unate
                before, src, path = prev.delay, prev.source, prev.through
                meet = params.get(f"arrival_{latch.d}_Q_{e}")
            if meet is not None and abs((at_d - meet + P / 2) % P - P / 2) > MEET_ABS:
                raise SignoffError(f"{where}: D at {at_d:.6f} ns, but its driver's edge is at {meet:.6f} ns")
            out[f"{x}_Q_{e}"] = Launch(src, before + delay, path + (f"{x} D->Q",))
    return out


def run_sta(lib: str | os.PathLike, out_dir: str | os.PathLike,
            overrides: dict[str, float] | None = None, log_name: str = "borrow_sta.log") -> StaResult:
    """Run ``sta/borrow_lab.tcl`` on ``lib``; fail on any Warning/Error line."""
    out_dir = Path(out_dir).resolve()          # the tools run in it: every path they get is absolute
    if not Path(lib).is_file():
        raise SignoffError(f"{lib}: no such Liberty file")
    out_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BULTY_LIB=str(Path(lib).resolve()), BULTY_NETLIST=str(NETLIST))
    for k, v in (overrides or {}).items():
        env[f"BULTY_{k.upper()}"] = repr(float(v))
    proc = subprocess.run([_need(STA), "-no_init", "-exit", str(LAB_TCL)], cwd=out_dir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = proc.stdout
    log = write_atomic(out_dir / log_name, text)
    bad = problems(text)
    if proc.returncode != 0 or bad:
        raise SignoffError(f"OpenSTA on {lib}: {'; '.join(bad[:5]) or f'exit code {proc.returncode}'} (log {log})")
    try:
        vals = {k: float(v) for k, v in _RESULT.findall(text)}
    except ValueError as e:
        raise SignoffError(f"OpenSTA on {lib}: unreadable value in {log}: {e}") from None
    params = {k[len("param_"):]: v for k, v in vals.items() if k.startswith("param_")}
    arrivals = {k[len("arrival_"):]: v for k, v in vals.items() if k.startswith("arrival_")}
    gone = untimed(arrivals)
    if gone:
        raise LabCannotRun(f"OpenSTA on {lib}: timed no path to {', '.join(gone)} (its value is OpenSTA's "
                           f"infinite: a check that could not run) (log {log})")
    # the first report is L1 -> L2: its "time borrowed from endpoint" is L2's borrow
    first = text.split("== L2 -> L3", 1)[0]
    m, a = _BORROW.search(first), _ACTUAL.search(first)
    mb = re.search(r"^max time borrow\s+(-?\d+\.\d+)\s*$", first, re.MULTILINE)
    missing = [k for k in ARRIVALS if k not in arrivals]
    if not (m and a and mb) or missing:
        raise SignoffError(f"OpenSTA on {lib}: no borrow report or no arrival {', '.join(missing)} in {log}")
    if abs(float(m.group(1)) - float(a.group(1))) > 1e-3:
        raise SignoffError(f"{log}: borrowed {m.group(1)} differs from actual time borrow {a.group(1)}")
    meets = {**params, **{f"arrival_{k}": v for k, v in arrivals.items()}}
    return StaResult(params, arrivals, launches(text, meets, log), float(m.group(1)), float(mb.group(1)),
                     text, log)


@dataclass
class SpiceResult:
    times: dict[str, float]         # "L2_Q_rise" -> ns, the 50 % crossing in the deck's time
    edges: dict[str, list[float]]   # "phi1", "phi2", "d_rise", "d_fall" -> the deck's edges (ns, 50 %)
    deck: Path
    raw: dict[str, float] = field(default_factory=dict)

    def from_edge(self, key: str, source: str) -> float:
        """ns from the latest ``source`` edge at or before ``key``'s crossing (for "d", the
        input's edge in the same direction: dlxtp_1 is positive_unate) to the crossing."""
        t = self.times[key]
        name = f"d_{key.rsplit('_', 1)[1]}" if source == "d" else source
        before = [s for s in self.edges[name] if s <= t]
        if not before:
            raise BultyError(f"ngspice borrow lab: {key} crosses at {t:.4f} ns, before any {name} edge "
                             f"(deck {self.deck})")
        return t - max(before)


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


def instance_nodes(subckt: str, nets: dict[str, str], what: str) -> str:
    """The nodes of an X line for ``subckt``, its ports (in its own order) mapped by name:
    ``nets`` for the signal pins, the rails for VGND VNB VPB VPWR."""
    _, ports, _ = parse_subckt(subckt)
    rails = dict(VGND="vgnd", VNB="vgnd", VPB="vpwr", VPWR="vpwr")
    try:
        return " ".join({**rails, **nets}[p] for p in ports)
    except KeyError as e:
        raise BultyError(f"{what}: the cell has a port {e} the lab does not connect") from None


def build_deck(params: dict[str, float], subckt: str, kit: kitmod.Kit, corner: str = kitmod.DEFAULT_CORNER,
               vdd: float = 1.8, temp: float = 25.0) -> tuple[str, dict[str, list[float]]]:
    """The ngspice deck for the lab's settings on the cell netlist ``subckt``, and the deck's
    source edges (50 % crossings, ns): phi1's and phi2's rising edges, d's rise and fall."""
    p = params
    P = p["period"]
    phi1, phi2 = [], []
    for k in range(CYCLES):
        base = T0 + k * P
        phi1 += [(base + p["phi1_rise"], vdd), (base + p["phi1_fall"], 0.0)]
        phi2 += [(base + p["phi2_rise"], vdd), (base + p["phi2_fall"], 0.0)]
    # d rises d_delay after phi2's edge of cycle 0 and falls one period later (what the
    # input delay on d from phi2 says); the latches pass it on as the clocks allow
    d_rise = T0 + p["phi2_rise"] + p["d_delay"]
    d = [(d_rise, vdd), (d_rise + P, 0.0)]
    measures = []
    for x, latch in LATCHES.items():
        for e, after in (("rise", d[0][0]), ("fall", d[1][0])):
            # the first crossing of each node after d's edge: ngspice folds names to lower case
            measures.append((f"t_{x.lower()}_q_{e}", latch.q, e, after))
    nets = {"L1": dict(D="d", GATE="phi1", Q="n1"), "L2": dict(D="n1", GATE="phi2", Q="n2"),
            "L3": dict(D="n2", GATE="phi1", Q="q")}
    inst = {x: instance_nodes(subckt, n, CELL) for x, n in nets.items()}
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    corner_name = corner.split("_")[0]
    deck = env.get_template(TEMPLATE).render(
        corner=corner, model_lib=kit.model_lib, model_corner=corner_name, temp=temp, vdd=vdd,
        subckt=subckt.strip(), cell=CELL, inst=inst,
        phi1=_ramp_points(phi1, p["clock_tran"], vdd), phi2=_ramp_points(phi2, p["clock_tran"], vdd),
        d=_ramp_points(d, p["input_tran"], vdd),
        load_n1=p["load_n1"], load_q=p["load_q"],
        tstep=0.002, tstop=T0 + CYCLES * P, tmax=0.02, measures=measures)
    edges = {"phi1": [t for t, v in phi1 if v], "phi2": [t for t, v in phi2 if v],
             "d_rise": [d[0][0]], "d_fall": [d[1][0]]}
    return deck, edges


def run_spice(params: dict[str, float], out_dir: str | os.PathLike, subckt: str, kit: kitmod.Kit | None = None,
              corner: str = kitmod.DEFAULT_CORNER, name: str = "borrow_pipe.sp") -> SpiceResult:
    out_dir = Path(out_dir).resolve()          # ngspice runs in it
    kit = kit or kitmod.load()
    deck, edges = build_deck(params, subckt, kit, corner)
    say("bulty borrow", "running ngspice on the lab's deck")
    out = run_ngspice(deck, out_dir, what=f"{CELL} borrow_pipe (L1 -> L2 -> L3)", name=name)
    raw = parse_results(out)
    times = {}
    for key in ARRIVALS:
        t = raw.get(f"t_{key.lower()}")
        if t is None or t != t:
            raise BultyError(f"ngspice borrow lab: no 50 % crossing for {key} (deck {Path(out_dir) / name})")
        times[key] = t * 1e9
    return SpiceResult(times, edges, Path(out_dir) / name, raw)


@dataclass
class Check:
    scenario: str
    key: str                    # "L2_Q_rise"
    launch: Launch              # OpenSTA's: its source edge, delay and arcs
    sta: float                  # ns from the launching edge, OpenSTA
    spice: float                # ns from the same edge, ngspice

    @property
    def error_pct(self) -> float:
        return 100.0 * (self.sta - self.spice) / self.spice

    @property
    def ok(self) -> bool:
        return gates.path_ok(self.spice, self.sta)

    def __str__(self) -> str:
        return (f"{self.scenario:<9}{self.key:<11}{self.launch.source:<9}{self.sta:>9.4f}{self.spice:>9.4f}"
                f"{self.error_pct:>+9.2f}  {'ok  ' if self.ok else 'FAIL'}  {', '.join(self.launch.through)}")


@dataclass
class ScenarioRun:
    name: str
    sta: StaResult
    spice: SpiceResult

    def check(self, key: str) -> Check:
        la = self.sta.launches[key]
        return Check(self.name, key, la, la.delay, self.spice.from_edge(key, la.source))

    def error_pct(self, key: str) -> float:
        """(OpenSTA - ngspice) / ngspice, in %, of ``key``'s arrival from its launching edge."""
        return self.check(key).error_pct


@dataclass
class BorrowLab:
    runs: dict[str, ScenarioRun]
    source: str                     # the netlist ngspice ran: "extracted" or "plain"

    @property
    def sta(self) -> StaResult:
        """OpenSTA on the borrowing scenario (the Tcl's defaults)."""
        return self.runs["borrow"].sta

    @property
    def spice(self) -> SpiceResult:
        return self.runs["borrow"].spice

    @property
    def spice_borrowed(self) -> float:
        """How long after phi2 opened the rising data reached L2's D, in ngspice."""
        return self.spice.from_edge("L1_Q_rise", "phi2")

    def checks(self) -> list[Check]:
        return [r.check(k) for r in self.runs.values() for k in ARRIVALS]

    def misses(self) -> list[Check]:
        return [c for c in self.checks() if not c.ok]

    def summary(self) -> str:
        lines = [f"borrow lab ({self.source} netlist): L2 borrows {self.sta.borrowed:.4f} ns in OpenSTA "
                 f"(max {self.sta.max_borrow:.4f}), {self.spice_borrowed:.4f} ns in ngspice",
                 f"{'scenario':<9}{'arrival':<11}{'from':<9}{'OpenSTA':>9}{'ngspice':>9}{'error %':>9}"
                 f"  (ns from the launching edge; bound {gates.PATH_REL * 100:g} %)"]
        lines += [str(c) for c in self.checks()]
        return "\n".join(lines)


def cell_netlist(kit: kitmod.Kit, source: str, out_dir: str | os.PathLike, cell: str = CELL):
    """The netlist the lab simulates (:func:`bulty.char.source.netlist`), written beside the
    lab's decks as ``<cell>.<source>.sp``."""
    nl = netsource.netlist(kit, cell, source, Path(out_dir) / "netlist")
    nl.write(Path(out_dir) / f"{cell}.{source}.sp")
    return nl


def run(lib: str | os.PathLike, out_dir: str | os.PathLike, kit: kitmod.Kit | None = None,
        source: str = netsource.DEFAULT, scenarios: dict[str, dict[str, float]] | None = None) -> BorrowLab:
    """OpenSTA then ngspice on each scenario of the lab; results and logs in ``out_dir``.
    ``source``: the netlist the Liberty was made from (``extracted`` or ``plain``)."""
    out_dir = Path(out_dir).resolve()          # the tools run in it: every path they get is absolute
    if not Path(lib).is_file():
        raise SignoffError(f"{lib}: no such Liberty file")
    preflight(source)
    kit = kit or kitmod.load()
    scenarios = SCENARIOS if scenarios is None else scenarios
    if "borrow" not in scenarios:
        raise BultyError("borrow lab: the scenarios must hold 'borrow' (the Tcl's defaults)")
    why = cannot_run(lib)
    if why:
        raise LabCannotRun(why)
    sta = {name: run_sta(lib, out_dir, ov, f"borrow_sta_{name}.log") for name, ov in scenarios.items()}
    nl = cell_netlist(kit, source, out_dir)
    runs = {name: ScenarioRun(name, s, run_spice(s.params, out_dir, nl.subckt, kit, name=f"borrow_pipe_{name}.sp"))
            for name, s in sta.items()}
    lab = BorrowLab(runs, source)
    write_atomic(out_dir / "borrow_summary.txt", lab.summary() + "\n")
    return lab
