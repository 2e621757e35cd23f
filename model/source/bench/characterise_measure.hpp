// ==============================================================================================
// characterise_measure.hpp                      Block figures from measured samples
// ==============================================================================================
#pragma once

#include <optional>
#include <utility>
#include <vector>

#include "model/tables.hpp"

namespace tubil::blocks {

using tubil::IlfdPoint;

// ---------------------------------------------------------------------------------------------
// DCO tank
// ---------------------------------------------------------------------------------------------

// Differential tank resistance of a current-limited pair: the tail current switched fully from
// side to side has a fundamental of 4 I / pi, so Rp = pi V / (4 I) for a differential peak V.
double switched_pair_resistance(double swing, double tail_current);

// Effective inductance from the reactance measured at a frequency.
double inductance_from_reactance(double reactance, double frequency);

struct LeesonInputs {
    double frequency = 0.0;     // Hz, carrier
    double offset = 1e6;        // Hz
    double tank_q = 0.0;
    double resistance = 0.0;    // Ohm, differential tank resistance
    double swing = 0.0;         // V, differential peak
    double noise_factor = 2.0;  // tank and pair noise together, first estimate
    double temperature = 27.0;  // C
};

// Leeson's form without its flicker term: 10 log10(2 F k T / P (f0 / (2 Q df))^2), with the
// carrier power P = V^2 / (2 Rp). dBc/Hz.
double leeson_phase_noise(const LeesonInputs& inputs);

// Highest frequency at which a noise density is twice its value at the sweep's top, taken as
// the white floor; interpolated in log frequency and density. Throws when the density at the
// bottom is under twice the floor, or the sweep is empty, uneven, unsorted or not positive.
double flicker_corner(const std::vector<double>& frequency, const std::vector<double>& density);

// ---------------------------------------------------------------------------------------------
// Detector
// ---------------------------------------------------------------------------------------------

// One detector trial: lead of the divided edge over the reference edge (s) and the decision
// (true for early).
struct Trial {
    double lead = 0.0;
    bool early = false;
};

// Lead at which the decision flips: midpoint of the largest lead decided late and the smallest
// decided early. Throws when a lead decided early lies below one decided late, or when only one
// decision was seen.
double flip_lead(const std::vector<Trial>& trials);

// Decision times (s, reference edge to the settled output) at a near and a far distance from
// the flip point, on each side.
struct DecisionTimes {
    double near_distance = 1e-12;
    double far_distance = 10e-12;
    double near_early = 0.0;
    double far_early = 0.0;
    double near_late = 0.0;
    double far_late = 0.0;
};

struct DetectorTiming {
    double latency = 0.0;   // slower side at the near distance
    double tau = 0.0;       // s, slower regeneration of the two sides
    double window = 0.0;    // s, distance from the flip point that is not settled in time
};

// The latch settles in t = t0 + tau ln(distance0 / distance), so tau follows from the two
// distances on each side; the window is the distance whose decision takes the whole available
// time. Throws when a far decision is not faster than the near one.
DetectorTiming detector_timing(const DecisionTimes& times, double available);

// ---------------------------------------------------------------------------------------------
// Filters, comparators, delays
// ---------------------------------------------------------------------------------------------

// First frequency at which the gain falls through 1/sqrt(2) of its first value, interpolated in
// log frequency. Throws when it never does or the sweep is empty, uneven or unsorted.
double corner_frequency(const std::vector<double>& frequency, const std::vector<double>& gain);

// Staircase levels applied and the comparator state after each. Trip up is the first level that
// sets the output in the rising part, trip down the first that clears it in the falling part.
struct Staircase {
    std::vector<double> rising;
    std::vector<bool> rising_state;
    std::vector<double> falling;
    std::vector<bool> falling_state;
};

struct Trips {
    double up = 0.0;
    double down = 0.0;
    double hysteresis() const { return up - down; }
    double offset() const { return 0.5 * (up + down); }
};

// Throws when a part never trips or starts in the wrong state.
Trips staircase_trips(const Staircase& staircase);

// Mean time from each output edge back to the latest input edge before it.
double mean_delay(const std::vector<double>& input_edges, const std::vector<double>& output_edges);

// ---------------------------------------------------------------------------------------------
// ILFD locking edges
// ---------------------------------------------------------------------------------------------

// Search of one locking edge, outward from the centre in relative steps: coarse steps to the
// first unlocked probe, then halvings of the bracket. The edge is the last locked offset, a
// lower bound within the last bracket.
class EdgeSearch {
public:
    EdgeSearch(double first, double step, int coarse_limit, int halvings);

    std::optional<double> next() const;  // relative offset to probe, none when done
    void record(bool locked);
    double edge() const;                 // throws when even the first probe did not lock
    int probes() const { return probes_; }

private:
    double first_;
    double step_;
    int coarse_limit_;
    int halvings_;
    double locked_ = -1.0;
    double unlocked_ = -1.0;
    int coarse_ = 0;
    int halved_ = 0;
    int probes_ = 0;
    bool done_ = false;
};

// Relative extents measured about twice the free-running output of a trim code.
struct MeasuredRange {
    int code = 0;
    double below = 0.0;  // fraction of the centre
    double above = 0.0;
};

// Locking edges of every code from its free-running frequency (Hz of DCO, twice the output) and
// the relative extents measured at one or more codes, interpolated linearly in code and held
// beyond the ends. Throws on no measured code or a free-running frequency that is not positive.
std::vector<IlfdPoint> scaled_ranges(const std::vector<double>& free_running, const std::vector<MeasuredRange>& measured);

}  // namespace tubil::blocks
