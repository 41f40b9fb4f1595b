"""The Liberty model's edit and build API: an edited node is re-rendered alone,
with its siblings' indentation, everything else kept byte for byte; groups
built from scratch render cleanly and read back the same."""
from __future__ import annotations

import numpy as np
import pytest

from bulty.liberty import (Attr, ComplexAttr, Define, Group, LibertyError, Library, parse, peer,
                           quote, read, render, table_args, unquote)

from conftest import CASES

CELLS = CASES / "liberty" / "cells.lib"


def changed_lines(a: str, b: str) -> list[tuple[str, str]]:
    la, lb = a.splitlines(), b.splitlines()
    assert len(la) == len(lb), "line count changed"
    return [(x, y) for x, y in zip(la, lb) if x != y]


def test_edited_attribute_is_rerendered_alone():
    lib = read(CELLS)
    before = render(lib)
    t = lib.cell("dff").group("pin", "D").groups("timing")[1]
    t.attr("related_pin").value = quote("D")
    assert changed_lines(before, render(lib)) == [
        ('                related_pin : "CLK";', '                related_pin : "D";')]


def test_edit_keeps_other_statement_styles_verbatim():
    """Odd spacing, comments and a missing ';' elsewhere are not normalised by an edit."""
    text = (CASES / "liberty" / "quoting.lib").read_text()
    lib = parse(text)
    lib.cell("A").set("area", "3")
    assert changed_lines(text, render(lib)) == [("        area:2;", "        area : 3;")]


def test_edited_table_keeps_the_kit_layout():
    lib = read(CELLS)
    before = render(lib)
    tab = lib.cell("inv").group("pin", "Y").group("timing").group("cell_rise")
    rows = tab.table("values")
    rows[1][0] = 0.25
    tab.set_table("values", rows)
    assert changed_lines(before, render(lib)) == [
        ('                        "0.1500000000, 0.7000000000");',
         '                        "0.2500000000, 0.7000000000");')]
    assert tab.table() == [[0.03, 0.5], [0.25, 0.7]]


def test_added_group_takes_its_siblings_indentation():
    lib = read(CELLS)
    before = render(lib)
    pin = lib.cell("dff").group("pin", "D")
    new = Group("timing", [], children=[
        Attr("related_pin", quote("CLK")),
        Attr("timing_type", quote("hold_falling")),
        Group("rise_constraint", [quote("vio_2_2_1")], children=[
            ComplexAttr("index_1", table_args([0.01, 1.5])),
            ComplexAttr("values", table_args([[1, 2], [3, 4]])),
        ]),
    ])
    pin.add(new)
    after = render(lib)
    expected_block = (
        '\n            timing () {\n'
        '                related_pin : "CLK";\n'
        '                timing_type : "hold_falling";\n'
        '                rise_constraint ("vio_2_2_1") {\n'
        '                    index_1("0.0100000000, 1.5000000000");\n'
        '                    values("1.0000000000, 2.0000000000", \\\n'
        '                        "3.0000000000, 4.0000000000");\n'
        '                }\n'
        '            }')
    # the text is the old text with exactly this block inserted before pin D's '}'
    i = after.index(expected_block)
    assert after[:i] + after[i + len(expected_block):] == before
    assert peer.diff(parse(after).cell("dff").group("pin", "D").groups("timing")[2], new) == []


def test_removed_child_leaves_the_rest_verbatim():
    lib = read(CELLS)
    before = render(lib)
    pin = lib.cell("dff").group("pin", "D")
    hold = pin.groups("timing")[1]
    pin.remove(hold)
    after = render(lib)
    start = before.index(hold.source)
    # the removed group and the white space before it are gone, nothing else
    lead_start = before.rindex("}", 0, start) + 1
    assert after == before[:lead_start] + before[start + len(hold.source):]
    assert len(parse(after).cell("dff").group("pin", "D").groups("timing")) == 1


def test_remove_by_name_and_missing_child():
    lib = read(CELLS)
    cell = lib.cell("buf")
    assert cell.remove("area").name == "area"
    assert cell.attr("area") is None
    with pytest.raises(LibertyError, match="no child 'area'"):
        cell.remove("area")


def test_library_rename_rerenders_only_its_head():
    lib = read(CELLS)
    before = render(lib)
    lib.rename("other")
    assert changed_lines(before, render(lib)) == [
        ('library ("sky130_fd_sc_hd__tt_025C_1v80") {', 'library ("other") {')]


def test_group_built_from_scratch_renders_like_the_kit():
    cell = Group("cell", [quote("x")], children=[
        Attr("area", "1.0"),
        Group("leakage_power", [], children=[Attr("value", "0.5")]),
        Group("pin", [quote("A")], children=[Attr("direction", quote("input"))]),
    ])
    assert cell.render("    ") == (
        '    cell ("x") {\n'
        '        area : 1.0;\n'
        '        leakage_power () {\n'
        '            value : 0.5;\n'
        '        }\n'
        '        pin ("A") {\n'
        '            direction : "input";\n'
        '        }\n'
        '    }')
    lib = Library("scratch", children=[Define("my_attr", "cell", "float"), Attr("time_unit", quote("1ns")), cell])
    text = render(lib)
    assert text.startswith('library ("scratch") {\n    define(my_attr,cell,float);\n') and text.endswith("}\n")
    back = parse(text)
    assert peer.diff(back, lib) == []
    assert render(back) == text


def test_scratch_library_reads_the_same_in_liberty_parser():
    from liberty.parser import parse_liberty
    lib = Library("s", children=[Group("cell", [quote("c")], children=[
        Group("pin", [quote("Y")], children=[Group("timing", [], children=[
            Attr("related_pin", quote("A")),
            Group("cell_rise", [quote("t")], children=[
                ComplexAttr("values", table_args(np.array([[0.1, 0.2], [0.3, 0.4]])))])])])])])
    assert peer.diff(lib, parse_liberty(render(lib))) == []


def test_find_api():
    lib = read(CELLS)
    assert [c.name for c in lib.cells()] == ["inv", "dff", "buf"]
    dff = lib.cell("dff")
    assert [p.name for p in dff.groups("pin")] == ["CLK", "D", "Q"]
    assert dff.group("pin", "Q").value("function") == "IQ"
    assert dff.group("ff").args == ['"IQ"', '"IQ_N"']
    assert dff.group("pin", "nope") is None
    assert dff.value("nope", "dflt") == "dflt"
    ts = dff.group("pin", "D").groups("timing")
    assert [t.value("timing_type") for t in ts] == ["setup_rising", "hold_rising"]
    assert [n.path() for n in ts[1].walk()][:2] == [
        "library(sky130_fd_sc_hd__tt_025C_1v80)/cell(dff)/pin(D)/timing()",
        "library(sky130_fd_sc_hd__tt_025C_1v80)/cell(dff)/pin(D)/timing()/related_pin"]
    assert ts[0].line == 73
    assert lib.path() == "library(sky130_fd_sc_hd__tt_025C_1v80)" and lib.filename == str(CELLS)
    with pytest.raises(LibertyError, match=r"cells.lib: library 'sky130_fd_sc_hd__tt_025C_1v80' has no cell 'nand'"):
        lib.cell("nand")


def test_set_adds_a_missing_attribute_and_refuses_complex():
    lib = read(CELLS)
    buf = lib.cell("buf")
    a = buf.set("dont_use", "true")
    assert buf.children[-1] is a and buf.value("dont_use") == "true"
    with pytest.raises(LibertyError, match="complex attribute"):
        lib.set("capacitive_load_unit", "1")
    text = render(lib)
    assert '        }\n        dont_use : true;\n    }\n}' in text


def test_a_node_cannot_have_two_parents():
    lib = read(CELLS)
    pin = lib.cell("dff").group("pin", "D")
    with pytest.raises(ValueError, match="already has a parent"):
        lib.cell("buf").add(pin)
    lib.cell("buf").add(pin.clone())
    assert len(lib.cell("buf").groups("pin")) == 3 and len(lib.cell("dff").groups("pin")) == 3


def test_clone_is_independent_and_verbatim():
    lib = read(CELLS)
    c = lib.cell("inv").clone()
    assert c.render() == lib.cell("inv").source
    c.set("area", "9")
    assert lib.cell("inv").value("area") == "3.7536000000"


def test_value_helpers():
    assert quote('a"b') == '"a\\"b"' and unquote('"a\\"b"') == 'a"b'
    assert unquote("1.5") == "1.5"
    assert table_args([0.1, 2]) == ['"0.1000000000, 2.0000000000"']
    assert table_args([[1], [2]], "%.3f") == ['"1.000"', '"2.000"']
    ca = ComplexAttr("values", ['"1, 2"', '"3, 4"'])
    assert ca.rows() == [[1, 2], [3, 4]] and ca.floats() == [1, 2, 3, 4]
