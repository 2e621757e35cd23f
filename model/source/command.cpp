// ==============================================================================================
// command.cpp                                   Subcommand table
// ==============================================================================================
#include "command.hpp"

namespace tubil {

std::vector<Command>& commands() {
    static std::vector<Command> all;
    return all;
}

}  // namespace tubil
