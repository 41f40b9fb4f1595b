"""A cell's subckt from a SPICE file other than the kit's (e.g. a planted-fault copy)."""
from __future__ import annotations

from pathlib import Path

from bulty.kit import find_subckt


def subckt_from_file(path: str | Path, cell: str) -> str:
    return find_subckt(Path(path).read_text(), cell, str(path))
