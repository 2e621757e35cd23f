// ==============================================================================================
// table_changes.cpp                             Test tables made from a corner's tables
// ==============================================================================================
#include "logic_bench/table_changes.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace tubil::logic_bench {

namespace {

constexpr long slip_window = 128;          // reference cycles of one checker count
constexpr double slip_threshold = 16.0;    // transitions, the register's reset value

IlfdPoint& point_of(Tables& tables, int code) {
    for (auto& point : tables.ilfd) {
        if (point.code == code) return point;
    }
    throw std::runtime_error("ILFD table has no code " + std::to_string(code));
}

double half_width_toward(const IlfdPoint& point, double dco) {
    return dco >= point.free_running ? point.lock_high - point.free_running : point.free_running - point.lock_low;
}

void set_half_width_toward(IlfdPoint& point, double dco, double half_width) {
    if (dco >= point.free_running) {
        point.lock_high = point.free_running + half_width;
    } else {
        point.lock_low = point.free_running - half_width;
    }
}

}  // namespace

Tables frequencies_scaled(const Tables& tables, double factor) {
    if (!(factor > 0.0)) throw std::runtime_error("frequencies_scaled: factor must be positive");
    Tables scaled = tables;
    for (auto& point : scaled.dco) point.frequency *= factor;
    for (auto& point : scaled.ilfd) {
        point.free_running *= factor;
        point.lock_low *= factor;
        point.lock_high *= factor;
    }
    scaled.origin += ", frequencies scaled for a test";
    return scaled;
}

double expected_transitions(double beat, double reference, long window) {
    // the XOR beats at half the ILFD's beat; the comparator samples it once a reference cycle
    const double xor_beat = 0.5 * beat;
    const double alias = std::fabs(xor_beat - reference * std::round(xor_beat / reference));
    return 2.0 * alias * static_cast<double>(window) / reference;
}

Tables ilfd_run(const Tables& tables, double dco, double reference, int low, int high, double margin, double beat) {
    if (low < 0 || high > 15 || low > high) throw std::runtime_error("ilfd_run: codes out of range");
    Tables changed = tables;
    for (int code = 0; code < 16; ++code) {
        auto& point = point_of(changed, code);
        const double detuning = std::fabs(dco - point.free_running);
        double half_width = half_width_toward(point, dco);
        if (code >= low && code <= high) {
            half_width = std::max(half_width, detuning + margin);
        } else {
            // far codes beat at beat too, away from the alias of a faster natural beat
            half_width = std::sqrt(std::max(0.0, detuning * detuning - beat * beat));
            const double actual = std::sqrt(detuning * detuning - half_width * half_width);
            if (expected_transitions(actual, reference, slip_window) < 2.0 * slip_threshold) {
                throw std::runtime_error("ilfd_run: code " + std::to_string(code) + " would beat at " + std::to_string(actual * 1e-6) +
                                         " MHz, too slow an alias for the checker to fail it");
            }
        }
        set_half_width_toward(point, dco, half_width);
    }
    changed.origin += ", ILFD locking ranges rewritten for a test";
    return changed;
}

Tables ilfd_beating(const Tables& tables, int code, double dco, double beat) {
    Tables changed = tables;
    auto& point = point_of(changed, code);
    const double half_width = half_width_toward(point, dco);
    const double side = point.free_running <= dco ? -1.0 : 1.0;
    point.free_running = dco + side * std::sqrt(beat * beat + half_width * half_width);
    point.lock_low = point.free_running - half_width;
    point.lock_high = point.free_running + half_width;
    changed.origin += ", one ILFD code moved for a test";
    return changed;
}

}  // namespace tubil::logic_bench
