"""Comparing a freshly written Liberty with the committed sample: same structure,
same text everywhere but table values, and table values within a tolerance
(by default the sample gate, :data:`bulty.gates.SAMPLE_ABS`: 0.1 ps)."""
from __future__ import annotations

import os

from bulty.char.header import parse_unit
from bulty.errors import BultyError
from bulty.gates import SAMPLE_ABS
from bulty.liberty.model import ComplexAttr, Group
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
