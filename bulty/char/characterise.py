"""Characterise one cell at one corner: plan every procedure, run the pool, collect tables."""
from __future__ import annotations

import os
from dataclasses import dataclass, field, replace
from pathlib import Path

from bulty.char.cells import CellSpec, spec as cell_spec
from bulty.char.header import Header
from bulty.char.pool import run_tasks
from bulty.char.procedures import PROCEDURES, Context, Grid, Planned, Table
from bulty.char.reference import CONSTRAINT_TABLES, Reference, reference
from bulty.kit import Kit


def refine(index: tuple[float, ...]) -> tuple[float, ...]:
    """The grid with the geometric midpoint of each interval added (shipped points kept)."""
    out = [index[0]]
    for a, b in zip(index, index[1:]):
        out += [(a * b) ** 0.5 if a > 0 else 0.5 * (a + b), b]
    return tuple(out)


def char_grids(ref: Reference, spec: CellSpec) -> dict[tuple[str, str], Grid]:
    """The points bulty characterises: the shipped grids, with each 3-point
    constraint axis refined to 5 points. Setup and hold bend with the data
    slew (the input inverter's switching point is not at 50 %), and the
    shipped 3x3 grid leaves up to 10 ps of interpolation error off its points;
    the shipped points stay, so tables compare with the kit's point by point."""
    out = {}
    for (arc, table), g in ref.grids(spec).items():
        if table in CONSTRAINT_TABLES and len(g.index_1) <= 3:
            i1, i2 = refine(g.index_1), refine(g.index_2)
            g = Grid(f"bulty_vio_{len(i1)}_{len(i2)}", i1, i2, base=g.template)
        out[(arc, table)] = g
    return out


@dataclass
class CellResult:
    spec: CellSpec
    header: Header
    corner: str
    tables: dict[str, list[Table]]            # arc.name -> tables
    pin_caps: dict[str, dict[str, float]]     # pin -> rise/fall/capacitance (library units)
    constraints: dict[str, dict] = field(default_factory=dict)   # arc.name -> {(table, criterion): values}
    netlist: str = "kit"                      # where the subckt came from


def characterise(kit: Kit, cell: str, corner: str, run_root: str | os.PathLike,
                 jobs: int | None = None, subckt: str | None = None, netlist: str = "kit",
                 ref: Reference | None = None, arcs: list[str] | None = None,
                 grids: dict | None = None) -> CellResult:
    """Every arc of ``cell`` from ngspice, on the kit's netlist or on ``subckt`` (a changed copy).

    arcs: only these arc names (``"D->Q combinational"``); grids: other table
    points than the shipped ones (playback measures off the grid this way).
    """
    spec = whole = cell_spec(cell)
    if arcs is not None:
        unknown = set(arcs) - {a.name for a in spec.arcs}
        if unknown:
            raise KeyError(f"{cell} has no arc {sorted(unknown)}")
        spec = replace(spec, arcs=tuple(a for a in spec.arcs if a.name in arcs))
    subckt = subckt or kit.subckt(cell)      # a missing cell fails here, naming it
    ref = ref or reference(kit, corner)
    full = char_grids(ref, whole)
    # constraints are measured with the output at the smallest load of its delay tables
    load = min(min(g.index_2) for (arc, t), g in full.items() if t == "cell_rise")
    ctx = Context(hdr=ref.header, spec=spec, subckt=subckt,
                  model_lib=str(kit.model_lib), grids=grids or full,
                  pushout_pct=ref.pushout_pct(whole), constraint_load=load)
    planned: dict[str, Planned] = {arc.name: PROCEDURES[arc.procedure](ctx, arc) for arc in spec.arcs}
    caps = PROCEDURES["pin_capacitance"](ctx, None)
    tasks = [t for p in planned.values() for t in p.tasks] + caps.tasks
    results = run_tasks(tasks, Path(run_root), jobs)
    tables = {name: p.collect(results) for name, p in planned.items()}
    caps.collect(results)
    return CellResult(spec=spec, header=ref.header, corner=corner, tables=tables,
                      pin_caps=caps.report["pin_capacitance"],
                      constraints={n: p.report for n, p in planned.items() if p.report},
                      netlist=netlist)
