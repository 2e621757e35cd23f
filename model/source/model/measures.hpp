// ==============================================================================================
// measures.hpp                                  Figures taken from the loop model's records
// ==============================================================================================
#pragma once

#include <complex>
#include <vector>

namespace tubil {

// Frequency error (ppm) of the DCO over each window of cycles reference cycles ending at every
// edge from the window on; earlier entries are NaN. Phases in DCO cycles at the edges.
std::vector<double> window_errors_ppm(const std::vector<double>& times, const std::vector<double>& dco_phases,
                                      double reference, long cycles);

// Index of the last edge of the first window within limit whose every later window is within it
// too, with at least after edges following it; -1 if there is none.
long settled_index(const std::vector<double>& errors_ppm, double limit, long after);

// First index from start whose value and the next hold values all lie within tolerance of
// centre; -1 if there is none. NaN is outside.
long held_index(const std::vector<double>& values, long start, double centre, double tolerance, long hold);

// Complex amplitude of a tone at cycles_per_sample in a record with its mean removed.
std::complex<double> tone_phasor(const std::vector<double>& samples, double cycles_per_sample);

// Frequency above which the gain stays below 1/sqrt(2), interpolated on log scales between the
// points around its last fall; NaN where the sweep starts below it or ends above it.
double corner_frequency(const std::vector<double>& frequencies, const std::vector<double>& gains);

// rms of samples between low and high (Hz), from a Hann-windowed spectrum after the mean and
// slope are removed; the count must be a power of two.
double band_rms(const std::vector<double>& samples, double sample_rate, double low, double high);

// One-sided density (unit^2/Hz) of every bin 0 .. count/2, windowed and detrended as band_rms
// takes it, so that the sum over a band's bins times sample_rate / count is band_rms squared.
std::vector<double> one_sided_density(const std::vector<double>& samples, double sample_rate);

// Mean of a density's bins between low and high (Hz); NaN where no bin lies there.
double band_mean(const std::vector<double>& density, double sample_rate, double low, double high);

// DCO frequency (Hz) of a monitor count: eighths of a divided cycle over 4096 reference cycles.
double monitor_reading(unsigned count, double reference);

// Error (%, a magnitude) of a monitor count against the table frequency (Hz) of the code that was
// counted; throws on a zero count, or a reference or table frequency that is not positive.
double monitor_error_pct(unsigned count, double reference, double table_frequency);

// The larger of two figures, NaN where either is NaN, so that a figure not measured never passes.
double worse_of(double first, double second);

// Largest less smallest; throws on an empty record or a NaN.
double peak_to_peak(const std::vector<double>& values);

}  // namespace tubil
