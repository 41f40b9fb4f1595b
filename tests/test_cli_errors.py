"""Bad input on the command line: one ``bulty: <file or cell>: <what>`` line on stderr, no
Python traceback, exit 2 (exit 1 is a model that misses), and nothing written: no output
file, no run folder. Each command runs as a user runs it, as a process (``bulty`` of the
project's environment), never inside pytest.

The checker's case shared/cases/c-3 (its ``expected.txt`` holds the two commands, run
from the project's root as it says), then the same for every command that reads a file
or takes a cell, and a walk over the parser that every input-file and cell argument has
its type, so that a command added later is checked as these are."""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

import pytest

from bulty.args import described_cell, input_file
from bulty.cli import build_parser

from conftest import ROOT

BULTY = str(Path(sys.executable).with_name("bulty"))
C3 = ROOT.parent / "shared" / "cases" / "c-3"
UNKNOWN = "sky130_fd_sc_hd__nand2_1"        # a cell of the kit that bulty has no description of


def _run(argv: list[str], cwd: Path) -> tuple[int, str, str]:
    r = subprocess.run(argv, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout, r.stderr


def _bad_input(rc: int, err: str, names: str) -> str:
    """The verdict on one run: exit 2, exactly one stderr line, starting 'bulty: ' and
    naming ``names``, no traceback. Returns the line."""
    lines = err.splitlines()
    assert "Traceback" not in err, err
    assert len(lines) == 1, f"{len(lines)} lines on stderr:\n{err}"
    assert lines[0].startswith("bulty: ") and names in lines[0], lines[0]
    assert rc == 2, f"exit {rc}: {lines[0]}"
    return lines[0]


def _c3_commands() -> list[list[str]]:
    assert (C3 / "expected.txt").is_file(), f"{C3}/expected.txt is not there: the case cannot run"
    cmds = [ln.split() for ln in (C3 / "expected.txt").read_text().splitlines() if ln.strip().startswith("bulty ")]
    assert len(cmds) == 2, cmds
    return cmds


def test_case_c3_an_unknown_cell_and_a_missing_liberty(tmp_path):
    """shared/cases/c-3: each command from the project's root, with the outputs it names."""
    (cell_cmd, lib_cmd) = _c3_commands()
    assert cell_cmd[:2] == ["bulty", "char"] and lib_cmd[:2] == ["bulty", "playback"]
    out = ROOT / cell_cmd[cell_cmd.index("--out") + 1]
    cell = cell_cmd[cell_cmd.index("--cell") + 1]
    lib = lib_cmd[lib_cmd.index("--lib") + 1]
    # what each would write, in the root's default folders (other tests may write elsewhere
    # in the root meanwhile: only these are the commands' own)
    char_runs = ROOT / "runs" / f"{cell}__tt_025C_1v80"
    play_runs = ROOT / "runs" / "playback_sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80"
    before = {p: p.exists() for p in (out, char_runs, play_runs)}
    assert not before[out], f"{out} is there before the command"
    try:
        _bad_input(*_run([BULTY, *cell_cmd[1:]], ROOT)[::2], names=cell)
        assert not out.exists(), f"{out} was written"
        _bad_input(*_run([BULTY, *lib_cmd[1:]], ROOT)[::2], names=lib)
        assert {p: p.exists() for p in before} == before, "a command wrote its output or run folder"
    finally:
        out.unlink(missing_ok=True)


def _missing(tmp_path: Path) -> str:
    return str(tmp_path / "does_not_exist.lib")


# every command that reads a file: (argv with {missing} and {out}, what must not be written)
FILE_COMMANDS = {
    "char --grid-from": ["char", "--plain", "--grid-from", "{missing}", "--runs", "{out}/runs", "--out", "{out}/x.lib"],
    "char --netlist": ["char", "--netlist", "{missing}", "--runs", "{out}/runs", "--out", "{out}/x.lib"],
    "playback --lib": ["playback", "--lib", "{missing}", "--runs", "{out}/runs"],
    "playback --netlist": ["playback", "--lib", "{existing}", "--netlist", "{missing}", "--runs", "{out}/runs"],
    "roundtrip FILE": ["roundtrip", "--out-dir", "{out}/rt", "{existing}", "{missing}"],
    "subset FILE": ["subset", "--cells", "x", "--out-dir", "{out}/sub", "{missing}"],
    "merge FILE": ["merge", "--out", "{out}/m.lib", "{existing}", "{missing}"],
    "scale FILE": ["scale", "--factor", "1.1", "--out", "{out}/s.lib", "{missing}"],
    "signoff --lib": ["signoff", "--lib", "{missing}", "--out-dir", "{out}/so"],
    "borrow --lib": ["borrow", "--lib", "{missing}", "--out-dir", "{out}/so"],
    "ffpath --lib": ["ffpath", "--lib", "{missing}", "--out-dir", "{out}/so"],
    "gating --lib": ["gating", "--lib", "{missing}", "--out-dir", "{out}/so"],
    "gating --ff-lib": ["gating", "--lib", "{existing}", "--ff-lib", "{missing}", "--out-dir", "{out}/so"],
}


@pytest.mark.parametrize("what", list(FILE_COMMANDS))
def test_a_missing_input_file_is_one_bulty_line_and_nothing_written(tmp_path, what):
    existing = ROOT / "samples" / "sky130_fd_sc_hd__dlclkp_1__tt_025C_1v80.lib"
    assert existing.is_file()
    out = tmp_path / "out"
    argv = [a.format(missing=_missing(tmp_path), out=out, existing=existing) for a in FILE_COMMANDS[what]]
    line = _bad_input(*_run([BULTY, *argv], tmp_path)[::2], names=_missing(tmp_path))
    assert line.endswith("no such file"), line
    assert not out.exists(), f"{what}: {sorted(p.name for p in out.rglob('*'))} written"


def test_a_folder_given_as_a_file_is_one_bulty_line(tmp_path):
    line = _bad_input(*_run([BULTY, "playback", "--lib", str(tmp_path)], tmp_path)[::2], names=str(tmp_path))
    assert line.endswith("not a file"), line


def test_the_accuracy_budget_check_of_a_missing_reference(tmp_path):
    rc, _, err = _run([sys.executable, "-m", "bulty.char.budget", "--check", _missing(tmp_path),
                       "--runs", str(tmp_path / "runs")], tmp_path)
    _bad_input(rc, err, names=_missing(tmp_path))
    assert not (tmp_path / "runs").exists()


CELL_COMMANDS = {
    "char": ["char", "--cell", UNKNOWN, "--runs", "{out}/runs", "--out", "{out}/x.lib"],
    "char --plain": ["char", "--plain", "--cell", UNKNOWN, "--runs", "{out}/runs", "--out", "{out}/x.lib"],
    "playback": ["playback", "--cell", UNKNOWN, "--lib", "{existing}", "--runs", "{out}/runs"],
    "bench": ["bench", "--cells", "sky130_fd_sc_hd__dlxtp_1", UNKNOWN, "--runs", "{out}/runs"],
    "gating": ["gating", "--lib", "{existing}", "--cell", UNKNOWN, "--out-dir", "{out}/so"],
}


@pytest.mark.parametrize("what", list(CELL_COMMANDS))
def test_a_cell_bulty_does_not_describe_is_one_bulty_line_and_nothing_written(tmp_path, what):
    existing = ROOT / "samples" / "sky130_fd_sc_hd__dlclkp_1__tt_025C_1v80.lib"
    out = tmp_path / "out"
    argv = [a.format(out=out, existing=existing) for a in CELL_COMMANDS[what]]
    line = _bad_input(*_run([BULTY, *argv], tmp_path)[::2], names=UNKNOWN)
    assert "no description" in line, line
    assert not out.exists(), f"{what}: {sorted(p.name for p in out.rglob('*'))} written"


@pytest.mark.parametrize("argv", [["playback"], ["char", "--jobs", "many"], ["roundtrip", "--out-dir", "x"],
                                  ["char", "--no-such-option"]])
def test_a_usage_error_is_one_bulty_line(tmp_path, argv):
    rc, _, err = _run([BULTY, *argv], tmp_path)
    _bad_input(rc, err, names="")
    assert list(tmp_path.iterdir()) == []


def _actions():
    """(subcommand, action) for every argument of every subcommand."""
    sub = next(a for a in build_parser()._actions if isinstance(a, argparse._SubParsersAction))
    return [(name, a) for name, p in sub.choices.items() for a in p._actions]


# the arguments that name a file the command reads, and those that name cells it characterises
READS = {"lib", "ff_lib", "grid_from", "netlist", "file", "files"}
CELLS = {("char", "cell"), ("playback", "cell"), ("bench", "cells"), ("gating", "cell")}


def test_every_input_file_and_cell_argument_is_checked_before_the_work():
    """Every argument that names a file the command reads has the type input_file, and every
    cell a command characterises or signs off the type described_cell: argparse checks them
    as it parses, before anything is written."""
    acts = _actions()
    files = [(n, a.dest) for n, a in acts if a.dest in READS]
    assert len(files) >= 13, files
    assert [(n, a.dest) for n, a in acts if a.dest in READS and a.type is not input_file] == []
    assert {(n, a.dest) for n, a in acts if a.type is described_cell} == CELLS


def test_grid_from_a_file_that_lacks_an_arc_is_one_bulty_line_and_nothing_written(tmp_path):
    """`bulty char --grid-from` a library of record that leaves classes out (dlxtp_1's setup and
    hold: UNMET.md) has no points for those arcs: one line naming the file and the arcs, exit
    2, before the netlist or any run folder is written."""
    lib = ROOT / "samples" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib"
    out = tmp_path / "out"
    rc, _, err = _run([BULTY, "char", "--plain", "--grid-from", str(lib), "--runs", str(out / "runs"),
                       "--out", str(out / "x.lib")], tmp_path)
    line = _bad_input(rc, err, names=str(lib))
    assert "GATE->D setup_falling" in line and "GATE->D hold_falling" in line, line
    assert not out.exists()
