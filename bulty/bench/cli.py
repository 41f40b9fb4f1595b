"""``bulty bench``: what characterisation and parsing cost, printed in one run."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

from bulty.args import count, described_cell, output_folder
from bulty.char.pool import default_jobs
from bulty.kit import DEFAULT_CORNER, DEFAULT_KIT, load

CELLS = ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__sdfxtp_1")


def register(sub) -> None:
    p = sub.add_parser("bench", help="measure characterisation and Liberty parsing (figures, never a test)")
    p.add_argument("--kit", default=DEFAULT_KIT)
    p.add_argument("--corner", default=DEFAULT_CORNER)
    p.add_argument("--cells", nargs="+", default=list(CELLS), type=described_cell, help="cells characterised whole")
    p.add_argument("--jobs", type=count, nargs="+", default=None,
                   help="pool widths to characterise with (default: nproc and 2)")
    p.add_argument("--runs", type=output_folder, default="runs/bench", help="folder for run folders (emptied first)")
    p.add_argument("--skip", nargs="*", default=[], choices=("cells", "baseline", "parse"),
                   help="parts not to run")
    p.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    p.set_defaults(func=run)


def run(args) -> int:
    from bulty.bench.char import baseline, cell_run, setup_baseline
    kit = load(args.kit)
    root = Path(args.runs)
    jobs = args.jobs or sorted({default_jobs(), 2}, reverse=True)
    if root.exists():
        shutil.rmtree(root)
    out = []

    def say(lines):
        for ln in lines:
            print(ln, flush=True)
        out.extend(lines)

    say([f"bulty bench on {default_jobs()} cores"])
    if "cells" not in args.skip:
        for cell in args.cells:
            for j in jobs:
                say(cell_run(kit, cell, args.corner, j, root / f"{cell}__j{j}", args.quiet).lines())
    if "baseline" not in args.skip:
        say(baseline(kit, args.cells[-1], args.corner, jobs[0], root / "baseline").lines())
        say(setup_baseline(kit, args.cells[-1], args.corner, jobs[0], root / "setup_baseline").lines())
    if "parse" not in args.skip:
        from bulty.bench.parse import parse_benchmark
        lib = kit.liberty(args.corner)
        r = parse_benchmark(lib, repeat=3)
        say([f"Liberty parse of {lib.name} ({lib.stat().st_size / 1e6:.1f} MB, best of 3 fresh processes):"]
            + [f"  {name}: {r[key]['seconds']:.2f} s, peak {r[key]['peak_mb']:.0f} MB, {r[key]['cells']} cells"
               for name, key in (("bulty", "bulty"), ("liberty-parser", "liberty_parser"),
                                 ("OpenSTA read_liberty", "sta"))]
            + [f"  bulty / liberty-parser: {r['ratio']['seconds']:.2f} of its time, "
               f"{r['ratio']['peak_mb']:.2f} of its peak memory"])
    return 0
