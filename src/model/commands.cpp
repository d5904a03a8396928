// The model and leakage commands
#include "model/commands.hpp"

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

namespace omber::model {

namespace {

std::vector<Statistics> read_and_summarise(const std::vector<std::string>& dirs, double supply)
{
    std::vector<ResultRow> rows;
    for (const auto& dir : dirs) {
        const auto run = read_run(dir);
        rows.insert(rows.end(), run.begin(), run.end());
        std::cerr << "omber: read " << run.size() << " result lines from " << dir << "\n";
    }
    return summarise(rows, supply, join(dirs, ","));
}

void write_table(const std::string& path, const std::vector<ModelRow>& rows, const std::string& comment)
{
    make_directories(std::filesystem::path(path).parent_path().string());
    write_file_atomic(path, format_tsv(model_table(rows), comment));
    std::cerr << "omber: wrote " << path << " (" << rows.size() << " rows)\n";
}

}  // namespace

std::string state_file_name(const std::string& state)
{
    std::string name;
    for (char c : state) {
        if (c == '&')
            name += "_and_";
        else if (c == '!')
            name += "not_";
        else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_')
            name += c;
        else
            throw Error("state '" + state + "' holds '" + std::string(1, c) + "', which no plot name can carry");
    }
    return name;
}

void draw_plots(const std::vector<Statistics>& statistics, const std::string& dir, const std::string& prefix,
                const std::string& title)
{
    make_directories(dir);

    // Take the grid centre of each state
    std::map<std::string, std::vector<const Statistics*>> centre;
    for (const auto& figures : statistics)
        if (figures.dpoly_nm == 0 && figures.dactive_nm == 0) centre[figures.state].push_back(&figures);
    if (centre.empty()) throw Error("no grid point at dpoly 0 nm, dactive 0 nm to plot");

    std::string script = "set terminal pngcairo size 800,500 noenhanced\nset key top left\nset grid\n";
    std::vector<std::string> pictures;
    for (const auto& [state, temps] : centre) {
        const std::string base = dir + "/" + prefix + state_file_name(state);

        // Write the quantile pairs, one block per temperature
        std::string quantiles = "# normal_quantile\tlog10_watts\n";
        double low = INFINITY, high = -INFINITY;
        for (const Statistics* figures : temps) {
            quantiles += "# " + format_number(figures->temp) + " C\n";
            for (size_t i = 0; i < figures->sorted_log10.size(); ++i)
                quantiles += format_number(figures->normal_quantiles[i]) + "\t" + format_number(figures->sorted_log10[i]) + "\n";
            quantiles += "\n\n";
            low = std::min(low, figures->sorted_log10.front());
            high = std::max(high, figures->sorted_log10.back());
        }
        write_file_atomic(base + "_quantiles.dat", quantiles);

        // Count the histogram over twelve equal bins shared by every temperature
        const size_t bins = 12;
        const double width = high > low ? (high - low) / bins : 1.0;
        std::string histogram = "# bin_centre_log10_watts";
        for (const Statistics* figures : temps) histogram += "\t" + format_number(figures->temp) + "C";
        histogram += "\n";
        std::vector<std::vector<size_t>> counts(bins, std::vector<size_t>(temps.size(), 0));
        for (size_t t = 0; t < temps.size(); ++t)
            for (double value : temps[t]->sorted_log10)
                ++counts[std::min(bins - 1, static_cast<size_t>((value - low) / width))][t];
        for (size_t b = 0; b < bins; ++b) {
            histogram += format_number(low + (static_cast<double>(b) + 0.5) * width);
            for (size_t count : counts[b]) histogram += "\t" + std::to_string(count);
            histogram += "\n";
        }
        write_file_atomic(base + "_histogram.dat", histogram);

        // Plot both
        script += "set output '" + base + "_quantiles.png'\nset title '" + title + " " + state +
                  " at the grid centre: normal quantile plot'\nset xlabel 'normal quantile'\n"
                  "set ylabel 'log10 leakage (W)'\nset style data linespoints\nplot";
        for (size_t t = 0; t < temps.size(); ++t)
            script += std::string(t ? "," : "") + " '" + base + "_quantiles.dat' index " + std::to_string(t) +
                      " using 1:2 title '" + format_number(temps[t]->temp) + " C'";
        script += "\nset output '" + base + "_histogram.png'\nset title '" + title + " " + state +
                  " at the grid centre: histogram'\nset xlabel 'log10 leakage (W)'\nset ylabel 'samples'\nplot";
        for (size_t t = 0; t < temps.size(); ++t)
            script += std::string(t ? "," : "") + " '" + base + "_histogram.dat' using 1:" + std::to_string(t + 2) +
                      " with histeps title '" + format_number(temps[t]->temp) + " C'";
        script += "\n";
        pictures.push_back(base + "_quantiles.png");
        pictures.push_back(base + "_histogram.png");
    }

    // Run gnuplot and check every picture
    for (const auto& picture : pictures) std::filesystem::remove(picture);
    const std::string script_path = dir + "/" + prefix + "plots.gp";
    write_file_atomic(script_path, script);
    run_capture("gnuplot " + script_path + " 2>&1");
    for (const auto& picture : pictures)
        if (!file_exists(picture)) throw Error("gnuplot drew no " + picture);
    std::cerr << "omber: drew " << pictures.size() << " plots in " << dir << "\n";
}

std::string figures_text(const Answer& answer)
{
    return "nominal_w " + format_general(answer.nominal_watts, 7) + " W, mean_w " +
           format_general(answer.mean_watts, 7) + " W, mean_log10 " + format_general(answer.mean_log10, 7) +
           ", sigma_log10 " + format_general(answer.sigma_log10, 7) + ", skewness_log10 " +
           format_general(answer.skewness_log10, 7) + "\n";
}

std::string answer_text(const Query& query, const AnchoredAnswer& answer, const std::string& model_file,
                        const std::string& anchor_file)
{
    std::string text = "model: " + model_file + " (combined library, CD grid)\n";
    text += "anchor: " + anchor_file + " (leakage corner, grid centre)\n";
    text += "cell: " + query.cell + " (" + query.library + ", " + answer.raw.kind + " netlist), " + query.section +
            " at " + format_number(query.supply) + " V, state " + query.state + "\n";
    text += "query: " + format_number(query.temp) + " C, dL " + format_general(query.dl_nm, 6) + " nm, dW " +
            format_general(query.dw_nm, 6) + " nm, between the model's " + format_number(answer.raw.temp_low) +
            " C and " + format_number(answer.raw.temp_high) + " C\n";
    text += "anchored: " + figures_text(answer.anchored);
    text += "raw: " + figures_text(answer.raw);
    text += "raw at centre: " + figures_text(answer.raw_centre);
    text += "anchor at centre: " + figures_text(answer.anchor_centre);
    return text;
}

int model_command(const Args& args)
{
    Identity identity = parse_condition(args.get("corner"));
    identity.library = args.get("library");
    identity.kind = args.get("kind");
    identity.cell = full_cell(identity.library, args.get("cell"));
    if (args.given("anchor") != args.given("anchor-out"))
        throw UsageError("--anchor and --anchor-out go together");
    if (args.given("runs") != args.given("out")) throw UsageError("--runs and --out go together");
    if (!args.given("runs") && !args.given("anchor"))
        throw UsageError("give --runs and --out, --anchor and --anchor-out, or both");

    // Summarise the variability runs
    if (args.given("runs")) {
        const auto runs = args.list("runs");
        const auto statistics = read_and_summarise(runs, identity.supply);
        const std::string made = "Written by omber model from " + join(runs, ",") + " for " + identity.cell + " (" +
                                 identity.library + ", " + identity.kind + " netlist) at " + args.get("corner") +
                                 ". Leakage of a row is -(i_vpwr + i_vpb) x supply; statistics over samples 1 to N.";
        write_table(args.get("out"), model_rows(identity, statistics), made);
        draw_plots(statistics, args.get("plots"), "", identity.cell);
    }

    // Summarise the anchor at the grid centre
    if (args.given("anchor")) {
        const auto anchor = read_and_summarise(args.list("anchor"), identity.supply);
        write_table(args.get("anchor-out"), model_rows(identity, anchor),
                    "Written by omber model from the leakage-corner anchor " + args.get("anchor") + " for " +
                        identity.cell + " at " + args.get("corner") + ".");
        draw_plots(anchor, args.get("plots"), "anchor_", identity.cell + " (anchor)");
    }
    return 0;
}

int leakage_command(const Args& args)
{
    const Identity condition = parse_condition(args.get("corner"));
    Query query;
    query.library = args.get("library");
    query.kind = args.get_or("kind", "");
    query.cell = full_cell(query.library, args.get("cell"));
    query.section = condition.section;
    query.supply = condition.supply;
    query.state = args.get("state");
    query.temp = parse_number(args.get("temp"), "--temp");
    query.dl_nm = parse_number(args.get("dl"), "--dl") * 1e9;
    query.dw_nm = parse_number(args.get("dw"), "--dw") * 1e9;

    // Read the model and the anchor
    const std::string path = args.get("model");
    if (!file_exists(path)) throw Error(path + " is missing");
    const auto rows = read_model_table(read_tsv(path), path);
    const std::string anchor_path = args.get("anchor");
    if (!file_exists(anchor_path)) throw Error("anchor " + anchor_path + " is missing");
    const auto anchor = read_model_table(read_tsv(anchor_path), anchor_path);

    std::cout << answer_text(query, interpolate_anchored(rows, anchor, query, anchor_path), path, anchor_path);
    return 0;
}

}  // namespace omber::model
