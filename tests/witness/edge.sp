* edge.sp -- witness deck: the edge arc GATE -> Q (timing_type rising_edge / falling_edge).
*
* The related pin (gate) makes the edge its timing_type names; D has been set to the
* new value while the latch was shut, well clear of gate's edges. Each half:
*   gate at its level AFTER the claimed edge with D old (so Q = old),
*   gate to its level BEFORE the edge, D to the new value, then the claimed edge.
* Half 1: D 0 -> 1, Q rises:  cell_rise, rise_transition.
* Half 2: D 1 -> 0, Q falls:  cell_fall, fall_transition.
* Delays from gate's input threshold on the claimed edge to Q's output threshold;
* transitions Q's slew_lower -> slew_upper time times the derate. A Q edge that
* does not come after its claimed edge (and before the next half) prints "none".
*
* To run it alone, from the project's root (kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/edge.sp tests/witness/edge.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b edge.sp | grep WITNESS
.include kit.inc
.include edge.params

* D only has to be set well clear of gate's edges: a fixed 0.1 ns full ramp
.param dramp=0.1n

.param tr_r={slew/derate/(sup_r-slo_r)}
.param tr_f={slew/derate/(sup_f-slo_f)}
* g_pre, g_post: gate's level before and after the claimed edge (from edge.params)
.param tclaim={g_post > g_pre ? tr_r : tr_f}
.param tback={g_post > g_pre ? tr_f : tr_r}
.param settle={3n + cload*2e4}
.param ta=0.5n
.param tb={ta+tback+1n}
.param tc={tb+dramp+1n}
.param td={tc+tclaim+settle}
.param te={td+tback+1n}
.param tf={te+dramp+1n}
.param tstop={tf+tclaim+settle}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vg   gate 0 pwl(0 {g_post} {ta} {g_post} {ta+tback} {g_pre} {tc} {g_pre} {tc+tclaim} {g_post}
+                {td} {g_post} {td+tback} {g_pre} {tf} {g_pre} {tf+tclaim} {g_post})
vd   d    0 pwl(0 0 {tb} 0 {tb+dramp} {vdd} {te} {vdd} {te+dramp} 0)
xdut d gate q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

.csparam tstop={tstop} tc={tc} td={td} tf={tf} kd={derate}
.csparam vg={g_post > g_pre ? in_r*vdd : in_f*vdd}
.csparam vqr={out_r*vdd} vqf={out_f*vdd}
.csparam vrlo={slo_r*vdd} vrup={sup_r*vdd} vflo={slo_f*vdd} vfup={sup_f*vdd}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
let n = $#slews
let i = 1
while i <= n
  alterparam slew = $slews[$&i]
  alterparam cload = $loads[$&i]
  reset
  tran 1p $&tstop 0 20p
  * -1: not found
  let tg1 = -1
  let tg2 = -1
  let tq1 = -1
  let tq2 = -1
  let tr1 = -1
  let tr2 = -1
  let tf1 = -1
  let tf2 = -1
  meas tran tg1 when v(gate)=$&vg cross=1 from=$&tc to=$&td
  meas tran tg2 when v(gate)=$&vg cross=1 from=$&tf to=$&tstop
  meas tran tq1 when v(q)=$&vqr rise=1 from=$&tc to=$&td
  meas tran tr1 when v(q)=$&vrlo rise=1 from=$&tc to=$&td
  meas tran tr2 when v(q)=$&vrup rise=1 from=$&tc to=$&td
  meas tran tq2 when v(q)=$&vqf fall=1 from=$&tf to=$&tstop
  meas tran tf1 when v(q)=$&vfup fall=1 from=$&tf to=$&tstop
  meas tran tf2 when v(q)=$&vflo fall=1 from=$&tf to=$&tstop
  set cr = none
  set rt = none
  set cf = none
  set ft = none
  if tq1 > 0 & tg1 > 0
    let x = tq1 - tg1
    set cr = "$&x"
  end
  if tq1 > 0 & tr1 > 0 & tr2 > 0
    let x = (tr2 - tr1) * kd
    set rt = "$&x"
  end
  if tq2 > 0 & tg2 > 0
    let x = tq2 - tg2
    set cf = "$&x"
  end
  if tq2 > 0 & tf1 > 0 & tf2 > 0
    let x = (tf2 - tf1) * kd
    set ft = "$&x"
  end
  echo "WITNESS point=$&i slew=$slews[$&i] load=$loads[$&i] cell_rise=$cr rise_transition=$rt cell_fall=$cf fall_transition=$ft"
  let i = i + 1
end
.endc
.end
