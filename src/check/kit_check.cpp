// Leakage against the kit's tables at the shipped corners
#include "check/kit_check.hpp"

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>

#include "check/kit_errors.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "corners/corners.hpp"
#include "corners/kits.hpp"
#include "flow/characterise.hpp"
#include "flow/context.hpp"
#include "common/tsv.hpp"
#include "liberty/kit_cell.hpp"
#include "run/cache.hpp"
#include "run/parse.hpp"

namespace omber::check {

double kit_bound(const std::string& kind)
{
    if (kind == "plain") return 0.25;
    if (kind == "extracted") return 0.10;
    throw Error("no kit bound for netlist kind '" + kind + "'");
}

std::string kit_run_dir(const std::string& runs, const std::string& cell, const std::string& section,
                        const std::string& family)
{
    return runs + "/" + cell + "/kit/" + section + "/" + family;
}

namespace {

// Shipped Liberty texts, read once each
const std::string& shipped_text(const std::string& path)
{
    static std::map<std::string, std::string> texts;
    auto found = texts.find(path);
    if (found == texts.end()) found = texts.emplace(path, read_text_maybe_gz(path)).first;
    return found->second;
}

}  // namespace

KitResult compare_with_kit(const std::string& library, const std::string& kind, const std::string& cell,
                           const std::string& corner, const std::string& family, const std::string& run_dir)
{
    const auto context = flow::load_cell(library, kind, cell, corner);
    if (!context.shipped_corner)
        throw Error(corner + " is not a shipped corner of " + library + ", so it has no kit table");
    KitResult result;
    result.kind = kind;
    result.cell = context.cell;
    result.corner = corner;
    result.family = family;
    result.models = flow::leakage_models(context, family).description();

    const auto kit_states = kit::kit_leakage(shipped_text(context.kit_file), context.cell,
                                             context.shipped.watts_per_leakage_unit(), context.kit_file);
    if (kit_states.empty()) return result;

    const std::string temperature = format_number(context.corner_name.temperature);
    std::vector<kit::OurState> ours;
    std::set<std::string> unsolved;
    for (const auto& row : flow::read_leakage(context, run_dir, true)) {
        if (row.temperature != temperature || std::fabs(row.supply - context.corner_name.voltage) > 1e-9) continue;
        ours.push_back({row.when, row.total()});
        if (!row.solved) unsolved.insert(row.when);
        if (!std::isfinite(row.gmin_shift)) continue;
        if (std::fabs(row.gmin_shift) > flow::gmin_flag) ++result.gmin_flagged;
        if (std::fabs(row.gmin_shift) > std::fabs(result.gmin_largest)) result.gmin_largest = row.gmin_shift;
    }

    // Pair every state, then judge the solved ones only
    const std::string where = run_dir + " against " + context.kit_file;
    for (const auto& error : kit::pair_states(kit_states, ours, liberty::state_pins(context.kit), where))
        if (!unsolved.count(error.when)) result.errors.push_back(error);
    result.unsolved = unsolved.size();
    result.compared = true;
    if (!result.errors.empty()) result.summary = kit::summarise(result.errors, where);
    return result;
}

bool leakage_may_be_written(const KitResult& nearest, double bound)
{
    if (nearest.family != "leakage_corner") throw Error("the gate judges the leakage corner, not " + nearest.family);
    return nearest.compared && nearest.unsolved == 0 && !nearest.errors.empty() &&
           kit::within(nearest.summary.absolute_median, bound);
}

std::string percent(double fraction)
{
    return format_fixed(100.0 * fraction, 1) + "%";
}

namespace {

std::string signed_percent(double fraction)
{
    return (fraction > 0 ? "+" : "") + percent(fraction);
}

std::string miss_key(const std::string& library, const std::string& kind, const std::string& corner,
                     const std::string& cell)
{
    return "own:kit_leakage:" + library + "/" + kind + "/" + corner + (cell.empty() ? "" : "/" + cell);
}

// Every state of a corner on one family, pooled over the cells
std::vector<kit::StateError> pooled(const std::vector<KitResult>& results, const std::string& kind,
                                    const std::string& corner, const std::string& family)
{
    std::vector<kit::StateError> errors;
    for (const auto& result : results)
        if (result.kind == kind && result.corner == corner && result.family == family && result.compared)
            for (const auto& error : result.errors) errors.push_back(error);
    return errors;
}

std::vector<std::string> corners_of(const std::vector<KitResult>& results)
{
    std::vector<std::string> corners;
    for (const auto& result : results)
        if (std::find(corners.begin(), corners.end(), result.corner) == corners.end()) corners.push_back(result.corner);
    return corners;
}

const KitResult& find_result(const std::vector<KitResult>& results, const std::string& kind, const std::string& cell,
                             const std::string& corner, const std::string& family)
{
    for (const auto& result : results)
        if (result.kind == kind && result.cell == cell && result.corner == corner && result.family == family)
            return result;
    throw Error("no kit comparison of " + cell + " at " + corner + " on " + family + ", " + kind + " netlist");
}

}  // namespace

namespace {

// The measured figure of a miss, which its pending row quotes
std::string miss_figure(const std::vector<kit::StateError>& errors, size_t unsolved)
{
    std::string figure = errors.empty() ? "no solved state"
                                        : "median " + percent(kit::summarise(errors, "miss").absolute_median);
    if (unsolved) figure += ", " + std::to_string(unsolved) + " states without an operating point";
    return figure;
}

}  // namespace

std::vector<KitMiss> kit_misses(const std::string& library, const std::string& kind,
                                const std::vector<KitResult>& results, double bound)
{
    std::vector<KitMiss> misses;
    for (const auto& corner : corners_of(results)) {
        size_t unsolved = 0;
        for (const auto& result : results) {
            if (result.kind != kind || result.corner != corner || result.family != "leakage_corner" || !result.compared)
                continue;
            unsolved += result.unsolved;
            if (!leakage_may_be_written(result, bound))
                misses.push_back({miss_key(library, kind, corner, result.cell), miss_figure(result.errors, result.unsolved)});
        }
        const auto errors = pooled(results, kind, corner, "leakage_corner");
        if (errors.empty() && unsolved == 0) continue;
        if (unsolved > 0 || !kit::within(kit::summarise(errors, corner).absolute_median, bound))
            misses.push_back({miss_key(library, kind, corner, ""), miss_figure(errors, unsolved)});
    }
    return misses;
}

std::vector<std::string> compare_kit_misses(const std::vector<PendingRow>& pending, const std::vector<KitMiss>& misses,
                                            const std::string& library, const std::string& kind)
{
    std::vector<std::string> problems;
    for (const auto& miss : misses) {
        const auto row = std::find_if(pending.begin(), pending.end(), [&](const PendingRow& r) { return r.key == miss.key; });
        if (row == pending.end())
            problems.push_back(miss.key + " misses the kit (" + miss.figure + ") but is not listed in signoff/pending");
        else if (row->reason.find(miss.figure) == std::string::npos)
            problems.push_back(miss.key + " is listed without its measured " + miss.figure);
    }
    const std::string prefix = "own:kit_leakage:" + library + "/" + kind + "/";
    for (const auto& row : pending) {
        if (!starts_with(row.key, prefix)) continue;
        const bool missed = std::any_of(misses.begin(), misses.end(), [&](const KitMiss& m) { return m.key == row.key; });
        if (!missed) problems.push_back(row.key + " is listed in signoff/pending but passes now; remove the row");
    }
    return problems;
}

namespace {

std::string summary_cells(const KitResult& result)
{
    if (!result.compared || result.errors.empty()) return "not compared | - | - ";
    const auto& s = result.summary;
    return percent(s.absolute_median) + " | " + signed_percent(s.signed_median) + " | " + s.worst.when + " (" +
           signed_percent(s.worst.error) + ") ";
}

std::string bin_name(const kit::Bin& bin)
{
    if (std::isinf(bin.low)) return "below " + percent(bin.high);
    if (std::isinf(bin.high)) return percent(bin.low) + " and above";
    return percent(bin.low) + " to " + percent(bin.high);
}

std::string histogram_table(const std::vector<KitResult>& results, const std::string& kind,
                            const std::vector<std::string>& corners, const std::string& family)
{
    std::string out = "| corner |";
    std::string rule = "|---|";
    const auto edges = kit::histogram_edges();
    for (const auto& bin : kit::histogram({}, edges)) {
        out += " " + bin_name(bin) + " |";
        rule += "---|";
    }
    out += "\n" + rule + "\n";
    for (const auto& corner : corners) {
        std::vector<double> values;
        for (const auto& error : pooled(results, kind, corner, family)) values.push_back(error.error);
        out += "| " + corner + " |";
        for (const auto& bin : kit::histogram(values, edges)) out += " " + std::to_string(bin.count) + " |";
        out += "\n";
    }
    return out;
}

// Histograms drawn by gnuplot, one picture per corner with both families
void draw_histograms(const std::vector<KitResult>& results, const std::string& kind,
                     const std::vector<std::string>& corners, const std::string& dir, const std::string& title)
{
    make_directories(dir);
    const auto edges = kit::histogram_edges();
    std::string data, script = "set terminal pngcairo size 900,420 noenhanced\nset style data histograms\n"
                               "set style histogram clustered gap 1\nset style fill solid 0.7\n"
                               "set ylabel 'states'\nset xtics rotate by -35\nset key top right opaque\nset rmargin 10\nset bmargin 7\n";
    for (size_t c = 0; c < corners.size(); ++c) {
        const std::string file = dir + "/" + corners[c] + ".dat";
        std::string table = "# bin\tleakage_corner\tcombined\n";
        std::vector<double> leak, combined;
        for (const auto& error : pooled(results, kind, corners[c], "leakage_corner")) leak.push_back(error.error);
        for (const auto& error : pooled(results, kind, corners[c], "combined")) combined.push_back(error.error);
        const auto leak_bins = kit::histogram(leak, edges);
        const auto combined_bins = kit::histogram(combined, edges);
        for (size_t b = 0; b < leak_bins.size(); ++b)
            table += "\"" + bin_name(leak_bins[b]) + "\"\t" + std::to_string(leak_bins[b].count) + "\t" +
                     std::to_string(combined_bins[b].count) + "\n";
        write_file_atomic(file, table);
        script += "set output '" + dir + "/" + corners[c] + ".png'\nset title '" + title + " at " + corners[c] +
                  ": error against the kit'\nplot '" + file + "' using 2:xtic(1) title 'leakage corner', '' using 3 "
                  "title 'combined library'\n";
    }
    const std::string script_path = dir + "/histograms.gp";
    write_file_atomic(script_path, script);
    run_capture("gnuplot " + script_path + " 2>&1");
    for (const auto& corner : corners)
        if (!file_exists(dir + "/" + corner + ".png")) throw Error("gnuplot drew no " + dir + "/" + corner + ".png");
    std::cerr << "omber: drew " << corners.size() << " histograms in " << dir << "\n";
}

// Model warnings that the parser accepted in each run, counted
std::string accepted_warnings(const std::string& runs, const std::vector<std::string>& kinds,
                              const std::vector<std::string>& cells, const std::vector<std::string>& sections)
{
    std::string rows;
    for (const auto& kind : kinds)
        for (const auto& cell : cells)
            for (const auto& section : sections)
                for (const std::string family : {"leakage_corner", "combined"}) {
                    const std::string dir = kit_run_dir(runs + "/" + kind, cell, section, family);
                    if (run::run_has_no_points(dir)) continue;
                    const Tsv table = read_tsv(dir + "/" + run::accepted_file);
                    for (size_t r = 0; r < table.rows.size(); ++r)
                        rows += "| " + kind + " | " + cell + " | " + section + " | " + family + " | " +
                                table.at(r, "warning") + " | " + table.at(r, "count") + " |\n";
                }
    std::string out = "\n## Model warnings\n\nThe parser fails a run on any ngspice warning but one: the combined "
                      "library's ss and ff sections hold an nfet card whose Eta0 is negative, and BSIM4 warns of it "
                      "once for each instance it checks. That warning is counted here and the run stands.\n\n";
    if (rows.empty()) return out + "No run carried it.\n";
    return out + "| netlist | cell | section | family | warning | count |\n|---|---|---|---|---|---|\n" + rows;
}

// Corners at which the kit ships no leakage group for any cell compared, as hdll ss_n40C_1v44 does
std::string untabled_note(const std::string& library, const std::vector<std::string>& corners,
                          const std::vector<KitResult>& results)
{
    std::string out;
    for (const auto& corner : read_shipped_corners(library)) {
        if (std::find(corners.begin(), corners.end(), corner.name) == corners.end()) continue;
        const bool any = std::any_of(results.begin(), results.end(),
                                     [&](const KitResult& r) { return r.corner == corner.name && r.compared; });
        if (any) continue;
        const auto count = kit::count_untabled(shipped_text(corner.file), corner.file);
        out += "\nThe kit's file for " + corner.name + " (" + std::filesystem::path(corner.file).filename().string() +
               ") ships no leakage group for any of these cells. " + std::to_string(count.untabled) + " of its " +
               std::to_string(count.cells) + " cells have no leakage group and a cell_leakage_power of 0. Nothing is "
               "compared at " + corner.name + ", so it counts neither as a pass nor as a miss, and a target whose "
               "nearest shipped corner it is carries no leakage groups.\n";
    }
    return out;
}

std::string corner_cells(const std::vector<KitResult>& results, const std::string& kind, const std::string& corner,
                         double bound)
{
    const auto leak = pooled(results, kind, corner, "leakage_corner");
    const auto combined = pooled(results, kind, corner, "combined");
    size_t unsolved = 0;
    for (const auto& result : results)
        if (result.kind == kind && result.corner == corner && result.family == "leakage_corner") unsolved += result.unsolved;
    const bool passes = !leak.empty() && unsolved == 0 && kit::within(kit::summarise(leak, corner).absolute_median, bound);
    if (leak.empty()) return "not compared | - | - | " + (combined.empty() ? std::string("-") : percent(kit::summarise(combined, corner).absolute_median)) + " | ";
    return percent(kit::summarise(leak, corner).absolute_median) + " | " +
           signed_percent(kit::summarise(leak, corner).signed_median) + " | " + (passes ? "yes" : "no") + " | " +
           (combined.empty() ? std::string("-") : percent(kit::summarise(combined, corner).absolute_median)) + " | ";
}

std::string kind_sections(const std::string& library, const std::string& kind, const std::vector<std::string>& cells,
                          const std::vector<KitResult>& results, double bound, const std::string& plots)
{
    const auto corners = corners_of(results);
    std::string out = "\n## Cells at each corner, " + kind + " netlists\n\nThe gmin column counts the states whose "
           "leakage on the leakage corner moves by more than " + percent(flow::gmin_flag) + " when gmin falls from "
           "1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so "
           "its figure is biased high by about that much. States counts the solved states of the leakage corner, "
           "and unsolved gives the states of each family for which ngspice gave no operating point (leakage corner "
           "/ combined). Those states are left out of the medians, and a cell with one on the leakage corner does "
           "not pass.\n\n";
    out += "| corner | cell | states | leakage corner: median abs | signed | worst state | combined: median abs | "
           "signed | worst state | within " + percent(bound) + " | unsolved | gmin |\n"
           "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& corner : corners)
        for (const auto& cell : cells) {
            const auto& leak = find_result(results, kind, cell, corner, "leakage_corner");
            const auto& combined = find_result(results, kind, cell, corner, "combined");
            out += "| " + corner + " | " + cell + " | " + std::to_string(leak.errors.size()) + " | " +
                   summary_cells(leak) + "| " + summary_cells(combined) + "| " +
                   (!leak.compared ? "not compared" : leakage_may_be_written(leak, bound) ? "yes" : "no") + " | " +
                   std::to_string(leak.unsolved) + " / " + std::to_string(combined.unsolved) + " | " +
                   std::to_string(leak.gmin_flagged) +
                   (leak.gmin_flagged ? " (" + signed_percent(leak.gmin_largest) + ")" : "") + " |\n";
        }

    out += "\n## Target corners, " + kind + " netlists\n\nA target built on " + kind + " netlists carries a cell's "
           "leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage "
           "corner.\n\n";
    out += "| target | nearest shipped corner | cells with leakage | cells without |\n|---|---|---|---|\n";
    const auto shipped = read_shipped_corners(library);
    for (const auto& target : plan_targets(shipped, target_sections(), target_temperatures())) {
        if (target.library != library) continue;
        const std::string nearest = nearest_shipped(shipped, library, target.corner).name;
        std::vector<std::string> with, without;
        for (const auto& cell : cells) {
            const auto& result = find_result(results, kind, cell, nearest, "leakage_corner");
            (leakage_may_be_written(result, bound) ? with : without).push_back(cell);
        }
        out += "| " + target.name + " | " + nearest + " | " + (with.empty() ? "none" : join(with, ", ")) + " | " +
               (without.empty() ? "none" : join(without, ", ")) + " |\n";
    }

    out += "\n## Error histograms, " + kind + " netlists\n\nStates per bin of signed error, every cell of a corner "
           "pooled. gnuplot draws the same counts for both families into " + plots + "/" + kind + "/CORNER.png.\n\n";
    out += "### Leakage corner\n\n" + histogram_table(results, kind, corners, "leakage_corner");
    out += "\n### Combined library\n\n" + histogram_table(results, kind, corners, "combined");
    return out;
}

std::string report_text(const std::string& library, const std::vector<std::string>& kinds, const std::string& runs,
                        const std::vector<std::string>& cells, const std::vector<KitResult>& results,
                        const std::vector<KitMiss>& misses, const std::string& plots, const std::string& reasons)
{
    const auto corners = corners_of(results);
    std::string out = "# Leakage against the kit's tables, " + library + " " + join(kinds, " and ") + " netlists\n\n";
    out += "Generated by `make check-kit` (omber check kit) from the nominal leakage runs under " + runs +
           "/KIND/CELL/kit/SECTION/FAMILY. Each script loads its models once and runs every shipped corner of one "
           "section, for one cell, netlist kind and model family.\n\n";
    out += "Each state is one operating point of the nominal device with static inputs, at the corner's own "
           "temperature and supply. Its value is the power drawn from VPWR and VPB, together with the power of the "
           "source that holds a latch node of dfrtp_4. The states are the when strings of the kit's own leakage "
           "groups at that corner, and the error of a state is ours less the kit's, over the kit's.\n\n";
    if (std::find(kinds.begin(), kinds.end(), "extracted") == kinds.end()) {
        out += "The netlists are the kit's own netlist file, imported by omber netlist (" + join(kinds, ", ") + ").\n\n";
    } else {
        out += "The netlists are the kit's plain SPICE netlist, which carries no junction areas, and a Magic C-only "
               "extraction of each cell's layout (extract/magic_extract.tcl), checked against the plain netlist "
               "device for device and net for net. The extraction carries the junction areas and perimeters, and "
               "omber netlist adds each device's length of diffusion (sa and sb) measured on the layout, because "
               "the measured reasons below found that it closes most gaps of the extracted netlists.\n\n";
    }
    out += "Two model families are run. The leakage corner is the one the written Liberty takes its leakage from: "
           "sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) at tt corners and "
           "sky130A/libs.tech/ngspice/corners/leak.spice (leak) at ss and ff corners. The combined library "
           "(sky130A/libs.tech/combined/sky130.lib.spice at the corner's section) is printed beside it, and it is "
           "what timing and signoff simulate.\n\n";
    std::string bounds;
    for (const auto& kind : kinds) bounds += (bounds.empty() ? "" : " and ") + percent(kit_bound(kind)) + " on " + kind;
    out += "The bound is a median absolute error of " + bounds + " netlists, on the leakage corner, for each cell "
           "at each corner and over every state of a corner. No wider figure is used. A cell or corner that misses "
           "stands in signoff/pending with its measured median. A target corner carries a cell's leakage groups "
           "only while the cell passes at the nearest shipped corner of the same section on the same netlist kind. "
           "The target corners have no kit table, so this comparison says nothing about them directly.\n\n";

    out += "## Corners\n\nEvery state of every cell at the corner, pooled, on each netlist kind. The medians are "
           "absolute unless marked signed.\n\n| corner | states |";
    std::string rule = "|---|---|";
    for (const auto& kind : kinds) {
        out += " " + kind + ": leakage corner | signed | within " + percent(kit_bound(kind)) + " | " + kind +
               ": combined |";
        rule += "---|---|---|---|";
    }
    out += "\n" + rule + "\n";
    for (const auto& corner : corners) {
        out += "| " + corner + " | " + std::to_string(pooled(results, kinds.front(), corner, "leakage_corner").size()) +
               " | ";
        for (const auto& kind : kinds) out += corner_cells(results, kind, corner, kit_bound(kind));
        out.pop_back();
        out += "\n";
    }
    out += untabled_note(library, corners, results);

    for (const auto& kind : kinds) out += kind_sections(library, kind, cells, results, kit_bound(kind), plots);

    std::vector<std::string> sections;
    for (const auto& corner : corners) {
        const std::string section = parse_corner_name(corner).process;
        if (std::find(sections.begin(), sections.end(), section) == sections.end()) sections.push_back(section);
    }
    out += accepted_warnings(runs, kinds, cells, sections);

    out += "\n## Misses\n\n";
    if (misses.empty()) {
        out += "None. Every cell and corner lies within the bound.\n";
    } else {
        out += "Each stands in signoff/pending under its key.\n\n| key | measured |\n|---|---|\n";
        for (const auto& miss : misses) out += "| " + miss.key + " | " + miss.figure + " |\n";
    }
    if (!reasons.empty()) out += "\n" + reasons;
    return out;
}

}  // namespace

int kit_command(const Args& args)
{
    const std::string library = args.get("library");
    const std::vector<std::string> kinds = args.list("kinds");
    const std::string runs = args.get("runs");
    const LibraryInfo info = library_info(library);
    std::vector<std::string> cells;
    for (const auto& cell : args.list("cells")) cells.push_back(full_cell_name(info, cell));

    // Read the measured reasons before any work, so that a missing file stops the check
    std::string reasons;
    if (!args.get_or("reasons", "").empty()) {
        reasons = read_file(args.get("reasons"));
        if (reasons.find("## Measured reasons") == std::string::npos)
            throw Error(args.get("reasons") + " has no '## Measured reasons' section");
    }

    std::vector<KitResult> results;
    for (const auto& kind : kinds) {
        kit_bound(kind);
        for (const auto& corner : read_shipped_corners(library))
            for (const auto& cell : cells)
                for (const std::string family : {"leakage_corner", "combined"})
                    results.push_back(compare_with_kit(library, kind, cell, corner.name, family,
                                                       kit_run_dir(runs + "/" + kind, cell, corner.corner.process, family)));
    }

    // Write each kind's per-state errors, for the twin report
    if (!args.get_or("errors", "").empty())
        for (const auto& kind : kinds) {
            std::vector<KitResult> of_kind;
            for (const auto& result : results)
                if (result.kind == kind) of_kind.push_back(result);
            write_kit_errors(args.get("errors") + "/" + kind + ".tsv", library, kind, of_kind);
        }

    std::vector<KitMiss> misses;
    for (const auto& kind : kinds) {
        const auto found = kit_misses(library, kind, results, kit_bound(kind));
        misses.insert(misses.end(), found.begin(), found.end());
    }
    const std::string plots = args.get("plots");
    for (const auto& kind : kinds)
        draw_histograms(results, kind, corners_of(results), plots + "/" + kind, library + " " + kind);
    write_file_atomic(args.get("report"), report_text(library, kinds, runs, cells, results, misses, plots, reasons));
    std::cerr << "omber: wrote " << args.get("report") << "\n";

    const std::string pending_path = args.get("pending");
    const auto pending = parse_pending(read_file(pending_path), pending_path);
    std::vector<std::string> problems;
    for (const auto& kind : kinds) {
        std::vector<KitMiss> of_kind;
        for (const auto& miss : misses)
            if (starts_with(miss.key, "own:kit_leakage:" + library + "/" + kind + "/")) of_kind.push_back(miss);
        const auto found = compare_kit_misses(pending, of_kind, library, kind);
        problems.insert(problems.end(), found.begin(), found.end());
    }

    // A written library may carry a cell's leakage only while that cell passes at the nearest shipped corner
    if (!args.get_or("lib", "").empty()) {
        const std::string lib_kind = args.get("lib-kind");
        if (std::find(kinds.begin(), kinds.end(), lib_kind) == kinds.end())
            throw UsageError("--lib-kind " + lib_kind + " is not one of --kinds");
        for (const auto& lib : args.list("lib")) {
            const LibertyFacts facts = read_liberty_facts(read_file(lib), lib, false);
            const auto shipped = read_shipped_corners(library);
            const std::string nearest = nearest_shipped(shipped, library, parse_corner_name(facts.corner)).name;
            for (const auto& cell : facts.cells) {
                if (cell.leakage.empty()) continue;
                const auto found = std::find_if(results.begin(), results.end(), [&](const KitResult& r) {
                    return r.kind == lib_kind && r.cell == cell.name && r.corner == nearest &&
                           r.family == "leakage_corner";
                });
                if (found == results.end())
                    problems.push_back(lib + ": " + cell.name + " carries leakage that no kit comparison covers");
                else if (!leakage_may_be_written(*found, kit_bound(lib_kind)))
                    problems.push_back(lib + ": " + cell.name + " carries leakage although it misses at " + nearest +
                                       " on " + lib_kind + " netlists");
            }
        }
    }

    for (const auto& problem : problems) std::cout << "kit: " << problem << "\n";
    const auto compared = static_cast<size_t>(
        std::count_if(results.begin(), results.end(), [](const KitResult& r) { return r.compared; }));
    std::cout << "kit: " << compared / 2 << " cells, corners and netlist kinds compared, ";
    if (compared < results.size()) std::cout << (results.size() - compared) / 2 << " without a kit table, ";
    std::cout << misses.size() << " misses, " << (problems.empty() ? "all listed" : "FAIL") << "\n";
    return problems.empty() ? 0 : 1;
}

}  // namespace omber::check
