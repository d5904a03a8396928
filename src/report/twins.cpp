// Leakage ratio of the hd and hdll twins
#include "report/twins.hpp"

#include <cmath>
#include <map>

#include "common/error.hpp"
#include "common/text.hpp"
#include "logic/function.hpp"

namespace omber::report {

double twin_ratio(double hd, double hdll, const std::string& cell, const std::string& when, const std::string& corner)
{
    const std::string where = cell + " " + when + " at " + corner;
    if (!std::isfinite(hdll) || !(hdll > 0))
        throw Error(where + ": the hdll value " + format_number(hdll) + " W is not a positive number");
    if (!std::isfinite(hd) || !(hd > 0))
        throw Error(where + ": the hd value " + format_number(hd) + " W is not a positive number");
    return hd / hdll;
}

std::vector<TwinRatio> pair_twins(const std::vector<kit::OurState>& hd, const std::vector<kit::OurState>& hdll,
                                  const std::vector<std::string>& pins, const std::string& cell,
                                  const std::string& corner)
{
    // Index the hdll states by input vector
    std::map<logic::Assignment, const kit::OurState*> hdll_by_vector;
    for (const auto& state : hdll)
        if (!hdll_by_vector.emplace(logic::parse_when(state.when, pins), &state).second)
            throw Error(cell + " at " + corner + ": the hdll run lists " + state.when + " twice");

    // Pair every hd state
    std::vector<TwinRatio> ratios;
    std::map<logic::Assignment, bool> used;
    for (const auto& state : hd) {
        const auto vector = logic::parse_when(state.when, pins);
        if (used[vector]) throw Error(cell + " at " + corner + ": the hd run lists " + state.when + " twice");
        used[vector] = true;
        const auto found = hdll_by_vector.find(vector);
        if (found == hdll_by_vector.end())
            throw Error(cell + " " + state.when + " at " + corner + ": the hdll run has no value");
        TwinRatio ratio;
        ratio.when = state.when;
        ratio.hd = state.watts;
        ratio.hdll = found->second->watts;
        ratio.ratio = twin_ratio(ratio.hd, ratio.hdll, cell, state.when, corner);
        ratios.push_back(ratio);
    }

    // Check that every hdll state has its hd twin
    for (const auto& [vector, state] : hdll_by_vector)
        if (!used[vector]) throw Error(cell + " " + state->when + " at " + corner + ": the hd run has no value");
    return ratios;
}

RatioSummary summarise_ratios(const std::vector<TwinRatio>& ratios, const std::string& where)
{
    if (ratios.empty()) throw Error(where + ": no ratios to summarise");
    RatioSummary summary;
    std::vector<double> values;
    summary.least = ratios.front();
    summary.greatest = ratios.front();
    for (const auto& ratio : ratios) {
        values.push_back(ratio.ratio);
        if (ratio.ratio < summary.least.ratio) summary.least = ratio;
        if (ratio.ratio > summary.greatest.ratio) summary.greatest = ratio;
    }
    summary.median = kit::median(values);
    return summary;
}

}  // namespace omber::report
