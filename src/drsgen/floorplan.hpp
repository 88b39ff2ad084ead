#pragma once

#include "netlist.hpp"
#include "placement.hpp"
#include "template.hpp"

#include <utility>

#include <string>
#include <vector>

namespace drs {

struct Contact {
    bool pmos = false;
    Coord x = 0;  // centre of the contact column
    std::string net;
    bool supply = false;  // its strap runs to the rail
};

struct Island {
    Coord left = 0, right = 0;
};

struct Floorplan {
    Coord width = 0;
    int metal2_columns = 0;
    Coord activ_left = 0, activ_right = 0;
    std::vector<Coord> gate_x;  // centre of each poly line
    std::vector<std::string> gate_net;
    std::vector<int> gate_rows;  // rows with a transistor on the poly line: 1 n, 2 p, 3 both
    std::vector<Contact> contacts;
    std::vector<Island> islands[2];
    Coord row_bottom[2] = {0, 0}, row_top[2] = {0, 0};
    std::vector<Coord> contact_y[2];      // bottom of each contact in a column
    Coord strap_bottom[2] = {0, 0}, strap_top[2] = {0, 0};
    std::vector<int> pad_tracks;          // tracks where a poly contact clears both diffusions
};

PlaceCosts placement_costs(const Template& t);

// the outermost of the columns beside the centre line whose gates are the pair's rails, or -1
int band_outer_column(const std::vector<std::string>& gate_nets, const std::pair<std::string, std::string>& pair);

// spare columns widen the gaps outside the outermost gates of the first band, or else the cell's ends
Floorplan plan(const Template& t, const Netlist& netlist, const PlaceProblem& problem, const Placement& placement,
               int spare_columns = 0, const std::pair<std::string, std::string>* band_pair = nullptr);

}  // namespace drs
