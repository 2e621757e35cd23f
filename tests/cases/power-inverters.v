// ==============================================================================================
// power-inverters.v                             Two kit inverters for the power known answer
// ==============================================================================================
// Written as Yosys's write_verilog -noattr writes a mapped netlist.

module power_inverters(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire middle;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(a),
    .Y(middle)
  );
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(middle),
    .Y(y)
  );
endmodule
