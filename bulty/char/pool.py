"""A thin worker pool: each task is one ngspice process in its own run folder.

Threads only wait on subprocesses; every ngspice runs one thread
(``set num_threads=1``), so ``jobs`` ngspice processes share ``jobs`` cores.
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bulty.char.procedures import Task
from bulty.spice.run import parse_results, run_ngspice


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def run_tasks(tasks: list[Task], run_root: str | os.PathLike, jobs: int | None = None
              ) -> dict[str, dict[str, float]]:
    """Run every task (deck) in ``run_root/<task.key>/``; return its ``BULTY`` results by key.

    The first failing task's SimulationError (naming cell, arc and point) is raised.
    """
    keys = [t.key for t in tasks]
    if len(set(keys)) != len(keys):
        raise ValueError(f"duplicate task keys: {sorted(k for k in keys if keys.count(k) > 1)}")
    root = Path(run_root)

    def one(t: Task) -> tuple[str, dict[str, float]]:
        out = run_ngspice(t.deck, root / t.key, t.what)
        return t.key, parse_results(out)

    # longest decks first, so the pool ends together
    order = sorted(tasks, key=lambda t: -len(t.deck))
    with ThreadPoolExecutor(max_workers=jobs or default_jobs()) as ex:
        return dict(ex.map(one, order))
