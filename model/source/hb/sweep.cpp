// ==============================================================================================
// sweep.cpp                                     Measured ILFD sweeps and their fits
// ==============================================================================================
#include "hb/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace tubil::hb {

namespace {

std::string number(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

// Strict number: the whole word, finite
bool parse_number(const std::string& word, double& value) {
    std::istringstream stream(word);
    stream >> value;
    return !stream.fail() && stream.peek() == std::char_traits<char>::eof() && std::isfinite(value);
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------------------------

Sweep parse_sweep(const std::string& text, const std::string& origin) {
    Sweep sweep;
    sweep.origin = origin;
    std::istringstream lines(text);
    std::string line;
    int line_number = 0;
    while (std::getline(lines, line)) {
        ++line_number;
        const auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#') continue;
        std::istringstream words(line);
        std::vector<std::string> row;
        for (std::string word; words >> word;) row.push_back(word);
        double x = 0.0;
        double y = 0.0;
        if (row.size() != 2 || !parse_number(row[0], x) || !parse_number(row[1], y)) {
            throw std::runtime_error(origin + ":" + std::to_string(line_number) + ": not two finite numbers: " + line);
        }
        if (!sweep.x.empty() && !(x > sweep.x.back())) {
            throw std::runtime_error(origin + ":" + std::to_string(line_number) + ": first column does not rise (" + number(x) +
                                     " after " + number(sweep.x.back()) + ")");
        }
        sweep.x.push_back(x);
        sweep.y.push_back(y);
    }
    if (static_cast<int>(sweep.x.size()) < least_sweep_rows) {
        throw std::runtime_error(origin + ": " + std::to_string(sweep.x.size()) + " rows, at least " +
                                 std::to_string(least_sweep_rows) + " needed");
    }
    return sweep;
}

Sweep read_sweep(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_sweep(text.str(), path);
}

// ---------------------------------------------------------------------------------------------
// Monotone cubic
// ---------------------------------------------------------------------------------------------

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    const std::size_t count = x_.size();
    if (count < 2 || y_.size() != count) throw std::invalid_argument("curve needs at least two points of x and y");
    for (std::size_t i = 1; i < count; ++i) {
        if (!(x_[i] > x_[i - 1])) throw std::invalid_argument("curve x does not rise");
    }
    std::vector<double> secant(count - 1);
    for (std::size_t i = 0; i + 1 < count; ++i) secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
    slope_.assign(count, 0.0);
    slope_.front() = secant.front();
    slope_.back() = secant.back();
    for (std::size_t i = 1; i + 1 < count; ++i) {
        // zero slope at a turn or flat step keeps the curve monotone
        if (secant[i - 1] * secant[i] <= 0.0) continue;
        const double left = x_[i] - x_[i - 1];
        const double right = x_[i + 1] - x_[i];
        // weighted harmonic mean (Fritsch and Butland), within the Fritsch-Carlson bound
        const double weight_left = 2.0 * right + left;
        const double weight_right = right + 2.0 * left;
        slope_[i] = (weight_left + weight_right) / (weight_left / secant[i - 1] + weight_right / secant[i]);
    }
}

double MonotoneCurve::operator()(double at) const {
    if (!(at >= x_.front() && at <= x_.back())) {
        throw std::out_of_range(number(at) + " lies outside the curve's span " + number(x_.front()) + " to " + number(x_.back()));
    }
    auto upper = std::upper_bound(x_.begin(), x_.end(), at);
    std::size_t i = upper == x_.end() ? x_.size() - 2 : static_cast<std::size_t>(upper - x_.begin()) - 1;
    const double width = x_[i + 1] - x_[i];
    const double t = (at - x_[i]) / width;
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[i] + (t3 - 2 * t2 + t) * width * slope_[i] + (-2 * t3 + 3 * t2) * y_[i + 1] +
           (t3 - t2) * width * slope_[i + 1];
}

// ---------------------------------------------------------------------------------------------
// Pair
// ---------------------------------------------------------------------------------------------

double PairFit::tank_current(double voltage) const {
    if (std::fabs(voltage) > reach) {
        throw std::out_of_range(origin + ": pair voltage " + number(voltage) + " V lies beyond the sweep's +-" + number(reach) + " V");
    }
    // odd part, and half the drain difference
    return 0.25 * (curve(voltage) - curve(-voltage));
}

PairFit fit_pair(const Sweep& sweep) {
    if (!(sweep.x.front() < 0.0 && sweep.x.back() > 0.0)) throw std::runtime_error(sweep.origin + ": pair sweep does not span 0 V");
    PairFit fit;
    fit.origin = sweep.origin;
    fit.curve = MonotoneCurve(sweep.x, sweep.y);
    fit.reach = std::min(-sweep.x.front(), sweep.x.back());

    // slope at 0 from the curve's odd part over a thousandth of the reach
    const double small = 1e-3 * fit.reach;
    fit.slope = fit.tank_current(small) / small;
    if (!(fit.slope > 0.0)) throw std::runtime_error(sweep.origin + ": pair current does not rise through 0 V (swapped sign or column?)");
    return fit;
}

// ---------------------------------------------------------------------------------------------
// Tail
// ---------------------------------------------------------------------------------------------

double TailFit::current(double voltage) const {
    if (std::fabs(voltage) > reach) {
        throw std::out_of_range(origin + ": injection " + number(voltage) + " V lies beyond the sweep's +-" + number(reach) + " V");
    }
    return curve(voltage);
}

TailFit fit_tail(const Sweep& sweep) {
    if (!(sweep.x.front() < 0.0 && sweep.x.back() > 0.0)) throw std::runtime_error(sweep.origin + ": tail sweep does not span 0 V");
    for (std::size_t i = 0; i < sweep.y.size(); ++i) {
        if (sweep.y[i] < 0.0) throw std::runtime_error(sweep.origin + ": negative tail current at " + number(sweep.x[i]) + " V");
        if (i > 0 && sweep.y[i] < sweep.y[i - 1]) {
            throw std::runtime_error(sweep.origin + ": tail current falls from " + number(sweep.y[i - 1]) + " to " + number(sweep.y[i]) +
                                     " A at " + number(sweep.x[i]) + " V");
        }
    }
    TailFit fit;
    fit.origin = sweep.origin;
    fit.curve = MonotoneCurve(sweep.x, sweep.y);
    fit.reach = std::min(-sweep.x.front(), sweep.x.back());
    fit.quiescent = fit.curve(0.0);
    if (!(fit.quiescent > 0.0)) throw std::runtime_error(sweep.origin + ": no tail current at 0 V");
    return fit;
}

}  // namespace tubil::hb
