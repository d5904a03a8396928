// Strict run.log parser
#include "run/parse.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::run {

namespace {

std::vector<std::vector<std::string>> product(const std::vector<std::vector<std::string>>& axes)
{
    std::vector<std::vector<std::string>> tuples{{}};
    for (const auto& axis : axes) {
        std::vector<std::vector<std::string>> next;
        for (const auto& tuple : tuples)
            for (const auto& value : axis) {
                auto longer = tuple;
                longer.push_back(value);
                next.push_back(longer);
            }
        tuples = std::move(next);
    }
    return tuples;
}

}  // namespace

std::map<std::string, Expectation> read_expectations(const std::string& deck_text)
{
    std::map<std::string, Expectation> expectations;
    int number = 0;
    for (const std::string& line : split_lines(deck_text)) {
        ++number;
        if (!starts_with(line, "*@ ")) continue;
        const std::string where = "deck line " + std::to_string(number);
        const auto fields = split_whitespace(line.substr(3));
        if (fields.size() < 2) throw Error(where + ": short expectation");
        const std::string tag = fields[0];
        if (fields[1] == "want") {
            const auto found = expectations.find(tag);
            if (found == expectations.end()) throw Error(where + ": " + tag + " wanted before its keys are declared");
            Expectation& expectation = found->second;
            if (fields.size() < 4) throw Error(where + ": a want line needs a key and at least one value");
            Want want;
            const auto equals = fields[2].find('=');
            const auto key = std::find(expectation.keys.begin(), expectation.keys.end(), fields[2].substr(0, equals));
            if (equals == std::string::npos || key == expectation.keys.end())
                throw Error(where + ": '" + fields[2] + "' names no key of " + tag);
            want.key = static_cast<size_t>(key - expectation.keys.begin());
            want.key_value = fields[2].substr(equals + 1);
            std::set<size_t> named;
            for (size_t i = 3; i < fields.size(); ++i) {
                const auto split_at = fields[i].find('=');
                const auto value = split_at == std::string::npos
                                       ? expectation.values.end()
                                       : std::find(expectation.values.begin(), expectation.values.end(),
                                                   fields[i].substr(0, split_at));
                if (value == expectation.values.end()) throw Error(where + ": '" + fields[i] + "' names no value of " + tag);
                const size_t index = static_cast<size_t>(value - expectation.values.begin());
                if (!named.insert(index).second) throw Error(where + ": " + fields[i] + " wanted twice");
                want.values.push_back({index, parse_number(fields[i].substr(split_at + 1), where + " " + fields[i])});
            }
            for (const auto& other : expectation.wants)
                if (other.key == want.key && other.key_value == want.key_value)
                    throw Error(where + ": " + tag + " " + fields[2] + " wanted twice");
            expectation.wants.push_back(want);
            continue;
        }
        if (starts_with(fields[1], "keys=")) {
            if (expectations.count(tag)) throw Error(where + ": " + tag + " declared twice");
            if (fields.size() != 3 || !starts_with(fields[2], "values="))
                throw Error(where + ": expected keys=... values=...");
            Expectation expectation;
            expectation.tag = tag;
            expectation.keys = split(fields[1].substr(5), ',');
            expectation.values = split(fields[2].substr(7), ',');
            expectations[tag] = expectation;
            continue;
        }
        const auto found = expectations.find(tag);
        if (found == expectations.end()) throw Error(where + ": " + tag + " used before its keys are declared");
        Expectation& expectation = found->second;
        if (fields.size() != expectation.keys.size() + 1)
            throw Error(where + ": " + tag + " needs " + std::to_string(expectation.keys.size()) + " keys");
        std::vector<std::vector<std::string>> axes;
        for (size_t i = 0; i < expectation.keys.size(); ++i) {
            const std::string prefix = expectation.keys[i] + "=";
            if (!starts_with(fields[i + 1], prefix)) throw Error(where + ": expected " + prefix);
            axes.push_back(split(fields[i + 1].substr(prefix.size()), ','));
        }
        for (const auto& tuple : product(axes)) {
            if (!expectation.expected.insert(tuple).second)
                throw Error(where + ": " + tag + " " + join(tuple, " ") + " expected twice");
            expectation.order.push_back(tuple);
        }
    }
    for (const auto& [tag, expectation] : expectations) {
        if (expectation.order.empty()) throw Error("deck declares " + tag + " but expects no line");
        for (const auto& want : expectation.wants) {
            const bool used = std::any_of(expectation.order.begin(), expectation.order.end(),
                                          [&](const std::vector<std::string>& key) { return key[want.key] == want.key_value; });
            if (!used)
                throw Error("deck wants " + tag + " values at " + expectation.keys[want.key] + "=" + want.key_value +
                            ", where it expects no line");
        }
    }
    if (expectations.empty()) throw Error("deck has no *@ expectation lines");
    return expectations;
}

namespace {

bool word_character(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

// Marker as whole words, so that a cell named nand4_4 is no NaN
bool has_phrase(const std::string& lower, const std::string& marker)
{
    size_t position = 0;
    while ((position = lower.find(marker, position)) != std::string::npos) {
        const size_t end = position + marker.size();
        const bool starts = position == 0 || !word_character(lower[position - 1]);
        const bool ends = end >= lower.size() || !word_character(lower[end]);
        if (starts && ends) return true;
        position = end;
    }
    return false;
}

}  // namespace

std::string failure_in_line(const std::string& line)
{
    static const std::vector<std::string> markers = {
        "error",          "warning",       "singular",      "timestep too small", "iteration limit",
        "stepping failed", "convergence",  "aborted",       "no such vector",     "not found",
        "failed",         "fatal",         "no matching",   "cannot",             "can't",
        "unknown",        "nan",           "inf",           "errors",
        "warnings",
    };
    const std::string text = trim(line);
    // ngspice echoes the deck's title, which names the cell
    if (starts_with(text, "Circuit: ") || starts_with(text, "Reset re-loads circuit ")) return "";
    const std::string lower = to_lower(text);
    for (const auto& marker : markers)
        if (has_phrase(lower, marker)) return marker;
    return "";
}

namespace {

// ngspice falls back from one convergence aid to the next; a failed step is harmless only when a
// later one completes before the result is printed
bool is_stepping_failure(const std::string& lower)
{
    return lower.find("gmin stepping failed") != std::string::npos ||
           lower.find("source stepping failed") != std::string::npos;
}

// Any note or warning of gmin stepping, source stepping or the transient op
bool is_convergence_aid(const std::string& lower)
{
    const std::string text = trim(lower);
    return is_stepping_failure(text) ||
           (starts_with(text, "note:") &&
            (text.find("stepping") != std::string::npos || text.find("transient op") != std::string::npos));
}

bool is_stepping_completion(const std::string& lower)
{
    const std::string text = trim(lower);
    return starts_with(text, "note:") && (text.find("stepping completed") != std::string::npos ||
                                          text.find("transient op finished successfully") != std::string::npos);
}

}  // namespace

std::string accepted_warning(const std::string& line)
{
    const auto fields = split_whitespace(line);
    if (fields.size() == 6 && fields[0] == "Warning:" && fields[1] == "Eta0" && fields[2] == "=" && fields[4] == "is" &&
        fields[5] == "negative.") {
        double value = 0;
        try {
            value = parse_number(fields[3], "Eta0");
        } catch (const Error&) {
            return "";
        }
        if (value < 0) return "BSIM4: Eta0 of a model card is negative";
    }
    return "";
}

std::map<std::string, Tsv> parse_log(const std::map<std::string, Expectation>& expectations,
                                     const std::string& log_text, const std::string& log_name,
                                     std::map<std::string, int>* accepted, bool direct)
{
    std::map<std::string, std::map<std::vector<std::string>, std::vector<std::string>>> seen;
    int number = 0;
    int unrecovered = 0;
    std::string unrecovered_text;
    for (const std::string& line : split_lines(log_text)) {
        ++number;
        const std::string where = log_name + ":" + std::to_string(number);
        const auto fields = split_whitespace(line);
        const std::string lower = to_lower(line);
        if (direct && is_convergence_aid(lower))
            throw Error(where + ": ngspice needed a convergence aid in a deck whose ops share one reset, so the "
                        "later ops of that reset would keep its gmin: " + trim(line));
        if (is_stepping_failure(lower)) {
            if (!unrecovered) {
                unrecovered = number;
                unrecovered_text = trim(line);
            }
            continue;
        }
        if (is_stepping_completion(lower)) {
            unrecovered = 0;
            continue;
        }
        if (!fields.empty() && starts_with(fields[0], "OMBER_")) {
            if (unrecovered)
                throw Error(log_name + ":" + std::to_string(unrecovered) + ": ngspice did not recover from '" +
                            unrecovered_text + "' before this result: " + line);
            const auto found = expectations.find(fields[0]);
            if (found == expectations.end()) throw Error(where + ": unknown result tag " + fields[0]);
            const Expectation& expectation = found->second;
            const size_t count = 1 + expectation.keys.size() + expectation.values.size();
            if (fields.size() != count)
                throw Error(where + ": " + std::to_string(fields.size()) + " fields where " + std::to_string(count) +
                            " belong: " + line);
            std::vector<std::string> key(fields.begin() + 1, fields.begin() + 1 + expectation.keys.size());
            if (!expectation.expected.count(key))
                throw Error(where + ": result line that the deck does not expect: " + line);
            std::vector<std::string> values;
            std::vector<double> numbers;
            for (size_t i = 0; i < expectation.values.size(); ++i) {
                const std::string& text = fields[1 + expectation.keys.size() + i];
                numbers.push_back(parse_number(text, where + " " + expectation.values[i]));
                values.push_back(text);
            }
            for (const auto& want : expectation.wants) {
                if (key[want.key] != want.key_value) continue;
                for (const auto& [index, wanted] : want.values)
                    if (!(std::fabs(numbers[index] - wanted) <= want_tolerance * std::fabs(wanted)))
                        throw Error(where + ": " + expectation.values[index] + " reads " + values[index] + " where " +
                                    format_general(wanted, 10) + " was set: " + line);
            }
            if (!seen[expectation.tag].emplace(key, values).second)
                throw Error(where + ": repeated result line: " + line);
            continue;
        }
        const std::string known = accepted_warning(line);
        if (!known.empty() && accepted) {
            ++(*accepted)[known];
            continue;
        }
        const std::string marker = failure_in_line(line);
        if (!marker.empty()) throw Error(where + ": ngspice reports '" + marker + "': " + trim(line));
    }
    if (unrecovered)
        throw Error(log_name + ":" + std::to_string(unrecovered) + ": ngspice did not recover from '" +
                    unrecovered_text + "'");

    std::map<std::string, Tsv> tables;
    for (const auto& [tag, expectation] : expectations) {
        Tsv table;
        table.header = expectation.keys;
        table.header.insert(table.header.end(), expectation.values.begin(), expectation.values.end());
        for (const auto& key : expectation.order) {
            const auto found = seen[tag].find(key);
            if (found == seen[tag].end())
                throw Error(log_name + ": missing result line " + tag + " " + join(key, " ") + " (log ends at line " +
                            std::to_string(number) + ")");
            auto row = key;
            row.insert(row.end(), found->second.begin(), found->second.end());
            table.rows.push_back(row);
        }
        tables[tag] = table;
    }
    return tables;
}

bool direct_ops_of(const std::string& deck_text)
{
    bool direct = false;
    for (const std::string& line : split_lines(deck_text)) {
        if (!starts_with(line, "*@direct")) continue;
        if (trim(line) != "*@direct") throw Error("deck line '" + line + "' must be *@direct alone");
        if (direct) throw Error("deck says *@direct twice");
        direct = true;
    }
    return direct;
}

std::string grid_file_of(const std::string& deck_text)
{
    std::string file;
    for (const std::string& line : split_lines(deck_text)) {
        if (!starts_with(line, "*@grid")) continue;
        const auto fields = split_whitespace(line);
        if (fields.size() != 2 || fields[0] != "*@grid") throw Error("deck line '" + line + "' must name one grid file");
        if (!file.empty()) throw Error("deck names its grid file twice");
        file = fields[1];
    }
    return file;
}

void check_grid(const Tsv& grid, const std::string& grid_name, const Tsv& results, const std::string& results_name)
{
    if (grid.header != std::vector<std::string>{"grid", "dpoly_nm", "dactive_nm"})
        throw Error(grid_name + ": header must be grid, dpoly_nm, dactive_nm");
    if (grid.rows.empty()) throw Error(grid_name + ": no grid points");
    std::set<std::pair<double, double>> offsets;
    for (size_t r = 0; r < grid.rows.size(); ++r) {
        const std::string where = grid_name + " row " + std::to_string(r + 1);
        if (grid.at(r, "grid") != std::to_string(r)) throw Error(where + ": grid index must be " + std::to_string(r));
        const double dpoly = grid.number(r, "dpoly_nm");
        const double dactive = grid.number(r, "dactive_nm");
        if (!offsets.insert({dpoly, dactive}).second) throw Error(where + ": offsets given twice");
    }
    std::set<std::string> used;
    for (size_t r = 0; r < results.rows.size(); ++r) used.insert(results.at(r, "grid"));
    for (const auto& index : used) {
        const long value = parse_integer(index, results_name + " grid");
        if (value < 0 || static_cast<size_t>(value) >= grid.rows.size())
            throw Error(results_name + ": grid point " + index + " is not in " + grid_name);
    }
    if (used.size() != grid.rows.size())
        throw Error(results_name + ": " + std::to_string(used.size()) + " grid points where " + grid_name + " has " +
                    std::to_string(grid.rows.size()));
}

}  // namespace omber::run
