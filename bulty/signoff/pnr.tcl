# bulty sign-off: place, route and extract a tiny design with OpenROAD.
#
# Everything comes in through the environment (bulty.signoff.flow sets it):
#   BULTY_TECH_LEF  BULTY_CELL_LEF  the kit's LEFs, read in place
#   BULTY_LIB       the Liberty under test (one cell is enough)
#   BULTY_NETLIST   Yosys' gate netlist      BULTY_TOP   its top module
#   BULTY_RCX       OpenRCX rules: the kit's rules.openrcx.sky130A.<nom|min|max>.calibre
#                   paired with the Liberty's corner (bulty.signoff.rc), read in place
#   BULTY_SETRC     ORFS sky130hd setRC.tcl (layer RC for global-route estimates)
#   BULTY_OUT       run folder: writes <top>.def, <top>.spef, <top>.sdf, <top>.odb
# Steps follow ORFS' sky130hd platform, cut down to what six latches need:
# floorplan, tracks, pins, tapcells, a met1 follow-pin power grid, global
# placement, detailed placement, global and detailed routing, extraction.
foreach v {BULTY_TECH_LEF BULTY_CELL_LEF BULTY_LIB BULTY_NETLIST BULTY_TOP BULTY_RCX BULTY_SETRC BULTY_OUT} {
    if {![info exists ::env($v)]} { puts "Error: bulty pnr.tcl: \$$v is not set"; exit 1 }
}
set top $::env(BULTY_TOP)
set out $::env(BULTY_OUT)

read_lef $::env(BULTY_TECH_LEF)
read_lef $::env(BULTY_CELL_LEF)
read_liberty $::env(BULTY_LIB)
read_verilog $::env(BULTY_NETLIST)
link_design $top

# -- floorplan -----------------------------------------------------------
initialize_floorplan -site unithd -utilization 20 -aspect_ratio 1 -core_space 4
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
place_pins -hor_layers met3 -ver_layers met2
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# -- power: met1 rails under the rows -------------------------------------
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
pdngen

# -- place ---------------------------------------------------------------
source $::env(BULTY_SETRC)
global_placement -density 0.5
detailed_placement
check_placement

# -- route ---------------------------------------------------------------
set_routing_layers -signal met1-met5 -clock met1-met5
global_route
detailed_route -verbose 0 -output_drc $out/drc.rpt
set drvs [detailed_route_num_drvs]
puts "BULTY drc_violations $drvs"
if {$drvs != 0} { puts "Error: bulty pnr.tcl: $drvs routing DRC violations (see $out/drc.rpt)"; exit 1 }
check_antennas

# -- extract and write ---------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BULTY_RCX)
write_def $out/$top.def
write_db $out/$top.odb
write_spef $out/$top.spef
read_spef $out/$top.spef
write_sdf -divider . -digits 4 $out/$top.sdf
report_design_area
puts "BULTY_PNR_DONE"
exit 0
