// Placement by z3
#include "solver.hpp"

#include <z3++.h>

#include <algorithm>

namespace crawl {

Solved solve(const Cell& cell, const Limits& limits, unsigned rlimit)
{
    z3::context context;
    z3::optimize optimize(context);
    auto number = [&](Length value) { return context.int_val(static_cast<int64_t>(value)); };
    auto name = [](const std::string& stem, size_t a, size_t b = 0) {
        return stem + "_" + std::to_string(a) + "_" + std::to_string(b);
    };

    std::vector<int> rows[2] = {cell.row(NMOS), cell.row(PMOS)};
    size_t columns = std::max(rows[NMOS].size(), rows[PMOS].size());
    size_t count = cell.fingers.size();

    // Choose a column and a side for each finger
    std::vector<std::vector<z3::expr>> at(count);
    std::vector<z3::expr> flipped;
    for (size_t i = 0; i < count; ++i) {
        flipped.push_back(context.bool_const(name("flipped", i).c_str()));
        for (size_t k = 0; k < columns; ++k) at[i].push_back(context.bool_const(name("at", i, k).c_str()));
        z3::expr_vector choices(context);
        for (auto& one : at[i]) choices.push_back(one);
        optimize.add(z3::atleast(choices, 1) && z3::atmost(choices, 1));
    }
    for (int row : {NMOS, PMOS})
        for (size_t k = 0; k < columns; ++k) {
            z3::expr_vector here(context);
            for (int i : rows[row]) here.push_back(at[i][k]);
            if (here.size() > 1) optimize.add(z3::atmost(here, 1));
        }

    // Read off each column's finger, nets and half length
    auto integer = [&](const std::string& stem, size_t a, size_t b) { return context.int_const(name(stem, a, b).c_str()); };
    struct Column {
        z3::expr occupied, left, right, gate, half, width;
    };
    std::vector<std::vector<Column>> slots(2);
    for (int row : {NMOS, PMOS})
        for (size_t k = 0; k < columns; ++k) {
            Column slot{context.bool_val(false), integer("left", row, k), integer("right", row, k),
                        integer("gate", row, k), integer("half", row, k), integer("width", row, k)};
            for (int i : rows[row]) {
                const Finger& finger = cell.fingers[i];
                slot.occupied = slot.occupied || at[i][k];
                auto turned = [&](int unflipped, int other) {
                    return z3::ite(flipped[i], number(other), number(unflipped));
                };
                optimize.add(z3::implies(at[i][k], slot.left == turned(finger.source, finger.drain) &&
                                                       slot.right == turned(finger.drain, finger.source) &&
                                                       slot.gate == number(finger.gate) && slot.half == number(finger.half()) &&
                                                       slot.width == number(finger.width)));
            }
            slot.occupied = slot.occupied.simplify();
            optimize.add(z3::implies(!slot.occupied, slot.left == 0 && slot.right == 0 && slot.gate == 0 && slot.half == 0 &&
                                                         slot.width == 0));
            slots[row].push_back(slot);
        }
    auto plain_net = [&](const z3::expr& net) {
        z3::expr found = context.bool_val(false);
        for (size_t n = 1; n < cell.nets.size(); ++n)
            if (!cell.needs_contact[n]) found = found || net == number(n);
        return found;
    };

    // Keep identical fingers of one device in index order
    for (size_t i = 0; i + 1 < count; ++i) {
        const Finger& a = cell.fingers[i];
        const Finger& b = cell.fingers[i + 1];
        if (a.device != b.device) continue;
        for (size_t k = 0; k < columns; ++k) {
            z3::expr earlier = context.bool_val(false);
            for (size_t j = 0; j < k; ++j) earlier = earlier || at[i][j];
            optimize.add(z3::implies(at[i + 1][k], earlier));
        }
    }

    // Place each column at the largest of what its two fingers need
    std::vector<z3::expr> centres;
    struct Last {
        z3::expr any, centre, half, right, width;
    };
    std::vector<std::vector<Last>> last(2);
    for (size_t k = 0; k < columns; ++k) {
        z3::expr centre = integer("centre", k, 0);
        std::vector<z3::expr> needs;
        for (int row : {NMOS, PMOS}) {
            const Column& slot = slots[row][k];
            z3::expr need = integer("need", row, k);
            z3::expr first = number(limits.edge()) + slot.half;
            if (k == 0) {
                optimize.add(z3::implies(slot.occupied, need == first));
            } else {
                const Last& before = last[row][k - 1];
                z3::expr shared = before.right == slot.left;
                z3::expr reach = before.centre + before.half + slot.half;
                optimize.add(z3::implies(slot.occupied && !before.any, need == first));
                optimize.add(z3::implies(slot.occupied && before.any && !shared, need == reach + number(limits.island_break())));
                z3::expr plain = plain_net(slot.left) && before.width == slot.width;
                optimize.add(z3::implies(slot.occupied && before.any && shared && plain, need == reach + number(limits.plain_gap)));
                optimize.add(z3::implies(slot.occupied && before.any && shared && !plain,
                                         need == reach + number(limits.contacted_gap)));
            }
            optimize.add(z3::implies(!slot.occupied, need == 0));
            needs.push_back(need);
        }
        z3::expr value = integer("base", k, 0);
        optimize.add(value >= needs[0] && value >= needs[1] && (value == needs[0] || value == needs[1]));

        // Move past the band between a plain and a contacted gap
        if (k > 0) {
            int step = 0;
            for (int row : {PMOS, NMOS, PMOS}) {
                const Column& slot = slots[row][k];
                const Last& before = last[row][k - 1];
                z3::expr gap = value - before.centre - before.half - slot.half;
                z3::expr plain = slot.occupied && before.any && before.right == slot.left && plain_net(slot.left) &&
                                 before.width == slot.width;
                z3::expr bumped = integer("bumped", k, step++);
                z3::expr band = plain && gap > number(limits.plain_gap) && gap < number(limits.contacted_gap);
                optimize.add(z3::implies(band, bumped == before.centre + before.half + number(limits.contacted_gap) + slot.half));
                optimize.add(z3::implies(!band, bumped == value));
                value = bumped;
            }
        }
        optimize.add(centre == value);
        centres.push_back(centre);

        for (int row : {NMOS, PMOS}) {
            const Column& slot = slots[row][k];
            Last now{slot.occupied, integer("last_centre", row, k), integer("last_half", row, k), integer("last_right", row, k),
                     integer("last_width", row, k)};
            optimize.add(z3::implies(slot.occupied, now.centre == centre && now.half == slot.half && now.right == slot.right &&
                                                        now.width == slot.width));
            if (k == 0) {
                optimize.add(z3::implies(!slot.occupied, now.centre == 0 && now.half == 0 && now.right == 0 && now.width == 0));
            } else {
                const Last& before = last[row][k - 1];
                now.any = slot.occupied || before.any;
                optimize.add(z3::implies(!slot.occupied, now.centre == before.centre && now.half == before.half &&
                                                             now.right == before.right && now.width == before.width));
            }
            last[row].push_back(now);
        }
    }

    // Count the width in sites
    z3::expr width = context.int_const("width");
    std::vector<z3::expr> ends;
    for (int row : {NMOS, PMOS}) {
        if (rows[row].empty()) continue;
        const Last& end = last[row][columns - 1];
        ends.push_back(end.centre + end.half + number(limits.edge()));
        optimize.add(width >= ends.back());
    }
    z3::expr reached = context.bool_val(false);
    for (const auto& end : ends) reached = reached || width == end;
    optimize.add(reached);
    z3::expr sites = context.int_const("sites");
    optimize.add(sites * number(limits.site_width) >= width);
    optimize.add(sites * number(limits.site_width) < width + number(limits.site_width));

    // Count gates that miss their partner in the other row
    z3::expr unaligned = number(0);
    for (size_t i = 0; i < count; ++i) {
        const Finger& finger = cell.fingers[i];
        if (!cell.gate_in_both_rows[finger.gate]) continue;
        z3::expr partnered = context.bool_val(false);
        for (size_t k = 0; k < columns; ++k) {
            const Column& partner = slots[1 - finger.row][k];
            partnered = partnered || (at[i][k] && partner.occupied && partner.gate == number(finger.gate));
        }
        unaligned = unaligned + z3::ite(partnered, number(0), number(1));
    }

    // Bound every signal net's terminals, in half steps
    std::vector<int> signals;
    for (size_t n = 1; n < cell.nets.size(); ++n)
        if (!cell.supply[n]) signals.push_back(static_cast<int>(n));
    std::vector<z3::expr> low, high;
    z3::expr span = number(0);
    for (int n : signals) {
        low.push_back(context.int_const(name("low", n).c_str()));
        high.push_back(context.int_const(name("high", n).c_str()));
        optimize.add(high.back() >= low.back());
        span = span + high.back() - low.back();
    }
    auto terminal = [&](const z3::expr& present, const z3::expr& net, const z3::expr& twice) {
        for (size_t s = 0; s < signals.size(); ++s)
            optimize.add(z3::implies(present && net == number(signals[s]), low[s] <= twice && twice <= high[s]));
    };
    for (int row : {NMOS, PMOS}) {
        // Carry the left net of the next finger back along the row
        std::vector<z3::expr> next_left(columns + 1, number(0));
        for (size_t k = columns; k-- > 1;) {
            next_left[k] = integer("next_left", row, k);
            optimize.add(next_left[k] == z3::ite(slots[row][k].occupied, slots[row][k].left, next_left[k + 1]));
        }
        for (size_t k = 0; k < columns; ++k) {
            const Column& slot = slots[row][k];
            terminal(slot.occupied, slot.gate, 2 * centres[k]);

            // Contact the left diffusion where it is an island's end or a wide enough shared gap
            z3::expr end_left = number(2) * (centres[k] - slot.half - number(limits.contact_offset));
            if (k == 0) {
                terminal(slot.occupied, slot.left, end_left);
            } else {
                const Last& before = last[row][k - 1];
                z3::expr shared = before.any && before.right == slot.left;
                z3::expr left_edge = before.centre + before.half, right_edge = centres[k] - slot.half;
                terminal(slot.occupied && shared && right_edge - left_edge >= number(limits.contacted_gap), slot.left,
                         left_edge + right_edge);
                terminal(slot.occupied && !shared, slot.left, end_left);
            }

            // Contact the right diffusion unless the next finger of the row shares it
            terminal(slot.occupied && next_left[k + 1] != slot.right, slot.right,
                     number(2) * (centres[k] + slot.half + number(limits.contact_offset)));
        }
    }

    // Minimise width, then unaligned gates, then span
    z3::params parameters(context);
    parameters.set("rlimit", rlimit);
    parameters.set("priority", context.str_symbol("lex"));
    optimize.set(parameters);
    optimize.minimize(sites);
    optimize.minimize(unaligned);
    optimize.minimize(span);

    z3::check_result result = optimize.check();

    Solved solved;
    unsigned major, minor, build, revision;
    Z3_get_version(&major, &minor, &build, &revision);
    solved.version = std::to_string(major) + "." + std::to_string(minor) + "." + std::to_string(build);
    auto count_of = [](const z3::stats& statistics) -> unsigned long long {
        for (unsigned i = 0; i < statistics.size(); ++i)
            if (statistics.key(i) == "rlimit count")
                return statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<unsigned long long>(statistics.double_value(i));
        return 0;
    };
    solved.effort = count_of(optimize.statistics());
    auto undecided = [&](const std::string& reason) {
        return InputError(cell.name + ": z3 did not decide within rlimit " + std::to_string(rlimit) + " (" + reason +
                          "), after rlimit count " + std::to_string(solved.effort));
    };
    if (result == z3::unknown) throw undecided(Z3_optimize_get_reason_unknown(context, optimize));
    if (result == z3::unsat) throw InputError(cell.name + ": z3 finds no legal placement");
    if (solved.effort >= rlimit) throw undecided("the count reached the limit");
    z3::model best = optimize.get_model();

    // Break ties by each finger's column, then by its side, with the cost held at its least
    z3::solver ties(context);
    for (const z3::expr& assertion : optimize.assertions()) ties.add(assertion);
    for (const z3::expr* objective : {&sites, &unaligned, &span}) ties.add(*objective == best.eval(*objective, true));
    unsigned long long optimised = solved.effort;
    auto decide = [&]() {
        z3::params budget(context);
        budget.set("rlimit", static_cast<unsigned>(rlimit - solved.effort));
        ties.set(budget);
        z3::check_result answer = ties.check();
        solved.effort = optimised + count_of(ties.statistics());
        if (answer == z3::unknown) throw undecided(ties.reason_unknown());
        if (solved.effort >= rlimit) throw undecided("the count reached the limit");
        return answer == z3::sat;
    };
    auto holds = [&](const z3::expr& choice) {
        ties.push();
        ties.add(choice);
        bool found = decide();
        ties.pop();
        return found;
    };
    for (size_t i = 0; i < count; ++i)
        for (size_t k = 0; k < columns; ++k)
            if (k + 1 == columns || holds(at[i][k])) {
                ties.add(at[i][k]);
                break;
            }
    for (size_t i = 0; i < count; ++i) ties.add(holds(!flipped[i]) ? !flipped[i] : flipped[i]);
    if (!decide()) throw InputError(cell.name + ": z3 lost the placement while breaking ties");
    z3::model model = ties.get_model();

    // Read the arrangement and price it by the rules
    auto truth = [&](const z3::expr& e) { return model.eval(e, true).is_true(); };
    auto value = [&](const z3::expr& e) { return model.eval(e, true).get_numeral_int64(); };
    for (auto& row : solved.arrangement.rows) row.assign(columns, Slot());
    for (size_t i = 0; i < count; ++i)
        for (size_t k = 0; k < columns; ++k)
            if (truth(at[i][k])) solved.arrangement.rows[cell.fingers[i].row][k] = slot_of(cell, int(i), truth(flipped[i]));
    solved.evaluation = evaluate(cell, limits, solved.arrangement);
    Cost modelled;
    modelled.sites = value(sites);
    modelled.unaligned = value(unaligned);
    modelled.span = value(span);
    if (!(modelled == solved.evaluation.cost))
        throw InputError(cell.name + ": z3's cost (" + modelled.text(limits) + ") differs from the rules' cost (" +
                         solved.evaluation.cost.text(limits) + ")");
    for (size_t k = 0; k < columns; ++k)
        if (value(centres[k]) != solved.evaluation.centres[k])
            throw InputError(cell.name + ": z3 and the rules put column " + std::to_string(k) + " in different places");
    return solved;
}

}  // namespace crawl
