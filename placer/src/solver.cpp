// Placement by z3
#include "solver.hpp"

#include "search.hpp"

#include <z3++.h>

#include <algorithm>
#include <cstdio>
#include <functional>
#include <set>

namespace crawl {

namespace {

unsigned long long count_of(const z3::stats& statistics)
{
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            return statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<unsigned long long>(statistics.double_value(i));
    throw InputError("z3 reports no rlimit count");
}

// One row's slot in one column, as z3 terms over the placement's choices
struct Slot {
    z3::expr occupied;
    std::vector<z3::expr> left, gate, right;   // by net: whether the slot's terminal is on it
    std::vector<z3::expr> width;               // by width class
    z3::expr half;
};

// What a row holds at or before a column: its last finger's centre, half length, right net and width
struct Last {
    z3::expr any, centre, half;
    std::vector<z3::expr> right, width;
};

class Encoding {
public:
    Encoding(const Cell& cell, const Limits& limits, const Levers& levers);

    const Cell& cell;
    const Limits& limits;
    z3::context context;
    z3::solver solver;
    std::vector<int> rows[2];
    size_t columns = 0, count = 0;
    std::vector<std::vector<z3::expr>> at;   // by finger and column
    std::vector<z3::expr> flipped, centres;
    z3::expr sites, unaligned, span;

    z3::expr number(Length value) { return context.int_val(static_cast<int64_t>(value)); }
    z3::expr truth(bool value) { return context.bool_val(value); }
    z3::expr integer(const std::string& stem, size_t a, size_t b = 0)
    {
        return context.int_const((stem + "_" + std::to_string(a) + "_" + std::to_string(b)).c_str());
    }
    z3::expr any_of(const std::vector<z3::expr>& terms)
    {
        z3::expr found = truth(false);
        for (const auto& term : terms) found = found || term;
        return found.simplify();
    }

    Arrangement arrangement(const z3::model& model);

private:
    std::vector<Length> width_classes;
    std::vector<std::vector<Slot>> slots;
    std::vector<std::vector<Last>> last;
    std::vector<z3::expr> gaps[2];
    Levers levers;

    Slot slot(int row, size_t k);
    void choose();
    void place_columns();
    void count_costs();
    void bound_spans();
};

Encoding::Encoding(const Cell& cell_, const Limits& limits_, const Levers& levers)
    : cell(cell_), limits(limits_), solver(context), sites(context), unaligned(context), span(context), levers(levers)
{
    rows[NMOS] = cell.row(NMOS);
    rows[PMOS] = cell.row(PMOS);
    columns = std::max(rows[NMOS].size(), rows[PMOS].size());
    count = cell.fingers.size();
    std::set<Length> widths;
    for (const Finger& finger : cell.fingers) widths.insert(finger.width);
    width_classes.assign(widths.begin(), widths.end());

    choose();
    slots.resize(2);
    for (int row : {NMOS, PMOS})
        for (size_t k = 0; k < columns; ++k) slots[row].push_back(slot(row, k));
    place_columns();
    count_costs();
    bound_spans();
    if (levers.ranges) {
        // Bound every centre by the narrowest and the widest steps that a column can take
        Length low = 0, high = 0, widest_half = 0, narrowest_half = cell.fingers.front().half();
        for (const Finger& finger : cell.fingers) {
            widest_half = std::max(widest_half, finger.half());
            narrowest_half = std::min(narrowest_half, finger.half());
        }
        for (size_t k = 0; k < columns; ++k) {
            low = k == 0 ? limits.edge() + narrowest_half : low + 2 * narrowest_half + limits.plain_gap;
            high = k == 0 ? limits.edge() + widest_half : high + 2 * widest_half + limits.island_break();
            solver.add(centres[k] >= number(low) && centres[k] <= number(high));
        }
        Length most = (high + widest_half + limits.edge() + limits.site_width - 1) / limits.site_width;
        solver.add(sites >= 1 && sites <= number(most));
    }
}

// Give each finger one column and a side
void Encoding::choose()
{
    for (size_t i = 0; i < count; ++i) {
        flipped.push_back(context.bool_const(("flipped_" + std::to_string(i)).c_str()));
        at.emplace_back();
        for (size_t k = 0; k < columns; ++k) at[i].push_back(context.bool_const(("at_" + std::to_string(i) + "_" + std::to_string(k)).c_str()));
        z3::expr_vector choices(context);
        for (auto& one : at[i]) choices.push_back(one);
        solver.add(z3::atleast(choices, 1) && z3::atmost(choices, 1));
    }
    for (int row : {NMOS, PMOS})
        for (size_t k = 0; k < columns; ++k) {
            z3::expr_vector here(context);
            for (int i : rows[row]) here.push_back(at[i][k]);
            if (here.size() > 1) solver.add(z3::atmost(here, 1));
            if (rows[row].size() == columns) solver.add(z3::atleast(here, 1));
        }

    // Keep identical fingers of one device in index order, which the tie break prefers anyway
    for (size_t i = 0; i + 1 < count; ++i) {
        if (cell.fingers[i].device != cell.fingers[i + 1].device) continue;
        for (size_t k = 0; k < columns; ++k) {
            std::vector<z3::expr> earlier;
            for (size_t j = 0; j < k; ++j) earlier.push_back(at[i][j]);
            solver.add(z3::implies(at[i + 1][k], any_of(earlier)));
        }
    }
}

Slot Encoding::slot(int row, size_t k)
{
    size_t nets = cell.nets.size();
    std::vector<std::vector<z3::expr>> left(nets), gate(nets), right(nets), width(width_classes.size());
    std::vector<z3::expr> here;
    std::set<Length> halves;
    for (int i : rows[row]) {
        const Finger& finger = cell.fingers[i];
        here.push_back(at[i][k]);
        halves.insert(finger.half());
        left[finger.source].push_back(at[i][k] && !flipped[i]);
        left[finger.drain].push_back(at[i][k] && flipped[i]);
        right[finger.drain].push_back(at[i][k] && !flipped[i]);
        right[finger.source].push_back(at[i][k] && flipped[i]);
        gate[finger.gate].push_back(at[i][k]);
        size_t w = std::lower_bound(width_classes.begin(), width_classes.end(), finger.width) - width_classes.begin();
        width[w].push_back(at[i][k]);
    }
    bool full = rows[row].size() == columns;
    Slot made{full ? truth(true) : any_of(here), {}, {}, {}, {}, number(0)};
    for (size_t n = 0; n < nets; ++n) {
        made.left.push_back(any_of(left[n]));
        made.gate.push_back(any_of(gate[n]));
        made.right.push_back(any_of(right[n]));
    }
    for (auto& one : width) made.width.push_back(any_of(one));

    // Take the half length as a constant where the row has only one
    if (halves.size() == 1) {
        made.half = full ? number(*halves.begin()) : z3::ite(made.occupied, number(*halves.begin()), number(0));
    } else {
        made.half = number(0);
        for (int i : rows[row]) made.half = z3::ite(at[i][k], number(cell.fingers[i].half()), made.half);
    }
    return made;
}

// Place each column at the largest of what its two fingers need, then past the band that no rule allows
void Encoding::place_columns()
{
    size_t nets = cell.nets.size();
    last.resize(2);
    for (size_t k = 0; k < columns; ++k) {
        z3::expr centre = integer("centre", k);
        z3::expr need[2] = {integer("need", NMOS, k), integer("need", PMOS, k)};
        z3::expr plain[2] = {truth(false), truth(false)};
        for (int row : {NMOS, PMOS}) {
            const Slot& slot = slots[row][k];
            z3::expr first = number(limits.edge()) + slot.half;
            if (k == 0) {
                solver.add(need[row] == z3::ite(slot.occupied, first, number(0)));
                continue;
            }
            const Last& before = last[row][k - 1];
            std::vector<z3::expr> joins, plain_joins, same_widths;
            for (size_t n = 1; n < nets; ++n) {
                z3::expr join = before.right[n] && slot.left[n];
                joins.push_back(join);
                if (!cell.needs_contact[n]) plain_joins.push_back(join);
            }
            for (size_t w = 0; w < width_classes.size(); ++w) same_widths.push_back(before.width[w] && slot.width[w]);
            z3::expr shared = before.any && any_of(joins);
            plain[row] = (before.any && any_of(plain_joins) && any_of(same_widths)).simplify();
            z3::expr gap = z3::ite(shared, z3::ite(plain[row], number(limits.plain_gap), number(limits.contacted_gap)),
                                   number(limits.island_break()));
            z3::expr reach = before.centre + before.half + slot.half + gap;
            solver.add(need[row] == z3::ite(slot.occupied, z3::ite(before.any, reach, first), number(0)));
            if (levers.sums) gaps[row].push_back(z3::ite(slot.occupied && before.any, gap, number(0)));
        }
        z3::expr value = z3::ite(need[NMOS] >= need[PMOS], need[NMOS], need[PMOS]);
        if (k > 0) {
            int step = 0;
            for (int row : {PMOS, NMOS, PMOS}) {
                const Slot& slot = slots[row][k];
                const Last& before = last[row][k - 1];
                z3::expr edge = before.centre + before.half + slot.half;
                z3::expr bumped = integer("bumped", k, step++);
                z3::expr band = slot.occupied && plain[row] && value - edge > number(limits.plain_gap) &&
                                value - edge < number(limits.contacted_gap);
                solver.add(bumped == z3::ite(band, edge + number(limits.contacted_gap), value));
                value = bumped;
            }
        }
        solver.add(centre == value);
        centres.push_back(centre);

        // Carry each row's last finger forward
        for (int row : {NMOS, PMOS}) {
            const Slot& slot = slots[row][k];
            bool full = rows[row].size() == columns;
            if (full || k == 0) {
                Last now{slot.occupied, full ? centre : integer("last_centre", row, k), slot.half, slot.right, slot.width};
                if (!full) solver.add(now.centre == z3::ite(slot.occupied, centre, number(0)));
                last[row].push_back(now);
                continue;
            }
            const Last& before = last[row][k - 1];
            Last now{(slot.occupied || before.any).simplify(), integer("last_centre", row, k),
                     z3::ite(slot.occupied, slot.half, before.half), {}, {}};
            solver.add(now.centre == z3::ite(slot.occupied, centre, before.centre));
            for (size_t n = 0; n < nets; ++n) now.right.push_back(z3::ite(slot.occupied, slot.right[n], before.right[n]).simplify());
            for (size_t w = 0; w < width_classes.size(); ++w)
                now.width.push_back(z3::ite(slot.occupied, slot.width[w], before.width[w]).simplify());
            last[row].push_back(now);
        }
    }
}

// Count the width in sites and the gates that miss their partner in the other row
void Encoding::count_costs()
{
    z3::expr width = context.int_const("width");
    std::vector<z3::expr> ends;
    for (int row : {NMOS, PMOS}) {
        if (rows[row].empty()) continue;
        const Last& end = last[row][columns - 1];
        ends.push_back(end.centre + end.half + number(limits.edge()));
        solver.add(width >= ends.back());
    }
    z3::expr reached = truth(false);
    for (const auto& end : ends) reached = reached || width == end;
    solver.add(reached);
    if (levers.sums) {
        // Bound the width by each row's own gates and gaps, which the solver can weigh without the centres
        for (int row : {NMOS, PMOS}) {
            if (rows[row].empty()) continue;
            z3::expr least = number(2 * limits.edge());
            for (int i : rows[row]) least = least + number(2 * cell.fingers[i].half());
            for (const auto& gap : gaps[row]) least = least + gap;
            solver.add(width >= least);
        }
    }
    sites = context.int_const("sites");
    solver.add(sites * number(limits.site_width) >= width);
    solver.add(sites * number(limits.site_width) < width + number(limits.site_width));

    // Count the fingers whose gate drives both rows, less two for each column that pairs them
    long long paired_gates = 0;
    for (const Finger& finger : cell.fingers) paired_gates += cell.gate_in_both_rows[finger.gate];
    unaligned = number(paired_gates);
    for (size_t k = 0; k < columns; ++k) {
        std::vector<z3::expr> aligned;
        for (size_t n = 1; n < cell.nets.size(); ++n)
            if (cell.gate_in_both_rows[n]) aligned.push_back(slots[NMOS][k].gate[n] && slots[PMOS][k].gate[n]);
        if (!aligned.empty()) unaligned = unaligned - z3::ite(any_of(aligned), number(2), number(0));
    }
}

// Bound every signal net's terminals, in half steps
void Encoding::bound_spans()
{
    size_t nets = cell.nets.size();
    std::vector<z3::expr> low, high;
    span = number(0);
    for (size_t n = 0; n < nets; ++n) {
        low.push_back(integer("low", n));
        high.push_back(integer("high", n));
        if (n == 0 || cell.supply[n]) continue;
        solver.add(high[n] >= low[n]);
        span = span + high[n] - low[n];
    }
    auto terminal = [&](const z3::expr& present, const std::vector<z3::expr>& on, const z3::expr& twice) {
        for (size_t n = 1; n < nets; ++n) {
            if (cell.supply[n] || on[n].is_false()) continue;
            solver.add(z3::implies(present && on[n], low[n] <= twice && twice <= high[n]));
        }
    };
    for (int row : {NMOS, PMOS}) {
        // Find the left net of the next finger along the row
        std::vector<std::vector<z3::expr>> next_left(columns + 1, std::vector<z3::expr>(nets, truth(false)));
        for (size_t k = columns; k-- > 1;)
            for (size_t n = 0; n < nets; ++n)
                next_left[k][n] = z3::ite(slots[row][k].occupied, slots[row][k].left[n], next_left[k + 1][n]).simplify();
        for (size_t k = 0; k < columns; ++k) {
            const Slot& slot = slots[row][k];
            terminal(slot.occupied, slot.gate, 2 * centres[k]);

            // Contact the left diffusion where it is an island's end or a wide enough shared gap
            z3::expr end_left = number(2) * (centres[k] - slot.half - number(limits.contact_offset));
            if (k == 0) {
                terminal(slot.occupied, slot.left, end_left);
            } else {
                const Last& before = last[row][k - 1];
                std::vector<z3::expr> joins;
                for (size_t n = 1; n < nets; ++n) joins.push_back(before.right[n] && slot.left[n]);
                z3::expr shared = before.any && any_of(joins);
                z3::expr left_edge = before.centre + before.half, right_edge = centres[k] - slot.half;
                terminal(slot.occupied && shared && right_edge - left_edge >= number(limits.contacted_gap), slot.left,
                         left_edge + right_edge);
                terminal(slot.occupied && !shared, slot.left, end_left);
            }

            // Contact the right diffusion unless the next finger of the row shares it
            std::vector<z3::expr> joins;
            for (size_t n = 1; n < nets; ++n) joins.push_back(slot.right[n] && next_left[k + 1][n]);
            terminal(slot.occupied && !any_of(joins), slot.right,
                     number(2) * (centres[k] + slot.half + number(limits.contact_offset)));
        }
    }
}

Arrangement Encoding::arrangement(const z3::model& model)
{
    Arrangement found;
    for (auto& row : found.rows) row.assign(columns, crawl::Slot());
    for (size_t i = 0; i < count; ++i)
        for (size_t k = 0; k < columns; ++k)
            if (model.eval(at[i][k], true).is_true())
                found.rows[cell.fingers[i].row][k] = slot_of(cell, int(i), model.eval(flipped[i], true).is_true());
    return found;
}

}  // namespace

Solved solve(const Cell& cell, const Limits& limits, unsigned long long rlimit, const Levers& levers)
{
    Encoding encoding(cell, limits, levers);
    z3::solver& solver = encoding.solver;
    z3::context& context = encoding.context;

    Solved solved;
    unsigned major, minor, build, revision;
    Z3_get_version(&major, &minor, &build, &revision);
    solved.version = std::to_string(major) + "." + std::to_string(minor) + "." + std::to_string(build);

    // Run one call within what is left of the rlimit. z3 keeps one running count for the context,
    // so the count after a call already holds every call before it.
    auto undecided = [&](const std::string& reason) {
        return InputError(cell.name + ": z3 did not decide within rlimit " + std::to_string(rlimit) + " (" + reason +
                          "), after rlimit count " + std::to_string(solved.effort));
    };
    auto decide = [&](const z3::expr& assumption, const std::string& what) {
        z3::params budget(context);
        budget.set("rlimit", static_cast<unsigned>(rlimit - solved.effort));
        solver.set(budget);
        z3::expr_vector assumptions(context);
        assumptions.push_back(assumption);
        z3::check_result answer = solver.check(assumptions);
        solved.effort = count_of(solver.statistics());
        ++solved.calls;
        if (answer == z3::unknown) throw undecided(solver.reason_unknown());
        if (solved.effort >= rlimit) throw undecided("the count reached the limit");
        if (levers.trace) std::printf("call %llu: %s: %s, rlimit count %llu\n", solved.calls, what.c_str(),
                                      answer == z3::sat ? "sat" : "unsat", solved.effort), std::fflush(stdout);
        return answer == z3::sat;
    };
    auto cost_of = [&](const z3::model& model, Arrangement& arrangement) {
        arrangement = encoding.arrangement(model);
        return evaluate(cell, limits, arrangement).cost;
    };

    // Build the guide of the levers that can lose the optimum
    std::vector<z3::expr> guides;
    if (levers.pairing) {
        // Put the m-th NMOS and the m-th PMOS finger of one gate net into one column
        std::vector<std::vector<int>> by_gate[2];
        for (int row : {NMOS, PMOS}) by_gate[row].resize(cell.nets.size());
        for (size_t i = 0; i < encoding.count; ++i) by_gate[cell.fingers[i].row][cell.fingers[i].gate].push_back(int(i));
        for (size_t n = 1; n < cell.nets.size(); ++n)
            for (size_t m = 0; m < std::min(by_gate[NMOS][n].size(), by_gate[PMOS][n].size()); ++m)
                for (size_t k = 0; k < encoding.columns; ++k)
                    guides.push_back(encoding.at[by_gate[NMOS][n][m]][k] == encoding.at[by_gate[PMOS][n][m]][k]);
    }
    if (levers.mirror && encoding.columns > 1) {
        // Keep the first finger in the left half, which drops one of most mirrored pairs
        std::vector<z3::expr> left_half;
        for (size_t k = 0; k < (encoding.columns + 1) / 2; ++k) left_half.push_back(encoding.at[0][k]);
        guides.push_back(encoding.any_of(left_half));
    }
    z3::expr guide = encoding.truth(true);
    for (const auto& one : guides) guide = guide && one;

    // Find a first placement by the local search, or else by z3, guided where the guide allows one
    Arrangement best;
    Cost cost;
    bool guiding = !guides.empty();
    if (levers.search) {
        Searched searched = search(cell, limits, levers.search);
        best = searched.best;
        cost = searched.cost;
        std::printf("crawl-place: local search of %llu moves: %s\n", searched.moves, cost.text(limits).c_str());
        std::fflush(stdout);
    } else {
        guiding = guiding && decide(guide, "first, guided");
        if (!guiding && !decide(encoding.truth(true), "first")) throw InputError(cell.name + ": z3 finds no legal placement");
        cost = cost_of(solver.get_model(), best);
    }
    solved.first = cost;

    // Lower each cost in turn with plain calls. The guide only finds an upper bound, so each cost
    // is proven when one step less is unsatisfiable without it.
    z3::expr held = encoding.truth(true);
    auto lower = [&](const char* name, const z3::expr& objective, std::function<long long()> current) {
        while (true) {
            z3::expr better = held && objective < encoding.number(current());
            std::string what = std::string(name) + " under " + std::to_string(current());
            if (guiding && decide(better && guide, what + ", guided")) {
                cost = cost_of(solver.get_model(), best);
                continue;
            }
            guiding = false;
            if (!decide(better, what)) break;
            cost = cost_of(solver.get_model(), best);
        }
        held = held && objective == encoding.number(current());
        guiding = !guides.empty();
    };
    lower("sites", encoding.sites, [&] { return cost.sites; });
    lower("unaligned", encoding.unaligned, [&] { return cost.unaligned; });
    lower("span", encoding.span, [&] { return cost.span; });

    // Break ties by each finger's column, then by its side, with the cost held at its least. One
    // call asks for any placement that the tie break puts earlier, which costs less than a call a finger.
    std::vector<int> key = tie_break(cell, best);
    auto earlier = [&](const std::vector<int>& than) {
        z3::expr less = encoding.truth(false);
        for (size_t p = 2 * encoding.count; p-- > 0;) {
            z3::expr smaller = encoding.truth(false), same = encoding.truth(true);
            if (p < encoding.count) {
                std::vector<z3::expr> further_left;
                for (int k = 0; k < than[p]; ++k) further_left.push_back(encoding.at[p][k]);
                smaller = encoding.any_of(further_left);
                same = encoding.at[p][than[p]];
            } else {
                const z3::expr& turned = encoding.flipped[p - encoding.count];
                smaller = than[p] ? !turned : encoding.truth(false);
                same = than[p] ? turned : !turned;
            }
            less = smaller || (same && less);
        }
        return less;
    };
    while (decide(held && earlier(key), "earlier by the tie break")) {
        cost_of(solver.get_model(), best);
        key = tie_break(cell, best);
    }
    for (size_t i = 0; i < encoding.count; ++i)
        held = held && encoding.at[i][key[i]] && (key[encoding.count + i] ? encoding.flipped[i] : !encoding.flipped[i]);
    if (!decide(held, "tie break")) throw InputError(cell.name + ": z3 lost the placement while breaking ties");
    z3::model model = solver.get_model();

    // Price the arrangement by the rules, and compare with z3's own figures
    solved.arrangement = encoding.arrangement(model);
    solved.evaluation = evaluate(cell, limits, solved.arrangement);
    auto value = [&](const z3::expr& e) { return model.eval(e, true).get_numeral_int64(); };
    Cost modelled;
    modelled.sites = value(encoding.sites);
    modelled.unaligned = value(encoding.unaligned);
    modelled.span = value(encoding.span);
    if (!(modelled == solved.evaluation.cost))
        throw InputError(cell.name + ": z3's cost (" + modelled.text(limits) + ") differs from the rules' cost (" +
                         solved.evaluation.cost.text(limits) + ")");
    for (size_t k = 0; k < encoding.columns; ++k)
        if (value(encoding.centres[k]) != solved.evaluation.centres[k])
            throw InputError(cell.name + ": z3 and the rules put column " + std::to_string(k) + " in different places");
    if (tie_break(cell, solved.arrangement) != key) throw InputError(cell.name + ": z3 lost the tie break");
    return solved;
}

}  // namespace crawl

namespace crawl {

Solved solve_in_parts(const Cell& cell, const Limits& limits, unsigned long long rlimit, const Levers& levers)
{
    if (cell.parts.empty()) return solve(cell, limits, rlimit, levers);

    // Refuse a split that needs more columns than the whole cell has
    size_t columns = std::max(cell.row(NMOS).size(), cell.row(PMOS).size()), needed = 0;
    std::vector<Cell> parts;
    for (const Part& part : cell.parts) {
        parts.push_back(part_of(cell, part));
        needed += std::max(parts.back().row(NMOS).size(), parts.back().row(PMOS).size());
    }
    if (needed != columns)
        throw InputError(cell.name + ": its parts need " + std::to_string(needed) + " columns, and the cell has " +
                         std::to_string(columns) + "; give each part as many NMOS as PMOS fingers, or put the surplus in one part");

    // Decide each part alone within what is left of the rlimit, and set them side by side
    Solved whole;
    for (size_t p = 0; p < parts.size(); ++p) {
        if (whole.effort >= rlimit) throw InputError(cell.name + ": no rlimit left for part " + cell.parts[p].name);
        std::printf("crawl-place: placing part %s\n", cell.parts[p].name.c_str());
        std::fflush(stdout);
        Solved one = solve(parts[p], limits, rlimit - whole.effort, levers);
        whole.effort += one.effort;
        whole.calls += one.calls;
        whole.version = one.version;
        whole.parts.push_back({cell.parts[p].name, one.evaluation.cost, one.effort});
        for (int row : {NMOS, PMOS})
            for (const crawl::Slot& slot : one.arrangement.rows[row]) {
                crawl::Slot moved = slot;
                if (!slot.empty()) {
                    const Finger& finger = parts[p].fingers[slot.finger];
                    for (size_t i = 0; i < cell.fingers.size(); ++i)
                        if (cell.fingers[i].device == finger.device && cell.fingers[i].index == finger.index) moved.finger = int(i);
                }
                whole.arrangement.rows[row].push_back(moved);
            }
    }
    whole.evaluation = evaluate(cell, limits, whole.arrangement);
    whole.first = whole.evaluation.cost;
    return whole;
}

}  // namespace crawl
