#include "geometry.hpp"

#include <algorithm>
#include <functional>
#include <limits>
#include <tuple>
#include <map>
#include <set>

namespace drs {

namespace {

constexpr const char* supply_low = "VSS";
constexpr const char* supply_high = "VDD";

struct Piece {
    LayerSpec layer;
    Box box;
    int net = -1;
};

// area of a union of boxes, in nm2
double union_area(const std::vector<Box>& boxes)
{
    std::vector<Coord> xs;
    for (const auto& box : boxes) {
        xs.push_back(box.x0);
        xs.push_back(box.x1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    double area = 0;
    for (std::size_t i = 0; i + 1 < xs.size(); ++i) {
        std::vector<std::pair<Coord, Coord>> spans;
        for (const auto& box : boxes)
            if (box.x0 <= xs[i] && box.x1 >= xs[i + 1])
                spans.emplace_back(box.y0, box.y1);
        std::sort(spans.begin(), spans.end());
        Coord covered = 0, top = std::numeric_limits<Coord>::min();
        for (const auto& [low, high] : spans) {
            const Coord start = std::max(low, top);
            if (high > start)
                covered += high - start;
            top = std::max(top, high);
        }
        area += static_cast<double>(covered) * static_cast<double>(xs[i + 1] - xs[i]);
    }
    return area;
}

Coord round_up(Coord value) { return (value + 4) / 5 * 5; }

class Painter {
public:
    Painter(const Template& tmpl, const Netlist& netlist, const CellFile& file, const Floorplan& floorplan,
            const CellGraph& graph, const RouteResult& routes)
        : t(tmpl), netlist(netlist), file(file), f(floorplan), graph(graph), routes(routes)
    {
    }

    CellViews run()
    {
        draw_row();
        draw_devices();
        draw_routes();
        grow(layers::metal1, t.metal1_min_area, t.metal1_space);
        grow(layers::metal2, t.metal2_min_area, t.metal2_space);
        return finish();
    }

private:
    const Template& t;
    const Netlist& netlist;
    const CellFile& file;
    const Floorplan& f;
    const CellGraph& graph;
    const RouteResult& routes;
    std::vector<Piece> pieces;

    void add(LayerSpec layer, Box box, int net = -1)
    {
        if (box.empty())
            throw Error(file.name + ": stage geometry: internal error, empty shape on layer " + std::to_string(layer.layer));
        pieces.push_back({layer, box, net});
    }

    std::string net_name(int net) const { return graph.problem.nets[net].name; }

    // a piece's twin is its mirror image, but inside a band the rails of its pair are each other's half turn;
    // the reference piece decides which, so that a growth follows the piece it grows from
    Box twin_box(const Box& box, int net, const Box* reference = nullptr) const
    {
        const Box& probe = reference ? *reference : box;
        const std::string name = net_name(net);
        for (std::size_t b = 0; b < file.bands.size() && b < graph.band_boxes.size(); ++b) {
            const Band& band = file.bands[b];
            if (name != band.pair.first && name != band.pair.second)
                continue;
            const Box& area = graph.band_boxes[b];
            const Coord x = (probe.x0 + probe.x1) / 2, y = (probe.y0 + probe.y1) / 2;
            if (x >= area.x0 && x <= area.x1 && y >= area.y0 && y <= area.y1)
                return {f.width - box.x1, area.y0 + area.y1 - box.y1, f.width - box.x0, area.y0 + area.y1 - box.y0};
        }
        return mirrored(box, f.width);
    }

    void draw_row()
    {
        const Coord width = f.width, h = t.height;
        add(layers::boundary, {0, 0, width, h});
        add(layers::nwell, {-t.nwell_side, t.nwell_bottom, width + t.nwell_side, h + t.nwell_top_extension});
        // the dip reaches a pitch past the band, but stays inside the cell's sides by the edge space; it is
        // symmetric, so both rails of the band keep the same part over the well
        for (const Box& band : graph.band_boxes)
            add(layers::nwell, {std::max(band.x0 - t.metal1_pitch, t.nwell_band_edge_space), t.nwell_band_bottom,
                                std::min(band.x1 + t.metal1_pitch, width - t.nwell_band_edge_space), t.nwell_bottom});
        add(layers::psd, {-t.psd_side, t.psd_bottom, width + t.psd_side, t.psd_top});

        const Coord half_tap = t.tap_width / 2;
        const Coord half_contact = t.contact_size / 2;
        if (t.ptap) {
            add(layers::activ, {0, -half_tap, width, half_tap});
            add(layers::psd, {-t.psd_side, -half_tap - 30, width + t.psd_side, half_tap + 30});
        }
        if (t.ntap)
            add(layers::activ, {0, h - half_tap, width, h + half_tap});
        for (int column = 0; column < f.metal2_columns; ++column) {
            const Coord x = t.column_x(column);
            if (t.ptap)
                add(layers::cont, {x - half_contact, -half_contact, x + half_contact, half_contact});
            if (t.ntap)
                add(layers::cont, {x - half_contact, h - half_contact, x + half_contact, h + half_contact});
        }
    }

    void draw_devices()
    {
        for (int r = 0; r < 2; ++r)
            for (const auto& island : f.islands[r])
                add(layers::activ, {island.left, f.row_bottom[r], island.right, f.row_top[r]});
        const Coord half = t.contact_size / 2;
        for (const auto& contact : f.contacts)
            for (Coord y : f.contact_y[contact.pmos ? 1 : 0])
                add(layers::cont, {contact.x - half, y, contact.x + half, y + t.contact_size});
    }

    void draw_routes()
    {
        for (std::size_t e = 0; e < graph.problem.edges.size(); ++e) {
            const RouteEdge& edge = graph.problem.edges[e];
            if (edge.kind == EdgeKind::fixed)
                for (const auto& shape : graph.shapes[e])
                    add(shape.layer, shape.box, edge.fixed_net);
        }
        for (std::size_t n = 0; n < routes.edges.size(); ++n)
            for (int e : routes.edges[n])
                for (const auto& shape : graph.shapes[e])
                    add(shape.layer, shape.box, static_cast<int>(n));
    }

    // pieces of one net on one layer that touch, as lists of piece indices
    std::vector<std::vector<std::size_t>> components(LayerSpec layer)
    {
        std::vector<std::size_t> members;
        for (std::size_t i = 0; i < pieces.size(); ++i)
            if (pieces[i].layer == layer && pieces[i].net >= 0)
                members.push_back(i);
        std::map<std::size_t, std::size_t> parent;
        for (auto i : members)
            parent[i] = i;
        std::function<std::size_t(std::size_t)> find = [&](std::size_t i) {
            return parent[i] == i ? i : parent[i] = find(parent[i]);
        };
        for (std::size_t a = 0; a < members.size(); ++a)
            for (std::size_t b = a + 1; b < members.size(); ++b) {
                const Piece& first = pieces[members[a]];
                const Piece& second = pieces[members[b]];
                if (first.net == second.net && touches(first.box, second.box))
                    parent[find(members[a])] = find(members[b]);
            }
        std::map<std::size_t, std::vector<std::size_t>> groups;
        for (auto i : members)
            groups[find(i)].push_back(i);
        std::vector<std::vector<std::size_t>> result;
        for (auto& [head, group] : groups)
            result.push_back(group);
        return result;
    }

    // a new box is clear when it keeps the spacing to every piece outside its own component
    bool clear(const Box& box, LayerSpec layer, Coord space, int net, const std::set<std::size_t>& own) const
    {
        for (std::size_t i = 0; i < pieces.size(); ++i) {
            const Piece& other = pieces[i];
            if (other.layer != layer || own.count(i))
                continue;
            const Coord d2 = distance_squared(box, other.box);
            if (d2 >= space * space)
                continue;
            if (d2 == 0 && other.net == net)
                continue;
            return false;
        }
        return box.x0 >= 0 && box.x1 <= f.width;
    }

    // grows every piece of wire below the minimum area; mirror twins grow alike
    void grow(LayerSpec layer, double min_area_um2, Coord space)
    {
        const double minimum = min_area_um2 * 1e6;
        const auto groups = components(layer);
        std::set<std::size_t> done;
        for (std::size_t index = 0; index < groups.size(); ++index) {
            if (done.count(index))
                continue;
            const auto& group = groups[index];
            std::vector<Box> boxes;
            for (auto i : group)
                boxes.push_back(pieces[i].box);
            const double area = union_area(boxes);
            if (area >= minimum)
                continue;
            const int net = pieces[group.front()].net;

            int twin = -1;
            if (file.mirror) {
                const int image_net = graph.problem.net_image[net];
                std::set<std::tuple<Coord, Coord, Coord, Coord>> mirror_boxes;
                for (const auto& box : boxes) {
                    const Box m = twin_box(box, net);
                    mirror_boxes.insert({m.x0, m.y0, m.x1, m.y1});
                }
                for (std::size_t other = 0; other < groups.size(); ++other) {
                    if (pieces[groups[other].front()].net != image_net || groups[other].size() != group.size())
                        continue;
                    std::set<std::tuple<Coord, Coord, Coord, Coord>> these;
                    for (auto i : groups[other])
                        these.insert({pieces[i].box.x0, pieces[i].box.y0, pieces[i].box.x1, pieces[i].box.y1});
                    if (these == mirror_boxes)
                        twin = static_cast<int>(other);
                }
                if (twin < 0)
                    throw Error(file.name + ": stage geometry: a " + layer_name(layer) + " piece of " + net_name(net) +
                                " has no mirror twin");
            }
            if (!grow_group(group, twin >= 0 && twin != static_cast<int>(index) ? &groups[twin] : nullptr,
                            twin == static_cast<int>(index), layer, minimum - area, space))
                throw Error(file.name + ": stage geometry: a " + layer_name(layer) + " piece of " + net_name(net) + " is " +
                            std::to_string(area / 1e6) + " um2, under the minimum area, and has no room to grow");
            done.insert(index);
            if (twin >= 0)
                done.insert(static_cast<std::size_t>(twin));
        }
    }

    static std::string layer_name(LayerSpec layer) { return layer == layers::metal1 ? "Metal1" : "Metal2"; }

    // growths of one piece, each a set of boxes to add: a strap toward its rail, a wire or a poly contact's pad
    // along its track (on both sides when the piece is its own mirror image), metal2 at both ends or at one
    std::vector<std::vector<Box>> candidates(const Piece& piece, LayerSpec layer, double deficit, bool symmetric) const
    {
        std::vector<std::vector<Box>> result;
        const Box& box = piece.box;
        if (layer == layers::metal2) {
            const Coord grow = round_up(static_cast<Coord>(deficit / static_cast<double>(box.width())) / 2 + 1);
            const Coord whole = round_up(static_cast<Coord>(deficit / static_cast<double>(box.width())) + 1);
            result.push_back({{box.x0, box.y0 - grow, box.x1, box.y0}, {box.x0, box.y1, box.x1, box.y1 + grow}});
            result.push_back({{box.x0, box.y0 - whole, box.x1, box.y0}});
            result.push_back({{box.x0, box.y1, box.x1, box.y1 + whole}});
            return result;
        }
        const Coord half_rail = t.rail_width / 2;
        const Coord half = t.metal1_width / 2;
        if (box.height() > box.width()) {
            const Coord grow = round_up(static_cast<Coord>(deficit / static_cast<double>(box.width())) + 1);
            if (box.y1 <= f.strap_top[0] + t.metal1_pitch && box.y0 > half_rail + t.metal1_space)
                result.push_back({{box.x0, std::max(half_rail + t.metal1_space, box.y0 - grow), box.x1, box.y0}});
            if (box.y0 >= f.strap_bottom[1] - t.metal1_pitch && box.y1 < t.height - half_rail - t.metal1_space)
                result.push_back({{box.x0, box.y1, box.x1, std::min(t.height - half_rail - t.metal1_space, box.y1 + grow)}});
        }
        const Coord centre = (box.y0 + box.y1) / 2;
        const Coord grow = round_up(static_cast<Coord>(deficit / static_cast<double>(t.metal1_width)) + 1);
        const Coord low = centre - half, high = centre + half;
        if (symmetric) {
            const Coord side = round_up(grow / 2 + 1);
            result.push_back({{box.x0 - side, low, box.x0, high}, {box.x1, low, box.x1 + side, high}});
        } else {
            result.push_back({{box.x1, low, box.x1 + grow, high}});
            result.push_back({{box.x0 - grow, low, box.x0, high}});
        }
        return result;
    }

    bool grow_group(const std::vector<std::size_t>& group, const std::vector<std::size_t>* twin, bool self_symmetric,
                    LayerSpec layer, double deficit, Coord space)
    {
        const std::set<std::size_t> own(group.begin(), group.end());
        std::set<std::size_t> twin_own;
        if (twin)
            twin_own.insert(twin->begin(), twin->end());
        std::vector<std::size_t> order(group.begin(), group.end());
        std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
            const Box& x = pieces[a].box;
            const Box& y = pieces[b].box;
            return std::tie(x.x0, x.y0, x.x1, x.y1) < std::tie(y.x0, y.y0, y.x1, y.y1);
        });
        std::vector<Box> before;
        for (auto j : group)
            before.push_back(pieces[j].box);
        const double area_before = union_area(before);
        const int net = pieces[group.front()].net;
        for (auto i : order) {
            for (const auto& added : candidates(pieces[i], layer, deficit, self_symmetric)) {
                std::vector<Box> after = before;
                after.insert(after.end(), added.begin(), added.end());
                if (union_area(after) - area_before < deficit)
                    continue;
                bool fits = true;
                std::vector<Box> mirrored_boxes;
                for (const Box& box : added) {
                    fits = fits && clear(box, layer, space, net, own);
                    if (twin) {
                        const Box image = twin_box(box, net, &pieces[i].box);
                        fits = fits && clear(image, layer, space, pieces[twin->front()].net, twin_own);
                        fits = fits && (distance_squared(box, image) >= space * space || touches(box, image));
                        mirrored_boxes.push_back(image);
                    }
                }
                if (!fits)
                    continue;
                for (const Box& box : added)
                    pieces.push_back({layer, box, net});
                for (const Box& box : mirrored_boxes)
                    pieces.push_back({layer, box, pieces[twin->front()].net});
                return true;
            }
        }
        return false;
    }

    static double area(const Box& box) { return static_cast<double>(box.width()) * static_cast<double>(box.height()); }

    CellViews finish()
    {
        CellViews views;
        views.layout.name = file.name;
        for (const auto& piece : pieces)
            views.layout.add_box(piece.layer, piece.box);

        LefMacro& macro = views.abstract;
        macro.name = file.name;
        macro.size = {0, 0, f.width, t.height};
        macro.note = "generated by drsgen from the schematic and generator file of " + file.name + " and the slice template, not edited";

        std::set<std::string> labelled(netlist.ports.begin(), netlist.ports.end());
        for (const auto& [first, second] : file.pairs) {
            labelled.insert(first);
            labelled.insert(second);
        }
        for (const auto& name : labelled) {
            const int net = graph.net_index.at(name);
            // the label goes on the largest piece, the bar or trunk of the net
            const Piece* largest = nullptr;
            for (const auto& piece : pieces)
                if (piece.net == net && piece.layer == layers::metal1 && (!largest || area(piece.box) > area(largest->box)))
                    largest = &piece;
            if (!largest)
                throw Error(file.path + ": net " + name + " has no metal1 in the layout");
            const Box& box = largest->box;
            views.layout.labels.push_back({layers::metal1_text, {(box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2}, name});
        }

        for (const auto& port : netlist.ports) {
            const int net = graph.net_index.at(port);
            LefPin pin;
            pin.name = port;
            if (port == supply_low || port == supply_high) {
                pin.direction = "INOUT";
                pin.use = port == supply_low ? "GROUND" : "POWER";
                pin.abutment = true;
            } else {
                auto found = file.pin_directions.find(port);
                if (found == file.pin_directions.end())
                    throw Error(file.path + ": port " + port + " has no direction under [cell] pins");
                pin.direction = found->second;
                pin.use = "SIGNAL";
            }
            for (const auto& piece : pieces) {
                if (piece.net != net)
                    continue;
                if (piece.layer == layers::metal1) {
                    pin.rects.push_back({"Metal1", piece.box});
                    views.layout.add_box(layers::metal1_pin, piece.box);
                } else if (piece.layer == layers::metal2) {
                    pin.rects.push_back({"Metal2", piece.box});
                    views.layout.add_box(layers::metal2_pin, piece.box);
                }
            }
            macro.pins.push_back(pin);
        }
        const std::set<std::string> ports(netlist.ports.begin(), netlist.ports.end());
        for (const auto& piece : pieces) {
            if (piece.net >= 0 && ports.count(net_name(piece.net)))
                continue;
            if (piece.layer == layers::metal1)
                macro.obstructions.push_back({"Metal1", piece.box});
            else if (piece.layer == layers::metal2)
                macro.obstructions.push_back({"Metal2", piece.box});
        }
        return views;
    }
};

}  // namespace

CellViews draw_cell(const Template& t, const Netlist& netlist, const CellFile& file, const Floorplan& floorplan,
                    const CellGraph& graph, const RouteResult& routes)
{
    return Painter(t, netlist, file, floorplan, graph, routes).run();
}

}  // namespace drs
