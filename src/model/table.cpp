// Variability model table
#include "model/table.hpp"

#include <set>

#include <algorithm>
#include <cmath>
#include <regex>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::model {

Identity parse_condition(const std::string& condition)
{
    static const std::regex pattern("([a-z]+)_([0-9])v([0-9]{2})");
    std::smatch match;
    if (!std::regex_match(condition, match, pattern))
        throw Error("condition '" + condition + "' is not SECTION_SUPPLY, as tt_1v80");
    Identity identity;
    identity.section = match[1];
    identity.supply = parse_number(match[2], condition) + parse_number(match[3], condition) / 100.0;
    return identity;
}

std::string full_cell(const std::string& library, const std::string& cell)
{
    const std::string prefix = "sky130_fd_sc_" + library + "__";
    return starts_with(cell, prefix) ? cell : prefix + cell;
}

std::vector<ModelRow> model_rows(const Identity& identity, const std::vector<Statistics>& statistics)
{
    std::vector<ModelRow> rows;
    for (const auto& figures : statistics) {
        ModelRow row;
        static_cast<LeakageFigures&>(row) = figures;
        row.identity = identity;
        rows.push_back(row);
    }
    return rows;
}

std::vector<double> axis_values(const std::vector<ModelRow>& rows, double LeakageFigures::*field)
{
    std::set<double> values;
    for (const auto& row : rows) values.insert(row.*field);
    return {values.begin(), values.end()};
}

const std::vector<std::string>& model_columns()
{
    static const std::vector<std::string> columns = {
        "library",     "kind",        "cell",           "section", "supply",  "state",
        "temp",        "dpoly_nm",    "dactive_nm",     "dl_nm",   "dw_nm",   "nominal_w",
        "mean_log10",  "sigma_log10", "skewness_log10", "mean_w",  "samples"};
    return columns;
}

Tsv model_table(const std::vector<ModelRow>& rows)
{
    Tsv table;
    table.header = model_columns();
    for (const auto& row : rows)
        table.rows.push_back({row.identity.library, row.identity.kind, row.identity.cell, row.identity.section,
                              format_number(row.identity.supply), row.state, format_number(row.temp),
                              format_number(row.dpoly_nm), format_number(row.dactive_nm), format_number(row.dl_nm()),
                              format_number(row.dw_nm()), format_number(row.nominal_watts),
                              format_number(row.mean_log10), format_number(row.sigma_log10),
                              format_number(row.skewness_log10), format_number(row.mean_watts),
                              std::to_string(row.samples)});
    return table;
}

std::vector<ModelRow> read_model_table(const Tsv& table, const std::string& source)
{
    for (const auto& column : model_columns())
        if (std::find(table.header.begin(), table.header.end(), column) == table.header.end())
            throw Error(source + ": no column " + column);

    std::vector<ModelRow> rows;
    for (size_t index = 0; index < table.rows.size(); ++index) {
        const std::string where = source + " row " + std::to_string(index + 1);
        ModelRow row;
        row.identity.library = table.at(index, "library");
        row.identity.kind = table.at(index, "kind");
        row.identity.cell = table.at(index, "cell");
        row.identity.section = table.at(index, "section");
        row.identity.supply = table.number(index, "supply");
        row.state = table.at(index, "state");
        row.temp = table.number(index, "temp");
        row.dpoly_nm = table.number(index, "dpoly_nm");
        row.dactive_nm = table.number(index, "dactive_nm");
        row.nominal_watts = table.number(index, "nominal_w");
        row.mean_log10 = table.number(index, "mean_log10");
        row.sigma_log10 = table.number(index, "sigma_log10");
        row.skewness_log10 = table.number(index, "skewness_log10");
        row.mean_watts = table.number(index, "mean_w");
        const long samples = parse_integer(table.at(index, "samples"), where + " samples");
        if (samples < 3) throw Error(where + ": " + std::to_string(samples) + " samples, at least 3 are needed");
        row.samples = static_cast<size_t>(samples);

        // Check the derived offsets and the leakage
        if (std::fabs(table.number(index, "dl_nm") - row.dl_nm()) > 1e-9 ||
            std::fabs(table.number(index, "dw_nm") - row.dw_nm()) > 1e-9)
            throw Error(where + ": dl_nm or dw_nm does not follow from dpoly_nm and dactive_nm");
        if (!(row.nominal_watts > 0) || !(row.mean_watts > 0))
            throw Error(where + ": leakage that is not positive");
        for (const auto& text : {row.identity.library, row.identity.kind, row.identity.cell, row.identity.section, row.state})
            if (text.empty()) throw Error(where + ": empty field");
        rows.push_back(row);
    }
    if (rows.empty()) throw Error(source + ": no model rows");
    return rows;
}

}  // namespace omber::model
