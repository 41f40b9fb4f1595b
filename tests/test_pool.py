"""The pool (bulty.char.pool) with ngspice replaced by a stand-in: procedures advance as
their own tasks finish, a failure is reported by name, progress lines count by tasks."""
from __future__ import annotations

import io
import threading

import pytest

from bulty.char import pool
from bulty.char.procedures import Task, together
from bulty.errors import SimulationError
from bulty.spice.run import Usage


def fake_ngspice(monkeypatch, behaviour):
    """Replace the ngspice runner: ``behaviour(task key)`` returns the task's output text."""
    def run(deck, workdir, what, name="deck.sp", allow=()):
        key = deck.split()[1]
        return behaviour(key), Usage(cpu=0.01, wall=0.01)
    monkeypatch.setattr(pool, "run_ngspice_usage", run)


def task(key: str, runs: int = 0) -> Task:
    return Task(key=key, what=f"made-up task {key}", deck=f"* {key}\n")


def rounds(name: str, n: int, log: list):
    """A procedure of ``n`` rounds of one task each; returns how many it ran."""
    for k in range(n):
        res = yield [task(f"{name}_r{k}")]
        log.append((name, k, res[f"{name}_r{k}"]["v"]))
    return n


def test_a_procedure_advances_while_another_ones_task_still_runs(monkeypatch, tmp_path):
    """The long task waits until the short procedure has run all its three rounds: in
    lock-step rounds it never could (its second round would wait for the long task)."""
    short_done = threading.Event()
    log: list = []

    def behaviour(key):
        if key == "long_r0":
            assert short_done.wait(timeout=60), "the short procedure did not advance on its own"
        if key == "short_r2":
            short_done.set()
        return "BULTY v 1\n"
    fake_ngspice(monkeypatch, behaviour)
    done, stats = pool.drive({"long": rounds("long", 1, log), "short": rounds("short", 3, log)}, tmp_path, jobs=2)
    assert done == {"long": 1, "short": 3}
    # the short procedure's first two rounds were done before the long task could end
    assert [e[:2] for e in log][:2] == [("short", 0), ("short", 1)]
    assert stats.tasks == 4 and stats.points == 0


def test_parts_of_one_procedure_advance_apart_too(monkeypatch, tmp_path):
    """``together`` inside a procedure (the two tables of a constraint arc) gives each part
    a thread of its own in a drive."""
    short_done = threading.Event()
    log: list = []

    def behaviour(key):
        if key == "a_r0":
            assert short_done.wait(timeout=60), "part b did not advance on its own"
        if key == "b_r3":
            short_done.set()
        return "BULTY v 2\n"

    def arc():
        got = yield from together({"a": rounds("a", 1, log), "b": rounds("b", 4, log)})
        return got
    fake_ngspice(monkeypatch, behaviour)
    done, _ = pool.drive({"arc": arc()}, tmp_path, jobs=2)
    assert done == {"arc": {"a": 1, "b": 4}}


def test_a_failing_task_is_reported_by_name_and_not_as_a_cancellation(monkeypatch, tmp_path):
    def behaviour(key):
        if key == "bad_r1":
            raise SimulationError("ngspice failed on made-up arc, point p3")
        return "BULTY v 1\n"
    fake_ngspice(monkeypatch, behaviour)
    with pytest.raises(SimulationError, match="made-up arc, point p3"):
        pool.drive({"good": rounds("good", 5, []), "bad": rounds("bad", 3, [])}, tmp_path, jobs=2)


def test_counts_transients_of_bisections_and_of_batch_points(monkeypatch, tmp_path):
    outs = {"s_r0": "BULTY_POINT b0\nBULTY b0 1e-10\nBULTY b0_runs 5\nBULTY_POINT b1\nBULTY b1 2e-10\nBULTY b1_runs 7\n",
            "p_r0": "BULTY_POINT p0\nBULTY p0_x 1\nBULTY_POINT p1\nBULTY p1_x 2\nBULTY_POINT p2\nBULTY p2_x 3\n"}

    def gen(name):
        yield [task(f"{name}_r0")]
        return None
    fake_ngspice(monkeypatch, lambda key: outs[key])
    _, s = pool.drive({"s": gen("s"), "p": gen("p")}, tmp_path, jobs=2)
    assert (s.bisections, s.bisection_transients, s.points, s.transients) == (2, 12, 3, 15)
    assert s.usage.cpu == pytest.approx(0.02)


def test_progress_lines_count_tasks_and_quiet_prints_none(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, lambda key: "BULTY v 1\n")
    buf = io.StringIO()
    pool.drive({"a": rounds("a", 4, [])}, tmp_path, jobs=1, progress=pool.Progress("bulty char", 2, buf))
    lines = buf.getvalue().splitlines()
    assert lines[0].startswith("bulty char: 2/") and "tasks done" in lines[0]
    assert lines[-1].startswith("bulty char: 4/4 tasks done") and lines[-1].endswith("0 queued or running")
    from bulty.char.cli import progress
    assert progress(type("A", (), {"quiet": True, "jobs": 2})(), "x") is None
    assert progress(type("A", (), {"quiet": False, "jobs": 2})(), "x").every == 8


def test_duplicate_task_keys_are_refused(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, lambda key: "BULTY v 1\n")

    def dup():
        yield [task("k"), task("k")]
    with pytest.raises(ValueError, match="duplicate task keys"):
        pool.drive({"d": dup()}, tmp_path, jobs=1)
