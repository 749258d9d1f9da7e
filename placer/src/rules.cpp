// Placement rules and cost
#include "rules.hpp"

#include <algorithm>
#include <cstdio>
#include <limits>

namespace crawl {

Slot slot_of(const Cell& cell, int finger, bool flipped)
{
    const Finger& one = cell.fingers[finger];
    Slot slot;
    slot.finger = finger;
    slot.left = flipped ? one.drain : one.source;
    slot.right = flipped ? one.source : one.drain;
    slot.gate = one.gate;
    slot.half = one.half();
    slot.width = one.width;
    slot.flipped = flipped;
    return slot;
}

std::vector<int> tie_break(const Cell& cell, const Arrangement& arrangement)
{
    size_t count = cell.fingers.size();
    std::vector<int> key(2 * count, -1);
    for (const auto& row : arrangement.rows)
        for (size_t k = 0; k < row.size(); ++k)
            if (!row[k].empty()) key[row[k].finger] = static_cast<int>(k), key[count + row[k].finger] = row[k].flipped;
    return key;
}

Rank rank(const Cell& cell, const Arrangement& arrangement, const Cost& cost)
{
    return {cost, tie_break(cell, arrangement)};
}

bool Rank::operator<(const Rank& other) const
{
    if (cost < other.cost || other.cost < cost) return cost < other.cost;
    return order < other.order;
}

bool Cost::operator<(const Cost& other) const
{
    if (sites != other.sites) return sites < other.sites;
    if (unaligned != other.unaligned) return unaligned < other.unaligned;
    return span < other.span;
}

bool Cost::operator==(const Cost& other) const
{
    return sites == other.sites && unaligned == other.unaligned && span == other.span;
}

std::string Cost::text(const Limits& limits) const
{
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, "sites %lld unaligned %lld span %.4f um", sites, unaligned,
                  limits.microns(span) / 2);
    return buffer;
}

bool plain(const Cell& cell, const Slot& left, const Slot& right)
{
    return !cell.needs_contact[right.left] && left.width == right.width;
}

Cost price(const Cell& cell, const Limits& limits, const Slot* nmos, const Slot* pmos, size_t columns,
           Length* centres, Length* low, Length* high)
{
    const Slot* rows[2] = {nmos, pmos};
    int last[2] = {-1, -1};
    static const int bump_order[3] = {PMOS, NMOS, PMOS};

    // Place each column at the largest of what its two fingers need
    for (size_t k = 0; k < columns; ++k) {
        Length centre = 0;
        int before[2] = {last[0], last[1]};
        for (int row = 0; row < 2; ++row) {
            const Slot& slot = rows[row][k];
            if (slot.empty()) continue;
            Length need;
            int j = before[row];
            if (j < 0) {
                need = limits.edge() + slot.half;
            } else {
                const Slot& previous = rows[row][j];
                Length gap = limits.island_break();
                if (previous.right == slot.left)
                    gap = plain(cell, previous, slot) ? limits.plain_gap : limits.contacted_gap;
                need = centres[j] + previous.half + gap + slot.half;
            }
            centre = std::max(centre, need);
        }

        // Move past the band between a plain and a contacted gap, which no rule allows
        for (int row : bump_order) {
            const Slot& slot = rows[row][k];
            int j = before[row];
            if (slot.empty() || j < 0) continue;
            const Slot& previous = rows[row][j];
            if (previous.right != slot.left || !plain(cell, previous, slot)) continue;
            Length gap = centre - centres[j] - previous.half - slot.half;
            if (gap > limits.plain_gap && gap < limits.contacted_gap)
                centre = centres[j] + previous.half + limits.contacted_gap + slot.half;
        }
        centres[k] = centre;
        for (int row = 0; row < 2; ++row)
            if (!rows[row][k].empty()) last[row] = static_cast<int>(k);
    }

    Cost cost;
    Length width = 0;
    for (int row = 0; row < 2; ++row)
        if (last[row] >= 0) width = std::max(width, centres[last[row]] + rows[row][last[row]].half + limits.edge());
    cost.sites = (width + limits.site_width - 1) / limits.site_width;

    // Count gates whose input drives the other row but not in this column
    for (size_t k = 0; k < columns; ++k)
        for (int row = 0; row < 2; ++row) {
            const Slot& slot = rows[row][k];
            if (slot.empty() || !cell.gate_in_both_rows[slot.gate]) continue;
            const Slot& partner = rows[1 - row][k];
            if (partner.empty() || partner.gate != slot.gate) ++cost.unaligned;
        }

    // Sum the span of every signal net, in half steps
    size_t nets = cell.nets.size();
    for (size_t net = 0; net < nets; ++net) low[net] = std::numeric_limits<Length>::max(), high[net] = std::numeric_limits<Length>::min();
    auto touch = [&](int net, Length twice) {
        low[net] = std::min(low[net], twice);
        high[net] = std::max(high[net], twice);
    };
    for (int row = 0; row < 2; ++row) {
        int previous = -1;
        for (size_t k = 0; k < columns; ++k) {
            const Slot& slot = rows[row][k];
            if (slot.empty()) continue;
            touch(slot.gate, 2 * centres[k]);
            if (previous >= 0 && rows[row][previous].right == slot.left) {
                Length left_edge = centres[previous] + rows[row][previous].half;
                Length right_edge = centres[k] - slot.half;
                if (right_edge - left_edge >= limits.contacted_gap) touch(slot.left, left_edge + right_edge);
            } else {
                touch(slot.left, 2 * (centres[k] - slot.half - limits.contact_offset));
            }
            size_t next = k + 1;
            while (next < columns && rows[row][next].empty()) ++next;
            if (next == columns || rows[row][next].left != slot.right)
                touch(slot.right, 2 * (centres[k] + slot.half + limits.contact_offset));
            previous = static_cast<int>(k);
        }
    }
    for (size_t net = 1; net < nets; ++net)
        if (!cell.supply[net] && high[net] >= low[net]) cost.span += high[net] - low[net];
    return cost;
}

Evaluation evaluate(const Cell& cell, const Limits& limits, const Arrangement& arrangement)
{
    size_t columns = arrangement.columns();
    if (arrangement.rows[PMOS].size() != columns) throw InputError("the two rows have different column counts");
    Evaluation evaluation;
    evaluation.centres.assign(columns, 0);
    std::vector<Length> low(cell.nets.size()), high(cell.nets.size());
    evaluation.cost = price(cell, limits, arrangement.rows[NMOS].data(), arrangement.rows[PMOS].data(), columns,
                            evaluation.centres.data(), low.data(), high.data());
    return evaluation;
}

}  // namespace crawl
