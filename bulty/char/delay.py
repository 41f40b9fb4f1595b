"""Delay and transition: combinational arcs and the opening edge of a latch.

Each table point is one transient with linear input ramps (Liberty's slew
measured between the slew thresholds, times the derate); the delay is from
the input's threshold crossing to the output's, the transition the output's
slew-threshold time times the derate. One task per input-slew row: one
ngspice process runs all loads of the row.
"""
from __future__ import annotations

import numpy as np

from bulty.char.cells import Arc
from bulty.char.deck import render
from bulty.char.procedures import (DELAY_TABLES, Context, Planned, Table, Task, flop_sensitization, need,
                                   procedure, settle_time, slug)
from bulty.errors import SimulationError
from bulty.spice.pwl import Edge


def _td(td: float | None) -> str:
    """ngspice's ``td=``: a crossing is counted only after this time."""
    return "" if td is None else f" td={td:.6e}"


def _meas_delay(name: str, pin_in: str, th_in: float, dir_in: str, out: str, th_out: float,
                dir_out: str, n_in: int = 1, n_out: int = 1, td: float | None = None) -> dict:
    return dict(name=name, spec=f"trig v({pin_in}) val={th_in:.6e}{_td(td)} {dir_in}={n_in} "
                               f"targ v({out}) val={th_out:.6e}{_td(td)} {dir_out}={n_out}")


def _meas_slew(name: str, out: str, lo: float, up: float, rising: bool, n: int = 1,
               td: float | None = None) -> dict:
    d = "rise" if rising else "fall"
    a, b = (lo, up) if rising else (up, lo)
    return dict(name=name, spec=f"trig v({out}) val={a:.6e}{_td(td)} {d}={n} "
                               f"targ v({out}) val={b:.6e}{_td(td)} {d}={n}")


def _output_meas(ctx: Context, prefix: str, pin_in: str, in_rises: bool, out_rises: bool,
                 n_in: int = 1, n_out: int = 1, td: float | None = None) -> list[dict]:
    """Delay (input threshold to output threshold) and output transition (slew thresholds);
    ``td``: count crossings only after this time (s)."""
    h, out = ctx.hdr, ctx.spec.output
    th_in = (h.in_rise if in_rises else h.in_fall) * h.vdd
    th_out = (h.out_rise if out_rises else h.out_fall) * h.vdd
    lo, up = ((h.slew_lower_rise, h.slew_upper_rise) if out_rises
              else (h.slew_lower_fall, h.slew_upper_fall))
    kind = "rise" if out_rises else "fall"
    return [
        _meas_delay(f"{prefix}_cell_{kind}", pin_in, th_in, "rise" if in_rises else "fall",
                    out, th_out, kind, n_in, n_out, td),
        _meas_slew(f"{prefix}_{kind}_transition", out, lo * h.vdd, up * h.vdd, out_rises, n_out, td),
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
        tasks.append(Task(key=f"{slug(arc)}_row{i}",
                          what=f"{spec.name} arc {arc.name}, input slew {slew} (row {i})",
                          deck=render("batch.sp.j2", points=points, **vals)))

    def collect(results: dict[str, dict[str, float]]) -> list[Table]:
        tabs = {n: np.zeros((len(grid.index_1), len(grid.index_2)))
                for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        for i in range(len(grid.index_1)):
            res = results[f"{slug(arc)}_row{i}"]
            for j in range(len(grid.index_2)):
                what = f"{spec.name} arc {arc.name} point (slew {grid.index_1[i]}, load {grid.index_2[j]})"
                for n in tabs:
                    v = need(res, f"p{i}_{j}_{n}", what)
                    if n.endswith("transition"):
                        v *= ctx.hdr.slew_derate
                    if v <= 0:
                        raise SimulationError(f"{what}: {n} = {v:g} s is not positive")
                    tabs[n][i, j] = v / ctx.hdr.time_unit
        return [Table(n, ctx.grid(arc, n) if (arc.name, n) in ctx.grids else grid, tabs[n]) for n in tabs]

    return Planned(tasks, collect)


def _follow(ctx: Context, arc: Arc) -> Planned:
    """The related pin ramps up, then down, the arc's other inputs held; the output
    follows. Delay: input threshold to output threshold; transition: output slew
    thresholds times the derate. positive_unate: the output rises with the input;
    negative_unate: it falls."""
    pos = arc.timing_sense != "negative_unate"
    pin = arc.related_pin

    def point(key: str, slew: float, load: float) -> dict:
        rr, rf = ctx.ramp(slew, True), ctx.ramp(slew, False)
        s = settle_time(load)
        t_r = rr + 0.1e-9
        t_f = t_r + rr + rf + s
        tstop = t_f + rf + s
        edges = [Edge(t_r, True, slew), Edge(t_f, False, slew)]
        meas = (_output_meas(ctx, key, pin, True, pos) + _output_meas(ctx, key, pin, False, not pos))
        return dict(key=key, loads={ctx.spec.output: load}, pwl={pin: ctx.pwl(edges, 0.0)},
                    tstop=tstop, meas=meas)

    return _delay_tables(ctx, arc, point)


@procedure("transparent_delay", DELAY_TABLES)
def transparent_delay(ctx: Context, arc: Arc) -> Planned:
    """Combinational arc through an open latch (GATE held at its enabling level).

    The related pin ramps up, then down; Q follows. Delay: input threshold to
    output threshold; transition: output slew thresholds times the derate.
    positive_unate: Q rises with the input; negative_unate: Q falls.
    """
    return _follow(ctx, arc)


@procedure("gated_clock", DELAY_TABLES)
def gated_clock(ctx: Context, arc: Arc) -> Planned:
    """CLK->GCLK of an enabled clock gate (combinational, positive_unate).

    With the enable held on, the latch holds 1 through every clock phase (it
    follows the enable while CLK is low and keeps it while CLK is high), so
    GCLK = NAND(CLK, latch) inverted is CLK delayed by two stages: GCLK rises
    with CLK (cell_rise, rise_transition) and falls with it (cell_fall,
    fall_transition). The clock starts low (the latch open, taking the
    enable), ramps up, then down, each edge from a settled cell.
    """
    return _follow(ctx, arc)


def data_slew(ctx, grid) -> float:
    """The data pin's ramp in a clock-to-output deck: the grid's fastest input slew (s), so
    the data edge is settled long before the measured clock edge whatever its table point."""
    return ctx.t(min(grid.index_1))


@procedure("enable_to_q", DELAY_TABLES)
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
    d_slew = data_slew(ctx, grid)
    rd = ctx.ramp(d_slew, True)

    def point(key: str, slew: float, load: float) -> dict:
        rr, rf = ctx.ramp(slew, True), ctx.ramp(slew, False)
        s = settle_time(load)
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


@procedure("clock_to_q", DELAY_TABLES)
def clock_to_q(ctx: Context, arc: Arc) -> Planned:
    """CLK->Q of an edge-triggered flip-flop (rising_edge, non_unate).

    A master-slave flop: while the clock is low the master latch follows the
    data and the slave holds Q; the capturing edge shuts the master and opens
    the slave, which copies the master's value to Q. The delay is that copy:
    the clock's input threshold on the capturing edge to Q's output threshold.

    One transient per point, every output edge from a settled state: the data
    pin starts low and a first capturing edge sets Q low (the DC state of the
    storage loops is arbitrary); the clock returns, the data rises (the
    grid's fastest slew, well clear of both clock edges), the next capturing
    edge makes Q rise (cell_rise, rise_transition); the clock returns, the
    data falls, a third edge makes Q fall (cell_fall, fall_transition). Each
    crossing is counted only after its measured clock ramp begins. The other
    inputs sit at the arc's ``sensitize`` levels (a scan flop: SCE low).
    """
    spec, h = ctx.spec, ctx.hdr
    clk, cap, data, _, rise_q = flop_sensitization(ctx, arc)
    grid = ctx.grid(arc, "cell_rise")
    d_slew = data_slew(ctx, grid)
    th_c = h.in_rise if cap else 1 - h.in_fall      # where along its ramp the capturing edge crosses

    def point(key: str, slew: float, load: float) -> dict:
        r_cap, r_back = ctx.ramp(slew, bool(cap)), ctx.ramp(slew, not cap)
        s = settle_time(load)
        c, d, starts = [], [], []
        t = 0.1e-9
        for n, level in enumerate((0, 1, 0)):          # the data before each capturing edge
            if n:
                c.append(Edge(t + ((1 - h.in_fall) if cap else h.in_rise) * r_back, not cap, slew))
                t += r_back + 0.3e-9                      # the clock back: the master follows the data
                rd = ctx.ramp(d_slew, bool(level))
                d.append(Edge(t + (h.in_rise if level else 1 - h.in_fall) * rd, bool(level), d_slew))
                t += rd + 0.4e-9                          # the data settled in the master
            starts.append(t)
            c.append(Edge(t + th_c * r_cap, bool(cap), slew))
            t += r_cap + s
        q_rises = bool(rise_q[1])                        # the data's rise makes Q rise (or fall)
        meas = (_output_meas(ctx, key, clk, bool(cap), q_rises, td=starts[1])
                + _output_meas(ctx, key, clk, bool(cap), not q_rises, td=starts[2]))
        return dict(key=key, loads={spec.output: load},
                    pwl={clk: ctx.pwl(c, 0.0 if cap else h.vdd), data: ctx.pwl(d, 0.0)}, tstop=t, meas=meas)

    return _delay_tables(ctx, arc, point)
