#include "drschar/config.hpp"

#include "drsgen/toml_reader.hpp"

#include <algorithm>

namespace drs {

namespace {

double number(const TomlReader& reader, const toml::node& node, const std::string& what)
{
    if (auto value = node.value<double>())
        return *value;
    throw Error(reader.at(node) + ": " + what + " must be a number");
}

double number(const TomlReader& reader, const toml::table& table, const char* key)
{
    return number(reader, reader.need(table, key), key);
}

std::vector<double> axis(const TomlReader& reader, const toml::table& table, const char* key)
{
    std::vector<double> values;
    for (const auto& node : reader.list(reader.need(table, key), key))
        values.push_back(number(reader, node, key));
    if (values.size() < 2)
        throw Error(reader.at(reader.need(table, key)) + ": " + key + " needs at least two points");
    for (std::size_t i = 0; i < values.size(); ++i)
        if (values[i] <= 0 || (i > 0 && values[i] <= values[i - 1]))
            throw Error(reader.at(reader.need(table, key)) + ": " + key + " must rise and stay above zero");
    return values;
}

}  // namespace

std::string CharConfig::for_cell(const std::string& pattern, const std::string& cell) const
{
    std::string result = pattern;
    for (std::size_t at; (at = result.find("{cell}")) != std::string::npos;)
        result.replace(at, 6, cell);
    return result;
}

std::vector<Corner> read_corners(const std::string& path)
{
    toml::table root = parse_toml(path, "corner file");
    TomlReader reader{path};
    const toml::node* list = root.get("corner");
    if (!list || !list->is_array_of_tables())
        throw Error(path + ": no [[corner]] entries");
    std::vector<Corner> corners;
    for (const auto& node : *list->as_array()) {
        const auto& table = *node.as_table();
        Corner corner;
        corner.name = reader.text(table, "name");
        corner.process = reader.text(table, "process");
        corner.vdd = number(reader, table, "vdd");
        corner.temp = number(reader, table, "temp");
        if (table.get("res"))
            corner.res = reader.text(table, "res");
        if (table.get("cap"))
            corner.cap = reader.text(table, "cap");
        if (corner.vdd <= 0)
            throw Error(reader.at(table) + ": vdd must be above zero");
        corners.push_back(corner);
    }
    return corners;
}

CharConfig read_config(const std::string& path)
{
    toml::table root = parse_toml(path, "characterisation settings");
    TomlReader reader{path};
    CharConfig config;
    config.path = path;

    const auto& library = reader.table(root, "library");
    reader.only(library, {"name", "corners", "cells", "cell_file", "schematic", "netlist", "lef"});
    config.library = reader.text(library, "name");
    config.corners_file = reader.text(library, "corners");
    config.cells = reader.names(library, "cells");
    config.cell_file = reader.text(library, "cell_file");
    config.schematic = reader.text(library, "schematic");
    config.netlist = reader.text(library, "netlist");
    config.lef = reader.text(library, "lef");

    const auto& grid = reader.table(root, "grid");
    reader.only(grid, {"slew_ns", "load_pf"});
    config.slews = axis(reader, grid, "slew_ns");
    config.loads = axis(reader, grid, "load_pf");

    const auto& stimulus = reader.table(root, "stimulus");
    reader.only(stimulus, {"first_edge_ns", "settle_ns", "setup_slew_ns", "max_step_ns", "options"});
    config.first_edge = number(reader, stimulus, "first_edge_ns");
    config.settle = number(reader, stimulus, "settle_ns");
    config.setup_slew = number(reader, stimulus, "setup_slew_ns");
    config.max_step = number(reader, stimulus, "max_step_ns");
    config.options = reader.text(stimulus, "options");
    if (config.first_edge <= 0 || config.settle <= 0 || config.setup_slew <= 0 || config.max_step <= 0)
        throw Error(path + ": the stimulus times must be above zero");

    config.corners = read_corners(config.corners_file);
    return config;
}

}  // namespace drs
