// ==============================================================================================
// test_run_command.cpp                          Failure paths of the run subcommand
// ==============================================================================================
#include "check.hpp"

TEST_CASE("run command: a missing table file fails") {
    check::that(check::run("run tests/cases/model-tables-nowhere.txt > /dev/null 2>&1") != 0, "missing file");
}

TEST_CASE("run command: a garbled table file fails") {
    check::that(check::run("run tests/cases/model-tables-garbled.txt > /dev/null 2>&1") != 0, "unit suffix");
}

TEST_CASE("run command: a bad seed or a stray word fails") {
    check::that(check::run("run tests/cases/model-test-tables-tt.txt --seed 1x > /dev/null 2>&1") != 0, "seed 1x");
    check::that(check::run("run tests/cases/model-test-tables-tt.txt --seed > /dev/null 2>&1") != 0, "seed without value");
    check::that(check::run("run tests/cases/model-test-tables-tt.txt tests/cases/model-test-tables-ss.txt > /dev/null 2>&1") != 0,
                "two table files");
    check::that(check::run("run > /dev/null 2>&1") != 0, "no table file");
}
