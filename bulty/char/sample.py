"""Comparing a freshly written Liberty with the committed sample: same structure,
same text everywhere but table values, and table values within a tolerance
(by default the sample gate, :data:`bulty.gates.SAMPLE_ABS`: 0.1 ps)."""
from __future__ import annotations

import os

from bulty.char.header import parse_unit
from bulty.errors import BultyError
from bulty.gates import SAMPLE_ABS
from bulty.liberty.model import ComplexAttr, Group, unquote
from bulty.liberty.parser import read

NUMERIC = ("values",)


def time_unit(lib, path: str | os.PathLike) -> float:
    """The library's ``time_unit`` in seconds (1e-9 for "1ns")."""
    raw = lib.value("time_unit")
    if raw is None:
        raise BultyError(f"{path}: library header has no time_unit")
    return parse_unit(raw, "s")


def differences(a_path: str | os.PathLike, b_path: str | os.PathLike, tol: float | None = None) -> list[str]:
    """Where the two files differ: a node's path and what differs; tables compared within ``tol``
    in the files' time unit (default: :data:`bulty.gates.SAMPLE_ABS`, 0.1 ps, in ``a``'s time
    unit). An empty list means they agree."""
    a, b = read(a_path), read(b_path)
    if tol is None:
        tol = SAMPLE_ABS / time_unit(a, a_path)
    out: list[str] = []
    na, nb = list(a.walk()), list(b.walk())
    if len(na) != len(nb):
        out.append(f"node count {len(na)} != {len(nb)}")
    for x, y in zip(na, nb):
        if type(x) is not type(y) or getattr(x, "name", None) != getattr(y, "name", None):
            out.append(f"{x.path()}: {x!r} != {y!r}")
            break
        if isinstance(x, Group):
            if x.args != y.args:
                out.append(f"{x.path()}: arguments {x.args} != {y.args}")
        elif isinstance(x, ComplexAttr) and x.name in NUMERIC:
            rx, ry = x.rows(), y.rows()
            if [len(r) for r in rx] != [len(r) for r in ry]:
                out.append(f"{x.path()}: table shape differs")
                continue
            worst = max((abs(p - q) for r, s in zip(rx, ry) for p, q in zip(r, s)), default=0.0)
            if worst > tol:
                out.append(f"{x.path()}: differs by {worst:g} > {tol:g}")
        elif x.render() .strip() != y.render().strip():
            out.append(f"{x.path()}: {x.render().strip()!r} != {y.render().strip()!r}")
    return out


def _tables(cell: Group) -> dict[tuple[str, str, str, str], Group]:
    """Every table of a cell by (pin, related_pin, timing_type, table name)."""
    out = {}
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            key = (pin.name, unquote(t.value("related_pin") or ""), unquote(t.value("timing_type") or ""))
            for tab in t.groups():
                out[key + (tab.type,)] = tab
    return out


def _one_axis(rows: list[list[float]], i: int) -> float:
    return rows[0][i] if len(rows) == 1 else rows[i][0]


def point_differences(fresh_path: str | os.PathLike, sample_path: str | os.PathLike,
                      tol: float | None = None) -> list[str]:
    """A fresh file measured at a fixed sample of points (every table's points among the
    sample's own grid points) against the committed sample: every value of every fresh
    table within ``tol`` (default 0.1 ps, in the fresh file's time unit) of the sample's
    value at the same point; every other statement of the cell (pins, caps, leakage,
    functions, ff and test_cell groups) the same text. An empty list means they agree."""
    a, b = read(fresh_path), read(sample_path)
    if tol is None:
        tol = SAMPLE_ABS / time_unit(a, fresh_path)
    out: list[str] = []
    if len(a.cells()) != 1 or len(b.cells()) != 1:
        return [f"{fresh_path} and {sample_path} must hold one cell each"]
    ca, cb = a.cells()[0], b.cells()[0]
    ta, tb = _tables(ca), _tables(cb)
    if set(ta) != set(tb):
        out.append(f"tables differ: {sorted(set(ta) ^ set(tb))}")
    for key in sorted(set(ta) & set(tb)):
        x, y = ta[key], tb[key]
        where = "/".join(key)
        xi = [x.floats(n) if x.attr(n) is not None else [None] for n in ("index_1", "index_2")]
        yi = [y.floats(n) if y.attr(n) is not None else [None] for n in ("index_1", "index_2")]
        xv, yv = x.table("values"), y.table("values")
        for i, p in enumerate(xi[0]):
            for j, q in enumerate(xi[1]):
                try:
                    ii = next(k for k, v in enumerate(yi[0]) if abs(v - p) <= 1e-9 * max(1.0, abs(p)))
                    jj = (0 if q is None else
                          next(k for k, v in enumerate(yi[1]) if abs(v - q) <= 1e-9 * max(1.0, abs(q))))
                except StopIteration:
                    out.append(f"{where}: point ({p}, {q}) is not a grid point of {sample_path}")
                    continue
                if q is None:         # one axis: the values are one row
                    got, want = _one_axis(xv, i), _one_axis(yv, ii)
                else:
                    got, want = xv[i][j], yv[ii][jj]
                if abs(got - want) > tol:
                    out.append(f"{where} at ({p}, {q}): {got:g} != {want:g} (tolerance {tol:g})")
    # everything outside the timing tables: the same statements, the same text
    skip = {id(n) for tab in ta.values() for n in tab.walk()} | {id(tab) for tab in ta.values()}
    sa = [n for n in ca.walk() if id(n) not in skip]
    skip = {id(n) for tab in tb.values() for n in tab.walk()} | {id(tab) for tab in tb.values()}
    sb = [n for n in cb.walk() if id(n) not in skip]
    if len(sa) != len(sb):
        out.append(f"cell statements: {len(sa)} != {len(sb)}")
    for x, y in zip(sa, sb):
        if isinstance(x, Group) or isinstance(y, Group):
            if type(x) is not type(y) or x.type != y.type or x.args != y.args:
                out.append(f"{x.path()}: {x!r} != {y!r}")
        elif x.render().strip() != y.render().strip():
            out.append(f"{x.path()}: {x.render().strip()!r} != {y.render().strip()!r}")
    return out
