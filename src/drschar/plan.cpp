#include "drschar/plan.hpp"

#include "gds/layout.hpp"

#include <deque>
#include <map>

namespace drs {

namespace {

State settle(const CellSpec& cell, const Levels& inputs, const Levels& nodes)
{
    Levels present = nodes;
    for (std::size_t round = 0; round <= cell.nodes.size() + 1; ++round) {
        Levels next = cell.next(inputs, present);
        if (next == present)
            return {inputs, present};
        present = next;
    }
    throw Error(cell.path + ": the statetable does not settle from " + describe(cell, {inputs, nodes}));
}

State flip(const CellSpec& cell, const State& state, std::size_t pin)
{
    Levels inputs = state.inputs;
    inputs[pin] = !inputs[pin];
    return settle(cell, inputs, state.nodes);
}

using Key = std::pair<Levels, Levels>;

// single-input edges from one state to another, through held states only
std::vector<std::size_t> path(const CellSpec& cell, const State& from, const State& to)
{
    std::map<Key, std::pair<Key, std::size_t>> came;
    std::deque<State> queue{from};
    came[{from.inputs, from.nodes}] = {{from.inputs, from.nodes}, 0};
    while (!queue.empty()) {
        State state = queue.front();
        queue.pop_front();
        if (state == to) {
            std::vector<std::size_t> pins;
            Key key{state.inputs, state.nodes};
            while (!(key == Key{from.inputs, from.nodes})) {
                pins.insert(pins.begin(), came[key].second);
                key = came[key].first;
            }
            return pins;
        }
        for (std::size_t pin = 0; pin < cell.inputs.size(); ++pin) {
            Levels inputs = state.inputs;
            inputs[pin] = !inputs[pin];
            if (!cell.allowed(inputs))
                continue;
            State next = flip(cell, state, pin);
            Key key{next.inputs, next.nodes};
            if (came.count(key))
                continue;
            came[key] = {{state.inputs, state.nodes}, pin};
            queue.push_back(next);
        }
    }
    throw Error(cell.path + ": no sequence of input edges leads from " + describe(cell, from) + " to " + describe(cell, to));
}

}  // namespace

std::string describe(const CellSpec& cell, const State& state)
{
    std::string text;
    for (std::size_t i = 0; i < cell.inputs.size(); ++i)
        text += (text.empty() ? "" : " ") + cell.inputs[i] + "=" + (state.inputs[i] ? "1" : "0");
    for (std::size_t i = 0; i < cell.nodes.size(); ++i)
        text += " " + cell.nodes[i] + "=" + (state.nodes[i] ? "1" : "0");
    return text;
}

std::string condition(const CellSpec& cell, const State& state)
{
    std::string text;
    auto add = [&](const std::string& name, bool level) {
        text += (text.empty() ? "" : " & ") + std::string(level ? "" : "!") + name;
    };
    for (std::size_t i = 0; i < cell.inputs.size(); ++i)
        add(cell.inputs[i], state.inputs[i]);
    for (std::size_t i = 0; i < cell.nodes.size(); ++i)
        add(cell.nodes[i], state.nodes[i]);
    return text;
}

State start_state(const CellSpec& cell)
{
    return settle(cell, cell.start, Levels(cell.nodes.size()));
}

std::vector<State> held_states(const CellSpec& cell)
{
    std::vector<State> states{start_state(cell)};
    for (std::size_t done = 0; done < states.size(); ++done)
        for (std::size_t pin = 0; pin < cell.inputs.size(); ++pin) {
            Levels inputs = states[done].inputs;
            inputs[pin] = !inputs[pin];
            if (!cell.allowed(inputs))
                continue;
            State next = flip(cell, states[done], pin);
            bool known = false;
            for (const auto& state : states)
                known = known || state == next;
            if (!known)
                states.push_back(next);
        }
    return states;
}

PinPlan plan_pin(const CellSpec& cell, const std::string& name)
{
    PinPlan plan;
    plan.pin = name;
    std::size_t pin = cell.input_index(name);

    for (const auto& state : held_states(cell)) {
        Levels inputs = state.inputs;
        inputs[pin] = !inputs[pin];
        if (!cell.allowed(inputs))
            continue;
        Event event;
        event.pin = pin;
        event.rising = inputs[pin];
        event.before = state;
        event.after = flip(cell, state, pin);
        for (const auto& output : cell.outputs) {
            bool before = cell.output(output, state.inputs, state.nodes);
            bool after = cell.output(output, event.after.inputs, event.after.nodes);
            if (after && !before)
                event.rises.push_back(output);
            if (before && !after)
                event.falls.push_back(output);
        }
        plan.events.push_back(event);
    }

    // edges that switch an output come first, since the heavier loads, where the others are not used, stop after them;
    // within each group the nearest is visited first, the earlier one of equals, to keep the set-up edges few
    State current = start_state(cell);
    std::vector<bool> done(plan.events.size(), false);
    for (bool quiet : {false, true}) {
        for (;;) {
            std::size_t index = 0;
            std::vector<std::size_t> route;
            bool found = false;
            for (std::size_t candidate = 0; candidate < plan.events.size(); ++candidate) {
                if (done[candidate] || plan.events[candidate].quiet() != quiet)
                    continue;
                auto edges = path(cell, current, plan.events[candidate].before);
                if (!found || edges.size() < route.size()) {
                    index = candidate;
                    route = edges;
                    found = true;
                }
            }
            if (!found)
                break;
            done[index] = true;
            for (std::size_t setup : route) {
                current = flip(cell, current, setup);
                plan.steps.push_back({setup, static_cast<bool>(current.inputs[setup]), -1, current});
            }
            current = plan.events[index].after;
            plan.steps.push_back({pin, plan.events[index].rising, static_cast<int>(index), current});
        }
        if (!quiet)
            plan.switching_steps = plan.steps.size();
    }
    return plan;
}

}  // namespace drs
