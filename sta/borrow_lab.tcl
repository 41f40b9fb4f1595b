# bulty time-borrowing lab: OpenSTA on a two-phase latch pipeline.
#
#   BULTY_LIB=<liberty> sta -no_init -exit sta/borrow_lab.tcl
#
# designs/borrow_pipe.v:  d -> L1 (phi1) -n1-> L2 (phi2) -n2-> L3 (phi1) -> q
# Three sky130_fd_sc_hd__dlxtp_1 (transparent while GATE is high), no other cells.
#
# The story. phi1 is a short pulse [0, 0.25) ns and phi2 opens 0.3 ns after
# phi1 does; both have a 2 ns period. d settles long before phi1 opens, so L1
# launches from its GATE: its Q rises GATE->Q after phi1's rising edge. n1 is
# loaded (a long wire, 30 fF), so that takes longer than 0.3 ns: the data
# reaches L2's D after L2 has opened. A flip-flop would fail here; a latch
# simply passes the data on while open and "borrows" the late part from the
# next phase: report_checks shows it as "time borrowed from endpoint" on the
# path L1 -> L2, and as "time given to startpoint" on the path L2 -> L3. L2's
# Q then arrives at D's arrival + D->Q delay, not at phi2's edge + GATE->Q.
#
# A second scenario (bulty.signoff.borrow.SCENARIOS "open": BULTY_PHI1_FALL=1.0
# BULTY_PHI2_RISE=1.1 BULTY_D_DELAY=1.2) moves d 0.3 ns after phi1 opened: both of
# d's edges pass the open L1 (D->Q from d's own edge), where D->Q rise and fall
# lie far apart.
#
# Every stimulus is explicit, so that bulty.signoff.borrow can rebuild it in
# ngspice: ideal clocks with a set_clock_transition, set_input_transition on
# d, set_load on n1 and q; no wires, no parasitics. Each setting can be
# overridden by an environment variable of the same name (BULTY_PERIOD, ...).
# Lines "BULTY <key> <value>" carry the settings and results to Python, and the
# "== launch X/Q rise|fall ==" reports say where each latch's Q edge was launched.

proc bulty_param {name default} {
    set v $default
    if {[info exists ::env(BULTY_[string toupper $name])]} { set v $::env(BULTY_[string toupper $name]) }
    puts "BULTY param_$name $v"
    return $v
}

if {![info exists ::env(BULTY_LIB)]} { puts "Error: borrow_lab.tcl: set BULTY_LIB to the Liberty file"; exit 1 }
set here [file dirname [file normalize [info script]]]
set netlist [file join [file dirname $here] designs borrow_pipe.v]
if {[info exists ::env(BULTY_NETLIST)]} { set netlist $::env(BULTY_NETLIST) }

set period     [bulty_param period     2.0]   ;# ns, both phases
set phi1_rise  [bulty_param phi1_rise  0.0]
set phi1_fall  [bulty_param phi1_fall  0.25]
set phi2_rise  [bulty_param phi2_rise  0.3]
set phi2_fall  [bulty_param phi2_fall  1.9]
set clock_tran [bulty_param clock_tran 0.1]   ;# ns, 20-80 % (the library's slew thresholds)
set input_tran [bulty_param input_tran 0.1]
set d_delay    [bulty_param d_delay    0.5]   ;# ns after phi2 opens (d comes from a phi2 stage)
set load_n1    [bulty_param load_n1    0.03]  ;# pF, on top of L2/D
set load_q     [bulty_param load_q     0.005] ;# pF

read_liberty $::env(BULTY_LIB)
read_verilog $netlist
link_design borrow_pipe

create_clock -name phi1 -period $period -waveform [list $phi1_rise $phi1_fall] [get_ports phi1]
create_clock -name phi2 -period $period -waveform [list $phi2_rise $phi2_fall] [get_ports phi2]
set_clock_transition $clock_tran [all_clocks]
set_input_transition $input_tran [get_ports {phi1 phi2 d}]
set_input_delay $d_delay -clock phi2 [get_ports d]
set_output_delay 0.0 -clock phi2 [get_ports q]
set_load $load_n1 [get_nets n1]
set_load $load_q [get_ports q]

puts "== L1 -> L2: L2 borrows =="
report_checks -from [get_cells L1] -to [get_pins L2/D] -path_delay max -fields {slew cap} -digits 4
puts "== L2 -> L3: the borrowed time is given to L2's Q (rising) =="
report_checks -from [get_cells L2] -rise_to [get_pins L3/D] -path_delay max -fields {slew cap} -digits 4
puts "== L2 -> L3: falling =="
report_checks -from [get_cells L2] -fall_to [get_pins L3/D] -path_delay max -fields {slew cap} -digits 4
puts "== hold =="
report_checks -path_delay min -digits 4
report_check_types -max_delay -min_delay -violators

# Where each latch's Q edge is launched, as OpenSTA times it: a path from the
# latch whose report shows "time given to startpoint" was launched by the data
# at D (the latch was open when D arrived: D->Q); one without it by the opening
# edge of GATE (GATE->Q). bulty.signoff.borrow reads these reports to time every
# arrival from the edge that launched it.
foreach x {L1 L2 L3} {
    foreach rf {rise fall} {
        puts "== launch $x/Q $rf =="
        report_checks -from [get_cells $x] -${rf}_through [get_pins $x/Q] -path_delay max -digits 6
    }
}

foreach pin {L1/Q L2/D L2/Q L3/Q} {
    foreach rf {rise fall} {
        puts "BULTY arrival_[string map {/ _} $pin]_$rf [get_property [get_pins $pin] arrival_max_$rf]"
    }
}
puts "BULTY clock_period $period"
