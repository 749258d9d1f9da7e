// Exhaustive placement
#pragma once

#include "rules.hpp"

namespace crawl {

constexpr size_t ENUMERATOR_MOST_FINGERS = 6;
constexpr unsigned long long ENUMERATOR_CANDIDATE_LIMIT = 10000000000ULL;

struct Enumerated {
    Arrangement best;
    Evaluation evaluation;
    unsigned long long candidates = 0;
};

// Try every order and orientation of both rows together and keep the first of the cheapest
Enumerated enumerate(const Cell& cell, const Limits& limits, unsigned long long candidate_limit);

}  // namespace crawl
