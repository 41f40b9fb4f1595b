// gated_pipe_s4: the clock-gating lab's design on the scan clock gate, written as
// a gate netlist so that OpenSTA and the ngspice deck name the same instances.
//
//   en -> en_ff.D    en_ff.Q -en_q-> icg.GATE    se -> icg.SCE    clk -> en_ff.CLK, icg.CLK
//   icg.GCLK -gclk-> ff1.CLK, ff2.CLK
//   d  -> ff1.D      ff1.Q -n1-> ff2.D           ff2.Q -> q
//
// designs/gated_pipe.v with its clock gate replaced by
// sky130_fd_sc_hd__sdlclkp_4: the same latch on the enable, transparent while
// clk is low and shut on clk's rising edge, and GCLK = clk AND the latch, but
// the latch takes GATE OR SCE (SCE is the test pin: scan shifting clocks the
// register whatever the enable). SCE comes from the port se, which
// sta/gated_lab.tcl holds at 0 (set_case_analysis) and the ngspice deck ties to
// ground: in functional mode the gate is gated by GATE alone, and the lab
// times exactly what gated_pipe times. en_ff, ff1 and ff2 are
// sky130_fd_sc_hd__sdfxtp_1 with the scan off (SCD and SCE tied low).
module gated_pipe_s4 (clk, en, se, d, q);
    input  clk, en, se, d;
    output q;
    wire   en_q, gclk, n1;

    sky130_fd_sc_hd__sdfxtp_1  en_ff (.CLK(clk),  .D(en), .SCD(1'b0), .SCE(1'b0), .Q(en_q));
    sky130_fd_sc_hd__sdlclkp_4 icg   (.CLK(clk),  .GATE(en_q), .SCE(se), .GCLK(gclk));
    sky130_fd_sc_hd__sdfxtp_1  ff1   (.CLK(gclk), .D(d),  .SCD(1'b0), .SCE(1'b0), .Q(n1));
    sky130_fd_sc_hd__sdfxtp_1  ff2   (.CLK(gclk), .D(n1), .SCD(1'b0), .SCE(1'b0), .Q(q));
endmodule
