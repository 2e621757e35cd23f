// ==============================================================================================
// test_ilfd_bench.cpp                           Tests of the ILFD bench's rules and figures
// ==============================================================================================
#include <cmath>

#include "bench/ilfd_bench.hpp"
#include "bench/netlist.hpp"
#include "check.hpp"

using namespace tubil;

namespace {

std::array<bool, 16> passing(int low, int high) {
    std::array<bool, 16> passes{};
    for (int code = low; code <= high; ++code) passes[code] = true;
    return passes;
}

TargetResult result(double target, double below_pct, double above_pct) {
    TargetResult value;
    value.target = target;
    value.kept = 8;
    value.lock_low = target * (1 - below_pct / 100);
    value.lock_high = target * (1 + above_pct / 100);
    value.estimate_low = value.lock_low;
    value.estimate_high = value.lock_high;
    return value;
}

// Band law of a DCO, rising and slightly curved.
double band_law(int band) { return 2.98e9 + 5.8e6 * band + 1.5e4 * band * band; }

}  // namespace

// ---------------------------------------------------------------------------------------------
// Netlist and map
// ---------------------------------------------------------------------------------------------

TEST_CASE("missing cells: only those with no .subckt line") {
    const std::string netlist = "* netlist\n.subckt ilfd a b\nx1 a b c\n.ends ilfd\n.SUBCKT bias vdd\n.ends\n";
    const auto missing = missing_cells(netlist, {"bias", "coil_ilfd", "ilfd", "div2_cml"});
    check::that(missing.size() == 2 && missing[0] == "coil_ilfd" && missing[1] == "div2_cml", "coil_ilfd and div2_cml missing");
    check::that(missing_cells("", {"ilfd"}).size() == 1, "an empty netlist misses every cell");
}

TEST_CASE("band map: the logic's own source") {
    const auto map = parse_band_map(file_text("rtl/tubil_loop.sv"), "rtl/tubil_loop.sv");
    check::that(map[0] == 0 && map[5] == 0 && map[6] == 1, "first step at band 6");
    check::that(map[31] == 6 && map[32] == 7, "code 7 from band 32");
    check::that(map[62] == 13 && map[63] == 14, "last return at band 63");
}

TEST_CASE("band map: garbled source fails") {
    const std::string good =
        "function automatic logic [3:0] ilfd_of_band(input logic [5:0] band);\n"
        "    if      (band < 6'd20) return 4'd3;\n"
        "    else if (band < 6'd40) return 4'd7;\n"
        "    else                   return 4'd12;\n"
        "endfunction\n";
    const auto map = parse_band_map(good, "good");
    check::that(map[19] == 3 && map[20] == 7 && map[40] == 12, "short map read");
    check::throws([] { parse_band_map("module x; endmodule", "none"); }, "no function");
    std::string unordered = good;
    unordered.replace(unordered.find("6'd40"), 5, "6'd10");
    check::throws([&] { parse_band_map(unordered, "unordered"); }, "limits that do not rise");
    std::string wide = good;
    wide.replace(wide.find("4'd12"), 5, "4'd19");
    check::throws([&] { parse_band_map(wide, "wide"); }, "code past 15");
    std::string garbled = good;
    garbled.replace(garbled.find("return 4'd7"), 11, "return seven");
    check::throws([&] { parse_band_map(garbled, "garbled"); }, "unread line");
}

// ---------------------------------------------------------------------------------------------
// Centring
// ---------------------------------------------------------------------------------------------

TEST_CASE("centring: middle of an odd run") {
    const auto result = centre(passing(4, 10), 8);
    check::that(result.kept && *result.kept == 7 && result.low == 4 && result.high == 10, "run 4 to 10 keeps 7");
}

TEST_CASE("centring: an even run keeps the middle code nearer the map's code") {
    const auto upper = centre(passing(4, 9), 8);
    check::that(upper.kept && *upper.kept == 7, "run 4 to 9, map 8 keeps 7");
    const auto lower = centre(passing(4, 9), 5);
    check::that(lower.kept && *lower.kept == 6, "run 4 to 9, map 5 keeps 6");
    const auto at_floor = centre(passing(4, 9), 6);
    check::that(at_floor.kept && *at_floor.kept == 6, "map on the lower middle keeps it");
}

TEST_CASE("centring: an isolated pass beyond a failing code is not counted") {
    auto passes = passing(5, 9);
    passes[12] = true;
    const auto result = centre(passes, 7);
    check::that(result.kept && *result.kept == 7 && result.high == 9, "code 12 left out");
}

TEST_CASE("centring: a failing map code keeps nothing") {
    auto passes = passing(2, 6);
    check::that(!centre(passes, 8).kept, "map 8 fails");
    check::throws([&] { centre(passes, 16); }, "map code past 15");
}

TEST_CASE("trial order: CENTRE's steps, then the untried codes") {
    const auto passes = passing(5, 9);
    const auto order = trial_order([&](int code) { return passes[code]; }, 7);
    const std::vector<int> expected = {7, 8, 9, 10, 6, 5, 4, 3, 2, 1, 0, 11, 12, 13, 14, 15};
    check::that(order == expected, "map, up to the failure, down to the failure, below, above");
    const auto failed = trial_order([](int) { return false; }, 3);
    const std::vector<int> every = {3, 2, 1, 0, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};
    check::that(failed == every, "a failing map code still tries every code once");
}

// ---------------------------------------------------------------------------------------------
// Band choice
// ---------------------------------------------------------------------------------------------

TEST_CASE("nearest band: same as the nearest of every band, in few probes") {
    std::map<int, double> measured;
    int probes = 0;
    const auto law = [&](int band) { ++probes; return band_law(band); };
    for (double target : {3.20e9, 3.12e9, 3.28e9, 3.0e9}) {
        int best = 0;
        for (int band = 1; band < 64; ++band) {
            if (std::fabs(band_law(band) - target) < std::fabs(band_law(best) - target)) best = band;
        }
        check::that(nearest_band(law, target, measured, 8) == best, "nearest band to " + std::to_string(target));
    }
    check::that(probes <= 14, "shared probes: " + std::to_string(probes));
}

TEST_CASE("nearest band: a tie keeps the lower band; the ends hold outside the range") {
    std::map<int, double> measured;
    const auto law = [](int band) { return 3.0e9 + 6e6 * band; };
    check::that(nearest_band(law, 3.0e9 + 6e6 * 20.5, measured, 8) == 20, "tie between 20 and 21");
    check::that(nearest_band(law, 2.5e9, measured, 8) == 0, "below band 0");
    check::that(nearest_band(law, 3.9e9, measured, 8) == 63, "above band 63");
}

TEST_CASE("nearest band: a falling law or no frequency fails") {
    std::map<int, double> falling;
    check::throws([&] { nearest_band([](int band) { return 3.4e9 - 6e6 * band; }, 3.2e9, falling, 8); }, "falling law");
    std::map<int, double> empty;
    check::throws([&] { nearest_band([](int) { return NAN; }, 3.2e9, empty, 8); }, "no frequency");
    std::map<int, double> none;
    check::throws([&] { nearest_band([](int band) { return band_law(band); }, NAN, none, 8); }, "target not a number");
}

// ---------------------------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------------------------

TEST_CASE("least side: the smallest side, in both orders") {
    const auto first = result(3.12e9, 3.1, 4.0);
    const auto second = result(3.20e9, 3.5, 2.9);
    check::near(least_side_pct({first, second}), 2.9, 1e-9, "upper side of the second");
    check::near(least_side_pct({second, first}), 2.9, 1e-9, "swapped order");
    check::near(side_below_pct(first), 3.1, 1e-9, "lower side");
    check::near(side_above_pct(first), 4.0, 1e-9, "upper side");
}

TEST_CASE("least side: a target without a kept code gives 0; garbled results fail") {
    auto missed = result(3.28e9, 3.0, 3.0);
    missed.kept.reset();
    check::near(least_side_pct({result(3.12e9, 3.1, 4.0), missed}), 0.0, 0.0, "no kept code");
    auto wrong = result(3.12e9, 3.1, 4.0);
    wrong.lock_low = 3.13e9;
    check::throws([&] { least_side_pct({wrong}); }, "lower edge above the target");
    check::throws([] { least_side_pct({}); }, "no targets");
}

TEST_CASE("estimate error: worst relative range error, in both orders") {
    auto wide = result(3.12e9, 3.0, 3.0);  // 6 % range
    wide.estimate_low = 3.12e9 * (1 - 0.036);
    wide.estimate_high = 3.12e9 * (1 + 0.036);  // 7.2 %: 20 % wide
    auto narrow = result(3.20e9, 2.5, 2.5);     // 5 %
    narrow.estimate_low = 3.20e9 * (1 - 0.0225);
    narrow.estimate_high = 3.20e9 * (1 + 0.0225);  // 4.5 %: 10 % narrow
    check::near(*worst_estimate_error_pct({wide, narrow}), 20.0, 1e-6, "wide estimate is the worst");
    check::near(*worst_estimate_error_pct({narrow, wide}), 20.0, 1e-6, "swapped order");
    check::near(*worst_estimate_error_pct({narrow}), 10.0, 1e-6, "a narrow estimate is a positive error");
}

TEST_CASE("estimate error: nothing to compare, or a range that is not positive") {
    auto missed = result(3.12e9, 3.0, 3.0);
    missed.kept.reset();
    check::that(!worst_estimate_error_pct({missed}), "no kept code, no figure");
    auto empty = result(3.12e9, 0.0, 0.0);
    check::throws([&] { worst_estimate_error_pct({empty}); }, "zero transient range");
}

// ---------------------------------------------------------------------------------------------
// Finger merging
// ---------------------------------------------------------------------------------------------

TEST_CASE("spice numbers with scale suffixes") {
    check::near(spice_number("4.68466k"), 4684.66, 1e-9, "k");
    check::near(spice_number("2.5meg"), 2.5e6, 1e-6, "meg");
    check::near(spice_number("9.77"), 9.77, 1e-12, "plain");
    check::near(spice_number("3u"), 3e-6, 1e-18, "u");
    check::throws([] { spice_number("abc"); }, "letters");
    check::throws([] { spice_number("1.5x"); }, "unknown suffix");
}

TEST_CASE("merge fingers: parallel copies become one device, others stay") {
    const std::string netlist =
        "* test netlist\n"
        ".subckt ilfd vdd vss op on\n"
        "X1 vss op vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=700 ps=4.5k w=9.77 l=0.5\n"
        "X2 vss op vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0 ps=0 w=9.77 l=0.5\n"
        "X3 vss op vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0 ps=0 w=9.77 l=0.5\n"
        "X4 vss on vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0 ps=0 w=9.77 l=0.5\n"
        "X5 vss op vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0 ps=0 w=9.77 l=1\n"
        "X6 a b vss sky130_fd_pr__res_high_po_0p35 l=21\n"
        "Cw0 op on 1e-16\n"
        ".ends ilfd\n"
        ".subckt other a b\n"
        "X1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
        "X2 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
        ".ends other\n";
    const auto merged = merge_fingers(netlist, "ilfd");
    check::that(merged.devices == 5 && merged.merged == 3, "five fingers to three devices");
    check::that(merged.text.find("X1 vss op vss vss sky130_fd_pr__nfet_01v8 w=29.31 nf=3 l=0.5 ad=4.5 as=700 pd=30 ps=4500") != std::string::npos,
                "three fingers summed");
    check::that(merged.text.find("X4 vss on vss vss sky130_fd_pr__nfet_01v8 w=9.77 nf=1") != std::string::npos, "other gate net kept apart");
    check::that(merged.text.find("X5 vss op vss vss sky130_fd_pr__nfet_01v8 w=9.77 nf=1 l=1") != std::string::npos, "other length kept apart");
    check::that(merged.text.find("X6 a b vss sky130_fd_pr__res_high_po_0p35 l=21") != std::string::npos, "resistor kept");
    check::that(merged.text.find("Cw0 op on 1e-16") != std::string::npos, "capacitor kept");
    check::that(merged.text.find("X2 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.5") != std::string::npos, "other subcircuit untouched");
}

TEST_CASE("merge fingers: a merged netlist merges to itself, whole widths add") {
    const std::string netlist =
        ".subckt ilfd vdd vss op\n"
        "X1 vss op vss vss sky130_fd_pr__nfet_01v8 w=29.31 nf=3 l=0.5\n"
        "X2 vss op vss vss sky130_fd_pr__nfet_01v8 w=9.77 nf=1 l=0.5\n"
        ".ends\n";
    const auto once = merge_fingers(netlist, "ilfd");
    check::that(once.text.find("X1 vss op vss vss sky130_fd_pr__nfet_01v8 w=39.08 nf=4 l=0.5") != std::string::npos,
                "a device of three fingers and one more finger give 39.08 um in four: " + once.text);
    const auto twice = merge_fingers(once.text, "ilfd");
    check::that(twice.text == once.text, "merging again changes nothing: " + twice.text);
}

TEST_CASE("merge fingers: a multiplier or a garbled value fails") {
    check::throws([] { merge_fingers(".subckt ilfd a\nX1 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2\n.ends\n", "ilfd"); }, "multiplier");
    check::throws([] { merge_fingers(".subckt ilfd a\nX1 a a a a sky130_fd_pr__nfet_01v8 w=wide l=0.5\n.ends\n", "ilfd"); }, "garbled width");
    check::throws([] { merge_fingers(".subckt ilfd a\nX1 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.5\n", "ilfd"); }, "no .ends");
}
