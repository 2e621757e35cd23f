// ==============================================================================================
// test_harmonic_balance.cpp                     Tests of the harmonic-balance estimate
// ==============================================================================================
#include <algorithm>
#include <cmath>
#include <string>

#include "check.hpp"
#include "hb/harmonic_balance.hpp"

using namespace tubil::hb;

namespace {

constexpr double pi = 3.14159265358979323846;

// Specification's case: tanh pair, exp injection, N = 2, Q = 10, G = 0.08
const double case_q = 10.0;
const double case_g = 0.08;

Nonlinearity tanh_pair() { return {[](double x) { return std::tanh(x); }}; }
Injection exp_injection(double amplitude) {
    return [amplitude](double phase) { return std::exp(amplitude * std::cos(phase)); };
}

// Square wave sign(cos phi): ordinary harmonics 4 / (n pi) with alternating sign, odd n only
std::vector<double> square_wave_paper(int highest) {
    std::vector<double> ordinary(highest + 1, 0.0);
    for (int n = 1; n <= highest; n += 2) ordinary[n] = (n % 4 == 1 ? 4.0 : -4.0) / (n * pi);
    return from_ordinary(ordinary).cosine;
}

// Specification's coefficients, stated in the ordinary convention
Series exp_paper(double amplitude, int highest) {
    std::vector<double> ordinary(highest + 1);
    ordinary[0] = std::cyl_bessel_i(0.0, amplitude);
    for (int n = 1; n <= highest; ++n) ordinary[n] = 2.0 * std::cyl_bessel_i(static_cast<double>(n), amplitude);
    return from_ordinary(ordinary);
}

// Table 1's two-term ratio written out, scanned on a fine grid: independent of P, D and S
double table_two_term(const Series& a, const std::vector<double>& b, double sign) {
    const int ratio = 2;
    double best = -1e300;
    for (int point = 0; point < 400000; ++point) {
        const double theta = 2.0 * pi * point / 400000;
        const double d1 = b[3] - b[1];
        const double s1 = b[3] + b[1];
        const double d2 = b[5] - b[3];
        const double s2 = b[5] + b[3];
        const double value = (a.cosine[1] * d1 * std::sin(ratio * theta) + a.cosine[2] * d2 * std::sin(2 * ratio * theta)) /
                             (b[1] * a.cosine[0] + a.cosine[1] * s1 * std::cos(ratio * theta) + a.cosine[2] * s2 * std::cos(2 * ratio * theta));
        best = std::max(best, sign * value);
    }
    return sign * best;
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Coefficients and convention
// ---------------------------------------------------------------------------------------------

TEST_CASE("hb: equation (13) of exp(A cos) gives the paper's an = In(A), half the ordinary") {
    for (double amplitude : {0.1, 0.7, 2.0}) {
        const auto numeric = injection_series(exp_injection(amplitude), 4);
        const auto stated = exp_paper(amplitude, 4);
        for (int n = 0; n <= 4; ++n) {
            check::near(numeric.cosine[n], stated.cosine[n], 1e-12, "a_" + std::to_string(n) + " at A " + std::to_string(amplitude));
            check::near(numeric.sine[n], 0.0, 1e-12, "c_" + std::to_string(n) + " of an even injection");
        }
        check::near(numeric.cosine[1], std::cyl_bessel_i(1.0, amplitude), 1e-12, "a1 is I1(A), not 2 I1(A)");
    }
}

TEST_CASE("hb: equation (13) keeps the sign of a sine injection") {
    const auto series = injection_series([](double phase) { return 1.0 - 0.3 * std::sin(phase) + 0.1 * std::cos(2.0 * phase); }, 3);
    check::near(series.cosine[0], 1.0, 1e-12, "mean");
    check::near(series.sine[1], -0.15, 1e-12, "c1 is half of -0.3");
    check::near(series.cosine[2], 0.05, 1e-12, "a2 is half of 0.1");
    check::near(series.cosine[1], 0.0, 1e-12, "a1");
}

TEST_CASE("hb: equation (15) of a clipped line matches the describing function") {
    // f = x clipped at +-1: ordinary first harmonic (2B / pi)(asin(1/B) + sqrt(1 - 1/B^2) / B)
    const Nonlinearity clip{[](double x) { return std::max(-1.0, std::min(1.0, x)); }};
    for (double amplitude : {1.5, 4.0, 12.0}) {
        const auto b = nonlinearity_series(clip, amplitude, 3);
        const double ordinary =
            2.0 * amplitude / pi * (std::asin(1.0 / amplitude) + std::sqrt(1.0 - 1.0 / (amplitude * amplitude)) / amplitude);
        check::near(b[1], 0.5 * ordinary, 2e-6, "b1 at B " + std::to_string(amplitude));
        check::near(b[0], 0.0, 1e-12, "b0 of an odd f");
        check::near(b[2], 0.0, 1e-12, "b2 of an odd f");
    }
}

// ---------------------------------------------------------------------------------------------
// Region and free-running amplitude
// ---------------------------------------------------------------------------------------------

TEST_CASE("hb: G >= 1 is rejected, naming the condition") {
    for (double g : {1.0, 1.3}) {
        bool named = false;
        try {
            free_running_amplitude(tanh_pair(), case_q, g);
        } catch (const std::exception& error) {
            named = std::string(error.what()).find("G < 1") != std::string::npos;
        }
        check::that(named, "G = " + std::to_string(g) + " rejected as G < 1");
    }
}

TEST_CASE("hb: Q^2 G <= 1 is rejected, naming the condition") {
    for (double g : {0.01, 0.004}) {
        bool named = false;
        try {
            estimate(tanh_pair(), exp_injection(0.1), case_q, g, 2, 2);
        } catch (const std::exception& error) {
            named = std::string(error.what()).find("Q^2 G > 1") != std::string::npos;
        }
        check::that(named, "Q^2 G = " + std::to_string(100 * g) + " rejected as Q^2 G > 1");
    }
    check::throws([] { check_region(-10.0, 0.08); }, "negative Q");
    check::throws([] { check_region(10.0, std::nan("")); }, "G not a number");
}

TEST_CASE("hb: free-running amplitude of a tanh pair at Q^2 G = 8") {
    // large B: f is nearly a square wave, b1 -> 2 / pi, so B -> 2 Q^2 G (2 / pi) = 10.19
    const double amplitude = free_running_amplitude(tanh_pair(), case_q, case_g);
    check::near(amplitude, 32.0 / pi, 0.1, "B near the square-wave value");
    check::near(2.0 * case_q * case_q * case_g * nonlinearity_series(tanh_pair(), amplitude, 1)[1], amplitude, 1e-9,
                "B = 2 Q^2 G b1(B)");
    // cubic f = x - x^3 / 3: ordinary b1 = B - B^3 / 4, so B^2 = 4 (Q^2 G - 1) / Q^2 G
    const Nonlinearity cubic{[](double x) { return x - x * x * x / 3.0; }};
    check::near(free_running_amplitude(cubic, 10.0, 0.02), std::sqrt(4.0 * (2.0 - 1.0) / 2.0), 1e-9, "cubic B at Q^2 G = 2");
    check::near(free_running_amplitude(cubic, 10.0, 0.05), std::sqrt(4.0 * (5.0 - 1.0) / 5.0), 1e-9, "cubic B at Q^2 G = 5");
}

TEST_CASE("hb: amplitude beyond the nonlinearity's reach fails") {
    Nonlinearity short_tanh = tanh_pair();
    short_tanh.reach = 5.0;
    check::throws([&] { free_running_amplitude(short_tanh, case_q, case_g); }, "B of 10 beyond a reach of 5");
}

// ---------------------------------------------------------------------------------------------
// Closed forms with known answers
// ---------------------------------------------------------------------------------------------

TEST_CASE("hb: one-term range of a square-wave pair with linear injection") {
    // a0 = 1, a1 = A / 2, b1 = 2 / pi, b3 = -2 / (3 pi): (29) gives (2A / 3) / sqrt(1 - A^2 / 9)
    const auto b = square_wave_paper(7);
    for (double amplitude : {0.1, 0.6, 1.5}) {
        const auto a = from_ordinary({1.0, amplitude, 0.0, 0.0});
        const double expected = (2.0 * amplitude / 3.0) / std::sqrt(1.0 - amplitude * amplitude / 9.0);
        const auto one = one_term_range(a, b, 2);
        check::near(one.highest, expected, 1e-12, "one-term high edge at A " + std::to_string(amplitude));
        check::near(one.lowest, -expected, 1e-12, "one-term low edge");
        check::near(one.span(), expected, 1e-12, "two-sided range x Q / omega0");
        // a2 = 0: the k-term maximum must find the same value
        const auto k = k_term_range(a, b, 2, 3);
        check::near(k.highest, expected, 1e-9 * expected, "k-term high edge equals the closed form");
        check::near(k.lowest, -expected, 1e-9 * expected, "k-term low edge equals the closed form");
    }
}

TEST_CASE("hb: two-term maximum matches Table 1 written out") {
    const auto b = square_wave_paper(7);
    for (double amplitude : {0.3, 1.2}) {
        const auto a = exp_paper(amplitude, 3);
        const auto k = k_term_range(a, b, 2, 2);
        check::near(k.highest, table_two_term(a, b, 1.0), 1e-9, "highest at A " + std::to_string(amplitude));
        check::near(k.lowest, table_two_term(a, b, -1.0), 1e-9, "lowest at A " + std::to_string(amplitude));
    }
}

TEST_CASE("hb: an odd injection gives unequal edges; the closed form refuses it") {
    const auto b = square_wave_paper(5);
    const auto a = from_ordinary({1.0, 0.4, 0.15}, {0.0, 0.2, 0.0});
    const auto k = k_term_range(a, b, 2, 2);
    check::that(std::fabs(k.highest + k.lowest) > 1e-3, "edges differ in size with a sine term");
    const auto swapped = from_ordinary({1.0, 0.4, 0.15}, {0.0, -0.2, 0.0});
    const auto mirror = k_term_range(swapped, b, 2, 2);
    check::near(mirror.highest, -k.lowest, 1e-9, "sine sign swapped mirrors the edges");
    check::throws([&] { one_term_range(a, b, 2); }, "closed form with c1 != 0");
}

TEST_CASE("hb: divide-by-3 uses the even members of S") {
    check::that(harmonic_set(3, 2) == std::vector<int>({2, 4}), "S for N = 3");
    check::that(harmonic_set(2, 3) == std::vector<int>({1, 2, 3}), "S for N = 2");
    check::throws([] { harmonic_set(1, 1); }, "N = 1");
    // N = 3, one term: n = 2, so a2 with b5 and b7
    const auto b = square_wave_paper(15);
    const auto a = from_ordinary({1.0, 0.0, 0.2, 0.0, 0.0});
    const double d = b[7] - b[5];
    const double s = b[7] + b[5];
    const double expected = std::fabs(0.1 * d) / std::sqrt(b[1] * b[1] - 0.01 * s * s);
    check::near(one_term_range(a, b, 3).highest, expected, 1e-12, "one-term for N = 3");
}

TEST_CASE("hb: short series and strong injection fail") {
    const auto b = square_wave_paper(3);
    check::throws([&] { k_term_range(exp_paper(0.5, 3), b, 2, 2); }, "b5 missing for two terms");
    check::throws([&] { k_term_range(exp_paper(0.5, 1), square_wave_paper(7), 2, 2); }, "a2 missing for two terms");
    // a1 s1 above a0 b1: D(theta) crosses zero
    const auto strong = from_ordinary({1.0, 4.0, 0.0});
    check::throws([&] { one_term_range(strong, square_wave_paper(5), 2); }, "closed form past C3 = |C4|");
    check::throws([&] { k_term_range(strong, square_wave_paper(5), 2, 1); }, "k-term past D = 0");
}

// ---------------------------------------------------------------------------------------------
// Specification's case
// ---------------------------------------------------------------------------------------------

// At small A the two forms differ only through a2 = I2(A) = A^2 / 8 + ..., while a1 = A / 2. At
// the one-term optimum sin(2 N theta) is O(A) and cos(2 N theta) near -1, so the second term
// moves the maximum by a relative O(A^2); its coefficients |s2| and |d2| stay below b1 for a
// compressive f (for a square wave, 2/15 and 8/15 of b1), which bounds the factor well under 1/4.
// A second term that entered at first order in A would break the A^2 scaling checked below.
TEST_CASE("hb: tanh pair with exp injection: one and two terms agree at small A") {
    double previous = 0.0;
    for (double amplitude : {0.025, 0.05, 0.1, 0.2}) {
        const auto result = estimate(tanh_pair(), exp_injection(amplitude), case_q, case_g, 2, 2);
        const double one = result.one_term.span();
        const double two = result.k_term.span();
        const double relative = (two - one) / one;
        check::that(relative >= 0.0, "two terms never below one at A " + std::to_string(amplitude));
        check::that(relative <= amplitude * amplitude / 4.0, "agreement within A^2 / 4 at A " + std::to_string(amplitude));
        if (previous > 0.0) check::near(relative / previous, 4.0, 0.4, "difference scales as A^2");
        previous = relative;
    }
}

TEST_CASE("hb: tanh pair with exp injection: one-term value near the square-wave form") {
    // B = 10.1 makes f nearly a square wave: (29) tends to I1(A) (4/3) / sqrt(I0(A)^2 - (4/9) I1(A)^2)
    for (double amplitude : {0.05, 0.5}) {
        const auto result = estimate(tanh_pair(), exp_injection(amplitude), case_q, case_g, 2, 2);
        const double i0 = std::cyl_bessel_i(0.0, amplitude);
        const double i1 = std::cyl_bessel_i(1.0, amplitude);
        const double square = i1 * (4.0 / 3.0) / std::sqrt(i0 * i0 - (4.0 / 9.0) * i1 * i1);
        check::near(result.one_term.span() / square, 1.0, 0.03, "one-term against the square wave at A " + std::to_string(amplitude));
        check::near(result.one_term.lowest, -result.one_term.highest, 1e-12, "even injection: symmetric edges");
    }
}

TEST_CASE("hb: locking range grows with the injection amplitude") {
    double one_before = 0.0;
    double k_before = 0.0;
    for (double amplitude : {0.05, 0.1, 0.2, 0.5, 1.0, 1.5}) {
        const auto result = estimate(tanh_pair(), exp_injection(amplitude), case_q, case_g, 2, 3);
        check::that(result.one_term.span() > 1.2 * one_before, "one-term grows at A " + std::to_string(amplitude));
        check::that(result.k_term.span() > 1.2 * k_before, "k-term grows at A " + std::to_string(amplitude));
        one_before = result.one_term.span();
        k_before = result.k_term.span();
    }
    const auto none = estimate(tanh_pair(), exp_injection(0.0), case_q, case_g, 2, 2);
    check::near(none.k_term.span(), 0.0, 1e-15, "no injection, no range");
}
