* An example for running a deck by hand (witness.py writes its own per run, from
* $PDK_ROOT and the file under test). Edit the paths if your kit is elsewhere.
* ff_kit.inc -- written by witness.py: the models, the kit's netlist, the cell as dut
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* the kit's port order: CLK D SCD SCE VGND VNB VPB VPWR Q
.subckt dut clk d scd sce q vpwr vpb vgnd vnb
x0 clk d scd sce vgnd vnb vpb vpwr q sky130_fd_sc_hd__sdfxtp_1
.ends dut
