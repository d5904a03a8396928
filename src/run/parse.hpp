// Strict run.log parser
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/tsv.hpp"

namespace omber::run {

// Values that every line of a tag with one key's given value must carry, such as the lint read back at a grid point
struct Want {
    size_t key = 0;
    std::string key_value;
    std::vector<std::pair<size_t, double>> values;  // value index and wanted number
};

struct Expectation {
    std::string tag;
    std::vector<std::string> keys;
    std::vector<std::string> values;
    std::vector<std::vector<std::string>> order;  // expected key tuples, in deck order
    std::set<std::vector<std::string>> expected;
    std::vector<Want> wants;
};

// Relative tolerance of a wanted value, because ngspice prints six significant digits
constexpr double want_tolerance = 2e-5;

// The *@ lines of a deck. "*@ TAG want KEY=VALUE FIELD=NUMBER ..." names the values that a line must carry
std::map<std::string, Expectation> read_expectations(const std::string& deck_text);

// Tables per tag; throws with the log line number on any error, missing, repeated or garbled line. A model
// warning on the accepted list is counted into accepted instead, by its canonical text
std::map<std::string, Tsv> parse_log(const std::map<std::string, Expectation>& expectations,
                                     const std::string& log_text, const std::string& log_name,
                                     std::map<std::string, int>* accepted = nullptr, bool direct = false);

// True where the deck holds a "*@direct" line: its ops share one reset, so a log that shows any convergence aid
// fails, because the aid's gmin stays on every later op until the next reset
bool direct_ops_of(const std::string& deck_text);

// The canonical text of a model warning that a run may carry, or an empty string. The combined library's ss
// and ff sections hold an nfet card whose Eta0 is negative, as do the tt nshort cards of the CD grid at dpoly
// -2.75 nm and below, and BSIM4 warns of it at every instance it checks
std::string accepted_warning(const std::string& line);

// Table of the accepted warnings that omber parse writes beside the results
constexpr const char* accepted_file = "accepted_warnings.tsv";

// The file that a deck's "*@grid FILE" line names, or an empty string
std::string grid_file_of(const std::string& deck_text);

// A grid table (grid, dpoly_nm, dactive_nm, indices 0 to n-1 in order) checked against the grid keys of a
// result table, which must use every index and no other
void check_grid(const Tsv& grid, const std::string& grid_name, const Tsv& results, const std::string& results_name);

// A log line that means ngspice failed, or an empty string
std::string failure_in_line(const std::string& line);

}  // namespace omber::run
