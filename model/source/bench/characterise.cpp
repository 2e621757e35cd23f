// ==============================================================================================
// characterise.cpp                              Block tables of the loop model at a corner
// ==============================================================================================
#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "characterise_measure.hpp"
#include "measure.hpp"
#include "netlist.hpp"
#include "spice.hpp"
#include "waveform.hpp"

namespace tubil {

namespace {

using namespace blocks;

// ---------------------------------------------------------------------------------------------
// Timing of every run
// ---------------------------------------------------------------------------------------------
// 50 steps a DCO cycle at 3.2 GHz. The first window of a run waits 30 ns, past the DCO's fast
// start-up drift; later windows wait for a code change only.

constexpr double step = 1.0 / (50.0 * 3.2e9);
constexpr double start_settle = 30e-9;
constexpr double band_settle = 1.0e-9;
constexpr double fine_settle = 2.5e-9;
constexpr double dco_window = 2.5e-9;
constexpr double run_limit = 4e-6;

constexpr double ilfd_settle = 5e-9;
constexpr double ilfd_window = 5e-9;
constexpr double lock_settle = 10e-9;
constexpr double lock_window = 6e-9;
constexpr double lock_tolerance = 1e-3;  // output against half the drive, 0.006 cycles in the window
constexpr double delay_window = 22e-9;

constexpr double reference_period = 10e-9;
constexpr double detector_edge = 50e-12;
constexpr double detector_span = 300e-12;  // bisection from -span to +span
constexpr double detector_step = 10e-12;

constexpr double offset_frequency = 1e6;

void note(const std::string& text) { std::cerr << "characterise: " << text << "\n"; }

std::map<std::string, std::string> code_nets(const std::string& prefix, int count) {
    std::map<std::string, std::string> nets;
    for (int bit = 0; bit < count; ++bit) nets[prefix + std::to_string(bit)] = prefix + std::to_string(bit);
    return nets;
}

// Code bits from sources through 1 kOhm, as the logic drives them.
std::string code_sources(const std::string& prefix, int count) {
    std::ostringstream text;
    for (int bit = count - 1; bit >= 0; --bit) {
        const std::string name = prefix + std::to_string(bit);
        text << "v" << name << " " << name << "_source 0 0\n"
             << "r" << name << " " << name << "_source " << name << " 1k\n";
    }
    return text.str();
}

void set_code(SpiceSession& session, const std::string& prefix, int count, int code, double vdd) {
    for (int bit = 0; bit < count; ++bit) {
        session.command("alter v" + prefix + std::to_string(bit) + " dc = " + number(((code >> bit) & 1) ? vdd : 0.0));
    }
}

std::string deck_head(const Settings& settings, const std::string& title) {
    std::ostringstream deck;
    deck << "* " << title << " at corner " << settings.corner << ", written by tubil_model model\n"
         << ".include \"" << settings.header << "\"\n"
         << ".include \"" << settings.netlist << "\"\n"
         << ".param vdd=" << number(settings.vdd) << " coil_q=" << number(settings.coil_q) << "\n"
         << ".temp " << number(settings.temperature) << "\n"
         << ".options method=trap\n\n"
         << "* supply and bias\n"
         << "vsupply vdd 0 {vdd}\n"
         << "xbias vdd 0 vdd vbn vbp bias\n";
    return deck.str();
}

// One transient, stopped at the end of each window and resumed after a change.
class Windows {
public:
    Windows(SpiceSession& session, std::string wave_path, std::string vectors, double max_step)
        : session_(session), wave_path_(std::move(wave_path)), vectors_(std::move(vectors)), max_step_(max_step) {}

    // Runs on for settle and length, returns the whole waveform and the window's bounds.
    Waveform window(double settle, double length, double& from, double& to) {
        from = time_ + settle;
        to = from + length;
        if (to > run_limit) throw std::runtime_error("run passes its limit of " + number(run_limit) + " s");
        session_.command("delete all");
        session_.command("stop when time > " + number(to));
        session_.command(started_ ? "resume" : "tran " + number(max_step_) + " " + number(run_limit) + " 0 " + number(max_step_));
        started_ = true;
        session_.command("wrdata " + wave_path_ + " " + vectors_);
        auto wave = read_waveform(wave_path_);
        if (wave.time.back() < to) throw std::runtime_error("run stopped at " + number(wave.time.back()) + " s, before " + number(to));
        time_ = wave.time.back();
        ++count_;
        return wave;
    }

    double time() const { return time_; }
    int count() const { return count_; }

private:
    SpiceSession& session_;
    std::string wave_path_;
    std::string vectors_;
    double max_step_;
    double time_ = 0.0;
    bool started_ = false;
    int count_ = 0;
};

struct Oscillation {
    double frequency = 0.0;
    double swing = 0.0;   // differential peak
    double common = 0.0;
    double current = 0.0; // mean of the third column, if any
};

// Column 0 differential, column 1 sum of the pair, column 2 an optional current.
Oscillation oscillation(const Waveform& wave, double from, double to) {
    Oscillation result;
    const auto& differential = wave.columns.at(0);
    result.swing = half_swing(wave.time, differential, from, to);
    if (result.swing < 0.05) throw std::runtime_error("no oscillation (" + number(result.swing) + " V peak)");
    result.frequency = mean_frequency(rising_crossings(wave.time, differential, 0.0, 0.2 * result.swing), from, to);
    if (wave.columns.size() > 1) result.common = 0.5 * time_average(wave.time, wave.columns[1], from, to);
    if (wave.columns.size() > 2) result.current = time_average(wave.time, wave.columns[2], from, to);
    return result;
}

void record(CharacteriseReport& report, const std::string& name, int probes, double cpu_seconds) {
    report.runs.push_back({name, probes, cpu_seconds});
    report.cpu_seconds += cpu_seconds;
    std::ostringstream text;
    text << name << " run: " << probes << " probes, " << cpu_seconds << " s CPU";
    note(text.str());
}

void figure(CharacteriseReport& report, const std::string& name, double value) { report.figures.emplace_back(name, value); }

// ---------------------------------------------------------------------------------------------
// DCO: frequency table, swing, tail current, tank and enable shift
// ---------------------------------------------------------------------------------------------

struct DcoResult {
    double common = 0.0;
};

DcoResult measure_dco(const Settings& settings, const CharacteriseOptions& options, Tables& tables, CharacteriseReport& report) {
    const std::string assembly = settings.root + "/blocks/top/dco_assembly.spice";
    const auto dco_ports = subckt_ports_in_file(assembly, "dco_assembly");
    const auto ilfd_ports = subckt_ports_in_file(settings.netlist, "ilfd");
    const auto coil_ilfd_ports = subckt_ports_in_file(settings.netlist, "coil_ilfd");
    const auto coil_dco_ports = subckt_ports_in_file(settings.netlist, "coil_dco");
    const auto slip_ports = subckt_ports_in_file(settings.netlist, "slip_div2");
    const auto outbuf_ports = subckt_ports_in_file(settings.netlist, "outbuf");

    auto dco_nets = code_nets("b", 6);
    for (auto& [port, net] : code_nets("d", 7)) dco_nets[port] = net;
    dco_nets.insert({{"vdd", "vdd"}, {"vss", "0"}, {"tp", "tp"}, {"tn", "tn"}, {"vbp", "vbp"}, {"vbn", "vbn"}, {"en", "en"}});
    auto ilfd_nets = code_nets("t", 4);
    ilfd_nets.insert({{"vdd", "vdd"}, {"vss", "0"}, {"inj", "tp"}, {"dummy", "tn"}, {"op", "ilfd_p"}, {"on", "ilfd_n"}, {"ct", "vdd"}, {"vbn", "vbn"}});

    std::ostringstream deck;
    deck << deck_head(settings, "TUBIL characterisation, DCO assembly with its loop loads");
    deck << ".include \"" << assembly << "\"\n";
    deck << "\n* codes and enables from the logic\n" << code_sources("b", 6) << code_sources("d", 7);
    deck << "ven en_source 0 {vdd}\nren en_source en 1k\n"
         << "vslip slip_source 0 {vdd}\nrslip slip_source slip_en 1k\n"
         << "vt3 t3 0 {vdd}\nvt2 t2 0 0\nvt1 t1 0 0\nvt0 t0 0 0\n";
    deck << "\n* DCO assembly\n" << instance_line("xdco", "dco_assembly", dco_ports, dco_nets) << "\n";
    deck << "\n* loads as in the loop: ILFD, slip divider, output buffer\n"
         << instance_line("xilfd", "ilfd", ilfd_ports, ilfd_nets) << "\n"
         << instance_line("xcoil_ilfd", "coil_ilfd", coil_ilfd_ports, {{"vdd", "vdd"}, {"vss", "0"}, {"a", "ilfd_p"}, {"b", "ilfd_n"}, {"ct", "vdd"}})
         << "\n"
         << instance_line("xslip", "slip_div2", slip_ports,
                          {{"vdd", "vdd"}, {"vss", "0"}, {"en", "slip_en"}, {"ip", "tp"}, {"in", "tn"}, {"op", "slip_p"}, {"on", "slip_n"}, {"vbn", "vbn"}})
         << "\n"
         << instance_line("xoutbuf", "outbuf", outbuf_ports,
                          {{"vdd", "vdd"}, {"vss", "0"}, {"ip", "tp"}, {"in", "tn"}, {"op", "out_p"}, {"on", "out_n"}, {"vbn", "vbn"}})
         << "\n"
         << "cload_out_p out_p 0 100f\ncload_out_n out_n 0 100f\n"
         << "* div2_cml and slip_xor inputs on the ILFD, slip_xor inputs on the slip divider, estimates\n"
         << "cload_ilfd_p ilfd_p 0 30f\ncload_ilfd_n ilfd_n 0 30f\n"
         << "cload_slip_p slip_p 0 10f\ncload_slip_n slip_n 0 10f\n";
    deck << "\n* a second coil, alone, for its reactance at the DCO's frequency\n"
         << instance_line("xcoil_probe", "coil_dco", coil_dco_ports, {{"vdd", "vdd"}, {"vss", "0"}, {"a", "coil_a"}, {"b", "coil_b"}, {"ct", "vdd"}})
         << "\niprobe coil_b coil_a dc 0 ac 1\n"
         << "* input of the noise analysis, which reads output noise only\nvnoise noise_input 0 dc 0 ac 1\nrnoise noise_input 0 1k\n";
    deck << "\n* a 0.8 pC differential kick starts the tank near its swing\nikick tn tp pulse(0 20m 0 10p 10p 40p)\n.end\n";
    const std::string deck_path = settings.folder + "/characterise_dco.sp";
    write_text(deck_path, deck.str());
    note("DCO run starts");

    SpiceSession session(deck_path, settings.folder + "/characterise_dco.log");
    const std::string tail = "@m.xdco.xcore.xm_tail.msky130_fd_pr__pfet_01v8[id]";
    session.command("save v(tp) v(tn) " + tail);
    Windows run(session, settings.folder + "/characterise_dco_wave.txt", "v(tp)-v(tn) v(tp)+v(tn) " + tail, step);

    int band_now = -1;
    int fine_now = -1;
    bool slip_now = true;
    auto measure = [&](int band, int fine, bool slip) {
        double settle = run.count() == 0 ? start_settle : band_settle;
        if (fine != fine_now || slip != slip_now) settle = std::max(settle, fine_settle);
        set_code(session, "b", 6, band, settings.vdd);
        set_code(session, "d", 7, fine, settings.vdd);
        session.command("alter vslip dc = " + number(slip ? settings.vdd : 0.0));
        band_now = band;
        fine_now = fine;
        slip_now = slip;
        double from = 0.0;
        double to = 0.0;
        const auto wave = run.window(settle, dco_window, from, to);
        return oscillation(wave, from, to);
    };

    // middle band: swing, tail current, enable shift from on, off, on against drift
    const int middle = options.middle_band;
    const auto first = measure(middle, 64, true);
    const auto off = measure(middle, 64, false);
    const auto second = measure(middle, 64, true);
    tables.slip_enable_shift = 0.5 * (first.frequency + second.frequency) - off.frequency;
    tables.dco_swing = 0.5 * (first.swing + second.swing);
    // pfet drain current is negative (into the drain)
    tables.dco_tail_current = std::fabs(0.5 * (first.current + second.current));
    const double centre = 0.5 * (first.frequency + second.frequency);
    const double common = 0.5 * (first.common + second.common);

    // fine law at the middle band, then sparse bands in snake order at fine 0, 64 and 127
    std::map<std::pair<int, int>, double> frequency;
    frequency[{middle, 64}] = centre;
    for (int code : options.law_codes) {
        if (code != 64) frequency[{middle, code}] = measure(middle, code, true).frequency;
    }
    // band law at mid fine code, then the fine rails at fewer bands; band changes settle at once
    auto bands = [](int stride) {
        std::vector<int> list;
        for (int band = 0; band < 63; band += stride) list.push_back(band);
        list.push_back(63);
        return list;
    };
    for (int fine : {64, 0, 127}) {
        for (int band : bands(fine == 64 ? options.band_stride : options.rail_stride)) {
            if (!frequency.count({band, fine})) frequency[{band, fine}] = measure(band, fine, true).frequency;
        }
    }
    for (const auto& [codes, value] : frequency) tables.dco.push_back({codes.first, codes.second, value});

    // coil reactance at the centre frequency, from the coil alone
    session.command("delete all");
    session.command("ac lin 1 " + number(centre) + " " + number(centre));
    const double reactance = printed_value(session.command("print imag(v(coil_a)-v(coil_b))"), "imag(v(coil_a)-v(coil_b))");
    const double loss = printed_value(session.command("print real(v(coil_a)-v(coil_b))"), "real(v(coil_a)-v(coil_b))");
    const double inductance = inductance_from_reactance(reactance, centre);

    // flicker corner of the noise at the tail's drain, first estimate of the DCO's 1/f^3 corner
    session.command("noise v(xdco.ct) vnoise dec 10 1e3 1e8");
    session.command("setplot noise1\nlet hertz = real(frequency)\nwrdata " + settings.folder + "/characterise_dco_noise.txt hertz onoise_spectrum");
    const auto spectrum = read_waveform(settings.folder + "/characterise_dco_noise.txt");
    tables.dco_flicker_corner = flicker_corner(spectrum.columns.at(0), spectrum.columns.at(1));

    const double resistance = switched_pair_resistance(tables.dco_swing, tables.dco_tail_current);
    tables.dco_tank_q = resistance / (2.0 * M_PI * centre * inductance);
    LeesonInputs leeson;
    leeson.frequency = centre;
    leeson.offset = offset_frequency;
    leeson.tank_q = tables.dco_tank_q;
    leeson.resistance = resistance;
    leeson.swing = tables.dco_swing;
    leeson.temperature = settings.temperature;
    tables.dco_phase_noise_1mhz = leeson_phase_noise(leeson);

    figure(report, "dco_centre_ghz", centre * 1e-9);
    figure(report, "dco_swing_v", tables.dco_swing);
    figure(report, "dco_tail_ma", tables.dco_tail_current * 1e3);
    figure(report, "dco_resistance_ohm", resistance);
    figure(report, "dco_coil_nh", inductance * 1e9);
    figure(report, "dco_coil_q", reactance / loss);
    figure(report, "dco_tank_q", tables.dco_tank_q);
    figure(report, "dco_pn_1mhz_dbc", tables.dco_phase_noise_1mhz);
    figure(report, "dco_flicker_corner_khz", tables.dco_flicker_corner * 1e-3);
    figure(report, "slip_enable_shift_mhz", tables.slip_enable_shift * 1e-6);
    figure(report, "dco_points", static_cast<double>(tables.dco.size()));
    record(report, "DCO", run.count() + 1, session.finish());
    return {common};
}

// ---------------------------------------------------------------------------------------------
// ILFD: free-running trim law, locking edges, prescaler delay
// ---------------------------------------------------------------------------------------------

void measure_ilfd(const Settings& settings, const CharacteriseOptions& options, double dco_common, Tables& tables,
                  CharacteriseReport& report) {
    const auto ilfd_ports = subckt_ports_in_file(settings.netlist, "ilfd");
    const auto coil_ports = subckt_ports_in_file(settings.netlist, "coil_ilfd");
    const auto divider_ports = subckt_ports_in_file(settings.netlist, "div2_cml");
    const auto converter_ports = subckt_ports_in_file(settings.netlist, "cml2cmos");
    const auto tspc_ports = subckt_ports_in_file(settings.netlist, "div8_tspc");
    const auto xor_ports = subckt_ports_in_file(settings.netlist, "slip_xor");

    auto ilfd_nets = code_nets("t", 4);
    ilfd_nets.insert({{"vdd", "vdd"}, {"vss", "0"}, {"inj", "inj"}, {"dummy", "0"}, {"op", "op"}, {"on", "on"}, {"ct", "vdd"}, {"vbn", "vbn"}});

    std::ostringstream deck;
    deck << deck_head(settings, "TUBIL characterisation, ILFD and prescaler");
    deck << "\n* trim code\n" << code_sources("t", 4)
         << "\n* DCO drive at its measured common mode and swing through a low impedance, since the swing already carries\n"
         << "* the load; off for the free-running probes\n"
         << "vdrive drive 0 sin(" << number(dco_common) << " 0 3.2e9)\n"
         << "rdrive drive inj 10\n"
         << "\n* ILFD, prescaler and loads as in the loop\n"
         << instance_line("xilfd", "ilfd", ilfd_ports, ilfd_nets) << "\n"
         << instance_line("xcoil", "coil_ilfd", coil_ports, {{"vdd", "vdd"}, {"vss", "0"}, {"a", "op"}, {"b", "on"}, {"ct", "vdd"}}) << "\n"
         << instance_line("xdivider", "div2_cml", divider_ports,
                          {{"vdd", "vdd"}, {"vss", "0"}, {"ip", "op"}, {"in", "on"}, {"op", "div_p"}, {"on", "div_n"}, {"vbn", "vbn"}})
         << "\n"
         << instance_line("xconverter", "cml2cmos", converter_ports, {{"vdd", "vdd"}, {"vss", "0"}, {"ip", "div_p"}, {"in", "div_n"}, {"out", "clock"}})
         << "\n"
         << instance_line("xtspc", "div8_tspc", tspc_ports,
                          {{"vdd", "vdd"}, {"vss", "0"}, {"clk", "clock"}, {"rst_n", "vdd"}, {"div", "div"}, {"divb", "divb"},
                           {"state2", "state2"}, {"state1", "state1"}, {"state0", "state0"}})
         << "\n"
         << instance_line("xxor", "slip_xor", xor_ports,
                          {{"vdd", "vdd"}, {"vss", "0"}, {"ap", "vdd"}, {"an", "vdd"}, {"bp", "op"}, {"bn", "on"}, {"op", "xor_p"}, {"on", "xor_n"}, {"vbn", "vbn"}})
         << "\n"
         << "* detector and logic inputs, estimates\n"
         << "cload_div div 0 5f\ncload_divb divb 0 5f\ncload_state2 state2 0 5f\ncload_state1 state1 0 5f\ncload_state0 state0 0 5f\n"
         << "cload_xor_p xor_p 0 10f\ncload_xor_n xor_n 0 10f\n"
         << "\n* differential kicks, 200 ps: the ILFD and the divider are balanced at power-up\n"
         << "ikick op on pulse(0 2m 0 20p 20p 200p 1)\nikick_div div_p div_n pulse(0 0.5m 0 20p 20p 200p 1)\n.end\n";
    const std::string deck_path = settings.folder + "/characterise_ilfd.sp";
    write_text(deck_path, deck.str());
    note("ILFD run starts");

    SpiceSession session(deck_path, settings.folder + "/characterise_ilfd.log");
    session.command("save v(op) v(on) v(drive) v(div_p) v(div_n) v(clock) v(div)");
    Windows run(session, settings.folder + "/characterise_ilfd_wave.txt", "v(op)-v(on) v(op)+v(on) v(drive) v(div_p)-v(div_n) v(clock) v(div)",
                step);
    const double drive_peak = 0.5 * tables.dco_swing;
    auto drive = [&](double amplitude, double frequency) {
        session.command("alter @vdrive[sin] = [ " + number(dco_common) + " " + number(amplitude) + " " + number(frequency) + " ]");
    };

    // free-running frequency of every code, in DCO Hz
    std::vector<double> free_running(16);
    double ilfd_swing = 0.0;
    for (int code = 0; code < 16; ++code) {
        set_code(session, "t", 4, code, settings.vdd);
        double from = 0.0;
        double to = 0.0;
        const auto wave = run.window(run.count() == 0 ? start_settle : ilfd_settle, ilfd_window, from, to);
        const auto result = oscillation(Waveform{{wave.names[0], wave.names[1]}, wave.time, {wave.columns[0], wave.columns[1]}}, from, to);
        free_running[code] = 2.0 * result.frequency;
        ilfd_swing = std::max(ilfd_swing, result.swing);
    }

    // locking edges at the chosen codes, outward from twice the free-running output
    std::vector<MeasuredRange> measured;
    for (int code : options.range_codes) {
        if (code < 0 || code > 15) throw std::runtime_error("ILFD range code out of 0 to 15");
        set_code(session, "t", 4, code, settings.vdd);
        MeasuredRange range;
        range.code = code;
        for (int side : {-1, 1}) {
            EdgeSearch search(0.01, 0.015, 5, 3);
            while (auto offset = search.next()) {
                const double input = free_running[code] * (1.0 + side * *offset);
                drive(drive_peak, input);
                double from = 0.0;
                double to = 0.0;
                const auto wave = run.window(lock_settle, lock_window, from, to);
                const auto output = oscillation(Waveform{{wave.names[0]}, wave.time, {wave.columns[0]}}, from, to);
                const bool locked = std::fabs(2.0 * output.frequency / input - 1.0) < lock_tolerance;
                search.record(locked);
            }
            (side < 0 ? range.below : range.above) = search.edge();
        }
        measured.push_back(range);
        figure(report, "ilfd_lock_below_pct_code" + std::to_string(code), range.below * 100.0);
        figure(report, "ilfd_lock_above_pct_code" + std::to_string(code), range.above * 100.0);
    }
    tables.ilfd = scaled_ranges(free_running, measured);
    tables.ilfd_swing = tables.dco_swing;

    // prescaler delay, locked at the code nearest 3.2 GHz: drive to ILFD, ILFD to div2_cml,
    // div2_cml to cml2cmos, cml2cmos to div8_tspc's output
    std::vector<std::pair<int, double>> codes;
    for (int code = 0; code < 16; ++code) codes.emplace_back(code, free_running[code]);
    const int nearest = nearest_code(codes, 3.2e9);
    set_code(session, "t", 4, nearest, settings.vdd);
    drive(drive_peak, 3.2e9);
    double from = 0.0;
    double to = 0.0;
    const auto wave = run.window(lock_settle, delay_window, from, to);
    auto edges = [&](std::size_t column, double level) {
        std::vector<double> kept;
        for (double edge : rising_crossings(wave.time, wave.columns[column], level, 0.1)) {
            if (edge >= from && edge <= to) kept.push_back(edge);
        }
        return kept;
    };
    const auto drive_edges = edges(2, dco_common);
    const auto ilfd_edges = edges(0, 0.0);
    const auto divider_edges = edges(3, 0.0);
    const auto clock_edges = edges(4, 0.5 * settings.vdd);
    const auto divided_edges = edges(5, 0.5 * settings.vdd);
    if (std::fabs(2.0 * mean_frequency(ilfd_edges, from, to) / 3.2e9 - 1.0) > lock_tolerance) {
        throw std::runtime_error("ILFD not locked at 3.2 GHz at code " + std::to_string(nearest) + " for the divider delay");
    }
    const double stage_ilfd = mean_delay(drive_edges, ilfd_edges);
    const double stage_divider = mean_delay(ilfd_edges, divider_edges);
    const double stage_converter = mean_delay(divider_edges, clock_edges);
    const double stage_tspc = mean_delay(clock_edges, divided_edges);
    tables.divider_delay = stage_ilfd + stage_divider + stage_converter + stage_tspc;

    figure(report, "ilfd_free_low_ghz", free_running.front() * 1e-9);
    figure(report, "ilfd_free_high_ghz", free_running.back() * 1e-9);
    figure(report, "ilfd_free_swing_v", ilfd_swing);
    figure(report, "ilfd_delay_code", nearest);
    figure(report, "divider_delay_ps", tables.divider_delay * 1e12);
    figure(report, "divider_delay_ilfd_ps", stage_ilfd * 1e12);
    figure(report, "divider_delay_div2_ps", stage_divider * 1e12);
    figure(report, "divider_delay_cml2cmos_ps", stage_converter * 1e12);
    figure(report, "divider_delay_div8_ps", stage_tspc * 1e12);
    record(report, "ILFD", run.count(), session.finish());
}

// ---------------------------------------------------------------------------------------------
// Detector: offset, latency, metastability window, noise
// ---------------------------------------------------------------------------------------------
// The divided edges come from a B source whose rise and fall times (ns) are node voltages set
// between trials, so one transient holds every trial. Trial k's reference edge is at
// 2 ns + k x 10 ns; the logic samples early on the reference's falling edge, 5 ns later.

void measure_detector(const Settings& settings, const CharacteriseOptions& options, Tables& tables, CharacteriseReport& report) {
    const auto ports = subckt_ports_in_file(settings.netlist, "bbpd");
    const double first_edge = 2e-9;
    std::ostringstream deck;
    deck << "* TUBIL characterisation, phase detector at corner " << settings.corner << ", written by tubil_model model\n"
         << ".include \"" << settings.header << "\"\n"
         << ".include \"" << settings.netlist << "\"\n"
         << ".param vdd=" << number(settings.vdd) << "\n.temp " << number(settings.temperature) << "\n.options method=trap\n\n"
         << "vsupply vdd 0 {vdd}\n"
         << "\n* reference at 100 MHz, 50 ps edges through the clock driver\n"
         << "vref ref_source 0 pulse(0 {vdd} " << number(first_edge - detector_edge / 2) << " 50p 50p 4.95n 10n)\n"
         << "rref ref_source ref 200\n"
         << "\n* divided clock and complement: edges at the times held on rise_at and fall_at (ns)\n"
         << "vrise rise_at 0 dc 1000\nvfall fall_at 0 dc 1000\n"
         << "bdiv div_edge 0 v = {vdd} * (min(max((time*1e9 - v(rise_at))/0.05 + 0.5, 0), 1) - min(max((time*1e9 - v(fall_at))/0.05 + 0.5, 0), 1))\n"
         << "voffset div_source div_edge dc 0 ac 1\n"
         << "bdivb divb_source 0 v = {vdd} - v(div_edge)\n"
         << "rdiv div_source div 200\nrdivb divb_source divb 200\n"
         << "\n" << instance_line("xdut", "bbpd", ports, {{"vdd", "vdd"}, {"vss", "0"}, {"clk", "ref"}, {"ip", "div"}, {"in", "divb"}, {"early", "early"}})
         << "\n* logic flip-flop input and wire\ncearly early 0 10f\n.end\n";
    const std::string deck_path = settings.folder + "/characterise_detector.sp";
    write_text(deck_path, deck.str());
    note("detector run starts");

    SpiceSession session(deck_path, settings.folder + "/characterise_detector.log");
    session.command("save v(early) v(ref) v(xdut.ip_buffered)");
    Windows run(session, settings.folder + "/characterise_detector_wave.txt", "v(early) v(xdut.ip_buffered)", detector_step);

    struct Outcome {
        bool early = false;
        std::optional<double> decision;  // s after the reference edge
        double slope = 0.0;              // V/s of the buffered divided clock at half supply
    };
    int trial = 0;
    bool state = false;
    auto attempt = [&](double lead) {
        const double reference_edge = first_edge + trial * reference_period;
        const double rise = reference_edge - lead;
        session.command("alter vrise dc = " + number(rise * 1e9));
        session.command("alter vfall dc = " + number((rise + 0.5 * reference_period) * 1e9));
        double from = 0.0;
        double to = 0.0;
        const double settle = reference_edge + 0.6 * reference_period - run.time();
        const auto wave = run.window(settle, 0.0, from, to);
        ++trial;
        Outcome outcome;
        const double sample = reference_edge + 0.5 * reference_period - 0.1e-9;
        outcome.early = sample_at(wave.time, wave.columns[0], sample) > 0.5 * settings.vdd;
        if (outcome.early != state) {
            // settled: 90 % of the supply for a rise, 10 % for a fall
            std::vector<double> inverted(wave.columns[0].size());
            for (std::size_t index = 0; index < inverted.size(); ++index) inverted[index] = settings.vdd - wave.columns[0][index];
            const auto& signal = outcome.early ? wave.columns[0] : inverted;
            for (double edge : rising_crossings(wave.time, signal, 0.9 * settings.vdd, 0.1)) {
                if (edge > reference_edge && edge < sample) outcome.decision = edge - reference_edge;
            }
            if (!outcome.decision) throw std::runtime_error("detector output changed with no settled edge");
        }
        state = outcome.early;
        const auto buffered = rising_crossings(wave.time, wave.columns[1], 0.5 * settings.vdd, 0.1);
        for (double edge : buffered) {
            if (edge > rise - 0.2e-9 && edge < rise + 1e-9) {
                const double before = sample_at(wave.time, wave.columns[1], edge - 2e-12);
                const double after = sample_at(wave.time, wave.columns[1], edge + 2e-12);
                outcome.slope = (after - before) / 4e-12;
            }
        }
        return outcome;
    };

    // start with a late decision, then bisect the flip point
    attempt(-detector_span);
    std::vector<Trial> trials;
    double low = -detector_span;
    double high = detector_span;
    for (int count = 0; count < options.detector_halvings; ++count) {
        const double middle = 0.5 * (low + high);
        const auto outcome = attempt(middle);
        trials.push_back({middle, outcome.early});
        (outcome.early ? high : low) = middle;
    }
    trials.push_back({-detector_span, false});
    const double flip = flip_lead(trials);

    // decision times near and far from the flip point, each from the opposite state
    DecisionTimes times;
    attempt(flip - 50e-12);
    auto timed = [&](double lead, bool early) {
        const auto outcome = attempt(lead);
        if (outcome.early != early || !outcome.decision) {
            throw std::runtime_error("detector decided " + std::string(outcome.early ? "early" : "late") + " at lead " + number(lead * 1e12) +
                                     " ps, past the flip point");
        }
        return outcome;
    };
    const auto near_early = timed(flip + times.near_distance, true);
    times.near_early = *near_early.decision;
    times.near_late = *timed(flip - times.near_distance, false).decision;
    times.far_early = *timed(flip + times.far_distance, true).decision;
    times.far_late = *timed(flip - times.far_distance, false).decision;
    const auto timing = detector_timing(times, 0.5 * reference_period);
    if (!(near_early.slope > 0.0)) throw std::runtime_error("no rising edge of the buffered divided clock in the timed trial");

    // input noise: the data buffer's output noise at its switching point over its slope
    session.command("delete all");
    const auto sweep = session.command("dc voffset 0 " + number(settings.vdd) + " 0.005\nwrdata " + settings.folder +
                                       "/characterise_detector_dc.txt v(xdut.ip_buffered)");
    (void)sweep;
    const auto transfer = read_waveform(settings.folder + "/characterise_detector_dc.txt");
    const auto threshold = rising_crossings(transfer.time, transfer.columns[0], 0.5 * settings.vdd, 0.0);
    if (threshold.size() != 1) throw std::runtime_error("buffered divided clock crosses half supply " + std::to_string(threshold.size()) + " times in the sweep");
    session.command("alter voffset dc = " + number(threshold.front()));
    const auto noise = session.command("noise v(xdut.ip_buffered) voffset dec 20 1e6 1e11\nsetplot noise2\nprint onoise_total");
    const double output_noise = printed_value(noise, "onoise_total");
    // two matched paths, reference and divided, add in power
    tables.detector_noise = std::sqrt(2.0) * output_noise / near_early.slope;

    tables.detector_offset = -flip;
    tables.detector_latency = timing.latency;
    tables.detector_window = timing.window;

    figure(report, "detector_offset_ps", tables.detector_offset * 1e12);
    figure(report, "detector_latency_ns", tables.detector_latency * 1e9);
    figure(report, "detector_tau_ps", timing.tau * 1e12);
    figure(report, "detector_window_s", tables.detector_window);
    figure(report, "detector_noise_fs", tables.detector_noise * 1e15);
    figure(report, "detector_buffer_noise_mv", output_noise * 1e3);
    figure(report, "detector_threshold_v", threshold.front());
    record(report, "detector", trial + 2, session.finish());
}

// ---------------------------------------------------------------------------------------------
// Checker: comparator trips, beat level, filter corner
// ---------------------------------------------------------------------------------------------

void measure_checker(const Settings& settings, double dco_common, double ilfd_swing, Tables& tables, CharacteriseReport& report) {
    const auto divider_ports = subckt_ports_in_file(settings.netlist, "slip_div2");
    const auto xor_ports = subckt_ports_in_file(settings.netlist, "slip_xor");
    const auto filter_ports = subckt_ports_in_file(settings.netlist, "slip_filter");
    const auto comparator_ports = subckt_ports_in_file(settings.netlist, "slip_comp");
    const double beat_frequency = 1.616e9;

    std::ostringstream deck;
    deck << deck_head(settings, "TUBIL characterisation, beat checker");
    deck << "\n* reference, CMOS edges through the clock driver\n"
         << "vref ref_source 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)\nrref ref_source ref 200\ncref ref 0 5f\n"
         << "ven en_source 0 0\nren en_source en 1k\ncen en 0 5f\n"
         << "\n* DCO tank and ILFD tank, off until the beat part\n"
         << "vtp tp_source 0 sin(" << number(dco_common) << " 0 3.2e9 0 0 0)\n"
         << "vtn tn_source 0 sin(" << number(dco_common) << " 0 3.2e9 0 0 180)\n"
         << "rtp tp_source tp 250\nrtn tn_source tn 250\n"
         << "vilfd_p ilfd_p_source 0 sin({vdd} 0 " << number(beat_frequency) << " 0 0 0)\n"
         << "vilfd_n ilfd_n_source 0 sin({vdd} 0 " << number(beat_frequency) << " 0 0 180)\n"
         << "rbp ilfd_p_source ilfd_p 200\nrbn ilfd_n_source ilfd_n 200\n"
         << "\n* chain; the level source sits in series with the comparator's positive input, the ac sources\n"
         << "* in series with the XOR outputs\n"
         << instance_line("xdivider", "slip_div2", divider_ports,
                          {{"vdd", "vdd"}, {"vss", "0"}, {"en", "en"}, {"ip", "tp"}, {"in", "tn"}, {"op", "div_p"}, {"on", "div_n"}, {"vbn", "vbn"}})
         << "\n"
         << instance_line("xxor", "slip_xor", xor_ports,
                          {{"vdd", "vdd"}, {"vss", "0"}, {"ap", "div_p"}, {"an", "div_n"}, {"bp", "ilfd_p"}, {"bn", "ilfd_n"}, {"op", "xor_p"}, {"on", "xor_n"}, {"vbn", "vbn"}})
         << "\n"
         << "vac_p xor_p filter_in_p dc 0 ac 0.5\nvac_n xor_n filter_in_n dc 0 ac 0.5 180\n"
         << instance_line("xfilter", "slip_filter", filter_ports, {{"vdd", "vdd"}, {"vss", "0"}, {"ip", "filter_in_p"}, {"in", "filter_in_n"}, {"op", "filter_p"}, {"on", "filter_n"}})
         << "\n"
         << "vlevel comparator_p filter_p dc 0\n"
         << instance_line("xcomparator", "slip_comp", comparator_ports, {{"vdd", "vdd"}, {"vss", "0"}, {"clk", "ref"}, {"ip", "comparator_p"}, {"in", "filter_n"}, {"out", "slip"}})
         << "\ncslip slip 0 5f\n.end\n";
    const std::string deck_path = settings.folder + "/characterise_checker.sp";
    write_text(deck_path, deck.str());
    note("checker run starts");

    SpiceSession session(deck_path, settings.folder + "/characterise_checker.log");
    session.command("save v(slip) v(filter_p) v(filter_n)");
    Windows run(session, settings.folder + "/characterise_checker_wave.txt", "v(slip) v(filter_p)-v(filter_n)", 12.5e-12);

    // comparator state 5.5 ns after each reference edge (edges at 2.5 ns + k x 10 ns)
    int cycle = 0;
    auto state_after = [&](double level) {
        session.command("alter vlevel dc = " + number(level));
        const double sample = 2.5e-9 + cycle * reference_period + 5.5e-9;
        ++cycle;
        double from = 0.0;
        double to = 0.0;
        const auto wave = run.window(sample - run.time(), 0.0, from, to);
        return sample_at(wave.time, wave.columns[0], sample) > 0.5 * settings.vdd;
    };
    Staircase staircase;
    const double level_step = 0.25e-3;
    const int step_limit = 80;
    state_after(-16e-3);
    state_after(-16e-3);
    double level = -4e-3;
    for (int count = 0; count < step_limit; ++count, level += level_step) {
        staircase.rising.push_back(level);
        staircase.rising_state.push_back(state_after(level));
        if (staircase.rising_state.back()) break;
    }
    for (int count = 0; count < step_limit; ++count, level -= level_step) {
        staircase.falling.push_back(level);
        staircase.falling_state.push_back(state_after(level));
        if (!staircase.falling_state.back()) break;
    }
    const auto trips = staircase_trips(staircase);
    tables.checker_hysteresis = trips.hysteresis();
    const int staircase_steps = cycle;

    // beat: DCO at its swing, ILFD stand-in 1 % off half the DCO
    session.command("alter vlevel dc = 0");
    session.command("alter ven dc = " + number(settings.vdd));
    const double tank = 0.5 * tables.dco_swing;
    const double ilfd = 0.5 * ilfd_swing;
    session.command("alter @vtp[sin] = [ " + number(dco_common) + " " + number(tank) + " 3.2e9 0 0 0 ]");
    session.command("alter @vtn[sin] = [ " + number(dco_common) + " " + number(tank) + " 3.2e9 0 0 180 ]");
    session.command("alter @vilfd_p[sin] = [ " + number(settings.vdd) + " " + number(ilfd) + " " + number(beat_frequency) + " 0 0 0 ]");
    session.command("alter @vilfd_n[sin] = [ " + number(settings.vdd) + " " + number(ilfd) + " " + number(beat_frequency) + " 0 0 180 ]");
    double from = 0.0;
    double to = 0.0;
    const auto wave = run.window(30e-9, 1.1 / (beat_frequency - 1.6e9), from, to);
    tables.checker_beat_swing = half_swing(wave.time, wave.columns[1], from, to);

    // filter corner with the chain at rest
    session.command("delete all");
    session.command("alter ven dc = 0");
    for (const char* source : {"vtp", "vtn"}) session.command("alter @" + std::string(source) + "[sin] = [ " + number(dco_common) + " 0 3.2e9 0 0 0 ]");
    for (const char* source : {"vilfd_p", "vilfd_n"}) {
        session.command("alter @" + std::string(source) + "[sin] = [ " + number(settings.vdd) + " 0 " + number(beat_frequency) + " 0 0 0 ]");
    }
    session.command("ac dec 40 1e6 1e10\nlet gain = mag(v(filter_p) - v(filter_n))\nlet hertz = real(frequency)\nwrdata " + settings.folder +
                    "/characterise_checker_ac.txt hertz gain");
    const auto sweep = read_waveform(settings.folder + "/characterise_checker_ac.txt");
    tables.checker_filter_corner = corner_frequency(sweep.columns.at(0), sweep.columns.at(1));

    figure(report, "checker_hysteresis_mv", tables.checker_hysteresis * 1e3);
    figure(report, "checker_offset_mv", trips.offset() * 1e3);
    figure(report, "checker_beat_mv", tables.checker_beat_swing * 1e3);
    figure(report, "checker_corner_mhz", tables.checker_filter_corner * 1e-6);
    record(report, "checker", staircase_steps + 2, session.finish());
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// All blocks
// ---------------------------------------------------------------------------------------------

Tables characterise(const Settings& settings, const CharacteriseOptions& options, CharacteriseReport* report) {
    CharacteriseReport local;
    CharacteriseReport& out = report ? *report : local;
    Tables tables;
    tables.corner = settings.corner;
    tables.origin = "tubil_model model at corner " + settings.corner + ", every block as transistors";

    measure_detector(settings, options, tables, out);
    const auto dco = measure_dco(settings, options, tables, out);
    measure_ilfd(settings, options, dco.common, tables, out);
    double ilfd_swing = 0.0;
    for (const auto& [name, value] : out.figures) {
        if (name == "ilfd_free_swing_v") ilfd_swing = value;
    }
    measure_checker(settings, dco.common, ilfd_swing, tables, out);
    return tables;
}

}  // namespace tubil
