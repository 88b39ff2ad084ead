#pragma once

#include "placement.hpp"

#include <array>
#include <cstdint>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>
#include <z3++.h>

namespace drs {

// the placement problem as booleans: a transistor class in each column and orientation, a cost ladder for
// each gap and end, and a boolean for each net and cut that its span crosses
class PlaceEncoding {
    // transistors of one row with one gate and one pair of diffusion nets, which can stand in for each other
    struct Class {
        bool pmos = false;
        std::string gate, first, second;  // first is on the left in orientation 0
        std::vector<int> members;
        int image = -1;
    };

    const PlaceProblem& p;

public:
    explicit PlaceEncoding(const PlaceProblem& problem);

    z3::context context;
    z3::solver problem{context, "QF_FD"};
    // one literal for each twin pair that no band carries: the pair does not cross the centre line
    z3::expr_vector halves{context};

    // literals that hold the width or the wirelength at or below a figure, made on first use
    z3::expr width_at_most(Coord width);
    z3::expr wirelength_at_most(int wirelength);

    // every width that the cost ladders can sum to, rising
    std::vector<Coord> reachable_widths() const;

    int spans(const z3::model& model) const;
    Placement read(const z3::model& model) const;

    // no later solve gives this placement again, nor, unmirrored, its reversal
    void block(const z3::model& model);

private:
    std::vector<int> row_devices[2];
    std::set<std::string> nets;
    std::map<std::string, std::string> image;
    std::set<std::string> series;
    std::size_t columns = 0;
    std::size_t free_columns = 0;  // columns the solver chooses; a mirrored cell's right half follows the left
    std::vector<Class> classes;
    std::vector<int> row_classes[2];
    int gap_class[2] = {-1, -1};
    // at[c][k][o]: a transistor of class c in column k, orientation o
    std::vector<std::vector<std::array<z3::expr, 2>>> at;

    // width as a constant and a weight for each rung of the gaps' and ends' cost ladders
    Coord base_width = 0;
    std::vector<std::pair<z3::expr, Coord>> width_terms;
    std::vector<std::vector<Coord>> ladders;  // cost levels of gap k at k - 1, then of the left and right ends
    std::vector<z3::expr> wirelength_terms;
    std::map<Coord, z3::expr> width_literals;
    std::map<int, z3::expr> wirelength_literals;

    void split_rows();
    int class_index(bool pmos, const std::string& gate, std::string a, std::string b) const;
    bool is_gap(int c) const;
    std::string describe(int c) const;
    z3::expr empty(int r, std::size_t k);
    void group_classes();
    z3::expr any(const std::vector<z3::expr>& terms);
    z3::expr left(int r, std::size_t k, const std::string& net);
    z3::expr right(int r, std::size_t k, const std::string& net);
    z3::expr gate(int r, std::size_t k, const std::string& net);
    z3::expr slot_net(int r, std::size_t k, const std::string& net, int side);
    void build();
    void levels(const std::vector<std::pair<z3::expr, Coord>>& cases, const std::string& name);
    static void finish(Placement& result, const PlaceProblem& p, const std::set<std::string>& series);
};

}  // namespace drs
