// ==============================================================================================
// slip_bench.hpp                                Slip bench: forced ILFD code to the slip flag
// ==============================================================================================
#pragma once

#include <string>
#include <vector>

#include "preset.hpp"
#include "settings.hpp"
#include "waveform.hpp"

namespace tubil {

// Column names written by the slip runs.
namespace slip_column {
inline const std::string reference = "reference";
inline const std::string comparator = "comparator";  // slip_comp's output
inline const std::string flag = "flag";              // the logic's slip_flag
inline const std::string window = "window";          // high for the first cycle of each slip window
inline const std::string ilfd = "ilfd";              // ILFD tank, differential
inline const std::string filtered = "filtered";      // slip_filter's output, differential
inline const std::string state_bit(int bit) { return "state" + std::to_string(bit); }
inline const std::string trim_bit(int bit) { return "trim" + std::to_string(bit); }
}  // namespace slip_column

constexpr int slip_window_cycles = 128;
constexpr int slip_limit_cycles = 350;  // 3.5 us after the code change (design review R19)
constexpr int sequencer_track = 4;      // TRACK's state code

// ---------------------------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------------------------

struct SlipFigures {
    double track = 0.0;         // s, the sequencer enters TRACK
    double window_start = 0.0;  // s, the first slip window in TRACK starts
    int kept_code = 0;          // ILFD code at the window start
    int forced_code = -1;       // after the change, -1 none
    double change = 0.0;        // s, first trim bit through half the supply
    double force_cycles = 0.0;  // reference cycles from the window start to the change
    bool flagged = false;
    double flag = 0.0;          // s, slip_flag through half the supply
    double detect = 0.0;        // s, change to flag, or the limit when there is no flag
    int transitions = 0;        // comparator decisions that differ from the one before
    int decisions = 0;          // comparator decisions counted
    double level = 0.0;         // V, mean filtered level over the counted decisions
};

// Figures of a forced run. The comparator decides on the reference's rising edge and is read
// 5.5 ns after it, from the change to the flag or the limit. Throws when the sequencer never
// reaches TRACK, no slip window starts there, the code never changes after it, the change comes
// outside 0.5 to 1.5 cycles after the window start, or the waveform ends before both the flag
// and limit_cycles after the change.
SlipFigures forced_figures(const Waveform& wave, double vdd, int limit_cycles);

// Figures of a run with no forced code: the first slip window in TRACK, its decisions over
// slip_window_cycles and any flag up to the end of the waveform, which must reach two cycles
// past the window. Throws as above, or when the code changes.
SlipFigures window_figures(const Waveform& wave, double vdd);

// ---------------------------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------------------------

// The DCO stand-in: a sine on tp and its mirror on tn about the DCO's common mode, each through
// 10 Ohm, at the swing the preset search measured.
struct SlipDrive {
    double common = 0.0;     // V
    double peak = 0.0;       // V, a side
    double frequency = 0.0;  // Hz
};

// Locking edges found on the ILFD with its loop loads and the checker; offsets are f / f_free - 1
// of a free-running frequency on the drive's side: the code's own for a kept code's edge, the
// kept code's for the forced code's hold edge.
struct SlipEdge {
    int code = 0;
    double free_running = 0.0;  // Hz, drive side
    double locked = 0.0;        // farthest offset that locked
    double unlocked = 0.0;      // nearest offset beyond it that did not
    int trials = 0;
};

struct SlipPlan {
    SlipDrive drive;
    int kept = 0;             // code the logic holds, locked at the drive
    int forced = 0;           // code forced one cycle after the window start
    SlipEdge forced_edge;     // the forced code's edge facing the drive
    double beyond = 0.0;      // drive beyond the unlocked bound of that edge, fraction
    std::vector<SlipEdge> kept_edges;  // lower and upper edges of the kept code (never-flag runs)
    int trials = 0;
    double cpu_seconds = 0.0;
};

// One ngspice process on the ILFD, its loads and the checker chain, driven at the preset's swing.
// The kept code is the preset's. The free-running frequencies of the kept code and of a code five
// away give the trim law's step; the forced code is the one whose edge facing the kept code,
// taken 3.5 % from its free running, puts the drive, beyond it, nearest the kept code's
// free-running frequency. Its hold edge is then bracketed 2 % either side of the kept code's
// frequency and halved: each trial locks the kept code at the trial's drive, then switches to the
// forced code with the drive untouched, as the forced run does. The drive placed beyond the
// nearest frequency that did not hold must lock the kept code. Codes above the kept one (lower
// edges) come first.
SlipPlan plan_slip(const Settings& settings, const Preset& preset, double beyond);

// Both locking edges of the preset's kept code, for the never-flag runs.
SlipPlan plan_never_flag(const Settings& settings, const Preset& preset);

struct SlipRun {
    SlipFigures figures;
    double cpu_seconds = 0.0;
};

// One ngspice process: the ILFD, div2_cml, the checker and the bias on transistors, the logic
// Verilated through d_cosim, from the preset start into TRACK with the kept code. The detector's
// decisions come from a bench pulse that alternates every reference cycle, as a locked loop's do,
// since no DCO or divider runs. A non-zero step forces the kept code plus step one cycle after the
// first slip window in TRACK starts (the wrapper's force_step); the run then stops at the flag or
// slip_limit_cycles after the change. With no step it stops two cycles after the first window.
SlipRun run_slip(const Settings& settings, const SlipDrive& drive, int kept, int step, const std::string& name);

}  // namespace tubil
