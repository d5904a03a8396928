// NLDM tables from timing runs
#include "timing/model.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::timing {

std::string point_key(const std::string& pin, const std::string& side, double slew, double load)
{
    return pin + " " + side + " " + format_number(slew) + " " + format_number(load);
}

void add_timing_rows(Measured& measured, const Tsv& rows, const std::vector<Arc>& arcs, double vdd,
                     double slew_derate)
{
    for (size_t r = 0; r < rows.rows.size(); ++r) {
        const std::string& pin = rows.at(r, "pin");
        const std::string& side = rows.at(r, "side");
        const auto arc = std::find_if(arcs.begin(), arcs.end(),
                                      [&](const Arc& a) { return a.pin == pin && a.side_text == side; });
        if (arc == arcs.end()) throw Error("timing row for " + pin + " in side state " + side + ", which is no arc");

        const double slew = rows.number(r, "slew");
        const double load = rows.number(r, "load");
        const double v_mid = rows.number(r, "v_mid");
        const double v_end = rows.number(r, "v_end");
        const bool positive = arc->sense == logic::Sense::Positive;
        const double mid_rail = positive ? vdd : 0.0;
        const double end_rail = positive ? 0.0 : vdd;
        const std::string key = point_key(pin, side, slew, load);
        if (!near_rail(v_mid, mid_rail, vdd, 0.02) || !near_rail(v_end, end_rail, vdd, 0.02))
            throw Error("output of " + key + " did not settle within 2% of a rail (" + format_number(v_mid) + " V, " +
                        format_number(v_end) + " V)");

        const double delay_in_rise = rows.number(r, "delay_in_rise");
        const double slew_in_rise = rows.number(r, "slew_in_rise") / slew_derate;
        const double delay_in_fall = rows.number(r, "delay_in_fall");
        const double slew_in_fall = rows.number(r, "slew_in_fall") / slew_derate;
        if (slew_in_rise <= 0 || slew_in_fall <= 0) throw Error("non-positive transition at " + key);
        const Sample sample = positive ? Sample{delay_in_rise, slew_in_rise, delay_in_fall, slew_in_fall}
                                       : Sample{delay_in_fall, slew_in_fall, delay_in_rise, slew_in_rise};
        if (!measured.samples.emplace(key, sample).second) throw Error("timing point " + key + " measured twice");
    }
}

namespace {

const Sample& sample_of(const Arc& arc, double slew, double load, const Measured& measured)
{
    const std::string key = point_key(arc.pin, arc.side_text, slew, load);
    const auto found = measured.samples.find(key);
    if (found == measured.samples.end()) throw Error("no simulated point " + key);
    return found->second;
}

}  // namespace

ArcTables arc_tables(const Arc& arc, const std::vector<double>& slews, const std::vector<double>& loads,
                     const Measured& measured)
{
    ArcTables tables;
    for (Table2D* table : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition}) {
        table->index_1 = slews;
        table->index_2 = loads;
        table->values.assign(slews.size(), std::vector<double>(loads.size(), 0.0));
    }
    for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < loads.size(); ++j) {
            const Sample& sample = sample_of(arc, slews[i], loads[j], measured);
            tables.cell_rise.values[i][j] = sample.delay_rise;
            tables.rise_transition.values[i][j] = sample.transition_rise;
            tables.cell_fall.values[i][j] = sample.delay_fall;
            tables.fall_transition.values[i][j] = sample.transition_fall;
        }
    return tables;
}

std::vector<BetweenError> between_errors(const Arc& arc, const std::vector<double>& slews,
                                         const std::vector<double>& loads, const Measured& measured,
                                         const Limits& limits)
{
    const ArcTables tables = arc_tables(arc, slews, loads, measured);
    const std::vector<std::pair<std::string, const Table2D*>> checks = {
        {"cell_rise", &tables.cell_rise},
        {"cell_fall", &tables.cell_fall},
        {"rise_transition", &tables.rise_transition},
        {"fall_transition", &tables.fall_transition},
    };
    const auto extended_slews = with_midpoints(slews);
    const auto extended_loads = with_midpoints(loads);
    std::vector<BetweenError> errors;
    for (size_t i = 0; i < extended_slews.size(); ++i)
        for (size_t j = 0; j < extended_loads.size(); ++j) {
            // Grid points are exact by construction
            if (i % 2 == 0 && j % 2 == 0) continue;
            const double slew = extended_slews[i];
            const double load = extended_loads[j];
            const Sample& sample = sample_of(arc, slew, load, measured);
            const std::vector<double> simulated = {sample.delay_rise, sample.delay_fall, sample.transition_rise,
                                                   sample.transition_fall};
            for (size_t c = 0; c < checks.size(); ++c) {
                BetweenError error;
                error.table = checks[c].first;
                error.slew = slew;
                error.load = load;
                error.simulated = simulated[c];
                error.model = checks[c].second->interpolate(slew, load);
                error.passes = within(error.model, error.simulated, limits.pct, limits.absolute);
                errors.push_back(error);
            }
        }
    return errors;
}

Grid refine(const Arc& arc, const Grid& grid, const Measured& measured, const Limits& limits)
{
    const auto errors = between_errors(arc, grid.slews, grid.loads, measured, limits);
    const auto slew_interval = [&](double slew) {
        for (size_t i = 0; i + 1 < grid.slews.size(); ++i)
            if (slew > grid.slews[i] && slew < grid.slews[i + 1]) return static_cast<int>(i);
        return -1;
    };
    const auto load_interval = [&](double load) {
        for (size_t j = 0; j + 1 < grid.loads.size(); ++j)
            if (load > grid.loads[j] && load < grid.loads[j + 1]) return static_cast<int>(j);
        return -1;
    };

    std::set<int> slew_marks, load_marks;
    std::vector<std::pair<int, int>> centres;
    for (const auto& error : errors) {
        if (error.passes) continue;
        const int i = slew_interval(error.slew);
        const int j = load_interval(error.load);
        if (i >= 0 && j < 0) slew_marks.insert(i);
        if (j >= 0 && i < 0) load_marks.insert(j);
        if (i >= 0 && j >= 0) centres.emplace_back(i, j);
    }
    for (const auto& [i, j] : centres) {
        if (slew_marks.count(i) || load_marks.count(j)) continue;
        slew_marks.insert(i);
        load_marks.insert(j);
    }

    Grid next = grid;
    for (int i : slew_marks) next.slews.push_back(snap(0.5 * (grid.slews[i] + grid.slews[i + 1])));
    for (int j : load_marks) next.loads.push_back(snap(0.5 * (grid.loads[j] + grid.loads[j + 1])));
    std::sort(next.slews.begin(), next.slews.end());
    std::sort(next.loads.begin(), next.loads.end());
    return next;
}

}  // namespace omber::timing
