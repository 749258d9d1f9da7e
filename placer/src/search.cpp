// Local search for a first placement
#include "search.hpp"

#include <algorithm>
#include <cstdint>
#include <iterator>

namespace crawl {

namespace {

// A small generator whose sequence is the same everywhere, unlike the library's distributions
class Random {
public:
    explicit Random(uint64_t seed) : state(seed) {}
    uint64_t next()
    {
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return state;
    }
    size_t below(size_t bound) { return static_cast<size_t>(next() % bound); }

private:
    uint64_t state;
};

// Weigh the lexicographic cost as one number for the walk, in half grid steps of span. Each round
// weighs a site and an unaligned gate differently, since no one weighting finds every optimum.
struct Weights {
    long long site, gate;
    long long of(const Cost& cost) const { return cost.sites * site + cost.unaligned * gate + cost.span; }
};
const Weights ROUNDS[] = {{20000, 500}, {100000, 2000}, {40000, 1000}, {4000, 1000}};

}  // namespace

Searched search(const Cell& cell, const Limits& limits, unsigned long long moves)
{
    std::vector<int> rows[2] = {cell.row(NMOS), cell.row(PMOS)};
    size_t columns = std::max(rows[NMOS].size(), rows[PMOS].size());

    // Start from schematic order, with the shorter row's empty columns at its end
    Arrangement current;
    for (int row : {NMOS, PMOS}) {
        current.rows[row].assign(columns, Slot());
        for (size_t k = 0; k < rows[row].size(); ++k) current.rows[row][k] = slot_of(cell, rows[row][k], false);
    }
    std::vector<Length> centres(columns), low(cell.nets.size()), high(cell.nets.size());
    auto price_of = [&](const Arrangement& arrangement) {
        return price(cell, limits, arrangement.rows[NMOS].data(), arrangement.rows[PMOS].data(), columns, centres.data(),
                     low.data(), high.data());
    };

    Searched found;
    found.best = current;
    found.cost = price_of(current);
    Rank best = rank(cell, current, found.cost);
    Random random(0x5eed5eedULL);
    if (columns < 2) return found;

    // Walk from the best arrangement so far in each round
    unsigned long long each = moves / std::size(ROUNDS);
    for (const Weights& weights : ROUNDS) {
        current = found.best;
        long long now = weights.of(found.cost);
        for (unsigned long long move = 0; move < each; ++move) {
            // Lower the threshold in steps from 7000 half steps of span to nothing
            long long threshold = std::max(0LL, static_cast<long long>(8000 * (each - move) / each) - 1000);

            Arrangement trial = current;
            size_t a = random.below(columns), b = random.below(columns);
            if (a > b) std::swap(a, b);
            size_t kind = random.below(4);
            int row = static_cast<int>(random.below(3));
            for (int r : {NMOS, PMOS}) {
                // Move one row, or both together so that their columns stay paired
                if (row != 2 && row != r) continue;
                auto& slots = trial.rows[r];
                if (kind == 0) {
                    std::swap(slots[a], slots[b]);
                } else if (kind == 1) {
                    if (!slots[a].empty()) slots[a] = slot_of(cell, slots[a].finger, !slots[a].flipped);
                } else if (kind == 2) {
                    // Reverse a stretch and turn each finger in it, as a folded chain would be
                    std::reverse(slots.begin() + a, slots.begin() + b + 1);
                    for (size_t k = a; k <= b; ++k)
                        if (!slots[k].empty()) slots[k] = slot_of(cell, slots[k].finger, !slots[k].flipped);
                } else {
                    std::rotate(slots.begin() + a, slots.begin() + a + 1, slots.begin() + b + 1);
                }
            }

            // Keep identical fingers of one device in index order, as the solver does
            bool ordered = true;
            for (int r : {NMOS, PMOS}) {
                const auto& line = trial.rows[r];
                for (size_t k = 0; k < columns && ordered; ++k)
                    for (size_t j = k + 1; j < columns && ordered; ++j)
                        if (!line[k].empty() && !line[j].empty() &&
                            cell.fingers[line[k].finger].device == cell.fingers[line[j].finger].device &&
                            line[k].finger > line[j].finger)
                            ordered = false;
            }
            if (!ordered) continue;

            Cost cost = price_of(trial);
            if (weights.of(cost) > now + threshold) continue;
            current = trial;
            now = weights.of(cost);
            Rank ranked = rank(cell, trial, cost);
            if (ranked < best) {
                best = ranked;
                found.best = trial;
                found.cost = cost;
            }
        }
    }
    found.moves = each * std::size(ROUNDS);
    return found;
}

}  // namespace crawl
