"""The Liberty layer on the kit's own files: all 18 sky130_fd_sc_hd corners
(13 MB each, two ccsnoise files of ~70 MB), read in place under $PDK_ROOT.

Per corner: bulty reads the file, writes it back byte for byte, reads the
written file to the same tree, and liberty-parser (an independent reader)
reads the written file to a tree structurally equal to bulty's, all cells
included. An edit shows in liberty-parser's tree exactly where it was made.
Per-cell subsets of the 8 sequential cells (two corners) are small, and
OpenSTA reads them, and their merge, without an error or a warning.

Timings are written to build/test/liberty/timing-<corner>.txt.
"""
from __future__ import annotations

import os
import subprocess
import time
from functools import lru_cache
from pathlib import Path

import pytest

from bulty import gates
from bulty.cli import main
from bulty.liberty import parse, peer, read
from bulty.liberty.parser import read_text
from bulty.liberty.writer import write

from conftest import BUILD

# the ccsnoise (~70 MB) corners first, so that -n 2 does not end on one of them
CORNERS = [
    "ff_n40C_1v95_ccsnoise", "ss_n40C_1v60_ccsnoise",
    "ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
    "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
    "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80",
]
SEQUENTIAL = ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__sdlclkp_4", "sky130_fd_sc_hd__dlxtp_1",
              "sky130_fd_sc_hd__dlxtn_2", "sky130_fd_sc_hd__dlrtp_1", "sky130_fd_sc_hd__sdfxtp_1",
              "sky130_fd_sc_hd__sdfrtp_2", "sky130_fd_sc_hd__sedfxtp_1"]
SUBSET_CORNERS = ["tt_025C_1v80", "ss_n40C_1v40"]
OUT = BUILD / "liberty"


def test_kit_has_the_18_corners(kit):
    assert kit.corners() == sorted(CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_roundtrip_and_liberty_parser_agree(kit, corner, tmp_path):
    src = kit.liberty(corner)
    t0 = time.perf_counter()
    lib = read(src)
    t1 = time.perf_counter()
    out = write(lib, tmp_path / src.name)
    t2 = time.perf_counter()
    assert out.read_bytes() == src.read_bytes(), f"{src}: not written back byte for byte"
    again = read(out)
    t3 = time.perf_counter()
    assert len(again.cells()) == len(lib.cells()) > 400
    assert peer.diff(lib, again) == []
    t4 = time.perf_counter()
    theirs = peer.read_peer(out)          # the rewrite; byte-identical to the original
    t5 = time.perf_counter()
    assert peer.diff(lib, theirs) == []
    t6 = time.perf_counter()
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"timing-{corner}.txt").write_text(
        f"{corner} {src.stat().st_size / 1e6:.1f} MB: bulty parse {t1 - t0:.1f} s, write {t2 - t1:.2f} s, "
        f"re-parse {t3 - t2:.1f} s, liberty-parser {t5 - t4:.1f} s, tree comparison {t6 - t5:.1f} s\n")


def test_an_edit_in_a_whole_corner_shows_exactly_where_it_was_made(kit, tmp_path):
    src = kit.liberty("tt_025C_1v80")
    text = read_text(src)
    lib = parse(text, str(src))
    t = lib.cell("sky130_fd_sc_hd__dlxtp_1").group("pin", "D").groups("timing")[1]
    tab = t.group("rise_constraint")
    rows = tab.table()
    rows[2][1] = 0.5
    tab.set_table("values", rows)
    lib.cell("sky130_fd_sc_hd__dlxtn_2").set("area", "99.0")
    out = write(lib, tmp_path / "edited.lib")
    new = out.read_text()
    changed = [(a, b) for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
    assert len(text.splitlines()) == len(new.splitlines())
    assert changed == [          # dlxtn_2 comes before dlxtp_1 in the file
        ("        area : 16.265600000;", "        area : 99.0;"),
        ('                        "0.0030091000, -0.0842630000, -0.1164082000");',
         '                        "0.0030091000, 0.5000000000, -0.1164082000");'),
    ]
    d = peer.diff(peer.read_peer(src), peer.read_peer(out))
    base = "library(sky130_fd_sc_hd__tt_025C_1v80)/cell("
    assert [x.split(": ")[0] for x in d] == [
        base + "sky130_fd_sc_hd__dlxtn_2)/area",
        base + "sky130_fd_sc_hd__dlxtp_1)/pin(D)/timing()[1]/rise_constraint(vio_3_3_1)/values",
    ], d
    assert "('n', 16.2656) != ('n', 99.0)" in d[0]


@lru_cache(maxsize=None)
def _subsets(corner: str) -> tuple[Path, ...]:
    """bulty subset of the 8 sequential cells at ``corner`` (once per test process)."""
    from bulty import kit as kitmod
    src = kitmod.load().liberty(corner)
    out_dir = OUT / "subset" / corner
    assert main(["subset", "--cells", *SEQUENTIAL, "--out-dir", str(out_dir), str(src)]) == 0
    return tuple(out_dir / f"{c}__{corner}.lib" for c in SEQUENTIAL)


@pytest.mark.xdist_group("subset")
@pytest.mark.parametrize("corner", SUBSET_CORNERS)
def test_subset_files_are_small_whole_header_and_the_cell(kit, corner):
    files = _subsets(corner)
    orig = read(kit.liberty(corner))
    head = [c.render() for c in orig.children if not (getattr(c, "type", "") == "cell")]
    for cell, f in zip(SEQUENTIAL, files):
        assert gates.file_size_ok(f), f"{f}: {f.stat().st_size} bytes, limit {gates.LIB_SIZE_LIMIT}"
        sub = read(f)
        assert sub.name == f"bulty_{cell}__{corner}"
        assert [c.name for c in sub.cells()] == [cell]
        assert [c.render() for c in sub.children[:-1]] == head      # header whole, verbatim
        assert sub.cell(cell).render() == orig.cell(cell).source
        theirs = peer.read_peer(f)
        assert peer.diff(orig.cell(cell), theirs.get_group("cell", cell)) == []
        d = peer.diff(orig, theirs)     # differs from the whole library only by name (and the other cells)
        assert d and "group library(" in d[0] and len(d) == 1, d[:3]


def run_sta(tmp_path: Path, files, extra: str = "") -> str:
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {f}\n" for f in files) + extra +
                      "foreach lib [get_libs *] {\n"
                      "  foreach c [get_lib_cells [get_name $lib]/*] { puts \"CELL [get_name $lib] [get_name $c]\" }\n"
                      "}\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": "/tmp"})
    return p.stdout + p.stderr + f"\nexit {p.returncode}\n"


def sta_problems(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if "Warning" in ln or "Error" in ln]


@pytest.mark.xdist_group("subset")
def test_sta_check_sees_a_warning(kit, tmp_path):
    """The OpenSTA check is not vacuous: reading one library twice warns."""
    f = _subsets("tt_025C_1v80")[2]
    log = run_sta(tmp_path, [f, f])
    assert any("already exists" in ln for ln in sta_problems(log)), log


@pytest.mark.xdist_group("subset")
@pytest.mark.parametrize("corner", SUBSET_CORNERS)
def test_opensta_reads_per_cell_files_and_their_merge_silently(kit, corner, tmp_path):
    files = _subsets(corner)
    merged = OUT / "merged" / f"bulty__{corner}.lib"
    assert main(["merge", "--out", str(merged), *map(str, files)]) == 0
    log = run_sta(tmp_path, [*files, merged])
    assert sta_problems(log) == [], log
    assert "exit 0" in log
    cells = {tuple(ln.split()[1:]) for ln in log.splitlines() if ln.startswith("CELL ")}
    expect = {(f"bulty_{c}__{corner}", c) for c in SEQUENTIAL} | {(f"bulty__{corner}", c) for c in SEQUENTIAL}
    assert cells == expect, log
