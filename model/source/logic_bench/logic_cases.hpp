// ==============================================================================================
// logic_cases.hpp                               Self-checking cases of the logic around the model
// ==============================================================================================
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "model/tables.hpp"

namespace tubil::logic_bench {

// What the cases hold the logic to, from the architecture's sequences and the design review.
struct Expectations {
    long acquire_limit = 2048;        // reference cycles of ACQUIRE before a failed try
    int tries = 3;                    // failed tries that end in FAIL
    double cold_start = 100e-6;       // s, release to lock with the error window held
    double error_ppm = 10.0;          // frequency error averaged over error_window
    double error_window = 2e-6;       // s
    int fine_low = 16;                // kept fine codes lie outside 1/8 of either rail
    int fine_high = 111;
    long relock_limit = 2048;         // reference cycles from a step back to lock
    long false_switches = 0;          // gear or lock changes in the long tracking run
    long tracking_cycles = 100000;     // length of that run
};

// One checked case at one corner; a case that could not run is never a pass.
struct Result {
    std::string name;
    std::string corner;
    bool ran = true;
    bool passed = false;
    std::string measured;
};

using CaseBody = std::function<std::vector<Result>(const Tables& tables, const Expectations& expectations)>;

struct Case {
    std::string name;
    std::string source;   // design review item or architecture section
    CaseBody body;
};

const std::vector<Case>& cases();

// Code that centring keeps from the passing run low to high: its middle, and of an even run's two
// middle codes the one nearer the map's code.
int kept_code(int low, int high, int map);

// Runs one named case; a body that throws gives a result that did not run.
std::vector<Result> run_case(const Case& entry, const Tables& tables, const Expectations& expectations);

}  // namespace tubil::logic_bench
