// Placement files
#pragma once

#include <string>
#include <vector>

#include "rules.hpp"

namespace crawl {

struct Placed {
    Arrangement arrangement;
    Evaluation evaluation;
};

void write_placement(const std::string& path, const Cell& cell, const Limits& limits, const Arrangement& arrangement,
                     const Evaluation& evaluation, const std::vector<std::string>& header);

// Read a placement file and refuse it unless the rules put every finger where it stands
Placed read_placement(const std::string& path, const Cell& cell, const Limits& limits);

}  // namespace crawl
