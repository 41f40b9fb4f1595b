"""What every bisection procedure shares (constraint, pulse): guesses, task sizes, results.

The search itself runs inside ngspice (templates/search.sp.j2): a surely safe
x must pass, a surely unsafe x must fail (unless the procedure allows a pass
there, as a pulse no narrower than its own ramps), guesses around a predicted
value narrow the bracket, and halving stops at the resolution (1 ps).
"""
from __future__ import annotations

from bulty.char.procedures import need
from bulty.errors import SimulationError

# One ngspice process pays ~5 s to load the models, then ~0.08 s per transient. A
# bisection from the wide bracket takes ~16 transients, one from a good guess ~6:
# a task gets bisections worth about this many transients.
TRANSIENTS_PER_TASK = 400
# a predicted value is tried as a bracket first: these steps (s) either side of it,
# nearest first (an exponential search; each costs one run, and only while it narrows)
GUESS_STEPS = (2e-12, 8e-12, 32e-12, 128e-12)


def guesses(centre: float | None, lo: float, hi: float) -> list[float]:
    """The offsets tried around a predicted ``centre`` (none without one), inside (lo, hi)."""
    if centre is None:
        return []
    out = [centre + sgn * d for d in GUESS_STEPS for sgn in (1, -1)]
    return [g for g in out if lo < g < hi]


def chunks(guessed: list[bool], per_task: int = TRANSIENTS_PER_TASK) -> list[list[int]]:
    """Split bisections (in order; ``guessed``: each has a predicted value) into tasks of
    about ``per_task`` transients: 16 for a wide bisection, 6 for a guessed one."""
    out, cost = [[]], 0
    for n, g in enumerate(guessed):
        w = 6 if g else 16
        if out[-1] and cost + w > per_task:
            out.append([])
            cost = 0
        out[-1].append(n)
        cost += w
    return out


def result(res: dict[str, float], key: str, what: str) -> float:
    """The smallest passing x of bisection ``key`` (s); an error naming ``what`` where
    the safe end failed or the unsafe end passed."""
    if res.get(f"{key}_bracket_hi_fails"):
        raise SimulationError(f"{what}: fails even with the safe offset")
    if res.get(f"{key}_bracket_lo_passes"):
        raise SimulationError(f"{what}: passes even with the unsafe offset")
    return need(res, key, what)
