// ==============================================================================================
// loop_command.cpp                              Loop bench: presets, settling and transistor runs
// ==============================================================================================
#include <cmath>
#include <cstdio>
#include <iostream>
#include <stdexcept>
#include <string>

#include "command.hpp"
#include "netlist.hpp"
#include "preset.hpp"
#include "settings.hpp"
#include "settle.hpp"
#include "transistor.hpp"
#include "waveform.hpp"

using namespace tubil;

namespace {

// Figures only on stdout, every other word on stderr. signoff adds the bench name (loop.NAME).
void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

constexpr double least_phase_error_ps = 100.0;

// Exit status of a run whose transistor cycles miss the count or the correction's sign.
constexpr int status_wrong_loop = 3;

struct Arguments {
    std::string preset_file;
    std::string settle_file;
    std::string transistor_file;
    double measure_vdd = 0.0;
    SettleOptions settle;
    TransistorOptions transistor;
    bool preset_only = false;
    bool skip_settle = false;
    bool skip_transistor = false;
};

int whole_number(const std::string& name, const std::string& text) {
    const double value = parse_setting(name, text);
    if (value != std::floor(value) || value < 1 || value > 100000) throw std::runtime_error(name + " must be a whole number from 1");
    return static_cast<int>(value);
}

Arguments parse(const std::vector<std::string>& words) {
    const int count = static_cast<int>(words.size());
    Arguments arguments;
    for (int index = 0; index < count; ++index) {
        const std::string word = words[index];
        auto value = [&]() -> std::string {
            if (index + 1 >= count) throw std::runtime_error(word + " needs a value");
            return words[++index];
        };
        if (word == "--preset") {
            arguments.preset_file = value();
        } else if (word == "--preset-only") {
            arguments.preset_only = true;
        } else if (word == "--settle-cycles") {
            arguments.settle.cycles = whole_number(word, value());
        } else if (word == "--window") {
            arguments.settle.window = parse_setting(word, value());
        } else if (word == "--transistor-cycles") {
            arguments.transistor.cycles = whole_number(word, value());
        } else if (word == "--skip-settle") {
            arguments.skip_settle = true;
        } else if (word == "--skip-transistor") {
            arguments.skip_transistor = true;
        } else if (word == "--measure-settle") {
            arguments.settle_file = value();
        } else if (word == "--measure-transistor") {
            arguments.transistor_file = value();
        } else if (word == "--vdd") {
            arguments.measure_vdd = parse_setting(word, value());
        } else {
            throw std::runtime_error("unknown argument " + word);
        }
    }
    if (!(arguments.settle.window > 0.0 && arguments.settle.window < arguments.settle.cycles * reference_period)) {
        throw std::runtime_error("window must lie inside the settling run");
    }
    return arguments;
}

void print_settle(const SettleFigures& figures) {
    if (std::fabs(figures.initial_phase_error_ps) < least_phase_error_ps) {
        throw std::runtime_error("initial phase error " + number(figures.initial_phase_error_ps) + " ps is under the 100 ps wanted");
    }
    figure("freq_err_ppm", std::fabs(figures.frequency_error_ppm));
    figure("initial_phase_error_ps", std::fabs(figures.initial_phase_error_ps));
    if (figures.lock_us) figure("lock_us", *figures.lock_us);
}

// True when the cycles show the right count and a correction of the right sign.
bool print_transistor(const TransistorFigures& figures) {
    figure("transistor_count", figures.count_mean);
    figure("transistor_count_error", figures.count_error);
    figure("transistor_correction", figures.correction);
    figure("transistor_phase_error_ps", figures.phase_error_ps);
    figure("analog_power_mw", figures.analog_power_mw);
    std::cerr << "loop: fine code " << figures.fine_start << " to " << figures.fine_first << " at the first decision, "
              << figures.fine_end << " at the last, with the divided clock "
              << (figures.phase_error_ps < 0 ? "early" : "late") << " by " << std::fabs(figures.phase_error_ps) << " ps\n";
    return figures.count_error == 0 && figures.correction == 1;
}

int run(const Arguments& arguments) {
    // figures of earlier waveforms
    if (!arguments.settle_file.empty() || !arguments.transistor_file.empty()) {
        if (!(arguments.measure_vdd > 0.0)) throw std::runtime_error("measuring a waveform needs --vdd");
        bool right = true;
        if (!arguments.settle_file.empty()) print_settle(settle_figures(read_waveform(arguments.settle_file), arguments.measure_vdd, arguments.settle.window));
        if (!arguments.transistor_file.empty()) {
            right = print_transistor(transistor_figures(read_waveform(arguments.transistor_file), arguments.measure_vdd, arguments.transistor.cycles));
        }
        return right ? 0 : status_wrong_loop;
    }

    const Settings settings = read_settings();
    std::cerr << "loop: corner " << settings.corner << ", vdd " << settings.vdd << " V, " << settings.temperature << " C, coil Q "
              << settings.coil_q << "\n";
    double cpu_seconds = 0.0;

    // preset codes, searched or, by hand, taken from an earlier run
    Preset preset;
    if (arguments.preset_file.empty()) {
        preset = search_preset(settings);
        write_text(settings.folder + "/preset.txt", preset_text(preset));
        cpu_seconds += preset.cpu_seconds;
        figure("preset_band", preset.band);
        figure("preset_fine", preset.fine);
        figure("preset_ilfd", preset.ilfd);
        figure("preset_freq_ghz", preset.dco_frequency * 1e-9);
        figure("preset_probes", preset.dco_probes + preset.ilfd_probes);
        figure("preset_cpu_s", preset.cpu_seconds);
    } else {
        preset = parse_preset(file_text(arguments.preset_file), arguments.preset_file);
        std::cerr << "loop: preset taken from " << arguments.preset_file << ", not searched\n";
    }
    std::cerr << "loop: DCO " << preset.dco_frequency * 1e-9 << " GHz, " << preset.dco_swing << " V peak about " << preset.dco_common
              << " V; ILFD free " << preset.ilfd_frequency * 1e-9 << " GHz, driven " << preset.ilfd_locked * 1e-9 << " GHz\n";
    if (arguments.preset_only) return 0;

    // settling run, behavioural DCO and dividers
    if (!arguments.skip_settle) {
        const auto settle = run_settle(settings, preset, arguments.settle);
        std::cerr << "loop: settling run " << settle.cpu_seconds << " s CPU, reference placed " << settle.start.reference_edge * 1e9
                  << " ns\n";
        print_settle(settle.figures);
        figure("settle_cpu_s", settle.cpu_seconds);
        cpu_seconds += settle.cpu_seconds;
    }

    // ten reference cycles on transistors
    bool right = true;
    if (!arguments.skip_transistor) {
        const auto transistor = run_transistor(settings, preset, arguments.transistor);
        std::cerr << "loop: transistor run " << transistor.cpu_seconds << " s CPU, reference placed "
                  << transistor.start.reference_edge * 1e9 << " ns\n";
        right = print_transistor(transistor.figures);
        figure("transistor_cpu_s", transistor.cpu_seconds);
        cpu_seconds += transistor.cpu_seconds;
    }

    figure("cpu_s", cpu_seconds);
    if (!right) std::cerr << "loop: the transistor cycles miss the count of 32 or the correction's sign\n";
    return right ? 0 : status_wrong_loop;
}

const CommandRegistration loop_command("loop", "loop bench: preset search, settling run and transistor runs at the corner",
                                       [](const std::vector<std::string>& words) { return run(parse(words)); });

}  // namespace
