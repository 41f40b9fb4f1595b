"""A cell's netlist with its layout parasitics, from Magic's extraction of the kit's layout.

The kit's plain subckt holds transistors only (W, L): no source and drain
areas and perimeters (AD, AS, PD, PS), hence no junction capacitance, and no
wiring capacitance. The kit's shipped tables were characterised with both,
so plain-netlist delays come out below them. Magic's extraction of the
cell's layout gives each device its diffusion geometry and every net its
capacitance to substrate and to its neighbours (coupling caps, down to
``cthresh 0``); wire resistance is left out (a cell's wires are short).
The result is a ``.subckt`` with the kit's port order, ready for ngspice.
"""
from __future__ import annotations

import re
from pathlib import Path

from bulty.layout.magic import ExtractionError, run_script
from bulty.layout.netlist import logical_lines, parse_subckt

TCL = Path(__file__).with_name("pex.tcl")
_ELEMENT = re.compile(r"^[XC]\S*\s")


def run_pex(kit, cell: str, workdir: str | Path) -> Path:
    """Run Magic on ``cell``'s layout in ``workdir``; the SPICE file it wrote."""
    return run_script(kit, cell, Path(workdir), TCL, [f"{cell}.pex.spice"], "magic_pex.log")[0]


def subckt_from_pex(text: str, cell: str, ports: list[str], source: str) -> str:
    """Magic's flat SPICE (devices ``X..``, capacitors ``C..``) as ``.subckt cell ports``.

    Lines are joined at ``+`` continuations; Magic's ``**FLOATING`` notes on
    substrate caps are dropped; the capacitors are put in a fixed order (:func:`canonical`). Any other element, an ``.option`` (which would
    fight the models' ``scale``), or a port that no element touches is an
    ExtractionError naming ``source`` and its line.
    """
    body, nodes = [], set()
    for i, raw in logical_lines(text):
        words = raw.split("**", 1)[0].split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        lineno, line = i + 1, " ".join(words)
        if not _ELEMENT.match(line + " "):
            raise ExtractionError(f"{source}:{lineno}: bulty reads transistors and capacitors only: {line}")
        nodes.update(words[1:5] if line[0] == "X" else words[1:3])
        body.append(line)
    if not any(ln.startswith("X") for ln in body):
        raise ExtractionError(f"{source}: no transistor extracted for {cell}")
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise ExtractionError(f"{source}: port(s) {', '.join(missing)} of {cell} touch no extracted element")
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *canonical(body), ".ends"]) + "\n"


def canonical(body: list[str]) -> list[str]:
    """The devices in Magic's order (it is stable), then the capacitors in one fixed order:
    Magic lists them in an order that changes from run to run, and a deck must be the same
    text for the same layout (a resumed run reuses a byte-identical deck; a fresh run must
    reproduce the committed sample). Each capacitor's two nodes are put in name order and
    the capacitors sorted by them, then renumbered C0, C1, ..."""
    devices = [ln for ln in body if ln.startswith("X")]
    caps = []
    for ln in body:
        if ln.startswith("C"):
            _, a, b, *rest = ln.split()
            caps.append((*sorted((a, b)), " ".join(rest)))
    caps.sort()
    return devices + [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)]


def extracted_subckt(kit, cell: str, workdir: str | Path) -> str:
    """``cell``'s subckt from its layout, with parasitic C, in the port order of the kit's subckt."""
    _, ports, _ = parse_subckt(kit.subckt(cell))
    path = run_pex(kit, cell, workdir)
    return subckt_from_pex(path.read_text(), cell, ports, str(path))
