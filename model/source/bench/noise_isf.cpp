// ==============================================================================================
// noise_isf.cpp                                 Impulse sensitivity and phase noise arithmetic
// ==============================================================================================
#include "noise_isf.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <stdexcept>

namespace tubil {

namespace {

constexpr double two_pi = 2.0 * M_PI;
constexpr int moment_points = 3600;

}  // namespace

// ---------------------------------------------------------------------------------------------
// Kicks
// ---------------------------------------------------------------------------------------------

std::vector<KickShift> kick_shifts(const std::vector<double>& crossings, const std::vector<double>& kicks, int skip, int used, double guard) {
    if (skip < 0 || used < 2 || !(guard >= 0.0)) throw std::runtime_error("kick_shifts: skip must be at least 0, used at least 2, guard not negative");
    for (std::size_t index = 1; index < crossings.size(); ++index) {
        if (!(crossings[index] > crossings[index - 1])) throw std::runtime_error("kick_shifts: crossings must rise");
    }
    for (std::size_t index = 1; index < kicks.size(); ++index) {
        if (!(kicks[index] > kicks[index - 1])) throw std::runtime_error("kick_shifts: kicks must rise");
    }

    std::vector<KickShift> shifts;
    const long count = static_cast<long>(crossings.size());
    for (std::size_t kick = 0; kick < kicks.size(); ++kick) {
        // crossings of this kick's gap: after the previous kick's settling, up to the kick
        auto settled = [&](double at) {
            const long after = std::upper_bound(crossings.begin(), crossings.end(), at) - crossings.begin();
            const long clear = std::upper_bound(crossings.begin(), crossings.end(), at + guard) - crossings.begin();
            return std::max(after + skip, clear);
        };
        const long last_before = (std::lower_bound(crossings.begin(), crossings.end(), kicks[kick] - guard) - crossings.begin()) - 1;
        const long earliest = kick > 0 ? settled(kicks[kick - 1]) : 0;
        const long start_after = settled(kicks[kick]);
        const long end_after = start_after + used;  // one past
        const double next_kick = kick + 1 < kicks.size() ? kicks[kick + 1] : INFINITY;
        if (last_before - used + 1 < earliest || end_after > count || crossings[end_after - 1] >= next_kick - guard) {
            throw std::runtime_error("kick_shifts: kick " + std::to_string(kick) + " has too few undisturbed crossings");
        }

        // local period from the steps inside each side
        double period = 0.0;
        for (long index = last_before - used + 2; index <= last_before; ++index) period += crossings[index] - crossings[index - 1];
        for (long index = start_after + 1; index < end_after; ++index) period += crossings[index] - crossings[index - 1];
        period /= 2.0 * (used - 1);

        const double reference = crossings[last_before];
        auto residual = [&](long index) { return crossings[index] - (reference + (index - last_before) * period); };
        double before = 0.0;
        double after = 0.0;
        for (long offset = 0; offset < used; ++offset) {
            before += residual(last_before - offset) / used;
            after += residual(start_after + offset) / used;
        }
        KickShift result;
        result.period = period;
        result.shift = -two_pi * (after - before) / period;
        result.phase = std::fmod(two_pi * (kicks[kick] - reference) / period, two_pi);
        shifts.push_back(result);
    }
    return shifts;
}

double kick_time(const std::vector<double>& crossings, double phase, int cycles, int used) {
    if (used < 2 || static_cast<int>(crossings.size()) < used) throw std::runtime_error("kick_time: too few crossings for the local period");
    if (!(phase >= 0.0 && phase < two_pi)) throw std::runtime_error("kick_time: phase outside the cycle");
    if (cycles < 1) throw std::runtime_error("kick_time: the kick must come after the last crossing");
    const std::size_t last = crossings.size() - 1;
    const std::size_t first = crossings.size() - static_cast<std::size_t>(used);
    for (std::size_t index = first + 1; index <= last; ++index) {
        if (!(crossings[index] > crossings[index - 1])) throw std::runtime_error("kick_time: crossings must rise");
    }
    const double period = (crossings[last] - crossings[first]) / (used - 1);
    return crossings[last] + period * (cycles + phase / two_pi);
}

std::vector<std::pair<double, double>> kick_staircase(const std::vector<double>& times, const std::vector<double>& charges, double coupling,
                                                      double ramp) {
    if (times.size() != charges.size()) throw std::runtime_error("kick_staircase: one charge a time");
    if (!(coupling > 0.0) || !(ramp > 0.0)) throw std::runtime_error("kick_staircase: coupling and ramp must be positive");
    std::vector<std::pair<double, double>> points;
    double level = 0.0;
    for (std::size_t index = 0; index < times.size(); ++index) {
        if (!std::isfinite(times[index]) || !std::isfinite(charges[index])) throw std::runtime_error("kick_staircase: a value is not a number");
        if (index > 0 && !(times[index] >= times[index - 1] + ramp)) throw std::runtime_error("kick_staircase: kicks must rise and not overlap");
        points.emplace_back(times[index], level);
        level += charges[index] / coupling;
        points.emplace_back(times[index] + ramp, level);
    }
    return points;
}

// ---------------------------------------------------------------------------------------------
// Periodic functions
// ---------------------------------------------------------------------------------------------

double periodic_value(const std::vector<double>& phases, const std::vector<double>& values, double phase) {
    if (phases.size() < 2 || phases.size() != values.size()) throw std::runtime_error("periodic_value: need two or more samples of equal count");
    std::vector<std::size_t> order(phases.size());
    std::iota(order.begin(), order.end(), 0);
    auto wrapped = [](double angle) {
        const double value = std::fmod(angle, two_pi);
        return value < 0.0 ? value + two_pi : value;
    };
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return wrapped(phases[a]) < wrapped(phases[b]); });
    for (std::size_t index = 1; index < order.size(); ++index) {
        if (!(wrapped(phases[order[index]]) > wrapped(phases[order[index - 1]]))) throw std::runtime_error("periodic_value: repeated phase");
    }
    for (double value : values) {
        if (!std::isfinite(value)) throw std::runtime_error("periodic_value: a value is not a number");
    }
    const double at = wrapped(phase);
    // the bracketing pair, wrapping past the last sample to the first
    std::size_t upper = 0;
    while (upper < order.size() && wrapped(phases[order[upper]]) <= at) ++upper;
    const std::size_t low = order[(upper + order.size() - 1) % order.size()];
    const std::size_t high = order[upper % order.size()];
    double phase_low = wrapped(phases[low]);
    double phase_high = wrapped(phases[high]);
    double position = at;
    if (phase_high <= phase_low) {
        phase_high += two_pi;
        if (position < phase_low) position += two_pi;
    }
    return values[low] + (values[high] - values[low]) * (position - phase_low) / (phase_high - phase_low);
}

CycleMoments cycle_moments(const std::vector<double>& phases, const std::vector<double>& values) {
    CycleMoments moments;
    double square = 0.0;
    for (int point = 0; point < moment_points; ++point) {
        const double value = periodic_value(phases, values, two_pi * point / moment_points);
        moments.mean += value / moment_points;
        square += value * value / moment_points;
    }
    moments.rms = std::sqrt(square);
    return moments;
}

// ---------------------------------------------------------------------------------------------
// Phase noise
// ---------------------------------------------------------------------------------------------

double white_from_weighted(double mean_density) {
    if (!(mean_density >= 0.0)) throw std::runtime_error("white_from_weighted: density must not be negative");
    return mean_density / (2.0 * two_pi * two_pi);
}

double flicker_from_weighted(double mean_amplitude, double frequency) {
    if (!std::isfinite(mean_amplitude) || !(frequency > 0.0)) throw std::runtime_error("flicker_from_weighted: bad amplitude or frequency");
    return mean_amplitude * mean_amplitude * frequency / (2.0 * two_pi * two_pi);
}

double white_from_tuning(double gain, double density) {
    if (!std::isfinite(gain) || !(density >= 0.0)) throw std::runtime_error("white_from_tuning: bad gain or density");
    return 0.5 * gain * gain * density * density;
}

double flicker_from_tuning(double gain, double density, double frequency) {
    if (!(frequency > 0.0)) throw std::runtime_error("flicker_from_tuning: frequency must be positive");
    return white_from_tuning(gain, density) * frequency;
}

double phase_noise_dbc(const FmNoise& noise, double offset) {
    if (!(noise.white >= 0.0 && noise.flicker >= 0.0 && offset > 0.0)) throw std::runtime_error("phase_noise_dbc: bad noise or offset");
    return 10.0 * std::log10(noise.white / (offset * offset) + noise.flicker / (offset * offset * offset));
}

double integrated_jitter(const FmNoise& noise, double carrier, double low, double high) {
    if (!(noise.white >= 0.0 && noise.flicker >= 0.0 && carrier > 0.0 && low > 0.0 && high > low)) {
        throw std::runtime_error("integrated_jitter: bad noise or band");
    }
    // integral of 2 L(f) df in rad^2
    const double white = noise.white * (1.0 / low - 1.0 / high);
    const double flicker = 0.5 * noise.flicker * (1.0 / (low * low) - 1.0 / (high * high));
    return std::sqrt(2.0 * (white + flicker)) / (two_pi * carrier);
}

}  // namespace tubil
