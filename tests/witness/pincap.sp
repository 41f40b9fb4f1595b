* pincap.sp -- witness deck: input pin capacitance (rise_capacitance, fall_capacitance).
*
* Each input in turn makes a full rising ramp, then a falling one, with the other
* input held low and Q loaded by cload. The charge its source delivers while it ramps
* (window: the ramp's start to its end; what loads the driving gate while it switches
* the pin), divided by vdd, is its rise (fall) capacitance. 2 ns between ramps let the
* cell settle. Order: d rises, d falls, gate rises, gate falls.
*
* To run it alone, from the project's root (kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/pincap.sp tests/witness/pincap.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b pincap.sp | grep WITNESS
.include kit.inc
.include pincap.params

* the value hardly depends on the slew: a 0.1 ns Liberty slew; 2 ns to settle
.param slew=0.1n settle=2n

.param tr_r={slew/derate/(sup_r-slo_r)}
.param tr_f={slew/derate/(sup_f-slo_f)}
.param t1=0.5n
.param t2={t1+tr_r+settle}
.param t3={t2+tr_f+settle}
.param t4={t3+tr_r+settle}
.param tstop={t4+tr_f+settle}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vd   d    0 pwl(0 0 {t1} 0 {t1+tr_r} {vdd} {t2} {vdd} {t2+tr_f} 0)
vg   gate 0 pwl(0 0 {t3} 0 {t3+tr_r} {vdd} {t4} {vdd} {t4+tr_f} 0)
xdut d gate q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

.csparam tstop={tstop} t1={t1} t2={t2} t3={t3} t4={t4} vdd={vdd}
.csparam e1={t1+tr_r} e2={t2+tr_f} e3={t3+tr_r} e4={t4+tr_f}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
tran 1p $&tstop 0 20p
meas tran qdr integ i(vd) from=$&t1 to=$&e1
meas tran qdf integ i(vd) from=$&t2 to=$&e2
meas tran qgr integ i(vg) from=$&t3 to=$&e3
meas tran qgf integ i(vg) from=$&t4 to=$&e4
* a source's current is positive into its + node: a rising ramp draws negative current
let cdr = -qdr / vdd
let cdf = qdf / vdd
let cgr = -qgr / vdd
let cgf = qgf / vdd
echo "WITNESS pin=d rise_capacitance=$&cdr fall_capacitance=$&cdf"
echo "WITNESS pin=gate rise_capacitance=$&cgr fall_capacitance=$&cgf"
.endc
.end
