# bulty sign-off: synthesise a latch-only design onto one Liberty cell.
#   TMPDIR=<a writable folder> yosys -c synth.tcl   (bulty.signoff.flow sets the environment)
#   BULTY_DESIGN   the design (.sv read with read_slang, .v with read_verilog)
#   BULTY_TOP      its top module
#   BULTY_LIB      the Liberty whose latch group dfflibmap maps onto
#   BULTY_CELL     the only cell the netlist may hold (sky130_fd_sc_hd__dlxtp_1)
#   BULTY_NETLIST  the gate netlist to write
# The designs have no logic between latches, so abc has nothing to map: any
# cell left other than BULTY_CELL (a gate, an unmapped $_DLATCH_) fails here.
yosys -import
foreach v {BULTY_DESIGN BULTY_TOP BULTY_LIB BULTY_CELL BULTY_NETLIST} {
    if {![info exists ::env($v)]} { error "bulty synth.tcl: \$$v is not set" }
}
set design $::env(BULTY_DESIGN)
if {[string match *.sv $design]} {
    read_slang $design --top $::env(BULTY_TOP)
} else {
    read_verilog $design
}
synth -top $::env(BULTY_TOP) -flatten
dfflibmap -liberty $::env(BULTY_LIB)
opt_clean -purge
tee -o $::env(BULTY_NETLIST).stat stat
select -assert-min 1 t:$::env(BULTY_CELL)
select -assert-none t:* t:$::env(BULTY_CELL) %d
write_verilog -noattr -noexpr -nohex -nodec $::env(BULTY_NETLIST)
