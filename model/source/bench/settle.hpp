// ==============================================================================================
// settle.hpp                                    Settling run: behavioural DCO and dividers
// ==============================================================================================
#pragma once

#include <optional>
#include <string>

#include "loop.hpp"
#include "preset.hpp"
#include "settings.hpp"
#include "waveform.hpp"

namespace tubil {

// Column names written by the settling run.
namespace settle_column {
inline const std::string cycles = "cycles";
inline const std::string reference = "reference";
inline const std::string divided = "divided";
inline const std::string lock = "lock";
}  // namespace settle_column

struct SettleFigures {
    double frequency_error_ppm = 0.0;     // signed, over the last window
    double initial_phase_error_ps = 0.0;  // signed, divided edge after reference is positive
    double locked_phase_error_ps = 0.0;   // mean over the last window's reference edges: the lock point
    std::optional<double> lock_us;        // from the start of the run
};

// Figures of a settling waveform. The first reference edge after the start train is the loop's
// first; the divided edge nearest it gives the initial phase error. The frequency is the DCO's
// phase gain (column cycles, in cycles) between the first and last reference edges of the last
// window against 32 x the reference. The lock point is the mean phase error at those edges.
SettleFigures settle_figures(const Waveform& wave, double vdd, double window);

struct SettleOptions {
    int cycles = 400;                // reference cycles after the loop's first edge
    double window = 1e-6;            // frequency window at the end
    double offset = -150e-12;        // divided clock late at the first edge
    double maximum_step = 100e-12;   // 100 steps a reference cycle; no oscillator runs faster
};

struct SettleRun {
    SettleFigures figures;
    LoopStart start;
    double cpu_seconds = 0.0;
};

// One ngspice process: the logic, the transistor detector and DAC, and loop_settle with the
// frequency law fitted at this corner.
SettleRun run_settle(const Settings& settings, const Preset& preset, const SettleOptions& options);

}  // namespace tubil
