// Corner table and report
#pragma once

#include <string>
#include <vector>

#include "corners/corners.hpp"

namespace omber {

std::string corners_tsv(const std::vector<ShippedCorner>& shipped, const std::vector<TargetCorner>& targets);
std::string corners_report(const std::vector<ShippedCorner>& shipped, const std::vector<TargetCorner>& targets,
                           const std::string& command);
std::string extrapolation_note();

// Make variables of every library: SHIPPED_LIB, TARGETS_LIB, and NEAREST_LIB_CORNER, the shipped corner
// whose kit comparison decides whether a target carries a cell's leakage
std::string corners_make(const std::vector<ShippedCorner>& shipped, const std::vector<TargetCorner>& targets);

}  // namespace omber
