* ffpath_path.sp -- independent deck (SPICE written directly, no bulty code) of the flip-flop lab's two-flop path.
*
*   d -> ff1.D, si -> ff1.SCD;  ff1.Q -n1-> ff2.D and ff2.SCD;  se -> both SCE;  ff2.Q -> q
*                                                            (designs/scan_pipe.v)
* Two sky130_fd_sc_hd__sdfxtp_1 (rising edge, next state (D&!SCE) | (SCD&SCE)) on
* one clock, with the clock, inputs and loads of sta/ffpath_lab.tcl from the
* params file (the settings OpenSTA printed, in the Liberty's units, and the
* Liberty's header). se is held at the level of the run's set_case_analysis.
* The input se selects moves 0 -> 1 in_delay after clock edge 0 and back one
* period later; the other one moves the opposite way, so a wrong selection
* shows as a missing or wrong-way edge on n1. Clock edge 0 captures the old
* value (n1 low), edge 1 launches n1's rise, edge 2 its fall; ff2 takes them at
* edges 2 and 3. Linear ramps: the slew_lower -> slew_upper time x
* slew_derate_from_library is the lab's transition, crossing the input threshold
* at the lab's edge time + t0. n1 carries ff2's D and SCD gates and the set_load.
*
* It prints the time (s) of each rising clock edge (input threshold) and of the
* first output-threshold crossing of n1 (ff1.Q, the arrival at ff2's data pin)
* and of q after the data rose (rise) and fell (fall); "PATH key value" lines.
*
* To run it alone (tests/witness/PATHS.md):  ngspice -b ffpath_path.sp | grep PATH
.include path_kit.inc
.include ffpath_path.params

.param tu={time_unit} cu={cap_unit}
* se's level (0 or 1): the run's set_case_analysis
.param se={sce}
.param t0=1n
.param per={period*tu}
.param fcr={clock_tran*tu/derate/(sup_r-slo_r)}
.param fcf={clock_tran*tu/derate/(sup_f-slo_f)}
.param fdr={input_tran*tu/derate/(sup_r-slo_r)}
.param fdf={input_tran*tu/derate/(sup_f-slo_f)}
* clk high from each edge to clock_fall
.param ctd={t0-in_r*fcr}
.param cpw={clock_fall*tu-(1-in_r)*fcr-(1-in_f)*fcf}
* the selected input: 0 -> 1 at ar, 1 -> 0 at af; the other one: 1 -> 0 at ar, 0 -> 1 at af
.param ar={t0+in_delay*tu}
.param af={ar+per}
.param dlo={se*vdd} dhi={(1-se)*vdd}
.param slo={(1-se)*vdd} shi={se*vdd}
.param tstop={t0+4*per}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pulse(0 {vdd} {ctd} {fcr} {fcf} {cpw} {per})
vse se 0 {se*vdd}
* se = 0: d moves 0 -> 1 -> 0 (si 1 -> 0 -> 1);  se = 1: si moves 0 -> 1 -> 0 (d the other way).
* A ramp in either direction takes its own full ramp and crosses its own threshold at ar / af.
vd  d  0 pwl(0 {dlo} {ar-(se*(1-in_f)*fdf+(1-se)*in_r*fdr)} {dlo}
+                    {ar+(se*in_f*fdf+(1-se)*(1-in_r)*fdr)} {dhi}
+                    {af-(se*in_r*fdr+(1-se)*(1-in_f)*fdf)} {dhi}
+                    {af+(se*(1-in_r)*fdr+(1-se)*in_f*fdf)} {dlo})
vsi si 0 pwl(0 {slo} {ar-((1-se)*(1-in_f)*fdf+se*in_r*fdr)} {slo}
+                    {ar+((1-se)*in_f*fdf+se*(1-in_r)*fdr)} {shi}
+                    {af-((1-se)*in_r*fdr+se*(1-in_f)*fdf)} {shi}
+                    {af+((1-se)*(1-in_r)*fdr+se*in_f*fdf)} {slo})

* the kit's port order: CLK D SCD SCE VGND VNB VPB VPWR Q
xff1 clk d  si se vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__sdfxtp_1
xff2 clk n1 n1 se vgnd vgnd vpwr vpwr q  sky130_fd_sc_hd__sdfxtp_1
cn1 n1 0 {load_n1*cu}
cq  q  0 {load_q*cu}

.csparam tstop={tstop} ar={ar} af={af}
.csparam vir={in_r*vdd} vor={out_r*vdd} vof={out_f*vdd}

.options trtol=1 reltol=1e-5

.control
set num_threads=1
tran 1p $&tstop 0 5p
meas tran clk_1 when v(clk)=$&vir rise=1
meas tran clk_2 when v(clk)=$&vir rise=2
meas tran clk_3 when v(clk)=$&vir rise=3
meas tran clk_4 when v(clk)=$&vir rise=4
meas tran n1_rise when v(n1)=$&vor rise=1 td=$&ar
meas tran n1_fall when v(n1)=$&vof fall=1 td=$&af
meas tran q_rise when v(q)=$&vor rise=1 td=$&ar
meas tran q_fall when v(q)=$&vof fall=1 td=$&af
echo "PATH clk $&clk_1 $&clk_2 $&clk_3 $&clk_4"
echo "PATH n1_rise $&n1_rise"
echo "PATH n1_fall $&n1_fall"
echo "PATH q_rise $&q_rise"
echo "PATH q_fall $&q_fall"
.endc
.end
