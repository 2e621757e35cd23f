// ==============================================================================================
// characterise_measure.cpp                      Block figures from measured samples
// ==============================================================================================
#include "characterise_measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace tubil::blocks {

namespace {

bool positive(double value) { return std::isfinite(value) && value > 0.0; }

}  // namespace

// ---------------------------------------------------------------------------------------------
// DCO tank
// ---------------------------------------------------------------------------------------------

double switched_pair_resistance(double swing, double tail_current) {
    if (!positive(swing) || !positive(tail_current)) throw std::runtime_error("swing and tail current must be positive");
    return M_PI * swing / (4.0 * tail_current);
}

double inductance_from_reactance(double reactance, double frequency) {
    if (!positive(reactance) || !positive(frequency)) throw std::runtime_error("coil reactance and frequency must be positive");
    return reactance / (2.0 * M_PI * frequency);
}

// ---------------------------------------------------------------------------------------------
// Detector
// ---------------------------------------------------------------------------------------------

double flip_point(const std::vector<Decision>& trials) {
    double largest_low = -std::numeric_limits<double>::infinity();
    double smallest_high = std::numeric_limits<double>::infinity();
    for (const auto& trial : trials) {
        if (!std::isfinite(trial.input)) throw std::runtime_error("decision trial with an input that is not a number");
        if (trial.high) {
            smallest_high = std::min(smallest_high, trial.input);
        } else {
            largest_low = std::max(largest_low, trial.input);
        }
    }
    if (!std::isfinite(largest_low) || !std::isfinite(smallest_high)) throw std::runtime_error("decision trials saw only one decision");
    if (smallest_high < largest_low) throw std::runtime_error("decided high below an input decided low");
    return 0.5 * (largest_low + smallest_high);
}

DetectorTiming detector_timing(const DecisionTimes& times, double available) {
    if (!positive(times.near_distance) || !(times.far_distance > times.near_distance)) {
        throw std::runtime_error("decision distances must be positive, far above near");
    }
    const double span = std::log(times.far_distance / times.near_distance);
    DetectorTiming timing;
    timing.latency = std::max(times.near_early, times.near_late);
    for (const auto& [near, far] : {std::pair{times.near_early, times.far_early}, std::pair{times.near_late, times.far_late}}) {
        if (!positive(near) || !positive(far)) throw std::runtime_error("decision time not positive");
        if (!(far < near)) throw std::runtime_error("a decision further from the flip point was not faster");
        const double tau = (near - far) / span;
        timing.tau = std::max(timing.tau, tau);
        const double window = times.near_distance * std::exp(-(available - near) / tau);
        timing.window = std::max(timing.window, window);
    }
    return timing;
}

// ---------------------------------------------------------------------------------------------
// Filters, comparators, delays
// ---------------------------------------------------------------------------------------------

double corner_frequency(const std::vector<double>& frequency, const std::vector<double>& gain) {
    if (frequency.size() < 2 || frequency.size() != gain.size()) throw std::runtime_error("gain sweep empty or uneven");
    if (!positive(gain.front())) throw std::runtime_error("gain sweep starts at no gain");
    const double level = gain.front() / std::sqrt(2.0);
    for (std::size_t index = 1; index < frequency.size(); ++index) {
        if (!(frequency[index] > frequency[index - 1]) || !positive(frequency[index - 1])) {
            throw std::runtime_error("gain sweep frequencies not rising");
        }
        if (!std::isfinite(gain[index])) throw std::runtime_error("gain sweep holds a value that is not a number");
        if (gain[index - 1] >= level && gain[index] < level) {
            const double share = (gain[index - 1] - level) / (gain[index - 1] - gain[index]);
            return std::exp(std::log(frequency[index - 1]) + share * std::log(frequency[index] / frequency[index - 1]));
        }
    }
    throw std::runtime_error("gain never falls to 1/sqrt(2) of its first value");
}

double halfway_delay(const std::vector<double>& time, const std::vector<double>& value, double start, double before, double after) {
    if (time.size() != value.size() || time.size() < 2) throw std::runtime_error("waveform empty or uneven");
    if (!(std::fabs(after - before) >= 1e-3)) throw std::runtime_error("step under 1 mV, no delay to time");
    const double level = 0.5 * (before + after);
    const double sign = after > before ? 1.0 : -1.0;
    for (std::size_t index = 1; index < time.size(); ++index) {
        if (time[index] <= start) continue;
        const double previous = sign * (value[index - 1] - level);
        const double now = sign * (value[index] - level);
        if (previous < 0.0 && now >= 0.0) {
            const double at = time[index - 1] + (time[index] - time[index - 1]) * (-previous) / (now - previous);
            return std::max(at, start) - start;
        }
    }
    throw std::runtime_error("signal never crosses halfway after the step");
}

double mean_delay(const std::vector<double>& input_edges, const std::vector<double>& output_edges) {
    double sum = 0.0;
    int count = 0;
    for (double output : output_edges) {
        const auto after = std::upper_bound(input_edges.begin(), input_edges.end(), output);
        if (after == input_edges.begin()) continue;
        sum += output - *(after - 1);
        ++count;
    }
    if (count < 2) throw std::runtime_error("fewer than two output edges after an input edge");
    return sum / count;
}

}  // namespace tubil::blocks
