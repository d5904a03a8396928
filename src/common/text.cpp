// Text helpers
#include "common/text.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "common/error.hpp"

namespace omber {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::string current;
    for (char c : text) {
        if (c == separator) {
            parts.push_back(current);
            current.clear();
        } else {
            current.push_back(c);
        }
    }
    parts.push_back(current);
    return parts;
}

std::vector<std::string> split_whitespace(const std::string& text)
{
    std::vector<std::string> parts;
    std::string current;
    for (char c : text) {
        if (std::isspace(static_cast<unsigned char>(c))) {
            if (!current.empty()) parts.push_back(current);
            current.clear();
        } else {
            current.push_back(c);
        }
    }
    if (!current.empty()) parts.push_back(current);
    return parts;
}

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::string current;
    for (char c : text) {
        if (c == '\n') {
            if (!current.empty() && current.back() == '\r') current.pop_back();
            lines.push_back(current);
            current.clear();
        } else {
            current.push_back(c);
        }
    }
    if (!current.empty()) lines.push_back(current);
    return lines;
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(const std::string& text, const std::string& suffix)
{
    return text.size() >= suffix.size() &&
           text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

std::string to_lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string join(const std::vector<std::string>& parts, const std::string& separator)
{
    std::string out;
    for (size_t i = 0; i < parts.size(); ++i) {
        if (i) out += separator;
        out += parts[i];
    }
    return out;
}

std::string replace_all(std::string text, const std::string& from, const std::string& to)
{
    if (from.empty()) return text;
    size_t position = 0;
    while ((position = text.find(from, position)) != std::string::npos) {
        text.replace(position, from.size(), to);
        position += to.size();
    }
    return text;
}

double parse_number(const std::string& text, const std::string& what)
{
    const std::string body = trim(text);
    if (body.empty()) throw Error(what + ": empty number");
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(body.c_str(), &end);
    if (end != body.c_str() + body.size() || errno == ERANGE)
        throw Error(what + ": not a number: '" + body + "'");
    if (!std::isfinite(value)) throw Error(what + ": not finite: '" + body + "'");
    return value;
}

long parse_integer(const std::string& text, const std::string& what)
{
    const std::string body = trim(text);
    if (body.empty()) throw Error(what + ": empty integer");
    errno = 0;
    char* end = nullptr;
    const long value = std::strtol(body.c_str(), &end, 10);
    if (end != body.c_str() + body.size() || errno == ERANGE)
        throw Error(what + ": not an integer: '" + body + "'");
    return value;
}

double prefix_scale(char prefix)
{
    switch (prefix) {
    case 'f': return 1e-15;
    case 'p': return 1e-12;
    case 'n': return 1e-9;
    case 'u': return 1e-6;
    case 'm': return 1e-3;
    case 'k': return 1e3;
    case 'g': return 1e9;
    case 't': return 1e12;
    default: return 0;
    }
}

double parse_spice_number(const std::string& text, const std::string& what)
{
    const std::string body = to_lower(trim(text));
    if (body.empty()) throw Error(what + ": empty number");
    char* end = nullptr;
    errno = 0;
    const double mantissa = std::strtod(body.c_str(), &end);
    if (end == body.c_str() || errno == ERANGE)
        throw Error(what + ": not a number: '" + text + "'");
    std::string suffix(end);
    double scale = 1.0;
    if (starts_with(suffix, "meg")) {
        scale = 1e6;
        suffix = suffix.substr(3);
    } else if (!suffix.empty()) {
        scale = prefix_scale(suffix[0]);
        if (scale == 0) throw Error(what + ": unknown scale in '" + text + "'");
        suffix = suffix.substr(1);
    }
    // Unit letters after the scale are legal SPICE, digits are not
    for (char c : suffix)
        if (!std::isalpha(static_cast<unsigned char>(c)))
            throw Error(what + ": garbled number '" + text + "'");
    const double value = mantissa * scale;
    if (!std::isfinite(value)) throw Error(what + ": not finite: '" + text + "'");
    return value;
}

std::string format_number(double value)
{
    char buffer[64];
    for (int precision = 6; precision <= 17; ++precision) {
        std::snprintf(buffer, sizeof buffer, "%.*g", precision, value);
        if (std::strtod(buffer, nullptr) == value) break;
    }
    return buffer;
}

std::string format_fixed(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}

std::string format_general(double value, int significant)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", significant, value);
    return buffer;
}

}  // namespace omber
