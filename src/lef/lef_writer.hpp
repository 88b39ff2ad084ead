#pragma once

#include "../gds/layout.hpp"

#include <map>
#include <string>
#include <vector>

namespace drs {

struct LefRect {
    std::string layer;  // Metal1, Metal2, ...
    Box box;
};

struct LefPin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    bool abutment = false;  // SHAPE ABUTMENT for rails
    std::vector<LefRect> rects;
};

struct LefMacro {
    std::string name;
    std::string macro_class = "CORE";  // CORE or BLOCK
    std::string site = "CoreSite";     // empty for a block
    std::string symmetry = "X Y";
    Box size;                          // origin at x0, y0
    std::vector<LefPin> pins;
    std::vector<LefRect> obstructions;
    std::string note;  // one comment line at the top, such as the generator's name
};

// Writes one macro to a LEF file in microns (database unit 1 nm). Throws drs::Error
// for an empty name, a pin with no shape, an empty rectangle or an unknown
// direction or use; writes to a temporary name and renames.
void write_lef(const LefMacro& macro, const std::string& path);

std::string format_microns(Coord value);

}  // namespace drs
