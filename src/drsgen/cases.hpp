#pragma once

#include <string>

namespace drs {

// solves one abstract placement or routing case and returns its result line
std::string solve_case(const std::string& path);

}  // namespace drs
