#include "template.hpp"

#include "units.hpp"

#include <algorithm>
#include <fstream>
#include <limits>
#include <toml++/toml.hpp>

namespace drs {

namespace {

std::string where(const std::string& path, const toml::source_region& region)
{
    return path + ":" + std::to_string(region.begin.line);
}

const toml::table& section(const toml::table& root, const std::string& path, const char* name)
{
    const toml::table* table = root[name].as_table();
    if (!table)
        throw Error(path + ": missing table [" + std::string(name) + "]");
    return *table;
}

double number(const toml::table& table, const std::string& path, const char* group, const char* key)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw Error(where(path, table.source()) + ": [" + group + "] has no key '" + key + "'");
    if (auto value = node->value<double>())
        return *value;
    throw Error(where(path, node->source()) + ": [" + group + "] " + key + " is not a number");
}

Coord length(const toml::table& table, const std::string& path, const char* group, const char* key)
{
    const double value = number(table, path, group, key);
    if (value < 0)
        throw Error(where(path, table.get(key)->source()) + ": [" + group + "] " + key + " is negative");
    return to_dbu(value, path + ": [" + group + "] " + key);
}

int whole(const toml::table& table, const std::string& path, const char* group, const char* key)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw Error(where(path, table.source()) + ": [" + group + "] has no key '" + key + "'");
    if (auto value = node->value_exact<int64_t>())
        return static_cast<int>(*value);
    throw Error(where(path, node->source()) + ": [" + group + "] " + key + " is not a whole number");
}

bool flag(const toml::table& table, const std::string& path, const char* group, const char* key)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw Error(where(path, table.source()) + ": [" + group + "] has no key '" + key + "'");
    if (auto value = node->value_exact<bool>())
        return *value;
    throw Error(where(path, node->source()) + ": [" + group + "] " + key + " is not true or false");
}

std::uint64_t limit(const toml::table& table, const std::string& path, const char* key)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw Error(where(path, table.source()) + ": [solver] has no key '" + key + "'");
    auto value = node->value_exact<int64_t>();
    if (!value || *value <= 0 || static_cast<std::uint64_t>(*value) > std::numeric_limits<unsigned>::max())
        throw Error(where(path, node->source()) + ": [solver] " + key + " must be a positive whole number no larger than " +
                    std::to_string(std::numeric_limits<unsigned>::max()));
    return static_cast<std::uint64_t>(*value);
}

}  // namespace

bool Template::is_signal_track(int track) const
{
    return std::find(signal_tracks.begin(), signal_tracks.end(), track) != signal_tracks.end();
}

Template load_template(const std::string& path)
{
    if (!std::ifstream(path))
        throw Error(path + ": can't read the template");
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }

    Template t;
    t.path = path;

    const auto& grid = section(root, path, "grid");
    if (number(grid, path, "grid", "database_unit") != 0.001)
        throw Error(where(path, grid.source()) + ": [grid] database_unit must be 0.001 um");
    if (number(grid, path, "grid", "manufacturing_grid") != 0.005)
        throw Error(where(path, grid.source()) + ": [grid] manufacturing_grid must be 0.005 um");

    const auto& row = section(root, path, "row");
    t.height = length(row, path, "row", "height");
    t.metal1_pitch = length(row, path, "row", "metal1_pitch");
    t.bit_pitch_tracks = whole(row, path, "row", "bit_pitch_tracks");
    t.metal2_pitch = length(row, path, "row", "metal2_pitch");
    t.metal2_offset = length(row, path, "row", "metal2_offset");
    const toml::array* tracks = row["signal_tracks"].as_array();
    if (!tracks || tracks->empty())
        throw Error(where(path, row.source()) + ": [row] signal_tracks must be a list of track numbers");
    for (const auto& item : *tracks) {
        auto value = item.value_exact<int64_t>();
        if (!value || *value < 1 || *value >= t.bit_pitch_tracks)
            throw Error(where(path, item.source()) + ": [row] signal_tracks holds a value that is not a track inside the row");
        t.signal_tracks.push_back(static_cast<int>(*value));
    }
    if (t.metal1_pitch * t.bit_pitch_tracks != t.height)
        throw Error(where(path, row.source()) + ": [row] height is not bit_pitch_tracks metal1 pitches");

    const auto& rails = section(root, path, "rails");
    t.rail_width = length(rails, path, "rails", "metal1_width");

    const auto& nwell = section(root, path, "nwell");
    t.nwell_side = length(nwell, path, "nwell", "side_extension");
    t.nwell_bottom = length(nwell, path, "nwell", "bottom");
    t.nwell_band_bottom = length(nwell, path, "nwell", "band_bottom");
    t.nwell_band_edge_space = length(nwell, path, "nwell", "band_edge_space");
    t.nwell_top_extension = length(nwell, path, "nwell", "top_extension");

    const auto& psd = section(root, path, "psd");
    t.psd_side = length(psd, path, "psd", "side_extension");

    const auto& taps = section(root, path, "taps");
    t.ntap = flag(taps, path, "taps", "ntap");
    t.ptap = flag(taps, path, "taps", "ptap");
    t.tap_width = length(taps, path, "taps", "width");

    const auto& wires = section(root, path, "wires");
    t.metal1_width = length(wires, path, "wires", "metal1_width");
    t.metal2_width = length(wires, path, "wires", "metal2_width");
    t.metal1_space = length(wires, path, "wires", "metal1_space");
    t.metal1_min_area = number(wires, path, "wires", "metal1_min_area");
    t.metal2_min_area = number(wires, path, "wires", "metal2_min_area");
    t.via1_size = length(wires, path, "wires", "via1_size");
    t.via1_metal1_enclosure = length(wires, path, "wires", "via1_metal1_enclosure");
    t.via1_metal1_endcap = length(wires, path, "wires", "via1_metal1_endcap");
    t.via1_metal2_enclosure = length(wires, path, "wires", "via1_metal2_enclosure");
    t.via1_metal2_endcap = length(wires, path, "wires", "via1_metal2_endcap");

    const auto& devices = section(root, path, "devices");
    t.gate_length = length(devices, path, "devices", "gate_length");
    t.contact_size = length(devices, path, "devices", "contact_size");
    t.contact_space = length(devices, path, "devices", "contact_space");
    t.activ_contact_enclosure = length(devices, path, "devices", "activ_contact_enclosure");
    t.contact_gate_space = length(devices, path, "devices", "contact_gate_space");
    t.uncontacted_gate_space = length(devices, path, "devices", "uncontacted_gate_space");
    t.poly_contact_enclosure = length(devices, path, "devices", "poly_contact_enclosure");
    t.poly_endcap = length(devices, path, "devices", "poly_endcap");
    t.nmos_bottom = length(devices, path, "devices", "nmos_bottom");
    t.nmos_top_max = length(devices, path, "devices", "nmos_top_max");
    t.nmos_contact_top = length(devices, path, "devices", "nmos_contact_top");
    t.pmos_top = length(devices, path, "devices", "pmos_top");
    t.pmos_bottom_min = length(devices, path, "devices", "pmos_bottom_min");
    t.pmos_contact_bottom = length(devices, path, "devices", "pmos_contact_bottom");
    t.psd_bottom = length(devices, path, "devices", "psd_bottom");
    t.psd_top = length(devices, path, "devices", "psd_top");
    t.poly_pad = length(devices, path, "devices", "poly_pad");
    t.metal1_contact_endcap = length(devices, path, "devices", "metal1_contact_endcap");
    t.activ_space = length(devices, path, "devices", "activ_space");
    t.poly_space = length(devices, path, "devices", "poly_space");
    t.edge_clearance = length(row, path, "row", "edge_clearance");
    t.metal2_space = length(wires, path, "wires", "metal2_space");
    t.via1_space = length(wires, path, "wires", "via1_space");
    t.coupling_space = length(wires, path, "wires", "coupling_space");

    const auto& solver = section(root, path, "solver");
    t.placement_rlimit = limit(solver, path, "placement_rlimit");
    t.routing_rlimit = limit(solver, path, "routing_rlimit");
    t.route_margin = length(solver, path, "solver", "route_margin");
    t.placement_tries = static_cast<int>(limit(solver, path, "placement_tries"));
    t.improve_rounds = static_cast<int>(limit(solver, path, "improve_rounds"));
    const toml::array* offsets = solver["contact_offsets"].as_array();
    if (!offsets || offsets->empty())
        throw Error(where(path, solver.source()) + ": [solver] contact_offsets must be a list of lengths in um");
    for (const auto& item : *offsets) {
        auto value = item.value<double>();
        if (!value || *value < 0)
            throw Error(where(path, item.source()) + ": [solver] contact_offsets holds something that is not a length");
        t.contact_offsets.push_back(to_dbu(*value, path + ": [solver] contact_offsets"));
    }

    return t;
}

}  // namespace drs
