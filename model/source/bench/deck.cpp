// ==============================================================================================
// deck.cpp                                      Deck parts shared by the block benches
// ==============================================================================================
#include "deck.hpp"

#include <sstream>

#include "netlist.hpp"

namespace tubil {

std::map<std::string, std::string> code_nets(const std::string& prefix, int count) {
    std::map<std::string, std::string> nets;
    for (int bit = 0; bit < count; ++bit) nets[prefix + std::to_string(bit)] = prefix + std::to_string(bit);
    return nets;
}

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

std::string deck_head(const Settings& settings, const std::string& title, const std::string& include) {
    std::ostringstream deck;
    deck << "* " << title << " at corner " << settings.corner << "\n"
         << ".include \"" << settings.header << "\"\n"
         << ".include \"" << settings.netlist << "\"\n";
    if (!include.empty()) deck << ".include \"" << settings.root << "/" << include << "\"\n";
    deck << ".param vdd=" << number(settings.vdd) << " coil_q=" << number(settings.coil_q) << "\n"
         << ".temp " << number(settings.temperature) << "\n"
         << ".options method=trap\n\n"
         << "* supply and bias\n"
         << "vsupply vdd 0 {vdd}\n"
         << "xbias vdd 0 vdd vbn vbp bias\n";
    return deck.str();
}

}  // namespace tubil
