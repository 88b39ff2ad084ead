#pragma once

#include "cellfile.hpp"
#include "floorplan.hpp"
#include "layers.hpp"
#include "netlist.hpp"
#include "routing.hpp"
#include "template.hpp"

#include <map>
#include <string>
#include <vector>

namespace drs {

// the track grid of a placed cell as a routing problem, with the shapes that each edge draws
struct CellGraph {
    RouteProblem problem;
    std::vector<std::vector<Shape>> shapes;  // for each edge
    std::map<std::string, int> net_index;
    std::vector<Coord> stops;                // x of each stop
    std::vector<Box> band_boxes;             // from entry to entry, and from side track to side track
};

// a band entry past the last via stop outside the band
struct NoEntry : Error {
    using Error::Error;
};

// band_entry, where not negative, overrides the generator file's entry of every band
CellGraph build_graph(const Template& t, const Floorplan& floorplan, const Netlist& netlist, const CellFile& file,
                      std::uint64_t rlimit, int band_entry = -1);

}  // namespace drs
