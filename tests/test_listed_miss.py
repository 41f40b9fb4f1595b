"""The listed-miss mechanism (tests/listed.py, its hooks in tests/conftest.py): a strict xfail of
this suite passes only for the reason its UNMET.md row names.

Each test writes a small test file into a temporary folder and runs pytest on it in a
subprocess with the same hooks (``-p listed``): an xfailed test that crashes
(AttributeError), fails an assert, or raises a ListedMiss by another row FAILS; one that
raises a ListedMiss by its own row, after checking the file (``need_arc``), is an xfail;
an xfail mark that is not a listed miss's is refused at collection."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from listed import ListedMiss, arc_row, named_rows, need_arc, rows, xfail

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests"
RECORD = ROOT / "samples" / "sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dlxtp_1"
SETUP_ROW = arc_row(CELL, "D", "GATE", "setup_falling")
HOLD_ROW = arc_row(CELL, "D", "GATE", "hold_falling")

HEAD = f'''
import pytest
from listed import ListedMiss, arc_row, need_arc, xfail

RECORD = {str(RECORD)!r}
CELL = {CELL!r}
SETUP_ROW = arc_row(CELL, "D", "GATE", "setup_falling")
HOLD_ROW = arc_row(CELL, "D", "GATE", "hold_falling")
'''


def _pytest(tmp_path: Path, body: str) -> tuple[int, dict[str, str], str]:
    """pytest on a file of HEAD + ``body`` with the suite's hooks: exit code, each test's
    outcome (passed, failed, xfailed, xpassed, error) and the output."""
    (tmp_path / "test_case.py").write_text(HEAD + body)
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(TESTS), os.environ.get("PYTHONPATH", "")]))
    r = subprocess.run([sys.executable, "-m", "pytest", "-p", "listed", "-p", "no:cacheprovider", "-rA",
                        "--rootdir", str(tmp_path), "-c", os.devnull, str(tmp_path / "test_case.py")],
                       cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    got = {m.group(2): m.group(1).lower() for m in
           re.finditer(r"^(PASSED|FAILED|XFAIL|XPASS|ERROR) test_case\.py::(\w+)", out, re.MULTILINE)}
    return r.returncode, {k: {"xfail": "xfailed", "xpass": "xpassed"}.get(v, v) for k, v in got.items()}, out


def test_the_rows_of_the_record_are_in_unmet():
    """The helpers build the rows UNMET.md holds, and an xfail's reason names them."""
    assert SETUP_ROW in rows() and HOLD_ROW in rows()
    mark = xfail(SETUP_ROW, HOLD_ROW)
    assert mark.kwargs["strict"] is True and mark.kwargs["raises"] is ListedMiss
    assert named_rows(mark.kwargs["reason"]) == [SETUP_ROW, HOLD_ROW]


def test_need_arc_reads_the_file(tmp_path):
    """need_arc raises only where the file has no such arc, by that arc's row."""
    need_arc(RECORD, CELL, "Q", "GATE", "rising_edge")            # held: nothing raised
    with pytest.raises(ListedMiss) as e:
        need_arc(RECORD, CELL, "D", "GATE", "setup_falling")
    assert e.value.row == SETUP_ROW and "holds no setup_falling arc on D from GATE" in str(e.value)


def test_a_listed_miss_by_its_own_row_is_an_xfail(tmp_path):
    rc, got, out = _pytest(tmp_path, '''
@xfail(SETUP_ROW)
def test_needs_the_setup():
    need_arc(RECORD, CELL, "D", "GATE", "setup_falling")
    assert False, "not reached"

@xfail(SETUP_ROW, HOLD_ROW)
def test_needs_the_hold_of_two_rows():
    need_arc(RECORD, CELL, "D", "GATE", "hold_falling")
''')
    assert got == {"test_needs_the_setup": "xfailed", "test_needs_the_hold_of_two_rows": "xfailed"}, out
    assert rc == 0, out


@pytest.mark.parametrize("what, body", [
    ("a crash", "    None.source\n"),
    ("a failed assert", "    assert 1 == 2\n"),
    ("a tool's error", "    raise RuntimeError('yosys: ERROR: Can\\'t open output file')\n"),
    ("pytest.xfail called", "    pytest.xfail('the setup is missing')\n"),
    ("a listed miss by another row", '    need_arc(RECORD, CELL, "D", "GATE", "hold_falling")\n'),
    ("a listed miss by a row UNMET.md does not hold",
     "    raise ListedMiss(SETUP_ROW + ' (not a row)', 'made up')\n"),
])
def test_an_xfail_ending_otherwise_fails(tmp_path, what, body):
    """An xfailed test that ends in anything but a ListedMiss of its own row FAILS, and so
    does the run."""
    rc, got, out = _pytest(tmp_path, f'''
@xfail(SETUP_ROW)
def test_listed():
{body}''')
    assert got == {"test_listed": "failed"}, (what, out)
    assert rc == 1, out


def test_a_listed_miss_without_an_xfail_fails(tmp_path):
    rc, got, out = _pytest(tmp_path, '''
def test_plain():
    need_arc(RECORD, CELL, "D", "GATE", "setup_falling")
''')
    assert got == {"test_plain": "failed"} and rc == 1, out


def test_a_listed_xfail_that_passes_fails(tmp_path):
    """Strict: a test whose arc is in the file passes, and its xfail is then a failure."""
    rc, got, out = _pytest(tmp_path, '''
@xfail(SETUP_ROW)
def test_listed():
    need_arc(RECORD, CELL, "Q", "GATE", "rising_edge")
''')
    assert got == {"test_listed": "failed"} and rc == 1, out


@pytest.mark.parametrize("mark", [
    "@pytest.mark.xfail(strict=True, reason='UNMET.md: ' + SETUP_ROW)",
    "@pytest.mark.xfail(raises=ListedMiss, reason='UNMET.md: ' + SETUP_ROW)",
    "@pytest.mark.xfail(strict=True, raises=ListedMiss, reason='the setup is missing')",
    "@pytest.mark.xfail(strict=True, raises=ListedMiss, reason='UNMET.md: no such row')",
    "@pytest.mark.xfail(strict=True, raises=ListedMiss, run=False, reason='UNMET.md: ' + SETUP_ROW)",
    "@pytest.mark.xfail(strict=True, raises=AttributeError, reason='UNMET.md: ' + SETUP_ROW)",
])
def test_an_xfail_mark_that_is_not_a_listed_miss_is_refused_at_collection(tmp_path, mark):
    rc, got, out = _pytest(tmp_path, f'''
{mark}
def test_listed():
    need_arc(RECORD, CELL, "D", "GATE", "setup_falling")
''')
    assert rc == pytest.ExitCode.USAGE_ERROR and "xfail marks that are not listed misses" in out, out
    assert got == {}, out


def test_every_xfail_of_the_suite_is_a_listed_miss():
    """The suite itself: every xfail mark is strict, raises=ListedMiss and names rows UNMET.md
    holds (the collection hook refuses any other; this runs it on the whole suite)."""
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        str(TESTS)], cwd=ROOT, capture_output=True, text=True, timeout=600,
                       env=dict(os.environ, PYTEST_ADDOPTS=""))
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    assert re.search(r"^\d+ tests collected", r.stdout, re.MULTILINE), r.stdout[-2000:]
