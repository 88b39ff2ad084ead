#include "drschar/measure.hpp"

#include "gds/layout.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace drs {

namespace {

double parse_number(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw Error(where + ": can't read '" + text + "'");
    return value;
}

std::size_t state_index(const std::string& text, std::size_t count, const std::string& where)
{
    double value = parse_number(text, where);
    if (value < 0 || value >= static_cast<double>(count) || value != std::floor(value))
        throw Error(where + ": no held state " + text);
    return static_cast<std::size_t>(value);
}

// an output or a net of the cell file
bool known_level(const CellSpec& cell, const std::string& name)
{
    if (cell.functions.count(name))
        return true;
    for (const auto& net : cell.nets)
        if (net.name == name)
            return true;
    return false;
}

}  // namespace

bool ngspice_error(const std::string& line)
{
    return line.rfind("Error", 0) == 0 || line.rfind("error", 0) == 0 || line.find("Simulation interrupted") != std::string::npos;
}

LogReading read_log(const Job& job, const std::string& log_path, const std::string& error_path)
{
    // ngspice's notes and warnings go to stderr, where only its errors count
    std::ifstream errors(error_path);
    if (!errors)
        throw Error(error_path + ": ngspice wrote no stderr file");
    std::string line, last_stderr;
    for (std::size_t number = 1; std::getline(errors, line); ++number) {
        if (ngspice_error(line))
            throw Error(error_path + ":" + std::to_string(number) + ": ngspice: " + line);
        if (line.find_first_not_of(" \t\r") != std::string::npos)
            last_stderr = "; " + error_path + ":" + std::to_string(number) + ": " + line;
    }

    std::ifstream file(log_path);
    if (!file)
        throw Error(log_path + ": ngspice wrote no log");
    const CellSpec& cell = *job.cell;
    const double vdd = job.corner->vdd;
    LogReading reading;
    std::vector<bool> seen(job.held.size(), false);
    bool done = false;
    for (std::size_t number = 1; std::getline(file, line); ++number) {
        std::string where = log_path + ":" + std::to_string(number);
        if (ngspice_error(line))
            throw Error(where + ": ngspice: " + line);
        if (line.rfind("drschar", 0) != 0)
            continue;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.size() == 2 && fields[1] == "done") {
            done = true;
        } else if (fields.size() == 4 && fields[1] == "leakage") {
            std::size_t index = state_index(fields[2], job.held.size(), where);
            reading.leakage.resize(job.held.size());
            reading.leakage[index] = parse_number(fields[3], where);
            seen[index] = true;
        } else if (fields.size() == 5 && fields[1] == "level" && known_level(cell, fields[3])) {
            std::size_t index = state_index(fields[2], job.held.size(), where);
            const State& state = job.held[index];
            bool expected = cell.level(fields[3], state.inputs, state.nodes);
            double level = parse_number(fields[4], where);
            if (std::fabs(level - (expected ? vdd : 0.0)) > 0.1 * vdd && reading.wrong_level.empty())
                reading.wrong_level = where + ": " + fields[3] + " is at " + fields[4] + " V in the held state " + describe(cell, state);
        } else {
            throw Error(where + ": can't read '" + line + "'");
        }
    }
    if (!done)
        throw Error(log_path + ": ngspice stopped before the end of the deck" + last_stderr);
    for (std::size_t index = 0; index < seen.size(); ++index)
        if (!seen[index])
            throw Error(log_path + ": no leakage for the held state " + describe(cell, job.held[index]));
    return reading;
}

std::vector<EventSample> measure(const Job& job, const Trace& trace, const Timing& times, double load_pf,
                                 const std::vector<double>& leakage)
{
    const CellSpec& cell = *job.cell;
    const double vdd = job.corner->vdd;
    const std::size_t supply = trace.column("i(v" + lower(cell.power) + ")");
    std::vector<EventSample> samples(job.plan.events.size());

    auto measure_edge = [&](std::size_t index, double start, double end) {
        const Event& event = job.plan.events[index];
        EventSample& sample = samples[index];
        const double input_mid = start + 0.5 * times.ramp;
        auto timed = [&](const std::string& output, bool rising) {
            std::size_t column = trace.column("v(" + lower(output) + ")");
            OutputSample result;
            result.delay = trace.crossing(column, 0.5 * vdd, rising, start, end) - input_mid;
            double low = trace.crossing(column, 0.2 * vdd, rising, start, end);
            double high = trace.crossing(column, 0.8 * vdd, rising, start, end);
            result.transition = rising ? high - low : low - high;
            sample.outputs[output] = result;
        };
        for (const auto& output : event.rises)
            timed(output, true);
        for (const auto& output : event.falls)
            timed(output, false);

        std::size_t held = 0;
        while (held < job.held.size() && !(job.held[held] == event.before))
            ++held;
        double idle = held < leakage.size() ? leakage[held] : 0.0;
        sample.measured = true;
        sample.energy = -vdd * trace.integral(supply, start, end) - idle * (end - start) -
                        static_cast<double>(event.rises.size()) * load_pf * 1e-12 * vdd * vdd;
        double charge = -trace.integral(trace.column("i(v" + lower(cell.inputs[event.pin]) + ")"), start, end);
        sample.charge = event.rising ? charge : -charge;
    };

    for (std::size_t step = 0; step < times.starts.size(); ++step) {
        const Step& edge = job.plan.steps[step];
        const double start = times.starts[step];
        const double end = times.ends[step];
        if (edge.event >= 0)
            measure_edge(static_cast<std::size_t>(edge.event), start, end);

        // every output and net must then sit within 1% of its rail, which shows at each grid point that the slot was long enough
        std::vector<std::pair<std::string, std::string>> watched;
        for (const auto& output : cell.outputs)
            watched.emplace_back(output, "v(" + lower(output) + ")");
        for (const auto& net : cell.nets)
            watched.emplace_back(net.name, "v(" + net_node(net.name) + ")");
        for (const auto& [output, column] : watched) {
            bool expected = cell.level(output, edge.after.inputs, edge.after.nodes);
            double level = trace.at(trace.column(column), end);
            if (std::fabs(level - (expected ? vdd : 0.0)) > 0.01 * vdd) {
                std::ostringstream text;
                text << output << " is at " << level << " V, not " << (expected ? vdd : 0.0) << " V, at the end of edge " << step
                     << " (" << cell.inputs[edge.pin] << (edge.rising ? " rising" : " falling") << " to "
                     << describe(cell, edge.after) << ")";
                throw Error(text.str());
            }
        }
    }
    return samples;
}

JobResult read_results(const CharConfig& config, const Job& job, const std::string& folder)
{
    LogReading reading = read_log(job, folder + "/" + job.name + ".log", folder + "/" + job.name + ".err");
    JobResult result;
    result.leakage = reading.leakage;
    result.samples.resize(config.slews.size());
    for (std::size_t slew = 0; slew < config.slews.size(); ++slew)
        for (std::size_t load = 0; load < config.loads.size(); ++load) {
            Trace trace = read_trace(folder + "/" + data_file(job, slew, load), data_columns(job));
            Timing times = timing(config, job, config.slews[slew], load);
            try {
                result.samples[slew].push_back(measure(job, trace, times, config.loads[load], reading.leakage));
            } catch (const std::exception& error) {
                std::ostringstream text;
                text << trace.path << ": at slew " << config.slews[slew] << " ns and load " << config.loads[load] << " pF: " << error.what();
                throw Error(text.str());
            }
        }

    // the transients explain a stuck output better, so the held levels are judged last
    if (!reading.wrong_level.empty())
        throw Error(reading.wrong_level);
    return result;
}

}  // namespace drs
