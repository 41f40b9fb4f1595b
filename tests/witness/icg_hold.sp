* icg_hold.sp -- witness deck: hold time of an integrated clock gate's enable pin P
* (GATE, or the test pin SCE) against the clock's claimed edge (timing_type
* hold_rising: clk rises; hold_falling: clk falls).
*
* The enable nodes gate and sce have old levels (gate_old, sce_old) and new ones
* (gate_new, sce_new); only the constrained pin P differs between the two, the other
* is held at the level (from the file's statetable) that lets P decide what the latch
* takes. q_held: GCLK's level after the measured edge with the latch holding the old
* value (the file's state_function, the clock at its level after the edge).
* rise_constraint: P rises after the edge (p_rise=1); fall_constraint: P falls.
*
* Stimulus: the enables start at their new levels; the clock makes the claimed edge (a
* first pulse: the latch takes the new value), goes back; P moves to its old level (a
* 0.1 ns ramp, with the clock back, 1 ns at least before P may move again); the clock
* makes the measured claimed edge and P changes back to new x AFTER it (x: P's
* input-threshold crossing minus clk's).
* Pass at x, GCLK to end high (q_held = vdd): GCLK ends within 10 % of vdd of q_held
* (read with the clock still at its level after the edge, after settling) AND the
* CLK -> GCLK delay (clk's input threshold on the measured edge to GCLK's LAST
* output-threshold crossing) is at most (1 + pushout) times its value with P changing
* very late (x = xlate).
* Pass at x, GCLK to stay low (q_held = 0): GCLK stays below 10 % of vdd from the start
* of the measured clock ramp to the read time (no pulse, not even a glitch).
* The value is the smallest passing x, by bisection to xres between xlo (must fail)
* and xhi (must pass). Printed "below" if xlo passes already, "above" if xhi fails,
* "none" if the late reference fails.
*
* To run it alone, from the project's root (icg_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib
*   $ cp tests/witness/icg_hold.sp tests/witness/icg_hold.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b icg_hold.sp | grep WITNESS
.include icg_kit.inc
.include icg_hold.params

* P's move to its old level only has to come well before the edge: a 0.1 ns ramp
.param dramp=0.1n

* clk (related pin, transition rslew) and P (constrained pin, transition cslew) ramps
.param tclaim={(c_post > c_pre ? 1/(sup_r-slo_r) : 1/(sup_f-slo_f)) * rslew/derate}
.param tback={(c_post > c_pre ? 1/(sup_f-slo_f) : 1/(sup_r-slo_r)) * rslew/derate}
.param tcon={(p_rise > 0 ? 1/(sup_r-slo_r) : 1/(sup_f-slo_f)) * cslew/derate}
* where along its ramp each edge crosses its input threshold (fraction of the ramp)
.param pclaim={c_post > c_pre ? in_r : 1-in_f}
.param pcon={p_rise > 0 ? in_r : 1-in_f}
* the first pulse: the claimed edge at ta, back at tb (GCLK settles in between);
* P to its old level at tm, 1 ns after the clock is back
.param ta=0.5n
.param tb={ta+tclaim+2n}
.param tm={tb+tback+1n}
* the measured edge crosses its threshold at tedge; P crosses at tedge + x, its ramp
* starting 1 ns at least after its move to the old level (x = xlo)
.param tedge={tm+dramp+1n+max(0,-xlo)+tcon+pclaim*tclaim}
.param tcc={tedge-pclaim*tclaim}
.param tpc={tedge+x-pcon*tcon}
.param tstop={tedge+max(xlate,xhi)+tcon+tclaim+3n}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vc   clk  0 pwl(0 {c_pre} {ta} {c_pre} {ta+tclaim} {c_post} {tb} {c_post} {tb+tback} {c_pre}
+                {tcc} {c_pre} {tcc+tclaim} {c_post})
vg   gate 0 pwl(0 {gate_new} {tm} {gate_new} {tm+dramp} {gate_old} {tpc} {gate_old} {tpc+tcon} {gate_new})
vs   sce  0 pwl(0 {sce_new} {tm} {sce_new} {tm+dramp} {sce_old} {tpc} {sce_old} {tpc+tcon} {sce_new})
xdut clk gate sce gclk vpwr vpb vgnd vnb dut
cq   gclk 0 {cload}

.csparam tstop={tstop} tcc={tcc} xlate={xlate} xlo={xlo} xhi={xhi} xres={xres} pushout={pushout}
.csparam vcth={c_post > c_pre ? in_r*vdd : in_f*vdd}
.csparam vqth={out_r*vdd}
.csparam qheld={q_held} vdd={vdd} tend={tstop-0.1n}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
let n = $#rslews
let i = 1
while i <= n
  alterparam rslew = $rslews[$&i]
  alterparam cslew = $cslews[$&i]
  alterparam gate_old = $gateolds[$&i]
  alterparam gate_new = $gatenews[$&i]
  alterparam sce_old = $sceolds[$&i]
  alterparam sce_new = $scenews[$&i]
  alterparam q_held = $qhelds[$&i]
  * step 0: reference (x = xlate); 1: x = xhi; 2: x = xlo; then bisection
  let xl = xlo
  let xh = xhi
  let ref = -1
  let step = 0
  let done = 0
  set result = none
  while done = 0
    if step = 0
      let xv = xlate
    end
    if step = 1
      let xv = xh
    end
    if step = 2
      let xv = xl
    end
    if step > 2
      let xv = (xl + xh) / 2
    end
    alterparam x = $&xv
    reset
    tran 1p $&tstop 0 20p
    let ok = 0
    let dly = -1
    if qheld > 0.5 * vdd
      * GCLK to end high: its level at the end, and the delay to its last crossing
      let tcx = -1
      let tqx = -1
      let qend = -1
      meas tran tcx when v(clk)=$&vcth cross=1 from=$&tcc
      meas tran tqx when v(gclk)=$&vqth cross=last from=$&tcc
      meas tran qend find v(gclk) at=$&tend
      if tcx > 0 & tqx > 0 & abs(qend - qheld) < 0.1 * vdd
        let dly = tqx - tcx
        let ok = 1
      end
    else
      * GCLK to stay low: its highest level from the measured clock ramp's start on
      let qmax = vdd
      meas tran qmax max v(gclk) from=$&tcc to=$&tend
      if qmax < 0.1 * vdd
        let dly = 0
        let ok = 1
      end
    end
    if step = 0
      if ok = 1
        let ref = dly
      else
        let done = 1
      end
    else
      if ok = 1 & dly > (1 + pushout) * ref
        let ok = 0
      end
      if step = 1 & ok = 0
        set result = above
        let done = 1
      end
      if step = 2 & ok = 1
        set result = below
        let done = 1
      end
      if step > 2
        if ok = 1
          let xh = xv
        else
          let xl = xv
        end
      end
      if done = 0 & step >= 2 & xh - xl < 1.5 * xres
        set result = "$&xh"
        let done = 1
      end
    end
    let step = step + 1
  end
  echo "WITNESS item=$&i rslew=$rslews[$&i] cslew=$cslews[$&i] ref=$&ref steps=$&step hold=$result"
  let i = i + 1
end
.endc
.end
