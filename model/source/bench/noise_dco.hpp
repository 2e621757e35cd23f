// ==============================================================================================
// noise_dco.hpp                                 DCO phase noise from charge kicks and .noise
// ==============================================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "model/tables.hpp"
#include "noise_isf.hpp"
#include "settings.hpp"

namespace tubil {

// One device's noise at the output of a .noise run, V/root Hz.
struct DeviceNoise {
    double total = 0.0;
    double flicker = 0.0;  // the device's 1/f part
};

// Per-device densities printed by ngspice after a .noise run with a summary point ("onoise.NAME"
// and "onoise.NAME.PART" for devices of the kit, "onoise_NAME" and "onoise_NAME_PART" for
// resistors). Throws when none is found or when the devices' quadrature sum misses the printed
// onoise_spectrum by more than 1 %.
std::map<std::string, DeviceNoise> device_noise(const std::string& output);

// Source group of a device in the DCO decks: tail, bias, pair, varactors, bank, coil, dac, loads or
// other.
std::string noise_group(const std::string& device);

// Phase noise of each source group: through the tank (impulse sensitivity) and through vtune.
// The flicker constants of both paths are in flicker, one a relaxation process of the model's
// flicker generator; tank.flicker holds their sum at 1 MHz and tuning.flicker stays 0.
struct NoiseGroup {
    std::string name;
    FmNoise tank;
    FmNoise tuning;
    std::vector<double> flicker;  // Hz^2, at flicker_frequencies()
};

struct DcoNoise {
    std::vector<NoiseGroup> groups;
    FmNoise dco;   // every group but the DAC
    FmNoise dac;
};

// Impulse sensitivity from charge kicks in one transient of the DCO at band and fine code 64, then
// .noise at bias points along the cycle in a second process. Writes the DCO's flicker spectrum
// into tables.dco_flicker; the flicker constants in the result are those at 1 MHz. Adds its runs
// and figures to the report; throws on any failed run, kick or parse.
DcoNoise measure_dco_noise(const Settings& settings, Tables& tables, int band, CharacteriseReport& report);

}  // namespace tubil
