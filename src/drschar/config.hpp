#pragma once

#include <string>
#include <vector>

namespace drs {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    std::string res = "typ";
    std::string cap = "typ";
};

struct CharConfig {
    std::string path;
    std::string library;
    std::string corners_file;
    std::vector<std::string> cells;
    std::string cell_file;
    std::string schematic;
    std::string netlist;
    std::string lef;
    std::vector<double> slews;  // ns, 20% to 80%
    std::vector<double> loads;  // pF
    double first_edge = 0;      // ns
    double settle = 0;          // ns
    double setup_slew = 0;      // ns
    double max_step = 0;        // ns
    std::string options;
    std::vector<Corner> corners;

    std::string for_cell(const std::string& pattern, const std::string& cell) const;
};

CharConfig read_config(const std::string& path);
std::vector<Corner> read_corners(const std::string& path);

}  // namespace drs
