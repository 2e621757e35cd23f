// =============================================================================================
// tubil_ctrl_cosim.sv                      tubil_ctrl with one vector each way
// =============================================================================================
//
// ngspice's Verilator shim (vlnggen) reorders separate ports, so d_cosim sees one input and
// one output vector. The shim maps d_cosim's k-th input or output to vector bit (width-1-k):
// list the nets on the d_cosim line MSB first, in the order below.
//
// d_cosim holds every output at 0 until the logic's first evaluation, the operating point
// included. The outputs are therefore coded so that 0 is the reset state: each code as its
// difference (XOR) from its preset, and each enable inverted. tubil_logic.spice decodes them
// with XSPICE gates, so the codes and enables are valid at the operating point.
//
//   d_cosim input   bit   signal            d_cosim output   bit   signal
//   0               24    ref_clk           0-5              22-17 band[5:0] ^ preset_band
//   1               23    rst_n             6-12             16-10 fine[6:0] ^ preset_fine
//   2               22    early             13-16            9-6   ilfd[3:0] ^ preset_ilfd
//   3               21    slip              17               5     div_rst_n
//   4               20    div_clk           18               4     ~en_bias
//   5-7             19-17 div_state[2:0]    19               3     ~en_dco
//   8-13            16-11 preset_band[5:0]  20               2     ~en_slip
//   14-20           10-4  preset_fine[6:0]  21               1     lock
//   21-24           3-0   preset_ilfd[3:0]  22               0     gear

module tubil_ctrl_cosim #(
    parameter int LOCK_WINDOW = 256
) (
    input  logic [24:0] cosim_in,
    output logic [22:0] cosim_out
);

    logic [5:0] band;
    logic [6:0] fine;
    logic [3:0] ilfd;
    logic       en_bias;
    logic       en_dco;
    logic       en_slip;

    tubil_ctrl #(
        .LOCK_WINDOW(LOCK_WINDOW)
    ) core (
        .ref_clk    (cosim_in[24]),
        .rst_n      (cosim_in[23]),
        .early      (cosim_in[22]),
        .slip       (cosim_in[21]),
        .div_clk    (cosim_in[20]),
        .div_state  (cosim_in[19:17]),
        .preset_band(cosim_in[16:11]),
        .preset_fine(cosim_in[10:4]),
        .preset_ilfd(cosim_in[3:0]),
        .band       (band),
        .fine       (fine),
        .ilfd       (ilfd),
        .div_rst_n  (cosim_out[5]),
        .en_bias    (en_bias),
        .en_dco     (en_dco),
        .en_slip    (en_slip),
        .lock       (cosim_out[1]),
        .gear       (cosim_out[0])
    );

    assign cosim_out[22:17] = band ^ cosim_in[16:11];
    assign cosim_out[16:10] = fine ^ cosim_in[10:4];
    assign cosim_out[9:6]   = ilfd ^ cosim_in[3:0];
    assign cosim_out[4]     = !en_bias;
    assign cosim_out[3]     = !en_dco;
    assign cosim_out[2]     = !en_slip;

endmodule
