#include "place_encoding.hpp"

#include "solver.hpp"

#include <algorithm>

namespace drs {

namespace {

std::string image_of(const std::map<std::string, std::string>& image, const std::string& net)
{
    auto found = image.find(net);
    return found == image.end() ? net : found->second;
}

}  // namespace

PlaceEncoding::PlaceEncoding(const PlaceProblem& problem) : p(problem)
{
    split_rows();
    std::vector<std::pair<std::string, std::string>> twins = p.pairs;
    twins.insert(twins.end(), p.images.begin(), p.images.end());
    image = mirror_map(p.where, twins);
    for (const auto& [net, twin] : image)
        if (!nets.count(net))
            throw Error(p.where + ": stage placement: a pair or image names net " + net + ", which no transistor has");
    group_classes();
    series = series_nodes(p.devices, p.ports, p.supplies);
    build();
}

void PlaceEncoding::block(const z3::model& model)
{
    z3::expr_vector chosen(context), reversed(context);
    for (std::size_t c = 0; c < classes.size(); ++c)
        for (std::size_t k = 0; k < free_columns; ++k)
            for (int o = 0; o < 2; ++o)
                if (model.eval(at[c][k][o], true).is_true()) {
                    chosen.push_back(at[c][k][o]);
                    if (!p.mirror)
                        reversed.push_back(at[c][columns - 1 - k][1 - o]);
                }
    problem.add(!z3::mk_and(chosen));
    if (!p.mirror)
        problem.add(!z3::mk_and(reversed));
}

void PlaceEncoding::split_rows()
{
    for (std::size_t d = 0; d < p.devices.size(); ++d) {
        const auto& device = p.devices[d];
        row_devices[device.pmos ? 1 : 0].push_back(static_cast<int>(d));
        nets.insert(device.gate);
        nets.insert(device.drain);
        nets.insert(device.source);
    }
    columns = std::max(row_devices[0].size(), row_devices[1].size());
    if (columns == 0)
        throw Error(p.where + ": stage placement: no transistors");

    // the shorter row leaves columns empty, and each of its gates shares a poly line with the longer row
    std::multiset<std::string> gates[2];
    for (int r = 0; r < 2; ++r)
        for (int d : row_devices[r])
            gates[r].insert(p.devices[d].gate);
    const int shorter = row_devices[0].size() <= row_devices[1].size() ? 0 : 1;
    if (!std::includes(gates[1 - shorter].begin(), gates[1 - shorter].end(), gates[shorter].begin(),
                       gates[shorter].end()))
        throw Error(p.where + ": stage placement: the n and p rows have different gate nets, so no column "
                              "order shares every poly line");
}

int PlaceEncoding::class_index(bool pmos, const std::string& gate, std::string a, std::string b) const
{
    if (b < a)
        std::swap(a, b);
    for (std::size_t c = 0; c < classes.size(); ++c)
        if (classes[c].pmos == pmos && classes[c].gate == gate && classes[c].first == a && classes[c].second == b)
            return static_cast<int>(c);
    return -1;
}

// a class of no transistor, one member for each column that the row leaves empty
bool PlaceEncoding::is_gap(int c) const { return classes[c].members.front() < 0; }

std::string PlaceEncoding::describe(int c) const
{
    if (is_gap(c))
        return std::string(classes[c].pmos ? "the p" : "the n") + " row's empty columns";
    return p.devices[classes[c].members.front()].name;
}

z3::expr PlaceEncoding::empty(int r, std::size_t k)
{
    if (gap_class[r] < 0)
        return context.bool_val(false);
    return at[gap_class[r]][k < free_columns ? k : columns - 1 - k][0];
}

void PlaceEncoding::group_classes()
{
    for (std::size_t d = 0; d < p.devices.size(); ++d) {
        const auto& device = p.devices[d];
        int c = class_index(device.pmos, device.gate, device.drain, device.source);
        if (c < 0) {
            classes.push_back({device.pmos, device.gate, std::min(device.drain, device.source),
                               std::max(device.drain, device.source), {}, -1});
            c = static_cast<int>(classes.size()) - 1;
            row_classes[device.pmos ? 1 : 0].push_back(c);
        }
        classes[c].members.push_back(static_cast<int>(d));
    }
    for (int r = 0; r < 2; ++r)
        if (row_devices[r].size() < columns) {
            classes.push_back({r == 1, "", "", "", std::vector<int>(columns - row_devices[r].size(), -1), -1});
            gap_class[r] = static_cast<int>(classes.size()) - 1;
            row_classes[r].push_back(gap_class[r]);
        }
    free_columns = columns;
    if (!p.mirror)
        return;

    if (columns % 2 != 0)
        throw Error(p.where + ": stage placement: mirror axis cuts a transistor, because the rows hold an odd "
                              "number of columns (" + std::to_string(columns) + ")");
    free_columns = columns / 2;
    for (std::size_t index = 0; index < classes.size(); ++index) {
        Class& c = classes[index];
        const int i = static_cast<int>(index);
        c.image = is_gap(i) ? i
                            : class_index(c.pmos, image_of(image, c.gate), image_of(image, c.first), image_of(image, c.second));
        if (c.image < 0 || classes[c.image].members.size() != c.members.size())
            throw Unsat(p.where + ": stage placement: unsat, " + describe(i) + " has no mirror image among the transistors");
        if (c.image == i && c.members.size() % 2 != 0)
            throw Error(p.where + ": stage placement: mirror axis cuts " + describe(i) +
                        (is_gap(i) ? ", which are an odd number" : ", which is its own mirror image"));
    }
}

z3::expr PlaceEncoding::any(const std::vector<z3::expr>& terms) { return any_of(context, terms); }

// the net on one side of a column: left, right or the gate; a mirrored right half is the image of the left
z3::expr PlaceEncoding::left(int r, std::size_t k, const std::string& net) { return slot_net(r, k, net, 0); }
z3::expr PlaceEncoding::right(int r, std::size_t k, const std::string& net) { return slot_net(r, k, net, 1); }
z3::expr PlaceEncoding::gate(int r, std::size_t k, const std::string& net) { return slot_net(r, k, net, 2); }

z3::expr PlaceEncoding::slot_net(int r, std::size_t k, const std::string& net, int side)
{
    if (k >= free_columns)
        return slot_net(r, columns - 1 - k, image_of(image, net), side == 2 ? 2 : 1 - side);
    std::vector<z3::expr> terms;
    for (int c : row_classes[r])
        for (int o = 0; o < 2; ++o) {
            const Class& cls = classes[c];
            const std::string& candidate = side == 2 ? cls.gate
                                           : (side == 0) == (o == 0) ? cls.first
                                                                      : cls.second;
            if (candidate == net)
                terms.push_back(at[c][k][o]);
        }
    return any(terms);
}

void PlaceEncoding::build()
{
    at.resize(classes.size());
    for (std::size_t c = 0; c < classes.size(); ++c)
        for (std::size_t k = 0; k < free_columns; ++k) {
            const std::string stem = "class" + std::to_string(c) + "@" + std::to_string(k);
            at[c].push_back({context.bool_const((stem + "a").c_str()), context.bool_const((stem + "b").c_str())});
        }

    // one transistor a column, and each class placed as often as it has members
    for (int r = 0; r < 2; ++r) {
        for (std::size_t k = 0; k < free_columns; ++k) {
            std::vector<z3::expr> choices;
            for (int c : row_classes[r])
                for (int o = 0; o < 2; ++o)
                    choices.push_back(at[c][k][o]);
            problem.add(z3::atleast(vector_of(context, choices), 1));
            problem.add(z3::atmost(vector_of(context, choices), 1));
        }
        for (int c : row_classes[r]) {
            z3::expr_vector literals(context);
            std::vector<int> weights;
            std::vector<int> sharing{c};
            if (p.mirror)
                sharing.push_back(classes[c].image);
            for (int member : sharing)
                for (std::size_t k = 0; k < free_columns; ++k)
                    for (int o = 0; o < 2; ++o) {
                        literals.push_back(at[member][k][o]);
                        weights.push_back(1);
                    }
            // a mirrored class and its image share the left half, and the right half holds their images; a
            // class that is its own image is counted twice, so half of it is on the left
            problem.add(z3::pbeq(literals, weights.data(), static_cast<int>(classes[c].members.size())));
        }
    }

    // a mirrored cell and its reversal are the same layout with the pairs exchanged, so one is kept
    if (p.mirror)
        for (std::size_t c = 0; c < classes.size(); ++c)
            if (classes[c].image != static_cast<int>(c)) {
                z3::expr_vector literals(context);
                std::vector<int> weights;
                for (std::size_t k = 0; k < free_columns; ++k)
                    for (int o = 0; o < 2; ++o) {
                        literals.push_back(at[c][k][o]);
                        weights.push_back(1);
                        literals.push_back(at[classes[c].image][k][o]);
                        weights.push_back(-1);
                    }
                problem.add(z3::pbge(literals, weights.data(), 0));
                break;
            }

    if (!p.centre.empty()) {
        if (!p.mirror || !nets.count(p.centre))
            throw Error(p.where + ": stage placement: the centre net " + p.centre +
                        " needs a mirrored cell whose transistors have it");
        for (int r = 0; r < 2; ++r)
            problem.add(right(r, free_columns - 1, p.centre));
    }

    // an empty column has no orientation
    for (int r = 0; r < 2; ++r)
        if (gap_class[r] >= 0)
            for (std::size_t k = 0; k < free_columns; ++k)
                problem.add(!at[gap_class[r]][k][1]);

    // one poly line for both rows, where a column holds two transistors
    for (std::size_t k = 0; k < free_columns; ++k) {
        const z3::expr both = !empty(0, k) && !empty(1, k);
        problem.add(!empty(0, k) || !empty(1, k));
        for (const auto& net : nets)
            problem.add(z3::implies(both, gate(0, k, net) == gate(1, k, net)));
    }

    // width: each gap and each end pays its least cost, and a boolean for every dearer level it reaches
    for (std::size_t k = 1; k < columns; ++k) {
        std::vector<std::pair<z3::expr, Coord>> cases;
        for (int r = 0; r < 2; ++r) {
            std::vector<z3::expr> shared, shared_series, shared_signal, before_signal, after_signal;
            for (const auto& net : nets) {
                z3::expr meet = right(r, k - 1, net) && left(r, k, net);
                shared.push_back(meet);
                if (series.count(net))
                    shared_series.push_back(meet);
                if (!p.supplies.count(net)) {
                    shared_signal.push_back(meet);
                    before_signal.push_back(right(r, k - 1, net));
                    after_signal.push_back(left(r, k, net));
                }
            }
            const z3::expr is_shared = any(shared), is_series = any(shared_series), is_signal = any(shared_signal);
            const z3::expr before = any(before_signal), after = any(after_signal);
            const Coord o = p.costs.offset;
            const z3::expr held = !empty(r, k - 1) && !empty(r, k);
            cases.emplace_back(held && is_shared && is_series, p.costs.uncontacted);
            cases.emplace_back(held && is_shared && !is_series && !is_signal, p.costs.contacted);
            cases.emplace_back(held && is_shared && !is_series && is_signal, p.costs.contacted + 2 * o);
            cases.emplace_back(held && !is_shared && !before && !after, p.costs.broken);
            cases.emplace_back(held && !is_shared && (before != after), p.costs.broken + o);
            cases.emplace_back(held && !is_shared && before && after, p.costs.broken + 2 * o);

            // beside an empty column the row's diffusion ends, and the nearest gates it holds are spaced
            if (gap_class[r] >= 0) {
                const z3::expr left_open = empty(r, k - 1) && !empty(r, k);
                const z3::expr right_open = !empty(r, k - 1) && empty(r, k);
                cases.emplace_back(left_open && !after, p.costs.open);
                cases.emplace_back(left_open && after, p.costs.open + o);
                cases.emplace_back(right_open && !before, p.costs.open);
                cases.emplace_back(right_open && before, p.costs.open + o);
            }
        }
        levels(cases, "gap" + std::to_string(k));
    }
    for (int side = 0; side < 2; ++side) {
        std::vector<z3::expr> outer;
        for (int r = 0; r < 2; ++r)
            for (const auto& net : nets)
                if (!p.supplies.count(net))
                    outer.push_back(side == 0 ? left(r, 0, net) : right(r, columns - 1, net));
        levels({{!any(outer), p.costs.end}, {any(outer), p.costs.end + p.costs.offset}}, "end" + std::to_string(side));
    }

    // spans, in half columns: a net crosses the cut after position c when it appears on both sides of it
    const int positions = static_cast<int>(2 * columns + 1);
    std::map<std::string, std::vector<z3::expr>> crossings;
    for (const auto& net : nets) {
        if (p.supplies.count(net))
            continue;
        std::vector<std::vector<z3::expr>> present(positions);
        for (std::size_t k = 0; k < columns; ++k) {
            present[2 * k + 1].push_back(gate(0, k, net));
            present[2 * k + 1].push_back(gate(1, k, net));
            for (int r = 0; r < 2; ++r) {
                present[2 * k].push_back(left(r, k, net));
                present[2 * k + 2].push_back(right(r, k, net));
            }
        }
        std::vector<z3::expr> before, after;
        for (int c = 0; c < positions; ++c) {
            z3::expr here = context.bool_const((net + "@before" + std::to_string(c)).c_str());
            problem.add(here == (c > 0 ? before.back() || any(present[c]) : any(present[c])));
            before.push_back(here);
        }
        for (int c = positions - 1; c >= 0; --c) {
            z3::expr here = context.bool_const((net + "@after" + std::to_string(c)).c_str());
            problem.add(here == (c < positions - 1 ? after.back() || any(present[c]) : any(present[c])));
            after.push_back(here);
        }
        std::reverse(after.begin(), after.end());
        auto& crossing = crossings[net];
        for (int c = 0; c + 1 < positions; ++c) {
            z3::expr cross = context.bool_const((net + "@cross" + std::to_string(c)).c_str());
            problem.add(cross == (before[c] && after[c + 1]));
            crossing.push_back(cross);
        }
    }
    for (const auto& [first, second] : p.pairs)
        if (crossings.count(first) && crossings.count(second)) {
            z3::expr_vector literals(context);
            std::vector<int> weights;
            for (const auto& cross : crossings.at(first)) {
                literals.push_back(cross);
                weights.push_back(1);
            }
            for (const auto& cross : crossings.at(second)) {
                literals.push_back(cross);
                weights.push_back(-1);
            }
            problem.add(z3::pbeq(literals, weights.data(), 0));
        }
    // a twin net with terminals in both halves crosses the centre line, where the router can't draw it as the
    // mirror image of its twin; only a band carries a pair across
    if (p.mirror)
        for (const auto& [net, twin] : image) {
            if (net > twin || p.banded.count(net))
                continue;
            std::vector<z3::expr> left_half[2];
            for (int side = 0; side < 2; ++side)
                for (std::size_t k = 0; k < free_columns; ++k)
                    for (int r = 0; r < 2; ++r)
                        for (int slot = 0; slot < 3; ++slot)
                            left_half[side].push_back(slot_net(r, k, side == 0 ? net : twin, slot));
            halves.push_back(!(any(left_half[0]) && any(left_half[1])));
        }
    for (const auto& [net, crossing] : crossings)
        wirelength_terms.insert(wirelength_terms.end(), crossing.begin(), crossing.end());

    // no cut is crossed by more signal nets than the tracks that can carry them past a contact
    if (p.crossing_limit > 0)
        for (int c = 0; c + 1 < positions; ++c) {
            z3::expr_vector literals(context);
            for (const auto& [net, crossing] : crossings)
                literals.push_back(crossing[c]);
            problem.add(z3::atmost(literals, static_cast<unsigned>(p.crossing_limit)));
        }
}

z3::expr PlaceEncoding::width_at_most(Coord width)
{
    auto found = width_literals.find(width);
    if (found != width_literals.end())
        return found->second;
    z3::expr literal = context.bool_const(("width<=" + std::to_string(width)).c_str());
    z3::expr_vector literals(context);
    std::vector<int> weights;
    for (const auto& [rung, weight] : width_terms) {
        literals.push_back(rung);
        weights.push_back(static_cast<int>(weight));
    }
    const Coord room = width - base_width - static_cast<Coord>(columns) * p.costs.gate;
    if (room < 0)
        problem.add(!literal);
    else if (!width_terms.empty())
        problem.add(z3::implies(literal, z3::pble(literals, weights.data(), static_cast<int>(room))));
    return width_literals.emplace(width, literal).first->second;
}

z3::expr PlaceEncoding::wirelength_at_most(int wirelength)
{
    auto found = wirelength_literals.find(wirelength);
    if (found != wirelength_literals.end())
        return found->second;
    z3::expr literal = context.bool_const(("wirelength<=" + std::to_string(wirelength)).c_str());
    if (wirelength < 0)
        problem.add(!literal);
    else if (!wirelength_terms.empty())
        problem.add(z3::implies(literal, z3::atmost(vector_of(context, wirelength_terms), static_cast<unsigned>(wirelength))));
    return wirelength_literals.emplace(wirelength, literal).first->second;
}

// every sum of one level from each ladder; a mirrored row's gaps and ends come in equal pairs
std::vector<Coord> PlaceEncoding::reachable_widths() const
{
    std::set<Coord> sums{static_cast<Coord>(columns) * p.costs.gate};
    auto add = [&](const std::vector<Coord>& values, int times) {
        std::set<Coord> next;
        for (Coord sum : sums)
            for (Coord value : values)
                next.insert(sum + times * value);
        sums.swap(next);
    };
    const std::size_t gaps = columns - 1;
    for (std::size_t k = 1; k <= gaps; ++k) {
        if (!p.mirror)
            add(ladders[k - 1], 1);
        else if (2 * k < columns)
            add(ladders[k - 1], 2);
        else if (2 * k == columns)
            add(ladders[k - 1], 1);
    }
    add(ladders[gaps], p.mirror ? 2 : 1);
    if (!p.mirror)
        add(ladders[gaps + 1], 1);
    return {sums.begin(), sums.end()};
}

int PlaceEncoding::spans(const z3::model& model) const
{
    int total = 0;
    for (const auto& cross : wirelength_terms)
        total += model.eval(cross, true).is_true() ? 1 : 0;
    return total;
}

// a cost that is the largest of the cases that hold, as a ladder of booleans with one weight a rung
void PlaceEncoding::levels(const std::vector<std::pair<z3::expr, Coord>>& cases, const std::string& name)
{
    std::vector<Coord> values;
    for (const auto& [condition, cost] : cases)
        values.push_back(cost);
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    ladders.push_back(values);
    base_width += values.front();
    std::vector<z3::expr> rungs;
    for (std::size_t j = 1; j < values.size(); ++j) {
        rungs.push_back(context.bool_const((name + "@" + std::to_string(values[j])).c_str()));
        if (j > 1)
            problem.add(z3::implies(rungs[j - 1], rungs[j - 2]));
        width_terms.emplace_back(rungs.back(), values[j] - values[j - 1]);
    }
    for (const auto& [condition, cost] : cases) {
        const std::size_t j = std::lower_bound(values.begin(), values.end(), cost) - values.begin();
        if (j > 0)
            problem.add(z3::implies(condition, rungs[j - 1]));
    }
}


Placement PlaceEncoding::read(const z3::model& model) const
{
    Placement result;
    for (int r = 0; r < 2; ++r) {
        result.rows[r].resize(columns);
        std::map<int, std::size_t> used;
        auto take = [&](int c, std::size_t k, const std::string& left_net, const std::string& right_net) {
            const Class& cls = classes[c];
            const int device = cls.members.at(used[c]++);
            result.rows[r][k] = {device, device >= 0 && p.devices[device].drain != left_net, left_net, right_net};
        };
        for (int c : row_classes[r])
            for (std::size_t k = 0; k < free_columns; ++k)
                for (int o = 0; o < 2; ++o)
                    if (model.eval(at[c][k][o], true).is_true()) {
                        const Class& cls = classes[c];
                        const std::string& l = o == 0 ? cls.first : cls.second;
                        const std::string& rt = o == 0 ? cls.second : cls.first;
                        take(c, k, l, rt);
                        if (p.mirror)
                            take(cls.image, columns - 1 - k, image_of(image, rt), image_of(image, l));
                    }
    }
    finish(result, p, series);
    return result;
}

void PlaceEncoding::finish(Placement& result, const PlaceProblem& p, const std::set<std::string>& series)
{
    const std::size_t columns = result.rows[0].size();
    for (int r = 0; r < 2; ++r) {
        result.regions[r].assign(columns + 1, Region::end);
        for (std::size_t k = 1; k < columns; ++k) {
            const auto& before = result.rows[r][k - 1];
            const auto& after = result.rows[r][k];
            if (result.empty(r, k - 1) || result.empty(r, k))
                result.regions[r][k] = Region::open;
            else if (before.right != after.left)
                result.regions[r][k] = Region::broken;
            else
                result.regions[r][k] = series.count(after.left) ? Region::uncontacted : Region::contacted;
        }
    }
    auto extra = [&](const std::string& net) {
        return net.empty() || p.supplies.count(net) ? Coord(0) : p.costs.offset;
    };
    auto cost = [&](int r, std::size_t k) {
        const Slot& before = result.rows[r][k - 1];
        const Slot& after = result.rows[r][k];
        switch (result.regions[r][k]) {
        case Region::contacted:
            return p.costs.contacted + 2 * extra(after.left);
        case Region::uncontacted:
            return p.costs.uncontacted;
        case Region::open:
            if (result.empty(r, k - 1) && result.empty(r, k))
                return Coord(0);
            return p.costs.open + (result.empty(r, k - 1) ? extra(after.left) : extra(before.right));
        default:
            return p.costs.broken + extra(before.right) + extra(after.left);
        }
    };
    result.gaps.clear();
    result.ends[0] = p.costs.end + std::max(extra(result.rows[0][0].left), extra(result.rows[1][0].left));
    result.ends[1] = p.costs.end + std::max(extra(result.rows[0][columns - 1].right), extra(result.rows[1][columns - 1].right));
    result.width = result.ends[0] + result.ends[1] + static_cast<Coord>(columns) * p.costs.gate;
    for (std::size_t k = 1; k < columns; ++k) {
        const Coord gap = std::max(cost(0, k), cost(1, k));
        result.gaps.push_back(gap);
        result.width += gap;
    }

    std::map<std::string, std::pair<int, int>> extent;
    auto mark = [&](const std::string& net, int position) {
        if (net.empty() || p.supplies.count(net))
            return;
        auto found = extent.find(net);
        if (found == extent.end())
            extent[net] = {position, position};
        else
            found->second = {std::min(found->second.first, position), std::max(found->second.second, position)};
    };
    for (std::size_t k = 0; k < columns; ++k) {
        mark(column_gate(p, result, k), static_cast<int>(2 * k + 1));
        for (int r = 0; r < 2; ++r) {
            mark(result.rows[r][k].left, static_cast<int>(2 * k));
            mark(result.rows[r][k].right, static_cast<int>(2 * k + 2));
        }
    }
    result.wirelength = 0;
    for (const auto& [net, range] : extent)
        result.wirelength += range.second - range.first;
}

}  // namespace drs
