"""The accuracy budget: ngspice's adopted transient settings against tight ones.

ngspice's transient error comes from its time-step control (reltol, trtol and
the maximum step: bulty.spice.accuracy). The budget holds the setting bulty
characterises with (``PRODUCT``) to a fixed set of reference points, each
simulated both ways, the tight way (``REFERENCE``: reltol 1e-6, 1 ps maximum
step) being the truth:

* delays and slews: CLK->Q of sdfxtp_1 and D->Q of dlxtp_1 (cell_rise,
  cell_fall, rise_transition, fall_transition) at three (slew, load) points
  of the kit's 7x7 grid: the smallest, the middle and the largest. A delay
  is a threshold crossing of a smooth waveform, so its error is relative to
  the edge it times: within ``BUDGET_DELAY_REL`` (0.2 %).
* constraints and pulse widths: for every setup, hold and min_pulse_width
  table of both cells, the grid point of the committed sample
  (samples/<cell>__tt_025C_1v80.lib) where the table bends most. There two
  mechanisms hand over (the data pin's input stage against the latch's
  closing edge, a pulse's own limit against its ramp limit), and a boundary
  that moves with the time step moves most. The bend at a point is the
  change of slope across it (the difference of the two neighbouring
  intervals' slopes) along either axis, the larger of the two; the axis
  ends have no bend and are left out. A raw second difference of the values
  would not do: on the grid rule's uneven axes it grows with the interval
  widths and picks the widest intervals (a pulse width's straight ramp limit
  between 0.07 and 1.5 ns reads as its largest "bend").
* near metastability: for every setup table also its fastest corner (both
  slews at the grid's smallest). A setup point is where the pushed-out
  output delay reaches 1 + pushout times its early-data value: the storage
  loop is then resolving from close to its balance point, where its
  regeneration is slowest and most sensitive to how ngspice steps through
  it; with both ramps short, nothing else blurs that.

A boundary is compared by bisections much finer than the product's 1 ps
(``RESOLUTION``, 0.02 ps): a 1 ps bisection quantises, so two settings
whose boundaries differ by 0.01 ps can land a whole step apart. Each
bisection starts around the sample's own value (``predict``), so its first
bracket is a few ps wide. Bounds (bulty.gates): constraints within
``BUDGET_CONSTRAINT_ABS`` (0.3 ps), delays and slews within
``BUDGET_DELAY_REL`` (0.2 %).
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bulty import gates
from bulty.char.cells import spec as cell_spec
from bulty.char.characterise import characterise
from bulty.char.procedures import CONSTRAINT_TABLES, Grid
from bulty.char.reference import Reference, read_reference, reference, table_grids, tables_of
from bulty.errors import SimulationError
from bulty.kit import Kit
from bulty.spice.accuracy import Accuracy

SAMPLES = Path(__file__).resolve().parents[2] / "samples"
CORNER = "tt_025C_1v80"
FLOP = "sky130_fd_sc_hd__sdfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
# the arc whose delays and slews the budget times, per cell
DELAY_ARCS = {FLOP: "CLK->Q rising_edge", LATCH: "D->Q combinational"}
# bisections of the budget stop at this width (s): far below the 0.3 ps bound
RESOLUTION = 0.02e-12


@dataclass(frozen=True)
class Point:
    """One reference point: a table of an arc of a cell at one grid point, in library
    units (a delay: (input slew, load); a constraint: (related slew, constrained slew);
    a pulse width: (related slew,)). ``why``: how it was chosen; ``sample``: the
    committed sample's value there (s), a first guess for its bisection."""
    cell: str
    arc: str
    table: str
    point: tuple[float, ...]
    why: str = field(default="", compare=False)
    sample: float = field(default=math.nan, compare=False)

    @property
    def constraint(self) -> bool:
        return self.table in CONSTRAINT_TABLES

    def __str__(self) -> str:
        at = ", ".join(f"{x:.6g}" for x in self.point)
        return f"{self.cell} {self.arc} {self.table} ({at})"


@dataclass
class Measurement:
    """The value (s) of every point under ``settings``; ``failures``: the runs that failed
    (their points have no value), by name."""
    settings: Accuracy
    resolution: float
    values: dict[Point, float]
    failures: dict[str, str] = field(default_factory=dict)
    stats: dict[str, object] = field(default_factory=dict)   # per run: what it cost (bulty.char.pool.Stats)


@dataclass(frozen=True)
class Record:
    """One point judged: ``error`` in the bound's terms (constraints: s; delays and slews:
    a fraction of the reference value)."""
    cell: str
    arc: str
    table: str
    point: tuple[float, ...]
    reference: float
    value: float
    error: float
    bound: float
    ok: bool


def sample_path(cell: str, corner: str = CORNER, samples: Path = SAMPLES) -> Path:
    return Path(samples) / f"{cell}__{corner}.lib"


def bends(x, v: np.ndarray) -> np.ndarray:
    """|change of slope| of ``v`` along its first axis at each interior index of ``x``
    (one row fewer at each end)."""
    x = np.asarray(x, float)
    slope = np.diff(v, axis=0) / np.diff(x).reshape((-1,) + (1,) * (v.ndim - 1))
    return np.abs(np.diff(slope, axis=0))


def bend_point(index_1, index_2, values) -> tuple[int, ...]:
    """The interior grid point (indices) where a table bends most (:func:`bends` along
    either axis, the larger); a one-axis table: along its one axis."""
    v = np.asarray(values, float)
    if not index_2:
        b = bends(index_1, v.reshape(-1))
        return (int(np.argmax(b)) + 1,)
    if len(index_1) < 3 or len(index_2) < 3:
        raise ValueError("a table needs three points along each axis to bend")
    b1 = bends(index_1, v)[:, 1:-1]
    b2 = bends(index_2, v.T).T[1:-1, :]
    i, j = np.unravel_index(np.argmax(np.maximum(b1, b2)), b1.shape)
    return int(i) + 1, int(j) + 1


def reference_points(units: Reference | None = None, corner: str = CORNER,
                     samples: Path = SAMPLES) -> list[Point]:
    """The budget's points, from the committed samples of both cells, in ``units``'
    library units (default: each sample's own) and the procedures' axis order."""
    out = []
    for cell in (FLOP, LATCH):
        model = read_reference(sample_path(cell, corner, samples))
        spec = cell_spec(cell)
        grids = table_grids(model, spec, units or model)
        for arc in spec.arcs:
            for table in tables_of(arc):
                if arc.name == DELAY_ARCS[cell]:
                    out += _delay_points(model, spec, arc, table, grids[(arc.name, table)])
                elif table in CONSTRAINT_TABLES:
                    out += _constraint_points(model, spec, arc, table, grids[(arc.name, table)])
    return out


def _value(model: Reference, spec, arc, table: str, idx: tuple[int, ...]) -> float:
    """The sample's value (s) at grid indices ``idx`` (a one-axis table: its one row)."""
    grid, values = model.table(spec, arc, table)
    v = np.asarray(values, float)
    v = v.reshape(-1) if not grid.index_2 else v
    return float(v[idx]) * model.header.time_unit


def _order(model: Reference, template: str) -> bool:
    """True where the model's template has the procedures' axis order (related slew first)."""
    v1, _ = model.axes(template)
    return v1 in ("input_net_transition", "related_pin_transition")


def _delay_points(model: Reference, spec, arc, table: str, g: Grid) -> list[Point]:
    """The smallest, the middle and the largest (slew, load) of a delay table's grid
    (``g``: the procedures' axis order and units)."""
    same = _order(model, model.table(spec, arc, table)[0].template)
    out = []
    for why, i, j in (("smallest", 0, 0), ("middle", len(g.index_1) // 2, len(g.index_2) // 2),
                      ("largest", len(g.index_1) - 1, len(g.index_2) - 1)):
        out.append(Point(spec.name, arc.name, table, (g.index_1[i], g.index_2[j]), why,
                         _value(model, spec, arc, table, (i, j) if same else (j, i))))
    return out


def _constraint_points(model: Reference, spec, arc, table: str, g: Grid) -> list[Point]:
    """A constraint or pulse-width table's bend; a setup table's fastest corner too."""
    grid, values = model.table(spec, arc, table)
    if not g.index_2:
        (i,) = bend_point(grid.index_1, (), values)
        return [Point(spec.name, arc.name, table, (g.index_1[i],), "bend", _value(model, spec, arc, table, (i,)))]
    same = _order(model, grid.template)
    a, b = bend_point(grid.index_1, grid.index_2, values)
    i, j = (a, b) if same else (b, a)
    out = [Point(spec.name, arc.name, table, (g.index_1[i], g.index_2[j]), "bend",
                 _value(model, spec, arc, table, (a, b)))]
    if arc.timing_type.startswith("setup"):
        out.append(Point(spec.name, arc.name, table, (g.index_1[0], g.index_2[0]), "metastability",
                         _value(model, spec, arc, table, (0, 0))))
    return out


# -- measuring ----------------------------------------------------------------------------

def _layers(points: list[Point]) -> dict[tuple[str, str], list[dict[str, Point]]]:
    """Per (cell, arc): its points as layers, each at most one point per table (one
    ``characterise`` run measures a grid per table; one point each keeps it to the
    points asked for)."""
    by_table: dict[tuple[str, str], dict[str, list[Point]]] = {}
    for p in points:
        by_table.setdefault((p.cell, p.arc), {}).setdefault(p.table, []).append(p)
    out = {}
    for key, tables in by_table.items():
        n = max(len(ps) for ps in tables.values())
        out[key] = [{t: ps[k] for t, ps in tables.items() if k < len(ps)} for k in range(n)]
    return out


def _slug(text: str) -> str:
    return re.sub(r"[^A-Za-z0-9]+", "_", text).strip("_")


def measure(kit: Kit, points: list[Point], sim: Accuracy, run_root: str | os.PathLike, jobs: int,
            resolution: float = RESOLUTION, corner: str = CORNER) -> Measurement:
    """Every point under ``sim``: per arc, ``characterise`` on the points alone (each table
    a one-point grid, so that no other point is paid for; an arc whose tables hold
    several points runs once per layer), constraints by the pushout criterion (the one
    the tables carry), each bisection to ``resolution`` around the sample's value. One
    run at a time, each on a pool of ``jobs`` ngspice processes, in folders under
    ``run_root``. A run that fails leaves its points without a value (the judge fails
    them) and its message in ``failures``."""
    ref = reference(kit, corner)
    out = Measurement(sim, resolution, {})
    for (cell, arc), layers in _layers(points).items():
        whole = ref.grids(cell_spec(cell))
        for k, layer in enumerate(layers):
            # every table of the arc needs a grid: one without a point of its own in this
            # layer is measured at another table's point, and its value left out
            first = next(iter(layer.values()))
            at = {t: layer.get(t, first) for (a, t) in whole if a == arc}
            grids = {(arc, t): Grid(whole[(arc, t)].template, (p.point[0],), tuple(p.point[1:]))
                     for t, p in at.items()}

            def predict(_arc, table: str, _point, at=at) -> float:
                return at[table].sample

            name = f"{cell} {arc} layer {k}"
            try:
                res = characterise(kit, cell, corner, Path(run_root) / cell / _slug(arc) / f"layer{k}",
                                   jobs=jobs, ref=ref, arcs=[arc], grids=grids, criteria=("pushout",),
                                   predict=predict, sim=sim, resolution=resolution, cell_level=False)
            except SimulationError as e:
                out.failures[name] = str(e)
                continue
            out.stats[name] = res.stats
            tables = {t.name: t for t in res.tables[arc]}
            for t, p in layer.items():
                out.values[p] = float(np.asarray(tables[t].values, float).reshape(-1)[0]) * ref.header.time_unit
    return out


# -- judging ------------------------------------------------------------------------------

def judge(ref: Measurement | dict, got: Measurement | dict, points: list[Point] | None = None) -> list[Record]:
    """One record per point (default: every point of ``ref``): a constraint or pulse width
    within ``BUDGET_CONSTRAINT_ABS`` of the reference, a delay or slew within
    ``BUDGET_DELAY_REL`` of it. A point missing from either side, or not a number, fails."""
    rv = ref.values if isinstance(ref, Measurement) else ref
    gv = got.values if isinstance(got, Measurement) else got
    out = []
    for p in (points if points is not None else list(rv)):
        r, v = rv.get(p, math.nan), gv.get(p, math.nan)
        if p.constraint:
            err, bound, ok = v - r, gates.BUDGET_CONSTRAINT_ABS, gates.budget_constraint_ok(r, v)
        else:
            err = (v - r) / abs(r) if r else math.nan
            bound, ok = gates.BUDGET_DELAY_REL, gates.budget_delay_ok(r, v)
        good = math.isfinite(r) and math.isfinite(v)
        out.append(Record(p.cell, p.arc, p.table, p.point, r, v, err, bound, bool(ok and good)))
    return out


# -- the committed reference ----------------------------------------------------------------
#
# The reference (reltol 1e-6, a 0.999 ps maximum step) costs about 1.5 s of CPU per
# transient: the points and their reference values are measured once and committed
# (tests/cases/accuracy/reference.json, written by ``python -m bulty.char.budget OUT``);
# CI measures the product's settings at the same points afresh and judges them against it.

def save(points: list[Point], m: Measurement, path: str | os.PathLike) -> None:
    """The points (with how each was chosen and the sample's value then), the settings and
    resolution, and every value, as JSON."""
    import json
    from dataclasses import asdict
    from bulty.fsutil import write_atomic
    rows = [dict(cell=p.cell, arc=p.arc, table=p.table, point=list(p.point), why=p.why, sample=p.sample,
                 value=m.values.get(p)) for p in points]
    doc = {"settings": asdict(m.settings), "resolution": m.resolution, "failures": m.failures, "points": rows}
    write_atomic(path, json.dumps(doc, indent=1) + "\n")


def load(path: str | os.PathLike) -> tuple[list[Point], Measurement]:
    """What :func:`save` wrote: the points and the measurement."""
    import json
    from bulty.spice.accuracy import Settings
    doc = json.loads(Path(path).read_text())
    s = doc["settings"]
    acc = Accuracy(tables=Settings(**s["tables"]), search=Settings(**s["search"]))
    points, values = [], {}
    for r in doc["points"]:
        p = Point(r["cell"], r["arc"], r["table"], tuple(r["point"]), r["why"], r["sample"])
        points.append(p)
        if r["value"] is not None:
            values[p] = r["value"]
    return points, Measurement(acc, doc["resolution"], values, doc["failures"])


def main(argv: list[str] | None = None) -> int:
    """``python -m bulty.char.budget OUT``: the budget's points from the committed samples,
    measured under ``REFERENCE``, written to OUT. ``--check REF``: the points of REF (a file
    this wrote) measured under ``PRODUCT`` and judged against it, a line per point and the
    worst error of each kind; exit 1 on a point outside the budget."""
    from bulty.args import count, input_file, output_file, output_folder
    from bulty.cli import Parser
    from bulty.char.pool import default_jobs
    from bulty.kit import load as load_kit
    from bulty.spice.accuracy import PRODUCT, REFERENCE
    ap = Parser(prog="python -m bulty.char.budget")
    what = ap.add_mutually_exclusive_group(required=True)
    what.add_argument("out", nargs="?", type=output_file, help="write the reference here")
    what.add_argument("--check", metavar="REF", type=input_file, help="judge PRODUCT against this reference")
    ap.add_argument("--jobs", type=count, default=default_jobs())
    ap.add_argument("--runs", type=output_folder, default="runs/budget")
    args = ap.parse_args(argv)
    kit = load_kit()
    if args.out:
        pts = reference_points(reference(kit, CORNER))
        m = measure(kit, pts, REFERENCE, args.runs, jobs=args.jobs)
        save(pts, m, args.out)
        print(f"budget reference: {len(m.values)} of {len(pts)} points measured, {len(m.failures)} runs failed; "
              f"wrote {args.out}")
        return 1 if m.failures else 0
    pts, ref = load(args.check)
    got = measure(kit, pts, PRODUCT, args.runs, jobs=args.jobs)
    recs = judge(ref, got, points=pts)
    for r in recs:
        err = f"{r.error * 1e12:+.3f} ps" if r.table in CONSTRAINT_TABLES else f"{r.error:+.3%}"
        print(f"{'ok  ' if r.ok else 'MISS'} {r.cell} {r.arc} {r.table} {r.point}: {err}")
    con = [abs(r.error) for r in recs if r.table in CONSTRAINT_TABLES]
    dly = [abs(r.error) for r in recs if r.table not in CONSTRAINT_TABLES]
    print(f"budget: {sum(r.ok for r in recs)}/{len(recs)} points within it; worst constraint "
          f"{max(con) * 1e12:.3f} ps (bound {gates.BUDGET_CONSTRAINT_ABS * 1e12:g} ps), worst delay or slew "
          f"{max(dly):.3%} (bound {gates.BUDGET_DELAY_REL:.1%})")
    return 0 if all(r.ok for r in recs) else 1


if __name__ == "__main__":
    from bulty.cli import guarded
    raise SystemExit(guarded(main))
