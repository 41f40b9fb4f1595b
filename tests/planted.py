"""DELIBERATE TEST FAULTS: changed copies that only the tests make, never the product.

Each function here returns or writes a deliberately wrong copy (of a written
Liberty file, or of a cell's subckt) for a test to plant and a checker to
catch; the original is never touched. A fault is caught when a value falls
outside its tolerance on the arc it was planted on, not by a simulator error
(Statement of work, Acceptance E, and its CI check). Every Liberty file
written here starts with a comment saying it is a deliberate test fault (and
:func:`mark_liberty` adds it to one written from a faulty netlist); a subckt
text keeps its lines (the tests compare it line by line with the kit's), so
the file a test writes it into gets that comment (:func:`write_netlist`).

The width and length scalers (``scale_widths``, ``scale_lengths``,
``scale_param``, ``scaled_subckt``) live here too: only the tests use them.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from bulty.errors import BultyError
from bulty.fsutil import write_atomic
from bulty.layout.netlist import NetlistError
from bulty.liberty.model import quote, unquote
from bulty.liberty.parser import read
from bulty.liberty.writer import render

_UNITS = ["1fs", "1ps", "1ns", "1us", "1ms", "1s"]


def _liberty(out: str | os.PathLike, lib, what: str) -> Path:
    """Write ``lib`` to ``out`` with a leading comment naming the deliberate fault."""
    return write_atomic(out, f"/* DELIBERATE TEST FAULT (tests/planted.py): {what}. Not a real library. */\n"
                             + render(lib))


def mark_liberty(path: str | os.PathLike, what: str) -> Path:
    """Put the deliberate-test-fault comment at the head of a Liberty file made from a
    faulty copy (e.g. one ``bulty char`` wrote from a changed netlist)."""
    path = Path(path)
    return write_atomic(path, f"/* DELIBERATE TEST FAULT (tests/planted.py): {what}. Not a real library. */\n"
                              + path.read_text())


def time_unit_off(lib_in: str | os.PathLike, out: str | os.PathLike, steps: int = -1) -> Path:
    """Deliberate test fault: the library with time_unit moved by 1000**steps (default:
    1ns -> 1ps), numbers unchanged."""
    lib = read(lib_in)
    tu = unquote(lib.value("time_unit") or "")
    if tu not in _UNITS:
        raise BultyError(f"{lib_in}: time_unit {tu!r} is not one of {_UNITS}")
    i = _UNITS.index(tu) + steps
    if not 0 <= i < len(_UNITS):
        raise BultyError(f"{lib_in}: cannot move time_unit {tu} by {steps} steps")
    lib.set("time_unit", quote(_UNITS[i]))
    return _liberty(out, lib, f"time_unit moved from {tu} to {_UNITS[i]}, every number unchanged")


def swap_tables(lib_in: str | os.PathLike, out: str | os.PathLike, cell: str, pin: str,
                related_pin: str, timing_type: str, a: str = "cell_rise", b: str = "cell_fall") -> Path:
    """Deliberate test fault: the library with tables ``a`` and ``b`` of one arc exchanged
    (values and indices)."""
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
            return _liberty(out, lib, f"{a} and {b} swapped on {cell} {related_pin}->{pin} {timing_type}")
    raise BultyError(f"{lib_in}: no arc {related_pin}->{pin} {timing_type} on {cell}")


# dlxtp_1's input switch (a clocked inverter into the storage node a_560_47#):
# X3 (PMOS, gate = !GATE) and X16 (NMOS, gate = GATE). The kit models
# special_nfet_01v8 only for L = 0.15-0.18 um, so the PMOS half, X3, is the one
# whose length is doubled (pfet_01v8_hvt is binned to L = 0.3 um and beyond).
DLXTP_INPUT_GATE_DEVICE = "X3"


def length_doubled(subckt: str, device: str = DLXTP_INPUT_GATE_DEVICE) -> str:
    """Deliberate test fault: the subckt text with one transistor's channel length doubled
    (every other line byte for byte; write it with :func:`write_netlist`)."""
    return scale_lengths(subckt, [device], 2.0)


def counterpart(kit_subckt: str, other: str, device: str = DLXTP_INPUT_GATE_DEVICE) -> str:
    """The name, in ``other`` (a Magic extraction of the same cell), of the kit subckt's
    ``device``: the one transistor with the same model, gate, bulk, width and length and
    the same pair of source/drain nets (an extraction may list them the other way round).
    Net names match: the kit's netlist was itself extracted from the layout. Not exactly
    one match is an error."""
    from bulty.layout.netlist import parse_subckt

    def sig(d):
        return (d.model, d.gate, d.bulk, frozenset((d.drain, d.source)), round(d.w_um, 4), round(d.l_um, 4))
    want = [d for d in parse_subckt(kit_subckt)[2] if d.name == device]
    if len(want) != 1:
        raise BultyError(f"no device {device} in the kit's subckt")
    hits = [d.name for d in parse_subckt(other)[2] if sig(d) == sig(want[0])]
    if len(hits) != 1:
        raise BultyError(f"{device}: {len(hits)} transistors of the other netlist match it, not one: {hits}")
    return hits[0]


def write_netlist(path: str | os.PathLike, subckt: str, what: str) -> Path:
    """Write a changed subckt ``subckt`` to ``path`` behind a comment saying it is a
    deliberate test fault (``what``: the change)."""
    return write_atomic(path, f"* DELIBERATE TEST FAULT (tests/planted.py): {what}. Not the kit's netlist.\n"
                              + subckt)


# -- width and length scalers (only the tests use them) ---------------------------------

_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_PARAM = re.compile(r"(?<![^\s])([wWlL])=(\S+)")


def _fmt(x: float) -> str:
    return f"{x:.10g}"


def scale_widths(text: str, names, factor: float) -> str:
    """Deliberate test change: ``text`` with the W of each device in ``names`` multiplied
    by ``factor``.

    Only the number of the ``w=`` value changes (its unit suffix and the rest of
    each line are kept byte for byte). Unknown names raise NetlistError.
    """
    return scale_param(text, names, "w", factor)


def scale_lengths(text: str, names, factor: float) -> str:
    """Deliberate test change: ``text`` with the channel length L of each device in
    ``names`` multiplied by ``factor``."""
    return scale_param(text, names, "l", factor)


def scale_param(text: str, names, param: str, factor: float) -> str:
    """Deliberate test change: ``text`` with parameter ``param`` ("w" or "l") of each
    device in ``names`` scaled."""
    names = set(names)
    lines = text.split("\n")
    found: set[str] = set()
    current = None
    for i, line in enumerate(lines):
        s = line.strip()
        if not s:
            continue
        if not s.startswith("+"):
            w0 = s.split()[0]
            current = w0 if w0 in names else None
        if current is None:
            continue

        def repl(m: re.Match) -> str:
            if m.group(1).lower() != param:
                return m.group(0)
            num = _NUM.match(m.group(2))
            if not num:
                raise NetlistError(f"{current}: cannot scale {param}={m.group(2)}")
            found.add(current)
            return f"{m.group(1)}={_fmt(float(num.group(1)) * factor)}{num.group(2)}"

        lines[i] = _PARAM.sub(repl, line)
    missing = names - found
    if missing:
        raise NetlistError(f"no device {', '.join(sorted(missing))} with a {param}= in the subckt")
    return "\n".join(lines)


def scaled_subckt(kit, cell: str, names, factor: float) -> str:
    """Deliberate test change: the shipped subckt of ``cell`` with the W of devices
    ``names`` multiplied by ``factor``."""
    names = [getattr(n, "name", n) for n in names]
    return scale_widths(kit.subckt(cell), names, factor)
