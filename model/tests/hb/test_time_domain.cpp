// ==============================================================================================
// test_time_domain.cpp                          Estimate against a transient of equation (3)
// ==============================================================================================
#include <cmath>
#include <string>

#include "check.hpp"
#include "hb/harmonic_balance.hpp"

using namespace tubil::hb;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int steps_per_cycle = 100;
constexpr int settle_cycles = 1000;
constexpr int window_cycles = 800;

// Equation (3) with I0(t) = Gamma exp(A cos(nu_in tau)), f = tanh, by fourth-order Runge-Kutta in
// tau = omega0 t. Returns the mean output frequency (omega0 = 1) from rising zero crossings of x
// over the window after the settling cycles.
double mean_frequency(double q, double g, double amplitude, double input) {
    const double step = 2.0 * pi / steps_per_cycle;
    const auto slope_x = [&](double tau, double x, double y) {
        return -q * y + q * g * std::exp(amplitude * std::cos(input * tau)) * std::tanh(x);
    };
    const auto slope_y = [&](double x, double y) { return (x - y) / q; };
    double x = 0.5;
    double y = 0.0;
    double tau = 0.0;
    double first = -1.0;
    double last = -1.0;
    int crossings = 0;
    const long total = static_cast<long>(settle_cycles + window_cycles) * steps_per_cycle;
    for (long index = 0; index < total; ++index) {
        const double k1x = slope_x(tau, x, y);
        const double k1y = slope_y(x, y);
        const double k2x = slope_x(tau + step / 2, x + step / 2 * k1x, y + step / 2 * k1y);
        const double k2y = slope_y(x + step / 2 * k1x, y + step / 2 * k1y);
        const double k3x = slope_x(tau + step / 2, x + step / 2 * k2x, y + step / 2 * k2y);
        const double k3y = slope_y(x + step / 2 * k2x, y + step / 2 * k2y);
        const double k4x = slope_x(tau + step, x + step * k3x, y + step * k3y);
        const double k4y = slope_y(x + step * k3x, y + step * k3y);
        const double next_x = x + step / 6 * (k1x + 2 * k2x + 2 * k3x + k4x);
        const double next_y = y + step / 6 * (k1y + 2 * k2y + 2 * k3y + k4y);
        if (index >= static_cast<long>(settle_cycles) * steps_per_cycle && x < 0.0 && next_x >= 0.0) {
            last = tau + step * (-x) / (next_x - x);
            if (first < 0.0) first = last;
            ++crossings;
        }
        x = next_x;
        y = next_y;
        tau += step;
    }
    if (crossings < 3) throw std::runtime_error("transient did not oscillate");
    return 2.0 * pi * (crossings - 1) / (last - first);
}

// Locked: output at exactly half the input over the window
bool locks(double q, double g, double amplitude, double input) {
    return std::fabs(mean_frequency(q, g, amplitude, input) / (0.5 * input) - 1.0) < 1e-5;
}

}  // namespace

// Section III replaces the coil's series loss by a parallel one, so model (3) runs about 0.6 %
// below omega0 at Q = 10: the edges are placed about its own free-running frequency, as the
// locking range in Hz is placed about the ILFD's measured one. A transient beside both edges
// catches a factor of 2 or a lost 1 / Q; the estimate is not expected to hold tighter than
// about 10 % (the edges move apart unevenly as a0 = I0(A) grows).
TEST_CASE("hb transient: tanh and exp divider locks inside the estimate and slips outside") {
    const double q = 10.0;
    const double g = 0.08;
    const double free_running = mean_frequency(q, g, 0.0, 2.0);
    check::near(free_running, 1.0, 0.01, "free-running frequency near omega0");
    check::that(!locks(q, g, 0.0, 2.0 * free_running * 1.001), "no injection, no lock");
    const Nonlinearity tanh_pair{[](double x) { return std::tanh(x); }};
    for (double amplitude : {0.2, 0.5}) {
        const auto result = estimate(tanh_pair, [amplitude](double phase) { return std::exp(amplitude * std::cos(phase)); }, q, g, 2, 2);
        const std::string at = " at A " + std::to_string(amplitude);
        // output offset omega0 / (2Q) P/D, equation (21)
        const double high = result.k_term.highest / (2.0 * q);
        const double low = result.k_term.lowest / (2.0 * q);
        check::that(locks(q, g, amplitude, 2.0 * free_running * (1.0 + 0.85 * high)), "locks at 0.85 of the high edge" + at);
        check::that(locks(q, g, amplitude, 2.0 * free_running * (1.0 + 0.85 * low)), "locks at 0.85 of the low edge" + at);
        check::that(!locks(q, g, amplitude, 2.0 * free_running * (1.0 + 1.2 * high)), "slips at 1.2 of the high edge" + at);
        check::that(!locks(q, g, amplitude, 2.0 * free_running * (1.0 + 1.2 * low)), "slips at 1.2 of the low edge" + at);
    }
}
