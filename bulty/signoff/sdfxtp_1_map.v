// Yosys techmap: every rising-edge D flip-flop ($_DFF_P_, one bit) onto the
// scan flop sky130_fd_sc_hd__sdfxtp_1 with its scan mux held on the
// functional input (SCE low: next_state (D&!SCE) | (SCD&SCE) is D; SCD low
// too, so no input floats). dfflibmap never picks a scan flop, so
// bulty/signoff/clockgate.tcl maps the flops with this file instead.
(* techmap_celltype = "$_DFF_P_" *)
module _bulty_dff_p_to_sdfxtp_1 (C, D, Q);
    input  C, D;
    output Q;

    sky130_fd_sc_hd__sdfxtp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0), .Q(Q));
endmodule
