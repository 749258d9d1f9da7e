// Placement by z3
#pragma once

#include <string>

#include "rules.hpp"

namespace crawl {

struct Solved {
    Arrangement arrangement;
    Evaluation evaluation;
    unsigned long long effort = 0;   // z3's rlimit count
    std::string version;
};

// Find the cheapest arrangement, or fail when z3 cannot decide within rlimit
Solved solve(const Cell& cell, const Limits& limits, unsigned rlimit);

}  // namespace crawl
