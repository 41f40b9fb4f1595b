"""Characterise one cell at one corner: plan every procedure, run the pool, collect tables."""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from bulty.char.cells import CellSpec, spec as cell_spec
from bulty.char.header import Header
from bulty.char.pool import run_tasks
from bulty.char.procedures import PROCEDURES, Context, Planned, Table
from bulty.char.reference import Reference, reference
from bulty.kit import Kit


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
                 ref: Reference | None = None) -> CellResult:
    """Every arc of ``cell`` from ngspice, on the kit's netlist or on ``subckt`` (a changed copy)."""
    spec = cell_spec(cell)
    kit.subckt(cell)          # a missing cell fails here, naming it
    ref = ref or reference(kit, corner)
    ctx = Context(hdr=ref.header, spec=spec, subckt=subckt or kit.subckt(cell),
                  model_lib=str(kit.model_lib), grids=ref.grids(spec),
                  pushout_pct=ref.pushout_pct(spec))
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
