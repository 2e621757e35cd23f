// ==============================================================================================
// noise_isf.hpp                                 Impulse sensitivity and phase noise arithmetic
// ==============================================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace tubil {

// One kick's effect on the oscillation, read from the rising crossings around it.
struct KickShift {
    double phase = 0.0;   // rad after the last rising crossing before the kick, in [0, 2 pi)
    double shift = 0.0;   // rad, positive where the crossings after the kick come earlier
    double period = 0.0;  // s, local
};

// Phase shift of every kick: the mean crossing time of `used` crossings before it and of `used`
// crossings starting `skip` crossings after it, each against the local period's straight line.
// A crossing within guard (s) of a kick's start belongs to neither side. Throws where a kick has
// too few undisturbed crossings on either side, or the crossings or kicks do not rise.
std::vector<KickShift> kick_shifts(const std::vector<double>& crossings, const std::vector<double>& kicks, int skip, int used, double guard);

// Start time of a kick at phase (rad, in [0, 2 pi)) after the crossing `cycles` periods past the
// last one, with the local period of the last `used` crossings. Throws on fewer than `used`
// crossings, `used` under 2, crossings that do not rise, cycles under 1 or a phase outside the
// cycle.
double kick_time(const std::vector<double>& crossings, double phase, int cycles, int used);

// Points (s, V) of the voltage staircase behind a coupling capacitor (F) that puts each charge
// (C) in at its time (s), each step a ramp of the given length (s). Throws on unequal lengths,
// times that do not rise or overlap, or a coupling or ramp that is not positive.
std::vector<std::pair<double, double>> kick_staircase(const std::vector<double>& times, const std::vector<double>& charges, double coupling,
                                                      double ramp);

// Value at phase (rad) of a periodic function sampled at the given phases, linear between them.
// Throws on fewer than two samples, unequal lengths or a repeated phase.
double periodic_value(const std::vector<double>& phases, const std::vector<double>& values, double phase);

// Mean and rms over the cycle of a periodic sampled function, on a fine even grid.
struct CycleMoments {
    double mean = 0.0;
    double rms = 0.0;
};
CycleMoments cycle_moments(const std::vector<double>& phases, const std::vector<double>& values);

// Phase noise constants: L(df) = white / df^2 + flicker / df^3, L in 1/Hz (not dB), white in Hz,
// flicker in Hz^2. In DCO cycles, white is the growth of the phase variance a second.
struct FmNoise {
    double white = 0.0;
    double flicker = 0.0;
};

// From the cycle mean of the weighted current density into the tank, (rad/s)^2/Hz: Hajimiri and
// Lee's L = Gamma_rms^2 i^2 / (2 q_max^2 (2 pi df)^2), with Gamma/q_max inside the weight.
double white_from_weighted(double mean_density);

// From the cycle mean of the weighted flicker amplitude (rad/s per root Hz) at frequency:
// L = Gamma_dc^2 i^2(df) / (2 q_max^2 (2 pi df)^2), with i^2 falling as 1/f.
double flicker_from_weighted(double mean_amplitude, double frequency);

// Through the tuning node: L = (K df_v / df)^2 / 2 for a voltage density df_v (V/root Hz), gain
// K (Hz/V); white density, or flicker density measured at frequency.
double white_from_tuning(double gain, double density);
double flicker_from_tuning(double gain, double density, double frequency);

// L(df) in dBc/Hz; throws on a negative constant or offset.
double phase_noise_dbc(const FmNoise& noise, double offset);

// Integrated rms time error (s) of carrier between low and high (Hz), both sidebands.
double integrated_jitter(const FmNoise& noise, double carrier, double low, double high);

}  // namespace tubil
