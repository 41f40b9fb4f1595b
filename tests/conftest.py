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

import contextlib
import fcntl
import pickle
import uuid

CELL = "sky130_fd_sc_hd__dlxtp_1"
CORNER = "tt_025C_1v80"
RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex


@contextlib.contextmanager
def ngspice_lock():
    """The lock every heavy fixture below runs under: held, no fixture's ngspice run (nor the
    main job's, which writes in the root's runs/) goes on meanwhile."""
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "ngspice.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _once(name: str, make):
    """``make(folder)`` once per test run (under a lock shared by all workers); its pickled value."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    done = folder / "done.pickle"
    with ngspice_lock():
        if done.exists():
            run_id, value = pickle.loads(done.read_bytes())
            if run_id == RUN_ID:
                return value
            done.unlink()
        value = make(folder)
        done.write_bytes(pickle.dumps((RUN_ID, value)))
        return value


def _jobs() -> int:
    return len(os.sched_getaffinity(0))


def _char(folder: Path, *extra: str, cell: str = CELL, runs: Path | None = None) -> Path:
    """`bulty char` of ``cell`` at tt into ``folder`` (``extra``: more options; the default
    netlist is the extraction, the library of record), its report beside it (report.json);
    the written Liberty. The subckt it ran on is :func:`netlist_of` it."""
    from bulty.cli import main
    out = folder / f"{cell}__{CORNER}.lib"
    rc = main(["char", "--quiet", *extra, "--cell", cell, "--corner", CORNER, "--jobs", str(_jobs()),
               "--runs", str(runs or folder / "runs"), "--out", str(out), "--report", str(folder / "report.json")])
    assert rc == 0, f"bulty char {' '.join(extra)} failed"
    return out


def run_folder_of(lib: Path, cell: str = CELL) -> Path:
    """The run folder of a fixture's `bulty char` (one per netlist: ``<cell>__<corner>`` on the
    extraction, ``..__plain`` on the plain subckt, bulty.char.source.run_name); a fixture's
    folder holds one run of the cell."""
    runs = sorted(p for p in (lib.parent / "runs").glob(f"{cell}__{CORNER}*") if p.is_dir())
    assert len(runs) == 1, f"{lib.parent / 'runs'}: {len(runs)} run folders of {cell} at {CORNER}: {runs}"
    return runs[0]


def netlist_of(lib: Path, cell: str = CELL) -> Path:
    """The SPICE file of the subckt a fixture's `bulty char` ran on."""
    return run_folder_of(lib, cell) / "netlist.spice"


def _kit_points(kit) -> list[str]:
    """Options for a run on the points of the kit's shipped tables (no grid rule), the
    pushout criterion only (the one the tables carry)."""
    return ["--grid-from", str(kit.liberty(CORNER)), "--criteria", "pushout"]


MAIN_RUNS = ROOT / "runs"          # where `make`'s main job runs (bulty char's default --runs)


def _main_job(folder: Path) -> Path:
    """`make`'s main job (`bulty char` of dlxtp_1 at tt on its extraction, run folders in the
    root's runs/) again, with --resume: after `make` (.ci/run runs it first) every deck is
    byte-identical to one `make` ran and its clean result is read back, so the file is what
    this tree's ngspice runs give, without running them twice; without `make` it runs them
    all. Its run folder is linked into ``folder``/runs, as every fixture's is."""
    lib = _char(folder, "--resume", runs=MAIN_RUNS)
    link = folder / "runs" / f"{CELL}__{CORNER}"
    link.parent.mkdir(parents=True, exist_ok=True)
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(MAIN_RUNS / link.name, target_is_directory=True)
    return lib


@pytest.fixture(scope="session")
def char_lib(kit) -> Path:
    """dlxtp_1 at tt on its extraction (the library of record): the written Liberty of
    `make`'s main job, run again (:func:`_main_job`)."""
    return _once("char", _main_job)


def unchecked_of(lib: Path, cell: str = CELL) -> Path:
    """The library with every class that `bulty char` keeps in its run folder beside a
    fixture's written file (``unchecked.lib``: before the kit check left any class out)."""
    p = run_folder_of(lib, cell) / "unchecked.lib"
    assert p.is_file(), f"{p}: `bulty char` kept no library with every class"
    return p


@pytest.fixture(scope="session")
def char_unchecked(char_lib) -> Path:
    """``char_lib``'s run, every class (its setup and hold among them: the library of record
    leaves them out, UNMET.md)."""
    return unchecked_of(char_lib)


@pytest.fixture(scope="session")
def char_netlist(char_lib) -> Path:
    """The extracted subckt ``char_lib`` was made on, as a SPICE file."""
    return netlist_of(char_lib)


@pytest.fixture(scope="session")
def char_report(char_lib) -> Path:
    """``char_lib``'s `bulty char --report` (leakage per state, the kit check, ...)."""
    return char_lib.parent / "report.json"


@pytest.fixture(scope="session")
def char_plain_lib(kit) -> Path:
    """A fresh `bulty char --plain` of dlxtp_1 on the shipped tables' own points (the
    statement's acceptance B compares it with them point by point): classes over 25 % left out."""
    return _once("char_plain", lambda folder: _char(folder, "--plain", *_kit_points(kit)))


@pytest.fixture(scope="session")
def playback_direct(kit, char_lib, char_netlist):
    """ngspice at the centre of every grid cell of the written tables (the fit never
    saw them), on the netlist the file was made on."""
    from bulty.char.playback import direct
    from bulty.char.source import from_file

    def make(folder: Path):
        return direct(kit, CELL, CORNER, char_lib, folder / "runs", jobs=_jobs(),
                      net=from_file(char_netlist, CELL))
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
# CI plays the committed sdfxtp_1 sample back at the centres of at most 7 intervals per axis
# of each constraint table, evenly spread with both ends kept (every centre of the delay
# tables, two points in every pulse-width interval): the full playback, every centre
# (`bulty playback` without --most), does not fit CI's time beside the clock gates; its
# record is samples/<cell>__<corner>.playback.txt
FF_PLAYBACK_MOST = 7


@pytest.fixture(scope="session")
def ff_lib() -> Path:
    """The committed sdfxtp_1 tt Liberty (bulty's own ngspice runs on the cell's extraction,
    grids grown by the rule)."""
    assert FF_SAMPLE.exists(), f"{FF_SAMPLE} is not committed"
    return FF_SAMPLE


@pytest.fixture(scope="session")
def ff_report() -> Path:
    """The committed sample's short report (leakage per state, the kit check, ...)."""
    assert FF_REPORT.exists(), f"{FF_REPORT} is not committed"
    return FF_REPORT


@pytest.fixture(scope="session")
def ff_netlist(kit) -> Path:
    """sdfxtp_1's extraction (LVS-matched to the kit's netlist), as a SPICE file: the
    netlist the sample was made on."""
    from bulty.char.source import netlist

    def make(folder: Path):
        return netlist(kit, FF, "extracted", folder).write(folder / "netlist.spice")
    return _once("ff_netlist", make)


@pytest.fixture(scope="session")
def ff_fresh(kit) -> Path:
    """A fresh sdfxtp_1 run on its extraction at the fixed sample of points: the kit's grid points."""
    return _once("ff_fresh", lambda folder: _char(folder, *_kit_points(kit), cell=FF))


@pytest.fixture(scope="session")
def ff_plain_lib(kit) -> Path:
    """sdfxtp_1 on the kit's plain subckt, at the kit's grid points: classes over 25 % left out."""
    return _once("ff_plain", lambda folder: _char(folder, "--plain", *_kit_points(kit), cell=FF))


@pytest.fixture(scope="session")
def ff_playback_direct(kit, ff_lib, ff_netlist):
    """ngspice at the centre of every grid cell of every table of the committed sdfxtp_1
    sample, on the extraction."""
    from bulty.char.playback import direct
    from bulty.char.source import from_file

    def make(folder: Path):
        return direct(kit, FF, CORNER, ff_lib, folder / "runs", jobs=_jobs(), most=FF_PLAYBACK_MOST,
                      net=from_file(ff_netlist, FF))
    return _once("ff_playback", make)


# -- the clock gates dlclkp_1 and sdlclkp_4 ----------------------------------------------
#
# As for sdfxtp_1: CI checks each committed sample (the library of record, on the cell's
# extraction) with a fresh run at the kit's grid points (within 0.1 ps of the sample) and
# plays it back at the centre of every grid cell; it characterises each plain subckt
# (acceptance B): dlclkp_1's in full, with the grid rule (its file keeps the GATE setup arc,
# which the library of record leaves out, so fault (a) is planted on it and played back on
# the plain subckt), sdlclkp_4's at the kit's points.

ICG = "sky130_fd_sc_hd__dlclkp_1"
SICG = "sky130_fd_sc_hd__sdlclkp_4"
GATES = {"dlclkp_1": ICG, "sdlclkp_4": SICG}


def sample_lib(cell: str) -> Path:
    p = ROOT / "samples" / f"{cell}__{CORNER}.lib"
    assert p.exists(), f"{p} is not committed"
    return p


def sample_report(cell: str) -> Path:
    p = ROOT / "samples" / f"{cell}__{CORNER}.report.json"
    assert p.exists(), f"{p} is not committed"
    return p


def _extraction(kit, cell: str, name: str) -> Path:
    from bulty.char.source import netlist

    def make(folder: Path):
        return netlist(kit, cell, "extracted", folder).write(folder / "netlist.spice")
    return _once(name, make)


def _sample_playback(kit, cell: str, lib: Path, net: Path, name: str):
    from bulty.char.playback import direct
    from bulty.char.source import from_file

    def make(folder: Path):
        return direct(kit, cell, CORNER, lib, folder / "runs", jobs=_jobs(), net=from_file(net, cell))
    return _once(name, make)


@pytest.fixture(scope="session")
def icg_lib() -> Path:
    """The committed dlclkp_1 tt Liberty (its extraction, grids grown by the rule)."""
    return sample_lib(ICG)


@pytest.fixture(scope="session")
def sicg_lib() -> Path:
    """The committed sdlclkp_4 tt Liberty."""
    return sample_lib(SICG)


@pytest.fixture(scope="session")
def icg_netlist(kit) -> Path:
    return _extraction(kit, ICG, "icg_netlist")


@pytest.fixture(scope="session")
def sicg_netlist(kit) -> Path:
    return _extraction(kit, SICG, "sicg_netlist")


@pytest.fixture(scope="session")
def icg_fresh(kit) -> Path:
    """A fresh dlclkp_1 run on its extraction at the kit's grid points, both criteria of every
    enable check in its report.json (the tables carry the second)."""
    return _once("icg_fresh", lambda folder: _char(folder, "--grid-from", str(kit.liberty(CORNER)), cell=ICG))


@pytest.fixture(scope="session")
def sicg_fresh(kit) -> Path:
    """A fresh sdlclkp_4 run on its extraction at the kit's grid points."""
    return _once("sicg_fresh", lambda folder: _char(folder, *_kit_points(kit), cell=SICG))


@pytest.fixture(scope="session")
def icg_plain_lib(kit) -> Path:
    """dlclkp_1 on the kit's plain subckt, every arc with the grid rule (the pushout criterion,
    the one the tables carry): classes over 25 % left out (its GATE setup and hold among
    them: UNMET.md)."""
    return _once("icg_plain", lambda folder: _char(folder, "--plain", "--criteria", "pushout", cell=ICG))


@pytest.fixture(scope="session")
def icg_plain_unchecked(icg_plain_lib) -> Path:
    """The same run's library with every class, before the kit check left any out
    (``unchecked.lib``, kept by `bulty char` in its run folder): its GATE setup tables, from
    the run's own ngspice, are where fault (a) is planted (no written dlclkp_1 file holds
    that arc: UNMET.md)."""
    return unchecked_of(icg_plain_lib, ICG)


@pytest.fixture(scope="session")
def sicg_plain_lib(kit) -> Path:
    """sdlclkp_4 on the kit's plain subckt at the kit's grid points."""
    return _once("sicg_plain", lambda folder: _char(folder, "--plain", *_kit_points(kit), cell=SICG))


@pytest.fixture(scope="session")
def icg_playback_direct(kit, icg_lib, icg_netlist):
    """ngspice at the centre of every grid cell of every table of the dlclkp_1 sample."""
    return _sample_playback(kit, ICG, icg_lib, icg_netlist, "icg_playback")


@pytest.fixture(scope="session")
def sicg_playback_direct(kit, sicg_lib, sicg_netlist):
    """ngspice at the centre of every grid cell of every table of the sdlclkp_4 sample."""
    return _sample_playback(kit, SICG, sicg_lib, sicg_netlist, "sicg_playback")


@pytest.fixture(scope="session")
def icg_plain_playback(kit, icg_plain_unchecked):
    """ngspice on the plain subckt at the centre of every grid cell of every table of the plain
    dlclkp_1 run (its library with every class: the written plain file's tables are among
    them): the reference the written file and fault (a)'s copy are checked against."""
    from bulty.char.playback import direct

    def make(folder: Path):
        return direct(kit, ICG, CORNER, icg_plain_unchecked, folder / "runs", jobs=_jobs(), net=None)
    return _once("icg_plain_playback", make)


# -- listed misses: a strict xfail fails only for the reason its UNMET.md row names --------
#
# Every xfail of the suite is tests/listed.py's (strict, raises=ListedMiss, its reason the
# row); the hooks below refuse any other xfail mark at collection and turn into a failure an
# xfail that ended in anything but a ListedMiss naming its own row (tests/listed.py).

from listed import pytest_collection_modifyitems, pytest_runtest_makereport  # noqa: E402,F401
