"""The clock-gating lab: an integrated clock gate timed by OpenSTA, against the written
tables and ngspice, and inferred by Yosys from RTL.

The lab knows two clock gates (:data:`GATES`): sky130_fd_sc_hd__dlclkp_1 and the scan
clock gate sky130_fd_sc_hd__sdlclkp_4. The gate under test is the one of them the given
Liberty file holds (a file with neither or both names it, :func:`read_libs`), and the
gate picks the design: ``designs/gated_pipe.v`` for dlclkp_1, ``designs/gated_pipe_s4.v``
for sdlclkp_4 (the same pipeline, the gate's test pin SCE on a port ``se`` held at 0).
``sta/gated_lab.tcl`` times it with the gate's written file and a written
sky130_fd_sc_hd__sdfxtp_1 file (or one merged file holding both): en_ff (sdfxtp_1, scan
off) launches the enable onto icg's GATE; icg's GCLK clocks ff1 -> ff2 (sdfxtp_1). It
prints its settings and values as ``BULTY key value`` lines; :func:`run_sta` runs it and
parses them.

The physics the lab checks. Both gates are a latch on the enable, transparent while CLK
is low and shut from CLK's rising edge, followed by GCLK = CLK AND the latch (a NAND
and an inverter; sdlclkp_4's latch takes GATE OR SCE, and SCE is held low). The enable
must therefore be settled on GATE a setup time before CLK rises and stay a hold time
after: a glitch-free gated clock needs the latch shut while CLK is high. OpenSTA times
these as clock-gating checks of the cell (Liberty's ``clock_gating_integrated_cell``),
with GATE's ``setup_rising`` / ``hold_rising`` tables at (the clock's transition at
icg/CLK, the enable's transition at GATE, the latter en_ff's rise/fall_transition at its
load). While the latch holds a 1, GCLK follows CLK through the ``combinational``,
``positive_unate`` arc CLK->GCLK: the gated clock reaches ff1 and ff2 cell_rise after
CLK's rising edge and cell_fall after its falling edge, at (the clock's transition, the
load on gclk: ff1's and ff2's CLK pin capacitances plus the set_load). The clock is
propagated, so that delay is the clock's arrival at the flops (and ff1's launch into
ff2/D comes that much later, its CLK->Q looked up at GCLK's rise_transition).
:func:`expected` interpolates the written tables there (bilinear, as OpenSTA does):
OpenSTA must time exactly what was written.

:func:`run_spice` builds the same design at transistor level (``gated_pipe.sp.j2``)
on the netlists the Liberty files were made from (:mod:`bulty.char.source`: Magic's
extraction by default, or the kit's plain subckt), with the same ramps and loads (and
sdlclkp_4's SCE tied to a 0 V source). en is high for the captures at clock edges 1 to
3, so GCLK must pulse at edges 2 to 4 and stay low at edges 1 and 5 (the deck checks
both: a gate that does not gate is not timed); each arrival is the crossing of the
output threshold after the edge that launched it (clk's rising edge; GCLK's fall: clk's
falling edge), from a node settled before that edge. The deck reads the device models
through an include trimmed to the devices the cells use
(:func:`bulty.spice.models.model_include`: the same circuit, loaded in a fraction of a
second instead of several).

:func:`clockgate` is the synthesis side: Yosys's ``clockgate -liberty`` on
``designs/enable_reg.v`` (flops with a shared load enable) must pick the gate under test
from the written file (the other gates of the file, if any, passed as ``-dont_use``:
left to itself clockgate prefers the gate with the fewest test pins, then the smallest);
a test pin is tied low by clockgate. The enable-less flops are mapped onto the written
sdfxtp_1 (a techmap, ``sdfxtp_1_map.v``: dfflibmap never picks a scan flop), and the
netlist written must read back into Yosys and into OpenSTA (no warning) with the same
cells, OpenSTA recognising the gate as a clock-gating check end-point.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from bulty import gates
from bulty import kit as kitmod
from bulty.char import source as netsource
from bulty.char.reference import Reference, read_reference
from bulty.errors import BultyError
from bulty.fsutil import write_atomic
from bulty.progress import say
from bulty.signoff import borrow
from bulty.signoff.borrow import (STA, LabCannotRun, SignoffError, _need, cell_netlist, instance_nodes, problems,
                                 untimed)
from bulty.signoff import ffpath
from bulty.signoff.ffpath import wave
from bulty.spice import pwl
from bulty.spice.models import model_include
from bulty.spice.run import NGSPICE, parse_results, run_ngspice

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
LAB_TCL = REPO / "sta" / "gated_lab.tcl"
DESIGNS = REPO / "designs"
TEMPLATE = "gated_pipe.sp.j2"
CLOCKGATE_TCL = HERE / "clockgate.tcl"
FF_MAP = HERE / "sdfxtp_1_map.v"
RTL = REPO / "designs" / "enable_reg.v"
RTL_TOP = "enable_reg"
YOSYS = os.environ.get("BULTY_YOSYS", "yosys")
DLCLKP_1 = "sky130_fd_sc_hd__dlclkp_1"
SDLCLKP_4 = "sky130_fd_sc_hd__sdlclkp_4"
FF = "sky130_fd_sc_hd__sdfxtp_1"


@dataclass(frozen=True)
class Gate:
    """A clock gate the lab knows: its cell, its design (designs/<design>.v, top module
    <design>), its ``clock_gating_integrated_cell`` and its test pin (None: none), which
    the design drives from the port ``se``, held at 0 (OpenSTA's set_case_analysis, a
    0 V source in the deck)."""
    cell: str
    design: str
    kind: str
    test_pin: str | None = None

    @property
    def netlist(self) -> Path:
        return DESIGNS / f"{self.design}.v"


GATES = {g.cell: g for g in (Gate(DLCLKP_1, "gated_pipe", "latch_posedge"),
                             Gate(SDLCLKP_4, "gated_pipe_s4", "latch_posedge_precontrol", "SCE"))}
TEST_NET = "se"                 # the design's port (and the deck's node) on a gate's test pin
EDGES = ("rise", "fall")
# the lab's runs per gate: name -> overrides of sta/gated_lab.tcl's defaults. The Tcl's
# settings, and gclk heavily loaded, 0.05 pF on dlclkp_1 and four times that on the drive-4
# sdlclkp_4 (at 0.05 pF its CLK->GCLK rise and fall lie within 7 % of each other): there
# CLK->GCLK's rise (the gate's output PMOS) and fall lie far apart (1.6x and 1.45x), so a
# file with them swapped cannot pass.
RUNS: dict[str, dict[str, dict[str, float]]] = {
    DLCLKP_1: {"base": {}, "gclk_load": {"load_gclk": 0.05, "period": 4.0, "clock_fall": 2.0}},
    SDLCLKP_4: {"base": {}, "gclk_load": {"load_gclk": 0.2, "period": 4.0, "clock_fall": 2.0}},
}
# the pins whose arrivals are compared with ngspice: pin -> (the deck's node, what launched it)
ARRIVALS = {"icg_GATE": "en_q", "ff1_CLK": "gclk", "ff2_CLK": "gclk", "ff2_D": "n1"}
# the clock-gating checks on GATE: timing_type -> the role OpenSTA's timing edge names
GATE_CHECKS = {"setup_rising": "setup", "hold_rising": "hold"}
# the values OpenSTA prints that the written tables give (keys of StaResult.values, per edge)
TABLE_VALUES = ("en_clk_to_q", "slew_en_q", "gate_setup", "gate_hold", "clk_to_gclk", "slew_gclk",
                "ff1_clk_to_q") + tuple(f"arrival_{p}" for p in ARRIVALS)

# OpenSTA prints the arcs' values with 6 decimals (ns); the tables are stored as
# 32-bit floats. Equal to the table interpolation means within this (ns).
TABLE_ABS = 1e-5

T0 = 1.0            # ns of quiet before the first clock edge in the simulation
CYCLES = 6          # clock edges 0..5: en_ff captures en = 1 at edges 1-3, so GCLK pulses at 2-4
EN_ON, EN_OFF = 1, 4            # the edges at which en_ff captures the enable's 1 and its 0 again
GCLK_EDGE = 2                   # the first enabled edge: GCLK's rise and fall are timed there
D_RISE, D_FALL = 3, 4           # the gated edges at which ff1 launches n1's rise and fall
GATED_OFF = (1, 5)              # the edges whose GCLK pulse the gate must block

_RESULT = re.compile(r"^BULTY[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.MULTILINE)
_GATING_END = "clock gating-check end-point"


# -- the written files ----------------------------------------------------------------------
@dataclass
class Libs:
    """The Liberty files under test, read: ``icg`` holds the clock gate ``cell`` (a key of
    GATES), ``ff`` sdfxtp_1 (the same file when one merged library holds both)."""
    icg: Reference
    ff: Reference
    cell: str = DLCLKP_1

    @property
    def paths(self) -> tuple[Path, Path]:
        return self.icg.path, self.ff.path

    @property
    def gate(self) -> Gate:
        return GATES[self.cell]

    @property
    def cells(self) -> tuple[str, str]:
        """The lab's two cells: the gate, the flop."""
        return self.cell, FF

    def other_gates(self) -> list[str]:
        """The lab's other clock gates that the gate's file holds too (a merged library): Yosys's
        clockgate is told not to use them, so that it must pick the gate under test."""
        return [c for c in held_gates(self.icg) if c != self.cell]

    def delays_missing(self) -> list[str]:
        """The delay arcs every path of the lab crosses (the gate's CLK->GCLK, the flop's CLK->Q)
        that the files leave out, as "<cell> CLK->GCLK combinational": without them OpenSTA
        times no path of the lab (a written file leaves out a class that misses the kit's
        tables, and its arc with it)."""
        return [f"{cell} {rel}->{pin} {ttype}" for ref, cell, pin, rel, ttype in
                ((self.icg, self.cell, "GCLK", "CLK", "combinational"), (self.ff, FF, "Q", "CLK", "rising_edge"))
                if ttype not in ref.timing_types(cell, pin, rel)]

    def gate_checks(self) -> dict[str, bool]:
        """Which of GATE's checks (setup_rising, hold_rising) the gate's file holds. A written
        file leaves out a class that misses the kit's tables, and its arc with it: OpenSTA
        then times no such check on the gate at all, which the lab reports as a failed check
        (it cannot be compared with anything), not as an error."""
        have = self.icg.timing_types(self.cell, "GATE", "CLK")
        return {k: k in have for k in GATE_CHECKS}


_SAME_HEADER = ("corner", "process", "vdd", "temperature", "time_unit", "cap_unit", "in_rise", "in_fall",
                "out_rise", "out_fall", "slew_lower_rise", "slew_upper_rise", "slew_lower_fall",
                "slew_upper_fall", "slew_derate")


def held_gates(ref: Reference) -> list[str]:
    """The lab's clock gates (GATES) a file holds, by cell name."""
    return [c for c in GATES if ref.lib.group("cell", c) is not None]


def pick_gate(ref: Reference, cell: str | None = None) -> str:
    """The clock gate under test: ``cell`` (one of GATES, and in the file), else the one of
    GATES the file holds; a file with none of them, or with several and no ``cell``, is an
    error naming them."""
    if cell is not None:
        if cell not in GATES:
            raise SignoffError(f"{cell} is not a clock gate the lab knows (one of {', '.join(GATES)})")
        ref.cell(cell)
        return cell
    held = held_gates(ref)
    if not held:
        raise SignoffError(f"{ref.path}: no clock gate the lab knows ({' or '.join(GATES)})")
    if len(held) > 1:
        raise SignoffError(f"{ref.path}: holds {len(held)} clock gates the lab knows ({', '.join(held)}): "
                           f"pick one with --cell")
    return held[0]


def read_libs(lib: str | os.PathLike, ff_lib: str | os.PathLike | None = None, cell: str | None = None) -> Libs:
    """The files under test, read; a missing file, a file that does not parse, one without
    its cells, or two files whose headers (corner, supply, units, thresholds) differ, stops
    here, named. ``ff_lib`` None: ``lib`` holds both cells. ``cell``: the clock gate under
    test (None: the one of GATES ``lib`` holds; see :func:`pick_gate`)."""
    paths = {"icg": Path(lib), FF: Path(ff_lib) if ff_lib else Path(lib)}
    for p in dict.fromkeys(paths.values()):
        if not p.is_file():
            raise SignoffError(f"{p}: no such Liberty file")
    refs: dict[Path, Reference] = {}
    for p in paths.values():
        if p.resolve() not in refs:
            refs[p.resolve()] = read_reference(p)
    icg = refs[paths["icg"].resolve()]
    gate = pick_gate(icg, cell)
    ff = refs[paths[FF].resolve()]
    ff.cell(FF)
    libs = Libs(icg, ff, gate)
    # every arc and table the lab reads (a GATE check may be absent: see Libs.gate_checks; a
    # delay arc left out of a written file is a lab that cannot run: Libs.delays_missing, run)
    for ref, cell, pin, ttype, tables in lab_arcs(libs):
        if ttype not in ref.timing_types(cell, pin, "CLK"):
            continue
        t = _timing(ref, cell, pin, ttype)
        missing = [n for n in tables if t.group(n) is None]
        if missing:
            raise SignoffError(f"{ref.path}: {cell} pin {pin} {ttype} has no {', '.join(missing)} "
                               f"(the lab reads it)")
    a, b = libs.icg.header, libs.ff.header
    differ = [k for k in _SAME_HEADER if getattr(a, k) != getattr(b, k)]
    if differ:
        raise SignoffError(f"{libs.icg.path} and {libs.ff.path}: the headers differ in {', '.join(differ)} "
                           f"(the lab simulates both cells at one corner)")
    return libs


def lab_arcs(libs: "Libs") -> list[tuple[Reference, str, str, str, tuple[str, ...]]]:
    """The arcs the lab reads, in the file that holds each: (file, cell, pin, timing_type,
    tables). The delay arcs must be there (without them there is no path to time); a GATE
    check only where the file has it."""
    delay = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    cons = ("rise_constraint", "fall_constraint")
    return [(libs.icg, libs.cell, "GATE", k, cons) for k, have in libs.gate_checks().items() if have] + \
        [(libs.icg, libs.cell, "GCLK", "combinational", delay), (libs.ff, FF, "Q", "rising_edge", delay)]


def _timing(ref: Reference, cell: str, pin: str, timing_type: str, related: str = "CLK"):
    """The flip-flop lab's lookup (bulty.signoff.ffpath), of a named cell."""
    return ffpath._timing(ref, pin, timing_type, related, cell=cell)


def table_at(ref: Reference, cell: str, pin: str, timing_type: str, table: str, at: dict[str, float]) -> float:
    """The written table, interpolated as OpenSTA does (bulty.signoff.ffpath.table_at), of a named cell."""
    return ffpath.table_at(ref, pin, timing_type, table, at, cell=cell)


def pin_cap(ref: Reference, cell: str, pin: str, edge: str) -> float:
    """A pin's capacitance for an edge (bulty.signoff.ffpath.pin_cap), of a named cell."""
    return ffpath.pin_cap(ref, pin, edge, cell=cell)


def loads(libs: Libs, params: dict[str, float], edge: str) -> dict[str, float]:
    """What each driver sees on an ``edge`` (pF): en_q (icg's GATE plus its set_load), gclk
    (ff1's and ff2's CLK plus its set_load), n1 (ff2's D plus its set_load)."""
    return {"en_q": pin_cap(libs.icg, libs.cell, "GATE", edge) + params["load_en"],
            "gclk": 2 * pin_cap(libs.ff, FF, "CLK", edge) + params["load_gclk"],
            "n1": pin_cap(libs.ff, FF, "D", edge) + params["load_n1"]}


def expected(libs: Libs, params: dict[str, float]) -> dict[str, float]:
    """The written tables at the design's slews and loads: the values OpenSTA should print
    (keys as :attr:`StaResult.values`; arrivals in OpenSTA's frame, clk rising at 0). A GATE
    check the file does not hold has no key."""
    clk, out = params["clock_tran"], {}
    for e in EDGES:
        ld = loads(libs, params, e)
        at = {"input_net_transition": clk, "total_output_net_capacitance": ld["en_q"]}
        out[f"en_clk_to_q_{e}"] = table_at(libs.ff, FF, "Q", "rising_edge", f"cell_{e}", at)
        out[f"slew_en_q_{e}"] = slew = table_at(libs.ff, FF, "Q", "rising_edge", f"{e}_transition", at)
        out[f"arrival_icg_GATE_{e}"] = out[f"en_clk_to_q_{e}"]
        at = {"related_pin_transition": clk, "constrained_pin_transition": slew}
        for ttype, have in libs.gate_checks().items():
            if have:
                out[f"gate_{GATE_CHECKS[ttype]}_{e}"] = table_at(libs.icg, libs.cell, "GATE", ttype,
                                                                 f"{e}_constraint", at)
        at = {"input_net_transition": clk, "total_output_net_capacitance": ld["gclk"]}
        out[f"clk_to_gclk_{e}"] = table_at(libs.icg, libs.cell, "GCLK", "combinational", f"cell_{e}", at)
        out[f"slew_gclk_{e}"] = table_at(libs.icg, libs.cell, "GCLK", "combinational", f"{e}_transition", at)
    # positive_unate: GCLK rises with clk's rise (at 0) and falls with clk's fall (at clock_fall)
    for p in ("ff1_CLK", "ff2_CLK"):
        out[f"arrival_{p}_rise"] = out["clk_to_gclk_rise"]
        out[f"arrival_{p}_fall"] = params["clock_fall"] + out["clk_to_gclk_fall"]
    for e in EDGES:
        # ff1 launches at GCLK's rising edge, with GCLK's rise_transition on its CLK
        at = {"input_net_transition": out["slew_gclk_rise"],
              "total_output_net_capacitance": loads(libs, params, e)["n1"]}
        out[f"ff1_clk_to_q_{e}"] = table_at(libs.ff, FF, "Q", "rising_edge", f"cell_{e}", at)
        out[f"arrival_ff2_D_{e}"] = out["clk_to_gclk_rise"] + out[f"ff1_clk_to_q_{e}"]
    return out


# -- OpenSTA --------------------------------------------------------------------------------
@dataclass
class StaResult:
    params: dict[str, float]
    values: dict[str, float]        # gate_setup_rise, clk_to_gclk_fall, arrival_ff1_CLK_rise, ...
    report: str
    log: Path

    def launch(self, pin: str, edge: str) -> float:
        """When the edge that launched ``pin``'s ``edge`` crossed, in OpenSTA's frame (ns):
        GCLK's fall at ff1/CLK and ff2/CLK is launched by clk's falling edge, every other
        arrival by clk's rising edge at 0."""
        return self.params["clock_fall"] if pin.endswith("_CLK") and edge == "fall" else 0.0

    def arrival(self, pin: str, edge: str) -> float:
        """ns from the launching edge to ``pin``'s ``edge`` (``pin`` a key of ARRIVALS)."""
        return self.values[f"arrival_{pin}_{edge}"] - self.launch(pin, edge)


def _lib_env(icg: str | os.PathLike, ff: str | os.PathLike) -> dict[str, str]:
    """The Tcl scripts' names for the two files (the same file twice: one merged library)."""
    return {"BULTY_LIB": str(Path(icg).resolve()), "BULTY_FF_LIB": str(Path(ff).resolve())}


def run_sta(lib: str | os.PathLike, ff_lib: str | os.PathLike | None, out_dir: str | os.PathLike,
            overrides: dict[str, float] | None = None, name: str = "base", cell: str | None = None) -> StaResult:
    """Run ``sta/gated_lab.tcl`` on ``lib`` (the clock gate ``cell``; None: the one of GATES
    ``lib`` holds) and ``ff_lib`` (sdfxtp_1; None: ``lib`` holds both), on the gate's design;
    fail on any Warning/Error line, a missing value, or a GATE check that OpenSTA does not
    time as a clock-gating check."""
    ff_lib = ff_lib or lib
    for p in (lib, ff_lib):
        if not Path(p).is_file():
            raise SignoffError(f"{p}: no such Liberty file")
    gate = GATES[pick_gate(read_reference(lib), cell)]
    out_dir = Path(out_dir).resolve()          # the tools run in it: every path they get is absolute
    out_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, **_lib_env(lib, ff_lib), BULTY_ICG=gate.cell, BULTY_NETLIST=str(gate.netlist))
    for k, v in (overrides or {}).items():
        env[f"BULTY_{k.upper()}"] = repr(float(v))
    proc = subprocess.run([_need(STA), "-no_init", "-exit", str(LAB_TCL)], cwd=out_dir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = proc.stdout
    log = write_atomic(out_dir / f"gated_sta_{name}.log", text)
    bad = problems(text)
    if proc.returncode != 0 or bad:
        raise SignoffError(f"OpenSTA on {lib}, {ff_lib}: {'; '.join(bad[:5]) or f'exit code {proc.returncode}'} "
                           f"(log {log})")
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
    # the GATE checks OpenSTA has (a file may leave one out: the lab reports that as a failed check)
    roles = [r for r in GATE_CHECKS.values() if f"gate_{r}_rise" in values or f"gate_{r}_fall" in values]
    need = [f"{k}_{e}" for k in TABLE_VALUES for e in EDGES
            if not k.startswith("gate_") or k[len("gate_"):] in roles]
    need += [f"slack_gate_{r}_{e}" for r in roles for e in EDGES]
    missing = [k for k in need if k not in values]
    if missing or "Startpoint:" not in text:
        raise SignoffError(f"OpenSTA on {lib}: no {', '.join(missing) or 'report'} in {log}")
    # every GATE report with a path must end at a clock-gating check of icg, one per check and edge
    gate_reports = [b for b in text.split("\n== ")[1:] if b.startswith("en_ff -> icg/GATE")]
    timed = [b for b in gate_reports if "Endpoint:" in b and "(Path is unconstrained)" not in b]
    plain = [b.splitlines()[0] for b in timed if _GATING_END not in b]
    if len(timed) != 2 * len(roles) or plain:
        raise SignoffError(f"OpenSTA on {lib}: icg/GATE is not timed as a clock-gating check "
                           f"({'; '.join(plain) or f'{len(timed)} GATE reports'}): does {gate.cell} say "
                           f"clock_gating_integrated_cell? (log {log})")
    return StaResult(params, values, text, log)


# -- ngspice ----------------------------------------------------------------------------------
@dataclass
class SpiceResult:
    arrivals: dict[str, float]      # "ff1_CLK_rise" -> ns from its launching edge
    deck: Path
    raw: dict[str, float] = field(default_factory=dict)


def _wave(edges: list[tuple[float, bool]], tran: float, h, start: float) -> str:
    """The flip-flop lab's ramps (bulty.signoff.ffpath.wave), errors naming this lab."""
    return wave(edges, tran, h, start, "gated lab")


def edge_time(params: dict[str, float], k: int, rising: bool = True) -> float:
    """The deck's clock edge ``k`` (its input-threshold crossing, ns): rising at T0 + k
    periods, falling clock_fall later."""
    return T0 + k * params["period"] + (0.0 if rising else params["clock_fall"])


def launches(params: dict[str, float]) -> dict[str, tuple[str, float, float]]:
    """Each compared arrival -> (the deck's node, its launching clock edge in the deck (ns),
    the level the node holds just before that edge, as a fraction of VDD: 0 or 1)."""
    out = {}
    for e in EDGES:
        r = e == "rise"
        out[f"icg_GATE_{e}"] = ("en_q", edge_time(params, EN_ON if r else EN_OFF), 0.0 if r else 1.0)
        for p in ("ff1_CLK", "ff2_CLK"):
            out[f"{p}_{e}"] = ("gclk", edge_time(params, GCLK_EDGE, r), 0.0 if r else 1.0)
        out[f"ff2_D_{e}"] = ("n1", edge_time(params, D_RISE if r else D_FALL), 0.0 if r else 1.0)
    return out


def build_deck(params: dict[str, float], libs: Libs, kit: kitmod.Kit, subckts: dict[str, str],
               models_dir: str | os.PathLike | None = None) -> tuple[str, dict]:
    """The ngspice deck for the lab's settings (library units) on the cell netlists
    ``subckts`` (cell -> .subckt text; ports mapped by name), and what it measures. The
    models: an include trimmed to the devices the subckts use, written into ``models_dir``
    (:func:`bulty.spice.models.model_include`; its name holds a hash of its text), or with
    None the kit's whole model library (``.lib``)."""
    p, h, gate = params, libs.icg.header, libs.gate
    P, tu = p["period"], h.time_unit
    clock = []
    for k in range(CYCLES):
        clock += [(edge_time(p, k), True), (edge_time(p, k, False), False)]
    # en: 1 for the captures at edges EN_ON..EN_OFF-1; d: 0 at edge D_RISE-1, 1 at D_RISE, 0 at D_FALL
    en = [(edge_time(p, EN_ON - 1) + p["in_delay"], True), (edge_time(p, EN_OFF - 1) + p["in_delay"], False)]
    d = [(edge_time(p, D_RISE - 1) + p["in_delay"], True), (edge_time(p, D_FALL - 1) + p["in_delay"], False)]
    th = {"rise": h.out_rise * h.vdd, "fall": h.out_fall * h.vdd}
    ramp = pwl.full_ramp(p["clock_tran"], h.slew_lower_rise, h.slew_upper_rise, h.slew_derate)
    measures = []
    for key, (node, at, _) in launches(p).items():
        if key.startswith("ff2_CLK"):
            continue                    # the same node as ff1/CLK
        e = key.rsplit("_", 1)[1]
        measures.append(dict(name=f"t_{key.lower()}", node=node, kind="when", level=th[e], edge=e, at=at * tu))
        # just before the launching clock edge starts to move (GCLK's fall: clk's falling
        # edge, which starts 1 - in_fall of its ramp before its threshold): the node must be settled
        by_fall = key.startswith("ff1_CLK") and e == "fall"
        before = at - ((1 - h.in_fall) if by_fall else h.in_rise) * ramp - 0.01
        measures.append(dict(name=f"v_before_{key.lower()}", node=node, kind="at", at=before * tu))
    # the gate gates: no GCLK pulse at the edges whose enable was 0
    for k in GATED_OFF:
        start = edge_time(p, k) - h.in_rise * ramp
        end = min(edge_time(p, k + 1) - h.in_rise * ramp, T0 + CYCLES * P)
        measures.append(dict(name=f"vmax_gclk_edge{k}", node="gclk", kind="max", at=start * tu, to=end * tu))
    # ff2 took n1's 1 at edge D_FALL; with GCLK blocked at edge 5 it never takes n1's 0
    measures.append(dict(name="t_q_rise", node="q", kind="when", level=th["rise"], edge="rise",
                         at=edge_time(p, D_FALL) * tu))
    for node in ("q", "n1"):
        measures.append(dict(name=f"v_end_{node}", node=node, kind="at", at=(T0 + CYCLES * P - 0.01) * tu))
    # the gate's design (designs/gated_pipe.v, or gated_pipe_s4.v: the test pin on se, held at 0)
    held = [TEST_NET] if gate.test_pin else []
    nets = {"en_ff": dict(CLK="clk", D="en", SCD="vgnd", SCE="vgnd", Q="en_q"),
            "icg": dict(CLK="clk", GATE="en_q", GCLK="gclk", **({gate.test_pin: TEST_NET} if gate.test_pin else {})),
            "ff1": dict(CLK="gclk", D="d", SCD="vgnd", SCE="vgnd", Q="n1"),
            "ff2": dict(CLK="gclk", D="n1", SCD="vgnd", SCE="vgnd", Q="q")}
    cell_of = {"en_ff": FF, "icg": gate.cell, "ff1": FF, "ff2": FF}
    sub = {c: subckts[c].strip() for c in libs.cells}
    inst = {name: instance_nodes(sub[cell_of[name]], n, cell_of[name]) for name, n in nets.items()}
    models = (model_include(kit.model_lib, h.process, [sub[c] for c in libs.cells], Path(models_dir).resolve())
              if models_dir is not None else None)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    deck = env.get_template(TEMPLATE).render(
        corner=h.corner, model_lib=kit.model_lib, model_corner=h.process, temp=h.temperature, vdd=h.vdd,
        models=models, design=gate.design, held=held,
        subckts=[sub[c] for c in libs.cells], icg=gate.cell, ff=FF, inst=inst,
        clk=_wave(clock, p["clock_tran"], h, 0.0), en=_wave(en, p["input_tran"], h, 0.0),
        d=_wave(d, p["input_tran"], h, 0.0),
        load_en=p["load_en"] * h.cap_unit, load_gclk=p["load_gclk"] * h.cap_unit,
        load_n1=p["load_n1"] * h.cap_unit, load_q=p["load_q"] * h.cap_unit,
        tstep=2e-12, tstop=(T0 + CYCLES * P) * tu, tmax=20e-12, measures=measures)
    return deck, {"launches": launches(p)}


def run_spice(params: dict[str, float], libs: Libs, out_dir: str | os.PathLike, subckts: dict[str, str],
              kit: kitmod.Kit | None = None, tag: str = "base") -> SpiceResult:
    """ngspice on the lab's deck; each arrival from its launching edge (ns). The deck must show
    the gate at work (every launch from a settled node, GCLK blocked at the disabled edges, ff2
    left holding n1's 1): otherwise what it timed is not the lab's path, and that is an error."""
    out_dir = Path(out_dir).resolve()          # ngspice runs in it
    kit = kit or kitmod.load()
    deck, what = build_deck(params, libs, kit, subckts, Path(out_dir) / "models")
    name = f"gated_pipe_{tag}.sp"
    path = Path(out_dir) / name
    say("bulty gating", "running ngspice on the lab's deck")
    out = run_ngspice(deck, out_dir, what=f"{libs.cell} {libs.gate.design} (en_ff -> icg -> ff1, ff2)", name=name)
    raw = parse_results(out)
    h = libs.icg.header
    vdd = h.vdd

    def got(key: str) -> float:
        v = raw.get(key)
        if v is None or v != v:
            raise BultyError(f"ngspice gated lab: no value for {key} (deck {path})")
        return v

    for k in GATED_OFF:
        if got(f"vmax_gclk_edge{k}") > 0.1 * vdd:
            raise BultyError(f"ngspice gated lab: GCLK reaches {raw[f'vmax_gclk_edge{k}']:.3f} V at clock edge {k}, "
                             f"whose enable was 0: the gate does not gate (deck {path})")
    if got("v_end_q") < 0.9 * vdd or got("v_end_n1") > 0.1 * vdd:
        raise BultyError(f"ngspice gated lab: at the end q is at {raw['v_end_q']:.3f} V and n1 at "
                         f"{raw['v_end_n1']:.3f} V: ff2 should hold n1's 1 (its clock blocked) while n1 "
                         f"fell (deck {path})")
    got("t_q_rise")
    arrivals = {}
    for key, (node, launch, level) in what["launches"].items():
        src = key.replace("ff2_CLK", "ff1_CLK").lower()
        v = got(f"v_before_{src}")
        if abs(v - level * vdd) > 0.1 * vdd:
            raise BultyError(f"ngspice gated lab: {node} at {v:.3f} V before the edge launching {key}, "
                             f"not settled at {level * vdd:g} V (deck {path})")
        arrivals[key] = got(f"t_{src}") / h.time_unit - launch
    return SpiceResult(arrivals, path, raw)


# -- the lab ----------------------------------------------------------------------------------
@dataclass(frozen=True)
class Check:
    run: str
    key: str                    # "ff1_CLK_rise"
    sta: float                  # ns from the launching edge, OpenSTA
    spice: float                # ns from the same edge, ngspice

    @property
    def error_pct(self) -> float:
        return 100.0 * (self.sta - self.spice) / self.spice

    @property
    def ok(self) -> bool:
        return gates.path_ok(self.spice, self.sta)


@dataclass
class GatedLab:
    name: str
    sta: StaResult
    table: dict[str, float]         # the written tables at the design's point (keys as sta.values)
    spice: SpiceResult
    source: str = netsource.DEFAULT  # the netlist ngspice ran: "extracted" or "plain"
    # which GATE checks the file holds (Libs.gate_checks)
    gate_checks: dict[str, bool] = field(default_factory=lambda: dict.fromkeys(GATE_CHECKS, True))
    cell: str | None = None         # the clock gate timed (a key of GATES)

    def checks(self) -> list[Check]:
        return [Check(self.name, f"{p}_{e}", self.sta.arrival(p, e), self.spice.arrivals[f"{p}_{e}"])
                for p in ARRIVALS for e in EDGES]

    def table_misses(self) -> list[str]:
        """The values OpenSTA printed that are not the written tables' (beyond TABLE_ABS ns),
        and those one side has and the other not."""
        out = [f"{k}: OpenSTA {self.sta.values[k]:.6f}, table {v:.6f}" for k, v in self.table.items()
               if k in self.sta.values and abs(self.sta.values[k] - v) > TABLE_ABS]
        out += [f"{k}: OpenSTA printed none, table {v:.6f}" for k, v in self.table.items() if k not in self.sta.values]
        out += [f"{k}: OpenSTA {self.sta.values[k]:.6f}, the file has no such table" for k in self.sta.values
                if k.startswith("gate_") and k not in self.table]
        return out

    def missing_checks(self) -> list[str]:
        """GATE's clock-gating checks the file does not hold: they cannot be compared with
        anything, and OpenSTA times no such check on the gate (not a pass)."""
        return [f"icg/GATE {GATE_CHECKS[k]}: the file has no {k} arc from CLK, so OpenSTA times no "
                f"clock-gating {GATE_CHECKS[k]} check on the gate" for k, have in self.gate_checks.items() if not have]

    def path_misses(self) -> list[Check]:
        return [c for c in self.checks() if not c.ok]

    def summary(self) -> str:
        p = self.sta.params
        where = f"{self.cell} on designs/{GATES[self.cell].design}.v, " if self.cell in GATES else ""
        lines = [f"gated lab {self.name}: {where}gclk loaded by {p['load_gclk']:g} pF, en_q by {p['load_en']:g} pF "
                 f"(ngspice on the {self.source} netlists):",
                 f"  {'value (ns)':<24}{'OpenSTA':>10}{'table':>10}"]
        for k, v in self.table.items():
            got = self.sta.values.get(k)
            lines.append(f"  {k:<24}{'none' if got is None else f'{got:.6f}':>10}{v:>10.6f}")
        lines += [f"  {m}" for m in self.missing_checks()]
        lines.append(f"  {'arrival (from launch)':<24}{'OpenSTA':>10}{'ngspice':>10}{'error %':>10}")
        for c in self.checks():
            lines.append(f"  {c.key:<24}{c.sta:>10.4f}{c.spice:>10.4f}{c.error_pct:>+10.2f}"
                         f"  {'ok' if c.ok else 'FAIL'}")
        return "\n".join(lines)


def netlists(kit: kitmod.Kit, source: str, out_dir: str | os.PathLike,
             cell: str = DLCLKP_1) -> dict[str, netsource.Netlist]:
    """The netlists of kind ``source`` of the clock gate ``cell`` and of the flop
    (:func:`bulty.signoff.borrow.cell_netlist`)."""
    if cell not in GATES:
        raise SignoffError(f"{cell} is not a clock gate the lab knows (one of {', '.join(GATES)})")
    return {c: cell_netlist(kit, source, out_dir, c) for c in (cell, FF)}


def lab_tools(source: str = netsource.DEFAULT) -> list[str]:
    """Every program the lab runs: OpenSTA, ngspice, Yosys, and Magic and netgen to extract."""
    return [STA, NGSPICE, YOSYS] + (["magic", "netgen"] if source == "extracted" else [])


def preflight(source: str = netsource.DEFAULT) -> None:
    """Before the lab runs anything: each of its programs on PATH (else an error naming it),
    and ``source`` a netlist kind :mod:`bulty.char.source` knows."""
    if source not in netsource.SOURCES:
        raise SignoffError(f"no netlist kind {source!r} (one of {', '.join(netsource.SOURCES)})")
    for tool in lab_tools(source):
        _need(tool)


def run(lib: str | os.PathLike, ff_lib: str | os.PathLike | None, out_dir: str | os.PathLike,
        kit: kitmod.Kit | None = None, overrides: dict[str, float] | None = None, name: str = "base",
        source: str = netsource.DEFAULT, nets: dict[str, netsource.Netlist] | None = None,
        cell: str | None = None) -> GatedLab:
    """OpenSTA, the written tables, then ngspice on one run of the lab; logs in ``out_dir``.
    ``source``: the netlist the files were made from (``extracted`` or ``plain``); ``nets``:
    both cells' netlists already made (:func:`netlists`); ``cell``: the clock gate under
    test (None: the one of GATES ``lib`` holds)."""
    libs = read_libs(lib, ff_lib, cell)
    lacks = libs.delays_missing()
    if lacks:
        raise LabCannotRun(f"{', '.join(dict.fromkeys(map(str, libs.paths)))}: no {', no '.join(lacks)} arc, so "
                           f"OpenSTA times no path of the lab (a class that misses the kit's tables is left out "
                           f"of the written library: UNMET.md)")
    out_dir = Path(out_dir).resolve()          # the tools run in it: every path they get is absolute
    borrow.preflight(source if nets is None else "plain")     # netlists given: nothing to extract
    kit = kit or kitmod.load()
    sta = run_sta(*libs.paths, out_dir, overrides, name, libs.cell)
    nets = nets or netlists(kit, source, out_dir, libs.cell)
    missing = [c for c in libs.cells if c not in nets]
    if missing:
        raise SignoffError(f"gated lab: no netlist of {', '.join(missing)} given")
    spice = run_spice(sta.params, libs, out_dir, {c: nets[c].subckt for c in libs.cells}, kit, name)
    lab = GatedLab(name, sta, expected(libs, sta.params), spice, nets[libs.cell].source, libs.gate_checks(),
                   libs.cell)
    write_atomic(out_dir / f"gated_summary_{name}.txt", lab.summary() + "\n")
    return lab


# -- Yosys: clockgate onto the written gate, the flops onto the written flop --------------------
_SELECTED = re.compile(r"^Selected (rising|falling) edge ICG \\?(\S+) from Liberty file", re.MULTILINE)
_YOSYS_PROBLEM = re.compile(r"^(?:ERROR|Warning)\b.*$", re.MULTILINE)

# OpenSTA's read-back of the Yosys netlist: the written files, the netlist, and each
# clock gate's enable checks reported (a clock-gating check end-point, as in the lab)
_READBACK_TCL = """\
# bulty clock-gating lab: OpenSTA reads back Yosys's clock-gated netlist
read_liberty $::env(BULTY_LIB)
if {[file normalize $::env(BULTY_FF_LIB)] ne [file normalize $::env(BULTY_LIB)]} { read_liberty $::env(BULTY_FF_LIB) }
read_verilog $::env(BULTY_NETLIST)
link_design $::env(BULTY_TOP)
set icgs [get_cells -filter "ref_name == $::env(BULTY_ICG)" *]
puts "BULTY sta_icg [llength $icgs]"
puts "BULTY sta_ff [llength [get_cells -filter "ref_name == $::env(BULTY_FF)" *]]"
puts "BULTY sta_cells [llength [get_cells *]]"
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 0.5 -clock clk [get_ports {en d*}]
foreach c $icgs { report_checks -to [get_pins -of_objects $c -filter "direction == input"] -path_delay min_max -digits 4 }
"""


@dataclass
class ClockGateResult:
    icg: str                        # the gate clockgate must select: the one under test
    selected: str | None            # the ICG clockgate's log names (None: none selected)
    edge: str | None                # "rising" / "falling"
    counts: dict[str, float]        # mapped_icg, mapped_ff, readback_icg, readback_ff, sta_icg, sta_ff, sta_cells
    netlist: Path
    yosys_log: Path
    sta_log: Path | None
    errors: list[str] = field(default_factory=list)   # Yosys's or OpenSTA's error and warning lines
    dont_use: tuple[str, ...] = ()  # the gates clockgate was told not to use (-dont_use)
    test_tie: str | None = None     # what the written netlist puts on the gate's test pin (if it has one)

    def misses(self) -> list[str]:
        """What is not as it must be: the gate selected, its test pin tied low, the counts
        before and after the read-back, OpenSTA's reading of it."""
        out = list(self.errors)
        icg, test_pin = self.icg, GATES[self.icg].test_pin if self.icg in GATES else None
        if self.selected != icg or self.edge != "rising":
            edge = f" ({self.edge} edge)" if self.edge else ""
            told = f" (told not to use {', '.join(self.dont_use)})" if self.dont_use else ""
            out.append(f"clockgate selected {self.selected or 'no ICG'}{edge}, not {icg} for rising-edge flops{told}")
        c = self.counts
        if not self.errors:
            if c.get("mapped_icg") != 1 or not c.get("mapped_ff"):
                out.append(f"the mapped netlist holds {c.get('mapped_icg')} {icg} and {c.get('mapped_ff')} {FF}")
            for who in ("readback", "sta"):
                if (c.get(f"{who}_icg"), c.get(f"{who}_ff")) != (c.get("mapped_icg"), c.get("mapped_ff")):
                    out.append(f"{who}: {c.get(f'{who}_icg')} {icg} and {c.get(f'{who}_ff')} {FF} read back, "
                               f"{c.get('mapped_icg')} and {c.get('mapped_ff')} written")
            if c.get("sta_cells") != (c.get("mapped_icg") or 0) + (c.get("mapped_ff") or 0):
                out.append(f"OpenSTA reads {c.get('sta_cells')} instances back")
            if test_pin and self.test_tie != "1'b0":
                out.append(f"the written {icg} has its test pin {test_pin} on {self.test_tie or 'nothing'}, "
                           f"not tied low")
        return out

    def summary(self) -> str:
        c = self.counts
        told = f" (-dont_use {', '.join(self.dont_use)})" if self.dont_use else ""
        tie = f", its {GATES[self.icg].test_pin} on {self.test_tie}" if self.test_tie else ""
        return (f"clockgate: Yosys selected {self.selected or 'no ICG'} ({self.edge or '-'} edge){told}{tie}; "
                f"{c.get('mapped_icg', 0):g} gate(s) and {c.get('mapped_ff', 0):g} {FF} written, "
                f"Yosys read back {c.get('readback_icg', 0):g} and {c.get('readback_ff', 0):g}, OpenSTA "
                f"{c.get('sta_icg', 0):g} and {c.get('sta_ff', 0):g} ({self.netlist.name})")


def _test_tie(netlist: Path, icg: str) -> str | None:
    """What the written netlist connects ``icg``'s test pin to (None: no such instance or pin)."""
    pin = GATES[icg].test_pin if icg in GATES else None
    if not pin or not netlist.exists():
        return None
    m = re.search(rf"\b{re.escape(icg)}\s+\S+\s*\(([^;]*)\);", netlist.read_text(errors="replace"))
    c = re.search(rf"\.{pin}\(([^)]*)\)", m.group(1)) if m else None
    return c.group(1).strip() if c else None


def clockgate(lib: str | os.PathLike, ff_lib: str | os.PathLike | None, out_dir: str | os.PathLike,
              icg: str | None = None, dont_use: list[str] | tuple[str, ...] | None = None) -> ClockGateResult:
    """Yosys's clockgate on ``designs/enable_reg.v`` with the gate from ``lib`` and the flops
    mapped onto ``ff_lib``'s sdfxtp_1 (None: ``lib`` holds both), the netlist read back by
    Yosys and OpenSTA. ``icg``: the gate clockgate must select (None: the one of GATES
    ``lib`` holds); ``dont_use``: the cells clockgate is told not to use (None: the other
    gates of GATES that ``lib`` holds; clockgate by itself prefers the gate with the fewest
    test pins, then the smallest area). A failed assertion of the script (no gate or
    another gate selected, a cell left unmapped) or any warning is a miss of the result,
    not an exception: the check ran and failed. A missing program is an exception (the
    check could not run)."""
    ff_lib = ff_lib or lib
    for p in (lib, ff_lib):
        if not Path(p).is_file():
            raise SignoffError(f"{p}: no such Liberty file")
    ref = read_reference(lib)
    icg = pick_gate(ref, icg)
    dont_use = tuple(c for c in held_gates(ref) if c != icg) if dont_use is None else tuple(dont_use)
    design, top = RTL, RTL_TOP
    out_dir = Path(out_dir).resolve()          # the tools run in it: every path they get is absolute
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{top}_gated.v"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, TMPDIR=tempfile.gettempdir(), **_lib_env(lib, ff_lib), BULTY_DESIGN=str(design),
               BULTY_TOP=top, BULTY_ICG=icg, BULTY_FF=FF, BULTY_MAP=str(FF_MAP), BULTY_NETLIST=str(netlist),
               BULTY_DONT_USE=" ".join(dont_use))
    say("bulty gating", f"running yosys clockgate on {design.name}")
    (out_dir / "clockgate.log").unlink(missing_ok=True)
    proc = subprocess.run([_need(YOSYS), "-q", "-c", str(CLOCKGATE_TCL)], cwd=out_dir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    ylog = write_atomic(out_dir / "yosys_clockgate.log", proc.stdout)
    cg = out_dir / "clockgate.log"
    cg_text = cg.read_text(errors="replace") if cg.exists() else ""
    m = _SELECTED.search(cg_text)
    counts = {k: float(v) for k, v in _RESULT.findall(proc.stdout)}
    errors = [f"yosys: {e.strip()}" for e in _YOSYS_PROBLEM.findall(proc.stdout)]
    if proc.returncode != 0 and not errors:
        errors.append(f"yosys: exit code {proc.returncode} (log {ylog})")
    res = ClockGateResult(icg, m.group(2) if m else None, m.group(1) if m else None, counts, netlist, ylog, None,
                          errors, dont_use, _test_tie(netlist, icg))
    if proc.returncode != 0 or not netlist.exists():
        return res
    script = write_atomic(out_dir / "readback.tcl", _READBACK_TCL)
    env = dict(os.environ, **_lib_env(lib, ff_lib), BULTY_NETLIST=str(netlist), BULTY_TOP=top,
               BULTY_ICG=icg, BULTY_FF=FF)
    proc = subprocess.run([_need(STA), "-no_init", "-exit", str(script)], cwd=out_dir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    res.sta_log = write_atomic(out_dir / "readback_sta.log", proc.stdout)
    res.errors += [f"OpenSTA read-back: {e}" for e in problems(proc.stdout)]
    if proc.returncode != 0:
        res.errors.append(f"OpenSTA read-back: exit code {proc.returncode} (log {res.sta_log})")
    res.counts.update({k: float(v) for k, v in _RESULT.findall(proc.stdout)})
    if _GATING_END not in proc.stdout and not res.errors:
        # a file without GATE's checks gives OpenSTA none to time there: the miss names them
        lacks = [k for k in GATE_CHECKS if k not in ref.timing_types(icg, "GATE", "CLK")]
        why = (f": the file has no {' and no '.join(lacks)} arc on GATE from CLK, so OpenSTA times no "
               f"clock-gating check on the gate" if lacks else "")
        res.errors.append(f"OpenSTA read-back: the gate's enable is not a clock-gating check end-point{why} "
                          f"(log {res.sta_log})")
    return res
