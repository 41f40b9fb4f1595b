"""`make merge` joins per-cell files of one corner (the written dlxtp_1 and the subset of
the other seven sequential cells) into one library; OpenSTA reads it and the written file
with no error and no warning."""
import shutil
import subprocess

import pytest

from bulty import gates
from bulty.cli import main
from bulty.liberty.parser import read

from conftest import BUILD, CELL, CORNER, ROOT

OTHERS = ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__sdlclkp_4", "sky130_fd_sc_hd__dlxtn_2",
          "sky130_fd_sc_hd__dlrtp_1", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__sdfrtp_2",
          "sky130_fd_sc_hd__sedfxtp_1"]


@pytest.mark.xdist_group("subset")
def test_make_merge_written_and_subset_cells_read_by_opensta(kit, char_lib, tmp_path):
    percell = BUILD / "make_merge" / "percell"
    shutil.rmtree(percell, ignore_errors=True)
    assert main(["subset", "--cells", *OTHERS, "--out-dir", str(percell), str(kit.liberty(CORNER))]) == 0
    shutil.copy(char_lib, percell / char_lib.name)
    out_build = BUILD / "make_merge"
    cells = [CELL, *OTHERS]
    p = subprocess.run(["make", "-s", "merge", f"CORNER={CORNER}", f"CELLS={' '.join(cells)}",
                        f"PERCELL={percell}", f"BUILD={out_build}"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    merged = out_build / "merged" / f"bulty__{CORNER}.lib"
    lib = read(merged)
    assert sorted(c.name for c in lib.cells()) == sorted(cells)
    # the written file's own templates for its grown grids (the pulse width's axis: its setup
    # and hold tables, grown too, are left out of the library of record with their templates)
    own = [g for g in read(char_lib).groups("lu_table_template") if g.args[0].startswith('"bulty_')]
    assert own and all(lib.group("lu_table_template", g.args[0].strip('"')) is not None for g in own)
    for f in [*percell.iterdir()]:
        assert gates.file_size_ok(f), f"{f}: {f.stat().st_size} bytes, limit {gates.LIB_SIZE_LIMIT}"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {char_lib}\nread_liberty {merged}\n"
                      "puts \"LIBS [llength [get_libs *]]\"\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "LIBS 2" in log, log
    assert [ln for ln in log.splitlines() if "Warning" in ln or "Error" in ln] == [], log
