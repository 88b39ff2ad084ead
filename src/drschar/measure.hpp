#pragma once

#include "drschar/deck.hpp"
#include "drschar/waveform.hpp"

#include <map>
#include <string>
#include <vector>

namespace drs {

struct OutputSample {
    double delay = 0;       // s, 50% to 50%
    double transition = 0;  // s, 20% to 80%
};

struct EventSample {
    bool measured = false;  // the heavier loads leave out the edges that switch no output
    std::map<std::string, OutputSample> outputs;
    double energy = 0;  // J from the power supply, less leakage and the charge of rising loads
    double charge = 0;  // C that the related pin's source moves
};

struct JobResult {
    std::vector<std::vector<std::vector<EventSample>>> samples;  // [slew][load][event]
    std::vector<double> leakage;                                 // W, one per held state
};

struct LogReading {
    std::vector<double> leakage;
    std::string wrong_level;  // the first held state with an output or net off its rail
};

// an error line of ngspice's stdout or stderr
bool ngspice_error(const std::string& line);

// the results on stdout; the notes on stderr are passed over, its errors are not
LogReading read_log(const Job& job, const std::string& log_path, const std::string& error_path);
std::vector<EventSample> measure(const Job& job, const Trace& trace, const Timing& times, double load_pf,
                                 const std::vector<double>& leakage);
JobResult read_results(const CharConfig& config, const Job& job, const std::string& folder);

}  // namespace drs
