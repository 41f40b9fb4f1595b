"""Layout view of a cell: its transistors with gate positions, border devices, and LVS.

``devices(kit, cell)`` extracts the cell's Magic view (read in place from the
kit) and lists every transistor of the shipped subckt, named as in the
netlist (X0, X1, ...), with model, kind, W, L, gate x and border side.

A *border* device is one in the first (``left``) or last (``right``) gate
column of its diffusion row (N row: all nfets, P row: all pfets): its
diffusion edge faces the cell boundary, so the neighbouring cell's context
shifts it (the layout-dependent effect the derating models). Every device
whose gate overlaps the leftmost (rightmost) gate column of its row counts;
a row with a single column gives ``both``.
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from bulty.layout.magic import ExtractionError, LayoutDevice, extract, parse_ext  # noqa: F401
from bulty.layout.match import MappingError, map_devices
from bulty.layout.netgen import LvsError, LvsResult, run_lvs
from bulty.layout.netlist import NetDevice, NetlistError, parse_subckt  # noqa: F401

__all__ = ["Device", "LvsResult", "devices", "border_devices", "lvs", "analyse", "Analysis",
           "MappingError", "ExtractionError", "LvsError", "NetlistError"]


@dataclass(frozen=True)
class Device:
    name: str                  # as in the shipped netlist, e.g. "X3"
    model: str                 # e.g. sky130_fd_pr__nfet_01v8
    kind: str                  # 'n' | 'p'
    w_um: float
    l_um: float
    gate_x_um: float           # centre line of the gate, cell origin at 0
    border: str | None         # 'left' | 'right' | 'both' | None
    nets: dict = field(default_factory=dict)   # netlist nets: d, g, s, b
    layout_nets: dict = field(default_factory=dict)   # extracted nets: g, s, d, b
    y_um: float = 0.0          # lower edge of the channel


@dataclass(frozen=True)
class Analysis:
    cell: str
    devices: list[Device]
    lvs: LvsResult | None
    extract_seconds: float
    workdir: Path


def _borders(lay: list[LayoutDevice]) -> dict[int, str | None]:
    out: dict[int, str | None] = {d.index: None for d in lay}
    for kind in ("n", "p"):
        row = [d for d in lay if d.kind == kind]
        if not row:
            continue
        left = min(row, key=lambda d: d.x_um)
        right = max(row, key=lambda d: d.x_um + d.l_um)
        for d in row:
            at_left = d.x_um < left.x_um + left.l_um and d.x_um + d.l_um > left.x_um
            at_right = d.x_um < right.x_um + right.l_um and d.x_um + d.l_um > right.x_um
            out[d.index] = "both" if at_left and at_right else "left" if at_left else \
                "right" if at_right else None
    return out


def _devices_in(kit, cell: str, workdir: Path) -> tuple[list[Device], Path, float]:
    text = kit.subckt(cell)          # MissingCell naming the cell if unknown
    kit.mag(cell)
    _, pins, net = parse_subckt(text)
    ex = extract(kit, cell, workdir)
    mapping = map_devices(ex.devices, net, pins, cell)
    side = _borders(ex.devices)
    out = []
    for a, b in mapping.items():
        la, nd = ex.devices[a], net[b]
        out.append(Device(
            name=nd.name, model=nd.model, kind=nd.kind, w_um=nd.w_um, l_um=nd.l_um,
            gate_x_um=la.gate_x_um, border=side[a],
            nets={"d": nd.drain, "g": nd.gate, "s": nd.source, "b": nd.bulk},
            layout_nets={"g": la.gate, "s": la.source, "d": la.drain, "b": la.bulk},
            y_um=la.y_um))
    order = {d.name: i for i, d in enumerate(net)}
    out.sort(key=lambda d: order[d.name])
    return out, ex.spice, ex.seconds


def _workdir(workdir):
    if workdir is not None:
        p = Path(workdir)
        p.mkdir(parents=True, exist_ok=True)
        return p, None
    tmp = tempfile.TemporaryDirectory(prefix="bulty-layout-")
    return Path(tmp.name), tmp


def devices(kit, cell: str, workdir: str | Path | None = None) -> list[Device]:
    """Every transistor of ``cell``'s shipped subckt, with layout position and border side."""
    wd, tmp = _workdir(workdir)
    try:
        return _devices_in(kit, cell, wd)[0]
    finally:
        if tmp:
            tmp.cleanup()


def border_devices(devs_or_kit, cell: str | None = None, workdir=None) -> list[Device]:
    """The border devices: ``border_devices(devs)`` or ``border_devices(kit, cell)``."""
    devs = devs_or_kit if cell is None else devices(devs_or_kit, cell, workdir)
    return [d for d in devs if d.border]


def lvs(kit, cell: str, workdir: str | Path | None = None) -> LvsResult:
    """Netgen LVS of the Magic-extracted ``cell`` against the kit's shipped netlist."""
    return analyse(kit, cell, workdir, with_lvs=True).lvs


def analyse(kit, cell: str, workdir: str | Path | None = None, with_lvs: bool = True) -> Analysis:
    """Extraction, device mapping and (optionally) LVS in one run folder."""
    wd, tmp = _workdir(workdir)
    try:
        devs, spice, secs = _devices_in(kit, cell, wd)
        res = run_lvs(kit, cell, spice, wd) if with_lvs else None
        return Analysis(cell, devs, res, secs, wd)
    finally:
        if tmp:
            tmp.cleanup()
