"""Playback of the written dlxtp_1 tt Liberty against direct ngspice runs at points the
fit never saw: delay and slew within 5 % or 2 ps (whichever is larger), setup and hold
within 5 ps."""
import pytest

from bulty.char.playback import check
from bulty.char.reference import read_reference

from conftest import CELL

DELAY_ARCS = ["D->Q combinational", "GATE->Q rising_edge"]
CONSTRAINT_ARCS = ["GATE->D setup_falling", "GATE->D hold_falling"]


@pytest.fixture(scope="module")
def checks(char_lib, playback_direct):
    return check(char_lib, playback_direct)


def test_playback_points_are_off_the_written_grid(char_lib, playback_direct):
    lib = read_reference(char_lib)
    spec = playback_direct.spec
    for arc in spec.arcs:
        for tab in playback_direct.tables[arc.name]:
            grid, _ = lib.table(spec, arc, tab.name)
            for x in tab.grid.index_1:
                assert all(abs(x - g) > 1e-6 for g in grid.index_1), (arc.name, tab.name, x)
            for x in tab.grid.index_2:
                assert all(abs(x - g) > 1e-9 for g in grid.index_2), (arc.name, tab.name, x)


@pytest.mark.parametrize("arc", DELAY_ARCS)
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_delay_and_slew_within_5pct_or_2ps(checks, arc, table):
    mine = [c for c in checks if c.arc == arc and c.table == table]
    assert len(mine) >= 9, f"{arc} {table}: only {len(mine)} off-grid (slew, load) points"
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("arc", CONSTRAINT_ARCS)
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_setup_and_hold_within_5ps(checks, arc, table):
    mine = [c for c in checks if c.arc == arc and c.table == table]
    assert len(mine) >= 2, f"{arc} {table}: only {len(mine)} off-grid slew pairs"
    assert all(c.tolerance == 5e-12 for c in mine)
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, "\n".join(bad)
