// ==============================================================================================
// run_command.cpp                               Subcommand run: the model rows on a table file
// ==============================================================================================
#include <cmath>
#include <ctime>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "command.hpp"
#include "model/rows.hpp"
#include "model/tables.hpp"
#include "model/trace.hpp"

namespace tubil {

namespace {

constexpr int status_missed = 2;

std::string file_text(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::uint64_t parse_seed(const std::string& word) {
    if (word.empty() || word.find_first_not_of("0123456789") != std::string::npos || word.size() > 18) {
        throw std::runtime_error("--seed takes a whole number, not '" + word + "'");
    }
    return std::stoull(word);
}

// A figure that could not be measured is left out, and so is its case's reference.
void figure(const std::string& name, double value, const std::string& reference_name = "", double reference = 0.0) {
    if (std::isnan(value)) return;
    std::cout << name << " = " << value << "\n";
    if (!reference_name.empty()) std::cout << reference_name << " = " << reference * 1e-6 << "\n";
}

int run(const std::vector<std::string>& words) {
    std::string path;
    std::string trace_path;
    RowOptions options;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (words[i] == "--seed") {
            if (i + 1 == words.size()) throw std::runtime_error("--seed needs a value");
            options.seed = parse_seed(words[++i]);
        } else if (words[i] == "--trace") {
            if (i + 1 == words.size()) throw std::runtime_error("--trace needs a file");
            trace_path = words[++i];
        } else if (!words[i].empty() && words[i][0] == '-') {
            throw std::runtime_error("unknown option " + words[i]);
        } else if (path.empty()) {
            path = words[i];
        } else {
            throw std::runtime_error("one table file only");
        }
    }
    if (path.empty()) throw std::runtime_error("usage: run TABLES [--seed N] [--trace FILE]");
    // open the trace before the run, so that a bad path fails in a moment
    std::ofstream trace_file;
    std::vector<ColdStartTrace> traces;
    if (!trace_path.empty()) {
        trace_file.open(trace_path);
        if (!trace_file) throw std::runtime_error("cannot write " + trace_path);
        options.cold_start_traces = &traces;
    }

    const std::clock_t start = std::clock();
    const Tables tables = parse_tables(file_text(path), path);
    std::cerr << "run: corner " << tables.corner << ", tables " << tables.origin << ", seed " << options.seed << "\n";
    const RowFigures figures = model_rows(tables, options);
    for (const auto& line : figures.log) std::cerr << "run: " << line << "\n";
    if (!trace_path.empty()) {
        trace_file << cold_start_trace_text(traces, tables);
        trace_file.close();
        if (!trace_file) throw std::runtime_error("cannot write " + trace_path);
        std::cerr << "run: cold start trace written to " << trace_path << "\n";
    }

    std::cout.precision(6);
    figure("cold_start_us", figures.cold_start_us, "cold_start_reference_mhz", figures.cold_start_reference);
    figure("relock_us", figures.relock_us, "relock_reference_mhz", figures.relock_reference);
    figure("relock_step_ps", figures.relock_step * 1e12);
    figure("relock_fine", figures.relock_fine);
    figure("bw_mhz", figures.bandwidth_mhz, "bw_reference_mhz", figures.bandwidth_reference);
    figure("dj_pp_ps", figures.deterministic_pp_ps, "dj_reference_mhz", figures.deterministic_reference);
    figure("monitor_err_pct", figures.monitor_error_pct, "monitor_reference_mhz", figures.monitor_reference);
    figure("monitor_continuous_err_pct", figures.monitor_continuous_pct, "monitor_continuous_reference_mhz",
           figures.monitor_continuous_reference);
    figure("monitor_one_shot_err_pct", figures.monitor_one_shot_pct, "monitor_one_shot_reference_mhz", figures.monitor_one_shot_reference);
    figure("rj_ps", figures.random_jitter_ps, "rj_reference_mhz", figures.random_jitter_reference);
    for (std::size_t index = 1; index < figures.jitter_runs.size(); ++index) {
        figure("rj_" + figures.jitter_runs[index].source + "_ps", figures.jitter_runs[index].jitter_ps);
    }
    std::cerr << "run: rj_ps is a model estimate from the tables' DCO, DAC and detector noise\n";

    const double cpu = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    figure("model_cpu_s", cpu);
    for (const auto& miss : figures.misses) std::cerr << "run: not measured: " << miss << "\n";
    return figures.misses.empty() ? 0 : status_missed;
}

const CommandRegistration run_command("run", "loop model rows on a table file: run TABLES [--seed N] [--trace FILE]", run);

}  // namespace

}  // namespace tubil
