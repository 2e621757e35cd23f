// ==============================================================================================
// sweep.hpp                                     Measured ILFD sweeps and their fits
// ==============================================================================================
#pragma once

#include <string>
#include <vector>

namespace tubil::hb {

// Two-column text, whitespace between columns, '#' comments and blank lines allowed. Reading
// throws on a missing file, a garbled, short or non-finite row, fewer than 9 rows, or a first
// column that does not rise strictly, naming the file and line.
struct Sweep {
    std::string origin;
    std::vector<double> x;
    std::vector<double> y;
};

constexpr int least_sweep_rows = 9;

Sweep parse_sweep(const std::string& text, const std::string& origin);
Sweep read_sweep(const std::string& path);

// Shape-preserving piecewise cubic through the points (Fritsch and Carlson): never overshoots
// between points, so a rising stretch of a sweep gives a rising curve. Throws outside the
// points' span.
class MonotoneCurve {
public:
    MonotoneCurve() = default;
    MonotoneCurve(std::vector<double> x, std::vector<double> y);

    double operator()(double at) const;

private:
    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> slope_;
};

// ---------------------------------------------------------------------------------------------
// Cross-coupled pair
// ---------------------------------------------------------------------------------------------
// DC sweep of the pair at its quiescent tail current: x the differential voltage
// v = V(op) - V(on) (V), y the differential drain current I(on) - I(op) (A), drains held at
// their common-mode level. y must rise through x = 0; it may droop at large |x|, where the
// conducting device enters triode.
//
// The current that the pair drives into the differential tank is half the drain difference:
// equal and opposite currents of I(on) - I(op) drawn from the two drains are a floating source of
// (I(on) - I(op)) / 2 across the tank. The fit keeps only the odd part of that current, since the
// paper's f is odd; an offset or even part in the sweep drops out.
struct PairFit {
    std::string origin;
    MonotoneCurve curve;
    double reach = 0.0;  // V, largest |v| at which both v and -v were swept
    double slope = 0.0;  // S, d(tank current)/dv at v = 0, the negative conductance

    double tank_current(double voltage) const;  // A, odd part, into the tank
};

PairFit fit_pair(const Sweep& sweep);

// ---------------------------------------------------------------------------------------------
// Tail
// ---------------------------------------------------------------------------------------------
// DC sweep of the tail: x the injection voltage about its quiescent point (V) at the node where
// the injection amplitude is given, y the tail current (A). The sweep must span 0, and y must be
// positive at 0 and must not fall or go negative.
struct TailFit {
    std::string origin;
    MonotoneCurve curve;
    double reach = 0.0;      // V, largest |v| swept on both sides of 0
    double quiescent = 0.0;  // A, tail current at 0

    double current(double voltage) const;  // A
};

TailFit fit_tail(const Sweep& sweep);

}  // namespace tubil::hb
