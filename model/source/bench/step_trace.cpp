// ==============================================================================================
// step_trace.cpp                                Step responses of bench loop written for plots
// ==============================================================================================
#include "step_trace.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace tubil {

namespace {

void check_record(const std::vector<double>& errors, const char* name) {
    if (errors.empty()) throw std::runtime_error(std::string("step trace: no ") + name + " edges");
    for (double error : errors) {
        if (!std::isfinite(error)) throw std::runtime_error(std::string("step trace: a ") + name + " time error is not finite");
    }
}

// ps, or nan past the record's end
std::string column(const std::vector<double>& errors, std::size_t edge, double less) {
    if (edge >= errors.size()) return "nan";
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", (errors[edge] - less) * 1e12);
    return text;
}

}  // namespace

std::string step_trace_text(const std::vector<double>& transistor, const std::vector<double>& model, double transistor_level,
                            double model_level, int step_edge, double step, const std::string& corner) {
    check_record(transistor, "transistor");
    check_record(model, "model");
    if (!std::isfinite(transistor_level) || !std::isfinite(model_level)) throw std::runtime_error("step trace: a level is not finite");
    if (step_edge < 1 || static_cast<std::size_t>(step_edge) >= std::min(transistor.size(), model.size())) {
        throw std::runtime_error("step trace: step edge outside the records");
    }
    char line[160];
    std::snprintf(line, sizeof line, "# Step of %.1f ps at edge %d, reference moved later\n", step * 1e12, step_edge);
    std::string text = "# Written by tubil_model loop (bench loop) at corner " + corner +
                       ": time error, divided less reference edge, of transistor run B and of the model on its start\n";
    text += line;
    text += "# edge cycles_from_step transistor_ps model_ps transistor_from_level_ps model_from_level_ps\n";
    const std::size_t edges = std::max(transistor.size(), model.size());
    for (std::size_t edge = 0; edge < edges; ++edge) {
        const long from_step = static_cast<long>(edge) - step_edge;
        text += std::to_string(edge) + " " + std::to_string(from_step) + " " + column(transistor, edge, 0.0) + " " + column(model, edge, 0.0) +
                " " + column(transistor, edge, transistor_level) + " " + column(model, edge, model_level) + "\n";
    }
    return text;
}

}  // namespace tubil
