// ==============================================================================================
// synthetic.hpp                                 Synthetic clocks for the run tests
// ==============================================================================================
#pragma once

#include <vector>

namespace tubil::synthetic {

constexpr double vdd = 1.8;

// Trapezoid square whose rising edges cross vdd/2 at the given times; pulses before 5 ns (the
// start train) are 0.4 ns wide.
inline double square(double time, const std::vector<double>& rises, double ramp) {
    for (double rise : rises) {
        const double width = rise < 5e-9 ? 0.4e-9 : 5e-9;
        if (time < rise - 0.5 * ramp || time > rise + width + 0.5 * ramp) continue;
        if (time < rise + 0.5 * ramp) return vdd * (time - rise + 0.5 * ramp) / ramp;
        if (time < rise + width - 0.5 * ramp) return vdd;
        return vdd * (1.0 - (time - rise - width + 0.5 * ramp) / ramp);
    }
    return 0.0;
}

}  // namespace tubil::synthetic
