// ==============================================================================================
// netlist.cpp                                   Subcircuit ports and instance lines
// ==============================================================================================
#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace tubil {

static std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> subckt_ports(const std::string& text, const std::string& name) {
    // join continuation lines
    std::istringstream lines(text);
    std::vector<std::string> joined;
    for (std::string line; std::getline(lines, line);) {
        if (!line.empty() && line[0] == '+' && !joined.empty()) {
            joined.back() += " " + line.substr(1);
        } else {
            joined.push_back(line);
        }
    }

    for (const auto& line : joined) {
        std::istringstream words(line);
        std::string keyword;
        std::string found;
        words >> keyword >> found;
        if (lower(keyword) != ".subckt" || lower(found) != lower(name)) continue;
        std::vector<std::string> ports;
        for (std::string word; words >> word;) {
            if (word.find('=') != std::string::npos || lower(word) == "params:" || word[0] == '$' || word[0] == ';') break;
            ports.push_back(lower(word));
        }
        return ports;
    }
    throw std::runtime_error("no subcircuit " + name);
}

std::vector<std::string> subckt_ports_in_file(const std::string& path, const std::string& name) {
    try {
        return subckt_ports(file_text(path), name);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

std::string instance_line(const std::string& instance, const std::string& subckt, const std::vector<std::string>& ports,
                          const std::map<std::string, std::string>& nets) {
    std::string line = instance;
    for (const auto& port : ports) {
        const auto net = nets.find(port);
        if (net == nets.end()) throw std::runtime_error("no net for port " + port + " of " + subckt);
        line += " " + net->second;
    }
    return line + " " + subckt;
}

std::string file_text(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot read");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file) throw std::runtime_error(path + ": cannot write");
}

std::string number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

}  // namespace tubil
