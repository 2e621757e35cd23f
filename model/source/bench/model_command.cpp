// ==============================================================================================
// model_command.cpp                             Model bench: block tables, then the model rows
// ==============================================================================================
#include <cmath>
#include <cstdio>
#include <iostream>
#include <stdexcept>
#include <string>
#include <sys/resource.h>

#include "characterise.hpp"
#include "command.hpp"
#include "model/rows.hpp"
#include "model/tables.hpp"
#include "netlist.hpp"
#include "settings.hpp"

using namespace tubil;

namespace {

// Figures only on stdout, every other word on stderr. signoff adds the bench name (model.NAME).
void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

// Exit status of a run whose model rows could not measure every case.
constexpr int status_model_miss = 3;

double process_cpu_seconds() {
    double total = 0.0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        struct rusage usage {};
        getrusage(who, &usage);
        total += usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    }
    return total;
}

int run(const std::vector<std::string>& words) {
    if (!words.empty()) throw std::runtime_error("model takes no arguments");
    const Settings settings = read_settings();
    std::cerr << "model: corner " << settings.corner << ", vdd " << settings.vdd << " V, " << settings.temperature << " C, coil Q "
              << settings.coil_q << "\n";

    CharacteriseReport report;
    const Tables tables = characterise(settings, {}, &report);
    const std::string path = settings.folder + "/tables.txt";
    write_text(path, tables_text(tables));
    std::cerr << "model: tables written to " << path << "\n";
    for (const auto& [name, value] : report.figures) figure(name, value);
    figure("characterise_cpu_s", report.cpu_seconds);

    RowOptions options;
    if (settings.seed > 0) options.seed = static_cast<std::uint64_t>(settings.seed);
    const auto rows = model_rows(tables, options);
    for (const auto& line : rows.log) std::cerr << "model: " << line << "\n";
    figure("cold_start_us", rows.cold_start_us);
    figure("relock_us", rows.relock_us);
    figure("bw_mhz", rows.bandwidth_mhz);
    figure("dj_pp_ps", rows.deterministic_pp_ps);
    figure("monitor_err_pct", std::fabs(rows.monitor_error_pct));
    std::cerr << "model: random jitter is a first estimate from the tables' first estimate of the DCO's phase noise\n";
    figure("rj_first_estimate_ps", rows.random_jitter_ps);
    for (const auto& miss : rows.misses) std::cerr << "model: miss: " << miss << "\n";
    figure("cpu_s", process_cpu_seconds());
    return rows.misses.empty() ? 0 : status_model_miss;
}

const CommandRegistration model_command("model", "model bench: characterise every block at the corner, then the loop model's rows",
                                        [](const std::vector<std::string>& words) { return run(words); });

}  // namespace
