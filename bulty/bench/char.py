"""What characterisation costs, measured in one run (``bulty bench``); never a timed test.

Figures, each from the :class:`bulty.char.pool.Stats` of real runs:

* a whole cell at a corner (every arc, the grid rule, pin capacitance and
  leakage) with ``--jobs`` N: wall time, transients, transients per second,
  CPU per transient, the share of ngspice CPU spent in analyses (the rest is
  start-up: reading the deck and loading the models, measured as the CPU
  of one process on the cell's deck with nothing to simulate, times the
  processes run), transients per bisection, and core utilisation (ngspice
  CPU over wall time x jobs);
* the baseline, as lctime and libretto run theirs: one ngspice process per
  simulation reading the kit's whole model library, against bulty's way on
  the same table with the same jobs; the ratio of their wall times and of
  their CPU. Two tables: a cell's first delay table at the kit's 7 x 7
  points (one transient a point; bulty: a process per slew row, a model
  include trimmed to the cell's devices), and its first setup table at the
  kit's points, each bisected from the full bracket to 1 ps (the baseline
  drives the bisection from Python, a process per transient; bulty runs it
  inside ngspice, a few points a process), whose values must agree.
"""
from __future__ import annotations

import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from bulty.char import constraint
from bulty.char.cells import spec as cell_spec
from bulty.char.characterise import characterise
from bulty.char.pool import Progress, Stats, drive
from bulty.char.deck import render_text
from bulty.char.procedures import Context, Grid, steps
from bulty.char.reference import reference
from bulty.kit import Kit
from bulty.spice.models import model_include
from bulty.spice.run import run_ngspice_usage


@dataclass
class CellRun:
    cell: str
    corner: str
    jobs: int
    wall: float
    stats: Stats
    startup: float             # s, CPU of one ngspice process that loads the cell and runs nothing

    @property
    def analysis_share(self) -> float:
        """ngspice CPU in analyses: all of it but each process's start-up (reading the deck,
        loading the trimmed models, expanding the subckt), measured on an empty deck."""
        s = self.stats
        return 1 - (s.tasks - s.reused) * self.startup / s.usage.cpu

    def lines(self) -> list[str]:
        s = self.stats
        u = s.usage
        per_b = s.bisection_transients / s.bisections if s.bisections else 0.0
        return [
            f"{self.cell} at {self.corner}, every arc, --jobs {self.jobs}: {self.wall:.1f} s wall",
            f"  {s.transients} transients in {s.tasks} ngspice processes: {s.transients / self.wall:.1f} "
            f"transients/s, {u.cpu / s.transients * 1e3:.1f} ms CPU per transient",
            f"  ngspice CPU {u.cpu:.1f} s: analysis {self.analysis_share:.1%}, start-up and model loading "
            f"{1 - self.analysis_share:.1%} ({self.startup * 1e3:.0f} ms CPU per process, on an empty deck)",
            f"  {s.bisections} bisections, {per_b:.2f} transients per bisection",
            f"  cores {s.utilisation:.1%} busy (ngspice CPU / (wall x jobs))",
        ]


def cell_run(kit: Kit, cell: str, corner: str, jobs: int, run_root: Path, quiet: bool = True) -> CellRun:
    """A fresh characterisation of ``cell`` (every arc, the grid rule) and what it cost."""
    t0 = time.perf_counter()
    res = characterise(kit, cell, corner, run_root, jobs=jobs,
                       progress=None if quiet else Progress(f"bulty bench {cell} --jobs {jobs}", 4 * jobs))
    wall = time.perf_counter() - t0
    ctx, _ = _context(kit, cell, corner)
    ctx.models = str(model_include(kit.model_lib, ctx.hdr.process, [ctx.subckt], run_root / "models"))
    return CellRun(cell, corner, jobs, wall, res.stats, startup_cpu(ctx, run_root / "startup"))


def startup_cpu(ctx: Context, folder: Path, repeat: int = 3) -> float:
    """CPU seconds of one ngspice process on the cell's deck with nothing to simulate but
    its operating point (the least of ``repeat`` runs): what every task pays before its
    first transient."""
    deck = render_text(_STARTUP, **ctx.deck_values(f"{ctx.spec.name}: start-up only"))
    return min(run_ngspice_usage(deck, folder, f"{ctx.spec.name} start-up")[1].cpu for _ in range(repeat))


_STARTUP = '{% extends "cell.sp.j2" %}{% block body %}op\n{% endblock %}'


@dataclass
class Baseline:
    cell: str
    arc: str
    points: int
    jobs: int
    per_point: Stats           # one process per point, the whole model library
    bulty: Stats               # one process per slew row, the trimmed include

    def lines(self) -> list[str]:
        a, b = self.per_point, self.bulty
        return [
            f"baseline: {self.cell} {self.arc}, {self.points} points, --jobs {self.jobs}",
            f"  one ngspice per point, whole model library: {a.wall:.1f} s wall, {a.usage.cpu:.1f} s CPU "
            f"({a.tasks} processes)",
            f"  bulty (a process per slew row, trimmed include): {b.wall:.1f} s wall, {b.usage.cpu:.1f} s CPU "
            f"({b.tasks} processes)",
            f"  ratio: {a.wall / b.wall:.1f}x wall, {a.usage.cpu / b.usage.cpu:.1f}x CPU",
        ]


DELAY_PROCEDURES = ("clock_to_q", "transparent_delay", "enable_to_q")
SETUP_PROCEDURES = ("ff_setup", "latch_setup")


def _context(kit: Kit, cell: str, corner: str, procedures=DELAY_PROCEDURES) -> tuple[Context, object]:
    """A context for the cell's first arc measured by one of ``procedures``, on the kit's
    grids (no grid rule), reading the kit's whole model library."""
    ref = reference(kit, corner)
    spec = cell_spec(cell)
    arc = next(a for a in spec.arcs if a.procedure in procedures)
    grids = ref.grids(spec)
    delay = [g for (name, t), g in grids.items() if t == "cell_rise"]
    ctx = Context(hdr=ref.header, spec=replace(spec, arcs=(arc,)), subckt=kit.subckt(cell),
                  model_lib=str(kit.model_lib), grids=grids, pushout_pct=ref.pushout_pct(spec),
                  constraint_load=min(min(g.index_2) for g in delay), refine=False, criteria=("pushout",))
    return ctx, arc


def baseline(kit: Kit, cell: str, corner: str, jobs: int, run_root: Path) -> Baseline:
    """The cell's first delay table both ways (see the module's docstring)."""
    ctx, arc = _context(kit, cell, corner)
    g = ctx.grid(arc, "cell_rise")
    per_point = {}
    for i, slew in enumerate(g.index_1):
        for j, load in enumerate(g.index_2):
            one = Grid(g.template, (slew,), (load,))
            c = replace(ctx, grids={(arc.name, t): one for t in
                                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")})
            per_point[f"p{i}_{j}"] = _renamed(steps(c, arc.procedure, arc), f"p{i}_{j}")
    _, slow = drive(per_point, run_root / "per_point", jobs)
    ctx.models = str(model_include(kit.model_lib, ctx.hdr.process, [ctx.subckt], run_root / "models"))
    _, fast = drive({arc.name: steps(ctx, arc.procedure, arc)}, run_root / "bulty", jobs)
    return Baseline(cell, arc.name, len(g.index_1) * len(g.index_2), jobs, slow, fast)


def _renamed(gen, prefix: str):
    """A procedure's rounds with each task's key (its run folder) prefixed: the per-point
    procedures of the baseline would otherwise all name their one task alike."""
    tasks = next(gen)
    while True:
        for t in tasks:
            t.key = f"{prefix}_{t.key}"
        res = yield tasks
        try:
            tasks = gen.send({k[len(prefix) + 1:]: v for k, v in res.items()})
        except StopIteration as stop:
            return stop.value


# -- a constraint table: one ngspice process per simulation, as lctime bisects ----------------

_ONE_RUN = """{% extends "cell.sp.j2" %}
{% from template import run_at_x with context %}
{% block body %}
{% for pin, c in b.loads.items() %}alter CLOAD_{{ pin }} {{ '%.6e' % c }}
{% endfor %}
let x = {{ '%.6e' % x }}
let dref = {{ '%.6e' % dref }}
{{ run_at_x(b, first) }}
echo "BULTY ok $&ok"
echo "BULTY dref $&dref"
{% endblock %}
"""


@dataclass
class SetupBaseline:
    cell: str
    arc: str
    table: str
    points: int
    jobs: int
    per_run: Stats             # one process per transient, the whole model library
    bulty: Stats               # bisections inside ngspice, a few per process, the trimmed include
    agree: float               # s, the largest difference between the two ways' values

    def lines(self) -> list[str]:
        a, b = self.per_run, self.bulty
        return [
            f"baseline: {self.cell} {self.arc} {self.table} (pushout), the kit's {self.points} points, "
            f"each bisected from the full bracket to 1 ps, --jobs {self.jobs}",
            f"  one ngspice per transient, whole model library: {a.wall:.1f} s wall, {a.usage.cpu:.1f} s CPU "
            f"({a.tasks} processes)",
            f"  bulty (bisections inside ngspice, trimmed include): {b.wall:.1f} s wall, {b.usage.cpu:.1f} s CPU "
            f"({b.tasks} processes, {b.transients} transients)",
            f"  ratio: {a.wall / b.wall:.1f}x wall, {a.usage.cpu / b.usage.cpu:.1f}x CPU; the two ways' values "
            f"agree within {self.agree * 1e12:.3f} ps",
        ]


def setup_baseline(kit: Kit, cell: str, corner: str, jobs: int, run_root: Path,
                   table: str = "rise_constraint") -> SetupBaseline:
    """A setup table at the kit's points both ways: bulty's (each point's bisection inside
    one ngspice process, a few points a process, the trimmed include) and lctime's (every
    transient of the same bisection its own ngspice process reading the whole library,
    the bisection driven from Python: the safe end, the unsafe end, then halving to 1 ps)."""
    ctx, arc = _context(kit, cell, corner, SETUP_PROCEDURES)
    spec = ctx.spec
    g = ctx.grid(arc, table)
    points = [(a, b) for a in g.index_1 for b in g.index_2]
    flop = spec.ff is not None
    template = "ff_constraint.sp.j2" if flop else "constraint.sp.j2"
    rises = dict(constraint.CONSTRAINT_PAIRS)[table]

    # lctime's way
    stats = Stats(jobs=jobs)
    lock = threading.Lock()

    def bisect(n: int) -> float:
        p = points[n]
        b = (constraint._ff_bisection(ctx, arc, "setup", rises, "pushout", f"b{n}", *p) if flop else
             constraint._bisection(ctx, arc, "setup", rises, "pushout", f"b{n}", *p))
        vals = ctx.deck_values(f"{cell} {arc.name} {table} baseline", search=True)
        if flop:
            vals["sources"].update(b["sources"])
        k = 0

        def run(x: float, dref: float, first: bool) -> tuple[bool, float]:
            nonlocal k
            deck = render_text(_ONE_RUN, template=template, b=b, x=x, dref=dref, first=first, bisections=[], **vals)
            out, usage = run_ngspice_usage(deck, run_root / "per_run" / f"p{n}_{k}", f"{cell} baseline run")
            k += 1
            with lock:
                stats.tasks += 1
                stats.transients += 1
                stats.usage += usage
            res = {ln.split()[1]: float(ln.split()[2]) for ln in out.splitlines() if ln.startswith("BULTY ")}
            return res["ok"] == 1, res["dref"]

        lo, hi = b["lo"], b["hi"]
        ok, dref = run(hi, 0.0, True)
        if not ok or run(lo, dref, False)[0]:
            raise RuntimeError(f"baseline bisection at {p}: the bracket does not hold")
        for _ in range(int(math.ceil(math.log2((hi - lo) / ctx.resolution)))):
            if hi - lo <= ctx.resolution:
                break
            x = 0.5 * (lo + hi)
            if run(x, dref, False)[0]:
                hi = x
            else:
                lo = x
        return hi

    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        slow_values = list(ex.map(bisect, range(len(points))))
    stats.wall = time.perf_counter() - t0

    # bulty's way, on the same points and bracket
    ctx.models = str(model_include(kit.model_lib, ctx.hdr.process, [ctx.subckt], run_root / "models"))
    gen = constraint._bisect_points(ctx, arc, "setup", table, {p: None for p in points}, "pushout", "base", {})
    done, fast = drive({arc.name: gen}, run_root / "bulty", jobs)
    fast_values = [done[arc.name][p][0] for p in points]
    agree = max(abs(a - b) for a, b in zip(slow_values, fast_values))
    return SetupBaseline(cell, arc.name, table, len(points), jobs, stats, fast, agree)
