// ==============================================================================================
// test_logic_bench.cpp                          Tests of the logic bench's own checking code
// ==============================================================================================
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "check.hpp"
#include "logic_bench/logic_cases.hpp"
#include "logic_bench/table_changes.hpp"
#include "model/plant.hpp"

using namespace tubil;
using namespace tubil::logic_bench;

namespace {

// Written by hand for a test: every ILFD code 20 MHz apart from 3.36 GHz down, each locked
// over 50 MHz either side.
Tables test_tables() {
    Tables tables;
    tables.corner = "test";
    tables.origin = "written by hand for a test";
    tables.dco = {{0, 0, 3.0e9}, {0, 127, 3.0127e9}, {63, 0, 3.4e9}, {63, 127, 3.4127e9}};
    for (int code = 0; code < 16; ++code) {
        const double free = 3.36e9 - 20e6 * code;
        tables.ilfd.push_back({code, free, free - 50e6, free + 50e6});
    }
    return tables;
}

Tables typical() {
    std::ifstream file("tests/cases/model-test-tables-tt.txt");
    check::that(static_cast<bool>(file), "cannot read the tt tables");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_tables(text.str(), "tt");
}

const Case& named(const std::string& name) {
    for (const auto& entry : cases()) {
        if (entry.name == name) return entry;
    }
    throw check::Failure{"no case " + name};
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Test tables
// ---------------------------------------------------------------------------------------------

TEST_CASE("logic bench: transitions of a beat and of its alias against the reference") {
    // 40 MHz at the DCO is a 20 MHz XOR beat: two transitions a cycle over 1.28 us
    check::near(expected_transitions(40e6, 100e6, 128), 51.2, 1e-9, "20 MHz XOR beat");
    check::near(expected_transitions(2.0 * 100.2e6, 100e6, 128), 0.512, 1e-9, "alias 0.2 MHz above the reference");
    check::near(expected_transitions(2.0 * 99.8e6, 100e6, 128), 0.512, 1e-9, "alias 0.2 MHz below the reference");
    check::near(expected_transitions(2.0 * 150e6, 100e6, 128), 128.0, 1e-9, "alias at half the reference");
}

TEST_CASE("logic bench: a constructed run locks its codes and beats the others") {
    const double dco = 3.2e9;
    const auto changed = ilfd_run(test_tables(), dco, 100e6, 6, 9, 15e6, 40e6);
    for (const auto& point : changed.ilfd) {
        const double beat = adler_beat(dco, point);
        if (point.code >= 6 && point.code <= 9) {
            check::that(beat == 0.0, "code " + std::to_string(point.code) + " in the run beats");
            check::that(point.lock_low <= dco - 15e6 + 1.0 || point.lock_high >= dco + 15e6 - 1.0, "margin of code " + std::to_string(point.code));
        } else {
            const double expected = std::min(40e6, std::fabs(dco - point.free_running));
            check::near(beat, expected, 1.0, "beat of code " + std::to_string(point.code) + " outside the run");
        }
    }
    // code 6, 40 MHz above the DCO, is widened to 55 MHz toward it and keeps 50 MHz above
    check::near(changed.ilfd[6].free_running - changed.ilfd[6].lock_low, 55e6, 1.0, "code 6 toward the DCO");
    check::near(changed.ilfd[6].lock_high - changed.ilfd[6].free_running, 50e6, 1.0, "code 6 away from the DCO");
}

TEST_CASE("logic bench: a run whose failing code would alias is refused") {
    // code 7 is 20 MHz from the DCO: its beat, 20 MHz at most, is a 10 MHz XOR beat, 26 transitions
    check::throws([] { ilfd_run(test_tables(), 3.2e9, 100e6, 8, 9, 10e6, 40e6); }, "slow failing neighbour");
    check::throws([] { ilfd_run(test_tables(), 3.2e9, 100e6, 9, 8, 10e6, 40e6); }, "low above high");
}

TEST_CASE("logic bench: a moved code beats at the asked frequency on its own side") {
    const double dco = 3.2e9;
    for (int code : {2, 13}) {
        const auto changed = ilfd_beating(test_tables(), code, dco, 200.4e6);
        const auto& point = changed.ilfd[code];
        check::near(adler_beat(dco, point), 200.4e6, 1.0, "beat of code " + std::to_string(code));
        check::that((point.free_running > dco) == (test_tables().ilfd[code].free_running > dco), "side of code " + std::to_string(code));
        check::near(point.lock_high - point.lock_low, 100e6, 1.0, "locking range of code " + std::to_string(code));
    }
}

TEST_CASE("logic bench: scaled tables move the DCO and the ILFD together") {
    const auto scaled = frequencies_scaled(test_tables(), 0.9);
    check::near(scaled.dco[2].frequency, 0.9 * 3.4e9, 1.0, "DCO row");
    check::near(scaled.ilfd[0].lock_high, 0.9 * 3.41e9, 1.0, "ILFD row");
    check::throws([] { frequencies_scaled(test_tables(), 0.0); }, "zero factor");
}

TEST_CASE("logic bench: the kept code of a run, with the map's code on either side") {
    check::that(kept_code(3, 9, 3) == 6 && kept_code(3, 9, 9) == 6, "odd run keeps its middle whatever the map");
    check::that(kept_code(4, 11, 8) == 8, "even run 4 to 11, map 8 at the upper middle");
    check::that(kept_code(5, 12, 8) == 8, "even run 5 to 12, map 8 at the lower middle");
    check::that(kept_code(4, 11, 4) == 7, "even run, map below both middles");
    check::that(kept_code(4, 11, 11) == 8, "even run, map above both middles");
    check::that(kept_code(0, 0, 0) == 0, "run of one code");
    check::throws([] { kept_code(9, 8, 8); }, "empty run");
}

// ---------------------------------------------------------------------------------------------
// Cases and their verdicts
// ---------------------------------------------------------------------------------------------

TEST_CASE("logic bench: the failing calibration passes its case, and a wrong try count fails it") {
    const auto tables = typical();
    const auto right = run_case(named("calibration_fail"), tables, Expectations{});
    check::that(right.size() == 4, "four variants: 5 and 8 % each way");
    for (const auto& result : right) check::that(result.ran && result.passed, result.name + ": " + result.measured);

    Expectations wrong;
    wrong.tries = 2;
    for (const auto& result : run_case(named("calibration_fail"), tables, wrong)) {
        check::that(result.ran && !result.passed, result.name + " passed with two tries expected");
        check::that(result.measured.find("expected the status to count 2 tries") != std::string::npos, "the miss is named: " + result.measured);
    }
}

TEST_CASE("logic bench: a case that throws did not run and is no pass") {
    const Case broken{"broken", "test", [](const Tables&, const Expectations&) -> std::vector<Result> {
                          throw std::runtime_error("table cannot be built");
                      }};
    const auto results = run_case(broken, test_tables(), Expectations{});
    check::that(results.size() == 1 && !results[0].ran && !results[0].passed, "a throwing case");
    check::that(results[0].measured.find("table cannot be built") != std::string::npos, "the reason is kept");

    const Case empty{"empty", "test", [](const Tables&, const Expectations&) { return std::vector<Result>{}; }};
    check::that(!run_case(empty, test_tables(), Expectations{})[0].passed, "a case with no result");
}

TEST_CASE("logic bench: the command counts failures and refuses missing or garbled tables") {
    check::that(check::run("logic --case calibration_fail tests/cases/model-test-tables-tt.txt > /dev/null 2>&1") == 0, "clean run");
    check::that(check::run("logic --case calibration_fail tests/cases/logic-tables-garbled.txt > /dev/null 2>&1") != 0, "garbled table");
    check::that(check::run("logic --case calibration_fail tests/cases/no-such-tables.txt > /dev/null 2>&1") != 0, "missing table");
    check::that(check::run("logic --case no_such_case > /dev/null 2>&1") != 0, "unknown case");
}
