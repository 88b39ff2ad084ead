#pragma once

#include "gds/layout.hpp"

#include <cstdint>
#include <string>
#include <vector>
#include <z3++.h>

namespace drs {

// a solve that proved no solution exists
struct Unsat : Error {
    Unsat(const std::string& what, std::uint64_t spent = 0) : Error(what), spent(spent) {}
    std::uint64_t spent;  // rlimit used to prove it
};

// a solve that ran out of its rlimit, or that z3 gave up, with no answer either way
struct Undecided : Error {
    Undecided(const std::string& what, std::uint64_t spent = 0) : Error(what), spent(spent) {}
    std::uint64_t spent;
};

// z3 work is bounded by its resource count (rlimit), never by seconds, so a
// result does not depend on machine load
class Budget {
public:
    Budget(std::string where, std::string stage, std::uint64_t limit);

    // sat or unsat; throws when the limit runs out or z3 gives up
    z3::check_result check(z3::optimize& problem);
    z3::check_result check(z3::solver& problem);
    z3::check_result check(z3::solver& problem, const z3::expr_vector& assumptions);

    std::uint64_t spent() const { return used; }
    std::uint64_t limit() const { return total; }
    std::string place() const { return where + ": stage " + stage; }

private:
    std::string where, stage;
    std::uint64_t total = 0;
    std::uint64_t used = 0;

    template <typename Problem, typename Check>
    z3::check_result run(Problem& problem, Check check);
};

std::uint64_t resource_count(const z3::stats& statistics);

// the disjunction of the terms, false when there are none
z3::expr any_of(z3::context& context, const std::vector<z3::expr>& terms);

z3::expr_vector vector_of(z3::context& context, const std::vector<z3::expr>& terms);

}  // namespace drs
