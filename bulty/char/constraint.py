"""Setup and hold: bisection, inside ngspice, of the data edge against the closing edge.

Both criteria of the statement: pass-fail (Q ends on the captured or held
value) and the 10 % pushout; grids grow by the grid rule (bulty.char.grid).
"""
from __future__ import annotations

import math
from typing import Generator

import numpy as np

from bulty.char import grid as grid_rule
from bulty.char import search
from bulty.char.cells import Arc
from bulty.char.deck import render
from bulty.char.procedures import (CONSTRAINT_TABLES, Context, Grid, Table, Task, settle_time, slug, named_grid,
                                   procedure)
from bulty.errors import SimulationError
from bulty.spice.pwl import Edge, pwl_points


# the two tables of a constraint arc: (Liberty table, the constrained pin rises)
CONSTRAINT_PAIRS = (("rise_constraint", True), ("fall_constraint", False))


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
    after = 1.0e-9 + settle_time(ctx.c(load)) + 0.5e-9
    v_new = h.vdd if d_rises else 0.0
    v_old = h.vdd - v_new
    held = v_new if kind == "setup" else v_old        # what Q must end at
    lo, hi = -span, span
    return dict(key=key, loads={out: ctx.c(load)},
                gate=gate, g_start=g_start, g_end=g_end, g_v0=f"{h.vdd:g}", g_v1="0", lead=0.1e-9,
                after=after,
                pin=data, v0=f"{v_old:g}", v1=f"{v_new:g}", out=out,
                lo=lo, hi=hi, base=base, sign=sign, ramp=rd, resolution=ctx.resolution,
                guesses=search.guesses(guess, lo, hi),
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
    for t, (table, d_rises) in enumerate(CONSTRAINT_PAIRS):
        for c, chunk in enumerate(search.chunks([guesses[p] is not None for p in points])):
            bis = [_bisection(ctx, arc, kind, d_rises, crit, f"b{n}", *points[n],
                              guess=None if guesses[points[n]] is None else guesses[points[n]][t])
                   for n in chunk]
            key = f"{slug(arc)}_{tag}_{table}_{crit}_{c}"
            vals = ctx.deck_values(f"{spec.name} {arc.name} {table} ({crit}) {tag}")
            tasks.append(Task(key=key, what=f"{spec.name} arc {arc.name} {table} ({crit})",
                              deck=render("constraint.sp.j2", bisections=bis, **vals)))
            for n in chunk:
                where[(table, n)] = key
    results = yield tasks
    out = {}
    for n, (x1, x2) in enumerate(points):
        out[(x1, x2)] = tuple(
            search.result(results[where[(table, n)]], f"b{n}",
                          f"{spec.name} arc {arc.name} {table} ({crit}) at "
                          f"(related {x1:.6g}, constrained {x2:.6g})")
            for table, _ in CONSTRAINT_PAIRS)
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


@procedure("latch_setup", CONSTRAINT_TABLES)
def latch_setup(ctx: Context, arc: Arc) -> Planned:
    return _constraint(ctx, arc, "setup")


@procedure("latch_hold", CONSTRAINT_TABLES)
def latch_hold(ctx: Context, arc: Arc) -> Planned:
    return _constraint(ctx, arc, "hold")


latch_setup.__doc__ = latch_hold.__doc__ = _constraint.__doc__
