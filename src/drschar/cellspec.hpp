#pragma once

#include "drschar/expression.hpp"

#include <map>
#include <string>
#include <vector>

namespace drs {

using Levels = std::vector<bool>;

// one line of a Liberty statetable: H, L or - for each input and present node; H, L or N next
struct StateRow {
    std::string inputs;
    std::string present;
    std::string next;
};

// a net inside the cell that the held states' operating points must find at its level
struct NetLevel {
    std::string name;
    Expression level;
};

struct CellSpec {
    std::string name;
    std::string path;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::string power = "VDD";
    std::string ground = "VSS";
    std::vector<std::string> nodes;
    std::vector<StateRow> table;
    Levels start;
    std::map<std::string, Expression> functions;
    std::vector<NetLevel> nets;
    Expression legal;

    std::size_t input_index(const std::string& pin) const;
    std::vector<std::string> ports() const;

    Levels next(const Levels& inputs, const Levels& present) const;
    bool allowed(const Levels& inputs) const;
    std::map<std::string, bool> values(const Levels& inputs, const Levels& present) const;
    bool output(const std::string& pin, const Levels& inputs, const Levels& present) const;
    // an output's or a net's level
    bool level(const std::string& name, const Levels& inputs, const Levels& present) const;
};

CellSpec read_cellspec(const std::string& path);

// names joined by single spaces, for messages
std::string join_names(const std::vector<std::string>& names);

std::string lower(std::string text);

// the ports of the first .subckt NAME line of a SPICE file, with continuation lines joined
std::vector<std::string> subckt_ports(const std::string& path, const std::string& name);

// the nets that the devices of that .subckt connect, in lower case
std::vector<std::string> subckt_nets(const std::string& path, const std::string& name);

}  // namespace drs
