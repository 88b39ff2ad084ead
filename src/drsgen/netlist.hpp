#pragma once

#include "gds/layout.hpp"

#include <map>
#include <string>
#include <vector>

namespace drs {

struct Transistor {
    std::string name;
    std::string drain, gate, source, bulk;
    std::string model;
    Coord width = 0;
    Coord length = 0;
    int line = 0;
    bool is_pmos() const;
};

struct Netlist {
    std::string path;
    std::string cell;
    std::vector<std::string> ports;
    std::vector<Transistor> transistors;

    const Transistor* find(const std::string& name) const;
    bool has_net(const std::string& net) const;
};

// reads one .subckt of sg13_lv_nmos and sg13_lv_pmos devices
Netlist load_netlist(const std::string& path, const std::string& cell);

}  // namespace drs
