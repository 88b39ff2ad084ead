#pragma once

#include "drschar/measure.hpp"
#include "liberty/liberty_writer.hpp"

#include <string>
#include <vector>

namespace drs {

struct PinResult {
    const Job* job = nullptr;
    const JobResult* result = nullptr;
};

// the candidate with the longest delay, the first of equals
std::size_t slowest(const std::vector<OutputSample>& candidates);

std::vector<liberty::Template> templates(const CharConfig& config);
liberty::Cell build_cell(const CellSpec& cell, double area, const CharConfig& config, const std::vector<PinResult>& pins);

// timing arcs (related pin, output) that some measured edge switches
std::vector<std::pair<std::string, std::string>> timing_arcs(const CellSpec& cell);

}  // namespace drs
