// ==============================================================================================
// main.cpp                                      TUBIL model program: subcommand dispatch
// ==============================================================================================
#include <algorithm>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iostream>

#include "command.hpp"

namespace {

void usage(std::ostream& out) {
    auto list = tubil::commands();
    std::sort(list.begin(), list.end(), [](const auto& a, const auto& b) { return a.name < b.name; });
    out << "usage: tubil_model COMMAND [ARGUMENTS]\n";
    for (const auto& command : list) out << "  " << command.name << std::string(10 - std::min<size_t>(command.name.size(), 9), ' ') << command.summary << "\n";
}

// Leaves the exit status in the run folder, where `make loop` reads whether the runs succeeded;
// signoff's own exit status also counts rows that no run measures yet.
int finish(int status) {
    if (const char* folder = std::getenv("SIGNOFF_DIR")) std::ofstream(std::string(folder) + "/exit_status") << status << "\n";
    return status;
}

}  // namespace

int main(int count, char** words) {
    if (count < 2) {
        usage(std::cerr);
        return 1;
    }
    const std::string name = words[1];
    if (name == "help" || name == "--help") {
        usage(std::cout);
        return 0;
    }
    for (const auto& command : tubil::commands()) {
        if (command.name != name) continue;
        try {
            return finish(command.body(std::vector<std::string>(words + 2, words + count)));
        } catch (const std::exception& error) {
            std::cerr << "tubil_model " << name << ": " << error.what() << "\n";
            return finish(1);
        }
    }
    std::cerr << "tubil_model: unknown command " << name << "\n";
    usage(std::cerr);
    return 1;
}
