// latch_pipe2: a two-phase latch pipeline, two bits wide, for bulty's sign-off lab.
//
//   in[i] -> l1 (phi1) -> l2 (phi2) -> out (phi1)
//
// Every stage is a positive (transparent-high) latch; the phases alternate, so
// with non-overlapping phi1/phi2 no data races through two stages at once.
// There is no logic between the latches: Yosys maps each stage onto one
// sky130_fd_sc_hd__dlxtp_1 and nothing else.
module latch_pipe2 (
    input  logic       phi1,
    input  logic       phi2,
    input  logic [1:0] in,
    output logic [1:0] out
);
    logic [1:0] l1, l2;

    always_latch if (phi1) l1  = in;
    always_latch if (phi2) l2  = l1;
    always_latch if (phi1) out = l2;
endmodule
