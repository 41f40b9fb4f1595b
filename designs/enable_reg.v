// enable_reg: a 4-bit register with a load enable, as RTL, for Yosys's
// clockgate pass (bulty/signoff/clockgate.tcl). Every bit shares the clock and
// the enable, so the pass gates the clock of all four with one integrated
// clock gate (picked from a Liberty file's clock_gating_integrated_cell
// cells) and leaves four enable-less flops on the gated clock: while en is
// low the register's clock does not toggle at all, where the ungated design
// would recirculate q through a mux on every edge.
module enable_reg (clk, en, d, q);
    input            clk, en;
    input      [3:0] d;
    output reg [3:0] q;

    always @(posedge clk)
        if (en)
            q <= d;
endmodule
