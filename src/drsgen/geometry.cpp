#include "geometry.hpp"

#include <algorithm>
#include <map>
#include <set>

namespace drs {

namespace {

constexpr const char* supply_low = "VSS";
constexpr const char* supply_high = "VDD";

struct Region {
    std::string net;
    bool contacted = true;
    Coord contact_x = 0;  // centre of the contact column
};

struct Row {
    bool pmos = false;
    std::vector<const Transistor*> devices;
    std::vector<Region> regions;  // devices.size() + 1
    Coord width = 0;
    Coord bottom = 0, top = 0;
    std::vector<Coord> contact_y;  // bottom of each contact in a column
    Coord strap_bottom = 0, strap_top = 0;
};

struct Shape {
    LayerSpec layer;
    Box box;
    std::string net;
};

class Builder {
public:
    Builder(const Template& tmpl, const Netlist& netlist, const CellFile& file)
        : t(tmpl), netlist(netlist), file(file)
    {
    }

    CellViews run()
    {
        width = t.metal2_pitch * file.width_columns;
        check_pins();
        order(nrow, file.nmos, false);
        order(prow, file.pmos, true);
        if (nrow.devices.size() != prow.devices.size())
            throw Error(file.path + ": the n and p rows must hold the same number of transistors");
        columns = nrow.devices.size();
        if (file.gate_tracks.size() != columns)
            throw Error(file.path + ": gate_tracks has " + std::to_string(file.gate_tracks.size()) +
                        " entries for " + std::to_string(columns) + " gate columns");
        for (std::size_t k = 0; k < columns; ++k)
            if (nrow.devices[k]->gate != prow.devices[k]->gate)
                throw Error(file.path + ": gate column " + std::to_string(k) + " joins " + nrow.devices[k]->gate +
                            " and " + prow.devices[k]->gate + " on one poly line");
        mark_contacts();
        place_columns();
        rows_vertical();

        draw_wells_and_taps();
        draw_devices();
        draw_gate_contacts();
        emit_routes();
        return finish();
    }

private:
    const Template& t;
    const Netlist& netlist;
    const CellFile& file;
    Coord width = 0;
    std::size_t columns = 0;
    Row nrow, prow;
    std::vector<Coord> gate_left;
    std::vector<Coord> gate_contact_x;
    std::vector<Shape> shapes;
    std::map<std::string, std::pair<int, int>> strap_reach;  // region key to lowest and highest track

    Coord half_wire() const { return t.metal1_width / 2; }

    // length of a wire of this width that meets a minimum area, rounded up to the grid
    static Coord area_length(double area_um2, Coord wire_width)
    {
        const Coord length = static_cast<Coord>(area_um2 * 1e6 / static_cast<double>(wire_width)) + 1;
        return (length + 4) / 5 * 5;
    }

    void add(LayerSpec layer, Box box, const std::string& net = "")
    {
        if (box.empty())
            throw Error(file.path + ": internal error, empty shape on layer " + std::to_string(layer.layer));
        shapes.push_back({layer, box, net});
    }

    std::string at(int line) const { return file.path + ":" + std::to_string(line); }

    void check_pins()
    {
        for (const auto& [pin, direction] : file.pin_directions)
            if (std::find(netlist.ports.begin(), netlist.ports.end(), pin) == netlist.ports.end())
                throw Error(file.path + ": pin " + pin + " is not a port of " + netlist.cell);
        for (const auto& port : netlist.ports)
            if (port != supply_low && port != supply_high && !file.pin_directions.count(port))
                throw Error(file.path + ": port " + port + " has no direction under [cell] pins");
        for (std::size_t i = 0; i < file.pairs.size(); ++i)
            for (const auto& net : {file.pairs[i].first, file.pairs[i].second})
                if (!netlist.has_net(net))
                    throw Error(at(file.pair_lines[i]) + ": pair names net " + net + ", which " + netlist.cell +
                                " does not have");
    }

    // orient each device so that neighbours share a diffusion net
    void order(Row& row, const std::vector<std::string>& names, bool pmos)
    {
        row.pmos = pmos;
        std::set<std::string> seen;
        for (const auto& name : names) {
            const Transistor* device = netlist.find(name);
            if (!device)
                throw Error(file.path + ": placement names " + name + ", which is not in " + netlist.path);
            if (device->is_pmos() != pmos)
                throw Error(file.path + ": " + name + " is placed in the " + (pmos ? "p" : "n") + " row");
            if (!seen.insert(name).second)
                throw Error(file.path + ": " + name + " is placed twice");
            row.devices.push_back(device);
        }
        for (const auto& device : netlist.transistors)
            if (device.is_pmos() == pmos && !seen.count(device.name))
                throw Error(file.path + ": " + device.name + " is not placed");
        if (row.devices.empty())
            throw Error(file.path + ": the " + std::string(pmos ? "p" : "n") + " row is empty");

        const auto shares = [](const Transistor* a, const std::string& net) { return a->drain == net || a->source == net; };
        std::string left;
        const Transistor* first = row.devices[0];
        if (row.devices.size() > 1 && shares(row.devices[1], first->drain) && !shares(row.devices[1], first->source))
            left = first->source;
        else
            left = first->drain;
        for (std::size_t k = 0; k < row.devices.size(); ++k) {
            const Transistor* device = row.devices[k];
            if (!shares(device, left))
                throw Error(file.path + ": " + device->name + " shares no diffusion with its left neighbour; breaks are not drawn");
            const std::string right = device->drain == left ? device->source : device->drain;
            row.regions.push_back({left, true, 0});
            left = right;
        }
        row.regions.push_back({left, true, 0});

        row.width = row.devices[0]->width;
        for (const auto* device : row.devices) {
            if (device->width != row.width)
                throw Error(file.path + ": " + device->name + " differs in width from the rest of its row, which is one diffusion strip");
            if (device->length != t.gate_length)
                throw Error(file.path + ": " + device->name + " has a gate length other than the template's");
        }
    }

    // a series node that nothing else touches needs no contact
    void mark_contacts()
    {
        for (Row* row : {&nrow, &prow})
            for (std::size_t k = 1; k + 1 < row->regions.size(); ++k) {
                const std::string& net = row->regions[k].net;
                int diffusion = 0;
                bool other = std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
                for (const auto& device : netlist.transistors) {
                    diffusion += (device.drain == net) + (device.source == net);
                    other = other || device.gate == net;
                }
                row->regions[k].contacted = other || diffusion != 2;
            }
    }

    Coord widen(std::size_t region) const
    {
        auto found = file.widen.find(static_cast<int>(region));
        return found == file.widen.end() ? 0 : found->second;
    }

    void place_columns()
    {
        for (const auto& [region, extra] : file.widen)
            if (region < 0 || static_cast<std::size_t>(region) > columns)
                throw Error(file.path + ": widen names region " + std::to_string(region) + ", which does not exist");

        const Coord contact = t.contact_size;
        const Coord gap = t.contact_gate_space;
        const Coord end = t.activ_contact_enclosure + contact + gap;

        // positions relative to the left end of the diffusion
        Coord x = end + widen(0);
        gate_left.clear();
        for (std::size_t k = 0; k < columns; ++k) {
            if (k > 0) {
                const bool contacted = nrow.regions[k].contacted || prow.regions[k].contacted;
                x += contacted ? gap + contact + gap : t.uncontacted_gate_space;
                x += widen(k);
            }
            gate_left.push_back(x);
            x += t.gate_length;
        }
        const Coord last = columns;
        const Coord length = x + widen(last) + end;
        if (length > width)
            throw Error(file.path + ": the diffusion is " + std::to_string(length) + " nm long and the cell " +
                        std::to_string(width) + " nm wide");
        Coord origin = (width - length) / 2;
        origin -= origin % 5;
        for (auto& left : gate_left)
            left += origin;
        activ_left = origin;
        activ_right = origin + length;

        for (Row* row : {&nrow, &prow}) {
            for (std::size_t k = 0; k <= columns; ++k) {
                Coord centre;
                if (k == 0)
                    centre = activ_left + t.activ_contact_enclosure + contact / 2;
                else if (k == columns)
                    centre = activ_right - t.activ_contact_enclosure - contact / 2;
                else
                    centre = gate_left[k - 1] + t.gate_length + gap + contact / 2;
                row->regions[k].contact_x = centre;
            }
        }

        gate_contact_x.clear();
        for (std::size_t k = 0; k < columns; ++k)
            gate_contact_x.push_back(gate_left[k] + t.gate_length / 2);
    }

    Coord activ_left = 0, activ_right = 0;

    void rows_vertical()
    {
        nrow.bottom = t.nmos_bottom;
        nrow.top = t.nmos_bottom + nrow.width;
        if (nrow.top > t.nmos_top_max)
            throw Error(file.path + ": n width " + std::to_string(nrow.width) + " nm does not fit the n row");
        prow.top = t.pmos_top;
        prow.bottom = t.pmos_top - prow.width;
        if (prow.bottom < t.pmos_bottom_min)
            throw Error(file.path + ": p width " + std::to_string(prow.width) + " nm does not fit the p row");

        const Coord pitch = t.contact_size + t.contact_space;
        auto stack = [&](Row& row, Coord low, Coord high) {
            const Coord room = high - low;
            if (room < t.contact_size)
                throw Error(file.path + ": no room for a diffusion contact in the " + std::string(row.pmos ? "p" : "n") + " row");
            const int count = static_cast<int>((room + t.contact_space) / pitch);
            const Coord used = count * t.contact_size + (count - 1) * t.contact_space;
            Coord start = low + (room - used) / 2;
            start -= start % 5;
            for (int i = 0; i < count; ++i)
                row.contact_y.push_back(start + i * pitch);
            row.strap_bottom = row.contact_y.front() - t.metal1_contact_endcap;
            row.strap_top = row.contact_y.back() + t.contact_size + t.metal1_contact_endcap;
        };
        stack(nrow, nrow.bottom + t.activ_contact_enclosure,
              std::min(nrow.top - t.activ_contact_enclosure, t.nmos_contact_top));
        stack(prow, std::max(prow.bottom + t.activ_contact_enclosure, t.pmos_contact_bottom),
              prow.top - t.activ_contact_enclosure);
    }

    void draw_wells_and_taps()
    {
        const Coord h = t.height;
        add(layers::boundary, {0, 0, width, h});
        add(layers::nwell, {-t.nwell_side, t.nwell_bottom, width + t.nwell_side, h + t.nwell_top_extension});
        add(layers::psd, {-t.psd_side, t.psd_bottom, width + t.psd_side, t.psd_top});

        const Coord half_rail = t.rail_width / 2;
        add(layers::metal1, {0, -half_rail, width, half_rail}, supply_low);
        add(layers::metal1, {0, h - half_rail, width, h + half_rail}, supply_high);

        const Coord half_tap = t.tap_width / 2;
        const Coord half_contact = t.contact_size / 2;
        if (t.ptap) {
            add(layers::activ, {0, -half_tap, width, half_tap});
            add(layers::psd, {-t.psd_side, -half_tap - 30, width + t.psd_side, half_tap + 30});
        }
        if (t.ntap)
            add(layers::activ, {0, h - half_tap, width, h + half_tap});
        for (int column = 0; column < file.width_columns; ++column) {
            const Coord x = t.column_x(column);
            if (t.ptap)
                add(layers::cont, {x - half_contact, -half_contact, x + half_contact, half_contact});
            if (t.ntap)
                add(layers::cont, {x - half_contact, h - half_contact, x + half_contact, h + half_contact});
        }
    }

    void draw_devices()
    {
        for (Row* row : {&nrow, &prow}) {
            add(layers::activ, {activ_left, row->bottom, activ_right, row->top});
            for (std::size_t k = 0; k <= columns; ++k) {
                const Region& region = row->regions[k];
                if (!region.contacted)
                    continue;
                const Coord x = region.contact_x;
                for (Coord y : row->contact_y)
                    add(layers::cont, {x - t.contact_size / 2, y, x + t.contact_size / 2, y + t.contact_size});
            }
        }
        for (std::size_t k = 0; k < columns; ++k)
            add(layers::gatpoly, {gate_left[k], nrow.bottom - t.poly_endcap, gate_left[k] + t.gate_length,
                                  prow.top + t.poly_endcap});
    }

    void draw_gate_contacts()
    {
        const Coord half_pad = t.poly_pad / 2;
        const Coord half_contact = t.contact_size / 2;
        for (std::size_t k = 0; k < columns; ++k) {
            const int track = file.gate_tracks[k];
            if (!t.is_signal_track(track))
                throw Error(file.path + ": gate column " + std::to_string(k) + " has its contact off the signal tracks");
            const Coord x = gate_contact_x[k];
            const Coord y = t.track_y(track);
            if (y - half_pad < nrow.top + (t.poly_pad - t.contact_size) / 2 && y + half_pad > nrow.bottom)
                throw Error(file.path + ": gate contact " + std::to_string(k) + " lands on the n diffusion");
            if (y + half_pad > prow.bottom - (t.poly_pad - t.contact_size) / 2 && y - half_pad < prow.top)
                throw Error(file.path + ": gate contact " + std::to_string(k) + " lands on the p diffusion");
            const std::string& net = nrow.devices[k]->gate;
            add(layers::gatpoly, {x - half_pad, y - half_pad, x + half_pad, y + half_pad});
            add(layers::cont, {x - half_contact, y - half_contact, x + half_contact, y + half_contact});
            add(layers::metal1, {x - half_contact - t.metal1_contact_endcap, y - half_wire(),
                                 x + half_contact + t.metal1_contact_endcap, y + half_wire()}, net);
        }
    }

    struct End {
        Coord x = 0;
        std::string net;
        std::string region;  // n3, p3, or empty
    };

    End resolve(const std::string& ref, int line)
    {
        auto index = [&](std::size_t limit) {
            std::size_t used = 0;
            int value = -1;
            try {
                value = std::stoi(ref.substr(1), &used);
            } catch (const std::exception&) {
            }
            if (value < 0 || used + 1 != ref.size() || static_cast<std::size_t>(value) >= limit)
                throw Error(at(line) + ": '" + ref + "' is not a region, gate or column of this cell");
            return static_cast<std::size_t>(value);
        };
        if (ref.empty())
            throw Error(at(line) + ": empty route end");
        if (ref[0] == 'n' || ref[0] == 'p') {
            Row& row = ref[0] == 'n' ? nrow : prow;
            const std::size_t k = index(columns + 1);
            if (!row.regions[k].contacted)
                throw Error(at(line) + ": region " + ref + " has no contact");
            return {row.regions[k].contact_x, row.regions[k].net, ref};
        }
        if (ref[0] == 'g') {
            const std::size_t k = index(columns);
            return {gate_contact_x[k], nrow.devices[k]->gate, ""};
        }
        int column = -1;
        try {
            std::size_t used = 0;
            column = std::stoi(ref, &used);
            if (used != ref.size())
                column = -1;
        } catch (const std::exception&) {
        }
        if (column < 0 || column >= file.width_columns)
            throw Error(at(line) + ": '" + ref + "' is off the metal2 grid of this cell");
        return {t.column_x(column), "", ""};
    }

    void reach(const std::string& region, int track)
    {
        auto found = strap_reach.find(region);
        if (found == strap_reach.end())
            strap_reach[region] = {track, track};
        else
            found->second = {std::min(found->second.first, track), std::max(found->second.second, track)};
    }

    void via(Coord x, int track, const std::string& net)
    {
        const Coord y = t.track_y(track);
        const Coord half = t.via1_size / 2;
        add(layers::via1, {x - half, y - half, x + half, y + half}, net);
        add(layers::metal1, {x - half - t.via1_metal1_endcap, y - half - t.via1_metal1_enclosure,
                             x + half + t.via1_metal1_endcap, y + half + t.via1_metal1_enclosure}, net);
    }

    void emit_routes()
    {
        for (const auto& route : file.metal2) {
            if (!netlist.has_net(route.net))
                throw Error(at(route.line) + ": net " + route.net + " is not in " + netlist.path);
            if (route.column < 0 || route.column >= file.width_columns)
                throw Error(at(route.line) + ": metal2 column " + std::to_string(route.column) + " is off the grid");
            if (!t.is_signal_track(route.from) || !t.is_signal_track(route.to) || route.from >= route.to)
                throw Error(at(route.line) + ": metal2 must run up between two signal tracks");
            const Coord x = t.column_x(route.column);
            Coord low = t.track_y(route.from) - t.via1_size / 2 - t.via1_metal2_endcap;
            Coord high = t.track_y(route.to) + t.via1_size / 2 + t.via1_metal2_endcap;
            const Coord shortest = area_length(t.metal2_min_area, t.metal2_width);
            if (high - low < shortest) {
                const Coord grow = (shortest - (high - low) + 9) / 10 * 5;
                low -= grow;
                high += grow;
            }
            add(layers::metal2, {x - t.metal2_width / 2, low, x + t.metal2_width / 2, high}, route.net);
            via(x, route.from, route.net);
            via(x, route.to, route.net);
        }

        for (const auto& route : file.metal1) {
            if (!netlist.has_net(route.net))
                throw Error(at(route.line) + ": net " + route.net + " is not in " + netlist.path);
            if (!t.is_signal_track(route.track))
                throw Error(at(route.line) + ": metal1 track " + std::to_string(route.track) + " is not a signal track");
            const End a = resolve(route.from, route.line);
            const End b = resolve(route.to, route.line);
            for (const End& end : {a, b}) {
                if (!end.net.empty() && end.net != route.net)
                    throw Error(at(route.line) + ": route of " + route.net + " ends on net " + end.net);
                if (!end.region.empty())
                    reach(end.region, route.track);
            }
            const Coord y = t.track_y(route.track);
            add(layers::metal1, {std::min(a.x, b.x) - half_wire(), y - half_wire(), std::max(a.x, b.x) + half_wire(),
                                 y + half_wire()}, route.net);
        }

        for (const auto& link : file.links) {
            if (link.region < 0 || static_cast<std::size_t>(link.region) > columns)
                throw Error(at(link.line) + ": link names region " + std::to_string(link.region) + ", which does not exist");
            const Region& low = nrow.regions[link.region];
            const Region& high = prow.regions[link.region];
            if (low.net != link.net || high.net != link.net)
                throw Error(at(link.line) + ": link of " + link.net + " joins " + low.net + " and " + high.net);
            add(layers::metal1, {low.contact_x - half_wire(), nrow.strap_bottom, low.contact_x + half_wire(),
                                 prow.strap_top}, link.net);
        }

        draw_straps();
    }

    void draw_straps()
    {
        for (Row* row : {&nrow, &prow}) {
            for (std::size_t k = 0; k <= columns; ++k) {
                const Region& region = row->regions[k];
                if (!region.contacted)
                    continue;
                const std::string key = std::string(row->pmos ? "p" : "n") + std::to_string(k);
                Coord low = row->strap_bottom, high = row->strap_top;
                const bool supply = region.net == supply_low || region.net == supply_high;
                if (supply) {
                    if (region.net == (row->pmos ? supply_high : supply_low)) {
                        if (row->pmos)
                            high = t.height;
                        else
                            low = 0;
                    }
                } else {
                    if (auto found = strap_reach.find(key); found != strap_reach.end()) {
                        low = std::min(low, t.track_y(found->second.first) - half_wire());
                        high = std::max(high, t.track_y(found->second.second) + half_wire());
                    }
                    // a short strap grows toward its rail, where no signal wire runs, to meet the area rule
                    const Coord shortest = area_length(t.metal1_min_area, t.metal1_width);
                    const Coord clear = t.rail_width / 2 + t.metal1_space;
                    if (high - low < shortest) {
                        if (row->pmos)
                            high = std::min(t.height - clear, low + shortest);
                        else
                            low = std::max(clear, high - shortest);
                    }
                }
                add(layers::metal1, {region.contact_x - half_wire(), low, region.contact_x + half_wire(), high},
                    region.net);
            }
        }
    }

    static double area(const Box& box) { return static_cast<double>(box.width()) * static_cast<double>(box.height()); }

    CellViews finish()
    {
        CellViews views;
        views.layout.name = file.name;
        for (const auto& shape : shapes)
            views.layout.add_box(shape.layer, shape.box);

        LefMacro& macro = views.abstract;
        macro.name = file.name;
        macro.size = {0, 0, width, t.height};
        macro.note = "generated by drsgen from cells/" + file.name + " and the slice template, not edited";

        std::vector<std::string> ports = netlist.ports;
        for (const auto& port : ports) {
            LefPin pin;
            pin.name = port;
            if (port == supply_low || port == supply_high) {
                pin.direction = "INOUT";
                pin.use = port == supply_low ? "GROUND" : "POWER";
                pin.abutment = true;
            } else {
                pin.direction = file.pin_directions.at(port);
                pin.use = "SIGNAL";
            }
            // the label goes on the largest piece, the bar or trunk of the net
            const Shape* first = nullptr;
            for (const auto& shape : shapes) {
                if (shape.net != port)
                    continue;
                if (shape.layer == layers::metal1) {
                    pin.rects.push_back({"Metal1", shape.box});
                    views.layout.add_box(layers::metal1_pin, shape.box);
                    if (!first || area(shape.box) > area(first->box))
                        first = &shape;
                } else if (shape.layer == layers::metal2) {
                    pin.rects.push_back({"Metal2", shape.box});
                    views.layout.add_box(layers::metal2_pin, shape.box);
                }
            }
            if (!first)
                throw Error(file.path + ": port " + port + " has no metal1 in the layout");
            const Box& box = first->box;
            views.layout.labels.push_back({layers::metal1_text, {(box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2}, port});
            macro.pins.push_back(pin);
        }
        for (const auto& shape : shapes) {
            if (std::find(ports.begin(), ports.end(), shape.net) != ports.end())
                continue;
            if (shape.layer == layers::metal1)
                macro.obstructions.push_back({"Metal1", shape.box});
            else if (shape.layer == layers::metal2)
                macro.obstructions.push_back({"Metal2", shape.box});
        }
        return views;
    }
};

}  // namespace

CellViews build_cell(const Template& tmpl, const Netlist& netlist, const CellFile& file)
{
    if (file.name != netlist.cell)
        throw Error(file.path + ": cell name " + file.name + " differs from the schematic's " + netlist.cell);
    return Builder(tmpl, netlist, file).run();
}

}  // namespace drs
