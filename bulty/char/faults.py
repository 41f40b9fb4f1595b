"""Planted faults: changes a checker must catch, each on its own arc.

Each returns a changed copy (of a written Liberty file, or of a subckt);
the original is never touched. A fault is caught when a value falls outside
its tolerance on the arc it was planted on, not by a simulator error.
"""
from __future__ import annotations

import os
from pathlib import Path

from bulty.errors import BultyError
from bulty.fsutil import write_atomic
from bulty.layout.netlist import scale_lengths
from bulty.liberty.model import quote, unquote
from bulty.liberty.parser import read
from bulty.liberty.writer import render

_UNITS = ["1fs", "1ps", "1ns", "1us", "1ms", "1s"]


def time_unit_off(lib_in: str | os.PathLike, out: str | os.PathLike, steps: int = -1) -> Path:
    """The library with time_unit moved by 1000**steps (default: 1ns -> 1ps), numbers unchanged."""
    lib = read(lib_in)
    tu = unquote(lib.value("time_unit") or "")
    if tu not in _UNITS:
        raise BultyError(f"{lib_in}: time_unit {tu!r} is not one of {_UNITS}")
    i = _UNITS.index(tu) + steps
    if not 0 <= i < len(_UNITS):
        raise BultyError(f"{lib_in}: cannot move time_unit {tu} by {steps} steps")
    lib.set("time_unit", quote(_UNITS[i]))
    return write_atomic(out, render(lib))


def swap_tables(lib_in: str | os.PathLike, out: str | os.PathLike, cell: str, pin: str,
                related_pin: str, timing_type: str, a: str = "cell_rise", b: str = "cell_fall") -> Path:
    """The library with tables ``a`` and ``b`` of one arc exchanged (values and indices)."""
    lib = read(lib_in)
    c = lib.group("cell", cell)
    p = c.group("pin", pin) if c is not None else None
    if p is None:
        raise BultyError(f"{lib_in}: no cell {cell} pin {pin}")
    for t in p.groups("timing"):
        if unquote(t.value("related_pin") or "") == related_pin and \
                unquote(t.value("timing_type") or "") == timing_type:
            ga, gb = t.group(a), t.group(b)
            if ga is None or gb is None:
                raise BultyError(f"{lib_in}: arc {related_pin}->{pin} {timing_type} lacks {a} or {b}")
            for name in ("index_1", "index_2", "values"):
                ra, rb = ga.table(name), gb.table(name)
                ga.set_table(name, rb)
                gb.set_table(name, ra)
            return write_atomic(out, render(lib))
    raise BultyError(f"{lib_in}: no arc {related_pin}->{pin} {timing_type} on {cell}")


# dlxtp_1's input switch (a clocked inverter into the storage node a_560_47#):
# X3 (PMOS, gate = !GATE) and X16 (NMOS, gate = GATE). The kit models
# special_nfet_01v8 only for L = 0.15-0.18 um, so the PMOS half, X3, is the one
# whose length is doubled (pfet_01v8_hvt is binned to L = 0.3 um and beyond).
DLXTP_INPUT_GATE_DEVICE = "X3"


def length_doubled(subckt: str, device: str = DLXTP_INPUT_GATE_DEVICE) -> str:
    """The subckt text with one transistor's channel length doubled."""
    return scale_lengths(subckt, [device], 2.0)
