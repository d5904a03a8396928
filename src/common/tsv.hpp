// Tab-separated tables
#pragma once

#include <map>
#include <string>
#include <vector>

namespace omber {

struct Tsv {
    std::vector<std::string> header;
    std::vector<std::vector<std::string>> rows;

    const std::string& at(size_t row, const std::string& name) const;
    double number(size_t row, const std::string& name) const;
};

// Lines starting with '#' are comments; every row needs the header's field count
Tsv parse_tsv(const std::string& text, const std::string& source);
Tsv read_tsv(const std::string& path);
std::string format_tsv(const Tsv& table, const std::string& comment = "");

}  // namespace omber
