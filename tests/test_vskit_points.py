"""The kit comparison's per-point error (bulty.char.vskit ``compare``, and ``bulty char``'s
kit check, char.cli ``kit_check``, which decides what the written library holds), no ngspice.

* Every point's error is relative to the kit's value *at that point*: (written - kit) /
  |kit|, setup and hold as every other class, never a table-wide scale.
* A setup or hold kit value within one bisection step (bulty.gates.KIT_NEAR_ZERO, 1 ps) of
  zero is divided by that step: tried just either side of it, and at zero.
* A min_pulse_width point where both files hold one full ramp (slew / 0.6) is set aside;
  a point where only one file does is measured; "holds" is to 0.1 ps (gates.RAMP_FLOOR_ABS),
  tried just either side, above and below. A class with no measured point left is not a pass.
* The checker's cases shared/cases/c-1 (every constraint value 1.12 x the kit's: 12.0 %,
  misses 10 %) and c-4 (one pulse width +50 % at the one measured point, the two others on
  the floor in both) through the same functions, and through the kit check that leaves
  classes out of a written file.
* A written file without a table the kit has, and a kit reference without the cell: an
  error, never a class at 0 %.

Statement of work (bulty), the CI paragraph: median error at most 10 % (extracted
netlists) or 25 % (plain) against the kit's shipped timing tables; acceptance B.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from bulty import gates
from bulty.char.cells import spec
from bulty.errors import BultyError

from conftest import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "single_item"
KIT = CASES / "dlxtp_1_kit.lib"          # made-up dlxtp_1 tables, corners all different
CELL = "sky130_fd_sc_hd__dlxtp_1"
SHARED = ROOT.parent / "shared" / "cases"
SETUP, HOLD, MPW = "GATE->D setup_falling", "GATE->D hold_falling", "GATE->GATE min_pulse_width"
CONSTRAINT_CLASSES = {SETUP: "setup_falling", HOLD: "hold_falling"}


def _ref(path):
    from bulty.char.reference import read_reference
    return read_reference(path)


def _compare(written, kit):
    from bulty.char.vskit import compare
    return compare(written, _ref(kit), spec(CELL))


def _edit(src: Path, dst: Path, pin: str, ttype: str, table: str, fn) -> Path:
    """A copy of ``src`` whose ``table`` of the timing group (``pin``, ``ttype``) holds
    ``fn(values as an array)`` (ns); the rest of the file as it is."""
    from bulty.liberty.parser import read
    lib = read(src)
    t = next(t for t in lib.cells()[0].group("pin", pin).groups("timing")
             if t.value("timing_type").strip('"') == ttype)
    g = t.group(table)
    new = np.atleast_2d(np.asarray(fn(np.asarray(g.table("values"), float)), float))
    g.set_table("values", new, "%.12f")
    dst.write_text(lib.render())
    return dst


# -- every point relative to the kit's value there ----------------------------------------

def test_each_constraint_point_reads_its_own_relative_error(tmp_path):
    """Each point of the setup and hold tables (positive and negative kit values, from 30 to
    350 ps) moved by its own relative error e: k + e |k|. Each error reads back as e, the
    class median is the median of |e|; a table-wide divisor (the largest |k|) would read
    them up to 10 x smaller."""
    rng = np.random.default_rng(23)
    planted, written = {}, KIT
    for cls, ttype in CONSTRAINT_CLASSES.items():
        for table in ("rise_constraint", "fall_constraint"):
            e = rng.uniform(-0.3, 0.3, size=(3, 2))
            planted[(cls, table)] = e
            written = _edit(written, tmp_path / f"w{len(planted)}.lib", "D", ttype, table, lambda v, e=e: v + e * np.abs(v))
    got = _compare(written, KIT)
    for cls in CONSTRAINT_CLASSES:
        c = got[cls]
        want = np.concatenate([planted[(cls, t)].ravel() for t in ("rise_constraint", "fall_constraint")])
        assert c.points == [f"{t}[{i},{j}]" for t in ("rise_constraint", "fall_constraint")
                            for i in range(3) for j in range(2)]
        assert c.errors == pytest.approx(list(want), abs=1e-9), cls
        assert c.median_abs == pytest.approx(float(np.median(np.abs(want))), abs=1e-9)
    for name, c in got.items():
        if name not in CONSTRAINT_CLASSES:
            assert c.median_abs == 0.0, name


@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("cls", list(CONSTRAINT_CLASSES))
@pytest.mark.parametrize("m, ok", [(0.0999, True), (0.1001, False)], ids=["inside", "past"])
def test_a_uniform_constraint_error_is_judged_at_its_own_size(tmp_path, cls, m, ok, sign):
    """Every point of one class ``m`` off the kit's value (above or below, hold's negative
    values too), every other class exact: the class reads ``m`` and misses 10 % just past it."""
    from bulty.char.vskit import missing
    w = KIT
    for table in ("rise_constraint", "fall_constraint"):
        w = _edit(w, tmp_path / f"{table}.lib", "D", CONSTRAINT_CLASSES[cls], table,
                  lambda v: v + sign * m * np.abs(v))
    got = _compare(w, KIT)
    assert got[cls].median_abs == pytest.approx(m, abs=1e-9)
    assert all(np.sign(e) == sign for e in got[cls].errors)
    assert missing(got, gates.MEDIAN_EXTRACTED) == ([] if ok else [cls])


@pytest.mark.parametrize("kit_ps, written_ps, want", [
    (0.0, 2.0, 2.0),          # zero: divided by the step, no division by zero
    (0.99, 1.99, 1.0),        # just inside the step: (1.99 - 0.99) / 1 ps
    (-0.99, 0.01, 1.0),       # ... and below zero
    (1.01, 2.02, 1.0),        # just past it: relative to itself, (2.02 - 1.01) / 1.01
    (-1.01, -2.02, -1.0),     # a negative hold value: written further below reads negative
    (-100.0, -88.0, 0.12),    # written 12 % of |kit| above a negative kit value
])
def test_near_zero_kit_values_are_divided_by_one_bisection_step(tmp_path, kit_ps, written_ps, want):
    """One point of the hold table set near zero in both files; its error, and that every
    other point reads 0."""
    def put(v_ps):
        def f(v):
            v = v.copy()
            v[1, 1] = v_ps * 1e-3
            return v
        return f
    kit = _edit(KIT, tmp_path / "kit.lib", "D", "hold_falling", "rise_constraint", put(kit_ps))
    written = _edit(KIT, tmp_path / "written.lib", "D", "hold_falling", "rise_constraint", put(written_ps))
    c = _compare(written, kit)[HOLD]
    by = dict(zip(c.points, c.errors))
    assert by.pop("rise_constraint[1,1]") == pytest.approx(want, rel=1e-6)
    assert all(e == pytest.approx(0.0, abs=1e-12) for e in by.values())


def test_the_rules_take_the_projects_own_steps():
    """The near-zero step is the bisection's 1 ps; "on the floor" is to the written files'
    0.1 ps."""
    from bulty.char.write import VALUE_RESOLUTION
    assert gates.KIT_NEAR_ZERO == gates.RESOLUTION == 1e-12
    assert gates.RAMP_FLOOR_ABS == VALUE_RESOLUTION == 0.1e-12


def test_kit_relative_error_at_the_step_itself():
    """gates.kit_relative_error: |kit| exactly the step is relative to itself; a delay is never
    floored (its kit value is never near zero; a zero would be an error of the file)."""
    assert gates.kit_relative_error(2e-12, 1e-12, constraint=True) == pytest.approx(1.0)
    assert gates.kit_relative_error(1.5e-12, 0.5e-12, constraint=True) == pytest.approx(1.0)
    assert gates.kit_relative_error(1.5e-12, 0.5e-12, constraint=False) == pytest.approx(2.0)
    with pytest.raises(ZeroDivisionError):
        gates.kit_relative_error(1e-12, 0.0, constraint=False)


# -- min_pulse_width: the one-full-ramp floor ----------------------------------------------

SLEWS = (0.01, 0.5, 1.5)                  # the kit file's related transitions (ns)
FLOOR = [s / 0.6 for s in SLEWS]          # one full ramp at each (20-80 % thresholds, derate 1)


def _pulse(tmp_path: Path, name: str, values_ns) -> Path:
    return _edit(KIT, tmp_path / name, "GATE", "min_pulse_width", "rise_constraint", lambda v: [list(values_ns)])


def test_the_kit_files_ramp_is_what_vskit_takes_for_the_floor():
    """The floor vskit tests against, from the header: slew / 0.6 at 0.5 and 1.5 ns."""
    from bulty.char.pulse import header_ramp_limit
    h = _ref(KIT).header
    for s, f in zip(SLEWS, FLOOR):
        assert header_ramp_limit(h, s * 1e-9, True) == pytest.approx(f * 1e-9, rel=1e-12)
        assert header_ramp_limit(h, s * 1e-9, False) == pytest.approx(f * 1e-9, rel=1e-12)


@pytest.mark.parametrize("kit_v, ours_v, aside", [
    ((0.177, FLOOR[1], FLOOR[2]), (0.266, FLOOR[1], FLOOR[2]), [1, 2]),             # c-4's shape
    ((0.177, FLOOR[1], FLOOR[2]), (0.266, FLOOR[1] + 0.1, FLOOR[2]), [2]),         # only the kit on it at 0.5
    ((0.177, FLOOR[1] + 0.1, FLOOR[2]), (0.266, FLOOR[1], FLOOR[2]), [2]),         # only ours on it at 0.5
    ((0.177, FLOOR[1] + 0.00009, FLOOR[2]), (0.266, FLOOR[1] - 0.00009, FLOOR[2]), [1, 2]),  # 0.09 ps: on it
    ((0.177, FLOOR[1] + 0.00011, FLOOR[2]), (0.266, FLOOR[1], FLOOR[2]), [2]),     # 0.11 ps above: off it
    ((0.177, FLOOR[1], FLOOR[2]), (0.266, FLOOR[1] - 0.00011, FLOOR[2]), [2]),     # 0.11 ps below: off it
], ids=["both", "kit-only", "ours-only", "0.09ps", "0.11ps-above", "0.11ps-below"])
def test_pulse_width_points_on_the_floor_in_both_files_are_set_aside(tmp_path, kit_v, ours_v, aside):
    kit, ours = _pulse(tmp_path, "kit.lib", kit_v), _pulse(tmp_path, "ours.lib", ours_v)
    c = _compare(ours, kit)[MPW]
    assert c.set_aside == [f"rise_constraint[{i}]" for i in aside]
    kept = [i for i in range(3) if i not in aside]
    assert c.points == [f"rise_constraint[{i}]" for i in kept]
    assert c.errors == pytest.approx([(ours_v[i] - kit_v[i]) / kit_v[i] for i in kept], rel=1e-9)


@pytest.mark.parametrize("m, ok", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_a_pulse_width_class_is_judged_on_its_measured_point(tmp_path, m, ok):
    """The floor in both at 0.5 and 1.5 ns, the measured point ``m`` off: the class reads
    |m| and its verdict at 10 % is the measured point's."""
    from bulty.char.vskit import missing, summary
    kit = _pulse(tmp_path, "kit.lib", (0.177, FLOOR[1], FLOOR[2]))
    ours = _pulse(tmp_path, "ours.lib", (0.177 * (1 + m), FLOOR[1], FLOOR[2]))
    got = _compare(ours, kit)
    assert got[MPW].median_abs == pytest.approx(abs(m), abs=1e-9)
    assert missing(got, gates.MEDIAN_EXTRACTED) == ([] if ok else [MPW])
    s = summary(got, gates.MEDIAN_EXTRACTED)[MPW]
    assert (s["points"], len(s["set_aside"]), s["kept"]) == (1, 2, ok)


def test_a_class_with_no_measured_point_is_not_a_pass(tmp_path):
    """All three points on the floor in both files: nothing measured, no median, not kept."""
    from bulty.char.vskit import missing, summary
    kit = _pulse(tmp_path, "kit.lib", FLOOR)
    got = _compare(_pulse(tmp_path, "ours.lib", FLOOR), kit)
    assert got[MPW].errors == [] and len(got[MPW].set_aside) == 3
    assert not got[MPW].ok(gates.MEDIAN_PLAIN) and MPW in missing(got, gates.MEDIAN_PLAIN)
    s = summary(got, gates.MEDIAN_PLAIN)[MPW]
    assert s["median_abs"] is None and s["kept"] is False
    assert not gates.median_ok([], 1.0)


# -- the checker's cases, through the comparison and through the kit check ------------------

def _case(name: str) -> tuple[Path, Path]:
    d = SHARED / name
    for f in ("kit.lib", "written.lib", "expected.txt"):
        assert (d / f).is_file(), f"{d / f} is not there: the case cannot run"
    return d / "written.lib", d / "kit.lib"


def _kit_check(written: Path, kit: Path, tmp_path: Path, kind: str) -> dict:
    """``bulty char``'s kit check on a characterisation holding ``written``'s numbers, against
    ``kit`` (the classes it leaves out of the written library)."""
    from bulty.char.cli import kit_check
    from test_single_item import _result_of
    runs = tmp_path / kind
    runs.mkdir()
    return kit_check(_result_of(written), _ref(kit), 15.0, runs, kind)


def test_case_c1_constraints_12pct_off_miss_10pct(tmp_path):
    """shared/cases/c-1: each of the 36 constraint values 1.12 x the kit's: both classes
    12.0 % at every point, both miss 10 %; every other class 0.0 %."""
    from bulty.char.vskit import missing
    written, kit = _case("c-1")
    got = _compare(written, kit)
    for cls in CONSTRAINT_CLASSES:
        assert len(got[cls].errors) == 18
        assert got[cls].errors == pytest.approx([0.12] * 18, abs=1e-6), cls
        assert got[cls].median_abs == pytest.approx(0.12, abs=1e-6)
    for name, c in got.items():
        if name not in CONSTRAINT_CLASSES:
            assert c.median_abs == pytest.approx(0.0, abs=1e-9), name
    assert sorted(missing(got, gates.MEDIAN_EXTRACTED)) == sorted(CONSTRAINT_CLASSES)
    assert missing(got, gates.MEDIAN_PLAIN) == []
    chk = _kit_check(written, kit, tmp_path, "extracted")
    assert sorted(chk["left_out"]) == sorted(CONSTRAINT_CLASSES)
    for cls in CONSTRAINT_CLASSES:          # the written file keeps values to 0.1 ps
        assert chk["classes"][cls]["median_abs"] == pytest.approx(0.12, abs=5e-4)


def test_case_c4_pulse_width_judged_on_its_measured_point(tmp_path):
    """shared/cases/c-4: GATE's min_pulse_width +50.0 % at 0.01 ns, both files on the floor at
    0.5 and 1.5 ns: the class reads +50.0 % on its one measured point and misses 10 % and
    25 %; every other class 0.0 %."""
    from bulty.char.vskit import missing
    written, kit = _case("c-4")
    got = _compare(written, kit)
    c = got[MPW]
    assert c.points == ["rise_constraint[0]"] and c.set_aside == ["rise_constraint[1]", "rise_constraint[2]"]
    assert c.errors == pytest.approx([0.5], abs=1e-6)
    for name, k in got.items():
        if name != MPW:
            assert k.median_abs == pytest.approx(0.0, abs=1e-9), name
    assert missing(got, gates.MEDIAN_EXTRACTED) == [MPW] == missing(got, gates.MEDIAN_PLAIN)
    for kind in ("extracted", "plain"):
        chk = _kit_check(written, kit, tmp_path, kind)
        assert chk["left_out"] == [MPW], kind
        assert chk["classes"][MPW]["median_abs"] == pytest.approx(0.5, abs=1e-3)


# -- garbled input: an error, never a class at 0 % ----------------------------------------

def test_a_written_file_without_a_constraint_table_is_an_error(tmp_path):
    from bulty.liberty.parser import read
    lib = read(KIT)
    t = next(t for t in lib.cells()[0].group("pin", "D").groups("timing")
             if t.value("timing_type").strip('"') == "hold_falling")
    t.remove(t.group("fall_constraint"))
    (tmp_path / "w.lib").write_text(lib.render())
    with pytest.raises(BultyError, match="fall_constraint"):
        _compare(tmp_path / "w.lib", KIT)


def test_a_kit_reference_without_the_cell_is_an_error(tmp_path):
    text = KIT.read_text().replace(f'cell ("{CELL}")', 'cell ("sky130_fd_sc_hd__other")')
    assert text != KIT.read_text()
    (tmp_path / "kit.lib").write_text(text)
    with pytest.raises(BultyError, match="no cell"):
        _compare(KIT, tmp_path / "kit.lib")
