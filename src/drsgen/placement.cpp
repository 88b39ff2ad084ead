#include "placement.hpp"

#include "place_encoding.hpp"
#include "solver.hpp"
#include "units.hpp"
#include "width_bound.hpp"

#include <algorithm>
#include <optional>

namespace drs {

std::map<std::string, std::string> mirror_map(const std::string& where,
                                              const std::vector<std::pair<std::string, std::string>>& pairs)
{
    std::map<std::string, std::string> image;
    for (const auto& [first, second] : pairs) {
        if (first == second)
            throw Error(where + ": pair " + first + "/" + second + " names one net twice");
        for (const auto& net : {first, second})
            if (image.count(net))
                throw Error(where + ": net " + net + " is in two pairs");
        image[first] = second;
        image[second] = first;
    }
    return image;
}

Coord open_cost(const PlaceCosts& costs)
{
    const Coord space = costs.broken - 2 * costs.end;
    return costs.end + std::max<Coord>(0, (space - costs.gate + 9) / 10 * 5);
}

const std::string& column_gate(const PlaceProblem& problem, const Placement& placement, std::size_t column)
{
    const int device = placement.empty(0, column) ? placement.rows[1][column].device : placement.rows[0][column].device;
    return problem.devices.at(device).gate;
}

std::set<std::string> series_nodes(const std::vector<PlaceDevice>& devices, const std::set<std::string>& ports,
                                   const std::set<std::string>& supplies)
{
    std::map<std::string, int> terminals;
    std::set<std::string> gates;
    for (const auto& device : devices) {
        ++terminals[device.drain];
        ++terminals[device.source];
        gates.insert(device.gate);
    }
    std::set<std::string> series;
    for (const auto& [net, count] : terminals)
        if (count == 2 && !gates.count(net) && !ports.count(net) && !supplies.count(net))
            series.insert(net);
    return series;
}

class Placer::Search {
public:
    explicit Search(const PlaceProblem& problem)
        : p(problem), budget(problem.where, "placement", problem.rlimit),
          wirelength_budget(problem.where, "placement wirelength", problem.rlimit), encoding(problem)
    {
    }

    Placement next()
    {
        z3::model model = p.width_limit > 0 ? stated() : least();
        ++found;
        encoding.block(model);

        Placement result = encoding.read(model);
        result.rlimit_spent = budget.spent() + wirelength_budget.spent() + bound_spent;
        result.bound = bound;
        result.width_least = p.width_limit == 0;
        result.wirelength_least = wirelength_least;
        last_width = result.width;
        last_wirelength = result.wirelength;
        return result;
    }

private:
    const PlaceProblem& p;
    Budget budget;
    Budget wirelength_budget;
    PlaceEncoding encoding;
    z3::context& context = encoding.context;
    z3::solver& problem = encoding.problem;
    int found = 0;
    bool started = false;
    Coord bound = 0;
    std::uint64_t bound_spent = 0;
    std::vector<Coord> widths;  // every width the ladders can sum to, from the bound up
    Coord last_width = 0;
    int last_wirelength = 0;
    bool wirelength_least = false;

    // twin nets stay in their halves from here on where a placement at the figures allows it; true when the last
    // check found one
    bool keep_halves(const z3::expr_vector& figures)
    {
        if (encoding.halves.empty())
            return false;
        const z3::expr keep = context.bool_const("halves");
        problem.add(z3::implies(keep, z3::mk_and(encoding.halves)));
        // an expr_vector copy shares its contents, so the list is built again
        z3::expr_vector kept(context);
        for (const auto& figure : figures)
            kept.push_back(figure);
        kept.push_back(keep);
        if (budget.check(problem, kept) != z3::sat)
            return false;
        problem.add(keep);
        return true;
    }

    // one solve at the stated figures, keeping twin nets in their halves where that is possible
    z3::model stated()
    {
        z3::expr_vector figures(context);
        const z3::expr width = encoding.width_at_most(p.width_limit);
        figures.push_back(width);
        const bool capped = p.wirelength_limit >= 0;
        const z3::expr wirelength = capped ? encoding.wirelength_at_most(p.wirelength_limit) : context.bool_val(true);
        if (capped)
            figures.push_back(wirelength);
        if (!started) {
            started = true;
            if (keep_halves(figures))
                return problem.get_model();
        }
        if (budget.check(problem, figures) == z3::sat)
            return problem.get_model();

        bool by_width = false, by_wirelength = false;
        for (const auto& literal : problem.unsat_core()) {
            by_width = by_width || z3::eq(literal, width);
            by_wirelength = by_wirelength || (capped && z3::eq(literal, wirelength));
        }
        const std::string figure = by_width && by_wirelength ? "width of " + to_microns(p.width_limit) + " um and wirelength of " +
                                                                   std::to_string(p.wirelength_limit) + " together"
                                   : by_width ? "width of " + to_microns(p.width_limit) + " um"
                                   : by_wirelength ? "wirelength of " + std::to_string(p.wirelength_limit)
                                                   : "";
        if (found > 0)
            throw Unsat(budget.place() + ": unsat, no placement is left at the stated figures", budget.spent());
        if (figure.empty())
            throw Unsat(budget.place() + ": unsat, no placement meets the constraints", budget.spent());
        throw Unsat(budget.place() + ": unsat at the stated " + figure + ", which is below the least", budget.spent());
    }

    // the least width from the graph's bound up, and then the least wirelength at that width, each by plain
    // solves below the best so far; a placement after the first is no better than the one before it
    z3::model least()
    {
        if (!started) {
            started = true;
            keep_halves(z3::expr_vector(context));
        }
        if (budget.check(problem) != z3::sat)
            throw Unsat(budget.place() + (found ? ": unsat, no placement is left to try"
                                                : ": unsat, no placement meets the constraints"),
                        budget.spent());
        if (found == 0) {
            const WidthBound graph = width_bound(p);
            bound = graph.width;
            bound_spent = graph.rlimit_spent;
            for (Coord width : encoding.reachable_widths())
                if (width >= bound)
                    widths.push_back(width);
            last_width = bound;
        }

        std::optional<z3::model> model;
        Coord width = 0;
        for (Coord candidate : widths) {
            if (candidate < last_width)
                continue;
            z3::expr_vector figures(context);
            figures.push_back(encoding.width_at_most(candidate));
            if (budget.check(problem, figures) == z3::sat) {
                model = problem.get_model();
                width = candidate;
                break;
            }
        }
        if (!model)
            throw Unsat(budget.place() + ": unsat, no width that the gaps can sum to holds a placement", budget.spent());

        const int floor = found > 0 && width == last_width ? last_wirelength : 0;
        int wirelength = encoding.spans(*model);
        wirelength_least = true;
        while (wirelength > floor) {
            z3::expr_vector figures(context);
            figures.push_back(encoding.width_at_most(width));
            figures.push_back(encoding.wirelength_at_most(wirelength - 1));
            try {
                if (wirelength_budget.check(problem, figures) != z3::sat)
                    break;
            } catch (const Undecided&) {
                wirelength_least = false;
                break;
            }
            model = problem.get_model();
            wirelength = encoding.spans(*model);
        }
        return *model;
    }
};


Placer::Placer(const PlaceProblem& problem) : search(std::make_unique<Search>(problem)) {}

Placer::~Placer() = default;

Placement Placer::next() { return search->next(); }

Placement place(const PlaceProblem& problem)
{
    return Placer(problem).next();
}

}  // namespace drs
