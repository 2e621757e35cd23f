// =============================================================================================
// tubil_ctrl_unit.sv                       Unit bench of filter, delta-sigma and gears
// =============================================================================================

`timescale 1ns / 1ps

module tubil_ctrl_unit;

    localparam int    FRACTION_BITS = 10;
    localparam int    VALUE_BITS    = 7 + FRACTION_BITS;
    localparam real   UNIT          = 1024.0;
    localparam real   TOLERANCE     = 1.0e-9;

    // gains of the datasheet, in fine LSB
    localparam real   KP_ACQUIRE    = 1.0;
    localparam real   KI_ACQUIRE    = 0.25;
    localparam real   KP_BOOSTED    = 9.0;
    localparam real   KP_TRACK      = 0.125;
    localparam real   KI_TRACK      = 1.0 / 128.0;

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    function automatic real lsb(input logic [VALUE_BITS-1:0] x);
        return real'(x) / UNIT;
    endfunction

    function automatic logic [VALUE_BITS-1:0] fixed(input real x);
        return VALUE_BITS'($rtoi(x * UNIT + 0.5));
    endfunction

    function automatic bit near(input real x, input real y, input real tolerance);
        return (x - y) <= tolerance && (y - x) <= tolerance;
    endfunction

    // =========================================================================================
    // Delta-sigma
    // =========================================================================================
    logic [VALUE_BITS-1:0]    modulator_value;
    logic [FRACTION_BITS-1:0] modulator_residue;
    logic [6:0]               modulator_code;
    logic [FRACTION_BITS-1:0] modulator_residue_next;

    tubil_delta_sigma #(.FRACTION_BITS(FRACTION_BITS)) modulator (
        .value       (modulator_value),
        .residue     (modulator_residue),
        .code        (modulator_code),
        .residue_next(modulator_residue_next)
    );

    task automatic test_delta_sigma(input real target);
        real    error_sum;
        real    worst;
        int     code_sum;
        bit     codes_adjacent;
        int     whole;

        modulator_value   = fixed(target);
        modulator_residue = '0;
        whole             = int'(modulator_value >> FRACTION_BITS);
        code_sum          = 0;
        error_sum         = 0.0;
        worst             = 0.0;
        codes_adjacent    = 1'b1;
        for (int step = 0; step < 1024; step++) begin
            #1;
            code_sum  += int'(modulator_code);
            error_sum += real'(modulator_code) - lsb(modulator_value);
            if (error_sum > worst)  worst = error_sum;
            if (-error_sum > worst) worst = -error_sum;
            if (int'(modulator_code) != whole && int'(modulator_code) != whole + 1)
                codes_adjacent = 1'b0;
            modulator_residue = modulator_residue_next;
        end
        check($sformatf("delta-sigma mean of %.4f over 1024 steps", target),
              near(real'(code_sum) / 1024.0, lsb(modulator_value), 1.0 / 1024.0));
        check($sformatf("delta-sigma running error of %.4f within one LSB", target), worst < 1.0);
        check($sformatf("delta-sigma codes of %.4f adjacent", target), codes_adjacent);
    endtask

    // =========================================================================================
    // PI filter
    // =========================================================================================
    logic [VALUE_BITS-1:0] filter_integral;
    logic                  filter_early;
    logic                  filter_integral_tracking;
    logic                  filter_integral_hold;
    logic                  filter_load;
    logic [VALUE_BITS-1:0] filter_load_value;
    logic                  filter_proportional_tracking;
    logic                  filter_boost;
    logic [VALUE_BITS-1:0] filter_integral_next;
    logic [VALUE_BITS-1:0] filter_value;

    tubil_pi_filter filter (
        .integral             (filter_integral),
        .early                (filter_early),
        .integral_tracking    (filter_integral_tracking),
        .integral_hold        (filter_integral_hold),
        .load                 (filter_load),
        .load_value           (filter_load_value),
        .proportional_tracking(filter_proportional_tracking),
        .boost                (filter_boost),
        .integral_next        (filter_integral_next),
        .value                (filter_value)
    );

    // Applies one decision and checks both steps, in LSB, against the expected signed steps.
    task automatic test_filter(input string name, input real start, input bit early,
                               input bit integral_tracking, input bit hold,
                               input bit proportional_tracking, input bit boost,
                               input real integral_step, input real proportional_step);
        filter_integral              = fixed(start);
        filter_early                 = early;
        filter_integral_tracking     = integral_tracking;
        filter_integral_hold         = hold;
        filter_load                  = 1'b0;
        filter_load_value            = '0;
        filter_proportional_tracking = proportional_tracking;
        filter_boost                 = boost;
        #1;
        check({name, ": integral step"},
              near(lsb(filter_integral_next) - start, integral_step, TOLERANCE));
        check({name, ": proportional step"},
              near(lsb(filter_value) - lsb(filter_integral_next), proportional_step, TOLERANCE));
    endtask

    // =========================================================================================
    // Whole control
    // =========================================================================================
    localparam int WINDOW = 16;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       early   = 1'b0;
    logic [5:0] band;
    logic [6:0] fine;
    logic [3:0] ilfd;
    logic       div_rst_n;
    logic       en_bias;
    logic       en_dco;
    logic       en_slip;
    logic       lock;
    logic       gear;

    tubil_ctrl #(.LOCK_WINDOW(WINDOW)) control (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .early      (early),
        .slip       (1'b0),
        .div_clk    (1'b0),
        .div_state  (3'b000),
        .preset_band(6'd34),
        .preset_fine(7'd64),
        .preset_ilfd(4'd9),
        .band       (band),
        .fine       (fine),
        .ilfd       (ilfd),
        .div_rst_n  (div_rst_n),
        .en_bias    (en_bias),
        .en_dco     (en_dco),
        .en_slip    (en_slip),
        .lock       (lock),
        .gear       (gear)
    );

    always #5 ref_clk = ~ref_clk;

    // The detector's decision for the rising edge, held until the falling edge reads it.
    task automatic decide(input bit decision);
        @(posedge ref_clk);
        #1 early = decision;
        @(negedge ref_clk);
        #1;
    endtask

    int start_fine;
    int cycles_to_release;
    int code_total;
    int window_total;
    int first_total;
    int last_total;

    initial begin
        // delta-sigma
        test_delta_sigma(64.0);
        test_delta_sigma(64.5);
        test_delta_sigma(80.733);
        test_delta_sigma(0.1);
        test_delta_sigma(126.9);
        test_delta_sigma(127.0);
        test_delta_sigma(3.0 / 1024.0);

        // PI filter: sign and size of every gain
        test_filter("acquire, late",  64.0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0,  KI_ACQUIRE,  KP_ACQUIRE);
        test_filter("acquire, early", 64.0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, -KI_ACQUIRE, -KP_ACQUIRE);
        test_filter("boost, late",    64.0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1,  0.0,         KP_BOOSTED);
        test_filter("boost, early",   64.0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1,  0.0,        -KP_BOOSTED);
        test_filter("track, late",    64.0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0,  KI_TRACK,    KP_TRACK);
        test_filter("track, early",   64.0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, -KI_TRACK,   -KP_TRACK);
        test_filter("loss of lock",   64.0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1, -KI_TRACK,   -KP_BOOSTED);
        test_filter("floor",           0.1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, -0.1,         0.0);
        test_filter("ceiling",       126.9, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0,  0.1,         0.0);

        filter_integral              = fixed(10.0);
        filter_early                 = 1'b0;
        filter_integral_tracking     = 1'b0;
        filter_integral_hold         = 1'b0;
        filter_load                  = 1'b1;
        filter_load_value            = fixed(80.5);
        filter_proportional_tracking = 1'b1;
        filter_boost                 = 1'b0;
        #1;
        check("lock loads the window mean", near(lsb(filter_integral_next), 80.5, TOLERANCE));
        check("lock applies the tracking Kp", near(lsb(filter_value), 80.5 + KP_TRACK, TOLERANCE));

        // reset and release
        #20;
        check("presets on the outputs in reset",
              fine == 7'd64 && band == 6'd34 && ilfd == 4'd9 && !div_rst_n && !lock && !gear);
        check("enables high", en_bias && en_dco && en_slip);
        @(posedge ref_clk);
        #2 rst_n = 1'b1;
        @(negedge ref_clk);
        #1;
        check("presets loaded", fine == 7'd64 && band == 6'd34 && ilfd == 4'd9);
        cycles_to_release = 0;
        while (!div_rst_n && cycles_to_release < 20) begin
            @(posedge ref_clk);
            #1 cycles_to_release++;
        end
        check("divider released after 4 rising edges", cycles_to_release == 4);

        // first decisions: sign of the loop
        @(negedge ref_clk);
        #1;
        start_fine = int'(fine);
        for (int cycle = 0; cycle < 6; cycle++) decide(1'b1);
        check("early steps the fine code down", int'(fine) < start_fine - 2);
        for (int cycle = 0; cycle < 8; cycle++) decide(1'b0);
        check("a run of 8 gives no boost", int'(fine) <= start_fine + 3);
        start_fine = int'(fine);
        decide(1'b0);
        check("the ninth equal decision boosts by 8",
              int'(fine) >= start_fine + 7 && int'(fine) <= start_fine + 9);
        window_total = int'(fine);
        decide(1'b1);
        check("a reversal drops the boost",
              int'(fine) >= start_fine - 4 && int'(fine) <= start_fine - 1);

        // lock after a quiet window
        // The reversal above was the window's first decision; the window sums the code in
        // force before each decision.
        for (int cycle = 0; cycle < WINDOW - 2; cycle++) begin
            window_total += int'(fine);
            decide(cycle % 2 == 0);
        end
        check("no lock before the window is full", !lock && !gear);
        window_total += int'(fine);
        decide(1'b0);
        check("lock after a window of short runs", lock && gear);

        // tracking starts from the window's mean code
        code_total = 0;
        for (int cycle = 0; cycle < 64; cycle++) begin
            decide(cycle % 2 == 0);
            code_total += int'(fine);
        end
        $display("tracking: mean code %.4f against window mean %.4f",
                 real'(code_total) / 64.0, real'(window_total) / real'(WINDOW));
        check("lock loads the window mean",
              near(real'(code_total) / 64.0, real'(window_total) / real'(WINDOW), 0.1));

        // tracking: integrator slope, 3 late to 1 early
        first_total = 0;
        last_total  = 0;
        for (int cycle = 0; cycle < 512; cycle++) begin
            decide(cycle % 4 == 3);
            if (cycle < 128)  first_total += int'(fine);
            if (cycle >= 384) last_total  += int'(fine);
        end
        check("tracking gear held by runs of 3", lock && gear);
        // the two 128-cycle averages are 384 cycles apart; the integrator gains 2 Ki a 4 cycles
        $display("tracking: mean code rose by %.4f LSB", real'(last_total - first_total) / 128.0);
        check("tracking integral gain",
              near(real'(last_total - first_total) / 128.0, 384.0 * 2.0 * KI_TRACK / 4.0, 0.15));

        // tracking: proportional gain from the code averages of alternating pairs
        code_total = 0;
        for (int cycle = 0; cycle < 256; cycle++) begin
            decide(cycle % 4 >= 2);
            code_total += (cycle % 4 < 2) ? int'(fine) : -int'(fine);
        end
        // Late pairs sit 2 Kp above early pairs, plus one Ki from the integrator's swing.
        $display("tracking: late pairs above early pairs by %.4f LSB", real'(code_total) / 128.0);
        check("tracking proportional gain",
              near(real'(code_total) / 128.0, 2.0 * KP_TRACK + KI_TRACK, 0.06));

        // loss of lock
        decide(1'b0);
        for (int cycle = 0; cycle < 31; cycle++) decide(1'b1);
        check("a run of 31 keeps the lock", lock && gear);
        decide(1'b1);
        check("a run of 32 drops the lock", !lock && !gear);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "unit bench failed");
        $finish;
    end

endmodule
