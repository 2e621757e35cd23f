// ==============================================================================================
// step_trace.hpp                                Step responses of bench loop written for plots
// ==============================================================================================
#pragma once

#include <string>
#include <vector>

namespace tubil {

// Time errors (s) at each reference edge of the transistor run and of the model on its start,
// each also less its pre-step level, one row an edge; a record shorter than the other leaves
// nan. Throws on an empty record, a value or level that is not finite, or a step edge outside
// the shorter record.
std::string step_trace_text(const std::vector<double>& transistor, const std::vector<double>& model, double transistor_level,
                            double model_level, int step_edge, double step, const std::string& corner);

}  // namespace tubil
