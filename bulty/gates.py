"""The acceptance gates: every tolerance of the project, once, with the function that judges it.

Each figure is either the statement of work's ("Statement of work: bulty, a Python
Liberty toolkit for teaching sequential timing models, with layout-context
derating"; its comment names the section) or the project's own bound, which its
comment says plainly. Each is written here only; the code that checks a model
calls the judging function below, and
``tests/test_gates.py`` tries each one just inside and just past its limit,
on both sides and of each kind. ``tests/test_statement.py`` holds the
statement's own numbers and compares them with these.

Times are in seconds, sizes in bytes, relative figures as fractions.
"""
from __future__ import annotations

import os
from typing import Iterable

import numpy as np

# -- direct transistor-level runs, at points the fit never saw (acceptance C; the CI check) --
DELAY_REL = 0.05          # delay and slew: 5 % of the direct value ... (acceptance C)
DELAY_ABS = 2e-12         # ... or 2 ps, whichever is larger
CONSTRAINT_ABS = 5e-12    # setup and hold: 5 ps (acceptance C)
PATH_REL = 0.10           # a whole timed path (the latch-borrowing path through dlxtp_1): 10 % (acceptance C)
PULSE_ABS = 5e-12         # min_pulse_width: 5 ps (the project's bound: acceptance C's setup and hold figure)
CAP_REL = 0.10            # pin capacitance: 10 % of the direct value (the project's bound)
LEAKAGE_REL = 0.10        # leakage power: 10 % of the direct value (the project's bound)

# -- against the kit's shipped tables: median |error| per arc class ----------------
MEDIAN_PLAIN = 0.25       # plain netlists (acceptance B)
MEDIAN_EXTRACTED = 0.10   # extracted netlists, parasitic C (the CI check)
# Every point's error is relative to the kit's value there. A setup or hold value closer to
# zero than one bisection step has no relative error the bisection can resolve: it is
# divided by the step instead (the project's rule; no kit table of the characterised cells
# holds one: their smallest magnitude is 1.9 ps, sdfxtp_1's SCD hold).
KIT_NEAR_ZERO = 1e-12     # s: the bisection step, RESOLUTION below
# A min_pulse_width point where both tables hold one full ramp (the narrowest full-swing
# pulse, slew / 0.6) is fixed by construction in both and measures nothing: it is set
# aside. "Holds the ramp" is to the written files' resolution (the project's bound).
RAMP_FLOOR_ABS = 0.1e-12  # s: bulty.char.write.VALUE_RESOLUTION

# -- characterisation ---------------------------------------------------------------
RESOLUTION = 1e-12        # setup/hold bisection stops at this width (requirement 2)
PUSHOUT = 0.10            # CLK-to-Q pushout criterion (requirement 2; the shipped violation_delay_degrade_pct / 100)
GRID_RULE_ABS = 2e-12     # a constraint axis is refined until every interval's midpoint interpolates this well
                          # (the project's bound)

# -- files ----------------------------------------------------------------------------
LIB_SIZE_LIMIT = 50_000   # bytes: one file per cell and corner is *under* this (requirement 1)
SAMPLE_ABS = 0.1e-12      # a fresh run agrees with the committed sample within this (the project's bound)

# -- the accuracy budget: ngspice's adopted transient settings against tight ones --
# (the project's bounds)
BUDGET_CONSTRAINT_ABS = 0.3e-12   # setup, hold, min_pulse_width: 0.3 ps
BUDGET_DELAY_REL = 0.002          # delay and slew: 0.2 % of the tight setting's value

# -- context derating (requirement 3: the reference's relative Idsat spreads) -----------
IDSAT_SPREAD = {"nmos": 0.057, "pmos": 0.083}


# Times come out of bisections and measurements as sums of binary fractions: an
# error of exactly 2 ps can read 2.0000000000004 ps. A bound is met when the error
# is within it to an attosecond, far below any resolution of the project.
_EPS = 1e-18


def within(error: float, bound: float) -> bool:
    return abs(error) <= bound + _EPS


def delay_tolerance(direct_s: float) -> float:
    """Delay and slew: 5 % of the direct value or 2 ps, whichever is larger (s)."""
    return max(DELAY_REL * abs(direct_s), DELAY_ABS)


def delay_ok(direct_s: float, model_s: float) -> bool:
    """A delay or slew looked up in a model, against a direct ngspice value."""
    return within(model_s - direct_s, delay_tolerance(direct_s))


def constraint_ok(direct_s: float, model_s: float) -> bool:
    """A setup or hold time looked up in a model, against a direct bisection: 5 ps."""
    return within(model_s - direct_s, CONSTRAINT_ABS)


def pulse_ok(direct_s: float, model_s: float) -> bool:
    """A min_pulse_width looked up in a model, against a direct bisection: 5 ps."""
    return within(model_s - direct_s, PULSE_ABS)


def _rel_ok(direct: float, model: float, rel: float) -> bool:
    # relative to the direct value; the same attosecond-scale slack as ``within``, in relative terms
    return abs(model - direct) <= rel * abs(direct) * (1 + 1e-12)


def cap_ok(direct_f: float, model_f: float) -> bool:
    """A pin capacitance in a model, against a direct measurement: 10 %."""
    return _rel_ok(direct_f, model_f, CAP_REL)


def leakage_ok(direct_w: float, model_w: float) -> bool:
    """A leakage power in a model, against a direct measurement: 10 %."""
    return _rel_ok(direct_w, model_w, LEAKAGE_REL)


def path_ok(direct_s: float, model_s: float) -> bool:
    """An arrival over a whole timed path (OpenSTA against ngspice): 10 % of ngspice's."""
    return within(model_s - direct_s, PATH_REL * abs(direct_s))


def median_abs(errors: Iterable[float]) -> float:
    """The median of |error| (relative errors, as fractions)."""
    e = np.abs(np.asarray(list(errors), float))
    if e.size == 0:
        raise ValueError("no errors to take the median of")
    return float(np.median(e))


def median_ok(errors: Iterable[float], bound: float) -> bool:
    """An arc class against the kit's tables: median |relative error| at most ``bound``.
    A class with no measured point cannot be judged: it does not pass."""
    e = list(errors)
    return bool(e) and median_abs(e) <= bound


def kit_relative_error(written: float, kit: float, constraint: bool) -> float:
    """A written value against the kit's at one point: (written - kit) / |kit|, so a
    written value above the kit's reads positive also where the kit's is negative (a
    hold time). A setup or hold kit value within one bisection step of zero is divided
    by the step (KIT_NEAR_ZERO) instead."""
    if constraint and abs(kit) < KIT_NEAR_ZERO:
        return (written - kit) / KIT_NEAR_ZERO
    return (written - kit) / abs(kit)


def at_ramp_floor(value_s: float, floor_s: float) -> bool:
    """A min_pulse_width value that is the one-full-ramp floor (to RAMP_FLOOR_ABS)."""
    return within(value_s - floor_s, RAMP_FLOOR_ABS)


def grid_rule_ok(direct_s: float, interpolated_s: float) -> bool:
    """A refined axis keeps an interval when its midpoint interpolates within 2 ps."""
    return within(interpolated_s - direct_s, GRID_RULE_ABS)


def sample_ok(a_s: float, b_s: float) -> bool:
    """A fresh value against the committed sample's: within 0.1 ps."""
    return within(a_s - b_s, SAMPLE_ABS)


def budget_constraint_ok(reference_s: float, value_s: float) -> bool:
    """A setup, hold or pulse width under the adopted ngspice settings, against the tight
    reference settings: 0.3 ps. A boundary found by bisection moves with the time step
    as a whole, not in proportion to its value (a hold time near 0 ps moves as much as a
    setup of 500 ps), so its bound is absolute, well under the 1 ps bisection step."""
    return within(value_s - reference_s, BUDGET_CONSTRAINT_ABS)


def budget_delay_ok(reference_s: float, value_s: float) -> bool:
    """A delay or slew under the adopted ngspice settings, against the tight reference
    settings: 0.2 %. The time-step error of a crossing scales with the edge it times
    (reltol is a relative tolerance), so the bound is relative."""
    return _rel_ok(reference_s, value_s, BUDGET_DELAY_REL)


def size_ok(n_bytes: int) -> bool:
    """One file per cell and corner, under 50 KB."""
    return n_bytes < LIB_SIZE_LIMIT


def file_size_ok(path: str | os.PathLike) -> bool:
    return size_ok(os.path.getsize(path))
