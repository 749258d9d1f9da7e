// Cell and template limits
#include "cell.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace crawl {

const char* row_name(int row) { return row == NMOS ? "n" : "p"; }

double number(const std::string& text, const std::string& where)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw InputError(where + ": not a number: " + text);
    }
    if (used != text.size() || !std::isfinite(value)) throw InputError(where + ": not a number: " + text);
    return value;
}

Length steps(double microns, double grid, const std::string& what)
{
    double count = microns / grid;
    Length whole = std::llround(count);
    if (std::fabs(count - whole) > 1e-6) throw InputError(what + " is off the " + std::to_string(grid) + " um grid");
    return whole;
}

namespace {

std::string lower(std::string text)
{
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Read a SPICE value in metres, or with a u or n suffix
double metres(const std::string& text, const std::string& where)
{
    std::string value = lower(text);
    double scale = 1.0;
    if (!value.empty() && value.back() == 'u') scale = 1e-6, value.pop_back();
    else if (!value.empty() && value.back() == 'n') scale = 1e-9, value.pop_back();
    return number(value, where) * scale;
}

// The kit's devices other than transistors, which a cell's wiring script draws
const std::string OTHER_MODELS[] = {"cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh", "dantenna", "dpantenna",
                                    "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa", "sg13_hv_svaricap"};

}  // namespace

Limits read_limits(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw InputError(path + ": no such limits file");
    std::map<std::string, double> values;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::string where = path + ":" + std::to_string(number_of_line);
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string key, value, extra;
        if (!(words >> key)) continue;
        if (!(words >> value) || (words >> extra)) throw InputError(where + ": cannot read: " + line);
        if (values.count(key)) throw InputError(where + ": " + key + " given twice");
        values[key] = number(value, where);
    }

    static const char* keys[] = {"grid", "site_width", "nmos_length_min", "pmos_length_min", "nmos_width_max",
                                 "pmos_width_max", "side_margin", "end_diffusion", "contacted_gap", "plain_gap",
                                 "break_gap", "contact_offset"};
    for (const auto& [key, value] : values) {
        if (std::find(std::begin(keys), std::end(keys), key) == std::end(keys))
            throw InputError(path + ": unknown limit " + key);
        if (value <= 0) throw InputError(path + ": " + key + " must be positive");
    }
    for (const char* key : keys)
        if (!values.count(key)) throw InputError(path + ": no " + key);

    Limits limits;
    limits.grid = values["grid"];
    auto get = [&](const char* key) { return steps(values[key], limits.grid, path + ": " + key); };
    limits.site_width = get("site_width");
    limits.length_min[NMOS] = get("nmos_length_min");
    limits.length_min[PMOS] = get("pmos_length_min");
    limits.width_max[NMOS] = get("nmos_width_max");
    limits.width_max[PMOS] = get("pmos_width_max");
    limits.side_margin = get("side_margin");
    limits.end_diffusion = get("end_diffusion");
    limits.contacted_gap = get("contacted_gap");
    limits.plain_gap = get("plain_gap");
    limits.break_gap = get("break_gap");
    limits.contact_offset = get("contact_offset");
    if (limits.plain_gap > limits.contacted_gap) throw InputError(path + ": plain_gap is wider than contacted_gap");
    return limits;
}

Cell part_of(const Cell& cell, const Part& part)
{
    Cell made = cell;
    made.name = cell.name + " part " + part.name;
    made.parts.clear();
    made.fingers.clear();
    for (const Finger& finger : cell.fingers)
        if (std::find(part.devices.begin(), part.devices.end(), finger.device) != part.devices.end()) made.fingers.push_back(finger);
    return made;
}

std::vector<int> Cell::row(int which) const
{
    std::vector<int> found;
    for (size_t i = 0; i < fingers.size(); ++i)
        if (fingers[i].row == which) found.push_back(static_cast<int>(i));
    return found;
}

int Cell::net(const std::string& name) const
{
    auto it = std::find(nets.begin(), nets.end(), name);
    return it == nets.end() ? 0 : static_cast<int>(it - nets.begin());
}

Cell read_cell(const std::string& path, const Limits& limits)
{
    std::ifstream file(path);
    if (!file) throw InputError(path + ": no such schematic");

    // Join continuation lines, and keep the placer's own comment lines
    std::vector<std::pair<int, std::string>> lines, directives;
    std::string line;
    int number_of_line = 0;
    const std::string mark = "* crawl-place:";
    while (std::getline(file, line)) {
        ++number_of_line;
        size_t start = line.find_first_not_of(" \t\r");
        if (start != std::string::npos && line.compare(start, mark.size(), mark) == 0)
            directives.emplace_back(number_of_line, line.substr(start + mark.size()));
        if (start == std::string::npos || line[start] == '*') continue;
        line = line.substr(start);
        if (line[0] == '+') {
            if (lines.empty()) throw InputError(path + ":" + std::to_string(number_of_line) + ": continuation with nothing before it");
            lines.back().second += " " + line.substr(1);
        } else {
            lines.emplace_back(number_of_line, line);
        }
    }

    Cell cell;
    cell.nets.push_back("");
    auto net_of = [&](const std::string& name) {
        int found = cell.net(name);
        if (found) return found;
        cell.nets.push_back(name);
        return static_cast<int>(cell.nets.size() - 1);
    };

    bool inside = false, ended = false;
    for (const auto& [line_number, text] : lines) {
        std::string where = path + ":" + std::to_string(line_number);
        std::istringstream stream(text);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        std::string first = lower(words[0]);

        if (first == ".subckt") {
            if (inside || ended || words.size() < 2) throw InputError(where + ": cannot read: " + text);
            inside = true;
            cell.name = words[1];
            for (size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos) throw InputError(where + ": subcircuit parameters are not supported");
                cell.ports.push_back(words[i]);
                net_of(words[i]);
            }
            continue;
        }
        if (first == ".ends") {
            if (!inside) throw InputError(where + ": .ends with no .subckt");
            inside = false, ended = true;
            continue;
        }
        if (!inside || words.size() < 3) throw InputError(where + ": cannot read: " + text);

        // List a device that is not a transistor, and leave it to the wiring script
        size_t parameters_from = 1;
        while (parameters_from < words.size() && words[parameters_from].find('=') == std::string::npos) ++parameters_from;
        std::string model = lower(words[parameters_from - 1]);
        bool instance = first[0] == 'x' || first[0] == 'm';
        bool other = instance ? std::find(std::begin(OTHER_MODELS), std::end(OTHER_MODELS), model) != std::end(OTHER_MODELS)
                              : std::string("crdl").find(first[0]) != std::string::npos;
        if (!instance && !other) throw InputError(where + ": cannot read: " + text);
        if (other) {
            Other listed{words[0], instance ? words[parameters_from - 1] : std::string(1, first[0]), {}};
            size_t last_net = instance ? parameters_from - 1 : 3;
            for (size_t i = 1; i < last_net && i < words.size(); ++i) listed.nets.push_back(words[i]);
            for (const Other& seen : cell.others)
                if (seen.device == listed.device) throw InputError(where + ": device " + listed.device + " named twice");
            cell.others.push_back(listed);
            continue;
        }

        // Read one transistor
        int row;
        if (words.size() < 6 || parameters_from != 6) throw InputError(where + ": cannot read: " + text);
        if (model == "sg13_hv_nmos") row = NMOS;
        else if (model == "sg13_hv_pmos") row = PMOS;
        else throw InputError(where + ": the placer takes only sg13_hv_nmos and sg13_hv_pmos, not " + words[5]);
        std::map<std::string, double> parameters;
        for (size_t i = 6; i < words.size(); ++i) {
            size_t equals = words[i].find('=');
            if (equals == std::string::npos) throw InputError(where + ": cannot read parameter " + words[i]);
            std::string key = lower(words[i].substr(0, equals));
            if (key != "w" && key != "l" && key != "ng" && key != "m") throw InputError(where + ": unknown parameter " + key);
            double value = key == "ng" || key == "m" ? number(words[i].substr(equals + 1), where)
                                                     : metres(words[i].substr(equals + 1), where) * 1e6;
            parameters[key] = value;
        }
        if (!parameters.count("w") || !parameters.count("l")) throw InputError(where + ": a transistor needs w and l");
        if (parameters.count("m") && parameters["m"] != 1) throw InputError(where + ": m other than 1 is not supported; use ng");
        double given = parameters.count("ng") ? parameters["ng"] : 1;
        if (given < 1 || given != std::floor(given)) throw InputError(where + ": ng must be a whole number of at least 1");

        Length length = steps(parameters["l"], limits.grid, where + ": l");
        Length width = steps(parameters["w"], limits.grid, where + ": w");
        if (length % 2) throw InputError(where + ": l must be an even number of grid steps, so that gates can share a centre line");
        if (length < limits.length_min[row])
            throw InputError(where + ": l is under the " + std::string(row_name(row)) + " row's least gate length");

        // Fold into fingers that fit the row
        Length count = std::max<Length>(static_cast<Length>(given), (width + limits.width_max[row] - 1) / limits.width_max[row]);
        if (width % count) throw InputError(where + ": w does not split into " + std::to_string(count) + " fingers on the grid");
        std::string device = words[0].substr(first[0] == 'x' ? 1 : 0);
        for (const Finger& other : cell.fingers)
            if (other.device == device) throw InputError(where + ": device " + device + " named twice");
        for (Length i = 0; i < count; ++i) {
            Finger finger;
            finger.row = row;
            finger.device = device;
            finger.index = static_cast<int>(i);
            finger.length = length;
            finger.width = width / count;
            finger.drain = net_of(words[1]);
            finger.gate = net_of(words[2]);
            finger.source = net_of(words[3]);
            int bulk = net_of(words[4]);
            if (cell.nets[bulk] != (row == NMOS ? "VSS" : "VDD"))
                throw InputError(where + ": the bulk of a " + row_name(row) + " row transistor must be " + (row == NMOS ? "VSS" : "VDD"));
            cell.fingers.push_back(finger);
        }
    }
    if (inside || !ended) throw InputError(path + ": no complete .subckt ... .ends");

    // Read the stated rlimit and the parts
    for (const auto& [line_number, text] : directives) {
        std::string where = path + ":" + std::to_string(line_number);
        std::istringstream stream(text);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.size() >= 3 && words[0] == "part") {
            Part part{words[1], std::vector<std::string>(words.begin() + 2, words.end())};
            for (const Part& seen : cell.parts)
                if (seen.name == part.name) throw InputError(where + ": part " + part.name + " named twice");
            cell.parts.push_back(part);
            continue;
        }
        if (words.size() != 2 || words[0] != "rlimit") throw InputError(where + ": cannot read the placer's line:" + text);
        if (cell.rlimit) throw InputError(where + ": rlimit given twice");
        size_t used = 0;
        try {
            cell.rlimit = std::stoull(words[1], &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != words[1].size() || cell.rlimit == 0)
            throw InputError(where + ": rlimit takes a whole number above zero, not " + words[1]);
    }

    // Put every transistor into exactly one part, where the schematic names parts
    if (!cell.parts.empty()) {
        std::map<std::string, int> owners;
        for (const Part& part : cell.parts)
            for (const std::string& device : part.devices) {
                if (!std::any_of(cell.fingers.begin(), cell.fingers.end(), [&](const Finger& f) { return f.device == device; }))
                    throw InputError(path + ": part " + part.name + " names " + device + ", which is no transistor of the cell");
                if (owners[device]++) throw InputError(path + ": " + device + " is in two parts");
            }
        for (const Finger& finger : cell.fingers)
            if (!owners.count(finger.device)) throw InputError(path + ": " + finger.device + " is in no part");
    }
    if (cell.fingers.empty()) throw InputError(path + ": no transistor");
    for (const char* rail : {"VDD", "VSS"})
        if (std::find(cell.ports.begin(), cell.ports.end(), rail) == cell.ports.end())
            throw InputError(path + ": no " + rail + " port");

    // Mark the nets that need a contact
    size_t count = cell.nets.size();
    std::vector<int> diffusions(count, 0), gates(count, 0);
    std::vector<std::set<int>> rows(count), gate_rows(count);
    for (const Finger& finger : cell.fingers) {
        for (int net : {finger.drain, finger.source}) ++diffusions[net], rows[net].insert(finger.row);
        ++gates[finger.gate];
        gate_rows[finger.gate].insert(finger.row);
    }
    cell.needs_contact.assign(count, true);
    cell.supply.assign(count, false);
    cell.gate_in_both_rows.assign(count, false);
    for (size_t net = 1; net < count; ++net) {
        bool port = std::find(cell.ports.begin(), cell.ports.end(), cell.nets[net]) != cell.ports.end();
        bool same_finger = false;
        for (const Finger& finger : cell.fingers) same_finger |= finger.drain == finger.source && finger.drain == int(net);
        cell.needs_contact[net] = port || gates[net] || diffusions[net] != 2 || rows[net].size() != 1 || same_finger;
        cell.supply[net] = cell.nets[net] == "VDD" || cell.nets[net] == "VSS";
        cell.gate_in_both_rows[net] = gate_rows[net].size() == 2;
    }
    return cell;
}

}  // namespace crawl
