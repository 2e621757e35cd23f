// ==============================================================================================
// test_cold_start_trace.cpp                     Tests of the model's cold start trace
// ==============================================================================================
#include <cmath>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "model/trace.hpp"

using namespace tubil;

namespace {

constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

Tables tables() {
    Tables result;
    result.corner = "tt";
    result.origin = "written by hand for a test";
    return result;
}

CycleRecord record(double time, double frequency, int band, int fine) {
    CycleRecord result;
    result.time = time;
    result.dco_frequency = frequency;
    result.band = band;
    result.fine = fine;
    return result;
}

// 100 MHz: +100 ppm then -200 ppm; 97.5 MHz: exact
std::vector<ColdStartTrace> traces() {
    ColdStartTrace first;
    first.reference = 100e6;
    first.release = 1e-6;
    first.records = {record(1.01e-6, 3.20032e9, 30, 64), record(1.02e-6, 3.19936e9, 31, 12)};
    first.window_errors_ppm = {not_a_number, -5.0};
    ColdStartTrace second;
    second.reference = 97.5e6;
    second.release = 0.0;
    second.records = {record(0.5e-6, 3.12e9, 20, 100)};
    second.window_errors_ppm = {7.0};
    return {first, second};
}

// Rows that are not comments or blank, each split into words.
std::vector<std::vector<std::string>> rows(const std::string& text) {
    std::vector<std::vector<std::string>> result;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::vector<std::string> row;
        for (std::string word; words >> word;) row.push_back(word);
        result.push_back(row);
    }
    return result;
}

}  // namespace

TEST_CASE("cold start trace: frequency error from the table frequency, sign and scale") {
    const auto found = rows(cold_start_trace_text(traces(), tables()));
    check::that(found.size() == 3, "three edges in all");
    check::near(std::stod(found[0][0]), 100.0, 1e-9, "reference in MHz");
    check::near(std::stod(found[0][1]), 0.01, 1e-9, "time from release in us");
    check::near(std::stod(found[0][2]), 100.0, 1e-3, "DCO above 32 references");
    check::near(std::stod(found[1][2]), -200.0, 1e-3, "DCO below 32 references");
    check::that(std::isnan(std::stod(found[0][3])), "no window yet");
    check::near(std::stod(found[1][3]), -5.0, 1e-9, "window error as given");
    check::that(found[1][4] == "31" && found[1][5] == "12", "band and fine in that order");
    check::near(std::stod(found[2][0]), 97.5, 1e-9, "second reference");
    check::near(std::stod(found[2][2]), 0.0, 1e-3, "exact DCO");
}

TEST_CASE("cold start trace: blocks two blank lines apart, columns named") {
    const std::string text = cold_start_trace_text(traces(), tables());
    check::that(text.find("\n\n\n100.0000") == std::string::npos && text.find("\n\n\n97.5000") != std::string::npos, "second block apart");
    check::that(text.find("# reference_mhz time_us frequency_error_ppm window_error_ppm band fine ilfd state lock\n") != std::string::npos,
                "column names");
    check::that(text.find("corner tt") != std::string::npos, "corner named");
}

TEST_CASE("cold start trace: a garbled trace fails") {
    check::throws([] { cold_start_trace_text({}, tables()); }, "no run");
    auto empty = traces();
    empty[1].records.clear();
    empty[1].window_errors_ppm.clear();
    check::throws([&] { cold_start_trace_text(empty, tables()); }, "run without records");
    auto short_window = traces();
    short_window[0].window_errors_ppm.pop_back();
    check::throws([&] { cold_start_trace_text(short_window, tables()); }, "window list shorter");
    auto no_reference = traces();
    no_reference[0].reference = 0.0;
    check::throws([&] { cold_start_trace_text(no_reference, tables()); }, "reference zero");
    auto early = traces();
    early[0].records[0].time = 0.5e-6;
    check::throws([&] { cold_start_trace_text(early, tables()); }, "edge before release");
    auto no_frequency = traces();
    no_frequency[1].records[0].dco_frequency = not_a_number;
    check::throws([&] { cold_start_trace_text(no_frequency, tables()); }, "table frequency NaN");
}

TEST_CASE("run command: a trace without a file or in a missing folder fails") {
    check::that(check::run("run tests/cases/model-test-tables-tt.txt --trace > /dev/null 2>&1") != 0, "trace without file");
    check::that(check::run("run tests/cases/model-test-tables-tt.txt --trace build/nowhere/trace.dat > /dev/null 2>&1") != 0,
                "trace in a missing folder");
}
