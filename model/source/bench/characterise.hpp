// ==============================================================================================
// characterise.hpp                              Block tables of the loop model at a corner
// ==============================================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "model/tables.hpp"
#include "settings.hpp"

namespace tubil {

// One ngspice process of the characterisation.
struct CharacteriseRun {
    std::string name;
    int probes = 0;            // windows, trials or sweeps
    double cpu_seconds = 0.0;
};

struct CharacteriseReport {
    std::vector<CharacteriseRun> runs;
    std::vector<std::pair<std::string, double>> figures;  // "name = value" lines, in their units
    double cpu_seconds = 0.0;
};

// Counts of the characterisation; every limit is a count, never a time.
struct CharacteriseOptions {
    int band_stride = 6;                          // bands 0, stride, ... and 63 at fine 0 and 127
    int middle_stride = 12;                       // of those, bands also measured at fine 64
    std::vector<int> law_codes = {0, 16, 32, 48, 64, 80, 96, 112, 127};  // fine law at the middle band
    int middle_band = 32;
    int detector_halvings = 14;
};

// Measures every block at the corner as transistors, from $SIGNOFF_NETLIST and the kit through
// $SIGNOFF_HEADER, one ngspice process a block. Throws on any failed run, measure or vector.
Tables characterise(const Settings& settings, const CharacteriseOptions& options = {}, CharacteriseReport* report = nullptr);

}  // namespace tubil
