#include "drsmeasure/hold.hpp"

#include "gds/layout.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace drs {

HoldFigures measure_hold(const RawPlot& plot, std::size_t holds, const std::string& output, const std::string& source)
{
    const auto& time = plot.vector("time");
    const auto& out = plot.vector("v(" + output + ")");
    const auto& supply = plot.vector("i(" + source + ")");
    const auto& phase = plot.vector("v(phase)");
    const auto& level = plot.vector("v(level)");
    const auto& rail = plot.vector("v(rail)");
    const std::size_t points = plot.points();
    if (points < 2)
        throw Error(plot.path + ": fewer than two points");
    for (std::size_t i = 0; i < points; ++i)
        if (rail[i] <= 0)
            throw Error(plot.path + ": the supply v(rail) is not above zero at point " + std::to_string(i));

    auto phase_at = [&](std::size_t i) { return static_cast<long>(std::lround(phase[i])); };
    long last = phase_at(points - 1);
    if (last != static_cast<long>(holds) + 1) {
        std::ostringstream text;
        text << plot.path << ": the run ended in phase " << last << " at " << time.back() * 1e9 << " ns, before the end of hold " << holds;
        throw Error(text.str());
    }

    // the preamble must bring the output up to its first held level
    bool crossed = false;
    for (std::size_t i = 1; i < points && phase_at(i) == 0 && !crossed; ++i)
        crossed = out[i - 1] < 0.5 * rail[i - 1] && out[i] >= 0.5 * rail[i];
    if (!crossed)
        throw Error(plot.path + ": v(" + output + ") never rises through half the supply before hold 1");

    HoldFigures figures;
    figures.holds.resize(holds);
    std::vector<std::size_t> samples(holds, 0);
    long previous = 0;
    for (std::size_t i = 0; i < points; ++i) {
        // the markers are steps; a sample more than 0.1 off a whole number is on an edge and belongs to no phase
        if (std::fabs(phase[i] - std::round(phase[i])) > 0.1)
            continue;
        long current = phase_at(i);
        if (current < previous && current != 0)
            throw Error(plot.path + ": phase " + std::to_string(current) + " follows phase " + std::to_string(previous));
        if (current != 0)
            previous = current;
        if (current < 1 || current > static_cast<long>(holds))
            continue;
        HoldCase& hold = figures.holds[static_cast<std::size_t>(current - 1)];
        if (samples[static_cast<std::size_t>(current - 1)]++ == 0)
            hold.start = time[i];
        hold.end = time[i];
        double target = level[i] > 0.5 ? rail[i] : 0.0;
        hold.droop = std::max(hold.droop, std::fabs(out[i] - target) / rail[i]);
        hold.current = std::max(hold.current, std::fabs(supply[i]));
    }
    for (std::size_t k = 0; k < holds; ++k) {
        if (samples[k] < 2)
            throw Error(plot.path + ": hold " + std::to_string(k + 1) + " has " + std::to_string(samples[k]) + " points");
        figures.droop_pct = std::max(figures.droop_pct, 100 * figures.holds[k].droop);
        figures.hold_current_na = std::max(figures.hold_current_na, 1e9 * figures.holds[k].current);
    }
    return figures;
}

}  // namespace drs
