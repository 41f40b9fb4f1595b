# bulty flip-flop lab: OpenSTA on a two-flop scan path.
#
#   BULTY_LIB=<liberty> sta -no_init -exit sta/ffpath_lab.tcl             (functional: se = 0)
#   BULTY_LIB=<liberty> BULTY_SCE=1 sta -no_init -exit sta/ffpath_lab.tcl (scan shift: se = 1)
#
# designs/scan_pipe.v:  d -> ff1.D, si -> ff1.SCD;  ff1.Q -n1-> ff2.D and ff2.SCD;  ff2.Q -> q
# Two sky130_fd_sc_hd__sdfxtp_1 (rising edge; next_state (D&!SCE) | (SCD&SCE)) on clk.
#
# The story. ff1 launches at clk's rising edge: its Q moves CLK->Q after the
# edge, a delay looked up in the cell_rise / cell_fall tables at the clock's
# transition and the load on n1 (ff2's D and SCD pin capacitances plus the
# set_load). n1 reaches ff2 with no wire delay, so the arrival at ff2/D is that
# CLK->Q delay. ff2 captures at the next edge: the setup check needs the data a
# setup time before it, the hold check a hold time after the launching edge;
# both times are looked up in the written tables at the clock's transition at
# ff2/CLK and the data's transition at the pin (ff1's rise/fall_transition).
# Which data pin counts is told by se: set_case_analysis holds it at `sce`
# (0: D, the functional path; 1: SCD, the scan shift), and the script reports
# that pin's checks.
#
# Every stimulus is explicit, so that bulty.signoff.ffpath can rebuild it in
# ngspice: an ideal clock with a set_clock_transition, set_input_transition on
# d and si, set_load on n1 and q; no wires, no parasitics. Each setting can be
# overridden by an environment variable of the same name (BULTY_PERIOD, ...):
# bulty.signoff.ffpath.RUNS also times the functional path with BULTY_LOAD_N1=0.05,
# where ff1's CLK->Q rise and fall lie far apart.
# Lines "BULTY <key> <value>" carry the settings and results to Python.

proc bulty_param {name default} {
    set v $default
    if {[info exists ::env(BULTY_[string toupper $name])]} { set v $::env(BULTY_[string toupper $name]) }
    puts "BULTY param_$name $v"
    return $v
}

if {![info exists ::env(BULTY_LIB)]} { puts "Error: ffpath_lab.tcl: set BULTY_LIB to the Liberty file"; exit 1 }
set here [file dirname [file normalize [info script]]]
set netlist [file join [file dirname $here] designs scan_pipe.v]
if {[info exists ::env(BULTY_NETLIST)]} { set netlist $::env(BULTY_NETLIST) }

set period     [bulty_param period     2.0]   ;# ns
set clock_fall [bulty_param clock_fall 1.0]   ;# ns, clk high from 0 to here
set clock_tran [bulty_param clock_tran 0.1]   ;# ns, 20-80 % (the library's slew thresholds)
set input_tran [bulty_param input_tran 0.1]
set in_delay   [bulty_param in_delay   0.5]   ;# ns after clk's edge (d and si come from other flops)
set load_n1    [bulty_param load_n1    0.01]  ;# pF, on top of ff2/D and ff2/SCD
set load_q     [bulty_param load_q     0.005] ;# pF
set sce        [bulty_param sce        0]     ;# se held at: 0 functional (D), 1 scan (SCD)

read_liberty $::env(BULTY_LIB)
read_verilog $netlist
link_design scan_pipe

create_clock -name clk -period $period -waveform [list 0.0 $clock_fall] [get_ports clk]
set_clock_transition $clock_tran [all_clocks]
set_input_transition $input_tran [get_ports {d si}]
set_input_delay $in_delay -clock clk [get_ports {d si}]
set_output_delay 0.0 -clock clk [get_ports q]
set_load $load_n1 [get_nets n1]
set_load $load_q [get_ports q]
set_case_analysis $sce [get_ports se]

set pin [expr {$sce ? "SCD" : "D"}]
puts "BULTY checked_pin_is_scd $sce"
foreach rf {rise fall} {
    puts "== ff1 -> ff2/$pin: setup, data ${rf}s =="
    report_checks -from [get_cells ff1] -${rf}_to [get_pins ff2/$pin] -path_delay max -unconstrained -fields {slew cap input_pins} -digits 4
    puts "== ff1 -> ff2/$pin: hold, data ${rf}s =="
    report_checks -from [get_cells ff1] -${rf}_to [get_pins ff2/$pin] -path_delay min -unconstrained -fields {slew cap input_pins} -digits 4
}
report_check_types -max_delay -min_delay -violators

# the values the lab compares, at full precision: the timing arcs' delays as
# OpenSTA computed them at this design's slews and loads (an ideal clock's pins
# carry no slew of their own: the checks and CLK->Q take clock_tran, as the
# reports' clock lines show)
foreach e [get_timing_edges -from [get_pins ff1/CLK] -to [get_pins ff1/Q]] {
    foreach rf {rise fall} { puts "BULTY clk_to_q_$rf [get_property $e delay_max_$rf]" }
}
foreach e [get_timing_edges -from [get_pins ff2/CLK] -to [get_pins ff2/$pin]] {
    set role [lindex [get_property $e full_name] end]
    if {$role eq "setup" || $role eq "hold"} {
        foreach rf {rise fall} { puts "BULTY ${role}_$rf [get_property $e delay_max_$rf]" }
    }
}
foreach rf {rise fall} {
    puts "BULTY slew_ff1_Q_$rf [get_property [get_pins ff1/Q] slew_max_$rf]"
    puts "BULTY arrival_ff2_${pin}_$rf [get_property [get_pins ff2/$pin] arrival_max_$rf]"
    foreach {role delay} {setup max hold min} {
        # a check the library lacks has no path: no line (bulty.signoff.ffpath names what is missing)
        set found [find_timing_paths -from [get_cells ff1] -${rf}_to [get_pins ff2/$pin] -path_delay $delay]
        if {[llength $found] > 0} { puts "BULTY slack_${role}_$rf [get_property [lindex $found 0] slack]" }
    }
}
