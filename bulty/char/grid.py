"""The grid rule: where a constraint (or pulse-width) table needs points of its own.

A Liberty table is read by linear interpolation between its points, so a
table is only as good as its worst interval. Setup and hold bend strongly
with slew: the data pin's input stage switches at a slew-dependent point,
and the latch's closing edge sharpens or blurs with the GATE slew. The
shipped 3x3 grid (0.01, 0.5, 1.5 ns) is too coarse for a teaching library
whose numbers must hold *between* the points.

The rule (one place, used by every constraint and pulse-width procedure):

* Start from the kit's points, which are always kept, so the written table
  compares with the kit's point by point.
* Along each axis, at every grid value of the other axis, simulate the
  midpoint of every interval (geometric midpoint: the slew axes are spread
  over two decades; on a one-axis table the arithmetic midpoint too, see
  ``probes``) and compare it with the value linear interpolation gives
  there. Where any table of the arc misses by more than ``GRID_RULE_ABS``
  (2 ps), the midpoint becomes a grid point.
* Repeat on the new intervals until every midpoint is within 2 ps, at most
  ``MAX_ROUNDS`` rounds (``MAX_ROUNDS_ONE_AXIS`` for a one-axis table; a limit
  by count); a rule still unmet after them is an error naming the arc and
  the interval.

The rule's own points all lie on a grid line of the other axis. Playback
(bulty.char.playback) simulates the centre of every grid *cell* instead,
which is on no grid line (on a one-axis table, two points inside each
interval, never its midpoints): the refinement's runs are never the
playback's.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Generator, Sequence

from bulty.char.compare import lookup
from bulty.gates import GRID_RULE_ABS, grid_rule_ok

MAX_ROUNDS = 6            # rounds of midpoints (a limit by count); at tt dlxtp_1's tables meet the
                          # rule in 4-5, sdfxtp_1's in 4-6
# A one-axis table (a pulse width) bends in a kink where the cell's own limit meets
# the ramp limit; finding it takes a few more halvings than a smooth surface, and a
# round there is one short ngspice run of a few points, so its count is larger.
MAX_ROUNDS_ONE_AXIS = 12

Point = tuple[float, float]
Values = tuple[float, ...]          # one value (s) per table of the arc at a point


def midpoint(a: float, b: float) -> float:
    """Geometric midpoint of a positive interval (arithmetic where an end is 0 or less)."""
    return math.sqrt(a * b) if a > 0 and b > 0 else 0.5 * (a + b)


def centres(index: Sequence[float]) -> tuple[float, ...]:
    """The midpoint of every interval of an axis."""
    return tuple(midpoint(a, b) for a, b in zip(index, index[1:]))


def quarters(index: Sequence[float]) -> tuple[float, ...]:
    """Two points inside every interval of an axis, a quarter and three quarters of the
    way along (geometrically): never an interval's midpoint, which the rule simulated."""
    out = []
    for a, b in zip(index, index[1:]):
        m = midpoint(a, b)
        out += [midpoint(a, m), midpoint(m, b)]
    return tuple(out)


@dataclass(frozen=True)
class RuleCheck:
    """One midpoint of the rule: ``axis`` 1 or 2 is the axis whose interval it splits."""
    round: int
    axis: int
    point: Point                     # library units (index_1, index_2)
    table: int                       # which of the arc's tables
    direct: float                    # s
    interpolated: float              # s

    @property
    def error(self) -> float:
        return self.interpolated - self.direct

    @property
    def ok(self) -> bool:
        return grid_rule_ok(self.direct, self.interpolated)


@dataclass
class Refined:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: dict[Point, Values]      # every point simulated, grid or midpoint
    checks: list[RuleCheck] = field(default_factory=list)
    rounds: int = 0
    converged: bool = False

    def failing(self) -> list[RuleCheck]:
        """The checks of the last round that miss the rule (empty when converged)."""
        last = [c for c in self.checks if c.round == self.rounds]
        return [c for c in last if not c.ok]


def probes(a: float, b: float, one_axis: bool = False) -> list[float]:
    """The points of interval [a, b] the rule simulates: its geometric midpoint; on a
    one-axis table also its arithmetic one. A one-axis table (a pulse width) bends in a
    kink where the cell's own limit meets the ramp limit; linear interpolation errs
    most at the kink, and the arithmetic midpoint's error is at least half of that
    wherever in the interval the kink lies (the geometric one, on an interval spanning
    a decade, can read under a third of it)."""
    g = midpoint(a, b)
    if not one_axis:
        return [g]
    m = 0.5 * (a + b)
    return [g] if abs(m - g) <= 1e-9 * abs(m) else [g, m]


def _checks(x: list[float], y: list[float], vals: dict[Point, Values], rnd: int, one_axis: bool
            ) -> tuple[list[RuleCheck], set[float], set[float]]:
    """Every interval probe of both axes against interpolation; the probes that become
    grid points (in an interval missing the rule, its worse probe)."""
    out, split_x, split_y = [], set(), set()
    for i in range(len(x) - 1):
        worst: dict[float, float] = {}           # failing probe -> its largest miss
        for m in probes(x[i], x[i + 1], one_axis):
            for yj in y:
                a, b, d = vals[(x[i], yj)], vals[(x[i + 1], yj)], vals[(m, yj)]
                for t in range(len(d)):
                    c = RuleCheck(rnd, 1, (m, yj), t, d[t], lookup((x[i], x[i + 1]), (), (a[t], b[t]), m))
                    out.append(c)
                    if not c.ok:
                        worst[m] = max(worst.get(m, 0.0), abs(c.error))
        if worst:                                 # one new point per interval: the worse probe
            split_x.add(max(worst, key=worst.get))
    for j in range(len(y) - 1):
        m = midpoint(y[j], y[j + 1])
        for xi in x:
            a, b, d = vals[(xi, y[j])], vals[(xi, y[j + 1])], vals[(xi, m)]
            for t in range(len(d)):
                c = RuleCheck(rnd, 2, (xi, m), t, d[t], lookup((y[j], y[j + 1]), (), (a[t], b[t]), m))
                out.append(c)
                if not c.ok:
                    split_y.add(m)
    return out, split_x, split_y


def _predict(x: list[float], y: list[float], vals: dict[Point, Values], p: Point) -> Values:
    """What the current grid's tables give at ``p`` (bilinear): a starting guess only."""
    n = len(vals[(x[0], y[0])])
    return tuple(lookup(x, y, [[vals[(a, b)][t] for b in y] for a in x], *p) for t in range(n))


def refine(index_1: Sequence[float], index_2: Sequence[float], max_rounds: int | None = None
           ) -> Generator[dict[Point, Values | None], dict[Point, Values], Refined]:
    """The rule as a generator: it yields the points it needs simulated (each with
    the values the current grid predicts there, or None for the kit's points) and
    is sent their values (``{point: values}``, seconds); it returns the refined grid.

    The kit's points are measured first; each round measures the midpoints
    it lacks, splits the intervals that miss 2 ps and measures the new grid
    points that are not midpoints already simulated. A one-axis table (a
    pulse width against its related pin's transition: no index_2) is asked
    for at points (x, 0.0) and comes back with index_2 = ().
    """
    one_axis = len(index_2) == 0
    if max_rounds is None:
        max_rounds = MAX_ROUNDS_ONE_AXIS if one_axis else MAX_ROUNDS
    x, y = sorted(index_1), ([0.0] if one_axis else sorted(index_2))
    vals: dict[Point, Values] = {}
    vals.update((yield {(a, b): None for a in x for b in y}))
    res = Refined(tuple(x), () if one_axis else tuple(y), vals)
    for rnd in range(1, max_rounds + 1):
        mids = ([(m, b) for i in range(len(x) - 1) for m in probes(x[i], x[i + 1], one_axis) for b in y]
                + [(a, midpoint(y[j], y[j + 1])) for j in range(len(y) - 1) for a in x])
        need = {p: _predict(x, y, vals, p) for p in mids if p not in vals}
        if need:
            vals.update((yield need))
        checks, split_x, split_y = _checks(x, y, vals, rnd, one_axis)
        res.checks += checks
        res.rounds = rnd
        if not split_x and not split_y:
            res.converged = True
            break
        if rnd == max_rounds:
            break                    # unmet after the last round: the caller names it
        old_x, old_y = x, y
        x = sorted(x + list(split_x))
        y = sorted(y + list(split_y))
        need = {(a, b): _predict(old_x, old_y, vals, (a, b)) for a in x for b in y if (a, b) not in vals}
        if need:
            vals.update((yield need))
    res.index_1, res.index_2 = tuple(x), (() if one_axis else tuple(y))
    return res


def grow(index_1: Sequence[float], index_2: Sequence[float], measure, max_rounds: int | None = None):
    """The rule driven by a procedure's measurement: ``measure(points, tag)`` is a
    generator that yields ngspice tasks and returns ``{point: values}`` for the
    points asked (each with its predicted values, a starting guess); ``tag``
    names the round. ``yield from grow(...)`` inside a procedure returns the
    :class:`Refined` grid. Every constraint and pulse-width procedure grows its
    grid this way."""
    rule = refine(index_1, index_2, max_rounds)
    need, rnd = next(rule), 0
    while True:
        vals = yield from measure(need, f"r{rnd}")
        rnd += 1
        try:
            need = rule.send(vals)
        except StopIteration as stop:
            return stop.value


def require(res: Refined, what: str, tables: Sequence[str]) -> None:
    """Raise when the rule is unmet: name ``what`` (cell and arc), the table, the
    point and how far its interpolation is off."""
    if res.converged:
        return
    from bulty.errors import SimulationError
    worst = max(res.failing(), key=lambda c: abs(c.error))
    raise SimulationError(
        f"{what}: the grid rule is unmet after {res.rounds} rounds: {tables[worst.table]} at "
        f"({worst.point[0]:.6g}, {worst.point[1]:.6g}) interpolates {worst.error * 1e12:+.2f} ps "
        f"off its direct value (rule: {GRID_RULE_ABS * 1e12:g} ps)")


def run_rule(fn, index_1: Sequence[float], index_2: Sequence[float], max_rounds: int | None = None
             ) -> Refined:
    """The rule on a plain function ``fn(x1, x2) -> values`` (for tests and lectures)."""
    gen = refine(index_1, index_2, max_rounds)
    need = next(gen)
    while True:
        try:
            need = gen.send({p: tuple(fn(*p)) for p in need})
        except StopIteration as stop:
            return stop.value
