// Command-line options
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace omber {

class Args {
public:
    // Options are --name value or --flag; the rest are positional
    Args(const std::vector<std::string>& words, const std::set<std::string>& options, const std::set<std::string>& flags);

    std::string get(const std::string& name) const;
    std::string get_or(const std::string& name, const std::string& fallback) const;
    bool flag(const std::string& name) const;
    bool given(const std::string& name) const;  // an option given on the command line, even as an empty value
    std::vector<std::string> list(const std::string& name) const;  // comma-separated
    std::vector<double> numbers(const std::string& name) const;
    const std::vector<std::string>& positional() const { return positional_; }

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
    std::vector<std::string> positional_;
};

}  // namespace omber
