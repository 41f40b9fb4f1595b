* ff_leak.sp -- witness deck: leakage power of each state of a flip-flop's clock,
* data inputs and Q.
*
* A state is set by a transient: the data d, scd, sce at levels that make the next
* state give the wanted Q (d_set, scd_set, sce_set), the clock makes its capturing
* edge (c_pre -> c_post, from the file's clocked_on), then goes to its level in the
* state (c_fin), then the data go to theirs (d_fin, scd_fin, sce_fin): no capturing
* edge comes after the data have moved, so Q keeps the captured value. Then the cell
* sits still until tstop. The leakage is the total power drawn from the supply pins
* at the end, the sum over vpwr, vpb, vgnd, vnb of the pin voltage times the current
* into the pin, also printed at tstop/2 (settled: the two agree) and split by pin.
* Q's level at the end is printed to show the state was reached.
* gmin: ngspice's default (1e-12 S) is of the order of the leakage conductances and
* inflates the result several times; this deck sets it far below them (as leak.sp).
*
* To run it alone, from the project's root (ff_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/ff_leak.sp tests/witness/ff_leak.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b ff_leak.sp | grep WITNESS
.include ff_kit.inc
.include ff_leak.params

* the state-setting edges: 0.1 ns full ramps; then the cell sits still to tstop.
* As leak.sp: gmin far below the leakage conductances (~1e-12 S), a current tolerance
* below the pA leakage currents, gear integration (no trapezoidal ringing on the long
* steps); converged for this cell too (README.md: gmin 1e-21, 3 ms). One difference:
* chgtol (the charge floor of the truncation-error control) 1e-16 C, not 1e-20: with
* 1e-20 the flop's capture edge drives the step down until Newton stalls on rounding
* in the input sources' currents ("timestep too small") in some states; where both
* run, they agree within 0.01 %. A run that still stops is tried again with another
* first step, up to 3 tries (tries= in the output).
.param tramp=0.1n tstop=1m
.options gmin=1e-18 abstol=1e-16 chgtol=1e-16 method=gear

.param ta=1n
.param tb={ta+tramp+2n}
.param tc={tb+tramp+1n}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vc   clk  0 pwl(0 {c_pre} {ta} {c_pre} {ta+tramp} {c_post} {tb} {c_post} {tb+tramp} {c_fin})
vd   d    0 pwl(0 {d_set} {tc} {d_set} {tc+tramp} {d_fin})
vscd scd  0 pwl(0 {scd_set} {tc} {scd_set} {tc+tramp} {scd_fin})
vsce sce  0 pwl(0 {sce_set} {tc} {sce_set} {tc+tramp} {sce_fin})
xdut clk d scd sce q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

.csparam tstop={tstop} thalf={tstop/2} tend={tstop*0.999} tmax={tstop/200} vdd={vdd}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
let n = $#cfins
let i = 1
while i <= n
  alterparam d_set = $dsets[$&i]
  alterparam scd_set = $scdsets[$&i]
  alterparam sce_set = $scesets[$&i]
  alterparam c_fin = $cfins[$&i]
  alterparam d_fin = $dfins[$&i]
  alterparam scd_fin = $scdfins[$&i]
  alterparam sce_fin = $scefins[$&i]
  * the tries' first steps
  set tsteps = ( 10p 1p 0.5p )
  let tries = 0
  * -1 W: not found (the run did not get to the end)
  let pend = -1
  while pend = -1
    let tries = tries + 1
    if tries > 3
      break
    end
    reset
    tran $tsteps[$&tries] $&tstop 0 $&tmax
    * power drawn from each supply pin: a source's current is positive into its + node
    let pvpwr = -v(vpwr) * i(vpwr)
    let pvpb = -v(vpb) * i(vpb)
    let pvgnd = -v(vgnd) * i(vgnd)
    let pvnb = -v(vnb) * i(vnb)
    let ptot = pvpwr + pvpb + pvgnd + pvnb
    meas tran pend find ptot at=$&tend
  end
  let phalf = -1
  let pp = -1
  let pb = -1
  let qend = -1
  meas tran phalf find ptot at=$&thalf
  meas tran pp find pvpwr at=$&tend
  meas tran pb find pvpb at=$&tend
  meas tran qend find v(q) at=$&tend
  if pend = -1
    echo "WITNESS state=$&i leakage=none tries=3"
  else
    echo "WITNESS state=$&i leakage=$&pend at_half=$&phalf vpwr=$&pp vpb=$&pb q=$&qend tries=$&tries"
  end
  let i = i + 1
end
.endc
.end
