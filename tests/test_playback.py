"""Playback of the written tt Liberty files against direct ngspice runs at the centre of every
grid cell of every table (points the fit and the grid rule never saw): delay and slew within
5 % or 2 ps (whichever is larger) at each of the 6x6 centres of a 7x7 table, setup and hold
within 5 ps at every centre of the grown constraint grid (sdfxtp_1: the centres of 7
intervals per axis, evenly spread), min_pulse_width within 5 ps at two points inside every
interval of its grown axis. dlxtp_1: the fresh run; sdfxtp_1, dlclkp_1 and sdlclkp_4: the
committed samples (CI re-characterises them only at a fixed sample of points).

Playback checks what a file holds. The library of record leaves out the classes that miss
the kit's tables (UNMET.md): dlxtp_1's setup and hold, sdfxtp_1's D setup and hold and SCE
hold, every setup and hold of the clock gates and their CLK pulse widths; the lists below
name what is written, and test_every_written_arc_is_played_back holds them to the files."""
import json

import pytest

from bulty import gates
from bulty.char.playback import check
from bulty.char.reference import read_reference

from conftest import CORNER, FF_PLAYBACK_MOST, FF_REPORT, ICG, ROOT, SICG

# cell -> its Liberty fixture, its playback fixture, its arcs, and where its `bulty char
# --report` lies (dlxtp_1: beside the fresh file; sdfxtp_1: committed beside the sample)
CELLS = {
    "dlxtp_1": dict(lib="char_lib", direct="playback_direct", report=None, most=None,
                    delay=["D->Q combinational", "GATE->Q rising_edge"],
                    cons=[],
                    pulse=("GATE->GATE min_pulse_width", ("rise_constraint",))),
    "sdfxtp_1": dict(lib="ff_lib", direct="ff_playback_direct", report=FF_REPORT, most=FF_PLAYBACK_MOST,
                     delay=["CLK->Q rising_edge"],
                     cons=["CLK->SCD setup_rising", "CLK->SCD hold_rising", "CLK->SCE setup_rising"],
                     pulse=("CLK->CLK min_pulse_width", ("rise_constraint", "fall_constraint"))),
    # the clock gates: their committed samples (the library of record), CLK->GCLK alone (their
    # enable checks and pulse widths miss the kit's tables: UNMET.md)
    "dlclkp_1": dict(lib="icg_lib", direct="icg_playback_direct",
                     report=ROOT / "samples" / f"{ICG}__{CORNER}.report.json", most=None,
                     delay=["CLK->GCLK combinational"], cons=[], pulse=None),
    "sdlclkp_4": dict(lib="sicg_lib", direct="sicg_playback_direct",
                      report=ROOT / "samples" / f"{SICG}__{CORNER}.report.json", most=None,
                      delay=["CLK->GCLK combinational"], cons=[], pulse=None),
}
DELAY = [(c, a, t) for c, v in CELLS.items() for a in v["delay"]
         for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
CONS = [(c, a, t) for c, v in CELLS.items() for a in v["cons"] for t in ("rise_constraint", "fall_constraint")]
PULSE = [(c, v["pulse"][0], t) for c, v in CELLS.items() if v["pulse"] for t in v["pulse"][1]]


class Played:
    """One cell's written file, its direct runs and the checks of one against the other."""

    def __init__(self, request, cell):
        self.row = CELLS[cell]
        self.lib = request.getfixturevalue(self.row["lib"])
        self.direct = request.getfixturevalue(self.row["direct"])
        self.checks = check(self.lib, self.direct)

    def cells(self, arc_name, table, most: int | None = None) -> int:
        """(rows - 1) x (columns - 1) of the written table: its number of grid cells (the
        intervals of a one-axis table); ``most``: intervals per axis at most."""
        lib = read_reference(self.lib)
        spec = self.direct.spec
        arc = next(a for a in spec.arcs if a.name == arc_name)
        grid, _ = lib.table(spec, arc, table)
        n1, n2 = len(grid.index_1) - 1, max(1, len(grid.index_2) - 1)
        return min(n1, most or n1) * min(n2, most or n2)

    def rule(self) -> dict:
        rep = self.row["report"] or self.lib.parent / "report.json"
        return json.loads(rep.read_text())["grid_rule"]


_PLAYED: dict[str, Played] = {}


def _played(request, cell) -> Played:
    if cell not in _PLAYED:
        _PLAYED[cell] = Played(request, cell)
    return _PLAYED[cell]


@pytest.fixture(params=list(CELLS))
def played(request) -> Played:
    return _played(request, request.param)


def test_every_written_arc_is_played_back(played):
    """The arcs listed above are exactly the timing arcs the file holds (a class left out of
    it, or written again, shows here), and playback measured each of them."""
    lib = read_reference(played.lib)
    spec = played.direct.spec
    written = {a.name for a in spec.arcs if lib.has_arc(spec, a)}
    row = played.row
    assert written == set(row["delay"] + row["cons"] + ([row["pulse"][0]] if row["pulse"] else []))
    assert {a for a in played.direct.tables} == written


def test_playback_points_are_off_the_written_grid(played):
    lib = read_reference(played.lib)
    spec = played.direct.spec
    for arc in spec.arcs:
        for tab in played.direct.tables[arc.name]:
            grid, _ = lib.table(spec, arc, tab.name)
            for x in tab.grid.index_1:
                assert all(abs(x - g) > 1e-6 for g in grid.index_1), (arc.name, tab.name, x)
            for x in tab.grid.index_2:
                assert all(abs(x - g) > 1e-9 for g in grid.index_2), (arc.name, tab.name, x)
            most = played.row["most"] if tab.name in ("rise_constraint", "fall_constraint") else None
            assert len(tab.grid.index_2) == min(max(0, len(grid.index_2) - 1), most or 99)
            if not grid.index_2:      # a one-axis table: two points inside each interval
                assert len(tab.grid.index_1) == 2 * (len(grid.index_1) - 1)


@pytest.mark.parametrize("cell, arc, table", DELAY, ids=[f"{c} {a} {t}" for c, a, t in DELAY])
def test_delay_and_slew_within_5pct_or_2ps(request, cell, arc, table):
    p = _played(request, cell)
    mine = [c for c in p.checks if c.arc == arc and c.table == table]
    assert len(mine) == p.cells(arc, table) == 36, f"{arc} {table}: {len(mine)} (slew, load) centres"
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell, arc, table", CONS, ids=[f"{c} {a} {t}" for c, a, t in CONS])
def test_setup_and_hold_within_5ps(request, cell, arc, table):
    """At every centre (dlxtp_1 and the clock gates), at a fixed spread of them (sdfxtp_1:
    the centres of 7 intervals per axis, conftest.FF_PLAYBACK_MOST)."""
    p = _played(request, cell)
    mine = [c for c in p.checks if c.arc == arc and c.table == table]
    assert len(mine) == p.cells(arc, table, p.row["most"]) >= 16, f"{arc} {table}: {len(mine)} slew-pair centres"
    assert all(c.tolerance == gates.CONSTRAINT_ABS for c in mine)
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell, arc, table", PULSE, ids=[f"{c} {a} {t}" for c, a, t in PULSE])
def test_min_pulse_width_within_5ps(request, cell, arc, table):
    """Pulse widths at two points inside every interval of the grown axis (a quarter and
    three quarters of the way: never the rule's midpoints)."""
    from bulty.char.grid import probes
    p = _played(request, cell)
    mine = [c for c in p.checks if c.arc == arc and c.table == table]
    assert len(mine) == 2 * p.cells(arc, table) >= 10
    # every point the rule ever simulated: today's grid points (earlier rounds' probes that
    # split an interval) and the last round's probes of every interval
    spec = p.direct.spec
    axis, _ = read_reference(p.lib).table(spec, next(a for a in spec.arcs if a.name == arc), table)
    axis = axis.index_1
    seen = list(axis) + [m for a, b in zip(axis, axis[1:]) for m in probes(a, b, one_axis=True)]
    assert not [c for c in mine for x in seen if abs(c.x1 * 1e9 - x) <= 1e-9 * x]
    assert all(c.tolerance == gates.PULSE_ABS and c.x2 is None for c in mine)
    bad = [str(c) for c in mine if not c.ok]
    assert not bad, "\n".join(bad)


def test_grid_rule_runs_are_never_playback_points(request):
    """The refinement's own midpoints (in the fresh dlxtp_1 run's `bulty char --report`) are
    not among the playback's points: the playback is independent of the runs that shaped
    the grid. (Every rule point lies on a grid line and no centre does: the test above.)
    dlxtp_1's written file holds one grown table, its pulse width (its setup and hold,
    grown too, are left out: UNMET.md)."""
    played = _played(request, "dlxtp_1")
    rule = played.rule()
    pulse, tables = played.row["pulse"]
    assert pulse in rule and set(played.row["cons"]) <= set(rule)
    grown = [(a, t) for a in played.row["cons"] for t in ("rise_constraint", "fall_constraint")]
    for arc, table in grown + [(pulse, t) for t in tables]:
        mids = {(m[2], m[3]) for m in rule[arc][table]["midpoints"]}
        tab = next(t for t in played.direct.tables[arc] if t.name == table)
        centres = [(a, b) for a in tab.grid.index_1 for b in (tab.grid.index_2 or (0.0,))]
        near = [(p, q) for p in centres for q in mids
                if abs(p[0] - q[0]) <= 1e-9 * max(1, q[0]) and abs(p[1] - q[1]) <= 1e-9 * max(1, q[1])]
        assert mids and centres and near == [], near[:3]


@pytest.mark.parametrize("n, most, want", [(17, 5, (0, 4, 8, 12, 16)), (9, 5, (0, 2, 4, 6, 8)),
                                           (3, 5, (0, 1, 2)), (10, 5, (0, 2, 4, 7, 9))])
def test_a_fixed_sample_of_centres_is_evenly_spread_with_both_ends(n, most, want):
    from bulty.char.playback import spread
    assert spread(tuple(range(n)), most) == want
