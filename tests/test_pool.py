"""The pool (bulty.char.pool) with ngspice replaced by a stand-in: procedures advance as
their own tasks finish, a failure is reported by name, progress lines count by tasks;
``--resume`` reuses a run folder's log only if it is complete and clean."""
from __future__ import annotations

import io
import threading
from pathlib import Path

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


# -- --resume: only a complete and clean log counts -----------------------------------

# a deck of bulty's shape (points looped in one .control block, results echoed as BULTY
# lines; one echo inside an if block, which a complete run may rightly not print) and the
# output ngspice 45 gives for it
RESUME_DECK = """* made-up task: two points
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
echo "BULTY_POINT p0"
op
echo "BULTY p0_v $&v(a)"
if v(a) > 5
echo "BULTY p0_high 1"
end
echo "BULTY_POINT p1"
op
echo "BULTY p1_v $&v(a)"
.endc
.end
"""
RESUME_LOG = """
Note: No compatibility mode selected!


Circuit: * made-up task: two points

BULTY_POINT p0
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
BULTY p0_v 1
BULTY_POINT p1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
BULTY p1_v 1
Note: Simulation executed from .control section 
"""


def resume_folder(tmp_path, log: str) -> tuple[Task, Path]:
    t = Task("k_r0", "made-up arc, two points", RESUME_DECK)
    folder = tmp_path / t.key
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(RESUME_DECK)
    (folder / "deck.out.log").write_text(log)
    return t, folder


def drive_resumed(monkeypatch, tmp_path) -> tuple[list, "pool.Stats", dict]:
    """``bulty char --resume`` on the one task of ``resume_folder``: the keys ngspice ran
    (a stand-in that prints RESUME_LOG) and the drive's stats and results."""
    ran: list = []

    def run(deck, workdir, what, name="deck.sp", allow=()):
        ran.append(Path(workdir).name)
        return RESUME_LOG, Usage(cpu=0.01, wall=0.01)
    monkeypatch.setattr(pool, "run_ngspice_usage", run)
    got = {}

    def one():
        res = yield [Task("k_r0", "made-up arc, two points", RESUME_DECK)]
        got.update(res["k_r0"])
    _, stats = pool.drive({"k": one()}, tmp_path, jobs=1, resume=True)
    return ran, stats, got


def test_resume_reuses_a_complete_clean_log(monkeypatch, tmp_path):
    """ngspice's normal end last, every point and result line the deck always prints,
    no error line: reused, no ngspice run."""
    t, folder = resume_folder(tmp_path, RESUME_LOG)
    assert pool.reused(t, folder) == RESUME_LOG
    ran, stats, got = drive_resumed(monkeypatch, tmp_path)
    assert ran == [] and stats.reused == 1 and got == {"p0_v": 1.0, "p1_v": 1.0}


@pytest.mark.parametrize("cut", [RESUME_LOG.index("BULTY_POINT p1"),          # stopped between points
                                 RESUME_LOG.index("BULTY p1_v") + len("BULTY p1_v 1\n"),  # before the end line
                                 RESUME_LOG.index("BULTY p0_v") + len("BULTY p0"),        # mid-line
                                 0])                                                      # nothing written
def test_resume_reruns_a_log_cut_short(monkeypatch, tmp_path, cut):
    """A Ctrl-C'd run's log (no normal end, points or results missing) is run again, not
    reused: its numbers are never taken."""
    t, folder = resume_folder(tmp_path, RESUME_LOG[:cut])
    assert pool.reused(t, folder) is None
    ran, stats, got = drive_resumed(monkeypatch, tmp_path)
    assert ran == ["k_r0"] and stats.reused == 0 and got == {"p0_v": 1.0, "p1_v": 1.0}


@pytest.mark.parametrize("bad", [
    "Error: measure  p0_v  when(WHEN) : out of interval\n",                 # a failed meas
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node \"q\"\n",
    "Error: singular matrix:  check nodes q and q\n",
    "simulation(s) aborted\n",
])
def test_resume_reruns_a_log_with_an_ngspice_error_line(monkeypatch, tmp_path, bad):
    """A complete log (normal end, every result) that holds one of ngspice's error lines is
    a failed run's: run again, not reused."""
    log = RESUME_LOG.replace("BULTY_POINT p1\n", "BULTY_POINT p1\n" + bad)
    assert log.rstrip().endswith("control section")
    t, folder = resume_folder(tmp_path, log)
    assert pool.reused(t, folder) is None
    ran, stats, _ = drive_resumed(monkeypatch, tmp_path)
    assert ran == ["k_r0"] and stats.reused == 0


@pytest.mark.parametrize("log", [
    RESUME_LOG.replace("BULTY p1_v 1\n", ""),                        # a result the deck always prints
    RESUME_LOG.replace("BULTY_POINT p1\n", ""),                      # a point
    RESUME_LOG.replace("BULTY p1_v 1\n", "BULTY p1_v \n"),           # empty value (a meas that failed)
    RESUME_LOG.replace("BULTY p1_v 1\n", "BULTY p1_v 1.2.3\n"),      # a value that does not parse
    RESUME_LOG.replace("BULTY p1_v 1\n", "BULTY p1_v nan\n"),        # not a finite number
    RESUME_LOG + "bulty: ngspice exit code 1\n",                     # the saved log of a non-zero exit
])
def test_resume_reruns_a_log_missing_a_result_or_with_an_unreadable_one(tmp_path, log):
    t, folder = resume_folder(tmp_path, log)
    assert pool.reused(t, folder) is None


def test_resume_does_not_require_a_result_echoed_inside_an_if_block(tmp_path):
    """``BULTY p0_high`` is echoed inside ``if``: a complete run may not print it."""
    t, folder = resume_folder(tmp_path, RESUME_LOG)
    assert "p0_high" not in RESUME_LOG and pool.reused(t, folder) == RESUME_LOG


def test_resume_reruns_when_the_deck_differs(tmp_path):
    t, folder = resume_folder(tmp_path, RESUME_LOG)
    (folder / "deck.sp").write_text(RESUME_DECK + " ")
    assert pool.reused(t, folder) is None


def test_resume_reuses_the_log_of_a_real_ngspice_run(tmp_path):
    """The definition of complete and clean fits ngspice 45's own output: a real run of the
    deck is reused; the same log cut before its end line is not."""
    from bulty.spice.run import run_ngspice
    t = Task("k_r0", "made-up arc, two points", RESUME_DECK)
    out = run_ngspice(RESUME_DECK, tmp_path / t.key, t.what)
    assert pool.reused(t, tmp_path / t.key) == out
    assert pool.parse_results(out) == {"p0_v": 1.0, "p1_v": 1.0}
    (tmp_path / t.key / "deck.out.log").write_text(out[:out.rindex("Note: Simulation executed")])
    assert pool.reused(t, tmp_path / t.key) is None
