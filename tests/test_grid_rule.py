"""The grid rule (bulty.char.grid) on made-up tables, no ngspice: an interval whose midpoint
interpolates just past 2 ps is split, one just inside is kept, on each axis and for a
positive and a negative error; the kit's points are kept; the rule's own points never
fall on a playback point (a grid cell's centre); an unmet rule is an error naming the
arc, the table and the point."""
import math

import pytest

from bulty.char.grid import (GRID_RULE_ABS, MAX_ROUNDS, MAX_ROUNDS_ONE_AXIS, Refined, centres, midpoint, refine, require,
                             run_rule)
from bulty.errors import SimulationError

KIT = (0.01, 0.5, 1.5)          # the kit's constraint axis (ns)
PS = 1e-12


def tent(peak_at: float, height: float, left: float, right: float):
    """A function linear on [left, peak_at] and [peak_at, right], 0 at both ends and
    ``height`` at ``peak_at``: linear interpolation over [left, right] misses it by
    exactly ``height`` at ``peak_at``, and by 0 once ``peak_at`` is a grid point."""
    def f(x: float) -> float:
        if x <= left or x >= right:
            return 0.0
        if x <= peak_at:
            return height * (x - left) / (peak_at - left)
        return height * (right - x) / (right - peak_at)
    return f


@pytest.mark.parametrize("axis", [1, 2])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("height_ps, split", [(2.0 + 0.01, True), (2.0 - 0.01, False)])
def test_interval_split_just_past_2ps_and_kept_just_inside(axis, sign, height_ps, split):
    """setup/hold axis (related or constrained slew): midpoint error 2.01 ps splits its
    interval, 1.99 ps does not; either sign."""
    m = midpoint(KIT[0], KIT[1])
    bump = tent(m, sign * height_ps * PS, KIT[0], KIT[1])

    def fn(x1, x2):
        v = bump(x1 if axis == 1 else x2)
        return (100 * PS + v, -50 * PS)          # two tables, like rise_ and fall_constraint

    res = run_rule(fn, KIT, KIT)
    assert res.converged
    refined = res.index_1 if axis == 1 else res.index_2
    other = res.index_2 if axis == 1 else res.index_1
    assert set(KIT) <= set(refined)            # the kit's points are kept
    assert (m in refined) == split
    assert tuple(other) == KIT
    assert res.rounds == (2 if split else 1)


def test_fall_table_alone_can_split():
    """The rule holds for every table of the arc: a bump on fall_constraint alone splits."""
    m = midpoint(KIT[1], KIT[2])
    bump = tent(m, -3 * PS, KIT[1], KIT[2])
    res = run_rule(lambda x1, x2: (0.0, bump(x2)), KIT, KIT)
    assert m in res.index_2 and res.index_1 == KIT


def test_a_curved_table_converges_with_every_midpoint_within_2ps():
    """A setup-like surface (square root of slew, ~100 ps over the axis) meets the rule."""
    def fn(x1, x2):
        return (150 * PS * math.sqrt(x1) - 40 * PS * x2, 80 * PS * math.sqrt(x2))
    res = run_rule(fn, KIT, KIT)
    assert res.converged and res.failing() == []
    last = [c for c in res.checks if c.round == res.rounds]
    assert last and max(abs(c.error) for c in last) <= GRID_RULE_ABS
    # every interval of the final grid had its midpoint checked in the last round
    for i, (a, b) in enumerate(zip(res.index_1, res.index_1[1:])):
        for y in res.index_2:
            assert any(c.axis == 1 and c.point == (midpoint(a, b), y) for c in last)
    assert len(res.index_1) > 3


def test_rule_points_are_never_playback_points():
    """The rule's midpoints lie on a grid line of the other axis; playback simulates the
    centre of every grid cell, which lies on none."""
    def fn(x1, x2):
        return (150 * PS * math.sqrt(x1) + 30 * PS * math.sqrt(x2), 60 * PS * x1 * x2)
    res = run_rule(fn, KIT, KIT)
    playback = {(a, b) for a in centres(res.index_1) for b in centres(res.index_2)}
    rule_points = {c.point for c in res.checks}
    assert playback and rule_points and not (playback & rule_points)
    for (a, b) in rule_points:
        assert a in res.index_1 or b in res.index_2


def test_first_request_is_the_kit_grid_without_guesses_then_predicted_midpoints():
    gen = refine(KIT, KIT)
    first = next(gen)
    assert sorted(first) == sorted((a, b) for a in KIT for b in KIT)
    assert all(v is None for v in first.values())
    second = gen.send({p: (10 * PS * p[0] + 20 * PS * p[1],) for p in first})
    # midpoints, each with the value the current grid interpolates there
    for (a, b), guess in second.items():
        assert (a in KIT) != (b in KIT)
        assert guess == pytest.approx((10 * PS * a + 20 * PS * b,), rel=1e-9)


def test_unmet_rule_after_the_last_round_names_arc_table_and_point():
    """A surface too bent for MAX_ROUNDS rounds: an error, not a table written anyway."""
    def fn(x1, x2):
        return (0.0, 1e-9 * math.sqrt(x2))
    res = run_rule(fn, KIT, KIT, max_rounds=1)
    assert not res.converged and res.failing()
    with pytest.raises(SimulationError, match=r"dlxtp_1 arc GATE->D setup_falling: the grid rule is unmet "
                                              r"after 1 rounds: fall_constraint at \("):
        require(res, "sky130_fd_sc_hd__dlxtp_1 arc GATE->D setup_falling",
                ["rise_constraint", "fall_constraint"])
    require(run_rule(fn, KIT, KIT), "converged", ["rise_constraint", "fall_constraint"])


def test_max_rounds_is_a_count():
    assert isinstance(MAX_ROUNDS, int) and 1 <= MAX_ROUNDS <= 8
    assert isinstance(MAX_ROUNDS_ONE_AXIS, int) and MAX_ROUNDS <= MAX_ROUNDS_ONE_AXIS <= 16
    assert isinstance(Refined((1.0,), (1.0,), {}).rounds, int)


def test_midpoint_is_geometric_on_slew_axes():
    assert midpoint(0.01, 1.0) == pytest.approx(0.1)
    assert midpoint(0.0, 1.0) == 0.5
    assert centres(KIT) == pytest.approx((math.sqrt(0.005), math.sqrt(0.75)))


@pytest.mark.parametrize("height_ps, split", [(2.01, True), (1.99, False), (-2.01, True), (-1.99, False)])
def test_one_axis_table_like_a_pulse_width(height_ps, split):
    """min_pulse_width against the related pin's transition: one axis, the same rule."""
    m = midpoint(KIT[1], KIT[2])
    bump = tent(m, height_ps * PS, KIT[1], KIT[2])
    res = run_rule(lambda x1, x2: (300 * PS + bump(x1),), KIT, ())
    assert res.converged and res.index_2 == ()
    assert (m in res.index_1) == split and set(KIT) <= set(res.index_1)
    assert all(p[1] == 0.0 for p in res.values)


def _ramp_limited(x1, x2):
    """A pulse width as dlxtp_1's: the cell's own limit (113 ps, slowly falling) until the
    ramp limit (slew / 0.6) takes over near 0.067 ns (library units: ns)."""
    return (max(113 * PS - 20 * PS * x1, x1 * 1e-9 / 0.6),)


def _worst_between_points(res, fn) -> float:
    """The largest interpolation error of the grown axis anywhere on [0.01, 1.5] (s)."""
    import numpy as np
    from bulty.char.compare import lookup
    vals = [res.values[(x, 0.0)][0] for x in res.index_1]
    return max(abs(lookup(res.index_1, (), vals, x) - fn(x, 0.0)[0]) for x in np.linspace(0.01, 1.5, 5001))


def test_one_axis_kink_where_the_ramp_limit_takes_over_gets_points(monkeypatch):
    """The kink between a flat cell limit and the ramp limit (slopes ~0 and 1/0.6): the
    rule puts points around it (the kit's kept) and the grown axis interpolates within
    2 ps everywhere, not only at the probes. With the geometric midpoint alone the kink,
    near the right end of [0.01, 0.0707], hides: that probe misses by 1.7 ps while the
    table is 5.8 ps off at the kink; the arithmetic probe of one-axis tables finds it."""
    from bulty.char import grid
    res = run_rule(_ramp_limited, KIT, ())
    assert res.converged and res.rounds <= MAX_ROUNDS_ONE_AXIS and set(KIT) <= set(res.index_1)
    kink = 113 / (1e3 / 0.6 + 20)
    assert len([x for x in res.index_1 if abs(x - kink) < 0.01]) >= 2, res.index_1
    assert _worst_between_points(res, _ramp_limited) <= GRID_RULE_ABS
    monkeypatch.setattr(grid, "probes", lambda a, b, one_axis=False: [midpoint(a, b)])
    blind = run_rule(_ramp_limited, KIT, ())
    assert blind.converged and _worst_between_points(blind, _ramp_limited) > 2.5 * GRID_RULE_ABS


def test_one_axis_probes_are_both_midpoints_two_axis_the_geometric_one():
    from bulty.char.grid import probes
    assert probes(0.01, 0.5) == [pytest.approx(math.sqrt(0.005))]
    assert probes(0.01, 0.5, one_axis=True) == [pytest.approx(math.sqrt(0.005)), pytest.approx(0.255)]
    assert probes(1.0, 1.0, one_axis=True) == [1.0]
