// Shipped and target corners
#include "corners/corners.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <set>
#include <tuple>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "corners/kits.hpp"

namespace omber {

CornerName parse_corner_name(const std::string& name)
{
    static const std::regex pattern("([a-z]+)_(n?)([0-9]+)C_([0-9])v([0-9]{2})");
    std::smatch match;
    if (!std::regex_match(name, match, pattern)) throw Error("corner name '" + name + "' does not follow the pattern");
    CornerName corner;
    corner.process = match[1];
    corner.temperature = parse_number(match[3], "temperature of " + name);
    if (match[2] == "n") corner.temperature = -corner.temperature;
    corner.voltage = parse_number(match[4], name) + parse_number(match[5], name) / 100.0;
    return corner;
}

std::string format_corner_name(const CornerName& corner)
{
    const double rounded = std::round(corner.temperature);
    if (std::fabs(rounded - corner.temperature) > 1e-9)
        throw Error("corner temperature " + format_number(corner.temperature) + " is not a whole degree");
    const long temperature = static_cast<long>(rounded);
    const long hundredths = std::lround(corner.voltage * 100.0);
    if (std::fabs(hundredths - corner.voltage * 100.0) > 1e-6 || hundredths < 0 || hundredths >= 1000)
        throw Error("corner voltage " + format_number(corner.voltage) + " has no pattern name");
    char buffer[64];
    if (temperature < 0)
        std::snprintf(buffer, sizeof buffer, "%s_n%02ldC_%ldv%02ld", corner.process.c_str(), -temperature,
                      hundredths / 100, hundredths % 100);
    else
        std::snprintf(buffer, sizeof buffer, "%s_%03ldC_%ldv%02ld", corner.process.c_str(), temperature,
                      hundredths / 100, hundredths % 100);
    return buffer;
}

void check_naming_pattern(const ShippedCorner& shipped, const std::string& prefix)
{
    const auto& facts = shipped.facts;
    CornerName from_header = shipped.corner;
    from_header.temperature = facts.operating_temperature;
    from_header.voltage = facts.operating_voltage;
    const std::string expected = format_corner_name(from_header);
    if (facts.operating_conditions != expected)
        throw Error(shipped.file + ": operating_conditions '" + facts.operating_conditions +
                    "' is not the pattern name '" + expected + "' of its temperature and voltage");
    if (facts.default_operating_conditions != expected)
        throw Error(shipped.file + ": default_operating_conditions is '" + facts.default_operating_conditions + "'");
    if (facts.library_name != prefix + "__" + expected)
        throw Error(shipped.file + ": library name '" + facts.library_name + "' is not " + prefix + "__" + expected);
    if (facts.nom_temperature != facts.operating_temperature || facts.nom_voltage != facts.operating_voltage)
        throw Error(shipped.file + ": nom_temperature or nom_voltage differs from its operating_conditions");
}

std::vector<ShippedCorner> read_shipped_corners(const std::string& library_key)
{
    const LibraryInfo library = library_info(library_key);
    const auto files = glob_files(library.liberty_glob);
    if (files.empty()) throw Error("no shipped Liberty files match " + library.liberty_glob);

    std::vector<ShippedCorner> corners;
    std::set<std::string> seen;
    for (const auto& file : files) {
        ShippedCorner shipped;
        shipped.library = library_key;
        shipped.file = file;
        shipped.facts = liberty::read_header(file);
        shipped.name = shipped.facts.operating_conditions;
        shipped.corner = parse_corner_name(shipped.name);
        check_naming_pattern(shipped, library.prefix);
        // A ccsnoise file repeats a corner that its plain file already gives
        if (!seen.insert(shipped.name).second) continue;
        corners.push_back(shipped);
    }
    std::sort(corners.begin(), corners.end(),
              [](const ShippedCorner& a, const ShippedCorner& b) { return a.name < b.name; });
    return corners;
}

std::vector<TargetCorner> plan_targets(const std::vector<ShippedCorner>& shipped,
                                       const std::vector<std::string>& sections,
                                       const std::vector<double>& temperatures)
{
    std::vector<TargetCorner> targets;
    std::set<std::string> libraries;
    for (const auto& corner : shipped) libraries.insert(corner.library);
    for (const auto& library : libraries) {
        std::set<std::string> shipped_names;
        for (const auto& corner : shipped)
            if (corner.library == library) shipped_names.insert(corner.name);
        for (const auto& section : sections) {
            std::set<long> supplies;
            for (const auto& corner : shipped)
                if (corner.library == library && corner.corner.process == section)
                    supplies.insert(std::lround(corner.corner.voltage * 100.0));
            for (long hundredths : supplies) {
                for (double temperature : temperatures) {
                    TargetCorner target;
                    target.library = library;
                    target.corner = {section, temperature, hundredths / 100.0};
                    target.name = format_corner_name(target.corner);
                    if (shipped_names.count(target.name)) continue;
                    target.header_source = header_for(shipped, library, target.corner).file;
                    targets.push_back(target);
                }
            }
        }
    }
    return targets;
}

const ShippedCorner& header_for(const std::vector<ShippedCorner>& shipped, const std::string& library,
                                const CornerName& target)
{
    const ShippedCorner* best = nullptr;
    for (const auto& corner : shipped) {
        if (corner.library != library || corner.corner.process != target.process) continue;
        // Prefer the same supply, then the hottest file
        const auto rank = [&](const ShippedCorner& c) {
            return std::make_pair(std::fabs(c.corner.voltage - target.voltage) < 1e-9, c.corner.temperature);
        };
        if (!best || rank(corner) > rank(*best)) best = &corner;
    }
    if (!best) throw Error("library " + library + " ships no " + target.process + " header");
    return *best;
}

const ShippedCorner& nearest_shipped(const std::vector<ShippedCorner>& shipped, const std::string& library,
                                     const CornerName& target)
{
    const ShippedCorner* best = nullptr;
    // Nearest temperature first, because leakage follows temperature far more than supply; then the nearest
    // supply, then the hotter file
    const auto rank = [&](const ShippedCorner& c) {
        return std::make_tuple(std::fabs(c.corner.temperature - target.temperature),
                               std::fabs(c.corner.voltage - target.voltage), -c.corner.temperature);
    };
    for (const auto& corner : shipped) {
        if (corner.library != library || corner.corner.process != target.process) continue;
        if (!best || rank(corner) < rank(*best)) best = &corner;
    }
    if (!best) throw Error("library " + library + " ships no " + target.process + " corner");
    return *best;
}

const std::vector<std::string>& target_sections()
{
    static const std::vector<std::string> sections = {"tt", "ss"};
    return sections;
}

const std::vector<double>& target_temperatures()
{
    static const std::vector<double> temperatures = {125, 150};
    return temperatures;
}

std::vector<std::string> known_corners(const std::string& library_key)
{
    const auto shipped = read_shipped_corners(library_key);
    std::vector<std::string> names;
    for (const auto& corner : shipped) names.push_back(corner.name);
    for (const auto& target : plan_targets(shipped, target_sections(), target_temperatures()))
        names.push_back(target.name);
    return names;
}

CornerName require_known_corner(const std::string& library_key, const std::string& name)
{
    const auto names = known_corners(library_key);
    if (std::find(names.begin(), names.end(), name) == names.end())
        throw Error("corner '" + name + "' is neither shipped nor a target of " + library_key +
                    "; known corners: " + join(names, ", "));
    return parse_corner_name(name);
}

}  // namespace omber
