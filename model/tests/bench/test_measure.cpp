// ==============================================================================================
// test_measure.cpp                              Tests of the loop measurements
// ==============================================================================================
#include <cmath>

#include "bench/measure.hpp"
#include "check.hpp"

using namespace tubil;

namespace {

// ---------------------------------------------------------------------------------------------
// Synthetic signals
// ---------------------------------------------------------------------------------------------

struct Sampled {
    std::vector<double> time;
    std::vector<double> dco;
    std::vector<double> reference;
};

// DCO sine at 32 x reference x (1 + offset), reference a 100 MHz trapezoid with 100 ps ramps,
// sampled at about 50 points a DCO cycle with an uneven step.
Sampled synthetic_loop(double offset_ppm, double stop) {
    const double reference_frequency = 100e6;
    const double dco_frequency = 32.0 * reference_frequency * (1.0 + offset_ppm * 1e-6);
    const double period = 1.0 / reference_frequency;
    const double ramp = 100e-12;
    Sampled signal;
    unsigned state = 12345;
    for (double time = 0.0; time <= stop;) {
        signal.time.push_back(time);
        signal.dco.push_back(0.4 * std::sin(2.0 * M_PI * dco_frequency * time + 0.3));
        const double phase = std::fmod(time + 2e-9, period);
        double level = 0.0;
        if (phase < ramp) {
            level = phase / ramp;
        } else if (phase < period / 2) {
            level = 1.0;
        } else if (phase < period / 2 + ramp) {
            level = 1.0 - (phase - period / 2) / ramp;
        }
        signal.reference.push_back(1.8 * level);
        state = state * 1103515245u + 12345u;
        const double spread = 0.6 + 0.8 * ((state >> 16) & 0x7fff) / 32767.0;
        time += spread / (50.0 * dco_frequency);
    }
    return signal;
}

double measured_ppm(const Sampled& signal, double start, double stop) {
    const auto dco_edges = rising_crossings(signal.time, signal.dco, 0.0, 0.05);
    const auto reference_edges = rising_crossings(signal.time, signal.reference, 0.9, 0.2);
    return frequency_error_ppm(mean_frequency(dco_edges, start, stop), mean_frequency(reference_edges, start, stop), 32.0);
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Frequency error
// ---------------------------------------------------------------------------------------------

TEST_CASE("frequency error of a sine 7.3 ppm fast") {
    const auto signal = synthetic_loop(7.3, 1.2e-6);
    check::near(measured_ppm(signal, 0.2e-6, 1.2e-6), 7.3, 0.1, "fast offset");
}

TEST_CASE("frequency error of a sine 4.1 ppm slow keeps its sign") {
    const auto signal = synthetic_loop(-4.1, 1.2e-6);
    check::near(measured_ppm(signal, 0.2e-6, 1.2e-6), -4.1, 0.1, "slow offset");
}

TEST_CASE("frequency of a sine in Hz") {
    const auto signal = synthetic_loop(0.0, 0.3e-6);
    const auto edges = rising_crossings(signal.time, signal.dco, 0.0, 0.05);
    check::near(mean_frequency(edges, 0.0, 0.3e-6), 3.2e9, 3.2e9 * 0.1e-6, "frequency");
    check::near(static_cast<double>(edges.size()), 960.0, 1.0, "one edge a cycle");
}

TEST_CASE("frequency window with too few edges fails") {
    const std::vector<double> edges{1e-9, 2e-9, 3e-9};
    check::throws([&] { mean_frequency(edges, 1.5e-9, 3.5e-9); }, "two edges");
    check::near(mean_frequency(edges, 0.0, 4e-9), 1e9, 1.0, "three edges");
}

TEST_CASE("ringing near the level gives one edge") {
    std::vector<double> time{0, 1, 2, 3, 4, 5, 6, 7, 8};
    std::vector<double> value{-1, -0.01, 0.01, -0.01, 0.01, 1, -1, 0.02, 1};
    check::that(rising_crossings(time, value, 0.0, 0.1).size() == 2, "two edges with hysteresis");
    check::that(rising_crossings(time, value, 0.0, 0.0).size() == 3, "three edges without");
    check::near(rising_crossings(time, value, 0.0, 0.1)[0], 1.5, 1e-12, "interpolated edge");
}

TEST_CASE("frequency error rejects a zero reference") {
    check::throws([] { frequency_error_ppm(3.2e9, 0.0, 32.0); }, "zero reference");
}

// ---------------------------------------------------------------------------------------------
// Phase error
// ---------------------------------------------------------------------------------------------

TEST_CASE("divided edge before the reference is negative") {
    const std::vector<double> reference{10e-9, 20e-9, 30e-9};
    check::near(offset_from_nearest(19.85e-9, reference), -150e-12, 1e-15, "early edge");
    check::near(offset_from_nearest(20.12e-9, reference), 120e-12, 1e-15, "late edge");
    const std::vector<double> reversed{30e-9, 20e-9, 10e-9};
    check::near(offset_from_nearest(19.85e-9, reversed), -150e-12, 1e-15, "early edge, reversed list");
    check::throws([] { offset_from_nearest(1e-9, {}); }, "no reference edge");
}

// ---------------------------------------------------------------------------------------------
// Averages, rises and swings
// ---------------------------------------------------------------------------------------------

TEST_CASE("average of a ramp over a window between samples") {
    std::vector<double> time{0, 1, 2, 3, 4};
    std::vector<double> value{0, 1, 2, 3, 4};
    check::near(time_average(time, value, 0.5, 3.5), 2.0, 1e-12, "ramp mean");
    check::near(time_average(time, value, 1.0, 2.0), 1.5, 1e-12, "ramp mean on samples");
    check::throws([&] { time_average(time, value, 1.0, 5.0); }, "window past the run");
    check::throws([&] { time_average(time, value, 2.0, 2.0); }, "empty window");
}

TEST_CASE("average current of a sine on a step") {
    std::vector<double> time;
    std::vector<double> value;
    for (int index = 0; index <= 20000; ++index) {
        time.push_back(index * 1e-12);
        value.push_back((index * 1e-12 < 5e-9 ? -1e-3 : -6e-3) + 2e-3 * std::sin(2 * M_PI * 3.2e9 * index * 1e-12));
    }
    check::near(time_average(time, value, 5e-9, 15e-9), -6e-3, 1e-6, "supply current");
}

TEST_CASE("first rise through a level") {
    std::vector<double> time{0, 1, 2, 3};
    std::vector<double> low{0, 0.2, 0.4, 0.5};
    std::vector<double> rising{0, 0.2, 1.6, 1.8};
    check::that(!first_rise(time, low, 0.9), "never rises");
    check::near(*first_rise(time, rising, 0.9), 1.5, 1e-12, "rise time");
}

TEST_CASE("half swing of a differential sine") {
    std::vector<double> time;
    std::vector<double> value;
    for (int index = 0; index < 1000; ++index) {
        time.push_back(index);
        value.push_back(0.1 + 0.85 * std::sin(index * 0.05));
    }
    check::near(half_swing(time, value, 0, 999), 0.85, 1e-3, "peak");
}

// ---------------------------------------------------------------------------------------------
// Code choice and search
// ---------------------------------------------------------------------------------------------

TEST_CASE("nearest code, unequal values in both orders") {
    check::that(nearest_code({{3, 3.18e9}, {4, 3.21e9}}, 3.2e9) == 4, "upper nearer");
    check::that(nearest_code({{4, 3.21e9}, {3, 3.18e9}}, 3.2e9) == 4, "upper nearer, reversed");
    check::that(nearest_code({{3, 3.195e9}, {4, 3.21e9}}, 3.2e9) == 3, "lower nearer");
    check::that(nearest_code({{4, 3.21e9}, {3, 3.195e9}}, 3.2e9) == 3, "lower nearer, reversed");
    check::that(nearest_code({{5, 2.0}, {2, 4.0}}, 3.0) == 2, "tie keeps lower code");
    check::throws([] { nearest_code({}, 1.0); }, "nothing measured");
}

namespace {

int run_search(int lowest, int highest, double target, double (*law)(int), int& probes) {
    CodeSearch search(lowest, highest, target);
    while (auto code = search.next()) search.record(*code, law(*code));
    probes = search.probes();
    return search.chosen();
}

double band_law(int code) { return 3.0e9 + 7.0e6 * code + 20e3 * code * code; }

}  // namespace

TEST_CASE("band search finds the nearest code in few probes") {
    for (int expected : {0, 1, 17, 30, 31, 62, 63}) {
        for (double shift : {-0.3, 0.3}) {
            const double target = band_law(expected) + shift * (band_law(expected + 1) - band_law(expected));
            int probes = 0;
            const int chosen = run_search(0, 63, target, band_law, probes);
            check::that(chosen == expected, "code " + std::to_string(expected) + " shift " + std::to_string(shift) + " chose " +
                                                std::to_string(chosen));
            check::that(probes <= 6, "probes " + std::to_string(probes));
        }
    }
}

TEST_CASE("search past either end keeps the end code") {
    int probes = 0;
    check::that(run_search(0, 63, 1e9, band_law, probes) == 0, "below every code");
    check::that(run_search(0, 63, 9e9, band_law, probes) == 63, "above every code");
}

TEST_CASE("search with falling values fails") {
    CodeSearch search(0, 63, 3.5e9);
    check::throws(
        [&] {
            while (auto code = search.next()) search.record(*code, 4e9 - 1e7 * *code);
        },
        "falling law");
}

TEST_CASE("search of a straight law closes in four probes") {
    for (int expected : {5, 40, 58}) {
        auto line = [](int code) { return 3.0e9 + 6.0e6 * code; };
        CodeSearch search(0, 63, line(expected) + 1.0e6);
        while (auto code = search.next()) search.record(*code, line(*code));
        check::that(search.chosen() == expected, "code " + std::to_string(expected));
        check::that(search.probes() <= 4, "probes " + std::to_string(search.probes()));
    }
}

// ---------------------------------------------------------------------------------------------
// Samples, counts and the cubic law
// ---------------------------------------------------------------------------------------------

TEST_CASE("sample at a time and edges in a span") {
    const std::vector<double> time{0, 1, 2, 3};
    const std::vector<double> value{0, 10, 30, 60};
    check::near(sample_at(time, value, 1.5), 20.0, 1e-12, "between samples");
    check::near(sample_at(time, value, 5.0), 60.0, 1e-12, "after the last sample");
    check::throws([] { sample_at({}, {}, 1.0); }, "empty waveform");
    const std::vector<double> edges{1.0, 2.0, 3.0, 4.0};
    check::that(edges_between(edges, 2.0, 4.0) == 2, "start included, end excluded");
    check::that(edges_between(edges, 4.5, 9.0) == 0, "none");
}

TEST_CASE("cubic law through exact points") {
    auto law_at = [](double x) { return 3.2e9 + 40e6 * (x - 0.25) - 20e6 * std::pow(x - 0.25, 2) + 30e6 * std::pow(x - 0.25, 3); };
    std::vector<std::pair<double, double>> points;
    for (double x : {0.0, 0.12, 0.25, 0.38, 0.5}) points.emplace_back(x, law_at(x));
    const auto law = fit_rising_cubic(points, 0.25);
    check::near(law.coefficients[0], 3.2e9, 1.0, "value at centre");
    check::near(law.coefficients[1], 40e6, 1.0, "slope");
    check::near(law.coefficients[2], -20e6, 10.0, "curve");
    check::near(law.coefficients[3], 30e6, 50.0, "cubic");
    check::near(law(0.1), law_at(0.1), 1.0, "between points");
    check::near(law.slope(0.25), 40e6, 1.0, "slope at centre");
    check::that(law.residual < 1.0, "no misfit");

    // the same law about another centre
    const auto moved = fit_rising_cubic(points, 0.1);
    check::near(moved(0.4), law_at(0.4), 1.0, "moved centre");
}

TEST_CASE("cubic law: falling, short or degenerate points fail") {
    check::throws([] { fit_rising_cubic({{0.0, 4.0}, {0.1, 3.0}, {0.2, 2.0}, {0.3, 1.0}}, 0.1); }, "falling");
    check::throws([] { fit_rising_cubic({{0.0, 1.0}, {0.1, 2.0}, {0.2, 3.0}}, 0.1); }, "three points");
    check::throws([] { fit_rising_cubic({{0.1, 1.0}, {0.1, 2.0}, {0.1, 3.0}, {0.1, 4.0}}, 0.1); }, "one x");
    check::throws([] { fit_rising_cubic({{0.0, 1.0}, {0.1, 2.0}, {0.2, NAN}, {0.3, 4.0}}, 0.1); }, "not a number");
}
