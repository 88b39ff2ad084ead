#pragma once

#include "drsmeasure/raw.hpp"
#include "liberty/liberty_reader.hpp"

#include <string>
#include <vector>

namespace drs {

struct ArcOutput {
    std::string pin;     // Liberty output pin
    std::string vector;  // in the raw file
    double load = 0;     // pF
    int line = 0;
};

struct ArcEvent {
    std::string pin;  // related Liberty pin
    std::string vector;
    double start = 0;  // ns
    double end = 0;    // ns
    int line = 0;
};

struct ArcEvents {
    std::string path;
    std::vector<ArcOutput> outputs;
    std::vector<ArcEvent> events;
};

ArcEvents read_arc_events(const std::string& path);

// times in ns and loads in pF, as the Liberty must state them
struct ArcComparison {
    const ArcOutput* output = nullptr;
    const ArcEvent* event = nullptr;
    bool input_rise = false;
    bool output_rise = false;
    double slew = 0;
    double delay = 0;
    double transition = 0;
    double delay_library = 0;
    double transition_library = 0;
    std::size_t when_groups = 0;  // timing groups of the arc, the largest value of which is taken
    double delay_ratio = 0;
    double transition_ratio = 0;
};

struct ArcFigures {
    std::vector<ArcComparison> comparisons;
    double arc_error_ratio = 0;
};

// every output is measured in every event window
ArcFigures measure_arcs(const RawPlot& plot, const Liberty& liberty, const std::string& cell, const ArcEvents& events,
                        double vdd);

}  // namespace drs
