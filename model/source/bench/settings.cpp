// ==============================================================================================
// settings.cpp                                  Corner settings given by the sign-off command
// ==============================================================================================
#include "settings.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <sys/stat.h>
#include <unistd.h>

namespace tubil {

static std::string variable(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw std::runtime_error(std::string(name) + " is not set");
    return value;
}

double parse_setting(const std::string& name, const std::string& text) {
    const char* start = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(start, &end);
    while (end && (*end == ' ' || *end == '\t')) ++end;
    if (end == start || *end != '\0' || errno != 0 || !std::isfinite(value)) {
        throw std::runtime_error(name + " is not a number: '" + text + "'");
    }
    return value;
}

static std::string readable_file(const char* name) {
    const std::string path = variable(name);
    std::ifstream file(path);
    if (!file) throw std::runtime_error(std::string(name) + ": cannot read " + path);
    return path;
}

static std::string absolute(const std::string& path, const std::string& root) {
    return !path.empty() && path[0] == '/' ? path : root + "/" + path;
}

Settings read_settings() {
    Settings settings;
    char here[4096];
    if (!getcwd(here, sizeof here)) throw std::runtime_error("cannot read the working folder");
    settings.root = here;

    settings.header = absolute(readable_file("SIGNOFF_HEADER"), settings.root);
    settings.netlist = absolute(readable_file("SIGNOFF_NETLIST"), settings.root);
    settings.folder = absolute(variable("SIGNOFF_DIR"), settings.root);
    struct stat status {};
    if (stat(settings.folder.c_str(), &status) != 0 || !S_ISDIR(status.st_mode)) {
        throw std::runtime_error("SIGNOFF_DIR is not a folder: " + settings.folder);
    }

    settings.corner = variable("SIGNOFF_CORNER");
    settings.vdd = parse_setting("SIGNOFF_VDD", variable("SIGNOFF_VDD"));
    settings.temperature = parse_setting("SIGNOFF_TEMP", variable("SIGNOFF_TEMP"));
    settings.coil_q = parse_setting("SIGNOFF_COIL_Q", variable("SIGNOFF_COIL_Q"));
    if (!(settings.vdd > 1.0 && settings.vdd < 2.5)) throw std::runtime_error("SIGNOFF_VDD out of range");
    if (!(settings.coil_q > 1.0)) throw std::runtime_error("SIGNOFF_COIL_Q out of range");

    // signoff leaves the seed empty outside a mismatch run
    const char* seed = std::getenv("SIGNOFF_SEED");
    if (seed && *seed) settings.seed = static_cast<long>(parse_setting("SIGNOFF_SEED", seed));
    return settings;
}

}  // namespace tubil
