// ==============================================================================================
// netlist.hpp                                   Subcircuit ports and instance lines
// ==============================================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace tubil {

// Ports of .subckt name in the text, continuation lines joined. Throws if it is absent.
std::vector<std::string> subckt_ports(const std::string& text, const std::string& name);
std::vector<std::string> subckt_ports_in_file(const std::string& path, const std::string& name);

// "instance net net ... subckt" with each port's net from the map (a port absent from the map
// throws, naming it).
std::string instance_line(const std::string& instance, const std::string& subckt, const std::vector<std::string>& ports,
                          const std::map<std::string, std::string>& nets);

// Text of a file; throws if it cannot be read.
std::string file_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

// A number in SPICE style with enough digits for times and frequencies.
std::string number(double value);

}  // namespace tubil
