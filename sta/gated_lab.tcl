# bulty clock-gating lab: OpenSTA on an integrated clock gate and the flops it clocks.
#
#   BULTY_LIB=<clock gate liberty> BULTY_FF_LIB=<sdfxtp_1 liberty> sta -no_init -exit sta/gated_lab.tcl
#   (BULTY_FF_LIB unset or equal to BULTY_LIB: one merged file holds both cells)
#   BULTY_ICG=<cell>: the clock gate to time, sky130_fd_sc_hd__dlclkp_1 or
#   sky130_fd_sc_hd__sdlclkp_4 (unset: the one of the two the libraries hold)
#
# The design is picked by the gate:
# designs/gated_pipe.v (dlclkp_1, clock_gating_integrated_cell "latch_posedge"):
#                        en -> en_ff.D;  en_ff.Q -en_q-> icg.GATE;  clk -> en_ff.CLK, icg.CLK;
#                        icg.GCLK -gclk-> ff1.CLK, ff2.CLK;  d -> ff1.D;  ff1.Q -n1-> ff2.D;  ff2.Q -> q
# designs/gated_pipe_s4.v (sdlclkp_4, "latch_posedge_precontrol"): the same, and the
#                        port se on icg.SCE, the gate's test pin (ORed with GATE before
#                        the latch), held at 0 by set_case_analysis: functional mode.
# en_ff, ff1, ff2: sky130_fd_sc_hd__sdfxtp_1 with the scan off (SCD, SCE tied low).
#
# The story. en_ff launches the enable at clk's rising edge: en_q moves CLK->Q
# after it (its cell_rise / cell_fall at the clock's transition and the load on
# en_q: icg's GATE pin capacitance plus the set_load). icg's latch is
# transparent while clk is low and shuts on clk's rising edge, so the enable
# must be on GATE a setup time before the next rising edge and stay a hold time
# after the launching one: OpenSTA times these as clock-gating checks of icg
# (its endpoint is a "clock gating-check end-point"; without the Liberty's
# clock_gating_integrated_cell OpenSTA would take icg for a plain flop), with
# the setup_rising / hold_rising tables looked up at the clock's transition at
# icg/CLK and en_q's transition. This OpenSTA (3.1.0) has no
# report_clock_gating_check: report_checks to icg/GATE reports both checks.
# sdlclkp_4's test pin SCE has checks of its own; with se held at 0 it is a
# constant, and report_checks to icg/SCE finds no path: only GATE is timed.
# While the latch holds a 1, GCLK follows clk through the combinational,
# positive_unate arc CLK->GCLK: GCLK rises cell_rise after clk rises and falls
# cell_fall after clk falls, looked up at the clock's transition and the load
# on gclk (ff1's and ff2's CLK pin capacitances plus the set_load). With no
# wires, that is the gated clock's arrival at ff1/CLK and ff2/CLK; ff1's
# launch into ff2/D comes that much later, its CLK->Q looked up at GCLK's
# rise_transition.
#
# The clock is propagated, so that the CLK->GCLK delay is part of the clock's
# arrival at ff1 and ff2 (an ideal clock reports "clock network delay (ideal)"
# of 0 there). A propagated clock takes its slew at the source from the clk
# port's set_input_transition, not from set_clock_transition (measured on this
# OpenSTA: a set_clock_transition of 0.3 ns moves no value once the clock is
# propagated), so the clock's transition is given there.
#
# Every stimulus is explicit, so that bulty.signoff.gated can rebuild it in
# ngspice: the clock and input ramps, the input delays, set_load on en_q,
# gclk, n1 and q; no wires, no parasitics. Each setting can be overridden by
# an environment variable of the same name (BULTY_PERIOD, ...):
# bulty.signoff.gated.RUNS also times the lab with BULTY_LOAD_GCLK=0.05 (dlclkp_1)
# or 0.2 (the drive-4 sdlclkp_4), where GCLK's rise and fall lie far apart.
# Lines "BULTY <key> <value>" carry the settings and results to Python.

proc bulty_param {name default} {
    set v $default
    if {[info exists ::env(BULTY_[string toupper $name])]} { set v $::env(BULTY_[string toupper $name]) }
    puts "BULTY param_$name $v"
    return $v
}

if {![info exists ::env(BULTY_LIB)]} { puts "Error: gated_lab.tcl: set BULTY_LIB to the clock gate's Liberty file"; exit 1 }
set here [file dirname [file normalize [info script]]]
# each clock gate the lab knows -> its design (designs/<name>.v, top module <name>)
set designs {sky130_fd_sc_hd__dlclkp_1 gated_pipe sky130_fd_sc_hd__sdlclkp_4 gated_pipe_s4}

set period     [bulty_param period     2.0]   ;# ns
set clock_fall [bulty_param clock_fall 1.0]   ;# ns, clk high from 0 to here
set clock_tran [bulty_param clock_tran 0.1]   ;# ns, 20-80 % (the library's slew thresholds), at the clk port
set input_tran [bulty_param input_tran 0.1]
set in_delay   [bulty_param in_delay   0.5]   ;# ns after clk's edge (en and d come from other flops)
set load_en    [bulty_param load_en    0.005] ;# pF, on top of icg/GATE
set load_gclk  [bulty_param load_gclk  0.01]  ;# pF, on top of ff1/CLK and ff2/CLK
set load_n1    [bulty_param load_n1    0.01]  ;# pF, on top of ff2/D
set load_q     [bulty_param load_q     0.005] ;# pF

# the gate's library and the flops' (one file may hold both)
read_liberty $::env(BULTY_LIB)
if {[info exists ::env(BULTY_FF_LIB)] && [file normalize $::env(BULTY_FF_LIB)] ne [file normalize $::env(BULTY_LIB)]} {
    read_liberty $::env(BULTY_FF_LIB)
}
# the gate: the one asked for, else the one of the lab's gates the libraries hold
if {[info exists ::env(BULTY_ICG)]} {
    set icg_cell $::env(BULTY_ICG)
} else {
    set icg_cell {}
    foreach {c d} $designs { if {[llength [get_lib_cells -quiet */$c]] > 0} { lappend icg_cell $c } }
    if {[llength $icg_cell] != 1} {
        puts "Error: gated_lab.tcl: the libraries hold [llength $icg_cell] of the lab's clock gates\
              ([dict keys $designs]): set BULTY_ICG to the one to time"
        exit 1
    }
}
if {![dict exists $designs $icg_cell]} { puts "Error: gated_lab.tcl: no design for the clock gate $icg_cell"; exit 1 }
set top [dict get $designs $icg_cell]
set netlist [file join [file dirname $here] designs $top.v]
if {[info exists ::env(BULTY_NETLIST)]} { set netlist $::env(BULTY_NETLIST) }
puts "gated_lab.tcl: clock gate $icg_cell, design $top ($netlist)"
read_verilog $netlist
link_design $top

create_clock -name clk -period $period -waveform [list 0.0 $clock_fall] [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $clock_tran [get_ports clk]
set_input_transition $input_tran [get_ports {en d}]
set_input_delay $in_delay -clock clk [get_ports {en d}]
set_output_delay 0.0 -clock clk [get_ports q]
set_load $load_en [get_nets en_q]
set_load $load_gclk [get_nets gclk]
set_load $load_n1 [get_nets n1]
set_load $load_q [get_ports q]
# the scan clock gate's test pin off: SCE low, the latch takes GATE alone
if {$top eq "gated_pipe_s4"} {
    set_case_analysis 0 [get_ports se]
}

# the clock-gating checks: setup against the next rising edge of clk, hold against the launching one
# (-unconstrained: where the library leaves a check out, the path is still shown, marked so)
foreach rf {rise fall} {
    puts "== en_ff -> icg/GATE: clock-gating setup, enable ${rf}s =="
    report_checks -from [get_cells en_ff] -${rf}_to [get_pins icg/GATE] -path_delay max -unconstrained -fields {slew cap input_pins} -digits 4
    puts "== en_ff -> icg/GATE: clock-gating hold, enable ${rf}s =="
    report_checks -from [get_cells en_ff] -${rf}_to [get_pins icg/GATE] -path_delay min -unconstrained -fields {slew cap input_pins} -digits 4
}
# the gated clock: clk -> icg/CLK -> icg/GCLK -> ff1/CLK (launch) and ff2/CLK (capture), expanded
puts "== ff1 -> ff2/D on the gated clock =="
report_checks -from [get_cells ff1] -to [get_pins ff2/D] -path_delay max -unconstrained -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_clock_latency -digits 4

# the values the lab compares, at full precision: the arcs' delays and slews as
# OpenSTA computed them at this design's slews and loads, the checks' times,
# and the arrivals (in OpenSTA's frame: clk rises at 0 and falls at clock_fall)
foreach e [get_timing_edges -from [get_pins en_ff/CLK] -to [get_pins en_ff/Q]] {
    foreach rf {rise fall} { puts "BULTY en_clk_to_q_$rf [get_property $e delay_max_$rf]" }
}
foreach e [get_timing_edges -from [get_pins icg/CLK] -to [get_pins icg/GATE]] {
    set role [lindex [get_property $e full_name] end]
    if {$role eq "setup" || $role eq "hold"} {
        foreach rf {rise fall} { puts "BULTY gate_${role}_$rf [get_property $e delay_max_$rf]" }
    }
}
foreach e [get_timing_edges -from [get_pins icg/CLK] -to [get_pins icg/GCLK]] {
    foreach rf {rise fall} { puts "BULTY clk_to_gclk_$rf [get_property $e delay_max_$rf]" }
}
foreach e [get_timing_edges -from [get_pins ff1/CLK] -to [get_pins ff1/Q]] {
    foreach rf {rise fall} { puts "BULTY ff1_clk_to_q_$rf [get_property $e delay_max_$rf]" }
}
foreach rf {rise fall} {
    puts "BULTY slew_en_q_$rf [get_property [get_pins en_ff/Q] slew_max_$rf]"
    puts "BULTY slew_gclk_$rf [get_property [get_pins icg/GCLK] slew_max_$rf]"
    foreach p {icg/GATE ff1/CLK ff2/CLK ff2/D} {
        puts "BULTY arrival_[string map {/ _} $p]_$rf [get_property [get_pins $p] arrival_max_$rf]"
    }
    foreach {role delay} {setup max hold min} {
        # a check the library lacks has no path: no line (bulty.signoff.gated names what is missing)
        set found [find_timing_paths -from [get_cells en_ff] -${rf}_to [get_pins icg/GATE] -path_delay $delay]
        if {[llength $found] > 0} { puts "BULTY slack_gate_${role}_$rf [get_property [lindex $found 0] slack]" }
    }
}
