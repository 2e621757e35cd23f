// ==============================================================================================
// waveform.cpp                                  Waveforms written by ngspice wrdata
// ==============================================================================================
#include "waveform.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace tubil {

std::size_t Waveform::column(const std::string& name) const {
    for (std::size_t index = 0; index < names.size(); ++index) {
        if (names[index] == name) return index;
    }
    throw std::runtime_error("waveform has no column " + name);
}

static bool parse_number(const std::string& word, double& value) {
    const char* start = word.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(start, &end);
    return end != start && *end == '\0' && errno == 0 && std::isfinite(value);
}

Waveform parse_waveform(const std::string& text, const std::string& origin) {
    Waveform wave;
    std::istringstream lines(text);
    std::string line;
    std::size_t line_number = 0;
    bool header_seen = false;

    while (std::getline(lines, line)) {
        ++line_number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        const std::string where = origin + ":" + std::to_string(line_number);

        // header of vector names
        if (!header_seen) {
            header_seen = true;
            double unused = 0.0;
            if (parse_number(fields[0], unused)) throw std::runtime_error(where + ": no header of vector names");
            if (fields.size() < 2) throw std::runtime_error(where + ": header names no value column");
            wave.names.assign(fields.begin() + 1, fields.end());
            wave.columns.assign(wave.names.size(), {});
            continue;
        }

        // data row
        if (fields.size() != wave.names.size() + 1) {
            throw std::runtime_error(where + ": row has " + std::to_string(fields.size()) + " fields, expected " +
                                     std::to_string(wave.names.size() + 1));
        }
        std::vector<double> values(fields.size());
        for (std::size_t index = 0; index < fields.size(); ++index) {
            if (!parse_number(fields[index], values[index])) throw std::runtime_error(where + ": '" + fields[index] + "' is not a number");
        }
        if (!wave.time.empty() && values[0] < wave.time.back()) throw std::runtime_error(where + ": time runs backwards");
        wave.time.push_back(values[0]);
        for (std::size_t index = 1; index < values.size(); ++index) wave.columns[index - 1].push_back(values[index]);
    }

    if (!header_seen) throw std::runtime_error(origin + ": empty waveform");
    if (wave.time.size() < 2) throw std::runtime_error(origin + ": fewer than two samples");
    return wave;
}

Waveform read_waveform(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_waveform(text.str(), path);
}

}  // namespace tubil
