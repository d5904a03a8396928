// Twin cells in both libraries
#include "twins/twins.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <set>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "corners/corners.hpp"
#include "corners/kits.hpp"
#include "liberty/parser.hpp"

namespace omber {

const std::vector<std::string>& twin_cells()
{
    static const std::vector<std::string> cells = {"a21oi_2", "mux2i_1", "einvp_8", "xnor2_1", "nand4_4", "dfrtp_4"};
    return cells;
}

namespace {

// Split "a21oi_2" into "a21oi" and 2
bool split_drive(const std::string& name, std::string& base, long& drive)
{
    const auto underscore = name.rfind('_');
    if (underscore == std::string::npos || underscore + 1 >= name.size()) return false;
    const std::string digits = name.substr(underscore + 1);
    if (!std::all_of(digits.begin(), digits.end(), [](unsigned char c) { return std::isdigit(c); })) return false;
    base = name.substr(0, underscore);
    drive = std::stol(digits);
    return true;
}

}  // namespace

std::set<std::string> netlist_cell_names(const std::string& netlist_text)
{
    std::set<std::string> names;
    for (const std::string& line : split_lines(netlist_text)) {
        const auto fields = split_whitespace(line);
        if (fields.size() >= 2 && to_lower(fields[0]) == ".subckt") names.insert(fields[1]);
    }
    return names;
}

std::string choose_substitute(const std::string& wanted, const std::vector<std::string>& available)
{
    std::string base;
    long drive = 0;
    if (!split_drive(wanted, base, drive)) throw Error("cell name " + wanted + " has no drive suffix");
    std::string best;
    long best_drive = 0;
    for (const auto& name : available) {
        std::string other_base;
        long other_drive = 0;
        if (!split_drive(name, other_base, other_drive) || other_base != base) continue;
        const long distance = std::labs(other_drive - drive);
        const long best_distance = std::labs(best_drive - drive);
        // Nearest drive; the weaker one wins a tie
        if (best.empty() || distance < best_distance || (distance == best_distance && other_drive < best_drive)) {
            best = name;
            best_drive = other_drive;
        }
    }
    return best;
}

std::vector<TwinRow> confirm_twins(const std::vector<std::string>& twins, const std::vector<std::string>& libraries)
{
    std::vector<TwinRow> rows;
    for (const auto& key : libraries) {
        const LibraryInfo library = library_info(key);
        const auto shipped = read_shipped_corners(key);
        std::vector<std::set<std::string>> liberty_cells;
        for (const auto& corner : shipped) {
            const auto names = liberty::list_cells(read_text_maybe_gz(corner.file));
            liberty_cells.emplace_back(names.begin(), names.end());
        }
        const auto netlist = netlist_cell_names(read_file(library.netlist));

        // Cells with a Liberty group in every shipped file and a netlist
        std::vector<std::string> complete;
        for (const auto& name : netlist) {
            const std::string prefix = library.prefix + "__";
            if (!starts_with(name, prefix)) continue;
            if (std::all_of(liberty_cells.begin(), liberty_cells.end(),
                            [&](const std::set<std::string>& s) { return s.count(name) > 0; }))
                complete.push_back(name.substr(prefix.size()));
        }

        for (const auto& twin : twins) {
            TwinRow row;
            row.twin = twin;
            row.library = key;
            std::string chosen = twin;
            if (std::find(complete.begin(), complete.end(), twin) == complete.end()) {
                chosen = choose_substitute(twin, complete);
                if (chosen.empty()) throw Error(key + " has neither " + twin + " nor a cell of its function");
                row.substitution = twin + " lacks a Liberty cell or netlist; " + chosen +
                                   " has the same function and the nearest drive";
            }
            row.cell = full_cell_name(library, chosen);
            row.liberty_files = liberty_cells.size();
            for (const auto& cells : liberty_cells) row.liberty_with_cell += cells.count(row.cell);
            row.netlist = netlist.count(row.cell) > 0;
            if (library.layout_dir.empty()) {
                row.layout = "not required";
            } else {
                row.layout = file_exists(library.layout_dir + "/" + row.cell + ".mag") ? "yes" : "no";
                if (row.layout == "no") throw Error(key + ": no layout for " + row.cell);
            }
            rows.push_back(row);
        }
    }
    return rows;
}

std::string twins_tsv(const std::vector<TwinRow>& rows)
{
    Tsv table;
    table.header = {"twin", "library", "cell", "liberty_files", "liberty_with_cell", "netlist", "layout", "substitution"};
    for (const auto& row : rows)
        table.rows.push_back({row.twin, row.library, row.cell, std::to_string(row.liberty_files),
                              std::to_string(row.liberty_with_cell), row.netlist ? "yes" : "no", row.layout,
                              row.substitution.empty() ? "-" : row.substitution});
    return format_tsv(table, "Generated by omber twins");
}

std::string twins_report(const std::vector<TwinRow>& rows, const std::string& command)
{
    std::string out = "# Twin cells\n\nGenerated by `" + command + "` from the kit's shipped Liberty files, netlists and hd layouts.\n\n";
    out += "Each twin must have a cell group in every shipped Liberty file of its library, a subcircuit in the "
           "library's netlist (SPICE for hd, CDL for hdll) and, in hd, a Magic layout.\n\n";
    out += "| twin | library | cell | Liberty files with the cell | netlist | layout |\n";
    out += "|---|---|---|---|---|---|\n";
    std::vector<std::string> substitutions;
    for (const auto& row : rows) {
        out += "| " + row.twin + " | " + row.library + " | " + row.cell + " | " + std::to_string(row.liberty_with_cell) +
               " of " + std::to_string(row.liberty_files) + " | " + (row.netlist ? "yes" : "no") + " | " + row.layout +
               " |\n";
        if (!row.substitution.empty()) substitutions.push_back(row.library + ": " + row.substitution);
    }
    out += "\n## Substitutions\n\n";
    if (substitutions.empty()) {
        out += "None. Every twin is present in both libraries.\n";
    } else {
        for (const auto& line : substitutions) out += "- " + line + "\n";
    }
    return out;
}

}  // namespace omber
