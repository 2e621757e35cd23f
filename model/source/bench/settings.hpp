// ==============================================================================================
// settings.hpp                                  Corner settings given by the sign-off command
// ==============================================================================================
#pragma once

#include <string>

namespace tubil {

struct Settings {
    std::string root;     // project root, the working folder
    std::string header;   // kit models, temperature and parameters
    std::string netlist;  // every listed leaf cell
    std::string folder;   // run folder, every output goes here
    std::string corner;
    double vdd = 0.0;
    double temperature = 0.0;
    double coil_q = 0.0;
    long seed = 0;
};

// Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP,
// SIGNOFF_COIL_Q and SIGNOFF_SEED. A missing variable, a file that cannot be read or a garbled
// number throws.
Settings read_settings();

// A number in full, or throws naming the variable.
double parse_setting(const std::string& name, const std::string& text);

}  // namespace tubil
