"""A cell's subckt from a SPICE file other than the kit's (e.g. a planted-fault copy)."""
from __future__ import annotations

from pathlib import Path

from bulty.kit import MissingCell


def subckt_from_file(path: str | Path, cell: str) -> str:
    lines = Path(path).read_text().splitlines()
    start = None
    for i, line in enumerate(lines):
        w = line.split()
        if start is None and len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
            start = i
        elif start is not None and w and w[0].lower() == ".ends":
            return "\n".join(lines[start:i + 1]) + "\n"
    raise MissingCell(f"{path}: no .subckt {cell}")
