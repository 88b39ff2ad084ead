#pragma once

#include "drschar/cellspec.hpp"
#include "drschar/config.hpp"
#include "drschar/plan.hpp"

#include <string>
#include <vector>

namespace drs {

// one ngspice process: a cell, its related pin and a corner, over the whole grid
struct Job {
    const CellSpec* cell = nullptr;
    const Corner* corner = nullptr;
    PinPlan plan;
    std::vector<State> held;
    std::string netlist;
    std::string schematic;
    std::string name;
    std::string label() const;
};

// the slots of the steps that one grid point simulates: a measured edge ramps over its slew, a set-up edge over the
// set-up slew, and each then settles
struct Timing {
    double ramp = 0;              // s, of a measured edge
    std::vector<double> starts;   // s
    std::vector<double> ends;     // s
    double stop = 0;              // s
};

// the heavier loads stop after the last edge that switches an output
std::size_t simulated_steps(const Job& job, std::size_t load);

// the name of a net inside the cell in the deck
std::string net_node(const std::string& net);

Timing timing(const CharConfig& config, const Job& job, double slew_ns, std::size_t load);
std::string data_file(const Job& job, std::size_t slew, std::size_t load);
std::vector<std::string> data_columns(const Job& job);
std::string write_deck(const CharConfig& config, const Job& job, const std::string& pdk_root);
std::string write_spiceinit(const std::string& pdk_root);

}  // namespace drs
