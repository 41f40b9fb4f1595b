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
from bulty.char.procedures import (CONSTRAINT_TABLES, Context, Grid, Table, Task, flop_sensitization, named_grid,
                                   procedure, settle_time, slug, together)
from bulty.errors import SimulationError
from bulty.spice.pwl import full_ramp

# the pulse a min_pulse_width table names: rise_constraint a high pulse, fall_constraint a low one
PULSE_HIGH = {"rise_constraint": True, "fall_constraint": False}
# beyond the ramp limit, this much wider is surely long enough
SAFE_EXTRA = 1.0e-9


def ramp_limit(ctx: Context, slew_s: float, high: bool) -> float:
    """The narrowest full-swing pulse (s, between its threshold crossings) of transition ``slew_s``."""
    return header_ramp_limit(ctx.hdr, slew_s, high)


def header_ramp_limit(h, slew_s: float, high: bool) -> float:
    """:func:`ramp_limit` from a Liberty header's thresholds and derate alone (``h``: a
    bulty.char.header.Header): a rise ramp and a fall ramp of library transition
    ``slew_s`` (s) that meet at the rail, measured between their input-threshold
    crossings (slew / 0.6 with 20-80 % slew thresholds, 50 % input thresholds, derate 1)."""
    up = full_ramp(slew_s, h.slew_lower_rise, h.slew_upper_rise, h.slew_derate)
    down = full_ramp(slew_s, h.slew_lower_fall, h.slew_upper_fall, h.slew_derate)
    if high:
        return (1 - h.in_rise) * up + (1 - h.in_fall) * down
    return h.in_fall * down + h.in_rise * up


def _bisection(ctx: Context, arc: Arc, table: str, new: int, key: str, slew_l: float,
               guess: float | None) -> dict:
    """Deck values (pulse.sp.j2) of one bisection: a pulse of the related (enable or clock)
    pin of transition ``slew_l`` (library units) after which Q must hold the value that
    data = ``new`` gives. The pulsed pin's waveform before the pulse (``pre``) sets Q to
    the old value first:
      latch: open with the data old (Q = old), then shut;
      flop:  a capturing edge with the data old (Q = old), then back to the pulse's base
             level if that is the other one (a rising-edge flop's high pulse starts low).
    The data moves to ``new`` while the storage holds, 0.4 ns before the pulse."""
    h, spec = ctx.hdr, ctx.spec
    high = PULSE_HIGH[table]
    slew = ctx.t(slew_l)
    load = ctx.constraint_load
    d_slew = ctx.t(min(ctx.grid(arc, table).index_1))
    rd = ctx.ramp(d_slew, bool(new))
    lv = {0: f"{0.0:g}", 1: f"{h.vdd:g}"}
    peak = None
    if spec.kind == "latch":
        latch = spec.latch
        data, q_new = latch["data_in"], new
        open_high = spec.latch_enable()[1] == 1
        if high != open_high:
            raise SimulationError(f"{spec.name} arc {arc.name}: a {'high' if high else 'low'} pulse does not "
                                  f"open the latch (enable {latch['enable']!r})")
        r_shut = ctx.ramp(slew, not open_high)
        c0 = 0.1e-9                   # the latch shuts: Q holds the old value
        c1 = c0 + r_shut
        pre = [(0.0, int(open_high)), (c0, int(open_high)), (c1, int(not open_high))]
        t = c1 + 0.3e-9               # D moves while the latch is shut
    elif spec.kind in ("flop", "clock_gate"):
        clk, cap, data, _, q = flop_sensitization(ctx, arc)
        q_new = q[new]
        a0 = 0.1e-9                   # a capturing edge: Q takes the old value
        a1 = a0 + ctx.ramp(slew, bool(cap))
        pre = [(0.0, 1 - cap), (a0, 1 - cap), (a1, cap)]
        t = a1 + 1.0e-9 + settle_time(ctx.c(load))
        if int(high) == cap:          # the pulse starts at the other level: go back there
            pre += [(t, cap), (t + ctx.ramp(slew, not cap), 1 - cap)]
            t = pre[-1][0] + 0.3e-9
        if spec.kind == "clock_gate" and int(high) == cap:
            # a clock gate's active (high) pulse: the latch, open while the clock was back
            # low, holds the new enable; GCLK copies the pulse, and must copy it whole (a
            # new 1: GCLK reaches (1 - pct) VDD) or not at all (a new 0: GCLK stays below
            # pct VDD). After the pulse GCLK is low whatever the latch holds: the verdict
            # is GCLK's peak during the pulse, not its end level
            peak = (">", (1 - ctx.pushout_pct) * h.vdd) if q_new else ("<", ctx.pushout_pct * h.vdd)
    else:
        raise SimulationError(f"{spec.name} arc {arc.name}: min_pulse_width needs a latch or ff group")
    d0 = t
    d1 = d0 + rd
    p0 = d1 + 0.4e-9                  # the pulse
    r_up, r_down = ctx.ramp(slew, high), ctx.ramp(slew, not high)
    p1 = p0 + r_up
    wmin = ramp_limit(ctx, slew, high)
    lo, hi = wmin, wmin + SAFE_EXTRA
    pre_pwl = " ".join(f"{tt:.6e} {lv[v]}" if tt else f"0 {lv[v]}" for tt, v in pre)
    return dict(key=key, loads={spec.output: ctx.c(load)}, gate=arc.related_pin, data=data,
                out=spec.output, pre=pre_pwl, v_top=lv[int(high)], v_base=lv[1 - int(high)],
                d_old=lv[1 - new], d_new=lv[new],
                d0=d0, d1=d1, p0=p0, p1=p1, r2=r_down, wmin=wmin,
                after=1.0e-9 + settle_time(ctx.c(load)) + 0.5e-9,
                lo=lo, hi=hi, lo_may_pass=True, resolution=ctx.resolution,
                **search.guesses(guess),
                iterations=int(math.ceil(math.log2((hi - lo) / ctx.resolution))),
                end_op=">" if q_new else "<", end_level=0.5 * h.vdd,
                peak_op=peak[0] if peak else None, peak_level=peak[1] if peak else None)


def _widths(ctx: Context, arc: Arc, tables: tuple[str, ...], guesses: dict, tag: str, report: dict
            ) -> Generator[list[Task], dict, dict]:
    """Both data values at each point ``(slew, 0.0)`` for each table; returns
    ``{point: (width per table)}`` (s): the wider of the two captures."""
    spec = ctx.spec
    points = list(guesses)
    jobs = [(t, n, new) for t in range(len(tables)) for n in range(len(points)) for new in (1, 0)]
    tasks, where = [], {}
    cost = [search.COST_WIDE if guesses[points[n]] is None else search.COST_GUESSED for _, n, _ in jobs]
    for c, chunk in enumerate(search.chunks(cost)):
        bis = []
        for k in chunk:
            t, n, new = jobs[k]
            g = guesses[points[n]]
            bis.append(_bisection(ctx, arc, tables[t], new, f"b{k}", points[n][0], None if g is None else g[t]))
            where[k] = f"{slug(arc)}_{'_'.join(tables)}_{tag}_{c}"
        vals = ctx.deck_values(f"{spec.name} {arc.name} pulse widths {tag}", search=True)
        for pin, level in arc.sensitize:
            vals["sources"][pin] = level * ctx.hdr.vdd
        tasks.append(Task(key=f"{slug(arc)}_{'_'.join(tables)}_{tag}_{c}", what=f"{spec.name} arc {arc.name} pulse widths",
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
    """The shortest pulse of the related pin after which the cell holds a new value.

    One-axis tables against the related pin's transition (rise_constraint: a
    high pulse; fall_constraint: a low one). The enable starts open with D
    at the old value, shuts, D moves, then one full-swing pulse of width x
    (between its threshold crossings); pass: Q, read 1 ns + settling + 0.5 ns
    after the pulse, holds the new value. Bisected inside ngspice to 1 ps
    from the ramp limit (a pass there is the value) to 1 ns above it, for a
    new 1 and a new 0; the table carries the wider. With ``ctx.refine`` each
    table's axis starts from the kit's points and grows by the grid rule.
    A clock gate: the low pulse (the latch open) must let a new enable into
    the latch (GCLK, read in the high phase after it, shows the new value);
    the high pulse must pass GCLK whole (it reaches 90 % of VDD for an enable
    of 1, stays under 10 % for 0): its verdict is GCLK's peak during the pulse.
    """
    tables = arc.tables or CONSTRAINT_TABLES
    report: dict = {}

    def one(table: str):
        """One table's axis (grown by the rule, or as given) and its widths."""
        start = ctx.grid(arc, table)
        if ctx.refine:
            ref = yield from grid_rule.grow(start.index_1, (),
                                            lambda pts, tag: _widths(ctx, arc, (table,), pts, tag, report))
            grid_rule.require(ref, f"{ctx.spec.name} arc {arc.name}", (table,))
            report.setdefault("grid_rule", {})[table] = ref
            return named_grid(Grid("", ref.index_1, ()), start, table), ref.values
        widths = yield from _widths(ctx, arc, (table,),
                                    ctx.predicted(arc, (table,), [(x, 0.0) for x in start.index_1]), "grid", report)
        return start, widths

    done = yield from together({table: one(table) for table in tables})
    tabs = []
    for table in tables:
        g, widths = done[table]
        tabs.append(Table(table, g, np.array([widths[(x, 0.0)][0] for x in g.index_1]) / ctx.hdr.time_unit))
    return tabs, report
