* ff_mpw.sp -- witness deck: min_pulse_width of a flip-flop's clock.
* rise_constraint: a HIGH pulse (starts with a rising edge); fall_constraint: a LOW
* pulse (p_base, p_top in ff_mpw.params).
*
* The data pins d, scd, sce take the levels that make the flop's next state give Q
* low (d_q0, scd_q0, sce_q0) or high (d_q1, ...), chosen by the runner from the file's
* next_state (e.g. sce = 0 and d moving). qn: Q's new value (1: high), the data start
* at the levels for the other one.
*
* Stimulus: the clock starts at the base level and makes one wide pulse (2 ns at the
* top) with the data old: whichever of its edges captures, Q = old. The data change to
* the new levels 1 ns after it (a 0.1 ns ramp), 2 ns before the measured pulse: one
* full-swing pulse, both ramps of the table's related_pin_transition (slew), width w
* between its input-threshold crossings (w = wmin + wx: wx is how long the pulse stays
* at its top). For a rising-edge flop a HIGH pulse captures at its start, a LOW pulse
* at its end (the data moved while the clock was high); Q is read 3 ns after the pulse.
* Pass at w: Q ends within 10 % of vdd of the new value. The value is the smallest
* passing w, by bisection to wres between wmin (the narrowest full-swing pulse: one
* full ramp) and wmin + wwin, for the worse of the two new values (Q new = 1 and
* Q new = 0). If wmin passes, the value is wmin (the ramp limit). Printed "above"
* if wmin + wwin still fails.
*
* To run it alone, from the project's root (ff_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks
*   $ cp tests/witness/ff_mpw.sp tests/witness/ff_mpw.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b ff_mpw.sp | grep WITNESS
.include ff_kit.inc
.include ff_mpw.params

* the data only have to be set well before the pulse: a fixed 0.1 ns full ramp
.param dramp=0.1n

* full ramps of the pulse's leading (1) and trailing (2) edges
.param t1r={(p_top > p_base ? 1/(sup_r-slo_r) : 1/(sup_f-slo_f)) * slew/derate}
.param t2r={(p_top > p_base ? 1/(sup_f-slo_f) : 1/(sup_r-slo_r)) * slew/derate}
* where along its ramp each edge crosses its input threshold
.param p1={p_top > p_base ? in_r : 1-in_f}
.param p2={p_top > p_base ? 1-in_f : in_r}
.param wmin={t1r*(1-p1)+p2*t2r}
* the data's old and new levels by Q's new value qn
.param d_old={qn > 0 ? d_q0 : d_q1}
.param d_new={qn > 0 ? d_q1 : d_q0}
.param scd_old={qn > 0 ? scd_q0 : scd_q1}
.param scd_new={qn > 0 ? scd_q1 : scd_q0}
.param sce_old={qn > 0 ? sce_q0 : sce_q1}
.param sce_new={qn > 0 ? sce_q1 : sce_q0}
* wx = 0 would give the pulse two equal time points: keep 1 fs (far below wres)
.param wxe={max(wx,1f)}
* the wide pulse from ta; the data change at tdc; the measured pulse from tp
.param ta=0.5n
.param tdc={ta+t1r+2n+t2r+1n}
.param tp={tdc+dramp+2n}
.param tstop={tp+t1r+wxe+t2r+3n}

vpwr vpwr 0 {vdd}
vpb  vpb  0 {vdd}
vgnd vgnd 0 0
vnb  vnb  0 0
vc   clk  0 pwl(0 {p_base} {ta} {p_base} {ta+t1r} {p_top} {ta+t1r+2n} {p_top} {ta+t1r+2n+t2r} {p_base}
+                {tp} {p_base} {tp+t1r} {p_top} {tp+t1r+wxe} {p_top} {tp+t1r+wxe+t2r} {p_base})
vd   d    0 pwl(0 {d_old} {tdc} {d_old} {tdc+dramp} {d_new})
vscd scd  0 pwl(0 {scd_old} {tdc} {scd_old} {tdc+dramp} {scd_new})
vsce sce  0 pwl(0 {sce_old} {tdc} {sce_old} {tdc+dramp} {sce_new})
xdut clk d scd sce q vpwr vpb vgnd vnb dut
cq   q 0 {cload}

.csparam tstop={tstop} tend={tstop-0.1n} wmin={wmin} wwin={wwin} wres={wres}
.csparam qnew={qn > 0 ? vdd : 0} vdd={vdd}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
set qns = ( 1 0 )
let n = $#slews
let i = 1
while i <= n
  alterparam slew = $slews[$&i]
  let k = 1
  while k <= 2
    alterparam qn = $qns[$&k]
    * step 1: wx = 0 (w = wmin); 2: wx = wwin; then bisection on wx
    let wl = 0
    let wh = wwin
    let step = 1
    let done = 0
    set result = none
    while done = 0
      if step = 1
        let wv = wl
      end
      if step = 2
        let wv = wh
      end
      if step > 2
        let wv = (wl + wh) / 2
      end
      alterparam wx = $&wv
      reset
      tran 1p $&tstop 0 20p
      let qend = -vdd
      meas tran qend find v(q) at=$&tend
      let ok = 0
      if abs(qend - qnew) < 0.1 * vdd
        let ok = 1
      end
      if step = 1 & ok = 1
        let wv = wmin
        set result = "$&wv"
        let done = 1
      end
      if step = 2 & ok = 0
        set result = above
        let done = 1
      end
      if step > 2
        if ok = 1
          let wh = wv
        else
          let wl = wv
        end
      end
      if done = 0 & step >= 2 & wh - wl < 1.5 * wres
        let wv = wmin + wh
        set result = "$&wv"
        let done = 1
      end
      let step = step + 1
    end
    echo "WITNESS point=$&i slew=$slews[$&i] qnew=$qns[$&k] steps=$&step width=$result"
    let k = k + 1
  end
  let i = i + 1
end
.endc
.end
