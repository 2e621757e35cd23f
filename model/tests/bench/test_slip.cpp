// ==============================================================================================
// test_slip.cpp                                 Tests of the slip bench's figures
// ==============================================================================================
#include <cmath>

#include "bench/slip_bench.hpp"
#include "check.hpp"
#include "synthetic.hpp"

using namespace tubil;

namespace {

// ---------------------------------------------------------------------------------------------
// Synthetic slip run
// ---------------------------------------------------------------------------------------------

using synthetic::vdd;
constexpr double sample = 0.25e-9;
constexpr double ramp = 0.1e-9;
constexpr int limit_cycles = 150;

struct Run {
    double track = 100.2e-9;        // state 4 from here
    double window = 110.3e-9;       // first slip window in TRACK starts, high for a cycle
    double change = 120.6e-9;       // trim bits move, negative none
    int kept = 8;
    int forced = 14;
    int toggle_cycles = 3;          // comparator toggles every this many decisions after the change
    double flag = 120.6e-9 + 1.27e-6;  // negative none
    double end = 120.6e-9 + 1.3e-6;
    double level = -0.2;            // V, filtered
};

double step_level(double time, double at) { return time < at - 0.5 * ramp ? 0.0 : time > at + 0.5 * ramp ? vdd : vdd * (time - at + 0.5 * ramp) / ramp; }

// Reference rises every 10 ns from 10 ns; the comparator decides 1 ns after a rising edge.
Waveform synthetic_slip(const Run& run) {
    Waveform wave;
    wave.names = {slip_column::reference, slip_column::comparator, slip_column::flag, slip_column::window, slip_column::ilfd, slip_column::filtered};
    for (int bit = 0; bit < 3; ++bit) wave.names.push_back(slip_column::state_bit(bit));
    for (int bit = 0; bit < 4; ++bit) wave.names.push_back(slip_column::trim_bit(bit));
    wave.columns.assign(wave.names.size(), {});
    std::vector<double> rises;
    for (double edge = 10e-9; edge < run.end + 10e-9; edge += 10e-9) rises.push_back(edge);
    for (double time = 0.0; time <= run.end + 1e-15; time += sample) {
        wave.time.push_back(time);
        // decisions after the change toggle every toggle_cycles, counted from the first edge after it
        int decided = 0;
        if (run.change > 0.0) {
            for (double edge : rises) {
                if (edge > run.change && edge + 1e-9 <= time) ++decided;
            }
        }
        const bool comparator = run.change > 0.0 && (decided / run.toggle_cycles) % 2 == 1;
        const int state = time >= run.track ? 4 : 2;
        std::vector<double> row = {synthetic::square(time, rises, ramp),
                                   comparator ? vdd : 0.0,
                                   run.flag > 0.0 ? step_level(time, run.flag) : 0.0,
                                   step_level(time, run.window) - step_level(time, run.window + 10e-9),
                                   0.0,
                                   run.level};
        for (int bit = 0; bit < 3; ++bit) row.push_back(((state >> bit) & 1) ? vdd : 0.0);
        for (int bit = 0; bit < 4; ++bit) {
            const bool before = (run.kept >> bit) & 1;
            const bool after = (run.forced >> bit) & 1;
            double level = before ? vdd : 0.0;
            if (run.change > 0.0 && before != after) level = before ? vdd - step_level(time, run.change) : step_level(time, run.change);
            row.push_back(level);
        }
        for (std::size_t column = 0; column < row.size(); ++column) wave.columns[column].push_back(row[column]);
    }
    return wave;
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Forced run
// ---------------------------------------------------------------------------------------------

TEST_CASE("slip figures of a forced run with known answers") {
    const auto figures = forced_figures(synthetic_slip(Run{}), vdd, limit_cycles);
    check::near(figures.track, 100.2e-9, 0.3e-9, "TRACK entry");
    check::near(figures.window_start, 110.3e-9, 0.15e-9, "window start");
    check::that(figures.kept_code == 8 && figures.forced_code == 14, "codes");
    check::near(figures.change, 120.6e-9, 0.15e-9, "change at the first bit's crossing");
    check::near(figures.force_cycles, 1.03, 0.01, "one cycle after the window start");
    check::that(figures.flagged, "flagged");
    check::near(figures.detect, 1.27e-6, 1e-10, "change to flag");
    // 127 decisions from 131 ns to 1391 ns, in runs of three: 42 changes
    check::that(figures.decisions == 127, "decisions counted: " + std::to_string(figures.decisions));
    check::that(figures.transitions == 42, "transitions counted: " + std::to_string(figures.transitions));
    check::near(figures.level, -0.2, 1e-12, "filtered level");
}

TEST_CASE("slip figures: a flag twice as late reads twice the time") {
    Run run;
    run.flag = run.change + 0.635e-6;
    run.end = run.change + 0.7e-6;
    check::near(forced_figures(synthetic_slip(run), vdd, limit_cycles).detect, 0.635e-6, 1e-10, "half the time");
}

TEST_CASE("slip figures: no flag by the limit reads the limit, an early end throws") {
    Run run;
    run.flag = -1.0;
    run.end = run.change + (limit_cycles + 1) * 10e-9;
    const auto figures = forced_figures(synthetic_slip(run), vdd, limit_cycles);
    check::that(!figures.flagged, "not flagged");
    check::near(figures.detect, limit_cycles * 10e-9, 1e-15, "limit");
    Run short_run = run;
    short_run.end = run.change + 100e-9;
    check::throws([&] { forced_figures(synthetic_slip(short_run), vdd, limit_cycles); }, "run ended before flag and limit");
}

TEST_CASE("slip figures: a flag before the change or after the limit does not count") {
    Run early;
    early.flag = early.change - 5e-9;
    early.end = early.change + (limit_cycles + 1) * 10e-9;
    check::that(!forced_figures(synthetic_slip(early), vdd, limit_cycles).flagged, "flag before the change");
    Run late;
    late.flag = late.change + (limit_cycles + 5) * 10e-9;
    late.end = late.flag + 5e-9;
    const auto figures = forced_figures(synthetic_slip(late), vdd, limit_cycles);
    check::that(!figures.flagged, "flag after the limit");
    check::near(figures.detect, limit_cycles * 10e-9, 1e-15, "limit");
}

TEST_CASE("slip figures: a change away from one cycle after the window start throws") {
    Run late;
    late.change = late.window + 20.3e-9;
    late.flag = late.change + 1.27e-6;
    late.end = late.flag + 10e-9;
    check::throws([&] { forced_figures(synthetic_slip(late), vdd, limit_cycles); }, "two cycles after the window start");
    Run none;
    none.change = -1.0;
    check::throws([&] { forced_figures(synthetic_slip(none), vdd, limit_cycles); }, "no change");
}

TEST_CASE("slip figures: no TRACK, no window, or a missing column throws") {
    Run never;
    never.track = 2e-6;
    check::throws([&] { forced_figures(synthetic_slip(never), vdd, limit_cycles); }, "no TRACK");
    Run no_window;
    no_window.window = 50e-9;
    check::throws([&] { forced_figures(synthetic_slip(no_window), vdd, limit_cycles); }, "no window in TRACK");
    auto wave = synthetic_slip(Run{});
    wave.names[2] = "slip_flag";
    check::throws([&] { forced_figures(wave, vdd, limit_cycles); }, "no flag column");
}

// ---------------------------------------------------------------------------------------------
// Run with no forced code
// ---------------------------------------------------------------------------------------------

TEST_CASE("slip figures of a window with no forced code") {
    Run run;
    run.change = -1.0;
    run.forced = run.kept;
    run.flag = -1.0;
    run.end = run.window + 131e-9 * 10;
    const auto figures = window_figures(synthetic_slip(run), vdd);
    check::that(!figures.flagged, "not flagged");
    check::that(figures.transitions == 0, "no transitions");
    check::that(figures.decisions == slip_window_cycles, "one decision a cycle: " + std::to_string(figures.decisions));
    Run flagged = run;
    flagged.flag = run.window + 1.3e-6;
    check::that(window_figures(synthetic_slip(flagged), vdd).flagged, "flag after the window start");
    Run short_run = run;
    short_run.end = run.window + 1.2e-6;
    check::throws([&] { window_figures(synthetic_slip(short_run), vdd); }, "run ended inside the window");
    Run changed = run;
    changed.change = run.window + 100e-9;
    changed.forced = 9;
    check::throws([&] { window_figures(synthetic_slip(changed), vdd); }, "code changed");
}
