// ==============================================================================================
// trace.hpp                                     Cold start traces of the loop model for plots
// ==============================================================================================
#pragma once

#include <string>
#include <vector>

#include "model/rows.hpp"
#include "model/tables.hpp"

namespace tubil {

// Text of the traces, one block per reference two blank lines apart, columns named in the
// header; throws on a trace without records, a window list of another length, a reference or
// table frequency that is not positive, or an edge before release.
std::string cold_start_trace_text(const std::vector<ColdStartTrace>& traces, const Tables& tables);

}  // namespace tubil
