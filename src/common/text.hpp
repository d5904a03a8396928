// Text helpers
#pragma once

#include <string>
#include <vector>

namespace omber {

std::string trim(const std::string& text);
std::vector<std::string> split(const std::string& text, char separator);
std::vector<std::string> split_whitespace(const std::string& text);
std::vector<std::string> split_lines(const std::string& text);
bool starts_with(const std::string& text, const std::string& prefix);
bool ends_with(const std::string& text, const std::string& suffix);
std::string to_lower(std::string text);
std::string join(const std::vector<std::string>& parts, const std::string& separator);
std::string replace_all(std::string text, const std::string& from, const std::string& to);

// Whole-string number, finite, or throw naming what
double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);

// Scale of a one-letter SI prefix (f p n u m k g t), or 0 for any other letter
double prefix_scale(char prefix);

// SPICE number with an optional scale suffix (f p n u m k meg g t)
double parse_spice_number(const std::string& text, const std::string& what);

// Shortest text that reads back to the same double
std::string format_number(double value);
std::string format_fixed(double value, int digits);
std::string format_general(double value, int significant);

}  // namespace omber
