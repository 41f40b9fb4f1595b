* ff_edge.sp -- witness deck: the edge arc CLK -> Q of a flip-flop
* (timing_type rising_edge / falling_edge: the edge the clock makes).
*
* The data pins d, scd, sce take the levels that make the flop's next state give
* Q low (d_q0, scd_q0, sce_q0) or Q high (d_q1, ...): the runner chooses them from
* the file's next_state (e.g. sce = 0 and d moving). The clock makes the edge the
* timing_type names; every data change comes 2 ns before it (a fixed 0.1 ns ramp)
* and after the clock's previous (other) edge:
*   data at the Q-low levels, claimed edge (Q low: the settled start), back edge;
*   data to the Q-high levels, claimed edge 1 (Q rises), back edge;
*   data to the Q-low levels, claimed edge 2 (Q falls).
* cell_rise        clk's input threshold (edge 1) -> Q's output threshold, Q rising
* rise_transition  Q's slew_lower -> slew_upper crossing time, times the derate
* cell_fall, fall_transition   the same for edge 2, Q falling
* A Q edge that does not come between its claimed edge and the clock's next edge
* is printed "none".
*
* To run it alone, from the project's root (ff_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/ff_edge.sp tests/witness/ff_edge.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b ff_edge.sp | grep WITNESS
* (ff_kit.inc: the kit and the cell; ff_edge.params: the file's header, its claims, the points)
.include ff_kit.inc
.include ff_edge.params

* the data only has to be set well before the claimed edge: a 0.1 ns full ramp, 2 ns ahead
.param dramp=0.1n dlead=2n

* a Liberty slew s is the slew_lower -> slew_upper time times the derate:
* a full rail-to-rail ramp lasts s / derate / (upper - lower)
.param tr_r={slew/derate/(sup_r-slo_r)}
.param tr_f={slew/derate/(sup_f-slo_f)}
* c_pre, c_post: the clock's level before and after the claimed edge (from ff_edge.params)
.param tclaim={c_post > c_pre ? tr_r : tr_f}
.param tback={c_post > c_pre ? tr_f : tr_r}
* time for Q to get there: 3 ns plus 20 ns per pF of load
.param settle={3n + cload*2e4}
* ta: the settling capture; tc: claimed edge 1 (Q rises); te: claimed edge 2 (Q falls)
.param ta=0.5n
.param tab={ta+tclaim+settle}
.param tdc1={tab+tback+1n}
.param tc={tdc1+dramp+dlead}
.param tcb={tc+tclaim+settle}
.param tdc2={tcb+tback+1n}
.param te={tdc2+dramp+dlead}
.param tstop={te+tclaim+settle}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vc   clk  0 pwl(0 {c_pre} {ta} {c_pre} {ta+tclaim} {c_post} {tab} {c_post} {tab+tback} {c_pre}
+                {tc} {c_pre} {tc+tclaim} {c_post} {tcb} {c_post} {tcb+tback} {c_pre}
+                {te} {c_pre} {te+tclaim} {c_post})
vd   d    0 pwl(0 {d_q0} {tdc1} {d_q0} {tdc1+dramp} {d_q1} {tdc2} {d_q1} {tdc2+dramp} {d_q0})
vscd scd  0 pwl(0 {scd_q0} {tdc1} {scd_q0} {tdc1+dramp} {scd_q1} {tdc2} {scd_q1} {tdc2+dramp} {scd_q0})
vsce sce  0 pwl(0 {sce_q0} {tdc1} {sce_q0} {tdc1+dramp} {sce_q1} {tdc2} {sce_q1} {tdc2+dramp} {sce_q0})
xdut clk d scd sce q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

* what the .control section needs, recomputed on every reset
.csparam tstop={tstop} tc={tc} tcb={tcb} te={te} kd={derate}
.csparam vc={c_post > c_pre ? in_r*vdd : in_f*vdd}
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
  let tc1 = -1
  let tc2 = -1
  let tq1 = -1
  let tq2 = -1
  let tr1 = -1
  let tr2 = -1
  let tf1 = -1
  let tf2 = -1
  meas tran tc1 when v(clk)=$&vc cross=1 from=$&tc to=$&tcb
  meas tran tc2 when v(clk)=$&vc cross=1 from=$&te to=$&tstop
  meas tran tq1 when v(q)=$&vqr rise=1 from=$&tc to=$&tcb
  meas tran tr1 when v(q)=$&vrlo rise=1 from=$&tc to=$&tcb
  meas tran tr2 when v(q)=$&vrup rise=1 from=$&tc to=$&tcb
  meas tran tq2 when v(q)=$&vqf fall=1 from=$&te to=$&tstop
  meas tran tf1 when v(q)=$&vfup fall=1 from=$&te to=$&tstop
  meas tran tf2 when v(q)=$&vflo fall=1 from=$&te to=$&tstop
  set cr = none
  set rt = none
  set cf = none
  set ft = none
  if tq1 > 0 & tc1 > 0
    let x = tq1 - tc1
    set cr = "$&x"
  end
  if tq1 > 0 & tr1 > 0 & tr2 > 0
    let x = (tr2 - tr1) * kd
    set rt = "$&x"
  end
  if tq2 > 0 & tc2 > 0
    let x = tq2 - tc2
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
