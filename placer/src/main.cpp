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
    "  crawl-place place --limits FILE --schematic FILE --out FILE [--rlimit COUNT]\n"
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
        if (command == "place") allow(options, {"limits", "schematic", "out", "rlimit"}, false);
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

        if (options.command == "place") {
            auto rlimit = count_option(options, "rlimit", DEFAULT_RLIMIT);
            if (rlimit > 4000000000ULL) throw std::invalid_argument("--rlimit is at most 4000000000");
            std::printf("crawl-place: solving with z3, rlimit %llu\n", rlimit);
            std::fflush(stdout);
            Solved solved = solve(cell, limits, static_cast<unsigned>(rlimit));
            std::printf("effort: rlimit count %llu\n", solved.effort);
            std::printf("cost: %s\n", solved.evaluation.cost.text(limits).c_str());
            std::string out = need(options, "out");
            write_placement(out, cell, limits, solved.arrangement, solved.evaluation,
                            {"Written by the CRAWL placer: " + command_line(count, words),
                             "z3 " + solved.version + ", rlimit count " + std::to_string(solved.effort)});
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
