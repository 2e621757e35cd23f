// ==============================================================================================
// check_main.cpp                                Runs every registered loop bench test
// ==============================================================================================
#include "check.hpp"

namespace check {

std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

}  // namespace check

int main() {
    int passed = 0;
    int failed = 0;
    for (const auto& test : check::cases()) {
        try {
            test.body();
            ++passed;
            std::cout << "pass  " << test.name << "\n";
        } catch (const check::Failure& failure) {
            ++failed;
            std::cout << "FAIL  " << test.name << ": " << failure.what << "\n";
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL  " << test.name << ": unexpected exception: " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
