#pragma once

#include "placement.hpp"

#include <cstdint>

namespace drs {

struct WidthBound {
    Coord width = 0;
    std::uint64_t rlimit_spent = 0;
};

// lower bound on the diffusion width from the joint diffusion graph, with no contact offset; throws Undecided
// when the rlimit runs out
WidthBound width_bound(const PlaceProblem& problem);

}  // namespace drs
