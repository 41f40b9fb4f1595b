"""Playback: a written Liberty against direct ngspice runs at points off its grid.

The direct runs use the same procedures as characterisation, but at table
points between the grid points (geometric midpoints of alternate grid
intervals), so the fit never saw them. The model under test is read with its
*own* header units and template axes: a time_unit off by 1000 or a swapped
table shows up as values outside tolerance on its arc, not as a crash.
"""
from __future__ import annotations

import math
import os

from bulty.char.cells import CellSpec, spec as cell_spec
from bulty.char.characterise import CellResult, char_grids, characterise
from bulty.char.compare import CONSTRAINT_ABS, Check, delay_tolerance, lookup
from bulty.char.procedures import Grid
from bulty.char.reference import CONSTRAINT_TABLES, DELAY_TABLES, Reference, read_reference, reference
from bulty.errors import BultyError
from bulty.kit import Kit
from bulty.liberty.model import unquote

TIME_AXES = {"input_net_transition", "related_pin_transition", "constrained_pin_transition"}
CAP_AXES = {"total_output_net_capacitance"}


def _mid(a: float, b: float) -> float:
    return math.sqrt(a * b) if a > 0 and b > 0 else 0.5 * (a + b)


def offgrid(index: tuple[float, ...], n: int) -> tuple[float, ...]:
    """``n`` points strictly between grid points: midpoints of spread-out intervals."""
    k = len(index) - 1          # intervals; take the first, the last and evenly between
    picks = sorted({int(round(i * (k - 1) / (n - 1))) for i in range(n)}) if n > 1 else [k // 2]
    return tuple(_mid(index[i], index[i + 1]) for i in picks)


def offgrid_grids(ref: Reference, spec: CellSpec, n_delay: int = 3, n_constraint: int = 2
                  ) -> dict[tuple[str, str], Grid]:
    """Off-grid points for every table: n_delay x n_delay (slew, load), n_constraint^2 slew pairs."""
    out = {}
    for (arc, table), g in char_grids(ref, spec).items():
        n = n_constraint if table in CONSTRAINT_TABLES else n_delay
        out[(arc, table)] = Grid(g.template, offgrid(g.index_1, n), offgrid(g.index_2, n))
    return out


def direct(kit: Kit, cell: str, corner: str, run_root: str | os.PathLike, jobs: int | None = None
           ) -> CellResult:
    """ngspice at the off-grid points, on the kit's netlist."""
    ref = reference(kit, corner)
    spec = cell_spec(cell)
    return characterise(kit, cell, corner, run_root, jobs=jobs, ref=ref, grids=offgrid_grids(ref, spec))


def _axes(model: Reference, template: str) -> tuple[str, str | None]:
    t = model.lib.group("lu_table_template", template)
    if t is None:
        raise BultyError(f"{model.path}: no lu_table_template {template!r}")
    v1 = unquote(t.value("variable_1") or "")
    v2 = t.value("variable_2")
    return v1, (unquote(v2) if v2 is not None else None)


def check(lib_path: str | os.PathLike, measured: CellResult, arcs: list[str] | None = None) -> list[Check]:
    """Every off-grid point of every table of ``arcs`` (default: all the cell's arcs)."""
    model = read_reference(lib_path)
    spec, hd = measured.spec, measured.header
    mt, mc = model.header.time_unit, model.header.cap_unit
    checks = []
    for arc in spec.arcs:
        if arcs is not None and arc.name not in arcs:
            continue
        for tab in measured.tables[arc.name]:
            grid, values = model.table(spec, arc, tab.name)
            v1, v2 = _axes(model, grid.template)
            constraint = tab.name in CONSTRAINT_TABLES
            for i, x1 in enumerate(tab.grid.index_1):
                for j, x2 in enumerate(tab.grid.index_2):
                    # physical point: (slew s, load F) or (related s, constrained s)
                    p1 = x1 * hd.time_unit
                    p2 = x2 * (hd.time_unit if constraint else hd.cap_unit)
                    phys = {"input_net_transition": p1, "related_pin_transition": p1,
                            "total_output_net_capacitance": p2, "constrained_pin_transition": p2}
                    try:
                        q1 = phys[v1] / (mt if v1 in TIME_AXES else mc)
                        q2 = None if v2 is None else phys[v2] / (mt if v2 in TIME_AXES else mc)
                    except KeyError as e:
                        raise BultyError(f"{lib_path}: template {grid.template}: unknown axis {e}") from None
                    got = lookup(grid.index_1, grid.index_2, values, q1, q2) * mt
                    want = tab.values[i, j] * hd.time_unit
                    tol = CONSTRAINT_ABS if constraint else delay_tolerance(want)
                    checks.append(Check(arc.name, tab.name, p1, p2, want, got, tol))
    return checks
