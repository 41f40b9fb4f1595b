"""Shared fixtures. A test that needs the kit fails with ``nokit`` when it is absent:
it never passes, and it is never skipped."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from bulty import kit as kitmod

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
BUILD = ROOT / "build" / "test"


@pytest.fixture(scope="session")
def kit() -> kitmod.Kit:
    """sky130A under $PDK_ROOT; raises NoKit('nokit: ...') when absent."""
    return kitmod.load()


@pytest.fixture(scope="session")
def build_dir() -> Path:
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


# -- heavy ngspice work, done once per test run and shared by xdist workers --------
#
# A fixture below runs ngspice with a pool as wide as the machine, so only one
# such run goes at a time (a file lock); its result is stored under build/test
# with the run's id, and every worker of the same run reuses it.

import fcntl
import pickle
import uuid

CELL = "sky130_fd_sc_hd__dlxtp_1"
CORNER = "tt_025C_1v80"
RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex


def _once(name: str, make):
    """``make(folder)`` once per test run (under a lock shared by all workers); its pickled value."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    done = folder / "done.pickle"
    with open(BUILD / "ngspice.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if done.exists():
                run_id, value = pickle.loads(done.read_bytes())
                if run_id == RUN_ID:
                    return value
                done.unlink()
            value = make(folder)
            done.write_bytes(pickle.dumps((RUN_ID, value)))
            return value
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _jobs() -> int:
    return len(os.sched_getaffinity(0))


def _char(folder: Path, *extra: str) -> Path:
    """`bulty char` of dlxtp_1 at tt into ``folder`` (``extra``: more options); the written Liberty."""
    from bulty.cli import main
    out = folder / f"{CELL}__{CORNER}.lib"
    rc = main(["char", "--quiet", *extra, "--cell", CELL, "--corner", CORNER, "--jobs", str(_jobs()),
               "--runs", str(folder / "runs"), "--out", str(out)])
    assert rc == 0, f"bulty char {' '.join(extra)} failed"
    return out


@pytest.fixture(scope="session")
def char_lib(kit) -> Path:
    """A fresh `bulty char` of dlxtp_1 at tt from the kit's netlist: the written Liberty."""
    return _once("char", lambda folder: _char(folder, "--report", str(folder / "report.json")))


@pytest.fixture(scope="session")
def char_extracted_lib(kit) -> Path:
    """A fresh `bulty char --extracted` of dlxtp_1 at tt: Magic's extraction with parasitic C,
    on the shipped tables' own points (it is compared with them point by point)."""
    return _once("char_extracted", lambda folder: _char(folder, "--extracted",
                                                        "--grid-from", str(kit.liberty(CORNER))))


@pytest.fixture(scope="session")
def playback_direct(kit, char_lib):
    """ngspice at the centre of every grid cell of the written tables (the fit never
    saw them), on the kit's netlist."""
    from bulty.char.playback import direct

    def make(folder: Path):
        return direct(kit, CELL, CORNER, char_lib, folder / "runs", jobs=_jobs())
    return _once("playback", make)


# -- the scan flip-flop sdfxtp_1 -------------------------------------------------------
#
# Its full characterisation (the grid rule on six constraint arcs) takes far longer than
# CI may on two cores, so CI checks the committed sample instead: a fresh run at a fixed
# sample of points (the kit's grid points, which the grid rule always keeps and measures
# first, each bisection from the same wide bracket) agrees with it within 0.1 ps, and
# playback, the witness, the kit comparison and sign-off all read the committed file.

FF = "sky130_fd_sc_hd__sdfxtp_1"
FF_SAMPLE = ROOT / "samples" / f"{FF}__{CORNER}.lib"
FF_REPORT = ROOT / "samples" / f"{FF}__{CORNER}.report.json"
# CI plays sdfxtp_1's constraint tables back at the centres of at most this many intervals of
# each axis (evenly spread); `bulty playback` without --most, run once on the sample, covers
# every cell (samples/..playback.txt)
FF_PLAYBACK_MOST = 5


@pytest.fixture(scope="session")
def ff_lib() -> Path:
    """The committed sdfxtp_1 tt Liberty (bulty's own ngspice runs, grids grown by the rule)."""
    assert FF_SAMPLE.exists(), f"{FF_SAMPLE} is not committed"
    return FF_SAMPLE


def _char_at_kit_points(folder: Path, cell: str, subckt: str | None = None, netlist: str = "kit") -> Path:
    """``cell`` characterised on the points of the kit's shipped tables (no grid rule), the
    pushout criterion only (the one the tables carry); the written Liberty, its report
    (`bulty char --report`) beside it as report.json."""
    import json
    from bulty.char.cells import spec
    from bulty.char.characterise import characterise
    from bulty.char.cli import report_dict
    from bulty.char.reference import reference, table_grids
    from bulty.char.write import write_liberty
    kit = kitmod.load()
    ref = reference(kit, CORNER)
    grids = table_grids(ref, spec(cell), ref)
    res = characterise(kit, cell, CORNER, folder / "runs", jobs=_jobs(), subckt=subckt, netlist=netlist,
                       ref=ref, grids=grids, criteria=("pushout",))
    w, h = kit.cell_size(cell)
    (folder / "report.json").write_text(json.dumps(report_dict(res), indent=1) + "\n")
    return write_liberty(res, ref, w * h, folder / f"{cell}__{CORNER}.lib")


@pytest.fixture(scope="session")
def ff_fresh(kit) -> Path:
    """A fresh sdfxtp_1 run at the fixed sample of points: the kit's grid points."""
    return _once("ff_fresh", lambda folder: _char_at_kit_points(folder, FF))


@pytest.fixture(scope="session")
def ff_extracted_lib(kit) -> Path:
    """sdfxtp_1 on Magic's extraction with parasitic C, at the kit's grid points."""
    from bulty.layout.pex import extracted_subckt

    def make(folder: Path):
        sub = extracted_subckt(kit, FF, folder / "pex")
        return _char_at_kit_points(folder, FF, sub, "Magic extraction with parasitic C")
    return _once("ff_extracted", make)


@pytest.fixture(scope="session")
def ff_playback_direct(kit, ff_lib):
    """ngspice at the centre of every grid cell of the committed sdfxtp_1 delay and pulse-width
    tables, and of a fixed, evenly spread sample of each constraint table's cells."""
    from bulty.char.playback import direct

    def make(folder: Path):
        return direct(kit, FF, CORNER, ff_lib, folder / "runs", jobs=_jobs(), most=FF_PLAYBACK_MOST)
    return _once("ff_playback", make)
