#pragma once

#include <string>
#include <vector>

namespace drs {

// an ngspice wrdata table written with wr_singlescale and wr_vecnames
struct Trace {
    std::string path;
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    std::size_t column(const std::string& name) const;
    double at(std::size_t column, double time) const;
    // first time after from, and before to, that the column passes level in the given sense
    double crossing(std::size_t column, double level, bool rising, double from, double to) const;
    double integral(std::size_t column, double from, double to) const;
};

Trace read_trace(const std::string& path, const std::vector<std::string>& expected);

struct NoCrossing : std::exception {
    std::string what_text;
    explicit NoCrossing(std::string text) : what_text(std::move(text)) {}
    const char* what() const noexcept override { return what_text.c_str(); }
};

}  // namespace drs
