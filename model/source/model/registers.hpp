// ==============================================================================================
// registers.hpp                                 Register map of the loop logic
// ==============================================================================================
#pragma once

// Mirrors rtl/tubil_registers.sv; a change there must be made here too.
namespace tubil::registers {

// addresses
constexpr unsigned control = 0x00;
constexpr unsigned status = 0x01;
constexpr unsigned preset_band = 0x02;
constexpr unsigned preset_fine = 0x03;
constexpr unsigned preset_ilfd = 0x04;
constexpr unsigned band = 0x05;
constexpr unsigned fine = 0x06;
constexpr unsigned ilfd = 0x07;
constexpr unsigned slip_threshold = 0x08;
constexpr unsigned monitor_count = 0x09;
constexpr unsigned slip_count = 0x0A;
constexpr unsigned centre = 0x0B;
constexpr unsigned measure_code = 0x0C;

// CONTROL fields
constexpr unsigned control_start = 1u << 0;
constexpr unsigned control_preset_start = 1u << 1;
constexpr unsigned control_slip_enable = 1u << 2;
constexpr int control_mode_low = 3;  // [4:3], 0 slip watch
constexpr int control_gear_low = 5;  // [6:5]
constexpr unsigned control_measure = 1u << 7;  // one-shot count, mode 2 after a calibration
constexpr unsigned gear_auto = 0;
constexpr unsigned gear_acquisition = 1;
constexpr unsigned gear_tracking = 2;

// monitor modes, CONTROL[4:3]; 3 acts as slip watch
constexpr unsigned mode_slip_watch = 0;
constexpr unsigned mode_continuous = 1;
constexpr unsigned mode_one_shot = 2;

// STATUS fields
constexpr int status_state_low = 0;  // [2:0]
constexpr unsigned status_lock = 1u << 3;
constexpr unsigned status_fail = 1u << 4;
constexpr unsigned status_slip_flag = 1u << 5;
constexpr int status_tries_low = 6;  // [7:6]
constexpr unsigned status_gear = 1u << 8;
constexpr unsigned status_second = 1u << 9;
constexpr unsigned status_measured = 1u << 10;  // one-shot count done

// CENTRE fields, 4 bits each
constexpr int centre_kept_low = 0;   // [3:0] kept ILFD code
constexpr int centre_low_low = 4;    // [7:4] lowest passing code of the run
constexpr int centre_high_low = 8;   // [11:8] highest passing code of the run
constexpr int centre_map_low = 12;   // [15:12] map's code, where the sweep began

// MEASURE_CODE fields
constexpr int measure_band_low = 0;  // [5:0]
constexpr int measure_fine_low = 6;  // [12:6]

// sequencer states
constexpr int state_bias = 0;
constexpr int state_band = 1;
constexpr int state_acquire = 2;
constexpr int state_centre = 3;
constexpr int state_track = 4;
constexpr int state_fail = 5;
constexpr int state_measure = 6;

// reset values
constexpr unsigned reset_control = 0x0004;
constexpr unsigned reset_preset_band = 32;
constexpr unsigned reset_preset_fine = 64;
constexpr unsigned reset_preset_ilfd = 8;
constexpr unsigned reset_slip_threshold = 16;
constexpr unsigned reset_measure_code = 0x1020;  // band 32, fine 64

const char* state_name(int state);

}  // namespace tubil::registers
