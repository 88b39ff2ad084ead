#include "drschar/tables.hpp"

#include "gds/layout.hpp"

#include <algorithm>

namespace drs {

namespace {

const char* delay_template = "delay_grid";
const char* energy_template = "energy_grid";
const char* passive_template = "energy_slew";


bool owns_energy(const CellSpec& cell, const Event& event, const std::string& output)
{
    for (const auto& name : cell.outputs)
        if (std::count(event.rises.begin(), event.rises.end(), name) || std::count(event.falls.begin(), event.falls.end(), name))
            return name == output;
    return false;
}

const EventSample& sample(const JobResult& result, std::size_t slew, std::size_t load, std::size_t event)
{
    const EventSample& found = result.samples.at(slew).at(load).at(event);
    if (!found.measured)
        throw Error("edge " + std::to_string(event) + " was not simulated at slew " + std::to_string(slew) + " and load " +
                    std::to_string(load));
    return found;
}

}  // namespace

std::size_t slowest(const std::vector<OutputSample>& candidates)
{
    if (candidates.empty())
        throw Error("no candidate to pick the slowest from");
    std::size_t best = 0;
    for (std::size_t i = 1; i < candidates.size(); ++i)
        if (candidates[i].delay > candidates[best].delay)
            best = i;
    return best;
}

std::vector<liberty::Template> templates(const CharConfig& config)
{
    return {
        {delay_template, false, {"input_net_transition", "total_output_net_capacitance"}, {config.slews, config.loads}},
        {energy_template, true, {"input_transition_time", "total_output_net_capacitance"}, {config.slews, config.loads}},
        {passive_template, true, {"input_transition_time"}, {config.slews}},
    };
}

std::vector<std::pair<std::string, std::string>> timing_arcs(const CellSpec& cell)
{
    std::vector<std::pair<std::string, std::string>> arcs;
    for (const auto& pin : cell.inputs) {
        PinPlan plan = plan_pin(cell, pin);
        for (const auto& output : cell.outputs)
            for (const auto& event : plan.events)
                if (std::count(event.rises.begin(), event.rises.end(), output) || std::count(event.falls.begin(), event.falls.end(), output)) {
                    arcs.emplace_back(pin, output);
                    break;
                }
    }
    return arcs;
}

liberty::Cell build_cell(const CellSpec& cell, double area, const CharConfig& config, const std::vector<PinResult>& pins)
{
    liberty::Cell out;
    out.name = cell.name;
    out.area = area;
    out.power_pin = cell.power;
    out.ground_pin = cell.ground;
    out.state_inputs = cell.inputs;
    out.state_nodes = cell.nodes;
    for (const auto& row : cell.table) {
        auto spaced = [](const std::string& columns) {
            std::string text;
            for (char c : columns)
                text += (text.empty() ? "" : " ") + std::string(1, c);
            return text;
        };
        out.state_rows.push_back(spaced(row.inputs) + " : " + spaced(row.present) + " : " + spaced(row.next));
    }

    const std::size_t slews = config.slews.size(), loads = config.loads.size();
    const double vdd = pins.front().job->corner->vdd;

    // leakage of every held state, from the first pin's run
    const Job& first = *pins.front().job;
    double total = 0;
    for (std::size_t i = 0; i < first.held.size(); ++i) {
        double value = pins.front().result->leakage.at(i) * 1e12;
        out.leakages.push_back({condition(cell, first.held[i]), value});
        total += value;
    }
    out.leakage = total / static_cast<double>(first.held.size());

    std::vector<liberty::Pin> outputs;
    for (const auto& name : cell.outputs) {
        liberty::Pin pin;
        pin.name = name;
        pin.direction = "output";
        const std::string& function = cell.functions.at(name).text();
        (cell.nodes.empty() ? pin.function : pin.state_function) = function;
        outputs.push_back(pin);
    }

    for (const auto& entry : pins) {
        const Job& job = *entry.job;
        const JobResult& result = *entry.result;
        const auto& events = job.plan.events;
        liberty::Pin input;
        input.name = job.plan.pin;
        input.direction = "input";

        // charge over swing, at the lightest load, every slew and side state
        double rise_sum = 0, fall_sum = 0;
        int rise_count = 0, fall_count = 0;
        for (std::size_t slew = 0; slew < slews; ++slew)
            for (std::size_t index = 0; index < events.size(); ++index) {
                double farads = sample(result, slew, 0, index).charge / vdd;
                (events[index].rising ? rise_sum : fall_sum) += farads;
                ++(events[index].rising ? rise_count : fall_count);
            }
        if (rise_count == 0 || fall_count == 0)
            throw Error(cell.name + ": pin " + input.name + " has no rising or no falling edge to measure");
        input.rise_capacitance = rise_sum / rise_count * 1e12;
        input.fall_capacitance = fall_sum / fall_count * 1e12;
        input.capacitance = 0.5 * (*input.rise_capacitance + *input.fall_capacitance);

        // energy of edges that switch no output, the largest side state at each slew
        liberty::Power passive;
        for (bool rising : {true, false}) {
            liberty::Table table{passive_template, {}};
            bool any = false;
            std::vector<double> row;
            for (std::size_t slew = 0; slew < slews; ++slew) {
                double most = 0;
                bool found = false;
                for (std::size_t index = 0; index < events.size(); ++index)
                    if (events[index].quiet() && events[index].rising == rising) {
                        double energy = sample(result, slew, 0, index).energy * 1e12;
                        most = found ? std::max(most, energy) : energy;
                        found = true;
                    }
                any = any || found;
                row.push_back(most);
            }
            table.values.push_back(row);
            if (any)
                (rising ? passive.rise : passive.fall) = table;
        }
        if (passive.rise || passive.fall)
            input.powers.push_back(passive);

        for (auto& output : outputs) {
            liberty::Timing timing;
            timing.related_pin = input.name;
            liberty::Power power;
            power.related_pin = input.name;
            bool positive = false, negative = false;

            for (bool rising : {true, false}) {
                std::vector<std::size_t> candidates;
                for (std::size_t index = 0; index < events.size(); ++index) {
                    const auto& moved = rising ? events[index].rises : events[index].falls;
                    if (!std::count(moved.begin(), moved.end(), output.name))
                        continue;
                    candidates.push_back(index);
                    (events[index].rising == rising ? positive : negative) = true;
                }
                if (candidates.empty())
                    continue;
                liberty::Table delay{delay_template, {}}, transition{delay_template, {}}, energy{energy_template, {}};
                bool owned = true;
                for (std::size_t slew = 0; slew < slews; ++slew) {
                    std::vector<double> delays, transitions, energies;
                    for (std::size_t load = 0; load < loads; ++load) {
                        std::vector<OutputSample> samples;
                        for (std::size_t index : candidates)
                            samples.push_back(sample(result, slew, load, index).outputs.at(output.name));
                        std::size_t pick = slowest(samples);
                        std::size_t event = candidates[pick];
                        delays.push_back(samples[pick].delay * 1e9);
                        transitions.push_back(samples[pick].transition * 1e9);
                        energies.push_back(sample(result, slew, load, event).energy * 1e12);
                        owned = owned && owns_energy(cell, events[event], output.name);
                    }
                    delay.values.push_back(delays);
                    transition.values.push_back(transitions);
                    energy.values.push_back(energies);
                }
                (rising ? timing.cell_rise : timing.cell_fall) = delay;
                (rising ? timing.rise_transition : timing.fall_transition) = transition;
                if (owned)
                    (rising ? power.rise : power.fall) = energy;
            }
            if (!positive && !negative)
                continue;
            timing.sense = positive && negative ? "non_unate" : positive ? "positive_unate" : "negative_unate";
            output.timings.push_back(timing);
            if (power.rise || power.fall)
                output.powers.push_back(power);
        }
        out.pins.push_back(input);
    }
    out.pins.insert(out.pins.end(), outputs.begin(), outputs.end());
    return out;
}

}  // namespace drs
