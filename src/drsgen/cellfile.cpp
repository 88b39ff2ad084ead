#include "cellfile.hpp"

#include "toml_reader.hpp"
#include "units.hpp"

#include <limits>

namespace drs {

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
    }
    for (const auto& [key, value] : root)
        if (key.str() != "cell" && key.str() != "solver")
            throw Error(read.at(value) + ": unknown table '" + std::string(key.str()) + "'");
    for (const auto& [key, value] : cell)
        if (key.str() != "name" && key.str() != "pins" && key.str() != "pairs" && key.str() != "images" &&
            key.str() != "mirror")
            throw Error(read.at(value) + ": [cell] has no key '" + std::string(key.str()) + "'");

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
    return file;
}

}  // namespace drs
