// =============================================================================================
// tubil_registers.sv                       Register addresses and fields
// =============================================================================================

package tubil_registers;

    // addresses
    localparam logic [5:0] ADDRESS_CONTROL        = 6'h00;
    localparam logic [5:0] ADDRESS_STATUS         = 6'h01;
    localparam logic [5:0] ADDRESS_PRESET_BAND    = 6'h02;
    localparam logic [5:0] ADDRESS_PRESET_FINE    = 6'h03;
    localparam logic [5:0] ADDRESS_PRESET_ILFD    = 6'h04;
    localparam logic [5:0] ADDRESS_BAND           = 6'h05;
    localparam logic [5:0] ADDRESS_FINE           = 6'h06;
    localparam logic [5:0] ADDRESS_ILFD           = 6'h07;
    localparam logic [5:0] ADDRESS_SLIP_THRESHOLD = 6'h08;
    localparam logic [5:0] ADDRESS_MONITOR_COUNT  = 6'h09;
    localparam logic [5:0] ADDRESS_SLIP_COUNT     = 6'h0A;
    localparam logic [5:0] ADDRESS_CENTRE         = 6'h0B;
    localparam logic [5:0] ADDRESS_MEASURE_CODE   = 6'h0C;

    // CONTROL fields
    localparam int CONTROL_START        = 0;  // write 1: calibrate again from BIAS
    localparam int CONTROL_PRESET_START = 1;  // write 1: load the presets and enter ACQUIRE
    localparam int CONTROL_SLIP_ENABLE  = 2;  // slip_div2 outside calibration, reset 1
    localparam int CONTROL_MODE_LOW     = 3;  // monitor mode [4:3], 0 slip watch
    localparam int CONTROL_GEAR_LOW     = 5;  // gear override [6:5]: 0 auto, 1 acquisition, 2 tracking
    localparam int CONTROL_MEASURE      = 7;  // write 1: one-shot count, mode 2 after a calibration

    // monitor modes, CONTROL[4:3]: 0 and 3 slip watch
    localparam logic [1:0] MODE_CONTINUOUS = 2'd1;
    localparam logic [1:0] MODE_ONE_SHOT   = 2'd2;

    // STATUS fields
    localparam int STATUS_STATE_LOW = 0;  // [2:0]
    localparam int STATUS_LOCK      = 3;
    localparam int STATUS_FAIL      = 4;
    localparam int STATUS_SLIP_FLAG = 5;
    localparam int STATUS_TRIES_LOW = 6;  // [7:6]
    localparam int STATUS_GEAR      = 8;  // 1 tracking
    localparam int STATUS_SECOND    = 9;  // 1 in the ACQUIRE after CENTRE, in TRACK and MEASURE
    localparam int STATUS_MEASURED  = 10; // one-shot count done, cleared by the next start

    // CENTRE fields
    localparam int CENTRE_KEPT_LOW = 0;   // [3:0] kept ILFD code
    localparam int CENTRE_LOW_LOW  = 4;   // [7:4] lowest passing code of the run
    localparam int CENTRE_HIGH_LOW = 8;   // [11:8] highest passing code of the run
    localparam int CENTRE_MAP_LOW  = 12;  // [15:12] map's code, where the sweep began

    // MEASURE_CODE fields
    localparam int MEASURE_BAND_LOW = 0;  // [5:0] forced band
    localparam int MEASURE_FINE_LOW = 6;  // [12:6] forced fine code

    // field widths
    localparam int PRESET_BAND_BITS    = 6;
    localparam int PRESET_FINE_BITS    = 7;
    localparam int PRESET_ILFD_BITS    = 4;
    localparam int SLIP_THRESHOLD_BITS = 8;

    // sequencer states
    localparam logic [2:0] STATE_BIAS    = 3'd0;
    localparam logic [2:0] STATE_BAND    = 3'd1;
    localparam logic [2:0] STATE_ACQUIRE = 3'd2;
    localparam logic [2:0] STATE_CENTRE  = 3'd3;
    localparam logic [2:0] STATE_TRACK   = 3'd4;
    localparam logic [2:0] STATE_FAIL    = 3'd5;
    localparam logic [2:0] STATE_MEASURE = 3'd6;  // one-shot count at the forced code

    // reset values
    localparam logic [15:0] RESET_CONTROL        = 16'h0004;
    localparam logic [15:0] RESET_PRESET_BAND    = 16'd32;
    localparam logic [15:0] RESET_PRESET_FINE    = 16'd64;
    localparam logic [15:0] RESET_PRESET_ILFD    = 16'd8;
    localparam logic [15:0] RESET_SLIP_THRESHOLD = 16'd16;
    localparam logic [15:0] RESET_MEASURE_CODE   = 16'h1020;  // band 32, fine 64

endpackage
