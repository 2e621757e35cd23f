// ==============================================================================================
// ilfd_lock.cpp                                 ILFD lock test and locking-edge search
// ==============================================================================================
#include "ilfd_lock.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "deck.hpp"
#include "measure.hpp"
#include "netlist.hpp"

namespace tubil {

// ---------------------------------------------------------------------------------------------
// Lock test
// ---------------------------------------------------------------------------------------------

LockWindow judge_window(const std::vector<double>& edges, double to, double drive_frequency, const LockTest& test) {
    if (!std::isfinite(drive_frequency) || !(drive_frequency > 0.0)) throw std::invalid_argument("drive frequency is not a positive number");
    if (test.cycles < 2) throw std::invalid_argument("a lock window needs two cycles or more");
    for (std::size_t index = 0; index < edges.size(); ++index) {
        if (!std::isfinite(edges[index]) || (index > 0 && !(edges[index] > edges[index - 1]))) {
            throw std::runtime_error("output edges are not finite and rising in time");
        }
    }
    const auto last = std::upper_bound(edges.begin(), edges.end(), to);
    const auto count = std::distance(edges.begin(), last);
    if (count < test.cycles + 1) {
        throw std::runtime_error("lock window needs " + std::to_string(test.cycles + 1) + " output edges, has " + std::to_string(count));
    }
    const double span = *(last - 1) - *(last - 1 - test.cycles);
    LockWindow window;
    window.error = 2.0 * test.cycles / span / drive_frequency - 1.0;
    window.locked = std::fabs(window.error) < test.tolerance;
    return window;
}

LockTrials::LockTrials(SpiceSession& session, const std::string& wave_path, double vdd, double max_step, const LockTest& test)
    : session_(session), run_(session, wave_path, "v(op)-v(on)", max_step), vdd_(vdd), test_(test) {
    session_.command("save v(op) v(on)");
}

void LockTrials::drive(double common, double peak, double frequency) {
    if (!(frequency > 0.0) || !(peak >= 0.0)) throw std::invalid_argument("drive needs a positive frequency and a peak of 0 or more");
    session_.command("alter @vdrive[sin] = [ " + number(common) + " " + number(peak) + " " + number(frequency) + " ]");
    common_ = common;
    frequency_ = frequency;
}

void LockTrials::code(int code) {
    if (code < 0 || code > 15) throw std::invalid_argument("trim code " + std::to_string(code) + " is outside 0 to 15");
    if (code_ >= 0) trim_wait_ = std::max(trim_wait_, trim_settle(code_, code));
    set_code(session_, "t", 4, code, vdd_);
    code_ = code;
}

LockTrial LockTrials::trial(double settle) {
    if (!(frequency_ > 0.0)) throw std::logic_error("lock trial before the drive is set");
    const double output_period = 2.0 / frequency_;
    const double length = (test_.cycles + 2) * output_period;
    const double wait = std::max(settle, trim_wait_);
    trim_wait_ = 0.0;
    LockTrial result;
    for (int window = 0; window < test_.windows; ++window) {
        double from = 0.0;
        double to = 0.0;
        const auto wave = run_.window(window == 0 ? wait : 0.0, length, from, to);
        ++result.windows;
        // this window and the one before it only, since the run's waveform grows
        const auto begin = std::lower_bound(wave.time.begin(), wave.time.end(), from - length);
        const auto offset = std::distance(wave.time.begin(), begin);
        const std::vector<double> time(begin, wave.time.end());
        const std::vector<double> differential(wave.columns.at(0).begin() + offset, wave.columns.at(0).end());
        const double swing = half_swing(time, differential, from, to);
        const auto edges = rising_crossings(time, differential, 0.0, 0.2 * swing);
        if (swing < 0.05 || static_cast<int>(edges.size()) < test_.cycles + 1) {
            // no output, or one far slower than half the drive
            result.error = -1.0;
            return result;
        }
        const auto judged = judge_window(edges, to, frequency_, test_);
        result.error = judged.error;
        if (judged.locked) {
            result.locked = true;
            return result;
        }
        if (std::fabs(judged.error) > test_.clear_miss) return result;
    }
    return result;
}

Oscillation LockTrials::free_running(double settle, double length) {
    session_.command("alter @vdrive[sin] = [ " + number(common_) + " 0 " + number(frequency_ > 0.0 ? frequency_ : 3.2e9) + " ]");
    const double wait = std::max(settle, trim_wait_);
    trim_wait_ = 0.0;
    double from = 0.0;
    double to = 0.0;
    auto result = oscillation(run_.window(wait, length, from, to), from, to);
    result.frequency *= 2.0;
    return result;
}

// ---------------------------------------------------------------------------------------------
// Locking-edge search
// ---------------------------------------------------------------------------------------------

Edge search_edge(const std::function<bool(double)>& locks, double inner, double outer, int halvings, int widenings) {
    if (!std::isfinite(inner) || !std::isfinite(outer) || inner == outer) throw std::invalid_argument("edge search needs two different finite offsets");
    if (halvings < 1 || widenings < 0) throw std::invalid_argument("edge search needs one halving or more");
    const double width = outer - inner;
    Edge edge;
    double low = inner;   // locks
    double high = outer;  // taken not to
    for (int widening = 0;; ++widening) {
        bool bracketed = false;
        for (int count = 0; count < halvings; ++count) {
            const double middle = 0.5 * (low + high);
            ++edge.trials;
            if (locks(middle)) {
                low = middle;
            } else {
                high = middle;
                bracketed = true;
            }
        }
        if (bracketed) break;
        ++edge.trials;
        if (!locks(high)) break;
        if (widening == widenings) throw std::runtime_error("locking edge beyond offset " + number(high * 100.0) + " %");
        low = high;
        high += width;
    }
    edge.locked = low;
    edge.unlocked = high;
    return edge;
}

}  // namespace tubil
