// ==============================================================================================
// ilfd_bench.hpp                                ILFD bench: centring, band choice and figures
// ==============================================================================================
#pragma once

#include <array>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace tubil {

// Cells of the list that no .subckt line of a netlist's text defines, in the list's order.
std::vector<std::string> missing_cells(const std::string& netlist, const std::vector<std::string>& cells);

// Parallel MOS fingers of one subcircuit merged into one device each, as the schematic draws
// them: lines "Xname d g s b model key=value ..." with the same four nets, model, w, l and other
// keys become one device with w and the junction areas and perimeters (ad, as, pd, ps) summed
// and nf the count of fingers. Every other line stays as it is. Throws on a finger line with a
// value that is not a number, or one with m or mult, which would multiply it twice.
struct MergedNetlist {
    std::string text;
    int devices = 0;  // MOS lines before
    int merged = 0;   // after
};

MergedNetlist merge_fingers(const std::string& netlist, const std::string& subckt);

// A SPICE number with an optional scale suffix (f p n u m k meg g t), or throws.
double spice_number(const std::string& text);

// ---------------------------------------------------------------------------------------------
// The logic's rules
// ---------------------------------------------------------------------------------------------

// Band to ILFD code map of the logic, read from ilfd_of_band in the loop package's source: one
// "if (band < 6'dN) return 4'dM" line a step and a final "else return 4'dM". Throws on a missing
// function, a garbled or unordered step, or codes outside 0 to 15.
std::array<int, 64> parse_band_map(const std::string& text, const std::string& origin);

// CENTRE's kept code: the middle of the run of passing codes that holds the map's code, found by
// stepping outward from it; an even run keeps the middle code nearer the map's code. None when the
// map's code itself fails.
struct Centring {
    std::optional<int> kept;
    int low = 0;   // run of passing codes
    int high = 0;
};

Centring centre(const std::array<bool, 16>& passes, int map);

// The codes in the order CENTRE tries them (the map's code, upward to the first failure, then
// downward from below the map's code), then every code it leaves untried, nearest first.
std::vector<int> trial_order(const std::function<bool(int)>& passes, int map);

// Band whose frequency lies nearest target, by probes of frequency_at (Hz, rising with the band)
// kept in measured and shared between targets. A tie keeps the lower band, as the logic does.
// Throws after probe_limit new probes without a bracket of neighbouring bands.
int nearest_band(const std::function<double(int)>& frequency_at, double target, std::map<int, double>& measured, int probe_limit);

// ---------------------------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------------------------

// Result at one injected frequency. Edges are drive frequencies (Hz); none without a kept code.
struct TargetResult {
    double target = 0.0;
    std::optional<int> kept;
    double lock_low = 0.0;
    double lock_high = 0.0;
    double estimate_low = 0.0;   // harmonic-balance edges at the kept code
    double estimate_high = 0.0;
};

// Extent of each side from the injected frequency, in % of it; throws on an edge on the wrong side.
double side_below_pct(const TargetResult& result);
double side_above_pct(const TargetResult& result);

// Least side over the results, 0 for a result without a kept code. Throws on an empty list.
double least_side_pct(const std::vector<TargetResult>& results);

// |estimated range - transient range| / transient range x 100, worst over the results that have a
// kept code; none when no result has one. Throws on a range that is not positive.
std::optional<double> worst_estimate_error_pct(const std::vector<TargetResult>& results);

}  // namespace tubil
