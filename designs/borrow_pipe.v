// borrow_pipe: the time-borrowing lab's pipeline, one bit, written as a gate
// netlist so that OpenSTA and the ngspice deck name the same instances.
//
//   d -> L1 (phi1) -n1-> L2 (phi2) -n2-> L3 (phi1) -> q
//
// Three sky130_fd_sc_hd__dlxtp_1 positive latches on alternating phases and
// nothing else. sta/borrow_lab.tcl times it; bulty/signoff/borrow.py
// simulates the same netlist at transistor level.
module borrow_pipe (phi1, phi2, d, q);
    input  phi1, phi2, d;
    output q;
    wire   n1, n2;

    sky130_fd_sc_hd__dlxtp_1 L1 (.D(d),  .GATE(phi1), .Q(n1));
    sky130_fd_sc_hd__dlxtp_1 L2 (.D(n1), .GATE(phi2), .Q(n2));
    sky130_fd_sc_hd__dlxtp_1 L3 (.D(n2), .GATE(phi1), .Q(q));
endmodule
