"""A thin worker pool: each task is one ngspice process in its own run folder.

Threads only wait on subprocesses; every ngspice runs one thread
(``set num_threads=1``), so ``jobs`` ngspice processes share ``jobs`` cores.

Procedures are generators of task rounds (bulty.char.procedures). :func:`drive`
runs each in a thread of its own that submits its round to the shared pool
and sends the procedure its results as soon as *its own* tasks are done, so
one arc's next grid-rule round starts while another arc's slow task still
runs: the cores stay busy to the end of the run, not to the end of each
round. A procedure that runs several parts side by side (the two tables of a
constraint arc) does so through :func:`bulty.char.procedures.together`, which
hands each part a thread of its own in the same way.
"""
from __future__ import annotations

import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from bulty.char import procedures
from bulty.char.procedures import Steps, Table, Task
from bulty.errors import BultyError
from bulty.spice.run import Usage, parse_results, problems, run_ngspice_usage


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def reused(t: Task, folder: Path) -> str | None:
    """The output of an earlier run of exactly this deck in ``folder``, else None:
    ngspice is deterministic, so a characterisation cut short can be resumed (``bulty
    char --resume``). It counts only if its deck.sp is the task's deck byte for byte and
    its log is complete and clean by the very test a fresh run must pass
    (:func:`bulty.spice.run.problems`): ngspice's normal end as its last line, every
    point and result line the deck always prints there, every result a number, no
    ngspice error line. A log cut short (a Ctrl-C'd run) or a failed run's log is run
    again, never reused."""
    deck, log = folder / "deck.sp", folder / "deck.out.log"
    if not (deck.is_file() and log.is_file()) or deck.read_text() != t.deck:
        return None
    out = log.read_text()
    bad, _ = problems(out, t.deck)
    return None if bad else out


@dataclass
class Stats:
    """What a run cost, counted over its ngspice processes (tasks)."""
    tasks: int = 0
    reused: int = 0               # tasks whose results came from an earlier identical run
    transients: int = 0           # transient analyses run
    bisections: int = 0           # bisections among them (each several transients)
    bisection_transients: int = 0
    points: int = 0               # batch points: one transient each
    usage: Usage = field(default_factory=Usage)    # summed over the processes run now
    wall: float = 0.0             # s, of the whole drive
    jobs: int = 1

    def count(self, res: dict[str, float], out: str) -> None:
        runs = [v for k, v in res.items() if k.endswith("_runs")]
        if runs:
            self.bisections += len(runs)
            self.bisection_transients += int(sum(runs))
            self.transients += int(sum(runs))
        else:
            n = out.count("BULTY_POINT ")
            self.points += n
            self.transients += n

    @property
    def utilisation(self) -> float:
        """ngspice CPU over wall time x jobs: how busy the cores were."""
        return self.usage.cpu / (self.wall * self.jobs) if self.wall > 0 else 0.0

    def line(self) -> str:
        per = self.usage.cpu / self.transients * 1e3 if self.transients else 0.0
        per_b = self.bisection_transients / self.bisections if self.bisections else 0.0
        return (f"{self.tasks} ngspice tasks ({self.reused} reused), {self.transients} transients, "
                f"{per:.1f} ms CPU each, {per_b:.2f} per bisection, cores {self.utilisation:.0%} busy "
                f"({self.jobs} jobs, {self.wall:.1f} s)")


class Progress:
    """Progress lines on stderr (``--quiet`` passes none): one after every ``every`` tasks
    done, with what is done and what is still queued or running, by count."""

    def __init__(self, label: str, every: int, stream=sys.stderr) -> None:
        self.label, self.every, self.stream = label, max(1, every), stream

    def __call__(self, stats: Stats, submitted: int, final: bool = False) -> None:
        if final or stats.tasks % self.every == 0:
            print(f"{self.label}: {stats.tasks}/{submitted} tasks done, {stats.transients} transients, "
                  f"{stats.bisections} bisections and {stats.points} points; "
                  f"{submitted - stats.tasks} queued or running", file=self.stream, flush=True)


class Cancelled(BultyError):
    """Another procedure of the same drive failed; this one stopped without running."""


class Runner:
    """One pool of ``jobs`` ngspice processes shared by every procedure of a drive."""

    def __init__(self, run_root: Path, jobs: int, resume: bool, progress: Progress | None) -> None:
        self.root, self.jobs, self.resume, self.progress = run_root, jobs, resume, progress
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.stats = Stats(jobs=jobs)
        self.lock = threading.Lock()
        self.keys: set[str] = set()
        self.submitted = 0
        self.error: BaseException | None = None

    def _one(self, t: Task) -> dict[str, float]:
        if self.error is not None:
            raise Cancelled("cancelled")
        out = reused(t, self.root / t.key) if self.resume else None
        usage = None
        if out is None:
            out, usage = run_ngspice_usage(t.deck, self.root / t.key, t.what)
        res = parse_results(out)
        with self.lock:
            s = self.stats
            s.tasks += 1
            if usage is None:
                s.reused += 1
            else:
                s.usage += usage
            s.count(res, out)
            if self.progress:
                self.progress(s, self.submitted)
        return res

    def run(self, tasks: list[Task]) -> dict[str, dict[str, float]]:
        """Run ``tasks`` (longest decks first) and wait for them; results by task key."""
        with self.lock:
            if self.error is not None:
                raise Cancelled("cancelled")
            keys = [t.key for t in tasks]
            dup = {k for k in keys if keys.count(k) > 1} | (set(keys) & self.keys)
            if dup:
                raise ValueError(f"duplicate task keys: {sorted(dup)}")
            self.keys |= set(keys)
            self.submitted += len(tasks)
        futures = {t.key: self.pool.submit(self._one, t) for t in sorted(tasks, key=lambda t: -len(t.deck))}
        wait(futures.values())
        out = {}
        for k in keys:                  # the first failure in task order is the one reported
            e = futures[k].exception()
            if e is not None:
                self.fail(e)
                raise e
            out[k] = futures[k].result()
        return out

    def fail(self, e: BaseException) -> None:
        with self.lock:
            if self.error is None or isinstance(self.error, Cancelled):
                self.error = e

    def advance(self, gen: Steps):
        """Drive one generator of task rounds to its end; its return value."""
        try:
            tasks = next(gen)
            while True:
                tasks = gen.send(self.run(tasks))
        except StopIteration as stop:
            return stop.value
        except BaseException as e:
            self.fail(e)
            raise

    def parallel(self, gens: dict) -> dict:
        """Each generator in a thread of its own; ``{name: its return value}``. The first
        error (in name order, a real one before a cancellation) is raised."""
        done, errors = {}, {}

        def go(name, gen):
            try:
                done[name] = self.advance(gen)
            except BaseException as e:
                errors[name] = e

        threads = [threading.Thread(target=go, args=item, daemon=True) for item in gens.items()]
        for th in threads:
            th.start()
        for th in threads:
            th.join()
        if errors:
            real = [e for e in errors.values() if not isinstance(e, Cancelled)]
            raise (real or list(errors.values()))[0]
        return {name: done[name] for name in gens}


_DRIVING = threading.Lock()


def drive(procs: dict[str, Steps], run_root: str | os.PathLike, jobs: int | None = None,
          resume: bool = False, progress: Progress | None = None
          ) -> tuple[dict[str, tuple[list[Table], dict]], Stats]:
    """Run procedures side by side on one pool, each advancing as its own tasks finish.
    Returns ``({name: (tables, report)}, Stats)``."""
    runner = Runner(Path(run_root), jobs or default_jobs(), resume, progress)
    if not _DRIVING.acquire(blocking=False):
        raise RuntimeError("one drive at a time in a process")
    t0 = time.perf_counter()
    procedures.RUNNER = runner
    try:
        done = runner.parallel(procs)
    finally:
        procedures.RUNNER = None
        _DRIVING.release()
        runner.pool.shutdown(cancel_futures=True)
        runner.stats.wall = time.perf_counter() - t0
    if progress:
        progress(runner.stats, runner.submitted, final=True)
    return done, runner.stats
