// Tab-separated tables
#include "common/tsv.hpp"

#include <algorithm>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace omber {

const std::string& Tsv::at(size_t row, const std::string& name) const
{
    const auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end()) throw Error("table has no column '" + name + "'");
    return rows.at(row).at(static_cast<size_t>(found - header.begin()));
}

double Tsv::number(size_t row, const std::string& name) const
{
    return parse_number(at(row, name), "column " + name + " row " + std::to_string(row + 1));
}

Tsv parse_tsv(const std::string& text, const std::string& source)
{
    Tsv table;
    size_t line_number = 0;
    for (const std::string& line : split_lines(text)) {
        ++line_number;
        if (line.empty() || line[0] == '#') continue;
        auto fields = split(line, '\t');
        if (table.header.empty()) {
            table.header = fields;
            continue;
        }
        if (fields.size() != table.header.size())
            throw Error(source + ":" + std::to_string(line_number) + ": " +
                        std::to_string(fields.size()) + " fields, header has " +
                        std::to_string(table.header.size()));
        table.rows.push_back(fields);
    }
    if (table.header.empty()) throw Error(source + ": no header line");
    return table;
}

Tsv read_tsv(const std::string& path)
{
    return parse_tsv(read_file(path), path);
}

std::string format_tsv(const Tsv& table, const std::string& comment)
{
    std::string out;
    for (const std::string& line : split_lines(comment)) out += "# " + line + "\n";
    out += join(table.header, "\t") + "\n";
    for (const auto& row : table.rows) out += join(row, "\t") + "\n";
    return out;
}

}  // namespace omber
