#include "floorplan.hpp"

#include <algorithm>
#include <cmath>

namespace drs {

namespace {

constexpr const char* supply_low = "VSS";
constexpr const char* supply_high = "VDD";

}  // namespace

int band_outer_column(const std::vector<std::string>& gate_nets, const std::pair<std::string, std::string>& pair)
{
    int outer = -1;
    for (int k = static_cast<int>(gate_nets.size()) / 2 - 1; k >= 0 && (gate_nets[k] == pair.first || gate_nets[k] == pair.second); --k)
        outer = k;
    return outer;
}

PlaceCosts placement_costs(const Template& t)
{
    PlaceCosts costs;
    costs.gate = t.gate_length;
    costs.contacted = 2 * t.contact_gate_space + t.contact_size;
    // poly pads on neighbouring tracks of the two gates must clear each other corner to corner
    const double rise = static_cast<double>(t.metal1_pitch - t.poly_pad);
    const double space = static_cast<double>(t.poly_space);
    const Coord across = rise >= space ? 0 : static_cast<Coord>(std::ceil(std::sqrt(space * space - rise * rise)));
    const Coord pitch = std::max(t.poly_pad + across, (t.poly_pad + t.gate_length) / 2 + t.poly_space);
    costs.uncontacted = std::max(t.uncontacted_gate_space, (pitch - t.gate_length + 4) / 5 * 5);
    costs.broken = 2 * (t.contact_gate_space + t.contact_size + t.activ_contact_enclosure) + t.activ_space;
    costs.end = t.activ_contact_enclosure + t.contact_size + t.contact_gate_space;
    costs.open = open_cost(costs);
    return costs;
}

Floorplan plan(const Template& t, const Netlist& netlist, const PlaceProblem& problem, const Placement& placement,
               int spare_columns, const std::pair<std::string, std::string>* band_pair)
{
    Floorplan f;
    const std::string where = problem.where + ": stage floorplan";
    const std::size_t columns = placement.columns();
    std::vector<Coord> gaps = placement.gaps;

    // the middle of a mirrored diffusion must fall on the 5 nm grid, and only an uncontacted middle gap can be odd
    Coord length = placement.width;
    if (problem.mirror && (length / 5) % 2 != 0) {
        gaps[columns / 2 - 1] += 5;
        length += 5;
    }

    // a spare column is a gap of one Metal2 pitch with no transistor
    Coord spare_ends = 0;
    if (spare_columns > 0 && band_pair) {
        std::vector<std::string> gate_nets;
        for (std::size_t k = 0; k < columns; ++k)
            gate_nets.push_back(column_gate(problem, placement, k));
        const int outer = band_outer_column(gate_nets, *band_pair);
        if (outer < 1)
            throw Error(where + ": the band of " + band_pair->first + "/" + band_pair->second +
                        " has no gap outside its outermost gate for spare columns");
        const Coord room = (spare_columns / 2) * t.metal2_pitch;
        gaps[outer - 1] += room;
        gaps[columns - 1 - outer] += room;
        length += 2 * room;
    } else if (spare_columns > 0) {
        spare_ends = spare_columns * t.metal2_pitch;
    }

    const Coord needed = length + 2 * t.edge_clearance + spare_ends;
    f.metal2_columns = static_cast<int>((needed + t.metal2_pitch - 1) / t.metal2_pitch);
    f.width = f.metal2_columns * t.metal2_pitch;
    Coord origin = (f.width - length) / 2;
    origin -= origin % 5;
    f.activ_left = origin;
    f.activ_right = origin + length;

    std::vector<Coord> gate_left;
    Coord x = origin + placement.ends[0];
    for (std::size_t k = 0; k < columns; ++k) {
        if (k > 0)
            x += gaps[k - 1];
        gate_left.push_back(x);
        f.gate_x.push_back(x + t.gate_length / 2);
        f.gate_net.push_back(column_gate(problem, placement, k));
        f.gate_rows.push_back((placement.empty(0, k) ? 0 : 1) | (placement.empty(1, k) ? 0 : 2));
        x += t.gate_length;
    }

    const Coord reach = t.activ_contact_enclosure + t.contact_size / 2;  // activ end to contact centre
    const Coord beside = t.contact_gate_space + t.contact_size / 2;      // gate edge to contact centre
    for (int r = 0; r < 2; ++r) {
        const bool pmos = r == 1;
        auto offset = [&](const std::string& net) {
            return net == supply_low || net == supply_high ? Coord(0) : problem.costs.offset;
        };
        auto contact = [&](Coord at, const std::string& net) {
            const bool supply = net == supply_low || net == supply_high;
            if (supply && net != (pmos ? supply_high : supply_low))
                throw Error(where + ": " + net + " in the " + (pmos ? "p" : "n") + " row can't reach its rail");
            f.contacts.push_back({pmos, at, net, supply});
        };
        Coord island_left = f.activ_left;
        for (std::size_t k = 0; k <= columns; ++k) {
            const Region region = placement.regions[r][k];
            const bool here = k < columns && !placement.empty(r, k);
            const bool before = k > 0 && !placement.empty(r, k - 1);

            // a column that the row leaves empty ends its diffusion on one side and starts it on the other
            if (!here && before && k < columns) {
                const Coord right_contact = gate_left[k - 1] + t.gate_length + beside + offset(placement.rows[r][k - 1].right);
                contact(right_contact, placement.rows[r][k - 1].right);
                f.islands[r].push_back({island_left, right_contact + reach});
                continue;
            }
            if (here && k > 0 && !before) {
                const Coord left_contact = gate_left[k] - beside - offset(placement.rows[r][k].left);
                contact(left_contact, placement.rows[r][k].left);
                island_left = left_contact - reach;
                continue;
            }
            if (!here && !before)
                continue;

            if (k == 0) {
                contact(f.activ_left + reach, placement.rows[r][0].left);
                continue;
            }
            const Coord right_edge = gate_left[k - 1] + t.gate_length;
            if (k == columns) {
                contact(f.activ_right - reach, placement.rows[r][k - 1].right);
                f.islands[r].push_back({island_left, f.activ_right});
                continue;
            }
            if (region == Region::contacted) {
                // a gap of an odd number of grid steps can't centre its contact, so the right half of a mirrored
                // cell rounds toward its own gate to stay the image of the left
                const Coord half = (gate_left[k] - right_edge) / 10 * 5;
                const bool right_half = problem.mirror && 2 * k > columns;
                contact(right_half ? gate_left[k] - half : right_edge + half, placement.rows[r][k].left);
            } else if (region == Region::broken) {
                const Coord left_contact = right_edge + beside + offset(placement.rows[r][k - 1].right);
                const Coord right_contact = gate_left[k] - beside - offset(placement.rows[r][k].left);
                contact(left_contact, placement.rows[r][k - 1].right);
                contact(right_contact, placement.rows[r][k].left);
                f.islands[r].push_back({island_left, left_contact + reach});
                island_left = right_contact - reach;
            }
        }
    }
    for (const auto& c : f.contacts)
        if ((c.x - t.contact_size / 2) % 5 != 0)
            throw Error(where + ": internal error, a contact of " + c.net + " is off the 5 nm grid");

    // rows, contact stacks and the straps over them
    Coord nwidth = 0, pwidth = 0;
    for (const auto& device : netlist.transistors) {
        Coord& width = device.is_pmos() ? pwidth : nwidth;
        if (width != 0 && device.width != width)
            throw Error(problem.where + ": " + device.name + " differs in width from the rest of its row, which is one diffusion strip");
        width = device.width;
        if (device.length != t.gate_length)
            throw Error(problem.where + ": " + device.name + " has a gate length other than the template's");
    }
    f.row_bottom[0] = t.nmos_bottom;
    f.row_top[0] = t.nmos_bottom + nwidth;
    if (f.row_top[0] > t.nmos_top_max)
        throw Error(where + ": n width " + std::to_string(nwidth) + " nm does not fit the n row");
    f.row_top[1] = t.pmos_top;
    f.row_bottom[1] = t.pmos_top - pwidth;
    if (f.row_bottom[1] < t.pmos_bottom_min)
        throw Error(where + ": p width " + std::to_string(pwidth) + " nm does not fit the p row");

    const Coord pitch = t.contact_size + t.contact_space;
    auto stack = [&](int r, Coord low, Coord high) {
        const Coord room = high - low;
        if (room < t.contact_size)
            throw Error(where + ": no room for a diffusion contact in the " + std::string(r ? "p" : "n") + " row");
        const int count = static_cast<int>((room + t.contact_space) / pitch);
        const Coord used = count * t.contact_size + (count - 1) * t.contact_space;
        Coord start = low + (room - used) / 2;
        start -= start % 5;
        for (int i = 0; i < count; ++i)
            f.contact_y[r].push_back(start + i * pitch);
        f.strap_bottom[r] = f.contact_y[r].front() - t.metal1_contact_endcap;
        f.strap_top[r] = f.contact_y[r].back() + t.contact_size + t.metal1_contact_endcap;
    };
    stack(0, f.row_bottom[0] + t.activ_contact_enclosure, std::min(f.row_top[0] - t.activ_contact_enclosure, t.nmos_contact_top));
    stack(1, std::max(f.row_bottom[1] + t.activ_contact_enclosure, t.pmos_contact_bottom), f.row_top[1] - t.activ_contact_enclosure);

    // a poly contact keeps the gate-to-diffusion spacing of its pad and of its contact
    const Coord half_pad = t.poly_pad / 2;
    const Coord half_contact = t.contact_size / 2;
    const Coord pad_margin = (t.poly_pad - t.contact_size) / 2;
    for (int track : t.signal_tracks) {
        const Coord y = t.track_y(track);
        const bool clear_n = y - half_pad >= f.row_top[0] + pad_margin && y - half_contact >= f.row_top[0] + 2 * pad_margin;
        const bool clear_p = y + half_pad <= f.row_bottom[1] - pad_margin && y + half_contact <= f.row_bottom[1] - 2 * pad_margin;
        if (clear_n && clear_p)
            f.pad_tracks.push_back(track);
    }
    if (f.pad_tracks.empty())
        throw Error(where + ": no signal track between the rows can hold a poly contact");
    return f;
}

}  // namespace drs
