// =============================================================================================
// tubil_delta_sigma.sv                     First-order delta-sigma on the fine code
// =============================================================================================

module tubil_delta_sigma #(
    parameter int CODE_BITS     = 7,
    parameter int FRACTION_BITS = 10
) (
    input  logic [CODE_BITS+FRACTION_BITS-1:0] value,
    input  logic signed [FRACTION_BITS:0]      residue,
    input  logic [FRACTION_BITS-1:0]           dither,
    output logic [CODE_BITS-1:0]               code,
    output logic signed [FRACTION_BITS:0]      residue_next
);

    localparam int                   SUM_BITS = FRACTION_BITS + 3;
    localparam logic [CODE_BITS-1:0] CODE_MAX = {CODE_BITS{1'b1}};

    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [SUM_BITS-1:0] sum;    // only its carry is used
    /* verilator lint_on UNUSEDSIGNAL */
    logic [2:0]                 carry;
    logic [FRACTION_BITS:0]     base;
    logic [CODE_BITS-1:0]       whole;
    logic [CODE_BITS-1:0]       code_down;
    logic [CODE_BITS-1:0]       code_up;
    logic [CODE_BITS-1:0]       code_up_two;

    // The dither enters the quantiser but not the residue, so the code keeps the value's mean
    // and its error stays first-order shaped. The residue runs from minus the dither to one
    // LSB, and the carry from -1 to 2.
    assign sum          = $signed({3'b000, value[FRACTION_BITS-1:0]}) + SUM_BITS'(residue)
                        + $signed({3'b000, dither});
    assign carry        = sum[SUM_BITS-1:FRACTION_BITS];

    // The residue is the fraction plus the old residue less the carry. It lies within one LSB
    // either side of zero, so the low bits of an add beside the dithered one and an XOR with
    // the carry give it, with no add after the carry.
    assign base         = {1'b0, value[FRACTION_BITS-1:0]} + residue;
    assign residue_next = {base[FRACTION_BITS] ^ carry[0], base[FRACTION_BITS-1:0]};

    // Form the four codes beside the error add, each saturated at the rails, so the carry
    // only selects.
    assign whole       = value[CODE_BITS+FRACTION_BITS-1:FRACTION_BITS];
    assign code_down   = whole == '0 ? '0 : whole - 1'b1;
    assign code_up     = whole == CODE_MAX ? CODE_MAX : whole + 1'b1;
    assign code_up_two = whole >= CODE_MAX - 1'b1 ? CODE_MAX : whole + CODE_BITS'(2);

    always_comb begin
        case (carry)
            3'b111:  code = code_down;
            3'b000:  code = whole;
            3'b001:  code = code_up;
            default: code = code_up_two;
        endcase
    end

endmodule
