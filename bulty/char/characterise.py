"""Characterise one cell at one corner: plan every procedure, run the pool, collect tables."""
from __future__ import annotations

import os
from dataclasses import dataclass, field, replace
from pathlib import Path

from bulty.char.cells import CellSpec, spec as cell_spec
from bulty.char.header import Header
from bulty.char.pool import drive
from bulty.char.procedures import Context, Grid, Table, steps
from bulty.char.reference import CONSTRAINT_TABLES, Reference, reference
from bulty.kit import Kit


def char_grids(ref: Reference, spec: CellSpec) -> dict[tuple[str, str], Grid]:
    """The points bulty starts from: the shipped grids of every arc. Constraint
    grids then grow by the grid rule (bulty.char.grid) as they are measured;
    the shipped points stay, so tables compare with the kit's point by point."""
    return dict(ref.grids(spec))


def named_grid(g: Grid, shipped: Grid, table: str) -> Grid:
    """``g`` under the shipped template where its points are the shipped ones, else under
    a template of bulty's own (``bulty_vio_5_5``) with the shipped template's variables."""
    if (g.index_1, g.index_2) == (shipped.index_1, shipped.index_2):
        return shipped
    kind = "vio" if table in CONSTRAINT_TABLES else "del"
    return Grid(f"bulty_{kind}_{len(g.index_1)}_{len(g.index_2)}", g.index_1, g.index_2,
                base=shipped.base or shipped.template)


@dataclass
class CellResult:
    spec: CellSpec
    header: Header
    corner: str
    tables: dict[str, list[Table]]            # arc.name -> tables
    pin_caps: dict[str, dict[str, float]]     # pin -> rise/fall/capacitance (library units)
    constraints: dict[str, dict] = field(default_factory=dict)   # arc.name -> {(table, criterion): values,
                                                                 #   "grid_rule": Refined}
    netlist: str = "kit"                      # where the subckt came from


def characterise(kit: Kit, cell: str, corner: str, run_root: str | os.PathLike,
                 jobs: int | None = None, subckt: str | None = None, netlist: str = "kit",
                 ref: Reference | None = None, arcs: list[str] | None = None,
                 grids: dict | None = None,
                 criteria: tuple[str, ...] = ("pushout", "pass_fail")) -> CellResult:
    """Every arc of ``cell`` from ngspice, on the kit's netlist or on ``subckt`` (a changed copy).

    arcs: only these arc names (``"D->Q combinational"``); grids: fixed table
    points instead of the shipped ones refined by the grid rule (playback
    measures off the grid this way); criteria: the constraint criteria to
    measure (the tables carry ``pushout``; ``pass_fail`` goes to the report).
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
    if grids is not None:
        grids = {k: named_grid(g, full[k], k[1]) for k, g in grids.items()}
    ctx = Context(hdr=ref.header, spec=spec, subckt=subckt,
                  model_lib=str(kit.model_lib), grids=grids or full,
                  pushout_pct=ref.pushout_pct(whole), constraint_load=load,
                  refine=grids is None, criteria=criteria)
    procs = {arc.name: steps(ctx, arc.procedure, arc) for arc in spec.arcs}
    procs["pin_capacitance"] = steps(ctx, "pin_capacitance", None)
    done = drive(procs, Path(run_root), jobs)
    caps = done.pop("pin_capacitance")[1]["pin_capacitance"]
    return CellResult(spec=spec, header=ref.header, corner=corner,
                      tables={n: tabs for n, (tabs, _) in done.items()},
                      pin_caps=caps,
                      constraints={n: rep for n, (_, rep) in done.items() if rep},
                      netlist=netlist)
