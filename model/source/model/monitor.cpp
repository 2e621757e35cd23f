// ==============================================================================================
// monitor.cpp                                   One-shot monitor count through the register port
// ==============================================================================================
#include "model/monitor.hpp"

#include <stdexcept>

#include "model/measures.hpp"
#include "model/registers.hpp"

namespace tubil {

namespace {

constexpr long ignored_after = 3;   // records after the write with no MEASURE

}  // namespace

OneShot one_shot_count(LoopModel& model, int band, int fine, unsigned control, long limit) {
    if (band < 0 || band > 63 || fine < 0 || fine > 127) throw std::runtime_error("one_shot_count: code out of range");
    if (limit < 1) throw std::runtime_error("one_shot_count: the limit must be positive");

    // start bits and mode replaced
    const unsigned kept = control & ~(registers::control_start | registers::control_preset_start | registers::control_measure |
                                      (3u << registers::control_mode_low));
    model.write_register(registers::measure_code, (static_cast<unsigned>(fine) << registers::measure_fine_low) |
                                                      (static_cast<unsigned>(band) << registers::measure_band_low));
    model.write_register(registers::control, kept | (registers::mode_one_shot << registers::control_mode_low) | registers::control_measure);

    OneShot shot;
    long waited = 0;
    model.run_until(limit, [&](const CycleRecord& record) {
        if (record.state != registers::state_measure) {
            if (shot.entered) {
                shot.state_after = record.state;
                return true;
            }
            return ++waited >= ignored_after;
        }
        shot.entered = true;
        ++shot.cycles;
        if (shot.ilfd < 0) shot.ilfd = record.ilfd;
        shot.codes_forced = shot.codes_forced && record.band == band && record.fine == fine && record.ilfd == shot.ilfd;
        shot.ilfd_locked = shot.ilfd_locked && record.ilfd_locked;
        return false;
    });

    shot.done = (model.read_register(registers::status) & registers::status_measured) != 0;
    shot.count = model.read_register(registers::monitor_count);
    shot.table_frequency = dco_frequency(model.tables(), band, fine);
    if (shot.entered && shot.done && shot.state_after >= 0) {
        shot.error_pct = monitor_error_pct(shot.count, model.reference_frequency(), shot.table_frequency);
    }
    return shot;
}

}  // namespace tubil
