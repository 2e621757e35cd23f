// =============================================================================================
// tubil_ctrl.sv                            Loop control of the TUBIL PLL
// =============================================================================================

module tubil_ctrl
    import tubil_gains::FRACTION_BITS;
#(
    parameter int LOCK_WINDOW   = 256,
    parameter int RUN_LOCK      = 8,
    parameter int RUN_TRACK     = 32,
    parameter int DIVIDER_DELAY = 4
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       slip,
    input  logic       div_clk,
    input  logic [2:0] div_state,
    input  logic [5:0] preset_band,
    input  logic [6:0] preset_fine,
    input  logic [3:0] preset_ilfd,
    output logic [5:0] band,
    output logic [6:0] fine,
    output logic [3:0] ilfd,
    output logic       div_rst_n,
    output logic       en_bias,
    output logic       en_dco,
    output logic       en_slip,
    output logic       lock,
    output logic       gear
);

    // -----------------------------------------------------------------------------------------
    // Sizes
    // -----------------------------------------------------------------------------------------
    localparam int CODE_BITS   = 7;
    localparam int VALUE_BITS  = CODE_BITS + FRACTION_BITS;
    localparam int WINDOW_BITS = $clog2(LOCK_WINDOW);
    localparam int RUN_BITS    = $clog2(RUN_TRACK) + 1;
    localparam int START_BITS  = $clog2(DIVIDER_DELAY) + 1;

    localparam logic [RUN_BITS-1:0]    RUN_MAX      = {RUN_BITS{1'b1}};
    localparam logic [WINDOW_BITS-1:0] WINDOW_LAST  = WINDOW_BITS'(LOCK_WINDOW - 1);
    localparam logic [START_BITS-1:0]  RELEASE_LAST = START_BITS'(DIVIDER_DELAY - 1);

    // The window mean is loaded into the integrator by a shift.
    if (LOCK_WINDOW != (1 << WINDOW_BITS) || WINDOW_BITS > FRACTION_BITS || WINDOW_BITS < 1)
    begin : gen_window_check
        $error("LOCK_WINDOW must be a power of two from 2 to 2^FRACTION_BITS");
    end
    if (RUN_TRACK <= RUN_LOCK) begin : gen_run_check
        $error("RUN_TRACK must exceed RUN_LOCK");
    end

    // Not used by this loop; the monitor and slip watch read them.
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused_inputs;
    assign unused_inputs = slip ^ div_clk ^ (^div_state);
    /* verilator lint_on UNUSEDSIGNAL */

    // -----------------------------------------------------------------------------------------
    // Enables
    // -----------------------------------------------------------------------------------------
    assign en_bias = 1'b1;
    assign en_dco  = 1'b1;
    assign en_slip = 1'b1;

    // -----------------------------------------------------------------------------------------
    // Divider release (rising edge)
    // -----------------------------------------------------------------------------------------
    // Release the divider on a rising edge: a divider whose first rising edge comes one whole
    // period after release then meets the next rising edge of the reference within its path
    // delay. The loop starts one rising edge later, on the first valid decision.
    logic [START_BITS-1:0] start_count;
    logic                  running;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            start_count <= '0;
            div_rst_n   <= 1'b0;
            running     <= 1'b0;
        end else if (!div_rst_n) begin
            if (start_count == RELEASE_LAST)
                div_rst_n <= 1'b1;
            else
                start_count <= start_count + 1'b1;
        end else begin
            running <= 1'b1;
        end
    end

    // -----------------------------------------------------------------------------------------
    // Loop state (falling edge)
    // -----------------------------------------------------------------------------------------
    // The detector decides on the rising edge and settles within 2 ns, so early is taken here
    // on the falling edge. This puts half a reference cycle of delay in the loop instead of one.
    logic [5:0]                       band_code;
    logic [6:0]                       fine_code;
    logic [3:0]                       ilfd_code;
    logic                             loaded;
    logic [VALUE_BITS-1:0]            integral;
    logic [FRACTION_BITS-1:0]         residue;
    logic                             early_last;
    logic [RUN_BITS-1:0]              run_length;
    logic [WINDOW_BITS-1:0]           window_count;
    logic [CODE_BITS+WINDOW_BITS-1:0] window_sum;
    logic                             tracking;

    // run of equal decisions
    logic [RUN_BITS-1:0] run_next;

    always_comb begin
        if (run_length == '0 || early != early_last)
            run_next = RUN_BITS'(1);
        else if (run_length == RUN_MAX)
            run_next = RUN_MAX;
        else
            run_next = run_length + 1'b1;
    end

    // gear change
    // Lock: no run longer than RUN_LOCK for LOCK_WINDOW decisions. The integrator then takes
    // the mean code of that window, which holds the phase, because the acquisition gear leaves
    // it up to a few tenths of an LSB off and the tracking gear would take microseconds to
    // walk it back.
    //
    // Loss of lock: a run of RUN_TRACK in the tracking gear. RUN_TRACK x beta_track must exceed
    // 6 x the 0.1 ps rms time error of detector and DCO so that noise never flips the gear:
    // beta_track = 1/8 x 190 kHz / 3.2 GHz x 10 ns = 0.074 ps, and 32 x 0.074 ps = 2.4 ps
    // against 0.6 ps. Locked, the behavioural loop's runs stay at 7 or below.
    logic                             long_run;
    logic                             window_full;
    logic                             lock_now;
    logic                             unlock_now;
    logic                             tracking_next;
    logic [CODE_BITS+WINDOW_BITS-1:0] window_total;
    logic [VALUE_BITS-1:0]            window_mean;

    assign long_run      = run_next > RUN_BITS'(RUN_LOCK);
    assign window_full   = window_count == WINDOW_LAST;
    assign lock_now      = !tracking && !long_run && window_full;
    assign unlock_now    = tracking && run_next >= RUN_BITS'(RUN_TRACK);
    assign tracking_next = lock_now || (tracking && !unlock_now);
    assign window_total  = window_sum + {{WINDOW_BITS{1'b0}}, fine_code};
    assign window_mean   = VALUE_BITS'(window_total) << (FRACTION_BITS - WINDOW_BITS);

    // PI filter and delta-sigma
    // A run longer than RUN_LOCK in the acquisition gear adds KP_BOOST to the proportional
    // path and holds the integrator, so the phase slews fast without winding the integrator
    // up; the first reversal drops the boost.
    logic [VALUE_BITS-1:0]    integral_next;
    logic [VALUE_BITS-1:0]    value;
    logic [CODE_BITS-1:0]     code;
    logic [FRACTION_BITS-1:0] residue_next;

    tubil_pi_filter #(
        .CODE_BITS(CODE_BITS)
    ) filter (
        .integral             (integral),
        .early                (early),
        .integral_tracking    (tracking),
        .integral_hold        (long_run),
        .load                 (lock_now),
        .load_value           (window_mean),
        .proportional_tracking(tracking_next),
        .boost                (long_run),
        .integral_next        (integral_next),
        .value                (value)
    );

    tubil_delta_sigma #(
        .CODE_BITS    (CODE_BITS),
        .FRACTION_BITS(FRACTION_BITS)
    ) modulator (
        .value       (value),
        .residue     (residue),
        .code        (code),
        .residue_next(residue_next)
    );

    // registers
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            loaded       <= 1'b0;
            integral     <= '0;
            residue      <= '0;
            fine_code    <= '0;
            band_code    <= '0;
            ilfd_code    <= '0;
            early_last   <= 1'b0;
            run_length   <= '0;
            window_count <= '0;
            window_sum   <= '0;
            tracking     <= 1'b0;
        end else if (!running) begin
            loaded       <= 1'b1;
            integral     <= VALUE_BITS'(preset_fine) << FRACTION_BITS;
            residue      <= '0;
            fine_code    <= preset_fine;
            band_code    <= preset_band;
            ilfd_code    <= preset_ilfd;
            early_last   <= 1'b0;
            run_length   <= '0;
            window_count <= '0;
            window_sum   <= '0;
            tracking     <= 1'b0;
        end else begin
            integral   <= integral_next;
            residue    <= residue_next;
            fine_code  <= code;
            early_last <= early;
            run_length <= run_next;
            tracking   <= tracking_next;

            if (tracking || long_run || window_full) begin
                window_count <= '0;
                window_sum   <= '0;
            end else begin
                window_count <= window_count + 1'b1;
                window_sum   <= window_total;
            end
        end
    end

    // The presets reach the outputs until the registers hold them, reset included.
    assign band = loaded ? band_code : preset_band;
    assign fine = loaded ? fine_code : preset_fine;
    assign ilfd = loaded ? ilfd_code : preset_ilfd;
    assign gear = tracking;
    assign lock = tracking;

endmodule
