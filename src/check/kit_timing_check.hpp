// Kit timing check of a validation library
#pragma once

#include <set>
#include <string>
#include <vector>

#include "check/checks.hpp"
#include "common/args.hpp"
#include "liberty/parser.hpp"
#include "report/kit_timing.hpp"

namespace omber::check {

// One grid point of a validation table, against the kit's table of the matching group interpolated there
struct KitTimingEntry {
    std::string cell;
    std::string arc;          // A1-Y, or B1-Y@A1&!A2 with the when of the validation group
    std::string timing_type;  // combinational
    std::string table;        // cell_rise, cell_fall, rise_transition or fall_transition
    size_t row = 0, column = 0;  // position in the validation table
    double slew = 0, load = 0;   // the validation library's index values, library units
    double own = 0, kit = 0;     // library time unit

    // (own - kit) / |kit|, a fraction
    double error() const;
};

// The kit group that one timing group of the validation library was set against
struct KitTimingMatch {
    std::string cell;
    std::string arc;        // the validation group
    std::string kit_group;  // A1-Y, or B1-Y@... with the kit's when
    std::string rule;
};

struct KitTimingComparison {
    std::string corner;
    std::string time_unit;      // 1ns
    std::string load_unit;      // 1 pf
    double ps_per_time_unit = 0;
    std::vector<KitTimingEntry> entries;
    std::vector<KitTimingMatch> matches;
    std::vector<std::string> outside;  // validation grid points outside the kit's table, which have no entry
};

// Every grid point of the validation library's delay and slew tables of the cells, with the kit's table
// interpolated there. Both libraries must be of the corner and share their time and capacitance units, slew
// thresholds and slew derate. A validation group takes the kit group of the same related pin, timing type and
// logic function of its when. Where the kit holds one group for the pin, without when or with a when that holds
// in every state of the validation group's, each side state of the pin takes that group. A validation group
// without a counterpart, a kit group that no validation group takes, a table that only one side holds or a kit
// value of zero fails. A point outside the kit's table is listed in outside and never extrapolated. left_out
// names the related pins, by cell, whose groups the validation library leaves out for their timed paths: the kit's
// groups of such a pin go untaken, and a validation group of one fails
KitTimingComparison compare_kit_timing(const liberty::Group& validation, const std::string& validation_source,
                                       const liberty::Group& kit, const std::string& kit_source,
                                       const std::vector<std::string>& cells, const std::string& corner,
                                       const std::set<std::pair<std::string, std::string>>& left_out = {});

// The cell and pin of every missed-path row of the corner, missed-path:CELL/CORNER/PIN-OUTPUT
std::set<std::pair<std::string, std::string>> left_out_pins(const std::vector<PendingRow>& pending,
                                                            const std::string& corner);

// Index of the entry with the largest absolute error, the first of equals
size_t worst_kit_entry(const std::vector<KitTimingEntry>& entries);

// The worst entry of each table of each validation group, in the order the tables first appear
std::vector<KitTimingEntry> worst_of_each_table(const std::vector<KitTimingEntry>& entries);

// The largest difference of one value between the entries and signoff's reference table
struct ReferenceDifference {
    double ps = 0;
    double pct = 0;  // of the reference table's value
    std::string at;
};

// Signoff's reference table paired one to one with the entries by cell, arc, table and index
struct ReferenceAgreement {
    size_t rows = 0;
    size_t entries = 0;
    double median = 0;  // of the table's absolute errors, a fraction
    std::vector<std::string> rows_without_entry;
    std::vector<std::string> entries_without_row;
    std::vector<std::string> other_timing_type;
    size_t own_beyond = 0;  // pairs whose own value differs by more than 0.5% and 0.05 ps
    size_t kit_beyond = 0;  // the same of the kit value
    ReferenceDifference largest_own, largest_kit;  // the first of equals
};

// A row whose index is not two whole numbers, and a key that two rows or two entries share, fail
ReferenceAgreement compare_reference(const KitTimingComparison& comparison,
                                     const std::vector<report::ReferenceEntry>& rows);

int kit_timing_command(const Args& args);

}  // namespace omber::check
