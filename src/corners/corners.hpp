// Shipped and target corners
#pragma once

#include <string>
#include <vector>

#include "liberty/header.hpp"

namespace omber {

struct CornerName {
    std::string process;  // tt, ss, ff
    double temperature = 0;
    double voltage = 0;
};

// tt_100C_1v80, ss_n40C_1v28
CornerName parse_corner_name(const std::string& name);
std::string format_corner_name(const CornerName& corner);

struct ShippedCorner {
    std::string library;
    std::string file;
    std::string name;
    CornerName corner;
    liberty::HeaderFacts facts;
};

struct TargetCorner {
    std::string library;
    std::string name;
    CornerName corner;
    std::string header_source;  // shipped file whose units and thresholds it takes
};

// Check that a header's library and operating_conditions names follow the kit pattern
void check_naming_pattern(const ShippedCorner& shipped, const std::string& prefix);

std::vector<ShippedCorner> read_shipped_corners(const std::string& library_key);

// Corners at each temperature on each section, at every supply the library ships for that section,
// that no shipped file already has
std::vector<TargetCorner> plan_targets(const std::vector<ShippedCorner>& shipped,
                                       const std::vector<std::string>& sections,
                                       const std::vector<double>& temperatures);

// Shipped header of the same library and section that a target takes its facts from
const ShippedCorner& header_for(const std::vector<ShippedCorner>& shipped, const std::string& library,
                                const CornerName& target);

// Shipped corner whose kit comparison stands for a target: the same section, the nearest temperature, then the
// nearest supply, then the hotter file
const ShippedCorner& nearest_shipped(const std::vector<ShippedCorner>& shipped, const std::string& library,
                                     const CornerName& target);

// Sections and temperatures of the target corners
const std::vector<std::string>& target_sections();
const std::vector<double>& target_temperatures();

// Shipped and target corner names of one library, shipped first
std::vector<std::string> known_corners(const std::string& library_key);

// A corner that the library ships or targets; any other name is refused before a deck is written
CornerName require_known_corner(const std::string& library_key, const std::string& name);

// Above this temperature a corner extrapolates the device models
constexpr double model_temperature_limit = 125.0;

}  // namespace omber
