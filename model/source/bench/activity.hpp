// ==============================================================================================
// activity.hpp                                  Switching activity from SAIF onto a netlist
// ==============================================================================================
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace tubil {

// Time at each level and transitions of one net, in the file's time ticks.
struct NetActivity {
    std::uint64_t low = 0;
    std::uint64_t high = 0;
    std::uint64_t other = 0;     // unknown, floating or contended
    std::uint64_t toggles = 0;
};

struct Activity {
    int multiplier = 1;          // timescale, as "1 ps"
    std::string unit = "ps";
    std::uint64_t duration = 0;  // ticks
    std::map<std::string, NetActivity> nets;
};

// Nets of the instance at scope (instance names joined by '/', such as TOP/tubil_ctrl) and of
// every instance below it; a net below is named by the instances from the scope down and its
// own name, joined by '.', as a flattened netlist names it. Bus bits keep their index, escapes
// are removed. A garbled file, a missing scope or a net whose times do not add up to the
// duration throws, naming origin.
Activity read_saif(const std::string& text, const std::string& scope, const std::string& origin);

// The window's activity less the transitions counted at the start file's single dump: the
// writer counts one on every net high at its first dump. Both must hold the same nets.
Activity window_activity(const Activity& window, const Activity& start);

// One cell instance of a gate-level netlist, each pin with its net.
struct CellInstance {
    std::string type;
    std::string name;
    std::map<std::string, std::string> pins;
};

struct GateNetlist {
    std::string module;
    std::vector<std::string> ports;   // every bit, as bus[3]
    std::vector<CellInstance> cells;
};

// The single module of a Yosys netlist written with write_verilog -noattr. Escaped names lose
// their backslash and the space before a bit index. A pin tied to a constant or to a
// concatenation is left out.
GateNetlist read_gate_netlist(const std::string& text, const std::string& origin);

// A register has a clock or gate pin (CLK, CLK_N, GATE, GATE_N).
bool is_register(const CellInstance& cell);

struct GateActivity {
    std::string saif;        // for read_saif -scope with the module's name
    int registers = 0;
    int registers_found = 0; // registers whose output net the activity holds
};

// Gate-level SAIF: each port's activity and, inside each register's instance, its output's
// (Q, or Q_N with the levels swapped).
GateActivity gate_activity(const Activity& activity, const GateNetlist& netlist);

}  // namespace tubil
