#pragma once

#include "drschar/cellspec.hpp"

#include <string>
#include <vector>

namespace drs {

struct State {
    Levels inputs;
    Levels nodes;
    bool operator==(const State& other) const { return inputs == other.inputs && nodes == other.nodes; }
};

// an edge of the related pin from a held state, measured at every grid point
struct Event {
    std::size_t pin = 0;
    bool rising = false;
    State before;
    State after;
    std::vector<std::string> rises;  // outputs that go high
    std::vector<std::string> falls;  // outputs that go low
    bool quiet() const { return rises.empty() && falls.empty(); }
};

// one input edge in the stimulus, in its own time slot
struct Step {
    std::size_t pin = 0;
    bool rising = false;
    int event = -1;  // index into the events, or -1 for an edge that only sets up the next state
    State after;
};

struct PinPlan {
    std::string pin;
    std::vector<Event> events;
    std::vector<Step> steps;
    std::size_t switching_steps = 0;  // the steps up to the last edge that switches an output
};

std::string describe(const CellSpec& cell, const State& state);
std::string condition(const CellSpec& cell, const State& state);

State start_state(const CellSpec& cell);
std::vector<State> held_states(const CellSpec& cell);
PinPlan plan_pin(const CellSpec& cell, const std::string& pin);

}  // namespace drs
