#pragma once

#include "liberty/liberty_reader.hpp"

#include <string>

namespace drs {

// Bilinear between the grid points around (slew, load), given in ns and pF, of a table whose
// variables are input_net_transition and total_output_net_capacitance in either order, or one
// of them, or none. time_unit and load_unit are the ns and pF of one library unit. A point
// outside the index throws, because a table is never extrapolated.
double table_value(const LibertyTable& table, double slew, double load, double time_unit, double load_unit,
                   const std::string& where);

}  // namespace drs
