"""min_pulse_width: the shortest pulse of a clock or enable pin that the cell still obeys.

A latch's enable pulse must last long enough for the new value of D to pass
the input switch and set the storage loop before the latch shuts again: a
shorter pulse leaves the loop on its old value. The width is measured between
the pulse's input-threshold crossings and the pulse is full swing, so it can
never be narrower than one full ramp (a triangle that just touches the rail:
``(1 - in_rise) * rise ramp + (1 - in_fall) * fall ramp``, slew / 0.6 with
20-80 % thresholds). Where the cell's own limit lies below that ramp limit
(slow edges), the table holds the ramp limit, as the kit's tables do; where
the two meet (near 0.1 ns for dlxtp_1) the table bends, and the grid rule
puts points there.

Each point is bisected inside ngspice to 1 ps for both data values (a new 1
and a new 0); the table carries the wider of the two, the report both.
"""
from __future__ import annotations

import math
from typing import Generator

import numpy as np

from bulty.char import grid as grid_rule
from bulty.char import search
from bulty.char.cells import Arc
from bulty.char.deck import render
from bulty.char.procedures import (CONSTRAINT_TABLES, Context, Grid, Table, Task, named_grid, procedure,
                                   settle_time, slug)
from bulty.errors import SimulationError

# the pulse a min_pulse_width table names: rise_constraint a high pulse, fall_constraint a low one
PULSE_HIGH = {"rise_constraint": True, "fall_constraint": False}
# beyond the ramp limit, this much wider is surely long enough
SAFE_EXTRA = 1.0e-9


def ramp_limit(ctx: Context, slew_s: float, high: bool) -> float:
    """The narrowest full-swing pulse (s, between its threshold crossings) of transition ``slew_s``."""
    h = ctx.hdr
    up, down = ctx.ramp(slew_s, True), ctx.ramp(slew_s, False)
    if high:
        return (1 - h.in_rise) * up + (1 - h.in_fall) * down
    return h.in_fall * down + h.in_rise * up


def _bisection(ctx: Context, arc: Arc, table: str, new: int, key: str, slew_l: float,
               guess: float | None) -> dict:
    """Deck values (pulse.sp.j2) of one bisection: a pulse of the related (enable) pin of
    transition ``slew_l`` (library units) capturing D = ``new``."""
    h, spec = ctx.hdr, ctx.spec
    latch = spec.latch
    if not latch:
        raise SimulationError(f"{spec.name} arc {arc.name}: min_pulse_width is defined here for latches only")
    open_high = spec.latch_enable()[1] == 1
    high = PULSE_HIGH[table]
    if high != open_high:
        raise SimulationError(f"{spec.name} arc {arc.name}: a {'high' if high else 'low'} pulse does not "
                              f"open the latch (enable {latch['enable']!r})")
    slew = ctx.t(slew_l)
    r_shut, r_open = ctx.ramp(slew, not open_high), ctx.ramp(slew, open_high)
    d_slew = ctx.t(min(ctx.grid(arc, table).index_1))
    rd = ctx.ramp(d_slew, bool(new))
    load = ctx.constraint_load
    c0 = 0.1e-9                       # the latch shuts: Q holds the old value
    c1 = c0 + r_shut
    d0 = c1 + 0.3e-9                  # D moves while the latch is shut
    d1 = d0 + rd
    p0 = d1 + 0.4e-9                  # the pulse
    p1 = p0 + r_open
    wmin = ramp_limit(ctx, slew, high)
    lo, hi = wmin, wmin + SAFE_EXTRA
    vdd = f"{h.vdd:g}"
    return dict(key=key, loads={spec.output: ctx.c(load)}, gate=arc.related_pin, data=latch["data_in"],
                out=spec.output, v_open=vdd if open_high else "0", v_shut="0" if open_high else vdd,
                d_old=f"{h.vdd * (1 - new):g}", d_new=f"{h.vdd * new:g}",
                c0=c0, c1=c1, d0=d0, d1=d1, p0=p0, p1=p1, r2=r_shut, wmin=wmin,
                after=1.0e-9 + settle_time(ctx.c(load)) + 0.5e-9,
                lo=lo, hi=hi, lo_may_pass=True, resolution=ctx.resolution,
                guesses=search.guesses(guess, lo, hi),
                iterations=int(math.ceil(math.log2((hi - lo) / ctx.resolution))),
                end_op=">" if new else "<", end_level=0.5 * h.vdd)


def _widths(ctx: Context, arc: Arc, tables: tuple[str, ...], guesses: dict, tag: str, report: dict
            ) -> Generator[list[Task], dict, dict]:
    """Both data values at each point ``(slew, 0.0)`` for each table; returns
    ``{point: (width per table)}`` (s): the wider of the two captures."""
    spec = ctx.spec
    points = list(guesses)
    jobs = [(t, n, new) for t in range(len(tables)) for n in range(len(points)) for new in (1, 0)]
    tasks, where = [], {}
    for c, chunk in enumerate(search.chunks([guesses[points[n]] is not None for _, n, _ in jobs])):
        bis = []
        for k in chunk:
            t, n, new = jobs[k]
            g = guesses[points[n]]
            bis.append(_bisection(ctx, arc, tables[t], new, f"b{k}", points[n][0], None if g is None else g[t]))
            where[k] = f"{slug(arc)}_{tag}_{c}"
        vals = ctx.deck_values(f"{spec.name} {arc.name} pulse widths {tag}")
        tasks.append(Task(key=f"{slug(arc)}_{tag}_{c}", what=f"{spec.name} arc {arc.name} pulse widths",
                          deck=render("pulse.sp.j2", bisections=bis, **vals)))
    results = yield tasks
    got = {}
    for k, (t, n, new) in enumerate(jobs):
        what = (f"{spec.name} arc {arc.name} {tables[t]} capturing {new} at "
                f"related transition {points[n][0]:.6g}")
        got[(t, n, new)] = search.result(results[where[k]], f"b{k}", what)
    out = {}
    for n, p in enumerate(points):
        out[p] = tuple(max(got[(t, n, 1)], got[(t, n, 0)]) for t in range(len(tables)))
        for t, table in enumerate(tables):
            report.setdefault("captures", {})[(table, p[0])] = (got[(t, n, 1)], got[(t, n, 0)])
    return out


@procedure("min_pulse_width", CONSTRAINT_TABLES)
def min_pulse_width(ctx: Context, arc: Arc):
    """The shortest pulse of the related pin after which the latch holds a new value.

    One-axis tables against the related pin's transition (rise_constraint: a
    high pulse; fall_constraint: a low one). The enable starts open with D
    at the old value, shuts, D moves, then one full-swing pulse of width x
    (between its threshold crossings); pass: Q, read 1 ns + settling + 0.5 ns
    after the pulse, holds the new value. Bisected inside ngspice to 1 ps
    from the ramp limit (a pass there is the value) to 1 ns above it, for a
    new 1 and a new 0; the table carries the wider. With ``ctx.refine`` the
    axis starts from the kit's points and grows by the grid rule.
    """
    tables = arc.tables or CONSTRAINT_TABLES
    start = ctx.grid(arc, tables[0])
    report: dict = {}
    if ctx.refine:
        ref = yield from grid_rule.grow(start.index_1, (),
                                        lambda pts, tag: _widths(ctx, arc, tables, pts, tag, report))
        grid_rule.require(ref, f"{ctx.spec.name} arc {arc.name}", tables)
        g = named_grid(Grid("", ref.index_1, ()), start, tables[0])
        widths = ref.values
        report["grid_rule"] = ref
    else:
        g = start
        widths = yield from _widths(ctx, arc, tables, {(x, 0.0): None for x in g.index_1}, "grid", report)
    tabs = [Table(table, g, np.array([widths[(x, 0.0)][t] for x in g.index_1]) / ctx.hdr.time_unit)
            for t, table in enumerate(tables)]
    return tabs, report
