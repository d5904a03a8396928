// Kit timing report of a validation library
#include "report/kit_timing.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <regex>

#include "check/checks.hpp"
#include "check/kit_check.hpp"
#include "common/args.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "kit/leakage.hpp"

namespace omber::report {

double ReferenceEntry::error() const
{
    return (own_ps - kit_ps) / std::fabs(kit_ps);
}

std::vector<ReferenceEntry> read_reference(const std::string& text, const std::string& source)
{
    const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps";
    const auto lines = split_lines(text);
    if (lines.empty() || trim(lines.front()) != header)
        throw Error(source + ": the first line is not the reference table's header '" + header + "'");
    std::vector<ReferenceEntry> entries;
    for (size_t n = 1; n < lines.size(); ++n) {
        const std::string line = trim(lines[n]);
        if (line.empty()) continue;
        const std::string where = source + " line " + std::to_string(n + 1);
        const auto fields = split(line, ',');
        if (fields.size() != 7) throw Error(where + ": " + std::to_string(fields.size()) + " fields, not 7");
        for (const auto& field : fields)
            if (trim(field).empty()) throw Error(where + ": an empty field");
        ReferenceEntry entry;
        entry.cell = fields[0];
        entry.arc = fields[1];
        entry.timing_type = fields[2];
        entry.table = fields[3];
        entry.index = fields[4];
        entry.own_ps = parse_number(fields[5], where + " own_ps");
        entry.kit_ps = parse_number(fields[6], where + " kit_ps");
        if (!std::isfinite(entry.own_ps) || !std::isfinite(entry.kit_ps))
            throw Error(where + ": a value that is not finite");
        if (entry.kit_ps == 0) throw Error(where + ": the kit's value is zero, so it has no relative error");
        entries.push_back(entry);
    }
    if (entries.empty()) throw Error(source + " holds no entry");
    return entries;
}

double signoff_median_pct(const std::string& json, const std::string& corner, const std::string& kind,
                          const std::string& source)
{
    const std::string key = "kit_median_error_" + corner + "_" + kind + "_pct";
    const std::regex pattern("\"" + key + "\"\\s*:\\s*(-?[0-9][0-9.eE+-]*)");
    std::smatch match;
    if (!std::regex_search(json, match, pattern))
        throw Error(source + " records no figure " + key + ", so signoff's reference check did not judge " + corner);
    return parse_number(match[1].str(), source + " " + key);
}

size_t worst_entry(const std::vector<ReferenceEntry>& entries)
{
    if (entries.empty()) throw Error("no entry to pick the worst of");
    size_t worst = 0;
    for (size_t i = 1; i < entries.size(); ++i)
        if (std::fabs(entries[i].error()) > std::fabs(entries[worst].error())) worst = i;
    return worst;
}

std::vector<CellTiming> summarise_cells(const std::vector<ReferenceEntry>& entries)
{
    std::vector<std::string> order;
    std::map<std::string, std::vector<ReferenceEntry>> by_cell;
    for (const auto& entry : entries) {
        if (!by_cell.count(entry.cell)) order.push_back(entry.cell);
        by_cell[entry.cell].push_back(entry);
    }
    std::vector<CellTiming> cells;
    for (const auto& name : order) {
        const auto& own = by_cell[name];
        CellTiming cell;
        cell.cell = name;
        cell.count = own.size();
        std::vector<double> absolute, signed_errors;
        for (const auto& entry : own) {
            absolute.push_back(std::fabs(entry.error()));
            signed_errors.push_back(entry.error());
        }
        cell.absolute_median = kit::median(absolute);
        cell.signed_median = kit::median(signed_errors);
        for (const std::string table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            std::vector<ReferenceEntry> of_table;
            for (const auto& entry : own)
                if (entry.table == table) of_table.push_back(entry);
            if (!of_table.empty()) cell.worst.push_back(of_table[worst_entry(of_table)]);
        }
        cells.push_back(cell);
    }
    return cells;
}

namespace {

std::string signed_text(double fraction)
{
    return (fraction >= 0 ? "+" : "") + format_fixed(100 * fraction, 2) + "%";
}

std::string absolute_text(double fraction)
{
    return format_fixed(100 * fraction, 2) + "%";
}

std::string bin_name(const kit::Bin& bin)
{
    if (std::isinf(bin.low)) return "below " + check::percent(bin.high);
    if (std::isinf(bin.high)) return check::percent(bin.low) + " and above";
    return check::percent(bin.low) + " to " + check::percent(bin.high);
}

// The signoff figure and the recomputed median may differ by the rounding of the printed table
constexpr double figure_tolerance_pct = 0.01;

}  // namespace

int kit_timing_command(const Args& args)
{
    const std::string dir = args.get("signoff");
    const std::string kind = args.get("kind");
    if (kind != "plain" && kind != "extracted") throw UsageError("--kind is plain or extracted, not '" + kind + "'");
    const double bound = kind == "extracted" ? 0.10 : 0.25;
    const std::string config = args.get("config");
    const std::string pending_path = args.get("pending");
    const auto pending = check::parse_pending(read_file(pending_path), pending_path);
    const std::string json_path = dir + "/report.json";
    if (!file_exists(json_path)) throw Error(json_path + " is missing; run signoff first");
    const std::string json = read_file(json_path);

    std::map<std::string, double> wider;
    for (const auto& item : args.given("wider") ? args.list("wider") : std::vector<std::string>{}) {
        const auto parts = split(item, ':');
        if (parts.size() != 2) throw UsageError("--wider takes CORNER:PCT, not '" + item + "'");
        const double pct = parse_number(parts[1], "--wider " + item);
        if (!(pct > 100 * bound && pct <= 200 * bound))
            throw UsageError("--wider " + item + ": a wider figure lies above the bound and at most twice it");
        wider[parts[0]] = pct / 100;
    }

    std::string medians = "| corner | cell | entries | median of absolute errors | signed median | bound | within | "
                          "signoff's figure |\n|---|---|---|---|---|---|---|---|\n";
    std::string worst = "| corner | cell | table | arc | index | validation (ps) | kit (ps) | error |\n"
                        "|---|---|---|---|---|---|---|---|\n";
    std::string histogram = "| corner |";
    std::string rule = "|---|";
    const auto edges = kit::histogram_edges();
    for (const auto& bin : kit::histogram({}, edges)) {
        histogram += " " + bin_name(bin) + " |";
        rule += "---|";
    }
    histogram += "\n" + rule + "\n";
    std::vector<std::string> problems;

    for (const auto& corner : args.list("corners")) {
        const std::string csv_path = dir + "/models/reference." + corner + ".csv";
        if (!file_exists(csv_path)) throw Error(csv_path + " is missing; signoff wrote no reference table at " + corner);
        const auto entries = read_reference(read_file(csv_path), csv_path);
        const double figure = signoff_median_pct(json, corner, kind, json_path);

        std::vector<double> absolute, signed_errors;
        for (const auto& entry : entries) {
            absolute.push_back(std::fabs(entry.error()));
            signed_errors.push_back(entry.error());
        }
        const double pooled = kit::median(absolute);
        if (std::fabs(100 * pooled - figure) > figure_tolerance_pct)
            problems.push_back(corner + ": the median of " + csv_path + " is " + format_fixed(100 * pooled, 4) +
                               "%, and signoff's figure " + format_fixed(figure, 4) + "%");
        const double corner_bound = wider.count(corner) ? wider.at(corner) : bound;
        const std::string bound_text = absolute_text(corner_bound) + (wider.count(corner) ? " (wider figure)" : "");
        for (const auto& cell : summarise_cells(entries)) {
            // A written cell that misses must be left out and listed, because signoff judges the corner alone
            if (cell.absolute_median > corner_bound)
                problems.push_back(corner + ": " + cell.cell + " is written and misses the kit, median " +
                                   absolute_text(cell.absolute_median) + " against " + absolute_text(corner_bound) +
                                   "; leave it out and list " + config + ":liberty:" + cell.cell + "/" + corner +
                                   "/present with its median");
            medians += "| " + corner + " | " + cell.cell + " | " + std::to_string(cell.count) + " | " +
                       absolute_text(cell.absolute_median) + " | " + signed_text(cell.signed_median) + " | " +
                       bound_text + " | " + (cell.absolute_median <= corner_bound ? "yes" : "no") + " | - |\n";
            for (const auto& entry : cell.worst)
                worst += "| " + corner + " | " + cell.cell + " | " + entry.table + " | " + entry.arc + " | " +
                         entry.index + " | " + format_general(entry.own_ps, 5) + " | " +
                         format_general(entry.kit_ps, 5) + " | " + signed_text(entry.error()) + " |\n";
        }
        medians += "| " + corner + " | every cell | " + std::to_string(entries.size()) + " | " +
                   absolute_text(pooled) + " | " + signed_text(kit::median(signed_errors)) + " | " + bound_text +
                   " | " + (pooled <= corner_bound ? "yes" : "no") + " | " + format_fixed(figure, 2) + "% |\n";
        histogram += "| " + corner + " |";
        for (const auto& bin : kit::histogram(signed_errors, edges)) histogram += " " + std::to_string(bin.count) + " |";
        histogram += "\n";
    }

    std::string left_out;
    for (const auto& row : pending)
        for (const auto& corner : args.list("corners"))
            if (starts_with(row.key, config + ":liberty:") &&
                (ends_with(row.key, "/" + corner + "/present") || row.key == config + ":liberty:" + corner + "/present"))
                left_out += "| " + row.key + " | " + row.reason + " |\n";

    // Arcs that the validation library leaves out for their timed paths have no entries here
    std::string arcs_out;
    for (const auto& corner : args.list("corners"))
        for (const auto& missed : check::missed_paths(pending, corner))
            for (const auto& row : pending)
                if (row.key == missed.key) arcs_out += "| " + row.key + " | " + row.reason + " |\n";

    std::string text = "# Kit timing of the " + args.get("library") + " validation library\n\n" + args.get("made") +
                       " " + args.get("elsewhere") + "\n\n";
    text += "Each entry is one value of a delay or slew table (cell_rise, cell_fall, rise_transition, "
            "fall_transition) of the kit's own Liberty at the corner, set against the validation library's table at "
            "the same index, as signoff's reference check writes them in " + dir + "/models/reference.CORNER.csv. "
            "The error is (validation - kit) / |kit|. The gate is signoff's: the median of the absolute errors over "
            "every entry of the corner, at most " + absolute_text(bound) + " on " + kind + " netlists. The median "
            "is computed here again from the table and must agree with signoff's figure within " +
            format_fixed(figure_tolerance_pct, 2) + " points.\n\n";
    if (!args.get_or("note", "").empty()) text += args.get("note") + "\n\n";
    text += "## Medians\n\n" + medians + "\n";
    text += "## Worst entries\n\nThe worst entry of each table of each cell.\n\n" + worst + "\n";
    text += "## Error histogram\n\nEntries per bin of signed error, every cell of the corner.\n\n" + histogram + "\n";
    text += "## Cells left out\n\n";
    text += left_out.empty() ? "No cell is left out of the validation library.\n"
                             : "These cells are left out of the validation library and stand in signoff/pending.\n\n"
                               "| key | reason |\n|---|---|\n" + left_out;
    text += "\n## Arcs left out\n\n";
    text += arcs_out.empty() ? "No arc is left out of the validation library for its timed paths.\n"
                             : "These arcs are left out of the validation library for their timed paths and stand in "
                               "signoff/pending, so their entries are not compared.\n\n| key | reason |\n|---|---|\n" +
                                   arcs_out;
    write_file_atomic(args.get("report"), text);
    std::cerr << "omber: wrote " << args.get("report") << "\n";
    for (const auto& problem : problems) std::cout << "kit timing: " << problem << "\n";
    if (!problems.empty()) {
        std::cout << "kit timing: FAIL\n";
        return 1;
    }
    return 0;
}

}  // namespace omber::report
