"""The witness runner's own arithmetic (tests/witness/witness.py), without ngspice: its
interpolation of a table (bilinear, linear beyond the ends, as OpenSTA does) against values
computed here from the stated formula, and every worst, least or greatest it takes (the worse case of a
point measured in several sensitizations, the worse of a pulse's two captures, the smallest
load of the delay tables), each on unequal inputs given in both orders."""
from __future__ import annotations

import math
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from witness.witness import Entry, _ff_constraint_collect, _min_load, _mpw_collect, lookup, worse

# -- lookup -------------------------------------------------------------------------------------
#
# A 3 x 3 table whose four corners all differ (1, 4, 5, 20):
#
#               y = 10   y = 20   y = 50
#     x = 1       1        2        4
#     x = 2       3        7        8
#     x = 4       5       11       20
#
# value = (1-t)(1-u) z[i][j] + t(1-u) z[i+1][j] + (1-t)u z[i][j+1] + tu z[i+1][j+1], with
# t = (x - x_i) / (x_i+1 - x_i), u likewise in y, on the interval of each axis holding the
# point (the first or last interval beyond the ends, t or u then below 0 or above 1).

X = ("input_net_transition", [1.0, 2.0, 4.0])
Y = ("total_output_net_capacitance", [10.0, 20.0, 50.0])
Z = np.array([[1.0, 2.0, 4.0],
              [3.0, 7.0, 8.0],
              [5.0, 11.0, 20.0]])

HAND_2D = [
    # x, y, value, how
    (1.25, 12.5, 1.9375, "first cell, t = u = 0.25: .5625*1 + .1875*3 + .1875*2 + .0625*7"),
    (3.0, 15.0, 6.5, "x in the last interval, y in the first, t = u = 0.5: (3 + 5 + 7 + 11) / 4"),
    (1.5, 35.0, 5.25, "x in the first interval, y in the last, t = u = 0.5: (2 + 7 + 4 + 8) / 4"),
    (3.0, 44.0, 13.0, "last cell, t = 0.5, u = 0.8: .1*7 + .1*11 + .4*8 + .4*20"),
    (0.5, 5.0, 0.25, "below both ends, t = u = -0.5: 2.25*1 - .75*3 - .75*2 + .25*7"),
    (5.0, 65.0, 32.5, "above both ends, t = u = 1.5 in the last cell: .25*7 - .75*11 - .75*8 + 2.25*20"),
    (0.5, 35.0, 0.75, "below in x (t = -0.5), y in the last interval (u = 0.5): "
                      ".75*2 - .25*7 + .75*4 - .25*8"),
    (5.0, 12.5, 7.75, "above in x (t = 1.5 on [2, 4]), y in the first interval (u = 0.25): "
                        "-.375*3 + 1.125*5 - .125*7 + .375*11"),
    (2.0, 20.0, 7.0, "on a grid point"),
    (4.0, 50.0, 20.0, "on the last corner"),
    (1.0, 50.0, 4.0, "on a corner"),
]


@pytest.mark.parametrize("x, y, value, how", HAND_2D, ids=[f"x={r[0]}, y={r[1]}" for r in HAND_2D])
def test_lookup_two_axes_against_hand_values(x, y, value, how):
    """Off the grid in both axes, in the last interval, beyond either end of either axis."""
    got = lookup([X, Y], Z, {X[0]: x, Y[0]: y})
    assert got == pytest.approx(value, rel=0, abs=1e-12), f"{how}: the witness looks up {got}"


def test_lookup_reads_the_point_by_variable_not_by_order():
    """The point's variables are matched by name: the same point given the other way round."""
    assert lookup([X, Y], Z, {Y[0]: 44.0, X[0]: 3.0}) == pytest.approx(13.0, abs=1e-12)


def test_lookup_rows_follow_the_first_axis():
    """The transposed table on swapped axes is the same function (rows = variable_1)."""
    assert lookup([Y, X], Z.T, {X[0]: 3.0, Y[0]: 44.0}) == pytest.approx(13.0, abs=1e-12)
    assert lookup([Y, X], Z.T, {X[0]: 5.0, Y[0]: 12.5}) == pytest.approx(7.75, abs=1e-12)


# one axis: values 1, 3, 11 at 1, 2, 4
HAND_1D = [
    (1.5, 2.0, "first interval, t = 0.5: 1 + .5*2"),
    (3.0, 7.0, "last interval, t = 0.5: 3 + .5*8"),
    (0.0, -1.0, "below the first point, t = -1: 1 - 2"),
    (6.0, 19.0, "above the last point, t = 2 on [2, 4]: 3 + 2*8"),
    (4.0, 11.0, "on the last point"),
]


@pytest.mark.parametrize("x, value, how", HAND_1D, ids=[f"x={r[0]}" for r in HAND_1D])
def test_lookup_one_axis_against_hand_values(x, value, how):
    got = lookup([("related_pin_transition", [1.0, 2.0, 4.0])], np.array([1.0, 3.0, 11.0]),
                 {"related_pin_transition": x})
    assert got == pytest.approx(value, rel=0, abs=1e-12), f"{how}: the witness looks up {got}"


# -- the worse of several -----------------------------------------------------------------------

T = 1e-9                 # s per time unit: ns
A, B = 0.120, 0.185      # two unequal values (ns)
SETUP_AXES = [("related_pin_transition", [0.01, 1.5]), ("constrained_pin_transition", [0.01, 1.5])]
SETUP_POINT = {"related_pin_transition": 0.1, "constrained_pin_transition": 0.2}


def _ff_setup_checks(per_case, kind="setup"):
    """The check of one point measured in two cases (SCE: D=0, SCD=1 and D=1, SCD=0) whose
    WITNESS records hold ``per_case`` (ns, case order; None: no record for that case)."""
    items = [(0, {"D": 0, "SCD": 1}), (0, {"D": 1, "SCD": 0})]
    records = [{"item": str(i + 1), kind: repr(v * T)} for i, v in enumerate(per_case) if v is not None]
    values = np.full((2, 2), B)
    collect = _ff_constraint_collect(Entry("CLK->SCE setup_rising", None, []), "rise_constraint",
                                     SETUP_AXES, values, [SETUP_POINT], items, kind, T, "ns")
    (check,) = collect(records)
    return check


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("order", [(A, B), (B, A)], ids=["smaller case first", "larger case first"])
def test_ff_constraint_takes_the_larger_case_in_either_order(kind, order):
    """A point's cases [a, b] and [b, a] give the same witness value, the larger one."""
    c = _ff_setup_checks(order, kind)
    assert c.witness == pytest.approx(max(A, B), abs=1e-15)
    assert c.cases == pytest.approx(order, abs=1e-15)
    assert c.ok                      # the file claims B, the larger case


@pytest.mark.parametrize("order", [(A, None), (None, A)], ids=["second case missing", "first case missing"])
def test_ff_constraint_a_missing_case_is_not_produced(order):
    """A case without a record is +inf (not produced): the worse, and never a pass."""
    c = _ff_setup_checks(order)
    assert c.witness == math.inf and not c.ok


MPW_AXES = [("related_pin_transition", [0.01, 1.5])]
MPW_POINT = {"related_pin_transition": 0.1}


def _mpw_check(widths):
    """The check of one pulse-width point whose WITNESS records hold ``widths`` (ns: a new 1,
    a new 0 captured, in record order)."""
    records = [{"point": "1", "width": repr(w * T)} for w in widths]
    collect = _mpw_collect(Entry("CLK->CLK min_pulse_width", None, []), "rise_constraint",
                           MPW_AXES, np.array([B, B]), [MPW_POINT], T, "ns")
    (check,) = collect(records)
    return check


@pytest.mark.parametrize("order", [(A, B), (B, A)], ids=["new 1 narrower", "new 0 narrower"])
def test_pulse_width_takes_the_worse_capture_in_either_order(order):
    """The widths that capture a new 1 and a new 0, either way round: the larger."""
    c = _mpw_check(order)
    assert c.witness == pytest.approx(max(A, B), abs=1e-15) and c.ok


def test_pulse_width_needs_both_captures():
    """One capture only: not produced (+inf), never a pass."""
    c = _mpw_check([A])
    assert c.witness == math.inf and not c.ok


@pytest.mark.parametrize("values, n, expected", [([A, B], 2, B), ([B, A], 2, B), ([A, B, A], 3, B),
                                                 ([B, A, B], 3, B), ([A], 2, math.inf)])
def test_worse_is_the_largest_of_all(values, n, expected):
    assert worse(values, n) == expected


def _two_delay_tables(loads_1, loads_2):
    """A cell with two delay tables whose load axes are ``loads_1`` and ``loads_2`` (pF)."""
    def table(kind, loads):
        return (f'{kind} (del) {{ index_1 ("0.01, 1.5"); index_2 ("{", ".join(map(str, loads))}"); '
                f'values ("1, 2", "3, 4"); }}')
    text = f"""library (t) {{
  capacitive_load_unit (1, pf);
  lu_table_template (del) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5"); index_2 ("0.001, 0.1"); }}
  cell (c) {{
    pin (A) {{ direction : input; }}
    pin (Y) {{ direction : output;
      timing () {{ related_pin : "A"; {table("cell_rise", loads_1)} }}
      timing () {{ related_pin : "A"; {table("cell_fall", loads_2)} }}
    }}
  }}
}}
"""
    lib = parse_liberty(text)
    return lib, lib.get_groups("cell")[0]


@pytest.mark.parametrize("loads_1, loads_2", [((0.0005, 0.2), (0.002, 0.1)), ((0.002, 0.1), (0.0005, 0.2))],
                         ids=["smallest in the first table", "smallest in the second table"])
def test_min_load_is_the_smallest_of_every_delay_table(loads_1, loads_2):
    """Constraint and pulse runs load Q with the smallest load of the delay tables,
    whichever table holds it."""
    lib, g = _two_delay_tables(loads_1, loads_2)
    assert _min_load(lib, SimpleNamespace(cap=1e-12), g) == pytest.approx(0.0005e-12, rel=1e-12)
