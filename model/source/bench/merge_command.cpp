// ==============================================================================================
// merge_command.cpp                             Extracted netlist with its fingers merged
// ==============================================================================================

#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "command.hpp"
#include "ilfd_bench.hpp"

namespace tubil {

namespace {

// Magic lists every finger as a device; merged, the extracted ILFD simulates as fast as its
// schematic, with every capacitor of the extraction kept.
int run(const std::vector<std::string>& words) {
    if (words.size() != 3) throw std::runtime_error("usage: tubil_model merge EXTRACTED SUBCKT OUT");
    std::ifstream input(words[0]);
    if (!input) throw std::runtime_error("cannot read " + words[0]);
    std::ostringstream text;
    text << input.rdbuf();
    const MergedNetlist merged = merge_fingers(text.str(), words[1]);
    if (merged.devices == 0) throw std::runtime_error("no transistor of " + words[1] + " in " + words[0]);
    std::ofstream output(words[2]);
    output << "* Written by tubil_model merge from " << words[0] << "; do not edit.\n" << merged.text;
    if (!output) throw std::runtime_error("cannot write " + words[2]);
    std::cout << "merge: " << words[1] << ", " << merged.devices << " fingers into " << merged.merged << " transistors\n";
    return 0;
}

const CommandRegistration merge_command("merge", "extracted netlist with parallel fingers merged into one device each", run);

}  // namespace

}  // namespace tubil
