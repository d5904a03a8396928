// Kit timing check of a validation library
#include "check/kit_timing_check.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <utility>

#include "check/kit_check.hpp"
#include "check/paths.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "corners/corners.hpp"
#include "corners/kits.hpp"
#include "kit/leakage.hpp"
#include "liberty/header.hpp"
#include "logic/function.hpp"
#include "timing/table.hpp"

namespace omber::check {

namespace {

const std::vector<std::string>& table_kinds()
{
    static const std::vector<std::string> kinds = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    return kinds;
}

// Agreement with signoff's reference table: the medians within 0.05 points, each own and kit value within 0.5% or
// 0.05 ps, whichever is larger
constexpr double median_tolerance_pct = 0.05;
constexpr double entry_tolerance_pct = 0.5;
constexpr double entry_tolerance_ps = 0.05;

const liberty::Group& find_cell(const liberty::Group& library, const std::string& name, const std::string& source)
{
    if (const auto* cell = library.child("cell", name)) return *cell;
    const size_t split_at = library.name().find("__");
    if (split_at != std::string::npos)
        if (const auto* cell = library.child("cell", library.name().substr(0, split_at) + "__" + name)) return *cell;
    throw Error(source + " has no cell " + name);
}

std::vector<std::string> pins_of(const liberty::Group& cell, const std::string& direction)
{
    std::vector<std::string> names;
    for (const auto* pin : cell.children("pin"))
        if (pin->has("direction") && pin->simple("direction") == direction) names.push_back(pin->name());
    return names;
}

std::string when_of(const liberty::Group& timing)
{
    return timing.has("when") ? timing.simple("when") : "";
}

std::string type_of(const liberty::Group& timing)
{
    return timing.has("timing_type") ? timing.simple("timing_type") : "combinational";
}

std::string arc_name(const std::string& related, const std::string& output, const std::string& when)
{
    return related + "-" + output + (when.empty() ? "" : "@" + when);
}

// Truth table of a when string over the inputs; no when holds in every state
std::vector<bool> when_table(const std::string& when, const std::vector<std::string>& inputs, const std::string& where)
{
    std::vector<bool> table;
    try {
        const auto function = when.empty() ? nullptr : logic::Expression::parse(when);
        for (const auto& state : logic::all_states(inputs)) table.push_back(!function || function->evaluate(state));
    } catch (const Error& error) {
        throw Error(where + ": when '" + when + "': " + error.what());
    }
    return table;
}

bool same_units(double a, double b)
{
    return std::fabs(a - b) <= 1e-12 * std::max(std::fabs(a), std::fabs(b));
}

void check_headers(const liberty::HeaderFacts& validation, const liberty::HeaderFacts& kit, const std::string& corner)
{
    // Check both libraries against the corner
    for (const auto* facts : {&validation, &kit})
        if (facts->operating_conditions != corner)
            throw Error(facts->source + " is of corner " + facts->operating_conditions + ", not " + corner);

    // Refuse other units, because the tables are compared without conversion
    if (!same_units(validation.seconds_per_time_unit(), kit.seconds_per_time_unit()))
        throw Error("the time units differ: " + validation.time_unit + " in " + validation.source + ", " +
                    kit.time_unit + " in " + kit.source);
    if (!same_units(validation.farads_per_capacitance_unit(), kit.farads_per_capacitance_unit()))
        throw Error("the capacitance units differ: " + format_number(validation.capacitive_load_value) + " " +
                    validation.capacitive_load_name + " in " + validation.source + ", " +
                    format_number(kit.capacitive_load_value) + " " + kit.capacitive_load_name + " in " + kit.source);

    // Refuse other slew thresholds, which would give the slew index another meaning
    for (const auto& name : liberty::threshold_names())
        if (validation.thresholds.at(name) != kit.thresholds.at(name))
            throw Error(name + " differs: " + format_number(validation.thresholds.at(name)) + " in " +
                        validation.source + ", " + format_number(kit.thresholds.at(name)) + " in " + kit.source);
    if (validation.slew_derate_from_library != kit.slew_derate_from_library)
        throw Error("slew_derate_from_library differs: " + format_number(validation.slew_derate_from_library) +
                    " in " + validation.source + ", " + format_number(kit.slew_derate_from_library) + " in " +
                    kit.source);
}

struct Counterpart {
    const liberty::Group* group = nullptr;
    std::string rule;
};

// The kit group that one validation group is set against
Counterpart find_counterpart(const liberty::Group& own_group, const std::vector<const liberty::Group*>& candidates,
                             const std::vector<std::string>& inputs, const std::string& where)
{
    const std::string own_when = when_of(own_group);
    const auto wanted = when_table(own_when, inputs, where);

    // Take the kit group whose when is the same logic function first
    Counterpart found;
    for (const auto* group : candidates) {
        if (when_table(when_of(*group), inputs, where) != wanted) continue;
        if (found.group)
            throw Error(where + ": the kit holds two groups of the same related pin and timing type whose when is " +
                        (own_when.empty() ? "absent" : own_when));
        found = {group, own_when.empty() && when_of(*group).empty() ? "neither has a when" : "the same when"};
    }
    if (found.group) return found;

    // Fall back on the kit's one group of the pin where its when holds in every state of the validation group's
    if (candidates.size() == 1) {
        const std::string kit_when = when_of(*candidates.front());
        const auto covering = when_table(kit_when, inputs, where);
        bool covers = true;
        for (size_t state = 0; state < wanted.size(); ++state)
            if (wanted[state] && !covering[state]) covers = false;
        if (covers)
            return {candidates.front(), kit_when.empty() ? "the kit's one group of the pin"
                                                         : "the kit's one group of the pin, whose when covers it"};
    }
    if (candidates.empty())
        throw Error(where + " has no counterpart: the kit holds no group of the same related pin and timing type");
    throw Error(where + " has no counterpart: the kit holds " + std::to_string(candidates.size()) +
                (candidates.size() == 1 ? " group" : " groups") + " of the same related pin and timing type, and " +
                "none whose when is the same logic function" + (candidates.size() == 1 ? " or covers it" : ""));
}

// Key of an entry or reference row: cell, arc, table and index of the validation table
std::string entry_key(const std::string& cell, const std::string& arc, const std::string& table, size_t row,
                      size_t column)
{
    return cell + " " + arc + " " + table + " (" + std::to_string(row) + ", " + std::to_string(column) + ")";
}

std::string point_text(const std::string& table, size_t row, size_t column, double slew, double load)
{
    return table + " (" + std::to_string(row) + ", " + std::to_string(column) + ") at slew " +
           format_general(slew, 7) + ", load " + format_general(load, 7);
}

}  // namespace

double KitTimingEntry::error() const
{
    return (own - kit) / std::fabs(kit);
}

size_t worst_kit_entry(const std::vector<KitTimingEntry>& entries)
{
    if (entries.empty()) throw Error("no entry to pick the worst of");
    size_t worst = 0;
    for (size_t i = 1; i < entries.size(); ++i)
        if (std::fabs(entries[i].error()) > std::fabs(entries[worst].error())) worst = i;
    return worst;
}

std::vector<KitTimingEntry> worst_of_each_table(const std::vector<KitTimingEntry>& entries)
{
    std::vector<std::string> order;
    std::map<std::string, std::vector<KitTimingEntry>> tables;
    for (const auto& entry : entries) {
        const std::string key = entry.cell + " " + entry.arc + " " + entry.timing_type + " " + entry.table;
        if (!tables.count(key)) order.push_back(key);
        tables[key].push_back(entry);
    }
    std::vector<KitTimingEntry> worst;
    for (const auto& key : order) worst.push_back(tables[key][worst_kit_entry(tables[key])]);
    return worst;
}

std::set<std::pair<std::string, std::string>> left_out_pins(const std::vector<PendingRow>& pending,
                                                            const std::string& corner)
{
    std::set<std::pair<std::string, std::string>> pins;
    for (const auto& row : missed_paths(pending, corner)) pins.insert({row.cell, row.pin});
    return pins;
}

KitTimingComparison compare_kit_timing(const liberty::Group& validation, const std::string& validation_source,
                                       const liberty::Group& kit, const std::string& kit_source,
                                       const std::vector<std::string>& cells, const std::string& corner,
                                       const std::set<std::pair<std::string, std::string>>& left_out)
{
    const auto validation_facts = liberty::header_facts(validation, validation_source);
    const auto kit_facts = liberty::header_facts(kit, kit_source);
    check_headers(validation_facts, kit_facts, corner);
    if (cells.empty()) throw Error("no cell to compare");

    KitTimingComparison comparison;
    comparison.corner = corner;
    comparison.time_unit = kit_facts.time_unit;
    comparison.load_unit = format_number(kit_facts.capacitive_load_value) + " " + kit_facts.capacitive_load_name;
    comparison.ps_per_time_unit = kit_facts.seconds_per_time_unit() * 1e12;

    for (const auto& name : cells) {
        const liberty::Group& kit_cell = find_cell(kit, name, kit_source);
        const liberty::Group& own_cell = find_cell(validation, kit_cell.name(), validation_source);
        const std::string cell = own_cell.name();
        auto inputs = pins_of(kit_cell, "input");
        auto own_inputs = pins_of(own_cell, "input");
        std::sort(inputs.begin(), inputs.end());
        std::sort(own_inputs.begin(), own_inputs.end());
        if (inputs != own_inputs)
            throw Error(cell + " has the inputs " + join(inputs, ", ") + " in " + kit_source + " and " +
                        join(own_inputs, ", ") + " in " + validation_source);
        const size_t entries_before = comparison.entries.size();
        const size_t outside_before = comparison.outside.size();
        std::set<const liberty::Group*> taken;

        for (const auto& output : pins_of(own_cell, "output")) {
            const liberty::Group* kit_pin = kit_cell.child("pin", output);
            if (!kit_pin) throw Error(kit_source + ": " + cell + " has no output " + output);
            for (const auto* own_group : own_cell.child("pin", output)->children("timing")) {
                const std::string related = own_group->simple("related_pin");
                const std::string arc = arc_name(related, output, when_of(*own_group));
                const std::string where = validation_source + ": " + cell + " timing group " + arc + " at line " +
                                          std::to_string(own_group->line);
                if (left_out.count({cell, related}))
                    throw Error(where + " is of " + related + ", whose groups the pending list leaves out");

                // Find the counterpart among the kit groups of the same related pin and timing type
                std::vector<const liberty::Group*> candidates;
                for (const auto* group : kit_pin->children("timing"))
                    if (group->simple("related_pin") == related && type_of(*group) == type_of(*own_group))
                        candidates.push_back(group);
                const auto counterpart = find_counterpart(*own_group, candidates, inputs, where);
                const std::string kit_arc = arc_name(related, output, when_of(*counterpart.group));
                const std::string kit_where = kit_source + ": " + cell + " timing group " + kit_arc + " at line " +
                                              std::to_string(counterpart.group->line);
                comparison.matches.push_back({cell, arc, kit_arc, counterpart.rule});
                taken.insert(counterpart.group);

                // Interpolate the kit's table at every grid point of each validation table
                size_t tables = 0;
                for (const auto& kind : table_kinds()) {
                    const bool own_has = !own_group->children(kind).empty();
                    const bool kit_has = !counterpart.group->children(kind).empty();
                    if (!own_has && !kit_has) continue;
                    if (!own_has) throw Error(where + " holds no " + kind + ", which " + kit_where + " holds");
                    if (!kit_has) throw Error(where + " holds a " + kind + ", which " + kit_where + " lacks");
                    ++tables;
                    const auto own_table = read_table(validation, *own_group, kind, where);
                    const auto kit_table = read_table(kit, *counterpart.group, kind, kit_where);
                    for (size_t i = 0; i < own_table.index_1.size(); ++i)
                        for (size_t j = 0; j < own_table.index_2.size(); ++j) {
                            KitTimingEntry entry{cell, arc, type_of(*own_group), kind, i, j, own_table.index_1[i],
                                                 own_table.index_2[j], own_table.values[i][j], 0};
                            const std::string point = cell + " " + arc + " " +
                                                      point_text(kind, i, j, entry.slew, entry.load);
                            try {
                                entry.kit = kit_table.interpolate(entry.slew, entry.load);
                            } catch (const Error& error) {
                                comparison.outside.push_back(point + " lies outside the kit's table of " + kit_arc +
                                                             " (" + error.what() + ")");
                                continue;
                            }
                            if (entry.kit == 0)
                                throw Error(where + " " + point_text(kind, i, j, entry.slew, entry.load) +
                                            ": the kit's table gives zero there, so it has no relative error");
                            comparison.entries.push_back(entry);
                        }
                }
                if (tables == 0) throw Error(where + " holds none of " + join(table_kinds(), ", "));
            }
        }

        // Refuse a kit group that no validation group took, whose arc would be missing from the median
        for (const auto& output : pins_of(kit_cell, "output"))
            for (const auto* kit_group : kit_cell.child("pin", output)->children("timing"))
                if (!taken.count(kit_group) && !left_out.count({cell, kit_group->simple("related_pin")}))
                    throw Error(kit_source + ": " + cell + " timing group " +
                                arc_name(kit_group->simple("related_pin"), output, when_of(*kit_group)) +
                                " at line " + std::to_string(kit_group->line) +
                                " is not the counterpart of any timing group of the validation library");
        if (comparison.entries.size() == entries_before && comparison.outside.size() == outside_before)
            throw Error(validation_source + ": " + cell + " has no timing group on an output, so nothing of it "
                        "can be compared");
    }
    return comparison;
}

ReferenceAgreement compare_reference(const KitTimingComparison& comparison,
                                     const std::vector<report::ReferenceEntry>& rows)
{
    if (rows.empty()) throw Error("the reference table holds no entry");

    // Index the entries by key
    std::map<std::string, const KitTimingEntry*> entries;
    for (const auto& entry : comparison.entries) {
        const auto key = entry_key(entry.cell, entry.arc, entry.table, entry.row, entry.column);
        if (!entries.emplace(key, &entry).second) throw Error("two entries share the key " + key);
    }

    ReferenceAgreement agreement;
    agreement.rows = rows.size();
    agreement.entries = comparison.entries.size();
    std::set<std::string> paired;
    std::vector<double> errors;
    std::vector<ReferenceDifference> own_differences, kit_differences;
    for (const auto& row : rows) {
        const std::string where = "reference row " + row.cell + " " + row.arc + " " + row.table + " " + row.index;
        const auto index = split_whitespace(row.index);
        if (index.size() != 2) throw Error(where + ": the index is not two numbers");
        const long i = parse_integer(index[0], where + " index");
        const long j = parse_integer(index[1], where + " index");
        if (i < 0 || j < 0) throw Error(where + ": a negative index");
        const auto key = entry_key(row.cell, row.arc, row.table, static_cast<size_t>(i), static_cast<size_t>(j));
        if (!paired.insert(key).second) throw Error(where + ": a second row of " + key);
        errors.push_back(std::fabs(row.error()));

        // Pair the row with its entry
        const auto found = entries.find(key);
        if (found == entries.end()) {
            agreement.rows_without_entry.push_back(key);
            continue;
        }
        const KitTimingEntry& entry = *found->second;
        if (entry.timing_type != row.timing_type)
            agreement.other_timing_type.push_back(key + " is " + row.timing_type + " in the table and " +
                                                  entry.timing_type + " in the validation library");

        // Set both values against the row's
        const double own_ps = entry.own * comparison.ps_per_time_unit;
        const double kit_ps = entry.kit * comparison.ps_per_time_unit;
        if (!timing::within(own_ps, row.own_ps, entry_tolerance_pct, entry_tolerance_ps)) ++agreement.own_beyond;
        if (!timing::within(kit_ps, row.kit_ps, entry_tolerance_pct, entry_tolerance_ps)) ++agreement.kit_beyond;
        own_differences.push_back({std::fabs(own_ps - row.own_ps), 100 * std::fabs(own_ps - row.own_ps) /
                                   std::fabs(row.own_ps), key + ", " + format_general(row.own_ps, 6) +
                                   " ps in the table and " + format_general(own_ps, 6) + " ps here"});
        kit_differences.push_back({std::fabs(kit_ps - row.kit_ps), 100 * std::fabs(kit_ps - row.kit_ps) /
                                   std::fabs(row.kit_ps), key + ", " + format_general(row.kit_ps, 6) +
                                   " ps in the table and " + format_general(kit_ps, 6) + " ps here"});
    }
    for (const auto& [key, entry] : entries)
        if (!paired.count(key)) agreement.entries_without_row.push_back(key);
    agreement.median = kit::median(errors);

    // Pick the largest differences, the first of equals
    const auto largest = [](const std::vector<ReferenceDifference>& differences) {
        std::vector<double> sizes;
        for (const auto& difference : differences) sizes.push_back(difference.ps);
        return sizes.empty() ? ReferenceDifference{} : differences[timing::greatest(sizes)];
    };
    agreement.largest_own = largest(own_differences);
    agreement.largest_kit = largest(kit_differences);
    return agreement;
}

namespace {

std::string signed_pct(double fraction)
{
    return (fraction >= 0 ? "+" : "") + format_fixed(100 * fraction, 3) + "%";
}

std::string absolute_pct(double fraction)
{
    return format_fixed(100 * fraction, 3) + "%";
}

liberty::Group read_library_file(const std::string& path)
{
    if (!file_exists(path)) throw Error(path + " is missing");
    return liberty::parse_library(read_text_maybe_gz(path), path);
}

}  // namespace

int kit_timing_command(const Args& args)
{
    // Remove the last report first, so that a run that stops on an error leaves none
    const std::string report_path = args.get("report");
    std::filesystem::remove(report_path);

    const std::string kind = args.get("kind");
    if (kind != "plain" && kind != "extracted") throw UsageError("--kind is plain or extracted, not '" + kind + "'");
    double bound_pct = 0;
    try {
        bound_pct = parse_number(args.get("bound"), "--bound");
    } catch (const Error& error) {
        throw UsageError(error.what());
    }
    if (!(bound_pct > 0 && bound_pct < 100)) throw UsageError("--bound is a percentage above 0 and below 100");
    const std::string corner = args.get("corner");
    parse_corner_name(corner);
    const auto cells = args.list("cells");
    if (cells.empty()) throw UsageError("--cells names no cell");

    // Read every input before comparing
    const std::string validation_path = args.get("lib");
    const std::string kit_path = args.get("kit-lib");
    const auto validation = read_library_file(validation_path);
    const auto kit = read_library_file(kit_path);
    std::string csv_path;
    std::vector<report::ReferenceEntry> rows;
    if (args.given("reference-csv")) {
        csv_path = args.get("reference-csv");
        if (!file_exists(csv_path)) throw Error(csv_path + " is missing");
        rows = report::read_reference(read_file(csv_path), csv_path);
    }
    std::set<std::pair<std::string, std::string>> left_out;
    if (args.given("pending")) {
        const std::string pending_path = args.get("pending");
        left_out = left_out_pins(parse_pending(read_file(pending_path), pending_path), corner);
    }
    const auto comparison = compare_kit_timing(validation, validation_path, kit, kit_path, cells, corner, left_out);

    // Name the kit's file below the kit's root, which differs between machines
    const std::string root = pdk_root() + "/";
    const std::string kit_name = starts_with(kit_path, root) ? kit_path.substr(root.size()) : kit_path;
    if (comparison.entries.empty())
        throw Error("every grid point of the validation tables lies outside the kit's tables, the first " +
                    comparison.outside.front());

    std::vector<double> absolute, signed_errors;
    for (const auto& entry : comparison.entries) {
        absolute.push_back(std::fabs(entry.error()));
        signed_errors.push_back(entry.error());
    }
    const double median = kit::median(absolute);
    const double signed_median = kit::median(signed_errors);
    std::vector<std::string> problems;
    if (100 * median > bound_pct)
        problems.push_back("the median " + absolute_pct(median) + " exceeds the bound " + format_number(bound_pct) + "%");
    if (!comparison.outside.empty())
        problems.push_back(std::to_string(comparison.outside.size()) + " grid points of the validation tables lie "
                           "outside the kit's tables and were not compared, the first " + comparison.outside.front());

    std::cout << "kit timing: " << corner << ", " << comparison.entries.size() << " entries of " << cells.size()
              << (cells.size() == 1 ? " cell" : " cells") << ", median " << absolute_pct(median) << " (signed "
              << signed_pct(signed_median) << "), bound " << format_number(bound_pct) << "% on " << kind
              << " netlists\n";

    // Text of the report
    std::string text = "# Kit timing of the validation library at " + corner + "\n\n";
    if (!args.get_or("made", "").empty()) text += args.get("made") + "\n\n";
    text += "Made by `omber check kit-timing`, which read the validation library " + validation_path +
            " and the kit's Liberty " + kit_name + ". Each entry is one grid point of a cell_rise, cell_fall, "
            "rise_transition or fall_transition table of the validation library's cells (" + join(cells, ", ") +
            "), set against the kit's table of the matching group interpolated bilinearly at that point, as "
            "signoff's reference check does. A point outside the kit's table is never extrapolated and fails. The "
            "error is (validation - kit) / |kit|, and the median of the absolute errors over every entry must be at "
            "most " + format_number(bound_pct) + "% on " + kind + " netlists. Index values are in the libraries' "
            "units (" + comparison.time_unit + ", " + comparison.load_unit + ").\n\n";
    if (!left_out.empty()) {
        std::vector<std::string> names;
        for (const auto& [cell, pin] : left_out) names.push_back(pin + " of " + cell);
        text += "The validation library leaves out the timing groups of " + join(names, ", ") + ", whose timed "
                "paths miss (the missed-path rows of signoff/pending), so the kit's groups of those pins are not "
                "compared.\n\n";
    }
    text += "## Median\n\n| corner | entries | median of absolute errors | signed median | bound | within |\n"
            "|---|---|---|---|---|---|\n| " + corner + " | " + std::to_string(comparison.entries.size()) + " | " +
            absolute_pct(median) + " | " + signed_pct(signed_median) + " | " + format_number(bound_pct) + "% | " +
            (100 * median <= bound_pct ? "yes" : "no") + " |\n\n";
    if (!args.get_or("note", "").empty()) text += args.get("note") + "\n\n";
    text += "## Error histogram\n\nEntries per bin of signed error.\n\n| corner |";
    std::string rule = "|---|";
    const auto edges = kit::histogram_edges();
    for (const auto& bin : kit::histogram({}, edges)) {
        text += " " + (std::isinf(bin.low) ? "below " + percent(bin.high)
                       : std::isinf(bin.high) ? percent(bin.low) + " and above"
                                              : percent(bin.low) + " to " + percent(bin.high)) + " |";
        rule += "---|";
    }
    text += "\n" + rule + "\n| " + corner + " |";
    for (const auto& bin : kit::histogram(signed_errors, edges)) text += " " + std::to_string(bin.count) + " |";
    text += "\n\n";
    text += "## Timing groups\n\nEach validation group takes the kit group of the same related pin, timing type "
            "and logic function of its when. Where the kit holds one group for the pin, without when or with a "
            "when that holds in every state of the validation group's, each side state of the pin takes that "
            "group.\n\n| cell | validation group | kit group | set against as |\n|---|---|---|---|\n";
    for (const auto& match : comparison.matches)
        text += "| " + match.cell + " | " + match.arc + " | " + match.kit_group + " | " + match.rule + " |\n";
    if (!comparison.outside.empty()) {
        text += "\n## Points outside the kit's tables\n\nThese grid points have no entry, and each fails the "
                "check.\n\n";
        for (const auto& point : comparison.outside) text += "- " + point + "\n";
    }
    text += "\n## Worst entries\n\nThe entry of the largest absolute error in each validation table.\n\n| cell | arc "
            "| table | slew | load | validation (ps) | kit (ps) | error |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto& entry : worst_of_each_table(comparison.entries)) {
        const std::string own_ps = format_general(entry.own * comparison.ps_per_time_unit, 5);
        const std::string kit_ps = format_general(entry.kit * comparison.ps_per_time_unit, 5);
        text += "| " + entry.cell + " | " + entry.arc + " | " + entry.table + " | " + format_general(entry.slew, 6) +
                " | " + format_general(entry.load, 6) + " | " + own_ps + " | " + kit_ps + " | " +
                signed_pct(entry.error()) + " |\n";
        std::cout << "kit timing: worst of " << entry.cell << " " << entry.arc << " " << entry.table << " at ("
                  << format_general(entry.slew, 6) << ", " << format_general(entry.load, 6) << "): " << own_ps
                  << " ps against the kit's " << kit_ps << " ps, " << signed_pct(entry.error()) << "\n";
    }

    // Pair the entries with signoff's reference table where one is given
    if (!csv_path.empty()) {
        const auto agreement = compare_reference(comparison, rows);
        const double gap = 100 * std::fabs(median - agreement.median);
        const auto count_of = [](const std::vector<std::string>& keys) {
            return std::to_string(keys.size()) + (keys.empty() ? "" : ", the first " + keys.front());
        };
        if (agreement.rows != agreement.entries)
            problems.push_back("the reference table holds " + std::to_string(agreement.rows) + " rows and the "
                               "check " + std::to_string(agreement.entries) + " entries");
        if (!agreement.rows_without_entry.empty())
            problems.push_back(std::to_string(agreement.rows_without_entry.size()) + " rows of the reference table "
                               "have no entry, the first " + agreement.rows_without_entry.front());
        if (!agreement.entries_without_row.empty())
            problems.push_back(std::to_string(agreement.entries_without_row.size()) + " entries have no row in the "
                               "reference table, the first " + agreement.entries_without_row.front());
        if (!agreement.other_timing_type.empty())
            problems.push_back(std::to_string(agreement.other_timing_type.size()) + " rows differ in timing type, "
                               "the first " + agreement.other_timing_type.front());
        if (agreement.own_beyond > 0)
            problems.push_back(std::to_string(agreement.own_beyond) + " own values differ from the reference "
                               "table's by more than 0.5% and 0.05 ps");
        if (agreement.kit_beyond > 0)
            problems.push_back(std::to_string(agreement.kit_beyond) + " kit values differ from the reference "
                               "table's by more than 0.5% and 0.05 ps");
        if (gap > median_tolerance_pct)
            problems.push_back("the median " + absolute_pct(median) + " differs from the reference table's " +
                               absolute_pct(agreement.median) + " by " + format_fixed(gap, 3) + " points");

        const auto difference_text = [](const ReferenceDifference& difference) {
            if (difference.at.empty()) return std::string("no pair");
            return format_general(difference.ps, 3) + " ps (" + format_general(difference.pct, 3) + "%) at " +
                   difference.at;
        };
        std::cout << "kit timing: reference table " << csv_path << ", " << agreement.rows << " rows, median "
                  << absolute_pct(agreement.median) << ", " << format_fixed(gap, 3) << " points from this median\n"
                  << "kit timing: largest own difference " << difference_text(agreement.largest_own) << "\n"
                  << "kit timing: largest kit difference " << difference_text(agreement.largest_kit) << "\n";
        text += "\n## Signoff's reference table\n\nThe reference table " + csv_path + " holds signoff's entries. "
                "Each row is paired with the entry of the same cell, arc, table and index of the validation table. "
                "The counts must be equal and every row and entry paired, each own and kit value must lie within "
                "0.5% or 0.05 ps of the row's, whichever is larger, and the table's median within " +
                format_fixed(median_tolerance_pct, 2) + " points of the median above.\n\n| figure | value |\n"
                "|---|---|\n| rows | " + std::to_string(agreement.rows) + " |\n| entries | " +
                std::to_string(agreement.entries) + " |\n| rows without entry | " +
                count_of(agreement.rows_without_entry) + " |\n| entries without row | " +
                count_of(agreement.entries_without_row) + " |\n| rows of another timing type | " +
                count_of(agreement.other_timing_type) + " |\n| median of absolute errors | " +
                absolute_pct(agreement.median) + " |\n| difference from this check's median | " +
                format_fixed(gap, 3) + " points |\n| own values beyond 0.5% and 0.05 ps | " +
                std::to_string(agreement.own_beyond) + " |\n| kit values beyond 0.5% and 0.05 ps | " +
                std::to_string(agreement.kit_beyond) + " |\n| largest own difference | " +
                difference_text(agreement.largest_own) + " |\n| largest kit difference | " +
                difference_text(agreement.largest_kit) + " |\n";
    }

    text += "\n## Verdict\n\n";
    if (problems.empty()) {
        text += "PASS\n";
    } else {
        text += "FAIL:\n\n";
        for (const auto& problem : problems) text += "- " + problem + "\n";
    }
    write_file_atomic(report_path, text);
    std::cerr << "omber: wrote " << report_path << "\n";
    for (const auto& problem : problems) std::cout << "kit timing: " << problem << "\n";
    std::cout << "kit timing: " << (problems.empty() ? "PASS" : "FAIL") << "\n";
    return problems.empty() ? 0 : 1;
}

}  // namespace omber::check
