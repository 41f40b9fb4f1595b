"""Playback: a written Liberty against direct ngspice runs at points off its grid.

The direct runs use the same procedures as characterisation, at the centre
of every cell of every table's grid: the midpoint of every slew interval
and every load interval of a delay table (a 6x6 set for a 7x7 table), the
midpoint of every interval of both slew axes of a constraint table; on a
pulse-width table's one axis (whose interval midpoints the grid rule has
simulated) two points inside every interval, a quarter and three quarters
of the way (within 5 ps, as setup and hold). A
centre lies on no grid line, so the fit never saw it, and the grid rule's own
runs (which all lie on a grid line, bulty.char.grid) are never among them.
The points come from the written library (the good one: a faulty copy is
then checked at the same points); the model under test is read with its
*own* header units and template axes, so a time_unit off by 1000 or a swapped
table shows up as values outside tolerance on its arc, not as a crash.
"""
from __future__ import annotations

import os
from dataclasses import replace

from bulty.char.cells import CellSpec, spec as cell_spec
from bulty.char.characterise import CellResult, characterise
from bulty.char.compare import Check, lookup
from bulty.char.grid import centres, quarters
from bulty.char.procedures import Grid
from bulty.char.reference import (CONSTRAINT_TABLES, TIME_AXES, Reference, read_reference, reference,
                                  table_grids)
from bulty.errors import BultyError
from bulty.gates import CONSTRAINT_ABS, PULSE_ABS, delay_tolerance
from bulty.kit import Kit


def spread(xs: tuple[float, ...], most: int | None) -> tuple[float, ...]:
    """At most ``most`` of ``xs``, evenly spaced by position, the first and last kept."""
    if most is None or len(xs) <= most:
        return tuple(xs)
    if most < 2:
        raise ValueError("a spread keeps at least the first and the last point")
    return tuple(xs[round(k * (len(xs) - 1) / (most - 1))] for k in range(most))


def playback_grids(model: Reference, spec: CellSpec, units: Reference,
                   most: int | None = None) -> dict[tuple[str, str], Grid]:
    """The centre of every grid cell of every table of ``model``, in ``units``' library units;
    on a one-axis table, whose interval midpoints the grid rule simulated, two points inside
    every interval instead (a quarter and three quarters of the way). ``most``: on a
    constraint table, only the centres of at most ``most`` intervals of each axis, evenly
    spread (a fixed sample of its cells, for a run that must stay short)."""
    out = table_grids(model, spec, units, centres)
    for key, g in table_grids(model, spec, units).items():
        if not g.index_2:
            out[key] = Grid(g.template, quarters(g.index_1), ())
        elif key[1] in CONSTRAINT_TABLES and most is not None:
            c = out[key]
            out[key] = Grid(c.template, spread(c.index_1, most), spread(c.index_2, most))
    return out


def predictor(model: Reference, spec: CellSpec, units: Reference):
    """``predict(arc, table, point)``: a constraint or pulse-width table of ``model`` at a
    point given in ``units``' library units (related transition first), in seconds. It
    seeds each direct bisection's first bracket and nothing else: the direct value is
    still a simulated pass 1 ps above a simulated fail, wherever the seed lies."""
    t, mt = units.header.time_unit, model.header.time_unit

    def predict(arc, table: str, point: tuple[float, float]) -> float:
        grid, values = model.table(spec, arc, table)
        v1, v2 = model.axes(grid.template)
        phys = {"related_pin_transition": point[0] * t, "constrained_pin_transition": point[1] * t}
        try:
            q1 = phys[v1] / mt
            q2 = None if v2 is None else phys[v2] / mt
        except KeyError as e:
            raise BultyError(f"{model.path}: template {grid.template}: axis {e} is not a transition") from None
        return lookup(grid.index_1, grid.index_2, values, q1, q2) * mt
    return predict


def plan(kit: Kit, cell: str, corner: str, lib: str | os.PathLike, most: int | None = None):
    """What a playback of ``lib`` will run, found before any tool runs (so a corner the kit
    lacks or a file without the cell's arcs stops with nothing written): the corner's
    reference, the file's model, the cell's spec cut to the arcs the file holds (a written
    library leaves out those whose class misses the kit), and the grids of points."""
    ref = reference(kit, corner)
    model = read_reference(lib)
    whole = cell_spec(cell)
    present = [a.name for a in whole.arcs if model.has_arc(whole, a)]
    if not present:
        raise BultyError(f"{lib}: {cell} holds none of its arcs")
    spec = replace(whole, arcs=tuple(a for a in whole.arcs if a.name in present))
    return ref, model, spec, playback_grids(model, spec, ref, most)


def direct(kit: Kit, cell: str, corner: str, lib: str | os.PathLike, run_root: str | os.PathLike,
           jobs: int | None = None, seed: bool = True, most: int | None = None,
           progress=None, net=None) -> CellResult:
    """ngspice on ``net`` (a bulty.char.source.Netlist: the one ``lib`` was made on; None:
    the kit's plain subckt) at the centre of every grid cell of ``lib``'s tables
    (constraints by the pushout criterion, which the tables carry); ``seed``: each
    bisection starts around ``lib``'s own value there (:func:`predictor`); ``most``: see
    :func:`playback_grids`."""
    ref, model, spec, grids = plan(kit, cell, corner, lib, most)
    present = [a.name for a in spec.arcs]
    return characterise(kit, cell, corner, run_root, jobs=jobs, ref=ref, grids=grids, criteria=("pushout",),
                        arcs=present,
                        subckt=None if net is None else net.subckt,
                        netlist="kit" if net is None else net.description,
                        predict=predictor(model, spec, ref) if seed else None, progress=progress)


def check(lib_path: str | os.PathLike, measured: CellResult, arcs: list[str] | None = None) -> list[Check]:
    """Every measured point (the grid cells' centres) of every table of ``arcs``
    (default: all the cell's arcs), looked up in ``lib_path``'s own tables."""
    model = read_reference(lib_path)
    spec, hd = measured.spec, measured.header
    mt, mc = model.header.time_unit, model.header.cap_unit
    checks = []
    for arc in spec.arcs:
        if arcs is not None and arc.name not in arcs:
            continue
        for tab in measured.tables[arc.name]:
            grid, values = model.table(spec, arc, tab.name)
            v1, v2 = model.axes(grid.template)
            constraint = tab.name in CONSTRAINT_TABLES
            one_axis = not tab.grid.index_2          # a pulse width against its related slew
            if (v2 is None) != one_axis:
                raise BultyError(f"{lib_path}: {arc.name} {tab.name}: template {grid.template} has axes "
                                 f"({v1}, {v2}), the measured table {'one' if one_axis else 'two'}")
            for i, x1 in enumerate(tab.grid.index_1):
                for j, x2 in enumerate((None,) if one_axis else tab.grid.index_2):
                    # physical point: (slew s, load F) or (related s, constrained s) or (related s,)
                    p1 = x1 * hd.time_unit
                    p2 = None if one_axis else x2 * (hd.time_unit if constraint else hd.cap_unit)
                    phys = {"input_net_transition": p1, "related_pin_transition": p1,
                            "total_output_net_capacitance": p2, "constrained_pin_transition": p2}
                    try:
                        q1 = phys[v1] / (mt if v1 in TIME_AXES else mc)
                        q2 = None if v2 is None else phys[v2] / (mt if v2 in TIME_AXES else mc)
                    except KeyError as e:
                        raise BultyError(f"{lib_path}: template {grid.template}: unknown axis {e}") from None
                    got = lookup(grid.index_1, grid.index_2, values, q1, q2) * mt
                    want = (tab.values[i] if one_axis else tab.values[i, j]) * hd.time_unit
                    tol = (PULSE_ABS if one_axis else CONSTRAINT_ABS) if constraint else delay_tolerance(want)
                    checks.append(Check(arc.name, tab.name, p1, p2, want, got, tol))
    return checks
