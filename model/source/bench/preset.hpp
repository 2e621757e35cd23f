// ==============================================================================================
// preset.hpp                                    Preset code search at the corner
// ==============================================================================================
#pragma once

#include <string>
#include <vector>

#include "measure.hpp"
#include "settings.hpp"

namespace tubil {

// DCO frequency at one fine code of the preset band.
struct FitPoint {
    int code = 0;
    double vtune = 0.0;      // V, DAC output
    double frequency = 0.0;  // Hz
};

struct Preset {
    int band = 0;
    int fine = 0;
    int ilfd = 0;
    double dco_frequency = 0.0;    // Hz, at band and fine
    double dco_swing = 0.0;        // V, differential peak
    double dco_common = 0.0;       // V, tank common mode
    double ilfd_frequency = 0.0;   // Hz, free running at the chosen trim code
    double ilfd_common = 0.0;      // V, ILFD tank common mode
    double ilfd_locked = 0.0;      // Hz, ILFD output with the DCO's drive
    std::vector<FitPoint> fit;     // fine codes at the preset band
    int dco_probes = 0;
    int ilfd_probes = 0;
    double cpu_seconds = 0.0;
};

constexpr double target_frequency = 32.0 * 100e6;

// 50 time steps a DCO cycle at the target, for every run of the bench.
constexpr double dco_step = 1.0 / (50.0 * target_frequency);

// One ngspice process for the DCO assembly with its loop loads, one for the ILFD. Each runs a
// single transient and changes codes between probe windows.
Preset search_preset(const Settings& settings);

// DCO frequency against vtune at the preset band, fitted to the preset's fit points.
CubicLaw frequency_law(const Preset& preset);

// A preset as "name = value" lines, the fit as "fit = code vtune frequency" lines, and back; a
// missing or garbled line throws.
std::string preset_text(const Preset& preset);
Preset parse_preset(const std::string& text, const std::string& origin);

// The preset searched at the corner and written to the run folder's preset.txt, or, where file
// is named, read from it; bench names the log lines.
Preset searched_or_read_preset(const Settings& settings, const std::string& file, const std::string& bench);

}  // namespace tubil
