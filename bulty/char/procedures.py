"""Characterisation procedures: each turns one arc into ngspice tasks and back into tables.

A procedure (registered by name in PROCEDURES, as CharLib registers its
procedures) takes the run context and an arc and yields the simulation tasks
(each a whole deck: one ngspice process loops over many points). A one-shot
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
from bulty.char import grid as grid_rule
from bulty.char.cells import Arc, CellSpec
from bulty.char.header import Header
from bulty.errors import SimulationError
from bulty.spice.deck import render
from bulty.spice.pwl import Edge, full_ramp, pwl_points, spice_vector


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
    kind = "vio" if table in dict(CONSTRAINT_PAIRS) else "del"
    return Grid(f"bulty_{kind}_{len(g.index_1)}_{len(g.index_2)}", g.index_1, g.index_2,
                base=shipped.base or shipped.template)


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
    model_lib: str
    grids: dict[tuple[str, str], Grid]    # (arc.name, table name) -> grid
    pushout_pct: float = gates.PUSHOUT     # violation_delay_degrade_pct / 100, read from the shipped arcs
    step: float = 20e-12          # s, maximum transient step (tight: trtol=1 reltol=1e-5)
    resolution: float = gates.RESOLUTION   # s, bisection stops at this width
    constraint_load: float | None = None   # library units: output load while constraints are measured
    refine: bool = True           # constraint grids grow by the grid rule (off: measure the given grids)
    criteria: tuple[str, ...] = ("pushout", "pass_fail")   # constraint criteria to measure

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

    def deck_values(self, title: str) -> dict:
        spec, h = self.spec, self.hdr
        inputs = [p.name for p in spec.pins if p.direction == "input"]
        return dict(title=title, model_lib=self.model_lib, process=h.process,
                    temperature=h.temperature, subckt=self.subckt.rstrip(), vdd=h.vdd,
                    sources={p: 0 for p in inputs}, ports=spec.ports, cell=spec.name,
                    outputs=[spec.output], step=f"{self.step:.3e}")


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


def procedure(name: str):
    def deco(fn):
        PROCEDURES[name] = fn
        return fn
    return deco


def _settle(load_f: float) -> float:
    """Time (s) left after an input edge for the output to settle: 0.6 ns plus 25 ns per pF."""
    return 0.6e-9 + 25e3 * load_f


def _need(res: dict[str, float], key: str, what: str) -> float:
    v = res.get(key)
    if v is None or not math.isfinite(v):
        raise SimulationError(f"{what}: measurement {key} missing or not a number")
    return v


def _meas_delay(name: str, pin_in: str, th_in: float, dir_in: str, out: str, th_out: float,
                dir_out: str, n_in: int = 1, n_out: int = 1) -> dict:
    return dict(name=name, spec=f"trig v({pin_in}) val={th_in:.6e} {dir_in}={n_in} "
                               f"targ v({out}) val={th_out:.6e} {dir_out}={n_out}")


def _meas_slew(name: str, out: str, lo: float, up: float, rising: bool, n: int = 1) -> dict:
    d = "rise" if rising else "fall"
    a, b = (lo, up) if rising else (up, lo)
    return dict(name=name, spec=f"trig v({out}) val={a:.6e} {d}={n} targ v({out}) val={b:.6e} {d}={n}")


def _output_meas(ctx: Context, prefix: str, pin_in: str, in_rises: bool, out_rises: bool,
                 n_in: int = 1, n_out: int = 1) -> list[dict]:
    """Delay (input threshold to output threshold) and output transition (slew thresholds)."""
    h, out = ctx.hdr, ctx.spec.output
    th_in = (h.in_rise if in_rises else h.in_fall) * h.vdd
    th_out = (h.out_rise if out_rises else h.out_fall) * h.vdd
    lo, up = ((h.slew_lower_rise, h.slew_upper_rise) if out_rises
              else (h.slew_lower_fall, h.slew_upper_fall))
    kind = "rise" if out_rises else "fall"
    return [
        _meas_delay(f"{prefix}_cell_{kind}", pin_in, th_in, "rise" if in_rises else "fall",
                    out, th_out, kind, n_in, n_out),
        _meas_slew(f"{prefix}_{kind}_transition", out, lo * h.vdd, up * h.vdd, out_rises, n_out),
    ]


def _delay_tables(ctx: Context, arc: Arc, make_point) -> Planned:
    """A 2-D (input slew x output load) delay/transition table set; one task per slew row."""
    spec = ctx.spec
    grid = ctx.grid(arc, "cell_rise")
    tasks = []
    for i, slew in enumerate(grid.index_1):
        points = []
        for j, load in enumerate(grid.index_2):
            points.append(make_point(f"p{i}_{j}", ctx.t(slew), ctx.c(load)))
        vals = ctx.deck_values(f"{spec.name} {arc.name} slew row {i}")
        for pin, level in arc.sensitize:
            vals["sources"][pin] = level * ctx.hdr.vdd
        tasks.append(Task(key=f"{_slug(arc)}_row{i}",
                          what=f"{spec.name} arc {arc.name}, input slew {slew} (row {i})",
                          deck=render("batch.sp.j2", points=points, **vals)))

    def collect(results: dict[str, dict[str, float]]) -> list[Table]:
        tabs = {n: np.zeros((len(grid.index_1), len(grid.index_2)))
                for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        for i in range(len(grid.index_1)):
            res = results[f"{_slug(arc)}_row{i}"]
            for j in range(len(grid.index_2)):
                what = f"{spec.name} arc {arc.name} point (slew {grid.index_1[i]}, load {grid.index_2[j]})"
                for n in tabs:
                    v = _need(res, f"p{i}_{j}_{n}", what)
                    if n.endswith("transition"):
                        v *= ctx.hdr.slew_derate
                    if v <= 0:
                        raise SimulationError(f"{what}: {n} = {v:g} s is not positive")
                    tabs[n][i, j] = v / ctx.hdr.time_unit
        return [Table(n, ctx.grid(arc, n) if (arc.name, n) in ctx.grids else grid, tabs[n]) for n in tabs]

    return Planned(tasks, collect)


def _slug(arc: Arc) -> str:
    return f"{arc.related_pin}_{arc.pin}_{arc.timing_type}"


@procedure("transparent_delay")
def transparent_delay(ctx: Context, arc: Arc) -> Planned:
    """Combinational arc through an open latch (GATE held at its enabling level).

    The related pin ramps up, then down; Q follows. Delay: input threshold to
    output threshold; transition: output slew thresholds times the derate.
    positive_unate: Q rises with the input; negative_unate: Q falls.
    """
    pos = arc.timing_sense != "negative_unate"
    pin = arc.related_pin

    def point(key: str, slew: float, load: float) -> dict:
        rr, rf = ctx.ramp(slew, True), ctx.ramp(slew, False)
        s = _settle(load)
        t_r = rr + 0.1e-9
        t_f = t_r + rr + rf + s
        tstop = t_f + rf + s
        edges = [Edge(t_r, True, slew), Edge(t_f, False, slew)]
        meas = (_output_meas(ctx, key, pin, True, pos) + _output_meas(ctx, key, pin, False, not pos))
        return dict(key=key, loads={ctx.spec.output: load}, pwl={pin: ctx.pwl(edges, 0.0)},
                    tstop=tstop, meas=meas)

    return _delay_tables(ctx, arc, point)


@procedure("enable_to_q")
def enable_to_q(ctx: Context, arc: Arc) -> Planned:
    """Opening edge of a latch (rising_edge, non_unate): GATE opens, Q takes D.

    GATE starts open with D low (Q low), closes; D rises while the latch is
    shut (well clear of both GATE edges); GATE opens: Q rises (cell_rise).
    Then GATE closes, D falls, GATE opens again: Q falls (cell_fall).
    D uses the grid's fastest slew.
    """
    spec, h = ctx.spec, ctx.hdr
    data = spec.latch["data_in"]
    gate = arc.related_pin
    grid = ctx.grid(arc, "cell_rise")
    d_slew = ctx.t(min(grid.index_1))
    rd = ctx.ramp(d_slew, True)

    def point(key: str, slew: float, load: float) -> dict:
        rr, rf = ctx.ramp(slew, True), ctx.ramp(slew, False)
        s = _settle(load)
        g, d = [], []
        t = 0.1e-9
        for rising_d in (True, False):
            g.append(Edge(t + (1 - h.in_fall) * rf, False, slew))       # GATE closes
            t += rf + 0.3e-9                                             # after GATE is fully shut
            d.append(Edge(t + (h.in_rise if rising_d else 1 - h.in_fall) * rd, rising_d, d_slew))
            t += rd + 0.4e-9                                             # D settled inside the latch
            g.append(Edge(t + h.in_rise * rr, True, slew))               # GATE opens: Q follows
            t += rr + s
        meas = (_output_meas(ctx, key, gate, True, True, 1, 1)
                + _output_meas(ctx, key, gate, True, False, 2, 1))
        return dict(key=key, loads={spec.output: load},
                    pwl={gate: ctx.pwl(g, h.vdd), data: ctx.pwl(d, 0.0)}, tstop=t, meas=meas)

    return _delay_tables(ctx, arc, point)


# the two tables of a constraint arc: (Liberty table, the constrained pin rises)
CONSTRAINT_PAIRS = (("rise_constraint", True), ("fall_constraint", False))
# One ngspice process pays ~5 s to load the models, then ~0.08 s per transient. A
# bisection from the wide bracket takes ~16 transients, one from a good guess ~6:
# a task gets bisections worth about this many transients.
TRANSIENTS_PER_TASK = 400
# a predicted offset is tried as a bracket first: these steps (s) either side of it,
# nearest first (an exponential search; each costs one run, and only while it narrows)
GUESS_STEPS = (2e-12, 8e-12, 32e-12, 128e-12)


def _guesses(centre: float | None) -> list[float]:
    if centre is None:
        return []
    return [centre + sgn * d for d in GUESS_STEPS for sgn in (1, -1)]


def _bisection(ctx: Context, arc: Arc, kind: str, d_rises: bool, crit: str, key: str,
               gslew_l: float, dslew_l: float, guess: float | None = None) -> dict:
    """The deck values of one bisection (bisect.sp.j2) at one (related, constrained) slew pair.

    guess: a predicted offset (s), from interpolation or from the other criterion;
    it only shortens the search: the result is still a simulated pass next to a
    simulated fail 1 ps below it."""
    h, data, gate, out = ctx.hdr, arc.pin, arc.related_pin, ctx.spec.output
    load = ctx.constraint_load
    gslew, dslew = ctx.t(gslew_l), ctx.t(dslew_l)
    rg, rd = ctx.ramp(gslew, False), ctx.ramp(dslew, d_rises)
    span = rg + rd + 1.0e-9          # beyond this, x is surely safe / surely unsafe
    t_g = 0.1e-9 + span + rd + rg    # GATE closing threshold when D's ramp starts earliest
    (_, _), (g_start, _), (g_end, _) = pwl_points(
        [Edge(t_g, False, gslew)], h.vdd, h.vdd, h.in_rise, h.in_fall,
        h.slew_lower_fall, h.slew_upper_fall, h.slew_derate)
    frac_d = h.in_rise if d_rises else 1 - h.in_fall
    # D's ramp starts at base - sign*x: setup, before GATE; hold, after it
    sign = 1 if kind == "setup" else -1
    base = t_g - frac_d * rd
    # each run is shifted so that its first ramp starts at 0.1 ns, and Q is read
    # this long after its last ramp has ended: 1 ns, then settling, then 0.5 ns
    after = 1.0e-9 + _settle(ctx.c(load)) + 0.5e-9
    v_new = h.vdd if d_rises else 0.0
    v_old = h.vdd - v_new
    held = v_new if kind == "setup" else v_old        # what Q must end at
    lo, hi = -span, span
    return dict(key=key, loads={out: ctx.c(load)},
                gate=gate, g_start=g_start, g_end=g_end, g_v0=f"{h.vdd:g}", g_v1="0", lead=0.1e-9,
                after=after,
                pin=data, v0=f"{v_old:g}", v1=f"{v_new:g}", out=out,
                lo=lo, hi=hi, base=base, sign=sign, ramp=rd, resolution=ctx.resolution,
                guesses=[g for g in _guesses(guess) if lo < g < hi],
                iterations=int(math.ceil(math.log2((hi - lo) / ctx.resolution))),
                end_op=">" if held > 0 else "<", end_level=0.5 * h.vdd,
                criterion=crit, kind=kind, pct=ctx.pushout_pct,
                in_th=(h.in_rise if d_rises else h.in_fall) * h.vdd,
                in_dir="rise" if d_rises else "fall",
                out_th=(h.out_rise if d_rises else h.out_fall) * h.vdd,
                out_dir="rise" if d_rises else "fall",
                ext="max" if held == 0 else "min",
                ext_bad_op=">" if held == 0 else "<",
                ext_level=(ctx.pushout_pct * h.vdd if held == 0
                           else (1 - ctx.pushout_pct) * h.vdd))


def _bisect_points(ctx: Context, arc: Arc, kind: str, guesses: dict, crit: str, tag: str
                   ) -> Generator[list[Task], dict, dict[tuple[float, float], tuple[float, ...]]]:
    """Setup or hold by ``crit`` at each (related, constrained) slew pair (library units),
    for both tables; ``guesses`` maps each pair to its predicted values (s, one per
    table) or None. Yields the tasks, is sent their results, returns
    ``{point: (rise_constraint, fall_constraint)}`` in seconds."""
    points = list(guesses)
    spec = ctx.spec
    tasks, where = [], {}
    chunks, cost = [[]], 0
    for n, p in enumerate(points):
        w = 16 if guesses[p] is None else 6
        if chunks[-1] and cost + w > TRANSIENTS_PER_TASK:
            chunks.append([])
            cost = 0
        chunks[-1].append(n)
        cost += w
    for t, (table, d_rises) in enumerate(CONSTRAINT_PAIRS):
        for c, chunk in enumerate(chunks):
            bis = [_bisection(ctx, arc, kind, d_rises, crit, f"b{n}", *points[n],
                              guess=None if guesses[points[n]] is None else guesses[points[n]][t])
                   for n in chunk]
            key = f"{_slug(arc)}_{tag}_{table}_{crit}_{c}"
            vals = ctx.deck_values(f"{spec.name} {arc.name} {table} ({crit}) {tag}")
            tasks.append(Task(key=key, what=f"{spec.name} arc {arc.name} {table} ({crit})",
                              deck=render("bisect.sp.j2", bisections=bis, **vals)))
            for n in chunk:
                where[(table, n)] = key
    results = yield tasks
    out = {}
    for n, (x1, x2) in enumerate(points):
        v = []
        for table, _ in CONSTRAINT_PAIRS:
            res, bk = results[where[(table, n)]], f"b{n}"
            what = (f"{spec.name} arc {arc.name} {table} ({crit}) at "
                    f"(related {x1:.6g}, constrained {x2:.6g})")
            if res.get(f"{bk}_bracket_hi_fails"):
                raise SimulationError(f"{what}: fails even with the safe offset")
            if res.get(f"{bk}_bracket_lo_passes"):
                raise SimulationError(f"{what}: passes even with the unsafe offset")
            v.append(_need(res, bk, what))
        out[(x1, x2)] = tuple(v)
    return out


def _constraint(ctx: Context, arc: Arc, kind: str):
    """Setup or hold of a latch's data pin at the closing (falling) GATE edge.

    Rows: related (GATE) transition; columns: constrained (D) transition.
    rise_constraint: D rising; fall_constraint: D falling.
    setup: D changes x before GATE's closing threshold crossing; the smallest
      x for which Q captures the new value (pass_fail), and for which the D->Q
      delay is at most (1 + pushout) times its value with D early (pushout).
    hold: the latch holds the old value; D changes x after the closing edge;
      the smallest x for which Q keeps the old value (pass_fail), and for which
      Q never strays more than pushout*VDD from its rail (pushout).
    Both are bisected inside ngspice to ctx.resolution; the Liberty tables get
    the pushout result, the report gets both. With ``ctx.refine`` the grid
    starts from the kit's points and grows by the grid rule (bulty.char.grid)
    on the pushout values; otherwise the given grid is measured as it is.

    A generator: it yields ngspice tasks round by round and returns
    ``(tables, report)``.
    """
    spec, h = ctx.spec, ctx.hdr
    if ctx.constraint_load is None:
        raise SimulationError(f"{spec.name} {arc.name}: no output load set for constraints")
    start = ctx.grid(arc, "rise_constraint")
    report: dict = {}
    if ctx.refine:
        ref = yield from grid_rule.grow(
            start.index_1, start.index_2,
            lambda points, tag: _bisect_points(ctx, arc, kind, points, "pushout", tag))
        grid_rule.require(ref, f"{spec.name} arc {arc.name}", [t for t, _ in CONSTRAINT_PAIRS])
        g = named_grid(Grid("", ref.index_1, ref.index_2), start, "rise_constraint")
        pushout = ref.values
        report["grid_rule"] = ref
    else:
        g = start
        pushout = yield from _bisect_points(ctx, arc, kind, {(a, b): None for a in g.index_1 for b in g.index_2},
                                            "pushout", "grid")
    crits = {"pushout": pushout}
    if "pass_fail" in ctx.criteria:
        # pass-fail is the looser criterion: its offset lies at or below the pushout one
        crits["pass_fail"] = yield from _bisect_points(
            ctx, arc, kind, {(a, b): tuple(v - 1e-12 for v in pushout[(a, b)])
                             for a in g.index_1 for b in g.index_2}, "pass_fail", "grid")
    tables = []
    for t, (table, _) in enumerate(CONSTRAINT_PAIRS):
        for crit, got in crits.items():
            vals = np.array([[got[(a, b)][t] for b in g.index_2] for a in g.index_1]) / h.time_unit
            report[(table, crit)] = vals
            if crit == "pushout":
                tables.append(Table(table, g, vals))
    return tables, report


@procedure("latch_setup")
def latch_setup(ctx: Context, arc: Arc) -> Planned:
    return _constraint(ctx, arc, "setup")


@procedure("latch_hold")
def latch_hold(ctx: Context, arc: Arc) -> Planned:
    return _constraint(ctx, arc, "hold")


latch_setup.__doc__ = latch_hold.__doc__ = _constraint.__doc__


@procedure("pin_capacitance")
def pin_capacitance(ctx: Context, arc: Arc | None = None) -> Planned:
    """Input pin capacitance from the charge an ideal ramp source delivers.

    Each input is ramped 0 -> VDD -> 0 (the other inputs held low); the charge
    through its source, integrated over each edge and the settling after it,
    divided by VDD, gives rise_capacitance and fall_capacitance. Liberty's
    ``capacitance`` is their mean. The ramp uses the middle slew of the first
    delay grid; the load on the output is the smallest grid load.
    """
    spec, h = ctx.spec, ctx.hdr
    first = next(a for a in spec.arcs if (a.name, "cell_rise") in ctx.grids)
    g = ctx.grid(first, "cell_rise")
    slew = ctx.t(sorted(g.index_1)[len(g.index_1) // 2])
    load = ctx.c(min(g.index_2))
    rr, rf = ctx.ramp(slew, True), ctx.ramp(slew, False)
    settle = 2.0e-9
    points = []
    for pin in (p.name for p in spec.pins if p.direction == "input"):
        t_r = 0.2e-9 + h.in_rise * rr
        t_f = t_r + rr + settle + (1 - h.in_fall) * rf
        r0, r1 = t_r - h.in_rise * rr, t_r + (1 - h.in_rise) * rr + settle
        f0, f1 = t_f - (1 - h.in_fall) * rf, t_f + h.in_fall * rf + settle
        meas = [dict(name=f"{pin}_qrise", spec=f"integ i(V{pin}) from={r0:.6e} to={r1:.6e}"),
                dict(name=f"{pin}_qfall", spec=f"integ i(V{pin}) from={f0:.6e} to={f1:.6e}")]
        # other inputs low: reset them with a flat waveform
        pwl = {q.name: "0 0 1 0" for q in spec.pins if q.direction == "input"}
        pwl[pin] = ctx.pwl([Edge(t_r, True, slew), Edge(t_f, False, slew)], 0.0)
        points.append(dict(key=pin, loads={spec.output: load}, pwl=pwl, tstop=f1 + 0.01e-9, meas=meas))
    vals = ctx.deck_values(f"{spec.name} input pin capacitance")
    task = Task(key="pin_capacitance", what=f"{spec.name} input pin capacitance",
                deck=render("batch.sp.j2", points=points, **vals))

    def collect(results):
        res = results["pin_capacitance"]
        caps = {}
        for p in points:
            pin = p["key"]
            what = f"{spec.name} pin {pin} capacitance"
            cr = abs(_need(res, f"{pin}_qrise", what)) / h.vdd / h.cap_unit
            cf = abs(_need(res, f"{pin}_qfall", what)) / h.vdd / h.cap_unit
            caps[pin] = {"rise_capacitance": cr, "fall_capacitance": cf,
                         "capacitance": 0.5 * (cr + cf)}
        planned.report["pin_capacitance"] = caps
        return []

    planned = Planned([task], collect)
    return planned
