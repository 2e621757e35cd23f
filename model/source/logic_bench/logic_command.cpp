// ==============================================================================================
// logic_command.cpp                             Subcommand logic: the self-checking logic bench
// ==============================================================================================
#include <algorithm>
#include <ctime>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "command.hpp"
#include "logic_bench/logic_cases.hpp"
#include "model/tables.hpp"

namespace tubil::logic_bench {

namespace {

constexpr int status_not_run = 2;

const std::vector<std::string> committed_tables = {
    "tests/cases/model-tables-tt.txt",
    "tests/cases/model-tables-ss.txt",
    "tests/cases/model-tables-ff.txt",
};

Tables read_tables(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_tables(text.str(), path);
}

int run(const std::vector<std::string>& words) {
    std::vector<std::string> paths;
    std::vector<std::string> only;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (words[i] == "--case") {
            if (i + 1 == words.size()) throw std::runtime_error("--case needs a name");
            only.push_back(words[++i]);
        } else if (!words[i].empty() && words[i][0] == '-') {
            throw std::runtime_error("unknown option " + words[i]);
        } else {
            paths.push_back(words[i]);
        }
    }
    if (paths.empty()) paths = committed_tables;
    for (const auto& name : only) {
        bool known = false;
        for (const auto& entry : cases()) known = known || entry.name == name;
        if (!known) throw std::runtime_error("unknown case " + name);
    }

    // Read every table first: a missing or garbled one stops the bench before any case runs.
    std::vector<Tables> corners;
    for (const auto& path : paths) corners.push_back(read_tables(path));

    const std::clock_t start = std::clock();
    const Expectations expectations;
    int failures = 0;
    int not_run = 0;
    for (const auto& entry : cases()) {
        if (!only.empty() && std::find(only.begin(), only.end(), entry.name) == only.end()) continue;
        for (const auto& tables : corners) {
            for (const auto& result : run_case(entry, tables, expectations)) {
                if (!result.passed) ++failures;
                if (!result.ran) ++not_run;
                std::cerr << "logic: " << result.name << ", " << result.corner << ", " << entry.source << ": "
                          << (result.passed ? "pass" : "FAIL") << ", " << result.measured << std::endl;
            }
        }
    }

    std::cout << "failures = " << failures << "\n";
    std::cout << "cpu_s = " << static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC << "\n";
    if (not_run > 0) std::cerr << "logic: " << not_run << " case(s) could not run\n";
    return not_run > 0 ? status_not_run : 0;
}

const CommandRegistration logic_command("logic", "self-checking logic bench on the model: logic [TABLES...] [--case NAME]", run);

}  // namespace

}  // namespace tubil::logic_bench
