#include "netlist.hpp"

#include "units.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace drs {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

// 0.50u, 500n, 5e-7
double metres(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error(where + ": '" + text + "' is not a number");
    }
    const std::string suffix = lower(text.substr(used));
    if (suffix == "u")
        value *= 1e-6;
    else if (suffix == "n")
        value *= 1e-9;
    else if (suffix == "p")
        value *= 1e-12;
    else if (!suffix.empty())
        throw Error(where + ": unknown unit in '" + text + "'");
    return value;
}

}  // namespace

bool Transistor::is_pmos() const { return model == "sg13_lv_pmos"; }

const Transistor* Netlist::find(const std::string& name) const
{
    for (const auto& transistor : transistors)
        if (transistor.name == name)
            return &transistor;
    return nullptr;
}

bool Netlist::has_net(const std::string& net) const
{
    if (std::find(ports.begin(), ports.end(), net) != ports.end())
        return true;
    for (const auto& t : transistors)
        if (t.drain == net || t.gate == net || t.source == net)
            return true;
    return false;
}

Netlist load_netlist(const std::string& path, const std::string& cell)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": can't read the schematic");

    // join continuation lines, keeping the number of each statement's first line
    std::vector<std::pair<int, std::string>> statements;
    std::string text;
    for (int number = 1; std::getline(input, text); ++number) {
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        const auto first = text.find_first_not_of(" \t");
        if (first == std::string::npos || text[first] == '*')
            continue;
        if (text[first] == '+') {
            if (statements.empty())
                throw Error(path + ":" + std::to_string(number) + ": continuation with nothing to continue");
            statements.back().second += " " + text.substr(first + 1);
            continue;
        }
        statements.emplace_back(number, text.substr(first));
    }

    Netlist netlist;
    netlist.path = path;
    bool inside = false, found = false;
    for (const auto& [number, statement] : statements) {
        const std::string where = path + ":" + std::to_string(number);
        auto words = split(statement);
        const std::string head = lower(words[0]);
        if (head == ".subckt") {
            if (words.size() < 2)
                throw Error(where + ": .subckt without a name");
            if (inside)
                throw Error(where + ": nested .subckt");
            inside = words[1] == cell;
            if (inside) {
                if (found)
                    throw Error(where + ": " + cell + " is defined twice");
                found = true;
                netlist.cell = cell;
                netlist.ports.assign(words.begin() + 2, words.end());
            }
            continue;
        }
        if (head == ".ends") {
            inside = false;
            continue;
        }
        if (head == ".end" || !inside)
            continue;
        if (head[0] != 'm' && head[0] != 'x')
            throw Error(where + ": only MOS devices are read, not '" + words[0] + "'");
        std::vector<std::string> nodes;
        std::map<std::string, std::string> parameters;
        for (std::size_t i = 1; i < words.size(); ++i) {
            const auto equals = words[i].find('=');
            if (equals == std::string::npos) {
                if (!parameters.empty())
                    throw Error(where + ": node '" + words[i] + "' after the parameters");
                nodes.push_back(words[i]);
            } else {
                parameters[lower(words[i].substr(0, equals))] = words[i].substr(equals + 1);
            }
        }
        if (nodes.size() != 5)
            throw Error(where + ": a transistor needs drain, gate, source, bulk and model");
        Transistor t;
        t.name = words[0];
        t.drain = nodes[0];
        t.gate = nodes[1];
        t.source = nodes[2];
        t.bulk = nodes[3];
        t.model = nodes[4];
        t.line = number;
        if (t.model != "sg13_lv_nmos" && t.model != "sg13_lv_pmos")
            throw Error(where + ": model '" + t.model + "' is not sg13_lv_nmos or sg13_lv_pmos");
        for (const char* key : {"w", "l"})
            if (!parameters.count(key))
                throw Error(where + ": " + t.name + " has no " + key + "=");
        t.width = to_dbu(metres(parameters["w"], where) * 1e6, where + ": w of " + t.name);
        t.length = to_dbu(metres(parameters["l"], where) * 1e6, where + ": l of " + t.name);
        for (const char* key : {"ng", "m"})
            if (parameters.count(key) && parameters[key] != "1")
                throw Error(where + ": " + t.name + " has " + key + "=" + parameters[key] + ", only 1 is drawn");
        if (netlist.find(t.name))
            throw Error(where + ": device " + t.name + " is defined twice");
        netlist.transistors.push_back(t);
    }
    if (inside)
        throw Error(path + ": .subckt " + cell + " has no .ends");
    if (!found)
        throw Error(path + ": no .subckt " + cell);
    if (netlist.transistors.empty())
        throw Error(path + ": " + cell + " has no transistors");
    return netlist;
}

}  // namespace drs
