# bulty sign-off timing: OpenSTA on the routed design with SPEF and SDF.
#
#   BULTY_LIB=.. BULTY_NETLIST=.. BULTY_TOP=.. BULTY_SPEF=.. BULTY_SDF=.. \
#       sta -no_init -exit sta/signoff.tcl
#
# For designs/latch_pipe2.sv: two non-overlapping phases of a 4 ns period
# (phi1 high 0-1.8 ns, phi2 high 2-3.8 ns). The inputs arrive 0.5 ns into
# phi1, while the first latches are open: they borrow that time. A clean run
# prints no Warning and no Error line (bulty.signoff.flow checks).
foreach v {BULTY_LIB BULTY_NETLIST BULTY_TOP BULTY_SPEF BULTY_SDF} {
    if {![info exists ::env($v)]} { puts "Error: signoff.tcl: \$$v is not set"; exit 1 }
}
read_liberty $::env(BULTY_LIB)
read_verilog $::env(BULTY_NETLIST)
link_design $::env(BULTY_TOP)
read_spef $::env(BULTY_SPEF)
read_sdf $::env(BULTY_SDF)

create_clock -name phi1 -period 4.0 -waveform {0.0 1.8} [get_ports phi1]
create_clock -name phi2 -period 4.0 -waveform {2.0 3.8} [get_ports phi2]
set_clock_transition 0.1 [all_clocks]
set_input_transition 0.1 [all_inputs]
set_input_delay 0.5 -clock phi1 [get_ports in*]
set_output_delay 0.0 -clock phi2 [get_ports out*]
set_load 0.005 [all_outputs]

report_parasitic_annotation
report_annotated_delay
report_annotated_check
report_checks -path_delay max -group_path_count 4 -fields {slew cap} -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_delay -min_delay -violators
set ws [worst_slack -max]
set hs [worst_slack -min]
puts "BULTY worst_slack_max $ws"
puts "BULTY worst_slack_min $hs"
puts "BULTY instances [llength [get_cells *]]"
