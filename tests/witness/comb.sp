* comb.sp -- witness deck: the combinational arc D -> Q of a latch held transparent.
*
* The latch's enable sits at its active level all run. D first makes the edge that
* the claimed timing_sense says makes Q rise (positive_unate: D rises; negative_unate:
* D falls), then goes back (Q falls):
*   cell_rise        D's input threshold (edge 1) -> Q's output threshold, Q rising
*   rise_transition  Q's slew_lower -> slew_upper crossing time, times the derate
*   cell_fall, fall_transition   the same for edge 2, Q falling
* A Q edge that does not come between its D edge and the next is printed "none".
*
* To run it alone, from the project's root (kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/comb.sp tests/witness/comb.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b comb.sp | grep WITNESS
* (kit.inc: the kit and the cell; comb.params: the file's header, its claims, the points)
.include kit.inc
.include comb.params

* a Liberty slew s is the slew_lower -> slew_upper time times the derate:
* a full rail-to-rail ramp lasts s / derate / (upper - lower)
.param tr_r={slew/derate/(sup_r-slo_r)}
.param tr_f={slew/derate/(sup_f-slo_f)}
* D levels by the claimed sense: dq0 gives Q low, dq1 gives Q high
.param dq0={sense > 0 ? 0 : vdd}
.param dq1={vdd-dq0}
.param ramp1={sense > 0 ? tr_r : tr_f}
.param ramp2={sense > 0 ? tr_f : tr_r}
* time for Q to get there: 3 ns plus 20 ns per pF of load
.param settle={3n + cload*2e4}
.param t1=0.5n
.param t2={t1+ramp1+settle}
.param tstop={t2+ramp2+settle}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vg   gate 0 {en_on}
vd   d    0 pwl(0 {dq0} {t1} {dq0} {t1+ramp1} {dq1} {t2} {dq1} {t2+ramp2} {dq0})
xdut d gate q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

* what the .control section needs, recomputed on every reset
.csparam tstop={tstop} t1={t1} t2={t2} kd={derate}
.csparam vd1={sense > 0 ? in_r*vdd : in_f*vdd} vd2={sense > 0 ? in_f*vdd : in_r*vdd}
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
  let td1 = -1
  let td2 = -1
  let tq1 = -1
  let tq2 = -1
  let tr1 = -1
  let tr2 = -1
  let tf1 = -1
  let tf2 = -1
  meas tran td1 when v(d)=$&vd1 cross=1 from=0 to=$&t2
  meas tran td2 when v(d)=$&vd2 cross=1 from=$&t2 to=$&tstop
  meas tran tq1 when v(q)=$&vqr rise=1 from=$&t1 to=$&t2
  meas tran tr1 when v(q)=$&vrlo rise=1 from=$&t1 to=$&t2
  meas tran tr2 when v(q)=$&vrup rise=1 from=$&t1 to=$&t2
  meas tran tq2 when v(q)=$&vqf fall=1 from=$&t2 to=$&tstop
  meas tran tf1 when v(q)=$&vfup fall=1 from=$&t2 to=$&tstop
  meas tran tf2 when v(q)=$&vflo fall=1 from=$&t2 to=$&tstop
  set cr = none
  set rt = none
  set cf = none
  set ft = none
  if tq1 > 0 & td1 > 0
    let x = tq1 - td1
    set cr = "$&x"
  end
  if tq1 > 0 & tr1 > 0 & tr2 > 0
    let x = (tr2 - tr1) * kd
    set rt = "$&x"
  end
  if tq2 > 0 & td2 > 0
    let x = tq2 - td2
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
