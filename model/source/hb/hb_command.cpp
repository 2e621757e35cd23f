// ==============================================================================================
// hb_command.cpp                                Subcommand hb: locking range estimates
// ==============================================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "command.hpp"
#include "hb/family.hpp"
#include "hb/harmonic_balance.hpp"
#include "hb/locking.hpp"
#include "hb/sweep.hpp"

namespace tubil::hb {

namespace {

const char* usage_text =
    "usage: tubil_model hb --nonlinearity tanh|cubic --injection exp|linear --q Q --g G [--n N] [--terms K]\n"
    "                      --amplitude A[,A...]\n"
    "       tubil_model hb --pair-sweep FILE --tail-sweep FILE --inductance H (--frequency HZ | --capacitance F)\n"
    "                      (--q Q | --resistance OHM | --swing VOLT) [--n N] [--terms K] --amplitude VOLT[,VOLT...]\n"
    "       tubil_model hb --pair-family OFFSET=FILE,OFFSET=FILE,... --inductance H (--frequency HZ | --capacitance F)\n"
    "                      (--q Q | --resistance OHM | --swing VOLT) [--n N] --amplitude VOLT[,VOLT...]\n";

// ---------------------------------------------------------------------------------------------
// Arguments
// ---------------------------------------------------------------------------------------------

double parse_value(const std::string& name, const std::string& word) {
    std::istringstream stream(word);
    double value = 0.0;
    stream >> value;
    if (stream.fail() || stream.peek() != std::char_traits<char>::eof() || !std::isfinite(value)) {
        throw std::invalid_argument(name + ": not a number: " + word);
    }
    return value;
}

int parse_count(const std::string& name, const std::string& word, int lowest, int highest) {
    const double value = parse_value(name, word);
    if (value != std::floor(value) || value < lowest || value > highest) {
        throw std::invalid_argument(name + ": needs a whole number from " + std::to_string(lowest) + " to " + std::to_string(highest) +
                                    ": " + word);
    }
    return static_cast<int>(value);
}

std::vector<double> parse_list(const std::string& name, const std::string& word) {
    std::vector<double> values;
    std::istringstream stream(word);
    for (std::string item; std::getline(stream, item, ',');) {
        const double value = parse_value(name, item);
        if (value < 0.0) throw std::invalid_argument(name + ": negative amplitude " + item);
        values.push_back(value);
    }
    if (values.empty() || word.back() == ',') throw std::invalid_argument(name + ": empty or garbled list: " + word);
    return values;
}

struct Arguments {
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) != 0; }
    const std::string& text(const std::string& name) const {
        auto found = options.find(name);
        if (found == options.end()) throw std::invalid_argument("--" + name + " is missing");
        return found->second;
    }
    double value(const std::string& name) const { return parse_value("--" + name, text(name)); }
};

Arguments parse(const std::vector<std::string>& words) {
    static const std::vector<std::string> known = {"nonlinearity", "injection",  "q",         "g",           "n",
                                                   "terms",        "amplitude",  "pair-sweep", "tail-sweep", "inductance",
                                                   "frequency",    "capacitance", "resistance", "swing",      "pair-family"};
    Arguments arguments;
    for (std::size_t index = 0; index < words.size(); index += 2) {
        const std::string& word = words[index];
        if (word.rfind("--", 0) != 0) throw std::invalid_argument("unexpected word " + word + "\n" + usage_text);
        const std::string name = word.substr(2);
        bool listed = false;
        for (const auto& option : known) listed = listed || option == name;
        if (!listed) throw std::invalid_argument("unknown option " + word + "\n" + usage_text);
        if (index + 1 >= words.size()) throw std::invalid_argument(word + " needs a value");
        if (arguments.has(name)) throw std::invalid_argument(word + " given twice");
        arguments.options[name] = words[index + 1];
    }
    return arguments;
}

void refuse(const Arguments& arguments, const std::vector<std::string>& names, const std::string& mode) {
    for (const auto& name : names) {
        if (arguments.has(name)) throw std::invalid_argument("--" + name + " does not apply to " + mode);
    }
}

// ---------------------------------------------------------------------------------------------
// Described case
// ---------------------------------------------------------------------------------------------

Nonlinearity described_nonlinearity(const std::string& name) {
    Nonlinearity nonlinearity;
    if (name == "tanh") {
        nonlinearity.value = [](double x) { return std::tanh(x); };
    } else if (name == "cubic") {
        nonlinearity.value = [](double x) { return x - x * x * x / 3.0; };
    } else {
        throw std::invalid_argument("--nonlinearity: tanh or cubic, not " + name);
    }
    return nonlinearity;
}

Injection described_injection(const std::string& name, double amplitude) {
    if (name == "exp") return [amplitude](double phase) { return std::exp(amplitude * std::cos(phase)); };
    if (name == "linear") return [amplitude](double phase) { return 1.0 + amplitude * std::cos(phase); };
    throw std::invalid_argument("--injection: exp or linear, not " + name);
}

int run_described(const Arguments& arguments) {
    refuse(arguments, {"pair-sweep", "tail-sweep", "pair-family", "inductance", "frequency", "capacitance", "resistance", "swing"},
           "a described case");
    const auto nonlinearity = described_nonlinearity(arguments.text("nonlinearity"));
    described_injection(arguments.text("injection"), 0.0);  // name check before any work
    const double q = arguments.value("q");
    const double g = arguments.value("g");
    const int ratio = arguments.has("n") ? parse_count("--n", arguments.text("n"), 2, 16) : 2;
    const int terms = arguments.has("terms") ? parse_count("--terms", arguments.text("terms"), 1, 8) : 2;
    const auto amplitudes = parse_list("--amplitude", arguments.text("amplitude"));

    // every row before any output, so that a failure prints no partial table
    const double b = free_running_amplitude(nonlinearity, q, g);
    std::vector<Estimate> results;
    for (double amplitude : amplitudes) {
        results.push_back(estimate(nonlinearity, described_injection(arguments.text("injection"), amplitude), q, g, ratio, terms));
    }
    std::printf("# hb: %s pair, %s injection, N %d, Q %g, G %g, Q^2 G %g, %d terms\n", arguments.text("nonlinearity").c_str(),
                arguments.text("injection").c_str(), ratio, q, g, q * q * g, terms);
    std::printf("# free-running amplitude B %.6g\n", b);
    std::printf("# range: two-sided output-referred locking range x Q / omega0 (Table 1); either side: +- percent of omega0\n");
    std::printf("%-10s %12s %12s %14s %14s\n", "amplitude", "one_term", "k_term", "one_side_pct", "k_side_pct");
    for (std::size_t index = 0; index < amplitudes.size(); ++index) {
        const auto& result = results[index];
        std::printf("%-10.6g %12.6g %12.6g %14.6g %14.6g\n", amplitudes[index], result.one_term.span(), result.k_term.span(),
                    100.0 * result.one_term.highest / (2.0 * q), 100.0 * result.k_term.highest / (2.0 * q));
    }
    return 0;
}

// ---------------------------------------------------------------------------------------------
// Measured sweeps
// ---------------------------------------------------------------------------------------------

// --swing: the free-running differential peak, from which the pair's fit gives Rp
Tank measured_tank(const Arguments& arguments, const PairFit& pair) {
    const double inductance = arguments.value("inductance");
    if (arguments.has("frequency") == arguments.has("capacitance")) {
        throw std::invalid_argument("give one of --frequency and --capacitance");
    }
    if (arguments.has("q") + arguments.has("resistance") + arguments.has("swing") != 1) {
        throw std::invalid_argument("give one of --q, --resistance and --swing");
    }
    const double frequency = arguments.has("frequency")
                                 ? arguments.value("frequency")
                                 : tank_from_capacitance(inductance, arguments.value("capacitance"), 1.0).frequency;
    if (arguments.has("q")) return tank_from_frequency(frequency, inductance, arguments.value("q"));
    if (arguments.has("resistance")) return tank_with_resistance(frequency, inductance, arguments.value("resistance"));
    return tank_with_resistance(frequency, inductance, resistance_from_swing(pair, arguments.value("swing")));
}

int run_measured(const Arguments& arguments) {
    refuse(arguments, {"nonlinearity", "injection", "g", "pair-family"}, "measured sweeps");
    const auto pair = fit_pair(read_sweep(arguments.text("pair-sweep")));
    const auto tail = fit_tail(read_sweep(arguments.text("tail-sweep")));
    const Tank tank = measured_tank(arguments, pair);
    const int ratio = arguments.has("n") ? parse_count("--n", arguments.text("n"), 2, 16) : 2;
    const int terms = arguments.has("terms") ? parse_count("--terms", arguments.text("terms"), 1, 8) : 2;
    const auto amplitudes = parse_list("--amplitude", arguments.text("amplitude"));

    const auto scale = normalise(tank, pair, tail);
    std::vector<Locking> results;
    for (double amplitude : amplitudes) results.push_back(locking_range(tank, pair, tail, amplitude, ratio, terms));
    std::printf("# hb: pair %s, tail %s, N %d, %d terms\n", pair.origin.c_str(), tail.origin.c_str(), ratio, terms);
    std::printf("# tank %.6g GHz, Q %.4g, Rp %.6g ohm; pair gm %.6g mS, tail %.6g mA\n", tank.frequency * 1e-9, tank.q,
                tank.resistance, pair.slope * 1e3, tail.quiescent * 1e3);
    std::printf("# normalised: Gamma %.6g mA, V_r %.6g V, G %.6g, Q^2 G %.6g\n", scale.current * 1e3, scale.voltage, scale.g,
                scale.q * scale.q * scale.g);
    std::printf("# locking edges in DCO GHz about %.6g GHz\n", ratio * tank.frequency * 1e-9);
    std::printf("%-12s %10s %12s %12s %12s %12s %12s\n", "amplitude_v", "swing_v", "one_low", "one_high", "k_low", "k_high",
                "k_side_pct");
    for (std::size_t index = 0; index < amplitudes.size(); ++index) {
        const auto& locking = results[index];
        const double side = 100.0 * 0.5 * (locking.k_high - locking.k_low) / locking.free_running;
        std::printf("%-12.6g %10.6g %12.7g %12.7g %12.7g %12.7g %12.6g\n", amplitudes[index], locking.swing, locking.one_low * 1e-9,
                    locking.one_high * 1e-9, locking.k_low * 1e-9, locking.k_high * 1e-9, side);
    }
    return 0;
}

// ---------------------------------------------------------------------------------------------
// Pair family
// ---------------------------------------------------------------------------------------------

std::vector<std::pair<double, Sweep>> read_family(const std::string& list) {
    std::vector<std::pair<double, Sweep>> sweeps;
    std::istringstream stream(list);
    for (std::string item; std::getline(stream, item, ',');) {
        const auto equals = item.find('=');
        if (equals == std::string::npos) throw std::invalid_argument("--pair-family: OFFSET=FILE, not " + item);
        sweeps.push_back({parse_value("--pair-family", item.substr(0, equals)), read_sweep(item.substr(equals + 1))});
    }
    return sweeps;
}

int run_family(const Arguments& arguments) {
    refuse(arguments, {"nonlinearity", "injection", "g", "pair-sweep", "tail-sweep", "terms"}, "a pair family");
    const auto family = fit_pair_family(read_family(arguments.text("pair-family")));
    const auto quiescent = std::find(family.offsets.begin(), family.offsets.end(), 0.0) - family.offsets.begin();
    const Tank tank = measured_tank(arguments, family.members[quiescent]);
    const int ratio = arguments.has("n") ? parse_count("--n", arguments.text("n"), 2, 16) : 2;
    const auto amplitudes = parse_list("--amplitude", arguments.text("amplitude"));

    std::vector<FamilyLocking> results;
    for (double amplitude : amplitudes) results.push_back(family_locking(tank, family, amplitude, ratio));
    std::printf("# hb: pair family of %zu sweeps, tail-gate offsets %g to %g V, N %d; first harmonic, no product form\n",
                family.members.size(), family.offsets.front(), family.offsets.back(), ratio);
    std::printf("# tank %.6g GHz, Q %.4g, Rp %.6g ohm\n", tank.frequency * 1e-9, tank.q, tank.resistance);
    std::printf("# locking edges in DCO GHz about %.6g GHz\n", ratio * tank.frequency * 1e-9);
    std::printf("%-12s %10s %12s %12s %12s\n", "amplitude_v", "swing_v", "low", "high", "side_pct");
    for (std::size_t index = 0; index < amplitudes.size(); ++index) {
        const auto& locking = results[index];
        const double side = 100.0 * 0.5 * (locking.high - locking.low) / locking.free_running;
        std::printf("%-12.6g %10.6g %12.7g %12.7g %12.6g\n", amplitudes[index], locking.swing, locking.low * 1e-9, locking.high * 1e-9,
                    side);
    }
    return 0;
}

int run(const std::vector<std::string>& words) {
    if (words.empty()) throw std::invalid_argument(std::string("no arguments\n") + usage_text);
    const auto arguments = parse(words);
    if (arguments.has("pair-family")) return run_family(arguments);
    if (arguments.has("pair-sweep") || arguments.has("tail-sweep")) return run_measured(arguments);
    return run_described(arguments);
}

const CommandRegistration hb_command("hb", "ILFD locking range by harmonic balance, described case or measured sweeps", run);

}  // namespace

}  // namespace tubil::hb
