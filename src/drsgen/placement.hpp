#pragma once

#include "gds/layout.hpp"

#include <cstdint>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace drs {

struct PlaceDevice {
    std::string name;
    bool pmos = false;
    std::string gate, drain, source;
};

struct PlaceCosts {
    Coord gate = 0;
    Coord contacted = 0;    // gap across a shared region with a contact
    Coord uncontacted = 0;  // gap across a shared series node
    Coord broken = 0;       // gap across a diffusion break
    Coord end = 0;          // outer gate edge to the end of the diffusion
    Coord open = 0;         // gate edge to the space beside a column that this row leaves empty
    Coord offset = 0;       // extra room between a contact of a signal net and each gate beside it
};

struct PlaceProblem {
    std::string where;  // cell or case, for messages
    std::vector<PlaceDevice> devices;
    std::set<std::string> ports;
    std::set<std::string> supplies;
    std::vector<std::pair<std::string, std::string>> pairs;
    // more nets that are each other's mirror image, with no matching
    std::vector<std::pair<std::string, std::string>> images;
    bool mirror = false;
    std::string centre;  // net of the contacts on the centre line of a mirrored cell, in both rows
    std::set<std::string> banded;  // rails of the pairs that a band carries across the centre line
    int crossing_limit = 0;  // most signal nets across any cut between neighbouring positions; 0 sets none
    PlaceCosts costs;
    std::uint64_t rlimit = 0;  // of each search step: the width bound, the width and the wirelength
    // stated figures: the placer makes one solve at them instead of searching for the least
    Coord width_limit = 0;      // 0 searches
    int wirelength_limit = -1;  // -1 sets none
};

// open: beside a column that the row leaves empty
enum class Region { end, contacted, uncontacted, broken, open };

struct Slot {
    int device = -1;      // index into PlaceProblem::devices; none in a column that this row leaves empty
    bool flipped = false; // source on the left
    std::string left, right;
};

struct Placement {
    std::vector<Slot> rows[2];       // 0 n, 1 p; one slot for each column
    std::vector<Region> regions[2];  // columns + 1; region k is left of column k
    std::vector<Coord> gaps;         // columns - 1
    Coord ends[2] = {0, 0};          // left and right, outer gate edge to the end of the diffusion
    Coord width = 0;                 // diffusion length
    int wirelength = 0;              // summed spans, in half columns
    std::uint64_t rlimit_spent = 0;
    Coord bound = 0;                 // the joint diffusion graph's lower bound on the width; 0 at stated figures
    bool width_least = false;        // proved least, by the bound or by unsat solves below it
    bool wirelength_least = false;   // proved least at this width

    std::size_t columns() const { return rows[0].size(); }
    bool empty(int row, std::size_t column) const { return rows[row][column].device < 0; }
};

// the gate net of a column, from whichever row holds a transistor there
const std::string& column_gate(const PlaceProblem& problem, const Placement& placement, std::size_t column);

// two diffusion ends with their contacts keep the activ space that a break leaves, each half of it beside the
// empty column's poly line
Coord open_cost(const PlaceCosts& costs);

// nets of each pair are each other's image; every other net is its own
std::map<std::string, std::string> mirror_map(const std::string& where,
                                              const std::vector<std::pair<std::string, std::string>>& pairs);

// a net with two diffusion terminals that is no gate, port or supply needs no contact where both meet
std::set<std::string> series_nodes(const std::vector<PlaceDevice>& devices, const std::set<std::string>& ports,
                                   const std::set<std::string>& supplies);

// searching, gives the best placement first and then the next best, each one once; at stated figures, gives
// the placements that meet them
class Placer {
public:
    explicit Placer(const PlaceProblem& problem);
    ~Placer();
    Placement next();

private:
    class Search;
    std::unique_ptr<Search> search;
};

Placement place(const PlaceProblem& problem);

}  // namespace drs
