// ==============================================================================================
// slip_command.cpp                              Slip bench: forced ILFD code to the slip flag
// ==============================================================================================
#include <cmath>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "command.hpp"
#include "loop.hpp"
#include "model_bench.hpp"
#include "netlist.hpp"
#include "preset.hpp"
#include "settings.hpp"
#include "slip_bench.hpp"

using namespace tubil;

namespace {

// Specification: the forced code's free-running frequency 0.5 % beyond the locking edge.
constexpr double beyond = 0.005;

void figure(const std::string& name, double value) { print_figure(name, value); }

struct Arguments {
    std::string preset_file;
    bool never_flag = false;
    // by hand: an earlier run's plan in place of the edge search
    int kept = -1;
    int forced = -1;
    double drive = 0.0;  // Hz
};

int code_argument(const std::string& name, const std::string& text) {
    const double value = parse_setting(name, text);
    if (value != std::floor(value) || value < 0 || value > 15) throw std::runtime_error(name + " must be a trim code from 0 to 15");
    return static_cast<int>(value);
}

Arguments parse(const std::vector<std::string>& words) {
    Arguments arguments;
    for (std::size_t index = 0; index < words.size(); ++index) {
        if (words[index] == "--preset") {
            if (index + 1 >= words.size()) throw std::runtime_error("--preset needs a file");
            arguments.preset_file = words[++index];
        } else if (words[index] == "--never-flag") {
            arguments.never_flag = true;
        } else if (words[index] == "--kept" || words[index] == "--forced" || words[index] == "--drive-ghz") {
            const std::string name = words[index];
            if (index + 1 >= words.size()) throw std::runtime_error(name + " needs a value");
            const std::string text = words[++index];
            if (name == "--kept") arguments.kept = code_argument(name, text);
            if (name == "--forced") arguments.forced = code_argument(name, text);
            if (name == "--drive-ghz") arguments.drive = parse_setting(name, text) * 1e9;
        } else {
            throw std::runtime_error("unknown argument " + words[index]);
        }
    }
    const bool by_hand = arguments.kept >= 0 || arguments.forced >= 0 || arguments.drive > 0.0;
    if (by_hand && (arguments.kept < 0 || arguments.forced < 0 || !(arguments.drive > 1e9) || arguments.preset_file.empty() || arguments.never_flag)) {
        throw std::runtime_error("a plan by hand needs --preset, --kept, --forced and --drive-ghz, and no --never-flag");
    }
    return arguments;
}

void print_edge(const std::string& name, const SlipEdge& edge) {
    figure(name + "_locked_ghz", edge.free_running * (1.0 + edge.locked) * 1e-9);
    figure(name + "_unlocked_ghz", edge.free_running * (1.0 + edge.unlocked) * 1e-9);
}

int run(const std::vector<std::string>& words) {
    const Arguments arguments = parse(words);
    const Settings settings = read_settings();
    std::cerr << "slip: corner " << settings.corner << ", vdd " << settings.vdd << " V, " << settings.temperature << " C, coil Q "
              << settings.coil_q << "\n";

    // DCO swing, common mode and the kept code from the preset search at this corner
    const Preset preset = searched_or_read_preset(settings, arguments.preset_file, "slip");
    if (arguments.preset_file.empty()) figure("preset_cpu_s", preset.cpu_seconds);
    std::cerr << "slip: DCO " << preset.dco_frequency * 1e-9 << " GHz, " << preset.dco_swing << " V peak about " << preset.dco_common
              << " V; kept ILFD code " << preset.ilfd << "\n";

    SlipPlan plan;
    if (arguments.kept >= 0) {
        plan.drive = {preset.dco_common, 0.5 * preset.dco_swing, arguments.drive};
        plan.kept = arguments.kept;
        plan.forced = arguments.forced;
        std::cerr << "slip: kept code " << plan.kept << ", forced code " << plan.forced << " and drive " << plan.drive.frequency * 1e-9
                  << " GHz taken from the command line, not searched\n";
    } else {
        std::cerr << "slip: edge search starts\n";
        plan = arguments.never_flag ? plan_never_flag(settings, preset) : plan_slip(settings, preset, beyond);
        figure("edge_trials", plan.trials);
        figure("edge_cpu_s", plan.cpu_seconds);
    }
    figure("kept_code", plan.kept);

    if (arguments.never_flag) {
        print_edge("kept_lower_edge", plan.kept_edges.front());
        print_edge("kept_upper_edge", plan.kept_edges.back());
        // design review R6: locked at each locking edge of the kept code, one window each
        int flags = 0;
        for (std::size_t index = 0; index < plan.kept_edges.size(); ++index) {
            const auto& edge = plan.kept_edges[index];
            const std::string side = edge.locked < 0.0 ? "low" : "high";
            SlipDrive drive = plan.drive;
            drive.frequency = edge.free_running * (1.0 + edge.locked);
            std::cerr << "slip: never-flag run at the " << side << " edge, " << drive.frequency * 1e-9 << " GHz, starts\n";
            const auto run = run_slip(settings, drive, plan.kept, 0, "slip_never_" + side);
            figure("never_" + side + "_drive_ghz", drive.frequency * 1e-9);
            figure("never_" + side + "_transitions", run.figures.transitions);
            figure("never_" + side + "_decisions", run.figures.decisions);
            figure("never_" + side + "_level_mv", run.figures.level * 1e3);
            figure("never_" + side + "_flag", run.figures.flagged ? 1 : 0);
            figure("never_" + side + "_cpu_s", run.cpu_seconds);
            if (run.figures.flagged) ++flags;
        }
        figure("never_flags", flags);
        figure("cpu_s", process_cpu_seconds());
        return 0;
    }

    figure("forced_code", plan.forced);
    figure("drive_ghz", plan.drive.frequency * 1e-9);
    if (arguments.kept < 0) {
        print_edge("forced_edge", plan.forced_edge);
        const double edge = plan.forced_edge.free_running * (1.0 + plan.forced_edge.unlocked);
        figure("beyond_pct", std::fabs(plan.drive.frequency / edge - 1.0) * 100.0);
    }

    std::cerr << "slip: forced run starts; the logic wrapper's force_step of " << plan.forced - plan.kept
              << " adds to the logic's ILFD output on the falling edge that ends the first cycle of the first slip window in TRACK\n";
    const auto run = run_slip(settings, plan.drive, plan.kept, plan.forced - plan.kept, "slip_forced");
    const auto& figures = run.figures;
    if (figures.kept_code != plan.kept || figures.forced_code != plan.forced) {
        throw std::runtime_error("the run changed code " + std::to_string(figures.kept_code) + " to " + std::to_string(figures.forced_code) +
                                 ", not " + std::to_string(plan.kept) + " to " + std::to_string(plan.forced));
    }
    figure("track_us", figures.track * 1e6);
    figure("force_cycles", figures.force_cycles);
    figure("transitions", figures.transitions);
    figure("decisions", figures.decisions);
    figure("flagged", figures.flagged ? 1 : 0);
    figure("run_cpu_s", run.cpu_seconds);
    if (!figures.flagged) std::cerr << "slip: no slip flag within " << slip_limit_cycles * reference_period * 1e6 << " us of the change\n";
    figure("detect_us", figures.detect * 1e6);
    figure("cpu_s", process_cpu_seconds());
    return 0;
}

const CommandRegistration slip_command("slip", "slip bench: forced ILFD code past its locking edge, time to the slip flag",
                                       [](const std::vector<std::string>& words) { return run(words); });

}  // namespace
