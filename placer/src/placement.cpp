// Placement files
#include "placement.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace crawl {

namespace {

std::string microns(const Limits& limits, Length steps)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", limits.microns(steps));
    return buffer;
}

Length steps(const std::string& text, const Limits& limits, const std::string& where)
{
    return crawl::steps(number(text, where), limits.grid, where + ": " + text);
}

}  // namespace

void write_placement(const std::string& path, const Cell& cell, const Limits& limits, const Arrangement& arrangement,
                     const Evaluation& evaluation, const std::vector<std::string>& header)
{
    std::ostringstream text;
    for (const std::string& line : header) text << "# " << line << "\n";
    text << "# cost: " << evaluation.cost.text(limits) << "\n";
    text << "cell " << cell.name << " sites " << evaluation.cost.sites << "\n";
    text << "# row device finger x length width left gate right\n";
    for (int row : {NMOS, PMOS})
        for (size_t k = 0; k < arrangement.columns(); ++k) {
            const Slot& slot = arrangement.rows[row][k];
            if (slot.empty()) continue;
            const Finger& finger = cell.fingers[slot.finger];
            text << "finger " << row_name(row) << " " << finger.device << " " << finger.index << " "
                 << microns(limits, evaluation.centres[k] - slot.half) << " " << microns(limits, finger.length) << " "
                 << microns(limits, finger.width) << " " << cell.nets[slot.left] << " " << cell.nets[slot.gate] << " "
                 << cell.nets[slot.right] << "\n";
        }
    std::ofstream file(path);
    if (!(file << text.str()) || !file.flush()) throw InputError(path + ": cannot write");
}

Placed read_placement(const std::string& path, const Cell& cell, const Limits& limits)
{
    std::ifstream file(path);
    if (!file) throw InputError(path + ": no such placement file");

    struct Seen {
        int finger;
        bool flipped;
        Length centre;
    };
    std::vector<Seen> seen;
    std::set<int> taken;
    long long sites = -1;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        std::istringstream stream(line.substr(0, line.find('#')));
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.empty()) continue;
        if (words[0] == "cell" && words.size() == 4 && words[2] == "sites") {
            if (words[1] != cell.name) throw InputError(where + ": places " + words[1] + ", not " + cell.name);
            try {
                sites = std::stoll(words[3]);
            } catch (const std::exception&) {
                throw InputError(where + ": cannot read: " + line);
            }
            continue;
        }
        if (words[0] != "finger" || words.size() != 10 || (words[1] != "n" && words[1] != "p"))
            throw InputError(where + ": cannot read: " + line);

        // Find the finger and how it is turned
        int found = -1;
        for (size_t i = 0; i < cell.fingers.size(); ++i)
            if (cell.fingers[i].device == words[2] && std::to_string(cell.fingers[i].index) == words[3]) found = int(i);
        if (found < 0) throw InputError(where + ": the schematic has no finger " + words[2] + " " + words[3]);
        if (!taken.insert(found).second) throw InputError(where + ": finger " + words[2] + " " + words[3] + " placed twice");
        const Finger& finger = cell.fingers[found];
        if (words[1] != row_name(finger.row)) throw InputError(where + ": " + words[2] + " is in the wrong row");
        Length x = steps(words[4], limits, where);
        if (steps(words[5], limits, where) != finger.length || steps(words[6], limits, where) != finger.width)
            throw InputError(where + ": length or width differs from the schematic");
        int left = cell.net(words[7]), gate = cell.net(words[8]), right = cell.net(words[9]);
        if (gate != finger.gate) throw InputError(where + ": gate net differs from the schematic");
        bool flipped;
        if (left == finger.source && right == finger.drain) flipped = false;
        else if (left == finger.drain && right == finger.source) flipped = true;
        else throw InputError(where + ": source and drain nets differ from the schematic");
        seen.push_back({found, flipped, x + finger.half()});
    }
    if (sites < 0) throw InputError(path + ": no 'cell NAME sites N' line");
    if (taken.size() != cell.fingers.size()) throw InputError(path + ": not every finger of the schematic is placed");

    // Put the fingers into the columns that their gate centres name
    std::set<Length> centres[2], all;
    for (const Seen& one : seen) {
        int row = cell.fingers[one.finger].row;
        if (!centres[row].insert(one.centre).second) throw InputError(path + ": two fingers of one row share a centre line");
        all.insert(one.centre);
    }
    size_t columns = std::max(centres[NMOS].size(), centres[PMOS].size());
    if (all.size() != columns) throw InputError(path + ": the gates do not stand on common columns");
    std::vector<Length> order(all.begin(), all.end());
    Placed placed;
    for (auto& row : placed.arrangement.rows) row.assign(columns, Slot());
    for (const Seen& one : seen) {
        size_t k = std::lower_bound(order.begin(), order.end(), one.centre) - order.begin();
        placed.arrangement.rows[cell.fingers[one.finger].row][k] = slot_of(cell, one.finger, one.flipped);
    }

    // Compare with where the rules put the columns
    placed.evaluation = evaluate(cell, limits, placed.arrangement);
    for (size_t k = 0; k < columns; ++k)
        if (placed.evaluation.centres[k] != order[k])
            throw InputError(path + ": column " + std::to_string(k) + " stands at " + microns(limits, order[k]) +
                             " um, and the rules put it at " + microns(limits, placed.evaluation.centres[k]) + " um");
    if (sites != placed.evaluation.cost.sites)
        throw InputError(path + ": says " + std::to_string(sites) + " sites, and the rules need " +
                         std::to_string(placed.evaluation.cost.sites));
    return placed;
}

}  // namespace crawl
