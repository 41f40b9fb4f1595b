"""Input pin capacitance from the charge a ramp source delivers."""
from __future__ import annotations

from bulty.char.cells import Arc
from bulty.char.deck import render
from bulty.char.procedures import Context, Planned, Task, need, procedure
from bulty.spice.pwl import Edge


@procedure("pin_capacitance")
def pin_capacitance(ctx: Context, arc: Arc | None = None) -> Planned:
    """Input pin capacitance from the charge an ideal ramp source delivers.

    Each input is ramped 0 -> VDD -> 0 (the other inputs held low); the charge
    through its source while it ramps, divided by VDD, gives rise_capacitance
    and fall_capacitance; Liberty's ``capacitance`` is their mean. The window
    is the ramp alone: that charge is what loads the driving gate while it
    switches the pin and so what sets the driver's delay. Charge drawn after
    the ramp has ended (the gate-drain overlap of devices whose drains switch
    later, internal nodes settling) no longer slows that edge; counting it
    reads the fall capacitances 12-20 % above the kit's tables on sdfxtp_1's
    extraction; the ramp alone gives class medians of 5.9 % (sdfxtp_1) and
    6.6 % (dlxtp_1), every pin within 11.2 % (`bulty char`'s kit check). The
    ramp uses the middle slew of the kit's first delay
    grid; the load on the output is the smallest grid load; the two edges are
    2 ns apart, so the fall starts from a settled cell.
    """
    spec, h = ctx.spec, ctx.hdr
    slew, load = ctx.t(ctx.cap_slew), ctx.c(ctx.constraint_load)
    rr, rf = ctx.ramp(slew, True), ctx.ramp(slew, False)
    settle = 2.0e-9
    points = []
    for pin in (p.name for p in spec.pins if p.direction == "input"):
        t_r = 0.2e-9 + h.in_rise * rr
        t_f = t_r + rr + settle + (1 - h.in_fall) * rf
        r0, r1 = t_r - h.in_rise * rr, t_r + (1 - h.in_rise) * rr
        f0, f1 = t_f - (1 - h.in_fall) * rf, t_f + h.in_fall * rf
        meas = [dict(name=f"{pin}_qrise", spec=f"integ i(V{pin}) from={r0:.6e} to={r1:.6e}"),
                dict(name=f"{pin}_qfall", spec=f"integ i(V{pin}) from={f0:.6e} to={f1:.6e}")]
        # other inputs low: reset them with a flat waveform
        pwl = {q.name: "0 0 1 0" for q in spec.pins if q.direction == "input"}
        pwl[pin] = ctx.pwl([Edge(t_r, True, slew), Edge(t_f, False, slew)], 0.0)
        points.append(dict(key=pin, loads={spec.output: load}, pwl=pwl, tstop=f1 + settle, meas=meas))
    vals = ctx.deck_values(f"{spec.name} input pin capacitance")
    task = Task(key="pin_capacitance", what=f"{spec.name} input pin capacitance",
                deck=render("batch.sp.j2", points=points, **vals))

    def collect(results):
        res = results["pin_capacitance"]
        caps = {}
        for p in points:
            pin = p["key"]
            what = f"{spec.name} pin {pin} capacitance"
            cr = abs(need(res, f"{pin}_qrise", what)) / h.vdd / h.cap_unit
            cf = abs(need(res, f"{pin}_qfall", what)) / h.vdd / h.cap_unit
            caps[pin] = {"rise_capacitance": cr, "fall_capacitance": cf,
                         "capacitance": 0.5 * (cr + cf)}
        planned.report["pin_capacitance"] = caps
        return []

    planned = Planned([task], collect)
    return planned
