// Kit leakage tables and the comparison with them
#include "kit/leakage.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "logic/function.hpp"

namespace omber::kit {

std::vector<KitState> kit_leakage(const std::string& library_text, const std::string& cell, double watts_per_unit,
                                  const std::string& source)
{
    if (!(watts_per_unit > 0)) throw Error(source + ": leakage unit must be positive");
    const auto groups = liberty::parse(liberty::extract_cell_text(library_text, cell), source + " (" + cell + ")");
    std::vector<KitState> states;
    for (const auto* group : groups.front().children("leakage_power")) {
        KitState state;
        state.when = group->simple("when");
        state.watts = group->number("value") * watts_per_unit;
        states.push_back(state);
    }
    return states;
}

LeakageCount count_untabled(const std::string& library_text, const std::string& source)
{
    const auto library = liberty::parse_library(library_text, source);
    LeakageCount count;
    for (const auto* cell : library.children("cell")) {
        ++count.cells;
        if (cell->children("leakage_power").empty() && cell->has("cell_leakage_power") &&
            cell->number("cell_leakage_power") == 0)
            ++count.untabled;
    }
    if (count.cells == 0) throw Error(source + ": no cell groups");
    return count;
}

std::vector<StateError> pair_states(const std::vector<KitState>& kit, const std::vector<OurState>& ours,
                                    const std::vector<std::string>& pins, const std::string& where)
{
    if (kit.empty()) throw Error(where + ": the kit has no leakage states");
    if (ours.empty()) throw Error(where + ": no states of ours");
    std::map<logic::Assignment, const KitState*> by_vector;
    for (const auto& state : kit) {
        if (!(state.watts > 0) || !std::isfinite(state.watts))
            throw Error(where + ": kit value of " + state.when + " is not a positive number");
        if (!by_vector.emplace(logic::parse_when(state.when, pins), &state).second)
            throw Error(where + ": the kit lists " + state.when + " twice");
    }
    std::vector<StateError> errors;
    std::map<logic::Assignment, bool> used;
    for (const auto& state : ours) {
        const auto vector = logic::parse_when(state.when, pins);
        const auto found = by_vector.find(vector);
        if (found == by_vector.end()) throw Error(where + ": the kit has no state " + state.when);
        if (used[vector]) throw Error(where + ": state " + state.when + " is ours twice");
        used[vector] = true;
        if (!std::isfinite(state.watts)) throw Error(where + ": our value of " + state.when + " is not finite");
        StateError error;
        error.when = state.when;
        error.ours = state.watts;
        error.kit = found->second->watts;
        error.error = (error.ours - error.kit) / error.kit;
        errors.push_back(error);
    }
    for (const auto& [vector, state] : by_vector)
        if (!used[vector]) throw Error(where + ": the kit's state " + state->when + " has none of ours");
    return errors;
}

double median(std::vector<double> values)
{
    if (values.empty()) throw Error("median of no values");
    std::sort(values.begin(), values.end());
    const size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

size_t worst_state(const std::vector<StateError>& errors)
{
    if (errors.empty()) throw Error("worst state of no states");
    size_t worst = 0;
    for (size_t i = 1; i < errors.size(); ++i)
        if (std::fabs(errors[i].error) > std::fabs(errors[worst].error)) worst = i;
    return worst;
}

Summary summarise(const std::vector<StateError>& errors, const std::string& where)
{
    if (errors.empty()) throw Error(where + ": no states to compare");
    std::vector<double> signed_errors, absolute_errors;
    for (const auto& error : errors) {
        signed_errors.push_back(error.error);
        absolute_errors.push_back(std::fabs(error.error));
    }
    Summary summary;
    summary.count = errors.size();
    summary.signed_median = median(signed_errors);
    summary.absolute_median = median(absolute_errors);
    summary.worst = errors[worst_state(errors)];
    return summary;
}

bool within(double absolute_median, double bound)
{
    return std::isfinite(absolute_median) && absolute_median <= bound;
}

std::vector<Bin> histogram(const std::vector<double>& errors, const std::vector<double>& edges)
{
    if (edges.empty() || !std::is_sorted(edges.begin(), edges.end()) ||
        std::adjacent_find(edges.begin(), edges.end()) != edges.end())
        throw Error("histogram edges must rise");
    const double infinity = std::numeric_limits<double>::infinity();
    std::vector<Bin> bins;
    double low = -infinity;
    for (double edge : edges) {
        bins.push_back({low, edge, 0});
        low = edge;
    }
    bins.push_back({low, infinity, 0});
    // A value on an edge counts in the bin above it
    for (double error : errors) {
        if (!std::isfinite(error)) throw Error("histogram of a value that is not finite");
        const size_t index = static_cast<size_t>(std::upper_bound(edges.begin(), edges.end(), error) - edges.begin());
        ++bins[index].count;
    }
    return bins;
}

const std::vector<double>& histogram_edges()
{
    static const std::vector<double> edges = {-0.9, -0.5, -0.25, -0.1, -0.05, 0, 0.05, 0.1, 0.25, 0.5, 1.0};
    return edges;
}

}  // namespace omber::kit
