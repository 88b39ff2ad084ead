#pragma once

#include "cellfile.hpp"
#include "geometry.hpp"
#include "netlist.hpp"
#include "template.hpp"

namespace drs {

// the generator file against the schematic and the template, each fault named by file and line
void check_cell(const Template& t, const Netlist& netlist, const CellFile& file);

// the cell at the width, band entry and figures that its generator file sets, by one solve of each stage
CellViews generate(const Template& t, const Netlist& netlist, const CellFile& file);

// searches for the least placement and route figures as far as the rlimits allow, and prints them with their
// proofs; true once a placement routes
bool search_figures(const Template& t, const Netlist& netlist, const CellFile& file);

struct SearchLimits {
    int spare_columns = 0;  // widest try
    int entries = 4;        // band entries tried, from 0
    int placements = 0;     // placements at each offset; 0 runs the placer until it proves none is left
};

// tries every width up to the limit and reports each try; true once a width routes
bool search_width(const Template& t, const Netlist& netlist, const CellFile& file, const SearchLimits& limits);

}  // namespace drs
