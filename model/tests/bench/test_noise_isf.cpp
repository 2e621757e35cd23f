// ==============================================================================================
// test_noise_isf.cpp                            Tests of the impulse sensitivity arithmetic
// ==============================================================================================
#include <cmath>
#include <vector>

#include "bench/noise_isf.hpp"
#include "check.hpp"

using namespace tubil;

namespace {

constexpr double period = 312.5e-12;

// Rising crossings of a steady oscillation, each kick delaying every later crossing by its delay;
// the first crossing after a kick takes half of it, as a kick still settling.
std::vector<double> kicked_crossings(const std::vector<double>& kicks, const std::vector<double>& delays, int count, double chirp = 0.0) {
    std::vector<double> crossings;
    for (int index = 0; index < count; ++index) {
        double time = index * period + chirp * index * index;
        for (std::size_t kick = 0; kick < kicks.size(); ++kick) {
            if (time > kicks[kick] + period) time += delays[kick];
            else if (time > kicks[kick]) time += 0.5 * delays[kick];
        }
        crossings.push_back(time);
    }
    return crossings;
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Kicks
// ---------------------------------------------------------------------------------------------

TEST_CASE("kick shifts: a delay is a phase lag, an advance a lead, at the kick's phase") {
    const std::vector<double> kicks = {5.25 * period, 11.75 * period};
    const std::vector<double> delays = {0.5e-12, -0.2e-12};
    const auto shifts = kick_shifts(kicked_crossings(kicks, delays, 20), kicks, 2, 2, 10e-12);
    check::that(shifts.size() == 2, "one shift a kick");
    check::near(shifts[0].shift, -2.0 * M_PI * 0.5e-12 / period, 1e-6, "0.5 ps later is a lag");
    check::near(shifts[1].shift, 2.0 * M_PI * 0.2e-12 / period, 1e-6, "0.2 ps earlier is a lead");
    check::near(shifts[0].phase, 2.0 * M_PI * 0.25, 1e-6, "quarter cycle");
    check::near(shifts[1].phase, 2.0 * M_PI * (0.75 - 0.5e-12 / period), 1e-6, "three quarters from a crossing the first kick delayed");
    check::near(shifts[0].period, period, 1e-16, "period");
}

TEST_CASE("kick shifts: a drifting period is followed on each side") {
    const std::vector<double> kicks = {8.4 * period};
    const double chirp = 1e-3 * period / 20.0;  // the period grows 0.1 % over 10 cycles
    const auto shifts = kick_shifts(kicked_crossings(kicks, {0.3e-12}, 16, chirp), kicks, 2, 2, 10e-12);
    check::near(shifts[0].shift, -2.0 * M_PI * 0.3e-12 / period, 0.02 * 2.0 * M_PI * 0.3e-12 / period, "shift within 2 %");
}

TEST_CASE("kick shifts: a crossing inside the guard belongs to neither side") {
    // the kick starts 3 ps before a crossing, which moves by half the delay
    const std::vector<double> kicks = {6.0 * period - 3e-12};
    const auto shifts = kick_shifts(kicked_crossings(kicks, {0.4e-12}, 16), kicks, 2, 2, 10e-12);
    check::near(shifts[0].shift, -2.0 * M_PI * 0.4e-12 / period, 1e-6, "guarded crossing left out");
}

TEST_CASE("kick shifts: garbled or crowded crossings fail") {
    const std::vector<double> kicks = {5.25 * period};
    auto crossings = kicked_crossings(kicks, {0.5e-12}, 20);
    std::swap(crossings[3], crossings[4]);
    check::throws([&] { kick_shifts(crossings, kicks, 2, 2, 10e-12); }, "crossings out of order");
    check::throws([&] { kick_shifts(kicked_crossings(kicks, {0.5e-12}, 8), kicks, 2, 2, 10e-12); }, "too few crossings after");
    const std::vector<double> close = {5.25 * period, 8.25 * period};
    check::throws([&] { kick_shifts(kicked_crossings(close, {0.5e-12, 0.5e-12}, 20), close, 2, 2, 10e-12); }, "kicks too close");
    check::throws([&] { kick_shifts(kicked_crossings(kicks, {0.5e-12}, 20), kicks, 2, 1, 10e-12); }, "one crossing a side");
}

TEST_CASE("kick time: the phase after a later crossing, on the local period") {
    // the earlier crossings run at a 1 % longer period, which must not count
    std::vector<double> crossings;
    for (int index = 0; index < 6; ++index) crossings.push_back(index * 1.01 * period);
    for (int index = 1; index <= 3; ++index) crossings.push_back(crossings[5] + index * period);
    const double last = crossings.back();
    check::near(kick_time(crossings, 0.5 * M_PI, 1, 3), last + 1.25 * period, 1e-18, "quarter cycle after the next crossing");
    check::near(kick_time(crossings, 1.5 * M_PI, 2, 4), last + 2.75 * period, 1e-18, "three quarters, two cycles on");
    check::that(std::fabs(kick_time(crossings, 0.0, 1, 5) - (last + period)) > 1e-14, "a longer fit reaches the earlier period");
}

TEST_CASE("kick time: garbled or short input fails") {
    const std::vector<double> crossings = kicked_crossings({}, {}, 6);
    check::throws([&] { kick_time({crossings[0]}, 1.0, 1, 2); }, "one crossing");
    check::throws([&] { kick_time(crossings, 1.0, 1, 1); }, "one crossing used");
    check::throws([&] { kick_time(crossings, 1.0, 0, 3); }, "no whole cycle to the kick");
    check::throws([&] { kick_time(crossings, 2.0 * M_PI, 1, 3); }, "phase of a whole cycle");
    check::throws([&] { kick_time(crossings, -0.1, 1, 3); }, "negative phase");
    auto swapped = crossings;
    std::swap(swapped[4], swapped[5]);
    check::throws([&] { kick_time(swapped, 1.0, 1, 3); }, "crossings out of order");
}

TEST_CASE("kick staircase: each charge a step of charge over coupling, levels adding up") {
    const auto points = kick_staircase({1e-9, 2e-9, 3e-9}, {25e-15, 50e-15, -10e-15}, 2e-15, 7e-12);
    check::that(points.size() == 6, "two points a kick");
    check::near(points[0].first, 1e-9, 1e-21, "first ramp starts at its kick");
    check::near(points[1].first, 1e-9 + 7e-12, 1e-21, "and lasts the ramp");
    check::near(points[0].second, 0.0, 1e-12, "from zero");
    check::near(points[1].second, 12.5, 1e-9, "25 fC over 2 fF");
    check::near(points[2].second, 12.5, 1e-9, "held to the next kick");
    check::near(points[3].second, 37.5, 1e-9, "50 fC adds 25 V");
    check::near(points[5].second, 32.5, 1e-9, "a negative charge steps down");
}

TEST_CASE("kick staircase: overlapping, unordered or uneven kicks fail") {
    check::throws([] { kick_staircase({1e-9, 1.005e-9}, {25e-15, 25e-15}, 2e-15, 7e-12); }, "second kick inside the first ramp");
    check::throws([] { kick_staircase({2e-9, 1e-9}, {25e-15, 25e-15}, 2e-15, 7e-12); }, "kicks out of order");
    check::throws([] { kick_staircase({1e-9}, {25e-15, 25e-15}, 2e-15, 7e-12); }, "one charge too many");
    check::throws([] { kick_staircase({1e-9}, {25e-15}, 0.0, 7e-12); }, "no coupling");
    check::throws([] { kick_staircase({1e-9}, {NAN}, 2e-15, 7e-12); }, "charge not a number");
}

// ---------------------------------------------------------------------------------------------
// Periodic functions
// ---------------------------------------------------------------------------------------------

TEST_CASE("cycle moments of a sinusoidal sensitivity, samples in any order") {
    std::vector<double> phases;
    std::vector<double> values;
    for (int index = 23; index >= 0; --index) {
        phases.push_back(2.0 * M_PI * (index + 0.5) / 24.0);
        values.push_back(0.3 + std::cos(phases.back()));
    }
    const auto moments = cycle_moments(phases, values);
    check::near(moments.mean, 0.3, 1e-3, "mean is the offset");
    check::near(moments.rms, std::sqrt(0.09 + 0.5), 0.01, "rms of offset and cosine");
    check::near(periodic_value(phases, values, 2.0 * M_PI + 0.5 * M_PI), 0.3 + std::cos(0.5 * M_PI), 0.01, "wraps past 2 pi");
    check::near(periodic_value(phases, values, -0.01), 0.3 + std::cos(-0.01), 0.01, "wraps below 0");
}

TEST_CASE("periodic value fails on garbled samples") {
    check::throws([] { periodic_value({1.0}, {1.0}, 0.0); }, "one sample");
    check::throws([] { periodic_value({1.0, 2.0}, {1.0}, 0.0); }, "unequal lengths");
    check::throws([] { periodic_value({1.0, 1.0 + 2.0 * M_PI}, {1.0, 2.0}, 0.0); }, "repeated phase");
    check::throws([] { periodic_value({1.0, 2.0}, {1.0, NAN}, 0.0); }, "value not a number");
}

// ---------------------------------------------------------------------------------------------
// Phase noise
// ---------------------------------------------------------------------------------------------

TEST_CASE("phase noise constants from weighted densities and the tuning gain") {
    check::near(white_from_weighted(8.0 * M_PI * M_PI), 1.0, 1e-12, "8 pi^2 (rad/s)^2/Hz gives 1 Hz");
    check::near(flicker_from_weighted(2.0 * M_PI, 2.0), 1.0, 1e-12, "2 pi at 2 Hz gives 1 Hz^2");
    check::near(white_from_tuning(1e6, 1e-8), 5e-5, 1e-18, "1 MHz/V on 10 nV/root Hz");
    check::near(flicker_from_tuning(1e6, 1e-8, 1e5), 5.0, 1e-12, "the same read at 100 kHz");
    check::throws([] { white_from_weighted(-1.0); }, "negative density");
    check::throws([] { flicker_from_tuning(1e6, 1e-8, 0.0); }, "zero frequency");
}

TEST_CASE("phase noise in dBc/Hz and its integrated jitter") {
    check::near(phase_noise_dbc({1.0, 0.0}, 1e6), -120.0, 1e-9, "white, 1 Hz at 1 MHz");
    check::near(phase_noise_dbc({0.0, 1e6}, 1e6), -120.0, 1e-9, "flicker, 1e6 Hz^2 at 1 MHz");
    check::near(phase_noise_dbc({1.0, 1e6}, 1e6), -120.0 + 10.0 * std::log10(2.0), 1e-9, "both add");
    // 2 x 1 Hz x (1/10 kHz - 1/100 MHz) rad^2 over 2 pi x 1 GHz
    check::near(integrated_jitter({1.0, 0.0}, 1e9, 1e4, 1e8), std::sqrt(2.0 * (1e-4 - 1e-8)) / (2.0 * M_PI * 1e9), 1e-18, "white");
    check::near(integrated_jitter({0.0, 2e8}, 1e9, 1e4, 1e8), std::sqrt(2e8 * (1e-8 - 1e-16)) / (2.0 * M_PI * 1e9), 1e-18, "flicker");
    check::throws([] { integrated_jitter({1.0, 0.0}, 1e9, 1e8, 1e4); }, "band upside down");
    check::throws([] { phase_noise_dbc({-1.0, 0.0}, 1e6); }, "negative noise");
}
