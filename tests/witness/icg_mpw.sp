* icg_mpw.sp -- witness deck: min_pulse_width of an integrated clock gate's clock.
* rise_constraint: a HIGH pulse (starts with a rising edge); fall_constraint: a LOW
* pulse (p_base, p_top in icg_mpw.params).
*
* The enable nodes gate and sce take the levels that make the latch take 0 (gate_q0,
* sce_q0) or 1 (gate_q1, sce_q1), chosen by the runner from the file's statetable
* (e.g. sce = 0 and gate moving). qn: the latch's new value (1 or 0); the enables
* start at the levels for the other one.
*
* Stimulus: the clock starts at the base level and makes one wide pulse (2 ns at the
* top) with the enables old; the enables change to the new levels 1 ns after it (a
* 0.1 ns ramp), 2 ns before the measured pulse: one full-swing pulse, both ramps of the
* table's related_pin_transition (slew), width w between its input-threshold crossings
* (w = wmin + wx: wx is how long the pulse stays at its top).
* Two verdicts, chosen by the runner from the file's statetable (capture: is the latch
* open at the pulse's top level?):
*   capture = 1 (the latch is open only inside the pulse: it must take the new value
*     during it): GCLK read 3 ns after the pulse (the clock back at its base level) is
*     within 10 % of vdd of g_base (the state_function with the clock at its base level
*     and the latch new).
*   capture = 0 (the latch took the new value before the pulse; GCLK must pass the
*     pulse whole): from the pulse's start to the read time GCLK reaches g_top (the
*     state_function at the pulse's top level with the latch new) within 10 % of vdd;
*     if g_top equals GCLK's level at the base (g_base), it never leaves it by 10 %
*     of vdd (for a HIGH pulse and a new 1: its peak reaches 90 % of vdd; for a new 0:
*     it stays below 10 % of vdd).
* The value is the smallest passing w, by bisection to wres between wmin (the narrowest
* full-swing pulse: one full ramp) and wmin + wwin, for the worse of the two new values
* (qn = 1 and qn = 0). If wmin passes, the value is wmin (the ramp limit). Printed
* "above" if wmin + wwin still fails.
*
* To run it alone, from the project's root (icg_kit.inc, the models and the cell's netlist
* read from $PDK_ROOT, is not committed: witness.py writes it; tests/witness/README.md):
*   $ .venv/bin/python tests/witness/witness.py --example-include build/witness-decks samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib
*   $ cp tests/witness/icg_mpw.sp tests/witness/icg_mpw.params build/witness-decks/
*   $ cd build/witness-decks && ngspice -b icg_mpw.sp | grep WITNESS
.include icg_kit.inc
.include icg_mpw.params

* the enables only have to be set well before the pulse: a fixed 0.1 ns full ramp
.param dramp=0.1n

* full ramps of the pulse's leading (1) and trailing (2) edges
.param t1r={(p_top > p_base ? 1/(sup_r-slo_r) : 1/(sup_f-slo_f)) * slew/derate}
.param t2r={(p_top > p_base ? 1/(sup_f-slo_f) : 1/(sup_r-slo_r)) * slew/derate}
* where along its ramp each edge crosses its input threshold
.param p1={p_top > p_base ? in_r : 1-in_f}
.param p2={p_top > p_base ? 1-in_f : in_r}
.param wmin={t1r*(1-p1)+p2*t2r}
* the enables' old and new levels, and GCLK's expected levels, by the latch's new value qn
.param gate_old={qn > 0 ? gate_q0 : gate_q1}
.param gate_new={qn > 0 ? gate_q1 : gate_q0}
.param sce_old={qn > 0 ? sce_q0 : sce_q1}
.param sce_new={qn > 0 ? sce_q1 : sce_q0}
.param g_top={qn > 0 ? g_top1 : g_top0}
.param g_base={qn > 0 ? g_base1 : g_base0}
* wx = 0 would give the pulse two equal time points: keep 1 fs (far below wres)
.param wxe={max(wx,1f)}
* the wide pulse from ta; the enables change at tdc; the measured pulse from tp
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
vg   gate 0 pwl(0 {gate_old} {tdc} {gate_old} {tdc+dramp} {gate_new})
vs   sce  0 pwl(0 {sce_old} {tdc} {sce_old} {tdc+dramp} {sce_new})
xdut clk gate sce gclk vpwr vpb vgnd vnb dut
cq   gclk 0 {cload}

.csparam tstop={tstop} tend={tstop-0.1n} tp={tp} wmin={wmin} wwin={wwin} wres={wres}
.csparam gtop={g_top} gbase={g_base} vdd={vdd} capture={capture}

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
      let ok = 0
      if capture > 0
        let qend = -vdd
        meas tran qend find v(gclk) at=$&tend
        if abs(qend - gbase) < 0.1 * vdd
          let ok = 1
        end
      else
        let qhi = 2 * vdd
        let qlo = -vdd
        meas tran qhi max v(gclk) from=$&tp to=$&tend
        meas tran qlo min v(gclk) from=$&tp to=$&tend
        if gtop > gbase
          if qhi > gtop - 0.1 * vdd
            let ok = 1
          end
        end
        if gtop < gbase
          if qlo < gtop + 0.1 * vdd
            let ok = 1
          end
        end
        if gtop = gbase
          if qhi < gtop + 0.1 * vdd & qlo > gtop - 0.1 * vdd
            let ok = 1
          end
        end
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
