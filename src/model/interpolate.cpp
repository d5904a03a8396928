// Interpolation and picks over the variability model
#include "model/interpolate.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::model {

namespace {

constexpr double zero_celsius = 273.15;

// Index of the interval that holds value; a value within rounding of an end is moved onto it
size_t find_interval(const std::vector<double>& axis, double& value, const std::string& name)
{
    if (axis.size() < 2) throw Error(name + " axis has " + std::to_string(axis.size()) + " point, 2 are needed");
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1])) throw Error(name + " axis does not rise");
    const double slack = 1e-9 * (axis.back() - axis.front());
    if (!std::isfinite(value) || value < axis.front() - slack || value > axis.back() + slack)
        throw Error(name + " " + format_number(value) + " is outside the characterised range " +
                    format_number(axis.front()) + " to " + format_number(axis.back()));
    value = std::clamp(value, axis.front(), axis.back());
    const size_t above = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), value) - axis.begin());
    return std::min(above == 0 ? 0 : above - 1, axis.size() - 2);
}

struct Grids {
    Surface mean_log10, sigma_log10, skewness_log10, log10_mean_watts, log10_nominal_watts;
};

// Five surfaces from one temperature's rows, which must fill the grid exactly once
Grids build_grids(const std::vector<const ModelRow*>& rows, const std::string& where)
{
    std::set<double> dl, dw;
    for (const ModelRow* row : rows) {
        dl.insert(row->dl_nm());
        dw.insert(row->dw_nm());
    }
    Grids grids;
    Surface shape;
    shape.xs.assign(dl.begin(), dl.end());
    shape.ys.assign(dw.begin(), dw.end());
    shape.values.assign(shape.xs.size(), std::vector<double>(shape.ys.size(), NAN));
    grids.mean_log10 = grids.sigma_log10 = grids.skewness_log10 = grids.log10_mean_watts = grids.log10_nominal_watts =
        shape;

    for (const ModelRow* row : rows) {
        const size_t i = static_cast<size_t>(std::lower_bound(shape.xs.begin(), shape.xs.end(), row->dl_nm()) - shape.xs.begin());
        const size_t j = static_cast<size_t>(std::lower_bound(shape.ys.begin(), shape.ys.end(), row->dw_nm()) - shape.ys.begin());
        if (!std::isnan(grids.mean_log10.values[i][j]))
            throw Error(where + ": grid point dL " + format_number(row->dl_nm()) + " nm, dW " +
                        format_number(row->dw_nm()) + " nm is given twice");
        grids.mean_log10.values[i][j] = row->mean_log10;
        grids.sigma_log10.values[i][j] = row->sigma_log10;
        grids.skewness_log10.values[i][j] = row->skewness_log10;
        grids.log10_mean_watts.values[i][j] = std::log10(row->mean_watts);
        grids.log10_nominal_watts.values[i][j] = std::log10(row->nominal_watts);
    }
    for (size_t i = 0; i < shape.xs.size(); ++i)
        for (size_t j = 0; j < shape.ys.size(); ++j)
            if (std::isnan(grids.mean_log10.values[i][j]))
                throw Error(where + ": the grid has no point at dL " + format_number(shape.xs[i]) + " nm, dW " +
                            format_number(shape.ys[j]) + " nm");
    return grids;
}

bool same_cell(const ModelRow& row, const Query& query)
{
    return row.identity.library == query.library && row.identity.cell == query.cell &&
           row.identity.section == query.section && std::fabs(row.identity.supply - query.supply) < 1e-9 &&
           (query.kind.empty() || row.identity.kind == query.kind);
}

}  // namespace

double bilinear(const Surface& surface, double x, double y, const std::string& x_name, const std::string& y_name)
{
    const size_t i = find_interval(surface.xs, x, x_name);
    const size_t j = find_interval(surface.ys, y, y_name);
    const double u = (x - surface.xs[i]) / (surface.xs[i + 1] - surface.xs[i]);
    const double v = (y - surface.ys[j]) / (surface.ys[j + 1] - surface.ys[j]);
    const auto& f = surface.values;
    return (1 - u) * (1 - v) * f[i][j] + u * (1 - v) * f[i + 1][j] + (1 - u) * v * f[i][j + 1] + u * v * f[i + 1][j + 1];
}

double linear_in_inverse_kelvin(double temp_low, double value_low, double temp_high, double value_high, double temp)
{
    const double low = 1 / (temp_low + zero_celsius);
    const double high = 1 / (temp_high + zero_celsius);
    const double weight = (1 / (temp + zero_celsius) - low) / (high - low);
    return value_low + weight * (value_high - value_low);
}

double linear_in_temperature(double temp_low, double value_low, double temp_high, double value_high, double temp)
{
    const double weight = (temp - temp_low) / (temp_high - temp_low);
    return value_low + weight * (value_high - value_low);
}

Answer interpolate(const std::vector<ModelRow>& rows, const Query& query)
{
    const std::string where = query.cell + " " + query.state + " at " + query.section + " " +
                              format_number(query.supply) + " V";

    // Gather the state's rows per temperature
    std::map<double, std::vector<const ModelRow*>> by_temp;
    std::set<std::string> kinds;
    for (const auto& row : rows)
        if (same_cell(row, query) && row.state == query.state) {
            by_temp[row.temp].push_back(&row);
            kinds.insert(row.identity.kind);
        }
    if (by_temp.empty()) throw Error("the model holds no rows for " + query.library + " " + where);
    if (kinds.size() > 1) throw Error("the model holds " + join({kinds.begin(), kinds.end()}, " and ") +
                                      " netlists for " + where + ", so name the kind");

    // Bracket the temperature
    std::vector<double> temps;
    for (const auto& [temp, group] : by_temp) temps.push_back(temp);
    double temp = query.temp;
    const size_t k = find_interval(temps, temp, "temperature (C)");

    // Interpolate over the grid at both temperatures
    Grids grids[2];
    double at[2][5];
    for (size_t side = 0; side < 2; ++side) {
        grids[side] = build_grids(by_temp.at(temps[k + side]), where + ", " + format_number(temps[k + side]) + " C");
        const Surface* surfaces[5] = {&grids[side].mean_log10, &grids[side].sigma_log10, &grids[side].skewness_log10,
                                      &grids[side].log10_mean_watts, &grids[side].log10_nominal_watts};
        for (size_t figure = 0; figure < 5; ++figure)
            at[side][figure] = bilinear(*surfaces[figure], query.dl_nm, query.dw_nm, "dL (nm)", "dW (nm)");
    }

    // Combine the two temperatures
    const double low = temps[k], high = temps[k + 1];
    Answer answer;
    answer.mean_log10 = linear_in_inverse_kelvin(low, at[0][0], high, at[1][0], temp);
    answer.sigma_log10 = linear_in_temperature(low, at[0][1], high, at[1][1], temp);
    answer.skewness_log10 = linear_in_temperature(low, at[0][2], high, at[1][2], temp);
    answer.mean_watts = std::pow(10.0, linear_in_inverse_kelvin(low, at[0][3], high, at[1][3], temp));
    answer.nominal_watts = std::pow(10.0, linear_in_inverse_kelvin(low, at[0][4], high, at[1][4], temp));
    answer.temp_low = low;
    answer.temp_high = high;
    answer.kind = *kinds.begin();
    return answer;
}

Answer anchor_at(const std::vector<ModelRow>& anchor, const Query& query, const std::vector<double>& model_temps,
                 const std::string& source)
{
    const std::string where = query.cell + " (" + query.library + ", " + query.kind + " netlist) at " + query.section +
                              " " + format_number(query.supply) + " V";

    // Gather the state's rows at the grid centre, one a temperature
    std::map<double, const ModelRow*> by_temp;
    bool cell_found = false;
    for (const auto& row : anchor) {
        if (!same_cell(row, query)) continue;
        cell_found = true;
        if (row.state != query.state) continue;
        if (row.dpoly_nm != 0 || row.dactive_nm != 0)
            throw Error(source + ": state " + query.state + " of " + where + " has a row at dpoly " +
                        format_number(row.dpoly_nm) + " nm, dactive " + format_number(row.dactive_nm) +
                        " nm, where the anchor holds the grid centre alone");
        if (!by_temp.emplace(row.temp, &row).second)
            throw Error(source + ": state " + query.state + " of " + where + " at " + format_number(row.temp) +
                        " C is given twice");
    }
    if (!cell_found) throw Error(source + " holds no anchor rows for " + where);
    if (by_temp.empty()) throw Error(source + " holds no state " + query.state + " of " + where);
    for (double temp : model_temps) {
        const bool held = std::any_of(by_temp.begin(), by_temp.end(),
                                      [&](const auto& entry) { return std::fabs(entry.first - temp) < 1e-9; });
        if (!held)
            throw Error(source + " lacks state " + query.state + " of " + where + " at " + format_number(temp) +
                        " C, which the model holds");
    }

    // Take a held temperature as it is
    Answer answer;
    answer.kind = query.kind;
    for (const auto& [temp, row] : by_temp)
        if (std::fabs(temp - query.temp) < 1e-9) {
            answer.mean_log10 = row->mean_log10;
            answer.sigma_log10 = row->sigma_log10;
            answer.skewness_log10 = row->skewness_log10;
            answer.mean_watts = row->mean_watts;
            answer.nominal_watts = row->nominal_watts;
            answer.temp_low = answer.temp_high = temp;
            return answer;
        }

    // Interpolate between the two held temperatures around the query
    std::vector<double> temps;
    for (const auto& entry : by_temp) temps.push_back(entry.first);
    double temp = query.temp;
    const size_t k = find_interval(temps, temp, "anchor temperature (C)");
    const ModelRow& low = *by_temp.at(temps[k]);
    const ModelRow& high = *by_temp.at(temps[k + 1]);
    answer.mean_log10 = linear_in_inverse_kelvin(low.temp, low.mean_log10, high.temp, high.mean_log10, temp);
    answer.sigma_log10 = linear_in_temperature(low.temp, low.sigma_log10, high.temp, high.sigma_log10, temp);
    answer.skewness_log10 = linear_in_temperature(low.temp, low.skewness_log10, high.temp, high.skewness_log10, temp);
    answer.mean_watts = std::pow(10.0, linear_in_inverse_kelvin(low.temp, std::log10(low.mean_watts), high.temp,
                                                                std::log10(high.mean_watts), temp));
    answer.nominal_watts = std::pow(10.0, linear_in_inverse_kelvin(low.temp, std::log10(low.nominal_watts), high.temp,
                                                                   std::log10(high.nominal_watts), temp));
    answer.temp_low = low.temp;
    answer.temp_high = high.temp;
    return answer;
}

AnchoredAnswer interpolate_anchored(const std::vector<ModelRow>& model, const std::vector<ModelRow>& anchor,
                                    const Query& query, const std::string& anchor_source)
{
    // The model at the point and at the grid centre
    AnchoredAnswer answer;
    answer.raw = interpolate(model, query);
    Query centre = query;
    centre.kind = answer.raw.kind;
    centre.dl_nm = 0;
    centre.dw_nm = 0;
    answer.raw_centre = interpolate(model, centre);

    // The anchor at the model's temperatures of the state
    std::set<double> model_temps;
    for (const auto& row : model)
        if (same_cell(row, centre) && row.state == query.state) model_temps.insert(row.temp);
    answer.anchor_centre = anchor_at(anchor, centre, {model_temps.begin(), model_temps.end()}, anchor_source);

    // Move the anchor by the model's change, as a factor so that the centre keeps the anchor's own figures
    Answer& anchored = answer.anchored;
    anchored = answer.anchor_centre;
    anchored.nominal_watts *= answer.raw.nominal_watts / answer.raw_centre.nominal_watts;
    anchored.mean_watts *= answer.raw.mean_watts / answer.raw_centre.mean_watts;
    anchored.mean_log10 += answer.raw.mean_log10 - answer.raw_centre.mean_log10;
    anchored.sigma_log10 += answer.raw.sigma_log10 - answer.raw_centre.sigma_log10;
    if (!(anchored.sigma_log10 > 0))
        throw Error(anchor_source + ": the anchored sigma_log10 of " + query.state + " is " +
                    format_general(anchored.sigma_log10, 4) + " decades, the anchor's " +
                    format_general(answer.anchor_centre.sigma_log10, 4) + " moved by the model's " +
                    format_general(answer.raw.sigma_log10 - answer.raw_centre.sigma_log10, 4) +
                    ", so no spread can be given there");
    anchored.skewness_log10 += answer.raw.skewness_log10 - answer.raw_centre.skewness_log10;
    anchored.temp_low = answer.raw.temp_low;
    anchored.temp_high = answer.raw.temp_high;
    anchored.kind = answer.raw.kind;
    return answer;
}

const ModelRow& worst_state(const std::vector<ModelRow>& rows, double dpoly_nm, double dactive_nm, double temp)
{
    const ModelRow* worst = nullptr;
    for (const auto& row : rows)
        if (row.dpoly_nm == dpoly_nm && row.dactive_nm == dactive_nm && row.temp == temp &&
            (!worst || row.mean_watts > worst->mean_watts))
            worst = &row;
    if (!worst)
        throw Error("no state at grid point dpoly " + format_number(dpoly_nm) + " nm, dactive " +
                    format_number(dactive_nm) + " nm, " + format_number(temp) + " C");
    return *worst;
}

Extremes grid_extremes(const std::vector<ModelRow>& rows, const std::string& state, double temp)
{
    const ModelRow* least = nullptr;
    const ModelRow* greatest = nullptr;
    for (const auto& row : rows) {
        if (row.state != state || row.temp != temp) continue;
        if (!least || row.mean_watts < least->mean_watts) least = &row;
        if (!greatest || row.mean_watts > greatest->mean_watts) greatest = &row;
    }
    if (!least) throw Error("no grid point for state " + state + " at " + format_number(temp) + " C");
    return {*least, *greatest};
}

}  // namespace omber::model
