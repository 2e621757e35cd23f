// ==============================================================================================
// tables.hpp                                    Block measurements that feed the loop model
// ==============================================================================================
#pragma once

#include <string>
#include <vector>

namespace tubil {

// DCO frequency at one band and fine code, slip_div2 enabled. The benches measure a sparse set:
// the model interpolates along the fine code within a band, and between bands measured at the
// same fine code where a band is missing.
struct DcoPoint {
    int band = 0;
    int fine = 0;
    double frequency = 0.0;  // Hz
};

// ILFD at one trim code, in terms of its input (the DCO) frequency.
struct IlfdPoint {
    int code = 0;
    double free_running = 0.0;  // Hz, twice the free-running output frequency
    double lock_low = 0.0;      // Hz, lowest DCO frequency that it follows
    double lock_high = 0.0;     // Hz, highest DCO frequency that it follows
};

// Flicker FM constant measured at one offset: the same at every offset for a pure 1/f spectrum.
struct FlickerPoint {
    double frequency = 0.0;  // Hz
    double flicker = 0.0;    // Hz^2, L(df) df^3 at frequency
};

struct Tables {
    std::string corner;        // tt, ss, ff or a made-up name for a test case
    std::string origin;        // run that measured them, or "written by hand for a test"

    std::vector<DcoPoint> dco;
    double dco_swing = 0.0;              // V, differential peak, at the middle band
    double dco_tank_q = 0.0;             // loaded tank Q
    double dco_tail_current = 0.0;       // A
    double dco_white_fm = 0.0;           // Hz, L(df) df^2 of the DCO's own white sources
    double dco_flicker_fm = 0.0;         // Hz^2, L(df) df^3 of its flicker sources; at 1 MHz where rows exist
    std::vector<FlickerPoint> dco_flicker;  // measured spectrum of the same, rising; empty: 1/f from dco_flicker_fm
    double dac_white_fm = 0.0;           // Hz, the DAC's noise through vtune, as above
    double dac_flicker_fm = 0.0;         // Hz^2
    double slip_enable_shift = 0.0;      // Hz, DCO move when slip_div2 switches on

    double detector_latency = 0.0;       // s, reference edge to a settled decision
    double detector_offset = 0.0;        // s, divided less reference at the decision threshold
    double detector_window = 0.0;        // s, |time error| under which the decision is random
    double detector_noise = 0.0;         // s rms, input-referred

    std::vector<IlfdPoint> ilfd;
    double ilfd_swing = 0.0;             // V, differential peak of the drive used for the ranges

    double checker_filter_corner = 0.0;  // Hz, slip_filter
    double checker_hysteresis = 0.0;     // V, slip_comp
    double checker_beat_swing = 0.0;     // V, peak filtered XOR level of a slow beat

    double divider_delay = 0.0;          // s, DCO edge to divided edge at the detector
    double dac_delay = 0.0;              // s, logic fine-code update to the DCO's new frequency
};

// Text form: "name = value" lines and "dco BAND FINE HZ", "ilfd CODE FREE LOW HIGH" and
// "dco_flicker HZ HZ2" rows, '#' comments. Reading throws on a missing, repeated, garbled or unknown
// line, naming it, and on dco_flicker rows out of order.
std::string tables_text(const Tables& tables);
Tables parse_tables(const std::string& text, const std::string& origin);

// DCO flicker constant (Hz^2) at frequency: linear in log frequency between the dco_flicker rows,
// dco_flicker_fm where there are none. Throws outside the rows.
double dco_flicker_at(const Tables& tables, double frequency);

}  // namespace tubil
