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

}  // namespace omber
