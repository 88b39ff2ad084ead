#pragma once

#include "drschar/measure.hpp"

#include <string>
#include <vector>

namespace drs {

struct Outcome {
    std::string error;
    JobResult result;
};

struct RunSettings {
    std::string work;
    std::size_t workers = 1;
    std::string ngspice = "ngspice";
    std::string pdk_root;
};

// one run folder a worker; each job is one ngspice process on one thread
std::vector<Outcome> run_jobs(const CharConfig& config, const std::vector<Job>& jobs, const RunSettings& settings);

}  // namespace drs
