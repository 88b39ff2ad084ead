#include "solver.hpp"

#include <limits>

namespace drs {

Budget::Budget(std::string where, std::string stage, std::uint64_t limit)
    : where(std::move(where)), stage(std::move(stage)), total(limit)
{
    if (total == 0)
        throw Error(place() + ": rlimit must be a positive whole number");
    if (total > std::numeric_limits<unsigned>::max())
        throw Error(place() + ": rlimit " + std::to_string(total) + " is above z3's limit of " +
                    std::to_string(std::numeric_limits<unsigned>::max()));
}

std::uint64_t resource_count(const z3::stats& statistics)
{
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            return statistics.is_uint(i) ? statistics.uint_value(i)
                                         : static_cast<std::uint64_t>(statistics.double_value(i));
    return 0;
}

z3::expr_vector vector_of(z3::context& context, const std::vector<z3::expr>& terms)
{
    z3::expr_vector vector(context);
    for (const auto& term : terms)
        vector.push_back(term);
    return vector;
}

z3::expr any_of(z3::context& context, const std::vector<z3::expr>& terms)
{
    if (terms.empty())
        return context.bool_val(false);
    return z3::mk_or(vector_of(context, terms));
}

namespace {

std::string reason(z3::optimize& problem)
{
    return Z3_optimize_get_reason_unknown(problem.ctx(), problem);
}

std::string reason(z3::solver& problem) { return problem.reason_unknown(); }

}  // namespace

template <typename Problem, typename Check>
z3::check_result Budget::run(Problem& problem, Check check)
{
    if (used >= total)
        throw Undecided(place() + ": rlimit of " + std::to_string(total) + " exhausted", used);

    // the count is kept for the whole context, while the limit set here counts from this check
    const std::uint64_t before = resource_count(problem.statistics());
    z3::params parameters(problem.ctx());
    parameters.set("rlimit", static_cast<unsigned>(total - used));
    problem.set(parameters);
    const z3::check_result result = check();
    const std::uint64_t after = resource_count(problem.statistics());
    used += after > before ? after - before : 0;

    if (result == z3::unknown) {
        const std::string why = reason(problem);
        if (why.find("canceled") != std::string::npos || why.find("resource") != std::string::npos ||
            used >= total)
            throw Undecided(place() + ": rlimit of " + std::to_string(total) + " exhausted after " +
                            std::to_string(used) + " (z3: " + why + ")", used);
        throw Undecided(place() + ": z3 could not decide (" + why + ")", used);
    }
    return result;
}

z3::check_result Budget::check(z3::optimize& problem)
{
    return run(problem, [&] { return problem.check(); });
}

z3::check_result Budget::check(z3::solver& problem)
{
    return run(problem, [&] { return problem.check(); });
}

z3::check_result Budget::check(z3::solver& problem, const z3::expr_vector& assumptions)
{
    return run(problem, [&] { return problem.check(assumptions); });
}

}  // namespace drs
