// Variability report of the model cell
#include "report/variability_report.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "deck/decks.hpp"
#include "model/commands.hpp"
#include "model/interpolate.hpp"

namespace omber::report {

namespace {

std::string pw(double watts)
{
    return format_general(watts * 1e12, 4);
}

std::string decades(double value)
{
    return format_fixed(value, 4);
}

std::string list_text(const std::vector<double>& values, const std::string& unit)
{
    std::vector<std::string> texts;
    for (double value : values) texts.push_back(format_number(value));
    return join(texts, ", ") + " " + unit;
}

const model::ModelRow& row_at(const std::vector<model::ModelRow>& rows, const std::string& state, double temp,
                              double dpoly, double dactive, const std::string& source)
{
    const model::ModelRow* found = nullptr;
    for (const auto& row : rows)
        if (row.state == state && row.temp == temp && row.dpoly_nm == dpoly && row.dactive_nm == dactive) {
            if (found) throw Error(source + ": " + state + " at " + format_number(temp) + " C is given twice");
            found = &row;
        }
    if (!found)
        throw Error(source + " has no row of " + state + " at " + format_number(temp) + " C, dpoly " +
                    format_number(dpoly) + " nm, dactive " + format_number(dactive) + " nm");
    return *found;
}

std::string point_name(double dpoly, double dactive)
{
    if (dpoly == 0 && dactive == 0) return "centre";
    return "corner dpoly " + format_number(dpoly) + ", dactive " + format_number(dactive);
}

// One small normal quantile plot a state from the quantile table of omber model; blocks start at "# T C"
std::string small_plot_script(const std::string& table, const std::string& picture, const std::string& title)
{
    std::vector<std::string> temps;
    for (const auto& line : split_lines(read_file(table))) {
        const auto fields = split_whitespace(line);
        if (fields.size() == 3 && fields[0] == "#" && fields[2] == "C") temps.push_back(fields[1]);
    }
    if (temps.empty()) throw Error(table + " holds no temperature block");
    std::string script = "set terminal pngcairo size 480,300 noenhanced font ',8'\nset key top left\nset grid\n"
                         "set output '" + picture + "'\nset title '" + title + "'\nset xlabel 'normal quantile'\n"
                         "set ylabel 'log10 leakage (W)'\nplot";
    for (size_t t = 0; t < temps.size(); ++t)
        script += std::string(t ? "," : "") + " '" + table + "' index " + std::to_string(t) +
                  " using 1:2 with points pointsize 0.5 title '" + temps[t] + " C'";
    return script + "\n";
}

}  // namespace

std::vector<std::string> added_grid_points(const std::vector<model::ModelRow>& rows)
{
    const auto& specified = deck::specified_grid();
    std::vector<std::string> added;
    const auto note = [&](const std::string& axis, const std::vector<double>& base, double value) {
        if (std::find(base.begin(), base.end(), value) != base.end()) return;
        const auto known = std::find_if(specified.added.begin(), specified.added.end(), [&](const deck::AddedOffset& a) {
            return a.axis == axis && a.offset_nm == value;
        });
        added.push_back(axis + " " + format_number(value) + " nm, " +
                        (known == specified.added.end() ? std::string("for which no reason is recorded")
                                                        : "because " + known->reason));
    };
    for (double dpoly : model::axis_values(rows, &model::LeakageFigures::dpoly_nm))
        note("dpoly", specified.dpoly_nm, dpoly);
    for (double dactive : model::axis_values(rows, &model::LeakageFigures::dactive_nm))
        note("dactive", specified.dactive_nm, dactive);
    return added;
}

std::vector<std::string> missing_grid_points(const std::vector<model::ModelRow>& rows)
{
    const auto& specified = deck::specified_grid();
    std::vector<std::string> missing;
    const auto dpoly = model::axis_values(rows, &model::LeakageFigures::dpoly_nm);
    const auto dactive = model::axis_values(rows, &model::LeakageFigures::dactive_nm);
    for (double value : specified.dpoly_nm)
        if (std::find(dpoly.begin(), dpoly.end(), value) == dpoly.end())
            missing.push_back("dpoly " + format_number(value) + " nm");
    for (double value : specified.dactive_nm)
        if (std::find(dactive.begin(), dactive.end(), value) == dactive.end())
            missing.push_back("dactive " + format_number(value) + " nm");
    return missing;
}

std::string variability_report(const VariabilityInputs& inputs)
{
    const auto& rows = inputs.model;
    if (rows.empty()) throw Error(inputs.model_path + " holds no row");
    if (inputs.anchor.empty()) throw Error(inputs.anchor_path + " holds no row");
    const auto& identity = rows.front().identity;
    const auto dpoly = model::axis_values(rows, &model::LeakageFigures::dpoly_nm);
    const auto dactive = model::axis_values(rows, &model::LeakageFigures::dactive_nm);
    const auto temps = model::axis_values(rows, &model::LeakageFigures::temp);
    std::vector<std::string> states;
    for (const auto& row : rows)
        if (std::find(states.begin(), states.end(), row.state) == states.end()) states.push_back(row.state);
    for (const auto& row : rows)
        if (row.identity.cell != identity.cell || row.samples != rows.front().samples)
            throw Error(inputs.model_path + " mixes cells or sample counts");
    const double hot = temps.back();

    std::string text = "# Variability model of " + identity.cell + "\n\n";
    text += "Generated by `omber report variability` (make variability-report) from the model " + inputs.model_path +
            " and the anchor " + inputs.anchor_path + ", which `omber model` wrote; the plots are drawn by gnuplot "
            "from the quantile tables that `omber model` wrote beside its own plots.\n\n";
    text += "The model holds the statistics of log10 leakage of every state of the cell (" + identity.library + ", " +
            identity.kind + " netlist, " + identity.section + " at " + format_number(identity.supply) +
            " V) at each point of the CD grid and at " + list_text(temps, "C") +
            ", from local Monte Carlo on the combined library's " + identity.section +
            "_mm section. Sample 0 is the nominal device, and samples 1 to " + std::to_string(rows.front().samples) +
            " are seeded with 1000 + k at every grid point, so every grid point sees the same local draws. The "
            "offsets move lint down by dpoly and wint up by dactive on each device's own model card, so the "
            "effective length grows by dL = 2 dpoly and the effective width by dW = -2 dactive. The anchor runs "
            "the section's leakage corner at the grid centre with the same states, temperatures and seeds, and its "
            "mean_w is the value that the Liberty carries; the grid gives the change with the offsets.\n\n";
    const auto& specified = deck::specified_grid();
    text += "The grid holds dpoly " + list_text(dpoly, "nm") + " and dactive " + list_text(dactive, "nm") + " (" +
            std::to_string(dpoly.size() * dactive.size()) + " points). The specification's grid is " +
            std::to_string(specified.dpoly_nm.size()) + " by " + std::to_string(specified.dactive_nm.size()) +
            " in equal steps (" + std::to_string(specified.dpoly_nm.size() * specified.dactive_nm.size()) +
            " points). ";
    const auto added = added_grid_points(rows);
    const auto missing = missing_grid_points(rows);
    text += added.empty() ? "No offset was added to it on either axis."
                          : "Added to it, where the check between points needed a point: " + join(added, "; ") + ".";
    if (!missing.empty()) text += " Missing from the specification's points: " + join(missing, ", ") + ".";
    text += " The interpolation is checked against direct runs at points that the grid never held in " +
            inputs.unseen_report + ".\n\n";

    // Centre and corners at the highest temperature
    text += "## Grid centre and corners at " + format_number(hot) + " C\n\n";
    text += "Leakage in pW; sigma and skewness are those of log10 leakage over the Monte Carlo samples.\n\n";
    text += "| state | grid point | dL (nm) | dW (nm) | nominal | mean_w | sigma_log10 | skewness_log10 |\n"
            "|---|---|---|---|---|---|---|---|\n";
    const std::vector<std::pair<double, double>> points = {{0, 0},
                                                           {dpoly.front(), dactive.front()},
                                                           {dpoly.front(), dactive.back()},
                                                           {dpoly.back(), dactive.front()},
                                                           {dpoly.back(), dactive.back()}};
    for (const auto& state : states)
        for (const auto& [p, a] : points) {
            const auto& row = row_at(rows, state, hot, p, a, inputs.model_path);
            text += "| " + state + " | " + point_name(p, a) + " | " + format_number(row.dl_nm()) + " | " +
                    format_number(row.dw_nm()) + " | " + pw(row.nominal_watts) + " | " + pw(row.mean_watts) + " | " +
                    decades(row.sigma_log10) + " | " + decades(row.skewness_log10) + " |\n";
        }

    // Anchor beside the combined library
    text += "\n## Anchor and combined library at the grid centre\n\n";
    text += "Leakage in pW. The anchor is the leakage corner with its own mismatch terms; the combined library is "
            "the grid's centre point.\n\n";
    text += "| state | temperature (C) | nominal, combined | nominal, anchor | mean_w, combined | mean_w, anchor | "
            "sigma_log10, combined | sigma_log10, anchor | skewness_log10, combined | skewness_log10, anchor |\n"
            "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& state : states)
        for (double temp : temps) {
            const auto& grid = row_at(rows, state, temp, 0, 0, inputs.model_path);
            const auto& anchor = row_at(inputs.anchor, state, temp, 0, 0, inputs.anchor_path);
            text += "| " + state + " | " + format_number(temp) + " | " + pw(grid.nominal_watts) + " | " +
                    pw(anchor.nominal_watts) + " | " + pw(grid.mean_watts) + " | " + pw(anchor.mean_watts) + " | " +
                    decades(grid.sigma_log10) + " | " + decades(anchor.sigma_log10) + " | " +
                    decades(grid.skewness_log10) + " | " + decades(anchor.skewness_log10) + " |\n";
        }

    // Worst state and grid extremes
    text += "\n## Worst state and the grid's extremes\n\n";
    text += "The worst state is the one of highest mean_w at the grid centre, on the combined library and on the "
            "anchor.\n\n| temperature (C) | worst state, combined | mean_w (pW) | worst state, anchor | mean_w (pW) |\n"
            "|---|---|---|---|---|\n";
    for (double temp : temps) {
        const auto& grid = model::worst_state(rows, 0, 0, temp);
        const auto& anchor = model::worst_state(inputs.anchor, 0, 0, temp);
        text += "| " + format_number(temp) + " | " + grid.state + " | " + pw(grid.mean_watts) + " | " + anchor.state +
                " | " + pw(anchor.mean_watts) + " |\n";
    }
    text += "\nThe grid points of least and greatest mean_w of each state at " + format_number(hot) +
            " C, on the combined library.\n\n| state | least at dpoly, dactive (nm) | mean_w (pW) | "
            "greatest at dpoly, dactive (nm) | mean_w (pW) | greatest over least |\n|---|---|---|---|---|---|\n";
    for (const auto& state : states) {
        const auto extremes = model::grid_extremes(rows, state, hot);
        text += "| " + state + " | " + format_number(extremes.least.dpoly_nm) + ", " +
                format_number(extremes.least.dactive_nm) + " | " + pw(extremes.least.mean_watts) + " | " +
                format_number(extremes.greatest.dpoly_nm) + ", " + format_number(extremes.greatest.dactive_nm) +
                " | " + pw(extremes.greatest.mean_watts) + " | " +
                format_general(extremes.greatest.mean_watts / extremes.least.mean_watts, 4) + " |\n";
    }

    // Plots
    text += "\n## Normal quantile plots at the grid centre\n\n";
    if (inputs.plots.empty()) {
        text += inputs.plots_note + "\n";
    } else {
        if (inputs.plots.size() != states.size()) throw Error("one plot a state is needed for the report");
        text += "Sorted log10 leakage of the samples against normal quantiles (Blom positions), one line a "
                "temperature, on the combined library. A straight line is a log-normal leakage.\n\n";
        for (size_t i = 0; i < states.size(); ++i) text += "![" + states[i] + "](" + inputs.plots[i] + ")\n\n";
        text.pop_back();
    }
    return text;
}

int variability_command(const Args& args)
{
    VariabilityInputs inputs;
    inputs.model_path = args.get("model");
    inputs.anchor_path = args.get("anchor");
    inputs.unseen_report = args.get("unseen-report");
    for (const auto& path : {inputs.model_path, inputs.anchor_path})
        if (!file_exists(path)) throw Error(path + " is missing");
    inputs.model = model::read_model_table(read_tsv(inputs.model_path), inputs.model_path);
    inputs.anchor = model::read_model_table(read_tsv(inputs.anchor_path), inputs.anchor_path);

    // Draw one small plot a state beside the report, and keep them only if each is under the limit
    const std::string report = args.get("report");
    const std::string images = args.get("images");
    const std::string tables = args.get("plots");
    make_directories(images);
    std::vector<std::string> states;
    for (const auto& row : inputs.model)
        if (std::find(states.begin(), states.end(), row.state) == states.end()) states.push_back(row.state);
    std::vector<std::string> pictures;
    std::string script;
    for (const auto& state : states) {
        const std::string table = tables + "/" + model::state_file_name(state) + "_quantiles.dat";
        if (!file_exists(table)) throw Error(table + " is missing; run omber model first");
        const std::string picture = images + "/" + model::state_file_name(state) + ".png";
        std::filesystem::remove(picture);
        script += small_plot_script(table, picture, inputs.model.front().identity.cell + " " + state);
        pictures.push_back(picture);
    }
    const std::string script_path = tables + "/report_plots.gp";
    write_file_atomic(script_path, script);
    run_capture("gnuplot " + script_path + " 2>&1");
    size_t largest = 0;
    for (const auto& picture : pictures) {
        if (!file_exists(picture)) throw Error("gnuplot drew no " + picture);
        largest = std::max(largest, static_cast<size_t>(std::filesystem::file_size(picture)));
    }
    if (largest < plot_size_limit) {
        const auto base = std::filesystem::path(report).parent_path();
        for (const auto& picture : pictures)
            inputs.plots.push_back(std::filesystem::path(picture).lexically_relative(base).string());
    } else {
        for (const auto& picture : pictures) std::filesystem::remove(picture);
        inputs.plots_note = "No plot is committed, because the largest came to " + std::to_string(largest / 1024) +
                            " kB, over the 30 kB allowed; the full-size plots lie under " + tables + ".";
    }

    write_file_atomic(report, variability_report(inputs));
    std::cerr << "omber: wrote " << report << " and " << inputs.plots.size() << " plots in " << images << "\n";
    return 0;
}

}  // namespace omber::report
