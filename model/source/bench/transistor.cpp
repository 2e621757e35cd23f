// ==============================================================================================
// transistor.cpp                                Ten reference cycles on transistors
// ==============================================================================================
#include "transistor.hpp"

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "measure.hpp"
#include "netlist.hpp"
#include "spice.hpp"

namespace tubil {

// ---------------------------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------------------------

static int fine_code_at(const Waveform& wave, double at, double vdd) {
    int code = 0;
    for (int bit = 6; bit >= 0; --bit) {
        const double level = sample_at(wave.time, wave.columns[wave.column(transistor_column::fine_bit(bit))], at);
        code = 2 * code + (level > 0.5 * vdd ? 1 : 0);
    }
    return code;
}

TransistorFigures transistor_figures(const Waveform& wave, double vdd, int cycles) {
    if (cycles < 1) throw std::invalid_argument("no cycle to count");
    const auto reference = rising_crossings(wave.time, wave.columns[wave.column(transistor_column::reference)], 0.5 * vdd, 0.1 * vdd);
    const auto divided = rising_crossings(wave.time, wave.columns[wave.column(transistor_column::divided)], 0.5 * vdd, 0.1 * vdd);
    if (static_cast<int>(reference.size()) < start_edges + cycles + 1) throw std::runtime_error("too few reference edges");

    // divided edge paired with each reference edge
    std::vector<double> edges;
    for (int cycle = 0; cycle <= cycles; ++cycle) {
        const double at = reference[start_edges + cycle];
        double best = -1.0;
        for (double edge : divided) {
            if (best < 0.0 || std::fabs(edge - at) < std::fabs(best - at)) best = edge;
        }
        if (best < 0.0 || std::fabs(best - at) > 0.5 * reference_period) {
            throw std::runtime_error("no divided edge within half a cycle of reference edge " + std::to_string(cycle));
        }
        if (!edges.empty() && best <= edges.back()) throw std::runtime_error("two reference edges share one divided edge");
        edges.push_back(best);
    }

    TransistorFigures figures;
    const double first = reference[start_edges];
    const double last = reference[start_edges + cycles];
    figures.phase_error_ps = (edges.front() - first) * 1e12;

    // DCO cycles between divided edges
    const auto& dco = wave.columns[wave.column(transistor_column::dco)];
    const double swing = half_swing(wave.time, dco, first, last);
    if (swing < 0.05) throw std::runtime_error("DCO not oscillating over the counted cycles");
    const auto dco_edges = rising_crossings(wave.time, dco, 0.0, 0.2 * swing);
    int total = 0;
    for (int cycle = 0; cycle < cycles; ++cycle) {
        const int count = edges_between(dco_edges, edges[cycle], edges[cycle + 1]);
        total += count;
        figures.count_error = std::max(figures.count_error, std::abs(count - static_cast<int>(divide_ratio)));
    }
    figures.count_mean = static_cast<double>(total) / cycles;

    // correction against the first phase error
    if (std::fabs(figures.phase_error_ps) < 2.0) throw std::runtime_error("first phase error under 2 ps, so its sign is not known");
    figures.fine_start = fine_code_at(wave, first - 1e-9, vdd);
    figures.fine_first = fine_code_at(wave, reference[start_edges + 1] - 1e-9, vdd);
    figures.fine_end = fine_code_at(wave, last - 1e-9, vdd);
    const int move = figures.fine_first - figures.fine_start;
    if (move != 0) {
        const bool early = figures.phase_error_ps < 0.0;
        figures.correction = (early == (move < 0)) ? 1 : -1;
    }

    figures.analog_power_mw = -vdd * time_average(wave.time, wave.columns[wave.column(transistor_column::supply)], first, last) * 1e3;
    return figures;
}

// ---------------------------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------------------------

TransistorRun run_transistor(const Settings& settings, const Preset& preset, const TransistorOptions& options) {
    std::ostringstream deck;
    deck << "* TUBIL ten reference cycles on transistors, started in lock, at corner " << settings.corner << "\n"
         << ".include \"" << settings.header << "\"\n"
         << ".include \"" << settings.netlist << "\"\n"
         << ".include \"" << settings.root << "/blocks/top/dco_assembly.spice\"\n"
         << ".include \"" << logic_file(settings) << "\"\n"
         << ".include \"" << settings.root << "/blocks/top/tubil_top.spice\"\n"
         << ".param vdd=" << number(settings.vdd) << " coil_q=" << number(settings.coil_q) << "\n"
         << ".temp " << number(settings.temperature) << "\n"
         << ".options method=trap\n\n"
         << "* supply of the IP's analog blocks\n"
         << "vanalog vdd_analog 0 {vdd}\n\n"
         << reference_lines(settings.vdd) << "\n"
         << "* the IP, its output loads\n"
         << "xtop vdd_analog 0 ref rst_n clk_outp clk_outn lock tubil_top preset_band=" << preset.band << " preset_fine=" << preset.fine
         << " preset_ilfd=" << preset.ilfd << "\n"
         << "cload_outp clk_outp 0 100f\ncload_outn clk_outn 0 100f\n\n"
         << "* preset voltages: both tanks 20 mV off balance about their common mode\n"
         << ".ic v(xtop.tp)=" << number(preset.dco_common + 0.02) << " v(xtop.tn)=" << number(preset.dco_common - 0.02)
         << " v(xtop.ilfd_p)=" << number(preset.ilfd_common + 0.02) << " v(xtop.ilfd_n)=" << number(preset.ilfd_common - 0.02) << "\n"
         << ".end\n";
    const std::string deck_path = settings.folder + "/transistor.sp";
    write_text(deck_path, deck.str());

    SpiceSession session(deck_path, settings.folder + "/transistor.log");
    std::string bits;
    for (int bit = 6; bit >= 0; --bit) bits += " v(xtop.d" + std::to_string(bit) + ")";
    session.command("save v(xtop.tp) v(xtop.tn) i(vanalog) v(ref) v(xtop.div) v(lock)" + bits);

    const std::string wave_path = settings.folder + "/transistor_wave.txt";
    auto tank_frequency = [](const Waveform& wave, double from, double to) {
        const auto& dco = wave.columns[2];
        const double swing = half_swing(wave.time, dco, from, to);
        if (swing < 0.05) throw std::runtime_error("DCO not oscillating at the first divided edge");
        return mean_frequency(rising_crossings(wave.time, dco, 0.0, 0.2 * swing), from, to);
    };
    TransistorRun result;
    result.start = run_from_first_edge(session, "xtop.div", "v(xtop.tp)-v(xtop.tn)", tank_frequency, options.offset, options.cycles,
                                       dco_step, settings.vdd, wave_path);
    std::string fine_names;
    for (int bit = 6; bit >= 0; --bit) {
        session.command("let " + transistor_column::fine_bit(bit) + " = v(xtop.d" + std::to_string(bit) + ")");
        fine_names += " " + transistor_column::fine_bit(bit);
    }
    session.command("let dco = v(xtop.tp)-v(xtop.tn)\nlet supply = i(vanalog)\nlet reference = v(ref)\nlet divided = v(xtop.div)");
    session.command("wrdata " + wave_path + " dco supply reference divided" + fine_names);
    result.cpu_seconds = session.finish();

    const auto wave = read_waveform(wave_path);
    if (wave.time.back() < result.start.stop - dco_step) throw std::runtime_error("transistor run ended early");
    result.figures = transistor_figures(wave, settings.vdd, options.cycles);
    return result;
}

}  // namespace tubil
