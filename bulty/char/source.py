"""Which transistor netlist a cell is characterised, played back and timed on.

``extracted`` (the library of record): Magic's extraction of the cell's layout
with parasitic capacitance: every device with its source and drain areas and
perimeters (so its junction capacitance), every net with its capacitance to
substrate and to its neighbours. The kit's shipped tables were made on netlists
of this kind. Before it is used, netgen must match the layout's LVS extraction
uniquely against the kit's netlist, so the two describe the same circuit.

``plain``: the kit's shipped ``.subckt``: transistors with W and L only, no
junction and no wiring capacitance; clock-to-Q runs about 30 % faster on it.
The statement's acceptance B compares it with the kit's tables (25 %).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from bulty.args import input_file
from bulty.errors import BultyError
from bulty.fsutil import write_atomic

SOURCES = ("extracted", "plain")
DEFAULT = "extracted"
DESCRIPTION = {"extracted": "Magic extraction with parasitic C",
               "plain": "the kit's plain subckt"}


@dataclass(frozen=True)
class Netlist:
    source: str          # "extracted", "plain", or a file's name
    subckt: str          # the .subckt text, in the kit's port order
    description: str     # what the Liberty's header comment says it was made on

    def write(self, path: str | Path) -> Path:
        """The subckt as a SPICE file (e.g. for an independent deck to .include)."""
        return write_atomic(path, f"* {self.description}\n{self.subckt}")


def netlist(kit, cell: str, source: str, workdir: str | Path) -> Netlist:
    """``cell``'s netlist of kind ``source``; Magic and netgen run in ``workdir``."""
    if source == "plain":
        return Netlist("plain", kit.subckt(cell), DESCRIPTION["plain"])
    if source != "extracted":
        raise BultyError(f"{cell}: no netlist kind {source!r} (one of {', '.join(SOURCES)})")
    from bulty.layout import lvs
    from bulty.layout.pex import extracted_subckt
    workdir = Path(workdir)
    res = lvs(kit, cell, workdir / "lvs")
    if not res.match:
        raise BultyError(f"{cell}: the layout's extraction does not match the kit's netlist "
                         f"({res.result_line}; see {res.report})")
    return Netlist("extracted", extracted_subckt(kit, cell, workdir / "pex"), DESCRIPTION["extracted"])


def from_file(path: str | Path, cell: str) -> Netlist:
    """``cell``'s subckt from a SPICE file (a changed copy, or a saved extraction)."""
    from bulty.char.netlist import subckt_from_file
    return Netlist(Path(path).name, subckt_from_file(path, cell), f"the subckt in {Path(path).name}")


def add_arguments(p) -> None:
    """``--extracted`` (the default), ``--plain`` or ``--netlist FILE`` on an argparse parser."""
    g = p.add_mutually_exclusive_group()
    g.add_argument("--extracted", dest="source", action="store_const", const="extracted",
                   help="Magic's extraction of the cell's layout with parasitic C, LVS-matched to the "
                        "kit's netlist: the library of record (the default)")
    g.add_argument("--plain", dest="source", action="store_const", const="plain",
                   help="the kit's plain subckt (transistors only: no junction or wiring C)")
    g.add_argument("--netlist", metavar="FILE", type=input_file,
                   help="a SPICE file holding the cell's subckt (a changed copy, a saved extraction)")
    p.set_defaults(source=DEFAULT, netlist=None)


def from_args(args, kit, cell: str, workdir: str | Path) -> Netlist:
    """The netlist the options of :func:`add_arguments` name."""
    if args.netlist:
        return from_file(args.netlist, cell)
    return netlist(kit, cell, args.source, workdir)
