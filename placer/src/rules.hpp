// Placement rules and cost
#pragma once

#include <array>
#include <string>
#include <vector>

#include "cell.hpp"

namespace crawl {

// One column of one row: the finger in it, or none, with its nets as it is turned
struct Slot {
    int finger = -1;
    int left = 0, gate = 0, right = 0;
    Length half = 0, width = 0;
    bool flipped = false;
    bool empty() const { return finger < 0; }
};

// Both rows over the same columns. Column k of the NMOS row shares its gate centre line
// with column k of the PMOS row.
struct Arrangement {
    std::array<std::vector<Slot>, 2> rows;
    size_t columns() const { return rows[NMOS].size(); }
};

Slot slot_of(const Cell& cell, int finger, bool flipped);

// Whether two neighbours that share a diffusion may stand at the plain gap, with no contact.
// Fingers of unequal width may not, because the step in the Activ needs Act.c from the wider
// gate and Gat.d from the narrower one, more than the plain gap.
bool plain(const Cell& cell, const Slot& left, const Slot& right);

// Cost, compared in order: width in sites, gates that miss their partner in the other row,
// and the summed span of the signal nets in half grid steps
struct Cost {
    long long sites = 0;
    long long unaligned = 0;
    Length span = 0;
    bool operator<(const Cost& other) const;
    bool operator==(const Cost& other) const;
    std::string text(const Limits& limits) const;
};

// Break ties between arrangements of equal cost: the column of each finger in schematic order,
// then whether each is turned, so that a cell places the same way whatever order a search takes
std::vector<int> tie_break(const Cell& cell, const Arrangement& arrangement);


// Rank of an arrangement, by its cost and then by the tie break
struct Rank {
    Cost cost;
    std::vector<int> order;
    bool operator<(const Rank& other) const;
};

Rank rank(const Cell& cell, const Arrangement& arrangement, const Cost& cost);

struct Evaluation {
    Cost cost;
    std::vector<Length> centres;   // gate centre of each column, in grid steps
};

// Place the columns as far left as the rules allow, and price the result
Evaluation evaluate(const Cell& cell, const Limits& limits, const Arrangement& arrangement);

// The same, without the allocation, for the enumerator's inner loop
Cost price(const Cell& cell, const Limits& limits, const Slot* nmos, const Slot* pmos, size_t columns,
           Length* centres, Length* low, Length* high);

}  // namespace crawl
