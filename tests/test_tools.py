"""Failed and missing tools are errors, never numbers: garbled ngspice output (a fake
``ngspice`` first on PATH) and ngspice, Magic or Netgen missing from PATH each stop
``bulty char`` / ``bulty layout`` with one ``bulty:`` line naming the tool or the deck,
and exit 2 (through ``bulty.cli.main``)."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from bulty import cli
from bulty.errors import BultyError, SimulationError
from bulty.spice import run as spice_run
from bulty.spice.run import parse_results, run_ngspice

CELL = "sky130_fd_sc_hd__dlxtp_1"
CORNER = "tt_025C_1v80"

# a small deck of bulty's shape: points in one .control block, results as BULTY lines
DECK = """* made-up deck: two points
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
echo "BULTY_POINT p0"
op
echo "BULTY p0_v $&v(a)"
echo "BULTY_POINT p1"
op
echo "BULTY p1_v $&v(a)"
.endc
.end
"""

# The fake ngspice: echoes, for the deck it is given (``ngspice -b deck.sp``), every
# BULTY_POINT and a number for every BULTY result the deck echoes, then ngspice's normal
# end, so that its output is complete and clean but for the one flaw each case plants.
_FAKE = """#!/bin/sh
# DELIBERATE TEST FAULT: a fake ngspice written by tests/test_tools.py ({name}).
# It prints a made-up output for the deck it is given, flawed on purpose; it is never a real run.
sed -n -e 's/^echo "\\(BULTY_POINT [^"]*\\)"$/\\1/p' -e 's/^echo "BULTY \\([^ "]*\\) .*/BULTY \\1 1e-10/p' "$2"
{flaw}
{end}
exit {code}
"""
_END = 'echo "Note: Simulation executed from .control section "'

# name: (a line of shell printing the flaw, whether the normal end line follows, exit code)
FLAWS = {
    "exits_non_zero": ("", True, 3),
    "unparsable_result": ('echo "BULTY p0_v 1.2e-1x0"', True, 0),
    "empty_result": ('echo "BULTY p0_v "', True, 0),
    "fatal_line": ('echo "doAnalyses: TRAN:  Timestep too small; time = 1e-09: trouble with node q"', True, 0),
    "error_line": ('echo "Error: measure  p0_v  when(WHEN) : out of interval"', True, 0),
    "cut_short": ("", False, 0),
    "garbled_bytes": ("printf 'BULTY_POINT \\377\\376\\001 garbage\\n'; head -c 200 /dev/zero", False, 0),
}


def fake_ngspice(tmp_path: Path, monkeypatch, name: str, flaw: str = "", end: bool = True,
                 code: int = 0) -> Path:
    """Put a fake ``ngspice`` (the script above with ``flaw``) first on PATH."""
    bin_dir = tmp_path / "fakebin"
    bin_dir.mkdir(exist_ok=True)
    exe = bin_dir / "ngspice"
    exe.write_text(_FAKE.format(name=name, flaw=flaw, end=_END if end else "", code=code))
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice_run, "NGSPICE", "ngspice")     # found through PATH, whatever BULTY_NGSPICE says
    assert shutil.which("ngspice") == str(exe)
    return exe


def path_without(tool: str, tmp_path: Path) -> str:
    """PATH with ``tool`` gone: each PATH folder holding it replaced by a folder of symlinks
    to everything else in it (so Magic, Netgen, ngspice stay reachable but for ``tool``)."""
    dirs = []
    for i, d in enumerate(os.environ["PATH"].split(os.pathsep)):
        if d and (Path(d) / tool).exists():
            shadow = tmp_path / f"path_without_{tool}_{i}"
            shadow.mkdir()
            for e in Path(d).iterdir():
                if e.name != tool:
                    (shadow / e.name).symlink_to(e)
            d = str(shadow)
        dirs.append(d)
    path = os.pathsep.join(dirs)
    assert shutil.which(tool, path=path) is None, f"{tool} still on the test's PATH"
    return path


def one_bulty_line(err: str) -> str:
    lines = [ln for ln in err.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("bulty: "), err
    return lines[0]


# -- garbled ngspice output --------------------------------------------------------------

def test_the_fake_ngspice_without_a_flaw_gives_numbers(tmp_path, monkeypatch):
    """The control case: the fake's output is accepted when nothing is planted, so each
    failure below comes from its one flaw."""
    fake_ngspice(tmp_path, monkeypatch, "no flaw")
    assert parse_results(run_ngspice(DECK, tmp_path / "run", "made-up deck")) == {"p0_v": 1e-10, "p1_v": 1e-10}


@pytest.mark.parametrize("flaw", list(FLAWS))
def test_garbled_ngspice_output_fails_naming_the_deck(tmp_path, monkeypatch, flaw):
    """(a) a non-zero exit, (b) a result line whose value does not parse, (c) an ngspice
    fatal or error line, and a run cut short or printing garbage: a SimulationError naming
    the deck, never numbers."""
    fake_ngspice(tmp_path, monkeypatch, flaw, *FLAWS[flaw])
    folder = tmp_path / "run"
    with pytest.raises(SimulationError) as e:
        run_ngspice(DECK, folder, "made-up deck")
    assert f"(deck {folder / 'deck.sp'})" in str(e.value) and "made-up deck" in str(e.value)
    assert isinstance(e.value, BultyError)


@pytest.mark.parametrize("flaw", ["exits_non_zero", "unparsable_result", "fatal_line", "error_line",
                                  "cut_short"])
def test_bulty_char_on_garbled_ngspice_output_exits_2_naming_the_deck(tmp_path, monkeypatch, capsys, flaw):
    fake_ngspice(tmp_path, monkeypatch, flaw, *FLAWS[flaw])
    out = tmp_path / "out.lib"
    rc = cli.main(["char", "--quiet", "--plain", "--cell", CELL, "--corner", CORNER, "--jobs", "1",
                   "--runs", str(tmp_path / "runs"), "--out", str(out)])
    line = one_bulty_line(capsys.readouterr().err)
    assert rc == 2, line
    assert "ngspice failed on " + CELL in line and "(deck " in line and line.endswith("deck.sp)"), line
    assert Path(line[line.rindex("(deck ") + 6:-1]).is_file()
    assert not out.exists(), "no library from a failed run"


def test_a_stale_log_is_removed_before_a_run(tmp_path, monkeypatch):
    """A log from an earlier run of another deck must not sit beside a new deck whose run
    did not finish (``--resume`` would read it)."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.out.log").write_text("an earlier run's log\n")
    monkeypatch.setenv("PATH", path_without("ngspice", tmp_path))
    monkeypatch.setattr(spice_run, "NGSPICE", "ngspice")
    with pytest.raises(SimulationError, match=r"ngspice \(ngspice\) is not on PATH"):
        run_ngspice(DECK, folder, "made-up deck")
    assert (folder / "deck.sp").read_text() == DECK and not (folder / "deck.out.log").exists()


# -- tools missing from PATH -------------------------------------------------------------

def test_bulty_char_without_ngspice_exits_2_naming_ngspice(kit, tmp_path, monkeypatch, capsys):
    """On the default netlist (the extraction: Magic and Netgen still on PATH)."""
    monkeypatch.setenv("PATH", path_without("ngspice", tmp_path))
    monkeypatch.setattr(spice_run, "NGSPICE", "ngspice")
    out = tmp_path / "out.lib"
    rc = cli.main(["char", "--quiet", "--cell", CELL, "--corner", CORNER, "--jobs", "1",
                   "--runs", str(tmp_path / "runs"), "--out", str(out)])
    line = one_bulty_line(capsys.readouterr().err)
    assert rc == 2, line
    assert "ngspice (ngspice) is not on PATH" in line and "(deck " in line, line
    assert not out.exists()


@pytest.mark.parametrize("tool", ["magic", "netgen"])
def test_bulty_layout_without_the_tool_exits_2_naming_it(kit, tmp_path, monkeypatch, capsys, tool):
    monkeypatch.setenv("PATH", path_without(tool, tmp_path))
    rc = cli.main(["layout", "--cell", CELL, "--workdir", str(tmp_path / "work")])
    captured = capsys.readouterr()
    line = one_bulty_line(captured.err)
    assert rc == 2, line
    assert f"{CELL}: {tool} is not on PATH" in line, line
    assert "LVS (netgen" not in captured.out


def test_bulty_char_extracted_without_magic_exits_2_naming_magic(kit, tmp_path, monkeypatch, capsys):
    """The default netlist is Magic's extraction: without Magic, no characterisation."""
    monkeypatch.setenv("PATH", path_without("magic", tmp_path))
    rc = cli.main(["char", "--quiet", "--cell", CELL, "--corner", CORNER, "--jobs", "1",
                   "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out.lib")])
    line = one_bulty_line(capsys.readouterr().err)
    assert rc == 2 and "magic is not on PATH" in line, line
