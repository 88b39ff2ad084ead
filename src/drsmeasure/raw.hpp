#pragma once

#include <string>
#include <vector>

namespace drs {

// one plot of an ngspice raw file, binary or ASCII, real values only
struct RawPlot {
    std::string path;
    std::string plotname;
    std::vector<std::string> names;
    std::vector<std::vector<double>> values;  // [variable][point]

    const std::vector<double>& vector(const std::string& name) const;
    std::size_t points() const { return values.empty() ? 0 : values.front().size(); }
};

RawPlot read_raw(const std::string& path);

}  // namespace drs
