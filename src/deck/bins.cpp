// Model bins of the combined library
#include "deck/bins.hpp"

#include <cmath>
#include <regex>

#include "common/error.hpp"
#include "common/text.hpp"
#include "netlist/netlist.hpp"

namespace omber::deck {

namespace {

// Parameters of a model card as key and value text
std::map<std::string, std::string> card_parameters(const std::vector<std::string>& words)
{
    std::map<std::string, std::string> values;
    for (size_t i = 3; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (i + 2 < words.size() && words[i + 1] == "=") {
            values[to_lower(word)] = words[i + 2];
            i += 2;
            continue;
        }
        const auto equals = word.find('=');
        if (equals != std::string::npos && equals > 0) values[to_lower(word.substr(0, equals))] = word.substr(equals + 1);
    }
    return values;
}

// Constant part of "constant - sw_polycd" or "constant + sw_activecd", in braces or quotes
double shifted_constant(const std::string& text, const std::string& tail, const std::string& where)
{
    std::string body = text;
    if (body.size() >= 2 && ((body.front() == '{' && body.back() == '}') || (body.front() == '\'' && body.back() == '\'')))
        body = body.substr(1, body.size() - 2);
    const std::string lower = to_lower(body);
    if (lower.size() <= tail.size() || lower.compare(lower.size() - tail.size(), tail.size(), tail) != 0)
        throw Error(where + ": '" + text + "' does not end in " + tail);
    return parse_number(body.substr(0, body.size() - tail.size()), where);
}

bool holds(double value, double low, double high)
{
    const auto equal = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); };
    return equal(value, low) || equal(value, high) || (low < value && value < high);
}

}  // namespace

std::map<std::string, std::vector<ModelBin>> read_bins(const std::string& text, const std::string& source)
{
    std::map<std::string, std::vector<ModelBin>> bins;
    std::string subckt;
    for (const auto& line : netlist::logical_lines(text)) {
        const auto words = split_whitespace(line.text);
        if (words.empty()) continue;
        const std::string head = to_lower(words[0]);
        const std::string where = source + ":" + std::to_string(line.number);
        if (head == ".subckt") {
            if (words.size() < 2) throw Error(where + ": .subckt without a name");
            subckt = words[1];
            continue;
        }
        if (head == ".ends") {
            subckt.clear();
            continue;
        }
        if (head != ".model" || subckt.empty()) continue;
        if (words.size() < 3) throw Error(where + ": short .model line");
        const auto values = card_parameters(words);
        ModelBin bin;
        bin.card = words[1];
        const auto number = [&](const std::string& key) {
            const auto found = values.find(key);
            if (found == values.end()) throw Error(where + ": card " + bin.card + " has no " + key);
            return parse_number(found->second, where + " " + key);
        };
        // A card without bin limits is no bin, such as a subcircuit's only model
        if (!values.count("lmin") && !values.count("lmax")) continue;
        bin.lmin = number("lmin");
        bin.lmax = number("lmax");
        bin.wmin = number("wmin");
        bin.wmax = number("wmax");
        bin.where = where;
        if (values.count("lint")) bin.lint = values.at("lint");
        if (values.count("wint")) bin.wint = values.at("wint");
        bins[subckt].push_back(bin);
    }
    if (bins.empty()) throw Error(source + ": no binned model cards");
    return bins;
}

const ModelBin& pick_bin(const std::vector<ModelBin>& bins, double length, double width, const std::string& where)
{
    const ModelBin* picked = nullptr;
    for (const auto& bin : bins)
        if (holds(length, bin.lmin, bin.lmax) && holds(width, bin.wmin, bin.wmax)) picked = &bin;
    if (!picked)
        throw Error(where + ": no bin holds L " + format_general(length, 6) + " m, W " + format_general(width, 6) + " m");
    return *picked;
}

double card_lint(const ModelBin& bin)
{
    return shifted_constant(bin.lint, "-sw_polycd", bin.where + " lint of " + bin.card);
}

double card_wint(const ModelBin& bin)
{
    return shifted_constant(bin.wint, "+sw_activecd", bin.where + " wint of " + bin.card);
}

double section_shift(const std::string& text, const std::string& name, const std::string& source)
{
    const std::regex pattern("^\\s*\\.param\\s+" + name +
                             "\\s*=\\s*\\{\\s*([-+0-9.eE]+)\\s*\\+\\s*corner_factor\\s*\\*\\s*([-+0-9.eE]+)\\s*\\}(.*)$",
                             std::regex::icase);
    int found = 0;
    double value = 0;
    for (const auto& line : split_lines(text)) {
        std::smatch match;
        if (!std::regex_match(line, match, pattern)) continue;
        const std::string rest = to_lower(match[3].str());
        if (!rest.empty() && rest.find("mc_pr_switch") == std::string::npos)
            throw Error(source + ": " + name + " carries a term other than the process Monte Carlo: " + line);
        value = parse_number(match[1].str(), name) + parse_number(match[2].str(), name);
        ++found;
    }
    if (found != 1)
        throw Error(source + ": " + std::to_string(found) + " definitions of " + name + " in the form {A+corner_factor*B}");
    return value;
}

}  // namespace omber::deck
