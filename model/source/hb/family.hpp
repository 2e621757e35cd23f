// ==============================================================================================
// family.hpp                                    Locking range from a family of pair sweeps
// ==============================================================================================
// Beyond the paper: section III writes the pair's current as the product Gamma g(t) f(v), but a
// MOS pair's curve widens with its tail current. Here the current is i(v, u), interpolated
// between pair sweeps taken at several tail-gate offsets u, and the first harmonic of
// i(V cos(phi + theta), A cos(N phi)) takes the place of the bracket of equation (20). For a
// product it equals the paper's sum over every member of S.
#pragma once

#include <utility>
#include <vector>

#include "hb/harmonic_balance.hpp"
#include "hb/locking.hpp"
#include "hb/sweep.hpp"

namespace tubil::hb {

// Pair sweeps (format of fit_pair) at rising tail-gate offsets, V about the quiescent point
struct PairFamily {
    std::vector<double> offsets;
    std::vector<PairFit> members;
    double reach = 0.0;  // V, smallest pair reach of the members

    // A, into the tank, linear between neighbouring offsets
    double tank_current(double voltage, double offset) const;
};

// Throws on fewer than 3 members, offsets that do not rise, or no member at 0 V.
PairFamily fit_pair_family(const std::vector<std::pair<double, Sweep>>& sweeps);

// Free-running swing (V, differential peak) that the quiescent member sustains in Rp
double family_swing(const PairFamily& family, double resistance);

// Extremes over theta of Im / Re of the first harmonic, the counterpart of P/D: the output
// offset is omega0 / (2Q) times it. Same grid and refinement counts as k_term_range. Throws when
// the amplitude lies beyond the offsets or the real part reaches zero.
Extremes family_range(const PairFamily& family, double swing, double amplitude, int ratio);

// Edges in DCO Hz about N f0, at the swing that the tank's Rp sustains
struct FamilyLocking {
    double swing = 0.0;         // V, free-running differential peak
    double free_running = 0.0;  // Hz, N times the output frequency
    double low = 0.0;           // Hz
    double high = 0.0;
};

FamilyLocking family_locking(const Tank& tank, const PairFamily& family, double amplitude, int ratio);

}  // namespace tubil::hb
