// ==============================================================================================
// ilfd_bench.cpp                                ILFD bench: centring, band choice and figures
// ==============================================================================================
#include "ilfd_bench.hpp"

#include <algorithm>
#include <cmath>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "netlist.hpp"

namespace tubil {

std::vector<std::string> missing_cells(const std::string& netlist, const std::vector<std::string>& cells) {
    std::vector<std::string> defined;
    std::istringstream lines(netlist);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string first;
        std::string name;
        if (!(words >> first >> name)) continue;
        std::transform(first.begin(), first.end(), first.begin(), [](unsigned char letter) { return std::tolower(letter); });
        if (first == ".subckt") defined.push_back(name);
    }
    std::vector<std::string> missing;
    for (const auto& cell : cells) {
        if (std::find(defined.begin(), defined.end(), cell) == defined.end()) missing.push_back(cell);
    }
    return missing;
}

double spice_number(const std::string& text) {
    std::string lower = text;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char letter) { return std::tolower(letter); });
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(lower, &used);
    } catch (const std::exception&) {
        throw std::runtime_error("not a number: '" + text + "'");
    }
    const std::string suffix = lower.substr(used);
    static const std::vector<std::pair<std::string, double>> scales = {{"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
                                                                       {"m", 1e-3}, {"k", 1e3},  {"g", 1e9},    {"t", 1e12}, {"", 1.0}};
    for (const auto& [name, scale] : scales) {
        if (suffix == name && std::isfinite(value)) return value * scale;
    }
    throw std::runtime_error("not a number: '" + text + "'");
}

MergedNetlist merge_fingers(const std::string& netlist, const std::string& subckt) {
    static const std::vector<std::string> summed = {"ad", "as", "pd", "ps"};
    struct Group {
        std::string head;                        // name, nets and model of the first finger
        std::vector<std::pair<std::string, std::string>> keys;  // other keys, in order
        std::map<std::string, double> sums;
        double width = 0.0;
        int fingers = 0;
    };
    MergedNetlist result;
    std::ostringstream out;
    std::istringstream lines(netlist);
    bool inside = false;
    std::vector<Group> groups;
    std::map<std::string, std::size_t> index_of;  // nets, model and keys to group
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        std::string first = fields.empty() ? "" : fields[0];
        std::transform(first.begin(), first.end(), first.begin(), [](unsigned char letter) { return std::tolower(letter); });
        if (first == ".subckt" && fields.size() > 1) inside = fields[1] == subckt;
        const bool mos = inside && fields.size() >= 6 && (first[0] == 'x') && fields[5].find("fet") != std::string::npos;
        if (first == ".ends" && inside) {
            for (const auto& group : groups) {
                out << group.head << " w=" << number(group.width) << " nf=" << group.fingers;
                for (const auto& [key, value] : group.keys) out << " " << key << "=" << value;
                for (const auto& key : summed) {
                    if (group.sums.count(key)) out << " " << key << "=" << number(group.sums.at(key));
                }
                out << "\n";
            }
            result.merged += static_cast<int>(groups.size());
            groups.clear();
            index_of.clear();
            inside = false;
            out << line << "\n";
            continue;
        }
        if (!mos) {
            out << line << "\n";
            continue;
        }
        ++result.devices;
        std::vector<std::pair<std::string, std::string>> keys;
        std::map<std::string, double> sums;
        double width = 0.0;
        int fingers = 1;
        for (std::size_t field = 6; field < fields.size(); ++field) {
            const auto equals = fields[field].find('=');
            if (equals == std::string::npos) throw std::runtime_error("finger line not read: '" + line + "'");
            std::string key = fields[field].substr(0, equals);
            std::transform(key.begin(), key.end(), key.begin(), [](unsigned char letter) { return std::tolower(letter); });
            const std::string value = fields[field].substr(equals + 1);
            if (key == "m" || key == "mult") throw std::runtime_error("finger line with a multiplier: '" + line + "'");
            if (key == "w") {
                width = spice_number(value);
            } else if (key == "nf") {
                fingers = static_cast<int>(std::lround(spice_number(value)));
            } else if (std::find(summed.begin(), summed.end(), key) != summed.end()) {
                sums[key] = spice_number(value);
            } else {
                keys.emplace_back(key, value);
            }
        }
        if (!(width > 0.0) || fingers < 1) throw std::runtime_error("finger line without a width: '" + line + "'");
        std::ostringstream identity;
        for (std::size_t field = 1; field < 6; ++field) identity << fields[field] << " ";
        identity << width / fingers;  // w is the device's whole width, as the schematic writes it
        for (const auto& [key, value] : keys) identity << " " << key << "=" << value;
        const auto found = index_of.find(identity.str());
        if (found == index_of.end()) {
            index_of[identity.str()] = groups.size();
            Group group;
            group.head = fields[0] + " " + fields[1] + " " + fields[2] + " " + fields[3] + " " + fields[4] + " " + fields[5];
            group.keys = keys;
            group.sums = sums;
            group.width = width;
            group.fingers = fingers;
            groups.push_back(group);
        } else {
            auto& group = groups[found->second];
            group.width += width;
            group.fingers += fingers;
            for (const auto& [key, value] : sums) group.sums[key] += value;
        }
    }
    if (inside) throw std::runtime_error("subcircuit " + subckt + " has no .ends");
    result.text = out.str();
    return result;
}

// ---------------------------------------------------------------------------------------------
// The logic's rules
// ---------------------------------------------------------------------------------------------

std::array<int, 64> parse_band_map(const std::string& text, const std::string& origin) {
    const auto start = text.find("ilfd_of_band(input");
    const auto end = text.find("endfunction", start);
    if (start == std::string::npos || end == std::string::npos) throw std::runtime_error(origin + ": no function ilfd_of_band");
    std::istringstream lines(text.substr(start, end - start));
    const std::regex step_line(R"(^\s*(else\s+)?if\s*\(\s*band\s*<\s*6'd(\d+)\s*\)\s*return\s+4'd(\d+)\s*;\s*$)");
    const std::regex last_line(R"(^\s*else\s+return\s+4'd(\d+)\s*;\s*$)");
    std::vector<std::pair<int, int>> steps;  // band limit, code
    std::optional<int> last;
    std::string line;
    std::getline(lines, line);  // the function's own line
    for (; std::getline(lines, line);) {
        std::smatch match;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        if (last) throw std::runtime_error(origin + ": ilfd_of_band goes on after its last return: '" + line + "'");
        if (std::regex_match(line, match, step_line)) {
            steps.emplace_back(std::stoi(match[2]), std::stoi(match[3]));
        } else if (std::regex_match(line, match, last_line)) {
            last = std::stoi(match[1]);
        } else {
            throw std::runtime_error(origin + ": ilfd_of_band line not read: '" + line + "'");
        }
    }
    if (steps.empty() || !last) throw std::runtime_error(origin + ": ilfd_of_band has no steps or no last return");
    for (std::size_t index = 0; index < steps.size(); ++index) {
        const int limit = steps[index].first;
        if (limit < 1 || limit > 63 || (index > 0 && limit <= steps[index - 1].first)) {
            throw std::runtime_error(origin + ": ilfd_of_band band limits do not rise inside 1 to 63");
        }
    }
    std::array<int, 64> map{};
    for (int band = 0; band < 64; ++band) {
        map[band] = *last;
        for (const auto& [limit, code] : steps) {
            if (band < limit) {
                map[band] = code;
                break;
            }
        }
        if (map[band] < 0 || map[band] > 15) throw std::runtime_error(origin + ": ilfd_of_band returns a code outside 0 to 15");
    }
    return map;
}

Centring centre(const std::array<bool, 16>& passes, int map) {
    if (map < 0 || map > 15) throw std::invalid_argument("map code outside 0 to 15");
    Centring result;
    result.low = map;
    result.high = map;
    if (!passes[map]) return result;
    while (result.high < 15 && passes[result.high + 1]) ++result.high;
    while (result.low > 0 && passes[result.low - 1]) --result.low;
    const int sum = result.low + result.high;
    const int floor = sum / 2;
    result.kept = (sum % 2 == 0 || map <= floor) ? floor : floor + 1;
    return result;
}

std::vector<int> trial_order(const std::function<bool(int)>& passes, int map) {
    if (map < 0 || map > 15) throw std::invalid_argument("map code outside 0 to 15");
    std::vector<int> order;
    std::array<bool, 16> tried{};
    auto attempt = [&](int code) {
        order.push_back(code);
        tried[code] = true;
        return passes(code);
    };
    if (attempt(map)) {
        for (int code = map + 1; code <= 15 && attempt(code); ++code) {}
        for (int code = map - 1; code >= 0 && attempt(code); --code) {}
    }
    // untried codes: below the run downward, then above it upward
    for (int code = map - 1; code >= 0; --code) {
        if (!tried[code]) attempt(code);
    }
    for (int code = map + 1; code <= 15; ++code) {
        if (!tried[code]) attempt(code);
    }
    return order;
}

int nearest_band(const std::function<double(int)>& frequency_at, double target, std::map<int, double>& measured, int probe_limit) {
    if (!std::isfinite(target) || !(target > 0.0)) throw std::invalid_argument("target is not a positive number");
    constexpr double nominal_step = 6.5e6;  // Hz a band, only until two bands are measured
    int probes = 0;
    for (;;) {
        std::optional<int> below;  // highest band at or under target
        std::optional<int> above;  // lowest band over it
        for (const auto& [band, frequency] : measured) {
            if (frequency <= target) {
                below = band;
            } else if (!above) {
                above = band;
            }
        }
        for (const auto& [band, frequency] : measured) {
            if (above && band > *above && frequency <= target) throw std::runtime_error("DCO frequency does not rise with the band");
        }
        if (below && above && *above == *below + 1) {
            return std::fabs(measured.at(*below) - target) <= std::fabs(measured.at(*above) - target) ? *below : *above;
        }
        if (above && *above == 0) return 0;
        if (below && *below == 63) return 63;

        // next probe by the secant through the nearest measured bands, inside the open bracket
        int lowest = below ? *below + 1 : 0;
        int highest = above ? *above - 1 : 63;
        double guess = 32.0;
        if (below && above) {
            const double low = measured.at(*below);
            const double high = measured.at(*above);
            guess = *below + (target - low) / (high - low) * (*above - *below);
        } else if (!measured.empty()) {
            const int known = below ? *below : *above;
            double slope = nominal_step;
            auto other = measured.find(known);
            if (below && other != measured.begin()) {
                const auto previous = std::prev(other);
                slope = (other->second - previous->second) / (other->first - previous->first);
            } else if (above && std::next(other) != measured.end()) {
                const auto next = std::next(other);
                slope = (next->second - other->second) / (next->first - other->first);
            }
            if (!(slope > 0.0)) throw std::runtime_error("DCO frequency does not rise with the band");
            guess = known + (target - measured.at(known)) / slope;
        }
        const int band = std::clamp(static_cast<int>(std::lround(guess)), lowest, highest);
        if (probes == probe_limit) throw std::runtime_error("no band brackets " + std::to_string(target * 1e-9) + " GHz after " + std::to_string(probes) + " probes");
        ++probes;
        const double frequency = frequency_at(band);
        if (!std::isfinite(frequency) || !(frequency > 0.0)) throw std::runtime_error("band " + std::to_string(band) + " gave no frequency");
        measured[band] = frequency;
    }
}

// ---------------------------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------------------------

double side_below_pct(const TargetResult& result) {
    if (!(result.lock_low <= result.target)) throw std::runtime_error("lower locking edge above the injected frequency");
    return (result.target - result.lock_low) / result.target * 100.0;
}

double side_above_pct(const TargetResult& result) {
    if (!(result.lock_high >= result.target)) throw std::runtime_error("upper locking edge below the injected frequency");
    return (result.lock_high - result.target) / result.target * 100.0;
}

double least_side_pct(const std::vector<TargetResult>& results) {
    if (results.empty()) throw std::invalid_argument("no injected frequency");
    double least = INFINITY;
    for (const auto& result : results) {
        const double side = result.kept ? std::min(side_below_pct(result), side_above_pct(result)) : 0.0;
        least = std::min(least, side);
    }
    return least;
}

std::optional<double> worst_estimate_error_pct(const std::vector<TargetResult>& results) {
    std::optional<double> worst;
    for (const auto& result : results) {
        if (!result.kept) continue;
        const double transient = result.lock_high - result.lock_low;
        const double estimate = result.estimate_high - result.estimate_low;
        if (!(transient > 0.0) || !(estimate > 0.0)) throw std::runtime_error("a locking range that is not positive");
        const double error = std::fabs(estimate - transient) / transient * 100.0;
        if (!worst || error > *worst) worst = error;
    }
    return worst;
}

}  // namespace tubil
