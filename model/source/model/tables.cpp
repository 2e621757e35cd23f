// ==============================================================================================
// tables.cpp                                    Text form of the loop model's tables
// ==============================================================================================
#include "model/tables.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace tubil {

namespace {

// ---------------------------------------------------------------------------------------------
// Scalar fields
// ---------------------------------------------------------------------------------------------

struct Field {
    const char* name;
    double Tables::*member;
};

constexpr Field fields[] = {
    {"dco_swing", &Tables::dco_swing},
    {"dco_tank_q", &Tables::dco_tank_q},
    {"dco_tail_current", &Tables::dco_tail_current},
    {"dco_white_fm", &Tables::dco_white_fm},
    {"dco_flicker_fm", &Tables::dco_flicker_fm},
    {"dac_white_fm", &Tables::dac_white_fm},
    {"dac_flicker_fm", &Tables::dac_flicker_fm},
    {"slip_enable_shift", &Tables::slip_enable_shift},
    {"detector_latency", &Tables::detector_latency},
    {"detector_offset", &Tables::detector_offset},
    {"detector_window", &Tables::detector_window},
    {"detector_noise", &Tables::detector_noise},
    {"ilfd_swing", &Tables::ilfd_swing},
    {"checker_filter_corner", &Tables::checker_filter_corner},
    {"checker_hysteresis", &Tables::checker_hysteresis},
    {"checker_beat_swing", &Tables::checker_beat_swing},
    {"divider_delay", &Tables::divider_delay},
    {"dac_delay", &Tables::dac_delay},
};

std::string trimmed(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

double number(const std::string& word, const std::string& where) {
    const char* start = word.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(start, &end);
    if (word.empty() || end == start || *end != '\0' || errno != 0 || !std::isfinite(value)) {
        throw std::runtime_error(where + ": not a number: '" + word + "'");
    }
    return value;
}

int whole(const std::string& word, const std::string& where) {
    const double value = number(word, where);
    if (value != std::floor(value) || value < 0 || value > 1e6) throw std::runtime_error(where + ": not a code: '" + word + "'");
    return static_cast<int>(value);
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> all;
    for (std::string word; stream >> word;) all.push_back(word);
    return all;
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Writing
// ---------------------------------------------------------------------------------------------

std::string tables_text(const Tables& tables) {
    std::ostringstream text;
    text << std::setprecision(12);
    text << "corner = " << tables.corner << "\n";
    text << "origin = " << tables.origin << "\n";
    for (const auto& field : fields) text << field.name << " = " << tables.*field.member << "\n";
    for (const auto& point : tables.dco) text << "dco " << point.band << " " << point.fine << " " << point.frequency << "\n";
    for (const auto& point : tables.ilfd) {
        text << "ilfd " << point.code << " " << point.free_running << " " << point.lock_low << " " << point.lock_high << "\n";
    }
    for (const auto& point : tables.dco_flicker) text << "dco_flicker " << point.frequency << " " << point.flicker << "\n";
    return text.str();
}

// ---------------------------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------------------------

Tables parse_tables(const std::string& text, const std::string& origin) {
    Tables tables;
    std::set<std::string> seen;
    std::set<std::pair<int, int>> dco_codes;
    std::set<int> ilfd_codes;

    std::istringstream stream(text);
    std::string raw;
    for (int number_of_line = 1; std::getline(stream, raw); ++number_of_line) {
        const std::string where = origin + " line " + std::to_string(number_of_line);
        const std::string line = trimmed(raw.substr(0, raw.find('#')));
        if (line.empty()) continue;

        const auto equals = line.find('=');
        if (equals != std::string::npos) {
            const std::string name = trimmed(line.substr(0, equals));
            const std::string value = trimmed(line.substr(equals + 1));
            if (!seen.insert(name).second) throw std::runtime_error(where + ": repeated " + name);
            if (value.empty()) throw std::runtime_error(where + ": " + name + " has no value");
            if (name == "corner") {
                tables.corner = value;
                continue;
            }
            if (name == "origin") {
                tables.origin = value;
                continue;
            }
            bool known = false;
            for (const auto& field : fields) {
                if (name != field.name) continue;
                tables.*field.member = number(value, where);
                known = true;
            }
            if (!known) throw std::runtime_error(where + ": unknown name " + name);
            continue;
        }

        const auto row = words(line);
        if (row[0] == "dco") {
            if (row.size() != 4) throw std::runtime_error(where + ": a dco row is BAND FINE HZ");
            DcoPoint point{whole(row[1], where), whole(row[2], where), number(row[3], where)};
            if (point.band > 63 || point.fine > 127 || point.frequency <= 0.0) {
                throw std::runtime_error(where + ": dco row out of range");
            }
            if (!dco_codes.insert({point.band, point.fine}).second) throw std::runtime_error(where + ": repeated dco row");
            tables.dco.push_back(point);
        } else if (row[0] == "ilfd") {
            if (row.size() != 5) throw std::runtime_error(where + ": an ilfd row is CODE FREE LOW HIGH");
            IlfdPoint point{whole(row[1], where), number(row[2], where), number(row[3], where), number(row[4], where)};
            if (point.code > 15 || !(point.lock_low <= point.free_running && point.free_running <= point.lock_high) ||
                point.lock_low <= 0.0) {
                throw std::runtime_error(where + ": ilfd row out of range or out of order");
            }
            if (!ilfd_codes.insert(point.code).second) throw std::runtime_error(where + ": repeated ilfd row");
            tables.ilfd.push_back(point);
        } else if (row[0] == "dco_flicker") {
            if (row.size() != 3) throw std::runtime_error(where + ": a dco_flicker row is HZ HZ2");
            FlickerPoint point{number(row[1], where), number(row[2], where)};
            if (!(point.frequency > 0.0) || point.flicker < 0.0) throw std::runtime_error(where + ": dco_flicker row out of range");
            if (!tables.dco_flicker.empty() && !(point.frequency > tables.dco_flicker.back().frequency)) {
                throw std::runtime_error(where + ": dco_flicker rows must rise in frequency");
            }
            tables.dco_flicker.push_back(point);
        } else {
            throw std::runtime_error(where + ": unknown line '" + line + "'");
        }
    }

    // completeness
    std::string missing;
    for (const char* name : {"corner", "origin"}) {
        if (!seen.count(name)) missing += std::string(" ") + name;
    }
    for (const auto& field : fields) {
        if (!seen.count(field.name)) missing += std::string(" ") + field.name;
    }
    if (tables.dco.empty()) missing += " dco";
    for (int code = 0; code < 16; ++code) {
        if (!ilfd_codes.count(code)) missing += " ilfd" + std::to_string(code);
    }
    if (!missing.empty()) throw std::runtime_error(origin + ": missing" + missing);
    return tables;
}

double dco_flicker_at(const Tables& tables, double frequency) {
    const auto& rows = tables.dco_flicker;
    if (rows.empty()) return tables.dco_flicker_fm;
    // a hair of slack for frequencies written with 12 digits
    const double slack = 1e-9;
    if (!(frequency >= rows.front().frequency * (1.0 - slack) && frequency <= rows.back().frequency * (1.0 + slack))) {
        throw std::runtime_error("dco_flicker: no row around " + std::to_string(frequency) + " Hz");
    }
    if (frequency <= rows.front().frequency) return rows.front().flicker;
    for (std::size_t index = 1; index < rows.size(); ++index) {
        if (frequency > rows[index].frequency) continue;
        const double share = std::log(frequency / rows[index - 1].frequency) / std::log(rows[index].frequency / rows[index - 1].frequency);
        return rows[index - 1].flicker + share * (rows[index].flicker - rows[index - 1].flicker);
    }
    return rows.back().flicker;
}

}  // namespace tubil
