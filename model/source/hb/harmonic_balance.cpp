// ==============================================================================================
// harmonic_balance.cpp                          ILFD locking range by harmonic balance
// ==============================================================================================
#include "hb/harmonic_balance.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace tubil::hb {

namespace {

constexpr double pi = 3.14159265358979323846;

// Trapezoid rule over one period: exact for harmonics below half the count
constexpr int quadrature_points = 4096;
constexpr int theta_points = 2048;
constexpr int golden_steps = 80;
constexpr int doubling_steps = 64;
constexpr int bisection_steps = 200;

std::string number(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

// Golden-section search for the largest sign x value of function on [left, right]
double golden_extreme(const std::function<double(double)>& function, double left, double right, double sign) {
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    double inner_left = right - ratio * (right - left);
    double inner_right = left + ratio * (right - left);
    double value_left = sign * function(inner_left);
    double value_right = sign * function(inner_right);
    for (int step = 0; step < golden_steps; ++step) {
        if (value_left > value_right) {
            right = inner_right;
            inner_right = inner_left;
            value_right = value_left;
            inner_left = right - ratio * (right - left);
            value_left = sign * function(inner_left);
        } else {
            left = inner_left;
            inner_left = inner_right;
            value_left = value_right;
            inner_right = left + ratio * (right - left);
            value_right = sign * function(inner_right);
        }
    }
    return sign * std::max(value_left, value_right);
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Fourier coefficients
// ---------------------------------------------------------------------------------------------

Series from_ordinary(const std::vector<double>& cosine, const std::vector<double>& sine) {
    if (cosine.empty()) throw std::invalid_argument("no coefficients");
    Series series;
    series.cosine = cosine;
    series.sine.assign(cosine.size(), 0.0);
    if (sine.size() > cosine.size()) throw std::invalid_argument("more sine than cosine coefficients");
    for (std::size_t n = 1; n < cosine.size(); ++n) series.cosine[n] = 0.5 * cosine[n];
    for (std::size_t n = 1; n < sine.size(); ++n) series.sine[n] = 0.5 * sine[n];
    return series;
}

Series injection_series(const Injection& injection, int highest) {
    if (highest < 0 || highest >= quadrature_points / 2) throw std::invalid_argument("harmonic index out of range");
    Series series;
    series.cosine.assign(highest + 1, 0.0);
    series.sine.assign(highest + 1, 0.0);
    for (int point = 0; point < quadrature_points; ++point) {
        const double phase = 2.0 * pi * point / quadrature_points;
        const double value = injection(phase);
        if (!std::isfinite(value)) throw std::runtime_error("injection is not finite at phase " + number(phase));
        for (int n = 0; n <= highest; ++n) {
            series.cosine[n] += value * std::cos(n * phase);
            series.sine[n] += value * std::sin(n * phase);
        }
    }
    for (int n = 0; n <= highest; ++n) {
        series.cosine[n] /= quadrature_points;
        series.sine[n] /= quadrature_points;
    }
    return series;
}

std::vector<double> nonlinearity_series(const Nonlinearity& nonlinearity, double amplitude, int highest) {
    if (highest < 0 || highest >= quadrature_points / 2) throw std::invalid_argument("harmonic index out of range");
    if (!(amplitude >= 0.0) || amplitude > nonlinearity.reach) {
        throw std::out_of_range("amplitude " + number(amplitude) + " beyond the nonlinearity's reach " + number(nonlinearity.reach));
    }
    std::vector<double> b(highest + 1, 0.0);
    for (int point = 0; point < quadrature_points; ++point) {
        const double phase = 2.0 * pi * point / quadrature_points;
        const double value = nonlinearity.value(amplitude * std::cos(phase));
        if (!std::isfinite(value)) throw std::runtime_error("nonlinearity is not finite at " + number(amplitude * std::cos(phase)));
        for (int n = 0; n <= highest; ++n) b[n] += value * std::cos(n * phase);
    }
    for (double& coefficient : b) coefficient /= quadrature_points;
    return b;
}

// ---------------------------------------------------------------------------------------------
// Normalised model
// ---------------------------------------------------------------------------------------------

void check_region(double q, double g) {
    if (!std::isfinite(q) || !std::isfinite(g) || !(q > 0.0) || !(g > 0.0)) {
        throw std::invalid_argument("Q and G must be positive and finite (Q " + number(q) + ", G " + number(g) + ")");
    }
    if (g >= 1.0) throw std::domain_error("G < 1 fails (G = " + number(g) + "): the origin is a saddle, section II");
    if (q * q * g <= 1.0) {
        throw std::domain_error("Q^2 G > 1 fails (Q^2 G = " + number(q * q * g) + "): no oscillation, section II");
    }
}

double free_running_amplitude(const Nonlinearity& nonlinearity, double q, double g) {
    check_region(q, g);
    const double gain = 2.0 * q * q * g;
    const auto excess = [&](double amplitude) { return gain * nonlinearity_series(nonlinearity, amplitude, 1)[1] - amplitude; };

    // bracket: small B grows (slope Q^2 G > 1), large B must shrink
    double low = 1e-6;
    if (low > nonlinearity.reach) throw std::out_of_range("nonlinearity's reach is below 1e-6");
    if (!(excess(low) > 0.0)) throw std::runtime_error("f'(0) is not 1: no growth from small amplitude");
    double high = std::min(1.0, nonlinearity.reach);
    int doublings = 0;
    while (excess(high) > 0.0) {
        if (high >= nonlinearity.reach) {
            throw std::out_of_range("free-running amplitude lies beyond the nonlinearity's reach " + number(nonlinearity.reach));
        }
        if (++doublings > doubling_steps) throw std::runtime_error("f does not compress: no free-running amplitude");
        low = high;
        high = std::min(2.0 * high, nonlinearity.reach);
    }
    for (int step = 0; step < bisection_steps && high - low > 1e-13 * high; ++step) {
        const double middle = 0.5 * (low + high);
        (excess(middle) > 0.0 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

std::vector<int> harmonic_set(int ratio, int terms) {
    if (ratio < 2) throw std::invalid_argument("division ratio N must be at least 2");
    if (terms < 1) throw std::invalid_argument("at least one term");
    std::vector<int> set;
    for (int member = 1; static_cast<int>(set.size()) < terms; ++member) {
        if (ratio % 2 == 0 || member % 2 == 0) set.push_back(member);
    }
    return set;
}

namespace {

void check_lengths(const Series& injection, const std::vector<double>& b, int ratio, int terms) {
    const int last = harmonic_set(ratio, terms).back();
    if (static_cast<int>(injection.cosine.size()) <= last || static_cast<int>(injection.sine.size()) <= last) {
        throw std::invalid_argument("injection series stops before a_" + std::to_string(last));
    }
    if (static_cast<int>(b.size()) <= last * ratio + 1) {
        throw std::invalid_argument("nonlinearity series stops before b_" + std::to_string(last * ratio + 1));
    }
}

// Equation (24)
double sum_coefficient(const std::vector<double>& b, int n, int ratio) { return b[n * ratio + 1] + b[n * ratio - 1]; }
double difference_coefficient(const std::vector<double>& b, int n, int ratio) { return b[n * ratio + 1] - b[n * ratio - 1]; }

}  // namespace

// Equation (22)
double numerator(double theta, const Series& injection, const std::vector<double>& b, int ratio, int terms) {
    check_lengths(injection, b, ratio, terms);
    double sum = 0.0;
    for (int n : harmonic_set(ratio, terms)) {
        const double angle = n * ratio * theta;
        sum += difference_coefficient(b, n, ratio) * (injection.cosine[n] * std::sin(angle) + injection.sine[n] * std::cos(angle));
    }
    return sum;
}

// Equation (23)
double denominator(double theta, const Series& injection, const std::vector<double>& b, int ratio, int terms) {
    check_lengths(injection, b, ratio, terms);
    double sum = b[1] * injection.cosine[0];
    for (int n : harmonic_set(ratio, terms)) {
        const double angle = n * ratio * theta;
        sum += sum_coefficient(b, n, ratio) * (injection.cosine[n] * std::cos(angle) - injection.sine[n] * std::sin(angle));
    }
    return sum;
}

// Equations (26) to (29) with cn = 0: the maximum lies at cos(nN theta) = -C4 / C3
Extremes one_term_range(const Series& injection, const std::vector<double>& b, int ratio) {
    check_lengths(injection, b, ratio, 1);
    const int n = harmonic_set(ratio, 1).front();
    const double scale = std::fabs(injection.cosine[0]) + std::fabs(injection.cosine[n]);
    if (std::fabs(injection.sine[n]) > 1e-9 * scale) {
        throw std::domain_error("closed form (29) needs an even injection, but c_" + std::to_string(n) + " = " + number(injection.sine[n]));
    }
    const double c1 = injection.cosine[n] * difference_coefficient(b, n, ratio);
    const double c3 = injection.cosine[0] * b[1];
    const double c4 = injection.cosine[n] * sum_coefficient(b, n, ratio);
    if (!(c3 > 0.0) || !(c3 * c3 > c4 * c4)) {
        throw std::domain_error("closed form (29) needs C3 > |C4| (C3 " + number(c3) + ", C4 " + number(c4) + "): injection too strong");
    }
    const double peak = std::fabs(c1) / std::sqrt(c3 * c3 - c4 * c4);
    return {-peak, peak};
}

Extremes extremes_over_period(const std::function<double(double)>& function, double period) {
    const double step = period / theta_points;
    int lowest_point = 0;
    int highest_point = 0;
    double lowest = 0.0;
    double highest = 0.0;
    for (int point = 0; point < theta_points; ++point) {
        const double value = function(point * step);
        if (point == 0 || value < lowest) {
            lowest = value;
            lowest_point = point;
        }
        if (point == 0 || value > highest) {
            highest = value;
            highest_point = point;
        }
    }
    Extremes extremes;
    extremes.lowest = std::min(lowest, golden_extreme(function, (lowest_point - 1) * step, (lowest_point + 1) * step, -1.0));
    extremes.highest = std::max(highest, golden_extreme(function, (highest_point - 1) * step, (highest_point + 1) * step, 1.0));
    return extremes;
}

Extremes k_term_range(const Series& injection, const std::vector<double>& b, int ratio, int terms) {
    check_lengths(injection, b, ratio, terms);
    const auto ratio_at = [&](double theta) {
        const double d = denominator(theta, injection, b, ratio, terms);
        if (!(d > 0.0)) {
            throw std::domain_error("D(theta) reaches " + number(d) + " at theta " + number(theta) + ": injection too strong for the estimate");
        }
        return numerator(theta, injection, b, ratio, terms) / d;
    };
    // P and D repeat every 2 pi / N in theta
    return extremes_over_period(ratio_at, 2.0 * pi / ratio);
}

Estimate estimate(const Nonlinearity& nonlinearity, const Injection& injection, double q, double g, int ratio, int terms) {
    const int last = harmonic_set(ratio, terms).back();
    Estimate result;
    result.amplitude = free_running_amplitude(nonlinearity, q, g);
    const auto b = nonlinearity_series(nonlinearity, result.amplitude, last * ratio + 1);
    const auto a = injection_series(injection, last);
    result.one_term = one_term_range(a, b, ratio);
    result.k_term = k_term_range(a, b, ratio, terms);
    return result;
}

}  // namespace tubil::hb
