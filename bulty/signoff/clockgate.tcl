# bulty clock-gating lab, Yosys part: clock gating inferred from RTL onto a written ICG.
#   TMPDIR=<a writable folder> yosys -c bulty/signoff/clockgate.tcl   (bulty.signoff.gated sets the environment)
#   BULTY_DESIGN   the RTL (designs/enable_reg.v: flops with a shared load enable)
#   BULTY_TOP      its top module
#   BULTY_LIB      the Liberty clockgate picks the integrated clock gate from (the written
#                  dlclkp_1 or sdlclkp_4, or a merged file)
#   BULTY_FF_LIB   the Liberty holding the flop the techmap maps onto (the written sdfxtp_1;
#                  may be BULTY_LIB itself, a merged file)
#   BULTY_ICG      the clock gate the library must give (sky130_fd_sc_hd__dlclkp_1 or
#                  sky130_fd_sc_hd__sdlclkp_4)
#   BULTY_DONT_USE the library's other clock gates, which clockgate must not use (space
#                  separated; optional, may be empty)
#   BULTY_FF       the flop (sky130_fd_sc_hd__sdfxtp_1)
#   BULTY_MAP      the techmap file: $_DFF_P_ onto BULTY_FF, scan held off
#   BULTY_NETLIST  the gate netlist to write
#
# The story. proc and opt turn `if (en) q <= d` into flops with a clock
# enable. clockgate then takes every set of flops sharing a clock and an
# enable, drops their enable and clocks them from one integrated clock gate:
# with -liberty it picks, from the cells of that file marked
# clock_gating_integrated_cell, a gate for rising-edge flops (its log names
# the one it selected; bulty.signoff.gated reads that line): of several, the
# one with the fewest clock_gate_test_pin pins, then the smallest area, so a
# file holding dlclkp_1 and sdlclkp_4 gives dlclkp_1 unless it is named in
# -dont_use. A test pin (sdlclkp_4's SCE) is tied to 0 by clockgate. Nothing else
# may be left: one gate, the enable-less flops, which techmap maps onto the
# scan flop (dfflibmap never picks one). The netlist is written, then read
# back into an empty design, where every instance must resolve against the
# written libraries' cells and the counts must be the same.
yosys -import
foreach v {BULTY_DESIGN BULTY_TOP BULTY_LIB BULTY_FF_LIB BULTY_ICG BULTY_FF BULTY_MAP BULTY_NETLIST} {
    if {![info exists ::env($v)]} { error "bulty clockgate.tcl: \$$v is not set" }
}
set top $::env(BULTY_TOP)
set icg $::env(BULTY_ICG)
set ff  $::env(BULTY_FF)

proc bulty_read_cells {} {
    # the written libraries' cells as black boxes: instances are checked against their pins
    read_liberty -lib $::env(BULTY_LIB)
    if {[file normalize $::env(BULTY_FF_LIB)] ne [file normalize $::env(BULTY_LIB)]} {
        read_liberty -lib $::env(BULTY_FF_LIB)
    }
}

proc bulty_count {args} {
    # how many objects a selection holds (select -count prints it to the log only)
    tee -q -o bulty_count.log select -count {*}$args
    set f [open bulty_count.log]
    set text [read $f]
    close $f
    if {![regexp {(\d+) objects} $text -> n]} { error "bulty clockgate.tcl: no count in '$text'" }
    return $n
}

bulty_read_cells
read_verilog $::env(BULTY_DESIGN)
hierarchy -check -top $top
yosys proc
opt
select -assert-min 1 t:\$dffe t:\$sdffe %u
set dont_use {}
if {[info exists ::env(BULTY_DONT_USE)]} { foreach c $::env(BULTY_DONT_USE) { lappend dont_use -dont_use $c } }
tee -o clockgate.log clockgate -liberty $::env(BULTY_LIB) {*}$dont_use
select -assert-count 1 t:$icg
select -assert-none t:\$dffe t:\$sdffe t:\$_DFFE_* %u
# the enable-less flops, one cell per bit, onto the scan flop
techmap
opt_clean -purge
techmap -map $::env(BULTY_MAP)
opt_clean -purge
hierarchy -check -top $top
select -assert-none t:* t:$icg t:$ff %u %d
tee -o stat.log stat
write_verilog -noattr -noexpr -nohex -nodec $::env(BULTY_NETLIST)
set nicg [bulty_count t:$icg]
set nff [bulty_count t:$ff]
puts "BULTY mapped_icg $nicg"
puts "BULTY mapped_ff $nff"

# read back what was written, into an empty design
design -reset
bulty_read_cells
read_verilog $::env(BULTY_NETLIST)
hierarchy -check -top $top
select -assert-count 1 t:$icg
select -assert-count $nff t:$ff
select -assert-none t:* t:$icg t:$ff %u %d
puts "BULTY readback_icg [bulty_count t:$icg]"
puts "BULTY readback_ff [bulty_count t:$ff]"
