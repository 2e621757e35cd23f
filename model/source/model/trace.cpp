// ==============================================================================================
// trace.cpp                                     Cold start traces of the loop model for plots
// ==============================================================================================
#include "model/trace.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace tubil {

std::string cold_start_trace_text(const std::vector<ColdStartTrace>& traces, const Tables& tables) {
    if (traces.empty()) throw std::runtime_error("cold start trace: no run");
    std::string text = "# Written by tubil_model run --trace: loop model cold starts from release, corner " + tables.corner + "\n";
    text += "# Tables: " + tables.origin + "\n";
    text += "# One block per reference frequency; frequency_error_ppm from the applied codes' table frequency\n";
    text += "# reference_mhz time_us frequency_error_ppm window_error_ppm band fine ilfd state lock\n";
    char line[256];
    for (std::size_t block = 0; block < traces.size(); ++block) {
        const auto& trace = traces[block];
        if (!(trace.reference > 0.0)) throw std::runtime_error("cold start trace: reference is not positive");
        if (trace.records.empty()) throw std::runtime_error("cold start trace: a run has no records");
        if (trace.window_errors_ppm.size() != trace.records.size()) throw std::runtime_error("cold start trace: window errors differ in length");
        if (block > 0) text += "\n\n";
        for (std::size_t k = 0; k < trace.records.size(); ++k) {
            const auto& record = trace.records[k];
            if (!(record.dco_frequency > 0.0)) throw std::runtime_error("cold start trace: table frequency is not positive");
            if (!(record.time >= trace.release)) throw std::runtime_error("cold start trace: an edge before release");
            const double error_ppm = (record.dco_frequency / (32.0 * trace.reference) - 1.0) * 1e6;
            std::snprintf(line, sizeof line, "%.4f %.4f %.3f %.3f %d %d %d %d %d\n", trace.reference * 1e-6, (record.time - trace.release) * 1e6,
                          error_ppm, trace.window_errors_ppm[k], record.band, record.fine, record.ilfd, record.state, record.lock ? 1 : 0);
            text += line;
        }
    }
    return text;
}

}  // namespace tubil
