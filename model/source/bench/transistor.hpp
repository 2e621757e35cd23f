// ==============================================================================================
// transistor.hpp                                Ten reference cycles on transistors
// ==============================================================================================
#pragma once

#include <string>

#include "loop.hpp"
#include "preset.hpp"
#include "settings.hpp"
#include "waveform.hpp"

namespace tubil {

// Column names written by the transistor run; fine6 .. fine0 are the DAC's code bits.
namespace transistor_column {
inline const std::string dco = "dco";
inline const std::string supply = "supply";
inline const std::string reference = "reference";
inline const std::string divided = "divided";
inline const std::string fine_bit(int bit) { return "fine" + std::to_string(bit); }
}  // namespace transistor_column

struct TransistorFigures {
    double count_mean = 0.0;      // DCO cycles between successive divided rising edges
    int count_error = 0;          // largest deviation of one count from 32
    int correction = 0;           // +1 right sign, -1 wrong sign, 0 no move
    double phase_error_ps = 0.0;  // divided edge less reference edge at the first decision
    int fine_start = 0;           // fine code before the first decision
    int fine_first = 0;           // fine code after the first decision
    int fine_end = 0;             // fine code after the last decision
    double analog_power_mw = 0.0; // over the counted cycles
};

// Figures over the given number of reference cycles from the first reference edge after the
// start train. A code is read 1 ns before a reference edge, after the logic's update on the
// falling edge. The correction compares the fine code's move at the first decision with the sign
// of the first phase error, which must be at least 2 ps; later decisions also answer the DCO's
// own drift after start-up, so they are not used.
TransistorFigures transistor_figures(const Waveform& wave, double vdd, int cycles);

struct TransistorOptions {
    int cycles = 10;
    double offset = 25e-12;  // divided clock early at the first decision
};

struct TransistorRun {
    TransistorFigures figures;
    LoopStart start;
    double cpu_seconds = 0.0;
};

// One ngspice process: tubil_top with every block as transistors and the logic, tanks started
// about their preset common modes, 50 steps a DCO cycle.
TransistorRun run_transistor(const Settings& settings, const Preset& preset, const TransistorOptions& options);

}  // namespace tubil
