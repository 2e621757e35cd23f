// ==============================================================================================
// activity.cpp                                  Switching activity from SAIF onto a netlist
// ==============================================================================================
#include "activity.hpp"

#include <cctype>
#include <sstream>
#include <stdexcept>

namespace tubil {

namespace {

// ---------------------------------------------------------------------------------------------
// SAIF as a tree of lists
// ---------------------------------------------------------------------------------------------

struct Node {
    std::string atom;             // empty for a list
    std::vector<Node> children;
    bool list = false;
};

class SaifParser {
public:
    SaifParser(const std::string& text, const std::string& origin) : text_(text), origin_(origin) {}

    Node file() {
        skip_space();
        if (position_ >= text_.size() || text_[position_] != '(') fail("does not start with a list");
        Node root = list();
        skip_space();
        if (position_ != text_.size()) fail("text after the file's closing bracket");
        return root;
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error(origin_ + ": SAIF " + what + " (line " + std::to_string(line()) + ")");
    }

private:
    const std::string& text_;
    const std::string& origin_;
    std::size_t position_ = 0;

    int line() const {
        int count = 1;
        for (std::size_t index = 0; index < position_ && index < text_.size(); ++index) count += text_[index] == '\n';
        return count;
    }

    void skip_space() {
        while (position_ < text_.size()) {
            if (std::isspace(static_cast<unsigned char>(text_[position_]))) {
                ++position_;
            } else if (text_.compare(position_, 2, "//") == 0) {
                while (position_ < text_.size() && text_[position_] != '\n') ++position_;
            } else {
                break;
            }
        }
    }

    Node list() {
        Node node;
        node.list = true;
        ++position_;
        for (;;) {
            skip_space();
            if (position_ >= text_.size()) fail("ends inside a list");
            const char character = text_[position_];
            if (character == ')') {
                ++position_;
                return node;
            }
            node.children.push_back(character == '(' ? list() : atom());
        }
    }

    // An atom keeps its escapes; a quoted string loses its quotes.
    Node atom() {
        Node node;
        if (text_[position_] == '"') {
            const std::size_t end = text_.find('"', position_ + 1);
            if (end == std::string::npos) fail("string not closed");
            node.atom = text_.substr(position_ + 1, end - position_ - 1);
            position_ = end + 1;
            return node;
        }
        while (position_ < text_.size()) {
            const char character = text_[position_];
            if (std::isspace(static_cast<unsigned char>(character)) || character == '(' || character == ')') break;
            if (character == '\\') {
                if (position_ + 1 >= text_.size()) fail("ends in an escape");
                node.atom += text_.substr(position_, 2);
                position_ += 2;
            } else {
                node.atom += character;
                ++position_;
            }
        }
        return node;
    }
};

std::string unescaped(const std::string& name) {
    std::string result;
    for (std::size_t index = 0; index < name.size(); ++index) {
        if (name[index] == '\\' && index + 1 < name.size()) ++index;
        result += name[index];
    }
    return result;
}

std::string escaped(const std::string& name) {
    std::string result;
    for (char character : name) {
        if (!std::isalnum(static_cast<unsigned char>(character)) && character != '_') result += '\\';
        result += character;
    }
    return result;
}

const std::string& keyword(const Node& node) {
    static const std::string none;
    return node.list && !node.children.empty() && !node.children.front().list ? node.children.front().atom : none;
}

std::uint64_t count(const std::string& text, const SaifParser& parser) {
    if (text.empty() || text.size() > 19) parser.fail("count '" + text + "' is not a whole number");
    for (char character : text) {
        if (!std::isdigit(static_cast<unsigned char>(character))) parser.fail("count '" + text + "' is not a whole number");
    }
    return std::stoull(text);
}

// "(TIMESCALE 1ps)" or "(TIMESCALE 1 ps)"
void read_timescale(const Node& node, Activity& activity, const SaifParser& parser) {
    std::string text;
    for (std::size_t index = 1; index < node.children.size(); ++index) {
        if (node.children[index].list) parser.fail("TIMESCALE holds a list");
        text += node.children[index].atom;
    }
    std::size_t digits = 0;
    while (digits < text.size() && std::isdigit(static_cast<unsigned char>(text[digits]))) ++digits;
    const std::string multiplier = text.substr(0, digits);
    activity.unit = text.substr(digits);
    if (multiplier != "1" && multiplier != "10" && multiplier != "100") parser.fail("TIMESCALE multiplier '" + multiplier + "'");
    if (activity.unit != "s" && activity.unit != "ms" && activity.unit != "us" && activity.unit != "ns" && activity.unit != "ps" &&
        activity.unit != "fs") {
        parser.fail("TIMESCALE unit '" + activity.unit + "'");
    }
    activity.multiplier = std::stoi(multiplier);
}

// "(name (T0 n) (T1 n) (TX n) (TC n) ...)"
NetActivity read_net(const Node& node, const SaifParser& parser) {
    NetActivity net;
    for (std::size_t index = 1; index < node.children.size(); ++index) {
        const Node& entry = node.children[index];
        if (!entry.list || entry.children.size() != 2 || entry.children[1].list) parser.fail("net " + node.children[0].atom + " garbled");
        const std::string& name = keyword(entry);
        const std::uint64_t value = count(entry.children[1].atom, parser);
        if (name == "T0") {
            net.low = value;
        } else if (name == "T1") {
            net.high = value;
        } else if (name == "TX" || name == "TZ" || name == "TB") {
            net.other += value;
        } else if (name == "TC") {
            net.toggles = value;
        }
    }
    return net;
}

struct SaifWalk {
    const SaifParser& parser;
    const std::string& scope;
    Activity& activity;
    bool scope_found = false;

    void instance(const Node& node, const std::string& path, const std::string& prefix, bool inside) {
        // the instance's name is its last atom
        std::string name;
        std::size_t first_list = 1;
        while (first_list < node.children.size() && !node.children[first_list].list) name = node.children[first_list++].atom;
        if (name.empty()) parser.fail("INSTANCE without a name");
        name = unescaped(name);

        const std::string here = path.empty() ? name : path + "/" + name;
        std::string here_prefix;
        if (inside) {
            here_prefix = prefix + name + ".";
        } else if (here == scope) {
            inside = true;
            scope_found = true;
        }
        for (std::size_t index = first_list; index < node.children.size(); ++index) {
            const Node& child = node.children[index];
            const std::string& kind = keyword(child);
            if (kind == "INSTANCE") {
                instance(child, here, here_prefix, inside);
            } else if (kind == "NET" || kind == "PORT") {
                if (!inside) continue;
                for (std::size_t net = 1; net < child.children.size(); ++net) {
                    const Node& entry = child.children[net];
                    if (!entry.list || entry.children.empty() || entry.children[0].list) parser.fail(kind + " entry garbled");
                    activity.nets[here_prefix + unescaped(entry.children[0].atom)] = read_net(entry, parser);
                }
            } else {
                parser.fail("unknown entry '" + kind + "' in INSTANCE " + name);
            }
        }
    }
};

// ---------------------------------------------------------------------------------------------
// Gate-level netlist tokens
// ---------------------------------------------------------------------------------------------

struct Token {
    std::string text;
    bool name = false;   // identifier, escaped or plain
};

std::vector<Token> verilog_tokens(const std::string& text, const std::string& origin) {
    std::vector<Token> tokens;
    std::size_t position = 0;
    while (position < text.size()) {
        const char character = text[position];
        if (std::isspace(static_cast<unsigned char>(character))) {
            ++position;
        } else if (text.compare(position, 2, "//") == 0) {
            position = text.find('\n', position);
            if (position == std::string::npos) position = text.size();
        } else if (text.compare(position, 2, "/*") == 0) {
            position = text.find("*/", position + 2);
            if (position == std::string::npos) throw std::runtime_error(origin + ": comment not closed");
            position += 2;
        } else if (character == '\\') {
            std::size_t end = position + 1;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
            tokens.push_back({text.substr(position + 1, end - position - 1), true});
            position = end;
        } else if (std::isalpha(static_cast<unsigned char>(character)) || character == '_' || character == '$') {
            std::size_t end = position;
            while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_' || text[end] == '$')) ++end;
            tokens.push_back({text.substr(position, end - position), true});
            position = end;
        } else if (std::isdigit(static_cast<unsigned char>(character)) || character == '\'') {
            std::size_t end = position;
            while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '\'' || text[end] == '_')) ++end;
            tokens.push_back({text.substr(position, end - position), false});
            position = end;
        } else {
            tokens.push_back({std::string(1, character), false});
            ++position;
        }
    }
    return tokens;
}

bool is_number(const std::string& text) {
    if (text.empty()) return false;
    for (char character : text) {
        if (!std::isdigit(static_cast<unsigned char>(character))) return false;
    }
    return true;
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// SAIF
// ---------------------------------------------------------------------------------------------

Activity read_saif(const std::string& text, const std::string& scope, const std::string& origin) {
    SaifParser parser(text, origin);
    const Node root = parser.file();
    if (keyword(root) != "SAIFILE") parser.fail("does not start with SAIFILE");

    Activity activity;
    bool timescale = false;
    bool duration = false;
    SaifWalk walk{parser, scope, activity};
    for (std::size_t index = 1; index < root.children.size(); ++index) {
        const Node& child = root.children[index];
        const std::string& kind = keyword(child);
        if (kind == "TIMESCALE") {
            read_timescale(child, activity, parser);
            timescale = true;
        } else if (kind == "DURATION") {
            if (child.children.size() != 2 || child.children[1].list) parser.fail("DURATION garbled");
            activity.duration = count(child.children[1].atom, parser);
            duration = true;
        } else if (kind == "INSTANCE") {
            walk.instance(child, "", "", false);
        } else if (kind.empty()) {
            parser.fail("entry without a keyword");
        }
    }
    if (!timescale) parser.fail("has no TIMESCALE");
    if (!duration) parser.fail("has no DURATION");
    if (!walk.scope_found) parser.fail("has no instance " + scope);
    if (activity.nets.empty()) parser.fail("has no net in " + scope);
    for (const auto& [name, net] : activity.nets) {
        if (net.low + net.high + net.other != activity.duration) {
            parser.fail("net " + name + ": times add up to " + std::to_string(net.low + net.high + net.other) + ", not the duration " +
                        std::to_string(activity.duration));
        }
    }
    return activity;
}

Activity window_activity(const Activity& window, const Activity& start) {
    if (window.nets.size() != start.nets.size()) {
        throw std::runtime_error("activity: the window holds " + std::to_string(window.nets.size()) + " nets, its start " +
                                 std::to_string(start.nets.size()));
    }
    Activity result = window;
    for (auto& [name, net] : result.nets) {
        const auto found = start.nets.find(name);
        if (found == start.nets.end()) throw std::runtime_error("activity: net " + name + " is not in the start file");
        const std::uint64_t counted = found->second.toggles;
        if (counted > 1 || counted > net.toggles) {
            throw std::runtime_error("activity: net " + name + " has " + std::to_string(counted) + " transitions at its start dump");
        }
        net.toggles -= counted;
    }
    return result;
}

// ---------------------------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------------------------

GateNetlist read_gate_netlist(const std::string& text, const std::string& origin) {
    const auto tokens = verilog_tokens(text, origin);
    std::size_t index = 0;
    auto fail = [&](const std::string& what) -> void {
        const std::string near = index < tokens.size() ? tokens[index].text : "the end";
        throw std::runtime_error(origin + ": netlist " + what + " at '" + near + "'");
    };
    auto at = [&](const std::string& text) { return index < tokens.size() && tokens[index].text == text; };
    auto expect = [&](const std::string& text) {
        if (!at(text)) fail("wants '" + text + "'");
        ++index;
    };
    auto skip_statement = [&]() {
        while (index < tokens.size() && tokens[index].text != ";") ++index;
        expect(";");
    };

    GateNetlist netlist;
    expect("module");
    if (index >= tokens.size() || !tokens[index].name) fail("wants the module's name");
    netlist.module = tokens[index++].text;
    skip_statement();

    bool ended = false;
    while (index < tokens.size() && !ended) {
        const Token& word = tokens[index];
        if (word.text == "endmodule") {
            ended = true;
            ++index;
        } else if (word.text == "input" || word.text == "output" || word.text == "inout") {
            ++index;
            int high = -1;
            int low = -1;
            if (at("[")) {
                ++index;
                if (index >= tokens.size() || !is_number(tokens[index].text)) fail("wants a bus range");
                high = std::stoi(tokens[index++].text);
                expect(":");
                if (index >= tokens.size() || !is_number(tokens[index].text)) fail("wants a bus range");
                low = std::stoi(tokens[index++].text);
                expect("]");
            }
            for (;;) {
                if (index >= tokens.size() || !tokens[index].name) fail("wants a port name");
                const std::string name = tokens[index++].text;
                if (high < 0) {
                    netlist.ports.push_back(name);
                } else {
                    for (int bit = std::min(high, low); bit <= std::max(high, low); ++bit) netlist.ports.push_back(name + "[" + std::to_string(bit) + "]");
                }
                if (!at(",")) break;
                ++index;
            }
            expect(";");
        } else if (word.text == "wire" || word.text == "reg" || word.text == "assign" || word.text == "supply0" || word.text == "supply1") {
            skip_statement();
        } else if (word.name) {
            CellInstance cell;
            cell.type = tokens[index++].text;
            if (index >= tokens.size() || !tokens[index].name) fail("wants an instance name");
            cell.name = tokens[index++].text;
            expect("(");
            while (!at(")")) {
                expect(".");
                if (index >= tokens.size() || !tokens[index].name) fail("wants a pin name");
                const std::string pin = tokens[index++].text;
                expect("(");
                std::vector<Token> connection;
                int depth = 0;
                while (index < tokens.size() && !(depth == 0 && tokens[index].text == ")")) {
                    if (tokens[index].text == "(") ++depth;
                    if (tokens[index].text == ")") --depth;
                    connection.push_back(tokens[index++]);
                }
                expect(")");
                const bool single = connection.size() == 1 && connection[0].name;
                const bool bit = connection.size() == 4 && connection[0].name && connection[1].text == "[" && is_number(connection[2].text) &&
                                 connection[3].text == "]";
                if (single) cell.pins[pin] = connection[0].text;
                if (bit) cell.pins[pin] = connection[0].text + "[" + connection[2].text + "]";
                if (at(",")) ++index;
            }
            expect(")");
            expect(";");
            netlist.cells.push_back(std::move(cell));
        } else {
            fail("unexpected word");
        }
    }
    if (!ended) fail("has no endmodule");
    if (netlist.cells.empty()) fail("has no cell");
    return netlist;
}

bool is_register(const CellInstance& cell) {
    for (const char* pin : {"CLK", "CLK_N", "GATE", "GATE_N"}) {
        if (cell.pins.count(pin)) return true;
    }
    return false;
}

// ---------------------------------------------------------------------------------------------
// Gate-level SAIF
// ---------------------------------------------------------------------------------------------

GateActivity gate_activity(const Activity& activity, const GateNetlist& netlist) {
    auto entry = [](const std::string& name, const NetActivity& net, bool inverted) {
        std::ostringstream line;
        line << "(" << escaped(name) << " (T0 " << (inverted ? net.high : net.low) << ") (T1 " << (inverted ? net.low : net.high)
             << ") (TX " << net.other << ") (TC " << net.toggles << "))";
        return line.str();
    };

    GateActivity result;
    std::ostringstream text;
    text << "(SAIFILE\n(SAIFVERSION \"2.0\")\n(DIRECTION \"backward\")\n(DESIGN \"" << netlist.module << "\")\n(DIVIDER / )\n"
         << "(TIMESCALE " << activity.multiplier << " " << activity.unit << ")\n(DURATION " << activity.duration << ")\n"
         << "(INSTANCE " << escaped(netlist.module) << "\n";

    // ports
    text << "  (NET\n";
    for (const auto& port : netlist.ports) {
        const auto found = activity.nets.find(port);
        if (found != activity.nets.end()) text << "    " << entry(port, found->second, false) << "\n";
    }
    text << "  )\n";

    // register outputs
    for (const auto& cell : netlist.cells) {
        if (!is_register(cell)) continue;
        ++result.registers;
        std::vector<std::string> lines;
        for (const auto& [pin, inverted] : {std::pair<std::string, bool>{"Q", false}, {"Q_N", true}}) {
            const auto net = cell.pins.find(pin);
            if (net == cell.pins.end()) continue;
            const auto found = activity.nets.find(net->second);
            if (found != activity.nets.end()) lines.push_back(entry(pin, found->second, inverted));
        }
        if (lines.empty()) continue;
        ++result.registers_found;
        text << "  (INSTANCE " << escaped(cell.name) << " (NET";
        for (const auto& line : lines) text << " " << line;
        text << "))\n";
    }
    text << ")\n)\n";
    result.saif = text.str();
    return result;
}

}  // namespace tubil
