* ff_pincap.sp -- witness deck: input pin capacitance (rise_capacitance,
* fall_capacitance) of a flip-flop's inputs clk, d, scd, sce.
*
* First one clock pulse with every data input low (the flop takes its next state:
* a known Q). Then each input in turn makes a full rising ramp, then a falling one,
* with the other inputs held low and Q loaded by cload. The charge its source
* delivers while it ramps (window: the ramp's start to its end; what loads the
* driving gate while it switches the pin), divided by vdd, is its rise (fall)
* capacitance. 2 ns between ramps let the cell settle.
* Order: d, scd, sce, clk (each rises, then falls).
*
* To run it alone, from the project's root (ff_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/ff_pincap.sp tests/witness/ff_pincap.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b ff_pincap.sp | grep WITNESS
.include ff_kit.inc
.include ff_pincap.params

* the value hardly depends on the slew: a 0.1 ns Liberty slew; 2 ns to settle
.param slew=0.1n settle=2n

.param tr_r={slew/derate/(sup_r-slo_r)}
.param tr_f={slew/derate/(sup_f-slo_f)}
* the first clock pulse, then one rise (ti1) and one fall (ti2) per input
.param tq=0.5n
.param t11={tq+tr_r+settle+tr_f+settle}
.param t12={t11+tr_r+settle}
.param t21={t12+tr_f+settle}
.param t22={t21+tr_r+settle}
.param t31={t22+tr_f+settle}
.param t32={t31+tr_r+settle}
.param t41={t32+tr_f+settle}
.param t42={t41+tr_r+settle}
.param tstop={t42+tr_f+settle}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vd   d    0 pwl(0 0 {t11} 0 {t11+tr_r} {vdd} {t12} {vdd} {t12+tr_f} 0)
vscd scd  0 pwl(0 0 {t21} 0 {t21+tr_r} {vdd} {t22} {vdd} {t22+tr_f} 0)
vsce sce  0 pwl(0 0 {t31} 0 {t31+tr_r} {vdd} {t32} {vdd} {t32+tr_f} 0)
vc   clk  0 pwl(0 0 {tq} 0 {tq+tr_r} {vdd} {tq+tr_r+settle} {vdd} {tq+tr_r+settle+tr_f} 0
+                {t41} 0 {t41+tr_r} {vdd} {t42} {vdd} {t42+tr_f} 0)
xdut clk d scd sce q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

.csparam tstop={tstop} t11={t11} t12={t12} t21={t21} t22={t22} t31={t31} t32={t32}
.csparam t41={t41} t42={t42} vdd={vdd}
.csparam e11={t11+tr_r} e12={t12+tr_f} e21={t21+tr_r} e22={t22+tr_f}
.csparam e31={t31+tr_r} e32={t32+tr_f} e41={t41+tr_r} e42={t42+tr_f}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
tran 1p $&tstop 0 20p
meas tran qdr integ i(vd) from=$&t11 to=$&e11
meas tran qdf integ i(vd) from=$&t12 to=$&e12
meas tran qsr integ i(vscd) from=$&t21 to=$&e21
meas tran qsf integ i(vscd) from=$&t22 to=$&e22
meas tran qer integ i(vsce) from=$&t31 to=$&e31
meas tran qef integ i(vsce) from=$&t32 to=$&e32
meas tran qcr integ i(vc) from=$&t41 to=$&e41
meas tran qcf integ i(vc) from=$&t42 to=$&e42
* a source's current is positive into its + node: a rising ramp draws negative current
let cdr = -qdr / vdd
let cdf = qdf / vdd
let csr = -qsr / vdd
let csf = qsf / vdd
let cer = -qer / vdd
let cef = qef / vdd
let ccr = -qcr / vdd
let ccf = qcf / vdd
echo "WITNESS pin=d rise_capacitance=$&cdr fall_capacitance=$&cdf"
echo "WITNESS pin=scd rise_capacitance=$&csr fall_capacitance=$&csf"
echo "WITNESS pin=sce rise_capacitance=$&cer fall_capacitance=$&cef"
echo "WITNESS pin=clk rise_capacitance=$&ccr fall_capacitance=$&ccf"
.endc
.end
