* icg_pincap.sp -- witness deck: input pin capacitance (rise_capacitance,
* fall_capacitance) of an integrated clock gate's inputs gate, sce and clk.
*
* Every input starts low (the clock low: the latch of a gate open while the clock is
* low follows the enables from the start, a known state). Each input in turn makes a
* full rising ramp, then a falling one, with the other inputs held low and GCLK loaded
* by cload. The charge its source delivers while it ramps (window: the ramp's start to
* its end; what loads the driving gate while it switches the pin), divided by vdd, is
* its rise (fall) capacitance. 2 ns between ramps let the cell settle.
* Order: gate, sce, clk (each rises, then falls). A node no pin takes (sce of a cell
* without a test pin) is driven all the same; the runner reads only the pins the file
* has.
*
* To run it alone, from the project's root (icg_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib
*   $ cp tests/witness/icg_pincap.sp tests/witness/icg_pincap.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b icg_pincap.sp | grep WITNESS
.include icg_kit.inc
.include icg_pincap.params

* the value hardly depends on the slew: a 0.1 ns Liberty slew; 2 ns to settle
.param slew=0.1n settle=2n

.param tr_r={slew/derate/(sup_r-slo_r)}
.param tr_f={slew/derate/(sup_f-slo_f)}
* one rise (ti1) and one fall (ti2) per input
.param t11=0.5n
.param t12={t11+tr_r+settle}
.param t21={t12+tr_f+settle}
.param t22={t21+tr_r+settle}
.param t31={t22+tr_f+settle}
.param t32={t31+tr_r+settle}
.param tstop={t32+tr_f+settle}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vg   gate 0 pwl(0 0 {t11} 0 {t11+tr_r} {vdd} {t12} {vdd} {t12+tr_f} 0)
vs   sce  0 pwl(0 0 {t21} 0 {t21+tr_r} {vdd} {t22} {vdd} {t22+tr_f} 0)
vc   clk  0 pwl(0 0 {t31} 0 {t31+tr_r} {vdd} {t32} {vdd} {t32+tr_f} 0)
xdut clk gate sce gclk vpwr vpb vgnd vnb dut
cq   gclk 0 {cload}

.csparam tstop={tstop} t11={t11} t12={t12} t21={t21} t22={t22} t31={t31} t32={t32} vdd={vdd}
.csparam e11={t11+tr_r} e12={t12+tr_f} e21={t21+tr_r} e22={t22+tr_f} e31={t31+tr_r} e32={t32+tr_f}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
tran 1p $&tstop 0 20p
meas tran qgr integ i(vg) from=$&t11 to=$&e11
meas tran qgf integ i(vg) from=$&t12 to=$&e12
meas tran qsr integ i(vs) from=$&t21 to=$&e21
meas tran qsf integ i(vs) from=$&t22 to=$&e22
meas tran qcr integ i(vc) from=$&t31 to=$&e31
meas tran qcf integ i(vc) from=$&t32 to=$&e32
* a source's current is positive into its + node: a rising ramp draws negative current
let cgr = -qgr / vdd
let cgf = qgf / vdd
let csr = -qsr / vdd
let csf = qsf / vdd
let ccr = -qcr / vdd
let ccf = qcf / vdd
echo "WITNESS pin=gate rise_capacitance=$&cgr fall_capacitance=$&cgf"
echo "WITNESS pin=sce rise_capacitance=$&csr fall_capacitance=$&csf"
echo "WITNESS pin=clk rise_capacitance=$&ccr fall_capacitance=$&ccf"
.endc
.end
