"""Independent path decks (tests/witness/borrow_path.sp, ffpath_path.sp; tests/witness/PATHS.md):
OpenSTA's timed paths of the two labs against SPICE written without bulty's templates.

On the file under test every arrival OpenSTA times (from the edge that launched it)
agrees with the independent deck within the path gate (bulty.gates.path_ok, 10 %), on
the netlist the file was made on. Copies of the file with D->Q (the latch) or CLK->Q (the
flop) cell_rise and cell_fall swapped, or doubled, FAIL: on the arrivals whose paths cross
that arc, while every other arrival still passes.

The library of record leaves out dlxtp_1's setup and hold (UNMET.md): OpenSTA borrows no time
at the latches and times no D->Q through an open one, so on ``char_lib`` the borrowing
pipeline's tests stay in as strict xfails named by that row (a ListedMiss where the file is read
and found without the setup), and run, and pass, on the same run's library with every class; the
flop's path times ff1's CLK->Q whatever checks ff2 has, and passes.

The files: ``char_lib`` on ``char_netlist`` (dlxtp_1), ``ff_lib`` on ``ff_netlist``
(sdfxtp_1); $BULTY_PATHS_LIB with $BULTY_PATHS_NETLIST, $BULTY_PATHS_FF_LIB with
$BULTY_PATHS_FF_NETLIST stand in for them (e.g. a library made on the plain subckt with a
SPICE file of that subckt). ngspice runs are cached by their text under build/test/paths:
a planted copy's OpenSTA settings are the good file's, so its decks are the good file's.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from bulty import gates
from bulty.liberty.parser import read
from bulty.signoff import borrow
from conftest import unchecked_of
from listed import arc_xfail, need_arc
from witness import paths
from witness.sabotage import DELAY, swap_timing, x2_timing

pytestmark = pytest.mark.xdist_group("paths")
# the latch's setup at D is left out of the library of record (UNMET.md; a file named by
# $BULTY_PATHS_LIB is judged as it is): OpenSTA borrows no time at the latches there
NO_BORROW = arc_xfail(borrow.CELL, "D", "GATE", "setup_falling", condition=not os.environ.get("BULTY_PATHS_LIB"))
# the borrowing pipeline's tests run on the file under test (a strict xfail by that row) and
# on the same run's library with every class, which holds the setup: there they pass
LATCHES = [pytest.param("record", marks=NO_BORROW), "every class"]


def _borrows(lib: Path) -> None:
    """The borrowing pipeline needs the latch's setup at D: a ListedMiss by its row where the
    file leaves it out."""
    need_arc(lib, borrow.CELL, "D", "GATE", "setup_falling")

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "test" / "paths"


def _files(request, env_lib: str, env_net: str, lib_fixture: str, net_fixture: str) -> tuple[Path, Path]:
    lib, net = os.environ.get(env_lib), os.environ.get(env_net)
    if lib or net:
        assert lib and net, f"set both ${env_lib} and ${env_net} (a library and the netlist it was made on)"
        return Path(lib).resolve(), Path(net).resolve()
    return Path(request.getfixturevalue(lib_fixture)), Path(request.getfixturevalue(net_fixture))


@pytest.fixture(scope="module")
def latch(request) -> tuple[Path, Path]:
    """The latch's file under test and its netlist; parametrised indirectly by LATCHES, "every
    class" is ``char_lib``'s run's library with every class, on ``char_netlist``."""
    if getattr(request, "param", "record") == "every class":
        return (unchecked_of(Path(request.getfixturevalue("char_lib"))),
                Path(request.getfixturevalue("char_netlist")))
    return _files(request, "BULTY_PATHS_LIB", "BULTY_PATHS_NETLIST", "char_lib", "char_netlist")


@pytest.fixture(scope="module")
def flop(request) -> tuple[Path, Path]:
    return _files(request, "BULTY_PATHS_FF_LIB", "BULTY_PATHS_FF_NETLIST", "ff_lib", "ff_netlist")


class _Labs(dict):
    """Each lab's checks on the good file, run when first asked for (the borrow lab's run
    raises on a file without the latch's setup arc, which the flop's tests do not need)."""

    def __init__(self, latch, flop):
        super().__init__()
        self.files = {"borrow": latch, "ffpath": flop}

    def __missing__(self, lab: str) -> list:
        if lab == "borrow":
            _borrows(self.files["borrow"][0])
        self[lab] = paths.run(lab, *self.files[lab], OUT)
        return self[lab]


_GOOD: dict[tuple, _Labs] = {}


@pytest.fixture(scope="module")
def good(latch, flop) -> dict[str, list]:
    """Each lab's checks on the good files (one set per latch file)."""
    return _GOOD.setdefault((latch, flop), _Labs(latch, flop))


def _table(checks) -> str:
    return "\n".join(map(str, checks))


def _planted(lib: Path, name: str, edit) -> Path:
    copy = OUT / "planted" / f"{name}.lib"
    copy.parent.mkdir(parents=True, exist_ok=True)
    planted = read(lib)
    edit(planted.cells()[0])
    copy.write_text(planted.render())
    return copy


# -- the good file ---------------------------------------------------------------------------

@pytest.mark.parametrize("lab, latch", [pytest.param("borrow", "record", marks=NO_BORROW, id="borrow"),
                                        pytest.param("borrow", "every class", id="borrow on every class"),
                                        pytest.param("ffpath", "record", id="ffpath")], indirect=["latch"])
def test_opensta_agrees_with_the_independent_deck(good, lab, latch):
    checks = good[lab]
    assert len(checks) == {"borrow": 12, "ffpath": 6}[lab]
    assert all(c.ok for c in checks), (f"OpenSTA off the independent deck by more than "
                                       f"{gates.PATH_REL:.0%}:\n{_table(checks)}")


@pytest.mark.parametrize("latch", LATCHES, indirect=True)
def test_the_borrow_deck_times_both_edges_through_an_open_latch(good, latch):
    """The open scenario's data edges pass the open L1: both of its Q edges are D->Q from d's
    own edge; the borrowing scenario's L2 rises D->Q, launched at phi1."""
    by = {(c.scenario, c.arrival): c for c in good["borrow"]}
    for e in ("rise", "fall"):
        c = by[("open", f"L1_Q_{e}")]
        assert (c.source, c.through) == ("d", ("L1 D->Q",)), str(c)
    c = by[("borrow", "L2_Q_rise")]
    assert (c.source, c.through) == ("phi1", ("L1 GATE->Q", "L2 D->Q")), str(c)


@pytest.mark.parametrize("latch", LATCHES, indirect=True)
def test_the_product_lab_times_from_the_same_launching_edges(latch, tmp_path):
    """bulty's borrow lab reads OpenSTA's launches as the witness does (its own parser)."""
    lib, _ = latch
    _borrows(lib)
    for scenario, overrides in paths.LABS["borrow"]["scenarios"].items():
        sta = paths.run_sta("borrow", lib, scenario, tmp_path)
        mine = paths.borrow_launches(sta)
        product = borrow.run_sta(lib, tmp_path, overrides, f"product_{scenario}.log").launches
        assert set(mine) == set(product)
        for key, (src, delay, arcs) in mine.items():
            la = product[key]
            assert (la.source, la.through) == (src, arcs) and la.delay == pytest.approx(delay, abs=1e-9), key


# -- planted copies ----------------------------------------------------------------------------

LATCH_PLANTS = {
    "dq_swap": swap_timing("Q", "combinational", [("cell_rise", "cell_fall")]),
    "dq_x2": x2_timing("Q", "combinational", DELAY),
}
FLOP_PLANTS = {
    "ck_swap": swap_timing("Q", "rising_edge", [("cell_rise", "cell_fall")]),
    "ck_x2": x2_timing("Q", "rising_edge", DELAY),
}


@pytest.mark.parametrize("latch", LATCHES, indirect=True)
@pytest.mark.parametrize("name", sorted(LATCH_PLANTS))
def test_a_planted_d_to_q_fails_the_borrow_deck(good, latch, name):
    lib, net = latch
    assert good["borrow"]            # the good file's runs come first
    which = "every_class" if "unchecked" in lib.name else "record"
    checks = paths.run("borrow", _planted(lib, f"{which}_{name}", LATCH_PLANTS[name]), net, OUT)
    failed = [c for c in checks if not c.ok]
    assert {("open", "L1_Q_rise"), ("open", "L1_Q_fall")} <= {(c.scenario, c.arrival) for c in failed}, \
        f"{name} not caught:\n{_table(checks)}"
    # only arrivals whose paths cross a D->Q arc move; every other one still passes
    assert all(any(a.endswith("D->Q") for a in c.through) for c in failed), _table(checks)
    untouched = [c for c in checks if not any(a.endswith("D->Q") for a in c.through)]
    assert untouched and all(c.ok for c in untouched), _table(checks)


@pytest.mark.parametrize("name", sorted(FLOP_PLANTS))
def test_a_planted_clk_to_q_fails_the_ffpath_deck(good, flop, name):
    lib, net = flop
    checks = paths.run("ffpath", _planted(lib, name, FLOP_PLANTS[name]), net, OUT)
    failed = {(c.scenario, c.arrival) for c in checks if not c.ok}
    # with n1 loaded by 0.05 pF CLK->Q's rise and fall lie far apart: both edges fail there
    assert {("se0_load", "ff2_D_rise"), ("se0_load", "ff2_D_fall")} <= failed, f"{name} not caught:\n{_table(checks)}"
    if name == "ck_x2":
        assert len(failed) == len(checks), _table(checks)


# -- the runner ----------------------------------------------------------------------------------

def test_the_runner_refuses_a_netlist_wired_otherwise(tmp_path):
    bad = tmp_path / "cell.sp"
    bad.write_text(".subckt sky130_fd_sc_hd__dlxtp_1 GATE D VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(RuntimeError, match="the deck wires"):
        paths.cell_text(bad, "sky130_fd_sc_hd__dlxtp_1", paths.LABS["borrow"]["ports"])


def test_the_committed_decks_name_no_machine_path():
    """The models come from $PDK_ROOT at run time (path_kit.inc, written per run)."""
    for name in ("borrow_path.sp", "ffpath_path.sp", "borrow_path.params", "ffpath_path.params",
                 "PATHS.md", "paths.py"):
        text = (ROOT / "tests" / "witness" / name).read_text()
        assert not re.search(r"/(opt|work|home|tmp)/", text), name
