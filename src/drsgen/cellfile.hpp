#pragma once

#include "gds/layout.hpp"

#include <map>
#include <string>
#include <vector>

namespace drs {

struct Metal1Route {
    std::string net;
    int track = 0;
    std::string from, to;  // nK, pK (diffusion region K), gK (gate K) or a metal2 column number
    int line = 0;
};

struct Metal2Route {
    std::string net;
    int column = 0;
    int from = 0, to = 0;  // metal1 tracks, with a via at each end
    int line = 0;
};

struct Link {
    std::string net;
    int region = 0;  // metal1 from the n strap straight up to the p strap
    int line = 0;
};

struct CellFile {
    std::string path;
    std::string name;
    int width_columns = 0;
    std::map<std::string, std::string> pin_directions;
    std::vector<std::pair<std::string, std::string>> pairs;
    std::vector<int> pair_lines;
    std::vector<std::string> nmos, pmos;
    std::map<int, Coord> widen;
    std::vector<int> gate_tracks;
    std::vector<Metal1Route> metal1;
    std::vector<Metal2Route> metal2;
    std::vector<Link> links;
};

CellFile load_cell_file(const std::string& path);

}  // namespace drs
