"""The search driver (bulty/char/templates/search.sp.j2) on made-up criteria.

Each run at x is an ngspice operating point of a one-resistor circuit; the
verdict is a function of x written in ngspice's control language, so the
search's own logic runs in ngspice exactly as in a characterisation deck,
with no cell in the way. Every result must be a pass with a fail within
the resolution (1 ps) below it; where the criterion passes, fails and passes
again, the result must be the smallest x past which every x passes.
"""
from __future__ import annotations

import math

import pytest

from bulty.char import constraint, search
from bulty.char.deck import render_text
from bulty.errors import SimulationError
from bulty.spice.run import parse_results, run_ngspice

PS = 1e-12
RES = 1 * PS

DECK = """* search driver on a made-up criterion
V1 a 0 1
R1 a 0 1k
CLOAD_Q a 0 1e-15
.control
set num_threads=1
let coff = 0
{% from "search.sp.j2" import search %}
{% macro run_at_x(b, first) %}
op
let ok = 0
{% for lo, hi in b.passes %}
if x >= {{ '%.6e' % lo }}
if x < {{ '%.6e' % hi }}
let ok = 1
end
end
{% endfor %}
let okpf = 0
if x >= {{ '%.6e' % b.pf_at }}
let okpf = 1
end
{% endmacro %}
{% for b in bisections %}
{% call(first) search(b) %}{{ run_at_x(b, first) }}{% endcall %}
{% endfor %}
.endc
.end
"""


def passes(x: float, windows) -> bool:
    return any(lo <= x < hi for lo, hi in windows)


def bisection(key: str, windows, lo: float = -1000 * PS, hi: float = 1000 * PS, centre=None, **extra) -> dict:
    b = dict(key=key, loads={"Q": 1e-15}, lo=lo, hi=hi, resolution=RES,
             iterations=int(math.ceil(math.log2((hi - lo) / RES))), passes=windows,
             pf_at=extra.pop("pf_at", -2000 * PS), **search.guesses(centre))
    b.update(extra)
    return b


def run(tmp_path, bisections: list[dict]) -> dict[str, float]:
    return parse_results(run_ngspice(render_text(DECK, bisections=bisections), tmp_path, "made-up search"))


def check_boundary(res: dict, key: str, windows, what: str) -> float:
    x = search.result(res, key, what)
    assert passes(x, windows), f"{what}: result {x / PS:.3f} ps fails"
    assert not passes(x - RES, windows), f"{what}: {x / PS:.3f} ps passes 1 ps lower too"
    return x


MONOTONIC = [(137.3 * PS, 1.0)]          # every x from 137.3 ps up passes


@pytest.mark.parametrize("centre", [None, 137.3 * PS, 137.0 * PS, 137.9 * PS, 100 * PS, 170 * PS, -900 * PS, 900 * PS],
                         ids=["no guess", "exact", "0.3 ps below", "0.6 ps above", "37 ps below", "33 ps above",
                              "far below", "far above"])
def test_monotonic_search_ends_on_a_pass_1_ps_above_a_fail(tmp_path, centre):
    res = run(tmp_path, [bisection("b0", MONOTONIC, centre=centre)])
    x = check_boundary(res, "b0", MONOTONIC, f"guess {centre}")
    assert 137.3 * PS <= x <= 138.3 * PS
    if centre is not None and abs(centre - 137.3 * PS) < 0.5 * PS:
        assert res["b0_runs"] <= 3, "a guess within 0.5 ps brackets the result in two runs after the reference"


def test_a_good_guess_costs_fewer_runs_than_the_full_bracket(tmp_path):
    res = run(tmp_path, [bisection("b0", MONOTONIC), bisection("b1", MONOTONIC, centre=138 * PS)])
    assert res["b1_runs"] < res["b0_runs"] - 5


# a criterion that passes, fails and passes again as x grows: passes on [50, 120) ps and
# from 400 ps up; the smallest x past which every x passes is 400 ps
WINDOW = [(50 * PS, 120 * PS), (400 * PS, 1.0)]


def test_planted_non_monotonic_criterion_without_verification_lands_below_the_window(tmp_path):
    """The case the verification exists for: a search guided near the lower boundary
    ends there, below a window of failures."""
    res = run(tmp_path, [bisection("b0", WINDOW, centre=50 * PS)])
    x = check_boundary(res, "b0", WINDOW, "unverified")
    assert x < 120 * PS


@pytest.mark.parametrize("centre", [50 * PS, None, 400 * PS, 250 * PS], ids=["below", "none", "at", "inside"])
def test_planted_non_monotonic_criterion_verified_gives_the_smallest_x_past_which_all_pass(tmp_path, centre):
    b = bisection("b0", WINDOW, centre=centre, verify_step=100 * PS, verify_top=900 * PS, verify_rounds=3)
    res = run(tmp_path, [b])
    x = check_boundary(res, "b0", WINDOW, f"verified, guess {centre}")
    assert 400 * PS <= x <= 401 * PS
    # from a guess below the window, the runs above find it once and re-open the search
    assert res["b0_verify_failures"] == (1 if centre == 50 * PS else 0)


# two windows of failures: the search re-opened above the first lands below the second
TWO = [(50 * PS, 120 * PS), (560 * PS, 600 * PS), (800 * PS, 1.0)]


def test_two_windows_above_the_first_boundary_are_both_found(tmp_path):
    b = bisection("b0", TWO, centre=50 * PS, verify_step=30 * PS, verify_top=900 * PS, verify_rounds=3)
    res = run(tmp_path, [b])
    x = check_boundary(res, "b0", TWO, "two windows")
    assert 800 * PS <= x <= 801 * PS
    assert res["b0_verify_failures"] == 2


def test_more_windows_than_the_rounds_allow_is_an_error_naming_the_point(tmp_path):
    b = bisection("b0", TWO, centre=50 * PS, verify_step=30 * PS, verify_top=900 * PS, verify_rounds=1)
    res = run(tmp_path, [b])
    with pytest.raises(SimulationError, match="still fails above the result"):
        search.result(res, "b0", "made-up arc at (1, 2)")


def test_the_safe_end_failing_or_the_unsafe_end_passing_is_an_error(tmp_path):
    res = run(tmp_path, [bisection("b0", [(2000 * PS, 1.0)]), bisection("b1", [(-2000 * PS, 1.0)])])
    with pytest.raises(SimulationError, match="fails even with the safe offset"):
        search.result(res, "b0", "made-up")
    with pytest.raises(SimulationError, match="passes even with the unsafe offset"):
        search.result(res, "b1", "made-up")


def test_pushout_runs_bracket_the_pass_fail_boundary_and_the_pass_fail_search_starts_there(tmp_path):
    """A pushout search notes each run's pass-fail verdict; the pass-fail search starts
    inside that bracket (its hi known to pass: no run there) and ends on a pass with a
    fail within 1 ps below, like any search."""
    po = [(137.3 * PS, 1.0)]
    res = run(tmp_path, [bisection("b0", po, centre=137 * PS, track_pf=True, pf_at=129.6 * PS)])
    x = check_boundary(res, "b0", po, "pushout")
    lo, hi = res["b0_pf_lo"], min(res["b0_pf_hi"], x)
    assert hi <= x and passes(hi, [(129.6 * PS, 1.0)])
    assert lo < 129.6 * PS
    pf = [(129.6 * PS, 1.0)]
    b = bisection("b1", pf, lo=max(lo, -1000 * PS), hi=hi, known_pass=True, known_fail=lo > -1000 * PS,
                  **search.carried(hi))
    res2 = run(tmp_path, [b])
    y = check_boundary(res2, "b1", pf, "pass-fail from the bracket")
    assert 129.6 * PS <= y <= 130.6 * PS


def test_carried_offset_centres_the_next_search_of_the_deck(tmp_path):
    """Neighbouring points sit alike: the second search's guesses start as far below its
    anchor as the first search ended below its own, and it takes fewer runs."""
    first = [(100.2 * PS, 1.0)]
    second = [(120.4 * PS, 1.0)]
    bs = [bisection("b0", first, hi=130 * PS, known_pass=True, **search.carried(130 * PS)),
          bisection("b1", second, hi=150 * PS, known_pass=True, **search.carried(150 * PS))]
    res = run(tmp_path, bs)
    check_boundary(res, "b0", first, "first")
    check_boundary(res, "b1", second, "second")
    assert res["b1_runs"] < res["b0_runs"]


def test_verification_spacing_and_reach_follow_the_ramps():
    """Runs above a result go up to 100 ps past the ramps' overlap, spaced a quarter of
    the two ramps' length apart, never closer than 25 ps."""
    b = {"hi": 1.0e-9 + 2.0e-9, "ramps": 2.0e-9, "overlap": 1.2e-9}
    v = constraint._verify(b)
    assert v["verify_step"] == pytest.approx(0.5e-9)
    assert v["verify_top"] == pytest.approx(1.3e-9)
    fast = constraint._verify({"hi": 1.0e-9 + 40e-12, "ramps": 40e-12, "overlap": 20e-12})
    assert fast["verify_step"] == pytest.approx(25e-12)
    assert fast["verify_top"] == pytest.approx(120e-12)
