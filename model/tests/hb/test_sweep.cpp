// ==============================================================================================
// test_sweep.cpp                                Tests of the sweep fits and locking range
// ==============================================================================================
#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

#include "check.hpp"
#include "hb/locking.hpp"
#include "hb/sweep.hpp"

using namespace tubil::hb;

namespace {

constexpr double pi = 3.14159265358979323846;

// Committed sweeps: I(on) - I(op) = 2 mA tanh(v / 0.1 V), tail 2 mA exp(v / 0.1 V), so
// Gamma = 1 mA, V_r = 0.1 V and the normalised model is the specification's tanh and exp case.
const char* pair_file = "tests/cases/hb-pair-tanh.txt";
const char* tail_file = "tests/cases/hb-tail-exp.txt";

// Tank at 1.6 GHz with Q = 10 and Rp = 800 ohm: G = Rp gm / Q^2 = 800 x 0.01 / 100 = 0.08
Tank case_tank() { return tank_from_frequency(1.6e9, 800.0 / (10.0 * 2.0 * pi * 1.6e9), 10.0); }

std::string rows(double from, double to, double step, double (*current)(double)) {
    std::ostringstream text;
    text.precision(12);
    for (double v = from; v <= to + 1e-9; v += step) text << v << " " << current(v) << "\n";
    return text.str();
}

double clipped(double v) { return 2e-3 * std::max(-1.0, std::min(1.0, v / 0.1)); }
double tanh_pair(double v) { return 2e-3 * std::tanh(v / 0.1); }
double falling_pair(double v) { return -tanh_pair(v); }
double drooping_pair(double v) { return 2e-3 * std::tanh(v / 0.1) * (1.0 - 0.05 * v * v); }
double square_tail(double v) { return v < -0.2 ? 0.0 : 1e-3 * (1.0 + v / 0.2) * (1.0 + v / 0.2); }

}  // namespace

// ---------------------------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------------------------

TEST_CASE("hb sweep: committed sweep reads with comments skipped") {
    const auto sweep = read_sweep(pair_file);
    check::that(sweep.x.size() == 301, "301 rows");
    check::near(sweep.x.front(), -1.5, 1e-12, "first voltage");
    check::near(sweep.y.back(), 2e-3, 1e-9, "last current");
}

TEST_CASE("hb sweep: garbled, short or missing files fail") {
    check::throws([] { read_sweep("tests/cases/hb-sweep-garbled.txt"); }, "garbled current");
    check::throws([] { read_sweep("tests/cases/hb-sweep-short.txt"); }, "five rows");
    check::throws([] { read_sweep("tests/cases/hb-sweep-absent.txt"); }, "missing file");
}

TEST_CASE("hb sweep: not-a-number, extra columns, falling or repeated voltage fail") {
    const std::string good = rows(-0.4, 0.4, 0.1, tanh_pair);
    parse_sweep(good, "good");
    check::throws([&] { parse_sweep(good + "0.5 nan\n", "nan"); }, "nan current");
    check::throws([&] { parse_sweep(good + "0.5 inf\n", "inf"); }, "infinite current");
    check::throws([&] { parse_sweep(good + "0.5 2e-3 1\n", "three"); }, "three columns");
    check::throws([&] { parse_sweep(good + "0.5\n", "one"); }, "one column");
    check::throws([&] { parse_sweep(good + "0.3 2e-3\n", "falling"); }, "voltage falls");
    check::throws([&] { parse_sweep(good + "0.4 2e-3\n", "repeated"); }, "voltage repeats");
    check::throws([&] { parse_sweep("", "empty"); }, "empty");
}

// ---------------------------------------------------------------------------------------------
// Pair fit
// ---------------------------------------------------------------------------------------------

TEST_CASE("hb sweep: sampled tanh pair gives its slope and odd current") {
    const auto pair = fit_pair(read_sweep(pair_file));
    check::near(pair.reach, 1.5, 1e-12, "reach");
    // into the tank: half of 2 mA tanh(v / 0.1), slope 10 mS
    check::near(pair.slope, 0.01, 0.01 * 0.01, "negative conductance 10 mS within 1 %");
    for (double v : {0.013, 0.05, 0.137, 0.6}) {
        check::near(pair.tank_current(v), 1e-3 * std::tanh(v / 0.1), 2e-6, "tank current at " + std::to_string(v));
        check::near(pair.tank_current(-v), -1e-3 * std::tanh(v / 0.1), 2e-6, "odd at " + std::to_string(-v));
    }
    check::throws([&] { pair.tank_current(1.6); }, "beyond the sweep");
}

TEST_CASE("hb sweep: offset and even part of the pair drop out") {
    const Sweep sweep = parse_sweep(rows(-1.0, 1.2, 0.01, tanh_pair), "offset");
    Sweep shifted = sweep;
    for (std::size_t i = 0; i < shifted.y.size(); ++i) shifted.y[i] += 5e-5 + 1e-4 * std::exp(-std::pow(shifted.x[i] / 0.1, 2));
    const auto plain = fit_pair(sweep);
    const auto moved = fit_pair(shifted);
    check::near(moved.reach, 1.0, 1e-9, "reach is the shorter side");
    for (double v : {0.03, 0.3}) check::near(moved.tank_current(v), plain.tank_current(v), 1e-12, "odd part at " + std::to_string(v));
}

TEST_CASE("hb sweep: clipped pair matches the describing function") {
    // the curve bows over the step next to each kink, so the step is 5 mV
    const auto pair = fit_pair(parse_sweep(rows(-1.0, 1.0, 0.005, clipped), "clipped"));
    const Normalisation scale{1e-3, 0.1, 10.0, 0.05};
    const auto nonlinearity = pair_nonlinearity(pair, scale);
    for (double amplitude : {2.0, 6.0}) {
        const double ordinary =
            2.0 * amplitude / pi * (std::asin(1.0 / amplitude) + std::sqrt(1.0 - 1.0 / (amplitude * amplitude)) / amplitude);
        check::near(nonlinearity_series(nonlinearity, amplitude, 1)[1], 0.5 * ordinary, 1e-3 * ordinary, "b1 at B " + std::to_string(amplitude));
    }
}

TEST_CASE("hb sweep: a pair current that droops at large voltage is kept") {
    const auto pair = fit_pair(parse_sweep(rows(-1.5, 1.5, 0.01, drooping_pair), "droop"));
    check::near(pair.tank_current(1.4), 0.5 * drooping_pair(1.4), 1e-8, "current past the peak");
    check::that(pair.tank_current(1.4) < pair.tank_current(0.8), "droop kept");
}

TEST_CASE("hb sweep: falling or one-sided pair sweeps fail") {
    check::throws([] { fit_pair(parse_sweep(rows(-0.5, 0.5, 0.05, falling_pair), "falling")); }, "swapped sign");
    check::throws([] { fit_pair(parse_sweep(rows(0.05, 1.0, 0.05, tanh_pair), "positive")); }, "no negative side");
    check::throws([] { fit_pair(parse_sweep(rows(-1.0, -0.05, 0.05, tanh_pair), "negative")); }, "no positive side");
}

// ---------------------------------------------------------------------------------------------
// Tail fit
// ---------------------------------------------------------------------------------------------

TEST_CASE("hb sweep: sampled exponential tail gives In(A) coefficients") {
    const auto tail = fit_tail(read_sweep(tail_file));
    check::near(tail.quiescent, 2e-3, 1e-12, "quiescent current");
    check::near(tail.reach, 0.1, 1e-12, "reach");
    // g = exp((0.05 V / 0.1 V) cos phi): paper's an = In(0.5)
    const auto a = injection_series(tail_injection(tail, 0.05), 3);
    for (int n = 0; n <= 3; ++n) {
        const double expected = std::cyl_bessel_i(static_cast<double>(n), 0.5);
        check::near(a.cosine[n], expected, 2e-5 * std::cyl_bessel_i(0.0, 0.5), "a_" + std::to_string(n));
    }
    check::throws([&] { tail_injection(tail, 0.12); }, "amplitude beyond the sweep");
    check::throws([&] { tail_injection(tail, -0.01); }, "negative amplitude");
}

TEST_CASE("hb sweep: square-law tail with a cut-off keeps a0 above 1") {
    const auto tail = fit_tail(parse_sweep(rows(-0.4, 0.4, 0.01, square_tail), "square"));
    const auto a = injection_series(tail_injection(tail, 0.1), 2);
    // (1 + 0.5 cos)^2 = 1.125 + cos + 0.125 cos 2: paper's a0 1.125, a1 0.5, a2 0.0625
    check::near(a.cosine[0], 1.125, 1e-4, "a0");
    check::near(a.cosine[1], 0.5, 1e-4, "a1");
    check::near(a.cosine[2], 0.0625, 1e-4, "a2");
}

TEST_CASE("hb sweep: falling, negative or one-sided tail sweeps fail") {
    check::throws([] { fit_tail(parse_sweep(rows(-0.5, 0.5, 0.05, falling_pair), "falling")); }, "falling tail");
    check::throws([] { fit_tail(parse_sweep(rows(-0.5, 0.5, 0.05, tanh_pair), "negative")); }, "negative tail current");
    check::throws([] { fit_tail(parse_sweep(rows(0.05, 0.5, 0.05, square_tail), "positive")); }, "tail sweep above 0 only");
    check::throws([] { fit_tail(parse_sweep(rows(-0.5, 0.5, 0.05, [](double) { return 0.0; }), "dead")); }, "no tail current");
}

// ---------------------------------------------------------------------------------------------
// Locking range in Hz
// ---------------------------------------------------------------------------------------------

TEST_CASE("hb locking: tanh and exp sweeps give the described case's range in DCO Hz") {
    const auto pair = fit_pair(read_sweep(pair_file));
    const auto tail = fit_tail(read_sweep(tail_file));
    const Tank tank = case_tank();
    check::near(tank.resistance, 800.0, 1e-9, "Rp");
    const auto scale = normalise(tank, pair, tail);
    check::near(scale.g, 0.08, 0.08 * 0.01, "G within 1 %");
    check::near(scale.current, 1e-3, 1e-12, "Gamma, half the tail");

    const Nonlinearity tanh_model{[](double x) { return std::tanh(x); }};
    for (double amplitude : {0.01, 0.05}) {
        const double normalised = amplitude / 0.1;
        const auto described = estimate(tanh_model, [normalised](double phase) { return std::exp(normalised * std::cos(phase)); },
                                         10.0, 0.08, 2, 2);
        const auto locking = locking_range(tank, pair, tail, amplitude, 2, 2);
        check::near(locking.free_running, 3.2e9, 1e-3, "DCO centre twice the output");
        check::near(locking.swing, described.amplitude * 0.1, 1e-3, "free-running swing B V_r");
        // DCO edges: 2 (f0 + f0 / (2Q) P/D)
        const double expected_high = 3.2e9 * (1.0 + described.k_term.highest / 20.0);
        const double expected_low = 3.2e9 * (1.0 + described.k_term.lowest / 20.0);
        const double range = expected_high - expected_low;
        check::near(locking.k_high, expected_high, 2e-3 * range, "k-term high edge at " + std::to_string(amplitude) + " V");
        check::near(locking.k_low, expected_low, 2e-3 * range, "k-term low edge at " + std::to_string(amplitude) + " V");
        check::near(locking.one_high - locking.one_low, 3.2e9 * described.one_term.span() / 10.0, 2e-3 * range, "one-term span");
        check::that(locking.k_low < locking.one_low && locking.one_high < locking.k_high, "two terms wider than one");

        const auto point = ilfd_point(7, locking);
        check::that(point.code == 7, "table code");
        check::that(point.lock_low == locking.k_low && point.lock_high == locking.k_high, "table edges are the k-term edges");
    }
}

TEST_CASE("hb locking: parallel resistance from the free-running swing") {
    const auto pair = fit_pair(read_sweep(pair_file));
    const auto tail = fit_tail(read_sweep(tail_file));
    const auto locking = locking_range(case_tank(), pair, tail, 0.01, 2, 1);
    check::near(resistance_from_swing(pair, locking.swing), 800.0, 0.8, "Rp back from the swing within 0.1 %");
    // large swing: the tank current tends to a square wave of 1 mA, first harmonic 4 / pi mA
    check::near(resistance_from_swing(pair, 1.4), 1.4 / (4e-3 / pi), 0.05 * 1.4 / (4e-3 / pi), "near the square-wave value");
    check::throws([&] { resistance_from_swing(pair, 1.6); }, "swing beyond the sweep");
    check::throws([&] { resistance_from_swing(pair, 0.0); }, "no swing");
}

TEST_CASE("hb locking: a lossier tank widens the range, as omega0 / Q") {
    const auto pair = fit_pair(read_sweep(pair_file));
    const auto tail = fit_tail(read_sweep(tail_file));
    const double inductance = 800.0 / (10.0 * 2.0 * pi * 1.6e9);
    const auto high_q = locking_range(tank_from_frequency(1.6e9, inductance, 10.0), pair, tail, 0.02, 2, 2);
    const auto low_q = locking_range(tank_from_frequency(1.6e9, inductance, 8.0), pair, tail, 0.02, 2, 2);
    // B stays large at Q^2 G = 6.4, so P/D moves little and the range follows 1 / Q
    check::near((low_q.k_high - low_q.k_low) / (high_q.k_high - high_q.k_low), 10.0 / 8.0, 0.03, "range ratio 10 / 8");
    check::that(low_q.swing < high_q.swing, "lower Rp: smaller swing");
}

TEST_CASE("hb locking: swing beyond the pair sweep, or outside the region, fails") {
    const auto pair = fit_pair(read_sweep(pair_file));
    const auto tail = fit_tail(read_sweep(tail_file));
    const auto narrow = fit_pair(parse_sweep(rows(-0.5, 0.5, 0.01, tanh_pair), "narrow"));
    check::throws([&] { locking_range(case_tank(), narrow, tail, 0.02, 2, 2); }, "1 V swing beyond +-0.5 V");
    // Rp = 90 ohm: Q^2 G = 0.9; Rp = 12 kohm at Q 10: G = 1.2
    check::throws([&] { locking_range(tank_with_resistance(1.6e9, 1e-9, 90.0), pair, tail, 0.02, 2, 2); }, "Q^2 G below 1");
    check::throws([&] { locking_range(tank_from_frequency(1.6e9, 12000.0 / (10.0 * 2.0 * pi * 1.6e9), 10.0), pair, tail, 0.02, 2, 2); },
                  "G above 1");
    check::throws([] { tank_from_frequency(-1.6e9, 4e-9, 10.0); }, "negative frequency");
    check::throws([] { tank_from_capacitance(4e-9, 0.0, 10.0); }, "zero capacitance");
}
