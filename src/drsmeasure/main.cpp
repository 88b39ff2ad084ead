#include "drsmeasure/arcs.hpp"
#include "drsmeasure/hold.hpp"
#include "gds/layout.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: drsmeasure hold --raw FILE --holds N [--output NET] [--source NAME]\n"
    "       drsmeasure arcs --raw FILE --liberty FILE --cell NAME --events FILE --vdd VOLTS\n";

// --name value pairs of the subcommand, each name one of those given
std::map<std::string, std::string> options(int argc, char** argv, const std::vector<std::string>& names)
{
    std::map<std::string, std::string> given;
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        if (i + 1 >= argc)
            throw drs::Error(arg + " needs a value\n" + usage);
        if (std::find(names.begin(), names.end(), arg) == names.end())
            throw drs::Error("unknown argument '" + arg + "'\n" + usage);
        given[arg] = argv[++i];
    }
    return given;
}

std::string option(const std::map<std::string, std::string>& given, const std::string& name, const std::string& otherwise = "")
{
    auto found = given.find(name);
    return found == given.end() ? otherwise : found->second;
}

int hold(int argc, char** argv)
{
    const auto given = options(argc, argv, {"--raw", "--output", "--source", "--holds"});
    const std::string raw = option(given, "--raw"), output = option(given, "--output", "y"),
                      source = option(given, "--source", "vdut");
    long holds = 0;
    if (given.count("--holds")) {
        const std::string value = given.at("--holds");
        char* end = nullptr;
        holds = std::strtol(value.c_str(), &end, 10);
        if (*end != '\0' || holds < 1)
            throw drs::Error("--holds must be a whole number above zero");
    }
    if (raw.empty() || holds == 0)
        throw drs::Error(std::string("missing arguments\n") + usage);

    drs::HoldFigures figures = drs::measure_hold(drs::read_raw(raw), static_cast<std::size_t>(holds), output, source);
    for (std::size_t k = 0; k < figures.holds.size(); ++k) {
        const auto& hold = figures.holds[k];
        std::printf("# hold %zu, %.1f ns to %.1f ns: droop %.4g%%, current %.4g nA\n", k + 1, hold.start * 1e9, hold.end * 1e9,
                    100 * hold.droop, 1e9 * hold.current);
    }
    std::printf("droop_pct = %.6g\nhold_current_na = %.6g\n", figures.droop_pct, figures.hold_current_na);
    return 0;
}

int arcs(int argc, char** argv)
{
    const auto given = options(argc, argv, {"--raw", "--liberty", "--cell", "--events", "--vdd"});
    const std::string raw = option(given, "--raw"), liberty = option(given, "--liberty"), cell = option(given, "--cell"),
                      events = option(given, "--events");
    double vdd = 0;
    if (given.count("--vdd")) {
        const std::string value = given.at("--vdd");
        char* end = nullptr;
        vdd = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(vdd) || vdd <= 0)
            throw drs::Error("--vdd must be a supply in volts above zero");
    }
    if (raw.empty() || liberty.empty() || cell.empty() || events.empty() || vdd == 0)
        throw drs::Error(std::string("missing arguments\n") + usage);

    const drs::ArcEvents lines = drs::read_arc_events(events);
    const drs::Liberty library = drs::read_liberty(liberty);
    const drs::ArcFigures figures = drs::measure_arcs(drs::read_raw(raw), library, cell, lines, vdd);
    for (const auto& comparison : figures.comparisons) {
        const auto& output = *comparison.output;
        const auto& event = *comparison.event;
        const char* output_edge = comparison.output_rise ? "rise" : "fall";
        const std::string note =
            comparison.when_groups > 1 ? " (largest of " + std::to_string(comparison.when_groups) + " when groups)" : "";
        std::printf("# %s %s %s from %s %s, %g to %g ns, slew %.4f ns, load %.4f pF: "
                    "delay %.4f ns against cell_%s %.4f ns%s, ratio %.4g; "
                    "transition %.4f ns against %s_transition %.4f ns%s, ratio %.4g\n",
                    output.pin.c_str(), output.vector.c_str(), output_edge, event.pin.c_str(),
                    comparison.input_rise ? "rise" : "fall", event.start, event.end, comparison.slew, output.load,
                    comparison.delay, output_edge, comparison.delay_library, note.c_str(), comparison.delay_ratio,
                    comparison.transition, output_edge, comparison.transition_library, note.c_str(),
                    comparison.transition_ratio);
    }
    std::printf("arc_error_ratio = %.6g\n", figures.arc_error_ratio);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc > 1 && std::string(argv[1]) == "hold")
            return hold(argc, argv);
        if (argc > 1 && std::string(argv[1]) == "arcs")
            return arcs(argc, argv);
        std::cerr << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "drsmeasure: " << error.what() << "\n";
        return 1;
    }
}
