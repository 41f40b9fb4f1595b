"""Leakage power of an idle cell, one value per logic state, and the cell's mean.

An idle CMOS cell draws only the currents of its off devices: subthreshold
current through each off channel, and the reverse current of the drain and
source junctions to their wells. Measured on sky130 hd cells, 95-97 % of it
flows from VPB (the off PMOS drains' junctions to the n-well), so VPWR's
current alone reads only ~4 %: the leakage power is the sum over *every*
supply pin of its voltage times the current it delivers.

Two numerical effects would swamp these pA currents:
* ngspice puts ``gmin`` (default 1e-12 S) across every junction, and 1e-12 S
  at 1.8 V is already ~2 pA: it inflates the total about 3x. The decks set
  ``gmin`` to GMIN, 1e-15 S, where the total no longer moves (100x smaller
  moves no state of dlxtp_1 by 1 %: bulty's test repeats that check).
* Floating internal nodes (between stacked off devices) charge through the
  leakage currents themselves, with time constants far beyond a delay
  transient: after 10 us the total still reads high. Each state is set by a
  short transient (the latch opened with D at the stored value, shut if the
  state has it shut, then D moved), then the cell idles for SETTLE (1 ms).
  The mean power over the last tenth of the run is compared with the mean
  over the tenth before half-time; where they differ by more than SETTLED
  (1 %) the run is repeated twice as long, at most SETTLE_ROUNDS times (a
  count), after which it is an error naming the state.
The value is written in the header's ``leakage_power_unit``; as the kit does,
``cell_leakage_power`` is the mean over the states.
"""
from __future__ import annotations

import itertools
from typing import Generator

from bulty.char.cells import Arc, CellSpec
from bulty.char.deck import render
from bulty.char.procedures import Context, Task, need, procedure
from bulty.errors import SimulationError

GMIN = 1e-15          # S, far below the off devices' conductances
SETTLE = 1e-3         # s, idle time of the first run
SETTLED = 0.01        # relative change between the two windows that counts as settled
SETTLE_ROUNDS = 3     # doublings of the idle time at most
POWER_TYPES = ("primary_power", "nwell")    # pg_types held at VDD; the others at 0 V


def states(spec: CellSpec) -> list[dict[str, int]]:
    """Every logic state of the inputs and the stored value (as the output Q shows it)
    that the cell can hold: a transparent latch has Q = D; a flop holds either value
    at any level of its inputs and clock; a clock gate's GCLK is low while its
    clock is low (its latch then follows the enable), either level while the
    clock is high."""
    latch = spec.latch
    kind = spec.kind
    inputs = spec.inputs
    out = []
    for levels in itertools.product((0, 1), repeat=len(inputs) + 1):
        s = dict(zip(inputs + [spec.output], levels))
        if kind == "clock_gate":
            # GCLK = CLK AND latch: low while the clock is at its open (idle) level
            clk, shuts_to = spec.clock_edge()
            if s[clk] != shuts_to and s[spec.output]:
                continue
        elif kind == "latch":
            en, open_level = spec.latch_enable()
            if s[en] == open_level and s[spec.output] != s[latch["data_in"]]:
                continue
        out.append(s)
    return out


def when(s: dict[str, int]) -> str:
    """Liberty's ``when`` of a state: ``"D&!GATE&Q"``."""
    return "&".join(p if v else f"!{p}" for p, v in s.items())


def supplies(spec: CellSpec, vdd: float) -> dict[str, float]:
    """Each supply pin and its voltage."""
    return {name: (vdd if t in POWER_TYPES else 0.0) for name, t in spec.pg_pins}


def _flop_setting(spec: CellSpec, s: dict[str, int]) -> dict[str, int]:
    """Input levels (other than the clock's) under which a flop's clock edge captures
    the state's stored value: the state's own levels where they give it, else those
    with the fewest data pins flipped (the first such set in pin order) that do (a
    clock gate storing 0 with GATE and SCE both high needs both low)."""
    clk, _ = spec.clock_edge()
    q = s[spec.output]
    base = {p: s[p] for p in spec.inputs if p != clk}
    for n in range(len(base) + 1):
        for flip in itertools.combinations(base, n):
            levels = {p: (1 - v if p in flip else v) for p, v in base.items()}
            if spec.next_state(levels) == q:
                return levels
    raise SimulationError(f"{spec.name}: no input levels set the stored value {q} from {base}")


def _point(ctx: Context, s: dict[str, int], key: str, idle: float) -> dict:
    """One state: set by a short transient, then ``idle`` seconds with nothing moving.

    latch: opened with D at the stored value, shut if the state has it shut, then
    D moved. flop and clock gate: the inputs set so that the clock's capturing
    edge (at 1 ns) stores the state's value (a clock gate's: the enable its
    latch holds, GCLK's level with the clock high), the clock brought to the
    state's level (2 ns), then the inputs (3 ns)."""
    spec, h = ctx.spec, ctx.hdr
    q = s[spec.output]
    ramp = 50e-12
    pwl = {}
    if spec.kind == "latch":
        en, open_level = spec.latch_enable()
        data, open_v = spec.latch["data_in"], open_level * h.vdd
        for p in spec.inputs:
            v = s[p] * h.vdd
            if p == en:      # open (Q takes D = the stored value), then shut if the state has it shut
                pwl[p] = f"0 {open_v:g} 1e-9 {open_v:g} {1e-9 + ramp:.6e} {v:g}"
            elif p == data:  # the stored value first, then the state's level while the latch is shut
                pwl[p] = f"0 {q * h.vdd:g} 2e-9 {q * h.vdd:g} {2e-9 + ramp:.6e} {v:g}"
            else:
                pwl[p] = f"0 {v:g} 1 {v:g}"
    else:
        clk, cap = spec.clock_edge()
        setting = _flop_setting(spec, s)
        c0, c1, v = (1 - cap) * h.vdd, cap * h.vdd, s[clk] * h.vdd
        pwl[clk] = f"0 {c0:g} 1e-9 {c0:g} {1e-9 + ramp:.6e} {c1:g} 2e-9 {c1:g} {2e-9 + ramp:.6e} {v:g}"
        for p, lvl in setting.items():
            a, b = lvl * h.vdd, s[p] * h.vdd
            pwl[p] = f"0 {a:g} 3e-9 {a:g} {3e-9 + ramp:.6e} {b:g}"
    meas = [dict(name=f"{key}_q", spec=f"find v({spec.output}) at={idle:.6e}")]
    for name in supplies(spec, h.vdd):
        meas.append(dict(name=f"{key}_{name}_half",
                         spec=f"avg i(V{name}) from={0.4 * idle:.6e} to={0.5 * idle:.6e}"))
        meas.append(dict(name=f"{key}_{name}_end", spec=f"avg i(V{name}) from={0.9 * idle:.6e} to={idle:.6e}"))
    return dict(key=key, loads={spec.output: ctx.c(ctx.constraint_load or 0.0)}, pwl=pwl,
                tstop=idle, step=f"{idle / 1000:.3e}", meas=meas)


@procedure("leakage")
def leakage(ctx: Context, arc: Arc | None = None) -> Generator[list[Task], dict, tuple[list, dict]]:
    """Leakage power of every state (see the module's docstring for the physics):
    the report's ``leakage`` holds ``{when: value}`` and ``cell_leakage_power`` in
    library units, and per state each supply pin's share and the settling record."""
    spec, h = ctx.spec, ctx.hdr
    todo = {when(s): s for s in states(spec)}
    volts = supplies(spec, h.vdd)
    idle, done, record = SETTLE, {}, {}
    for rnd in range(SETTLE_ROUNDS + 1):
        keys = {w: f"s{n}" for n, w in enumerate(todo)}
        vals = ctx.deck_values(f"{spec.name} leakage, idle {idle:g} s")
        vals["options"] = f" gmin={GMIN:g}"
        task = Task(key=f"leakage_r{rnd}", what=f"{spec.name} leakage (idle {idle:g} s)",
                    deck=render("batch.sp.j2", points=[_point(ctx, s, keys[w], idle) for w, s in todo.items()],
                                **vals))
        res = (yield [task])[task.key]
        for w in list(todo):
            k, what = keys[w], f"{spec.name} leakage in state {w}"
            q = need(res, f"{k}_q", what)
            if (q > 0.5 * h.vdd) != bool(todo[w][spec.output]):
                raise SimulationError(f"{what}: the output settled at {q:.3g} V, not the state's level")
            # power delivered by each supply: -V * i(V) (ngspice's i(V) flows into the + node)
            half = {p: -v * need(res, f"{k}_{p}_half", what) for p, v in volts.items()}
            end = {p: -v * need(res, f"{k}_{p}_end", what) for p, v in volts.items()}
            p_half, p_end = sum(half.values()), sum(end.values())
            if p_end <= 0:
                raise SimulationError(f"{what}: supply power {p_end:g} W is not positive")
            record[w] = {"idle_s": idle, "power_half_w": p_half, "power_end_w": p_end,
                         "share": {p: x / p_end for p, x in end.items() if volts[p]}}
            if abs(p_end - p_half) <= SETTLED * p_end:
                done[w] = p_end / h.leakage_unit
                del todo[w]
        if not todo:
            break
        idle *= 2
    if todo:
        w = next(iter(todo))
        r = record[w]
        raise SimulationError(
            f"{spec.name} leakage in state {w}: not settled after {r['idle_s']:g} s "
            f"({r['power_half_w']:.4g} W at half-time, {r['power_end_w']:.4g} W at the end)")
    order = [when(s) for s in states(spec)]
    values = {w: done[w] for w in order}
    report = {"leakage": values, "cell_leakage_power": sum(values.values()) / len(values),
              "leakage_record": record}
    return [], report
