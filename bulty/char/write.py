"""Writing a characterised cell as Liberty.

The header (units, thresholds, derate, operating conditions, templates) is
the shipped library's header, read as lctime reads its template Liberty,
less the kit's own data tables (driver waveforms, wire loads); the
library is renamed ``bulty_<cell>__<corner>`` so that OpenSTA can read several
such files together. The cell group is built node by node from the project's
cell description (bulty.char.cells) and the measured tables: nothing of the
shipped cell group is copied. Area is the LEF footprint.
"""
from __future__ import annotations

import math
import os
from pathlib import Path
from typing import Iterable

from bulty.char.characterise import CellResult
from bulty.char.procedures import Table
from bulty.char.reference import Reference
from bulty.fsutil import write_atomic
from bulty.errors import BultyError
from bulty.liberty.model import Attr, ComplexAttr, Group, Library, format_floats, quote, table_args, unquote

FMT = "%.10f"
# table values (times) to 0.1 ps, a tenth of the bisections' 1 ps and a twentieth of the 2 ps
# floor of the delay tolerance (4 decimals of ns): the kit's 10 decimals would make a
# flip-flop's grown constraint tables overflow the 50 KB a file may have
VALUE_RESOLUTION = 1e-13      # s


def values_format(time_unit: float) -> str:
    """``%.Nf`` with N decimals of the library's time unit down to VALUE_RESOLUTION."""
    return f"%.{max(0, round(math.log10(time_unit / VALUE_RESOLUTION)))}f"


def library_name(cell: str, corner: str) -> str:
    return f"bulty_{cell}__{corner}"


def _num(x: float) -> str:
    return FMT % x


def _table(t: Table, fmt: str) -> Group:
    kids = [ComplexAttr("index_1", [format_floats(t.grid.index_1, FMT)])]
    if t.grid.index_2:
        kids.append(ComplexAttr("index_2", [format_floats(t.grid.index_2, FMT)]))
    kids.append(ComplexAttr("values", table_args(t.values.tolist(), fmt)))
    return Group(t.name, [quote(t.grid.template)], children=kids)


_PG = {"primary_ground": ("VGND", "VNB"), "primary_power": ("VPWR", "VPB"),
       "pwell": ("VNB", None), "nwell": ("VPB", None)}


def dropped_arcs(spec, leave_out: Iterable[str]) -> set[str]:
    """The arcs (timing groups) a library leaves out with the classes ``leave_out``: every
    arc one of whose classes is left out, and a latch's transparent D->Q arcs with its
    enable arc: OpenSTA times D->Q through the open latch only from the enable's arc
    ("no latch enable found"), so without it D->Q would time nothing right."""
    from bulty.char.reference import tables_of
    from bulty.char.vskit import arc_class
    out = set(leave_out)
    dropped = {a.name for a in spec.arcs if out & {arc_class(a, t) for t in tables_of(a)}}
    if spec.latch and any(a.name in dropped for a in spec.arcs if a.timing_type in ("rising_edge", "falling_edge")):
        dropped |= {a.name for a in spec.arcs if a.timing_type == "combinational"}
    return dropped


def cell_group(res: CellResult, area: float, leave_out: Iterable[str] = ()) -> Group:
    """The cell, less the arc classes named in ``leave_out`` (bulty.char.vskit's names: a
    model that misses the kit's tables is not written). A delay or transition class takes
    its whole timing group with it (a timing group without its delay or its slew times
    nothing right; :func:`dropped_arcs`); ``pin capacitance`` the input pins'
    capacitances; ``leakage`` the leakage_power groups and cell_leakage_power."""
    from bulty.char.vskit import LEAKAGE, PIN_CAP
    out = set(leave_out)
    spec = res.spec
    dropped = dropped_arcs(spec, out)
    cell = Group("cell", [quote(spec.name)])
    cg = spec.clock_gate
    if cg:
        cell.add(Attr("clock_gating_integrated_cell", quote(cg["type"])))
    cell.add(Attr("area", _num(area)))
    if res.leakage and LEAKAGE not in out:
        cell.add(Attr("cell_leakage_power", _num(res.leakage["cell_leakage_power"])))
        for w, v in res.leakage["leakage"].items():
            cell.add(Group("leakage_power", [], children=[Attr("value", _num(v)), Attr("when", quote(w))]))
    if spec.latch:
        names = spec.latch["names"]
        cell.add(Group("latch", [quote(names[0]), quote(names[1])], children=[
            Attr("data_in", quote(spec.latch["data_in"])),
            Attr("enable", quote(spec.latch["enable"]))]))
    if spec.ff:
        cell.add(_ff(spec.ff))
    for name, pg_type in spec.pg_pins:
        g = Group("pg_pin", [quote(name)], children=[Attr("pg_type", quote(pg_type)),
                                                      Attr("voltage_name", quote(name))])
        if pg_type in ("pwell", "nwell"):
            g.add(Attr("physical_connection", quote("device_layer")))
        elif _PG[pg_type][1]:
            g.add(Attr("related_bias_pin", quote(_PG[pg_type][1])))
        cell.add(g)
    # timing groups belong to the pin named by the arc
    for p in spec.pins:
        pin = Group("pin", [quote(p.name)], children=[Attr("direction", quote(p.direction))])
        pin.add(Attr("related_power_pin", quote("VPWR")))
        pin.add(Attr("related_ground_pin", quote("VGND")))
        role = _gate_role(spec, p.name)
        if role:
            pin.add(Attr(role, quote("true")))
        if p.direction == "input":
            pin.add(Attr("clock", quote("true" if p.clock else "false")))
            if PIN_CAP not in out:
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    pin.add(Attr(k, _num(res.pin_caps[p.name][k])))
            if p.nextstate_type:
                pin.add(Attr("nextstate_type", quote(p.nextstate_type)))
        else:
            if cg and p.name == cg["out"]:
                # GCLK is the clock ANDed with the latch's internal node (the statetable's)
                clk, shuts_to = spec.clock_edge()
                pin.add(Attr("state_function", quote(f"{clk if shuts_to else '!' + clk}&{cg['state']}")))
            else:
                pin.add(Attr("function", quote(p.function)))
            grids = [t.grid for tabs in res.tables.values() for t in tabs if t.name == "cell_rise"]
            # design limits: the range the tables were measured over
            pin.add(Attr("max_capacitance", _num(max(max(g.index_2) for g in grids))))
            pin.add(Attr("max_transition", _num(max(max(g.index_1) for g in grids))))
        for arc in spec.arcs:
            if arc.pin != p.name or arc.name in dropped:
                continue
            t = Group("timing", [], children=[Attr("related_pin", quote(arc.related_pin))])
            if arc.timing_type == "min_pulse_width":
                t.add(Attr("related_output_pin", quote(spec.output)))
            t.add(Attr("timing_type", quote(arc.timing_type)))
            if arc.timing_sense:
                t.add(Attr("timing_sense", quote(arc.timing_sense)))
            for tab in res.tables[arc.name]:
                t.add(_table(tab, values_format(res.header.time_unit)))
            pin.add(t)
        cell.add(pin)
    if cg:
        # the enable latch's node, and the statetable that says how it follows the enable
        cell.add(Group("pin", [quote(cg["state"])], children=[
            Attr("direction", quote("internal")), Attr("internal_node", quote(cg["state"])),
            Attr("related_power_pin", quote("VPWR")), Attr("related_ground_pin", quote("VGND"))]))
        ins, node, table = spec.statetable()
        cell.add(Group("statetable", [quote(ins), quote(node)], children=[Attr("table", quote(table))]))
    if spec.test_cell:
        cell.add(_test_cell(spec))
    return cell


def _gate_role(spec, pin: str) -> str | None:
    """A clock gate pin's Liberty role attribute (clock_gate_clock_pin, ...), else None."""
    cg = spec.clock_gate
    if not cg:
        return None
    return {cg["clock"]: "clock_gate_clock_pin", cg["enable"]: "clock_gate_enable_pin",
            cg.get("test"): "clock_gate_test_pin", cg["out"]: "clock_gate_out_pin"}.get(pin)


def _ff(ff: dict) -> Group:
    names = ff["names"]
    return Group("ff", [quote(names[0]), quote(names[1])], children=[
        Attr("clocked_on", quote(ff["clocked_on"])), Attr("next_state", quote(ff["next_state"]))])


def _test_cell(spec) -> Group:
    """A scan cell's non-scan view, as DFT tools read it: its own ff group (the data
    path alone) and every pin, the scan pins named by ``signal_type``."""
    g = Group("test_cell", [], children=[_ff(spec.test_cell["ff"])])
    for p in spec.pins:
        pin = Group("pin", [quote(p.name)], children=[Attr("direction", quote(p.direction))])
        if p.function:
            pin.add(Attr("function", quote(p.function)))
        if p.signal_type:
            pin.add(Attr("signal_type", quote(p.signal_type)))
        g.add(pin)
    return g


# header statements that carry the kit's own data (tables), not units or
# conventions: never copied into a written library
KIT_DATA_GROUPS = ("cell", "normalized_driver_waveform", "wire_load", "wire_load_selection")
KIT_DATA_ATTRS = ("default_wire_load", "default_wire_load_mode", "default_wire_load_selection")


def _header_statement(n) -> bool:
    if isinstance(n, Group):
        return n.type not in KIT_DATA_GROUPS
    return getattr(n, "name", None) not in KIT_DATA_ATTRS


def library(res: CellResult, ref: Reference, area: float, leave_out: Iterable[str] = ()) -> Library:
    """The shipped header (renamed, without the kit's data tables) with the one characterised
    cell, less the classes in ``leave_out`` (:func:`cell_group`); its ``comment`` names the
    netlist the cell was characterised on."""
    lib = Library(library_name(res.spec.name, res.corner),
                  children=[n.clone() for n in ref.lib if _header_statement(n)])
    # templates of refined grids: the header template's variables; as in the kit's
    # templates, the points are placeholders (1, 2, ...): every table names its own. Only
    # the tables written: a class left out takes its templates with it
    have = {unquote(g.args[0]) for g in lib.groups("lu_table_template")}
    last = max(i for i, n in enumerate(lib.children)
               if isinstance(n, Group) and n.type == "lu_table_template")
    dropped = dropped_arcs(res.spec, leave_out)
    for arc, tabs in res.tables.items():
        if arc in dropped:
            continue
        for t in tabs:
            g = t.grid
            if g.template in have:
                continue
            base = lib.group("lu_table_template", g.base) if g.base else None
            if base is None:
                raise BultyError(f"{ref.path}: no lu_table_template {g.base!r} for {g.template}")
            new = Group("lu_table_template", [quote(g.template)], children=[
                n.clone() for n in base if getattr(n, "name", "").startswith("variable_")])
            new.add(ComplexAttr("index_1", [quote(", ".join(str(k + 1) for k in range(len(g.index_1))))]))
            if g.index_2:
                new.add(ComplexAttr("index_2", [quote(", ".join(str(k + 1) for k in range(len(g.index_2))))]))
            last += 1
            lib.add(new, last)
            have.add(g.template)
    lib.add(cell_group(res, area, leave_out))
    comment = f"bulty: {res.spec.name} at {res.corner}, ngspice on {res.netlist}"
    if lib.value("comment") is None:
        lib.add(Attr("comment", quote(comment)), 0)
    else:
        lib.set("comment", quote(comment))
    return lib


def write_liberty(res: CellResult, ref: Reference, area: float, out: str | os.PathLike,
                  leave_out: Iterable[str] = ()) -> Path:
    text = library(res, ref, area, leave_out).render()
    return write_atomic(out, text)
