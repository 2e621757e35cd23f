// =============================================================================================
// tubil_gains.sv                           Loop filter gains and number format
// =============================================================================================

package tubil_gains;

    localparam int FRACTION_BITS = 10;

    // in units of 2^-FRACTION_BITS fine LSB
    localparam int KP_ACQUIRE = 1 << FRACTION_BITS;          // 1 LSB
    localparam int KI_ACQUIRE = 1 << (FRACTION_BITS - 2);    // 1/4 LSB
    localparam int KP_BOOST   = 8 << FRACTION_BITS;          // 8 LSB
    localparam int KP_TRACK   = 1 << (FRACTION_BITS - 3);    // 1/8 LSB
    localparam int KI_TRACK   = 1 << (FRACTION_BITS - 7);    // 1/128 LSB

endpackage
