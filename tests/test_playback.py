"""Playback of the written dlxtp_1 tt Liberty against direct ngspice runs at the centre
of every grid cell of every table (points the fit and the grid rule never saw): delay
and slew within 5 % or 2 ps (whichever is larger) at each of the 6x6 centres of a 7x7
table, setup and hold within 5 ps at every centre of the grown constraint grid, GATE's
min_pulse_width within 5 ps at two points inside every interval of its grown axis."""
import pytest

from bulty import gates
from bulty.char.playback import check
from bulty.char.reference import read_reference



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
            assert len(tab.grid.index_2) == max(0, len(grid.index_2) - 1)
            if not grid.index_2:      # a one-axis table: two points inside each interval
                assert len(tab.grid.index_1) == 2 * (len(grid.index_1) - 1)


def _cells(char_lib, playback_direct, arc_name, table):
    """(rows - 1) x (columns - 1) of the written table: its number of grid cells (the
    intervals of a one-axis table)."""
    lib = read_reference(char_lib)
    spec = playback_direct.spec
    arc = next(a for a in spec.arcs if a.name == arc_name)
    grid, _ = lib.table(spec, arc, table)
    return (len(grid.index_1) - 1) * max(1, len(grid.index_2) - 1)


@pytest.mark.parametrize("arc", DELAY_ARCS)
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_delay_and_slew_within_5pct_or_2ps(checks, char_lib, playback_direct, arc, table):
    mine = [c for c in checks if c.arc == arc and c.table == table]
    assert len(mine) == _cells(char_lib, playback_direct, arc, table) == 36, (
        f"{arc} {table}: {len(mine)} (slew, load) centres")
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("arc", CONSTRAINT_ARCS)
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_setup_and_hold_within_5ps(checks, char_lib, playback_direct, arc, table):
    mine = [c for c in checks if c.arc == arc and c.table == table]
    assert len(mine) == _cells(char_lib, playback_direct, arc, table) >= 16, (
        f"{arc} {table}: {len(mine)} slew-pair centres")
    assert all(c.tolerance == gates.CONSTRAINT_ABS for c in mine)
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, "\n".join(bad)


def test_min_pulse_width_within_5ps(checks, char_lib, playback_direct):
    """GATE high min_pulse_width at two points inside every interval of its grown axis (a
    quarter and three quarters of the way: never the rule's midpoints)."""
    import json
    mine = [c for c in checks if c.arc == "GATE->GATE min_pulse_width"]
    assert {c.table for c in mine} == {"rise_constraint"}
    assert len(mine) == 2 * _cells(char_lib, playback_direct, "GATE->GATE min_pulse_width",
                                   "rise_constraint") >= 10
    rule = json.loads((char_lib.parent / "report.json").read_text())["grid_rule"]["GATE->GATE min_pulse_width"]
    seen = [m[2] for m in rule["midpoints"]]
    assert not [c for c in mine for x in seen if abs(c.x1 * 1e9 - x) <= 1e-9 * x]
    assert all(c.tolerance == gates.PULSE_ABS and c.x2 is None for c in mine)
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, "\n".join(bad)


def test_grid_rule_runs_are_never_playback_points(char_lib, playback_direct):
    """The refinement's own midpoints (in `bulty char --report`) are not among the
    playback's centres: the playback is independent of the runs that shaped the grid."""
    import json
    rule = json.loads((char_lib.parent / "report.json").read_text())["grid_rule"]
    assert sorted(rule) == sorted(CONSTRAINT_ARCS + ["GATE->GATE min_pulse_width"])
    for arc in CONSTRAINT_ARCS:
        mids = {(m[2], m[3]) for m in rule[arc]["midpoints"]}
        tab = next(t for t in playback_direct.tables[arc] if t.name == "rise_constraint")
        centres = [(a, b) for a in tab.grid.index_1 for b in tab.grid.index_2]
        near = [(p, q) for p in centres for q in mids
                if abs(p[0] - q[0]) <= 1e-9 * max(1, q[0]) and abs(p[1] - q[1]) <= 1e-9 * max(1, q[1])]
        assert mids and centres and near == [], near[:3]
