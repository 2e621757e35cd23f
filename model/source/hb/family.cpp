// ==============================================================================================
// family.cpp                                    Locking range from a family of pair sweeps
// ==============================================================================================
#include "hb/family.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace tubil::hb {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int quadrature_points = 2048;
constexpr int bisection_steps = 100;

// First harmonic phasor of the tank current, relative to the output's phase theta
struct Phasor {
    double real = 0.0;
    double imaginary = 0.0;
};

Phasor first_harmonic(const PairFamily& family, double swing, double amplitude, int ratio, double theta) {
    Phasor phasor;
    for (int point = 0; point < quadrature_points; ++point) {
        const double phase = 2.0 * pi * point / quadrature_points;
        const double current = family.tank_current(swing * std::cos(phase + theta), amplitude * std::cos(ratio * phase));
        phasor.real += current * std::cos(phase + theta);
        phasor.imaginary -= current * std::sin(phase + theta);
    }
    phasor.real *= 2.0 / quadrature_points;
    phasor.imaginary *= 2.0 / quadrature_points;
    return phasor;
}

}  // namespace

double PairFamily::tank_current(double voltage, double offset) const {
    if (!(offset >= offsets.front() && offset <= offsets.back())) {
        throw std::out_of_range("tail-gate offset " + std::to_string(offset) + " V lies outside the family's sweeps");
    }
    const auto upper = std::upper_bound(offsets.begin(), offsets.end(), offset);
    const std::size_t index = upper == offsets.end() ? offsets.size() - 2 : static_cast<std::size_t>(upper - offsets.begin()) - 1;
    const double weight = (offset - offsets[index]) / (offsets[index + 1] - offsets[index]);
    return (1.0 - weight) * members[index].tank_current(voltage) + weight * members[index + 1].tank_current(voltage);
}

PairFamily fit_pair_family(const std::vector<std::pair<double, Sweep>>& sweeps) {
    if (sweeps.size() < 3) throw std::invalid_argument("a pair family needs at least 3 sweeps");
    PairFamily family;
    bool quiescent = false;
    for (const auto& [offset, sweep] : sweeps) {
        if (!std::isfinite(offset)) throw std::invalid_argument(sweep.origin + ": offset is not finite");
        if (!family.offsets.empty() && !(offset > family.offsets.back())) {
            throw std::invalid_argument(sweep.origin + ": tail-gate offsets must rise");
        }
        quiescent = quiescent || offset == 0.0;
        family.offsets.push_back(offset);
        family.members.push_back(fit_pair(sweep));
        family.reach = family.members.size() == 1 ? family.members.back().reach : std::min(family.reach, family.members.back().reach);
    }
    if (!quiescent) throw std::invalid_argument("a pair family needs a sweep at offset 0 V");
    return family;
}

// V = Rp I1(V) with the quiescent member, the real part of (20) without injection
double family_swing(const PairFamily& family, double resistance) {
    if (!std::isfinite(resistance) || !(resistance > 0.0)) throw std::invalid_argument("tank resistance must be positive");
    const auto excess = [&](double swing) { return resistance * first_harmonic(family, swing, 0.0, 2, 0.0).real - swing; };
    double low = 1e-3 * family.reach;
    double high = family.reach;
    if (!(excess(low) > 0.0)) throw std::domain_error("Q^2 G > 1 fails: Rp times the pair's conductance is 1 or less");
    if (excess(high) > 0.0) throw std::out_of_range("free-running swing lies beyond the family's +-" + std::to_string(high) + " V");
    for (int step = 0; step < bisection_steps && high - low > 1e-12 * high; ++step) {
        const double middle = 0.5 * (low + high);
        (excess(middle) > 0.0 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// V (1 + 2jQ dw / w0) = Rp I1, so 2Q dw / w0 = Im I1 / Re I1
Extremes family_range(const PairFamily& family, double swing, double amplitude, int ratio) {
    if (ratio < 2) throw std::invalid_argument("division ratio N must be at least 2");
    if (!(amplitude >= 0.0) || amplitude > std::min(-family.offsets.front(), family.offsets.back())) {
        throw std::out_of_range("injection amplitude " + std::to_string(amplitude) + " V lies beyond the family's offsets");
    }
    if (!(swing > 0.0) || swing > family.reach) throw std::out_of_range("swing lies beyond the family's sweeps");
    const auto ratio_at = [&](double theta) {
        const auto phasor = first_harmonic(family, swing, amplitude, ratio, theta);
        if (!(phasor.real > 0.0)) throw std::domain_error("first harmonic's real part reaches zero: injection too strong");
        return phasor.imaginary / phasor.real;
    };
    return extremes_over_period(ratio_at, 2.0 * pi / ratio);
}

FamilyLocking family_locking(const Tank& tank, const PairFamily& family, double amplitude, int ratio) {
    FamilyLocking locking;
    locking.swing = family_swing(family, tank.resistance);
    const auto extremes = family_range(family, locking.swing, amplitude, ratio);
    const double offset = tank.frequency / (2.0 * tank.q);
    locking.free_running = ratio * tank.frequency;
    locking.low = ratio * (tank.frequency + offset * extremes.lowest);
    locking.high = ratio * (tank.frequency + offset * extremes.highest);
    return locking;
}

}  // namespace tubil::hb
