// ==============================================================================================
// test_family.cpp                               Tests of the pair-family locking range
// ==============================================================================================
#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

#include "check.hpp"
#include "hb/family.hpp"

using namespace tubil::hb;

namespace {

constexpr double pi = 3.14159265358979323846;

// Tank at 1.6 GHz with Q = 10 and Rp = 800 ohm, as in the sweep tests
Tank case_tank() { return tank_from_frequency(1.6e9, 800.0 / (10.0 * 2.0 * pi * 1.6e9), 10.0); }

// Pair sweep at tail-gate offset u: 2 mA exp(u / 0.1 V) tanh(v / width(u))
Sweep pair_sweep(double offset, double width, double reach) {
    std::ostringstream text;
    text.precision(12);
    const int count = static_cast<int>(std::lround(reach / 0.01));
    for (int i = -count; i <= count; ++i) {
        const double v = 0.01 * i;
        text << v << " " << 2e-3 * std::exp(offset / 0.1) * std::tanh(v / width) << "\n";
    }
    return parse_sweep(text.str(), "offset " + std::to_string(offset));
}

Sweep tail_sweep() {
    std::ostringstream text;
    text.precision(12);
    for (int i = -50; i <= 50; ++i) text << 0.002 * i << " " << 2e-3 * std::exp(0.002 * i / 0.1) << "\n";
    return parse_sweep(text.str(), "tail");
}

// Members from -0.1 to 0.1 V in 5 mV; widening: the curve's width grows as the square root of
// the tail current, as a square-law pair's does
PairFamily family(bool widening, double reach = 1.5) {
    std::vector<std::pair<double, Sweep>> sweeps;
    for (int i = -20; i <= 20; ++i) {
        const double offset = 0.005 * i;
        sweeps.push_back({offset, pair_sweep(offset, widening ? 0.1 * std::exp(offset / 0.2) : 0.1, reach)});
    }
    return fit_pair_family(sweeps);
}

}  // namespace

TEST_CASE("hb family: a product family gives the paper's range with every term") {
    const auto product = family(false);
    const auto pair = fit_pair(pair_sweep(0.0, 0.1, 1.5));
    const auto tail = fit_tail(tail_sweep());
    for (double amplitude : {0.02, 0.05}) {
        const auto paper = locking_range(case_tank(), pair, tail, amplitude, 2, 6);
        const auto result = family_locking(case_tank(), product, amplitude, 2);
        const double range = paper.k_high - paper.k_low;
        check::near(result.swing, paper.swing, 1e-3, "free-running swing");
        check::near(result.free_running, 3.2e9, 1e-3, "centre");
        check::near(result.high, paper.k_high, 3e-3 * range, "high edge at " + std::to_string(amplitude) + " V");
        check::near(result.low, paper.k_low, 3e-3 * range, "low edge at " + std::to_string(amplitude) + " V");
    }
}

TEST_CASE("hb family: a curve that widens with the tail current locks over less") {
    // Rp = 300 ohm: Q^2 G = 3 and a swing of 0.37 V, where the curve's width matters (about
    // 10 % here; 1.6 % at 800 ohm, where the pair switches fully)
    const Tank tank = tank_from_frequency(1.6e9, 300.0 / (10.0 * 2.0 * pi * 1.6e9), 10.0);
    const auto product = family_locking(tank, family(false), 0.05, 2);
    const auto widening = family_locking(tank, family(true), 0.05, 2);
    check::near(widening.free_running, product.free_running, 1e-3, "same centre");
    check::near(widening.swing, product.swing, 1e-9, "same quiescent member, same swing");
    check::that(widening.high - widening.low < 0.95 * (product.high - product.low), "narrower by more than 5 %");
    check::that(widening.high - widening.low > 0.75 * (product.high - product.low), "but by less than a quarter");
    check::near(widening.high - widening.free_running, widening.free_running - widening.low, 1e-3, "even injection: symmetric");
}

TEST_CASE("hb family: short, unsorted or unanchored families fail") {
    const auto sweep = pair_sweep(0.0, 0.1, 1.5);
    check::throws([&] { fit_pair_family({{-0.1, sweep}, {0.0, sweep}}); }, "two members");
    check::throws([&] { fit_pair_family({{-0.1, sweep}, {0.1, sweep}, {0.0, sweep}}); }, "offsets out of order");
    check::throws([&] { fit_pair_family({{-0.1, sweep}, {0.05, sweep}, {0.1, sweep}}); }, "no member at 0 V");
    check::throws([&] { fit_pair_family({{-0.1, sweep}, {0.0, sweep}, {0.0, sweep}}); }, "repeated offset");
}

TEST_CASE("hb family: amplitude, swing or loss outside the sweeps fails") {
    const auto product = family(false);
    check::throws([&] { family_locking(case_tank(), product, 0.12, 2); }, "amplitude beyond the offsets");
    check::throws([&] { family_locking(case_tank(), family(false, 0.5), 0.02, 2); }, "1 V swing beyond +-0.5 V");
    check::throws([&] { family_swing(product, 90.0); }, "Rp gm below 1");
    check::throws([&] { family_range(product, 1.0, 0.02, 1); }, "N = 1");
}
