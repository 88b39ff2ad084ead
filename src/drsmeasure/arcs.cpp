#include "drsmeasure/arcs.hpp"

#include "gds/layout.hpp"
#include "liberty/liberty_table.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace drs {

namespace {

// a check is within 5% of the Liberty value or 2 ps, whichever is larger
constexpr double share_allowed = 0.05;
constexpr double floor_allowed = 0.002;  // ns

std::string shortest(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> result;
    for (std::string word; stream >> word;)
        result.push_back(word);
    return result;
}

bool parse_number(const std::string& text, double& value)
{
    char* stop = nullptr;
    value = std::strtod(text.c_str(), &stop);
    return !text.empty() && *stop == '\0' && std::isfinite(value);
}

// library settings

struct Settings {
    double input_rise = 0, input_fall = 0;  // share of the supply
    double output_rise = 0, output_fall = 0;
    double lower_rise = 0, upper_rise = 0;
    double lower_fall = 0, upper_fall = 0;
    double derate = 1;
};

double library_number(const Liberty& liberty, const std::string& name)
{
    const LibertyAttribute* entry = liberty.library.attribute(name);
    if (!entry)
        throw Error(liberty.path + ": the library has no " + name);
    double value = 0;
    if (entry->complex || entry->values.size() != 1 || !parse_number(entry->values.front(), value))
        throw Error(liberty.at(entry->line) + ": " + name + " is not a number");
    return value;
}

double threshold(const Liberty& liberty, const std::string& name)
{
    const double percent = library_number(liberty, name);
    if (!(percent > 0 && percent < 100))
        throw Error(liberty.path + ": " + name + " is " + shortest(percent) + ", outside 0 to 100");
    return percent / 100;
}

Settings library_settings(const Liberty& liberty, double vdd)
{
    const std::string time = liberty.library.value("time_unit");
    if (time != "1ns")
        throw Error(liberty.path + ": time_unit is '" + time + "', where 1ns is needed");

    const LibertyAttribute* load = liberty.library.attribute("capacitive_load_unit");
    if (!load)
        throw Error(liberty.path + ": the library has no capacitive_load_unit");
    double count = 0;
    if (!load->complex || load->values.size() != 2 || !parse_number(load->values[0], count) || count != 1 ||
        lower(load->values[1]) != "pf")
        throw Error(liberty.at(load->line) + ": capacitive_load_unit must be (1, pf)");

    // a Liberty of another corner would be compared without complaint otherwise
    const double nominal = library_number(liberty, "nom_voltage");
    if (std::fabs(nominal - vdd) > 1e-3 + 1e-12)
        throw Error(liberty.path + ": nom_voltage is " + shortest(nominal) + " V, where --vdd is " + shortest(vdd) + " V");

    Settings settings;
    settings.input_rise = threshold(liberty, "input_threshold_pct_rise");
    settings.input_fall = threshold(liberty, "input_threshold_pct_fall");
    settings.output_rise = threshold(liberty, "output_threshold_pct_rise");
    settings.output_fall = threshold(liberty, "output_threshold_pct_fall");
    settings.lower_rise = threshold(liberty, "slew_lower_threshold_pct_rise");
    settings.upper_rise = threshold(liberty, "slew_upper_threshold_pct_rise");
    settings.lower_fall = threshold(liberty, "slew_lower_threshold_pct_fall");
    settings.upper_fall = threshold(liberty, "slew_upper_threshold_pct_fall");
    if (settings.lower_rise >= settings.upper_rise || settings.lower_fall >= settings.upper_fall)
        throw Error(liberty.path + ": a slew_lower_threshold is not below its slew_upper_threshold");
    settings.derate = library_number(liberty, "slew_derate_from_library");
    if (!(settings.derate > 0 && settings.derate <= 1))
        throw Error(liberty.path + ": slew_derate_from_library is " + shortest(settings.derate) + ", outside 0 to 1");
    return settings;
}

// waveform crossings

struct Crossing {
    double time = 0;  // ns
    bool rise = false;
};

// rises through rise_level and falls through fall_level, in time order; a sample on the level counts as above it
std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& values, double rise_level,
                                double fall_level, double from, double to)
{
    std::vector<Crossing> found;
    for (std::size_t i = 1; i < values.size(); ++i) {
        const double before = values[i - 1], after = values[i];
        double level = 0;
        bool rise = false;
        if (before < rise_level && after >= rise_level) {
            level = rise_level;
            rise = true;
        } else if (before >= fall_level && after < fall_level) {
            level = fall_level;
        } else {
            continue;
        }
        const double at = 1e9 * (time[i - 1] + (level - before) * (time[i] - time[i - 1]) / (after - before));
        if (at >= from && at <= to)
            found.push_back({at, rise});
    }
    return found;
}

// what a message says about one event
struct Context {
    const RawPlot& plot;
    const ArcEvents& events;
    const ArcEvent& event;
    double vdd = 0;

    std::string window() const { return shortest(event.start) + " to " + shortest(event.end) + " ns"; }
    std::string origin() const { return " (event at " + events.path + ":" + std::to_string(event.line) + ")"; }
    std::string level(double share) const { return shortest(100 * share) + "% of " + shortest(vdd) + " V"; }

    [[noreturn]] void fail(const std::string& message) const { throw Error(plot.path + ": " + message + origin()); }
};

const char* edge_name(bool rise) { return rise ? "rise" : "fall"; }

// the slew thresholds (shares of the supply) of one edge, crossed in the window nearest its middle crossing
double transition(const Context& context, const std::vector<double>& time, const std::vector<double>& values,
                  const std::string& name, const Crossing& edge, double lower, double upper, double derate)
{
    const double first_share = edge.rise ? lower : upper;
    const double second_share = edge.rise ? upper : lower;
    const double first_level = first_share * context.vdd;
    const double second_level = second_share * context.vdd;
    double first = 0, second = 0;
    bool have_first = false, have_second = false;
    for (const Crossing& crossing :
         crossings(time, values, first_level, first_level, context.event.start, edge.time))
        if (crossing.rise == edge.rise) {
            first = crossing.time;
            have_first = true;
        }
    for (const Crossing& crossing : crossings(time, values, second_level, second_level, edge.time, context.event.end))
        if (crossing.rise == edge.rise) {
            second = crossing.time;
            have_second = true;
            break;
        }
    if (!have_first || !have_second)
        context.fail("the " + name + " " + edge_name(edge.rise) + " at " + shortest(edge.time) +
                     " ns does not pass " + context.level(have_first ? second_share : first_share) + " inside " +
                     context.window());
    return (second - first) / derate;
}

// table lookup

std::string arc_name(const std::string& cell, const ArcEvent& event, const ArcOutput& output)
{
    return "cell " + cell + ", arc " + event.pin + " => " + output.pin;
}

// the slowest side state over every timing group of the arc
double largest(const Liberty& liberty, const Context& context, const std::string& cell, const ArcOutput& output,
               const std::string& name, double slew, std::size_t& groups)
{
    const std::vector<LibertyTable> tables = timing_tables(liberty, cell, output.pin, context.event.pin, name);
    double result = 0;
    for (std::size_t k = 0; k < tables.size(); ++k) {
        std::string where = arc_name(cell, context.event, output);
        if (!tables[k].when.empty())
            where += " when \"" + tables[k].when + "\"";
        const double value =
            table_value(tables[k], slew, output.load, 1, 1, liberty.at(tables[k].line) + ": " + where + context.origin());
        result = k == 0 ? value : std::max(result, value);
    }
    groups = tables.size();
    return result;
}

// every timing group of the arc must allow the measured pair of edges
void check_sense(const Liberty& liberty, const Context& context, const std::string& cell, const ArcOutput& output,
                 bool input_rise, bool output_rise)
{
    const LibertyGroup* pin = liberty.library.child("cell", cell)->child("pin", output.pin);
    if (!pin)
        throw Error(liberty.path + ": cell " + cell + " has no pin " + output.pin);
    std::size_t groups = 0;
    for (const LibertyGroup* timing : pin->children("timing")) {
        const std::vector<std::string> related = words(timing->value("related_pin"));
        if (std::find(related.begin(), related.end(), context.event.pin) == related.end())
            continue;
        ++groups;
        const std::string where = liberty.at(timing->line) + ": " + arc_name(cell, context.event, output);
        const std::string type = timing->value("timing_type");
        if (!type.empty() && type != "combinational")
            throw Error(where + ": timing_type " + type + " is not a combinational delay");
        const std::string sense = timing->value("timing_sense");
        bool allowed = true;
        if (sense == "positive_unate")
            allowed = input_rise == output_rise;
        else if (sense == "negative_unate")
            allowed = input_rise != output_rise;
        else if (sense != "non_unate")
            throw Error(where + ": " + (sense.empty() ? "no timing_sense" : "timing_sense " + sense + " is not understood"));
        if (!allowed)
            context.fail(output.vector + " " + edge_name(output_rise) + "s after " + context.event.vector + " " +
                         edge_name(input_rise) + "s in " + context.window() + ", where " + liberty.at(timing->line) +
                         " gives " + sense + " for " + arc_name(cell, context.event, output));
    }
    if (groups == 0)
        throw Error(liberty.path + ": " + arc_name(cell, context.event, output) + ": no timing group");
}

double ratio(double measured, double library)
{
    return std::fabs(measured - library) / std::max(share_allowed * std::fabs(library), floor_allowed);
}

}  // namespace

ArcEvents read_arc_events(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": can't read the events file");
    ArcEvents events;
    events.path = path;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        const std::vector<std::string> fields = words(line.substr(0, line.find('#')));
        if (fields.empty())
            continue;

        auto value = [&](std::size_t k, const char* what) {
            double result = 0;
            if (!parse_number(fields[k], result))
                throw Error(where + ": the " + what + " '" + fields[k] + "' is not a number");
            return result;
        };

        if (fields[0] == "output") {
            if (fields.size() != 4)
                throw Error(where + ": an output line has a pin, a vector and a load in pF, not " +
                            std::to_string(fields.size() - 1) + " fields");
            ArcOutput output{fields[1], fields[2], value(3, "load"), number};
            if (output.load < 0)
                throw Error(where + ": the load is below zero");
            events.outputs.push_back(output);
        } else if (fields[0] == "event") {
            if (fields.size() != 5)
                throw Error(where + ": an event line has a pin, a vector, a start and an end in ns, not " +
                            std::to_string(fields.size() - 1) + " fields");
            ArcEvent event{fields[1], fields[2], value(3, "start"), value(4, "end"), number};
            if (event.start < 0 || event.end <= event.start)
                throw Error(where + ": the window must start at or after 0 ns and end after it starts");
            events.events.push_back(event);
        } else {
            throw Error(where + ": '" + fields[0] + "' is neither output nor event");
        }
    }
    if (file.bad())
        throw Error(path + ": can't read the events file");
    if (events.outputs.empty())
        throw Error(path + ": no output line");
    if (events.events.empty())
        throw Error(path + ": no event line");
    return events;
}

ArcFigures measure_arcs(const RawPlot& plot, const Liberty& liberty, const std::string& cell, const ArcEvents& events,
                        double vdd)
{
    const Settings settings = library_settings(liberty, vdd);
    if (!liberty.library.child("cell", cell))
        throw Error(liberty.path + ": no cell " + cell);

    const auto& time = plot.vector("time");
    if (plot.points() < 2)
        throw Error(plot.path + ": fewer than two points");

    ArcFigures figures;
    for (const ArcEvent& event : events.events) {
        const Context context{plot, events, event, vdd};
        if (event.start < 1e9 * time.front() || event.end > 1e9 * time.back())
            context.fail("the window " + context.window() + " is not inside the run, " + shortest(1e9 * time.front()) +
                         " to " + shortest(1e9 * time.back()) + " ns");

        // input edge
        const auto& input = plot.vector(event.vector);
        const std::vector<Crossing> inputs =
            crossings(time, input, settings.input_rise * vdd, settings.input_fall * vdd, event.start, event.end);
        if (inputs.size() != 1)
            context.fail(event.vector + " crosses its input threshold " + std::to_string(inputs.size()) +
                         " times in " + context.window() + ", where exactly one edge is needed");
        const Crossing in = inputs.front();
        const double slew = transition(context, time, input, event.vector, in,
                                       in.rise ? settings.lower_rise : settings.lower_fall,
                                       in.rise ? settings.upper_rise : settings.upper_fall, settings.derate);

        for (const ArcOutput& output : events.outputs) {
            // output edge
            const auto& values = plot.vector(output.vector);
            const std::vector<Crossing> outputs =
                crossings(time, values, settings.output_rise * vdd, settings.output_fall * vdd, in.time, event.end);
            if (outputs.empty())
                context.fail(output.vector + " does not cross its output threshold between the " + event.vector + " " +
                             edge_name(in.rise) + " at " + shortest(in.time) + " ns and " + shortest(event.end) + " ns");
            if (outputs.size() > 1)
                context.fail(output.vector + " crosses its output threshold " + std::to_string(outputs.size()) +
                             " times between the " + event.vector + " " + edge_name(in.rise) + " at " +
                             shortest(in.time) + " ns and " + shortest(event.end) + " ns, a glitch");
            const Crossing out = outputs.front();
            check_sense(liberty, context, cell, output, in.rise, out.rise);

            ArcComparison comparison;
            comparison.output = &output;
            comparison.event = &event;
            comparison.input_rise = in.rise;
            comparison.output_rise = out.rise;
            comparison.slew = slew;
            comparison.delay = out.time - in.time;
            comparison.transition =
                transition(context, time, values, output.vector, out, out.rise ? settings.lower_rise : settings.lower_fall,
                           out.rise ? settings.upper_rise : settings.upper_fall, settings.derate);

            // library values
            std::size_t delay_groups = 0, transition_groups = 0;
            comparison.delay_library =
                largest(liberty, context, cell, output, out.rise ? "cell_rise" : "cell_fall", slew, delay_groups);
            comparison.transition_library = largest(liberty, context, cell, output,
                                                    out.rise ? "rise_transition" : "fall_transition", slew,
                                                    transition_groups);
            comparison.when_groups = std::max(delay_groups, transition_groups);

            comparison.delay_ratio = ratio(comparison.delay, comparison.delay_library);
            comparison.transition_ratio = ratio(comparison.transition, comparison.transition_library);
            figures.arc_error_ratio =
                std::max({figures.arc_error_ratio, comparison.delay_ratio, comparison.transition_ratio});
            figures.comparisons.push_back(comparison);
        }
    }
    return figures;
}

}  // namespace drs
