// ==============================================================================================
// test_loop.cpp                                 Tests of the driver's command line
// ==============================================================================================
#include <cstdlib>

#include "check.hpp"

TEST_CASE("driver fails without its settings") {
    const int status = std::system(("env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST " + check::program() + " loop > /dev/null 2>&1").c_str());
    check::that(status != 0, "exit status");
}

TEST_CASE("driver fails on a garbled, missing or foreign waveform") {
    check::that(check::run("loop --measure-settle tests/cases/loop-waveform-garbled.txt --vdd 1.8 > /dev/null 2>&1") != 0,
                "garbled settling waveform");
    check::that(check::run("loop --measure-settle tests/cases/loop-waveform-absent.txt --vdd 1.8 > /dev/null 2>&1") != 0,
                "missing settling waveform");
    check::that(check::run("loop --measure-transistor tests/cases/loop-waveform-good.txt --vdd 1.8 > /dev/null 2>&1") != 0,
                "waveform without the transistor run's columns");
    check::that(check::run("loop --measure-transistor tests/cases/loop-waveform-good.txt > /dev/null 2>&1") != 0,
                "no supply given");
    check::that(check::run("loop --measure-transistor tests/cases/loop-waveform-good.txt --vdd 1.8 --lock-point 48 > /dev/null 2>&1") != 0,
                "waveform without the transistor run's columns, lock point given");
}

TEST_CASE("driver fails on garbled tables or a garbled lock point") {
    const char* environment =
        "SIGNOFF_HEADER=tests/cases/loop-waveform-good.txt SIGNOFF_NETLIST=tests/cases/loop-waveform-good.txt "
        "SIGNOFF_DIR=build/model SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_COIL_Q=11 SIGNOFF_SEED= ";
    const std::string garbled = std::string(environment) + check::program() +
                                " loop --tables tests/cases/model-tables-garbled.txt --preset tests/cases/loop-preset-good.txt --skip-settle --skip-transistor"
                                " > /dev/null 2>&1";
    check::that(std::system(garbled.c_str()) != 0, "garbled tables");
    const std::string missing = std::string(environment) + check::program() +
                                " loop --tables tests/cases/loop-tables-absent.txt --preset tests/cases/loop-preset-good.txt --skip-settle --skip-transistor"
                                " > /dev/null 2>&1";
    check::that(std::system(missing.c_str()) != 0, "missing tables");
    check::that(check::run("loop --lock-point 48ps > /dev/null 2>&1") != 0, "lock point with a unit");
    check::that(check::run("loop --step-cycles 0 > /dev/null 2>&1") != 0, "no cycle after the step");
}

TEST_CASE("driver fails on a garbled corner setting or argument") {
    const int status = std::system((std::string(
        "SIGNOFF_HEADER=tests/cases/loop-waveform-good.txt SIGNOFF_NETLIST=tests/cases/loop-waveform-good.txt "
        "SIGNOFF_DIR=build/model SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8x SIGNOFF_TEMP=27 SIGNOFF_COIL_Q=11 SIGNOFF_SEED= ")
        + check::program() + " loop > /dev/null 2>&1").c_str());
    check::that(status != 0, "corner setting");
    check::that(check::run("loop --settle-cycles 2.5 > /dev/null 2>&1") != 0, "fractional cycle count");
    check::that(check::run("loop --window 5e-6 > /dev/null 2>&1") != 0, "window past the run");
    check::that(check::run("loop --behavioural dco > /dev/null 2>&1") != 0, "dropped option");
}

TEST_CASE("driver fails on a garbled or short saved preset") {
    const char* environment =
        "SIGNOFF_HEADER=tests/cases/loop-waveform-good.txt SIGNOFF_NETLIST=tests/cases/loop-waveform-good.txt "
        "SIGNOFF_DIR=build/model SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_COIL_Q=11 SIGNOFF_SEED= ";
    for (const char* name : {"loop-preset-garbled.txt", "loop-preset-short.txt", "loop-preset-fit-garbled.txt", "loop-preset-fit-short.txt"}) {
        const std::string command = std::string(environment) + check::program() +
                                    " loop --preset-only --preset tests/cases/" + name + " > /dev/null 2>&1";
        check::that(std::system(command.c_str()) != 0, name);
    }
    const std::string good = std::string(environment) + check::program() +
                             " loop --preset-only --preset tests/cases/loop-preset-good.txt > /dev/null 2>&1";
    check::that(std::system(good.c_str()) == 0, "good preset");
}
