// ==============================================================================================
// test_loop_model.cpp                           Tests of the loop model with the Verilated logic
// ==============================================================================================
#include <array>
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"
#include "model/loop_model.hpp"
#include "model/monitor.hpp"
#include "model/registers.hpp"
#include "model/rows.hpp"

using namespace tubil;

namespace {

Tables typical() {
    std::ifstream file("tests/cases/model-test-tables-tt.txt");
    check::that(static_cast<bool>(file), "cannot read the typical tables");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_tables(text.str(), "tt");
}

// band 36 fine 83 is 3.200 GHz in the typical tables
void preset_start(LoopModel& model, unsigned gear, double phase_error) {
    model.set_reference(100e6);
    model.reset(4);
    model.release();
    model.write_register(registers::preset_band, 36);
    model.write_register(registers::preset_fine, 83);
    model.write_register(registers::preset_ilfd, 8);
    model.write_register(registers::control,
                         registers::control_preset_start | registers::control_slip_enable | (gear << registers::control_gear_low));
    model.place_reference(phase_error);
}

// Step run from the typical tables' codes near 3.2 GHz, at the detector's offset
StepStart typical_step_start(const Tables& tables) {
    StepStart start;
    start.band = 36;
    start.fine = 83;
    start.ilfd = 8;
    start.phase_error = tables.detector_offset;
    return start;
}

}  // namespace

TEST_CASE("loop model: registers write on a reference edge and read back") {
    LoopModel model(typical(), 1);
    model.reset(4);
    model.release();
    check::that((model.read_register(registers::status) & 7) == registers::state_bias, "BIAS after reset");
    check::that(model.read_register(registers::preset_band) == registers::reset_preset_band, "preset band reset value");
    model.write_register(registers::preset_band, 41);
    model.write_register(registers::preset_fine, 17);
    check::that(model.read_register(registers::preset_band) == 41, "preset band written");
    check::that(model.read_register(registers::preset_fine) == 17, "preset fine written");
}

TEST_CASE("loop model: a placed reference gives the asked time error at its first edge") {
    for (double phase_error : {30e-12, -120e-12}) {
        LoopModel model(typical(), 1);
        model.set_noise({false, false, false, false, false});
        preset_start(model, registers::gear_tracking, phase_error);
        const auto& first = model.run(1);
        check::near(first.time_error, phase_error, 0.2e-12, "first time error");
        check::near(first.dco_frequency, 3.2e9, 1e3, "preset code's frequency");
    }
}

TEST_CASE("loop model: place_reference without a running divider fails") {
    LoopModel model(typical(), 1);
    check::throws([&] { model.place_reference(0.0); }, "divider held in reset");
}

TEST_CASE("loop model: the tracking gear pulls a small phase error of either sign to the threshold") {
    const auto tables = typical();
    for (double offset : {6e-12, -6e-12}) {
        LoopModel model(tables, 3);
        preset_start(model, registers::gear_tracking, tables.detector_offset + offset);
        const auto& first = model.run(1);
        // early means the divided edge came before the threshold
        check::that(first.early == (offset < 0.0), "first decision's sign");
        model.run(1500);
        double mean = 0.0;
        model.run(256, [&](const CycleRecord& record) { mean += record.time_error / 256.0; });
        check::near(mean, tables.detector_offset, 1e-12, "settled time error");
    }
}

TEST_CASE("loop model: the monitor counts 8 x 4096 eighths a window in lock") {
    // the count comes through the divider's Gray state, so a wrong order or delay garbles it
    const auto tables = typical();
    LoopModel model(tables, 9);
    model.set_noise({false, false, false, false, false});
    preset_start(model, registers::gear_tracking, tables.detector_offset);
    model.run(2 * 4096 + 10);
    check::that(model.last().state == registers::state_track, "TRACK");
    check::that(model.read_register(registers::monitor_count) == 32768, "count of a locked window");
}

TEST_CASE("loop model: one-shot counts at both ends of the code range read the table and return to lock") {
    // the map's ILFD codes for bands 0 and 63; 32 settling cycles and 4096 counted in MEASURE
    const auto tables = typical();
    LoopModel model(tables, 11);
    model.set_noise({false, false, false, false, false});
    preset_start(model, registers::gear_auto, tables.detector_offset);
    const auto locked = [](const CycleRecord& r) { return r.state == registers::state_track && r.lock; };
    check::that(model.run_until(4000, locked) > 0, "TRACK before the first count");
    const int kept_band = model.last().band;
    const int kept_ilfd = model.last().ilfd;
    for (const auto& [band, fine, ilfd] : {std::array<int, 3>{0, 0, 0}, std::array<int, 3>{63, 127, 14}}) {
        const std::string code = "band " + std::to_string(band) + " fine " + std::to_string(fine);
        const OneShot shot = one_shot_count(model, band, fine, registers::control_slip_enable, 4400);
        const double expected = 8.0 * 4096.0 * dco_frequency(tables, band, fine) / (32.0 * 100e6);
        check::that(shot.entered && shot.done, code + ": MEASURE entered and done");
        check::that(shot.codes_forced && shot.ilfd == ilfd && shot.ilfd_locked, code + ": forced codes, map's ILFD code, locked");
        check::that(shot.cycles == 32 + 4096, code + ": settle and window in MEASURE");
        check::that(shot.state_after == registers::state_acquire, code + ": the second ACQUIRE after MEASURE");
        check::near(shot.count, expected, 1.0, code + ": count");
        check::near(shot.error_pct, 0.0, 100.0 * 1.0 / expected, code + ": error within one eighth");
        check::that(model.last().band == kept_band && model.last().ilfd == kept_ilfd, code + ": kept codes restored");
        check::that(model.run_until(2100, locked) > 0, code + ": TRACK and lock again");
    }
}

TEST_CASE("loop model: a one-shot start before a calibration is ignored, and a code out of range fails") {
    LoopModel model(typical(), 1);
    model.reset(4);
    model.release();
    const OneShot shot = one_shot_count(model, 10, 20, registers::control_slip_enable, 4400);
    check::that(!shot.entered && !shot.done, "no MEASURE from BIAS");
    check::that(std::isnan(shot.error_pct), "no figure");
    check::throws([&] { one_shot_count(model, 64, 0, registers::control_slip_enable, 4400); }, "band 64");
    check::throws([&] { one_shot_count(model, 0, 128, registers::control_slip_enable, 4400); }, "fine 128");
    check::throws([&] { one_shot_count(model, -1, 0, registers::control_slip_enable, 4400); }, "band -1");
}

TEST_CASE("loop model: a reference step moves the time error by the step") {
    const auto tables = typical();
    StepStart start = typical_step_start(tables);
    start.step = 20e-12;
    start.cycles_before = 10;
    start.cycles_after = 40;
    const auto errors = step_response(tables, start);
    check::that(errors.size() == 50, "one time error an edge");
    check::near(errors[0], tables.detector_offset, 0.2e-12, "first edge");
    check::near(errors[10] - errors[9], -20e-12, 2e-12, "later reference, earlier divided edge");
    // Expect the return 14 to 20 cycles after the step: at 0.4 ps a cycle an LSB, 1 LSB and 1/4 LSB
    // a decision need about 16 decisions for 20 ps, and the fine boost starts beyond 16.
    long returned = -1;
    for (long k = 10; k < 50 && returned < 0; ++k) {
        if (errors[k] >= tables.detector_offset) returned = k;
    }
    check::that(returned >= 10 + 14 && returned <= 10 + 20, "error returns through the threshold 14 to 20 cycles after the step");
}

TEST_CASE("loop model: the step run's DCO offset moves the time error by its frequency") {
    const auto tables = typical();
    StepStart start = typical_step_start(tables);
    start.cycles_before = 4;
    start.cycles_after = 1;
    const auto plain = step_response(tables, start);
    start.dco_offset = 100e3;
    const auto faster = step_response(tables, start);
    // 100 kHz of 3.2 GHz over a 10 ns cycle: the divided edge 0.3125 ps earlier each cycle
    for (int k = 1; k < 4; ++k) {
        check::near((faster[k] - faster[0]) - (plain[k] - plain[0]), -k * 0.3125e-12, 0.03e-12, "edge " + std::to_string(k));
    }
}

TEST_CASE("loop model: an ILFD forced 0.5 % beyond its locking edge raises the slip flag") {
    const auto tables = typical();
    LoopModel model(tables, 5);
    preset_start(model, registers::gear_tracking, tables.detector_offset);
    check::that(model.run_until(4000, [](const CycleRecord& r) { return r.state == registers::state_track && r.lock; }) > 0,
                "TRACK before the force");
    model.run(200);
    check::that(!model.last().slip_flag && model.last().ilfd_locked, "no flag while locked");

    // upper locking edge 0.5 % below the DCO
    const auto& kept = tables.ilfd[model.last().ilfd];
    const double shift = 3.2e9 * (1.0 - 0.005) - kept.lock_high;
    model.force_ilfd(kept.code, {kept.code, kept.free_running + shift, kept.lock_low + shift, kept.lock_high + shift});
    const long cycles = model.run_until(300, [](const CycleRecord& r) { return r.slip_flag || r.state != registers::state_track; });
    check::that(cycles > 0, "slip flag or TRACK left within 3 us");
    check::that(!model.last().ilfd_locked, "reported unlocked");
}
