#include "cellfile.hpp"

#include "units.hpp"

#include <toml++/toml.hpp>

namespace drs {

namespace {

struct Reader {
    std::string path;

    std::string at(const toml::node& node) const { return path + ":" + std::to_string(node.source().begin.line); }

    const toml::node& need(const toml::table& table, const char* key) const
    {
        const toml::node* node = table.get(key);
        if (!node)
            throw Error(at(table) + ": missing key '" + std::string(key) + "'");
        return *node;
    }

    std::string text(const toml::table& table, const char* key) const
    {
        const auto& node = need(table, key);
        if (auto value = node.value_exact<std::string>())
            return *value;
        throw Error(at(node) + ": '" + std::string(key) + "' must be a string");
    }

    int whole(const toml::node& node, const std::string& what) const
    {
        if (auto value = node.value_exact<int64_t>())
            return static_cast<int>(*value);
        throw Error(at(node) + ": " + what + " must be a whole number");
    }

    int whole(const toml::table& table, const char* key) const { return whole(need(table, key), key); }

    // a route end: a string reference or a metal2 column number
    std::string end(const toml::table& table, const char* key) const
    {
        const auto& node = need(table, key);
        if (auto value = node.value_exact<std::string>())
            return *value;
        if (auto value = node.value_exact<int64_t>())
            return std::to_string(*value);
        throw Error(at(node) + ": '" + std::string(key) + "' must be a region, a gate or a column");
    }

    std::vector<std::string> names(const toml::table& table, const char* key) const
    {
        const auto& node = need(table, key);
        const toml::array* list = node.as_array();
        if (!list)
            throw Error(at(node) + ": '" + std::string(key) + "' must be a list of names");
        std::vector<std::string> result;
        for (const auto& item : *list) {
            auto value = item.value_exact<std::string>();
            if (!value)
                throw Error(at(item) + ": '" + std::string(key) + "' holds something that is not a name");
            result.push_back(*value);
        }
        return result;
    }

    const toml::table& table_of(const toml::table& root, const char* key) const
    {
        const toml::node* node = root.get(key);
        if (!node || !node->is_table())
            throw Error(path + ": missing table [" + std::string(key) + "]");
        return *node->as_table();
    }

    template <typename Each>
    void each(const toml::table& root, const char* key, Each each_table) const
    {
        const toml::node* node = root.get(key);
        if (!node)
            return;
        const toml::array* list = node->as_array();
        if (!list)
            throw Error(at(*node) + ": [[" + std::string(key) + "]] must be an array of tables");
        for (const auto& item : *list) {
            if (!item.is_table())
                throw Error(at(item) + ": [[" + std::string(key) + "]] entry is not a table");
            each_table(*item.as_table());
        }
    }
};

}  // namespace

CellFile load_cell_file(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    } catch (const std::exception& error) {
        throw Error(path + ": " + error.what());
    }
    Reader read{path};
    CellFile file;
    file.path = path;

    const auto& cell = read.table_of(root, "cell");
    file.name = read.text(cell, "name");
    file.width_columns = read.whole(cell, "width");
    if (file.width_columns <= 0)
        throw Error(read.at(read.need(cell, "width")) + ": width must be a positive number of metal2 columns");
    const auto& pins = read.need(cell, "pins");
    if (!pins.is_table())
        throw Error(read.at(pins) + ": 'pins' must map each signal pin to its direction");
    for (const auto& [name, direction] : *pins.as_table()) {
        auto value = direction.value_exact<std::string>();
        if (!value || (*value != "INPUT" && *value != "OUTPUT" && *value != "INOUT"))
            throw Error(read.at(direction) + ": pin " + std::string(name.str()) + " needs INPUT, OUTPUT or INOUT");
        file.pin_directions[std::string(name.str())] = *value;
    }
    if (const toml::node* pairs = cell.get("pairs")) {
        const toml::array* list = pairs->as_array();
        if (!list)
            throw Error(read.at(*pairs) + ": 'pairs' must be a list of two-net lists");
        for (const auto& item : *list) {
            const toml::array* pair = item.as_array();
            if (!pair || pair->size() != 2 || !(*pair)[0].is_string() || !(*pair)[1].is_string())
                throw Error(read.at(item) + ": a pair is a list of two net names");
            file.pairs.emplace_back(*(*pair)[0].value<std::string>(), *(*pair)[1].value<std::string>());
            file.pair_lines.push_back(static_cast<int>(item.source().begin.line));
        }
    }

    const auto& placement = read.table_of(root, "placement");
    file.nmos = read.names(placement, "nmos");
    file.pmos = read.names(placement, "pmos");
    if (const toml::node* widen = placement.get("widen")) {
        if (!widen->is_table())
            throw Error(read.at(*widen) + ": 'widen' must map region numbers to extra width in um");
        for (const auto& [key, value] : *widen->as_table()) {
            int region = -1;
            try {
                region = std::stoi(std::string(key.str()));
            } catch (const std::exception&) {
            }
            auto extra = value.value<double>();
            if (region < 0 || !extra || *extra < 0)
                throw Error(read.at(value) + ": widen needs a region number and a width in um");
            file.widen[region] = to_dbu(*extra, read.at(value) + ": widen");
        }
    }
    const auto& tracks = read.need(placement, "gate_tracks");
    if (!tracks.is_array())
        throw Error(read.at(tracks) + ": 'gate_tracks' must list one metal1 track for each gate column");
    for (const auto& item : *tracks.as_array())
        file.gate_tracks.push_back(read.whole(item, "a gate track"));

    read.each(root, "metal1", [&](const toml::table& entry) {
        Metal1Route route;
        route.net = read.text(entry, "net");
        route.track = read.whole(entry, "track");
        route.from = read.end(entry, "from");
        route.to = read.end(entry, "to");
        route.line = static_cast<int>(entry.source().begin.line);
        file.metal1.push_back(route);
    });
    read.each(root, "metal2", [&](const toml::table& entry) {
        Metal2Route route;
        route.net = read.text(entry, "net");
        route.column = read.whole(entry, "column");
        route.from = read.whole(entry, "from");
        route.to = read.whole(entry, "to");
        route.line = static_cast<int>(entry.source().begin.line);
        file.metal2.push_back(route);
    });
    read.each(root, "link", [&](const toml::table& entry) {
        Link link;
        link.net = read.text(entry, "net");
        link.region = read.whole(entry, "region");
        link.line = static_cast<int>(entry.source().begin.line);
        file.links.push_back(link);
    });
    return file;
}

}  // namespace drs
