* ff_setup.sp -- witness deck: setup time of a data pin P against the clock's claimed
* edge (timing_type setup_rising: clk rises; setup_falling: clk falls).
*
* The data pins d, scd, sce go from their old levels (d_old, ...) to their new ones
* (d_new, ...) together; only the constrained pin P differs between the two, the
* others are held at the levels (from the file's next_state) that let P decide the
* flop's next state. q_old: the next state with P old; q_new: with P new.
* rise_constraint: P rises (p_rise=1); fall_constraint: P falls (p_rise=0).
*
* Stimulus: the clock makes the claimed edge with the data old (the earlier capture:
* Q = q_old), goes back, then makes the measured claimed edge; P changes x BEFORE it
* (x: P's input-threshold crossing to clk's).
* Pass at x: Q ends on q_new AND the CLK -> Q delay (clk's input threshold on the
* measured edge to Q's LAST output-threshold crossing) is at most (1 + pushout) times
* its value with P very early (x = xearly). The value is the smallest passing x, by
* bisection to xres between xlo (must fail) and xhi (must pass). Printed "below" if
* xlo passes already, "above" if xhi fails, "none" if the early reference fails.
*
* To run it alone, from the project's root (ff_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/ff_setup.sp tests/witness/ff_setup.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b ff_setup.sp | grep WITNESS
.include ff_kit.inc
.include ff_setup.params

* clk (related pin, transition rslew) and P (constrained pin, transition cslew) ramps
.param tclaim={(c_post > c_pre ? 1/(sup_r-slo_r) : 1/(sup_f-slo_f)) * rslew/derate}
.param tback={(c_post > c_pre ? 1/(sup_f-slo_f) : 1/(sup_r-slo_r)) * rslew/derate}
.param tcon={(p_rise > 0 ? 1/(sup_r-slo_r) : 1/(sup_f-slo_f)) * cslew/derate}
* where along its ramp each edge crosses its input threshold (fraction of the ramp)
.param pclaim={c_post > c_pre ? in_r : 1-in_f}
.param pcon={p_rise > 0 ? in_r : 1-in_f}
* the earlier capture: the claimed edge at ta, back at tb (Q settles in between)
.param ta=0.5n
.param tb={ta+tclaim+2n}
* the measured edge crosses its threshold at tedge; P crosses at tedge - x
.param tedge={tb+tback+1n+max(xearly,xhi)+tcon+pclaim*tclaim}
.param tcc={tedge-pclaim*tclaim}
.param tpc={tedge-x-pcon*tcon}
.param tstop={tedge+max(0,-xlo)+tcon+tclaim+3n}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vc   clk  0 pwl(0 {c_pre} {ta} {c_pre} {ta+tclaim} {c_post} {tb} {c_post} {tb+tback} {c_pre}
+                {tcc} {c_pre} {tcc+tclaim} {c_post})
vd   d    0 pwl(0 {d_old} {tpc} {d_old} {tpc+tcon} {d_new})
vscd scd  0 pwl(0 {scd_old} {tpc} {scd_old} {tpc+tcon} {scd_new})
vsce sce  0 pwl(0 {sce_old} {tpc} {sce_old} {tpc+tcon} {sce_new})
xdut clk d scd sce q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

.csparam tstop={tstop} tcc={tcc} xearly={xearly} xlo={xlo} xhi={xhi} xres={xres} pushout={pushout}
.csparam vcth={c_post > c_pre ? in_r*vdd : in_f*vdd}
.csparam vqth={q_new > q_old ? out_r*vdd : out_f*vdd}
.csparam qnew={q_new} vdd={vdd} tend={tstop-0.1n}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
let n = $#rslews
let i = 1
while i <= n
  alterparam rslew = $rslews[$&i]
  alterparam cslew = $cslews[$&i]
  alterparam d_old = $dolds[$&i]
  alterparam d_new = $dnews[$&i]
  alterparam scd_old = $scdolds[$&i]
  alterparam scd_new = $scdnews[$&i]
  alterparam sce_old = $sceolds[$&i]
  alterparam sce_new = $scenews[$&i]
  alterparam q_old = $qolds[$&i]
  alterparam q_new = $qnews[$&i]
  * step 0: reference (x = xearly); 1: x = xhi; 2: x = xlo; then bisection
  let xl = xlo
  let xh = xhi
  let ref = -1
  let step = 0
  let done = 0
  set result = none
  while done = 0
    if step = 0
      let xv = xearly
    end
    if step = 1
      let xv = xh
    end
    if step = 2
      let xv = xl
    end
    if step > 2
      let xv = (xl + xh) / 2
    end
    alterparam x = $&xv
    reset
    tran 1p $&tstop 0 20p
    let tcx = -1
    let tqx = -1
    let qend = -1
    meas tran tcx when v(clk)=$&vcth cross=1 from=$&tcc
    meas tran tqx when v(q)=$&vqth cross=last from=$&tcc
    meas tran qend find v(q) at=$&tend
    let ok = 0
    let dly = -1
    if tcx > 0 & tqx > 0 & abs(qend - qnew) < 0.1 * vdd
      let dly = tqx - tcx
      let ok = 1
    end
    if step = 0
      if ok = 1
        let ref = dly
      else
        let done = 1
      end
    else
      if ok = 1 & dly > (1 + pushout) * ref
        let ok = 0
      end
      if step = 1 & ok = 0
        set result = above
        let done = 1
      end
      if step = 2 & ok = 1
        set result = below
        let done = 1
      end
      if step > 2
        if ok = 1
          let xh = xv
        else
          let xl = xv
        end
      end
      if done = 0 & step >= 2 & xh - xl < 1.5 * xres
        set result = "$&xh"
        let done = 1
      end
    end
    let step = step + 1
  end
  echo "WITNESS item=$&i rslew=$rslews[$&i] cslew=$cslews[$&i] ref=$&ref steps=$&step setup=$result"
  let i = i + 1
end
.endc
.end
