// ==============================================================================================
// model_command.cpp                             Model bench: block tables, then the model rows
// ==============================================================================================
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "command.hpp"
#include "model_bench.hpp"
#include "settings.hpp"

using namespace tubil;

namespace {

// Exit status of a run whose model rows could not measure every case.
constexpr int status_model_miss = 3;

int run(const std::vector<std::string>& words) {
    if (!words.empty()) throw std::runtime_error("model takes no arguments");
    const Settings settings = read_settings();
    std::cerr << "model: corner " << settings.corner << ", vdd " << settings.vdd << " V, " << settings.temperature << " C, coil Q "
              << settings.coil_q << "\n";

    const Tables tables = characterise_and_print(settings, "model");
    const bool measured = print_model_rows(tables, settings, "model");
    print_figure("cpu_s", process_cpu_seconds());
    return measured ? 0 : status_model_miss;
}

const CommandRegistration model_command("model", "model bench: characterise every block at the corner, then the loop model's rows",
                                        [](const std::vector<std::string>& words) { return run(words); });

}  // namespace
