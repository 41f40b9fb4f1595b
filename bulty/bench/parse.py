"""How fast bulty reads a Liberty file, beside liberty-parser and OpenSTA.

``parse_benchmark(path)`` reads one Liberty file with each of three readers,
each in a fresh process of its own so that no reader warms another's caches:

bulty
    ``python -c``: imports ``bulty.liberty.parser``, notes the RSS, then times
    ``bulty.liberty.parser.read(path)`` with ``time.perf_counter`` (the whole
    call: reading and decoding the file, building lark's parser, parsing,
    building the model).
liberty-parser
    ``python -c``: imports ``liberty.parser``, notes the RSS, reads the same
    text as bulty reads (gunzipped if gzip, UTF-8 with surrogateescape; untimed), then
    times ``parse_liberty(text)`` with ``time.perf_counter`` (bulty is not
    imported there).
OpenSTA
    ``sta -no_init -no_splash -threads 1 -exit script.tcl`` with a script of
    ``read_liberty <path>`` (and a line printing the cell count), timed from
    the parent as the whole process, minus the same process run with a
    script that only exits. ``sta`` is the one on PATH.

Memory is the peak resident set size (``ru_maxrss``) of the reader's
process: for the two Python readers ``resource.getrusage(RUSAGE_SELF)`` in
the process after the parse (with ``base_mb``, the same after the imports);
for sta ``/usr/bin/time -v``'s "Maximum resident set size", or where there
is no ``/usr/bin/time``, ``getrusage(RUSAGE_CHILDREN)`` in a fresh Python
process that ran sta as its only child.

With ``repeat`` > 1 every run is made that many times (in turn, each time in
a fresh process) and the least time and least peak of each are kept.

The result holds plain numbers only::

    {"bulty":          {"seconds", "peak_mb", "base_mb", "cells"},
     "liberty_parser": {"seconds", "peak_mb", "base_mb", "cells"},
     "sta":            {"seconds", "peak_mb", "process_seconds",
                        "empty_seconds", "tcl_seconds", "cells"},
     "ratio":          {"seconds", "peak_mb"}}      # bulty / liberty-parser

``cells`` is the number of cells each reader found (so a reader that read
nothing shows). sta's ``seconds`` is ``process_seconds - empty_seconds``;
``tcl_seconds`` is read_liberty alone as timed inside sta's Tcl (``clock
microseconds``), given as a check: on a file small enough that the
difference of two process times is lost in their noise (zero or less), it is
what ``seconds`` reports instead.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

TIMEOUT = 3600
_ROOT = str(Path(__file__).resolve().parents[2])     # the folder holding the bulty package
_TAG = "BULTY_BENCH"

_BULTY = """
import json, resource, sys, time
from bulty.liberty.parser import read
path = sys.argv[1]
base = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
t0 = time.perf_counter()
lib = read(path)
seconds = time.perf_counter() - t0
peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
print(json.dumps({"seconds": seconds, "peak_mb": peak / 1024, "base_mb": base / 1024,
                  "cells": len(lib.cells())}))
"""

_PEER = r"""
import gzip, json, resource, sys, time
from liberty.parser import parse_liberty
base = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
data = open(sys.argv[1], "rb").read()          # as bulty.liberty.parser.read_text
if data[:2] == b"\x1f\x8b":
    data = gzip.decompress(data)
text = data.decode("utf-8", "surrogateescape")
del data
t0 = time.perf_counter()
lib = parse_liberty(text)
seconds = time.perf_counter() - t0
peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
print(json.dumps({"seconds": seconds, "peak_mb": peak / 1024, "base_mb": base / 1024,
                  "cells": len(lib.get_groups("cell"))}))
"""

# a fresh process whose only child is the command in argv: its wall time and peak RSS
_CHILD_RUSAGE = """
import json, resource, subprocess, sys, time
t0 = time.perf_counter()
p = subprocess.run(sys.argv[1:], capture_output=True, text=True)
seconds = time.perf_counter() - t0
peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
print(json.dumps({"seconds": seconds, "peak_kb": peak, "rc": p.returncode,
                  "out": p.stdout, "err": p.stderr}))
"""


def _env() -> dict:
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join([_ROOT, *filter(None, [env.get("PYTHONPATH")])])
    return env


def _python(code: str, path: str) -> dict:
    p = subprocess.run([sys.executable, "-c", code, path], capture_output=True, text=True,
                       env=_env(), timeout=TIMEOUT)
    if p.returncode != 0:
        raise RuntimeError(f"benchmark child failed ({p.returncode}): {p.stderr.strip()[-2000:]}")
    return json.loads(p.stdout.strip().splitlines()[-1])


def _tcl_quote(path: str) -> str:
    if any(c in path for c in "{}\\"):
        raise ValueError(f"cannot pass {path!r} to Tcl in braces")
    return "{" + path + "}"


def _sta_run(sta: str, script: Path) -> dict:
    """One sta process on ``script``: wall seconds, peak MB, stdout."""
    cmd = [sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    time_bin = "/usr/bin/time"
    if os.access(time_bin, os.X_OK):
        with tempfile.NamedTemporaryFile("r", suffix=".time") as rep:
            t0 = time.perf_counter()
            p = subprocess.run([time_bin, "-v", "-o", rep.name, *cmd], capture_output=True,
                               text=True, timeout=TIMEOUT)
            seconds = time.perf_counter() - t0
            report = Path(rep.name).read_text()
        kb = next((float(ln.rsplit(":", 1)[1]) for ln in report.splitlines()
                   if "Maximum resident set size" in ln), None)
        rc, out, err = p.returncode, p.stdout, p.stderr
        if kb is None:
            raise RuntimeError(f"/usr/bin/time -v gave no maximum resident set size:\n{report}")
    else:
        r = _python_argv(_CHILD_RUSAGE, cmd)
        seconds, kb, rc, out, err = r["seconds"], r["peak_kb"], r["rc"], r["out"], r["err"]
    if rc != 0:
        raise RuntimeError(f"sta failed ({rc}) on {script}: {(out + err).strip()[-2000:]}")
    return {"seconds": seconds, "peak_mb": kb / 1024, "out": out}


def _python_argv(code: str, argv: list[str]) -> dict:
    p = subprocess.run([sys.executable, "-c", code, *argv], capture_output=True, text=True,
                       timeout=TIMEOUT)
    if p.returncode != 0:
        raise RuntimeError(f"benchmark child failed ({p.returncode}): {p.stderr.strip()[-2000:]}")
    return json.loads(p.stdout.strip().splitlines()[-1])


def _sta(path: str, repeat: int) -> dict:
    sta = shutil.which("sta")
    if sta is None:
        raise RuntimeError("no `sta` (OpenSTA) on PATH")
    with tempfile.TemporaryDirectory(prefix="bulty_bench_") as tmp:
        full = Path(tmp) / "read.tcl"
        full.write_text("set t0 [clock microseconds]\n"
                        f"read_liberty {_tcl_quote(path)}\n"
                        "set t1 [clock microseconds]\n"
                        f"puts \"{_TAG} [expr {{$t1 - $t0}}] [llength [get_lib_cells */*]]\"\n"
                        "exit\n")
        empty = Path(tmp) / "empty.tcl"
        empty.write_text("exit\n")
        runs, bare = [], []
        for _ in range(repeat):
            runs.append(_sta_run(sta, full))
            bare.append(_sta_run(sta, empty))
    line = next((ln for ln in runs[0]["out"].splitlines() if ln.startswith(_TAG)), None)
    if line is None:
        raise RuntimeError(f"sta did not finish read_liberty {path}: {runs[0]['out'][-2000:]}")
    tcl_us = min(int(ln.split()[1]) for r in runs for ln in r["out"].splitlines()
                 if ln.startswith(_TAG))
    process = min(r["seconds"] for r in runs)
    empty_s = min(r["seconds"] for r in bare)
    tcl_s = tcl_us / 1e6
    diff = process - empty_s
    return {"seconds": diff if diff > 0 else tcl_s,
            "peak_mb": min(r["peak_mb"] for r in runs),
            "process_seconds": process, "empty_seconds": empty_s, "tcl_seconds": tcl_s,
            "cells": int(line.split()[2])}


def _best(runs: list[dict]) -> dict:
    out = dict(runs[0])
    out["seconds"] = min(r["seconds"] for r in runs)
    out["peak_mb"] = min(r["peak_mb"] for r in runs)
    return out


def parse_benchmark(path, repeat: int = 1) -> dict:
    """Time and peak memory of reading Liberty file ``path`` with bulty, with
    liberty-parser and with OpenSTA, each in a fresh process (see the module's
    docstring for what is measured and how); plain numbers, with the ratios
    bulty / liberty-parser of time and of peak memory."""
    path = str(Path(path).resolve())
    bulty, peer = [], []
    for _ in range(repeat):
        bulty.append(_python(_BULTY, path))
        peer.append(_python(_PEER, path))
    res = {"bulty": _best(bulty), "liberty_parser": _best(peer), "sta": _sta(path, repeat)}
    b, p = res["bulty"], res["liberty_parser"]
    res["ratio"] = {"seconds": b["seconds"] / p["seconds"], "peak_mb": b["peak_mb"] / p["peak_mb"]}
    for what in res.values():
        for k, v in what.items():
            if not (isinstance(v, (int, float)) and math.isfinite(v)):
                raise RuntimeError(f"benchmark figure {k} = {v!r} is not a finite number")
    return res


def main(argv: list[str] | None = None) -> int:
    """``python -m bulty.bench.parse FILE [REPEAT]``: the figures as JSON."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m bulty.bench.parse FILE.lib [REPEAT]", file=sys.stderr)
        return 2
    res = parse_benchmark(argv[0], int(argv[1]) if len(argv) > 1 else 1)
    print(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
