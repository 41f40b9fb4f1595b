"""subset, merge and scale on a small kit-like library (tests/cases/liberty/cells.lib),
and their subcommands."""
from __future__ import annotations

import pytest

from bulty.cli import main
from bulty.liberty import LibertyError, parse, peer, read, render, write
from bulty.liberty.ops import corner_of, merge, scale, subset

from conftest import CASES

CELLS = CASES / "liberty" / "cells.lib"


def test_subset_keeps_the_whole_header_and_only_the_named_cells():
    lib = read(CELLS)
    sub = subset(lib, ["dff"])
    assert sub.name == "bulty_dff__tt_025C_1v80"
    assert [c.name for c in sub.cells()] == ["dff"]
    # header: every non-cell statement, verbatim and in order
    head = [c for c in lib.children if not (isinstance(c, type(lib.cell("dff"))) and c.type == "cell")]
    assert [c.render() for c in sub.children[:-1]] == [c.render() for c in head]
    text = render(sub)
    # the text is the original with the library name changed and the other cells cut out
    orig = render(lib)
    expect = orig.replace('library ("sky130_fd_sc_hd__tt_025C_1v80")', 'library ("bulty_dff__tt_025C_1v80")')
    for other in ("inv", "buf"):
        src = lib.cell(other).source
        i = expect.index(src)
        j = expect.rindex("}", 0, i) + 1     # its leading white space goes with it
        expect = expect[:j] + expect[i + len(src):]
    assert text == expect
    # the original model is untouched
    assert render(lib) == CELLS.read_text()


def test_subset_reads_in_liberty_parser_as_the_original_cell():
    lib = read(CELLS)
    sub = parse(render(subset(lib, ["inv", "buf"], "two")))
    from liberty.parser import parse_liberty
    theirs = parse_liberty(render(sub))
    assert peer.diff(sub, theirs) == []
    for c in ("inv", "buf"):
        assert peer.diff(lib.cell(c), theirs.get_group("cell", c)) == []


def test_subset_of_a_missing_cell_names_it():
    with pytest.raises(LibertyError, match="has no cell 'nand2'"):
        subset(read(CELLS), ["inv", "nand2"])


def _per_cell(tmp_path, text=None):
    lib = parse(text or CELLS.read_text(), str(CELLS))
    files = []
    for c in ("inv", "dff", "buf"):
        files.append(write(subset(lib, [c]), tmp_path / f"{c}__tt_025C_1v80.lib"))
    return files


def test_merge_concatenates_cells_under_the_first_header(tmp_path):
    files = _per_cell(tmp_path)
    m = merge([read(f) for f in files])
    assert m.name == "bulty__tt_025C_1v80"
    assert [c.name for c in m.cells()] == ["inv", "dff", "buf"]
    orig = read(CELLS)
    back = parse(render(m))
    for c in ("inv", "dff", "buf"):
        assert back.cell(c).render() == orig.cell(c).source
    # same statements as the original, but for the library name
    d = peer.diff(orig, back)
    assert len(d) == 1 and "group library(sky130_fd_sc_hd__tt_025C_1v80) != library(bulty__tt_025C_1v80)" in d[0]


def test_merge_refuses_a_duplicate_cell(tmp_path):
    files = _per_cell(tmp_path)
    with pytest.raises(LibertyError, match=r"cell 'dff' is in both .*dff__tt_025C_1v80.lib and .*dff__tt_025C_1v80.lib"):
        merge([read(f) for f in files + [files[1]]])


@pytest.mark.parametrize("old,new,attribute", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ('slew_upper_threshold_pct_rise : 80.000000000;', 'slew_upper_threshold_pct_rise : 90.0;',
     "slew_upper_threshold_pct_rise"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "ff");',
     "capacitive_load_unit"),
    ('variable_2 : "constrained_pin_transition";', 'variable_2 : "related_pin_transition";',
     r"lu_table_template\(vio_2_2_1\)/variable_2: \S+ has \"constrained_pin_transition\", \S+ has \"related"),
    ('voltage : 1.8000000000;', 'voltage : 1.6000000000;', r"operating_conditions\(tt_025C_1v80\)"),
])
def test_merge_refuses_headers_that_disagree_naming_the_attribute(tmp_path, old, new, attribute):
    a = _per_cell(tmp_path)[0]
    text = CELLS.read_text()
    assert old in text
    (tmp_path / "b").mkdir()
    b = _per_cell(tmp_path / "b", text.replace(old, new))[1]
    with pytest.raises(LibertyError, match=rf"headers disagree on [a-z_]*{attribute}"):
        merge([read(a), read(b)])


def test_merge_refuses_a_header_attribute_missing_from_one_file(tmp_path):
    a = _per_cell(tmp_path)[0]
    (tmp_path / "b").mkdir()
    b = _per_cell(tmp_path / "b", CELLS.read_text().replace('    time_unit : "1ns";\n', ""))[1]
    with pytest.raises(LibertyError, match=r"has time_unit but .*b/dff__tt_025C_1v80.lib has not"):
        merge([read(a), read(b)])


def test_merge_adds_a_template_only_a_later_file_has(tmp_path):
    text = CELLS.read_text()
    extra = '    lu_table_template ("extra") {\n        variable_1 : "input_net_transition";\n    }\n'
    (tmp_path / "b").mkdir()
    a = _per_cell(tmp_path)[0]
    b = _per_cell(tmp_path / "b", text.replace("    cell (\"inv\")", extra + "    cell (\"inv\")"))[1]
    m = parse(render(merge([read(a), read(b)])))
    assert [g.name for g in m.groups("lu_table_template")] == ["del_1_2_2", "vio_2_2_1", "extra"]


def test_scale_multiplies_only_the_chosen_tables():
    lib = read(CELLS)
    before = parse(render(lib))
    edited = scale(lib, 2.0, ["cell_rise"], cells=["inv", "dff"])
    assert len(edited) == 2
    after = parse(render(lib))
    for c, pin in (("inv", "Y"), ("dff", "Q")):
        t0 = before.cell(c).group("pin", pin).group("timing")
        t1 = after.cell(c).group("pin", pin).group("timing")
        assert t1.group("cell_rise").table() == [[2 * x for x in r] for r in t0.group("cell_rise").table()]
        assert t1.group("cell_rise").floats("index_1") == t0.group("cell_rise").floats("index_1")
    d = peer.diff(before, after)
    assert len(d) == 2 and all(x.split(": ")[0].endswith("/cell_rise(del_1_2_2)/values") for x in d), d


def test_scale_filters_by_timing_type_and_pin():
    lib = read(CELLS)
    before = parse(render(lib))
    edited = scale(lib, 1.5, timing_types=["hold_rising"])
    assert len(edited) == 1
    d = peer.diff(before, parse(render(lib)))
    assert len(d) == 1 and "pin(D)/timing()[1]/rise_constraint(vio_2_2_1)/values" in d[0]
    rows = lib.cell("dff").group("pin", "D").groups("timing")[1].group("rise_constraint").table()
    assert [x for r in rows for x in r] == pytest.approx([-0.15, -0.3, -0.45, -0.6])
    assert scale(read(CELLS), 2.0, pins=["Y"]) and len(scale(read(CELLS), 2.0, pins=["Y"])) == 3
    assert scale(read(CELLS), 2.0, pins=["nope"]) == []


def test_corner_of():
    lib = read(CELLS)
    assert corner_of(lib) == "tt_025C_1v80"
    lib.remove("default_operating_conditions")
    assert corner_of(lib, "x/sky130_fd_sc_hd__ss_n40C_1v60.lib.gz") == "ss_n40C_1v60"


def test_cli_subset_merge_scale(tmp_path, capsys):
    assert main(["subset", "--cells", "inv", "dff", "--out-dir", str(tmp_path / "p"), str(CELLS)]) == 0
    files = sorted((tmp_path / "p").iterdir())
    assert [f.name for f in files] == ["dff__tt_025C_1v80.lib", "inv__tt_025C_1v80.lib"]
    assert read(files[0]).name == "bulty_dff__tt_025C_1v80"
    out = tmp_path / "m.lib"
    assert main(["merge", "--out", str(out), *map(str, files)]) == 0
    assert [c.name for c in read(out).cells()] == ["dff", "inv"]
    sc = tmp_path / "s.lib"
    assert main(["scale", "--factor", "2", "--kinds", "fall_constraint", "--pins", "D",
                 "--out", str(sc), str(out)]) == 0
    assert "1 tables scaled by 2.0" in capsys.readouterr().out
    assert read(sc).cell("dff").group("pin", "D").group("timing").group("fall_constraint").table() == \
        [[1.0, 1.2], [1.4, 1.6]]


def test_cli_errors_print_bulty_message(tmp_path, capsys):
    assert main(["subset", "--cells", "nand2", "--out-dir", str(tmp_path), str(CELLS)]) == 2
    assert "bulty: " in capsys.readouterr().err
    assert main(["scale", "--factor", "2", "--pins", "nope", "--out", str(tmp_path / "x.lib"), str(CELLS)]) == 2
    assert capsys.readouterr().err.startswith("bulty: scale: no table of cell_rise")
    assert main(["subset", "--cells", "inv", "--out-dir", str(tmp_path), str(CELLS), str(CELLS)]) == 2
    assert "same corner 'tt_025C_1v80'" in capsys.readouterr().err
