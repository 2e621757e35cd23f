// ==============================================================================================
// test_hb_command.cpp                           Tests of the hb subcommand
// ==============================================================================================
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "hb/harmonic_balance.hpp"

using namespace tubil::hb;

namespace {

const std::string example =
    "hb --pair-sweep tests/cases/hb-pair-tanh.txt --tail-sweep tests/cases/hb-tail-exp.txt --inductance 7.957747e-9 "
    "--frequency 1.6e9 --q 10 ";
const std::string described = "hb --nonlinearity tanh --injection exp --q 10 --g 0.08 ";

struct Output {
    int status = 0;
    std::string text;
};

Output capture(const std::string& arguments) {
    Output output;
    FILE* pipe = popen((check::program() + " " + arguments + " 2>/dev/null").c_str(), "r");
    check::that(pipe != nullptr, "program starts");
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) output.text += buffer;
    output.status = pclose(pipe);
    return output;
}

// Rows of numbers after the comment and header lines
std::vector<std::vector<double>> table(const std::string& text) {
    std::vector<std::vector<double>> rows;
    std::istringstream lines(text);
    std::string line;
    bool header = false;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        if (!header) {
            header = true;
            continue;
        }
        std::istringstream words(line);
        std::vector<double> row;
        for (double value; words >> value;) row.push_back(value);
        check::that(words.eof(), "row of numbers: " + line);
        rows.push_back(row);
    }
    return rows;
}

double described_side_pct(double amplitude) {
    const Nonlinearity tanh_pair{[](double x) { return std::tanh(x); }};
    const auto result = estimate(tanh_pair, [amplitude](double phase) { return std::exp(amplitude * std::cos(phase)); }, 10.0, 0.08, 2, 2);
    return 100.0 * result.k_term.highest / 20.0;
}

}  // namespace

TEST_CASE("hb command: described case prints one row for each amplitude") {
    const auto output = capture(described + "--n 2 --terms 2 --amplitude 0.1,0.2,0.5");
    check::that(output.status == 0, "exit status 0");
    const auto rows = table(output.text);
    check::that(rows.size() == 3, "three rows");
    const double amplitudes[] = {0.1, 0.2, 0.5};
    for (std::size_t i = 0; i < rows.size(); ++i) {
        check::that(rows[i].size() == 5, "five columns");
        check::near(rows[i][0], amplitudes[i], 1e-9, "amplitude column");
        check::near(rows[i][4], described_side_pct(amplitudes[i]), 1e-4 * rows[i][4], "k-term either side in percent");
        check::that(rows[i][1] <= rows[i][2], "one term within two");
    }
}

TEST_CASE("hb command: committed example sweeps give the described case's range") {
    // 2 mA tanh(v / 0.1 V) and 2 mA exp(v / 0.1 V): amplitudes of 0.01 to 0.05 V are A = 0.1 to 0.5
    const auto output = capture(example + "--amplitude 0.01,0.02,0.05");
    check::that(output.status == 0, "exit status 0");
    const auto rows = table(output.text);
    check::that(rows.size() == 3, "three rows");
    const double amplitudes[] = {0.1, 0.2, 0.5};
    for (std::size_t i = 0; i < rows.size(); ++i) {
        check::that(rows[i].size() == 7, "seven columns");
        check::near(rows[i][6], described_side_pct(amplitudes[i]), 2e-3 * rows[i][6], "either side in percent, A " + std::to_string(amplitudes[i]));
        check::that(rows[i][4] < 3.2 && rows[i][5] > 3.2, "edges about 3.2 GHz");
        check::near(rows[i][5] - 3.2, 3.2 - rows[i][4], 1e-6, "even injection: symmetric edges");
    }
}

TEST_CASE("hb command: a measured swing gives the tank's resistance") {
    // the example's tank at Q 10 and 800 ohm swings 1.01449 V
    const std::string sweeps = "hb --pair-sweep tests/cases/hb-pair-tanh.txt --tail-sweep tests/cases/hb-tail-exp.txt ";
    const auto output = capture(sweeps + "--inductance 7.957747e-9 --frequency 1.6e9 --swing 1.01449 --amplitude 0.02");
    check::that(output.status == 0, "exit status 0");
    check::that(output.text.find("Rp 800") != std::string::npos, "Rp 800 ohm in the header");
    const auto rows = table(output.text);
    check::that(rows.size() == 1, "one row");
    check::near(rows[0][6], described_side_pct(0.2), 2e-3 * rows[0][6], "either side in percent");
}

TEST_CASE("hb command: a pair family without tail dependence does not lock") {
    // the same sweep at three offsets: the tail current never moves, so the range is zero
    const std::string family = "hb --pair-family -0.05=tests/cases/hb-pair-tanh.txt,0=tests/cases/hb-pair-tanh.txt,"
                               "0.05=tests/cases/hb-pair-tanh.txt --inductance 7.957747e-9 --frequency 1.6e9 --q 10 ";
    const auto output = capture(family + "--amplitude 0.02,0.05");
    check::that(output.status == 0, "exit status 0");
    const auto rows = table(output.text);
    check::that(rows.size() == 2, "two rows");
    for (const auto& row : rows) {
        check::that(row.size() == 5, "five columns");
        check::near(row[1], 1.01449, 1e-3, "free-running swing at Rp 800 ohm");
        check::near(row[2], 3.2, 1e-9, "low edge at the centre");
        check::near(row[3], 3.2, 1e-9, "high edge at the centre");
    }
    check::that(capture(family + "--amplitude 0.06").status != 0, "amplitude beyond the offsets");
    check::that(capture("hb --pair-family 0=tests/cases/hb-pair-tanh.txt,0.05=tests/cases/hb-pair-tanh.txt --inductance 8e-9 "
                        "--frequency 1.6e9 --q 10 --amplitude 0.01").status != 0,
                "two members");
    check::that(capture("hb --pair-family -0.05=tests/cases/hb-pair-tanh.txt,0=tests/cases/hb-sweep-garbled.txt,"
                        "0.05=tests/cases/hb-pair-tanh.txt --inductance 8e-9 --frequency 1.6e9 --q 10 --amplitude 0.01").status != 0,
                "garbled member");
    check::that(capture("hb --pair-family tests/cases/hb-pair-tanh.txt --inductance 8e-9 --frequency 1.6e9 --q 10 "
                        "--amplitude 0.01").status != 0,
                "member without an offset");
    check::that(capture(family + "--amplitude 0.01 --terms 2").status != 0, "terms do not apply");
}

TEST_CASE("hb command: bad arguments and inputs fail") {
    const std::vector<std::string> bad = {
        "hb",
        described + "--amplitude 0.1 --wobble 3",
        described + "--amplitude",
        described + "--amplitude 0.1,,0.2",
        described + "--amplitude 0.1,",
        described + "--amplitude -0.1",
        described + "--amplitude 0.1 --n 1",
        described + "--amplitude 0.1 --terms 0",
        described + "--amplitude 0.1 --terms 1.5",
        described + "--amplitude 0.1 --q 11",
        "hb --nonlinearity tanh --injection exp --q ten --g 0.08 --amplitude 0.1",
        "hb --nonlinearity sine --injection exp --q 10 --g 0.08 --amplitude 0.1",
        "hb --nonlinearity tanh --injection step --q 10 --g 0.08 --amplitude 0.1",
        "hb --nonlinearity tanh --injection exp --q 10 --g 1.0 --amplitude 0.1",
        "hb --nonlinearity tanh --injection exp --q 10 --g 0.01 --amplitude 0.1",
        described + "--amplitude 0.1 --pair-sweep tests/cases/hb-pair-tanh.txt",
        example + "--amplitude 0.2",
        example + "--amplitude 0.01 --capacitance 1e-12",
        example + "--amplitude 0.01 --resistance 800",
        example + "--amplitude 0.01 --swing 1.0",
        example + "--amplitude 0.01 --q 10",
        example + "--amplitude 0.01 --g 0.08",
        "hb --pair-sweep tests/cases/hb-sweep-garbled.txt --tail-sweep tests/cases/hb-tail-exp.txt --inductance 8e-9 "
        "--frequency 1.6e9 --q 10 --amplitude 0.01",
        "hb --pair-sweep tests/cases/hb-sweep-short.txt --tail-sweep tests/cases/hb-tail-exp.txt --inductance 8e-9 "
        "--frequency 1.6e9 --q 10 --amplitude 0.01",
        "hb --pair-sweep tests/cases/hb-pair-tanh.txt --tail-sweep tests/cases/hb-sweep-absent.txt --inductance 8e-9 "
        "--frequency 1.6e9 --q 10 --amplitude 0.01",
    };
    for (const auto& arguments : bad) check::that(capture(arguments).status != 0, "fails: " + arguments);
}
