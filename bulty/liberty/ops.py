"""Operations on libraries: subset, merge, scale; and a library's corner.

subset(lib, cells)   the library group with all its non-cell statements (the
                     header: units, thresholds, operating conditions, wire
                     loads, templates) and only the named cells; renamed so
                     that several can be read into one OpenSTA session.
merge(libs)          several per-cell libraries of one corner as one: header
                     of the first (templates that only later ones have are
                     added), headers checked to agree, cells concatenated.
scale(lib, factor)   multiply the values of chosen timing tables (for derating).

All return or edit models; nothing is written here (see writer.write).
"""
from __future__ import annotations

import copy
import math
import re
from pathlib import Path
from typing import Iterable, Sequence

from bulty.liberty.model import (FLOAT_FORMAT, Attr, ComplexAttr, Group, Library, LibertyError,
                                 Node, format_floats, unquote)

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint")

_NUM = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


# -- corner -------------------------------------------------------------------------

def corner_of(lib: Library, path: str | Path | None = None) -> str:
    """The library's corner: its ``default_operating_conditions``, else the part
    of the file name after the last ``__`` (``..._hd__tt_025C_1v80.lib``), else the stem."""
    c = lib.value("default_operating_conditions")
    if c:
        return c
    name = Path(path or lib.filename or lib.name or "library").name
    for ext in (".gz", ".lib"):
        if name.endswith(ext):
            name = name[: -len(ext)]
    return name.rsplit("__", 1)[-1]


def unique_name(cell: str, corner: str) -> str:
    """The library name of a one-cell subset: ``bulty_<cell>__<corner>``."""
    return f"bulty_{cell}__{corner}"


# -- subset ---------------------------------------------------------------------------

def _derive(lib: Library, keep: Iterable[Node]) -> Library:
    """A new library with ``lib``'s head and tail and clones of ``keep``."""
    new = copy.copy(lib)
    new.parent = None
    new.children = []
    new._args = list(lib._args)
    for c in keep:
        k = c.clone()
        k.parent = new
        new.children.append(k)
    new._changed = True
    return new


def header(lib: Library) -> list[Node]:
    """The library's statements that are not cells."""
    return [c for c in lib.children if not (isinstance(c, Group) and c.type == "cell")]


def subset(lib: Library, cells: Sequence[str], name: str | None = None) -> Library:
    """The header of ``lib`` with only ``cells`` (in the order given), renamed to
    ``name`` (default: ``bulty_<cell>__<corner>`` for one cell, else the
    original name with ``bulty_`` before it)."""
    chosen = [lib.cell(c) for c in cells]          # LibertyError names a missing cell
    if len(set(cells)) != len(cells):
        raise LibertyError(f"subset: a cell is named twice in {list(cells)}")
    new = _derive(lib, header(lib) + chosen)
    if name is None:
        name = unique_name(cells[0], corner_of(lib)) if len(cells) == 1 else f"bulty_{lib.name}"
    new.rename(name)
    return new


# -- merge ------------------------------------------------------------------------------

def _norm(raw: str):
    s = unquote(raw).strip()
    if _NUM.match(s):
        return float(s)
    return re.sub(r"\s+", "", s)


def _agree_key(n: Node) -> str | None:
    """The name under which a header statement must agree across merged files, or None."""
    if isinstance(n, (Attr, ComplexAttr)):
        nm = n.name
        if (nm.endswith("_unit") or "threshold" in nm or nm.startswith("slew_")
                or nm in ("delay_model", "default_operating_conditions", "nom_voltage",
                          "nom_temperature", "nom_process", "input_threshold_pct_rise")):
            return nm
        return None
    if isinstance(n, Group) and (n.type.endswith("_template") or n.type == "operating_conditions"
                                 or n.type == "voltage_map"):
        return f"{n.type}({n.name})"
    return None


def _content(n: Node):
    if isinstance(n, Attr):
        return _norm(n.value)
    if isinstance(n, ComplexAttr):
        return tuple(_norm(v) for v in n.values)
    if isinstance(n, Group):
        return tuple((c.name if not isinstance(c, Group) else c.type, tuple(c.args) if isinstance(c, Group) else (),
                      _content(c)) for c in n.children)
    return tuple(n.values)


def merge(libs: Sequence[Library], name: str | None = None) -> Library:
    """One library of the cells of ``libs`` (one corner): header of the first.

    Units, thresholds, operating conditions and templates must agree (a
    LibertyError names the attribute and the files); a template only a later
    file has is added; a cell present twice is an error."""
    if not libs:
        raise LibertyError("merge: no libraries given")
    first = libs[0]
    head = header(first)
    agreed: dict[str, tuple[Node, Library]] = {}
    for n in head:
        k = _agree_key(n)
        if k is not None:
            agreed.setdefault(k, (n, first))
    extra: list[Node] = []
    cells: list[Group] = []
    seen: dict[str, Library] = {}
    for lib in libs:
        if lib is not first:
            for n in header(lib):
                k = _agree_key(n)
                if k is None:
                    continue
                if k not in agreed:
                    if isinstance(n, Group):          # a template only this file has
                        agreed[k] = (n, lib)
                        extra.append(n)
                        continue
                    raise LibertyError(f"merge: {lib.filename or lib.name} has {k} but "
                                       f"{first.filename or first.name} has not")
                ref, where = agreed[k]
                if _content(ref) != _content(n):
                    k, ref, n = _first_difference(k, ref, n)
                    raise LibertyError(
                        f"merge: headers disagree on {k}: {where.filename or where.name} has "
                        f"{_show(ref)}, {lib.filename or lib.name} has {_show(n)}")
            for k, (ref, where) in agreed.items():
                if where is first and isinstance(ref, (Attr, ComplexAttr)) and lib.attr(ref.name) is None:
                    raise LibertyError(f"merge: {first.filename or first.name} has {k} but "
                                       f"{lib.filename or lib.name} has not")
        for c in lib.cells():
            if c.name in seen:
                raise LibertyError(f"merge: cell {c.name!r} is in both {seen[c.name].filename or seen[c.name].name} "
                                   f"and {lib.filename or lib.name}")
            seen[c.name] = lib
            cells.append(c)
    new = _derive(first, head + extra + cells)
    new.rename(name or f"bulty__{corner_of(first)}")
    return new


def _first_difference(key: str, a: Node, b: Node):
    """Down into two groups that differ, to the first statement that does."""
    if isinstance(a, Group) and isinstance(b, Group):
        for x, y in zip(a.children, b.children):
            if _content(x) != _content(y) or type(x) is not type(y):
                label = x.name if not isinstance(x, Group) else f"{x.type}({x.name or ''})"
                return _first_difference(f"{key}/{label}", x, y)
    return key, a, b


def _show(n: Node) -> str:
    if isinstance(n, Attr):
        return n.value
    if isinstance(n, ComplexAttr):
        return "(" + ", ".join(n.values) + ")"
    return n.render().strip()[:200]


# -- scale --------------------------------------------------------------------------------

def _pin_of(timing: Group) -> str | None:
    p = timing.parent
    while p is not None and p.type not in ("pin", "bus", "bundle"):
        p = p.parent
    return p.name if p is not None else None


def scale(lib: Library, factor: float, kinds: Iterable[str] = TIMING_TABLES, *,
          cells: Iterable[str] | None = None, pins: Iterable[str] | None = None,
          timing_types: Iterable[str] | None = None, related_pins: Iterable[str] | None = None,
          fmt: str = FLOAT_FORMAT) -> list[ComplexAttr]:
    """Multiply by ``factor`` the ``values`` of every table of a kind in ``kinds``
    inside a ``timing`` group, optionally only of some cells, pins (the pin
    owning the timing group), timing types (``combinational`` when unset) and
    related pins. Returns the edited ``values`` attributes.

    ``factor`` is a derate: a finite number above zero (nan or inf would be written into
    the tables and read by OpenSTA without a word; zero or below makes delays vanish or
    go negative), else :class:`LibertyError` before any table is touched."""
    if not (math.isfinite(factor) and factor > 0):
        raise LibertyError(f"scale: factor {factor!r} is not a finite number above zero")
    kinds = set(kinds)
    cellset = set(cells) if cells is not None else None
    pinset = set(pins) if pins is not None else None
    ttset = set(timing_types) if timing_types is not None else None
    rpset = set(related_pins) if related_pins is not None else None
    targets = lib.cells() if cellset is None else [lib.cell(c) for c in cellset]
    edited: list[ComplexAttr] = []
    for cell in targets:
        for t in cell.walk():
            if not (isinstance(t, Group) and t.type == "timing"):
                continue
            if pinset is not None and _pin_of(t) not in pinset:
                continue
            if ttset is not None and t.value("timing_type", "combinational") not in ttset:
                continue
            if rpset is not None and not (set((t.value("related_pin") or "").split()) & rpset):
                continue
            for tab in t.groups():
                if tab.type not in kinds:
                    continue
                v = tab.attr("values")
                if not isinstance(v, ComplexAttr):
                    continue
                v.values = [format_floats([x * factor for x in row], fmt) for row in v.rows()]
                edited.append(v)
    return edited
