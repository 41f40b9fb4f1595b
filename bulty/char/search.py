"""What every bisection procedure shares (constraint, pulse): guesses, task sizes, results.

The search itself runs inside ngspice (templates/search.sp.j2): a surely safe
x must pass, a surely unsafe x must fail (unless the procedure allows a pass
there, as a pulse no narrower than its own ramps), guesses around a predicted
value narrow the bracket, and halving stops at the resolution (1 ps). Where
a criterion may pass, fail and pass again, runs above the result verify it
(a failure there re-opens the search), so the result is the smallest x past
which every x tried passes.
"""
from __future__ import annotations

from bulty.char.procedures import need
from bulty.errors import SimulationError

# A task gets bisections worth about this many transients: small enough that the last
# tasks of a run (and of each grid-rule round) end together, large enough that a
# process's start-up (the trimmed model include loads in ~0.1 s) stays a few per cent.
TRANSIENTS_PER_TASK = 60
# transients a bisection takes, for sizing tasks: from the full bracket, from a predicted
# value (the reference run, two or three guesses, a halving or two), and a pass-fail
# search inside the bracket its pushout runs left
COST_WIDE, COST_GUESSED, COST_BRACKETED = 14, 5, 4
# a predicted value is tried as a bracket first: these steps (s) either side of it,
# nearest first, each three times the last (an exponential search; each costs one run,
# and only while it narrows). A prediction within 0.5 ps brackets the result in two runs.
GUESS_STEPS = (0.5e-12, 1.5e-12, 4.5e-12, 13.5e-12, 40.5e-12, 121.5e-12, 364.5e-12)


def guesses(centre: float | None) -> dict:
    """The search fields of a bisection around a predicted ``centre`` (none without one):
    the steps tried either side of it (the deck tries only those inside its bracket)."""
    if centre is None:
        return {"steps": (), "centre": None, "anchor": None}
    return {"steps": GUESS_STEPS, "centre": centre, "anchor": None}


def carried(anchor: float) -> dict:
    """Search fields that centre the guesses ``coff`` below ``anchor``, where ``coff`` is how
    far below its own anchor the deck's previous search ended (neighbouring points of one
    task sit alike): a pass-fail search anchored at the pushout result's side."""
    return {"steps": GUESS_STEPS, "centre": None, "anchor": anchor}


def chunks(costs: list[int], per_task: int = TRANSIENTS_PER_TASK) -> list[list[int]]:
    """Split bisections (in order, each of an expected cost in transients) into tasks of
    about ``per_task`` transients."""
    out, cost = [[]], 0
    for n, w in enumerate(costs):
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
    if f"{key}_verify_unsettled" in res:
        raise SimulationError(f"{what}: the criterion still fails above the result after the last "
                              f"re-search (at {res[f'{key}_verify_unsettled'] * 1e12:.1f} ps)")
    return need(res, key, what)
