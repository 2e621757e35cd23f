// ==============================================================================================
// monitor.hpp                                   One-shot monitor count through the register port
// ==============================================================================================
#pragma once

#include <limits>

#include "model/loop_model.hpp"

namespace tubil {

// One-shot count at a forced code, as the logic's MEASURE state makes it.
struct OneShot {
    bool entered = false;        // MEASURE seen after the start
    bool done = false;           // STATUS done bit once MEASURE has ended
    bool codes_forced = true;    // every MEASURE record at the forced band and fine code, one ILFD code
    bool ilfd_locked = true;     // every MEASURE record inside that ILFD code's locking range
    int ilfd = -1;               // ILFD code applied in MEASURE
    long cycles = 0;             // records in MEASURE
    unsigned count = 0;          // MONITOR_COUNT once MEASURE has ended
    int state_after = -1;        // sequencer state of the first record after MEASURE
    double table_frequency = 0.0;  // Hz, DCO table at the forced code
    double error_pct = std::numeric_limits<double>::quiet_NaN();  // against it; NaN where not done
};

// Writes MEASURE_CODE, then CONTROL with control's enable and gear bits, mode 2 and the count
// start; runs until the first record after MEASURE, or limit cycles. A start that the logic
// ignores ends the run three cycles after the write. Throws on a code out of range.
OneShot one_shot_count(LoopModel& model, int band, int fine, unsigned control, long limit);

}  // namespace tubil
