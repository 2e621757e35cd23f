// ==============================================================================================
// deck.hpp                                      Deck parts shared by the block benches
// ==============================================================================================
#pragma once

#include <map>
#include <string>

#include "settings.hpp"
#include "spice.hpp"

namespace tubil {

// Port-to-net map of a code bus: prefix0 .. prefix(count-1), each on its own net.
std::map<std::string, std::string> code_nets(const std::string& prefix, int count);

// Code bits from plain sources through 1 kOhm, as the logic drives them, altered between windows.
std::string code_sources(const std::string& prefix, int count);
void set_code(SpiceSession& session, const std::string& prefix, int count, int code, double vdd);

// Title, kit, cells, corner parameters, trap integration, supply and bias. An include names a file
// below the project root.
std::string deck_head(const Settings& settings, const std::string& title, const std::string& include = "");

}  // namespace tubil
