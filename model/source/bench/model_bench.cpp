// ==============================================================================================
// model_bench.cpp                               Steps shared by benches model and loop
// ==============================================================================================
#include "model_bench.hpp"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <iostream>
#include <sys/resource.h>

#include "characterise.hpp"
#include "model/rows.hpp"
#include "netlist.hpp"

namespace tubil {

void print_figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

double process_cpu_seconds() {
    double total = 0.0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        struct rusage usage {};
        getrusage(who, &usage);
        total += usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    }
    return total;
}

Tables characterise_and_print(const Settings& settings, const std::string& tag) {
    std::cerr << tag << ": characterisation starts\n";
    CharacteriseReport report;
    Tables tables = characterise(settings, {}, &report);
    const std::string path = settings.folder + "/tables.txt";
    write_text(path, tables_text(tables));
    std::cerr << tag << ": tables written to " << path << ", characterisation " << report.cpu_seconds << " s CPU\n";
    for (const auto& [name, value] : report.figures) print_figure(name, value);
    print_figure("characterise_cpu_s", report.cpu_seconds);
    return tables;
}

bool print_model_rows(const Tables& tables, const Settings& settings, const std::string& tag) {
    std::cerr << tag << ": model rows start\n";
    const double start = process_cpu_seconds();
    RowOptions options;
    if (settings.seed > 0) options.seed = static_cast<std::uint64_t>(settings.seed);
    const auto rows = model_rows(tables, options);
    for (const auto& line : rows.log) std::cerr << tag << ": model: " << line << "\n";
    print_figure("cold_start_us", rows.cold_start_us);
    print_figure("relock_us", rows.relock_us);
    print_figure("bw_mhz", rows.bandwidth_mhz);
    print_figure("dj_pp_ps", rows.deterministic_pp_ps);
    print_figure("monitor_err_pct", std::fabs(rows.monitor_error_pct));
    std::cerr << tag << ": random jitter is a first estimate from the tables' first estimate of the DCO's phase noise\n";
    print_figure("rj_first_estimate_ps", rows.random_jitter_ps);
    for (const auto& miss : rows.misses) std::cerr << tag << ": model miss: " << miss << "\n";
    print_figure("model_rows_cpu_s", process_cpu_seconds() - start);
    return rows.misses.empty();
}

}  // namespace tubil
