"""Looking up Liberty tables and comparing them with measurements.

``lookup`` interpolates a table as OpenSTA does for NLDM: linearly along
each index axis (bilinear in two dimensions), extrapolating linearly beyond
the end points. Tolerances are the acceptance figures: delay and slew within
5 % or 2 ps, whichever is larger; setup and hold within 5 ps.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from bulty import gates


def _axis(idx: np.ndarray, x: float) -> tuple[int, float]:
    """Left index of the bracketing interval and the fraction along it (may be <0 or >1)."""
    if len(idx) == 1:
        return 0, 0.0
    i = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2))
    return i, (x - idx[i]) / (idx[i + 1] - idx[i])


def lookup(index_1, index_2, values, x1: float, x2: float | None = None) -> float:
    """The table's value at (x1, x2), in the table's own units."""
    v = np.asarray(values, float)
    i1 = np.asarray(index_1, float)
    i, f = _axis(i1, x1)
    if v.ndim == 1 or x2 is None or v.shape[1] == 1:
        # one axis: the values are one row or one column (a pulse width's table is one row)
        col = v.ravel() if (v.ndim == 1 or x2 is None) else v[:, 0]
        return float(col[i] + f * (col[min(i + 1, len(col) - 1)] - col[i]))
    i2 = np.asarray(index_2, float)
    j, g = _axis(i2, x2)
    if v.shape[0] == 1:
        # index_1 of one point: the one row varies along index_2 only
        row = v[0]
        return float(row[j] + g * (row[min(j + 1, len(row) - 1)] - row[j]))
    a, b = v[i, j], v[i, j + 1]
    c, d = v[i + 1, j], v[i + 1, j + 1]
    return float((1 - f) * (1 - g) * a + (1 - f) * g * b + f * (1 - g) * c + f * g * d)


@dataclass(frozen=True)
class Check:
    arc: str
    table: str
    x1: float                 # index_1 value (s or F, physical)
    x2: float | None
    direct: float             # s, from ngspice
    model: float              # s, from the Liberty table
    tolerance: float          # s

    @property
    def error(self) -> float:
        return self.model - self.direct

    @property
    def ok(self) -> bool:
        return gates.within(self.error, self.tolerance)      # the tolerance is a gate's

    def __str__(self) -> str:
        x2 = "" if self.x2 is None else f", {self.x2:.4g}"
        return (f"{self.arc} {self.table} at ({self.x1:.4g}{x2}): model {self.model * 1e12:.2f} ps, "
                f"ngspice {self.direct * 1e12:.2f} ps, error {self.error * 1e12:+.2f} ps "
                f"(tolerance {self.tolerance * 1e12:.2f} ps) {'ok' if self.ok else 'FAIL'}")
