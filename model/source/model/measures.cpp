// ==============================================================================================
// measures.cpp                                  Figures taken from the loop model's records
// ==============================================================================================
#include "model/measures.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace tubil {

namespace {

constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

// in place, radix 2
void transform(std::vector<std::complex<double>>& data) {
    const std::size_t count = data.size();
    for (std::size_t i = 1, j = 0; i < count; ++i) {
        std::size_t bit = count >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= count; length <<= 1) {
        const std::complex<double> turn = std::polar(1.0, -2.0 * M_PI / static_cast<double>(length));
        for (std::size_t start = 0; start < count; start += length) {
            std::complex<double> factor = 1.0;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const auto even = data[start + k];
                const auto odd = data[start + k + length / 2] * factor;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                factor *= turn;
            }
        }
    }
}

}  // namespace

std::vector<double> window_errors_ppm(const std::vector<double>& times, const std::vector<double>& dco_phases,
                                      double reference, long cycles) {
    if (times.size() != dco_phases.size()) throw std::runtime_error("window_errors_ppm: records differ in length");
    if (cycles < 1 || !(reference > 0.0)) throw std::runtime_error("window_errors_ppm: bad window or reference");
    std::vector<double> errors(times.size(), not_a_number);
    for (std::size_t k = cycles; k < times.size(); ++k) {
        const double span = times[k] - times[k - cycles];
        const double frequency = (dco_phases[k] - dco_phases[k - cycles]) / span;
        errors[k] = (frequency / (32.0 * reference) - 1.0) * 1e6;
    }
    return errors;
}

long settled_index(const std::vector<double>& errors_ppm, double limit, long after) {
    const long count = static_cast<long>(errors_ppm.size());
    long first = -1;
    for (long k = count - 1; k >= 0; --k) {
        if (!(std::fabs(errors_ppm[k]) < limit)) break;
        first = k;
    }
    if (first < 0 || count - 1 - first < after) return -1;
    return first;
}

long held_index(const std::vector<double>& values, long start, double centre, double tolerance, long hold) {
    const long count = static_cast<long>(values.size());
    long run = 0;
    for (long k = std::max(start, 0L); k < count; ++k) {
        run = std::fabs(values[k] - centre) <= tolerance ? run + 1 : 0;
        if (run == hold + 1) return k - hold;
    }
    return -1;
}

std::complex<double> tone_phasor(const std::vector<double>& samples, double cycles_per_sample) {
    if (samples.empty()) throw std::runtime_error("tone_phasor: empty record");
    double mean = 0.0;
    for (double value : samples) mean += value;
    mean /= static_cast<double>(samples.size());
    std::complex<double> sum = 0.0;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        if (!std::isfinite(samples[k])) throw std::runtime_error("tone_phasor: a sample is missing");
        sum += (samples[k] - mean) * std::polar(1.0, -2.0 * M_PI * cycles_per_sample * static_cast<double>(k));
    }
    return 2.0 * sum / static_cast<double>(samples.size());
}

double corner_frequency(const std::vector<double>& frequencies, const std::vector<double>& gains) {
    if (frequencies.empty() || frequencies.size() != gains.size()) throw std::runtime_error("corner_frequency: bad sweep");
    for (std::size_t k = 1; k < frequencies.size(); ++k) {
        if (!(frequencies[k] > frequencies[k - 1] && frequencies[k - 1] > 0.0)) {
            throw std::runtime_error("corner_frequency: frequencies must rise");
        }
    }
    const double half_power = 1.0 / std::sqrt(2.0);
    if (!(gains[0] >= half_power) || !(gains.back() < half_power)) return not_a_number;
    std::size_t k = gains.size() - 1;
    while (!(gains[k - 1] >= half_power)) --k;
    const double position = std::log(gains[k - 1] / half_power) / std::log(gains[k - 1] / gains[k]);
    return frequencies[k - 1] * std::pow(frequencies[k] / frequencies[k - 1], position);
}

namespace {

// Hann-windowed transform after the mean and slope are removed; window power in power.
std::vector<std::complex<double>> windowed_transform(const std::vector<double>& samples, double& window_power) {
    const std::size_t count = samples.size();
    if (count < 8 || (count & (count - 1)) != 0) throw std::runtime_error("band_rms: the count must be a power of two");

    // mean and slope
    double mean_index = 0.5 * static_cast<double>(count - 1);
    double mean = 0.0;
    for (double value : samples) {
        if (!std::isfinite(value)) throw std::runtime_error("band_rms: a sample is missing");
        mean += value;
    }
    mean /= static_cast<double>(count);
    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        covariance += (static_cast<double>(k) - mean_index) * (samples[k] - mean);
        variance += (static_cast<double>(k) - mean_index) * (static_cast<double>(k) - mean_index);
    }
    const double slope = covariance / variance;

    std::vector<std::complex<double>> data(count);
    window_power = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double window = 0.5 - 0.5 * std::cos(2.0 * M_PI * static_cast<double>(k) / static_cast<double>(count));
        window_power += window * window;
        data[k] = window * (samples[k] - mean - slope * (static_cast<double>(k) - mean_index));
    }
    transform(data);
    return data;
}

}  // namespace

double band_rms(const std::vector<double>& samples, double sample_rate, double low, double high) {
    if (!(sample_rate > 0.0 && low >= 0.0 && high > low)) throw std::runtime_error("band_rms: bad band");
    const std::size_t count = samples.size();
    double window_power = 0.0;
    const auto data = windowed_transform(samples, window_power);

    double power = 0.0;
    for (std::size_t k = 1; k <= count / 2; ++k) {
        const double frequency = static_cast<double>(k) * sample_rate / static_cast<double>(count);
        if (frequency < low || frequency > high) continue;
        power += (k == count / 2 ? 1.0 : 2.0) * std::norm(data[k]);
    }
    return std::sqrt(power / (static_cast<double>(count) * window_power));
}

std::vector<double> one_sided_density(const std::vector<double>& samples, double sample_rate) {
    if (!(sample_rate > 0.0)) throw std::runtime_error("one_sided_density: bad sample rate");
    const std::size_t count = samples.size();
    double window_power = 0.0;
    const auto data = windowed_transform(samples, window_power);
    std::vector<double> density(count / 2 + 1, 0.0);
    for (std::size_t k = 1; k <= count / 2; ++k) density[k] = (k == count / 2 ? 1.0 : 2.0) * std::norm(data[k]) / (window_power * sample_rate);
    return density;
}

double band_mean(const std::vector<double>& density, double sample_rate, double low, double high) {
    if (density.size() < 2 || !(sample_rate > 0.0 && high > low)) throw std::runtime_error("band_mean: bad density or band");
    const double step = sample_rate / (2.0 * static_cast<double>(density.size() - 1));
    double sum = 0.0;
    int bins = 0;
    for (std::size_t k = 1; k < density.size(); ++k) {
        const double frequency = static_cast<double>(k) * step;
        if (frequency < low || frequency > high) continue;
        sum += density[k];
        ++bins;
    }
    return bins > 0 ? sum / bins : std::numeric_limits<double>::quiet_NaN();
}

double monitor_reading(unsigned count, double reference) { return count * 32.0 * reference / (8.0 * 4096.0); }

double monitor_error_pct(unsigned count, double reference, double table_frequency) {
    if (count == 0) throw std::runtime_error("monitor_error_pct: no count");
    if (!(reference > 0.0) || !(table_frequency > 0.0)) throw std::runtime_error("monitor_error_pct: frequencies must be positive");
    return 100.0 * std::fabs(monitor_reading(count, reference) - table_frequency) / table_frequency;
}

double worse_of(double first, double second) {
    if (std::isnan(first) || std::isnan(second)) return std::numeric_limits<double>::quiet_NaN();
    return std::max(first, second);
}

double peak_to_peak(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("peak_to_peak: empty record");
    for (double value : values) {
        if (!std::isfinite(value)) throw std::runtime_error("peak_to_peak: a value is missing");
    }
    const auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

}  // namespace tubil
