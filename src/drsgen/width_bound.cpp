#include "width_bound.hpp"

#include "solver.hpp"

#include <algorithm>
#include <map>
#include <tuple>

namespace drs {

namespace {

// the side of a one-device column that its row leaves empty
const std::string nothing;

// each column is an edge of the joint diffusion graph from (left n net, left p net) to (right n net, right p net),
// and a run of columns with no diffusion break is a trail in it; a one-device column's empty side may stand on any
// vertex, because its neighbour pays only the open cost there
class GraphBound {
public:
    explicit GraphBound(const PlaceProblem& problem) : p(problem), budget(problem.where, "width bound", problem.rlimit)
    {
        if (p.mirror) {
            std::vector<std::pair<std::string, std::string>> twins = p.pairs;
            twins.insert(twins.end(), p.images.begin(), p.images.end());
            image = mirror_map(p.where, twins);
        }
        series = series_nodes(p.devices, p.ports, p.supplies);
        for (std::size_t d = 0; d < p.devices.size(); ++d)
            rows[p.devices[d].pmos ? 1 : 0].push_back(static_cast<int>(d));
        columns = static_cast<int>(std::max(rows[0].size(), rows[1].size()));
        shorter = rows[0].size() <= rows[1].size() ? 0 : 1;
    }

    WidthBound run()
    {
        choose_halves();
        pair_columns();

        // odd vertices bound the trails, and a trail of k columns has k - 1 joints
        std::vector<z3::expr> odd, joints, centre;
        z3::expr_vector odd_terms(context);
        for (const auto& [vertex, literals] : ends) {
            z3::expr parity = literals.front();
            for (std::size_t i = 1; i < literals.size(); ++i)
                parity = parity ^ literals[i];
            odd_terms.push_back(z3::ite(parity, context.int_val(1), context.int_val(0)));
            if (series_vertex(vertex)) {
                z3::expr joint = context.bool_const(("joint@" + vertex.first + "/" + vertex.second).c_str());
                problem.add(z3::implies(joint, z3::atleast(vector_of(context, literals), 2)));
                joints.push_back(joint);
            }
            if (self_image(vertex))
                centre.push_back(any_of(context, literals));
        }
        const bool opens = rows[0].size() != rows[1].size();
        const Coord joined = opens ? std::min(p.costs.contacted, p.costs.open) : p.costs.contacted;
        const Coord uncontacted = std::min(p.costs.uncontacted, joined);
        const int half = p.mirror ? columns / 2 : columns;
        const int gaps = half - 1;

        z3::expr trails = context.int_const("trails");
        z3::expr breaks = trails - 1;
        z3::expr cheap = context.int_const("series_joints");
        problem.add(trails >= 1 && breaks <= gaps);
        problem.add(2 * trails >= z3::sum(odd_terms));
        problem.add(cheap >= 0 && cheap <= gaps - breaks);
        z3::expr_vector joint_terms(context);
        for (const auto& joint : joints)
            joint_terms.push_back(z3::ite(joint, context.int_val(1), context.int_val(0)));
        problem.add(cheap <= (joints.empty() ? context.int_val(0) : z3::sum(joint_terms)));

        auto value = [&](Coord cost) { return context.int_val(static_cast<int64_t>(cost)); };
        z3::expr cost = breaks * value(p.costs.broken) + cheap * value(uncontacted) + (gaps - breaks - cheap) * value(joined);
        if (p.mirror) {
            // the halves' trails join at the centre only on a vertex that is its own image
            bool series_centre = false;
            for (const auto& [vertex, literals] : ends)
                series_centre = series_centre || (self_image(vertex) && series_vertex(vertex));
            z3::expr join = context.bool_const("centre_join");
            problem.add(z3::implies(join, any_of(context, centre)));
            cost = 2 * cost + z3::ite(join, value(series_centre ? uncontacted : joined), value(p.costs.broken));
        }
        z3::expr total = context.int_const("total");
        problem.add(total == cost);
        problem.minimize(total);

        if (budget.check(problem) != z3::sat)
            throw Unsat(budget.place() + ": unsat, no pairing of the rows' transistors into columns exists",
                        budget.spent());
        const z3::model model = problem.get_model();
        WidthBound result;
        result.width = 2 * p.costs.end + static_cast<Coord>(columns) * p.costs.gate +
                       static_cast<Coord>(model.eval(total, true).get_numeral_int64());
        result.rlimit_spent = budget.spent();
        return result;
    }

private:
    using Vertex = std::pair<std::string, std::string>;  // n net, p net

    const PlaceProblem& p;
    Budget budget;
    z3::context context;
    z3::optimize problem{context};
    std::map<std::string, std::string> image;
    std::set<std::string> series;
    std::vector<int> rows[2];
    int columns = 0;
    int shorter = 0;
    std::vector<z3::expr> half;  // each device is in the placed half; all of them in a row that is not mirrored
    std::map<Vertex, std::vector<z3::expr>> ends;

    std::string image_of(const std::string& net) const
    {
        auto found = image.find(net);
        return found == image.end() ? net : found->second;
    }

    bool self_image(const Vertex& vertex) const
    {
        return image_of(vertex.first) == vertex.first && image_of(vertex.second) == vertex.second;
    }

    bool series_vertex(const Vertex& vertex) const
    {
        auto quiet = [&](const std::string& net) { return net == nothing || series.count(net) > 0; };
        return quiet(vertex.first) && quiet(vertex.second) && !(vertex.first == nothing && vertex.second == nothing);
    }

    // a mirrored row places half of each class and its image; the other half is their image
    void choose_halves()
    {
        for (std::size_t d = 0; d < p.devices.size(); ++d)
            half.push_back(p.mirror ? context.bool_const(("half@" + p.devices[d].name).c_str()) : context.bool_val(true));
        if (!p.mirror)
            return;

        using Key = std::tuple<bool, std::string, std::string, std::string>;
        auto key = [](bool pmos, const std::string& gate, const std::string& a, const std::string& b) {
            return Key{pmos, gate, std::min(a, b), std::max(a, b)};
        };
        std::map<Key, std::vector<int>> classes;
        for (std::size_t d = 0; d < p.devices.size(); ++d) {
            const auto& device = p.devices[d];
            classes[key(device.pmos, device.gate, device.drain, device.source)].push_back(static_cast<int>(d));
        }
        for (const auto& [own, members] : classes) {
            const auto& [pmos, gate, a, b] = own;
            const Key twin = key(pmos, image_of(gate), image_of(a), image_of(b));
            if (twin < own)
                continue;
            z3::expr_vector literals(context);
            for (int d : members)
                literals.push_back(half[d]);
            int count = static_cast<int>(members.size());
            if (twin == own) {
                count /= 2;
            } else if (classes.count(twin)) {
                for (int d : classes.at(twin))
                    literals.push_back(half[d]);
            }
            std::vector<int> weights(literals.size(), 1);
            problem.add(z3::pbeq(literals, weights.data(), count));
        }
    }

    void pair_columns()
    {
        const int longer = 1 - shorter;
        std::vector<std::vector<z3::expr>> partners(p.devices.size());
        std::set<std::string> shorter_nets;
        for (int i : rows[shorter]) {
            shorter_nets.insert(p.devices[i].drain);
            shorter_nets.insert(p.devices[i].source);
        }
        shorter_nets.insert(nothing);

        // a two-device column shares its gate, and either twist of its two diffusion pairs
        for (int i : rows[shorter])
            for (int j : rows[longer]) {
                if (p.devices[i].gate != p.devices[j].gate)
                    continue;
                const std::string stem = p.devices[i].name + "+" + p.devices[j].name;
                z3::expr paired = context.bool_const(("pair@" + stem).c_str());
                z3::expr twisted = context.bool_const(("twist@" + stem).c_str());
                problem.add(z3::implies(paired, half[i] && half[j]));
                partners[i].push_back(paired);
                partners[j].push_back(paired);
                const PlaceDevice& n = p.devices[shorter == 0 ? i : j];
                const PlaceDevice& pm = p.devices[shorter == 0 ? j : i];
                ends[{n.drain, pm.drain}].push_back(paired && !twisted);
                ends[{n.source, pm.source}].push_back(paired && !twisted);
                ends[{n.drain, pm.source}].push_back(paired && twisted);
                ends[{n.source, pm.drain}].push_back(paired && twisted);
            }
        for (int i : rows[shorter]) {
            problem.add(z3::atmost(vector_of(context, partners[i]), 1));
            problem.add(any_of(context, partners[i]) == half[i]);
        }

        // a one-device column's empty side stands where its neighbour needs it
        for (int j : rows[longer]) {
            problem.add(z3::atmost(vector_of(context, partners[j]), 1));
            const z3::expr alone = half[j] && !any_of(context, partners[j]);
            const PlaceDevice& device = p.devices[j];
            for (const std::string& net : {device.drain, device.source}) {
                std::vector<z3::expr> choices;
                for (const auto& other : shorter_nets) {
                    z3::expr choice = context.bool_const(("side@" + device.name + "/" + net + "/" + other).c_str());
                    choices.push_back(choice);
                    ends[longer == 1 ? Vertex{other, net} : Vertex{net, other}].push_back(choice);
                }
                problem.add(z3::atmost(vector_of(context, choices), 1));
                problem.add(any_of(context, choices) == alone);
            }
        }
    }
};

}  // namespace

WidthBound width_bound(const PlaceProblem& problem)
{
    return GraphBound(problem).run();
}

}  // namespace drs
