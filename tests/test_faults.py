"""Planted faults, each caught by a value outside its tolerance on its own arc (by the
playback against direct ngspice runs), never by a simulator error:
(a) dlxtp_1's input-gate PMOS (the kit's X3) with its channel length doubled in the
    extraction the library of record is made on, re-characterised: caught on D->Q or setup (the
    arcs of the two the library of record holds: its setup is left out, UNMET.md, so D->Q
    alone is re-characterised and played back); (b) time_unit off by 1000: caught by the playback;
(c) cell_rise and cell_fall swapped on GATE->Q: caught on GATE->Q where they differ.
The faulty copies are the tests' own (tests/planted.py), each marked as a deliberate test fault."""
import pytest

from bulty.char.characterise import characterise
from bulty.char.playback import check
from bulty.char.cells import spec
from bulty.char.reference import read_reference, reference, table_grids
from bulty.char.write import write_liberty

import planted as faults
from conftest import BUILD, CELL, CORNER, _jobs, _once

FAULT_ARCS = ["D->Q combinational", "GATE->D setup_falling"]


def _fault_arcs(lib) -> list[str]:
    """FAULT_ARCS that the good library holds (the playback measures those alone)."""
    ref, sp = read_reference(lib), spec(CELL)
    return [a.name for a in sp.arcs if a.name in FAULT_ARCS and ref.has_arc(sp, a)]


def _faulty(kit, good: str) -> str:
    """The extraction ``good`` with the kit's X3 (its counterpart there) twice as long."""
    return faults.length_doubled(good, faults.counterpart(kit.subckt(CELL), good))


@pytest.fixture(scope="module")
def tg_fault_lib(kit, char_lib, char_netlist):
    """dlxtp_1 re-characterised (D->Q, setup) on its extraction with X3's L doubled, on the
    good library's points: no simulator error."""
    from bulty.char.source import from_file

    def make(folder):
        sub = _faulty(kit, from_file(char_netlist, CELL).subckt)
        faults.write_netlist(folder / "netlist.sp", sub, "X3's channel length doubled")
        ref = reference(kit, CORNER)
        arcs = _fault_arcs(char_lib)
        grids = table_grids(read_reference(char_lib), spec(CELL), ref)
        res = characterise(kit, CELL, CORNER, folder / "runs", jobs=_jobs(), subckt=sub,
                           netlist="deliberate test fault: X3 length doubled", ref=ref, arcs=arcs,
                           grids={k: g for k, g in grids.items() if k[0] in arcs},
                           criteria=("pushout",))
        w, h = kit.cell_size(CELL)
        return faults.mark_liberty(write_liberty(res, ref, w * h, folder / "fault_tg.lib"),
                                   "characterised on dlxtp_1 with X3's channel length doubled")
    return _once("fault_tg", make)


def _failing_arcs(checks):
    return {c.arc for c in checks if not c.ok}


def test_fault_netlist_changes_only_x3_length(kit):
    a = kit.subckt(CELL).splitlines()
    b = faults.length_doubled(kit.subckt(CELL)).splitlines()
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and len(diff) == 1
    assert diff[0][0].startswith("X3 ") and "l=150000u" in diff[0][0] and "l=300000u" in diff[0][1]


def test_fault_extraction_changes_only_x3s_counterpart_length(kit, char_netlist):
    """In the extraction, X3 is the one PMOS with X3's gate, bulk, size and source/drain
    nets; only its L changes (0.15 -> 0.3 um)."""
    from bulty.char.source import from_file
    good = from_file(char_netlist, CELL).subckt
    name = faults.counterpart(kit.subckt(CELL), good)
    a, b = good.splitlines(), _faulty(kit, good).splitlines()
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and len(diff) == 1
    assert diff[0][0].startswith(f"{name} ") and " l=0.15" in diff[0][0] and " l=0.3" in diff[0][1]
    assert "a_27_47#" in diff[0][0].split()[2] and "pfet" in diff[0][0]


def test_doubled_gate_length_caught_on_d_to_q_or_setup(tg_fault_lib, playback_direct, char_lib):
    assert "D->Q combinational" in _fault_arcs(char_lib)
    checks = check(tg_fault_lib, playback_direct, arcs=_fault_arcs(char_lib))
    assert len(checks) > 0
    bad = [c for c in checks if not c.ok]
    assert bad, "X3 with doubled L went unnoticed"
    assert {c.arc for c in bad} <= set(FAULT_ARCS)
    # the slower pull-up shows on D->Q rising delay
    assert any(c.arc == "D->Q combinational" and c.table == "cell_rise" for c in bad)


def test_time_unit_off_by_1000_caught_by_playback(char_lib, playback_direct):
    bad_lib = faults.time_unit_off(char_lib, BUILD / "faults" / "time_unit_ps.lib")
    checks = check(bad_lib, playback_direct)
    failing = _failing_arcs(checks)
    assert failing == {a.name for a in playback_direct.spec.arcs}, failing
    # and the unchanged file passes the very same checks
    assert all(c.ok for c in check(char_lib, playback_direct))


def test_rise_fall_swap_on_gate_to_q_caught_on_that_arc(char_lib, playback_direct):
    bad_lib = faults.swap_tables(char_lib, BUILD / "faults" / "swap_gate_q.lib", CELL, "Q", "GATE",
                                 "rising_edge")
    checks = check(bad_lib, playback_direct)
    assert _failing_arcs(checks) == {"GATE->Q rising_edge"}
    # wherever rise and fall differ by more than the tolerance, the point is flagged
    by_point = {}
    for c in checks:
        if c.arc == "GATE->Q rising_edge" and c.table in ("cell_rise", "cell_fall"):
            by_point.setdefault((c.x1, c.x2), {})[c.table] = c
    assert len(by_point) >= 9
    for pt, cs in by_point.items():
        r, f = cs["cell_rise"], cs["cell_fall"]
        if abs(r.direct - f.direct) > r.tolerance + f.tolerance:
            assert not r.ok and not f.ok, (pt, str(r), str(f))
