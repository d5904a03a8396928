// Local variability statistics
#include "model/variability.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <tuple>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace omber::model {

namespace {

using Key = std::tuple<std::string, double, double, double>;  // state, temp, dpoly, dactive

std::string describe(const std::string& state, double temp, double dpoly_nm, double dactive_nm)
{
    return "state " + state + " at grid point dpoly " + format_number(dpoly_nm) + " nm, dactive " +
           format_number(dactive_nm) + " nm, " + format_number(temp) + " C";
}

double mean(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values) sum += value;
    return sum / static_cast<double>(values.size());
}

}  // namespace

std::vector<ResultRow> read_results(const Tsv& results, const Tsv& grid, const std::string& source)
{
    // Map grid numbers to offsets
    std::map<long, std::pair<double, double>> offsets;
    for (size_t row = 0; row < grid.rows.size(); ++row) {
        const long number = parse_integer(grid.at(row, "grid"), source + " grid.tsv row " + std::to_string(row + 1));
        const auto point = std::make_pair(grid.number(row, "dpoly_nm"), grid.number(row, "dactive_nm"));
        if (!offsets.emplace(number, point).second)
            throw Error(source + ": grid point " + std::to_string(number) + " is listed twice in grid.tsv");
    }
    if (offsets.empty()) throw Error(source + ": grid.tsv lists no grid point");

    // Convert each result line to leakage power
    std::vector<ResultRow> rows;
    for (size_t row = 0; row < results.rows.size(); ++row) {
        const std::string where = source + " OMBER_LEAK.tsv row " + std::to_string(row + 1);
        const long number = parse_integer(results.at(row, "grid"), where + " grid");
        const auto found = offsets.find(number);
        if (found == offsets.end()) throw Error(where + ": grid point " + std::to_string(number) + " is not in grid.tsv");
        ResultRow result;
        result.dpoly_nm = found->second.first;
        result.dactive_nm = found->second.second;
        result.sample = parse_integer(results.at(row, "sample"), where + " sample");
        result.supply = results.number(row, "supply");
        result.temp = results.number(row, "temp");
        result.state = results.at(row, "state");
        if (result.state.empty()) throw Error(where + ": empty state");
        const double pull_up = results.number(row, "i_vpwr") + results.number(row, "i_vpb");
        results.number(row, "i_vgnd");
        results.number(row, "i_vnb");
        result.watts = -pull_up * result.supply;
        rows.push_back(result);
    }
    if (rows.empty()) throw Error(source + ": OMBER_LEAK.tsv holds no result line");
    return rows;
}

std::vector<ResultRow> read_run(const std::string& dir)
{
    for (const auto& name : {"OMBER_LEAK.tsv", "grid.tsv"})
        if (!file_exists(dir + "/" + name)) throw Error(dir + "/" + name + " is missing");
    return read_results(read_tsv(dir + "/OMBER_LEAK.tsv"), read_tsv(dir + "/grid.tsv"), dir);
}

double sample_sigma(const std::vector<double>& values)
{
    if (values.size() < 2) throw Error("a sample standard deviation needs at least 2 values");
    const double centre = mean(values);
    double sum = 0;
    for (double value : values) sum += (value - centre) * (value - centre);
    return std::sqrt(sum / static_cast<double>(values.size() - 1));
}

double adjusted_skewness(const std::vector<double>& values)
{
    if (values.size() < 3) throw Error("skewness needs at least 3 values");
    const double n = static_cast<double>(values.size());
    const double centre = mean(values);
    double second = 0, third = 0;
    for (double value : values) {
        const double deviation = value - centre;
        second += deviation * deviation;
        third += deviation * deviation * deviation;
    }
    second /= n;
    third /= n;
    if (!(second > 0)) throw Error("skewness of values without spread");
    return std::sqrt(n * (n - 1)) / (n - 2) * third / std::pow(second, 1.5);
}

double normal_quantile(double p)
{
    if (!(p > 0 && p < 1)) throw Error("normal quantile of " + format_number(p) + ", outside (0, 1)");

    // Bisect the distribution function, which is exact to double precision after 200 halvings
    double low = -40, high = 40;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        if (0.5 * std::erfc(-middle / std::sqrt(2.0)) < p)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

std::vector<double> blom_quantiles(size_t count)
{
    std::vector<double> quantiles;
    const double n = static_cast<double>(count);
    for (size_t i = 1; i <= count; ++i) quantiles.push_back(normal_quantile((static_cast<double>(i) - 0.375) / (n + 0.25)));
    return quantiles;
}

std::vector<Statistics> summarise(const std::vector<ResultRow>& rows, double supply, const std::string& source)
{
    // Group samples and catch repeats
    std::map<Key, std::map<long, double>> groups;
    std::set<std::string> states;
    std::set<double> temps;
    std::set<std::pair<double, double>> points;
    for (const auto& row : rows) {
        const std::string where = source + ": " + describe(row.state, row.temp, row.dpoly_nm, row.dactive_nm);
        if (std::fabs(row.supply - supply) > 1e-9)
            throw Error(where + ": supply " + format_number(row.supply) + " V, expected " + format_number(supply) + " V");
        if (row.sample < 0) throw Error(where + ": negative sample " + std::to_string(row.sample));
        if (!std::isfinite(row.watts) || !(row.watts > 0))
            throw Error(where + ": sample " + std::to_string(row.sample) + " leaks " + format_number(row.watts) +
                        " W, which is not positive and finite");
        auto& samples = groups[{row.state, row.temp, row.dpoly_nm, row.dactive_nm}];
        if (!samples.emplace(row.sample, row.watts).second)
            throw Error(where + ": sample " + std::to_string(row.sample) + " is repeated");
        states.insert(row.state);
        temps.insert(row.temp);
        points.insert({row.dpoly_nm, row.dactive_nm});
    }

    // Find the common sample count
    long last = 0;
    for (const auto& [key, samples] : groups) last = std::max(last, samples.rbegin()->first);
    if (last < 3) {
        const auto& [state, temp, dpoly, dactive] = groups.begin()->first;
        throw Error(source + ": " + describe(state, temp, dpoly, dactive) + ": " + std::to_string(last) +
                    " Monte Carlo samples, at least 3 are needed");
    }

    std::vector<Statistics> table;
    for (const auto& state : states)
        for (double temp : temps)
            for (const auto& [dpoly, dactive] : points) {
                const std::string where = source + ": " + describe(state, temp, dpoly, dactive);
                const auto group = groups.find({state, temp, dpoly, dactive});
                if (group == groups.end()) throw Error(where + ": no result");
                const auto& samples = group->second;

                // Check that samples 0 to N are all present
                for (long sample = 0; sample <= last; ++sample)
                    if (!samples.count(sample)) throw Error(where + ": sample " + std::to_string(sample) + " is missing");

                // Gather log10 leakage of the Monte Carlo samples
                std::vector<double> logs, watts;
                for (const auto& [sample, value] : samples) {
                    if (sample == 0) continue;
                    logs.push_back(std::log10(value));
                    watts.push_back(value);
                }

                Statistics figures;
                figures.state = state;
                figures.temp = temp;
                figures.dpoly_nm = dpoly;
                figures.dactive_nm = dactive;
                figures.nominal_watts = samples.at(0);
                figures.mean_log10 = mean(logs);
                figures.sigma_log10 = sample_sigma(logs);
                try {
                    figures.skewness_log10 = adjusted_skewness(logs);
                } catch (const Error& error) {
                    throw Error(where + ": " + error.what());
                }
                figures.mean_watts = mean(watts);
                figures.samples = logs.size();
                figures.sorted_log10 = logs;
                std::sort(figures.sorted_log10.begin(), figures.sorted_log10.end());
                figures.normal_quantiles = blom_quantiles(logs.size());
                table.push_back(figures);
            }
    return table;
}

}  // namespace omber::model
