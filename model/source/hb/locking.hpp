// ==============================================================================================
// locking.hpp                                   ILFD locking range from measured sweeps
// ==============================================================================================
#pragma once

#include "hb/harmonic_balance.hpp"
#include "hb/sweep.hpp"
#include "model/tables.hpp"

namespace tubil::hb {

// Differential tank near its resonance, as a parallel RLC
struct Tank {
    double frequency = 0.0;   // Hz, free-running output frequency, taken as omega0 / 2 pi
    double q = 0.0;           // loaded Q
    double resistance = 0.0;  // ohm, differential parallel resistance, Q omega0 L
};

Tank tank_from_frequency(double frequency, double inductance, double q);
Tank tank_from_capacitance(double inductance, double capacitance, double q);
Tank tank_with_resistance(double frequency, double inductance, double resistance);

// Parallel resistance that sustains a measured free-running swing (V, differential peak):
// Rp = swing / I1, with I1 the pair's first harmonic into the tank at that swing
double resistance_from_swing(const PairFit& pair, double swing);

// Circuit quantities in the paper's normalised model
struct Normalisation {
    double current = 0.0;  // A, Gamma: half the quiescent tail current
    double voltage = 0.0;  // V, V_r: Gamma over the pair's negative conductance, so f'(0) = 1
    double q = 0.0;
    double g = 0.0;        // G = R_series Gamma / V_r
};

Normalisation normalise(const Tank& tank, const PairFit& pair, const TailFit& tail);

// f(x) = i(x V_r) / Gamma, with i the pair's current into the tank
Nonlinearity pair_nonlinearity(const PairFit& pair, const Normalisation& scale);

// g(phase) = I_tail(A cos phase) / I_tail(0), A in volts of the tail sweep
Injection tail_injection(const TailFit& tail, double amplitude);

// Locking range of one trim code at one injection amplitude, in DCO (input) frequency
struct Locking {
    Normalisation scale;
    double swing = 0.0;         // V, free-running differential peak, B V_r
    double free_running = 0.0;  // Hz, N times the output frequency
    double one_low = 0.0;       // Hz, one-term closed form (29)
    double one_high = 0.0;
    double k_low = 0.0;         // Hz, k-term maximum over theta (25)
    double k_high = 0.0;
};

Locking locking_range(const Tank& tank, const PairFit& pair, const TailFit& tail, double amplitude, int ratio, int terms);

// Table row for the loop model from the k-term range
IlfdPoint ilfd_point(int code, const Locking& locking);

}  // namespace tubil::hb
