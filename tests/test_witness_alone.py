"""Each witness deck's first lines say how to run it alone: the commands that write the
files it `.include`s and are not committed (`kit.inc`, `ff_kit.inc`, `icg_kit.inc`: the
kit's models and the cell's netlist read from $PDK_ROOT, so they name the kit where it lies
on the machine), the copy of the deck and its checked-in example params beside them, then
ngspice. These tests take those lines as written, in a copy of the project's files they
read (the witness folder and the samples; the project's .venv linked in), and run them:

- for every deck, all but the last line (ngspice), and then every file the deck includes
  must be in the folder the last line runs ngspice in;
- for comb.sp (one ngspice process: loading the models and three transients), every line,
  ngspice included: it must exit 0 with no error on stderr and print a WITNESS line per
  point of its params, every value a number;
- the line these decks carried before (`cd tests/witness && ngspice -b comb.sp`, with no
  kit.inc committed) fails the same judge: ngspice stops at once on the missing include.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

WITNESS = ROOT / "tests" / "witness"
DECKS = sorted(p for p in WITNESS.glob("*.sp") if not p.name.endswith("_path.sp"))
STEP = re.compile(r"^\*\s+\$ (.+)$")


def alone(deck: Path) -> list[str]:
    """The commands under the deck's "To run it alone" line (each `*   $ command`)."""
    lines = deck.read_text().splitlines()
    at = [i for i, ln in enumerate(lines) if ln.startswith("* To run it alone")]
    assert len(at) == 1, f"{deck.name}: {len(at)} 'To run it alone' lines"
    steps = []
    for ln in lines[at[0] + 1:]:
        m = STEP.match(ln)
        if m:
            steps.append(m.group(1).strip())
        elif steps or not ln.startswith("*"):
            break                      # the commands are one run of `*   $` lines
    assert steps, f"{deck.name}: no command (`*   $ ...`) under its 'To run it alone' line"
    return steps


def includes(deck: Path) -> list[str]:
    return [ln.split()[1] for ln in deck.read_text().splitlines() if ln.lower().startswith(".include")]


def project_copy(where: Path) -> Path:
    """What the instructions read, copied: the witness folder and the samples; .venv linked."""
    root = where / "project"
    shutil.copytree(WITNESS, root / "tests" / "witness", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "samples", root / "samples")
    venv = ROOT / ".venv"
    assert venv.is_dir(), f"{venv}: no .venv (make setup)"
    (root / ".venv").symlink_to(venv)
    return root


def shell(cmds: list[str], cwd: Path, timeout: float = 600) -> subprocess.CompletedProcess:
    """The commands as a shell runs them, one after another; the first that fails stops it."""
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", "\n".join(cmds)], cwd=cwd,
                          capture_output=True, text=True, timeout=timeout,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))


def folder_of(cmds: list[str], root: Path) -> Path:
    """Where the last command runs: the project's root, or the folder its `cd D &&` names."""
    m = re.match(r"cd (\S+) &&", cmds[-1])
    return root / m.group(1) if m else root


# an ngspice line on stderr that is part of a deck's normal run: a bisection's failing
# trial or a missing edge (tests/witness/README.md, "Running a deck alone")
EXPECTED = re.compile(r"measure .* out of interval|^\s*$")


def ran_clean(deck: str, run: subprocess.CompletedProcess) -> list[str]:
    """What is wrong with a run of a deck: exit status, error lines, no WITNESS values."""
    bad = []
    if run.returncode != 0:
        bad.append(f"{deck}: exit {run.returncode}")
    for ln in run.stderr.splitlines():
        if re.search(r"error|fatal|could not", ln, re.I) and not EXPECTED.search(ln):
            bad.append(f"{deck}: stderr: {ln.strip()}")
    rows = [ln for ln in run.stdout.splitlines() if ln.startswith("WITNESS")]
    if not rows:
        bad.append(f"{deck}: no WITNESS line")
    for row in rows:
        for key, val in (kv.split("=", 1) for kv in row.split()[1:]):
            try:
                float(val)
            except ValueError:
                bad.append(f"{deck}: {key}={val} is not a number: {row}")
    return bad


def test_every_deck_says_how_to_run_it_alone_and_includes_no_committed_kit_file():
    assert len(DECKS) == 19, [d.name for d in DECKS]
    for deck in DECKS:
        steps = alone(deck)
        assert re.search(rf"\bngspice -b {re.escape(deck.name)}\b", steps[-1]), (deck.name, steps[-1])
        assert any("witness.py --example-include" in s for s in steps[:-1]), (deck.name, steps)
        for inc in includes(deck):
            if inc.endswith("kit.inc"):
                assert not (WITNESS / inc).exists(), f"{inc} is committed: it names one machine's kit"


def test_every_decks_lines_leave_each_file_it_includes_in_its_folder(kit, tmp_path):
    """All but ngspice, as written; decks whose first command is the same share one copy
    (each deck's own copy step then runs in it)."""
    groups: dict[str, list[Path]] = {}
    for deck in DECKS:
        groups.setdefault(alone(deck)[0], []).append(deck)
    missing = []
    for n, (first, decks) in enumerate(groups.items()):
        root = project_copy(tmp_path / f"g{n}")
        run = shell([first], root)
        assert run.returncode == 0, f"{first}:\n{run.stderr[-2000:]}"
        for deck in decks:
            steps = alone(deck)
            run = shell(steps[1:-1], root)
            assert run.returncode == 0, f"{deck.name}: {steps[1:-1]}:\n{run.stderr[-2000:]}"
            here = folder_of(steps, root)
            missing += [f"{deck.name}: {here.relative_to(root)}/{inc}" for inc in includes(deck) + [deck.name]
                        if not (here / inc).is_file()]
    assert not missing, "not there when ngspice would run:\n" + "\n".join(missing)


def test_comb_deck_runs_alone_as_its_first_lines_say(kit, tmp_path):
    deck = WITNESS / "comb.sp"
    root = project_copy(tmp_path)
    run = shell(alone(deck), root)
    assert not ran_clean(deck.name, run), "\n".join(ran_clean(deck.name, run)) + "\n" + run.stderr[-2000:]
    points = re.search(r"^set slews = \(([^)]*)\)", (WITNESS / "comb.params").read_text(), re.M)
    assert points, "comb.params: no `set slews = ( ... )` line"
    rows = [ln for ln in run.stdout.splitlines() if ln.startswith("WITNESS")]
    assert len(rows) == len(points.group(1).split()), rows


def test_the_old_line_without_kit_inc_fails_the_same_judge(kit, tmp_path):
    """A deliberate test fault: the line the decks carried before, in a copy (no kit.inc)."""
    root = project_copy(tmp_path)
    run = shell(["cd tests/witness && ngspice -b comb.sp | grep WITNESS"], root, timeout=120)
    bad = ran_clean("comb.sp", run)
    assert any("kit.inc" in b for b in bad) and any("exit" in b for b in bad), bad
