// =============================================================================================
// tubil_delta_sigma.sv                     First-order delta-sigma on the fine code
// =============================================================================================

module tubil_delta_sigma #(
    parameter int CODE_BITS     = 7,
    parameter int FRACTION_BITS = 10
) (
    input  logic [CODE_BITS+FRACTION_BITS-1:0] value,
    input  logic [FRACTION_BITS-1:0]           residue,
    output logic [CODE_BITS-1:0]               code,
    output logic [FRACTION_BITS-1:0]           residue_next
);

    localparam logic [CODE_BITS-1:0] CODE_MAX = {CODE_BITS{1'b1}};

    logic [FRACTION_BITS:0] sum;
    logic [CODE_BITS-1:0]   whole;
    logic                   carry;

    // error feedback
    assign sum          = {1'b0, value[FRACTION_BITS-1:0]} + {1'b0, residue};
    assign carry        = sum[FRACTION_BITS];
    assign residue_next = sum[FRACTION_BITS-1:0];
    assign whole        = value[CODE_BITS+FRACTION_BITS-1:FRACTION_BITS];

    // Saturate for safety; the filter already keeps value at or below CODE_MAX.0, so a carry
    // never arrives on top of CODE_MAX.
    assign code = (carry && whole == CODE_MAX) ? CODE_MAX : whole + {{(CODE_BITS-1){1'b0}}, carry};

endmodule
