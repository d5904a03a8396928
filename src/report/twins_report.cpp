// Twin leakage report
#include "report/twins_report.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <set>

#include "check/kit_check.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "corners/corners.hpp"
#include "corners/kits.hpp"
#include "corners/report.hpp"
#include "flow/characterise.hpp"
#include "flow/context.hpp"
#include "liberty/kit_cell.hpp"
#include "logic/function.hpp"
#include "netlist/netlist.hpp"
#include "report/twins.hpp"
#include "twins/twins.hpp"

namespace omber::report {

namespace fs = std::filesystem;

TwinRuns twin_runs(const std::string& library, const std::string& dir)
{
    const fs::path path = fs::path(dir).lexically_normal();
    const fs::path folder = path.has_filename() ? path : path.parent_path();
    TwinRuns runs;
    runs.library = library;
    runs.kind = folder.filename().string();
    runs.dir = dir;
    if (folder.parent_path().filename().string() != library)
        throw Error(dir + " is not a folder of " + library + " runs (build/runs/" + library + "/KIND)");
    if (runs.kind != "plain" && runs.kind != "extracted")
        throw Error(dir + ": unknown netlist kind '" + runs.kind + "' (known: plain, extracted)");
    if (runs.kind == "extracted" && library_info(library).layout_dir.empty())
        throw Error(dir + ": the kit has no " + library + " layouts to extract");
    if (!fs::is_directory(dir)) throw Error("run folder " + dir + " is missing");
    return runs;
}

std::vector<std::string> shared_targets()
{
    std::set<std::string> hdll;
    for (const auto& target : plan_targets(read_shipped_corners("hdll"), target_sections(), target_temperatures()))
        hdll.insert(target.name);
    std::vector<std::string> shared;
    for (const auto& target : plan_targets(read_shipped_corners("hd"), target_sections(), target_temperatures()))
        if (hdll.count(target.name)) shared.push_back(target.name);
    return shared;
}

std::vector<std::string> condition_corners(const std::string& condition, const std::vector<std::string>& shared)
{
    static const std::regex pattern("([a-z]+)_([0-9])v([0-9]{2})");
    std::smatch match;
    if (!std::regex_match(condition, match, pattern))
        throw Error("condition '" + condition + "' is not SECTION_SUPPLY, for example tt_1v80");
    std::vector<std::string> corners;
    for (const auto& name : shared) {
        CornerName same = parse_corner_name(name);
        same.process = match[1];
        same.voltage = parse_number(match[2], condition) + parse_number(match[3], condition) / 100.0;
        if (format_corner_name(same) == name) corners.push_back(name);
    }
    if (corners.empty())
        throw Error("condition '" + condition + "' gives no target corner that hd and hdll share (" +
                    join(shared, ", ") + ")");
    return corners;
}

namespace {

// Kit netlist texts, read once each
const std::string& netlist_text(const std::string& path)
{
    static std::map<std::string, std::string> texts;
    auto found = texts.find(path);
    if (found == texts.end()) found = texts.emplace(path, read_text_maybe_gz(path)).first;
    return found->second;
}

// A cell context for reading results only. The ports come from the kit's own netlist file, not from the imported
// netlist, because the pins are all that reading needs and every kind of netlist keeps the kit's cell interface
flow::CellContext results_context(const TwinRuns& runs, const std::string& cell, const std::string& corner)
{
    flow::CellContext context;
    context.library = library_info(runs.library);
    context.kind = runs.kind;
    context.cell = full_cell_name(context.library, cell);
    context.corner = corner;
    context.corner_name = require_known_corner(runs.library, corner);
    context.netlist_path = context.library.netlist;
    context.ports = netlist::subckt_ports(netlist_text(context.library.netlist), context.cell);

    const auto shipped = read_shipped_corners(runs.library);
    const ShippedCorner& header = header_for(shipped, runs.library, context.corner_name);
    context.shipped = header.facts;
    context.kit_file = header.file;
    context.kit = liberty::read_kit_cell(header.file, context.cell, context.ports);
    if (context.kit.outputs.size() != 1) throw Error(context.cell + ": only single-output cells are read");
    context.output = context.kit.outputs.front();
    const auto function = context.kit.functions.find(context.output);
    if (function == context.kit.functions.end()) throw Error(context.cell + ": output has no function");
    context.function = function->second;
    return context;
}

// The model file that a deck's title line names after " on ", or empty
std::string deck_models(const std::string& run_dir)
{
    const std::string deck = run_dir + "/deck.sp";
    if (!file_exists(deck)) return "";
    const auto lines = split_lines(read_file(deck));
    if (lines.empty() || !starts_with(lines.front(), "*")) return "";
    const size_t on = lines.front().rfind(" on ");
    return on == std::string::npos ? "" : trim(lines.front().substr(on + 4));
}

}  // namespace

ConditionLeakage read_condition(const TwinRuns& runs, const std::string& cell, const std::string& condition,
                                const std::vector<std::string>& corners)
{
    const auto context = results_context(runs, cell, corners.front());
    ConditionLeakage leakage;
    leakage.run_dir = runs.dir + "/" + context.cell + "/" + condition + "/leakage_corner";
    leakage.models = deck_models(leakage.run_dir);
    leakage.pins = liberty::state_pins(context.kit);

    const double supply = context.corner_name.voltage;
    for (const auto& row : flow::read_leakage(context, leakage.run_dir)) {
        const std::string where = leakage.run_dir + ": state " + row.when + " at " + row.temperature + " C";
        if (std::fabs(row.supply - supply) > 1e-9)
            throw Error(where + " runs at " + format_number(row.supply) + " V, not the condition's " +
                        format_number(supply) + " V");
        CornerName name = context.corner_name;
        name.temperature = parse_number(row.temperature, where);
        const std::string corner = format_corner_name(name);
        if (std::find(corners.begin(), corners.end(), corner) == corners.end())
            throw Error(where + " gives " + corner + ", which is not a target corner that hd and hdll share");
        leakage.states[corner].push_back({row.when, row.total()});
        if (std::isfinite(row.gmin_shift) && std::fabs(row.gmin_shift) > flow::gmin_flag)
            leakage.gmin_flagged[corner][row.when] = row.gmin_shift;
    }
    return leakage;
}

std::vector<check::KitErrorRow> library_errors(const TwinRuns& runs, const std::string& path,
                                               const std::vector<std::string>& cells)
{
    std::set<std::string> shipped;
    for (const auto& corner : read_shipped_corners(runs.library)) shipped.insert(corner.name);
    std::set<std::string> seen;
    std::vector<check::KitErrorRow> rows;
    for (const auto& row : check::read_kit_errors(path)) {
        if (row.library != runs.library)
            throw Error(path + " holds " + row.library + " errors, where " + runs.library + " errors are expected");
        if (row.kind != runs.kind)
            throw Error(path + " holds errors of " + row.kind + " netlists, but the " + runs.library + " runs in " +
                        runs.dir + " are " + runs.kind);
        if (!shipped.count(row.corner))
            throw Error(path + ": " + row.corner + " is not a shipped " + runs.library + " corner");
        if (std::find(cells.begin(), cells.end(), row.cell) == cells.end()) continue;
        seen.insert(row.cell);
        if (row.family == "leakage_corner") rows.push_back(row);
    }
    for (const auto& cell : cells)
        if (!seen.count(cell)) throw Error(path + " has no row of " + cell);
    return rows;
}

namespace {

std::string nw(double watts)
{
    return format_general(watts * 1e9, 4);
}

std::string signed_percent(double fraction)
{
    return (fraction > 0 ? "+" : "") + check::percent(fraction);
}

std::string kind_text(const TwinRuns& runs)
{
    if (runs.kind == "extracted")
        return "extracted netlists (C-only Magic extraction of the kit's layouts, with each device's sa and sb "
               "measured on the layout)";
    if (library_info(runs.library).netlist_format == "cdl") return "plain netlists (the kit's CDL netlist as it is)";
    return "plain netlists (the kit's SPICE netlist as it is)";
}

std::string bin_name(const kit::Bin& bin)
{
    if (std::isinf(bin.low)) return "below " + check::percent(bin.high);
    if (std::isinf(bin.high)) return check::percent(bin.low) + " and above";
    return check::percent(bin.low) + " to " + check::percent(bin.high);
}

// Counts of one library's pooled errors at one corner
std::vector<kit::Bin> corner_bins(const std::vector<check::KitErrorRow>& rows, const std::string& corner)
{
    std::vector<double> values;
    for (const auto& row : rows)
        if (row.corner == corner) values.push_back(row.error);
    return kit::histogram(values, kit::histogram_edges());
}

struct LibraryErrors {
    TwinRuns runs;
    std::vector<std::string> corners;  // shipped
    std::vector<check::KitErrorRow> rows;
};

std::string histogram_table(const LibraryErrors& errors)
{
    std::string out = "| corner | states |";
    std::string rule = "|---|---|";
    for (const auto& bin : kit::histogram({}, kit::histogram_edges())) {
        out += " " + bin_name(bin) + " |";
        rule += "---|";
    }
    out += "\n" + rule + "\n";
    for (const auto& corner : errors.corners) {
        const auto bins = corner_bins(errors.rows, corner);
        size_t total = 0;
        for (const auto& bin : bins) total += bin.count;
        out += "| " + corner + " | " + std::to_string(total) + " |";
        for (const auto& bin : bins) out += " " + std::to_string(bin.count) + " |";
        out += "\n";
    }
    return out;
}

// One picture per shipped corner, with a series for each library that ships it
void draw_histograms(const std::vector<LibraryErrors>& libraries, const std::string& dir)
{
    make_directories(dir);
    std::vector<std::string> corners;
    for (const auto& library : libraries)
        for (const auto& corner : library.corners)
            if (std::find(corners.begin(), corners.end(), corner) == corners.end()) corners.push_back(corner);

    std::string script = "set terminal pngcairo size 900,460 noenhanced\nset style data histograms\n"
                         "set style histogram clustered gap 1\nset style fill solid 0.7\nset ylabel 'states'\n"
                         "set xtics rotate by -35\nset key above\nset bmargin 7\nset rmargin 9\n";
    for (const auto& corner : corners) {
        std::vector<const LibraryErrors*> shipping;
        for (const auto& library : libraries)
            if (std::find(library.corners.begin(), library.corners.end(), corner) != library.corners.end())
                shipping.push_back(&library);

        // Write the counts, one column per library
        std::string table = "# bin";
        std::vector<std::vector<kit::Bin>> bins;
        for (const auto* library : shipping) {
            table += "\t" + library->runs.library;
            bins.push_back(corner_bins(library->rows, corner));
        }
        table += "\n";
        for (size_t b = 0; b < bins.front().size(); ++b) {
            table += "\"" + bin_name(bins.front()[b]) + "\"";
            for (const auto& counts : bins) table += "\t" + std::to_string(counts[b].count);
            table += "\n";
        }
        const std::string data = dir + "/" + corner + ".dat";
        write_file_atomic(data, table);

        // Plot every column
        std::vector<std::string> series;
        for (size_t l = 0; l < shipping.size(); ++l)
            series.push_back((l == 0 ? "'" + data + "'" : std::string("''")) + " using " + std::to_string(l + 2) +
                             (l == 0 ? ":xtic(1)" : "") + " title '" + shipping[l]->runs.library + " " +
                             shipping[l]->runs.kind + "'");
        script += "set output '" + dir + "/" + corner + ".png'\nset title 'twins at " + corner +
                  ": leakage-corner error against the kit'\nplot " + join(series, ", ") + "\n";
    }
    const std::string script_path = dir + "/histograms.gp";
    write_file_atomic(script_path, script);
    for (const auto& corner : corners) fs::remove(dir + "/" + corner + ".png");
    run_capture("gnuplot " + script_path + " 2>&1");
    for (const auto& corner : corners)
        if (!file_exists(dir + "/" + corner + ".png")) throw Error("gnuplot drew no " + dir + "/" + corner + ".png");
    std::cerr << "omber: drew " << corners.size() << " histograms in " << dir << "\n";
}

struct CellTable {
    std::string cell;  // short name
    std::vector<std::string> corners;
    std::map<std::string, std::vector<TwinRatio>> ratios;  // corner -> hd order
    std::map<std::string, std::map<std::string, double>> hd_flagged, hdll_flagged;  // corner -> when -> move
    std::vector<std::string> pins;
};

// Flagged gmin moves of one state at a corner, in either library
std::vector<std::string> gmin_moves(const CellTable& table, const std::string& corner, const logic::Assignment& vector)
{
    std::vector<std::string> moves;
    for (const auto& [library, flagged] :
         {std::make_pair("hd", &table.hd_flagged), std::make_pair("hdll", &table.hdll_flagged)}) {
        const auto found = flagged->find(corner);
        if (found == flagged->end()) continue;
        for (const auto& [when, move] : found->second)
            if (logic::parse_when(when, table.pins) == vector)
                moves.push_back(std::string(library) + " " + signed_percent(move));
    }
    return moves;
}

// The state rows of a cell, state by state and corner by corner
std::string cell_table(const CellTable& table)
{
    std::string out = "## " + table.cell + "\n\n| state | corner | hd (nW) | hdll (nW) | hd/hdll | gmin moves over " +
                      check::percent(flow::gmin_flag) + " |\n|---|---|---|---|---|---|\n";
    for (const auto& state : table.ratios.at(table.corners.front())) {
        if (state.when.find('|') != std::string::npos)
            throw Error(table.cell + ": state " + state.when + " would break the table");
        const auto vector = logic::parse_when(state.when, table.pins);
        for (const auto& corner : table.corners) {
            const auto& ratios = table.ratios.at(corner);
            const auto found = std::find_if(ratios.begin(), ratios.end(), [&](const TwinRatio& ratio) {
                return logic::parse_when(ratio.when, table.pins) == vector;
            });
            if (found == ratios.end()) throw Error(table.cell + ": no state " + state.when + " at " + corner);
            const auto moves = gmin_moves(table, corner, vector);
            out += "| " + state.when + " | " + corner + " | " + nw(found->hd) + " | " + nw(found->hdll) + " | " +
                   format_general(found->ratio, 4) + " | " + (moves.empty() ? "-" : join(moves, ", ")) + " |\n";
        }
    }
    return out + "\n";
}

std::string summary_table(const std::vector<CellTable>& tables)
{
    std::string out = "## Summary\n\nThe median, least and greatest hd/hdll ratio over the states of each cell and "
                      "corner.\n\n| cell | corner | states | median | least | greatest |\n|---|---|---|---|---|---|\n";
    for (const auto& table : tables)
        for (const auto& corner : table.corners) {
            const auto summary = summarise_ratios(table.ratios.at(corner), table.cell + " at " + corner);
            out += "| " + table.cell + " | " + corner + " | " + std::to_string(table.ratios.at(corner).size()) + " | " +
                   format_general(summary.median, 4) + " | " + format_general(summary.least.ratio, 4) + " (" +
                   summary.least.when + ") | " + format_general(summary.greatest.ratio, 4) + " (" +
                   summary.greatest.when + ") |\n";
        }
    return out + "\n";
}

}  // namespace

int twins_command(const Args& args)
{
    const TwinRuns hd = twin_runs("hd", args.get("hd-runs"));
    const TwinRuns hdll = twin_runs("hdll", args.get("hdll-runs"));
    const auto shared = shared_targets();
    const auto conditions = args.list("conditions");
    if (conditions.empty()) throw Error("no conditions given");

    std::vector<std::string> cells;
    for (const auto& cell : args.list("cells")) {
        const auto& twins = twin_cells();
        if (std::find(twins.begin(), twins.end(), cell) == twins.end())
            throw Error("'" + cell + "' is not one of the twins (" + join(twins, ", ") + ")");
        if (std::find(cells.begin(), cells.end(), cell) != cells.end()) throw Error("cell " + cell + " is given twice");
        cells.push_back(cell);
    }

    // Pair every state of every cell at each corner of the conditions
    std::vector<CellTable> tables;
    std::map<std::string, std::map<std::string, std::set<std::string>>> models;  // library -> condition -> files
    std::vector<std::string> covered;
    for (const auto& cell : cells) {
        CellTable table;
        table.cell = cell;
        for (const auto& condition : conditions) {
            const auto corners = condition_corners(condition, shared);
            const auto hd_leakage = read_condition(hd, cell, condition, corners);
            const auto hdll_leakage = read_condition(hdll, cell, condition, corners);
            std::cerr << "omber: read " << cell << " at " << condition << " from " << hd_leakage.run_dir << " and "
                      << hdll_leakage.run_dir << "\n";
            if (std::set<std::string>(hd_leakage.pins.begin(), hd_leakage.pins.end()) !=
                std::set<std::string>(hdll_leakage.pins.begin(), hdll_leakage.pins.end()))
                throw Error(cell + ": the hd pins " + join(hd_leakage.pins, ", ") + " are not the hdll pins " +
                            join(hdll_leakage.pins, ", "));
            table.pins = hd_leakage.pins;
            models["hd"][condition].insert(hd_leakage.models);
            models["hdll"][condition].insert(hdll_leakage.models);
            for (const auto& corner : corners) {
                const auto hd_states = hd_leakage.states.find(corner);
                const auto hdll_states = hdll_leakage.states.find(corner);
                if (hd_states == hd_leakage.states.end() && hdll_states == hdll_leakage.states.end())
                    throw Error(cell + ": neither run of " + condition + " holds " + corner);
                table.ratios[corner] = pair_twins(
                    hd_states == hd_leakage.states.end() ? std::vector<kit::OurState>{} : hd_states->second,
                    hdll_states == hdll_leakage.states.end() ? std::vector<kit::OurState>{} : hdll_states->second,
                    table.pins, cell, corner);
                if (hd_leakage.gmin_flagged.count(corner))
                    table.hd_flagged[corner] = hd_leakage.gmin_flagged.at(corner);
                if (hdll_leakage.gmin_flagged.count(corner))
                    table.hdll_flagged[corner] = hdll_leakage.gmin_flagged.at(corner);
                if (std::find(table.corners.begin(), table.corners.end(), corner) != table.corners.end())
                    throw Error(corner + " comes from two conditions");
                table.corners.push_back(corner);
                if (std::find(covered.begin(), covered.end(), corner) == covered.end()) covered.push_back(corner);
            }
        }
        tables.push_back(table);
    }

    // Read each library's kit errors at its shipped corners of the compared sections
    const auto kit_sections = args.list("kit-sections");
    std::vector<LibraryErrors> errors;
    std::vector<std::string> elsewhere;
    for (const auto* runs : {&hd, &hdll}) {
        LibraryErrors library;
        library.runs = *runs;
        for (const auto& corner : read_shipped_corners(runs->library)) {
            if (std::find(kit_sections.begin(), kit_sections.end(), corner.corner.process) != kit_sections.end())
                library.corners.push_back(corner.name);
            else
                elsewhere.push_back(runs->library + " " + corner.name);
        }
        if (library.corners.empty())
            throw Error("--kit-sections " + join(kit_sections, ",") + " holds no shipped " + runs->library + " corner");
        std::vector<std::string> full;
        for (const auto& cell : cells) full.push_back(full_cell_name(library_info(runs->library), cell));
        library.rows = library_errors(*runs, args.get(runs->library + "-errors"), full);
        errors.push_back(library);
    }
    const std::string plots = args.get("plots");
    draw_histograms(errors, plots);

    // Write the report
    std::string out = "# Leakage of the hd and hdll twins\n\n";
    out += "Generated by `omber report twins` (make twins-report) from the leakage runs in " + hd.dir + " and " +
           hdll.dir + ", and from the kit errors in " + args.get("hd-errors") + " and " + args.get("hdll-errors") +
           ".\n\n";
    out += "Each figure is the nominal leakage of one input state on the kit's leakage model corner of the section, "
           "summed over VPWR and VPB, with the held latch node's part for dfrtp_4, as the cell reports give it. The "
           "ratio is the hd figure over the hdll figure of the same input vector at the same corner, so a ratio "
           "above 1 means that the hd cell leaks more in that state. The when strings are hd's.\n\n";
    out += "The hd runs use " + kind_text(hd) + ", and the hdll runs use " + kind_text(hdll) + ".";
    if (hd.kind != hdll.kind)
        out += " The ratio therefore holds the difference between the two kinds of netlist, the junction areas and "
               "the lengths of diffusion that only the extraction carries among them, as well as the one between the "
               "libraries' devices. hdll's layouts come as GDS only, and its CDL's own sa and sb are dropped on import.";
    out += " In the kit's netlists every pfet of the six twins is drawn at L = 0.18 um in hdll and at L = 0.15 um "
           "in hd, and every nfet at L = 0.15 um in both, so the hdll pull-ups are the longer ones.\n\n";
    std::vector<std::string> missing;
    for (const auto& corner : shared)
        if (std::find(covered.begin(), covered.end(), corner) == covered.end()) missing.push_back(corner);
    out += "The corners are the target corners that both libraries have: " + join(covered, ", ") + ".";
    if (!missing.empty()) out += " These are not in this report: " + join(missing, ", ") + ".";
    out += "\n\n";
    bool hot = false;
    for (const auto& corner : covered) hot = hot || parse_corner_name(corner).temperature > model_temperature_limit;
    if (hot) out += extrapolation_note() + "\n\n";

    out += "## Runs\n\n| library | netlists | runs | condition | model file |\n|---|---|---|---|---|\n";
    for (const auto* runs : {&hd, &hdll})
        for (const auto& condition : conditions) {
            std::vector<std::string> files;
            for (const auto& file : models[runs->library][condition])
                if (!file.empty()) files.push_back(file);
            if (models[runs->library][condition].count("")) files.push_back("not stated by every run");
            out += "| " + runs->library + " | " + runs->kind + " | " + runs->dir + " | " + condition + " | " +
                   join(files, "; ") + " |\n";
        }
    out += "\n" + summary_table(tables);
    for (const auto& table : tables) out += cell_table(table);

    out += "## Error against the kit\n\nStates per bin of signed error against the kit's own table at each shipped "
           "corner of section " + join(kit_sections, ", ") + " of the library, on the leakage corner, pooled over the "
           "cells of this report. The error is ours less the kit's, over the kit's. A corner with no state had "
           "nothing compared, because the kit ships no leakage group for the cells there or no state was solved. "
           "gnuplot draws the same counts into " + plots + "/CORNER.png.";
    if (!elsewhere.empty())
        out += " The kit comparison of the other shipped corners (" + join(elsewhere, ", ") + ") is not part of "
               "this report's runs; " + args.get("kit-elsewhere") + ".";
    out += "\n\n";
    for (const auto& library : errors)
        out += "### " + library.runs.library + ", " + library.runs.kind + " netlists\n\n" + histogram_table(library) +
               "\n";
    out.pop_back();

    write_file_atomic(args.get("report"), out);
    std::cerr << "omber: wrote " << args.get("report") << "\n";
    return 0;
}

}  // namespace omber::report
