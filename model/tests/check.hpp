// ==============================================================================================
// check.hpp                                     Minimal test harness for the loop bench
// ==============================================================================================
#pragma once

#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

std::vector<Case>& cases();

struct Register {
    Register(const char* name, std::function<void()> body) { cases().push_back({name, std::move(body)}); }
};

struct Failure {
    std::string what;
};

// The program under test, as the Makefile names it, so that each build tests its own.
inline std::string program() {
    const char* path = std::getenv("TUBIL_MODEL");
    return path ? path : "build/bin/tubil_model";
}

// Runs a shell command with the program's path put in front of it.
inline int run(const std::string& arguments) { return std::system((program() + " " + arguments).c_str()); }

// Folder for the files that a test writes, made on first use.
inline std::string scratch_folder() {
    const std::string folder = "build/model/test_runs";
    if (std::system(("mkdir -p " + folder).c_str()) != 0) throw Failure{"cannot make " + folder};
    return folder;
}

inline void that(bool condition, const std::string& what) {
    if (!condition) throw Failure{what};
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
    if (!(std::fabs(value - expected) <= tolerance)) {
        throw Failure{what + ": " + std::to_string(value) + " is not within " + std::to_string(tolerance) + " of " +
                      std::to_string(expected)};
    }
}

template <typename Body>
void throws(Body body, const std::string& what) {
    try {
        body();
    } catch (const Failure&) {
        throw;
    } catch (...) {
        return;
    }
    throw Failure{what + ": no exception"};
}

}  // namespace check

#define CHECK_JOIN_INNER(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN_INNER(a, b)
#define TEST_CASE(name)                                                                       \
    static void CHECK_JOIN(check_case_, __LINE__)();                                          \
    static check::Register CHECK_JOIN(check_register_, __LINE__)(name, CHECK_JOIN(check_case_, __LINE__)); \
    static void CHECK_JOIN(check_case_, __LINE__)()
