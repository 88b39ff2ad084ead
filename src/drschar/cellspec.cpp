#include "drschar/cellspec.hpp"

#include "drsgen/toml_reader.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace drs {

namespace {

std::string columns(const std::string& text, std::size_t count, const std::string& allowed, const std::string& where)
{
    std::string result;
    for (char c : text)
        if (!std::isspace(static_cast<unsigned char>(c)))
            result += c;
    if (result.size() != count)
        throw Error(where + ": '" + text + "' has " + std::to_string(result.size()) + " columns, not " + std::to_string(count));
    for (char c : result)
        if (allowed.find(c) == std::string::npos)
            throw Error(where + ": '" + std::string(1, c) + "' is not one of " + allowed);
    return result;
}

bool matches(const std::string& pattern, const Levels& levels)
{
    for (std::size_t i = 0; i < pattern.size(); ++i)
        if (pattern[i] != '-' && (pattern[i] == 'H') != levels[i])
            return false;
    return true;
}

Levels all_levels(std::size_t count, unsigned long code)
{
    Levels levels(count);
    for (std::size_t i = 0; i < count; ++i)
        levels[i] = (code >> i) & 1;
    return levels;
}

}  // namespace

std::size_t CellSpec::input_index(const std::string& pin) const
{
    auto found = std::find(inputs.begin(), inputs.end(), pin);
    if (found == inputs.end())
        throw Error(name + ": no input '" + pin + "'");
    return static_cast<std::size_t>(found - inputs.begin());
}

std::vector<std::string> CellSpec::ports() const
{
    std::vector<std::string> result = inputs;
    result.insert(result.end(), outputs.begin(), outputs.end());
    result.push_back(power);
    result.push_back(ground);
    return result;
}

Levels CellSpec::next(const Levels& in, const Levels& present) const
{
    for (const auto& row : table) {
        if (!matches(row.inputs, in) || !matches(row.present, present))
            continue;
        Levels result = present;
        for (std::size_t i = 0; i < nodes.size(); ++i)
            if (row.next[i] != 'N')
                result[i] = row.next[i] == 'H';
        return result;
    }
    std::string vector;
    for (bool level : in)
        vector += level ? 'H' : 'L';
    throw Error(path + ": the statetable has no row for inputs " + vector);
}

bool CellSpec::allowed(const Levels& in) const
{
    return legal.empty() || legal.eval(values(in, Levels(nodes.size())));
}

std::map<std::string, bool> CellSpec::values(const Levels& in, const Levels& present) const
{
    std::map<std::string, bool> result;
    for (std::size_t i = 0; i < inputs.size(); ++i)
        result[inputs[i]] = in[i];
    for (std::size_t i = 0; i < nodes.size(); ++i)
        result[nodes[i]] = present[i];
    return result;
}

bool CellSpec::output(const std::string& pin, const Levels& in, const Levels& present) const
{
    return functions.at(pin).eval(values(in, present));
}

bool CellSpec::level(const std::string& name, const Levels& in, const Levels& present) const
{
    if (functions.count(name))
        return output(name, in, present);
    for (const auto& net : nets)
        if (net.name == name)
            return net.level.eval(values(in, present));
    throw Error(path + ": no output or net '" + name + "'");
}

CellSpec read_cellspec(const std::string& path)
{
    toml::table root = parse_toml(path, "characterisation file");
    TomlReader reader{path};
    CellSpec spec;
    spec.path = path;
    reader.only(root, {"cell", "statetable", "functions", "nets"});

    const auto& cell = reader.table(root, "cell");
    reader.only(cell, {"name", "inputs", "outputs", "power", "ground", "legal", "start"});
    spec.name = reader.text(cell, "name");
    spec.inputs = reader.names(cell, "inputs");
    spec.outputs = reader.names(cell, "outputs");
    if (cell.get("power"))
        spec.power = reader.text(cell, "power");
    if (cell.get("ground"))
        spec.ground = reader.text(cell, "ground");
    if (cell.get("legal"))
        spec.legal = Expression(reader.text(cell, "legal"));
    std::string start(spec.inputs.size(), 'L');
    const std::string start_at = cell.get("start") ? reader.at(*cell.get("start")) : reader.at(cell);
    if (cell.get("start"))
        start = columns(reader.text(cell, "start"), spec.inputs.size(), "HL", start_at + ": start");
    for (char c : start)
        spec.start.push_back(c == 'H');

    auto ports = spec.ports();
    std::vector<std::string> sorted = ports;
    std::sort(sorted.begin(), sorted.end());
    if (std::adjacent_find(sorted.begin(), sorted.end()) != sorted.end())
        throw Error(path + ": a port is named twice");

    // a cell without a statetable is combinational: one row keeps every input vector
    if (!root.get("statetable"))
        spec.table.push_back({std::string(spec.inputs.size(), '-'), "", ""});
    const toml::table empty_table;
    const toml::array empty_rows;
    const auto& state = root.get("statetable") ? reader.table(root, "statetable") : empty_table;
    if (root.get("statetable"))
        spec.nodes = reader.names(state, "nodes");
    const toml::array& rows = root.get("statetable") ? reader.list(reader.need(state, "table"), "table") : empty_rows;
    for (const auto& node : rows) {
        auto line = node.value_exact<std::string>();
        if (!line)
            throw Error(reader.at(node) + ": a statetable row must be a string");
        std::string where = reader.at(node);
        std::vector<std::string> parts;
        std::stringstream stream(*line);
        for (std::string part; std::getline(stream, part, ':');)
            parts.push_back(part);
        if (parts.size() != 3)
            throw Error(where + ": a statetable row is 'inputs : present : next'");
        spec.table.push_back({columns(parts[0], spec.inputs.size(), "HL-", where),
                              columns(parts[1], spec.nodes.size(), "HL-", where),
                              columns(parts[2], spec.nodes.size(), "HLN", where)});
    }

    const auto& functions = reader.table(root, "functions");
    for (const auto& [key, node] : functions) {
        std::string pin(key.str());
        if (std::find(spec.outputs.begin(), spec.outputs.end(), pin) == spec.outputs.end())
            throw Error(reader.at(node) + ": '" + pin + "' is not an output");
        auto text = node.value_exact<std::string>();
        if (!text)
            throw Error(reader.at(node) + ": a function must be a string");
        spec.functions[pin] = Expression(*text);
        for (const auto& name : spec.functions[pin].names())
            if (std::find(spec.nodes.begin(), spec.nodes.end(), name) == spec.nodes.end() &&
                std::find(spec.inputs.begin(), spec.inputs.end(), name) == spec.inputs.end())
                throw Error(reader.at(node) + ": '" + name + "' is neither an input nor a node");
    }
    for (const auto& pin : spec.outputs)
        if (!spec.functions.count(pin))
            throw Error(reader.at(functions) + ": output '" + pin + "' has no function");

    // nets inside the cell, each set by a .nodeset at every held state
    const toml::table no_nets;
    const auto& nets = root.get("nets") ? reader.table(root, "nets") : no_nets;
    std::vector<std::string> taken;
    for (const auto& port : ports)
        taken.push_back(lower(port));
    for (const auto& [key, node] : nets) {
        std::string net(key.str());
        std::string where = reader.at(node);
        bool plain = !net.empty() && std::all_of(net.begin(), net.end(), [](char c) {
            return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
        });
        if (!plain)
            throw Error(where + ": '" + net + "' is not a net name of letters, digits and underscores");
        if (std::count(taken.begin(), taken.end(), lower(net)))
            throw Error(where + ": '" + net + "' is a port or a net named twice");
        taken.push_back(lower(net));
        auto text = node.value_exact<std::string>();
        if (!text)
            throw Error(where + ": the level of a net must be a string");
        NetLevel entry{net, {}};
        try {
            entry.level = Expression(*text);
        } catch (const Error& error) {
            throw Error(where + ": " + error.what());
        }
        for (const auto& name : entry.level.names())
            if (std::find(spec.nodes.begin(), spec.nodes.end(), name) == spec.nodes.end() &&
                std::find(spec.inputs.begin(), spec.inputs.end(), name) == spec.inputs.end())
                throw Error(where + ": '" + name + "' is neither an input nor a node");
        spec.nets.push_back(entry);
    }

    // a node that no net follows would be left to the operating point, which can settle between the rails
    for (const auto& name : spec.nodes) {
        bool followed = false;
        for (const auto& entry : spec.nets) {
            auto names = entry.level.names();
            followed = followed || std::count(names.begin(), names.end(), name);
        }
        if (!followed)
            throw Error(reader.at(reader.need(state, "nodes")) + ": no net of [nets] follows the node '" + name + "'");
    }

    // every input vector and present state must meet exactly one outcome
    for (unsigned long in = 0; in < (1ul << spec.inputs.size()); ++in)
        for (unsigned long present = 0; present < (1ul << spec.nodes.size()); ++present) {
            Levels vector = all_levels(spec.inputs.size(), in);
            if (!spec.allowed(vector))
                continue;
            spec.next(vector, all_levels(spec.nodes.size(), present));
        }
    if (!spec.allowed(spec.start))
        throw Error(start_at + ": the start inputs are not legal");
    for (unsigned long present = 1; present < (1ul << spec.nodes.size()); ++present)
        if (spec.next(spec.start, all_levels(spec.nodes.size(), present)) != spec.next(spec.start, Levels(spec.nodes.size())))
            throw Error(start_at + ": the start inputs do not set every node");
    return spec;
}

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string join_names(const std::vector<std::string>& names)
{
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : " ") + name;
    return text;
}

namespace {

// the .subckt NAME card and the cards after it up to .ends, each with its continuation lines joined
std::vector<std::string> subckt_cards(const std::string& path, const std::string& name)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": can't read the netlist");
    std::vector<std::string> cards;
    std::string line;
    bool inside = false;
    while (std::getline(file, line)) {
        if (inside) {
            if (!line.empty() && line[0] == '+') {
                cards.back() += " " + line.substr(1);
                continue;
            }
            std::stringstream words(line);
            std::string first;
            words >> first;
            if (lower(first) == ".ends")
                break;
            cards.push_back(line);
            continue;
        }
        std::stringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (lower(first) == ".subckt" && second == name) {
            inside = true;
            cards.push_back(line);
        }
    }
    if (!inside)
        throw Error(path + ": no .subckt " + name);
    return cards;
}

}  // namespace

std::vector<std::string> subckt_ports(const std::string& path, const std::string& name)
{
    std::stringstream words(subckt_cards(path, name).front());
    std::vector<std::string> ports;
    std::string word;
    words >> word >> word;
    while (words >> word && word.find('=') == std::string::npos)
        ports.push_back(word);
    return ports;
}

std::vector<std::string> subckt_nets(const std::string& path, const std::string& name)
{
    auto cards = subckt_cards(path, name);
    std::vector<std::string> nets;
    for (const auto& port : subckt_ports(path, name))
        nets.push_back(lower(port));
    for (std::size_t i = 1; i < cards.size(); ++i) {
        std::stringstream words(cards[i]);
        std::vector<std::string> fields;
        for (std::string word; words >> word && word.find('=') == std::string::npos;)
            fields.push_back(lower(word));
        if (fields.empty() || fields[0][0] == '*' || fields[0][0] == '.')
            continue;

        // the nets of an instance stand before its model or subcircuit name
        std::size_t count = 0;
        switch (fields[0][0]) {
        case 'm': count = 4; break;
        case 'x': count = fields.size() > 2 ? fields.size() - 2 : 0; break;
        case 'd': count = 2; break;
        case 'q': count = 3; break;
        default: count = 2;
        }
        for (std::size_t k = 1; k <= count && k < fields.size(); ++k)
            nets.push_back(fields[k]);
    }
    std::sort(nets.begin(), nets.end());
    nets.erase(std::unique(nets.begin(), nets.end()), nets.end());
    return nets;
}

}  // namespace drs
