#include "drschar/measure.hpp"
#include "drschar/tables.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <unistd.h>

namespace {

using namespace drs;

int failures = 0;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        std::cerr << "FAIL " << what << "\n";
        ++failures;
    }
}

bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

CharConfig small_grid()
{
    CharConfig config;
    config.slews = {0.02, 0.2};
    config.loads = {0.001, 0.01};
    config.first_edge = 0.5;
    config.settle = 4;
    config.setup_slew = 0.02;
    return config;
}

Job pin_job(const CellSpec& cell, const Corner& corner, const std::string& pin)
{
    Job job;
    job.cell = &cell;
    job.corner = &corner;
    job.plan = plan_pin(cell, pin);
    job.held = held_states(cell);
    return job;
}

// every sample 100 ps and 50 ps, with the energy rising with the event's index
JobResult uniform(const Job& job, const CharConfig& config)
{
    JobResult result;
    result.leakage.assign(job.held.size(), 1e-10);
    result.samples.resize(config.slews.size());
    for (std::size_t slew = 0; slew < config.slews.size(); ++slew)
        for (std::size_t load = 0; load < config.loads.size(); ++load) {
            std::vector<EventSample> samples(job.plan.events.size());
            for (std::size_t i = 0; i < job.plan.events.size(); ++i) {
                samples[i].measured = load == 0 || !job.plan.events[i].quiet();
                for (const auto& name : job.plan.events[i].rises)
                    samples[i].outputs[name] = {100e-12, 50e-12};
                for (const auto& name : job.plan.events[i].falls)
                    samples[i].outputs[name] = {100e-12, 50e-12};
                samples[i].energy = 1e-15 * static_cast<double>(i + 1);
                samples[i].charge = 4e-15;
            }
            result.samples[slew].push_back(samples);
        }
    return result;
}

std::vector<std::size_t> ko_dropping(const Job& job)
{
    std::vector<std::size_t> dropping;
    for (std::size_t i = 0; i < job.plan.events.size(); ++i)
        for (const auto& name : job.plan.events[i].falls)
            if (name == "KO" && job.plan.events[i].rising)
                dropping.push_back(i);
    check(dropping.size() == 2, "KI rising drops KO from two side states");
    return dropping;
}

// uniform samples, except the two KI edges that drop KO, which get the given delays
JobResult synthetic(const Job& job, const CharConfig& config, double first, double second)
{
    JobResult result = uniform(job, config);
    std::vector<std::size_t> dropping = ko_dropping(job);
    if (dropping.size() != 2)
        return result;
    for (auto& row : result.samples)
        for (auto& samples : row) {
            samples[dropping[0]].outputs["KO"] = {first, first / 10};
            samples[dropping[1]].outputs["KO"] = {second, second / 10};
        }
    return result;
}

const liberty::Timing* find_timing(const liberty::Cell& cell, const std::string& output, const std::string& related)
{
    for (const auto& pin : cell.pins)
        if (pin.name == output)
            for (const auto& timing : pin.timings)
                if (timing.related_pin == related)
                    return &timing;
    return nullptr;
}

const liberty::Pin* find_pin(const liberty::Cell& cell, const std::string& name)
{
    for (const auto& pin : cell.pins)
        if (pin.name == name)
            return &pin;
    return nullptr;
}

const liberty::Power* find_power(const liberty::Pin& pin, const std::string& related)
{
    for (const auto& power : pin.powers)
        if (power.related_pin == related)
            return &power;
    return nullptr;
}

bool every_value(const std::optional<liberty::Table>& table, double expected)
{
    if (!table || table->values.empty())
        return false;
    for (const auto& row : table->values)
        for (double value : row)
            if (!near(value, expected, 1e-9))
                return false;
    return true;
}

void slowest_side_state()
{
    check(slowest({{1e-10, 0}, {3e-10, 0}, {2e-10, 0}}) == 1, "slowest of three");
    check(slowest({{3e-10, 0}, {1e-10, 0}}) == 0, "slowest first");
    check(slowest({{1e-10, 0}, {3e-10, 0}}) == 1, "slowest second");
    bool threw = false;
    try {
        slowest({});
    } catch (const std::exception&) {
        threw = true;
    }
    check(threw, "no candidate fails");

    CellSpec cell = read_cellspec("cells/drs_nclbit_1/drs_nclbit_1.char.toml");
    CharConfig config = small_grid();
    Corner corner{"tt", "tt", 1.2, 25, "typ", "typ"};
    Job job = pin_job(cell, corner, "KI");

    for (auto [first, second] : {std::pair{300e-12, 200e-12}, std::pair{200e-12, 300e-12}}) {
        JobResult result = synthetic(job, config, first, second);
        std::vector<PinResult> pins{{&job, &result}};
        liberty::Cell built = build_cell(cell, 10, config, pins);
        const liberty::Timing* timing = find_timing(built, "KO", "KI");
        check(timing && timing->cell_fall, "KO has a fall arc from KI");
        if (!timing || !timing->cell_fall)
            continue;
        check(timing->sense == "negative_unate", "KI to KO is negative unate");
        check(every_value(timing->cell_fall, 0.3), "the slower side state's delay, in both orders");
        check(every_value(timing->fall_transition, 0.03), "the transition of the same side state");
    }

    auto arcs = timing_arcs(cell);
    check(arcs.size() == 7, "drs_nclbit_1 has seven arcs");
}

// a synthetic trace: every output edge is a straight ramp whose 50% point lies 120 ps after the input's
void measure_synthetic()
{
    CellSpec cell = read_cellspec("cells/drs_th22_1/drs_th22_1.char.toml");
    CharConfig config = small_grid();
    Corner corner{"tt", "tt", 1.2, 25, "typ", "typ"};
    Job job = pin_job(cell, corner, "A");
    const double vdd = 1.2, delay = 120e-12, out_slew = 60e-12, current = 50e-6, pulse = 1e-9, load = 0.01;
    Timing times = timing(config, job, 0.2, 0);

    Trace trace;
    trace.names = data_columns(job);
    trace.columns.resize(trace.names.size());
    auto level = [&](const std::function<bool(const State&)>& high, double moment, double center, double full) {
        State before = start_state(cell);
        double value = high(before) ? vdd : 0;
        for (std::size_t step = 0; step < job.plan.steps.size(); ++step) {
            double at = times.starts[step] + center;
            double target = high(job.plan.steps[step].after) ? vdd : 0;
            if (moment >= at + full / 2)
                value = target;
            else if (moment > at - full / 2 && target != value)
                value += (target - value) * (moment - (at - full / 2)) / full;
        }
        return value;
    };
    for (double moment = 0; moment <= times.stop; moment += 1e-12) {
        trace.time.push_back(moment);
        std::size_t column = 0;
        for (std::size_t pin = 0; pin < cell.inputs.size(); ++pin)
            trace.columns[column++].push_back(level([&](const State& s) { return s.inputs[pin]; }, moment, times.ramp / 2, times.ramp));
        trace.columns[column++].push_back(
            level([&](const State& s) { return cell.output("Y", s.inputs, s.nodes); }, moment, times.ramp / 2 + delay, out_slew / 0.6));
        trace.columns[column++].push_back(
            level([&](const State& s) { return cell.level("Z", s.inputs, s.nodes); }, moment, times.ramp / 2 + delay / 2, out_slew / 0.6));
        double supply = 0, input = 0;
        for (std::size_t step = 0; step < job.plan.steps.size(); ++step) {
            double since = moment - times.starts[step];
            if (since >= 0 && since < pulse)
                supply = -current;
            if (since >= 0 && since < times.ramp && job.plan.steps[step].pin == 0)
                input = job.plan.steps[step].rising ? -4e-6 : 4e-6;
        }
        trace.columns[column++].push_back(supply);
        trace.columns[column++].push_back(input);
        trace.columns[column++].push_back(0);
    }

    std::vector<double> leakage(job.held.size(), 2e-10);
    auto samples = measure(job, trace, times, load, leakage);
    for (std::size_t i = 0; i < job.plan.events.size(); ++i) {
        const Event& event = job.plan.events[i];
        for (const auto& [name, sample] : samples[i].outputs) {
            check(near(sample.delay, delay, 2e-12), "delay of the synthetic trace");
            check(near(sample.transition, out_slew, 2e-12), "transition of the synthetic trace");
        }
        double slot = times.ramp + config.settle * 1e-9;
        double expected = vdd * current * pulse - 2e-10 * slot - (event.rises.empty() ? 0 : load * 1e-12 * vdd * vdd);
        check(near(samples[i].energy, expected, 1e-3 * std::fabs(expected)), "energy of the synthetic trace");
        check(near(samples[i].charge, 4e-6 * times.ramp, 0.01 * 4e-6 * times.ramp), "input charge of the synthetic trace");
    }

    // each edge must leave Y within 1% of its rail, 12 mV at 1.2 V, on either side
    const std::size_t y = trace.column("v(y)");
    for (double offset : {0.011, -0.011, 0.013, -0.013}) {
        Trace shifted = trace;
        for (double& value : shifted.columns[y])
            value += offset;
        std::string message;
        try {
            measure(job, shifted, times, load, leakage);
        } catch (const std::exception& error) {
            message = error.what();
        }
        std::string what = "Y " + std::to_string(offset) + " V off its rail";
        if (std::fabs(offset) < 0.012)
            check(message.empty(), what + " settles: " + message);
        else
            check(message.find("Y is at") != std::string::npos, what + " does not settle: " + message);
    }
}

// leakage, pin capacitance and the energy of edges that switch no output, against hand values
void input_figures()
{
    CellSpec cell = read_cellspec("cells/drs_th22_1/drs_th22_1.char.toml");
    CharConfig config = small_grid();
    Corner corner{"tt", "tt", 1.2, 25, "typ", "typ"};
    Job job = pin_job(cell, corner, "A");
    check(job.held.size() == 6, "drs_th22_1 has six held states");

    // unequal leakage, whose mean is 1800 pW / 6 = 300 pW
    JobResult result = uniform(job, config);
    result.leakage = {100e-12, 200e-12, 600e-12, 300e-12, 400e-12, 200e-12};

    // 4.8 fC on a rising edge of A and 2.4 fC on a falling one are 4 fF and 2 fF at 1.2 V
    for (auto& row : result.samples)
        for (auto& samples : row)
            for (std::size_t i = 0; i < samples.size(); ++i)
                samples[i].charge = job.plan.events[i].rising ? 4.8e-15 : 2.4e-15;

    std::vector<std::size_t> quiet_rising, quiet_falling;
    for (std::size_t i = 0; i < job.plan.events.size(); ++i)
        if (job.plan.events[i].quiet())
            (job.plan.events[i].rising ? quiet_rising : quiet_falling).push_back(i);
    check(quiet_rising.size() == 2 && quiet_falling.size() == 2, "A has two quiet edges each way");
    if (quiet_rising.size() != 2 || quiet_falling.size() != 2)
        return;

    // the larger quiet energy in the first and then the second side state
    for (bool swapped : {false, true}) {
        for (auto& row : result.samples)
            for (auto& samples : row) {
                samples[quiet_rising[0]].energy = swapped ? 5e-15 : 3e-15;
                samples[quiet_rising[1]].energy = swapped ? 3e-15 : 5e-15;
                samples[quiet_falling[0]].energy = swapped ? 7e-15 : 2e-15;
                samples[quiet_falling[1]].energy = swapped ? 2e-15 : 7e-15;
            }
        std::vector<PinResult> pins{{&job, &result}};
        liberty::Cell built = build_cell(cell, 10, config, pins);
        std::string order = swapped ? " (larger first)" : " (larger second)";

        check(near(built.leakage, 300, 1e-9), "cell leakage is the mean of the held states");
        check(built.leakages.size() == 6 && near(built.leakages[2].value, 600, 1e-9), "leakage of each held state");

        const liberty::Pin* pin = find_pin(built, "A");
        check(pin != nullptr, "pin A is written");
        if (!pin)
            continue;
        check(pin->rise_capacitance && near(*pin->rise_capacitance, 0.004, 1e-12), "rise capacitance of A is 4 fF");
        check(pin->fall_capacitance && near(*pin->fall_capacitance, 0.002, 1e-12), "fall capacitance of A is 2 fF");
        check(pin->capacitance && near(*pin->capacitance, 0.003, 1e-12), "capacitance of A is the mean, 3 fF");

        const liberty::Power* passive = find_power(*pin, "");
        check(passive != nullptr, "A has the energy of its quiet edges");
        if (!passive)
            continue;
        check(every_value(passive->rise, 0.005), "rising quiet energy is the larger, 5 fJ" + order);
        check(every_value(passive->fall, 0.007), "falling quiet energy is the larger, 7 fJ" + order);
    }
}

// an arc's energy comes from the side state whose delay it takes
void chosen_energy()
{
    CellSpec cell = read_cellspec("cells/drs_nclbit_1/drs_nclbit_1.char.toml");

    // KO listed first owns the energy of every edge that switches it
    cell.outputs = {"KO", "Q0", "Q1"};
    CharConfig config = small_grid();
    Corner corner{"tt", "tt", 1.2, 25, "typ", "typ"};
    Job job = pin_job(cell, corner, "KI");
    std::vector<std::size_t> dropping = ko_dropping(job);
    if (dropping.size() != 2)
        return;

    for (auto [first, second] : {std::pair{300e-12, 200e-12}, std::pair{200e-12, 300e-12}}) {
        JobResult result = synthetic(job, config, first, second);
        for (auto& row : result.samples)
            for (auto& samples : row) {
                samples[dropping[0]].energy = 11e-15;
                samples[dropping[1]].energy = 13e-15;
            }
        std::vector<PinResult> pins{{&job, &result}};
        liberty::Cell built = build_cell(cell, 10, config, pins);
        const liberty::Pin* ko = find_pin(built, "KO");
        const liberty::Power* power = ko ? find_power(*ko, "KI") : nullptr;
        check(power && power->fall, "KO has fall energy from KI");
        if (!power || !power->fall)
            continue;
        double expected = first > second ? 0.011 : 0.013;
        check(every_value(power->fall, expected), "the fall energy of the slower side state, " + std::to_string(expected) + " pJ");
    }
}

// the heavier loads stop after the last edge that switches an output; set-up edges take their own ramp
void heavier_loads()
{
    CellSpec cell = read_cellspec("cells/drs_nclbit_1/drs_nclbit_1.char.toml");
    CharConfig config = small_grid();
    Corner corner{"tt", "tt", 1.2, 25, "typ", "typ"};
    for (const auto& pin : cell.inputs) {
        Job job = pin_job(cell, corner, pin);
        std::size_t last = 0;
        bool quiet_first = false;
        for (std::size_t step = 0; step < job.plan.steps.size(); ++step) {
            int event = job.plan.steps[step].event;
            if (event >= 0 && !job.plan.events[event].quiet())
                last = step + 1;
            if (event >= 0 && job.plan.events[event].quiet() && step < job.plan.switching_steps)
                quiet_first = true;
        }
        check(!quiet_first, pin + ": no quiet edge before the last switching one");
        check(last > 0 && job.plan.switching_steps == last, pin + ": the switching steps end at the last switching edge");
        check(simulated_steps(job, 0) == job.plan.steps.size() && simulated_steps(job, 1) == last, pin + ": steps simulated");

        Timing light = timing(config, job, 0.2, 0), heavy = timing(config, job, 0.2, 1);
        check(heavy.starts.size() == last && heavy.stop < light.stop, pin + ": the heavier loads stop early");
        for (std::size_t step = 0; step < light.starts.size(); ++step) {
            double ramp = job.plan.steps[step].event >= 0 ? 0.2e-9 / 0.6 : 0.02e-9 / 0.6;
            check(near(light.ends[step] - light.starts[step], ramp + 4e-9, 1e-15), pin + ": slot of step " + std::to_string(step));
            check(step == 0 || light.starts[step] == light.ends[step - 1], pin + ": slots follow each other");
            check(step >= heavy.starts.size() || heavy.starts[step] == light.starts[step], pin + ": the same slots at every load");
        }
    }

    // a table that reads an edge that was not simulated fails
    Job job = pin_job(cell, corner, "KI");
    JobResult result = synthetic(job, config, 300e-12, 200e-12);
    for (std::size_t i = 0; i < job.plan.events.size(); ++i)
        if (!job.plan.events[i].quiet())
            result.samples[1][1][i].measured = false;
    bool threw = false;
    try {
        std::vector<PinResult> pins{{&job, &result}};
        build_cell(cell, 10, config, pins);
    } catch (const std::exception&) {
        threw = true;
    }
    check(threw, "an edge left out of a grid point fails the tables");
}

// results on stdout, notes and errors on stderr
void log_reading()
{
    namespace fs = std::filesystem;
    CellSpec cell = read_cellspec("cells/drs_th22_1/drs_th22_1.char.toml");
    Corner corner{"tt", "tt", 1.2, 25, "typ", "typ"};
    Job job = pin_job(cell, corner, "A");
    const fs::path folder = fs::temp_directory_path() / ("drschar_tables_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    auto write = [&](const std::string& name, const std::string& text) {
        std::ofstream(folder / name) << text;
        return (folder / name).string();
    };
    std::size_t high = 0;
    while (high < job.held.size() && !job.held[high].nodes[0])
        ++high;
    check(high < job.held.size(), "drs_th22_1 holds a 1");
    auto lines = [&](double y, double z) {
        std::string text;
        for (std::size_t i = 0; i < job.held.size(); ++i) {
            bool stored = job.held[i].nodes[0];
            std::string y_level = i == high ? std::to_string(y) : stored ? "1.2" : "0";
            std::string z_level = i == high ? std::to_string(z) : stored ? "0" : "1.2";
            text += "drschar leakage " + std::to_string(i) + " 1e-10\n";
            text += "drschar level " + std::to_string(i) + " Y " + y_level + "\n";
            text += "drschar level " + std::to_string(i) + " Z " + z_level + "\n";
        }
        return text + "drschar done\n";
    };
    const std::string note = "Note: vki: dc value used for op instead of transient time=0 value.\n";
    const std::string notes = write("notes.err", note + note);

    LogReading reading = read_log(job, write("clean.log", lines(1.2, 0)), notes);
    check(reading.leakage.size() == job.held.size() && reading.wrong_level.empty(), "a clean log with notes on stderr");

    reading = read_log(job, write("off.log", lines(1.2, 0.6)), notes);
    check(reading.wrong_level.find(": Z is at 0.600000 V in the held state") != std::string::npos, "a net off its rail: " + reading.wrong_level);

    // a note inside a result line, as one stream for both would hold it
    std::string joined = lines(1.2, 0);
    joined.replace(joined.find(" Y "), 3, " Y" + note.substr(0, note.size() - 1) + "\n ");
    auto fails = [&](const std::string& log, const std::string& errors, const std::string& what, const std::string& expected) {
        std::string message;
        try {
            read_log(job, log, errors);
        } catch (const std::exception& error) {
            message = error.what();
        }
        check(message.find(expected) != std::string::npos, what + ": " + message);
    };
    fails(write("joined.log", joined), notes, "a split result line", "joined.log:2: can't read 'drschar level 0 YNote:");
    fails(write("clean2.log", lines(1.2, 0)), write("error.err", note + "Error: unknown subckt\n"), "an error on stderr", "error.err:2: ngspice: Error");
    fails(write("cut.log", "drschar leakage 0 1e-10\n"), write("last.err", note + "doAnalyses: TRAN: Timestep too small\n"), "a log cut short",
          "last.err:2: doAnalyses");
    fails(write("clean3.log", lines(1.2, 0)), (folder / "missing.err").string(), "no stderr file", "wrote no stderr file");

    // every result present but the end marker
    std::string unfinished = lines(1.2, 0);
    unfinished.erase(unfinished.find("drschar done\n"));
    fails(write("unfinished.log", unfinished), notes, "a log without its end marker", "stopped before the end of the deck");

    // a held level may lie 10% of the supply off its rail, 0.12 V at 1.2 V
    reading = read_log(job, write("y_near.log", lines(1.2 - 0.11, 0)), notes);
    check(reading.wrong_level.empty(), "Y 0.11 V under its rail is held: " + reading.wrong_level);
    reading = read_log(job, write("y_off.log", lines(1.2 - 0.13, 0)), notes);
    check(reading.wrong_level.find(": Y is at 1.07") != std::string::npos, "Y 0.13 V under its rail is off: " + reading.wrong_level);
    reading = read_log(job, write("z_near.log", lines(1.2, 0.11)), notes);
    check(reading.wrong_level.empty(), "Z 0.11 V over its rail is held: " + reading.wrong_level);
    reading = read_log(job, write("z_off.log", lines(1.2, 0.13)), notes);
    check(reading.wrong_level.find(": Z is at 0.13") != std::string::npos, "Z 0.13 V over its rail is off: " + reading.wrong_level);
    fs::remove_all(folder);
}

// the nets of the schematic, not its models
void netlist_nets()
{
    auto nets = subckt_nets("cells/drs_nclbit_1/drs_nclbit_1.spice", "drs_nclbit_1");
    for (const char* net : {"z0", "z1", "n1_0", "x1", "ko", "vdd"})
        check(std::count(nets.begin(), nets.end(), net) == 1, std::string("net ") + net);
    for (const char* other : {"sg13_lv_nmos", "sg13_lv_pmos", "mn1_0", "w=0.50u"})
        check(std::count(nets.begin(), nets.end(), other) == 0, std::string("not a net: ") + other);
}

}  // namespace

int main()
{
    try {
        slowest_side_state();
        measure_synthetic();
        input_figures();
        chosen_energy();
        heavier_loads();
        netlist_nets();
        log_reading();
    } catch (const std::exception& error) {
        std::cerr << "FAIL " << error.what() << "\n";
        return 1;
    }
    return failures ? 1 : 0;
}
