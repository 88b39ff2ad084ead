#include "drschar/compare.hpp"
#include "drschar/config.hpp"
#include "drschar/runner.hpp"
#include "drschar/specify.hpp"
#include "drschar/tables.hpp"
#include "gds/layout.hpp"
#include "liberty/liberty_writer.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <thread>

namespace {

using namespace drs;

const char* usage =
    "usage: drschar --config FILE --out DIR --work DIR [--jobs N] [--ngspice PROGRAM] [--dry-run]\n"
    "       drschar specify --lib FILE --slew NS --load PF CELLDIR...\n"
    "       drschar compare --drs-tt FILE --drs-ss FILE [--kit-tt FILE] [--kit-ss FILE] [--slew NS] [--load PF] [--csv]\n";

struct Options {
    std::string config, out, work, ngspice = "ngspice";
    std::size_t jobs = 0;
    bool dry_run = false;
};

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw Error(arg + " needs a value\n" + usage);
            return argv[++i];
        };
        if (arg == "--config")
            options.config = value();
        else if (arg == "--out")
            options.out = value();
        else if (arg == "--work")
            options.work = value();
        else if (arg == "--ngspice")
            options.ngspice = value();
        else if (arg == "--jobs") {
            std::string text = value();
            char* end = nullptr;
            long count = std::strtol(text.c_str(), &end, 10);
            if (*end != '\0' || count < 1)
                throw Error("--jobs must be a whole number above zero");
            options.jobs = static_cast<std::size_t>(count);
        } else if (arg == "--dry-run")
            options.dry_run = true;
        else
            throw Error("unknown argument '" + arg + "'\n" + usage);
    }
    if (options.config.empty() || (!options.dry_run && (options.out.empty() || options.work.empty())))
        throw Error(std::string("missing arguments\n") + usage);
    if (options.jobs == 0)
        options.jobs = std::max(1u, std::thread::hardware_concurrency());
    return options;
}

double lef_area(const std::string& path, const std::string& cell)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": can't read the LEF");
    std::string word, macro;
    while (file >> word) {
        if (word == "MACRO")
            file >> macro;
        else if (word == "SIZE" && macro == cell) {
            double width = 0, height = 0;
            std::string by;
            if (!(file >> width >> by >> height) || by != "BY")
                throw Error(path + ": can't read the SIZE of " + cell);
            return width * height;
        }
    }
    throw Error(path + ": no SIZE for MACRO " + cell);
}

int run(const Options& options)
{
    CharConfig config = read_config(options.config);
    const char* pdk = std::getenv("PDK_ROOT");
    std::string pdk_root = pdk ? pdk : "/opt/pdk";

    std::vector<CellSpec> cells;
    std::vector<double> areas;
    for (const auto& name : config.cells) {
        CellSpec cell = read_cellspec(config.for_cell(config.cell_file, name));
        if (cell.name != name)
            throw Error(cell.path + ": names the cell " + cell.name + ", not " + name);
        std::string schematic = config.for_cell(config.schematic, name);
        auto drawn = subckt_ports(schematic, name);
        auto ports = cell.ports();
        std::sort(ports.begin(), ports.end());
        std::sort(drawn.begin(), drawn.end());
        if (ports != drawn)
            throw Error(cell.path + ": the pins (" + join_names(ports) + ") differ from the ports of " + schematic + " (" + join_names(drawn) + ")");
        areas.push_back(options.dry_run ? 0.0 : lef_area(config.for_cell(config.lef, name), name));
        cells.push_back(cell);
    }

    std::vector<Job> jobs;
    std::size_t arcs = 0;
    for (const auto& cell : cells)
        arcs += timing_arcs(cell).size();
    for (const auto& corner : config.corners)
        for (const auto& cell : cells)
            for (const auto& pin : cell.inputs) {
                Job job;
                job.cell = &cell;
                job.corner = &corner;
                job.plan = plan_pin(cell, pin);
                job.held = held_states(cell);
                job.netlist = std::filesystem::absolute(config.for_cell(config.netlist, cell.name)).string();
                job.schematic = config.for_cell(config.schematic, cell.name);
                job.name = cell.name + "." + pin + "." + corner.name;
                jobs.push_back(job);
            }

    if (options.dry_run) {
        for (const auto& cell : cells)
            for (const auto& [pin, output] : timing_arcs(cell))
                std::cout << "arc " << cell.name << " " << pin << " -> " << output << "\n";
        for (const auto& job : jobs)
            std::cout << "process " << job.name << ": " << job.plan.events.size() << " edges measured, " << job.plan.steps.size()
                      << " edges in all, " << simulated_steps(job, 1) << " at the heavier loads, " << config.slews.size() * config.loads.size()
                      << " grid points, " << job.held.size() << " held states\n";
        std::cout << "processes " << jobs.size() << "\ncells " << cells.size() << "\narcs " << arcs << "\ncorners " << config.corners.size()
                  << "\n";
        return 0;
    }

    std::filesystem::create_directories(options.work);
    RunSettings settings{std::filesystem::absolute(options.work).string(), options.jobs, options.ngspice, pdk_root};
    auto outcomes = run_jobs(config, jobs, settings);
    bool failed = false;
    for (std::size_t i = 0; i < jobs.size(); ++i)
        if (!outcomes[i].error.empty()) {
            std::cerr << "drschar: " << jobs[i].label() << ": " << outcomes[i].error << "\n";
            failed = true;
        }
    if (failed) {
        std::cerr << "drschar: no Liberty written\n";
        return 1;
    }

    std::filesystem::create_directories(options.out);
    for (const auto& corner : config.corners) {
        liberty::Library library;
        library.name = config.library + "_" + corner.name;
        library.corner = corner.name;
        library.temperature = corner.temp;
        library.voltage = corner.vdd;
        std::ostringstream about;
        about << "corner " << corner.name << ": process " << corner.process << ", " << corner.vdd << " V, " << corner.temp << " C, res "
              << corner.res << ", cap " << corner.cap;
        library.comments = {library.name + ": written by drschar (make lib) from the netlists that signoff extract writes; do not edit",
                            about.str()};
        library.templates = templates(config);
        for (std::size_t c = 0; c < cells.size(); ++c) {
            std::vector<PinResult> pins;
            for (std::size_t i = 0; i < jobs.size(); ++i)
                if (jobs[i].cell == &cells[c] && jobs[i].corner == &corner)
                    pins.push_back({&jobs[i], &outcomes[i].result});
            library.cells.push_back(build_cell(cells[c], areas[c], config, pins));
        }
        std::string path = options.out + "/" + library.name + ".lib";
        {
            std::ofstream file(path + ".part");
            file << liberty::write(library);
            if (!file)
                throw Error(path + ": can't write");
        }
        std::filesystem::rename(path + ".part", path);
        std::cout << "drschar: wrote " << path << "\n";
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1 && std::string(argv[1]) == "specify")
        return run_specify(std::vector<std::string>(argv + 2, argv + argc));
    if (argc > 1 && std::string(argv[1]) == "compare")
        return run_compare(std::vector<std::string>(argv + 2, argv + argc));
    try {
        return run(parse(argc, argv));
    } catch (const std::exception& error) {
        std::cerr << "drschar: " << error.what() << "\n";
        return 1;
    }
}
