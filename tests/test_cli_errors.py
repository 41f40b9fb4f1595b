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
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bulty.args import count, described_cell, factor, input_file, output_file, output_folder
from bulty.cli import build_parser

from conftest import ROOT, ngspice_lock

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


# -- bad values: a count, a derating factor, an output path ---------------------------------------
C7 = ROOT.parent / "shared" / "cases" / "c-7"


def _c7_commands() -> list[list[str]]:
    """shared/cases/c-7's commands as its expected.txt writes them, the scale one with each of
    the four factors it names."""
    assert (C7 / "expected.txt").is_file(), f"{C7}/expected.txt is not there: the case cannot run"
    text = (C7 / "expected.txt").read_text()
    cmds = [ln.strip().split(maxsplit=1)[1].split() for ln in text.splitlines()
            if re.match(r"\s*\d\.\s+bulty ", ln)]
    assert len(cmds) == 3, cmds
    factors = re.findall(r"--factor (\S+?)[,)]", text)
    assert factors == ["inf", "0", "-1"], factors
    scale = cmds[1][1:]
    return [cmds[0][1:], scale] + [[a if a != "nan" else f for a in scale] for f in factors] + [cmds[2][1:]]


def _tree(p: Path) -> dict[str, int]:
    """Every path under ``p`` with its modification time (empty when ``p`` is not there)."""
    return {str(q): q.stat().st_mtime_ns for q in [p, *p.rglob("*")]} if p.exists() else {}


@pytest.mark.xdist_group("root_runs")
def test_case_c7_bad_values_on_the_command_line(tmp_path):
    """shared/cases/c-7, each command from the project's root as written: one `bulty:` line
    naming the option and its value, exit 2, before any ngspice run, and nothing written (no
    Liberty file; the cell's run folder as it was, or still not there)."""
    cmds = _c7_commands()
    run_folder = ROOT / "runs" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80"
    outs = [ROOT / c[c.index("--out") + 1] for c in cmds]
    assert not any(o.exists() for o in outs), [o for o in outs if o.exists()]
    for argv in cmds:
        opt, value = next((o, argv[argv.index(o) + 1]) for o in ("--jobs", "--factor", "--out") if o in argv)
        with ngspice_lock():       # the main job's fixture writes in that run folder: not meanwhile
            before = _tree(run_folder)
            line = _bad_input(*_run([BULTY, *argv], ROOT)[::2], names=f"argument {opt}: {value}")
            assert _tree(run_folder) == before, f"{' '.join(argv)}: the run folder {run_folder} changed"
        assert not any(o.exists() for o in outs), f"{' '.join(argv)}: {[o for o in outs if o.exists()]} written"
        assert "ngspice" not in line


# (command, option, value, what the line ends with); {f}: an existing regular file, {lib}: a sample
BAD_VALUES = [
    (["char"], "--jobs", "-1", "not a whole number of at least 1"),
    (["char"], "--jobs", "0", "not a whole number of at least 1"),
    (["char"], "--jobs", "2.5", "not a whole number of at least 1"),
    (["playback", "--lib", "{lib}"], "--jobs", "-3", "not a whole number of at least 1"),
    (["playback", "--lib", "{lib}"], "--most", "0", "not a whole number of at least 1"),
    (["bench", "--skip", "baseline", "parse"], "--jobs", "0", "not a whole number of at least 1"),
    (["scale", "{lib}", "--out", "{tmp}/s.lib"], "--factor", "nan", "not a finite number above zero"),
    (["scale", "{lib}", "--out", "{tmp}/s.lib"], "--factor", "-inf", "not a finite number above zero"),
    (["scale", "{lib}", "--out", "{tmp}/s.lib"], "--factor", "1e400", "not a finite number above zero"),
    (["scale", "{lib}", "--out", "{tmp}/s.lib"], "--factor", "-0.5", "not a finite number above zero"),
    (["scale", "{lib}", "--out", "{tmp}/s.lib"], "--factor", "x", "not a finite number above zero"),
    (["char"], "--out", "{f}/x.lib", "nothing can be written under it"),
    (["char"], "--out", "{tmp}", "is a folder, not a file"),
    (["char"], "--report", "{f}/r.json", "nothing can be written under it"),
    (["char"], "--short-report", "{f}/deep/r.json", "nothing can be written under it"),
    (["char"], "--runs", "{f}/runs", "nothing can be written under it"),
    (["playback", "--lib", "{lib}"], "--runs", "{f}", "is a file, not a folder"),
    (["scale", "--factor", "1.1", "{lib}"], "--out", "{f}/s.lib", "nothing can be written under it"),
    (["merge", "{lib}"], "--out", "{f}/m.lib", "nothing can be written under it"),
    (["roundtrip", "{lib}"], "--out-dir", "{f}", "is a file, not a folder"),
    (["subset", "--cells", "x", "{lib}"], "--out-dir", "{f}/sub", "nothing can be written under it"),
    (["signoff", "--lib", "{lib}"], "--out-dir", "{f}/so", "nothing can be written under it"),
    (["gating", "--lib", "{lib}"], "--out-dir", "{f}", "is a file, not a folder"),
    (["layout"], "--report", "{f}/r.md", "nothing can be written under it"),
    (["layout"], "--workdir", "{f}", "is a file, not a folder"),
]


@pytest.mark.parametrize("cmd, opt, value, says", BAD_VALUES, ids=[f"{c[0]} {o} {v}" for c, o, v, _ in BAD_VALUES])
def test_a_bad_value_is_one_bulty_line_naming_the_option_and_nothing_written(tmp_path, cmd, opt, value, says):
    f = tmp_path / "plain_file"
    f.write_text("a regular file\n")
    lib = ROOT / "samples" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib"
    fill = dict(f=f, tmp=tmp_path, lib=lib)
    argv = [a.format(**fill) for a in cmd] + [f"{opt}={value.format(**fill)}"]
    if cmd[0] in ("char", "playback", "bench") and opt != "--runs":
        argv += ["--runs", str(tmp_path / "runs")]
    before = sorted(tmp_path.rglob("*"))
    line = _bad_input(*_run([BULTY, *argv], tmp_path)[::2], names=f"argument {opt}: {value.format(**fill)}")
    assert line.endswith(says), line
    assert sorted(tmp_path.rglob("*")) == before, "something was written"


def test_the_budget_tool_takes_the_same_types(tmp_path):
    rc, _, err = _run([sys.executable, "-m", "bulty.char.budget", "--jobs", "0", str(tmp_path / "ref.json"),
                       "--runs", str(tmp_path / "runs")], tmp_path)
    _bad_input(rc, err, names="argument --jobs: 0")
    assert list(tmp_path.iterdir()) == []


# the arguments that are a count, a derate, or a path the command writes
COUNTS = {"jobs", "most"}
FACTORS = {"factor"}
WRITES_FILE = {"out", "report", "short_report"}
WRITES_FOLDER = {"out_dir", "runs", "workdir"}


def test_every_count_factor_and_output_argument_is_checked_before_the_work():
    """Every count (--jobs, --most) has the type count, every factor the type factor, every
    file the command writes output_file and every folder output_folder: argparse checks them as
    it parses, before any ngspice run, so a command added later is checked as these are."""
    acts = _actions()
    want = {**{d: count for d in COUNTS}, **{d: factor for d in FACTORS},
            **{d: output_file for d in WRITES_FILE}, **{d: output_folder for d in WRITES_FOLDER}}
    have = [(n, a.dest, a.type) for n, a in acts if a.dest in want]
    assert len(have) >= 20, have
    assert [(n, d, t) for n, d, t in have if t is not want[d]] == []


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf"), 0.0, -1.0])
def test_scale_refuses_a_factor_that_is_no_derate_and_touches_no_table(value):
    """The library call under `bulty scale` (and the derating that uses it) refuses it too."""
    from bulty.liberty.model import LibertyError
    from bulty.liberty.ops import scale
    from bulty.liberty.parser import read
    lib_path = ROOT / "samples" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib"
    lib = read(lib_path)
    text = lib.render()
    with pytest.raises(LibertyError, match="not a finite number above zero"):
        scale(lib, value)
    assert lib.render() == text


@pytest.mark.parametrize("value, want", [("1", 1), ("8", 8), ("+2", 2)])
def test_a_count_takes_whole_numbers_of_at_least_one(value, want):
    assert count(value) == want


@pytest.mark.parametrize("value, want", [("1.057", 1.057), ("0.917", 0.917), ("1e-3", 1e-3)])
def test_a_factor_takes_finite_numbers_above_zero(value, want):
    assert factor(value) == want


# -- `bulty playback` without --cell: the cell the file holds -------------------------------------
@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlxtp_1"])
def test_playback_without_a_cell_plays_the_one_the_file_holds(cell):
    from bulty.char.cli import held_cell
    assert held_cell(str(ROOT / "samples" / f"{cell}__tt_025C_1v80.lib")) == cell


def test_playback_of_a_file_of_two_cells_without_a_cell_is_one_bulty_line(tmp_path):
    """A merged file holds two described cells: which to play back is the user's to say."""
    merged = tmp_path / "both.lib"
    libs = [str(ROOT / "samples" / f"sky130_fd_sc_hd__{c}__tt_025C_1v80.lib") for c in ("dlclkp_1", "sdlclkp_4")]
    rc, _, err = _run([BULTY, "merge", "--out", str(merged), *libs], tmp_path)
    assert rc == 0, err
    line = _bad_input(*_run([BULTY, "playback", "--lib", str(merged), "--runs", str(tmp_path / "runs")],
                            tmp_path)[::2], names=str(merged))
    assert "sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__sdlclkp_4" in line and "--cell" in line, line
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("extra, names", [
    (["--corner", "ss_nosuch"], "ss_nosuch"),
    (["--cell", "sky130_fd_sc_hd__sdfxtp_1"], "sky130_fd_sc_hd__sdfxtp_1 holds none of its arcs"),
], ids=["corner the kit lacks", "cell the file lacks"])
def test_playback_checks_the_corner_and_the_files_arcs_before_any_tool_runs(tmp_path, extra, names):
    """Magic, netgen and ngspice run only once the corner and the file's arcs are known good:
    nothing is written (no extraction in a run folder) for a bad one."""
    lib = ROOT / "samples" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib"
    runs = tmp_path / "runs"
    _bad_input(*_run([BULTY, "playback", "--lib", str(lib), *extra, "--runs", str(runs)], tmp_path)[::2], names=names)
    assert not runs.exists(), sorted(p.name for p in runs.rglob("*"))
