"""The kit's shipped Liberty of a corner, read as header and as reference.

``reference(kit, corner)`` parses the shipped file once per process (it is
~13 MB: ~9 s) and gives the Header (units, thresholds, derate, conditions),
the grids of each arc of a cell, and the shipped tables to compare against.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from bulty.char.cells import Arc, CellSpec
from bulty.char.header import Header
from bulty.char.procedures import CONSTRAINT_TABLES, DELAY_TABLES, TABLES, Grid
from bulty.errors import BultyError
from bulty.kit import Kit
from bulty.liberty.model import Attr, ComplexAttr, Group, Library, unquote
from bulty.liberty.parser import read

TIME_AXES = {"input_net_transition", "related_pin_transition", "constrained_pin_transition"}
CAP_AXES = {"total_output_net_capacitance"}
# the procedures' axis order: index_1 is the related (input) slew, index_2 the load or constrained slew
FIRST_AXES = ("input_net_transition", "related_pin_transition")


@dataclass
class Reference:
    path: Path
    lib: Library
    header: Header

    def cell(self, name: str) -> Group:
        c = self.lib.group("cell", name)
        if c is None:
            raise BultyError(f"{self.path}: no cell {name!r}")
        return c

    def timing(self, spec: CellSpec, arc: Arc) -> Group:
        """The shipped timing group of ``arc`` (pin, related_pin, timing_type)."""
        pin = self.cell(spec.name).group("pin", arc.pin)
        if pin is None:
            raise BultyError(f"{self.path}: cell {spec.name} has no pin {arc.pin}")
        for t in pin.groups("timing"):
            if unquote(t.value("related_pin") or "") == arc.related_pin and \
                    unquote(t.value("timing_type") or "combinational") == arc.timing_type:
                return t
        raise BultyError(f"{self.path}: {spec.name} has no shipped arc {arc.name}")

    def table(self, spec: CellSpec, arc: Arc, name: str) -> tuple[Grid, list[list[float]]]:
        """Grid and values of one shipped table of an arc (the reference, never copied out)."""
        g = self.timing(spec, arc).group(name)
        if g is None:
            raise BultyError(f"{self.path}: {spec.name} arc {arc.name} has no {name}")
        idx1 = tuple(g.floats("index_1"))
        idx2 = tuple(g.floats("index_2")) if g.attr("index_2") is not None else ()
        return Grid(unquote(g.args[0]), idx1, idx2), g.table("values")

    def grids(self, spec: CellSpec) -> dict[tuple[str, str], Grid]:
        """The grid of every table of the cell's arcs, as written (this file's units). A
        table this file's arc lacks (the kit gives a clock gate's CLK min_pulse_width
        only for the low pulse) takes the points of the arc's first table it has."""
        out = {}
        for arc in spec.arcs:
            timing = self.timing(spec, arc)
            have = [n for n in tables_of(arc) if timing.group(n) is not None]
            if not have:
                raise BultyError(f"{self.path}: {spec.name} arc {arc.name} has none of {list(tables_of(arc))}")
            for n in tables_of(arc):
                out[(arc.name, n)] = self.table(spec, arc, n if n in have else have[0])[0]
        return out

    def timing_types(self, cell: str, pin: str, related: str) -> set[str]:
        """The timing_type of every timing group of ``cell``'s ``pin`` from ``related``: which
        checks a file holds (a written library leaves out the arcs whose class misses the
        kit's tables). Empty for a pin the cell lacks."""
        p = self.cell(cell).group("pin", pin)
        return {unquote(t.value("timing_type") or "combinational") for t in (p.groups("timing") if p else [])
                if unquote(t.value("related_pin") or "") == related}

    def has_arc(self, spec: CellSpec, arc: Arc) -> bool:
        """Whether this file holds ``arc``'s timing group (a written library leaves out the
        arcs whose class misses the kit's tables)."""
        try:
            self.timing(spec, arc)
        except BultyError:
            return False
        return True

    def has_table(self, spec: CellSpec, arc: Arc, name: str) -> bool:
        return self.timing(spec, arc).group(name) is not None

    def axes(self, template: str) -> tuple[str, str | None]:
        """variable_1 and variable_2 of a lu_table_template (each a known axis)."""
        t = self.lib.group("lu_table_template", template)
        if t is None:
            raise BultyError(f"{self.path}: no lu_table_template {template!r}")
        v1 = unquote(t.value("variable_1") or "")
        v2 = t.value("variable_2")
        v2 = unquote(v2) if v2 is not None else None
        for v in (v1, v2):
            if v is not None and v not in TIME_AXES | CAP_AXES:
                raise BultyError(f"{self.path}: template {template}: unknown axis {v!r}")
        return v1, v2

    def points(self, spec: CellSpec, arc: Arc, table: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
        """A table's points in the procedures' axis order (related or input slew first),
        in physical units (s, F)."""
        grid, _ = self.table(spec, arc, table)
        v1, v2 = self.axes(grid.template)
        unit = {v: (self.header.time_unit if v in TIME_AXES else self.header.cap_unit) for v in (v1, v2)}
        a = tuple(x * unit[v1] for x in grid.index_1)
        if v2 is None:                # a one-axis table (a pulse width against its related slew)
            return a, ()
        b = tuple(x * unit[v2] for x in grid.index_2)
        return (a, b) if v1 in FIRST_AXES else (b, a)

    def pushout_pct(self, spec: CellSpec) -> float:
        """violation_delay_degrade_pct of the shipped constraint arcs, as a fraction."""
        vals = set()
        for arc in spec.arcs:
            v = self.timing(spec, arc).value("violation_delay_degrade_pct")
            if v is not None:
                vals.add(float(v))
        if len(vals) != 1:
            raise BultyError(f"{self.path}: {spec.name}: violation_delay_degrade_pct is {sorted(vals) or 'absent'}")
        return vals.pop() / 100.0

    def leakage(self, spec: CellSpec) -> tuple[dict[str, float], float]:
        """The cell's ``leakage_power`` values by ``when`` and its ``cell_leakage_power``
        (this file's leakage_power_unit)."""
        cell = self.cell(spec.name)
        states = {unquote(g.value("when") or ""): float(g.value("value")) for g in cell.groups("leakage_power")}
        total = cell.value("cell_leakage_power")
        if not states or total is None:
            raise BultyError(f"{self.path}: {spec.name} has no leakage_power states or no cell_leakage_power")
        return states, float(total)


def tables_of(arc: Arc) -> tuple[str, ...]:
    """The Liberty tables an arc carries: its own choice, else its procedure's."""
    return arc.tables or TABLES[arc.procedure]


def table_grids(model: Reference, spec: CellSpec, units: Reference, along=tuple) -> dict[tuple[str, str], Grid]:
    """Every table's points in ``model`` (``along`` each axis: as they are, or e.g. their
    interval centres), in ``units``' library units and the procedures' axis order. An arc
    the model does not hold (a written library leaves out the classes that miss the kit's
    tables) has no points here."""
    t, c = units.header.time_unit, units.header.cap_unit
    out = {}
    for arc in spec.arcs:
        if not model.has_arc(spec, arc):
            continue
        have = [n for n in tables_of(arc) if model.has_table(spec, arc, n)]
        for table in tables_of(arc):
            # a table the model lacks takes the points of the arc's first one it has (the
            # kit gives a clock gate's CLK min_pulse_width for the low pulse only)
            src = table if table in have or not have else have[0]
            a, b = model.points(spec, arc, src)
            second = t if table in CONSTRAINT_TABLES else c
            name = model.table(spec, arc, src)[0].template
            out[(arc.name, table)] = Grid(name, tuple(x / t for x in along(a)),
                                          tuple(x / second for x in along(b)) if b else ())
    return out


def header_of(lib: Library, path: str) -> Header:
    attrs = {}
    for node in lib:
        if isinstance(node, ComplexAttr) and node.name == "capacitive_load_unit":
            attrs["capacitive_load_unit"] = ",".join(node.values)
        elif isinstance(node, Attr):
            attrs[node.name] = node.value
    corner = unquote(attrs.get("default_operating_conditions", ""))
    oc = lib.group("operating_conditions", corner)
    if oc is None:
        raise BultyError(f"{path}: no operating_conditions ({corner!r})")
    attrs["oc_voltage"] = oc.value("voltage")
    attrs["oc_temperature"] = oc.value("temperature")
    return Header.from_attrs(attrs, path, lib.name)


def read_reference(path: str | os.PathLike) -> Reference:
    """Any Liberty file (a written one, a faulty one) read with its own header."""
    lib = read(path)
    return Reference(Path(path), lib, header_of(lib, str(path)))


@lru_cache(maxsize=4)
def _shipped(path: str) -> Reference:
    return read_reference(path)


def reference(kit: Kit, corner: str) -> Reference:
    """The kit's shipped library of ``corner`` (parsed once per process)."""
    return _shipped(str(kit.liberty(corner)))
