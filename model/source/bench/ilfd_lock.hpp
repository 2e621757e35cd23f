// ==============================================================================================
// ilfd_lock.hpp                                 ILFD lock test and locking-edge search
// ==============================================================================================
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "characterise.hpp"
#include "spice.hpp"

namespace tubil {

// ---------------------------------------------------------------------------------------------
// Lock test
// ---------------------------------------------------------------------------------------------
// Counts, never times: a window is a count of output cycles, a trial a count of windows. A
// locked ILFD's output runs at exactly half the drive, so the tolerance only covers the pull-in
// left over; one that beats slowly near its edge still drifts by its distance past the edge times
// the locking range, which 2e-4 resolves to about 0.5 % of the range.

struct LockTest {
    int cycles = 12;           // output cycles a window
    double tolerance = 2e-4;   // |2 f_out / f_drive - 1| of a window that passes
    double clear_miss = 1e-2;  // a window this far off ends the trial unlocked at once
    int windows = 3;           // windows before a trial fails
};

struct LockWindow {
    double error = 0.0;  // 2 f_out / f_drive - 1
    bool locked = false;
};

// Mean output frequency over the last test.cycles whole cycles of rising output edges at or
// before to, against half the drive. Throws on too few edges, edges out of order or a drive
// that is not a positive number.
LockWindow judge_window(const std::vector<double>& edges, double to, double drive_frequency, const LockTest& test);

struct LockTrial {
    bool locked = false;
    double error = 0.0;  // of the last window
    int windows = 0;
};

// Lock trials on ilfd_deck: one transient, the trim code and the drive altered between trials.
// Each window writes only its own stretch of the output (and the window before it), copied into
// a plot of its own, since writing the whole run every window costs more than the window.
class LockTrials {
public:
    LockTrials(SpiceSession& session, std::string wave_path, double vdd, double max_step, const LockTest& test = {});

    // Drive on the injection input: common mode (V), single-ended peak (V), frequency (Hz).
    void drive(double common, double peak, double frequency);
    // Trim code; the next trial or probe first waits for the bits that changed.
    void code(int code);

    // Waits for the trim bits that changed and then settle, then judges windows until one
    // passes, one misses clearly, or the count ends.
    LockTrial trial(double settle);

    // Free-running output with the drive off (until drive is called again): frequency given on
    // the drive's side (twice the output) and differential swing.
    Oscillation free_running(double settle, double length);

    int windows() const { return windows_; }
    double time() const { return time_; }

private:
    // Runs on for settle and length; the output v(op) - v(on) from keep before the window's start.
    Waveform window(double settle, double length, double keep, double& from, double& to);

    SpiceSession& session_;
    std::string wave_path_;
    double vdd_;
    double max_step_;
    LockTest test_;
    double common_ = 0.0;
    double frequency_ = 0.0;
    int code_ = -1;
    double trim_wait_ = 0.0;
    std::string plot_;
    double time_ = 0.0;
    int windows_ = 0;
    std::vector<std::pair<double, long>> ends_;  // time and row count at each window's end
};

// ---------------------------------------------------------------------------------------------
// Locking-edge search
// ---------------------------------------------------------------------------------------------
// Offsets are relative drive offsets, f / f_centre - 1, signed by side. inner locks and outer is
// taken not to; the bracket is halved a count of times. If every halving locked, outer itself is
// tried, and if it locks the bracket moves out by its own width, up to a count of widenings,
// after which the search throws.

struct Edge {
    double locked = 0.0;    // farthest offset that locked
    double unlocked = 0.0;  // nearest offset beyond it that did not
    int trials = 0;
};

Edge search_edge(const std::function<bool(double)>& locks, double inner, double outer, int halvings, int widenings = 2);

}  // namespace tubil
