#include "drschar/runner.hpp"

#include "gds/layout.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sys/wait.h>
#include <thread>

namespace drs {

namespace {

std::string quote(const std::string& text)
{
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

// the first error line of the files, or else the last line of the first, for the message of a failed run
std::string first_error(const std::vector<std::string>& paths)
{
    std::string last;
    for (std::size_t index = 0; index < paths.size(); ++index) {
        std::ifstream file(paths[index]);
        std::string line;
        for (std::size_t number = 1; std::getline(file, line); ++number) {
            if (ngspice_error(line))
                return ": " + paths[index] + ":" + std::to_string(number) + ": " + line;
            if (index == 0 && line.find_first_not_of(" \t\r") != std::string::npos)
                last = ": " + paths[index] + ":" + std::to_string(number) + ": " + line;
        }
    }
    return last;
}

void run_one(const CharConfig& config, const Job& job, const RunSettings& settings, const std::string& folder, Outcome& outcome)
{
    namespace fs = std::filesystem;
    try {
        auto extracted = subckt_ports(job.netlist, job.cell->name);
        auto drawn = subckt_ports(job.schematic, job.cell->name);
        if (extracted != drawn)
            throw Error("the ports of " + job.netlist + " (" + join_names(extracted) + ") differ from those of " + job.schematic +
                        " (" + join_names(drawn) + ")");
        auto nets = subckt_nets(job.netlist, job.cell->name);
        for (const auto& net : job.cell->nets) {
            if (!std::binary_search(nets.begin(), nets.end(), lower(net.name)))
                throw Error(job.cell->path + ": the net " + net.name + " is not in " + job.netlist);
        }
        for (std::size_t slew = 0; slew < config.slews.size(); ++slew)
            for (std::size_t load = 0; load < config.loads.size(); ++load)
                fs::remove(folder + "/" + data_file(job, slew, load));
        const std::string log = folder + "/" + job.name + ".log";
        const std::string errors = folder + "/" + job.name + ".err";
        fs::remove(log);
        fs::remove(errors);
        {
            std::ofstream deck(folder + "/" + job.name + ".sp");
            deck << write_deck(config, job, settings.pdk_root);
            if (!deck)
                throw Error(folder + ": can't write the deck");
        }
        // stderr has its own file, since its notes would otherwise land inside the result lines
        std::string command = "cd " + quote(folder) + " && OMP_NUM_THREADS=1 " + quote(settings.ngspice) + " -b " +
                              quote(job.name + ".sp") + " > " + quote(job.name + ".log") + " 2> " + quote(job.name + ".err");
        int status = std::system(command.c_str());
        if (status != 0) {
            std::string reason = WIFEXITED(status) ? "exit code " + std::to_string(WEXITSTATUS(status)) : "status " + std::to_string(status);
            throw Error(log + ": ngspice ended with " + reason + first_error({errors, log}));
        }
        outcome.result = read_results(config, job, folder);
    } catch (const std::exception& error) {
        outcome.error = error.what();
    }
}

}  // namespace

std::vector<Outcome> run_jobs(const CharConfig& config, const std::vector<Job>& jobs, const RunSettings& settings)
{
    std::vector<Outcome> outcomes(jobs.size());
    std::atomic<std::size_t> next{0};
    std::size_t count = std::max<std::size_t>(1, std::min(settings.workers, jobs.size()));
    std::vector<std::thread> workers;
    for (std::size_t worker = 0; worker < count; ++worker) {
        std::string folder = settings.work + "/worker" + std::to_string(worker);
        std::filesystem::create_directories(folder);
        std::ofstream(folder + "/.spiceinit") << write_spiceinit(settings.pdk_root);
        workers.emplace_back([&, folder] {
            for (std::size_t index; (index = next++) < jobs.size();)
                run_one(config, jobs[index], settings, folder, outcomes[index]);
        });
    }
    for (auto& worker : workers)
        worker.join();
    return outcomes;
}

}  // namespace drs
