// ==============================================================================================
// table_changes.hpp                             Test tables made from a corner's tables
// ==============================================================================================
#pragma once

#include "model/tables.hpp"

namespace tubil::logic_bench {

// Every DCO and ILFD frequency times factor, so that the ILFD still follows the DCO.
Tables frequencies_scaled(const Tables& tables, double factor);

// ILFD half-widths toward a DCO frequency rewritten: codes low to high are widened, where needed,
// to follow it with margin (Hz) to spare, and every other code beats against it at beat (DCO Hz),
// or at its whole detuning where that is less. Throws where a failing code would beat so slowly,
// or so near a multiple of the reference, that the checker could pass it.
Tables ilfd_run(const Tables& tables, double dco, double reference, int low, int high, double margin, double beat);

// One code's free-running frequency moved, on its own side of the DCO frequency and with its
// half-width kept, so that it beats at beat (DCO Hz).
Tables ilfd_beating(const Tables& tables, int code, double dco, double beat);

// XOR transitions that the checker counts in window reference cycles for a beat (DCO Hz), from
// the beat's alias against the reference.
double expected_transitions(double beat, double reference, long window);

}  // namespace tubil::logic_bench
