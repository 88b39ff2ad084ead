#include "liberty/liberty_table.hpp"

#include "gds/layout.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace drs {

namespace {

std::string shortest(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

double table_value(const LibertyTable& table, double slew, double load, double time_unit, double load_unit,
                   const std::string& where)
{
    if (table.variables.empty())
        return table.values[0][0];
    if (table.variables.size() > 2)
        throw Error(where + ": " + table.name + " has " + std::to_string(table.variables.size()) +
                    " variables, where a delay table has at most two");

    std::size_t lower_point[2] = {0, 0};
    double fraction[2] = {0, 0};
    for (std::size_t k = 0; k < table.variables.size(); ++k) {
        const std::string& variable = table.variables[k];
        double point = 0, scale = 1;
        std::string quantity, unit;
        if (variable == "input_net_transition") {
            point = slew;
            scale = time_unit;
            quantity = "slew";
            unit = " ns";
        } else if (variable == "total_output_net_capacitance") {
            point = load;
            scale = load_unit;
            quantity = "load";
            unit = " pF";
        } else {
            throw Error(where + ": " + table.name + " (" + table.template_name + ") varies with " + variable +
                        ", not with input_net_transition or total_output_net_capacitance");
        }
        if (k == 1 && variable == table.variables[0])
            throw Error(where + ": " + table.name + " (" + table.template_name + ") names " + variable + " twice");

        // the slack keeps a point on the edge of the index inside after conversion to the library's units
        const std::vector<double>& index = table.index[k];
        const double slack = 1e-9 * std::max(std::abs(index.front()), std::abs(index.back()));
        double x = point / scale;
        if (x < index.front() - slack || x > index.back() + slack)
            throw Error(where + ": " + quantity + " " + shortest(point) + unit + " lies outside " + table.name +
                        " index_" + std::to_string(k + 1) + ", " + shortest(index.front() * scale) + " to " +
                        shortest(index.back() * scale) + unit);
        x = std::clamp(x, index.front(), index.back());
        if (index.size() == 1)
            continue;
        std::size_t i = 0;
        while (i + 2 < index.size() && x > index[i + 1])
            ++i;
        lower_point[k] = i;
        fraction[k] = (x - index[i]) / (index[i + 1] - index[i]);
    }

    const auto& values = table.values;
    if (table.variables.size() == 1) {
        const std::size_t i = lower_point[0];
        const double next = table.index[0].size() > 1 ? values[0][i + 1] : values[0][i];
        return values[0][i] + fraction[0] * (next - values[0][i]);
    }
    const std::size_t i = lower_point[0], j = lower_point[1];
    const std::size_t i1 = table.index[0].size() > 1 ? i + 1 : i;
    const std::size_t j1 = table.index[1].size() > 1 ? j + 1 : j;
    const double near = values[i][j] + fraction[1] * (values[i][j1] - values[i][j]);
    const double far = values[i1][j] + fraction[1] * (values[i1][j1] - values[i1][j]);
    return near + fraction[0] * (far - near);
}

}  // namespace drs
