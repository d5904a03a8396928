// Strict run.log parser
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/tsv.hpp"

namespace omber::run {

struct Expectation {
    std::string tag;
    std::vector<std::string> keys;
    std::vector<std::string> values;
    std::vector<std::vector<std::string>> order;  // expected key tuples, in deck order
    std::set<std::vector<std::string>> expected;
};

// The *@ lines of a deck
std::map<std::string, Expectation> read_expectations(const std::string& deck_text);

// Tables per tag; throws with the log line number on any error, missing, repeated or garbled line
std::map<std::string, Tsv> parse_log(const std::map<std::string, Expectation>& expectations,
                                     const std::string& log_text, const std::string& log_name);

// A log line that means ngspice failed, or an empty string
std::string failure_in_line(const std::string& line);

}  // namespace omber::run
