// Placement by z3
#pragma once

#include <string>
#include <vector>

#include "rules.hpp"

namespace crawl {

// Encodings that speed the solve. Ranges keep the optimum. Pairing and mirror breaking can lose
// it, so they only guide the search to an upper bound, which the full encoding then proves.
struct Levers {
    bool ranges = true;
    bool pairing = false;
    bool mirror = false;
    bool sums = false;
    unsigned long long search = 200000;  // moves of the local search, or none
    bool trace = false;   // print each call
};

// A part's own optimum, when a cell is placed in parts
struct PartResult {
    std::string name;
    Cost cost;
    unsigned long long effort = 0;
};

struct Solved {
    Arrangement arrangement;
    Evaluation evaluation;
    Cost first;                        // cost of the first placement found
    unsigned long long effort = 0;     // z3's rlimit count after the last call
    unsigned long long calls = 0;
    std::string version;
    std::vector<PartResult> parts;     // empty when the whole cell is decided
};

// Find the cheapest arrangement, or fail when z3 cannot decide within rlimit
Solved solve(const Cell& cell, const Limits& limits, unsigned long long rlimit, const Levers& levers);

// Decide each of a cell's parts alone, within one rlimit for them all, or the whole cell where it has none
Solved solve_in_parts(const Cell& cell, const Limits& limits, unsigned long long rlimit, const Levers& levers);

}  // namespace crawl
