// ==============================================================================================
// power-register.v                              One kit flip-flop for the annotation count
// ==============================================================================================
// Written as Yosys's write_verilog -noattr writes a mapped netlist.

module power_register(clock, reset_n, d, q);
  input clock;
  wire clock;
  input reset_n;
  wire reset_n;
  input d;
  wire d;
  output [0:0] q;
  wire [0:0] q;
  wire \stage.held ;
  sky130_fd_sc_hd__dfrtp_1 _0_ (
    .CLK(clock),
    .D(d),
    .Q(\stage.held ),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__buf_1 _1_ (
    .A(\stage.held ),
    .X(q[0])
  );
endmodule
