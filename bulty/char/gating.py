"""The integrated clock gate: which clock level opens its enable latch, and its enable checks.

An integrated clock gate (dlclkp, sdlclkp) passes the clock only in the cycles
its enable asks for, without a glitch: the enable goes through a latch that
is transparent while the clock sits at its idle level (low) and shuts while
the clock is at its active level, and GCLK is the clock ANDed with the
latch's output (a NAND and an inverter in the hd cells). The enable may then
change at any time during the active phase without cutting a GCLK pulse.
Liberty calls that ``clock_gating_integrated_cell : "latch_posedge"`` (with a
test pin ORed before the latch: ``latch_posedge_precontrol``), and the enable's
checks are against the edge that shuts the latch: ``setup_rising`` and
``hold_rising``.

That the latch is transparent while CLK is low, and so shuts on CLK's
rising edge, is measured here before any check is run
(:func:`closing_edge`), not taken from the cell's name: the checks' timing
types follow from the measurement.

The checks themselves are the flip-flop's bisection (bulty.char.constraint)
with GCLK as the output: the enable changes x before (setup) or after (hold)
the shutting edge, and GCLK's next pulse must be whole, or wholly absent.
"""
from __future__ import annotations

from bulty.char.cells import Arc
from bulty.char.constraint import _constraint
from bulty.char.deck import render
from bulty.char.procedures import Context, Planned, Task, need, procedure
from bulty.errors import SimulationError

# times (s) of the probe: the enable rises at T_MOVE; in run "low" the clock rises at
# T_ACTIVE and the enable falls back at T_BACK; GCLK is read at T_READ, the clock high
T_MOVE, T_ACTIVE, T_BACK, T_READ, T_STOP = 2e-9, 4e-9, 4.5e-9, 6e-9, 6.5e-9
RAMP = 50e-12


@procedure("closing_edge")
def closing_edge(ctx: Context, arc: Arc | None = None) -> Planned:
    """Which clock level lets the enable through the latch, measured in two transients.

    Run "low": the clock held low from the start, the enable raised at 2 ns, the
    clock raised at 4 ns and the enable dropped again at 4.5 ns, while the clock
    is high; GCLK read at 6 ns. Run "high": the clock raised at 0.5 ns with the
    enable low, the enable raised at 2 ns while the clock is high; GCLK read at
    6 ns (the clock still high). A latch transparent while CLK is low takes the
    1 in run "low", keeps it through the drop, and ignores the rise in run
    "high": GCLK ends high in "low" only. One transparent while CLK is high
    loses the 1 at the drop and passes the rise: GCLK ends high in "high" only.
    Exactly one run must end high. The report's ``closing_edge`` holds
    ``{"transparent_while": "low" | "high", "shuts_on": "rising" | "falling",
    "gclk": {run: volts}}``. A description that claims the other edge is an
    error naming the cell: its checks would be written against the wrong edge.
    """
    spec, h = ctx.spec, ctx.hdr
    if spec.kind != "clock_gate":
        raise SimulationError(f"{spec.name}: closing_edge is a clock gate's probe")
    clk = spec.clock_gate["clock"]
    en = spec.clock_gate["enable"]
    vdd = h.vdd
    low = {clk: f"0 0 {T_ACTIVE:.6e} 0 {T_ACTIVE + RAMP:.6e} {vdd:g}"}
    high = {clk: f"0 0 0.5e-9 0 {0.5e-9 + RAMP:.6e} {vdd:g}"}
    rise = f"0 0 {T_MOVE:.6e} 0 {T_MOVE + RAMP:.6e} {vdd:g}"
    moves = {"low": f"{rise} {T_BACK:.6e} {vdd:g} {T_BACK + RAMP:.6e} 0", "high": rise}
    points = []
    for name, clock in (("low", low), ("high", high)):
        pwl = {p: "0 0 1 0" for p in spec.inputs}
        pwl.update(clock)
        pwl[en] = moves[name]
        points.append(dict(key=name, loads={spec.output: ctx.c(ctx.constraint_load or 0.0)}, pwl=pwl,
                           tstop=T_STOP, meas=[dict(name=f"{name}_gclk",
                                                    spec=f"find v({spec.output}) at={T_READ:.6e}")]))
    vals = ctx.deck_values(f"{spec.name} which clock level opens the enable latch")
    task = Task(key="closing_edge", what=f"{spec.name} closing-edge probe",
                deck=render("batch.sp.j2", points=points, **vals))

    def collect(results):
        res = results["closing_edge"]
        v = {n: need(res, f"{n}_gclk", f"{spec.name} closing-edge probe, run {n}") for n in ("low", "high")}
        passed = [n for n in v if v[n] > 0.5 * vdd]
        if len(passed) != 1:
            raise SimulationError(f"{spec.name} closing-edge probe: GCLK ends high in runs {passed} "
                                  f"({v}): not a latch transparent at one clock level")
        level = passed[0]
        shuts = "rising" if level == "low" else "falling"
        claimed = "rising" if spec.clock_edge()[1] == 1 else "falling"
        if shuts != claimed:
            raise SimulationError(f"{spec.name}: the enable latch is transparent while {clk} is {level}, so it "
                                  f"shuts on {clk} {shuts}; the description ({spec.clock_gate['type']}) "
                                  f"claims {claimed}")
        planned.report["closing_edge"] = {"transparent_while": level, "shuts_on": shuts, "gclk": v}
        return []

    planned = Planned([task], collect)
    return planned


@procedure("gate_setup", ("rise_constraint", "fall_constraint"))
def gate_setup(ctx: Context, arc: Arc):
    """Setup of a clock gate's enable (GATE, or the test pin SCE) before the clock edge
    that shuts its latch (CLK rising).

    While CLK is low the latch follows the enable; at CLK's rising edge it shuts
    and GCLK = CLK AND latch either passes the clock's high phase or stays low.
    The enable must have passed the latch's input switch and set its loop
    before the edge. Rows: CLK transition; columns: the enable's transition;
    rise_constraint: the enable rises (GCLK must pulse), fall_constraint: it
    falls (GCLK must not). A first clock pulse stores the old enable; the clock
    is low well before the enable may move, then the enable changes x before
    the measured edge (threshold to threshold).
    enable rising: pass_fail: GCLK ends high (read with CLK still high, after
      settling); pushout: also CLK->GCLK (to GCLK's last crossing) is at most
      (1 + 10 %) times its value with the enable early.
    enable falling: no GCLK edge to push out. pass_fail: GCLK never reaches
      half VDD from the start of the measured clock ramp (no pulse); the second
      criterion is the glitch rule: GCLK stays below 10 % of VDD.
    Bisected inside ngspice to 1 ps; the tables carry the second criterion, the
    report both; the grid grows by the grid rule from the kit's points.
    """
    return _constraint(ctx, arc, "setup")


@procedure("gate_hold", ("rise_constraint", "fall_constraint"))
def gate_hold(ctx: Context, arc: Arc):
    """Hold of a clock gate's enable after the clock edge that shuts its latch: the mirror
    of setup.

    The latch's input switch takes a while to open fully after CLK rises: an
    enable change too soon after the edge leaks into the latch and cuts the
    GCLK pulse (enable falling) or starts one (enable rising). A first clock
    pulse with the enable at its new level stores the other value; the enable
    moves to its old level while CLK is low, then changes x after the measured
    edge. rise_constraint: the enable rises late, GCLK must stay low (pass_fail:
    never half VDD; second criterion: the glitch rule, never 10 % of VDD);
    fall_constraint: the enable falls late, GCLK must pulse whole (pass_fail:
    ends high; pushout: CLK->GCLK to its last crossing at most 1.1 times its
    value with the enable changing late). Bisection and grid as for setup.
    """
    return _constraint(ctx, arc, "hold")
