// Cell and template limits
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace crawl {

// Every length is a whole number of grid steps
using Length = long long;

class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum Row { NMOS = 0, PMOS = 1 };
const char* row_name(int row);

// Read a number, and a length in um as whole grid steps, or fail naming where
double number(const std::string& text, const std::string& where);
Length steps(double microns, double grid, const std::string& what);

struct Limits {
    double grid = 0;            // um per grid step
    Length site_width = 0;
    Length length_min[2] = {0, 0};
    Length width_max[2] = {0, 0};
    Length side_margin = 0;
    Length end_diffusion = 0;
    Length contacted_gap = 0;
    Length plain_gap = 0;
    Length break_gap = 0;       // Activ to Activ
    Length contact_offset = 0;  // gate edge to the middle of its end contact

    Length edge() const { return side_margin + end_diffusion; }
    Length island_break() const { return 2 * end_diffusion + break_gap; }
    double microns(Length steps) const { return steps * grid; }
};

Limits read_limits(const std::string& path);

struct Finger {
    int row = NMOS;
    std::string device;
    int index = 0;
    Length length = 0;
    Length width = 0;
    int drain = 0, gate = 0, source = 0;   // net numbers
    Length half() const { return length / 2; }
};

// A device that the placer does not place, such as a capacitor, left to the wiring script
struct Other {
    std::string device, model;
    std::vector<std::string> nets;
};

// A group of devices that the placer decides alone, placed left to right in the schematic's order
struct Part {
    std::string name;
    std::vector<std::string> devices;
};

struct Cell {
    std::string name;
    unsigned long long rlimit = 0;         // the count that the schematic states, or none
    std::vector<Part> parts;
    std::vector<Other> others;
    std::vector<std::string> ports;
    std::vector<std::string> nets;         // net 0 is unused, so that 0 can mean none
    std::vector<Finger> fingers;
    std::vector<bool> needs_contact;       // by net
    std::vector<bool> supply;              // by net
    std::vector<bool> gate_in_both_rows;   // by net

    std::vector<int> row(int which) const;
    int net(const std::string& name) const;
};

Cell read_cell(const std::string& path, const Limits& limits);

// The same cell with only the fingers of one part, keeping the whole cell's nets and their kinds
Cell part_of(const Cell& cell, const Part& part);

}  // namespace crawl
