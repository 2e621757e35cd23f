// ==============================================================================================
// characterise_measure.hpp                      Block figures from measured samples
// ==============================================================================================
#pragma once

#include <utility>
#include <vector>

namespace tubil::blocks {


// ---------------------------------------------------------------------------------------------
// DCO tank
// ---------------------------------------------------------------------------------------------

// Differential tank resistance of a current-limited pair: the tail current switched fully from
// side to side has a fundamental of 4 I / pi, so Rp = pi V / (4 I) for a differential peak V.
double switched_pair_resistance(double swing, double tail_current);

// Effective inductance from the reactance measured at a frequency.
double inductance_from_reactance(double reactance, double frequency);

// ---------------------------------------------------------------------------------------------
// Detector
// ---------------------------------------------------------------------------------------------

// One trial of a decision against its input: for the detector the lead of the divided edge over
// the reference edge (s) and early; for the comparator the input (V) and its output set.
struct Decision {
    double input = 0.0;
    bool high = false;
};

// Input at which the decision flips: midpoint of the largest input decided low and the smallest
// decided high. Throws when an input decided high lies below one decided low, or when only one
// decision was seen.
double flip_point(const std::vector<Decision>& trials);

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

// Time from start to the first crossing, after start, of the level halfway from before to after.
// Throws when the step is under 1 mV or the signal never crosses.
double halfway_delay(const std::vector<double>& time, const std::vector<double>& value, double start, double before, double after);

// Mean time from each output edge back to the latest input edge before it.
double mean_delay(const std::vector<double>& input_edges, const std::vector<double>& output_edges);

}  // namespace tubil::blocks
