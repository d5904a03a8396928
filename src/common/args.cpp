// Command-line options
#include "common/args.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber {

Args::Args(const std::vector<std::string>& words, const std::set<std::string>& options,
           const std::set<std::string>& flags)
{
    for (size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (!starts_with(word, "--")) {
            positional_.push_back(word);
            continue;
        }
        const std::string name = word.substr(2);
        if (flags.count(name)) {
            flags_.insert(name);
        } else if (options.count(name)) {
            if (i + 1 >= words.size()) throw UsageError("option --" + name + " needs a value");
            if (!values_.emplace(name, words[++i]).second) throw UsageError("option --" + name + " given twice");
        } else {
            throw UsageError("unknown option --" + name);
        }
    }
}

std::string Args::get(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end()) throw UsageError("option --" + name + " is required");
    return found->second;
}

std::string Args::get_or(const std::string& name, const std::string& fallback) const
{
    const auto found = values_.find(name);
    return found == values_.end() ? fallback : found->second;
}

bool Args::given(const std::string& name) const
{
    return values_.count(name) > 0;
}

bool Args::flag(const std::string& name) const
{
    return flags_.count(name) > 0;
}

std::vector<std::string> Args::list(const std::string& name) const
{
    std::vector<std::string> items;
    for (const auto& item : split(get(name), ','))
        if (!trim(item).empty()) items.push_back(trim(item));
    return items;
}

std::vector<double> Args::numbers(const std::string& name) const
{
    std::vector<double> values;
    for (const auto& item : list(name)) values.push_back(parse_number(item, "--" + name));
    return values;
}

}  // namespace omber
