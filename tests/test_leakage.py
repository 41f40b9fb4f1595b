"""The leakage procedure's settling rule (bulty.char.leakage) on made-up supply currents, no
ngspice: a state whose power moved by just under 1 % (SETTLED) between half-time and the end
of its idle run is taken; just over 1 %, it is run again twice as long; still moving after
SETTLE_ROUNDS doublings, it is an error naming the state. A state whose output sits at the
wrong level is an error too, never a value."""
import re

import pytest

from bulty.char import leakage
from bulty.char.cells import spec
from bulty.char.procedures import Context, steps
from bulty.char.reference import reference
from bulty.errors import SimulationError

from conftest import CELL, CORNER

PW = 1e-12
VDD = 1.8


@pytest.fixture(scope="module")
def ctx(kit):
    ref = reference(kit, CORNER)
    return Context(hdr=ref.header, spec=spec(CELL), subckt="* none", model_lib="none", grids={},
                   constraint_load=0.0005, cap_slew=0.1)


def _answer(task, power_half, power_end, q_level=None):
    """Results for every state point of ``task``: VPB delivers the power (VPWR nothing),
    ``power_*`` map a state's key (s0, s1, ...) to watts."""
    res = {}
    for key in re.findall(r'BULTY_POINT (\S+)"', task.deck):
        res[f"{key}_q"] = VDD if q_level is None else q_level
        # VGND and VNB carry current at 0 V (no power); VPWR none; VPB all of it
        for pin in ("VGND", "VNB", "VPWR"):
            res[f"{key}_{pin}_half"] = res[f"{key}_{pin}_end"] = 0.0 if pin == "VPWR" else 1e-12
        res[f"{key}_VPB_half"] = -power_half(key) / VDD
        res[f"{key}_VPB_end"] = -power_end(key) / VDD
    return {task.key: res}


def _run(ctx, drift_of_round):
    """Drive the procedure; round r's drift (relative change from half-time to the end) is
    ``drift_of_round(r)`` for every state (so every round holds all six, in order), each
    output answered at its state's own level."""
    gen = steps(ctx, "leakage", None)
    tasks, rnd, whats = next(gen), 0, []
    levels = [s[ctx.spec.output] for s in leakage.states(ctx.spec)]
    try:
        while True:
            (task,) = tasks
            whats.append(task.what)
            d = drift_of_round(rnd)
            res = _answer(task, lambda k: 10 * PW * (1 + d), lambda k: 10 * PW)
            for k, q in zip(re.findall(r'BULTY_POINT (\S+)"', task.deck), levels):
                res[task.key][f"{k}_q"] = VDD * q
            tasks = gen.send(res)
            rnd += 1
    except StopIteration as stop:
        return stop.value, whats


def test_a_state_that_moved_just_under_1pct_is_settled(ctx):
    (tables, rep), whats = _run(ctx, lambda r: 0.0099)
    assert tables == [] and len(whats) == 1 and "idle 0.001 s" in whats[0]
    assert set(rep["leakage"]) == {leakage.when(s) for s in leakage.states(ctx.spec)}
    assert all(v == pytest.approx(10 * PW / ctx.hdr.leakage_unit) for v in rep["leakage"].values())
    assert rep["cell_leakage_power"] == pytest.approx(10 * PW / ctx.hdr.leakage_unit)


def test_a_state_that_moved_just_over_1pct_runs_twice_as_long(ctx):
    (_, rep), whats = _run(ctx, lambda r: 0.0101 if r == 0 else 0.0)
    assert len(whats) == 2 and "idle 0.001 s" in whats[0] and "idle 0.002 s" in whats[1]
    assert all(r["idle_s"] == 0.002 for r in rep["leakage_record"].values())


def test_a_state_still_moving_after_the_last_doubling_names_the_state(ctx):
    with pytest.raises(SimulationError, match=r"dlxtp_1 leakage in state \S+: not settled after 0.008 s"):
        _run(ctx, lambda r: -0.02)
    assert leakage.SETTLE_ROUNDS == 3 and leakage.SETTLED == 0.01


def test_a_state_whose_output_sits_at_the_wrong_level_is_an_error(ctx):
    gen = steps(ctx, "leakage", None)
    (task,) = next(gen)
    res = _answer(task, lambda k: 10 * PW, lambda k: 10 * PW, q_level=0.9 * VDD)
    with pytest.raises(SimulationError, match=r"leakage in state !D&!GATE&!Q: the output settled at 1.62 V"):
        gen.send(res)
