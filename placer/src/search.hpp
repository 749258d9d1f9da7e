// Local search for a first placement
#pragma once

#include "rules.hpp"

namespace crawl {

struct Searched {
    Arrangement best;
    Cost cost;
    unsigned long long moves = 0;
};

// Improve an arrangement by swaps, turns and reversals within each row. The search is a
// threshold walk with a fixed seed and a fixed count of moves, so it gives the same answer on
// every machine. It only finds an upper bound, which the solver then proves or improves.
Searched search(const Cell& cell, const Limits& limits, unsigned long long moves);

}  // namespace crawl
