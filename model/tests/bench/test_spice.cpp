// ==============================================================================================
// test_spice.cpp                                Tests of the ngspice process handling
// ==============================================================================================
#include <unistd.h>

#include "bench/netlist.hpp"
#include "bench/preset.hpp"
#include "bench/spice.hpp"
#include "bench/waveform.hpp"
#include "check.hpp"

using namespace tubil;

namespace {

const char* resistor_deck =
    "rc divider\n"
    ".param rval=1k\n"
    "v1 a 0 pulse(0 1 1n 1p 1p 10n 20n)\n"
    "r1 a b {rval}\n"
    "c1 b 0 1p\n"
    ".end\n";

}  // namespace

// ---------------------------------------------------------------------------------------------
// Log reading
// ---------------------------------------------------------------------------------------------

TEST_CASE("ngspice error lines are found") {
    check::that(spice_errors("Doing analysis\nNo. of Data Rows : 229\n").empty(), "clean log");
    check::that(spice_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-20\n").size() == 1, "time step");
    check::that(spice_errors("Error: no such vector v(x)\n").size() == 1, "no such vector");
    check::that(spice_errors("Warning : IC on non-existent node - xt.a, ignored\n").size() == 0, "spaced warning is another form");
    check::that(spice_errors("Warning: IC on non-existent node - xt.a, ignored\n").size() == 1, "initial condition lost");
    check::that(spice_errors("error = 3.1\n").empty(), "a figure named error");
}

TEST_CASE("printed values are read by name") {
    const std::string output = "ngspice 3 -> print v(tp)\nv(tp) = 6.415140e-01\nv(tn) = 1.0e+00\n";
    check::near(printed_value(output, "v(tp)"), 0.641514, 1e-9, "v(tp)");
    check::throws([&] { printed_value(output, "v(ct)"); }, "absent value");
    check::throws([&] { printed_value("v(tp) = nan\n", "v(tp)"); }, "not a number");
}

// ---------------------------------------------------------------------------------------------
// Processes
// ---------------------------------------------------------------------------------------------

TEST_CASE("pipe session runs, alters and reads back") {
    const std::string folder = check::scratch_folder();
    write_text(folder + "/rc.sp", resistor_deck);
    SpiceSession session(folder + "/rc.sp", folder + "/rc.log");
    session.command("tran 0.01n 20n");
    session.command("wrdata " + folder + "/rc_1k.txt v(b)");
    session.command("alterparam rval=2k");
    session.command("reset");
    session.command("tran 0.01n 20n");
    session.command("wrdata " + folder + "/rc_2k.txt v(b)");
    check::throws([&] { session.command("print v(nothing)"); }, "error in a command");
    check::that(session.finish() > 0.0, "CPU time counted");

    // time constant doubles with the resistor
    auto crossing = [](const std::string& path) {
        const auto wave = read_waveform(path);
        for (std::size_t index = 1; index < wave.size(); ++index) {
            if (wave.columns[0][index] >= 0.5) return wave.time[index];
        }
        return -1.0;
    };
    const double fast = crossing(folder + "/rc_1k.txt");
    const double slow = crossing(folder + "/rc_2k.txt");
    check::near((slow - 1e-9) / (fast - 1e-9), 2.0, 0.1, "time constant ratio");
}

TEST_CASE("batch run with an error fails") {
    const std::string folder = check::scratch_folder();
    write_text(folder + "/broken.sp", "broken deck\nr1 a 0 1k\n.control\ntran 1n 10n\nprint v(nothing)\n.endc\n.end\n");
    check::throws([&] { run_batch(folder + "/broken.sp", folder + "/broken.log"); }, "error line");
    write_text(folder + "/fine.sp", std::string(resistor_deck).replace(std::string(resistor_deck).find(".end"), 4,
                                                                       ".control\ntran 0.1n 20n\nquit\n.endc\n.end"));
    check::that(run_batch(folder + "/fine.sp", folder + "/fine.log").log.find("No. of Data Rows") != std::string::npos, "clean run");
}

TEST_CASE("subcircuit ports are read with continuations") {
    const std::string text = ".subckt other a b\n.ends\n.SUBCKT dco_assembly vdd vss tp\n+ tn en b5 $ comment\nx1 a b c\n";
    const auto ports = subckt_ports(text, "dco_assembly");
    check::that(ports.size() == 6 && ports[3] == "tn" && ports[5] == "b5", "ports");
    check::throws([&] { subckt_ports(text, "ilfd"); }, "absent subcircuit");
    check::throws([&] { instance_line("x1", "dco_assembly", ports, {{"vdd", "vdd"}}); }, "unmapped port");
}

TEST_CASE("saved preset reads back, garbled preset fails") {
    Preset preset;
    preset.band = 37;
    preset.fine = 70;
    preset.ilfd = 9;
    preset.dco_frequency = 3.2001e9;
    preset.dco_common = 0.64;
    for (int code : {0, 32, 70, 96, 127}) preset.fit.push_back({code, code * 0.004, 3.19e9 + code * 150e3});
    const auto back = parse_preset(preset_text(preset), "text");
    check::that(back.band == 37 && back.fine == 70 && back.ilfd == 9, "codes");
    check::near(back.dco_frequency, 3.2001e9, 1.0, "frequency");
    check::near(back.dco_common, 0.64, 1e-12, "common mode");
    check::that(back.fit.size() == 5 && back.fit[2].code == 70, "fit points");
    check::near(back.fit[4].frequency, 3.19e9 + 127 * 150e3, 1.0, "fit frequency");
    check::throws([] { parse_preset(file_text("tests/cases/loop-preset-garbled.txt"), "garbled"); }, "garbled code");
    check::throws([] { parse_preset(file_text("tests/cases/loop-preset-short.txt"), "short"); }, "missing line");
    check::throws([] { parse_preset(file_text("tests/cases/loop-preset-fit-garbled.txt"), "fit garbled"); }, "garbled fit line");
    check::throws([] { parse_preset(file_text("tests/cases/loop-preset-fit-short.txt"), "fit short"); }, "three fit lines");
    check::throws([] { file_text("tests/cases/loop-preset-absent.txt"); }, "missing file");
}

TEST_CASE("frequency law of a saved preset: known slope, falling law fails") {
    const auto preset = parse_preset(file_text("tests/cases/loop-preset-good.txt"), "good");
    const auto law = frequency_law(preset);
    check::near(law.centre, 0.284652466583, 1e-12, "centred on the preset code's vtune");
    check::near(law(0.284652466583), 3200050877.97, 30e3, "frequency at the preset code");
    // end to end, 17.77 MHz over 0.4965 V
    check::near((law(0.496603251215) - law(0.000126985417134)) / 0.496476265798, 35.79e6, 0.2e6, "mean slope");

    auto falling = preset;
    for (auto& point : falling.fit) point.frequency = 6.4e9 - point.frequency;
    check::throws([&] { frequency_law(falling); }, "falling law");
    auto elsewhere = preset;
    elsewhere.fine = 50;
    check::throws([&] { frequency_law(elsewhere); }, "no point at the preset code");
}

TEST_CASE("a question from ngspice fails instead of waiting") {
    const std::string folder = check::scratch_folder();
    write_text(folder + "/question.sp", "question deck\nr1 a 0 {missing_value}\nv1 a 0 1\n.end\n");
    check::throws([&] { SpiceSession session(folder + "/question.sp", folder + "/question.log"); }, "numparam question");
}
