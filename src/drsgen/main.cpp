#include "cases.hpp"
#include "cellfile.hpp"
#include "floorplan.hpp"
#include "geometry.hpp"
#include "gds/gds_writer.hpp"
#include "grid.hpp"
#include "lef/lef_writer.hpp"
#include "netlist.hpp"
#include "placement.hpp"
#include "routing.hpp"
#include "solver.hpp"
#include "template.hpp"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>

namespace {

int usage()
{
    std::cerr << "usage: drsgen --template FILE --cell FOLDER --gds FILE --lef FILE\n"
                 "       drsgen --case FILE\n";
    return 2;
}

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

drs::CellViews generate(const drs::Template& t, const drs::Netlist& netlist, const drs::CellFile& file)
{
    if (file.name != netlist.cell)
        throw drs::Error(file.path + ": cell name " + file.name + " differs from the schematic's " + netlist.cell);
    for (std::size_t i = 0; i < file.pairs.size(); ++i)
        for (const auto& net : {file.pairs[i].first, file.pairs[i].second})
            if (!netlist.has_net(net))
                throw drs::Error(file.path + ":" + std::to_string(file.pair_lines[i]) + ": pair names net " + net +
                                 ", which " + netlist.cell + " does not have");
    for (std::size_t i = 0; i < file.images.size(); ++i)
        for (const auto& net : {file.images[i].first, file.images[i].second})
            if (!netlist.has_net(net))
                throw drs::Error(file.path + ":" + std::to_string(file.image_lines[i]) + ": image names net " + net +
                                 ", which " + netlist.cell + " does not have");
    if (!file.images.empty() && !file.mirror)
        throw drs::Error(file.path + ": images are given for a cell that is not mirrored");
    for (const auto& [pin, direction] : file.pin_directions)
        if (std::find(netlist.ports.begin(), netlist.ports.end(), pin) == netlist.ports.end())
            throw drs::Error(file.path + ": pin " + pin + " is not a port of " + netlist.cell);

    drs::PlaceProblem problem;
    problem.where = file.name;
    for (const auto& device : netlist.transistors)
        problem.devices.push_back({device.name, device.is_pmos(), device.gate, device.drain, device.source});
    problem.ports.insert(netlist.ports.begin(), netlist.ports.end());
    problem.supplies = {"VDD", "VSS"};
    problem.pairs = file.pairs;
    problem.images = file.images;
    problem.mirror = file.mirror;
    problem.costs = drs::placement_costs(t);
    problem.rlimit = file.placement_rlimit ? file.placement_rlimit : t.placement_rlimit;
    const std::uint64_t routing_rlimit = file.routing_rlimit ? file.routing_rlimit : t.routing_rlimit;
    const std::vector<drs::Coord> offsets = file.contact_offsets.empty() ? t.contact_offsets : file.contact_offsets;
    const int tries = file.placement_tries ? file.placement_tries : t.placement_tries;

    // the next placement, and then a wider contact offset, is tried only when the last is proved unroutable
    std::string refused;
    std::uint64_t placing = 0, routing = 0;
    int placements = 0, routings = 0;
    const auto begin = std::chrono::steady_clock::now();
    for (const drs::Coord offset : offsets) {
        problem.costs.offset = offset;
        drs::Placer placer(problem);
        std::uint64_t placed = 0;
        for (int attempt = 1; attempt <= tries; ++attempt) {
            auto start = std::chrono::steady_clock::now();
            drs::Placement placement;
            try {
                placement = placer.next();
            } catch (const drs::Unsat& error) {
                if (attempt == 1)
                    throw;
                placed = error.spent;
                break;
            }
            placed = placement.rlimit_spent;
            ++placements;
            std::cout << "drsgen: " << file.name << ": placement " << attempt << " at contact offset "
                      << fixed(offset / 1000.0, 3) << " um: " << placement.columns() << " columns, diffusion "
                      << fixed(placement.width / 1000.0, 3) << " um, wirelength " << placement.wirelength
                      << ", rlimit " << placement.rlimit_spent << ", " << fixed(seconds_since(start), 1) << " s\n";

            start = std::chrono::steady_clock::now();
            const drs::Floorplan floorplan = drs::plan(t, netlist, problem, placement);
            const drs::CellGraph graph = drs::build_graph(t, floorplan, netlist, file, routing_rlimit);
            ++routings;
            try {
                const drs::RouteResult routes = drs::route(graph.problem);
                routing += routes.rlimit_spent;
                placing += placed;
                std::cout << "drsgen: " << file.name << ": routing: width " << floorplan.metal2_columns << " columns ("
                          << fixed(floorplan.width / 1000.0, 2) << " um), wire " << fixed(routes.length / 1000.0, 3)
                          << " um" << (routes.optimal ? " (least)" : " (not proved least)") << ", " << routes.vias
                          << " vias, " << routes.solves << " solves, rlimit "
                          << routes.rlimit_spent << ", " << fixed(seconds_since(start), 1) << " s\n";
                std::cout << "drsgen: " << file.name << ": " << fixed(floorplan.width / 1000.0, 2) << " x "
                          << fixed(t.height / 1000.0, 2) << " um; rlimit " << placing << " in " << placements
                          << " placements and " << routing << " in " << routings << " routings; "
                          << fixed(seconds_since(begin), 1) << " s\n";
                return drs::draw_cell(t, netlist, file, floorplan, graph, routes);
            } catch (const drs::Unsat& error) {
                routing += error.spent;
                std::cout << "drsgen: " << file.name << ": routing: unsat, rlimit " << error.spent << ", "
                          << fixed(seconds_since(start), 1) << " s\n";
                refused = error.what();
            }
        }
        placing += placed;
    }
    throw drs::Unsat(refused + " for every placement and contact offset tried");
}

}  // namespace

int main(int argc, char** argv)
{
    std::string template_path, cell_folder, gds_path, lef_path, case_path;
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (i + 1 >= argc)
            return usage();
        const std::string value = argv[++i];
        if (option == "--template")
            template_path = value;
        else if (option == "--cell")
            cell_folder = value;
        else if (option == "--gds")
            gds_path = value;
        else if (option == "--lef")
            lef_path = value;
        else if (option == "--case")
            case_path = value;
        else
            return usage();
    }
    if (!case_path.empty()) {
        if (!template_path.empty() || !cell_folder.empty() || !gds_path.empty() || !lef_path.empty())
            return usage();
        try {
            std::cout << drs::solve_case(case_path) << "\n";
        } catch (const drs::Error& error) {
            std::cerr << "drsgen: " << error.what() << "\n";
            return 1;
        }
        return 0;
    }
    if (template_path.empty() || cell_folder.empty() || gds_path.empty() || lef_path.empty())
        return usage();
    while (cell_folder.size() > 1 && cell_folder.back() == '/')
        cell_folder.pop_back();
    const std::string name = cell_folder.substr(cell_folder.find_last_of('/') + 1);

    // a failed run leaves no output, old or partial
    std::remove(gds_path.c_str());
    std::remove(lef_path.c_str());
    try {
        const drs::Template tmpl = drs::load_template(template_path);
        const drs::Netlist netlist = drs::load_netlist(cell_folder + "/" + name + ".spice", name);
        const drs::CellFile file = drs::load_cell_file(cell_folder + "/" + name + ".toml");
        const drs::CellViews views = generate(tmpl, netlist, file);

        drs::Library library;
        library.name = name;
        library.cells.push_back(views.layout);
        drs::write_gds(library, gds_path);
        try {
            drs::write_lef(views.abstract, lef_path);
        } catch (...) {
            std::remove(gds_path.c_str());
            throw;
        }
    } catch (const drs::Error& error) {
        std::cerr << "drsgen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
