#include "grid.hpp"

#include "placement.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

namespace drs {

namespace {

constexpr const char* supply_low = "VSS";
constexpr const char* supply_high = "VDD";

struct Item {
    int edge = -1;
    Box box;
};

// the gap between two boxes that do not touch, as the box a bridge must cover
Box gap_box(const Box& a, const Box& b)
{
    auto span = [](Coord a0, Coord a1, Coord b0, Coord b1) {
        if (a1 < b0)
            return std::make_pair(a1, b0);
        if (b1 < a0)
            return std::make_pair(b1, a0);
        return std::make_pair(std::max(a0, b0), std::min(a1, b1));
    };
    const auto [x0, x1] = span(a.x0, a.x1, b.x0, b.x1);
    const auto [y0, y1] = span(a.y0, a.y1, b.y0, b.y1);
    return {x0, y0, x1, y1};
}

bool covers(const Box& outer, const Box& inner)
{
    return outer.x0 <= inner.x0 && outer.x1 >= inner.x1 && outer.y0 <= inner.y0 && outer.y1 >= inner.y1;
}

class GraphBuilder {
public:
    GraphBuilder(const Template& tmpl, const Floorplan& floorplan, const Netlist& netlist, const CellFile& file,
                 int band_entry)
        : t(tmpl), f(floorplan), netlist(netlist), file(file), entry_override(band_entry)
    {
    }

    CellGraph run(std::uint64_t rlimit)
    {
        g.problem.where = file.name;
        g.problem.rlimit = rlimit;
        g.problem.improve_rounds = file.improve_rounds ? file.improve_rounds : t.improve_rounds;
        collect_nets();
        collect_stops();
        add_nodes();
        add_wires();
        add_fixed();
        add_terminals();
        add_area_rules();
        restrict_nets();
        find_conflicts();
        if (file.mirror)
            add_mirror();
        add_bands();
        for (const auto& [first, second] : file.pairs)
            g.problem.pairs.emplace_back(g.net_index.at(first), g.net_index.at(second));
        return std::move(g);
    }

private:
    const Template& t;
    const Floorplan& f;
    const Netlist& netlist;
    const CellFile& file;
    const int entry_override;
    CellGraph g;
    std::vector<int> tracks;
    std::set<Coord> contact_stops, via_stops;
    std::map<Coord, int> stop_index;
    std::map<std::pair<int, int>, int> metal1_node, metal2_node;  // (stop, track)
    std::vector<int> gate_node;
    std::map<std::pair<int, int>, int> edge_between;
    std::vector<int> pad_gate;  // for each edge, the gate column of a pad or of its growth
    std::map<std::tuple<int, int, int>, int> growth_node;  // (stop, track, side) to the far end of a growth

    int add_edge(int a, int b, EdgeKind kind, Coord length, std::vector<Shape> shapes, int net = -1, int gate = -1)
    {
        g.problem.edges.push_back({a, b, kind, length, net});
        g.shapes.push_back(std::move(shapes));
        pad_gate.push_back(gate);
        const int index = static_cast<int>(g.problem.edges.size()) - 1;
        if (a >= 0)
            edge_between[{std::min(a, b), std::max(a, b)}] = index;
        return index;
    }

    int net(const std::string& name) const { return g.net_index.at(name); }

    void collect_nets()
    {
        std::set<std::string> names(netlist.ports.begin(), netlist.ports.end());
        for (const auto& device : netlist.transistors)
            for (const auto& name : {device.drain, device.gate, device.source})
                names.insert(name);
        for (const auto& name : names) {
            g.net_index[name] = static_cast<int>(g.problem.nets.size());
            g.problem.nets.push_back({name, {}, {}, {}});
        }
    }

    void collect_stops()
    {
        std::set<Coord> xs;
        for (Coord x : f.gate_x)
            xs.insert(x);
        for (const auto& contact : f.contacts) {
            xs.insert(contact.x);
            contact_stops.insert(contact.x);
        }
        for (int column = 0; column < f.metal2_columns; ++column) {
            xs.insert(t.column_x(column));
            via_stops.insert(t.column_x(column));
        }
        g.stops.assign(xs.begin(), xs.end());
        // a via may also sit on a diffusion strap, so that a strap can change layer where it stands
        via_stops.insert(contact_stops.begin(), contact_stops.end());
        for (std::size_t s = 0; s < g.stops.size(); ++s)
            stop_index[g.stops[s]] = static_cast<int>(s);
        tracks = t.signal_tracks;
        std::sort(tracks.begin(), tracks.end());
    }

    void add_nodes()
    {
        int& count = g.problem.node_count;
        for (std::size_t s = 0; s < g.stops.size(); ++s)
            for (int track : tracks) {
                metal1_node[{static_cast<int>(s), track}] = count++;
                if (via_stops.count(g.stops[s]))
                    metal2_node[{static_cast<int>(s), track}] = count++;
            }
        for (std::size_t k = 0; k < f.gate_x.size(); ++k)
            gate_node.push_back(count++);
    }

    Box around(Coord x, Coord y, Coord half_x, Coord half_y) const { return {x - half_x, y - half_y, x + half_x, y + half_y}; }

    // a poly line crosses the rows that hold its transistors; one of a single row ends at its poly contact
    std::pair<Coord, Coord> poly_span(std::size_t k) const
    {
        const Coord bottom = f.gate_rows[k] & 1 ? f.row_bottom[0] : f.row_bottom[1];
        const Coord top = f.gate_rows[k] & 2 ? f.row_top[1] : f.row_top[0];
        return {bottom - t.poly_endcap, top + t.poly_endcap};
    }

    void add_wires()
    {
        const Coord half = t.metal1_width / 2;
        const Coord half2 = t.metal2_width / 2;
        const Coord via_half = t.via1_size / 2;
        for (std::size_t i = 0; i + 1 < tracks.size(); ++i)
            if (tracks[i + 1] != tracks[i] + 1)
                throw Error(t.path + ": the signal tracks must be consecutive");

        for (std::size_t s = 0; s < g.stops.size(); ++s) {
            const int stop = static_cast<int>(s);
            const Coord x = g.stops[s];
            for (int track : tracks) {
                const Coord y = t.track_y(track);
                if (s + 1 < g.stops.size()) {
                    const Coord next = g.stops[s + 1];
                    add_edge(metal1_node[{stop, track}], metal1_node[{stop + 1, track}], EdgeKind::metal1, next - x,
                             {{layers::metal1, {x - half, y - half, next + half, y + half}}});
                }
                const bool last = track == tracks.back();
                if (!last && contact_stops.count(x))
                    add_edge(metal1_node[{stop, track}], metal1_node[{stop, track + 1}], EdgeKind::metal1,
                             t.metal1_pitch, {{layers::metal1, {x - half, y - half, x + half, t.track_y(track + 1) + half}}});
                if (via_stops.count(x)) {
                    add_edge(metal1_node[{stop, track}], metal2_node[{stop, track}], EdgeKind::via, 0,
                             {{layers::via1, around(x, y, via_half, via_half)},
                              {layers::metal1, around(x, y, via_half + t.via1_metal1_endcap, via_half + t.via1_metal1_enclosure)},
                              {layers::metal2, around(x, y, via_half + t.via1_metal2_enclosure, via_half + t.via1_metal2_endcap)}});
                    if (!last)
                        add_edge(metal2_node[{stop, track}], metal2_node[{stop, track + 1}], EdgeKind::metal2,
                                 t.metal1_pitch, {{layers::metal2, {x - half2, y - half2, x + half2, t.track_y(track + 1) + half2}}});
                }
            }
        }

        // poly contacts, one choice for each track that clears both rows
        const Coord half_pad = t.poly_pad / 2;
        const Coord half_contact = t.contact_size / 2;
        for (std::size_t k = 0; k < f.gate_x.size(); ++k) {
            const Coord x = f.gate_x[k];
            const int stop = stop_index.at(x);
            const auto [bottom, top] = poly_span(k);
            for (int track : f.pad_tracks) {
                const Coord y = t.track_y(track);
                std::vector<Shape> shapes{{layers::gatpoly, around(x, y, half_pad, half_pad)},
                                          {layers::cont, around(x, y, half_contact, half_contact)},
                                          {layers::metal1, around(x, y, half_contact, half_contact + t.metal1_contact_endcap)}};
                if (y < bottom)
                    shapes.push_back({layers::gatpoly, {x - t.gate_length / 2, y, x + t.gate_length / 2, bottom}});
                if (y > top)
                    shapes.push_back({layers::gatpoly, {x - t.gate_length / 2, top, x + t.gate_length / 2, y}});
                add_edge(gate_node[k], metal1_node[{stop, track}], EdgeKind::pad, 0, std::move(shapes), -1,
                         static_cast<int>(k));
            }
        }
    }

    void add_fixed()
    {
        const Coord half = t.metal1_width / 2;
        const Coord half_rail = t.rail_width / 2;
        add_edge(-1, -1, EdgeKind::fixed, 0, {{layers::metal1, {0, -half_rail, f.width, half_rail}}}, net(supply_low));
        add_edge(-1, -1, EdgeKind::fixed, 0, {{layers::metal1, {0, t.height - half_rail, f.width, t.height + half_rail}}},
                 net(supply_high));
        for (const auto& contact : f.contacts) {
            const int r = contact.pmos ? 1 : 0;
            Coord low = f.strap_bottom[r], high = f.strap_top[r];
            if (contact.supply) {
                if (contact.pmos)
                    high = t.height;
                else
                    low = 0;
            }
            add_edge(-1, -1, EdgeKind::fixed, 0, {{layers::metal1, {contact.x - half, low, contact.x + half, high}}},
                     net(contact.net));
        }
        for (std::size_t k = 0; k < f.gate_x.size(); ++k) {
            const auto [bottom, top] = poly_span(k);
            add_edge(-1, -1, EdgeKind::fixed, 0,
                     {{layers::gatpoly, {f.gate_x[k] - t.gate_length / 2, bottom, f.gate_x[k] + t.gate_length / 2, top}}},
                     net(f.gate_net[k]));
        }
    }

    int edge_at(int a, int b) const
    {
        auto found = edge_between.find({std::min(a, b), std::max(a, b)});
        return found == edge_between.end() ? -1 : found->second;
    }

    // a poly contact's pad alone is under the metal1 minimum area, so every pad gets a rule: a run along its track
    // or a strap that makes its piece large enough, or a growth to the left (side 0), on both sides (1) or to the
    // right (2)
    void add_area_rules()
    {
        const Coord half_contact = t.contact_size / 2;
        for (std::size_t k = 0; k < f.gate_x.size(); ++k) {
            const Coord x = f.gate_x[k];
            const int stop = stop_index.at(x);
            for (int track : f.pad_tracks) {
                const int node = metal1_node.at({stop, track});
                add_area_rule(edge_at(gate_node[k], node), stop, track,
                              around(x, t.track_y(track), half_contact, half_contact + t.metal1_contact_endcap),
                              static_cast<int>(k));
            }
        }
    }

    void add_area_rule(int edge, int stop, int track, const Box& pad, int gate)
    {
        auto on_grid = [](double value) { return (static_cast<Coord>(std::ceil(value)) + 4) / 5 * 5; };
        const double minimum = t.metal1_min_area * 1e6;
        const double width = static_cast<double>(t.metal1_width);
        const double area = static_cast<double>(pad.width()) * static_cast<double>(pad.height());
        if (area >= minimum)
            return;
        const Coord growth = on_grid((minimum - area) / width);
        const Coord side = on_grid(growth / 2.0);
        // a run of wire overlaps the pad by at most the pad's width times the wire width
        const double overlap = static_cast<double>(pad.width()) * std::min(width, static_cast<double>(pad.height()));
        const Coord reach = on_grid((minimum - area + overlap) / width - width);
        const bool strap_enough = width * static_cast<double>(t.metal1_pitch + t.metal1_width) >= minimum;
        const int last = static_cast<int>(g.stops.size()) - 1;
        const Coord x = g.stops[stop];
        const Coord y = t.track_y(track);
        const int node = metal1_node.at({stop, track});
        auto wire = [&](int from) { return edge_at(metal1_node.at({from, track}), metal1_node.at({from + 1, track})); };
        AreaRule rule{edge, {}, {}};

        // the shortest long enough run from each stop on the left
        for (int first = stop; first >= 0; --first) {
            std::vector<int> run;
            for (int s = first; s < stop; ++s)
                run.push_back(wire(s));
            int end = stop;
            while (end < last && g.stops[end] - g.stops[first] < reach)
                run.push_back(wire(end++));
            if (g.stops[end] - g.stops[first] >= reach)
                rule.fills.push_back(run);
            if (x - g.stops[first] >= reach)
                break;
        }

        // a strap nearer than that, with the run to it
        for (int s = 0; strap_enough && s <= last; ++s) {
            if (std::abs(g.stops[s] - x) >= reach)
                continue;
            std::vector<int> run;
            for (int between = std::min(s, stop); between < std::max(s, stop); ++between)
                run.push_back(wire(between));
            for (int other : {track - 1, track + 1}) {
                auto found = metal1_node.find({s, other});
                const int strap = found == metal1_node.end() ? -1 : edge_at(metal1_node.at({s, track}), found->second);
                if (strap < 0)
                    continue;
                rule.fills.push_back(run);
                rule.fills.back().push_back(strap);
            }
        }

        const Coord half = t.metal1_width / 2;
        const std::vector<std::vector<Box>> choices{
            {{pad.x0 - growth, y - half, pad.x0, y + half}},
            {{pad.x0 - side, y - half, pad.x0, y + half}, {pad.x1, y - half, pad.x1 + side, y + half}},
            {{pad.x1, y - half, pad.x1 + growth, y + half}}};
        for (int choice = 0; choice < 3; ++choice) {
            const auto& boxes = choices[choice];
            if (boxes.front().x0 < 0 || boxes.back().x1 > f.width)
                continue;
            std::vector<Shape> shapes;
            for (const Box& box : boxes)
                shapes.push_back({layers::metal1, box});
            const int end = g.problem.node_count++;
            growth_node[{stop, track, choice}] = end;
            rule.growths.push_back(
                add_edge(node, end, EdgeKind::metal1, 0, std::move(shapes), -1, gate));
        }
        g.problem.area_rules.push_back(std::move(rule));
    }

    void add_terminals()
    {
        const Coord half = t.metal1_width / 2;
        for (const auto& contact : f.contacts) {
            if (contact.supply)
                continue;
            const int r = contact.pmos ? 1 : 0;
            const int track = contact.pmos ? tracks.back() : tracks.front();
            const Coord y = t.track_y(track);
            if ((!contact.pmos && f.strap_top[r] < y - half) || (contact.pmos && f.strap_bottom[r] > y + half))
                throw Error(file.name + ": stage routing: the contact strap of " + contact.net + " does not reach track " +
                            std::to_string(track));
            auto& terminals = g.problem.nets[net(contact.net)].terminals;
            const int node = metal1_node.at({stop_index.at(contact.x), track});
            if (std::find(terminals.begin(), terminals.end(), node) == terminals.end())
                terminals.push_back(node);
        }
        for (std::size_t k = 0; k < f.gate_x.size(); ++k) {
            auto& routed = g.problem.nets[net(f.gate_net[k])];
            routed.terminals.push_back(gate_node[k]);
            routed.needs_edge.push_back(gate_node[k]);
        }
    }

    Coord terminal_x(int terminal) const
    {
        for (const auto& [key, node] : metal1_node)
            if (node == terminal)
                return g.stops[key.first];
        for (std::size_t k = 0; k < gate_node.size(); ++k)
            if (gate_node[k] == terminal)
                return f.gate_x[k];
        throw Error(file.name + ": stage routing: internal error, a terminal on no metal1 node or gate");
    }

    // x range of a wire edge, from its nodes
    std::pair<Coord, Coord> extent(int edge) const
    {
        Coord low = f.width, high = 0;
        for (const auto& shape : g.shapes[edge]) {
            low = std::min(low, shape.box.x0);
            high = std::max(high, shape.box.x1);
        }
        return {low, high};
    }

    void restrict_nets()
    {
        const std::size_t edge_count = g.problem.edges.size();
        for (std::size_t n = 0; n < g.problem.nets.size(); ++n) {
            auto& routed = g.problem.nets[n];
            routed.allowed.assign(edge_count, false);
            if (routed.name == supply_low || routed.name == supply_high || routed.terminals.empty())
                continue;
            Coord low = f.width, high = 0;
            for (int terminal : routed.terminals) {
                const Coord x = terminal_x(terminal);
                low = std::min(low, x);
                high = std::max(high, x);
            }
            low -= t.route_margin;
            high += t.route_margin;
            for (std::size_t e = 0; e < edge_count; ++e) {
                const RouteEdge& edge = g.problem.edges[e];
                if (edge.kind == EdgeKind::fixed)
                    continue;
                if (pad_gate[e] >= 0 && f.gate_net[pad_gate[e]] != routed.name)
                    continue;
                const auto [x0, x1] = extent(static_cast<int>(e));
                routed.allowed[e] = x0 >= low && x1 <= high;
            }
        }
    }

    Coord space_of(const LayerSpec& layer) const
    {
        if (layer == layers::metal1)
            return t.metal1_space;
        if (layer == layers::metal2)
            return t.metal2_space;
        if (layer == layers::via1)
            return t.via1_space;
        if (layer == layers::gatpoly)
            return t.poly_space;
        if (layer == layers::cont)
            return t.contact_space;
        throw Error(file.name + ": stage routing: internal error, no spacing for layer " + std::to_string(layer.layer));
    }

    void find_conflicts()
    {
        std::map<std::pair<int, int>, std::vector<Item>> by_layer;
        for (std::size_t e = 0; e < g.shapes.size(); ++e)
            for (const auto& shape : g.shapes[e])
                by_layer[{shape.layer.layer, shape.layer.datatype}].push_back({static_cast<int>(e), shape.box});

        const Coord coupling = t.coupling_space;
        std::set<int> pair_nets;
        for (const auto& [first, second] : file.pairs) {
            pair_nets.insert(net(first));
            pair_nets.insert(net(second));
        }
        auto pair_may_use = [&](int edge) {
            const RouteEdge& e = g.problem.edges[edge];
            if (e.kind == EdgeKind::fixed)
                return pair_nets.count(e.fixed_net) > 0;
            for (int n : pair_nets)
                if (g.problem.nets[n].allowed[edge])
                    return true;
            return false;
        };
        auto fixed = [&](int edge) { return g.problem.edges[edge].kind == EdgeKind::fixed; };

        for (auto& [key, items] : by_layer) {
            const LayerSpec layer{key.first, key.second};
            const Coord space = space_of(layer);
            const bool metal = layer == layers::metal1 || layer == layers::metal2;
            std::sort(items.begin(), items.end(), [](const Item& a, const Item& b) {
                return std::tie(a.box.x0, a.box.y0, a.edge) < std::tie(b.box.x0, b.box.y0, b.edge);
            });
            const Coord reach = std::max(space, metal ? coupling : 0);
            for (std::size_t i = 0; i < items.size(); ++i)
                for (std::size_t j = i + 1; j < items.size() && items[j].box.x0 <= items[i].box.x1 + reach; ++j) {
                    const Item& a = items[i];
                    const Item& b = items[j];
                    if (a.edge == b.edge || (fixed(a.edge) && fixed(b.edge)))
                        continue;
                    const Coord dx = gap_between(a.box.x0, a.box.x1, b.box.x0, b.box.x1);
                    const Coord dy = gap_between(a.box.y0, a.box.y1, b.box.y0, b.box.y1);
                    if (metal && (pair_may_use(a.edge) || pair_may_use(b.edge))) {
                        const Coord run_y = std::min(a.box.y1, b.box.y1) - std::max(a.box.y0, b.box.y0);
                        const Coord run_x = std::min(a.box.x1, b.box.x1) - std::max(a.box.x0, b.box.x0);
                        if (dx > 0 && dx <= coupling && run_y > 0)
                            g.problem.parallels.push_back({a.edge, b.edge, run_y});
                        else if (dy > 0 && dy <= coupling && run_x > 0)
                            g.problem.parallels.push_back({a.edge, b.edge, run_x});
                    }
                    if (dx * dx + dy * dy >= space * space)
                        continue;
                    // two cuts that touch make one cut of the wrong size, so even one net may not use both
                    const bool cut = layer == layers::via1 || layer == layers::cont;
                    Conflict conflict{a.edge, b.edge, cut || dx > 0 || dy > 0, {}};
                    if (conflict.spacing && !cut) {
                        const Box gap = gap_box(a.box, b.box);
                        for (const Item& c : items)
                            if (c.edge != a.edge && c.edge != b.edge && covers(c.box, gap) && touches(c.box, a.box) &&
                                touches(c.box, b.box))
                                conflict.bridges.push_back(c.edge);
                    }
                    g.problem.conflicts.push_back(conflict);
                }
        }
        exclude_by_fixed();
    }

    // a wire that meets or nearly meets a fixed shape is left to that shape's net
    void exclude_by_fixed()
    {
        for (const auto& conflict : g.problem.conflicts) {
            int wire = conflict.first, shape = conflict.second;
            if (g.problem.edges[wire].kind == EdgeKind::fixed)
                std::swap(wire, shape);
            if (g.problem.edges[shape].kind != EdgeKind::fixed)
                continue;
            const int owner = g.problem.edges[shape].fixed_net;
            for (std::size_t n = 0; n < g.problem.nets.size(); ++n)
                if (static_cast<int>(n) != owner)
                    g.problem.nets[n].allowed[wire] = false;
        }
    }

    // the crossing of a band: its tracks at the centre line are forced on its nets, and inside the band the
    // pair's rails are each other's image under a half turn about the band's middle
    void add_bands()
    {
        auto& p = g.problem;
        if (file.bands.empty())
            return;
        p.loops.assign(p.nets.size(), 0);
        const Coord centre = f.width / 2;
        std::map<int, std::pair<int, int>> node_at;  // metal1 and metal2 nodes: (stop, track)
        std::set<int> metal2_nodes;
        for (const auto& [key, node] : metal1_node)
            node_at[node] = key;
        for (const auto& [key, node] : metal2_node) {
            node_at[node] = key;
            metal2_nodes.insert(node);
        }

        for (const Band& band : file.bands) {
            const int low = std::min(band.side_tracks.first, band.side_tracks.second);
            const int high = std::max(band.side_tracks.first, band.side_tracks.second);
            const int first = net(band.pair.first), second = net(band.pair.second), side = net(band.side);
            p.loops[side] = 1;

            // the metal1 edges of a track that cross the centre line
            auto force = [&](int routed, int track) {
                bool found = false;
                for (std::size_t e = 0; e < p.edges.size(); ++e) {
                    const RouteEdge& edge = p.edges[e];
                    if (edge.kind != EdgeKind::metal1 || !node_at.count(edge.a) || !node_at.count(edge.b))
                        continue;
                    const auto [stop_a, track_a] = node_at.at(edge.a);
                    const auto [stop_b, track_b] = node_at.at(edge.b);
                    if (track_a != track || track_b != track)
                        continue;
                    const Coord x0 = std::min(g.stops[stop_a], g.stops[stop_b]), x1 = std::max(g.stops[stop_a], g.stops[stop_b]);
                    if (x0 <= centre && x1 >= centre) {
                        p.forced.emplace_back(routed, static_cast<int>(e));
                        p.nets[routed].allowed[e] = true;
                        found = true;
                    }
                }
                if (!found)
                    throw Error(file.name + ": stage routing: no metal1 edge of track " + std::to_string(track) +
                                " crosses the centre line");
            };
            force(first, band.tracks.first);
            force(second, band.tracks.second);
            force(side, band.side_tracks.first);
            force(side, band.side_tracks.second);

            // the band reaches from a via stop outside its outermost gate to the image of that stop
            const int outer = band_outer_column(f.gate_net, band.pair);
            if (outer < 0)
                throw Error(file.name + ": stage routing: no gate of " + band.pair.first + " or " + band.pair.second +
                            " stands beside the centre line, so the band has nothing to reach");
            std::vector<Coord> entries;
            for (auto it = via_stops.rbegin(); it != via_stops.rend(); ++it)
                if (*it < f.gate_x[outer])
                    entries.push_back(*it);
            const int stop = entry_override >= 0 ? entry_override : band.entry;
            if (stop >= static_cast<int>(entries.size()))
                throw NoEntry(file.path + ":" + std::to_string(band.entry_line ? band.entry_line : band.line) +
                              ": the band has no entry " + std::to_string(stop) +
                              " via stops outward from its outermost gate");
            const Coord left = entries[stop], right = f.width - left;
            g.band_boxes.push_back({left, t.track_y(low), right, t.track_y(high)});

            auto inside = [&](int node) {
                if (!node_at.count(node))
                    return false;
                const auto [stop, track] = node_at.at(node);
                return track >= low && track <= high && g.stops[stop] >= left && g.stops[stop] <= right;
            };
            auto turned = [&](int node) {
                const auto [stop, track] = node_at.at(node);
                const int image_stop = stop_index.at(f.width - g.stops[stop]);
                const auto& nodes = metal2_nodes.count(node) ? metal2_node : metal1_node;
                return nodes.at({image_stop, low + high - track});
            };
            std::map<int, std::tuple<int, int, int>> growth_at;
            for (const auto& [key, node] : growth_node)
                growth_at[node] = key;
            RouteProblem::BandPair pair{first, second, {}};
            for (std::size_t e = 0; e < p.edges.size(); ++e) {
                const RouteEdge& edge = p.edges[e];
                int image = p.edge_image.empty() ? -1 : p.edge_image[e];
                if (edge.kind == EdgeKind::pad) {
                    if (inside(edge.b))
                        image = edge_at(p.node_image[edge.a], turned(edge.b));
                } else if (growth_at.count(edge.b) && inside(edge.a)) {
                    const auto [stop, track, side] = growth_at.at(edge.b);
                    auto found = growth_node.find({stop_index.at(f.width - g.stops[stop]), low + high - track, 2 - side});
                    image = found == growth_node.end() ? -1 : edge_at(turned(edge.a), found->second);
                } else if (edge.kind != EdgeKind::fixed && inside(edge.a) && inside(edge.b)) {
                    image = edge_at(turned(edge.a), turned(edge.b));
                }
                pair.image.push_back(image);
            }
            p.band_pairs.push_back(pair);
        }
    }

    void add_mirror()
    {
        auto& p = g.problem;
        auto twins = file.pairs;
        twins.insert(twins.end(), file.images.begin(), file.images.end());
        const auto image = mirror_map(file.path, twins);
        for (const auto& routed : p.nets) {
            auto found = image.find(routed.name);
            p.net_image.push_back(found == image.end() ? net(routed.name) : net(found->second));
        }

        // a rail with terminals on both sides of the centre line crosses its twin, which a mirror image can't
        // do, so the pair is matched by the solver's length, via and run constraints alone
        p.unmirrored.assign(p.nets.size(), false);
        for (std::size_t n = 0; n < p.nets.size(); ++n) {
            if (p.net_image[n] == static_cast<int>(n))
                continue;
            bool left = false, right = false;
            for (int terminal : p.nets[n].terminals) {
                const Coord x = terminal_x(terminal);
                left = left || 2 * x < f.width;
                right = right || 2 * x > f.width;
            }
            if (left && right) {
                p.unmirrored[n] = true;
                p.unmirrored[p.net_image[n]] = true;
            }
        }
        std::vector<int> stop_image;
        for (Coord x : g.stops) {
            auto found = stop_index.find(f.width - x);
            if (found == stop_index.end())
                throw Error(file.name + ": stage routing: the placement is not symmetric about the centre line at x = " +
                            std::to_string(x) + " nm");
            stop_image.push_back(found->second);
        }
        p.node_image.assign(p.node_count, -1);
        for (const auto& [key, node] : metal1_node)
            p.node_image[node] = metal1_node.at({stop_image[key.first], key.second});
        for (const auto& [key, node] : metal2_node)
            p.node_image[node] = metal2_node.at({stop_image[key.first], key.second});
        const int gates = static_cast<int>(gate_node.size());
        for (int k = 0; k < gates; ++k)
            p.node_image[gate_node[k]] = gate_node[gates - 1 - k];
        for (const auto& [key, node] : growth_node) {
            const auto [stop, track, side] = key;
            auto found = growth_node.find({stop_image[stop], track, 2 - side});
            if (found == growth_node.end())
                throw Error(file.name + ": stage routing: the layout is not symmetric; a pad growth has no mirror image");
            p.node_image[node] = found->second;
        }

        std::map<std::tuple<int, int, int, Coord, Coord, Coord, Coord>, int> fixed_at;
        for (std::size_t e = 0; e < p.edges.size(); ++e)
            if (p.edges[e].kind == EdgeKind::fixed) {
                const Shape& shape = g.shapes[e].front();
                fixed_at[{p.edges[e].fixed_net, shape.layer.layer, shape.layer.datatype, shape.box.x0, shape.box.y0,
                          shape.box.x1, shape.box.y1}] = static_cast<int>(e);
            }
        for (std::size_t e = 0; e < p.edges.size(); ++e) {
            const RouteEdge& edge = p.edges[e];
            int found = -1;
            if (edge.kind == EdgeKind::fixed) {
                const Shape& shape = g.shapes[e].front();
                const Box box = mirrored(shape.box, f.width);
                auto it = fixed_at.find({p.net_image[edge.fixed_net], shape.layer.layer, shape.layer.datatype, box.x0,
                                         box.y0, box.x1, box.y1});
                if (it != fixed_at.end())
                    found = it->second;
            } else {
                const int a = p.node_image[edge.a], b = p.node_image[edge.b];
                auto it = edge_between.find({std::min(a, b), std::max(a, b)});
                if (it != edge_between.end())
                    found = it->second;
            }
            if (found < 0)
                throw Error(file.name + ": stage routing: the layout is not symmetric; edge " + std::to_string(e) +
                            " has no mirror image");
            p.edge_image.push_back(found);
        }
    }
};

}  // namespace

CellGraph build_graph(const Template& t, const Floorplan& floorplan, const Netlist& netlist, const CellFile& file,
                      std::uint64_t rlimit, int band_entry)
{
    return GraphBuilder(t, floorplan, netlist, file, band_entry).run(rlimit);
}

}  // namespace drs
