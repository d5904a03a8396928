// Per-state errors of the kit comparison
#pragma once

#include <string>
#include <vector>

#include "check/kit_check.hpp"

namespace omber::check {

struct KitErrorRow {
    std::string library;
    std::string kind;
    std::string corner;
    std::string family;
    std::string cell;
    std::string state;
    double ours = 0;   // watts
    double kit = 0;    // watts
    double error = 0;  // (ours - kit) / kit
};

// One row per compared state; a result with nothing compared gives no row
std::vector<KitErrorRow> kit_error_rows(const std::string& library, const std::string& kind,
                                        const std::vector<KitResult>& results);

std::string kit_errors_tsv(const std::vector<KitErrorRow>& rows);
void write_kit_errors(const std::string& path, const std::string& library, const std::string& kind,
                      const std::vector<KitResult>& results);

// Rows of a written file. A missing column, an unknown family, a number that is not finite, a kit value that is
// not positive, or an error that does not follow from the two values fails
std::vector<KitErrorRow> parse_kit_errors(const std::string& text, const std::string& source);
std::vector<KitErrorRow> read_kit_errors(const std::string& path);

}  // namespace omber::check
