#include "liberty/liberty_writer.hpp"

#include <cstdio>
#include <sstream>

namespace drs::liberty {

namespace {

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return "\"" + text + "\"";
}

void table(std::ostringstream& out, const std::string& indent, const std::string& name, const Table& data)
{
    out << indent << name << " (" << data.template_name << ") {\n" << indent << "  values (";
    for (std::size_t row = 0; row < data.values.size(); ++row)
        out << (row ? ", \\\n" + indent + "          " : "") << list(data.values[row]);
    out << ");\n" << indent << "}\n";
}

void quoted(std::ostringstream& out, const std::string& indent, const std::string& name, const std::string& value)
{
    if (!value.empty())
        out << indent << name << " : \"" << value << "\";\n";
}

}  // namespace

std::string write(const Library& library)
{
    std::ostringstream out;
    for (const auto& line : library.comments)
        out << "/* " << line << " */\n";
    out << "library (" << library.name << ") {\n";
    out << "  technology (cmos);\n  delay_model : table_lookup;\n";
    out << "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1uA\";\n";
    out << "  capacitive_load_unit (1, pf);\n  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n";
    for (const char* edge : {"rise", "fall"}) {
        out << "  input_threshold_pct_" << edge << " : 50;\n  output_threshold_pct_" << edge << " : 50;\n";
        out << "  slew_lower_threshold_pct_" << edge << " : 20;\n  slew_upper_threshold_pct_" << edge << " : 80;\n";
    }
    out << "  slew_derate_from_library : 1;\n";
    out << "  nom_process : " << number(library.process) << ";\n  nom_temperature : " << number(library.temperature)
        << ";\n  nom_voltage : " << number(library.voltage) << ";\n";
    out << "  voltage_map (VDD, " << number(library.voltage) << ");\n  voltage_map (VSS, 0);\n";
    out << "  operating_conditions (" << library.corner << ") {\n    process : " << number(library.process)
        << ";\n    temperature : " << number(library.temperature) << ";\n    voltage : " << number(library.voltage) << ";\n  }\n";
    out << "  default_operating_conditions : " << library.corner << ";\n";

    for (const auto& shape : library.templates) {
        out << "  " << (shape.power ? "power_lut_template" : "lu_table_template") << " (" << shape.name << ") {\n";
        for (std::size_t i = 0; i < shape.variables.size(); ++i)
            out << "    variable_" << i + 1 << " : " << shape.variables[i] << ";\n";
        for (std::size_t i = 0; i < shape.indices.size(); ++i)
            out << "    index_" << i + 1 << " (" << list(shape.indices[i]) << ");\n";
        out << "  }\n";
    }

    for (const auto& cell : library.cells) {
        out << "  cell (" << cell.name << ") {\n";
        out << "    area : " << number(cell.area) << ";\n";
        out << "    cell_leakage_power : " << number(cell.leakage) << ";\n";
        for (const auto& leakage : cell.leakages)
            out << "    leakage_power () {\n      when : \"" << leakage.when << "\";\n      value : " << number(leakage.value) << ";\n    }\n";
        out << "    pg_pin (" << cell.power_pin << ") {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n";
        out << "    pg_pin (" << cell.ground_pin << ") {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n";
        if (!cell.state_nodes.empty()) {
            std::string inputs, nodes;
            for (const auto& name : cell.state_inputs)
                inputs += (inputs.empty() ? "" : " ") + name;
            for (const auto& name : cell.state_nodes)
                nodes += (nodes.empty() ? "" : " ") + name;
            out << "    statetable (\"" << inputs << "\", \"" << nodes << "\") {\n      table : \"";
            for (std::size_t row = 0; row < cell.state_rows.size(); ++row)
                out << (row ? ", \\\n               " : "") << cell.state_rows[row];
            out << "\";\n    }\n";
            for (const auto& node : cell.state_nodes)
                out << "    pin (" << node << ") {\n      direction : internal;\n      internal_node : \"" << node << "\";\n    }\n";
        }
        for (const auto& pin : cell.pins) {
            out << "    pin (" << pin.name << ") {\n      direction : " << pin.direction << ";\n";
            out << "      related_power_pin : \"" << cell.power_pin << "\";\n      related_ground_pin : \"" << cell.ground_pin << "\";\n";
            if (pin.capacitance)
                out << "      capacitance : " << number(*pin.capacitance) << ";\n";
            if (pin.rise_capacitance)
                out << "      rise_capacitance : " << number(*pin.rise_capacitance) << ";\n";
            if (pin.fall_capacitance)
                out << "      fall_capacitance : " << number(*pin.fall_capacitance) << ";\n";
            quoted(out, "      ", "function", pin.function);
            quoted(out, "      ", "state_function", pin.state_function);
            for (const auto& timing : pin.timings) {
                out << "      timing () {\n        related_pin : \"" << timing.related_pin << "\";\n";
                out << "        timing_sense : " << timing.sense << ";\n";
                quoted(out, "        ", "when", timing.when);
                if (timing.cell_rise)
                    table(out, "        ", "cell_rise", *timing.cell_rise);
                if (timing.rise_transition)
                    table(out, "        ", "rise_transition", *timing.rise_transition);
                if (timing.cell_fall)
                    table(out, "        ", "cell_fall", *timing.cell_fall);
                if (timing.fall_transition)
                    table(out, "        ", "fall_transition", *timing.fall_transition);
                out << "      }\n";
            }
            for (const auto& power : pin.powers) {
                out << "      internal_power () {\n";
                quoted(out, "        ", "related_pin", power.related_pin);
                quoted(out, "        ", "when", power.when);
                if (power.rise)
                    table(out, "        ", "rise_power", *power.rise);
                if (power.fall)
                    table(out, "        ", "fall_power", *power.fall);
                out << "      }\n";
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace drs::liberty
