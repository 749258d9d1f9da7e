// CRAWL transistor placer
#include <algorithm>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "enumerator.hpp"
#include "placement.hpp"
#include "solver.hpp"

using namespace crawl;

namespace {

const char* USAGE =
    "usage:\n"
    "  crawl-place place --limits FILE --schematic FILE --out FILE [--rlimit COUNT] [--levers LIST]\n"
    "  crawl-place enumerate --limits FILE --schematic FILE [--candidates COUNT] [--out FILE]\n"
    "  crawl-place check --limits FILE --schematic FILE --placement FILE\n"
    "  crawl-place choose --limits FILE --schematic FILE [--out FILE] PLACEMENT...\n";

constexpr unsigned DEFAULT_RLIMIT = 200000000;

struct Options {
    std::string command;
    std::map<std::string, std::string> named;
    std::vector<std::string> files;
};

Options parse(int count, char** words)
{
    Options options;
    if (count < 2) throw std::invalid_argument("no command");
    options.command = words[1];
    for (int i = 2; i < count; ++i) {
        std::string word = words[i];
        if (word.rfind("--", 0) == 0) {
            if (i + 1 >= count) throw std::invalid_argument(word + " needs a value");
            options.named[word.substr(2)] = words[++i];
        } else {
            options.files.push_back(word);
        }
    }
    return options;
}

std::string need(const Options& options, const std::string& key)
{
    auto it = options.named.find(key);
    if (it == options.named.end()) throw std::invalid_argument("--" + key + " is required");
    return it->second;
}

unsigned long long count_option(const Options& options, const std::string& key, unsigned long long fallback)
{
    auto it = options.named.find(key);
    if (it == options.named.end()) return fallback;
    size_t used = 0;
    unsigned long long value = 0;
    try {
        value = std::stoull(it->second, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != it->second.size() || value == 0)
        throw std::invalid_argument("--" + key + " takes a whole number above zero");
    return value;
}

void allow(const Options& options, std::vector<std::string> keys, bool files)
{
    for (const auto& [key, value] : options.named)
        if (std::find(keys.begin(), keys.end(), key) == keys.end()) throw std::invalid_argument("unknown option --" + key);
    if (!files && !options.files.empty()) throw std::invalid_argument("unexpected argument " + options.files.front());
}

// Read a comma-separated list of levers, or none
Levers levers_option(const Options& options)
{
    auto it = options.named.find("levers");
    if (it == options.named.end()) return Levers();
    Levers levers{false, false, false, false, 0, false};
    if (it->second == "none") return levers;
    std::istringstream list(it->second);
    for (std::string name; std::getline(list, name, ',');) {
        if (name == "ranges") levers.ranges = true;
        else if (name == "pairing") levers.pairing = true;
        else if (name == "mirror") levers.mirror = true;
        else if (name == "sums") levers.sums = true;
        else if (name == "search") levers.search = Levers().search;
        else if (name == "trace") levers.trace = true;
        else throw std::invalid_argument("unknown lever " + name + "; the levers are ranges, pairing and mirror");
    }
    return levers;
}

std::string command_line(int count, char** words)
{
    std::string line = "crawl-place";
    for (int i = 1; i < count; ++i) line += std::string(" ") + words[i];
    return line;
}

}  // namespace

int main(int count, char** words)
{
    Options options;
    try {
        options = parse(count, words);
        const std::string& command = options.command;
        if (command == "place") allow(options, {"limits", "schematic", "out", "rlimit", "levers"}, false);
        else if (command == "enumerate") allow(options, {"limits", "schematic", "candidates", "out"}, false);
        else if (command == "check") allow(options, {"limits", "schematic", "placement"}, false);
        else if (command == "choose") allow(options, {"limits", "schematic", "out"}, true);
        else throw std::invalid_argument("unknown command " + command);
        need(options, "limits");
        need(options, "schematic");
    } catch (const std::invalid_argument& problem) {
        std::cerr << "crawl-place: " << problem.what() << "\n" << USAGE;
        return 2;
    }

    try {
        Limits limits = read_limits(need(options, "limits"));
        Cell cell = read_cell(need(options, "schematic"), limits);
        std::printf("crawl-place: %s has %zu NMOS and %zu PMOS fingers\n", cell.name.c_str(), cell.row(NMOS).size(),
                    cell.row(PMOS).size());

        for (const Other& other : cell.others) {
            std::string nets;
            for (const std::string& net : other.nets) nets += " " + net;
            std::printf("crawl-place: leaves %s (%s on%s) to the wiring script\n", other.device.c_str(), other.model.c_str(),
                        nets.c_str());
        }

        if (options.command == "place") {
            // Take the schematic's stated rlimit, which must keep half of itself spare
            bool stated = cell.rlimit && !options.named.count("rlimit");
            auto rlimit = count_option(options, "rlimit", cell.rlimit ? cell.rlimit : DEFAULT_RLIMIT);
            if (rlimit > 4000000000ULL) throw std::invalid_argument("an rlimit is at most 4000000000, which z3 takes as 32 bits");
            Levers levers = levers_option(options);
            std::string names;
            for (const auto& [on, name] : std::vector<std::pair<bool, const char*>>{
                     {levers.ranges, "ranges"}, {levers.sums, "sums"}, {levers.search > 0, "search"},
                     {levers.pairing, "pairing"}, {levers.mirror, "mirror"}})
                if (on) names += std::string(" ") + name;
            std::printf("crawl-place: solving with z3, rlimit %llu, levers%s\n", rlimit, names.empty() ? " none" : names.c_str());
            std::fflush(stdout);
            Solved solved = solve_in_parts(cell, limits, rlimit, levers);
            if (solved.parts.empty()) std::printf("first: %s\n", solved.first.text(limits).c_str());
            for (const PartResult& part : solved.parts)
                std::printf("part %s: rlimit count %llu, %s\n", part.name.c_str(), part.effort, part.cost.text(limits).c_str());
            std::printf("calls: %llu\n", solved.calls);
            std::printf("effort: rlimit count %llu\n", solved.effort);
            std::printf("cost: %s\n", solved.evaluation.cost.text(limits).c_str());
            if (stated && 2 * solved.effort > rlimit)
                throw InputError(cell.name + ": decided after rlimit count " + std::to_string(solved.effort) +
                                 ", more than half of its stated rlimit " + std::to_string(rlimit));
            std::vector<std::string> header = {"Written by the CRAWL placer: " + command_line(count, words),
                                               "z3 " + solved.version + ", rlimit count " + std::to_string(solved.effort) +
                                                   (stated ? " of the stated " + std::to_string(rlimit) : std::string())};
            for (const Other& other : cell.others)
                header.push_back("left to the wiring script: " + other.device + " " + other.model);
            if (!solved.parts.empty())
                header.push_back("placed in parts, each part's optimum proven alone and the whole not proven");
            for (const PartResult& part : solved.parts)
                header.push_back("part " + part.name + ": rlimit count " + std::to_string(part.effort) + ", " + part.cost.text(limits));
            std::string out = need(options, "out");
            write_placement(out, cell, limits, solved.arrangement, solved.evaluation, header);
            std::printf("wrote %s\n", out.c_str());
        } else if (options.command == "enumerate") {
            auto limit = count_option(options, "candidates", ENUMERATOR_CANDIDATE_LIMIT);
            std::printf("crawl-place: enumerating, at most %llu candidates\n", limit);
            std::fflush(stdout);
            Enumerated found = enumerate(cell, limits, limit);
            std::printf("candidates: %llu\n", found.candidates);
            std::printf("cost: %s\n", found.evaluation.cost.text(limits).c_str());
            if (options.named.count("out")) {
                write_placement(options.named["out"], cell, limits, found.best, found.evaluation,
                                {"Written by the CRAWL placer's enumerator: " + command_line(count, words),
                                 std::to_string(found.candidates) + " candidates"});
                std::printf("wrote %s\n", options.named["out"].c_str());
            }
        } else if (options.command == "check") {
            Placed placed = read_placement(need(options, "placement"), cell, limits);
            std::printf("cost: %s\n", placed.evaluation.cost.text(limits).c_str());
            std::printf("legal: %s\n", need(options, "placement").c_str());
        } else {
            if (options.files.empty()) throw std::invalid_argument("choose needs at least one placement");
            std::string kept;
            Rank best;
            for (const std::string& path : options.files) {
                Placed placed = read_placement(path, cell, limits);
                std::printf("%s: cost %s\n", path.c_str(), placed.evaluation.cost.text(limits).c_str());
                Rank ranked = rank(cell, placed.arrangement, placed.evaluation.cost);
                if (kept.empty() || ranked < best) kept = path, best = ranked;
            }
            std::printf("kept: %s\n", kept.c_str());
            std::printf("cost: %s\n", best.cost.text(limits).c_str());
            if (options.named.count("out")) {
                std::ifstream source(kept);
                std::ostringstream text;
                text << source.rdbuf();
                std::ofstream target(options.named["out"]);
                if (!(target << text.str()) || !target.flush()) throw InputError(options.named["out"] + ": cannot write");
            }
        }
    } catch (const std::invalid_argument& problem) {
        std::cerr << "crawl-place: " << problem.what() << "\n";
        return 2;
    } catch (const std::exception& problem) {
        std::cerr << "crawl-place: error: " << problem.what() << "\n";
        return 1;
    }
    return 0;
}
