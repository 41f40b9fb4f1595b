* hold.sp -- witness deck: hold time of D against the related pin's claimed edge
* (timing_type hold_falling: gate falls; hold_rising: gate rises).
*
* Stimulus: gate starts at its level before the claimed edge with D old (Q = old),
* makes the claimed edge (the latch takes old), returns; then the claimed edge comes
* and D changes to the new value x AFTER it (x: gate's input-threshold crossing to D's).
* rise_constraint: D rises; fall_constraint: D falls (d_old, d_new in hold.params).
*
* Pass at x: Q never strays from its held (old) rail by more than 10 % of vdd over
* the whole run (so it also ends on the old value). The value is the smallest passing
* x, by bisection to xres between xlo (must fail) and xhi (must pass). Printed
* "below" if xlo passes already, "above" if xhi fails.
*
* To run it alone, from the project's root (kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/hold.sp tests/witness/hold.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b hold.sp | grep WITNESS
.include kit.inc
.include hold.params

* gate (related pin, transition rslew) and D (constrained pin, transition cslew) ramps
.param tclaim={(g_post > g_pre ? 1/(sup_r-slo_r) : 1/(sup_f-slo_f)) * rslew/derate}
.param tback={(g_post > g_pre ? 1/(sup_f-slo_f) : 1/(sup_r-slo_r)) * rslew/derate}
.param tcon={(d_new > d_old ? 1/(sup_r-slo_r) : 1/(sup_f-slo_f)) * cslew/derate}
* where along its ramp each edge crosses its input threshold (fraction of the ramp)
.param pclaim={g_post > g_pre ? in_r : 1-in_f}
.param pcon={d_new > d_old ? in_r : 1-in_f}
* precondition: the claimed edge at ta, back at tb
.param ta=0.5n
.param tb={ta+tclaim+1n}
* the claimed edge crosses its threshold at tedge; D crosses at tedge + x
.param tedge={tb+tback+1n+max(0,-xlo)+tcon+pclaim*tclaim}
.param tgc={tedge-pclaim*tclaim}
.param tdc={tedge+x-pcon*tcon}
.param tstop={tedge+max(0,xhi)+tcon+tclaim+3n}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vg   gate 0 pwl(0 {g_pre} {ta} {g_pre} {ta+tclaim} {g_post} {tb} {g_post} {tb+tback} {g_pre}
+                {tgc} {g_pre} {tgc+tclaim} {g_post})
vd   d    0 pwl(0 {d_old} {tdc} {d_old} {tdc+tcon} {d_new})
xdut d gate q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

.csparam tstop={tstop} xlo={xlo} xhi={xhi} xres={xres}
.csparam qold={q_old} vdd={vdd}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
let n = $#rslews
let i = 1
while i <= n
  alterparam rslew = $rslews[$&i]
  alterparam cslew = $cslews[$&i]
  * step 1: x = xhi; 2: x = xlo; then bisection
  let xl = xlo
  let xh = xhi
  let step = 1
  let done = 0
  set result = none
  while done = 0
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
    let qmax = 2 * vdd
    let qmin = -vdd
    meas tran qmax max v(q) from=0 to=$&tstop
    meas tran qmin min v(q) from=0 to=$&tstop
    let ok = 0
    if qmax - qold <= 0.1 * vdd & qold - qmin <= 0.1 * vdd
      let ok = 1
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
    let step = step + 1
  end
  echo "WITNESS point=$&i rslew=$rslews[$&i] cslew=$cslews[$&i] steps=$&step hold=$result"
  let i = i + 1
end
.endc
.end
