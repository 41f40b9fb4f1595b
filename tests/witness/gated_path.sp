* gated_path.sp -- independent deck (SPICE written directly, no bulty code) of the clock-gating lab's design.
*
*   en -> en_ff.D;  en_ff.Q -en_q-> icg.GATE;  clk -> en_ff.CLK, icg.CLK
*   icg.GCLK -gclk-> ff1.CLK, ff2.CLK;  d -> ff1.D;  ff1.Q -n1-> ff2.D;  ff2.Q -> q
*                                        (designs/gated_pipe.v, designs/gated_pipe_s4.v)
* icg is the gate under test, sky130_fd_sc_hd__dlclkp_1 or sky130_fd_sc_hd__sdlclkp_4:
* a latch on GATE, open while CLK is low, then GCLK = CLK and the latch; sdlclkp_4's
* latch takes GATE or SCE, and SCE is on se, a 0 V source (the port OpenSTA holds at
* 0). The deck instantiates it as gate_under_test, with sdlclkp_4's ports (CLK GATE SCE
* VGND VNB VPB VPWR GCLK): cell.sp defines that subckt around the gate's own (dlclkp_1,
* which has no SCE, leaves that port open inside), as ngspice cannot pick a subckt by
* a parameter (and an .if in the deck breaks the kit's .lib). en_ff, ff1, ff2 are
* sky130_fd_sc_hd__sdfxtp_1 with SCD and SCE tied to ground. The clock, inputs and
* loads are those of sta/gated_lab.tcl, from the params file (the settings OpenSTA
* printed, in the Liberty's units, and the Liberty's header).
*
* The schedule, counting clock edges from 0 at t0: en rises in_delay after edge 0 and
* falls in_delay after edge 3, so en_ff holds a 1 from edge 1 to edge 4, the latch
* passes it while clk is low, and GCLK pulses at edges 2, 3 and 4 only; edge 1 and
* edge 5 must leave GCLK low. d rises in_delay after edge 2 and falls in_delay after
* edge 3: ff1 launches n1's rise at edge 3 and its fall at edge 4; ff2 takes n1's 1 at
* edge 4 and, its clock blocked at edge 5, keeps it. Linear ramps: the slew_lower ->
* slew_upper time x slew_derate_from_library is the lab's transition, crossing the
* input threshold at the lab's edge time + t0. en_q carries icg's GATE gates and its
* set_load, gclk ff1's and ff2's CLK gates and its set_load, n1 ff2's D gates and its
* set_load.
*
* It prints the time (s) of every rising and falling clock edge (input threshold), of
* en_q's first output-threshold crossing after it rose and fell, of gclk's rise and
* fall at edge 2, of n1's rise and fall; gclk's highest voltage around edges 1 and 5;
* q and n1 at the end. "PATH key value" lines.
*
* To run it alone (tests/witness/PATHS.md):  ngspice -b gated_path.sp | grep PATH
.include path_kit.inc
.include gated_path.params

.param tu={time_unit} cu={cap_unit}
.param t0=1n
.param per={period*tu}
.param fcr={clock_tran*tu/derate/(sup_r-slo_r)}
.param fcf={clock_tran*tu/derate/(sup_f-slo_f)}
.param fdr={input_tran*tu/derate/(sup_r-slo_r)}
.param fdf={input_tran*tu/derate/(sup_f-slo_f)}
* clk high from each edge to clock_fall
.param ctd={t0-in_r*fcr}
.param cpw={clock_fall*tu-(1-in_r)*fcr-(1-in_f)*fcf}
* en: up in_delay after edge 0, down in_delay after edge 3; d: up after edge 2, down after edge 3
.param enr={t0+in_delay*tu}
.param enf={t0+3*per+in_delay*tu}
.param dr={t0+2*per+in_delay*tu}
.param df={enf}
.param tstop={t0+6*per}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pulse(0 {vdd} {ctd} {fcr} {fcf} {cpw} {per})
ven en 0 pwl(0 0 {enr-in_r*fdr} 0 {enr+(1-in_r)*fdr} {vdd} {enf-(1-in_f)*fdf} {vdd} {enf+in_f*fdf} 0)
vd  d  0 pwl(0 0 {dr-in_r*fdr} 0 {dr+(1-in_r)*fdr} {vdd} {df-(1-in_f)*fdf} {vdd} {df+in_f*fdf} 0)

* the port orders: CLK GATE SCE VGND VNB VPB VPWR GCLK (gate_under_test, as the kit's
* sdlclkp_4);  CLK D SCD SCE VGND VNB VPB VPWR Q (the kit's sdfxtp_1)
xen_ff clk  en vgnd vgnd vgnd vgnd vpwr vpwr en_q sky130_fd_sc_hd__sdfxtp_1
xicg   clk  en_q se vgnd vgnd vpwr vpwr gclk     gate_under_test
vse    se 0 0
xff1   gclk d  vgnd vgnd vgnd vgnd vpwr vpwr n1   sky130_fd_sc_hd__sdfxtp_1
xff2   gclk n1 vgnd vgnd vgnd vgnd vpwr vpwr q    sky130_fd_sc_hd__sdfxtp_1
cen_q en_q 0 {load_en*cu}
cgclk gclk 0 {load_gclk*cu}
cn1   n1   0 {load_n1*cu}
cq    q    0 {load_q*cu}

* measurement windows: en_q and n1 settle within half a period of the edge before
.param w_enr={t0+0.5*per} w_enf={t0+3.5*per} w_gr={t0+1.5*per} w_gf={t0+2*per}
.param w_nr={t0+2.5*per} w_nf={t0+3.5*per}
.param g1a={t0+per} g1b={t0+2*per-fcr} g5a={t0+5*per} tend={t0+6*per-10p}
.csparam tstop={tstop} vir={in_r*vdd} vif={in_f*vdd} vor={out_r*vdd} vof={out_f*vdd}
.csparam w_enr={w_enr} w_enf={w_enf} w_gr={w_gr} w_gf={w_gf} w_nr={w_nr} w_nf={w_nf}
.csparam g1a={g1a} g1b={g1b} g5a={g5a} tend={tend}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
tran 1p $&tstop 0 5p
let k = 1
while k <= 6
  meas tran cr when v(clk)=$&vir rise=$&k
  meas tran cf when v(clk)=$&vif fall=$&k
  echo "PATH clk_rise_$&k $&cr"
  echo "PATH clk_fall_$&k $&cf"
  let k = k + 1
end
meas tran en_q_rise when v(en_q)=$&vor rise=1 td=$&w_enr
meas tran en_q_fall when v(en_q)=$&vof fall=1 td=$&w_enf
meas tran gclk_rise when v(gclk)=$&vor rise=1 td=$&w_gr
meas tran gclk_fall when v(gclk)=$&vof fall=1 td=$&w_gf
meas tran n1_rise when v(n1)=$&vor rise=1 td=$&w_nr
meas tran n1_fall when v(n1)=$&vof fall=1 td=$&w_nf
meas tran gclk_max_1 max v(gclk) from=$&g1a to=$&g1b
meas tran gclk_max_5 max v(gclk) from=$&g5a to=$&tend
meas tran q_end find v(q) at=$&tend
meas tran n1_end find v(n1) at=$&tend
echo "PATH en_q_rise $&en_q_rise"
echo "PATH en_q_fall $&en_q_fall"
echo "PATH gclk_rise $&gclk_rise"
echo "PATH gclk_fall $&gclk_fall"
echo "PATH n1_rise $&n1_rise"
echo "PATH n1_fall $&n1_fall"
echo "PATH gclk_max_1 $&gclk_max_1"
echo "PATH gclk_max_5 $&gclk_max_5"
echo "PATH q_end $&q_end"
echo "PATH n1_end $&n1_end"
.endc
.end
