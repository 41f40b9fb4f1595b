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
from bulty.char.procedures import (CONSTRAINT_TABLES, Context, Grid, Table, Task, flop_sensitization, named_grid,
                                   procedure, settle_time, slug, together)
from bulty.errors import SimulationError
from bulty.spice.pwl import Edge, pwl_points


# the two tables of a constraint arc: (Liberty table, the constrained pin rises)
CONSTRAINT_PAIRS = (("rise_constraint", True), ("fall_constraint", False))


def _reach(kind: str, frac_r: float, r_rel: float, frac_c: float, r_con: float) -> dict:
    """The bisection fields that place its ramps: ``ramps``, the related and constrained
    ramps' summed length, and ``overlap``, the offset beyond which they no longer overlap
    (setup: the constrained ramp ends before the related one starts; hold: it starts after
    the related one ends). ``frac_*``: how far along its ramp each crosses its threshold."""
    if kind == "setup":
        overlap = frac_r * r_rel + (1 - frac_c) * r_con
    else:
        overlap = (1 - frac_r) * r_rel + frac_c * r_con
    return dict(ramps=r_rel + r_con, overlap=overlap)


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
    # each run first closes the latch on the old value and opens it again (GATE's two
    # ramps at the related slew, 0.5 ns shut between them): a node of the shut latch's
    # feedback stack floats while the latch is open and keeps the charge it had when the
    # latch last held, so the run starts from the state a latch is in when it is used, not
    # from ngspice's operating point (from that point dlxtp_1's extraction reads setups
    # up to 4 ps smaller). Then 1 ns and settling; the measured ramps are shifted to start
    # there, and Q is read this long after the last of them has ended: 1 ns, then
    # settling, then 0.5 ns
    settle = settle_time(ctx.c(load))
    r_open = ctx.ramp(gslew, True)
    p0 = 0.1e-9
    p1, p2 = p0 + rg, p0 + rg + 0.5e-9
    p3 = p2 + r_open
    lead = p3 + 1.0e-9 + settle
    after = 1.0e-9 + settle + 0.5e-9
    v_new = h.vdd if d_rises else 0.0
    v_old = h.vdd - v_new
    held = v_new if kind == "setup" else v_old        # what Q must end at
    lo, hi = -span, span
    return dict(key=key, loads={out: ctx.c(load)},
                gate=gate, g_start=g_start, g_end=g_end, g_v0=f"{h.vdd:g}", g_v1="0", lead=lead,
                g_pre=f"{p0:.6e} {h.vdd:g} {p1:.6e} 0 {p2:.6e} 0 {p3:.6e} {h.vdd:g}",
                after=after,
                pin=data, v0=f"{v_old:g}", v1=f"{v_new:g}", out=out,
                lo=lo, hi=hi, base=base, sign=sign, ramp=rd, resolution=ctx.resolution,
                **search.guesses(guess), **_reach(kind, 1 - h.in_fall, rg, frac_d, rd),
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


def _ff_bisection(ctx: Context, arc: Arc, kind: str, p_rises: bool, crit: str, key: str,
                  gslew_l: float, pslew_l: float, case: tuple[tuple[str, int], ...] = (),
                  guess: float | None = None) -> dict:
    """The deck values (ff_constraint.sp.j2) of one bisection of a flop's data pin against
    its capturing clock edge, at one (related, constrained) slew pair; ``case``: levels
    held on top of the arc's ``sensitize``. Times are laid out relative to the measured
    clock edge, then shifted so that the first ramp starts at 0.1 ns."""
    h, spec, out = ctx.hdr, ctx.spec, ctx.spec.output
    clk, cap, pin, held, q = flop_sensitization(ctx, arc, arc.pin, case)
    old, new = (0, 1) if p_rises else (1, 0)
    q_old, q_new = q[old], q[new]
    load = ctx.constraint_load
    gslew, pslew = ctx.t(gslew_l), ctx.t(pslew_l)
    r_cap, r_back = ctx.ramp(gslew, bool(cap)), ctx.ramp(gslew, not cap)
    rd, rp = ctx.ramp(pslew, p_rises), ctx.ramp(pslew, not p_rises)
    span = r_cap + rd + 1.0e-9          # beyond this, x is surely safe / surely unsafe
    frac_c = h.in_rise if cap else 1 - h.in_fall
    frac_d = h.in_rise if p_rises else 1 - h.in_fall
    settle = settle_time(ctx.c(load))
    # relative to the measured edge's threshold crossing (0): the constrained ramp starts at
    # -frac_d*rd - sign*x, earliest at x = span (setup) or x = -span (hold)
    first = -frac_d * rd - span
    g_start = -frac_c * r_cap
    if kind == "setup":
        # the capture pulse (the pin at its old level: Q takes the old value) is back 0.5 ns
        # before the pin may first move (and before the measured ramp starts), held for Q to
        # settle: the master is open and settled before the pin moves at any offset. A
        # setup time assumes the clock's phase before the capturing edge is wide: with the
        # clock back only 0.5 ns before the capturing edge, the master would open while a
        # slow pin was already moving, and its setup would grow with how short that phase
        # is (16 ps at a 0.75 ns pin slew on sdfxtp_1's extraction)
        prep = None
        pf_end = min(g_start - 0.5e-9, first - 0.5e-9)
        pf_start = pf_end - r_back
        pr_end = pf_start - 1.0e-9 - settle
    else:
        # the capture pulse (the pin at its new level: Q takes the other value) is back before
        # the pin moves to its old level, with the clock low: the master follows the pin to
        # the held value and has 1 ns to settle on it before the pin may first move again
        prep = (first - 1.0e-9 - rp, first - 1.0e-9)
        pf_end = min(g_start - 0.5e-9, prep[0] - 0.3e-9)
        pf_start = pf_end - r_back
        pr_end = pf_start - 1.0e-9 - settle
    pr_start = pr_end - r_cap
    lead = 0.1e-9
    t_edge = lead - pr_start            # the measured edge, after the shift
    v0, v1 = (0.0, h.vdd) if cap else (h.vdd, 0.0)
    clock = [(0.0, v0), (pr_start, v0), (pr_end, v1), (pf_start, v1), (pf_end, v0),
             (g_start, v0), (g_start + r_cap, v1)]
    clock_pwl = " ".join(f"{(t + t_edge) if i else 0.0:.6e} {v:g}" for i, (t, v) in enumerate(clock))
    lv = {0: 0.0, 1: h.vdd}
    if prep:
        prefix = (f"0 {lv[new]:g} {prep[0] + t_edge:.6e} {lv[new]:g} "
                  f"{prep[1] + t_edge:.6e} {lv[old]:g}")
    else:
        prefix = f"0 {lv[old]:g}"
    captured = q_new if kind == "setup" else q_old
    # a clock gate holding 0 through the measured edge: GCLK must make no pulse at all
    quiet = spec.kind == "clock_gate" and not captured
    sign = 1 if kind == "setup" else -1
    lo, hi = -span, span
    sources = {p: lv[v] for p, v in held.items()}
    return dict(key=key, loads={out: ctx.c(load)}, sources=sources,
                clock=clk, clock_pwl=clock_pwl, t_edge=t_edge, g_end=t_edge + g_start + r_cap,
                pin=pin, prefix=prefix, v0=f"{lv[old]:g}", v1=f"{lv[new]:g}", out=out,
                base=t_edge - frac_d * rd, sign=sign, ramp=rd,
                after=1.0e-9 + settle + 0.5e-9,
                lo=lo, hi=hi, resolution=ctx.resolution, **search.guesses(guess),
                **_reach(kind, frac_c, r_cap, frac_d, rd),
                iterations=int(math.ceil(math.log2((hi - lo) / ctx.resolution))),
                end_op=">" if captured else "<", end_level=0.5 * h.vdd,
                criterion=crit, pct=ctx.pushout_pct,
                out_th=(h.out_rise if captured else h.out_fall) * h.vdd,
                out_dir="rise" if captured else "fall",
                quiet=quiet, quiet_from=t_edge + g_start, glitch_level=ctx.pushout_pct * h.vdd)


# Where a criterion may pass, fail and pass again (Arc.monotonic off), runs above the
# result verify it up to this far past the offset where the two ramps stop overlapping
# (beyond it the pin is settled before the clock moves, and more time only helps) ...
VERIFY_MARGIN = 100e-12
# ... spaced at this share of the two ramps' summed length (a window of failures comes
# from the ramps' overlap and is about as wide as they are), never closer than VERIFY_MIN
VERIFY_SHARE = 0.25
VERIFY_MIN = 25e-12
# failures found above a result, and searches re-opened from them, at most (a count)
VERIFY_ROUNDS = 3


def _verify(b: dict) -> dict:
    """The search fields that verify a non-monotonic criterion above its result."""
    step = max(VERIFY_MIN, VERIFY_SHARE * b["ramps"])
    return dict(verify_step=step, verify_top=min(b["overlap"] + VERIFY_MARGIN, b["hi"]),
                verify_rounds=VERIFY_ROUNDS)


def _case_offset(report: dict | None, table: str, crit: str, point: tuple[float, float], k: int) -> float:
    """How far case ``k`` of an arc measured in several cases lay below the worse case
    (the table's value) at the nearest point measured so far (nearest on the slew axes'
    logarithms): a point's prediction is the worse case's, and each case's search starts
    that far below it. 0 where nothing is measured yet."""
    cases = dict((report or {}).get("cases") or {})      # a copy: the arc's other table adds to it meanwhile
    seen = [(key[2:], v) for key, v in cases.items() if key[:2] == (table, crit)]
    if not seen:
        return 0.0
    d = lambda q: sum((math.log(max(a, 1e-6)) - math.log(max(b, 1e-6))) ** 2 for a, b in zip(q, point))
    _, per_case = min(seen, key=lambda item: d(item[0]))
    return max(per_case) - per_case[k]


def _bisect_points(ctx: Context, arc: Arc, kind: str, table: str, guesses: dict, crit: str, tag: str,
                   report: dict | None = None, pf: dict | None = None
                   ) -> Generator[list[Task], dict, dict[tuple[float, float], tuple[float]]]:
    """Setup or hold by ``crit`` for one ``table`` at each (related, constrained) slew pair
    (library units); ``guesses`` maps each pair to its predicted value (s, a 1-tuple) or
    None. Yields the tasks, is sent their results, returns ``{point: (value,)}`` in
    seconds. An arc with several ``cases`` is bisected in each; the worse (larger) value
    is the point's, and ``report["cases"]`` keeps every case's.

    ``pf``: for a pushout search, filled with ``{point: [(lo, hi) per case]}``: the largest
    offset its runs saw fail the pass-fail criterion and the smallest they saw pass it
    (the pushout result passes it: Q ends on its value); for a pass-fail search, read: the
    search starts inside that bracket (hi known to pass, lo known to fail where a run saw
    it), its guesses centred as far below hi as the task's previous point's result lay."""
    points = list(guesses)
    spec = ctx.spec
    flop = spec.kind in ("flop", "clock_gate")      # checked against a capturing clock edge
    cases = arc.cases or ((),)
    d_rises = dict(CONSTRAINT_PAIRS)[table]
    bracketed = crit == "pass_fail" and pf is not None
    track = crit == "pushout" and pf is not None
    cost = [search.COST_BRACKETED if bracketed else
            search.COST_WIDE if guesses[p] is None else search.COST_GUESSED for p in points]
    tasks, where = [], {}
    for k, case in enumerate(cases):
        for c, chunk in enumerate(search.chunks(cost)):
            bis = []
            for n in chunk:
                g = None if guesses[points[n]] is None else guesses[points[n]][0]
                if g is not None and arc.cases:
                    g -= _case_offset(report, table, crit, points[n], k)
                if flop:
                    b = _ff_bisection(ctx, arc, kind, d_rises, crit, f"b{n}", *points[n], case, g)
                else:
                    b = _bisection(ctx, arc, kind, d_rises, crit, f"b{n}", *points[n], guess=g)
                if bracketed:
                    lo, hi = pf[points[n]][k]
                    b.update(search.carried(hi), known_pass=True, hi=hi,
                             known_fail=lo > b["lo"], lo=max(lo, b["lo"]))
                if track:
                    b["track_pf"] = True
                if crit == "pushout" and not arc.monotonic:
                    b.update(_verify(b))
                bis.append(b)
            key = f"{slug(arc)}_{tag}_{table}_{crit}_{c}" + (f"_case{k}" if arc.cases else "")
            vals = ctx.deck_values(f"{spec.name} {arc.name} {table} ({crit}) {tag}", search=True)
            if flop:
                vals["sources"].update(bis[0]["sources"])
            tasks.append(Task(key=key, what=f"{spec.name} arc {arc.name} {table} ({crit})",
                              deck=render("ff_constraint.sp.j2" if flop else "constraint.sp.j2",
                                          bisections=bis, **vals)))
            for n in chunk:
                where[(k, n)] = key
    results = yield tasks
    out = {}
    for n, (x1, x2) in enumerate(points):
        per_case = []
        for k, case in enumerate(cases):
            res = results[where[(k, n)]]
            per_case.append(search.result(res, f"b{n}", f"{spec.name} arc {arc.name} {table} ({crit}) at "
                                          f"(related {x1:.6g}, constrained {x2:.6g})"
                                          + (f" with {dict(case)}" if case else "")))
            if track:
                pf.setdefault((x1, x2), []).append((res[f"b{n}_pf_lo"], min(res[f"b{n}_pf_hi"], per_case[-1])))
            if f"b{n}_verify_failures" in res and report is not None:
                # failures the runs above a result found (each re-opened its search), and searches verified
                v = report.setdefault("verify", {}).setdefault(table, [0, 0])
                v[0] += int(res[f"b{n}_verify_failures"])
                v[1] += 1
        if arc.cases and report is not None:
            report.setdefault("cases", {})[(table, crit, x1, x2)] = per_case
        out[(x1, x2)] = (max(per_case),)
    return out


def _one_table(ctx: Context, arc: Arc, kind: str, table: str, report: dict):
    """One table of a constraint arc: its grid (grown by the rule from the given points, or
    the given points as they are) and its values by every criterion asked for. The
    pushout searches note the pass-fail verdicts of their runs; each pass-fail search
    starts inside the bracket they left."""
    start = ctx.grid(arc, table)
    pf: dict | None = {} if "pass_fail" in ctx.criteria else None
    if ctx.refine:
        ref = yield from grid_rule.grow(
            start.index_1, start.index_2,
            lambda points, tag: _bisect_points(ctx, arc, kind, table, points, "pushout", tag, report, pf))
        grid_rule.require(ref, f"{ctx.spec.name} arc {arc.name}", [table])
        g = named_grid(Grid("", ref.index_1, ref.index_2), start, table)
        pushout = ref.values
        report.setdefault("grid_rule", {})[table] = ref
    else:
        g = start
        pushout = yield from _bisect_points(
            ctx, arc, kind, table, ctx.predicted(arc, (table,), [(a, b) for a in g.index_1 for b in g.index_2]),
            "pushout", "grid", report, pf)
    got = {"pushout": pushout}
    if pf is not None:
        got["pass_fail"] = yield from _bisect_points(
            ctx, arc, kind, table, {(a, b): None for a in g.index_1 for b in g.index_2},
            "pass_fail", "grid", report, pf)
    return g, got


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
    the pushout result, the report gets both. With ``ctx.refine`` each table's
    grid starts from the kit's points and grows by the grid rule
    (bulty.char.grid) on its own pushout values (the two tables bend in
    different places, and each names its own points); otherwise the given
    grids are measured as they are.

    A generator: it yields ngspice tasks round by round and returns
    ``(tables, report)``.
    """
    spec, h = ctx.spec, ctx.hdr
    if ctx.constraint_load is None:
        raise SimulationError(f"{spec.name} {arc.name}: no output load set for constraints")
    report: dict = {}
    done = yield from together({table: _one_table(ctx, arc, kind, table, report) for table, _ in CONSTRAINT_PAIRS})
    tables = []
    for table, _ in CONSTRAINT_PAIRS:
        g, got = done[table]
        for crit, vals in got.items():
            arr = np.array([[vals[(a, b)][0] for b in g.index_2] for a in g.index_1]) / h.time_unit
            report[(table, crit)] = arr
            if crit == "pushout":
                tables.append(Table(table, g, arr))
    return tables, report


@procedure("latch_setup", CONSTRAINT_TABLES)
def latch_setup(ctx: Context, arc: Arc) -> Planned:
    return _constraint(ctx, arc, "setup")


@procedure("latch_hold", CONSTRAINT_TABLES)
def latch_hold(ctx: Context, arc: Arc) -> Planned:
    return _constraint(ctx, arc, "hold")


latch_setup.__doc__ = latch_hold.__doc__ = _constraint.__doc__


@procedure("ff_setup", CONSTRAINT_TABLES)
def ff_setup(ctx: Context, arc: Arc):
    """Setup of a flop's data pin (D, SCD, SCE) before the capturing clock edge.

    The capturing edge shuts the master latch: the data must have passed its
    input mux and switch and set the master's loop before then, or Q comes
    late or not at all. Rows: related (CLK) transition; columns: constrained
    transition; rise_constraint: the pin rises, fall_constraint: it falls.
    The other inputs are held so that the pin decides next_state (the arc's
    ``sensitize``; SCE, whose effect depends on which of D and SCD is high,
    is measured in both ``cases`` and the table takes the worse). A capture
    pulse first sets Q to the old value; the pin then changes x before the
    measured edge (threshold to threshold). pass_fail: Q ends on the new
    value; pushout: also CLK->Q (to Q's last output-threshold crossing) is at
    most (1 + pushout) times its value with the pin early (x = the safe end).
    Bisected inside ngspice to 1 ps; the tables carry pushout, the report both;
    the grid grows by the grid rule from the kit's points.
    """
    return _constraint(ctx, arc, "setup")


@procedure("ff_hold", CONSTRAINT_TABLES)
def ff_hold(ctx: Context, arc: Arc):
    """Hold of a flop's data pin after the capturing clock edge: the mirror of setup.

    The master shuts at the edge, but its switch takes a while to open fully:
    a data change too soon after the edge leaks into the master and disturbs
    the value being copied to Q. rise_constraint: the pin rises x after the
    edge (threshold to threshold), so the held value is the one its old (low)
    level gives. A capture pulse with the pin at its new level first sets Q
    to the other value; the pin moves to its old level well before the edge,
    and the measured edge makes Q move to the held value. pass_fail: Q ends
    on the held value; pushout: also CLK->Q (to Q's last output-threshold
    crossing: a glitch back and forth counts) is at most (1 + pushout) times
    its value with the pin changing late (x = the safe end). Cases, tables,
    bisection and grid as for setup.
    """
    return _constraint(ctx, arc, "hold")
