// Strict run.log parser
#include "run/parse.hpp"

#include <cctype>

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
    for (const auto& [tag, expectation] : expectations)
        if (expectation.order.empty()) throw Error("deck declares " + tag + " but expects no line");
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
                                     std::map<std::string, int>* accepted)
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
            for (size_t i = 0; i < expectation.values.size(); ++i) {
                const std::string& text = fields[1 + expectation.keys.size() + i];
                parse_number(text, where + " " + expectation.values[i]);
                values.push_back(text);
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

}  // namespace omber::run
