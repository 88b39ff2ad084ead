#include "drschar/waveform.hpp"

#include "gds/layout.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace drs {

std::size_t Trace::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw Error(path + ": no column " + name);
    return static_cast<std::size_t>(found - names.begin());
}

double Trace::at(std::size_t index, double moment) const
{
    const auto& values = columns[index];
    if (moment <= time.front())
        return values.front();
    if (moment >= time.back())
        return values.back();
    std::size_t upper = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), moment) - time.begin());
    std::size_t lower = upper - 1;
    double span = time[upper] - time[lower];
    if (span <= 0)
        return values[upper];
    return values[lower] + (values[upper] - values[lower]) * (moment - time[lower]) / span;
}

double Trace::crossing(std::size_t index, double level, bool rising, double from, double to) const
{
    const auto& values = columns[index];
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i - 1] >= to)
            break;
        double before = values[i - 1], after = values[i];
        bool passes = rising ? (before < level && after >= level) : (before > level && after <= level);
        if (!passes)
            continue;
        double moment = time[i - 1] + (level - before) * (time[i] - time[i - 1]) / (after - before);
        if (moment >= from && moment <= to)
            return moment;
    }
    char text[160];
    std::snprintf(text, sizeof text, "%s never %s through %.4g V between %.4g ns and %.4g ns", names[index].c_str(),
                  rising ? "rises" : "falls", level, from * 1e9, to * 1e9);
    throw NoCrossing(text);
}

double Trace::integral(std::size_t index, double from, double to) const
{
    const auto& values = columns[index];
    double sum = 0;
    double last_time = from, last_value = at(index, from);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        sum += 0.5 * (values[i] + last_value) * (time[i] - last_time);
        last_time = time[i];
        last_value = values[i];
    }
    sum += 0.5 * (at(index, to) + last_value) * (to - last_time);
    return sum;
}

Trace read_trace(const std::string& path, const std::vector<std::string>& expected)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": ngspice wrote no data");
    Trace trace;
    trace.path = path;
    std::string line;
    if (!std::getline(file, line))
        throw Error(path + ": empty data file");
    std::istringstream header(line);
    std::string name;
    header >> name;
    if (name != "time")
        throw Error(path + ":1: the first column is '" + name + "', not time");
    while (header >> name)
        trace.names.push_back(name);
    if (trace.names != expected)
        throw Error(path + ":1: the columns are not the ones the deck wrote");
    trace.columns.resize(trace.names.size());

    std::size_t number = 1;
    while (std::getline(file, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw Error(path + ":" + std::to_string(number) + ": can't read '" + field + "'");
            row.push_back(value);
        }
        if (row.size() != trace.names.size() + 1)
            throw Error(path + ":" + std::to_string(number) + ": " + std::to_string(row.size()) + " fields, not " +
                        std::to_string(trace.names.size() + 1));
        if (!trace.time.empty() && row[0] < trace.time.back())
            throw Error(path + ":" + std::to_string(number) + ": time goes back");
        trace.time.push_back(row[0]);
        for (std::size_t i = 0; i < trace.names.size(); ++i)
            trace.columns[i].push_back(row[i + 1]);
    }
    if (trace.time.size() < 2)
        throw Error(path + ": fewer than two time points");
    return trace;
}

}  // namespace drs
