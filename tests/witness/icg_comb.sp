* icg_comb.sp -- witness deck: the arc CLK -> GCLK of an integrated clock gate with its
* enable on (timing_type combinational; the file's timing_sense).
*
* The enable nodes gate and sce sit all run at the levels (gate_on, sce_on; from the
* file's statetable and state_function) that make the latch hold the value under which
* GCLK follows the clock. The clock first makes the edge that the claimed timing_sense
* says makes GCLK rise (positive_unate: clk rises; negative_unate: clk falls), then
* goes back (GCLK falls):
*   cell_rise        clk's input threshold (edge 1) -> GCLK's output threshold, rising
*   rise_transition  GCLK's slew_lower -> slew_upper crossing time, times the derate
*   cell_fall, fall_transition   the same for edge 2, GCLK falling
* A GCLK edge that does not come between its clock edge and the next is printed "none".
*
* To run it alone, from the project's root (icg_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib
*   $ cp tests/witness/icg_comb.sp tests/witness/icg_comb.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b icg_comb.sp | grep WITNESS
* (icg_kit.inc: the kit and the cell; icg_comb.params: the file's header, its claims, the points)
.include icg_kit.inc
.include icg_comb.params

* a Liberty slew s is the slew_lower -> slew_upper time times the derate:
* a full rail-to-rail ramp lasts s / derate / (upper - lower)
.param tr_r={slew/derate/(sup_r-slo_r)}
.param tr_f={slew/derate/(sup_f-slo_f)}
* clock levels by the claimed sense: cq0 gives GCLK low, cq1 gives GCLK high
.param cq0={sense > 0 ? 0 : vdd}
.param cq1={vdd-cq0}
.param ramp1={sense > 0 ? tr_r : tr_f}
.param ramp2={sense > 0 ? tr_f : tr_r}
* time for GCLK to get there: 3 ns plus 20 ns per pF of load
.param settle={3n + cload*2e4}
.param t1=0.5n
.param t2={t1+ramp1+settle}
.param tstop={t2+ramp2+settle}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vg   gate 0 {gate_on}
vs   sce  0 {sce_on}
vc   clk  0 pwl(0 {cq0} {t1} {cq0} {t1+ramp1} {cq1} {t2} {cq1} {t2+ramp2} {cq0})
xdut clk gate sce gclk vpwr vpb vgnd vnb dut
cq   gclk 0 {cload}

* what the .control section needs, recomputed on every reset
.csparam tstop={tstop} t1={t1} t2={t2} kd={derate}
.csparam vc1={sense > 0 ? in_r*vdd : in_f*vdd} vc2={sense > 0 ? in_f*vdd : in_r*vdd}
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
  meas tran tc1 when v(clk)=$&vc1 cross=1 from=0 to=$&t2
  meas tran tc2 when v(clk)=$&vc2 cross=1 from=$&t2 to=$&tstop
  meas tran tq1 when v(gclk)=$&vqr rise=1 from=$&t1 to=$&t2
  meas tran tr1 when v(gclk)=$&vrlo rise=1 from=$&t1 to=$&t2
  meas tran tr2 when v(gclk)=$&vrup rise=1 from=$&t1 to=$&t2
  meas tran tq2 when v(gclk)=$&vqf fall=1 from=$&t2 to=$&tstop
  meas tran tf1 when v(gclk)=$&vfup fall=1 from=$&t2 to=$&tstop
  meas tran tf2 when v(gclk)=$&vflo fall=1 from=$&t2 to=$&tstop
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
