* borrow_path.sp -- independent deck (SPICE written directly, no bulty code) of the time-borrowing lab's pipeline.
*
*   d -> L1 (phi1) -n1-> L2 (phi2) -n2-> L3 (phi1) -> q      (designs/borrow_pipe.v)
*
* Three sky130_fd_sc_hd__dlxtp_1 (transparent while GATE is high), the clocks,
* the input and the loads of sta/borrow_lab.tcl, from the params file (the
* settings OpenSTA printed, in the Liberty's units, and the Liberty's header).
* phi1 and phi2 are pulse sources with the lab's period; d rises d_delay after
* phi2's first edge and falls one period later. Every ramp is linear, its
* slew_lower -> slew_upper time x slew_derate_from_library is the lab's
* transition, and it crosses the input threshold at the lab's edge time + t0.
* n1 carries the set_load on n1, q the set_load on q.
*
* It prints the time (s) of every edge a path can be launched from (each rising
* edge of phi1 and phi2 at the input threshold, d's rise and fall) and of the
* first crossing of the output threshold by n1 (L1/Q), n2 (L2/Q) and q (L3/Q)
* after d's rise (Q rising) and after d's fall (Q falling), one "PATH key value"
* line each. paths.py takes from OpenSTA which edge launched each Q edge and
* times the crossing from the latest such edge before it.
*
* To run it alone (tests/witness/PATHS.md):  ngspice -b borrow_path.sp | grep PATH
.include path_kit.inc
.include borrow_path.params

.param tu={time_unit} cu={cap_unit}
.param t0=1n
.param per={period*tu}
* full ramps (s): the transition / derate over the slew thresholds' span
.param fcr={clock_tran*tu/derate/(sup_r-slo_r)}
.param fcf={clock_tran*tu/derate/(sup_f-slo_f)}
.param fdr={input_tran*tu/derate/(sup_r-slo_r)}
.param fdf={input_tran*tu/derate/(sup_f-slo_f)}
* a clock pulse: its rising ramp starts in_r of a ramp before the edge; its top lasts
* until the falling ramp, which crosses the threshold at the falling edge
.param p1td={t0+phi1_rise*tu-in_r*fcr}
.param p1pw={(phi1_fall-phi1_rise)*tu-(1-in_r)*fcr-(1-in_f)*fcf}
.param p2td={t0+phi2_rise*tu-in_r*fcr}
.param p2pw={(phi2_fall-phi2_rise)*tu-(1-in_r)*fcr-(1-in_f)*fcf}
* d: rises in cycle 0 where its input delay on phi2 says, falls one period later
.param dr={t0+(phi2_rise+d_delay)*tu}
.param df={dr+per}
.param tstop={t0+4*per}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vphi1 phi1 0 pulse(0 {vdd} {p1td} {fcr} {fcf} {p1pw} {per})
vphi2 phi2 0 pulse(0 {vdd} {p2td} {fcr} {fcf} {p2pw} {per})
vd d 0 pwl(0 0 {dr-in_r*fdr} 0 {dr+(1-in_r)*fdr} {vdd} {df-(1-in_f)*fdf} {vdd} {df+in_f*fdf} 0)

* the kit's port order: D GATE VGND VNB VPB VPWR Q
xl1 d  phi1 vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__dlxtp_1
xl2 n1 phi2 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__dlxtp_1
xl3 n2 phi1 vgnd vgnd vpwr vpwr q  sky130_fd_sc_hd__dlxtp_1
cn1 n1 0 {load_n1*cu}
cq  q  0 {load_q*cu}

.csparam tstop={tstop}
.csparam vir={in_r*vdd} vif={in_f*vdd} vor={out_r*vdd} vof={out_f*vdd}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
tran 1p $&tstop 0 5p
meas tran phi1_1 when v(phi1)=$&vir rise=1
meas tran phi1_2 when v(phi1)=$&vir rise=2
meas tran phi1_3 when v(phi1)=$&vir rise=3
meas tran phi1_4 when v(phi1)=$&vir rise=4
meas tran phi2_1 when v(phi2)=$&vir rise=1
meas tran phi2_2 when v(phi2)=$&vir rise=2
meas tran phi2_3 when v(phi2)=$&vir rise=3
meas tran phi2_4 when v(phi2)=$&vir rise=4
meas tran d_rise when v(d)=$&vir rise=1
meas tran d_fall when v(d)=$&vif fall=1
meas tran l1_rise when v(n1)=$&vor rise=1 td=$&d_rise
meas tran l1_fall when v(n1)=$&vof fall=1 td=$&d_fall
meas tran l2_rise when v(n2)=$&vor rise=1 td=$&d_rise
meas tran l2_fall when v(n2)=$&vof fall=1 td=$&d_fall
meas tran l3_rise when v(q)=$&vor rise=1 td=$&d_rise
meas tran l3_fall when v(q)=$&vof fall=1 td=$&d_fall
echo "PATH phi1 $&phi1_1 $&phi1_2 $&phi1_3 $&phi1_4"
echo "PATH phi2 $&phi2_1 $&phi2_2 $&phi2_3 $&phi2_4"
echo "PATH d_rise $&d_rise"
echo "PATH d_fall $&d_fall"
echo "PATH L1_Q_rise $&l1_rise"
echo "PATH L1_Q_fall $&l1_fall"
echo "PATH L2_Q_rise $&l2_rise"
echo "PATH L2_Q_fall $&l2_fall"
echo "PATH L3_Q_rise $&l3_rise"
echo "PATH L3_Q_fall $&l3_fall"
.endc
.end
