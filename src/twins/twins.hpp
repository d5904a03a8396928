// Twin cells in both libraries
#pragma once

#include <set>
#include <string>
#include <vector>

namespace omber {

struct TwinRow {
    std::string twin;      // a21oi_2
    std::string library;   // hd
    std::string cell;      // full name used, after any substitution
    std::string substitution;  // empty, or why another cell stands in
    size_t liberty_files = 0;
    size_t liberty_with_cell = 0;
    bool netlist = false;
    std::string layout;    // yes, no, or "not required"
};

const std::vector<std::string>& twin_cells();

// Every subcircuit a netlist defines, with or without ports
std::set<std::string> netlist_cell_names(const std::string& netlist_text);

// Cell of the same function (name without its drive) and nearest drive; empty when there is none
std::string choose_substitute(const std::string& wanted, const std::vector<std::string>& available);

std::vector<TwinRow> confirm_twins(const std::vector<std::string>& twins, const std::vector<std::string>& libraries);

std::string twins_tsv(const std::vector<TwinRow>& rows);
std::string twins_report(const std::vector<TwinRow>& rows, const std::string& command);

}  // namespace omber
