// ==============================================================================================
// command.hpp                                   Subcommands of the TUBIL model program
// ==============================================================================================
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace tubil {

// A subcommand takes the words after its name and returns the exit status. It throws on a
// usage error or a failed run; main prints the message and exits 1.
using CommandBody = std::function<int(const std::vector<std::string>& words)>;

struct Command {
    std::string name;
    std::string summary;
    CommandBody body;
};

std::vector<Command>& commands();

// Registers a subcommand at start-up, from the file that implements it.
struct CommandRegistration {
    CommandRegistration(const std::string& name, const std::string& summary, CommandBody body) {
        commands().push_back({name, summary, std::move(body)});
    }
};

}  // namespace tubil
