// ==============================================================================================
// test_characterise_measure.cpp                 Tests of the block characterisation figures
// ==============================================================================================
#include <cmath>

#include "bench/characterise_measure.hpp"
#include "bench/waveform.hpp"
#include "check.hpp"

using namespace tubil;
using namespace tubil::blocks;

namespace {

// First-order low pass on a log grid, 40 points a decade from 1 MHz to 10 GHz.
void low_pass(double corner, std::vector<double>& frequency, std::vector<double>& gain) {
    for (int index = 0; index <= 160; ++index) {
        const double hertz = 1e6 * std::pow(10.0, index / 40.0);
        frequency.push_back(hertz);
        gain.push_back(0.5 / std::sqrt(1.0 + (hertz / corner) * (hertz / corner)));
    }
}

// Latch decision time t = t0 + tau ln(1 ps / distance), with t0 at 1 ps.
double decision(double at_1ps, double tau, double distance) { return at_1ps + tau * std::log(1e-12 / distance); }

}  // namespace

// ---------------------------------------------------------------------------------------------
// DCO tank
// ---------------------------------------------------------------------------------------------

TEST_CASE("switched pair resistance is pi V over 4 I") {
    check::near(switched_pair_resistance(1.2, 4e-3), 235.619, 0.01, "1.2 V at 4 mA");
    check::near(switched_pair_resistance(0.6, 4e-3), 117.810, 0.01, "half the swing halves it");
    check::throws([] { switched_pair_resistance(1.2, -4e-3); }, "negative current");
    check::throws([] { switched_pair_resistance(NAN, 4e-3); }, "swing not a number");
}

TEST_CASE("inductance from the reactance at 3.2 GHz") {
    check::near(inductance_from_reactance(2.0 * M_PI * 3.2e9 * 0.6e-9, 3.2e9), 0.6e-9, 1e-15, "0.6 nH");
    check::throws([] { inductance_from_reactance(-12.0, 3.2e9); }, "capacitive reactance");
}

// ---------------------------------------------------------------------------------------------
// Detector
// ---------------------------------------------------------------------------------------------

TEST_CASE("flip point between the decisions, in either order") {
    const std::vector<Decision> trials = {{-300e-12, false}, {0.0, true}, {-150e-12, false}, {-75e-12, false}, {-37.5e-12, true}};
    check::near(flip_point(trials), -56.25e-12, 1e-16, "midpoint of -75 and -37.5 ps");
    const std::vector<Decision> reversed(trials.rbegin(), trials.rend());
    check::near(flip_point(reversed), -56.25e-12, 1e-16, "same in reverse order");
}

TEST_CASE("comparator trips by bisection give hysteresis and offset with their signs") {
    // set from clear at +6 mV, cleared from set at -5 mV
    auto bisect = [](double trip, double low, double high) {
        std::vector<Decision> trials;
        for (int count = 0; count < 12; ++count) {
            const double middle = 0.5 * (low + high);
            const bool set = middle >= trip;
            trials.push_back({middle, set});
            (set ? high : low) = middle;
        }
        return flip_point(trials);
    };
    const double up = bisect(6e-3, 0.0, 16e-3);
    const double down = bisect(-5e-3, -16e-3, 0.0);
    check::near(up, 6e-3, 0.01e-3, "trip up");
    check::near(down, -5e-3, 0.01e-3, "trip down");
    check::near(up - down, 11e-3, 0.02e-3, "hysteresis");
    check::near(0.5 * (up + down), 0.5e-3, 0.01e-3, "offset keeps its sign");
}

TEST_CASE("flip point fails on one decision or a crossed pair") {
    check::throws([] { flip_point({{-10e-12, false}, {10e-12, false}}); }, "only low");
    check::throws([] { flip_point({{-10e-12, true}, {10e-12, false}}); }, "high below low");
    check::throws([] { flip_point({{NAN, true}, {10e-12, false}}); }, "input not a number");
}

TEST_CASE("detector timing takes the slower side, in either order") {
    DecisionTimes times;
    times.near_early = decision(0.9e-9, 40e-12, 1e-12);
    times.far_early = decision(0.9e-9, 40e-12, 10e-12);
    times.near_late = decision(1.0e-9, 50e-12, 1e-12);
    times.far_late = decision(1.0e-9, 50e-12, 10e-12);
    const auto timing = detector_timing(times, 1.2e-9);
    check::near(timing.latency, 1.0e-9, 1e-15, "slower latency");
    check::near(timing.tau, 50e-12, 1e-15, "slower tau");
    // slower side: 1 ps x exp(-(1.2 - 1.0) ns / 50 ps)
    check::near(timing.window / (1e-12 * std::exp(-4.0)), 1.0, 1e-6, "window");

    std::swap(times.near_early, times.near_late);
    std::swap(times.far_early, times.far_late);
    const auto swapped = detector_timing(times, 1.2e-9);
    check::near(swapped.latency, 1.0e-9, 1e-15, "swapped latency");
    check::near(swapped.tau, 50e-12, 1e-15, "swapped tau");
    check::near(swapped.window / timing.window, 1.0, 1e-9, "swapped window");
}

TEST_CASE("detector timing fails when far is not faster") {
    DecisionTimes times;
    times.near_early = 0.9e-9;
    times.far_early = 0.95e-9;
    times.near_late = 1.0e-9;
    times.far_late = 0.9e-9;
    check::throws([&] { detector_timing(times, 5e-9); }, "far slower than near");
    times.far_early = 0.0;
    check::throws([&] { detector_timing(times, 5e-9); }, "missing decision time");
}

// ---------------------------------------------------------------------------------------------
// Filters, comparators, delays
// ---------------------------------------------------------------------------------------------

TEST_CASE("corner of a first-order low pass") {
    std::vector<double> frequency;
    std::vector<double> gain;
    low_pass(56e6, frequency, gain);
    check::near(corner_frequency(frequency, gain) / 56e6, 1.0, 0.01, "56 MHz");
    frequency.clear();
    gain.clear();
    low_pass(28e6, frequency, gain);
    check::near(corner_frequency(frequency, gain) / 28e6, 1.0, 0.01, "28 MHz");
}

TEST_CASE("corner fails on a flat, short, uneven or unsorted sweep") {
    std::vector<double> frequency;
    std::vector<double> gain;
    low_pass(56e6, frequency, gain);
    const std::vector<double> flat(frequency.size(), 1.0);
    check::throws([&] { corner_frequency(frequency, flat); }, "flat");
    check::throws([&] { corner_frequency({1e6}, {1.0}); }, "one point");
    check::throws([&] { corner_frequency(frequency, std::vector<double>(gain.begin(), gain.end() - 1)); }, "uneven");
    auto unsorted = frequency;
    std::swap(unsorted[3], unsorted[4]);
    check::throws([&] { corner_frequency(unsorted, gain); }, "unsorted");
}

TEST_CASE("corner fails on a garbled, flat or missing sweep file") {
    check::throws([] { read_waveform("tests/cases/characterise-gain-garbled.txt"); }, "garbled file");
    const auto flat = read_waveform("tests/cases/characterise-gain-flat.txt");
    check::throws([&] { corner_frequency(flat.columns.at(0), flat.columns.at(1)); }, "flat file");
    check::throws([] { read_waveform("tests/cases/characterise-gain-missing.txt"); }, "missing file");
}

TEST_CASE("halfway delay of an RC step, rising and falling") {
    // 50 % of a first-order step at tau ln 2 after the change
    const double tau = 0.4e-9;
    auto step = [&](double before, double after) {
        std::vector<double> time;
        std::vector<double> value;
        for (int index = 0; index <= 1000; ++index) {
            const double at = index * 5e-12;
            time.push_back(at);
            value.push_back(at < 1e-9 ? before : after + (before - after) * std::exp(-(at - 1e-9) / tau));
        }
        return std::make_pair(time, value);
    };
    const auto [time, rising] = step(0.2, 0.3);
    check::near(halfway_delay(time, rising, 1e-9, 0.2, 0.3), tau * std::log(2.0), 1e-12, "rising");
    const auto [same, falling] = step(0.3, 0.1);
    check::near(halfway_delay(same, falling, 1e-9, 0.3, 0.1), tau * std::log(2.0), 1e-12, "falling");
    check::throws([&] { halfway_delay(time, rising, 1e-9, 0.2, 0.2005); }, "step under 1 mV");
    check::throws([&] { halfway_delay(time, rising, 1e-9, 0.2, 0.5); }, "never crosses");
}

TEST_CASE("mean delay of a divided output") {
    std::vector<double> input;
    std::vector<double> output;
    for (int cycle = 0; cycle < 40; ++cycle) input.push_back(1e-9 + cycle * 312.5e-12);
    for (int cycle = 0; cycle < 20; ++cycle) output.push_back(1e-9 + cycle * 625e-12 + 100e-12);
    check::near(mean_delay(input, output), 100e-12, 1e-16, "100 ps after every other input edge");
    std::vector<double> late;
    for (double edge : output) late.push_back(edge + 100e-12);
    check::near(mean_delay(input, late), 200e-12, 1e-16, "200 ps");
    check::throws([&] { mean_delay(input, {0.5e-9}); }, "no output edge after an input edge");
}
