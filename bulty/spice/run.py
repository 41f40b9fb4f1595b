"""Running ngspice 45 in batch mode, one thread, in a run folder of its own.

One ngspice process pays ~5 s to load sky130's models, then ~0.06 s per 6 ns
cell transient: so a deck loops over its points inside one ``.control`` block
and prints its measurements as ``BULTY <key> <value>`` lines, which
:func:`parse_results` collects. Any ngspice error, a failed ``meas`` or a
non-converged run raises :class:`SimulationError` naming ``what`` (cell, arc,
point) and the run folder.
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
_RESULT = re.compile(r"^BULTY\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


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


def _wait(args: list[str], cwd: Path, env: dict) -> tuple[int, str, Usage]:
    """Run ``args``; its exit code, its output (stdout and stderr together) and its usage."""
    t0 = time.perf_counter()
    with subprocess.Popen(args, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as proc:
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
    path = write_atomic(workdir / name, deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        code, out, usage = _wait([NGSPICE, "-b", path.name], workdir, env)
    except FileNotFoundError:
        raise SimulationError(f"ngspice ({NGSPICE}) is not on PATH: cannot run {what} (deck {path})") from None
    write_atomic(workdir / (path.stem + ".out.log"), out)
    point, bad = None, []
    for ln in out.splitlines():
        if ln.startswith("BULTY_POINT "):
            point = point if bad else ln.split(None, 1)[1].strip()
        elif _FATAL.search(ln) and not any(re.search(a, ln) for a in allow):
            bad.append(ln.strip())
    if code != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {code}"
        at = f", point {point}" if point else ""
        raise SimulationError(f"ngspice failed on {what}{at}: {detail} (deck {path})")
    return out, usage


def parse_results(out: str) -> dict[str, float]:
    """The ``BULTY key value`` lines printed by a deck's ``.control`` block."""
    res: dict[str, float] = {}
    for key, val in _RESULT.findall(out):
        try:
            res[key] = float(val)
        except ValueError:
            res[key] = float("nan")
    return res
