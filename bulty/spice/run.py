"""Running ngspice 45 in batch mode, one thread, in a run folder of its own.

One ngspice process pays ~5 s to load sky130's models, then ~0.06 s per 6 ns
cell transient: so a deck loops over its points inside one ``.control`` block
and prints its measurements as ``BULTY <key> <value>`` lines, which
:func:`parse_results` collects. Any ngspice error, a failed ``meas`` or a
non-converged run raises :class:`SimulationError` naming ``what`` (cell, arc,
point) and the deck.

A run's output counts only if it is *complete* and *clean* (:func:`problems`;
the same judgement decides whether ``bulty char --resume`` may reuse a log):

- clean: ngspice exited 0; no line matches ``_FATAL`` (an ngspice error, a
  failed ``meas``, a non-converged run); every ``BULTY`` line is ``BULTY <key>
  <number>`` with one finite number. The exit code is not in ngspice's output:
  the saved log of a run that exited non-zero ends in a line ``bulty: ngspice
  exit code N`` of bulty's own, so it is never complete.
- complete: for a deck with a ``.control`` block (every deck bulty writes),
  the last non-blank line is ngspice's normal end of a batch run (``Note:
  Simulation executed from .control section``; ``ngspice-45 done`` after a
  ``quit``), and every ``BULTY_POINT`` and ``BULTY <key>`` the block echoes
  outside its ``if``/``while``/``repeat``/``dowhile``/``foreach`` blocks (so
  printed by every run that reaches its end) is there. A log cut short (a run
  stopped by Ctrl-C, a killed process) has no end line. ngspice prints no
  end line for a deck without a ``.control`` block; of such a deck only
  cleanness is judged.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from bulty.errors import SimulationError
from bulty.fsutil import write_atomic

NGSPICE = os.environ.get("BULTY_NGSPICE", "ngspice")

# lines in ngspice's output that mean the run cannot be trusted
_FATAL = re.compile(
    r"(timestep too small|singular matrix|no convergence|Error:|error on line|"
    r"simulation\(s\) aborted|could not find|unknown subckt|measure .* failed|"
    r"Unable to find definition)",
    re.IGNORECASE,
)
# a result line: ``BULTY <key> <value>`` on one line (``[ \t]``: never across a line end)
_RESULT = re.compile(r"^BULTY[ \t]+(\S+)[ \t]+(\S+)[ \t]*$")
_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
# ngspice's last line after a batch run of a deck with a .control block that reached its
# end: the block ran through, or its ``quit`` ended the run
_END = re.compile(r"^(?:Note: Simulation executed from \.control section|ngspice-[\d.]+ done)\s*$")
# control-language words that open a block closed by ``end``
_BLOCK = {"if", "while", "repeat", "dowhile", "foreach"}
_ECHO = re.compile(r'^echo\s+"?(BULTY_POINT|BULTY)\s+([^\s"]+)')


@dataclass
class Usage:
    """What one ngspice process cost: its CPU seconds (user + system, from the kernel)
    and its wall seconds."""
    cpu: float = 0.0
    wall: float = 0.0

    def __iadd__(self, other: "Usage") -> "Usage":
        self.cpu += other.cpu
        self.wall += other.wall
        return self


def _result(line: str) -> tuple[str, float] | None:
    """``(key, value)`` of a well-formed ``BULTY key value`` line (a finite number), else None."""
    m = _RESULT.match(line)
    if not m or not _NUMBER.match(m.group(2)):
        return None
    return m.group(1), float(m.group(2))


def expected(deck: str) -> tuple[bool, list[str], list[str]]:
    """What a complete run of ``deck`` prints: (whether it has a ``.control`` block, the
    points of its ``BULTY_POINT`` echoes, the keys of its ``BULTY key`` echoes), the echoes
    taken outside every ``if``/``while``/``repeat``/``dowhile``/``foreach`` block only (one
    inside may rightly print nothing, e.g. a bracket flag)."""
    control, points, keys, depth, inside = False, [], [], 0, False
    for raw in deck.splitlines():
        s = raw.strip()
        low = s.lower()
        if low.startswith(".control"):
            control, inside = True, True
            continue
        if low.startswith(".endc"):
            inside = False
            continue
        if not inside or not s or s.startswith("*"):
            continue
        word = low.split()[0]
        if word in _BLOCK:
            depth += 1
        elif word == "end":
            depth = max(0, depth - 1)
        elif depth == 0:
            m = _ECHO.match(s)
            if m:
                (points if m.group(1) == "BULTY_POINT" else keys).append(m.group(2))
    return control, points, keys


def problems(out: str, deck: str, allow: tuple[str, ...] = ()) -> tuple[list[str], str | None]:
    """Why ``out`` is not a complete and clean output of ``deck`` (see the module's
    docstring), and the point (``BULTY_POINT``) under way at the first problem; an empty
    list if it is complete and clean. ``allow``: regular expressions of lines that are
    harmless for this deck (never a result line, never completeness)."""
    bad: list[str] = []
    point = at = None
    points, keys = set(), set()
    for ln in out.splitlines():
        why = None
        if ln.startswith("BULTY_POINT "):
            point = ln.split(None, 1)[1].strip()
            points.add(point)
        elif re.match(r"BULTY(\s|$)", ln):
            res = _result(ln)
            if res is None:
                why = f"result line does not parse as 'BULTY <key> <finite number>': {ln.strip()!r}"
            else:
                keys.add(res[0])
        elif _FATAL.search(ln) and not any(re.search(a, ln) for a in allow):
            why = ln.strip()
        if why:
            if not bad:
                at = point
            bad.append(why)
    control, want_points, want_keys = expected(deck)
    if control:
        if not bad:
            at = point              # where a run cut short stopped
        last = next((ln for ln in reversed(out.splitlines()) if ln.strip()), "")
        if not _END.match(last.strip()):
            bad.append("incomplete output (cut short?): its last line is not ngspice's normal end "
                       f"('Note: Simulation executed from .control section') but {last.strip()[:80]!r}")
        missing = [f"BULTY_POINT {p}" for p in want_points if p not in points] + \
                  [f"BULTY {k}" for k in want_keys if k not in keys]
        if missing:
            more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
            bad.append(f"{len(missing)} expected result line(s) missing: {', '.join(missing[:3])}{more}")
    return bad, (at if bad else None)


def _wait(args: list[str], cwd: Path, env: dict) -> tuple[int, str, Usage]:
    """Run ``args``; its exit code, its output (stdout and stderr together) and its usage."""
    t0 = time.perf_counter()
    with subprocess.Popen(args, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace") as proc:     # garbled bytes: U+FFFD, not a crash
        out = proc.stdout.read()
        _, status, ru = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, out, Usage(ru.ru_utime + ru.ru_stime, time.perf_counter() - t0)


def run_ngspice(deck: str, workdir: str | os.PathLike, what: str, name: str = "deck.sp",
                allow: tuple[str, ...] = ()) -> str:
    """Write ``deck`` into ``workdir`` and run ``ngspice -b`` on it; return its stdout."""
    return run_ngspice_usage(deck, workdir, what, name, allow)[0]


def run_ngspice_usage(deck: str, workdir: str | os.PathLike, what: str, name: str = "deck.sp",
                      allow: tuple[str, ...] = ()) -> tuple[str, Usage]:
    """Write ``deck`` into ``workdir`` and run ``ngspice -b`` on it; return its stdout and
    what the process cost (:class:`Usage`).

    ``allow`` lists regular expressions of output lines that are expected and
    harmless for this deck (for example a ``meas`` that is allowed to miss
    while a bisection searches for the failing side).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / (Path(name).stem + ".out.log")
    # an earlier run's log must not sit beside this deck if this run is cut short
    log.unlink(missing_ok=True)
    path = write_atomic(workdir / name, deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        code, out, usage = _wait([NGSPICE, "-b", path.name], workdir, env)
    except FileNotFoundError:
        raise SimulationError(f"ngspice ({NGSPICE}) is not on PATH: cannot run {what} (deck {path})") from None
    except OSError as e:
        raise SimulationError(f"ngspice ({NGSPICE}) cannot be run ({e.strerror or e}): cannot run {what} "
                              f"(deck {path})") from None
    bad, point = problems(out, deck, allow)
    if code != 0:
        bad.insert(0, f"exit code {code}")
        # the exit code is not in ngspice's output: a trailer line of bulty's own keeps
        # the log from ever counting as complete (its last line is not ngspice's end)
        out_log = out + ("" if out.endswith("\n") or not out else "\n") + f"bulty: ngspice exit code {code}\n"
    else:
        out_log = out
    write_atomic(log, out_log)
    if bad:
        at = f", point {point}" if point else ""
        raise SimulationError(f"ngspice failed on {what}{at}: {'; '.join(bad[:5])} (deck {path})")
    return out, usage


def parse_results(out: str) -> dict[str, float]:
    """The ``BULTY key value`` lines printed by a deck's ``.control`` block. A ``BULTY``
    line that is not ``BULTY <key> <finite number>`` is a SimulationError (a run's output
    reaches here only after :func:`problems` found none; this is the last guard)."""
    res: dict[str, float] = {}
    for ln in out.splitlines():
        if re.match(r"BULTY(\s|$)", ln):
            r = _result(ln)
            if r is None:
                raise SimulationError(f"ngspice result line does not parse as 'BULTY <key> <finite number>': "
                                      f"{ln.strip()!r}")
            res[r[0]] = r[1]
    return res
