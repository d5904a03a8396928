// Kit timing report of a validation library
#pragma once

#include <string>
#include <vector>

#include "common/args.hpp"

namespace omber::report {

// One entry of signoff's reference table: a kit table value against the validation library's at the same index
struct ReferenceEntry {
    std::string cell;
    std::string arc;
    std::string timing_type;
    std::string table;
    std::string index;
    double own_ps = 0;
    double kit_ps = 0;

    // (own - kit) / |kit|, a fraction
    double error() const;
};

// Entries of models/reference.CORNER.csv; a wrong header, a short or garbled line, a kit value of zero or an empty
// table fails
std::vector<ReferenceEntry> read_reference(const std::string& text, const std::string& source);

// Signoff's median figure of a corner and netlist kind from report.json, in percent; a missing figure fails
double signoff_median_pct(const std::string& json, const std::string& corner, const std::string& kind,
                          const std::string& source);

struct CellTiming {
    std::string cell;
    size_t count = 0;
    double absolute_median = 0;  // fractions
    double signed_median = 0;
    std::vector<ReferenceEntry> worst;  // the worst entry of each table, in the order cell_rise, cell_fall, ...
};

// Medians and worst entries of each cell, in the order the cells first appear
std::vector<CellTiming> summarise_cells(const std::vector<ReferenceEntry>& entries);

// Index of the entry with the largest absolute error, the first of equals
size_t worst_entry(const std::vector<ReferenceEntry>& entries);

int kit_timing_command(const Args& args);

}  // namespace omber::report
