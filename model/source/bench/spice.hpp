// ==============================================================================================
// spice.hpp                                     ngspice processes for the loop bench
// ==============================================================================================
#pragma once

#include <cstdio>
#include <map>
#include <string>
#include <sys/types.h>
#include <vector>

namespace tubil {

// Lines of an ngspice log that make its results worthless. Empty when the log is clean.
std::vector<std::string> spice_errors(const std::string& log);

// Every "name = number" line that ngspice printed, last value kept.
std::map<std::string, double> spice_values(const std::string& log);

// The number printed as "name = number" (as print writes it); throws if absent.
double printed_value(const std::string& output, const std::string& name);

// Runs a program (argument list, no shell) with stdout and stderr in log_path and TMPDIR=/tmp,
// returning its CPU seconds. Throws on a failed start or a non-zero exit.
double run_logged(const std::vector<std::string>& words, const std::string& log_path);

struct BatchResult {
    std::string log;
    double cpu_seconds = 0.0;
};

// Runs ngspice -b on deck, writing its output to log_path. Throws on a failed start, a non-zero
// exit or an error line in the log.
BatchResult run_batch(const std::string& deck, const std::string& log_path);

// ngspice in pipe mode: one process, one command at a time, the output logged. A command that
// prints an error line throws. wrdata writes one scale with vector names, as read_waveform reads.
class SpiceSession {
public:
    SpiceSession(const std::string& deck, const std::string& log_path);
    ~SpiceSession();
    SpiceSession(const SpiceSession&) = delete;
    SpiceSession& operator=(const SpiceSession&) = delete;

    std::string command(const std::string& text);
    double finish();  // quits, returns CPU seconds

private:
    pid_t child_ = -1;
    FILE* to_child_ = nullptr;
    FILE* from_child_ = nullptr;
    FILE* log_ = nullptr;
    int marker_ = 0;
};

}  // namespace tubil
