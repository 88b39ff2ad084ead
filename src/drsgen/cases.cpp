#include "cases.hpp"

#include "placement.hpp"
#include "routing.hpp"
#include "toml_reader.hpp"

#include <map>
#include <set>

namespace drs {

namespace {

struct Reader : TomlReader {
    std::vector<std::int64_t> wholes(const toml::node& node, const std::string& what) const
    {
        std::vector<std::int64_t> values;
        for (const auto& item : list(node, what))
            values.push_back(whole(item, what));
        return values;
    }

    // [stop, track] points
    std::vector<std::pair<int, int>> points(const toml::node& node, const std::string& what) const
    {
        std::vector<std::pair<int, int>> result;
        for (const auto& item : list(node, what)) {
            const auto values = wholes(item, what);
            if (values.size() != 2)
                throw Error(at(item) + ": " + what + " holds a point that is not [stop, track]");
            result.emplace_back(static_cast<int>(values[0]), static_cast<int>(values[1]));
        }
        return result;
    }

    std::vector<std::pair<std::string, std::string>> pairs(const toml::table& table) const
    {
        std::vector<std::pair<std::string, std::string>> result;
        const toml::node* node = table.get("pairs");
        if (!node)
            return result;
        for (const auto& item : list(*node, "pairs")) {
            const toml::array* pair = item.as_array();
            if (!pair || pair->size() != 2 || !(*pair)[0].is_string() || !(*pair)[1].is_string())
                throw Error(at(item) + ": a pair is a list of two net names");
            result.emplace_back(*(*pair)[0].value<std::string>(), *(*pair)[1].value<std::string>());
        }
        return result;
    }

    bool flag(const toml::table& table, const char* key) const
    {
        const toml::node* node = table.get(key);
        if (!node)
            return false;
        if (auto value = node->value_exact<bool>())
            return *value;
        throw Error(at(*node) + ": '" + std::string(key) + "' must be true or false");
    }
};

std::string route_case(const Reader& read, const toml::table& root, const toml::table& header, const std::string& name,
                       std::uint64_t rlimit)
{
    const auto& grid = read.table(root, "grid");
    const auto x = read.wholes(read.need(grid, "x"), "x");
    const auto y = read.wholes(read.need(grid, "y"), "y");
    if (x.empty() || y.empty())
        throw Error(read.at(grid) + ": the grid needs at least one stop and one track");
    for (std::size_t i = 1; i < x.size(); ++i)
        if (x[i] <= x[i - 1])
            throw Error(read.at(grid) + ": x must rise strictly");
    for (std::size_t i = 1; i < y.size(); ++i)
        if (y[i] <= y[i - 1])
            throw Error(read.at(grid) + ": y must rise strictly");
    const int stops = static_cast<int>(x.size()), tracks = static_cast<int>(y.size());

    std::vector<int> columns;
    if (const toml::node* node = grid.get("columns")) {
        for (auto value : read.wholes(*node, "columns")) {
            if (value < 0 || value >= stops || (!columns.empty() && value <= columns.back()))
                throw Error(read.at(*node) + ": columns must be rising stop indices of the grid");
            columns.push_back(static_cast<int>(value));
        }
    } else {
        for (int s = 0; s < stops; ++s)
            columns.push_back(s);
    }
    std::set<std::pair<int, int>> blocked;
    if (const toml::node* node = grid.get("blocked"))
        for (const auto& point : read.points(*node, "blocked")) {
            if (point.first < 0 || point.first >= stops || point.second < 0 || point.second >= tracks)
                throw Error(read.at(*node) + ": a blocked node is off the grid");
            blocked.insert(point);
        }

    RouteProblem problem;
    problem.where = name;
    problem.rlimit = rlimit;
    auto metal1 = [&](int s, int t) { return s * tracks + t; };
    auto metal2 = [&](int i, int t) { return stops * tracks + i * tracks + t; };
    problem.node_count = stops * tracks + static_cast<int>(columns.size()) * tracks;
    std::map<std::pair<int, int>, int> edge_at;
    auto add_edge = [&](int a, int b, EdgeKind kind, Coord length) {
        problem.edges.push_back({a, b, kind, length, -1});
        const int index = static_cast<int>(problem.edges.size()) - 1;
        edge_at[{std::min(a, b), std::max(a, b)}] = index;
        return index;
    };
    std::vector<std::vector<int>> metal1_edges(tracks, std::vector<int>(stops, -1));
    for (int t = 0; t < tracks; ++t)
        for (int s = 0; s + 1 < stops; ++s)
            metal1_edges[t][s] = add_edge(metal1(s, t), metal1(s + 1, t), EdgeKind::metal1, x[s + 1] - x[s]);
    std::vector<std::vector<int>> metal2_edges(columns.size(), std::vector<int>(tracks, -1));
    for (std::size_t i = 0; i < columns.size(); ++i) {
        for (int t = 0; t + 1 < tracks; ++t)
            metal2_edges[i][t] = add_edge(metal2(static_cast<int>(i), t), metal2(static_cast<int>(i), t + 1),
                                          EdgeKind::metal2, y[t + 1] - y[t]);
        for (int t = 0; t < tracks; ++t)
            add_edge(metal1(columns[i], t), metal2(static_cast<int>(i), t), EdgeKind::via, 0);
    }

    // parallel runs
    for (int t = 0; t + 1 < tracks; ++t)
        for (int s = 0; s + 1 < stops; ++s)
            problem.parallels.push_back({metal1_edges[t][s], metal1_edges[t + 1][s], x[s + 1] - x[s]});
    for (std::size_t i = 0; i + 1 < columns.size(); ++i)
        for (int t = 0; t + 1 < tracks; ++t)
            problem.parallels.push_back({metal2_edges[i][t], metal2_edges[i + 1][t], y[t + 1] - y[t]});

    // nets
    const toml::node* net_node = root.get("net");
    if (!net_node)
        throw Error(read.path + ": no [[net]]");
    std::map<std::string, int> net_index;
    std::map<int, std::string> pin_owner;
    for (const auto& item : read.list(*net_node, "[[net]]")) {
        if (!item.is_table())
            throw Error(read.at(item) + ": [[net]] entry is not a table");
        const auto& entry = *item.as_table();
        RouteNet net;
        net.name = read.text(entry, "name");
        if (net_index.count(net.name))
            throw Error(read.at(entry) + ": net " + net.name + " is given twice");
        for (const auto& [s, t] : read.points(read.need(entry, "pins"), "pins")) {
            if (s < 0 || s >= stops || t < 0 || t >= tracks)
                throw Error(read.at(entry) + ": pin [" + std::to_string(s) + ", " + std::to_string(t) + "] of " +
                            net.name + " is off the grid");
            if (blocked.count({s, t}))
                throw Error(read.at(entry) + ": pin of " + net.name + " is on a blocked node");
            const int node = metal1(s, t);
            if (pin_owner.count(node))
                throw Error(read.at(entry) + ": pin of " + net.name + " is also a pin of " + pin_owner[node]);
            pin_owner[node] = net.name;
            net.terminals.push_back(node);
        }
        if (net.terminals.empty())
            throw Error(read.at(entry) + ": net " + net.name + " has no pins");
        net_index[net.name] = static_cast<int>(problem.nets.size());
        problem.nets.push_back(net);
    }
    if (!blocked.empty())
        for (auto& net : problem.nets) {
            net.allowed.assign(problem.edges.size(), true);
            for (std::size_t e = 0; e < problem.edges.size(); ++e)
                for (int node : {problem.edges[e].a, problem.edges[e].b})
                    if (node < stops * tracks && blocked.count({node / tracks, node % tracks}))
                        net.allowed[e] = false;
        }

    const auto pairs = read.pairs(header);
    const auto image = mirror_map(name, pairs);
    for (const auto& [first, second] : pairs) {
        for (const auto& net : {first, second})
            if (!net_index.count(net))
                throw Error(read.path + ": pair names net " + net + ", which the case does not have");
        problem.pairs.emplace_back(net_index[first], net_index[second]);
    }

    if (read.flag(header, "mirror")) {
        for (int s = 0; s < stops; ++s)
            if (x[s] + x[stops - 1 - s] != x[0] + x[stops - 1])
                throw Error(read.path + ": mirror needs stops symmetric about the middle");
        std::map<int, int> column_index;
        for (std::size_t i = 0; i < columns.size(); ++i)
            column_index[columns[i]] = static_cast<int>(i);
        for (int column : columns)
            if (!column_index.count(stops - 1 - column))
                throw Error(read.path + ": mirror needs columns symmetric about the middle");
        problem.node_image.resize(problem.node_count);
        for (int s = 0; s < stops; ++s)
            for (int t = 0; t < tracks; ++t)
                problem.node_image[metal1(s, t)] = metal1(stops - 1 - s, t);
        for (std::size_t i = 0; i < columns.size(); ++i)
            for (int t = 0; t < tracks; ++t)
                problem.node_image[metal2(static_cast<int>(i), t)] = metal2(column_index[stops - 1 - columns[i]], t);
        for (const auto& edge : problem.edges) {
            const int a = problem.node_image[edge.a], b = problem.node_image[edge.b];
            problem.edge_image.push_back(edge_at.at({std::min(a, b), std::max(a, b)}));
        }
        for (const auto& net : problem.nets) {
            auto found = image.find(net.name);
            problem.net_image.push_back(found == image.end() ? net_index[net.name] : net_index[found->second]);
        }
    }

    const RouteResult result = route(problem);
    return "case " + name + " route length=" + std::to_string(result.length) + " vias=" + std::to_string(result.vias) +
           " rlimit=" + std::to_string(result.rlimit_spent);
}

std::string place_case(const Reader& read, const toml::table& root, const toml::table& header, const std::string& name,
                       std::uint64_t rlimit)
{
    PlaceProblem problem;
    problem.where = name;
    problem.rlimit = rlimit;
    problem.pairs = read.pairs(header);
    problem.mirror = read.flag(header, "mirror");

    const auto& costs = read.table(root, "costs");
    auto cost = [&](const char* key) {
        const auto value = read.whole(costs, key);
        if (value < 0)
            throw Error(read.at(costs) + ": cost " + std::string(key) + " is negative");
        return static_cast<Coord>(value);
    };
    problem.costs = {cost("gate"), cost("contacted"), cost("uncontacted"), cost("break"), cost("end")};
    problem.costs.open = open_cost(problem.costs);

    auto names = [&](const char* key, std::set<std::string> fallback) {
        const toml::node* node = costs.get(key);
        if (!node)
            return fallback;
        std::set<std::string> result;
        for (const auto& item : read.list(*node, key)) {
            auto value = item.value_exact<std::string>();
            if (!value)
                throw Error(read.at(item) + ": '" + std::string(key) + "' holds something that is not a name");
            result.insert(*value);
        }
        return result;
    };
    problem.ports = names("ports", {});
    problem.supplies = names("supplies", {"VDD", "VSS"});

    const toml::node* device_node = root.get("device");
    if (!device_node)
        throw Error(read.path + ": no [[device]]");
    std::set<std::string> seen;
    for (const auto& item : read.list(*device_node, "[[device]]")) {
        if (!item.is_table())
            throw Error(read.at(item) + ": [[device]] entry is not a table");
        const auto& entry = *item.as_table();
        PlaceDevice device;
        device.name = read.text(entry, "name");
        const std::string row = read.text(entry, "row");
        if (row != "n" && row != "p")
            throw Error(read.at(entry) + ": row of " + device.name + " must be \"n\" or \"p\"");
        device.pmos = row == "p";
        device.gate = read.text(entry, "gate");
        device.drain = read.text(entry, "drain");
        device.source = read.text(entry, "source");
        if (!seen.insert(device.name).second)
            throw Error(read.at(entry) + ": device " + device.name + " is given twice");
        problem.devices.push_back(device);
    }

    const Placement result = place(problem);
    return "case " + name + " place width=" + std::to_string(result.width) +
           " wirelength=" + std::to_string(result.wirelength) + " rlimit=" + std::to_string(result.rlimit_spent) +
           " bound=" + std::to_string(result.bound);
}

}  // namespace

std::string solve_case(const std::string& path)
{
    const toml::table root = parse_toml(path, "case");
    Reader read{{path}};
    const auto& header = read.table(root, "case");
    const std::string name = read.text(header, "name");
    const std::string kind = read.text(header, "kind");
    const std::int64_t rlimit = read.whole(header, "rlimit");
    if (rlimit <= 0)
        throw Error(read.at(read.need(header, "rlimit")) + ": rlimit must be a positive whole number");
    if (kind == "route")
        return route_case(read, root, header, name, static_cast<std::uint64_t>(rlimit));
    if (kind == "place")
        return place_case(read, root, header, name, static_cast<std::uint64_t>(rlimit));
    throw Error(read.at(read.need(header, "kind")) + ": kind must be \"route\" or \"place\"");
}

}  // namespace drs
