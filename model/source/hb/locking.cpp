// ==============================================================================================
// locking.cpp                                   ILFD locking range from measured sweeps
// ==============================================================================================
#include "hb/locking.hpp"

#include <cmath>
#include <stdexcept>

namespace tubil::hb {

namespace {

constexpr double pi = 3.14159265358979323846;

void check_positive(double value, const char* name) {
    if (!std::isfinite(value) || !(value > 0.0)) throw std::invalid_argument(std::string(name) + " must be positive and finite");
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Tank
// ---------------------------------------------------------------------------------------------

Tank tank_from_frequency(double frequency, double inductance, double q) {
    check_positive(frequency, "tank frequency");
    check_positive(inductance, "tank inductance");
    check_positive(q, "tank Q");
    return {frequency, q, q * 2.0 * pi * frequency * inductance};
}

Tank tank_from_capacitance(double inductance, double capacitance, double q) {
    check_positive(inductance, "tank inductance");
    check_positive(capacitance, "tank capacitance");
    return tank_from_frequency(1.0 / (2.0 * pi * std::sqrt(inductance * capacitance)), inductance, q);
}

Tank tank_with_resistance(double frequency, double inductance, double resistance) {
    check_positive(frequency, "tank frequency");
    check_positive(inductance, "tank inductance");
    check_positive(resistance, "tank resistance");
    return {frequency, resistance / (2.0 * pi * frequency * inductance), resistance};
}

double resistance_from_swing(const PairFit& pair, double swing) {
    check_positive(swing, "free-running swing");
    Nonlinearity current;
    current.value = [pair](double voltage) { return pair.tank_current(voltage); };
    current.reach = pair.reach;
    // paper's b1 is half the first harmonic
    const double first_harmonic = 2.0 * nonlinearity_series(current, swing, 1)[1];
    if (!(first_harmonic > 0.0)) throw std::runtime_error("no first harmonic at a swing of " + std::to_string(swing) + " V");
    return swing / first_harmonic;
}

// ---------------------------------------------------------------------------------------------
// Normalisation
// ---------------------------------------------------------------------------------------------
// Section II scales the pair's current i = Gamma f(v / V_r) with f'(0) = 1, and defines
// Q = sqrt(L / C) / R and G = R Gamma / V_r with R the coil's series loss. Section III treats the
// loss as a parallel Rp = Q^2 R, which is how the tank is given here, so
//   V_r = Gamma / gm,  G = Rp gm / Q^2,  Q^2 G = Rp gm,
// where gm is the pair's negative conductance at v = 0: Q^2 G is the small-signal loop gain.
// Gamma itself is a free choice: scaling Gamma and V_r together leaves G, the ratio P/D and so
// the locking range unchanged. Half the quiescent tail current is the current that the pair
// drives into the tank when it switches fully.
Normalisation normalise(const Tank& tank, const PairFit& pair, const TailFit& tail) {
    check_positive(tank.frequency, "tank frequency");
    check_positive(tank.q, "tank Q");
    check_positive(tank.resistance, "tank resistance");
    Normalisation scale;
    scale.current = 0.5 * tail.quiescent;
    scale.voltage = scale.current / pair.slope;
    scale.q = tank.q;
    scale.g = tank.resistance * pair.slope / (tank.q * tank.q);
    return scale;
}

Nonlinearity pair_nonlinearity(const PairFit& pair, const Normalisation& scale) {
    Nonlinearity nonlinearity;
    nonlinearity.value = [pair, scale](double x) { return pair.tank_current(x * scale.voltage) / scale.current; };
    nonlinearity.reach = pair.reach / scale.voltage;
    return nonlinearity;
}

Injection tail_injection(const TailFit& tail, double amplitude) {
    if (!std::isfinite(amplitude) || amplitude < 0.0) throw std::invalid_argument("injection amplitude must be zero or positive");
    if (amplitude > tail.reach) {
        throw std::out_of_range(tail.origin + ": injection amplitude " + std::to_string(amplitude) + " V lies beyond the sweep's +-" +
                                std::to_string(tail.reach) + " V");
    }
    return [tail, amplitude](double phase) { return tail.current(amplitude * std::cos(phase)) / tail.quiescent; };
}

// ---------------------------------------------------------------------------------------------
// Locking range
// ---------------------------------------------------------------------------------------------

Locking locking_range(const Tank& tank, const PairFit& pair, const TailFit& tail, double amplitude, int ratio, int terms) {
    Locking locking;
    locking.scale = normalise(tank, pair, tail);
    const auto result = estimate(pair_nonlinearity(pair, locking.scale), tail_injection(tail, amplitude), locking.scale.q,
                                 locking.scale.g, ratio, terms);
    locking.swing = result.amplitude * locking.scale.voltage;

    // equation (21): output offset f0 / (2Q) P/D; the DCO runs N times the output
    const double offset = tank.frequency / (2.0 * tank.q);
    locking.free_running = ratio * tank.frequency;
    locking.one_low = ratio * (tank.frequency + offset * result.one_term.lowest);
    locking.one_high = ratio * (tank.frequency + offset * result.one_term.highest);
    locking.k_low = ratio * (tank.frequency + offset * result.k_term.lowest);
    locking.k_high = ratio * (tank.frequency + offset * result.k_term.highest);
    return locking;
}

IlfdPoint ilfd_point(int code, const Locking& locking) {
    IlfdPoint point;
    point.code = code;
    point.free_running = locking.free_running;
    point.lock_low = locking.k_low;
    point.lock_high = locking.k_high;
    return point;
}

}  // namespace tubil::hb
