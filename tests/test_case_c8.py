"""shared/cases/c-8: the kit check on a netlist given as a file. `bulty char --netlist` the
extraction `make` ran on (saved in its run folder) is judged as the extraction it is: a line
per class with its median, bound (10 %) and verdict, and the classes that miss left out of
the written file, as `--extracted` leaves them out of the library of record.

It runs the case's command from the project's root as its expected.txt writes it, after
`make` (the main job leaves the extraction in runs/; .ci/run runs `make` first)."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

pytestmark = pytest.mark.xdist_group("root_runs")
C8 = ROOT.parent / "shared" / "cases" / "c-8"
BULTY = str(Path(sys.executable).with_name("bulty"))
LINE = re.compile(r"^bulty char: (\S+) (.+?): median \|error\| against the kit's tables (\S+)% over (\d+) point\(s\)"
                  r"(?:, \d+ point\(s\) at the one-full-ramp floor in both set aside)? \(bound (\d+)%\): (written|LEFT OUT)$")


def _command() -> list[str]:
    assert (C8 / "expected.txt").is_file(), f"{C8}/expected.txt is not there: the case cannot run"
    text = (C8 / "expected.txt").read_text()
    cmd = re.search(r"^\s*(bulty char .*?)(?<!\\)$", text.replace("\\\n", " "), re.MULTILINE).group(1)
    return [os.path.expandvars(a) for a in cmd.split()]


def _expected_misses() -> dict[str, float]:
    text = (C8 / "expected.txt").read_text()
    got = {f"GATE->D {k}": float(v) for k, v in re.findall(r"(setup_falling|hold_falling) (\d+\.\d) %", text)}
    got["leakage"] = float(re.search(r"leakage (\d+\.\d) %", text).group(1))
    return got


def test_case_c8_a_saved_extraction_is_checked_as_an_extraction():
    argv = _command()
    assert argv[:2] == ["bulty", "char"] and "--netlist" in argv, argv
    net = ROOT / argv[argv.index("--netlist") + 1]
    assert net.is_file(), f"{net} is not there: run `make` first (the main job leaves its extraction there)"
    out = ROOT / argv[argv.index("--out") + 1]
    out.unlink(missing_ok=True)
    try:
        r = subprocess.run([BULTY, *argv[1:], "--quiet"], cwd=ROOT, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        assert "Traceback" not in r.stderr, r.stderr
        assert r.returncode == 0, r.stdout + r.stderr
        lines = [ln for ln in r.stdout.splitlines() if "median |error|" in ln]
        parsed = [LINE.match(ln) for ln in lines]
        assert all(parsed), [ln for ln, m in zip(lines, parsed) if not m]
        classes = {m.group(2): (float(m.group(3)), int(m.group(5)), m.group(6)) for m in parsed}
        assert len(classes) == 9, sorted(classes)
        assert {b for _, b, _ in classes.values()} == {10}, "an extraction's bound is 10 %"
        misses = _expected_misses()
        for name, (median, bound, verdict) in classes.items():
            if name in misses:
                assert (round(median, 1), verdict) == (misses[name], "LEFT OUT"), (name, median, verdict)
            else:
                assert median <= bound and verdict == "written", (name, median, verdict)
        text = out.read_text()
        assert "read as an extraction" in text.split("\n", 3)[1], text.split("\n", 3)[1]
        for absent in ("setup_falling", "hold_falling", "leakage_power ("):
            assert absent not in text, f"{out} holds {absent}"
        for present in ("min_pulse_width", "rising_edge", "combinational", "rise_capacitance"):
            assert present in text, f"{out} lacks {present}"
    finally:
        out.unlink(missing_ok=True)
