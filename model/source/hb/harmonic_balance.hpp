// ==============================================================================================
// harmonic_balance.hpp                          ILFD locking range by harmonic balance
// ==============================================================================================
// After K. Metaxas et al., "Nonlinear Analysis of Differential LC Oscillators and Injection Locked
// Frequency Dividers", IEEE Open Journal of Circuits and Systems, 2025: section II for the
// normalised model (G, Q) and section III, equations (12) to (29) and Table 1, for the range.
#pragma once

#include <functional>
#include <limits>
#include <string>
#include <vector>

namespace tubil::hb {

// Pair's normalised nonlinearity f(x): odd, f'(0) = 1, defined for |x| <= reach
struct Nonlinearity {
    std::function<double(double)> value;
    double reach = std::numeric_limits<double>::infinity();
};

// Injection g(phase) over one input period; g = 1 without injection
using Injection = std::function<double(double phase)>;

// ---------------------------------------------------------------------------------------------
// Fourier coefficients, paper's convention
// ---------------------------------------------------------------------------------------------
// Equations (12) to (15) write g = a0 + 2 sum an cos(n phi) + 2 sum cn sin(n phi), so the paper's
// an, bn and cn (n >= 1) are half the ordinary harmonic amplitudes; a0 and b0 are the means.
// Every function below takes and returns the paper's coefficients.
struct Series {
    std::vector<double> cosine;  // a0, a1, ... (or b0, b1, ...)
    std::vector<double> sine;    // c0 = 0, c1, ...
};

// Converts ordinary coefficients (mean, then harmonic amplitudes) to the paper's: keeps the mean
// and halves every harmonic. The one place where the two conventions meet.
Series from_ordinary(const std::vector<double>& cosine, const std::vector<double>& sine = {});

// Equation (13): a_n and c_n of g, n = 0 .. highest
Series injection_series(const Injection& injection, int highest);

// Equation (15): b_n(B) of f(B cos phi), n = 0 .. highest
std::vector<double> nonlinearity_series(const Nonlinearity& nonlinearity, double amplitude, int highest);

// ---------------------------------------------------------------------------------------------
// Normalised model
// ---------------------------------------------------------------------------------------------
// Throws unless G < 1 and Q^2 G > 1, the region of section II with one stable limit cycle.
void check_region(double q, double g);

// Free-running amplitude B: the real part of equation (20) without injection (a0 = 1, an = 0)
// gives B = 2 Q^2 G b1(B). Throws outside the region or when B lies beyond f's reach.
double free_running_amplitude(const Nonlinearity& nonlinearity, double q, double g);

// Members of the set S in equation (19) that the first `terms` terms use: every n for even N,
// even n for odd N.
std::vector<int> harmonic_set(int ratio, int terms);

// Equations (22) to (24) for the first `terms` members of S. b must reach index n N + 1.
double numerator(double theta, const Series& injection, const std::vector<double>& b, int ratio, int terms);
double denominator(double theta, const Series& injection, const std::vector<double>& b, int ratio, int terms);

// Extremes of P/D over theta. The output frequency offset is omega0 / (2Q) P/D, equation (21),
// so the output-referred two-sided range of equation (25) is omega0 / Q x span().
struct Extremes {
    double lowest = 0.0;
    double highest = 0.0;
    double span() const { return 0.5 * (highest - lowest); }
};

// Extremes of a function of theta over one period: a grid of 2048 points, then 80
// golden-section steps about the lowest and the highest grid point.
Extremes extremes_over_period(const std::function<double(double)>& function, double period);

// Equation (29), the one-term closed form, for even injection (cn = 0). Throws when the
// injection is not even or C3^2 <= C4^2.
Extremes one_term_range(const Series& injection, const std::vector<double>& b, int ratio);

// Table 1 and equation (25): P/D over theta with k terms, by extremes_over_period over one
// period of theta (2 pi / N). Throws when D(theta) reaches zero, where the weak-injection
// estimate no longer holds.
Extremes k_term_range(const Series& injection, const std::vector<double>& b, int ratio, int terms);

// Both estimates for one injection, normalised: P/D extremes (multiply by omega0 / (2Q))
struct Estimate {
    double amplitude = 0.0;  // free-running B
    Extremes one_term;
    Extremes k_term;
};

Estimate estimate(const Nonlinearity& nonlinearity, const Injection& injection, double q, double g, int ratio, int terms);

}  // namespace tubil::hb
