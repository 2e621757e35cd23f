// =============================================================================================
// flow-probe.v                             Four-cell netlist for the flow's figure tests
// =============================================================================================

module flow_probe (clk, d, q, r, s);

    input  clk;
    input  d;
    output q;
    output r;
    output s;

    wire launched;
    wire spread;

    sky130_fd_sc_hd__dfxtp_1 capture       (.CLK(clk), .D(d), .Q(launched));
    sky130_fd_sc_hd__buf_1   spread_buffer (.A(launched), .X(spread));

    // three loads on one net, one over the constraints' fanout limit of 2
    sky130_fd_sc_hd__buf_1   out_q         (.A(spread), .X(q));
    sky130_fd_sc_hd__buf_1   out_r         (.A(spread), .X(r));
    sky130_fd_sc_hd__buf_1   out_s         (.A(spread), .X(s));

endmodule
