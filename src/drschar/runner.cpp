#include "drschar/runner.hpp"

#include "gds/layout.hpp"

#include <atomic>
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

void run_one(const CharConfig& config, const Job& job, const RunSettings& settings, const std::string& folder, Outcome& outcome)
{
    namespace fs = std::filesystem;
    try {
        auto extracted = subckt_ports(job.netlist, job.cell->name);
        auto drawn = subckt_ports(job.schematic, job.cell->name);
        if (extracted != drawn)
            throw Error("the ports of " + job.netlist + " (" + join_names(extracted) + ") differ from those of " + job.schematic +
                        " (" + join_names(drawn) + ")");
        for (std::size_t slew = 0; slew < config.slews.size(); ++slew)
            for (std::size_t load = 0; load < config.loads.size(); ++load)
                fs::remove(folder + "/" + data_file(job, slew, load));
        fs::remove(folder + "/" + job.name + ".log");
        {
            std::ofstream deck(folder + "/" + job.name + ".sp");
            deck << write_deck(config, job, settings.pdk_root);
            if (!deck)
                throw Error(folder + ": can't write the deck");
        }
        std::string command = "cd " + quote(folder) + " && OMP_NUM_THREADS=1 " + quote(settings.ngspice) + " -b " +
                              quote(job.name + ".sp") + " > " + quote(job.name + ".log") + " 2>&1";
        int status = std::system(command.c_str());
        if (status != 0) {
            std::string reason = WIFEXITED(status) ? "exit code " + std::to_string(WEXITSTATUS(status)) : "status " + std::to_string(status);
            std::ifstream log(folder + "/" + job.name + ".log");
            std::string line, first_error;
            while (first_error.empty() && std::getline(log, line))
                if (line.rfind("Error", 0) == 0 || line.rfind("error", 0) == 0)
                    first_error = ": " + line;
            throw Error(folder + "/" + job.name + ".log: ngspice ended with " + reason + first_error);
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
