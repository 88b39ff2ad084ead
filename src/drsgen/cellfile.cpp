#include "cellfile.hpp"

#include "toml_reader.hpp"
#include "units.hpp"

#include <cmath>
#include <cstdlib>
#include <limits>

namespace drs {

namespace {

Figures load_figures(const TomlReader& read, const toml::node& node)
{
    if (!node.is_table())
        throw Error(read.at(node) + ": [figures] must be a table");
    const auto& table = *node.as_table();
    read.only(table, {"contact_offset", "width", "wirelength", "placement", "route_length", "vias"});
    Figures figures;
    figures.given = true;

    auto length = [&](const char* key, bool positive) -> std::int64_t {
        const toml::node* value = table.get(key);
        if (!value)
            return -1;
        if (value->is_boolean() || !value->is_number())
            throw Error(read.at(*value) + ": [figures] " + key + " must be a length in um");
        const double microns = *value->value<double>();
        if (!std::isfinite(microns) || microns < 0 || (positive && microns == 0))
            throw Error(read.at(*value) + ": [figures] " + key + " must be a " + (positive ? "positive" : "non-negative") +
                        " length in um");
        const double nm = microns * 1000.0;
        if (nm > 1e9 || std::fabs(nm - std::round(nm)) > 1e-6)
            throw Error(read.at(*value) + ": [figures] " + key + " must be a whole number of nm");
        return static_cast<std::int64_t>(std::llround(nm));
    };
    auto count = [&](const char* key) -> int {
        const toml::node* value = table.get(key);
        if (!value)
            return -1;
        auto number = value->value_exact<std::int64_t>();
        if (!number || *number < 0 || *number > 1000000)
            throw Error(read.at(*value) + ": [figures] " + key + " must be a whole number from 0 to 1000000");
        return static_cast<int>(*number);
    };
    figures.contact_offset = length("contact_offset", false);
    figures.width = length("width", true);
    figures.wirelength = count("wirelength");
    if (table.get("placement")) {
        figures.placement = count("placement");
        if (figures.placement < 1)
            throw Error(read.at(*table.get("placement")) + ": [figures] placement counts from 1");
    }
    figures.route_length = length("route_length", false);
    figures.vias = count("vias");

    // a placement and a route that meet these hold at one width
    if (figures.width < 0)
        for (const char* key : {"wirelength", "placement", "route_length", "vias"})
            if (const toml::node* value = table.get(key))
                throw Error(read.at(*value) + ": [figures] states a " + (std::string(key) == "route_length" ? "route length"
                                                                                                          : std::string(key)) +
                            " without a width");
    if (figures.width < 0)
        throw Error(read.at(node) + ": [figures] needs a width");
    return figures;
}

}  // namespace

CellFile load_cell_file(const std::string& path)
{
    const toml::table root = parse_toml(path, "generator file");
    const TomlReader read{path};
    CellFile file;
    file.path = path;

    const auto& cell = read.table(root, "cell");
    file.name = read.text(cell, "name");
    const auto& pins = read.need(cell, "pins");
    if (!pins.is_table())
        throw Error(read.at(pins) + ": 'pins' must map each signal pin to its direction");
    for (const auto& [name, direction] : *pins.as_table()) {
        auto value = direction.value_exact<std::string>();
        if (!value || (*value != "INPUT" && *value != "OUTPUT" && *value != "INOUT"))
            throw Error(read.at(direction) + ": pin " + std::string(name.str()) + " needs INPUT, OUTPUT or INOUT");
        file.pin_directions[std::string(name.str())] = *value;
    }
    // twins of either list, with no net in two twins
    auto twins = [&](const char* key, std::vector<std::pair<std::string, std::string>>& list, std::vector<int>& lines) {
        const toml::node* node = cell.get(key);
        if (!node)
            return;
        const toml::array* items = node->as_array();
        if (!items)
            throw Error(read.at(*node) + ": '" + std::string(key) + "' must be a list of two-net lists");
        for (const auto& item : *items) {
            const toml::array* pair = item.as_array();
            if (!pair || pair->size() != 2 || !(*pair)[0].is_string() || !(*pair)[1].is_string())
                throw Error(read.at(item) + ": each of '" + std::string(key) + "' is a list of two net names");
            const std::string first = *(*pair)[0].value<std::string>(), second = *(*pair)[1].value<std::string>();
            if (first == second)
                throw Error(read.at(item) + ": " + first + "/" + second + " names one net twice");
            for (const auto* known : {&file.pairs, &file.images})
                for (const auto& [a, b] : *known)
                    for (const auto& net : {first, second})
                        if (net == a || net == b)
                            throw Error(read.at(item) + ": net " + net + " is already in " + a + "/" + b);
            list.emplace_back(first, second);
            lines.push_back(static_cast<int>(item.source().begin.line));
        }
    };
    twins("pairs", file.pairs, file.pair_lines);
    twins("images", file.images, file.image_lines);
    if (const toml::node* mirror = cell.get("mirror")) {
        auto value = mirror->value_exact<bool>();
        if (!value)
            throw Error(read.at(*mirror) + ": 'mirror' must be true or false");
        file.mirror = *value;
        file.mirror_line = static_cast<int>(mirror->source().begin.line);
    }
    for (const auto& [key, value] : root)
        if (key.str() != "cell" && key.str() != "solver" && key.str() != "floorplan" && key.str() != "band" &&
            key.str() != "figures")
            throw Error(read.at(value) + ": unknown table '" + std::string(key.str()) + "'");
    for (const auto& [key, value] : cell)
        if (key.str() != "name" && key.str() != "pins" && key.str() != "pairs" && key.str() != "images" &&
            key.str() != "mirror")
            throw Error(read.at(value) + ": [cell] has no key '" + std::string(key.str()) + "'");

    if (const toml::node* node = root.get("floorplan")) {
        if (!node->is_table())
            throw Error(read.at(*node) + ": [floorplan] must be a table");
        const auto& floorplan = *node->as_table();
        read.only(floorplan, {"centre", "spare_columns", "crossing_limit"});
        if (const toml::node* limit = floorplan.get("crossing_limit")) {
            const std::int64_t count = read.whole(*limit, "[floorplan] crossing_limit");
            if (count < 1 || count > 64)
                throw Error(read.at(*limit) + ": [floorplan] crossing_limit must be a whole number from 1 to 64");
            file.crossing_limit = static_cast<int>(count);
        }
        if (floorplan.get("centre")) {
            file.centre = read.text(floorplan, "centre");
            file.centre_line = static_cast<int>(read.need(floorplan, "centre").source().begin.line);
            if (!file.mirror)
                throw Error(read.at(read.need(floorplan, "centre")) + ": a centre net needs a mirrored cell");
        }
        if (const toml::node* spare = floorplan.get("spare_columns")) {
            const std::int64_t count = read.whole(*spare, "[floorplan] spare_columns");
            if (count < 0 || count > 64)
                throw Error(read.at(*spare) + ": [floorplan] spare_columns must be a whole number from 0 to 64");
            if (file.mirror && count % 2 != 0)
                throw Error(read.at(*spare) + ": a mirrored cell takes spare columns in mirrored pairs, so their count must be even");
            file.spare_columns = static_cast<int>(count);
        }
    }

    if (const toml::node* node = root.get("band")) {
        const toml::array* list = node->as_array();
        if (!list)
            throw Error(read.at(*node) + ": bands are given as [[band]] tables");
        for (const auto& item : *list) {
            const toml::table* entry = item.as_table();
            if (!entry)
                throw Error(read.at(item) + ": a [[band]] entry must be a table");
            read.only(*entry, {"pair", "tracks", "side", "side_tracks", "entry"});
            Band band;
            band.line = static_cast<int>(entry->source().begin.line);
            if (!file.mirror)
                throw Error(read.at(*entry) + ": a band crosses the centre line of a mirrored cell, and this cell is not mirrored");
            const auto rails = read.names(*entry, "pair");
            if (rails.size() != 2 || rails[0] == rails[1])
                throw Error(read.at(read.need(*entry, "pair")) + ": a band's pair names two rails");
            band.pair = {rails[0], rails[1]};
            bool declared = false;
            for (const auto& [first, second] : file.pairs)
                declared = declared || (first == rails[0] && second == rails[1]) || (first == rails[1] && second == rails[0]);
            if (!declared)
                throw Error(read.at(read.need(*entry, "pair")) + ": " + rails[0] + "/" + rails[1] + " is not one of the cell's pairs");
            band.side = read.text(*entry, "side");
            band.side_line = static_cast<int>(read.need(*entry, "side").source().begin.line);
            if (band.side == rails[0] || band.side == rails[1])
                throw Error(read.at(read.need(*entry, "side")) + ": the side net " + band.side + " is a rail of the band's own pair");
            for (const auto& [first, second] : file.pairs)
                if (band.side == first || band.side == second)
                    throw Error(read.at(read.need(*entry, "side")) + ": the side net " + band.side +
                                " is a rail of a pair, and a side net must be its own mirror image");
            for (const auto& [first, second] : file.images)
                if (band.side == first || band.side == second)
                    throw Error(read.at(read.need(*entry, "side")) + ": the side net " + band.side +
                                " has a mirror twin, and a side net must be its own image");
            auto two = [&](const char* key, std::pair<int, int>& out, int& line) {
                const toml::node& value = read.need(*entry, key);
                line = static_cast<int>(value.source().begin.line);
                const auto& items = read.list(value, key);
                if (items.size() != 2)
                    throw Error(read.at(value) + ": '" + std::string(key) + "' names two tracks");
                std::int64_t track[2];
                for (int i = 0; i < 2; ++i) {
                    track[i] = read.whole(*items.get(i), key);
                    if (track[i] < 0 || track[i] > 64)
                        throw Error(read.at(value) + ": '" + std::string(key) + "' holds " + std::to_string(track[i]) +
                                    ", which is no track of a row");
                }
                out = {static_cast<int>(track[0]), static_cast<int>(track[1])};
            };
            if (const toml::node* stop = entry->get("entry")) {
                const std::int64_t count = read.whole(*stop, "a band's entry");
                if (count < 0 || count > 16)
                    throw Error(read.at(*stop) + ": a band's entry counts via stops outward from its outermost gate, from 0 to 16");
                band.entry = static_cast<int>(count);
                band.entry_line = static_cast<int>(stop->source().begin.line);
            }
            two("tracks", band.tracks, band.tracks_line);
            two("side_tracks", band.side_tracks, band.side_tracks_line);
            if (std::abs(band.tracks.first - band.tracks.second) != 1)
                throw Error(path + ":" + std::to_string(band.tracks_line) + ": a band's two tracks must be neighbours");
            const int low = std::min(band.tracks.first, band.tracks.second), high = low + 1;
            if (std::min(band.side_tracks.first, band.side_tracks.second) != low - 1 ||
                std::max(band.side_tracks.first, band.side_tracks.second) != high + 1)
                throw Error(path + ":" + std::to_string(band.side_tracks_line) + ": the side tracks must be the band's outer neighbours, tracks " +
                            std::to_string(low - 1) + " and " + std::to_string(high + 1));
            for (const Band& other : file.bands)
                for (const auto& net : {band.pair.first, band.pair.second, band.side})
                    if (net == other.pair.first || net == other.pair.second || net == other.side)
                        throw Error(read.at(*entry) + ": net " + net + " is already in a band");
            file.bands.push_back(band);
        }
    }

    if (const toml::node* node = root.get("solver")) {
        if (!node->is_table())
            throw Error(read.at(*node) + ": [solver] must be a table");
        const auto& solver = *node->as_table();
        for (const auto& [key, value] : solver) {
            const std::string name(key.str());
            if (name == "contact_offsets") {
                const toml::array* list = value.as_array();
                if (!list || list->empty())
                    throw Error(read.at(value) + ": [solver] contact_offsets must be a list of lengths in um");
                for (const auto& item : *list) {
                    auto length = item.value<double>();
                    if (!length || *length < 0)
                        throw Error(read.at(item) + ": [solver] contact_offsets holds something that is not a length");
                    file.contact_offsets.push_back(to_dbu(*length, read.at(item) + ": [solver] contact_offsets"));
                }
                continue;
            }
            if (name != "placement_rlimit" && name != "routing_rlimit" && name != "placement_tries" &&
                name != "improve_rounds")
                throw Error(read.at(value) + ": [solver] has no key '" + name + "'");
            auto number = value.value_exact<int64_t>();
            if (!number || *number <= 0 || static_cast<std::uint64_t>(*number) > std::numeric_limits<unsigned>::max())
                throw Error(read.at(value) + ": [solver] " + name + " must be a positive whole number no larger than " +
                            std::to_string(std::numeric_limits<unsigned>::max()));
            if (name == "placement_tries")
                file.placement_tries = static_cast<int>(*number);
            else if (name == "improve_rounds")
                file.improve_rounds = static_cast<int>(*number);
            else
                (name == "placement_rlimit" ? file.placement_rlimit : file.routing_rlimit) = static_cast<std::uint64_t>(*number);
        }
    }
    if (const toml::node* node = root.get("figures"))
        file.figures = load_figures(read, *node);
    return file;
}

}  // namespace drs
