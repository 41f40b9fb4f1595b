"""The Liberty reader on small made-up cases (tests/cases/liberty/):
each syntax feature parses to the right values, writes back byte for byte,
and reads the same in liberty-parser; broken files name file, line, column."""
from __future__ import annotations

import gzip

import pytest

from bulty.cli import main
from bulty.errors import LibertySyntaxError
from bulty.liberty import Define, Group, parse, peer, read, render, write
from bulty.liberty.builder import Builder
from bulty.liberty.parser import lark_parser, read_text

from conftest import CASES

LIB_CASES = CASES / "liberty"
GOOD = ["comments", "continuation", "define", "expressions", "quoting", "noargs", "crlf", "cells"]


@pytest.mark.parametrize("case", GOOD)
def test_case_writes_back_byte_for_byte(case):
    path = LIB_CASES / f"{case}.lib"
    lib = read(path)
    assert render(lib).encode("utf-8", "surrogateescape") == path.read_bytes()


@pytest.mark.parametrize("case", GOOD)
def test_case_reads_the_same_in_liberty_parser(case):
    path = LIB_CASES / f"{case}.lib"
    assert peer.diff(read(path), peer.read_peer(path)) == []


def test_peer_diff_sees_a_changed_value():
    """The structural comparison used above is not vacuous: one changed value shows."""
    text = (LIB_CASES / "cells.lib").read_text()
    other = text.replace('area : 20.0;', 'area : 21.0;')
    d = peer.diff(parse(text), parse(other))
    assert len(d) == 1 and d[0].endswith("cell(dff)/area: ('n', 20.0) != ('n', 21.0)"), d


def test_comments_are_ignored_and_kept():
    lib = read(LIB_CASES / "comments.lib")
    assert lib.name == "comments"
    assert [c.name for c in lib.attrs()] == ["time_unit", "voltage_unit", "capacitive_load_unit"]
    assert lib.value("time_unit") == "1ns"
    assert lib.attr("capacitive_load_unit").values == ["1", "pf"]
    assert lib.cell("A").attr("area").value == "1.5"
    assert lib.prefix.startswith("/* A file comment") and lib.suffix == "\n/* trailing comment */\n"


def test_line_continuations_inside_and_between_strings():
    lib = read(LIB_CASES / "continuation.lib")
    tab = lib.cell("A").group("pin", "Y").group("timing").group("cell_rise")
    assert tab.floats("index_1") == [0.01, 0.5]
    assert tab.table("values") == [[0.1, 0.2], [0.3, 0.4]]
    assert tab.attr("values").values == ['"0.1, 0.2"', '"0.3, 0.4"']


def test_define_statements():
    lib = read(LIB_CASES / "define.lib")
    ds = lib.defines()
    assert all(isinstance(d, Define) for d in ds)
    assert [(d.attribute_name, d.group_name, d.attribute_type) for d in ds] == [
        ("def_sim_opt", "library", "string"), ("my_float", "cell", "float"), ("sim_opt", "timing", "string")]
    assert lib.cell("A").value("my_float") == "2.5"


def test_define_with_wrong_arity_is_an_error():
    with pytest.raises(LibertySyntaxError, match=r"^x.lib:2:5: define needs 3 arguments"):
        parse('library (a) {\n    define(a, b);\n}\n', "x.lib")


def test_expressions_keep_their_text():
    lib = read(LIB_CASES / "expressions.lib")
    assert lib.attr("nom_voltage").value == "1.8 * 0.5"
    iv = lib.group("input_voltage", "cmos")
    assert [a.value for a in iv.attrs()] == ["0.3 * VDD", "VDD*0.7", "-0.3", "VDD + 0.3"]
    ov = lib.group("output_voltage")
    assert ov.attr("voh").value == "(VDD - 0.1) / 2"
    assert ov.attr("vomin").value == "- 0.3"
    assert lib.attr("voltage_map").values == ["VDD", "1.8"]


def test_quoted_unquoted_and_missing_semicolons():
    lib = read(LIB_CASES / "quoting.lib")
    assert lib.attr("delay_model").value == "table_lookup"
    assert lib.attr("time_unit").value == "1ns"
    assert lib.attr("leakage_power_unit").value == '"1nW"' and lib.value("leakage_power_unit") == "1nW"
    assert lib.value("default_wire_load_mode") == "top"        # no ';'
    assert lib.value("revision") == "1.0"                       # no ';'
    assert lib.attr("capacitive_load_unit").values == ["1.0000000000", '"pf"']   # no ';'
    cell = lib.cell("A")
    assert cell.value("area") == "2" and cell.value("dont_use") == "true"
    bus = cell.group("bus", "D")
    assert [p.name for p in bus.groups("pin")] == ["D[3:0]", "D[1]"]
    assert cell.group("pin", "Y").value("function") == "(A&B) | !C"
    assert cell.group("pin", "Z").args == ["Z"] and cell.group("pin", "Z").value("direction") == "output"


def test_groups_with_no_arguments():
    lib = read(LIB_CASES / "noargs.lib")
    cell = lib.cell("A")
    lps = cell.groups("leakage_power")
    assert len(lps) == 2 and all(g.args == [] and g.name is None for g in lps)
    assert [g.value("value") for g in lps] == ["0.0085", "0.0071"]
    assert cell.group("pin", "Y").group("timing").value("related_pin") == "A"
    empty = cell.group("test_cell")
    assert isinstance(empty, Group) and empty.children == []


def test_crlf_line_ends_are_kept():
    data = (LIB_CASES / "crlf.lib").read_bytes()
    assert b"\r\n" in data
    lib = read(LIB_CASES / "crlf.lib")
    assert lib.attr("values").values == ['"1, 2"', '"3, 4"']
    assert render(lib).encode() == data


@pytest.mark.parametrize("case,line,col,what", [
    ("broken_brace", 8, 1, "unexpected end of file"),
    ("broken_token", 9, 1, "unexpected RBRACE '}'"),
    ("broken_char", 4, 20, "unexpected character '@'"),
    ("broken_string", 4, 24, "unexpected character '\"'"),
])
def test_broken_file_names_file_line_and_column(case, line, col, what):
    path = LIB_CASES / f"{case}.lib"
    with pytest.raises(LibertySyntaxError) as e:
        read(path)
    msg = str(e.value)
    assert msg.startswith(f"{path}:{line}:{col}: Liberty syntax error: {what}"), msg


def test_broken_file_on_the_command_line_prints_bulty_message(tmp_path, capsys):
    path = LIB_CASES / "broken_char.lib"
    assert main(["roundtrip", "--out-dir", str(tmp_path), str(path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"bulty: {path}:4:20: Liberty syntax error"), err


def test_a_file_without_library_or_with_two_is_an_error():
    with pytest.raises(LibertySyntaxError, match=r"^y.lib:1:1: no library group"):
        parse("/* nothing */\n", "y.lib")
    with pytest.raises(LibertySyntaxError, match=r"^y.lib:2:1: a second library 'b'"):
        parse("library (a) { }\nlibrary (b) { }\n", "y.lib")


def test_gzip_input_is_read_transparently(tmp_path):
    src = LIB_CASES / "cells.lib"
    gz = tmp_path / "cells.lib.gz"
    gz.write_bytes(gzip.compress(src.read_bytes()))
    lib = read(gz)
    assert [c.name for c in lib.cells()] == ["inv", "dff", "buf"]
    assert render(lib).encode() == src.read_bytes()
    # and a .gz name is written gzipped
    out = write(lib, tmp_path / "out.lib.gz")
    assert out.read_bytes()[:2] == b"\x1f\x8b"
    assert read_text(out).encode() == src.read_bytes()


def test_builder_on_a_lark_parse_tree_gives_the_same_model():
    """The builder runs inline for speed; on an ordinary lark tree it builds the same."""
    text = (LIB_CASES / "quoting.lib").read_text()
    tree = lark_parser().parse(text)
    lib = Builder(text, "quoting.lib").transform(tree)
    assert render(lib) == text
    assert peer.diff(lib, parse(text)) == []


def test_cli_roundtrip_reports_identical(tmp_path, capsys):
    files = [str(LIB_CASES / f"{c}.lib") for c in ("comments", "crlf")]
    gz = tmp_path / "in" / "quoting.lib.gz"
    gz.parent.mkdir()
    gz.write_bytes(gzip.compress((LIB_CASES / "quoting.lib").read_bytes()))
    assert main(["roundtrip", "--out-dir", str(tmp_path / "out"), *files, str(gz)]) == 0
    out = capsys.readouterr().out
    assert out.count(": identical") == 3, out
    for c in ("comments", "crlf", "quoting"):
        assert (tmp_path / "out" / f"{c}.lib").read_bytes() == (LIB_CASES / f"{c}.lib").read_bytes()
