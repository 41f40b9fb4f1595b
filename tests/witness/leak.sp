* leak.sp -- witness deck: leakage power of each state of D, GATE and Q.
*
* A state is set by a transient: gate at the latch's transparent level (g_on) with D
* at the level that gives the wanted Q, then gate to its state level, then D to its
* state level; then the cell sits still until tstop. The leakage is the total power
* drawn from the supply pins at the end, the sum over vpwr, vpb, vgnd, vnb of the
* pin voltage times the current into the pin, also printed at tstop/2 (settled:
* the two agree) and split by pin. Q's level at the end is printed to show the state
* was reached.
* gmin: ngspice's default (1e-12 S) is of the order of the leakage conductances and
* inflates the result 3-6x; this deck sets it far below them.
*
* To run it alone, from the project's root (kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/leak.sp tests/witness/leak.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b leak.sp | grep WITNESS
.include kit.inc
.include leak.params

* the state-setting edges: 0.1 ns full ramps; then the cell sits still to tstop.
* gmin far below the leakage conductances (~1e-12 S), current and charge tolerances
* below the pA leakage currents, gear integration (no trapezoidal ringing on the
* long steps). Converged: see README.md (gmin 1e-15/1e-18/1e-21, tstop 0.1/1/3 ms).
.param tramp=0.1n tstop=1m
.options gmin=1e-18 abstol=1e-16 chgtol=1e-20 method=gear

.param ta=1n
.param tb={ta+tramp+1n}
.param tc={tb+tramp+1n}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vg   gate 0 pwl(0 {g_on} {tb} {g_on} {tb+tramp} {g_fin})
vd   d    0 pwl(0 {d_set} {tc} {d_set} {tc+tramp} {d_fin})
xdut d gate q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

.csparam tstop={tstop} thalf={tstop/2} tend={tstop*0.999} tstep=10p tmax={tstop/200} vdd={vdd}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
let n = $#dsets
let i = 1
while i <= n
  alterparam d_set = $dsets[$&i]
  alterparam g_fin = $gfins[$&i]
  alterparam d_fin = $dfins[$&i]
  reset
  tran $&tstep $&tstop 0 $&tmax
  * power drawn from each supply pin: a source's current is positive into its + node
  let pvpwr = -v(vpwr) * i(vpwr)
  let pvpb = -v(vpb) * i(vpb)
  let pvgnd = -v(vgnd) * i(vgnd)
  let pvnb = -v(vnb) * i(vnb)
  let ptot = pvpwr + pvpb + pvgnd + pvnb
  * -1 W: not found (the run did not get to the end)
  let pend = -1
  let phalf = -1
  let pp = -1
  let pb = -1
  let qend = -1
  meas tran pend find ptot at=$&tend
  meas tran phalf find ptot at=$&thalf
  meas tran pp find pvpwr at=$&tend
  meas tran pb find pvpb at=$&tend
  meas tran qend find v(q) at=$&tend
  if pend = -1
    echo "WITNESS state=$&i leakage=none"
  else
    echo "WITNESS state=$&i leakage=$&pend at_half=$&phalf vpwr=$&pp vpb=$&pb q=$&qend"
  end
  let i = i + 1
end
.endc
.end
