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

import re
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
    source: str          # its kind: "extracted" or "plain" (a file's is read from what it holds)
    subckt: str          # the .subckt text, in the kit's port order
    description: str     # what the Liberty's header comment says it was made on
    file: str | None = None   # the SPICE file's name, for a netlist given as a file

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


_CAPACITOR = re.compile(r"^\s*C\S*\s", re.IGNORECASE | re.MULTILINE)
_JUNCTION = re.compile(r"^\s*[XM]\S*\s.*\ba[sd]\s*=", re.IGNORECASE | re.MULTILINE)


def kind_of(subckt: str) -> str:
    """The kind of netlist a subckt is, read from what it holds: ``extracted`` when it carries
    what an extraction adds to the transistors (a capacitor: wiring C; a device with source or
    drain areas: junction C), else ``plain`` (transistors with W and L only, as the kit's
    subckt). A changed copy keeps its kind: its kit check takes that kind's bound."""
    return "extracted" if _CAPACITOR.search(subckt) or _JUNCTION.search(subckt) else "plain"


def from_file(path: str | Path, cell: str) -> Netlist:
    """``cell``'s subckt from a SPICE file (a changed copy, or a saved extraction), with its
    kind read from what it holds (:func:`kind_of`), never from the file's name or comments."""
    from bulty.char.netlist import subckt_from_file
    sub = subckt_from_file(path, cell)
    kind = kind_of(sub)
    what = {"extracted": "read as an extraction: parasitic C or junction areas",
            "plain": "read as a plain netlist: transistors with W and L only"}[kind]
    return Netlist(kind, sub, f"the subckt in {Path(path).name} ({what})", Path(path).name)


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


def run_name(args, cell: str, corner: str) -> str:
    """The run folder's name for ``cell`` at ``corner`` on the netlist the options name: one
    folder per netlist, so a run on one never overwrites another's record (its
    ``netlist.spice``, ``unchecked.lib``, decks): ``<cell>__<corner>`` on the extraction (the
    library of record), ``<cell>__<corner>__plain`` on the plain subckt,
    ``<cell>__<corner>__<file's stem>`` on a SPICE file."""
    base = f"{cell}__{corner}"
    if args.netlist:
        return f"{base}__{Path(args.netlist).stem}"
    return base if args.source == DEFAULT else f"{base}__{args.source}"


def from_args(args, kit, cell: str, workdir: str | Path) -> Netlist:
    """The netlist the options of :func:`add_arguments` name."""
    if args.netlist:
        return from_file(args.netlist, cell)
    return netlist(kit, cell, args.source, workdir)
