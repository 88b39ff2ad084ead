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

struct Timing {
    double first_edge = 0;  // s
    double slot = 0;        // s
    double ramp = 0;        // s
    double stop = 0;        // s
    double edge(std::size_t step) const { return first_edge + static_cast<double>(step) * slot; }
};

Timing timing(const CharConfig& config, const Job& job, double slew_ns);
std::string data_file(const Job& job, std::size_t slew, std::size_t load);
std::vector<std::string> data_columns(const Job& job);
std::string write_deck(const CharConfig& config, const Job& job, const std::string& pdk_root);
std::string write_spiceinit(const std::string& pdk_root);

}  // namespace drs
