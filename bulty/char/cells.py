"""The project's own small descriptions of the cells it characterises.

A description says what the cell *is* (pins, function, the latch or ff group,
power pins) and which arcs to measure with which procedure. It holds no
measured number: every value in a written Liberty comes from ngspice runs.
The table grids (index_1/index_2) are read from the kit's shipped tables of
the same arc, so that the two can be compared point by point.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str                 # "input" | "output"
    clock: bool = False
    function: str | None = None    # Liberty boolean function of an output pin


@dataclass(frozen=True)
class Arc:
    """One Liberty timing group: ``pin`` is the pin that owns the group.

    procedure: the registered characterisation procedure (bulty.char.procedures)
    sensitize: other inputs held at a logic level while the arc is measured
    tables: the Liberty tables the arc carries, where its family leaves a choice
      (a min_pulse_width arc: rise_constraint for a high pulse, fall_constraint
      for a low one); empty: the family's tables
    """
    pin: str
    related_pin: str
    timing_type: str
    procedure: str
    timing_sense: str | None = None
    sensitize: tuple[tuple[str, int], ...] = ()
    tables: tuple[str, ...] = ()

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
    ff: dict | None = None
    pg_pins: tuple[tuple[str, str], ...] = (("VGND", "primary_ground"), ("VNB", "pwell"),
                                            ("VPB", "nwell"), ("VPWR", "primary_power"))
    extra: dict = field(default_factory=dict)

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name}: no pin {name!r}")

    def latch_enable(self) -> tuple[str, int]:
        """The latch's enable pin and the level (1 or 0) at which the latch is open:
        ``enable : "GATE"`` is open high, ``"!GATE_N"`` open low."""
        if not self.latch:
            raise KeyError(f"{self.name}: no latch group")
        e = self.latch["enable"]
        return e.lstrip("!"), 0 if e.startswith("!") else 1

    @property
    def output(self) -> str:
        outs = [p.name for p in self.pins if p.direction == "output"]
        return outs[0]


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

CELLS: dict[str, CellSpec] = {c.name: c for c in (DLXTP_1,)}


def spec(cell: str) -> CellSpec:
    try:
        return CELLS[cell]
    except KeyError:
        raise KeyError(f"bulty has no description of cell {cell!r} (known: {', '.join(CELLS)})") from None
