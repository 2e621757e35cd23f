// ==============================================================================================
// test_transistor.cpp                           Tests of the transistor run's figures
// ==============================================================================================
#include <cmath>

#include "bench/transistor.hpp"
#include "check.hpp"
#include "synthetic.hpp"

using namespace tubil;

namespace {

// ---------------------------------------------------------------------------------------------
// Synthetic transistor run
// ---------------------------------------------------------------------------------------------

using synthetic::square;
using synthetic::vdd;
constexpr double loop_first = 15e-9;
constexpr double dco_frequency = 3.2e9;

struct Run {
    double skew = -25e-12;          // first divided edge less first reference edge
    int extra_cycle = -1;           // divided period with 33 DCO cycles
    int fine_start = 65;
    int fine_first = 63;
    int fine_end = 54;
    double current = -12e-3;
};

// Ten cycles from loop_first; the fine code changes 5.35 ns after the first and last decisions.
Waveform synthetic_transistor(const Run& run) {
    std::vector<double> reference = {1e-9, 2e-9, 3e-9, 4e-9};
    std::vector<double> divided;
    double edge = loop_first + run.skew;
    for (int cycle = 0; cycle <= 11; ++cycle) {
        reference.push_back(loop_first + cycle * 10e-9);
        divided.push_back(edge);
        edge += (cycle == run.extra_cycle ? 33.0 : 32.0) / dco_frequency;
    }
    Waveform wave;
    wave.names = {transistor_column::dco, transistor_column::supply, transistor_column::reference, transistor_column::divided};
    for (int bit = 6; bit >= 0; --bit) wave.names.push_back(transistor_column::fine_bit(bit));
    wave.columns.assign(wave.names.size(), {});
    const double stop = loop_first + 100.3e-9;
    for (long index = 0; index * 10e-12 <= stop; ++index) {
        const double time = index * 10e-12;
        int code = run.fine_start;
        if (time > loop_first + 5.35e-9) code = run.fine_first;
        if (time > loop_first + 95.35e-9) code = run.fine_end;
        wave.time.push_back(time);
        wave.columns[0].push_back(1.2 * std::sin(2.0 * M_PI * dco_frequency * time + 0.4));
        wave.columns[1].push_back(run.current);
        wave.columns[2].push_back(square(time, reference, 20e-12));
        wave.columns[3].push_back(square(time, divided, 50e-12));
        for (int bit = 6; bit >= 0; --bit) wave.columns[4 + 6 - bit].push_back(((code >> bit) & 1) ? vdd : 0.0);
    }
    return wave;
}

}  // namespace

TEST_CASE("transistor figures of a run with known answers") {
    const auto figures = transistor_figures(synthetic_transistor(Run{}), vdd, 10);
    check::near(figures.count_mean, 32.0, 1e-12, "mean count");
    check::that(figures.count_error == 0, "count error");
    check::near(figures.phase_error_ps, -25.0, 0.3, "divided edge early");
    check::that(figures.fine_start == 65 && figures.fine_first == 63 && figures.fine_end == 54, "fine codes");
    check::that(figures.correction == 1, "code down while early is the right sign");
    check::near(figures.analog_power_mw, 21.6, 1e-6, "power");
}

TEST_CASE("transistor figures: one long divided period is caught") {
    Run run;
    run.extra_cycle = 4;
    const auto figures = transistor_figures(synthetic_transistor(run), vdd, 10);
    check::near(figures.count_mean, 32.1, 1e-12, "mean count");
    check::that(figures.count_error == 1, "count error");
}

TEST_CASE("transistor figures: the correction's sign in every case") {
    Run early_up;
    early_up.fine_first = 66;
    check::that(transistor_figures(synthetic_transistor(early_up), vdd, 10).correction == -1, "early, code up");

    Run late_up;
    late_up.skew = 25e-12;
    late_up.fine_first = 66;
    check::that(transistor_figures(synthetic_transistor(late_up), vdd, 10).correction == 1, "late, code up");

    Run late_down;
    late_down.skew = 25e-12;
    check::that(transistor_figures(synthetic_transistor(late_down), vdd, 10).correction == -1, "late, code down");

    Run still;
    still.fine_first = 65;
    check::that(transistor_figures(synthetic_transistor(still), vdd, 10).correction == 0, "no move");
}

TEST_CASE("transistor figures: no phase error, missing or short inputs fail") {
    Run centred;
    centred.skew = 1e-12;
    check::throws([&] { transistor_figures(synthetic_transistor(centred), vdd, 10); }, "sign unknown");

    const auto wave = synthetic_transistor(Run{});
    check::throws([&] { transistor_figures(wave, vdd, 12); }, "too few reference edges");
    auto no_bit = wave;
    no_bit.names[6] = "other";
    check::throws([&] { transistor_figures(no_bit, vdd, 10); }, "fine bit missing");
    auto dead = wave;
    for (auto& value : dead.columns[0]) value *= 1e-3;
    check::throws([&] { transistor_figures(dead, vdd, 10); }, "dead DCO");
    auto no_divider = wave;
    for (auto& value : no_divider.columns[3]) value = 0.0;
    check::throws([&] { transistor_figures(no_divider, vdd, 10); }, "no divided edge");
}
