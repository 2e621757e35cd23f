// ==============================================================================================
// test_measures.cpp                             Tests of the figures taken from model records
// ==============================================================================================
#include <cmath>
#include <cstdint>
#include <vector>

#include "check.hpp"
#include "model/measures.hpp"
#include "model/rows.hpp"

using namespace tubil;

// ---------------------------------------------------------------------------------------------
// Frequency settling
// ---------------------------------------------------------------------------------------------

TEST_CASE("measures: window error of a DCO 7 ppm fast, then 3 ppm slow") {
    std::vector<double> times;
    std::vector<double> phases;
    double phase = 0.0;
    for (int k = 0; k < 600; ++k) {
        times.push_back(k * 10e-9);
        phases.push_back(phase);
        phase += 32.0 * (k < 300 ? 1.0 + 7e-6 : 1.0 - 3e-6);
    }
    const auto errors = window_errors_ppm(times, phases, 100e6, 200);
    check::that(std::isnan(errors[199]), "no full window yet");
    check::near(errors[250], 7.0, 1e-6, "fast window");
    check::near(errors[599], -3.0, 1e-6, "slow window keeps its sign");
    check::near(errors[400], (100 * 7.0 - 100 * 3.0) / 200, 1e-6, "window across the change");
}

TEST_CASE("measures: settling ends at the first window that stays within the limit") {
    const std::vector<double> errors = {NAN, NAN, 30, 12, 8, 11, 9, 5, -4, 2, 1, -3};
    check::that(settled_index(errors, 10.0, 3) == 6, "index after the last excursion");
    check::that(settled_index(errors, 10.0, 6) == -1, "too few windows after it");
    const std::vector<double> ending_out = {5, 4, 3, 12};
    check::that(settled_index(ending_out, 10.0, 0) == -1, "last window out");
    check::that(settled_index({-11, -9, -9}, 10.0, 1) == 1, "a negative error is a magnitude");
}

TEST_CASE("measures: relock hold finds the first run within the band") {
    const std::vector<double> errors = {50, 40, 8, -9, 12, 3, -2, 9, -10, 4, 30};
    check::that(held_index(errors, 0, 0.0, 10.0, 3) == 5, "four values from 5");
    check::that(held_index(errors, 0, 5.0, 10.0, 3) == 4, "centre moves the band");
    check::that(held_index(errors, 0, 0.0, 10.0, 6) == -1, "never held long enough");
    check::that(held_index({NAN, 1, 1, 1}, 0, 0.0, 10.0, 2) == 1, "a missing edge is outside");
}

// ---------------------------------------------------------------------------------------------
// Transfer and corner
// ---------------------------------------------------------------------------------------------

TEST_CASE("measures: tone phasor gives amplitude and phase") {
    std::vector<double> samples;
    const double cycles = 37.0 / 4096.0;
    for (int k = 0; k < 4096; ++k) samples.push_back(0.3 + 2.0 * std::cos(2.0 * M_PI * cycles * k - 0.5));
    const auto phasor = tone_phasor(samples, cycles);
    check::near(std::abs(phasor), 2.0, 1e-9, "amplitude");
    check::near(std::arg(phasor), -0.5, 1e-9, "phase");
}

TEST_CASE("measures: corner of a first-order low pass") {
    const std::vector<double> frequencies = {1e6, 2e6, 3e6, 4e6, 5e6, 6.5e6, 8e6, 10e6};
    std::vector<double> gains;
    for (double frequency : frequencies) gains.push_back(1.0 / std::sqrt(1.0 + std::pow(frequency / 6e6, 2)));
    check::near(corner_frequency(frequencies, gains), 6e6, 0.1e6, "corner");
    check::that(std::isnan(corner_frequency(frequencies, std::vector<double>(8, 1.2))), "never falls");
    check::that(std::isnan(corner_frequency(frequencies, std::vector<double>(8, 0.5))), "starts below");
    check::throws([&] { corner_frequency({2e6, 1e6}, {1.0, 0.5}); }, "falling frequencies");
    check::throws([&] { corner_frequency(frequencies, {1.0}); }, "short gains");
}

TEST_CASE("measures: corner is the last fall below half power") {
    const std::vector<double> frequencies = {1e6, 2e6, 4e6, 8e6};
    const double fall = 4e6 * std::pow(2.0, std::log(1.0 / 0.7071) / std::log(2.0));
    check::near(corner_frequency(frequencies, {1.0, 1.4, 1.0, 0.5}), fall, 1e3, "after a peak");
    check::near(corner_frequency(frequencies, {1.0, 0.6, 1.0, 0.5}), fall, 1e3, "after a dip and a rise");
    check::near(corner_frequency({1e6, 2e6, 4e6}, {1.0, 0.5, 0.3}), 1e6 * std::pow(2.0, std::log(1.0 / 0.7071) / std::log(2.0)), 1e3,
                "a single fall");
}

// ---------------------------------------------------------------------------------------------
// Jitter
// ---------------------------------------------------------------------------------------------

TEST_CASE("measures: band rms of a tone inside and outside the band") {
    std::vector<double> inside;
    std::vector<double> outside;
    const int count = 16384;
    for (int k = 0; k < count; ++k) {
        inside.push_back(1e-12 * std::sin(2.0 * M_PI * 1e6 * k / 100e6) + 1e-15 * k);
        outside.push_back(1e-12 * std::sin(2.0 * M_PI * 49.9e6 * k / 100e6));
    }
    check::near(band_rms(inside, 100e6, 10e3, 50e6), 1e-12 / std::sqrt(2.0), 0.01e-12, "1 MHz tone, slope removed");
    check::that(band_rms(outside, 100e6, 10e3, 20e6) < 0.01e-12, "49.9 MHz tone outside 20 MHz");
    check::throws([&] { band_rms(std::vector<double>(1000, 0.0), 100e6, 10e3, 50e6); }, "not a power of two");
    inside[10] = NAN;
    check::throws([&] { band_rms(inside, 100e6, 10e3, 50e6); }, "missing sample");
}

TEST_CASE("measures: peak to peak and its failures") {
    check::near(peak_to_peak({1.0, -2.5, 0.5, 3.0}), 5.5, 1e-12, "span");
    check::throws([] { peak_to_peak({}); }, "empty");
    check::throws([] { peak_to_peak({1.0, NAN}); }, "missing");
}

// ---------------------------------------------------------------------------------------------
// Worst case
// ---------------------------------------------------------------------------------------------

TEST_CASE("rows: the worst case is the largest in either order") {
    Worst rising;
    rising.offer(2.0, 97.5e6);
    rising.offer(5.0, 102.5e6);
    Worst falling;
    falling.offer(5.0, 102.5e6);
    falling.offer(2.0, 97.5e6);
    for (const auto& worst : {rising, falling}) {
        check::that(worst.found, "found");
        check::near(worst.value, 5.0, 0.0, "value");
        check::near(worst.reference, 102.5e6, 0.0, "its reference");
    }
    Worst none;
    check::that(!none.found, "nothing offered");
}

TEST_CASE("measures: monitor error against the table, its sign and its failures") {
    // 16 eighths in 32768 is 0.0488 %, fast or slow
    check::near(monitor_error_pct(32768, 100e6, 3.2e9), 0.0, 1e-12, "exact count");
    check::near(monitor_error_pct(32784, 100e6, 3.2e9), 100.0 * 16.0 / 32768.0, 1e-9, "16 eighths fast");
    check::near(monitor_error_pct(32752, 100e6, 3.2e9), 100.0 * 16.0 / 32768.0, 1e-9, "16 eighths slow, a magnitude");
    check::near(monitor_error_pct(30458, 100e6, 2.974396e9), 100.0 * (30458.0 * 3200.0 / 32768.0 / 2974.396 - 1.0), 1e-9,
                "a forced code's count");
    check::that(monitor_error_pct(32768, 50e6, 3.2e9) > 49.0, "half the reference is a factor of 2");
    check::throws([] { monitor_error_pct(0, 100e6, 3.2e9); }, "no count");
    check::throws([] { monitor_error_pct(32768, 0.0, 3.2e9); }, "no reference");
    check::throws([] { monitor_error_pct(32768, 100e6, NAN); }, "missing table frequency");
    check::throws([] { monitor_error_pct(32768, 100e6, -3.2e9); }, "negative table frequency");
}

TEST_CASE("measures: the worse of two figures in either order, NaN where one is missing") {
    check::near(worse_of(0.002, 0.0003), 0.002, 0.0, "first worse");
    check::near(worse_of(0.0003, 0.002), 0.002, 0.0, "second worse");
    check::that(std::isnan(worse_of(NAN, 0.002)), "first missing");
    check::that(std::isnan(worse_of(0.002, NAN)), "second missing");
}

TEST_CASE("measures: monitor count of a locked loop reads 32 times the reference") {
    // 4096 cycles x 8 eighths: 32768 at lock
    check::near(monitor_reading(32768, 100e6), 3.2e9, 1.0, "locked at 100 MHz");
    check::near(monitor_reading(32784, 97.5e6), 3.12e9 * 32784.0 / 32768.0, 1.0, "16 eighths fast at 97.5 MHz");
}

// ---------------------------------------------------------------------------------------------
// Densities
// ---------------------------------------------------------------------------------------------

TEST_CASE("one-sided density of white samples is flat at 2 sigma^2 / rate and adds up to band_rms") {
    std::vector<double> samples(65536);
    std::uint64_t state = 12345;
    for (auto& sample : samples) {
        // sum of 12 uniforms, unit variance; 1 ps rms
        double sum = -6.0;
        for (int k = 0; k < 12; ++k) {
            state = state * 6364136223846793005ull + 1442695040888963407ull;
            sum += static_cast<double>(state >> 11) / 9007199254740992.0;
        }
        sample = 1e-12 * sum;
    }
    const double rate = 200e6;
    const auto density = one_sided_density(samples, rate);
    check::that(density.size() == 32769, "bins 0 to count / 2");
    check::near(band_mean(density, rate, 1e6, 90e6) / (2.0 * 1e-24 / rate), 1.0, 0.05, "flat level");
    double power = 0.0;
    for (std::size_t k = 1; k < density.size(); ++k) {
        const double frequency = k * rate / 65536.0;
        if (frequency >= 10e3 && frequency <= 50e6) power += density[k] * rate / 65536.0;
    }
    check::near(std::sqrt(power) / band_rms(samples, rate, 10e3, 50e6), 1.0, 1e-9, "same as band_rms");
    check::near(band_rms(samples, rate, 10e3, 50e6), 1e-12 * std::sqrt(0.5 - 10e3 / 100e6), 0.03e-12, "half the band of 100 MHz");
    check::that(std::isnan(band_mean(density, rate, 1.0, 2.0)), "no bin in a 1 Hz band");
    samples[7] = NAN;
    check::throws([&] { one_sided_density(samples, rate); }, "missing sample");
}
