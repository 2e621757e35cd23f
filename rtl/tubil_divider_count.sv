// =============================================================================================
// tubil_divider_count.sv                   Divided clock count in eighths, Gray crossing
// =============================================================================================

module tubil_divider_count (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic [2:0]  div_state,
    output logic [15:0] eighths
);

    localparam int COUNT_BITS = 13;

    function automatic logic [COUNT_BITS-1:0] to_gray(input logic [COUNT_BITS-1:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [COUNT_BITS-1:0] from_gray(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
        return binary;
    endfunction

    // TSPC Gray state 000 001 011 010 110 111 101 100 as its position 0 to 7
    function automatic logic [2:0] position_of(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    // -----------------------------------------------------------------------------------------
    // Divided-clock domain
    // -----------------------------------------------------------------------------------------
    // div_clk is state2: it rises at position 4 and falls at position 0. The divider's reset
    // sets position 5 with div_clk high, so from reset the fall count leads the rise count by
    // one at positions 0 to 3 and equals it at positions 4 to 7.
    logic [COUNT_BITS-1:0] rise_binary;
    logic [COUNT_BITS-1:0] rise_gray;
    logic [COUNT_BITS-1:0] fall_binary;
    logic [COUNT_BITS-1:0] fall_gray;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_binary + 1'b1;
            rise_gray   <= to_gray(rise_binary + 1'b1);
        end
    end

    always_ff @(negedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_binary <= '0;
            fall_gray   <= '0;
        end else begin
            fall_binary <= fall_binary + 1'b1;
            fall_gray   <= to_gray(fall_binary + 1'b1);
        end
    end

    // -----------------------------------------------------------------------------------------
    // Crossing (falling reference edge, two stages)
    // -----------------------------------------------------------------------------------------
    logic [COUNT_BITS-1:0] rise_meta;
    logic [COUNT_BITS-1:0] rise_sync;
    logic [COUNT_BITS-1:0] fall_meta;
    logic [COUNT_BITS-1:0] fall_sync;
    logic [2:0]            state_meta;
    logic [2:0]            state_sync;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_meta  <= '0;
            rise_sync  <= '0;
            fall_meta  <= '0;
            fall_sync  <= '0;
            state_meta <= 3'b111;
            state_sync <= 3'b111;
        end else begin
            rise_meta  <= rise_gray;
            rise_sync  <= rise_meta;
            fall_meta  <= fall_gray;
            fall_sync  <= fall_meta;
            state_meta <= div_state;
            state_sync <= state_meta;
        end
    end

    // -----------------------------------------------------------------------------------------
    // Eighths
    // -----------------------------------------------------------------------------------------
    // Each count is read only at least two positions away from its own edge: the fall count
    // at positions 2 to 5, the rise count at 6, 7, 0 and 1.
    logic [2:0]            position;
    logic [COUNT_BITS-1:0] cycles;

    assign position = position_of(state_sync);

    always_comb begin
        case (position)
            3'd2, 3'd3, 3'd4, 3'd5: cycles = from_gray(fall_sync);
            3'd6, 3'd7:             cycles = from_gray(rise_sync);
            default:                cycles = from_gray(rise_sync) + 1'b1;
        endcase
    end

    // registered, so that the window arithmetic starts from flip-flops
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            eighths <= 16'd5;
        else
            eighths <= {cycles, position};
    end

endmodule
