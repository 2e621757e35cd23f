// ==============================================================================================
// waveform.hpp                                  Waveforms written by ngspice wrdata
// ==============================================================================================
#pragma once

#include <string>
#include <vector>

namespace tubil {

// One time column and one or more named value columns.
struct Waveform {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    std::size_t column(const std::string& name) const;
    std::size_t size() const { return time.size(); }
};

// Reads a file written with wr_singlescale and wr_vecnames set. A missing file, a short file, a
// row of the wrong width, a word that is not a number or time running backwards throws.
Waveform read_waveform(const std::string& path);
Waveform parse_waveform(const std::string& text, const std::string& origin);

}  // namespace tubil
