* icg_leak.sp -- witness deck: leakage power of each state of an integrated clock
* gate's clock, enables and GCLK.
*
* A state is set by a transient: the clock at the level that opens the latch (c_open),
* the enables gate, sce at levels that make the latch take the wanted value (gate_set,
* sce_set), the clock to its level in the state (c_fin: the latch shuts if that level
* shuts it), then the enables to theirs (gate_fin, sce_fin). The runner chooses the
* latch's value from the state (GCLK's level where the clock lets it show, else what
* the open latch takes from the final enables), from the file's statetable and
* state_function. Then the cell sits still until tstop. The leakage is the total power
* drawn from the supply pins at the end, the sum over vpwr, vpb, vgnd, vnb of the pin
* voltage times the current into the pin, also printed at tstop/2 (settled: the two
* agree) and split by pin. GCLK's level at the end is printed to show the state was
* reached.
* gmin: ngspice's default (1e-12 S) is of the order of the leakage conductances and
* inflates the result several times; this deck sets it far below them (as leak.sp).
*
* To run it alone, from the project's root (icg_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib
*   $ cp tests/witness/icg_leak.sp tests/witness/icg_leak.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b icg_leak.sp | grep WITNESS
.include icg_kit.inc
.include icg_leak.params

* the state-setting edges: 0.1 ns full ramps; then the cell sits still to tstop.
* As ff_leak.sp: gmin far below the leakage conductances (~1e-12 S), a current
* tolerance below the pA leakage currents, gear integration (no trapezoidal ringing on
* the long steps), chgtol 1e-16 C. A run that stops is tried again with another first
* step, up to 3 tries (tries= in the output).
.param tramp=0.1n tstop=1m
.options gmin=1e-18 abstol=1e-16 chgtol=1e-16 method=gear

.param ta=1n
.param tb={ta+tramp+1n}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vc   clk  0 pwl(0 {c_open} {ta} {c_open} {ta+tramp} {c_fin})
vg   gate 0 pwl(0 {gate_set} {tb} {gate_set} {tb+tramp} {gate_fin})
vs   sce  0 pwl(0 {sce_set} {tb} {sce_set} {tb+tramp} {sce_fin})
xdut clk gate sce gclk vpwr vpb vgnd vnb dut
cq   gclk 0 {cload}

.csparam tstop={tstop} thalf={tstop/2} tend={tstop*0.999} tmax={tstop/200} vdd={vdd}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
let n = $#cfins
let i = 1
while i <= n
  alterparam gate_set = $gatesets[$&i]
  alterparam sce_set = $scesets[$&i]
  alterparam c_fin = $cfins[$&i]
  alterparam gate_fin = $gatefins[$&i]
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
  meas tran qend find v(gclk) at=$&tend
  if pend = -1
    echo "WITNESS state=$&i leakage=none tries=3"
  else
    echo "WITNESS state=$&i leakage=$&pend at_half=$&phalf vpwr=$&pp vpb=$&pb q=$&qend tries=$&tries"
  end
  let i = i + 1
end
.endc
.end
