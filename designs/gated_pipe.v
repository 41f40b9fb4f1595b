// gated_pipe: the clock-gating lab's design, written as a gate netlist so that
// OpenSTA and the ngspice deck name the same instances.
//
//   en -> en_ff.D    en_ff.Q -en_q-> icg.GATE    clk -> en_ff.CLK, icg.CLK
//   icg.GCLK -gclk-> ff1.CLK, ff2.CLK
//   d  -> ff1.D      ff1.Q -n1-> ff2.D           ff2.Q -> q
//
// An enable flop en_ff (sky130_fd_sc_hd__sdfxtp_1, scan off: SCD and SCE tied
// low) on clk drives the enable of an integrated clock gate icg
// (sky130_fd_sc_hd__dlclkp_1). The gate's latch is transparent while clk is low
// and shuts on clk's rising edge, so the enable it holds through clk's high
// phase is the one en_ff launched at the previous edge; GCLK = clk AND that
// enable. The gated clock clocks two more sdfxtp_1, ff1 -> ff2 (as in
// scan_pipe, scan off), which only capture on the cycles en_ff enabled.
// sta/gated_lab.tcl times it; bulty/signoff/gated.py simulates the same
// netlist at transistor level. designs/gated_pipe_s4.v is the same pipeline on
// the scan clock gate sky130_fd_sc_hd__sdlclkp_4.
module gated_pipe (clk, en, d, q);
    input  clk, en, d;
    output q;
    wire   en_q, gclk, n1;

    sky130_fd_sc_hd__sdfxtp_1 en_ff (.CLK(clk),  .D(en), .SCD(1'b0), .SCE(1'b0), .Q(en_q));
    sky130_fd_sc_hd__dlclkp_1 icg   (.CLK(clk),  .GATE(en_q), .GCLK(gclk));
    sky130_fd_sc_hd__sdfxtp_1 ff1   (.CLK(gclk), .D(d),  .SCD(1'b0), .SCE(1'b0), .Q(n1));
    sky130_fd_sc_hd__sdfxtp_1 ff2   (.CLK(gclk), .D(n1), .SCD(1'b0), .SCE(1'b0), .Q(q));
endmodule
