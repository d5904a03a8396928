// Hand calculation of one twin ratio in the written report
#include "check/twin_check.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include "check/checks.hpp"
#include "check/kit_check.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "logic/function.hpp"

namespace omber::check {

namespace {

// Cells of one markdown table line, without the outer bars
std::vector<std::string> table_cells(const std::string& line)
{
    const std::string text = trim(line);
    if (text.size() < 2 || text.front() != '|' || text.back() != '|') return {};
    std::vector<std::string> cells;
    for (const auto& cell : split(text.substr(1, text.size() - 2), '|')) cells.push_back(trim(cell));
    return cells;
}

size_t column(const std::vector<std::string>& header, const std::string& name, const std::string& where)
{
    const auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end()) throw Error(where + ": the table has no column '" + name + "'");
    return static_cast<size_t>(found - header.begin());
}

}  // namespace

TwinRow find_twin_row(const std::string& report, const std::string& source, const std::string& cell,
                      const std::string& state, const std::string& corner)
{
    const auto lines = split_lines(report);
    const std::string where = source + ", " + cell;

    // Find the cell's heading and the table below it
    size_t line = 0;
    while (line < lines.size() && trim(lines[line]) != "## " + cell) ++line;
    if (line == lines.size()) throw Error(source + " has no section '## " + cell + "'");
    ++line;
    while (line < lines.size() && trim(lines[line]).empty()) ++line;
    const auto header = table_cells(line < lines.size() ? lines[line] : "");
    if (header.empty()) throw Error(where + ": no table below the heading");
    const size_t state_column = column(header, "state", where);
    const size_t corner_column = column(header, "corner", where);
    const size_t hd_column = column(header, "hd (nW)", where);
    const size_t hdll_column = column(header, "hdll (nW)", where);
    const size_t ratio_column = column(header, "hd/hdll", where);

    // Check the rule line below the header
    const auto rule = table_cells(line + 1 < lines.size() ? lines[line + 1] : "");
    if (rule.size() != header.size() ||
        std::any_of(rule.begin(), rule.end(), [](const std::string& text) { return !starts_with(text, "---"); }))
        throw Error(source + ":" + std::to_string(line + 2) + ": the table header has no rule line below it");

    // Match states as input vectors over the pins that the asked state names
    std::vector<std::string> pins;
    for (std::string literal : split(state, '&')) {
        literal = trim(literal);
        if (starts_with(literal, "!")) literal = trim(literal.substr(1));
        pins.push_back(literal);
    }
    const auto vector = logic::parse_when(state, pins);

    // Read every row of the table, and keep the one asked for
    bool found = false;
    TwinRow row;
    for (line += 2; line < lines.size(); ++line) {
        const auto cells = table_cells(lines[line]);
        if (cells.empty()) break;
        const std::string at = source + ":" + std::to_string(line + 1);
        if (cells.size() != header.size())
            throw Error(at + ": " + std::to_string(cells.size()) + " cells, the header has " +
                        std::to_string(header.size()));
        if (cells[corner_column] != corner || logic::parse_when(cells[state_column], pins) != vector) continue;
        if (found) throw Error(at + ": " + cell + " " + state + " at " + corner + " is printed twice");
        found = true;
        row.state = cells[state_column];
        row.corner = corner;
        row.hd = parse_number(cells[hd_column], at + " hd value");
        row.hdll = parse_number(cells[hdll_column], at + " hdll value");
        row.ratio = parse_number(cells[ratio_column], at + " ratio");
    }
    if (!found) throw Error(where + ": no row of state " + state + " at " + corner);
    if (!(row.hd > 0) || !(row.hdll > 0) || !(row.ratio > 0))
        throw Error(where + " " + state + " at " + corner + ": a printed value is not positive");
    return row;
}

double ratio_deviation(const TwinRow& row)
{
    return row.ratio / (row.hd / row.hdll) - 1;
}

bool ratio_within(double deviation)
{
    return std::isfinite(deviation) && std::fabs(deviation) <= twin_ratio_limit;
}

namespace {

// Current of the one off pfet of a device run, from its supply side (source and bulk)
double off_pfet_current(const std::string& run)
{
    const Tsv results = read_tsv(run + "/OMBER_DEVICE.tsv");
    if (results.rows.size() != 1) throw Error(run + ": a device run must hold one row");
    const double current = -(results.number(0, "i_source") + results.number(0, "i_bulk"));
    if (!(current > 0) || !std::isfinite(current)) throw Error(run + ": the off device draws no current");
    return current;
}

}  // namespace

int twins_command(const Args& args)
{
    const std::string path = args.get("report");
    if (!file_exists(path)) throw Error("twin report " + path + " is missing");
    const std::string cell = args.get("cell");
    const auto row = find_twin_row(read_file(path), path, cell, args.get("state"), args.get("corner"));
    const double recomputed = row.hd / row.hdll;
    const double deviation = ratio_deviation(row);
    bool passes = ratio_within(deviation);
    std::cout << "twins: " << cell << " " << row.state << " at " << row.corner << ": hd " << format_number(row.hd)
              << " nW over hdll " << format_number(row.hdll) << " nW is " << format_general(recomputed, 6)
              << ", printed " << format_number(row.ratio) << ", off by " << (deviation > 0 ? "+" : "")
              << format_fixed(100 * deviation, 3) << "% (limit " << percent(twin_ratio_limit) << "): "
              << (passes ? "pass" : "FAIL") << "\n";

    // Set the printed ratio against single off devices of each library, run alone
    if (!args.get_or("device-hd", "").empty() || !args.get_or("device-hdll", "").empty()) {
        const long hd_count = parse_integer(args.get("count-hd"), "--count-hd");
        const long hdll_count = parse_integer(args.get("count-hdll"), "--count-hdll");
        if (hd_count < 1 || hdll_count < 1) throw Error("--count-hd and --count-hdll must be at least 1");
        const double hd_current = hd_count * off_pfet_current(args.get("device-hd"));
        const double hdll_current = hdll_count * off_pfet_current(args.get("device-hdll"));
        const Comparison device = ratio_compare("hd/hdll", row.ratio, hd_current / hdll_current);
        std::cout << "twins: single devices give hd/hdll " << format_general(hd_current / hdll_current, 5) << " ("
                  << "the hd run times " << hd_count << ", the hdll run times " << hdll_count << "), printed " << format_number(row.ratio)
                  << " (ratio within 0.8 to 1.25): " << (device.passes ? "pass" : "FAIL") << "\n";
        passes = passes && device.passes;
    }
    return passes ? 0 : 1;
}

}  // namespace omber::check
