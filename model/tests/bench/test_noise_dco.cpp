// ==============================================================================================
// test_noise_dco.cpp                            Tests of the DCO noise parsing and groups
// ==============================================================================================
#include <cmath>
#include <cstdio>
#include <string>

#include "bench/model_bench.hpp"
#include "bench/noise_dco.hpp"
#include "check.hpp"

using namespace tubil;

namespace {

std::string value(double number) {
    char text[32];
    std::snprintf(text, sizeof text, "%.10e", number);
    return text;
}

// As ngspice prints a one-point noise run's plot, written by hand for a test: a MOS device with
// its parts, a resistor with its parts, and the output spectrum in quadrature.
std::string printed(double spectrum) {
    return "ngspice 10002 -> print all\n"
           "frequency = 1.0000000000e+05\n"
           "inoise_spectrum = 1.0000000000e-03\n"
           "onoise.m.xcore.xm_pair_p.msky130_fd_pr__nfet_01v8_lvt = 3.0000000000e-12\n"
           "onoise.m.xcore.xm_pair_p.msky130_fd_pr__nfet_01v8_lvt.1overf = 2.0000000000e-12\n"
           "onoise.m.xcore.xm_pair_p.msky130_fd_pr__nfet_01v8_lvt.id = 2.2360679775e-12\n"
           "onoise_r.xcoil.r_a = 4.0000000000e-12\n"
           "onoise_r.xcoil.r_a_1overf = 0.0000000000e+00\n"
           "onoise_r.xcoil.r_a_thermal = 4.0000000000e-12\n"
           "onoise_spectrum = " + value(spectrum) + "\n";
}

}  // namespace

TEST_CASE("device noise: totals and 1/f parts of MOS devices and resistors") {
    const auto devices = device_noise(printed(5e-12));
    check::that(devices.size() == 2, "two devices, parts folded in");
    const auto& pair = devices.at("m.xcore.xm_pair_p.msky130_fd_pr__nfet_01v8_lvt");
    check::near(pair.total, 3e-12, 1e-20, "MOS total");
    check::near(pair.flicker, 2e-12, 1e-20, "MOS 1/f part");
    const auto& coil = devices.at("r.xcoil.r_a");
    check::near(coil.total, 4e-12, 1e-20, "resistor total");
    check::near(coil.flicker, 0.0, 1e-20, "resistor has no 1/f");
}

TEST_CASE("device noise: a sum that misses the spectrum, no spectrum or a bad value fails") {
    check::throws([] { device_noise(printed(7e-12)); }, "3 and 4 in quadrature are not 7");
    check::throws([] { device_noise("onoise.m.x.m1 = 1e-12\n"); }, "no onoise_spectrum");
    check::throws([] { device_noise("onoise_spectrum = 1e-12\n"); }, "no device");
    std::string garbled = printed(5e-12);
    garbled.replace(garbled.find("= 4.0000000000e-12\nonoise_r.xcoil.r_a_1overf"), 18, "= nan");
    check::throws([&] { device_noise(garbled); }, "resistor value garbled");
}

TEST_CASE("noise groups of the DCO decks' devices") {
    check::that(noise_group("m.xcore.xm_pair_n.msky130_fd_pr__nfet_01v8_lvt") == "pair", "pair");
    check::that(noise_group("m.xcore.xm_tail.msky130_fd_pr__pfet_01v8") == "tail", "tail");
    check::that(noise_group("m.xbias.xmn1.msky130_fd_pr__nfet_01v8") == "bias", "bias");
    check::that(noise_group("m.xcore.xm_var_lvt_p.msky130_fd_pr__nfet_01v8_lvt") == "varactors", "varactor");
    check::that(noise_group("m.xcore.xm_fixed_gate_n.msky130_fd_pr__nfet_01v8_lvt") == "varactors", "fixed capacitor");
    check::that(noise_group("m.xbank.xm_b5_switch.msky130_fd_pr__nfet_01v8") == "bank", "bank switch");
    check::that(noise_group("r.xcoil.r_sb") == "coil", "coil loss");
    check::that(noise_group("r.xdac.xr_shunt.rbody") == "dac", "DAC");
    check::that(noise_group("m.xoutbuf.xtail.msky130_fd_pr__nfet_01v8") == "loads", "output buffer");
    check::that(noise_group("rb0") == "other", "code source resistor");
}

TEST_CASE("phase noise file: comments, a header naming the columns, one row an offset") {
    RowFigures rows;
    rows.offsets = {1e4, 1e6};
    rows.jitter_runs = {{"total", 100e6, 0.3, {-80.0, -110.5}}, {"dco_thermal", 100e6, 0.2, {-90.0, -112.25}}};
    const std::string text = phase_noise_text(rows, "tt");
    check::that(text.find("\noffset_hz total dco_thermal\n10000 -80.00 -90.00\n1e+06 -110.50 -112.25\n") != std::string::npos, "header and rows");
    check::that(text.rfind("# Written by tubil_model model at corner tt", 0) == 0, "says which program wrote it");
    rows.jitter_runs[1].phase_noise_dbc.clear();
    check::that(phase_noise_text(rows, "tt").find("\noffset_hz total\n10000 -80.00\n") != std::string::npos, "unmeasured source left out");
    rows.jitter_runs[0].phase_noise_dbc.clear();
    check::throws([&] { phase_noise_text(rows, "tt"); }, "a total without its spectrum");
    rows.jitter_runs.clear();
    check::throws([&] { phase_noise_text(rows, "tt"); }, "no run");
}
