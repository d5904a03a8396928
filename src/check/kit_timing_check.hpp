// Kit timing check of a validation library
#pragma once

#include <string>
#include <vector>

#include "common/args.hpp"
#include "liberty/parser.hpp"
#include "report/kit_timing.hpp"

namespace omber::check {

// One value of a kit table, against the validation library's table interpolated at the kit's index point
struct KitTimingEntry {
    std::string cell;
    std::string arc;    // A1-Y, or B1-Y@A1&!A2 with the when of the validation group
    std::string table;  // cell_rise, cell_fall, rise_transition or fall_transition
    size_t row = 0, column = 0;  // position in the kit's table
    double slew = 0, load = 0;   // the kit's index values, library units
    double own = 0, kit = 0;     // library time unit

    // (own - kit) / |kit|, a fraction
    double error() const;
};

// How one timing group of the kit found its counterpart in the validation library
struct KitTimingMatch {
    std::string cell;
    std::string kit_group;  // A1-Y, or B1-Y@... with the kit's when
    std::string arc;        // the validation group
    std::string rule;
};

struct KitTimingComparison {
    std::string corner;
    std::string time_unit;      // 1ns
    std::string load_unit;      // 1 pf
    double ps_per_time_unit = 0;
    std::vector<KitTimingEntry> entries;
    std::vector<KitTimingMatch> matches;
};

// Every entry of the kit's delay and slew tables of the cells. Both libraries must be of the corner and share
// their time and capacitance units, slew thresholds and slew derate. A kit group with a when takes the validation
// group of the same related pin, timing type and logic function of its when. A kit group without one takes the
// validation group without one, or where the validation library splits the pin by side state, the slowest state.
// A kit group without a counterpart, a kit point outside the validation table or a kit value of zero fails
KitTimingComparison compare_kit_timing(const liberty::Group& validation, const std::string& validation_source,
                                       const liberty::Group& kit, const std::string& kit_source,
                                       const std::vector<std::string>& cells, const std::string& corner);

// The slowest of a pin's side states: the greatest sum of its cell_rise and cell_fall over the kit's index
// points, the first of equals
size_t slowest_state(const std::vector<double>& delay_sums);

// Index of the entry with the largest absolute error, the first of equals
size_t worst_kit_entry(const std::vector<KitTimingEntry>& entries);

// The worst entry of each table of each kit group, in the order the tables first appear
std::vector<KitTimingEntry> worst_of_each_table(const std::vector<KitTimingEntry>& entries);

// Signoff's reference table set against the validation library: each row's own_ps against the validation
// table at the row's index, which indexes the validation library's own table
struct ReferenceAgreement {
    size_t count = 0;
    double median = 0;  // of the table's absolute errors, a fraction
    size_t beyond = 0;  // rows whose own_ps misses the validation table by more than 0.5% and 0.05 ps
    double largest_ps = 0;
    double largest_pct = 0;
    std::string largest_at;
};

// A row of another cell, an arc or table that the validation library lacks, or an index outside its table fails
ReferenceAgreement compare_reference(const liberty::Group& validation, const std::string& validation_source,
                                     const std::vector<report::ReferenceEntry>& rows,
                                     const std::vector<std::string>& cells);

int kit_timing_command(const Args& args);

}  // namespace omber::check
