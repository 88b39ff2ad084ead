#include "generate.hpp"

#include "floorplan.hpp"
#include "grid.hpp"
#include "placement.hpp"
#include "routing.hpp"
#include "solver.hpp"

#include <algorithm>
#include <chrono>
#include <iomanip>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

namespace drs {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string um(Coord value, int digits = 3) { return fixed(static_cast<double>(value) / 1000.0, digits); }

PlaceProblem place_problem(const Template& t, const Netlist& netlist, const CellFile& file)
{
    PlaceProblem problem;
    problem.where = file.name;
    for (const auto& device : netlist.transistors)
        problem.devices.push_back({device.name, device.is_pmos(), device.gate, device.drain, device.source});
    problem.ports.insert(netlist.ports.begin(), netlist.ports.end());
    problem.supplies = {"VDD", "VSS"};
    problem.pairs = file.pairs;
    problem.images = file.images;
    problem.mirror = file.mirror;
    problem.centre = file.centre;
    for (const auto& band : file.bands)
        problem.banded.insert({band.pair.first, band.pair.second});
    problem.crossing_limit = file.crossing_limit;
    problem.costs = placement_costs(t);
    problem.rlimit = file.placement_rlimit ? file.placement_rlimit : t.placement_rlimit;
    return problem;
}

// the stated contact offset, or the first that the solver would try
Coord stated_offset(const Template& t, const CellFile& file)
{
    if (file.figures.contact_offset >= 0)
        return file.figures.contact_offset;
    return file.contact_offsets.empty() ? t.contact_offsets.front() : file.contact_offsets.front();
}

// one placement at one width and band entry, routed
struct Attempt {
    Floorplan floorplan;
    CellGraph graph;
    RouteResult routes;
};

Attempt lay_out(const Template& t, const Netlist& netlist, const CellFile& file, const PlaceProblem& problem,
                const Placement& placement, int spare_columns, int entry, std::uint64_t rlimit)
{
    Attempt attempt;
    attempt.floorplan = plan(t, netlist, problem, placement, spare_columns,
                             file.bands.empty() ? nullptr : &file.bands.front().pair);
    attempt.graph = build_graph(t, attempt.floorplan, netlist, file, rlimit, entry);
    return attempt;
}

std::string placement_line(const std::string& name, int number, Coord offset, const Placement& placement, double seconds)
{
    return "drsgen: " + name + ": placement " + std::to_string(number) + " at contact offset " + um(offset) + " um: " +
           std::to_string(placement.columns()) + " columns, diffusion " + um(placement.width) + " um, wirelength " +
           std::to_string(placement.wirelength) + ", rlimit " + std::to_string(placement.rlimit_spent) + ", " +
           fixed(seconds, 1) + " s";
}

}  // namespace

void check_cell(const Template& t, const Netlist& netlist, const CellFile& file)
{
    if (file.name != netlist.cell)
        throw Error(file.path + ": cell name " + file.name + " differs from the schematic's " + netlist.cell);
    const std::string at = file.path + ":";
    for (std::size_t i = 0; i < file.pairs.size(); ++i)
        for (const auto& net : {file.pairs[i].first, file.pairs[i].second})
            if (!netlist.has_net(net))
                throw Error(at + std::to_string(file.pair_lines[i]) + ": pair names net " + net + ", which " +
                            netlist.cell + " does not have");
    for (std::size_t i = 0; i < file.images.size(); ++i)
        for (const auto& net : {file.images[i].first, file.images[i].second})
            if (!netlist.has_net(net))
                throw Error(at + std::to_string(file.image_lines[i]) + ": image names net " + net + ", which " +
                            netlist.cell + " does not have");
    if (!file.images.empty() && !file.mirror)
        throw Error(file.path + ": images are given for a cell that is not mirrored");
    if (!file.centre.empty() && !netlist.has_net(file.centre))
        throw Error(at + std::to_string(file.centre_line) + ": centre names net " + file.centre + ", which " +
                    netlist.cell + " does not have");
    for (const auto& band : file.bands) {
        if (!netlist.has_net(band.side))
            throw Error(at + std::to_string(band.side_line) + ": the band's side net " + band.side + " is not a net of " +
                        netlist.cell);
        for (const auto& [tracks, line] : {std::make_pair(band.tracks, band.tracks_line),
                                           std::make_pair(band.side_tracks, band.side_tracks_line)})
            for (int track : {tracks.first, tracks.second})
                if (!t.is_signal_track(track))
                    throw Error(at + std::to_string(line) + ": track " + std::to_string(track) +
                                " is not one of the template's signal tracks");
    }
    for (const auto& [pin, direction] : file.pin_directions)
        if (std::find(netlist.ports.begin(), netlist.ports.end(), pin) == netlist.ports.end())
            throw Error(file.path + ": pin " + pin + " is not a port of " + netlist.cell);
}

CellViews generate(const Template& t, const Netlist& netlist, const CellFile& file)
{
    check_cell(t, netlist, file);
    const Figures& figures = file.figures;
    if (!figures.given)
        throw Error(file.path + ": no [figures]; drsgen --figures finds them outside CI");
    PlaceProblem problem = place_problem(t, netlist, file);
    problem.costs.offset = stated_offset(t, file);
    problem.width_limit = figures.width;
    problem.wirelength_limit = figures.wirelength;
    const std::uint64_t routing_rlimit = file.routing_rlimit ? file.routing_rlimit : t.routing_rlimit;

    // one route of the placement that the stated figures pick, each a decided solve
    auto start = std::chrono::steady_clock::now();
    const auto begin = start;
    Placer placer(problem);
    Placement placement;
    for (int pick = 1; pick <= figures.placement; ++pick)
        placement = placer.next();
    std::cout << placement_line(file.name, figures.placement, problem.costs.offset, placement, seconds_since(start))
              << std::endl;

    start = std::chrono::steady_clock::now();
    Attempt attempt = lay_out(t, netlist, file, problem, placement, file.spare_columns, -1, routing_rlimit);
    attempt.graph.problem.stated = true;
    attempt.graph.problem.length_limit = figures.route_length;
    attempt.graph.problem.via_limit = figures.vias;
    try {
        attempt.routes = route(attempt.graph.problem);
    } catch (const Unsat& error) {
        std::cout << "drsgen: " << file.name << ": routing: unsat, rlimit " << error.spent << ", "
                  << fixed(seconds_since(start), 1) << " s" << std::endl;
        throw Unsat(std::string(error.what()) + "; " + unsat_core(attempt.graph.problem));
    }
    const RouteResult& routes = attempt.routes;
    std::cout << "drsgen: " << file.name << ": routing: width " << attempt.floorplan.metal2_columns << " columns ("
              << um(attempt.floorplan.width, 2) << " um), wire " << um(routes.length) << " um, " << routes.vias
              << " vias, one solve in " << routes.solves << (routes.solves == 1 ? " check" : " checks with loops cut")
              << ", rlimit " << routes.rlimit_spent << ", " << fixed(seconds_since(start), 1) << " s" << std::endl;
    std::cout << "drsgen: " << file.name << ": " << um(attempt.floorplan.width, 2) << " x " << um(t.height, 2)
              << " um at the stated figures; rlimit " << placement.rlimit_spent << " placing and " << routes.rlimit_spent
              << " routing; " << fixed(seconds_since(begin), 1) << " s" << std::endl;
    return draw_cell(t, netlist, file, attempt.floorplan, attempt.graph, routes);
}

bool search_figures(const Template& t, const Netlist& netlist, const CellFile& file)
{
    check_cell(t, netlist, file);
    PlaceProblem problem = place_problem(t, netlist, file);
    const std::uint64_t routing_rlimit = file.routing_rlimit ? file.routing_rlimit : t.routing_rlimit;
    const std::vector<Coord> offsets = file.contact_offsets.empty() ? t.contact_offsets : file.contact_offsets;
    const int tries = file.placement_tries ? file.placement_tries : t.placement_tries;
    const std::string where = "drsgen: " + file.name + ": figures: ";
    auto proof = [](bool least) { return least ? "proved least" : "not proved least"; };

    // figures in the order of the least search; at each, the placements in the order that CI's stated solve gives
    // them, so that the figures found make CI draw the same cell
    const auto begin = std::chrono::steady_clock::now();
    for (const Coord offset : offsets) {
        problem.costs.offset = offset;
        Placer least(problem);
        std::set<std::vector<std::pair<int, bool>>> refused;
        int routed = 0;
        Coord width = -1;
        int wirelength = -1;
        while (routed < tries) {
            auto start = std::chrono::steady_clock::now();
            Placement best;
            try {
                best = least.next();
            } catch (const Unsat& error) {
                std::cout << where << "offset " << um(offset) << " um: " << error.what() << std::endl;
                break;
            } catch (const Undecided& error) {
                std::cout << where << "offset " << um(offset) << " um: undecided (" << error.what() << ")" << std::endl;
                break;
            }
            if (best.width == width && best.wirelength == wirelength)
                continue;
            const bool first = width < 0;
            width = best.width;
            wirelength = best.wirelength;
            std::cout << where << "offset " << um(offset) << " um: width " << um(width) << " um"
                      << (first ? std::string(", ") + proof(best.width_least) + " (bound " + um(best.bound) + " um)" : "")
                      << ", wirelength " << wirelength << (first ? std::string(", ") + proof(best.wirelength_least) : "")
                      << ", rlimit " << best.rlimit_spent << ", " << fixed(seconds_since(start), 1) << " s" << std::endl;

            PlaceProblem stated = problem;
            stated.width_limit = width;
            stated.wirelength_limit = wirelength;
            Placer picks(stated);
            for (int pick = 1; routed < tries; ++pick) {
                Placement placement;
                try {
                    placement = picks.next();
                } catch (const Unsat&) {
                    break;
                }
                // a placement and its reversal route alike
                std::vector<std::pair<int, bool>> key, reversed;
                for (int r = 0; r < 2; ++r) {
                    const auto& slots = placement.rows[r];
                    for (std::size_t k = 0; k < slots.size(); ++k) {
                        key.emplace_back(slots[k].device, slots[k].flipped);
                        const Slot& image = slots[slots.size() - 1 - k];
                        reversed.emplace_back(image.device, image.device >= 0 && !image.flipped);
                    }
                }
                if (refused.count(key) || refused.count(reversed))
                    continue;
                refused.insert(key);
                ++routed;
                const std::string label = where + "width " + um(width) + " um, wirelength " + std::to_string(wirelength) +
                                          ", placement " + std::to_string(pick);

                start = std::chrono::steady_clock::now();
                Attempt attempt = lay_out(t, netlist, file, problem, placement, file.spare_columns, -1, routing_rlimit);
                try {
                    attempt.routes = route(attempt.graph.problem);
                } catch (const Unsat& error) {
                    std::cout << label << ": routing unsat, rlimit " << error.spent << ", " << fixed(seconds_since(start), 1)
                              << " s" << std::endl;
                    continue;
                } catch (const Undecided& error) {
                    std::cout << label << ": routing undecided, rlimit " << error.spent << ", "
                              << fixed(seconds_since(start), 1) << " s" << std::endl;
                    return false;
                }
                const RouteResult& routes = attempt.routes;
                try {
                    draw_cell(t, netlist, file, attempt.floorplan, attempt.graph, routes);
                } catch (const Error& error) {
                    std::cout << label << ": routed, wire " << um(routes.length) << " um, " << routes.vias
                              << " vias, but not drawn (" << error.what() << ")" << std::endl;
                    continue;
                }
                std::cout << label << ": routed and drawn, wire " << um(routes.length) << " um, " << routes.vias
                          << " vias, route " << proof(routes.optimal) << ", " << routes.solves << " solves, rlimit "
                          << routes.rlimit_spent << ", " << fixed(seconds_since(start), 1) << " s; "
                          << fixed(seconds_since(begin), 1) << " s in all" << std::endl;
                std::cout << "[figures]\ncontact_offset = " << um(offset) << "\nwidth = " << um(width)
                          << "\nwirelength = " << wirelength
                          << (pick > 1 ? "\nplacement = " + std::to_string(pick) : std::string()) << "\nroute_length = "
                          << um(routes.length) << "\nvias = " << routes.vias << std::endl;
                return true;
            }
        }
    }
    std::cout << where << "no placement tried routes" << std::endl;
    return false;
}

bool search_width(const Template& t, const Netlist& netlist, const CellFile& file, const SearchLimits& limits)
{
    check_cell(t, netlist, file);
    PlaceProblem problem = place_problem(t, netlist, file);
    const std::uint64_t routing_rlimit = file.routing_rlimit ? file.routing_rlimit : t.routing_rlimit;
    const std::vector<Coord> offsets = file.contact_offsets.empty() ? t.contact_offsets : file.contact_offsets;
    const int step = file.mirror ? 2 : 1;
    const int entries = file.bands.empty() ? 1 : std::max(1, limits.entries);
    const std::string where = "drsgen: " + file.name + ": search: ";

    for (int spare = 0; spare <= limits.spare_columns; spare += step) {
        int undecided = 0, undrawn = 0, tries = 0;
        bool exhausted = true;  // the placer proved that no further placement exists, at every offset
        for (const Coord offset : offsets) {
            problem.costs.offset = offset;
            std::optional<Placer> placer;
            try {
                placer.emplace(problem);
            } catch (const Unsat& error) {
                std::cout << where << "spare " << spare << ", offset " << um(offset) << " um: " << error.what() << std::endl;
                continue;
            }
            for (int number = 1; limits.placements == 0 || number <= limits.placements; ++number) {
                const auto start = std::chrono::steady_clock::now();
                Placement placement;
                try {
                    placement = placer->next();
                } catch (const Unsat&) {
                    std::cout << where << "spare " << spare << ", offset " << um(offset) << " um: no placement after "
                              << number - 1 << ", proved" << std::endl;
                    break;
                } catch (const Undecided& error) {
                    std::cout << where << "spare " << spare << ", offset " << um(offset) << " um: placement " << number
                              << " undecided (" << error.what() << ")" << std::endl;
                    exhausted = false;
                    break;
                }
                if (limits.placements != 0 && number == limits.placements)
                    exhausted = false;
                std::cout << placement_line(file.name, number, offset, placement, seconds_since(start)) << std::endl;

                for (int entry = 0; entry < entries; ++entry) {
                    const auto begin = std::chrono::steady_clock::now();
                    std::string label = where + "spare " + std::to_string(spare) + ", offset " + um(offset) +
                                        " um, placement " + std::to_string(number);
                    if (!file.bands.empty())
                        label += ", entry " + std::to_string(entry);
                    ++tries;
                    try {
                        Attempt attempt = lay_out(t, netlist, file, problem, placement, spare,
                                                  file.bands.empty() ? -1 : entry, routing_rlimit);
                        attempt.routes = route(attempt.graph.problem);
                        const std::string figures = "width " + std::to_string(attempt.floorplan.metal2_columns) +
                                                    " columns (" + um(attempt.floorplan.width, 2) + " um), wire " +
                                                    um(attempt.routes.length) + " um, " +
                                                    std::to_string(attempt.routes.vias) + " vias, rlimit " +
                                                    std::to_string(attempt.routes.rlimit_spent) + ", " +
                                                    fixed(seconds_since(begin), 1) + " s";

                        // a route counts only once the drawing stage has grown every piece to its minimum area
                        try {
                            draw_cell(t, netlist, file, attempt.floorplan, attempt.graph, attempt.routes);
                        } catch (const Error& error) {
                            ++undrawn;
                            std::cout << label << ": routed, " << figures << ", but not drawn (" << error.what() << ")"
                                      << std::endl;
                            continue;
                        }
                        std::cout << label << ": routed and drawn, " << figures << std::endl;
                        std::cout << where << "routes with [floorplan] spare_columns = " << spare
                                  << (file.bands.empty() ? "" : " and [[band]] entry = " + std::to_string(entry))
                                  << " at contact offset " << um(offset) << " um, placement " << number << std::endl;
                        return true;
                    } catch (const Unsat& error) {
                        std::cout << label << ": unsat, rlimit " << error.spent << ", " << fixed(seconds_since(begin), 1)
                                  << " s" << std::endl;
                    } catch (const NoEntry&) {
                        --tries;
                        std::cout << label << ": no such entry, the band has no further via stop" << std::endl;
                        break;
                    } catch (const Undecided& error) {
                        ++undecided;
                        std::cout << label << ": undecided, rlimit " << error.spent << ", " << fixed(seconds_since(begin), 1)
                                  << " s" << std::endl;
                    }
                }
            }
        }
        if (undecided == 0 && undrawn == 0 && exhausted)
            std::cout << where << "spare " << spare << ": unroutable, " << tries
                      << " tries proved unsat and the placer proved that no further placement exists" << std::endl;
        else
            std::cout << where << "spare " << spare << ": undecided, " << undecided << " of " << tries
                      << " tries undecided" << (undrawn ? ", " + std::to_string(undrawn) + " routed but not drawn" : "")
                      << (exhausted ? "" : ", and placements were left untried") << std::endl;
    }
    return false;
}

}  // namespace drs
