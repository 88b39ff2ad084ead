#pragma once

#include <optional>
#include <string>
#include <vector>

namespace drs::liberty {

// times in ns, capacitances in pF, leakage in pW, internal energy in pJ
struct Table {
    std::string template_name;
    std::vector<std::vector<double>> values;  // [index_1][index_2]
};

struct Template {
    std::string name;
    bool power = false;
    std::vector<std::string> variables;
    std::vector<std::vector<double>> indices;
};

struct Timing {
    std::string related_pin;
    std::string sense;
    std::string when;
    std::optional<Table> cell_rise, rise_transition, cell_fall, fall_transition;
};

struct Power {
    std::string related_pin;
    std::string when;
    std::optional<Table> rise, fall;
};

struct Pin {
    std::string name;
    std::string direction;
    std::optional<double> capacitance, rise_capacitance, fall_capacitance;
    std::string function;
    std::string state_function;
    std::vector<Timing> timings;
    std::vector<Power> powers;
};

struct Leakage {
    std::string when;
    double value = 0;
};

struct Cell {
    std::string name;
    double area = 0;
    std::string power_pin = "VDD";
    std::string ground_pin = "VSS";
    std::vector<std::string> state_inputs;
    std::vector<std::string> state_nodes;
    std::vector<std::string> state_rows;
    double leakage = 0;
    std::vector<Leakage> leakages;
    std::vector<Pin> pins;
};

struct Library {
    std::string name;
    std::vector<std::string> comments;
    std::string corner;
    double process = 1;
    double temperature = 25;
    double voltage = 0;
    std::vector<Template> templates;
    std::vector<Cell> cells;
};

std::string write(const Library& library);

}  // namespace drs::liberty
