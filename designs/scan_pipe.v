// scan_pipe: the flip-flop lab's two-flop path, one bit, written as a gate
// netlist so that OpenSTA and the ngspice deck name the same instances.
//
//   d  -> ff1.D    ff1.Q -n1-> ff2.D    ff2.Q -> q
//   si -> ff1.SCD  ff1.Q -n1-> ff2.SCD            (the scan chain)
//   se -> ff1.SCE, ff2.SCE
//
// Two sky130_fd_sc_hd__sdfxtp_1 scan flops (rising edge, next_state
// (D&!SCE) | (SCD&SCE)) on one clock and nothing else. With se low the
// flops pass d along the functional path (n1 -> ff2.D); with se high they
// shift si along the scan chain (n1 -> ff2.SCD). n1 carries both, so ff1.Q
// drives ff2's D and SCD gates in either mode. sta/ffpath_lab.tcl times it;
// bulty/signoff/ffpath.py simulates the same netlist at transistor level.
module scan_pipe (clk, d, si, se, q);
    input  clk, d, si, se;
    output q;
    wire   n1;

    sky130_fd_sc_hd__sdfxtp_1 ff1 (.CLK(clk), .D(d),  .SCD(si), .SCE(se), .Q(n1));
    sky130_fd_sc_hd__sdfxtp_1 ff2 (.CLK(clk), .D(n1), .SCD(n1), .SCE(se), .Q(q));
endmodule
