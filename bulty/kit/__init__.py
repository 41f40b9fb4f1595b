"""The process kit: where sky130A's cells, models and tool set-ups lie under $PDK_ROOT.

Everything is read in place; nothing of the kit is copied into the repository.
A missing kit raises NoKit, whose message starts with ``nokit``.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

KNOWN_KITS = ("sky130A",)
DEFAULT_KIT = "sky130A"
DEFAULT_LIBRARY = "sky130_fd_sc_hd"
DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_CELL = "sky130_fd_sc_hd__dlxtp_1"


class NoKit(RuntimeError):
    """The process kit is not on this machine (or is not one bulty knows)."""


class MissingCell(LookupError):
    """A cell named on the command line is not in the kit."""


def find_subckt(text: str, cell: str, source: str) -> str:
    """The ``.subckt <cell> ... .ends`` lines of a SPICE text; MissingCell names ``source``."""
    lines = text.splitlines()
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return "\n".join(lines[start:i + 1]) + "\n"
    raise MissingCell(f"{source}: no .subckt for cell {cell!r}")


@dataclass(frozen=True)
class Kit:
    root: Path          # $PDK_ROOT/<kit>
    name: str
    library: str = DEFAULT_LIBRARY

    # -- locations -------------------------------------------------------
    @property
    def ref(self) -> Path:
        return self.root / "libs.ref" / self.library

    @property
    def tech(self) -> Path:
        return self.root / "libs.tech"

    @property
    def model_lib(self) -> Path:
        """combined/sky130.lib.spice: loads several times faster than libs.tech/ngspice's."""
        return self.tech / "combined" / "sky130.lib.spice"

    def liberty(self, corner: str) -> Path:
        p = self.ref / "lib" / f"{self.library}__{corner}.lib"
        if not p.exists():
            raise NoKit(f"nokit: corner {corner!r} has no Liberty file {p}")
        return p

    def corners(self) -> list[str]:
        pre = f"{self.library}__"
        return sorted(p.name[len(pre):-4] for p in (self.ref / "lib").glob(f"{pre}*.lib"))

    @property
    def spice_file(self) -> Path:
        """The library's one SPICE file: every cell's plain (unextracted) subckt."""
        return self.ref / "spice" / f"{self.library}.spice"

    def subckt(self, cell: str) -> str:
        """The text of ``.subckt <cell> ... .ends`` from the library's SPICE file."""
        return find_subckt(self.spice_file.read_text(), cell, f"{self.spice_file} ({self.name}/{self.library})")

    def gds(self, cell: str) -> Path:
        p = self.ref / "gds" / f"{self.library}.gds"
        if not p.exists():
            raise NoKit(f"nokit: no GDS {p}")
        return p

    def mag(self, cell: str) -> Path:
        p = self.ref / "mag" / f"{cell}.mag"
        if not p.exists():
            raise MissingCell(f"{p}: no Magic view for cell {cell!r}")
        return p

    def cell_size(self, cell: str) -> tuple[float, float]:
        """Width and height (um) of the cell's LEF MACRO: its footprint, hence Liberty area."""
        inside = False
        for line in self.lef.read_text().splitlines():
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                return float(words[1]), float(words[3])
            elif inside and words[:2] == ["END", cell]:
                break
        raise MissingCell(f"{self.lef}: no MACRO {cell} with a SIZE")

    @property
    def lef(self) -> Path:
        return self.ref / "lef" / f"{self.library}.lef"

    @property
    def techlef(self) -> Path:
        return self.ref / "techlef" / f"{self.library}__nom.tlef"

    def openrcx_rules(self, which: str) -> Path:
        """The kit's OpenRCX extraction rules ``which`` (``nom``, ``min`` or ``max``):
        libs.tech/openlane/rules.openrcx.<kit>.<which>.calibre, read in place."""
        p = self.tech / "openlane" / f"rules.openrcx.{self.name}.{which}.calibre"
        if not p.exists():
            raise NoKit(f"nokit: no OpenRCX rules {which!r} at {p}")
        return p

    @property
    def magicrc(self) -> Path:
        return self.tech / "magic" / f"{self.name}.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.tech / "netgen" / f"{self.name}_setup.tcl"


def load(name: str = DEFAULT_KIT, library: str = DEFAULT_LIBRARY) -> Kit:
    """The kit ``name`` under $PDK_ROOT, or NoKit naming what is missing."""
    if name not in KNOWN_KITS:
        raise NoKit(f"nokit: unknown kit {name!r} (bulty knows {', '.join(KNOWN_KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: $PDK_ROOT is not set")
    kit = Path(root) / name
    if not (kit / "libs.ref" / library).is_dir():
        raise NoKit(f"nokit: {kit}/libs.ref/{library} not found (PDK_ROOT={root})")
    if not (kit / "libs.tech" / "combined" / "sky130.lib.spice").exists():
        raise NoKit(f"nokit: {kit}/libs.tech/combined/sky130.lib.spice not found")
    return Kit(root=kit, name=name, library=library)
