// Per-state errors of the kit comparison
#include "check/kit_errors.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"

namespace omber::check {

namespace {

const std::vector<std::string>& columns()
{
    static const std::vector<std::string> names = {"library", "kind",       "corner",    "family", "cell",
                                                   "state",   "ours_watts", "kit_watts", "error"};
    return names;
}

}  // namespace

std::vector<KitErrorRow> kit_error_rows(const std::string& library, const std::string& kind,
                                        const std::vector<KitResult>& results)
{
    std::vector<KitErrorRow> rows;
    for (const auto& result : results) {
        if (!result.compared) continue;
        for (const auto& error : result.errors)
            rows.push_back({library, kind, result.corner, result.family, result.cell, error.when, error.ours, error.kit,
                            error.error});
    }
    return rows;
}

std::string kit_errors_tsv(const std::vector<KitErrorRow>& rows)
{
    Tsv table;
    table.header = columns();
    for (const auto& row : rows)
        table.rows.push_back({row.library, row.kind, row.corner, row.family, row.cell, row.state,
                              format_number(row.ours), format_number(row.kit), format_number(row.error)});
    return format_tsv(table, "Leakage of every compared state against the kit's table, written by omber check kit "
                             "--errors; error is ours less the kit's, over the kit's");
}

void write_kit_errors(const std::string& path, const std::string& library, const std::string& kind,
                      const std::vector<KitResult>& results)
{
    const auto rows = kit_error_rows(library, kind, results);
    write_file_atomic(path, kit_errors_tsv(rows));
    std::cerr << "omber: wrote " << rows.size() << " state errors to " << path << "\n";
}

std::vector<KitErrorRow> parse_kit_errors(const std::string& text, const std::string& source)
{
    const Tsv table = parse_tsv(text, source);
    if (table.header != columns())
        throw Error(source + ": the header is not " + join(columns(), ", "));
    std::vector<KitErrorRow> rows;
    for (size_t r = 0; r < table.rows.size(); ++r) {
        const std::string where = source + " row " + std::to_string(r + 1);
        KitErrorRow row;
        row.library = table.at(r, "library");
        row.kind = table.at(r, "kind");
        row.corner = table.at(r, "corner");
        row.family = table.at(r, "family");
        row.cell = table.at(r, "cell");
        row.state = table.at(r, "state");
        row.ours = table.number(r, "ours_watts");
        row.kit = table.number(r, "kit_watts");
        row.error = table.number(r, "error");
        for (const auto* field : {&row.library, &row.kind, &row.corner, &row.cell, &row.state})
            if (field->empty()) throw Error(where + ": an empty field");
        if (row.family != "leakage_corner" && row.family != "combined")
            throw Error(where + ": unknown model family '" + row.family + "'");
        if (!(row.kit > 0)) throw Error(where + ": the kit value is not positive");

        // Check that the error follows from the two values
        const double expected = (row.ours - row.kit) / row.kit;
        if (std::fabs(row.error - expected) > 1e-9 * std::max(1.0, std::fabs(expected)))
            throw Error(where + ": error " + format_number(row.error) + " does not follow from its values (" +
                        format_number(expected) + ")");
        rows.push_back(row);
    }
    return rows;
}

std::vector<KitErrorRow> read_kit_errors(const std::string& path)
{
    if (!file_exists(path)) throw Error("kit errors " + path + " are missing");
    return parse_kit_errors(read_file(path), path);
}

}  // namespace omber::check
