#pragma once

#include "drsmeasure/raw.hpp"

#include <string>
#include <vector>

namespace drs {

struct HoldCase {
    double droop = 0;    // share of the supply
    double current = 0;  // A, largest magnitude
    double start = 0;    // s
    double end = 0;      // s
};

struct HoldFigures {
    std::vector<HoldCase> holds;
    double droop_pct = 0;
    double hold_current_na = 0;
};

// v(phase) steps to k during hold k and to holds + 1 once the sequence is done; v(level) is the held level of the
// output (0 or 1) and v(rail) the supply of the cell
HoldFigures measure_hold(const RawPlot& plot, std::size_t holds, const std::string& output, const std::string& source);

}  // namespace drs
