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
from bulty.char.procedures import Grid
from bulty.errors import BultyError
from bulty.kit import Kit
from bulty.liberty.model import Attr, ComplexAttr, Group, Library, unquote
from bulty.liberty.parser import read

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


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
        out = {}
        for arc in spec.arcs:
            names = CONSTRAINT_TABLES if arc.procedure in ("latch_setup", "latch_hold") else DELAY_TABLES
            for n in names:
                out[(arc.name, n)] = self.table(spec, arc, n)[0]
        return out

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
