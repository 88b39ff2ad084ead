#include "drsmeasure/raw.hpp"

#include "gds/layout.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>

namespace drs {

namespace {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text)
{
    std::size_t begin = text.find_first_not_of(" \t\r");
    std::size_t end = text.find_last_not_of(" \t\r");
    return begin == std::string::npos ? "" : text.substr(begin, end - begin + 1);
}

double finite(double value, const std::string& where)
{
    if (!std::isfinite(value))
        throw Error(where + ": a value is not a finite number");
    return value;
}

}  // namespace

const std::vector<double>& RawPlot::vector(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), lower(name));
    if (found == names.end())
        throw Error(path + ": no vector " + name);
    return values[static_cast<std::size_t>(found - names.begin())];
}

RawPlot read_raw(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw Error(path + ": can't read the raw file");
    RawPlot plot;
    plot.path = path;
    std::size_t variables = 0, points = 0;
    bool have_variables = false, have_points = false;
    std::string line;
    std::size_t number = 0;

    auto where = [&] { return path + ":" + std::to_string(number); };
    auto count = [&](const std::string& text) {
        std::string value = trim(text);
        if (value.empty() || value.find_first_not_of("0123456789") != std::string::npos)
            throw Error(where() + ": can't read the count '" + value + "'");
        return static_cast<std::size_t>(std::stoul(value));
    };

    while (std::getline(file, line)) {
        ++number;
        std::size_t colon = line.find(':');
        std::string key = lower(trim(line.substr(0, colon)));
        std::string rest = colon == std::string::npos ? "" : line.substr(colon + 1);
        if (key == "plotname") {
            plot.plotname = trim(rest);
        } else if (key == "flags") {
            if (lower(rest).find("complex") != std::string::npos)
                throw Error(where() + ": complex data is not read");
        } else if (key == "no. variables") {
            variables = count(rest);
            have_variables = true;
        } else if (key == "no. points") {
            points = count(rest);
            have_points = true;
        } else if (key == "variables") {
            if (!have_variables || variables == 0)
                throw Error(where() + ": the variables come before their count");
            for (std::size_t i = 0; i < variables; ++i) {
                if (!std::getline(file, line))
                    throw Error(path + ": the file ends inside the variable list");
                ++number;
                std::istringstream fields(line);
                std::size_t index = 0;
                std::string name, kind;
                if (!(fields >> index >> name >> kind) || index != i)
                    throw Error(where() + ": can't read the variable line '" + trim(line) + "'");
                plot.names.push_back(lower(name));
            }
        } else if (key == "binary" || key == "values") {
            if (!have_points || plot.names.size() != variables)
                throw Error(where() + ": the data come before the header is complete");
            plot.values.assign(variables, std::vector<double>(points));
            if (key == "binary") {
                std::vector<double> row(variables);
                for (std::size_t point = 0; point < points; ++point) {
                    file.read(reinterpret_cast<char*>(row.data()), static_cast<std::streamsize>(variables * sizeof(double)));
                    if (file.gcount() != static_cast<std::streamsize>(variables * sizeof(double)))
                        throw Error(path + ": truncated after " + std::to_string(point) + " of " + std::to_string(points) + " points");
                    for (std::size_t i = 0; i < variables; ++i)
                        plot.values[i][point] = finite(row[i], path + ": point " + std::to_string(point) + ", " + plot.names[i]);
                }
            } else {
                for (std::size_t point = 0; point < points; ++point)
                    for (std::size_t i = 0; i < variables; ++i) {
                        std::string field;
                        if (!(file >> field))
                            throw Error(path + ": truncated after " + std::to_string(point) + " of " + std::to_string(points) + " points");
                        if (i == 0) {
                            if (field != std::to_string(point))
                                throw Error(path + ": point " + std::to_string(point) + " is numbered '" + field + "'");
                            if (!(file >> field))
                                throw Error(path + ": truncated after " + std::to_string(point) + " of " + std::to_string(points) + " points");
                        }
                        char* end = nullptr;
                        double value = std::strtod(field.c_str(), &end);
                        if (end == field.c_str() || *end != '\0')
                            throw Error(path + ": point " + std::to_string(point) + ", " + plot.names[i] + ": can't read '" + field + "'");
                        plot.values[i][point] = finite(value, path + ": point " + std::to_string(point) + ", " + plot.names[i]);
                    }
            }
            return plot;
        }
    }
    throw Error(path + ": no data section");
}

}  // namespace drs
