// Exhaustive placement
#include "enumerator.hpp"

#include <algorithm>

namespace crawl {

namespace {

// Every way of putting one row's fingers into the columns, each finger either way round
std::vector<std::vector<Slot>> row_arrangements(const Cell& cell, const std::vector<int>& fingers, size_t columns)
{
    std::vector<int> order(columns - fingers.size(), -1);
    order.insert(order.end(), fingers.begin(), fingers.end());
    std::sort(order.begin(), order.end());
    std::vector<std::vector<Slot>> found;
    do {
        for (unsigned long mask = 0; mask < (1UL << fingers.size()); ++mask) {
            std::vector<Slot> row(columns);
            int turned = 0;
            for (size_t k = 0; k < columns; ++k) {
                if (order[k] < 0) continue;
                row[k] = slot_of(cell, order[k], (mask >> turned) & 1);
                ++turned;
            }
            found.push_back(row);
        }
    } while (std::next_permutation(order.begin(), order.end()));
    return found;
}

}  // namespace

Enumerated enumerate(const Cell& cell, const Limits& limits, unsigned long long candidate_limit)
{
    std::vector<int> rows[2] = {cell.row(NMOS), cell.row(PMOS)};
    for (int row : {NMOS, PMOS})
        if (rows[row].size() > ENUMERATOR_MOST_FINGERS)
            throw InputError(cell.name + " has " + std::to_string(rows[row].size()) + " fingers in the " + row_name(row) +
                             " row, and the enumerator takes at most " + std::to_string(ENUMERATOR_MOST_FINGERS));
    size_t columns = std::max(rows[NMOS].size(), rows[PMOS].size());
    auto nmos = row_arrangements(cell, rows[NMOS], columns);
    auto pmos = row_arrangements(cell, rows[PMOS], columns);

    Enumerated result;
    std::vector<Length> centres(columns), low(cell.nets.size()), high(cell.nets.size());
    bool found = false;
    Rank best;
    for (const auto& lower : nmos)
        for (const auto& upper : pmos) {
            if (++result.candidates > candidate_limit)
                throw InputError(cell.name + ": passed the limit of " + std::to_string(candidate_limit) + " candidates");
            Cost cost = price(cell, limits, lower.data(), upper.data(), columns, centres.data(), low.data(), high.data());
            if (found && best.cost < cost) continue;

            // Keep the candidate that ranks first
            Arrangement candidate;
            candidate.rows[NMOS] = lower;
            candidate.rows[PMOS] = upper;
            Rank ranked = rank(cell, candidate, cost);
            if (!found || ranked < best) {
                found = true;
                best = ranked;
                result.best = candidate;
            }
        }
    result.evaluation = evaluate(cell, limits, result.best);
    return result;
}

}  // namespace crawl
