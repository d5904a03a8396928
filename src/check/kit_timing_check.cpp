// Kit timing check of a validation library
#include "check/kit_timing_check.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <utility>

#include "check/paths.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "corners/corners.hpp"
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

// Agreement with signoff's reference table: the medians within 0.05 points, each own_ps within 0.5% or 0.05 ps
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

// The validation group that stands for one kit group
Counterpart find_counterpart(const liberty::Group& validation_library, const liberty::Group& kit_library,
                             const liberty::Group& kit_group, const std::vector<const liberty::Group*>& candidates,
                             const std::vector<std::string>& inputs, const std::string& where)
{
    const std::string kit_when = when_of(kit_group);
    if (!kit_when.empty()) {
        const auto wanted = when_table(kit_when, inputs, where);
        Counterpart found;
        for (const auto* group : candidates) {
            if (when_of(*group).empty() || when_table(when_of(*group), inputs, where) != wanted) continue;
            if (found.group)
                throw Error(where + ": the validation library holds two groups whose when is " + kit_when);
            found = {group, "the same when"};
        }
        if (!found.group) throw Error(where + " has no counterpart: the validation library holds no group of " +
                                      "the same related pin and timing type whose when is " + kit_when);
        return found;
    }

    std::vector<const liberty::Group*> whenless;
    for (const auto* group : candidates)
        if (when_of(*group).empty()) whenless.push_back(group);
    if (candidates.empty())
        throw Error(where + " has no counterpart: the validation library holds no group of the same related pin " +
                    "and timing type");
    if (whenless.size() == 1 && candidates.size() == 1) return {whenless.front(), "neither has a when"};
    if (!whenless.empty())
        throw Error(where + ": the validation library holds a group without when beside " +
                    std::to_string(candidates.size() - 1) + " others of the same pin");

    // Rank the side states by their delay over the kit's own index points
    std::vector<std::string> delays;
    for (const std::string kind : {"cell_rise", "cell_fall"})
        if (!kit_group.children(kind).empty()) delays.push_back(kind);
    if (delays.empty()) throw Error(where + " holds no delay table to rank the validation library's side states by");
    std::vector<double> sums;
    for (const auto* group : candidates) {
        double sum = 0;
        for (const auto& kind : delays) {
            const auto kit_table = read_table(kit_library, kit_group, kind, where);
            const auto own_table = read_table(validation_library, *group, kind, where + " counterpart");
            for (double slew : kit_table.index_1)
                for (double load : kit_table.index_2) sum += own_table.interpolate(slew, load);
        }
        sums.push_back(sum);
    }
    return {candidates[slowest_state(sums)], "the slowest of " + std::to_string(candidates.size()) + " side states"};
}

}  // namespace

double KitTimingEntry::error() const
{
    return (own - kit) / std::fabs(kit);
}

size_t slowest_state(const std::vector<double>& delay_sums)
{
    return timing::greatest(delay_sums);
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
        const std::string key = entry.cell + " " + entry.arc + " " + entry.table;
        if (!tables.count(key)) order.push_back(key);
        tables[key].push_back(entry);
    }
    std::vector<KitTimingEntry> worst;
    for (const auto& key : order) worst.push_back(tables[key][worst_kit_entry(tables[key])]);
    return worst;
}

KitTimingComparison compare_kit_timing(const liberty::Group& validation, const std::string& validation_source,
                                       const liberty::Group& kit, const std::string& kit_source,
                                       const std::vector<std::string>& cells, const std::string& corner)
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
        auto inputs = pins_of(kit_cell, "input");
        auto own_inputs = pins_of(own_cell, "input");
        std::sort(inputs.begin(), inputs.end());
        std::sort(own_inputs.begin(), own_inputs.end());
        if (inputs != own_inputs)
            throw Error(kit_cell.name() + " has the inputs " + join(inputs, ", ") + " in " + kit_source + " and " +
                        join(own_inputs, ", ") + " in " + validation_source);
        const size_t count_before = comparison.entries.size();

        for (const auto& output : pins_of(kit_cell, "output")) {
            const liberty::Group* own_pin = own_cell.child("pin", output);
            if (!own_pin) throw Error(validation_source + ": " + kit_cell.name() + " has no output " + output);
            for (const auto* kit_group : kit_cell.child("pin", output)->children("timing")) {
                const std::string related = kit_group->simple("related_pin");
                const std::string kit_arc = arc_name(related, output, when_of(*kit_group));
                const std::string where = kit_source + ": " + kit_cell.name() + " timing group " + kit_arc +
                                          " at line " + std::to_string(kit_group->line);

                // Find the counterpart among the groups of the same related pin and timing type
                std::vector<const liberty::Group*> candidates;
                for (const auto* group : own_pin->children("timing"))
                    if (group->simple("related_pin") == related && type_of(*group) == type_of(*kit_group))
                        candidates.push_back(group);
                const auto counterpart = find_counterpart(validation, kit, *kit_group, candidates, inputs, where);
                const std::string arc = arc_name(related, output, when_of(*counterpart.group));
                comparison.matches.push_back({kit_cell.name(), kit_arc, arc, counterpart.rule});

                // Interpolate the counterpart at every index point of each kit table
                size_t tables = 0;
                for (const auto& kind : table_kinds()) {
                    if (kit_group->children(kind).empty()) continue;
                    ++tables;
                    const auto kit_table = read_table(kit, *kit_group, kind, where);
                    const auto own_table = read_table(validation, *counterpart.group, kind,
                                                      validation_source + ": " + kit_cell.name() + " " + arc);
                    for (size_t i = 0; i < kit_table.index_1.size(); ++i)
                        for (size_t j = 0; j < kit_table.index_2.size(); ++j) {
                            KitTimingEntry entry{kit_cell.name(), arc, kind, i, j, kit_table.index_1[i],
                                                 kit_table.index_2[j], 0, kit_table.values[i][j]};
                            const std::string at = where + " " + kind + " entry (" + std::to_string(i) + ", " +
                                                   std::to_string(j) + ")";
                            if (entry.kit == 0) throw Error(at + " is zero, so it has no relative error");
                            try {
                                entry.own = own_table.interpolate(entry.slew, entry.load);
                            } catch (const Error& error) {
                                throw Error(at + " lies outside the validation table of " + arc + ": " +
                                            error.what());
                            }
                            comparison.entries.push_back(entry);
                        }
                }
                if (tables == 0) throw Error(where + " holds none of " + join(table_kinds(), ", "));
            }
        }
        if (comparison.entries.size() == count_before)
            throw Error(kit_source + ": " + kit_cell.name() + " has no timing group on an output, so nothing of it "
                                     "can be compared");
    }
    return comparison;
}

ReferenceAgreement compare_reference(const liberty::Group& validation, const std::string& validation_source,
                                     const std::vector<report::ReferenceEntry>& rows,
                                     const std::vector<std::string>& cells)
{
    const auto facts = liberty::header_facts(validation, validation_source);
    const double ps_per_time_unit = facts.seconds_per_time_unit() * 1e12;
    std::vector<const liberty::Group*> own_cells;
    for (const auto& name : cells) own_cells.push_back(&find_cell(validation, name, validation_source));

    ReferenceAgreement agreement;
    std::vector<double> errors;
    std::map<std::pair<const liberty::Group*, std::string>, timing::Table2D> tables;
    for (const auto& row : rows) {
        const std::string where = "reference row " + row.cell + " " + row.arc + " " + row.table + " " + row.index;
        const auto cell = std::find_if(own_cells.begin(), own_cells.end(),
                                       [&](const liberty::Group* group) { return group->name() == row.cell; });
        if (cell == own_cells.end()) throw Error(where + ": the cell is not one of --cells");
        if (std::find(table_kinds().begin(), table_kinds().end(), row.table) == table_kinds().end())
            throw Error(where + ": " + row.table + " is not a delay or slew table");

        // Find the validation group that the arc names, RELATED-OUTPUT or RELATED-OUTPUT@WHEN
        const size_t at_sign = row.arc.find('@');
        const std::string pins = row.arc.substr(0, at_sign);
        const std::string when = at_sign == std::string::npos ? "" : row.arc.substr(at_sign + 1);
        const size_t dash = pins.find('-');
        if (dash == std::string::npos || dash == 0 || dash + 1 == pins.size())
            throw Error(where + ": the arc is not RELATED-OUTPUT");
        const liberty::Group* pin = (*cell)->child("pin", pins.substr(dash + 1));
        if (!pin) throw Error(where + ": " + row.cell + " has no pin " + pins.substr(dash + 1));
        const auto inputs = pins_of(**cell, "input");
        const auto wanted = when_table(when, inputs, where);
        const liberty::Group* group = nullptr;
        for (const auto* timing : pin->children("timing")) {
            if (timing->simple("related_pin") != pins.substr(0, dash) || type_of(*timing) != row.timing_type) continue;
            if (when_of(*timing).empty() != when.empty()) continue;
            if (when_table(when_of(*timing), inputs, where) != wanted) continue;
            if (group) throw Error(where + ": the validation library holds two groups of this arc");
            group = timing;
        }
        if (!group) throw Error(where + ": the validation library holds no group of this arc");

        // Read the validation table at the row's index
        const auto key = std::make_pair(group, row.table);
        if (!tables.count(key)) tables[key] = read_table(validation, *group, row.table, validation_source);
        const auto& table = tables.at(key);
        const auto index = split_whitespace(row.index);
        if (index.size() != 2) throw Error(where + ": the index is not two numbers");
        const long i = parse_integer(index[0], where + " index");
        const long j = parse_integer(index[1], where + " index");
        if (i < 0 || j < 0 || static_cast<size_t>(i) >= table.index_1.size() ||
            static_cast<size_t>(j) >= table.index_2.size())
            throw Error(where + ": the index lies outside the validation table of " +
                        std::to_string(table.index_1.size()) + " by " + std::to_string(table.index_2.size()));
        const double own_ps = table.values[static_cast<size_t>(i)][static_cast<size_t>(j)] * ps_per_time_unit;

        const double difference = std::fabs(own_ps - row.own_ps);
        if (difference > std::max(entry_tolerance_pct / 100 * std::fabs(row.own_ps), entry_tolerance_ps))
            ++agreement.beyond;
        if (agreement.count == 0 || difference > agreement.largest_ps) {
            agreement.largest_ps = difference;
            agreement.largest_pct = 100 * difference / std::fabs(row.own_ps);
            agreement.largest_at = row.cell + " " + row.arc + " " + row.table + " (" + row.index + "), " +
                                   format_general(row.own_ps, 6) + " ps in the table, " +
                                   format_general(own_ps, 6) + " ps in the validation library";
        }
        errors.push_back(std::fabs(row.error()));
        ++agreement.count;
    }
    if (errors.empty()) throw Error("the reference table holds no entry");
    agreement.median = kit::median(errors);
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

    const std::string validation_path = args.get("lib");
    const std::string kit_path = args.get("kit-lib");
    const auto validation = read_library_file(validation_path);
    const auto kit = read_library_file(kit_path);
    const auto comparison = compare_kit_timing(validation, validation_path, kit, kit_path, cells, corner);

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

    std::cout << "kit timing: " << corner << ", " << comparison.entries.size() << " entries of " << cells.size()
              << (cells.size() == 1 ? " cell" : " cells") << ", median " << absolute_pct(median) << " (signed " << signed_pct(signed_median)
              << "), bound " << format_number(bound_pct) << "% on " << kind << " netlists\n";

    // Text of the report
    std::string text = "# Kit timing of the validation library at " + corner + "\n\n";
    text += "Made by `omber check kit-timing`, which read the validation library " + validation_path +
            " and the kit's Liberty " + kit_path + ". Each entry is one value of a cell_rise, cell_fall, "
            "rise_transition or fall_transition table of the kit's cells (" + join(cells, ", ") + "), set against "
            "the validation library's table of the same arc interpolated bilinearly at the kit's index point. A kit "
            "point outside the validation table fails. The error is (validation - kit) / |kit|, and the median of "
            "the absolute errors over every entry must be at most " + format_number(bound_pct) + "% on " + kind +
            " netlists. Index values are in the libraries' units (" + comparison.time_unit + ", " +
            comparison.load_unit + ").\n\n";
    text += "## Median\n\n| corner | entries | median of absolute errors | signed median | bound | within |\n"
            "|---|---|---|---|---|---|\n| " + corner + " | " + std::to_string(comparison.entries.size()) + " | " +
            absolute_pct(median) + " | " + signed_pct(signed_median) + " | " + format_number(bound_pct) + "% | " +
            (100 * median <= bound_pct ? "yes" : "no") + " |\n\n";
    text += "## Timing groups\n\nA kit group with a when takes the validation group whose when is the same logic "
            "function of the cell's inputs. A kit group without one takes the validation group without one, or "
            "where the validation library splits the pin by side state, the state with the greatest sum of "
            "cell_rise and cell_fall over the kit's index points.\n\n| cell | kit group | validation group | "
            "chosen as |\n|---|---|---|---|\n";
    for (const auto& match : comparison.matches)
        text += "| " + match.cell + " | " + match.kit_group + " | " + match.arc + " | " + match.rule + " |\n";
    text += "\n## Worst entries\n\nThe entry of the largest absolute error in each table.\n\n| cell | arc | table | "
            "slew | load | validation (ps) | kit (ps) | error |\n|---|---|---|---|---|---|---|---|\n";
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

    // Compare with signoff's reference table where one is given
    if (args.given("reference-csv")) {
        const std::string csv_path = args.get("reference-csv");
        if (!file_exists(csv_path)) throw Error(csv_path + " is missing");
        const auto rows = report::read_reference(read_file(csv_path), csv_path);
        const auto agreement = compare_reference(validation, validation_path, rows, cells);
        const double gap = 100 * std::fabs(median - agreement.median);
        if (gap > median_tolerance_pct)
            problems.push_back("the median " + absolute_pct(median) + " differs from the reference table's " +
                               absolute_pct(agreement.median) + " by " + format_fixed(gap, 3) + " points");
        if (agreement.beyond > 0)
            problems.push_back(std::to_string(agreement.beyond) + " rows of the reference table differ from the " +
                               "validation library by more than 0.5% and 0.05 ps");
        std::cout << "kit timing: reference table " << csv_path << ", " << agreement.count << " entries, median "
                  << absolute_pct(agreement.median) << ", " << format_fixed(gap, 3) << " points from this median\n"
                  << "kit timing: largest own_ps difference " << format_general(agreement.largest_ps, 3) << " ps ("
                  << format_general(agreement.largest_pct, 3) << "%) at " << agreement.largest_at << "\n";
        text += "\n## Signoff's reference table\n\nThe reference table " + csv_path + " holds signoff's entries, "
                "each at an index point of the validation library's own table with the kit's table interpolated "
                "there. Its median must lie within " + format_fixed(median_tolerance_pct, 2) + " points of the "
                "median above, and each row's own_ps within 0.5% or 0.05 ps, whichever is larger, of the validation "
                "library's table at the row's index.\n\n| figure | value |\n|---|---|\n| entries | " +
                std::to_string(agreement.count) + " |\n| median of absolute errors | " +
                absolute_pct(agreement.median) + " |\n| difference from this check's median | " +
                format_fixed(gap, 3) + " points |\n| rows whose own_ps misses | " +
                std::to_string(agreement.beyond) + " |\n| largest own_ps difference | " +
                format_general(agreement.largest_ps, 3) + " ps (" + format_general(agreement.largest_pct, 3) +
                "%), " + agreement.largest_at + " |\n";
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
