"""A thin worker pool: each task is one ngspice process in its own run folder.

Threads only wait on subprocesses; every ngspice runs one thread
(``set num_threads=1``), so ``jobs`` ngspice processes share ``jobs`` cores.
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bulty.char.procedures import Steps, Table, Task, together
from bulty.spice.run import parse_results, run_ngspice


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def reused(t: Task, folder: Path) -> str | None:
    """The output of an earlier run of exactly this deck in ``folder`` (its deck.sp
    byte-identical, its log complete), else None: ngspice is deterministic, so a
    characterisation cut short can be resumed (``bulty char --resume``)."""
    deck, log = folder / "deck.sp", folder / "deck.out.log"
    if deck.is_file() and log.is_file() and deck.read_text() == t.deck:
        return log.read_text()
    return None


def run_tasks(tasks: list[Task], run_root: str | os.PathLike, jobs: int | None = None,
              resume: bool = False) -> dict[str, dict[str, float]]:
    """Run every task (deck) in ``run_root/<task.key>/``; return its ``BULTY`` results by key.
    ``resume``: take a task's results from an earlier run of the same deck in its folder.

    The first failing task's SimulationError (naming cell, arc and point) is raised.
    """
    keys = [t.key for t in tasks]
    if len(set(keys)) != len(keys):
        raise ValueError(f"duplicate task keys: {sorted(k for k in keys if keys.count(k) > 1)}")
    root = Path(run_root)

    def one(t: Task) -> tuple[str, dict[str, float]]:
        out = reused(t, root / t.key) if resume else None
        if out is None:
            out = run_ngspice(t.deck, root / t.key, t.what)
        return t.key, parse_results(out)

    # longest decks first, so the pool ends together
    order = sorted(tasks, key=lambda t: -len(t.deck))
    with ThreadPoolExecutor(max_workers=jobs or default_jobs()) as ex:
        return dict(ex.map(one, order))


def drive(procedures: dict[str, Steps], run_root: str | os.PathLike, jobs: int | None = None,
          resume: bool = False) -> dict[str, tuple[list[Table], dict]]:
    """Run procedures in lock-step rounds: each round gathers every procedure's next
    tasks into one pool (so arcs that refine their grids share the cores), then
    sends each procedure its own results. Returns ``{name: (tables, report)}``."""
    rounds = together(procedures)
    try:
        tasks = next(rounds)
        while True:
            tasks = rounds.send(run_tasks(tasks, run_root, jobs, resume))
    except StopIteration as stop:
        return stop.value
