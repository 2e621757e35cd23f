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

constexpr double boltzmann = 1.380649e-23;
constexpr double kelvin_offset = 273.15;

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

double leeson_phase_noise(const LeesonInputs& inputs) {
    if (!positive(inputs.frequency) || !positive(inputs.offset) || !positive(inputs.tank_q) || !positive(inputs.resistance) ||
        !positive(inputs.swing) || !positive(inputs.noise_factor)) {
        throw std::runtime_error("Leeson's form needs positive frequency, offset, Q, resistance, swing and noise factor");
    }
    const double power = inputs.swing * inputs.swing / (2.0 * inputs.resistance);
    const double kelvin = inputs.temperature + kelvin_offset;
    const double ratio = inputs.frequency / (2.0 * inputs.tank_q * inputs.offset);
    return 10.0 * std::log10(2.0 * inputs.noise_factor * boltzmann * kelvin / power * ratio * ratio);
}

double flicker_corner(const std::vector<double>& frequency, const std::vector<double>& density) {
    if (frequency.size() < 2 || frequency.size() != density.size()) throw std::runtime_error("noise sweep empty or uneven");
    for (std::size_t index = 0; index < frequency.size(); ++index) {
        if (!positive(frequency[index]) || !positive(density[index])) throw std::runtime_error("noise sweep value not positive");
        if (index > 0 && !(frequency[index] > frequency[index - 1])) throw std::runtime_error("noise sweep frequencies not rising");
    }
    const double level = 2.0 * density.back();
    if (density.front() < level) throw std::runtime_error("no flicker corner inside the noise sweep");
    for (std::size_t index = frequency.size() - 1; index > 0; --index) {
        if (density[index - 1] >= level && density[index] < level) {
            const double share = std::log(density[index - 1] / level) / std::log(density[index - 1] / density[index]);
            return std::exp(std::log(frequency[index - 1]) + share * std::log(frequency[index] / frequency[index - 1]));
        }
    }
    throw std::runtime_error("no flicker corner inside the noise sweep");
}

// ---------------------------------------------------------------------------------------------
// Detector
// ---------------------------------------------------------------------------------------------

double flip_lead(const std::vector<Trial>& trials) {
    double largest_late = -std::numeric_limits<double>::infinity();
    double smallest_early = std::numeric_limits<double>::infinity();
    for (const auto& trial : trials) {
        if (!std::isfinite(trial.lead)) throw std::runtime_error("detector trial with a lead that is not a number");
        if (trial.early) {
            smallest_early = std::min(smallest_early, trial.lead);
        } else {
            largest_late = std::max(largest_late, trial.lead);
        }
    }
    if (!std::isfinite(largest_late) || !std::isfinite(smallest_early)) throw std::runtime_error("detector trials saw only one decision");
    if (smallest_early < largest_late) throw std::runtime_error("detector decided early below a lead that it decided late");
    return 0.5 * (largest_late + smallest_early);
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

Trips staircase_trips(const Staircase& staircase) {
    if (staircase.rising.size() != staircase.rising_state.size() || staircase.falling.size() != staircase.falling_state.size()) {
        throw std::runtime_error("staircase levels and states differ in length");
    }
    if (staircase.rising.empty() || staircase.falling.empty()) throw std::runtime_error("staircase part empty");
    if (staircase.rising_state.front()) throw std::runtime_error("comparator set at the start of the rising part");
    if (!staircase.falling_state.front()) throw std::runtime_error("comparator clear at the start of the falling part");
    Trips trips;
    bool found = false;
    for (std::size_t index = 0; index < staircase.rising.size() && !found; ++index) {
        if (staircase.rising_state[index]) {
            trips.up = staircase.rising[index];
            found = true;
        }
    }
    if (!found) throw std::runtime_error("comparator never set in the rising part");
    found = false;
    for (std::size_t index = 0; index < staircase.falling.size() && !found; ++index) {
        if (!staircase.falling_state[index]) {
            trips.down = staircase.falling[index];
            found = true;
        }
    }
    if (!found) throw std::runtime_error("comparator never cleared in the falling part");
    return trips;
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

// ---------------------------------------------------------------------------------------------
// ILFD locking edges
// ---------------------------------------------------------------------------------------------

EdgeSearch::EdgeSearch(double first, double step, int coarse_limit, int halvings)
    : first_(first), step_(step), coarse_limit_(coarse_limit), halvings_(halvings) {
    if (!positive(first) || !positive(step) || coarse_limit < 1 || halvings < 0) throw std::invalid_argument("bad edge search");
}

std::optional<double> EdgeSearch::next() const {
    if (done_) return std::nullopt;
    if (unlocked_ < 0.0) return first_ + coarse_ * step_;
    return 0.5 * (std::max(locked_, 0.0) + unlocked_);
}

void EdgeSearch::record(bool locked) {
    const auto offset = next();
    if (!offset) throw std::logic_error("edge search already done");
    ++probes_;
    if (unlocked_ < 0.0) {
        if (locked) {
            locked_ = *offset;
            if (++coarse_ >= coarse_limit_) done_ = true;
        } else {
            unlocked_ = *offset;
            if (halvings_ == 0) done_ = true;
        }
        return;
    }
    if (locked) {
        locked_ = *offset;
    } else {
        unlocked_ = *offset;
    }
    if (++halved_ >= halvings_) done_ = true;
}

double EdgeSearch::edge() const {
    if (locked_ < 0.0) throw std::runtime_error("ILFD did not lock at the first probe of a side");
    return locked_;
}

std::vector<IlfdPoint> scaled_ranges(const std::vector<double>& free_running, const std::vector<MeasuredRange>& measured) {
    if (measured.empty()) throw std::runtime_error("no measured locking range to scale");
    auto sorted = measured;
    std::sort(sorted.begin(), sorted.end(), [](const auto& a, const auto& b) { return a.code < b.code; });
    for (std::size_t index = 1; index < sorted.size(); ++index) {
        if (sorted[index].code == sorted[index - 1].code) throw std::runtime_error("locking range measured twice at one code");
    }
    auto extent = [&](int code, double MeasuredRange::*side) {
        if (code <= sorted.front().code) return sorted.front().*side;
        if (code >= sorted.back().code) return sorted.back().*side;
        for (std::size_t index = 1; index < sorted.size(); ++index) {
            if (code <= sorted[index].code) {
                const auto& low = sorted[index - 1];
                const auto& high = sorted[index];
                const double share = static_cast<double>(code - low.code) / (high.code - low.code);
                return low.*side + share * (high.*side - low.*side);
            }
        }
        return sorted.back().*side;
    };
    std::vector<IlfdPoint> points;
    for (std::size_t code = 0; code < free_running.size(); ++code) {
        if (!positive(free_running[code])) throw std::runtime_error("free-running frequency not positive at code " + std::to_string(code));
        IlfdPoint point;
        point.code = static_cast<int>(code);
        point.free_running = free_running[code];
        point.lock_low = free_running[code] * (1.0 - extent(point.code, &MeasuredRange::below));
        point.lock_high = free_running[code] * (1.0 + extent(point.code, &MeasuredRange::above));
        points.push_back(point);
    }
    return points;
}

}  // namespace tubil::blocks
