// ==============================================================================================
// test_step_trace.cpp                           Tests of bench loop's step response trace
// ==============================================================================================
#include <cmath>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "bench/step_trace.hpp"
#include "check.hpp"

using namespace tubil;

namespace {

constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

// transistor level 50 ps, model level 40 ps; the model one edge longer
const std::vector<double> transistor = {50e-12, 50e-12, 30e-12, 40e-12, 50e-12};
const std::vector<double> model = {40e-12, 40e-12, 20e-12, 30e-12, 40e-12, 45e-12};

// Words of the row for an edge; empty if there is none.
std::vector<std::string> row(const std::string& text, int edge) {
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::vector<std::string> found;
        for (std::string word; words >> word;) found.push_back(word);
        if (!found.empty() && found[0] == std::to_string(edge)) return found;
    }
    return {};
}

}  // namespace

TEST_CASE("step trace: each record in its own column, in ps, less its own level") {
    const std::string text = step_trace_text(transistor, model, 50e-12, 40e-12, 2, 20e-12, "tt");
    const auto step = row(text, 2);
    check::that(step.size() == 6, "six columns");
    check::that(step[1] == "0", "cycles from the step");
    check::near(std::stod(step[2]), 30.0, 1e-9, "transistor");
    check::near(std::stod(step[3]), 20.0, 1e-9, "model");
    check::near(std::stod(step[4]), -20.0, 1e-9, "transistor less its level");
    check::near(std::stod(step[5]), -20.0, 1e-9, "model less its level");
    const auto before = row(text, 0);
    check::that(before[1] == "-2", "edges before the step count negative");
    const auto last = row(text, 5);
    check::that(last[2] == "nan" && last[4] == "nan", "transistor record ended");
    check::near(std::stod(last[5]), 5.0, 1e-9, "model past its level");
    check::that(text.find("Step of 20.0 ps at edge 2") != std::string::npos, "step named");
}

TEST_CASE("step trace: records swapped, columns swapped") {
    const std::string text = step_trace_text(model, transistor, 40e-12, 50e-12, 2, 20e-12, "tt");
    const auto step = row(text, 3);
    check::near(std::stod(step[2]), 30.0, 1e-9, "first record");
    check::near(std::stod(step[3]), 40.0, 1e-9, "second record");
    check::near(std::stod(step[4]), -10.0, 1e-9, "first less its level");
    check::near(std::stod(step[5]), -10.0, 1e-9, "second less its level");
    check::that(row(text, 5)[3] == "nan", "second record ended");
}

TEST_CASE("step trace: a garbled record fails") {
    check::throws([] { step_trace_text({}, model, 50e-12, 40e-12, 2, 20e-12, "tt"); }, "no transistor edges");
    auto broken = model;
    broken[3] = not_a_number;
    check::throws([&] { step_trace_text(transistor, broken, 50e-12, 40e-12, 2, 20e-12, "tt"); }, "model NaN");
    check::throws([] { step_trace_text(transistor, model, not_a_number, 40e-12, 2, 20e-12, "tt"); }, "level NaN");
    check::throws([] { step_trace_text(transistor, model, 50e-12, 40e-12, 0, 20e-12, "tt"); }, "step at the first edge");
    check::throws([] { step_trace_text(transistor, model, 50e-12, 40e-12, 5, 20e-12, "tt"); }, "step past the shorter record");
}
