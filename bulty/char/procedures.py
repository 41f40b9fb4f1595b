"""Characterisation procedures: the registry, the run context, tasks and tables.

A procedure (registered by name in PROCEDURES, as CharLib registers its
procedures) takes the run context and an arc and yields the simulation tasks
(each a whole deck: one ngspice process loops over many points). The
procedures live one module per arc family, each registering its own:
``delay`` (combinational and edge delay and transition), ``constraint``
(setup and hold), ``pulse`` (min_pulse_width), ``capacitance`` (pin
capacitance), ``leakage`` (leakage power per state). A one-shot
procedure returns a :class:`Planned`: its tasks and a ``collect`` function that
turns their printed measurements into Liberty tables in library units. A
procedure that needs several rounds (a grid that grows by the grid rule) is a
generator: it yields a list of tasks, is sent their results, and at the end
returns ``(tables, report)``; :func:`steps` gives every procedure that form.
The physics of each measurement is in the procedure's docstring.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Generator

import numpy as np

from bulty import gates
from bulty.char.cells import Arc, CellSpec
from bulty.char.header import Header
from bulty.errors import SimulationError
from bulty.spice.accuracy import PRODUCT, Accuracy
from bulty.spice.pwl import Edge, full_ramp, pwl_points, spice_vector


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Grid:
    """A table's points in library units: index_1 (rows), index_2 (columns)."""
    template: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] = ()
    base: str | None = None      # the header template this one's variables come from


def named_grid(g: Grid, shipped: Grid, table: str) -> Grid:
    """``g`` under the shipped template where its points are the shipped ones, else under
    a template of bulty's own (``bulty_vio_11_10``) with the shipped template's variables."""
    if (g.index_1, g.index_2) == (shipped.index_1, shipped.index_2):
        return shipped
    if not g.index_2:               # a one-axis table: a pulse width against its related slew
        name = f"bulty_constraint_{len(g.index_1)}"
    else:
        kind = "vio" if table in CONSTRAINT_TABLES else "del"
        name = f"bulty_{kind}_{len(g.index_1)}_{len(g.index_2)}"
    return Grid(name, g.index_1, g.index_2, base=shipped.base or shipped.template)


@dataclass
class Table:
    """A measured table, in library units, ready for Liberty."""
    name: str                     # cell_rise, rise_transition, rise_constraint, ...
    grid: Grid
    values: np.ndarray            # shape (len(index_1), len(index_2))


@dataclass
class Context:
    hdr: Header
    spec: CellSpec
    subckt: str                   # the cell's netlist: the kit's, or a changed copy
    model_lib: str                # the kit's combined model library (``.lib <file> <process>``)
    grids: dict[tuple[str, str], Grid]    # (arc.name, table name) -> grid
    pushout_pct: float = gates.PUSHOUT     # violation_delay_degrade_pct / 100, read from the shipped arcs
    sim: Accuracy = PRODUCT       # ngspice's transient accuracy per kind of deck (bulty.spice.accuracy)
    models: str | None = None     # a trimmed include of just the devices the subckt uses
                                  #   (bulty.spice.models), read instead of the whole library
    resolution: float = gates.RESOLUTION   # s, bisection stops at this width
    constraint_load: float | None = None   # library units: output load while constraints, pulse widths,
                                           #   pin caps and leakage are measured (the smallest delay load)
    cap_slew: float | None = None          # library units: input ramp of the pin-capacitance runs
    refine: bool = True           # constraint grids grow by the grid rule (off: measure the given grids)
    criteria: tuple[str, ...] = ("pushout", "pass_fail")   # constraint criteria to measure
    # on given grids (refine off): a predicted value (s) of a bisected table at a point, e.g. a
    # model's own table (playback); it only narrows the first bracket (bulty.char.search)
    predict: Callable[[Arc, str, tuple[float, float]], float] | None = None

    def predicted(self, arc: Arc, tables: tuple[str, ...], points) -> dict:
        """``{point: (value per table) or None}`` for a bisection on given points."""
        if self.predict is None:
            return {p: None for p in points}
        return {p: tuple(self.predict(arc, t, p) for t in tables) for p in points}

    def grid(self, arc: Arc, table: str) -> Grid:
        try:
            return self.grids[(arc.name, table)]
        except KeyError:
            raise SimulationError(f"{self.spec.name} {arc.name}: no grid for {table}") from None

    # -- unit conversion ---------------------------------------------------
    def t(self, x: float) -> float:
        """library time units -> s"""
        return x * self.hdr.time_unit

    def c(self, x: float) -> float:
        """library capacitance units -> F"""
        return x * self.hdr.cap_unit

    def ramp(self, slew_s: float, rising: bool) -> float:
        h = self.hdr
        lo, up = (h.slew_lower_rise, h.slew_upper_rise) if rising else (h.slew_lower_fall, h.slew_upper_fall)
        return full_ramp(slew_s, lo, up, h.slew_derate)

    def pwl(self, edges: list[Edge], v_start: float) -> str:
        h = self.hdr
        # rise and fall may differ in thresholds: build each ramp with its own
        pts = [(0.0, v_start)]
        for e in edges:
            lo, up = ((h.slew_lower_rise, h.slew_upper_rise) if e.rising
                      else (h.slew_lower_fall, h.slew_upper_fall))
            seg = pwl_points([e], h.vdd, pts[-1][1], h.in_rise, h.in_fall, lo, up, h.slew_derate)
            if seg[1][0] <= pts[-1][0]:
                raise ValueError(f"edge at {e.t_th:.4g} s overlaps the previous ramp")
            pts.extend(seg[1:])
        return spice_vector(pts)

    def deck_values(self, title: str, search: bool = False) -> dict:
        """What every deck template needs; ``search``: a bisection deck (its own accuracy)."""
        spec, h = self.spec, self.hdr
        sim = self.sim.search if search else self.sim.tables
        inputs = [p.name for p in spec.pins if p.direction == "input"]
        models = (f'.include "{self.models}"' if self.models
                  else f'.lib "{self.model_lib}" {h.process}')
        return dict(title=title, models=models,
                    temperature=h.temperature, subckt=self.subckt.rstrip(), vdd=h.vdd,
                    sources={p: 0 for p in inputs}, ports=spec.ports, cell=spec.name,
                    outputs=[spec.output], step=sim.step(), sim_options=sim.options(),
                    options="")


@dataclass
class Task:
    key: str            # unique within a run, also the run-folder name
    what: str           # cell, arc and points, for error messages
    deck: str


@dataclass
class Planned:
    tasks: list[Task]
    collect: Callable[[dict[str, dict[str, float]]], list[Table]]
    report: dict = field(default_factory=dict)


Results = dict[str, dict[str, float]]            # task key -> its BULTY measurements
Steps = Generator[list[Task], Results, tuple[list[Table], dict]]

PROCEDURES: dict[str, Callable[[Context, Arc], "Planned | Steps"]] = {}


def steps(ctx: Context, name: str, arc: Arc | None) -> Steps:
    """Procedure ``name`` on ``arc`` as a generator of task rounds returning (tables, report)."""
    out = PROCEDURES[name](ctx, arc)
    if not isinstance(out, Planned):
        return out

    def one_round() -> Steps:
        results = yield out.tasks
        return out.collect(results), out.report
    return one_round()


# the pool of the drive under way (bulty.char.pool sets it): with one, ``together``
# runs each part in a thread of its own that advances as its own tasks finish
RUNNER = None


def together(gens: dict) -> Generator[list[Task], Results, dict]:
    """Several generators of task rounds run side by side; returns ``{name: its return
    value}``. Inside a drive (``pool.drive``), each runs in a thread of its own and
    advances as soon as its own tasks are done; without one (a test driving a
    procedure directly) they go in lock-step: each round yields the union of their
    tasks and sends each its own results. A procedure whose tables grow their
    grids apart (each table of an arc its own grid) runs its tables so."""
    if RUNNER is not None:
        return RUNNER.parallel(gens)
    done: dict = {}
    waiting: dict[str, list[Task]] = {}
    for name, gen in gens.items():
        try:
            waiting[name] = next(gen)
        except StopIteration as stop:
            done[name] = stop.value
    while waiting:
        results = yield [t for ts in waiting.values() for t in ts]
        for name in list(waiting):
            mine = {t.key: results[t.key] for t in waiting[name]}
            try:
                waiting[name] = gens[name].send(mine)
            except StopIteration as stop:
                done[name] = stop.value
                del waiting[name]
    return done


# procedure name -> the Liberty tables its arcs carry (none: a cell-level measurement)
TABLES: dict[str, tuple[str, ...]] = {}


def procedure(name: str, tables: tuple[str, ...] = ()):
    """Register a procedure under ``name``, with the tables its arcs carry."""
    def deco(fn):
        PROCEDURES[name] = fn
        TABLES[name] = tables
        return fn
    return deco


def flop_sensitization(ctx: Context, arc: Arc, pin: str | None = None,
                       case: tuple[tuple[str, int], ...] = ()) -> tuple[str, int, str, dict, dict]:
    """A flop arc's clock pin, the level its capturing edge goes to, the data pin that
    moves (``pin``, or the one input the arc's ``sensitize`` and ``case`` leave free
    beside the clock), the levels held on the others, and ``{pin level: the value the
    capturing edge stores}``. A SimulationError names the arc where the related pin is
    not the clock, no single pin is left free, or the pin does not decide Q."""
    spec = ctx.spec
    clk, cap = spec.clock_edge()
    if arc.related_pin != clk:
        raise SimulationError(f"{spec.name} arc {arc.name}: the related pin is not the clock {clk}")
    held = {**dict(arc.sensitize), **dict(case)}
    if pin is None:
        free = [p for p in spec.inputs if p != clk and p not in held]
        if len(free) != 1:
            raise SimulationError(f"{spec.name} arc {arc.name}: sensitize leaves {free}, not one data pin")
        pin = free[0]
    q = {v: spec.next_state({**held, pin: v}) for v in (0, 1)}
    if q[0] == q[1]:
        raise SimulationError(f"{spec.name} arc {arc.name}: {pin} does not decide Q with {held}")
    return clk, cap, pin, held, q


def settle_time(load_f: float) -> float:
    """Time (s) left after an input edge for the output to settle: 0.6 ns plus 25 ns per pF."""
    return 0.6e-9 + 25e3 * load_f


def need(res: dict[str, float], key: str, what: str) -> float:
    v = res.get(key)
    if v is None or not math.isfinite(v):
        raise SimulationError(f"{what}: measurement {key} missing or not a number")
    return v


def slug(arc: Arc) -> str:
    return f"{arc.related_pin}_{arc.pin}_{arc.timing_type}"


# every arc family registers its procedures when imported (bottom: they import this module)
from bulty.char import capacitance, constraint, delay, gating, leakage, pulse  # noqa: E402,F401
