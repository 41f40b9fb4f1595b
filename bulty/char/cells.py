"""The project's own small descriptions of the cells it characterises.

A description says what the cell *is* (pins, function, the latch or ff group,
power pins) and which arcs to measure with which procedure. It holds no
measured number: every value in a written Liberty comes from ngspice runs.
The table grids (index_1/index_2) are read from the kit's shipped tables of
the same arc, so that the two can be compared point by point.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from bulty.errors import UnknownCell


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str                 # "input" | "output"
    clock: bool = False
    function: str | None = None    # Liberty boolean function of an output pin
    nextstate_type: str | None = None   # a flop's data pin: "data", "scan_in", "scan_enable"
    signal_type: str | None = None      # in the test_cell: test_scan_in, test_scan_enable, test_scan_out


@dataclass(frozen=True)
class Arc:
    """One Liberty timing group: ``pin`` is the pin that owns the group.

    procedure: the registered characterisation procedure (bulty.char.procedures)
    sensitize: other inputs held at a logic level while the arc is measured
    tables: the Liberty tables the arc carries, where its family leaves a choice
      (a min_pulse_width arc: rise_constraint for a high pulse, fall_constraint
      for a low one); empty: the family's tables
    cases: several sensitizations (each added to ``sensitize``) under which the
      arc is measured; the table carries the worse (larger) value at each point
      (a scan enable's setup and hold differ with which of D and SCD is high)
    monotonic: the constraint's criterion passes at every offset above its
      boundary; off where it may pass, fail and pass again as the offset
      grows: each search is then verified by runs above its result, and a
      failure there re-opens it (bulty.char.constraint), so the value is the
      smallest offset past which every offset tried passes
    """
    pin: str
    related_pin: str
    timing_type: str
    procedure: str
    timing_sense: str | None = None
    sensitize: tuple[tuple[str, int], ...] = ()
    tables: tuple[str, ...] = ()
    cases: tuple[tuple[tuple[str, int], ...], ...] = ()
    monotonic: bool = True

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin} {self.timing_type}"


@dataclass(frozen=True)
class CellSpec:
    name: str
    ports: tuple[str, ...]          # subckt port order, as in the kit's netlist
    pins: tuple[Pin, ...]
    arcs: tuple[Arc, ...]
    latch: dict | None = None       # {"names": ("IQ","IQ_N"), "data_in": "D", "enable": "GATE"}
    ff: dict | None = None          # {"names": ("IQ","IQ_N"), "clocked_on": "CLK", "next_state": "..."}
    test_cell: dict | None = None   # a scan cell's non-scan view: {"ff": {... "next_state": "D"}}
    clock_gate: dict | None = None  # an integrated clock gate: {"type": "latch_posedge", "clock": "CLK",
                                    #   "enable": "GATE", "test": "SCE" or None, "state": "M0",
                                    #   "data": the latch's input function ("GATE" or "GATE|SCE")}
    pg_pins: tuple[tuple[str, str], ...] = (("VGND", "primary_ground"), ("VNB", "pwell"),
                                            ("VPB", "nwell"), ("VPWR", "primary_power"))
    extra: dict = field(default_factory=dict)

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name}: no pin {name!r}")

    @property
    def kind(self) -> str:
        """What the cell is, for the procedures to ask: ``"latch"`` (a level-sensitive
        latch: D passes while its enable is open), ``"flop"`` (edge-triggered) or
        ``"clock_gate"`` (an integrated clock gate: a latch on the enable, transparent
        while the clock is at its idle level, ANDed with the clock)."""
        if self.clock_gate:
            return "clock_gate"
        if self.ff:
            return "flop"
        if self.latch:
            return "latch"
        raise KeyError(f"{self.name}: no latch, ff or clock-gate description")

    def latch_enable(self) -> tuple[str, int]:
        """The latch's enable pin and the level (1 or 0) at which the latch is open:
        ``enable : "GATE"`` is open high, ``"!GATE_N"`` open low."""
        if not self.latch:
            raise KeyError(f"{self.name}: no latch group")
        e = self.latch["enable"]
        return e.lstrip("!"), 0 if e.startswith("!") else 1

    def clock_edge(self) -> tuple[str, int]:
        """A flop's clock pin and the level its capturing edge goes to: ``clocked_on :
        "CLK"`` captures on the rising edge (1), ``"!CLK"`` on the falling one (0)."""
        if self.clock_gate:
            # Liberty's latch_posedge: the enable latch is transparent while the clock is low
            # and shuts on its rising edge (bulty.char.gating measures this before any check)
            return self.clock_gate["clock"], 1 if "posedge" in self.clock_gate["type"] else 0
        if not self.ff:
            raise KeyError(f"{self.name}: no ff group")
        c = self.ff["clocked_on"].replace(" ", "")
        return c.lstrip("!"), 0 if c.startswith("!") else 1

    def next_state(self, levels: dict[str, int]) -> int:
        """The value a flop's clock edge captures with its inputs at ``levels``; a clock
        gate's: the enable its latch holds through the clock's active phase (1: GCLK
        pulses, 0: GCLK stays low)."""
        if self.clock_gate:
            return evaluate(self.clock_gate["data"], levels)
        if not self.ff:
            raise KeyError(f"{self.name}: no ff group")
        return evaluate(self.ff["next_state"], levels)

    def statetable(self) -> tuple[str, str, str]:
        """A clock gate's latch as Liberty's ``statetable``: (input pins, internal node,
        table). Derived from the description: while the clock is at its transparent level
        the node takes the latch's data function of the other inputs; at the other level it
        holds (N)."""
        cg = self.clock_gate
        if not cg:
            raise KeyError(f"{self.name}: no clock-gate description")
        clk, closes_to = self.clock_edge()
        others = [p for p in self.inputs if p != clk]
        hl = "LH"
        rows = []
        for lv in itertools.product((0, 1), repeat=len(others)):
            d = evaluate(cg["data"], dict(zip(others, lv)))
            rows.append(" ".join([hl[1 - closes_to]] + [hl[v] for v in lv]) + f" : - : {hl[d]}")
        rows.append(" ".join([hl[closes_to]] + ["-"] * len(others)) + " : - : N")
        return " ".join([clk] + others), cg["state"], ",".join(rows)

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def output(self) -> str:
        outs = [p.name for p in self.pins if p.direction == "output"]
        return outs[0]


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|*+^()'])|([01]))")


def evaluate(expr: str, levels: dict[str, int]) -> int:
    """A Liberty boolean function (``!`` or a trailing ``'``: not; ``&``, ``*`` or a
    blank: and; ``|``, ``+``: or; ``^``: xor; parentheses) at logic ``levels``."""
    toks, pos = [], 0
    while pos < len(expr):
        if expr[pos:].strip() == "":
            break
        m = _TOKEN.match(expr, pos)
        if not m:
            raise ValueError(f"cannot read Liberty function {expr!r} at {expr[pos:]!r}")
        toks.append(m.group(1) or m.group(2) or m.group(3))
        pos = m.end()
    k = 0

    def peek():
        return toks[k] if k < len(toks) else None

    def take():
        nonlocal k
        if k >= len(toks):
            raise ValueError(f"cannot read Liberty function {expr!r}: it ends too soon")
        k += 1
        return toks[k - 1]

    def primary() -> int:
        t = take()
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t and t[0].isalpha() or t == "_":
            if t not in levels:
                raise ValueError(f"{expr!r}: no level for {t!r}")
            v = int(levels[t])
        else:
            raise ValueError(f"cannot read Liberty function {expr!r} at {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx() -> int:
        v = primary()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xorx() -> int:
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx() -> int:
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if k != len(toks):
        raise ValueError(f"cannot read Liberty function {expr!r}: {toks[k]!r} left over")
    return v


DLXTP_1 = CellSpec(
    name="sky130_fd_sc_hd__dlxtp_1",
    ports=("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"),
    pins=(Pin("D", "input"), Pin("GATE", "input", clock=True), Pin("Q", "output", function="IQ")),
    latch={"names": ("IQ", "IQ_N"), "data_in": "D", "enable": "GATE"},
    arcs=(
        # through the open latch: GATE held high, Q follows D
        Arc("Q", "D", "combinational", "transparent_delay", "positive_unate", (("GATE", 1),)),
        # the opening edge: Q takes the value D already holds
        Arc("Q", "GATE", "rising_edge", "enable_to_q", "non_unate"),
        # the closing (falling) edge of GATE captures D
        Arc("D", "GATE", "setup_falling", "latch_setup"),
        Arc("D", "GATE", "hold_falling", "latch_hold"),
        # the shortest high pulse of GATE after which the latch holds a new value
        Arc("GATE", "GATE", "min_pulse_width", "min_pulse_width", tables=("rise_constraint",)),
    ),
)

# scan (SCE=0 off) held levels of each constrained pin of a scan flop: D decides with
# SCE low, SCD with SCE high; SCE with D and SCD at opposite levels, both ways
_D_PATH = (("SCE", 0), ("SCD", 0))
_SCD_PATH = (("SCE", 1), ("D", 0))
_SCE_CASES = ((("D", 1), ("SCD", 0)), (("D", 0), ("SCD", 1)))

SDFXTP_1 = CellSpec(
    name="sky130_fd_sc_hd__sdfxtp_1",
    ports=("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"),
    pins=(Pin("CLK", "input", clock=True), Pin("D", "input", nextstate_type="data"),
          Pin("SCD", "input", nextstate_type="scan_in", signal_type="test_scan_in"),
          Pin("SCE", "input", nextstate_type="scan_enable", signal_type="test_scan_enable"),
          Pin("Q", "output", function="IQ", signal_type="test_scan_out")),
    ff={"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"},
    test_cell={"ff": {"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D"}},
    arcs=(
        # the rising clock edge copies the master's value to Q (D path, data set well before)
        Arc("Q", "CLK", "rising_edge", "clock_to_q", "non_unate", _D_PATH),
        # setup: while a slow data ramp overlaps a slow clock ramp, CLK->Q runs up to ~25 %
        # above its early-data value, so the pushout criterion passes, fails and passes again
        # as the offset grows: each setup search is verified above its result
        Arc("D", "CLK", "setup_rising", "ff_setup", sensitize=_D_PATH, monotonic=False),
        Arc("D", "CLK", "hold_rising", "ff_hold", sensitize=_D_PATH),
        Arc("SCD", "CLK", "setup_rising", "ff_setup", sensitize=_SCD_PATH, monotonic=False),
        Arc("SCD", "CLK", "hold_rising", "ff_hold", sensitize=_SCD_PATH),
        Arc("SCE", "CLK", "setup_rising", "ff_setup", cases=_SCE_CASES, monotonic=False),
        Arc("SCE", "CLK", "hold_rising", "ff_hold", cases=_SCE_CASES),
        # the shortest high and low pulses of CLK after which Q holds a new value of D
        Arc("CLK", "CLK", "min_pulse_width", "min_pulse_width", sensitize=_D_PATH,
            tables=("rise_constraint", "fall_constraint")),
    ),
)


def _gate_checks(pin: str, clock: str, sensitize: tuple[tuple[str, int], ...] = ()) -> tuple[Arc, ...]:
    """A clock gate's enable checks: setup and hold of ``pin`` against the clock edge that
    shuts the enable latch (rising for latch_posedge, as bulty.char.gating measures)."""
    return (Arc(pin, clock, "setup_rising", "gate_setup", sensitize=sensitize),
            Arc(pin, clock, "hold_rising", "gate_hold", sensitize=sensitize))


DLCLKP_1 = CellSpec(
    name="sky130_fd_sc_hd__dlclkp_1",
    ports=("CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"),
    pins=(Pin("CLK", "input", clock=True), Pin("GATE", "input"), Pin("GCLK", "output")),
    clock_gate={"type": "latch_posedge", "clock": "CLK", "enable": "GATE", "test": None,
                "state": "M0", "data": "GATE", "out": "GCLK"},
    arcs=(
        # the enabled gate passes the clock: NAND(CLK, latch) then an inverter
        Arc("GCLK", "CLK", "combinational", "gated_clock", "positive_unate", (("GATE", 1),)),
        *_gate_checks("GATE", "CLK"),
        # the shortest high pulse GCLK still passes whole, and the shortest low pulse
        # that lets the latch take a new enable
        Arc("CLK", "CLK", "min_pulse_width", "min_pulse_width", sensitize=(),
            tables=("rise_constraint", "fall_constraint")),
    ),
)

SDLCLKP_4 = CellSpec(
    name="sky130_fd_sc_hd__sdlclkp_4",
    ports=("CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"),
    pins=(Pin("CLK", "input", clock=True), Pin("GATE", "input"), Pin("SCE", "input"), Pin("GCLK", "output")),
    clock_gate={"type": "latch_posedge_precontrol", "clock": "CLK", "enable": "GATE", "test": "SCE",
                "state": "M0", "data": "GATE|SCE", "out": "GCLK"},
    arcs=(
        Arc("GCLK", "CLK", "combinational", "gated_clock", "positive_unate", (("GATE", 1), ("SCE", 0))),
        # the test pin ORs with GATE before the latch: each is checked with the other low
        *_gate_checks("GATE", "CLK", (("SCE", 0),)),
        *_gate_checks("SCE", "CLK", (("GATE", 0),)),
        Arc("CLK", "CLK", "min_pulse_width", "min_pulse_width", sensitize=(("SCE", 0),),
            tables=("rise_constraint", "fall_constraint")),
    ),
)

CELLS: dict[str, CellSpec] = {c.name: c for c in (DLXTP_1, SDFXTP_1, DLCLKP_1, SDLCLKP_4)}


def spec(cell: str) -> CellSpec:
    try:
        return CELLS[cell]
    except KeyError:
        raise UnknownCell(f"{cell}: bulty has no description of this cell (known: {', '.join(CELLS)})") from None
