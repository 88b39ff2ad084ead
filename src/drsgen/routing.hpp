#pragma once

#include "gds/layout.hpp"

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace drs {

enum class EdgeKind { metal1, metal2, via, pad, fixed };

struct RouteEdge {
    int a = -1, b = -1;  // nodes; none for a fixed shape
    EdgeKind kind = EdgeKind::metal1;
    Coord length = 0;
    int fixed_net = -1;  // a fixed shape always belongs to this net
};

// two edges whose shapes are too close: never of two nets, and with spacing set,
// never both used unless one of the bridges of the same net closes the gap
struct Conflict {
    int first = -1, second = -1;
    bool spacing = false;
    std::vector<int> bridges;
};

struct Parallel {
    int first = -1, second = -1;
    Coord run = 0;
};

// an edge whose metal1 piece may be under the minimum area (a poly contact's pad): a net that uses it must also
// use every edge of one of the fills, runs and straps that make the piece large enough, or one of the growths,
// which lengthen the piece along its track
struct AreaRule {
    int edge = -1;
    std::vector<std::vector<int>> fills;
    std::vector<int> growths;
};

struct RouteNet {
    std::string name;
    std::vector<int> terminals;      // nodes the tree must hold
    std::vector<int> needs_edge;     // terminals that must have a used edge even when alone
    std::vector<bool> allowed;       // per edge; empty allows every edge that is not fixed
};

struct RouteProblem {
    std::string where;
    int node_count = 0;
    std::vector<RouteEdge> edges;
    std::vector<RouteNet> nets;
    std::vector<Conflict> conflicts;
    std::vector<Parallel> parallels;
    std::vector<std::pair<int, int>> pairs;  // net indices
    std::vector<AreaRule> area_rules;
    // mirror images, empty when the problem is not mirrored
    std::vector<int> node_image, edge_image, net_image;
    // nets whose routes need not mirror their twins', because the two cross the centre line
    std::vector<bool> unmirrored;
    // the rails of a band: each uses an edge exactly when its twin uses the edge's band image (-1 where none)
    struct BandPair {
        int first = -1, second = -1;
        std::vector<int> image;
    };
    std::vector<BandPair> band_pairs;
    std::vector<std::pair<int, int>> forced;  // (net, edge) that the route must use
    // side nets of a band, which may close this many loops through their forced edges
    std::vector<int> loops;
    std::uint64_t rlimit = 0;
    // rounds that look for a shorter route or one with fewer vias; 0 searches until the best is proved
    int improve_rounds = 0;
    // one solve at stated figures in place of the search; -1 caps neither the length nor the Via1 count
    bool stated = false;
    Coord length_limit = -1;
    int via_limit = -1;
};

struct RouteResult {
    std::vector<std::vector<int>> edges;  // used edges of each net
    Coord length = 0;                     // metal1 and metal2 of every net
    int vias = 0;
    int pads = 0;
    int solves = 0;
    bool optimal = false;  // proved: no shorter route, nor one as short with fewer vias, poly contacts and growths
    std::uint64_t rlimit_spent = 0;
};

RouteResult route(const RouteProblem& problem);

// solves an unroutable problem again with every constraint under a literal of its family, and names the
// families of z3's unsat core
std::string unsat_core(const RouteProblem& problem);

}  // namespace drs
