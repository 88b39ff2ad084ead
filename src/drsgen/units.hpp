#pragma once

#include "gds/layout.hpp"

#include <cmath>
#include <string>

namespace drs {

// um to database units; every drawn value must sit on the 5 nm grid
inline Coord to_dbu(double microns, const std::string& what)
{
    const double nm = microns * 1000.0;
    const Coord rounded = static_cast<Coord>(std::llround(nm));
    if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6 || rounded % 5 != 0)
        throw Error(what + ": " + std::to_string(microns) + " um is off the 5 nm grid");
    return rounded;
}

// database units as um with three decimals, for messages
inline std::string to_microns(Coord nm)
{
    const std::string fraction = std::to_string(1000 + nm % 1000);
    return std::to_string(nm / 1000) + "." + fraction.substr(1);
}

}  // namespace drs
