#pragma once

#include "layout.hpp"

#include <string>

namespace drs {

// Throws drs::Error for anything GDSII can't hold as given: a boundary that is not
// Manhattan or has fewer than four corners, a layer or datatype outside 0..255, a
// reference to a cell that is not defined earlier in the library, a name that is
// empty or longer than 32 characters. The file is written to a temporary name and
// renamed, so a failure leaves nothing at path.
void write_gds(const Library& library, const std::string& path);

}  // namespace drs
