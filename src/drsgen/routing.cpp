#include "routing.hpp"

#include "solver.hpp"
#include "units.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <set>

namespace drs {

namespace {

class Router {
public:
    Router(const RouteProblem& problem, std::uint64_t rlimit, bool tracked)
        : p(problem), budget(problem.where, "routing", rlimit), tracked(tracked)
    {
    }

    RouteResult run()
    {
        validate();
        build();
        RouteResult result;
        // any matched route first
        if (!solve(result))
            throw Unsat(budget.place() + refusal(), budget.spent());
        if (p.stated) {
            finish(result);
            result.rlimit_spent = budget.spent();
            return result;
        }

        // then shorter ones, and then ones with fewer vias, until none is better or the rounds run out
        int rounds = 0;
        for (const auto* terms : {&length_costs, &via_costs}) {
            result.optimal = false;
            while (p.improve_rounds == 0 || rounds < p.improve_rounds) {
                ++rounds;
                const Coord best = weigh(*terms, result);
                if (best == 0) {
                    result.optimal = true;
                    break;
                }
                problem.push();
                bound(*terms, best - 1);
                RouteResult better;
                const bool found = solve(better);
                problem.pop();
                if (!found) {
                    result.optimal = true;
                    break;
                }
                better.solves += result.solves;
                result = better;
            }
            bound(*terms, weigh(*terms, result));
            if (!result.optimal)
                break;
        }
        finish(result);
        result.rlimit_spent = budget.spent();
        return result;
    }

    // the stated figures in the unsat core, each alone where one is enough
    std::string refusal()
    {
        std::vector<std::size_t> named;
        for (const auto& literal : problem.unsat_core())
            for (std::size_t i = 0; i < figures.size(); ++i)
                if (z3::eq(literal, figures[i].first))
                    named.push_back(i);
        std::sort(named.begin(), named.end());
        if (named.empty())
            return ": unsat, no matched route exists";
        if (named.size() > 1)
            for (std::size_t i : named) {
                z3::expr_vector alone(context);
                alone.push_back(figures[i].first);
                if (budget.check(problem, alone) == z3::unsat)
                    return ": unsat at the stated " + figures[i].second + ", which is below the least at this placement";
            }
        std::string text;
        for (std::size_t i : named)
            text += (text.empty() ? "" : " and ") + figures[i].second;
        return ": unsat at the stated " + text + (named.size() > 1 ? ", which together are" : ", which is") +
               " below the least at this placement";
    }

    // the families in z3's unsat core, or a note that the problem routes once tracked
    std::string families()
    {
        validate();
        build();
        RouteResult result;
        if (solve(result))
            return "the tracked solve found a route, so no core is given";
        std::vector<std::string> named;
        for (const auto& literal : problem.unsat_core()) {
            for (const auto& [family, tracker] : family_literal)
                if (z3::eq(literal, tracker))
                    named.push_back(family);
            for (const auto& [figure, name] : figures)
                if (z3::eq(literal, figure))
                    named.push_back("the stated " + name);
        }
        std::sort(named.begin(), named.end());
        const std::size_t total = family_order.size() + figures.size();
        std::string text = "unsat core (" + std::to_string(named.size()) + " of " + std::to_string(total) +
                           " constraint families):";
        for (const auto& family : named)
            text += "\n  " + family;
        return text;
    }

private:
    const RouteProblem& p;
    Budget budget;
    const bool tracked;
    z3::context context;
    z3::solver problem{context, "QF_FD"};
    // with tracking, every constraint holds under the literal of its family, and an unsat core names families
    std::map<std::string, z3::expr> family_literal;
    std::vector<std::string> family_order;
    struct Term {
        int net, edge, weight;
    };
    std::vector<Term> length_costs, via_costs, via_count;
    std::vector<std::pair<z3::expr, std::string>> figures;
    std::vector<std::map<int, z3::expr>> edge_use, node_use;
    std::vector<std::vector<int>> incident;
    bool mirrored = false;
    std::set<int> growths;

    void validate()
    {
        const int node_count = p.node_count;
        const int edge_count = static_cast<int>(p.edges.size());
        const int net_count = static_cast<int>(p.nets.size());
        for (const auto& edge : p.edges) {
            const bool fixed = edge.kind == EdgeKind::fixed;
            if (fixed != (edge.a < 0 && edge.b < 0))
                throw Error(p.where + ": stage routing: internal error, a fixed shape with nodes or a wire without");
            if (!fixed && (edge.a >= node_count || edge.b >= node_count || edge.a < 0 || edge.b < 0))
                throw Error(p.where + ": stage routing: internal error, an edge ends off the graph");
            if (fixed && (edge.fixed_net < 0 || edge.fixed_net >= net_count))
                throw Error(p.where + ": stage routing: internal error, a fixed shape of no net");
        }
        for (const auto& net : p.nets) {
            for (int terminal : net.terminals)
                if (terminal < 0 || terminal >= node_count)
                    throw Error(p.where + ": stage routing: internal error, a terminal of " + net.name + " is off the graph");
            if (!net.allowed.empty() && static_cast<int>(net.allowed.size()) != edge_count)
                throw Error(p.where + ": stage routing: internal error, the edge list of " + net.name + " is short");
        }
        for (const auto& [first, second] : p.pairs)
            if (first < 0 || second < 0 || first >= net_count || second >= net_count)
                throw Error(p.where + ": stage routing: internal error, a pair names no net");
        for (const auto& rule : p.area_rules) {
            bool inside = rule.edge >= 0 && rule.edge < edge_count;
            for (const auto& fill : rule.fills)
                for (int e : fill)
                    inside = inside && e >= 0 && e < edge_count;
            for (int e : rule.growths)
                inside = inside && e >= 0 && e < edge_count;
            if (!inside)
                throw Error(p.where + ": stage routing: internal error, an area rule names an edge off the graph");
        }
        mirrored = !p.net_image.empty();
        if (mirrored && (p.node_image.size() != static_cast<std::size_t>(p.node_count) || p.edge_image.size() != p.edges.size() ||
                         p.net_image.size() != p.nets.size()))
            throw Error(p.where + ": stage routing: internal error, the mirror maps do not cover the graph");
    }

    void require(const z3::expr& constraint, const std::string& family)
    {
        if (!tracked) {
            problem.add(constraint);
            return;
        }
        auto found = family_literal.find(family);
        if (found == family_literal.end()) {
            found = family_literal.emplace(family, context.bool_const(("family" + std::to_string(family_order.size())).c_str())).first;
            family_order.push_back(family);
        }
        problem.add(z3::implies(found->second, constraint));
    }

    z3::expr_vector assumptions()
    {
        z3::expr_vector literals(context);
        for (const auto& family : family_order)
            literals.push_back(family_literal.at(family));
        return literals;
    }

    std::string name_of(int net) const { return p.nets[net].name; }

    // whether a net may use an edge at all, without building an expression
    bool may_use(int net, int edge) const
    {
        const RouteEdge& e = p.edges[edge];
        if (e.kind == EdgeKind::fixed)
            return e.fixed_net == net;
        return edge_use[net].count(edge) > 0;
    }

    std::vector<int> users(int edge) const
    {
        std::vector<int> nets;
        for (int n = 0; n < static_cast<int>(p.nets.size()); ++n)
            if (may_use(n, edge))
                nets.push_back(n);
        return nets;
    }

    // a net's use of an edge: a variable, or a constant for fixed shapes and edges it may not use
    z3::expr uses(int net, int edge)
    {
        const RouteEdge& e = p.edges[edge];
        if (e.kind == EdgeKind::fixed)
            return context.bool_val(e.fixed_net == net);
        auto found = edge_use[net].find(edge);
        return found == edge_use[net].end() ? context.bool_val(false) : found->second;
    }

    z3::expr any(const std::vector<z3::expr>& terms) { return any_of(context, terms); }

    // the weighted sum of the first list equals that of the second, plus a constant
    void balance(const std::vector<std::pair<z3::expr, int>>& first, const std::vector<std::pair<z3::expr, int>>& second,
                 const std::string& family, int constant = 0)
    {
        z3::expr_vector literals(context);
        std::vector<int> weights;
        auto add = [&](const std::pair<z3::expr, int>& term, int sign) {
            z3::expr simple = term.first.simplify();
            if (simple.is_true())
                constant -= sign * term.second;
            else if (!simple.is_false()) {
                literals.push_back(term.first);
                weights.push_back(sign * term.second);
            }
        };
        for (const auto& term : first)
            add(term, 1);
        for (const auto& term : second)
            add(term, -1);
        if (literals.empty()) {
            if (constant != 0)
                require(context.bool_val(false), family);
            return;
        }
        require(z3::pbeq(literals, weights.data(), constant), family);
    }

    // false when no route exists; loops and loose pieces are cut and the solve repeated
    bool solve(RouteResult& result)
    {
        for (;;) {
            ++result.solves;
            z3::expr_vector literals = tracked ? assumptions() : z3::expr_vector(context);
            for (const auto& figure : figures)
                literals.push_back(figure.first);
            const z3::check_result answer = literals.empty() ? budget.check(problem) : budget.check(problem, literals);
            if (answer == z3::unsat)
                return false;
            read(problem.get_model(), result);
            if (!cut(result))
                return true;
        }
    }

    static Coord weigh(const std::vector<Term>& terms, const RouteResult& result)
    {
        std::set<std::pair<int, int>> used;
        for (std::size_t n = 0; n < result.edges.size(); ++n)
            for (int e : result.edges[n])
                used.emplace(static_cast<int>(n), e);
        Coord total = 0;
        for (const auto& term : terms)
            if (used.count({term.net, term.edge}))
                total += term.weight;
        return total;
    }

    z3::expr at_most(const std::vector<Term>& terms, Coord most)
    {
        if (terms.empty())
            return context.bool_val(most >= 0);
        z3::expr_vector literals(context);
        std::vector<int> weights;
        for (const auto& term : terms) {
            literals.push_back(edge_use[term.net].at(term.edge));
            weights.push_back(term.weight);
        }
        return z3::pble(literals, weights.data(), static_cast<int>(most));
    }

    void bound(const std::vector<Term>& terms, Coord most)
    {
        if (!terms.empty())
            problem.add(at_most(terms, most));
    }

    z3::expr variable(const std::string& name) { return context.bool_const(name.c_str()); }

    void build()
    {
        const int net_count = static_cast<int>(p.nets.size());
        edge_use.assign(net_count, {});
        node_use.assign(net_count, {});
        incident.assign(p.node_count, {});
        for (const auto& rule : p.area_rules)
            growths.insert(rule.growths.begin(), rule.growths.end());
        for (std::size_t e = 0; e < p.edges.size(); ++e)
            if (p.edges[e].kind != EdgeKind::fixed) {
                incident[p.edges[e].a].push_back(static_cast<int>(e));
                incident[p.edges[e].b].push_back(static_cast<int>(e));
            }

        for (int n = 0; n < net_count; ++n) {
            const RouteNet& net = p.nets[n];
            const bool alone = net.terminals.size() < 2 && net.needs_edge.empty();
            for (std::size_t e = 0; e < p.edges.size(); ++e) {
                const RouteEdge& edge = p.edges[e];
                if (edge.kind == EdgeKind::fixed || alone || (!net.allowed.empty() && !net.allowed[e]))
                    continue;
                edge_use[n].emplace(static_cast<int>(e), variable(net.name + "@e" + std::to_string(e)));
                for (int node : {edge.a, edge.b})
                    if (!node_use[n].count(node))
                        node_use[n].emplace(node, variable(net.name + "@v" + std::to_string(node)));
            }
            for (int terminal : net.terminals) {
                if (!node_use[n].count(terminal))
                    node_use[n].emplace(terminal, variable(net.name + "@v" + std::to_string(terminal)));
                require(node_use[n].at(terminal), "net " + net.name + " holds its terminals");
            }
        }

        // edges hold their nodes, and a node is held only through an edge or as a terminal
        for (int n = 0; n < net_count; ++n) {
            const auto& terminals = p.nets[n].terminals;
            const auto& needs = p.nets[n].needs_edge;
            const std::string family = "net " + name_of(n) + " is connected";
            for (const auto& [e, use] : edge_use[n])
                require(z3::implies(use, node_use[n].at(p.edges[e].a) && node_use[n].at(p.edges[e].b)), family);
            for (const auto& [v, held] : node_use[n]) {
                std::vector<z3::expr> edges;
                for (int e : incident[v])
                    if (edge_use[n].count(e))
                        edges.push_back(edge_use[n].at(e));
                const bool terminal = std::find(terminals.begin(), terminals.end(), v) != terminals.end();
                if (!terminal || std::find(needs.begin(), needs.end(), v) != needs.end())
                    require(z3::implies(held, any(edges)), family);
            }
            flows(n);
        }

        // one net a node
        for (int v = 0; v < p.node_count; ++v) {
            z3::expr_vector holders(context);
            for (int n = 0; n < net_count; ++n)
                if (node_use[n].count(v))
                    holders.push_back(node_use[n].at(v));
            if (holders.size() > 1)
                require(z3::atmost(holders, 1), "one net a node");
        }

        for (const auto& conflict : p.conflicts)
            add_conflict(conflict);

        for (const auto& rule : p.area_rules)
            keep_area(rule);

        for (const auto& [first, second] : p.pairs)
            match(first, second);

        if (mirrored)
            for (int n = 0; n < net_count; ++n) {
                if (!p.unmirrored.empty() && p.unmirrored[n])
                    continue;
                for (const auto& [e, use] : edge_use[n]) {
                    const int image = p.edge_image[e];
                    if (image < 0)
                        throw Error(p.where + ": stage routing: internal error, edge " + std::to_string(e) +
                                    " has no mirror image");
                    require(use == uses(p.net_image[n], image), "net " + name_of(n) + " mirrors " + name_of(p.net_image[n]));
                }
            }

        for (const auto& band : p.band_pairs) {
            const std::string family = "band " + name_of(band.first) + "/" + name_of(band.second) + " half-turn image";
            for (int n : {band.first, band.second}) {
                const int twin = n == band.first ? band.second : band.first;
                for (const auto& [e, use] : edge_use[n]) {
                    const int image = band.image[e];
                    require(use == (image < 0 ? context.bool_val(false) : uses(twin, image)), family);
                }
            }
        }
        for (const auto& [n, e] : p.forced)
            require(uses(n, e), "band crossing of " + name_of(n));

        // least length, then fewest vias, pads and growths
        for (int n = 0; n < net_count; ++n)
            for (const auto& [e, use] : edge_use[n]) {
                const RouteEdge& edge = p.edges[e];
                if ((edge.kind == EdgeKind::metal1 || edge.kind == EdgeKind::metal2) && edge.length > 0)
                    length_costs.push_back({n, e, static_cast<int>(edge.length)});
                else if (edge.kind == EdgeKind::via || edge.kind == EdgeKind::pad || growths.count(e))
                    via_costs.push_back({n, e, 1});
                if (edge.kind == EdgeKind::via)
                    via_count.push_back({n, e, 1});
            }

        // stated figures are assumptions, so that an unsat core can name them
        auto state = [&](const std::vector<Term>& terms, Coord most, const std::string& name) {
            z3::expr literal = variable("stated " + name);
            problem.add(z3::implies(literal, at_most(terms, most)));
            figures.emplace_back(literal, name);
        };
        if (p.stated && p.length_limit >= 0)
            state(length_costs, p.length_limit, "route length of " + to_microns(p.length_limit) + " um");
        if (p.stated && p.via_limit >= 0)
            state(via_count, p.via_limit, "via count of " + std::to_string(p.via_limit));
    }

    // one unit of flow from the first terminal to each other terminal, on used edges only
    void flows(int n)
    {
        const auto& terminals = p.nets[n].terminals;
        if (terminals.size() < 2 || edge_use[n].empty())
            return;
        const int root = terminals.front();
        const std::string& name = p.nets[n].name;
        for (std::size_t i = 1; i < terminals.size(); ++i) {
            const int sink = terminals[i];
            // forward runs from a to b
            std::map<int, std::pair<z3::expr, z3::expr>> flow;
            // a growth ends nowhere, so it carries no flow
            for (const auto& [e, use] : edge_use[n]) {
                if (growths.count(e))
                    continue;
                const std::string stem = name + "@f" + std::to_string(i) + "e" + std::to_string(e);
                z3::expr forward = variable(stem + "+"), backward = variable(stem + "-");
                require(z3::implies(forward || backward, use), "net " + name + " is connected");
                require(!(forward && backward), "net " + name + " is connected");
                flow.emplace(e, std::make_pair(forward, backward));
            }
            for (const auto& [v, held] : node_use[n]) {
                std::vector<std::pair<z3::expr, int>> in, out;
                for (int e : incident[v]) {
                    auto found = flow.find(e);
                    if (found == flow.end())
                        continue;
                    const bool from_a = p.edges[e].a == v;
                    out.emplace_back(from_a ? found->second.first : found->second.second, 1);
                    in.emplace_back(from_a ? found->second.second : found->second.first, 1);
                }
                const int demand = v == sink ? 1 : v == root ? -1 : 0;
                balance(in, out, "net " + name + " is connected", demand);
            }
        }
    }

    void add_conflict(const Conflict& conflict)
    {
        const RouteEdge& first = p.edges[conflict.first];
        const RouteEdge& second = p.edges[conflict.second];
        if (first.kind == EdgeKind::fixed && second.kind == EdgeKind::fixed)
            return;
        const std::vector<int> second_users = users(conflict.second);
        for (int n : users(conflict.first)) {
            z3::expr mine = uses(n, conflict.first);
            for (int m : second_users)
                if (m != n)
                    require(!(mine && uses(m, conflict.second)), "shapes of two nets apart");
            if (conflict.spacing) {
                if (!may_use(n, conflict.second))
                    continue;
                const z3::expr both = mine && uses(n, conflict.second);
                std::vector<z3::expr> closing;
                for (int bridge : conflict.bridges)
                    closing.push_back(uses(n, bridge));
                require(z3::implies(both, any(closing)), "no notch within a net");
            }
        }
    }

    void keep_area(const AreaRule& rule)
    {
        for (int n : users(rule.edge)) {
            const z3::expr used = uses(n, rule.edge);
            std::vector<z3::expr> ways;
            for (const auto& fill : rule.fills) {
                z3::expr_vector all(context);
                for (int e : fill)
                    all.push_back(uses(n, e));
                ways.push_back(z3::mk_and(all));
            }
            for (int e : rule.growths)
                ways.push_back(uses(n, e));
            require(z3::implies(used, any(ways)), "pads keep the Metal1 minimum area");
        }
    }

    std::vector<std::pair<z3::expr, int>> length_terms(int net, EdgeKind kind)
    {
        std::vector<std::pair<z3::expr, int>> terms;
        for (const auto& [e, use] : edge_use[net])
            if (p.edges[e].kind == kind)
                terms.emplace_back(use, kind == EdgeKind::via ? 1 : static_cast<int>(p.edges[e].length));
        return terms;
    }

    // run of net beside every edge of neighbour
    std::vector<std::pair<z3::expr, int>> run_terms(int net, int neighbour)
    {
        std::vector<std::pair<z3::expr, int>> terms;
        for (const auto& parallel : p.parallels)
            for (int side = 0; side < 2; ++side) {
                const int mine = side == 0 ? parallel.first : parallel.second;
                const int theirs = side == 0 ? parallel.second : parallel.first;
                if (may_use(net, mine) && may_use(neighbour, theirs))
                    terms.emplace_back(uses(net, mine) && uses(neighbour, theirs), static_cast<int>(parallel.run));
            }
        return terms;
    }

    int twin_of(int net) const
    {
        for (const auto& [a, b] : p.pairs) {
            if (net == a)
                return b;
            if (net == b)
                return a;
        }
        return net;
    }

    void match(int first, int second)
    {
        const std::string pair = "pair " + name_of(first) + "/" + name_of(second);
        balance(length_terms(first, EdgeKind::metal1), length_terms(second, EdgeKind::metal1), pair + " Metal1 length");
        balance(length_terms(first, EdgeKind::metal2), length_terms(second, EdgeKind::metal2), pair + " Metal2 length");
        balance(length_terms(first, EdgeKind::via), length_terms(second, EdgeKind::via), pair + " Via1 count");
        for (int m = 0; m < static_cast<int>(p.nets.size()); ++m)
            if (m != first)
                balance(run_terms(first, m), run_terms(second, twin_of(m)),
                        pair + " parallel run beside " + (m == second ? name_of(m) + " (each other)" : name_of(m)));
    }

    void read(const z3::model& model, RouteResult& result)
    {
        result.edges.assign(p.nets.size(), {});
        for (std::size_t n = 0; n < p.nets.size(); ++n)
            for (const auto& [e, use] : edge_use[n])
                if (model.eval(use, true).is_true())
                    result.edges[n].push_back(e);
    }

    // cuts every loop and every piece not joined to the first terminal; false when each net is a tree
    bool cut(const RouteResult& result)
    {
        bool added = false;
        for (std::size_t n = 0; n < p.nets.size(); ++n) {
            const auto& net = p.nets[n];
            if (result.edges[n].empty())
                continue;
            std::map<int, int> parent;
            std::function<int(int)> find = [&](int v) {
                auto it = parent.find(v);
                if (it == parent.end())
                    return parent[v] = v;
                return it->second == v ? v : it->second = find(it->second);
            };
            // a side net's forced edges join last, so that the loops they close are the ones it may keep
            std::vector<int> order = result.edges[n];
            std::set<int> forced;
            for (const auto& [net_index, e] : p.forced)
                if (net_index == static_cast<int>(n))
                    forced.insert(e);
            std::stable_partition(order.begin(), order.end(), [&](int e) { return !forced.count(e); });
            int allowed = p.loops.empty() ? 0 : p.loops[n];
            std::vector<int> closing;
            for (int e : order) {
                const int a = find(p.edges[e].a), b = find(p.edges[e].b);
                if (a != b)
                    parent[a] = b;
                else if (forced.count(e) && allowed > 0)
                    --allowed;
                else
                    closing.push_back(e);
            }
            const int root = net.terminals.empty() ? find(p.edges[result.edges[n].front()].a) : find(net.terminals.front());
            std::map<int, std::vector<int>> pieces;
            for (const auto& [v, unused] : parent)
                pieces[find(v)].push_back(v);
            for (const auto& [head, members] : pieces)
                if (head != root) {
                    add_cut(static_cast<int>(n), members);
                    added = true;
                }
            for (int e : closing) {
                add_loop_cut(static_cast<int>(n), result.edges[n], e);
                added = true;
            }
        }
        return added;
    }

    // a used node of the piece needs a used edge that leaves it
    void add_cut(int net, const std::vector<int>& members)
    {
        const std::set<int> inside(members.begin(), members.end());
        std::vector<z3::expr> leaving;
        for (const auto& [e, use] : edge_use[net])
            if ((inside.count(p.edges[e].a) > 0) != (inside.count(p.edges[e].b) > 0))
                leaving.push_back(use);
        const z3::expr out = any(leaving);
        for (int v : members)
            if (node_use[net].count(v))
                require(z3::implies(node_use[net].at(v), out), "net " + name_of(net) + " is one piece");
    }

    // the loop that the closing edge makes through the other used edges
    void add_loop_cut(int net, const std::vector<int>& used, int closing)
    {
        std::map<int, std::vector<std::pair<int, int>>> adjacent;
        for (int e : used)
            if (e != closing) {
                adjacent[p.edges[e].a].emplace_back(p.edges[e].b, e);
                adjacent[p.edges[e].b].emplace_back(p.edges[e].a, e);
            }
        const int start = p.edges[closing].a, goal = p.edges[closing].b;
        std::map<int, std::pair<int, int>> from{{start, {-1, -1}}};
        std::vector<int> queue{start};
        for (std::size_t i = 0; i < queue.size() && !from.count(goal); ++i)
            for (const auto& [next, e] : adjacent[queue[i]])
                if (!from.count(next)) {
                    from[next] = {queue[i], e};
                    queue.push_back(next);
                }
        z3::expr_vector loop(context);
        loop.push_back(edge_use[net].at(closing));
        if (from.count(goal))
            for (int v = goal; from.at(v).first >= 0; v = from.at(v).first)
                loop.push_back(edge_use[net].at(from.at(v).second));
        require(!z3::mk_and(loop), "net " + name_of(net) + " is a tree");
    }

    void finish(RouteResult& result)
    {
        for (const auto& edges : result.edges)
            for (int e : edges) {
                const RouteEdge& edge = p.edges[e];
                if (edge.kind == EdgeKind::metal1 || edge.kind == EdgeKind::metal2)
                    result.length += edge.length;
                else if (edge.kind == EdgeKind::via)
                    ++result.vias;
                else if (edge.kind == EdgeKind::pad)
                    ++result.pads;
            }
    }
};

}  // namespace

RouteResult route(const RouteProblem& problem)
{
    return Router(problem, problem.rlimit, false).run();
}

std::string unsat_core(const RouteProblem& problem)
{
    try {
        return Router(problem, problem.rlimit, true).families();
    } catch (const Error& error) {
        return "the unsat core is undecided (" + std::string(error.what()) + ")";
    }
}

}  // namespace drs
