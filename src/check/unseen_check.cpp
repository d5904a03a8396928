// Unseen-point check of the variability model
#include "check/unseen_check.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <set>

#include "check/sigma_check.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"

namespace omber::check {

namespace {

bool word(const std::string& text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

bool on_axis(const std::vector<double>& axis, double value)
{
    return std::any_of(axis.begin(), axis.end(), [&](double point) { return std::fabs(point - value) < 1e-9; });
}

// A coordinate fills a kind only away from the interval's ends, because a point next to a grid point is no test
bool well_inside(const std::vector<double>& axis, size_t i, double value)
{
    if (i + 1 >= axis.size()) return false;
    const double fraction = (value - axis[i]) / (axis[i + 1] - axis[i]);
    return fraction >= unseen_least_fraction && fraction <= 1 - unseen_least_fraction;
}

bool in_end_interval(const std::vector<double>& axis, double value)
{
    return well_inside(axis, 0, value) || (axis.size() >= 2 && well_inside(axis, axis.size() - 2, value));
}

bool temperature_well_inside(const std::vector<double>& temps, double temp)
{
    for (size_t i = 0; i + 1 < temps.size(); ++i)
        if (well_inside(temps, i, temp)) return true;
    return false;
}

std::string describe(const UnseenPoint& point)
{
    if (point.anchored) return point.name + " (grid centre, " + format_number(point.temp) + " C, anchored)";
    return point.name + " (dpoly " + format_number(point.dpoly_nm) + " nm, dactive " + format_number(point.dactive_nm) +
           " nm, " + format_number(point.temp) + " C)";
}

const char* first_poly_kind = "first poly interval at the lowest temperature";
const char* last_interval_kind = "last interval of both axes";
const char* unseen_temp_kind = "temperature the model does not hold";
const char* corner_kind = "off both axes next to a grid corner";

// Index of the interval that strictly holds a temperature, or the count of intervals where none does
size_t temperature_interval(const std::vector<double>& temps, double temp)
{
    for (size_t i = 0; i + 1 < temps.size(); ++i)
        if (temp > temps[i] && temp < temps[i + 1]) return i;
    return temps.size() < 2 ? 0 : temps.size() - 1;
}

// The rows of one point, with the model's figures from the given interpolation
std::vector<UnseenRow> compare_with(const UnseenPoint& point, const std::vector<model::ModelRow>& model_rows,
                                    const std::vector<model::Statistics>& direct, const model::Query& base,
                                    const std::function<model::Answer(const model::Query&)>& interpolation,
                                    const std::string& source)
{
    if (direct.empty()) throw Error(source + ": no statistics");
    std::set<std::string> model_states, direct_states;
    for (const auto& row : model_rows)
        if (row.temp == model_rows.front().temp) model_states.insert(row.state);

    std::vector<UnseenRow> rows;
    for (const auto& figures : direct) {
        if (std::fabs(figures.dpoly_nm - point.dpoly_nm) > 1e-9 || std::fabs(figures.dactive_nm - point.dactive_nm) > 1e-9)
            throw Error(source + ": run at dpoly " + format_number(figures.dpoly_nm) + " nm, dactive " +
                        format_number(figures.dactive_nm) + " nm, where point " + describe(point) + " is listed");
        if (std::fabs(figures.temp - point.temp) > 1e-9)
            throw Error(source + ": run at " + format_number(figures.temp) + " C, where point " + describe(point) +
                        " is listed");
        if (!direct_states.insert(figures.state).second) throw Error(source + ": state " + figures.state + " twice");

        UnseenRow row;
        row.point = point;
        row.state = figures.state;
        row.direct = figures;
        row.supply = base.supply;
        model::Query query = base;
        query.state = figures.state;
        query.temp = point.temp;
        query.dl_nm = 2 * point.dpoly_nm;
        query.dw_nm = -2 * point.dactive_nm + 0.0;
        row.model = interpolation(query);
        row.nominal_passes = leakage_within(row.model.nominal_watts / row.supply, figures.nominal_watts / row.supply);
        row.mean_passes = leakage_within(row.model.mean_watts / row.supply, figures.mean_watts / row.supply);
        row.sigma_passes = sigma_within(row.model.sigma_log10, figures.sigma_log10);
        rows.push_back(row);
    }
    if (direct_states != model_states)
        throw Error(source + ": the run's states (" + join({direct_states.begin(), direct_states.end()}, ", ") +
                    ") are not the model's (" + join({model_states.begin(), model_states.end()}, ", ") + ")");
    return rows;
}

std::string percent_text(double fraction)
{
    return (fraction >= 0 ? "+" : "") + format_fixed(100 * fraction, 2) + "%";
}

std::string picowatts(double watts)
{
    return format_general(watts * 1e12, 5);
}

}  // namespace

std::vector<UnseenPoint> parse_unseen_points(const std::string& text)
{
    std::vector<UnseenPoint> points;
    std::set<std::string> names;
    for (const auto& entry : split(text, ',')) {
        const auto fields = split(trim(entry), ':');
        if (fields.size() != 4)
            throw Error("unseen point '" + entry + "' must be NAME:DPOLY:DACTIVE:TEMP");
        UnseenPoint point;
        point.name = fields[0];
        if (!word(point.name)) throw Error("unseen point name '" + point.name + "' must be one word");
        if (!names.insert(point.name).second) throw Error("unseen point " + point.name + " is listed twice");
        point.dpoly_nm = parse_number(fields[1], "unseen point " + point.name + " dpoly");
        point.dactive_nm = parse_number(fields[2], "unseen point " + point.name + " dactive");
        point.temp = parse_number(fields[3], "unseen point " + point.name + " temperature");
        if (!std::isfinite(point.dpoly_nm) || !std::isfinite(point.dactive_nm) || !std::isfinite(point.temp))
            throw Error("unseen point " + point.name + " holds a number that is not finite");
        points.push_back(point);
    }
    if (points.empty()) throw Error("no unseen point given");
    return points;
}

std::vector<UnseenPoint> parse_anchored_points(const std::string& text)
{
    if (trim(text).empty()) throw Error("no anchored point given");
    std::vector<UnseenPoint> points;
    std::set<std::string> names;
    for (const auto& entry : split(text, ',')) {
        const auto fields = split(trim(entry), ':');
        if (fields.size() != 2) throw Error("anchored point '" + entry + "' must be NAME:TEMP");
        UnseenPoint point;
        point.name = fields[0];
        point.anchored = true;
        if (!word(point.name)) throw Error("anchored point name '" + point.name + "' must be one word");
        if (!names.insert(point.name).second) throw Error("anchored point " + point.name + " is listed twice");
        point.temp = parse_number(fields[1], "anchored point " + point.name + " temperature");
        if (!std::isfinite(point.temp)) throw Error("anchored point " + point.name + " has a temperature that is not finite");
        points.push_back(point);
    }
    return points;
}

ModelAxes model_axes(const std::vector<model::ModelRow>& rows)
{
    ModelAxes axes{model::axis_values(rows, &model::LeakageFigures::dpoly_nm),
                   model::axis_values(rows, &model::LeakageFigures::dactive_nm),
                   model::axis_values(rows, &model::LeakageFigures::temp)};
    if (axes.dpoly_nm.size() < 2 || axes.dactive_nm.size() < 2 || axes.temps.size() < 2)
        throw Error("the model needs at least two values on each axis and of temperature to interpolate");
    return axes;
}

std::vector<std::string> point_kinds(const UnseenPoint& point, const ModelAxes& axes)
{
    std::vector<std::string> kinds;
    if (well_inside(axes.dpoly_nm, 0, point.dpoly_nm) && std::fabs(point.temp - axes.temps.front()) < 1e-9)
        kinds.push_back(first_poly_kind);
    if (well_inside(axes.dpoly_nm, axes.dpoly_nm.size() - 2, point.dpoly_nm) &&
        well_inside(axes.dactive_nm, axes.dactive_nm.size() - 2, point.dactive_nm))
        kinds.push_back(last_interval_kind);
    if (temperature_well_inside(axes.temps, point.temp)) kinds.push_back(unseen_temp_kind);
    if (in_end_interval(axes.dpoly_nm, point.dpoly_nm) && in_end_interval(axes.dactive_nm, point.dactive_nm))
        kinds.push_back(corner_kind);
    return kinds;
}

void check_unseen_cover(const std::vector<UnseenPoint>& points, const ModelAxes& axes)
{
    if (points.size() < unseen_least_points)
        throw Error(std::to_string(points.size()) + " unseen points where at least " +
                    std::to_string(unseen_least_points) + " are needed");
    std::set<std::string> found;
    for (const auto& point : points) {
        const auto inside = [](const std::vector<double>& axis, double value) {
            return value >= axis.front() - 1e-9 && value <= axis.back() + 1e-9;
        };
        if (!inside(axes.dpoly_nm, point.dpoly_nm) || !inside(axes.dactive_nm, point.dactive_nm) ||
            !inside(axes.temps, point.temp))
            throw Error("unseen point " + describe(point) + " lies outside the model's ranges");
        if (on_axis(axes.dpoly_nm, point.dpoly_nm) && on_axis(axes.dactive_nm, point.dactive_nm) &&
            on_axis(axes.temps, point.temp))
            throw Error("unseen point " + describe(point) + " is a grid point at a temperature the model holds");
        for (const auto& kind : point_kinds(point, axes)) found.insert(kind);
    }
    const std::vector<std::string> wanted = {first_poly_kind, last_interval_kind, unseen_temp_kind, corner_kind};
    for (const auto& kind : wanted)
        if (!found.count(kind)) throw Error("no unseen point lies in the " + kind);

    // Four different points, one of each kind, because a point in the last interval of both axes is also next to a
    // grid corner
    std::vector<std::vector<std::string>> kinds_of;
    for (const auto& point : points) kinds_of.push_back(point_kinds(point, axes));
    std::vector<bool> taken(points.size(), false);
    std::function<bool(size_t)> assign = [&](size_t k) {
        if (k == wanted.size()) return true;
        for (size_t p = 0; p < points.size(); ++p) {
            if (taken[p] || std::find(kinds_of[p].begin(), kinds_of[p].end(), wanted[k]) == kinds_of[p].end()) continue;
            taken[p] = true;
            if (assign(k + 1)) return true;
            taken[p] = false;
        }
        return false;
    };
    if (!assign(0)) throw Error("the unseen points hold no four different points, one of each kind (" + join(wanted, "; ") + ")");
}

void check_anchored_cover(const std::vector<UnseenPoint>& points, const std::vector<double>& anchor_temps)
{
    if (anchor_temps.size() < 2)
        throw Error("the anchor holds " + std::to_string(anchor_temps.size()) +
                    " temperature, and an anchored point needs two around it");
    if (points.empty()) throw Error("no anchored point given");
    const std::string range = format_number(anchor_temps.front()) + " to " + format_number(anchor_temps.back()) + " C";

    // Place each point in its interval
    std::vector<bool> filled(anchor_temps.size() - 1, false);
    for (const auto& point : points) {
        if (on_axis(anchor_temps, point.temp))
            throw Error("anchored point " + describe(point) + " is at a temperature the anchor holds");
        const size_t i = temperature_interval(anchor_temps, point.temp);
        if (i + 1 >= anchor_temps.size())
            throw Error("anchored point " + describe(point) + " lies outside the anchor's temperatures, " + range);
        if (!well_inside(anchor_temps, i, point.temp))
            throw Error("anchored point " + describe(point) + " lies within 10% of its interval's ends, " +
                        format_number(anchor_temps[i]) + " and " + format_number(anchor_temps[i + 1]) + " C");
        filled[i] = true;
    }

    // Ask for a point in every interval
    for (size_t i = 0; i < filled.size(); ++i)
        if (!filled[i])
            throw Error("no anchored point lies between " + format_number(anchor_temps[i]) + " and " +
                        format_number(anchor_temps[i + 1]) + " C");
}

bool leakage_within(double model_amps, double direct_amps)
{
    if (!std::isfinite(model_amps) || !std::isfinite(direct_amps) || !(direct_amps > 0) || !(model_amps > 0))
        return false;
    return std::fabs(model_amps - direct_amps) <= std::max(unseen_relative * direct_amps, unseen_floor_amps);
}

bool sigma_within(double model_sigma, double direct_sigma)
{
    if (!std::isfinite(model_sigma) || !std::isfinite(direct_sigma)) return false;
    return std::fabs(model_sigma - direct_sigma) <= unseen_sigma_decades;
}

std::vector<UnseenRow> compare_point(const UnseenPoint& point, const std::vector<model::ModelRow>& model_rows,
                                     const std::vector<model::Statistics>& direct, const model::Query& base,
                                     const std::string& source)
{
    return compare_with(point, model_rows, direct, base,
                        [&](const model::Query& query) { return model::interpolate(model_rows, query); }, source);
}

std::vector<UnseenRow> compare_anchored_point(const UnseenPoint& point, const std::vector<model::ModelRow>& model_rows,
                                              const std::vector<model::ModelRow>& anchor_rows,
                                              const std::vector<model::Statistics>& direct, const model::Query& base,
                                              const std::string& anchor_source, const std::string& source)
{
    if (!point.anchored || point.dpoly_nm != 0 || point.dactive_nm != 0)
        throw Error(source + ": point " + describe(point) + " is no anchored point at the grid centre");
    return compare_with(point, model_rows, direct, base,
                        [&](const model::Query& query) {
                            return model::interpolate_anchored(model_rows, anchor_rows, query, anchor_source).anchored;
                        },
                        source);
}

double nominal_error(const UnseenRow& row)
{
    return row.model.nominal_watts / row.direct.nominal_watts - 1;
}

double mean_error(const UnseenRow& row)
{
    return row.model.mean_watts / row.direct.mean_watts - 1;
}

double sigma_difference(const UnseenRow& row)
{
    return row.model.sigma_log10 - row.direct.sigma_log10;
}

size_t worst_row(const std::vector<UnseenRow>& rows, double (*figure)(const UnseenRow&))
{
    if (rows.empty()) throw Error("no unseen-point row to pick the worst of");
    size_t worst = 0;
    for (size_t i = 1; i < rows.size(); ++i)
        if (std::fabs(figure(rows[i])) > std::fabs(figure(rows[worst]))) worst = i;
    return worst;
}

RunSetup run_setup(const std::string& deck_text, const std::string& source)
{
    RunSetup setup;
    bool seeded = false;
    size_t loops = 0;
    for (const auto& raw : split_lines(deck_text)) {
        const std::string line = trim(raw);
        if (starts_with(line, ".lib ") || starts_with(line, ".include ")) setup.sources.push_back(line);
        const auto fields = split_whitespace(line);
        if (!seeded && fields.size() == 2 && fields[0] == "setseed") {
            setup.seed_base = parse_integer(fields[1], source + " setseed");
            seeded = true;
        }
        if (fields.size() >= 2 && fields[0] == "foreach" && fields[1] == "sample") {
            const long count = static_cast<long>(fields.size()) - 2;
            for (long k = 1; k <= count; ++k)
                if (fields[static_cast<size_t>(k) + 1] != std::to_string(k))
                    throw Error(source + ": the sample loop does not run 1 to " + std::to_string(count));
            if (loops > 0 && count != setup.samples)
                throw Error(source + ": sample loops of " + std::to_string(setup.samples) + " and " +
                            std::to_string(count) + " samples");
            setup.samples = count;
            ++loops;
        }
        if (fields.size() == 6 && fields[0] == "let" && fields[1] == "seed" && fields[2] == "=" &&
            fields[4] == "+" && fields[5] == "$sample" &&
            parse_integer(fields[3], source + " seed base") != setup.seed_base)
            throw Error(source + ": samples 1 to N are seeded from " + fields[3] + ", sample 0 from " +
                        std::to_string(setup.seed_base));
    }
    if (!seeded) throw Error(source + " sets no seed");
    if (setup.sources.empty()) throw Error(source + " loads no models or netlist");
    return setup;
}

void check_same_setup(const RunSetup& reference, const RunSetup& direct, const std::string& source,
                      const std::string& reference_name)
{
    if (direct.seed_base != reference.seed_base)
        throw Error(source + " is seeded from " + std::to_string(direct.seed_base) + ", " + reference_name + " from " +
                    std::to_string(reference.seed_base));
    if (direct.sources != reference.sources)
        throw Error(source + " loads " + join(direct.sources, "; ") + ", where " + reference_name + " loads " +
                    join(reference.sources, "; "));
    if (direct.samples != reference.samples)
        throw Error(source + " draws " + std::to_string(direct.samples) + " samples, " + reference_name + " " +
                    std::to_string(reference.samples));
}

namespace {

// Rows of one cell and condition in a model or anchor table
std::vector<model::ModelRow> cell_rows(const std::string& path, const model::Identity& identity,
                                       const std::string& what)
{
    if (!file_exists(path)) throw Error(what + " file " + path + " is missing");
    std::vector<model::ModelRow> rows;
    for (const auto& row : model::read_model_table(read_tsv(path), path))
        if (row.identity.library == identity.library && row.identity.kind == identity.kind &&
            row.identity.cell == identity.cell && row.identity.section == identity.section &&
            std::fabs(row.identity.supply - identity.supply) < 1e-9)
            rows.push_back(row);
    if (rows.empty())
        throw Error(path + " holds no row of " + identity.cell + " (" + identity.kind + " netlist) at " +
                    identity.section + " " + format_number(identity.supply) + " V");
    return rows;
}

size_t common_samples(const std::vector<model::ModelRow>& rows, const std::string& path)
{
    const size_t samples = rows.front().samples;
    for (const auto& row : rows)
        if (row.samples != samples) throw Error(path + " mixes sample counts");
    return samples;
}

// The direct run of a point, tied to its reference run and holding the reference's sample count
std::vector<model::Statistics> direct_run(const std::string& dir, const RunSetup& reference,
                                          const std::string& reference_name, size_t samples, double supply)
{
    const std::string deck = dir + "/deck.sp";
    if (!file_exists(deck)) throw Error("direct run " + deck + " is missing");
    check_same_setup(reference, run_setup(read_file(deck), deck), deck, reference_name);
    const auto direct = model::summarise(model::read_run(dir), supply, dir);
    for (const auto& figures : direct)
        if (figures.samples != samples)
            throw Error(dir + ": " + std::to_string(figures.samples) + " samples where the table has " +
                        std::to_string(samples));
    return direct;
}

std::string results_table(const std::vector<UnseenRow>& rows, double sigma_error)
{
    std::string table = "| point | state | nominal, direct (pW) | nominal, model | mean, direct (pW) | mean, model | "
                        "sigma_log10, direct | standard error | sigma_log10, model | difference | verdict |\n"
                        "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows)
        table += "| " + row.point.name + " | " + row.state + " | " + picowatts(row.direct.nominal_watts) + " | " +
                 percent_text(nominal_error(row)) + " | " + picowatts(row.direct.mean_watts) + " | " +
                 percent_text(mean_error(row)) + " | " + format_fixed(row.direct.sigma_log10, 4) + " | " +
                 format_fixed(row.direct.sigma_log10 * sigma_error, 4) + " | " + format_fixed(row.model.sigma_log10, 4) +
                 " | " + (sigma_difference(row) >= 0 ? "+" : "") + format_fixed(sigma_difference(row), 4) + " | " +
                 (row.passes() ? "pass" : "FAIL") + " |\n";
    return table;
}

std::string worst_text(const std::vector<UnseenRow>& rows)
{
    const UnseenRow& nominal_worst = rows[worst_row(rows, nominal_error)];
    const UnseenRow& mean_worst = rows[worst_row(rows, mean_error)];
    const UnseenRow& sigma_worst = rows[worst_row(rows, sigma_difference)];
    return "Worst nominal " + percent_text(nominal_error(nominal_worst)) + " (" + nominal_worst.point.name + ", " +
           nominal_worst.state + "), worst mean " + percent_text(mean_error(mean_worst)) + " (" +
           mean_worst.point.name + ", " + mean_worst.state + "), worst sigma difference " +
           format_fixed(sigma_difference(sigma_worst), 4) + " decades (" + sigma_worst.point.name + ", " +
           sigma_worst.state + ").";
}

size_t count_passes(const std::vector<UnseenRow>& rows)
{
    return static_cast<size_t>(std::count_if(rows.begin(), rows.end(), [](const UnseenRow& row) { return row.passes(); }));
}

}  // namespace

int unseen_command(const Args& args)
{
    model::Identity identity = model::parse_condition(args.get("corner"));
    identity.library = args.get("library");
    identity.kind = args.get("kind");
    identity.cell = model::full_cell(identity.library, args.get("cell"));

    // Model and anchor rows of the cell
    const std::string model_path = args.get("model");
    const std::string anchor_path = args.get("anchor");
    const auto rows = cell_rows(model_path, identity, "model");
    const auto anchor_rows = cell_rows(anchor_path, identity, "anchor");
    const auto axes = model_axes(rows);
    const auto anchor_temps = model::axis_values(anchor_rows, &model::LeakageFigures::temp);
    const size_t samples = common_samples(rows, model_path);
    const size_t anchor_samples = common_samples(anchor_rows, anchor_path);

    // Points of both kinds
    const auto points = parse_unseen_points(args.get("points"));
    check_unseen_cover(points, axes);
    const auto anchored_points = parse_anchored_points(args.get_or("anchor-points", ""));
    check_anchored_cover(anchored_points, anchor_temps);
    for (const auto& anchored : anchored_points)
        for (const auto& point : points)
            if (anchored.name == point.name)
                throw Error("point name " + point.name + " is both a raw and an anchored point");

    // The runs that made the model and the anchor
    const std::string grid_deck = args.get("grid-run") + "/deck.sp";
    if (!file_exists(grid_deck)) throw Error("grid run " + grid_deck + " is missing");
    const RunSetup grid_setup = run_setup(read_file(grid_deck), grid_deck);
    const std::string anchor_deck = args.get("anchor-run") + "/deck.sp";
    if (!file_exists(anchor_deck)) throw Error("anchor run " + anchor_deck + " is missing");
    const RunSetup anchor_setup = run_setup(read_file(anchor_deck), anchor_deck);
    if (anchor_setup.samples != static_cast<long>(anchor_samples))
        throw Error(anchor_deck + " draws " + std::to_string(anchor_setup.samples) + " samples, where " + anchor_path +
                    " holds " + std::to_string(anchor_samples));

    // Compare the raw points with the model
    model::Query base;
    base.library = identity.library;
    base.kind = identity.kind;
    base.cell = identity.cell;
    base.section = identity.section;
    base.supply = identity.supply;
    std::vector<UnseenRow> results;
    for (const auto& point : points) {
        const std::string dir = args.get("runs") + "/" + point.name;
        const auto direct = direct_run(dir, grid_setup, "the grid run", samples, identity.supply);
        const auto compared = compare_point(point, rows, direct, base, dir);
        results.insert(results.end(), compared.begin(), compared.end());
    }

    // Compare the anchored points with the anchored model
    std::vector<UnseenRow> anchored_results;
    for (const auto& point : anchored_points) {
        const std::string dir = args.get("anchor-runs") + "/" + point.name;
        const auto direct = direct_run(dir, anchor_setup, "the anchor run", anchor_samples, identity.supply);
        const auto compared = compare_anchored_point(point, rows, anchor_rows, direct, base, anchor_path, dir);
        anchored_results.insert(anchored_results.end(), compared.begin(), compared.end());
    }
    const size_t raw_passes = count_passes(results);
    const size_t anchored_passes = count_passes(anchored_results);
    const size_t misses = results.size() - raw_passes + anchored_results.size() - anchored_passes;
    std::vector<UnseenRow> every = results;
    every.insert(every.end(), anchored_results.begin(), anchored_results.end());

    // Raw points of the report
    std::string report = "# Unseen points of the " + identity.cell + " variability model\n\n";
    report += "Written by `omber check unseen` from the model " + model_path + " and the direct runs under " +
              args.get("runs") + ". Each direct run is the variability script of one point that the model never "
              "held, made by the same generator on the combined library with the same seeds (sample k seeded "
              "with " + std::to_string(grid_setup.seed_base) + " + k, " + std::to_string(samples) +
              " samples and the nominal sample 0), loading the same models and netlist as the grid run " +
              args.get("grid-run") + ". The direct runs "
              "share the model's seeds, so each figure below is the error of the interpolation, not a fresh draw "
              "of the Monte Carlo. A point passes where nominal and mean leakage lie within 5% or 1 pA of the "
              "direct run, whichever is larger, and sigma_log10 within 0.02 decades. The sampling standard error "
              "of each direct sigma (sigma / sqrt(2 (n - 1)), n = " + std::to_string(samples) +
              ") is given beside it; because the seeds are shared, it is not part of the difference.\n\n";
    report += "| point | dpoly (nm) | dactive (nm) | dL (nm) | dW (nm) | temperature (C) | what it tests |\n"
              "|---|---|---|---|---|---|---|\n";
    for (const auto& point : points) {
        const auto kinds = point_kinds(point, axes);
        report += "| " + point.name + " | " + format_number(point.dpoly_nm) + " | " + format_number(point.dactive_nm) +
                  " | " + format_number(2 * point.dpoly_nm) + " | " + format_number(-2 * point.dactive_nm + 0.0) +
                  " | " + format_number(point.temp) + " | " + (kinds.empty() ? "off the grid" : join(kinds, "; ")) +
                  " |\n";
    }
    report += "\n" + results_table(results, sigma_standard_error(samples));

    // Anchored points of the report
    report += "\n## Anchored points\n\n";
    report += "`omber leakage` answers with the anchor's figures at the grid centre, moved by the model's change from "
              "the grid centre to the point. At the grid centre that change is nil, so the anchored points test the "
              "anchor's interpolation in temperature there. Each is a direct run of the anchor script on the leakage "
              "corner at a temperature that the anchor " + anchor_path + " never held, under " +
              args.get("anchor-runs") + ", loading the same models and netlist with the same seeds (sample k "
              "seeded with " + std::to_string(anchor_setup.seed_base) + " + k) and sample count (" +
              std::to_string(anchor_samples) + ") as the anchor run " + args.get("anchor-run") +
              ". The bounds are those of the raw points. Off the grid centre the anchored level rests on the "
              "assumption that the leakage corner changes with CD as the combined library does. No direct run can "
              "test that there, because the leakage corner's micro-binned cards fail under CD offsets (Design review findings, V1): +1 nm of "
              "lint doubles one pull-up's current, and +6.07 nm is a BSIM4 fatal error.\n\n";
    report += "| point | temperature (C) | anchor interval (C) | position in the interval |\n|---|---|---|---|\n";
    for (const auto& point : anchored_points) {
        const size_t i = temperature_interval(anchor_temps, point.temp);
        const double share = (point.temp - anchor_temps[i]) / (anchor_temps[i + 1] - anchor_temps[i]);
        report += "| " + point.name + " | " + format_number(point.temp) + " | " + format_number(anchor_temps[i]) +
                  " to " + format_number(anchor_temps[i + 1]) + " | " + format_fixed(100 * share, 1) + "% |\n";
    }
    report += "\n" + results_table(anchored_results, sigma_standard_error(anchor_samples));
    const std::string anchored_summary = std::to_string(anchored_passes) + " of " +
                                         std::to_string(anchored_results.size()) + " anchored rows pass. " +
                                         worst_text(anchored_results);
    report += "\n" + anchored_summary + "\n";

    // Summary over both kinds
    const std::string summary =
        std::to_string(every.size() - misses) + " of " + std::to_string(every.size()) + " rows pass over " +
        std::to_string(points.size()) + " raw and " + std::to_string(anchored_points.size()) + " anchored points (" +
        std::to_string(raw_passes) + " of " + std::to_string(results.size()) + " raw rows, " +
        std::to_string(anchored_passes) + " of " + std::to_string(anchored_results.size()) + " anchored rows). " +
        worst_text(every);
    report += "\n## Summary\n\n" + summary + "\n";
    if (args.given("report")) {
        const std::string path = args.get("report");
        make_directories(std::filesystem::path(path).parent_path().string());
        write_file_atomic(path, report);
        std::cerr << "omber: wrote " << path << "\n";
    }

    std::cout << "unseen: " << summary << "\n";
    std::cout << "unseen: anchored: " << anchored_summary << "\n";
    for (const auto& row : every)
        if (!row.passes())
            std::cout << "unseen: miss at " << describe(row.point) << " " << row.state << ": nominal "
                      << percent_text(nominal_error(row)) << ", mean " << percent_text(mean_error(row))
                      << ", sigma difference " << format_fixed(sigma_difference(row), 4) << " decades\n";
    std::cout << (misses ? "unseen: FAIL\n" : "unseen: pass\n");
    return misses ? 1 : 0;
}

}  // namespace omber::check
