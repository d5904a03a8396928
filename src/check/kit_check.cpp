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

bool pooled_leakage_passes(const std::vector<KitResult>& results, const std::string& kind, const std::string& corner,
                           double bound)
{
    size_t unsolved = 0;
    std::vector<kit::StateError> errors;
    for (const auto& result : results) {
        if (result.kind != kind || result.corner != corner || result.family != "leakage_corner") continue;
        unsolved += result.unsolved;
        if (result.compared) errors.insert(errors.end(), result.errors.begin(), result.errors.end());
    }
    if (unsolved > 0 || errors.empty()) return false;
    return kit::within(kit::summarise(errors, corner).absolute_median, bound);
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
                                            const std::string& library, const std::string& kind,
                                            const std::vector<std::string>& compared_corners,
                                            const std::vector<std::string>& shipped_corners)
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
        const std::string corner = split(row.key.substr(prefix.size()), '/').front();
        if (std::find(shipped_corners.begin(), shipped_corners.end(), corner) == shipped_corners.end()) {
            problems.push_back(row.key + " names " + corner + ", which is no shipped " + library +
                               " corner, so no run judges it");
            continue;
        }
        if (std::find(compared_corners.begin(), compared_corners.end(), corner) == compared_corners.end()) continue;
        const bool missed = std::any_of(misses.begin(), misses.end(), [&](const KitMiss& m) { return m.key == row.key; });
        if (!missed) problems.push_back(row.key + " is listed in signoff/pending but passes now; remove the row");
    }
    return problems;
}

namespace {

bool runs_family(const std::vector<std::string>& families, const std::string& family)
{
    return std::find(families.begin(), families.end(), family) != families.end();
}

std::string sections_text(const std::vector<std::string>& sections)
{
    if (sections.size() == 1) return "section " + sections.front();
    return "sections " + join({sections.begin(), sections.end() - 1}, ", ") + " and " + sections.back();
}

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

std::string family_title(const std::string& family)
{
    return family == "leakage_corner" ? "leakage corner" : "combined library";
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

// Histograms drawn by gnuplot, one picture per corner with every family run
void draw_histograms(const std::vector<KitResult>& results, const std::string& kind,
                     const std::vector<std::string>& corners, const std::vector<std::string>& families,
                     const std::string& dir, const std::string& title)
{
    make_directories(dir);
    const auto edges = kit::histogram_edges();
    std::string script = "set terminal pngcairo size 900,420 noenhanced\nset style data histograms\n"
                         "set style histogram clustered gap 1\nset style fill solid 0.7\n"
                         "set ylabel 'states'\nset xtics rotate by -35\nset key top right opaque\nset rmargin 10\n"
                         "set bmargin 7\n";
    for (const auto& corner : corners) {
        const std::string file = dir + "/" + corner + ".dat";
        std::vector<std::vector<kit::Bin>> bins;
        std::string table = "# bin";
        for (const auto& family : families) {
            std::vector<double> values;
            for (const auto& error : pooled(results, kind, corner, family)) values.push_back(error.error);
            bins.push_back(kit::histogram(values, edges));
            table += "\t" + family;
        }
        table += "\n";
        for (size_t b = 0; b < bins.front().size(); ++b) {
            table += "\"" + bin_name(bins.front()[b]) + "\"";
            for (const auto& family_bins : bins) table += "\t" + std::to_string(family_bins[b].count);
            table += "\n";
        }
        write_file_atomic(file, table);
        script += "set output '" + dir + "/" + corner + ".png'\nset title '" + title + " at " + corner +
                  ": error against the kit'\nplot '" + file + "' using 2:xtic(1) title '" + family_title(families[0]) +
                  "'";
        for (size_t f = 1; f < families.size(); ++f)
            script += ", '' using " + std::to_string(f + 2) + " title '" + family_title(families[f]) + "'";
        script += "\n";
    }
    for (const auto& corner : corners) std::filesystem::remove(dir + "/" + corner + ".png");
    const std::string script_path = dir + "/histograms.gp";
    write_file_atomic(script_path, script);
    run_capture("gnuplot " + script_path + " 2>&1");
    for (const auto& corner : corners)
        if (!file_exists(dir + "/" + corner + ".png")) throw Error("gnuplot drew no " + dir + "/" + corner + ".png");
    std::cerr << "omber: drew " << corners.size() << " histograms in " << dir << "\n";
}

// Model warnings that the parser accepted in each run, counted
std::string accepted_warnings(const std::string& runs, const std::vector<std::string>& kinds,
                              const std::vector<std::string>& cells, const std::vector<std::string>& sections,
                              const std::vector<std::string>& families)
{
    std::string rows;
    for (const auto& kind : kinds)
        for (const auto& cell : cells)
            for (const auto& section : sections)
                for (const auto& family : families) {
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
    if (rows.empty()) return out + "No run of this report carried it.\n";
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
                         double bound, bool combined_run)
{
    const auto leak = pooled(results, kind, corner, "leakage_corner");
    const auto combined = pooled(results, kind, corner, "combined");
    const std::string combined_cell =
        !combined_run ? "" : (combined.empty() ? std::string("-") : percent(kit::summarise(combined, corner).absolute_median)) + " | ";
    size_t unsolved = 0;
    for (const auto& result : results)
        if (result.kind == kind && result.corner == corner && result.family == "leakage_corner") unsolved += result.unsolved;
    if (leak.empty()) return "not compared | - | - | " + combined_cell;
    const bool passes = unsolved == 0 && kit::within(kit::summarise(leak, corner).absolute_median, bound);
    return percent(kit::summarise(leak, corner).absolute_median) + " | " +
           signed_percent(kit::summarise(leak, corner).signed_median) + " | " + (passes ? "yes" : "no") + " | " +
           combined_cell;
}

std::string kind_sections(const std::string& library, const std::string& kind, const std::vector<std::string>& cells,
                          const std::vector<KitResult>& results, double bound, const std::string& plots,
                          const std::vector<std::string>& families)
{
    const auto corners = corners_of(results);
    const bool combined_run = runs_family(families, "combined");
    std::string out = "\n## Cells at each corner, " + kind + " netlists\n\nThe gmin column counts the states whose "
           "leakage on the leakage corner moves by more than " + percent(flow::gmin_flag) + " when gmin falls from "
           "1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so "
           "its figure is biased high by about that much. States counts the solved states of the leakage corner, "
           "and unsolved gives the states for which ngspice gave no operating point" +
           std::string(combined_run ? " (leakage corner / combined)" : "") + ". Those states are left out of the "
           "medians, and a cell with one on the leakage corner does not pass.\n\n";
    out += "| corner | cell | states | leakage corner: median abs | signed | worst state |" +
           std::string(combined_run ? " combined: median abs | signed | worst state |" : "") + " within " +
           percent(bound) + " | unsolved | gmin |\n|---|---|---|---|---|---|" + (combined_run ? "---|---|---|" : "") +
           "---|---|---|\n";
    for (const auto& corner : corners)
        for (const auto& cell : cells) {
            const auto& leak = find_result(results, kind, cell, corner, "leakage_corner");
            std::string combined_cells, unsolved = std::to_string(leak.unsolved);
            if (combined_run) {
                const auto& combined = find_result(results, kind, cell, corner, "combined");
                combined_cells = "| " + summary_cells(combined);
                unsolved += " / " + std::to_string(combined.unsolved);
            }
            out += "| " + corner + " | " + cell + " | " + std::to_string(leak.errors.size()) + " | " +
                   summary_cells(leak) + combined_cells + "| " +
                   (!leak.compared ? "not compared" : leakage_may_be_written(leak, bound) ? "yes" : "no") + " | " +
                   unsolved + " | " + std::to_string(leak.gmin_flagged) +
                   (leak.gmin_flagged ? " (" + signed_percent(leak.gmin_largest) + ")" : "") + " |\n";
        }

    out += "\n## Target corners, " + kind + " netlists\n\nA target built on " + kind + " netlists carries a cell's "
           "leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage "
           "corner. The targets whose nearest shipped corner this report compares are listed.\n\n";
    out += "| target | nearest shipped corner | cells with leakage | cells without |\n|---|---|---|---|\n";
    const auto shipped = read_shipped_corners(library);
    for (const auto& target : plan_targets(shipped, target_sections(), target_temperatures())) {
        if (target.library != library) continue;
        const std::string nearest = nearest_shipped(shipped, library, target.corner).name;
        if (std::find(corners.begin(), corners.end(), nearest) == corners.end()) continue;
        std::vector<std::string> with, without;
        for (const auto& cell : cells) {
            const auto& result = find_result(results, kind, cell, nearest, "leakage_corner");
            (leakage_may_be_written(result, bound) ? with : without).push_back(cell);
        }
        out += "| " + target.name + " | " + nearest + " | " + (with.empty() ? "none" : join(with, ", ")) + " | " +
               (without.empty() ? "none" : join(without, ", ")) + " |\n";
    }

    out += "\n## Error histograms, " + kind + " netlists\n\nStates per bin of signed error, every cell of a corner "
           "pooled. gnuplot draws the same counts into " + plots + "/" + kind + "/CORNER.png.\n";
    for (const auto& family : families)
        out += "\n### " + std::string(family == "leakage_corner" ? "Leakage corner" : "Combined library") + "\n\n" +
               histogram_table(results, kind, corners, family);
    return out;
}

struct ReportInputs {
    std::string library, runs, plots, note;
    std::vector<std::string> kinds, cells, sections, families, appended;
    bool judged = false;  // whether the pending list and the written libraries were checked
};

std::string report_text(const ReportInputs& inputs, const std::vector<KitResult>& results,
                        const std::vector<KitMiss>& misses)
{
    const auto& kinds = inputs.kinds;
    const auto corners = corners_of(results);
    const bool combined_run = runs_family(inputs.families, "combined");
    std::string out = "# Leakage against the kit's tables, " + inputs.library + " " + join(kinds, " and ") +
                      " netlists\n\n";
    out += inputs.note + "\n\n";
    out += "Written by omber check kit from the nominal leakage runs under " + inputs.runs +
           "/KIND/CELL/kit/SECTION/FAMILY, at the shipped corners of " + sections_text(inputs.sections) +
           ". Each script loads its models once and runs every shipped corner of one section, for one cell, netlist "
           "kind and model family.\n\n";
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
               "the measured reasons found that it closes most gaps of the extracted netlists.\n\n";
    }
    out += "The leakage corner is the model family that the written Liberty takes its leakage from: "
           "sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) at tt corners and "
           "sky130A/libs.tech/ngspice/corners/leak.spice (leak) at ss and ff corners.";
    out += combined_run ? " The combined library (sky130A/libs.tech/combined/sky130.lib.spice at the corner's "
                          "section), which timing and signoff simulate, is printed beside it.\n\n"
                        : " The combined library is not run here.\n\n";
    std::string bounds;
    for (const auto& kind : kinds) bounds += (bounds.empty() ? "" : " and ") + percent(kit_bound(kind)) + " on " + kind;
    out += "The bound is a median absolute error of " + bounds + " netlists, on the leakage corner, for each cell "
           "at each corner and over every state of a corner. No wider figure is used. ";
    out += inputs.judged
               ? "A cell or corner that misses stands in signoff/pending with its measured median, and this run fails "
                 "where one is not listed or a listed one passes. A target corner carries a cell's leakage groups "
                 "only while the cell passes at the nearest shipped corner of the same section on the same netlist "
                 "kind. "
               : "This report judges no gate: the misses below are listed for reading, and the runs named above "
                 "hold them to signoff/pending. ";
    out += "The target corners have no kit table, so this comparison says nothing about them directly.\n\n";

    out += "## Corners\n\nEvery state of every cell at the corner, pooled, on each netlist kind. The medians are "
           "absolute unless marked signed.\n\n| corner | states |";
    std::string rule = "|---|---|";
    for (const auto& kind : kinds) {
        out += " " + kind + ": leakage corner | signed | within " + percent(kit_bound(kind)) + " |" +
               (combined_run ? " " + kind + ": combined |" : "");
        rule += combined_run ? "---|---|---|---|" : "---|---|---|";
    }
    out += "\n" + rule + "\n";
    for (const auto& corner : corners) {
        out += "| " + corner + " | " + std::to_string(pooled(results, kinds.front(), corner, "leakage_corner").size()) +
               " | ";
        for (const auto& kind : kinds) out += corner_cells(results, kind, corner, kit_bound(kind), combined_run);
        out.pop_back();
        out += "\n";
    }
    out += untabled_note(inputs.library, corners, results);

    for (const auto& kind : kinds)
        out += kind_sections(inputs.library, kind, inputs.cells, results, kit_bound(kind), inputs.plots, inputs.families);
    out += accepted_warnings(inputs.runs, kinds, inputs.cells, inputs.sections, inputs.families);

    out += "\n## Misses\n\n";
    if (misses.empty()) {
        out += "None. Every cell and corner lies within the bound.\n";
    } else {
        out += std::string(inputs.judged ? "Each stands in signoff/pending under its key."
                                         : "Each stands in signoff/pending under its key, held there by the run that "
                                           "judges its corner.") +
               "\n\n| key | measured |\n|---|---|\n";
        for (const auto& miss : misses) out += "| " + miss.key + " | " + miss.figure + " |\n";
    }
    for (const auto& text : inputs.appended) out += "\n" + text;
    return out;
}

// The sections of a library's shipped corners, in the order of its files
std::vector<std::string> shipped_sections(const std::string& library)
{
    std::vector<std::string> sections;
    for (const auto& corner : read_shipped_corners(library))
        if (std::find(sections.begin(), sections.end(), corner.corner.process) == sections.end())
            sections.push_back(corner.corner.process);
    return sections;
}

}  // namespace

int kit_command(const Args& args)
{
    ReportInputs inputs;
    inputs.library = args.get("library");
    inputs.kinds = args.list("kinds");
    inputs.runs = args.get("runs");
    inputs.plots = args.get("plots");
    inputs.note = args.get("note");
    const LibraryInfo info = library_info(inputs.library);
    for (const auto& cell : args.list("cells")) inputs.cells.push_back(full_cell_name(info, cell));
    for (const auto& kind : inputs.kinds) kit_bound(kind);

    // Sections and model families to compare
    const auto sections = shipped_sections(inputs.library);
    inputs.sections = args.given("sections") ? args.list("sections") : sections;
    for (const auto& section : inputs.sections)
        if (std::find(sections.begin(), sections.end(), section) == sections.end())
            throw UsageError("--sections: " + inputs.library + " ships no " + section + " corner (it ships " +
                             join(sections, ", ") + ")");
    inputs.families = args.given("families") ? args.list("families") : std::vector<std::string>{"leakage_corner"};
    for (const auto& family : inputs.families)
        if (family != "leakage_corner" && family != "combined")
            throw UsageError("--families takes leakage_corner and combined, not '" + family + "'");
    if (!runs_family(inputs.families, "leakage_corner"))
        throw UsageError("--families must hold leakage_corner, which the gate judges");
    if (args.given("lib") && !args.given("pending")) throw UsageError("--lib needs --pending");
    inputs.judged = args.given("pending");

    // Read the appended sections before any work, so that a missing file stops the check
    for (const auto& path : args.given("append") ? args.list("append") : std::vector<std::string>{}) {
        const std::string text = read_file(path);
        if (!starts_with(text, "## ")) throw Error(path + " does not begin with a section heading (## )");
        inputs.appended.push_back(text);
    }

    std::vector<KitResult> results;
    for (const auto& kind : inputs.kinds)
        for (const auto& corner : read_shipped_corners(inputs.library)) {
            if (std::find(inputs.sections.begin(), inputs.sections.end(), corner.corner.process) == inputs.sections.end())
                continue;
            for (const auto& cell : inputs.cells)
                for (const auto& family : inputs.families)
                    results.push_back(compare_with_kit(inputs.library, kind, cell, corner.name, family,
                                                       kit_run_dir(inputs.runs + "/" + kind, cell,
                                                                   corner.corner.process, family)));
        }
    const auto corners = corners_of(results);

    // Write each kind's per-state errors, for the twin report
    if (!args.get_or("errors", "").empty())
        for (const auto& kind : inputs.kinds) {
            std::vector<KitResult> of_kind;
            for (const auto& result : results)
                if (result.kind == kind) of_kind.push_back(result);
            write_kit_errors(args.get("errors") + "/" + kind + ".tsv", inputs.library, kind, of_kind);
        }

    std::vector<KitMiss> misses;
    for (const auto& kind : inputs.kinds) {
        const auto found = kit_misses(inputs.library, kind, results, kit_bound(kind));
        misses.insert(misses.end(), found.begin(), found.end());
    }
    for (const auto& kind : inputs.kinds)
        draw_histograms(results, kind, corners, inputs.families, inputs.plots + "/" + kind,
                        inputs.library + " " + kind);
    write_file_atomic(args.get("report"), report_text(inputs, results, misses));
    std::cerr << "omber: wrote " << args.get("report") << "\n";

    const auto compared = static_cast<size_t>(
        std::count_if(results.begin(), results.end(), [](const KitResult& r) { return r.compared; }));
    const size_t families = inputs.families.size();
    std::string summary = "kit: " + std::to_string(compared / families) +
                          " cells, corners and netlist kinds compared at " + sections_text(inputs.sections) + ", ";
    if (compared < results.size()) summary += std::to_string((results.size() - compared) / families) + " without a kit table, ";
    summary += std::to_string(misses.size()) + " misses, ";
    if (!inputs.judged) {
        std::cout << summary << "no gate judged here\n";
        return 0;
    }

    const std::string pending_path = args.get("pending");
    const auto pending = parse_pending(read_file(pending_path), pending_path);
    std::vector<std::string> problems;
    for (const auto& kind : inputs.kinds) {
        std::vector<KitMiss> of_kind;
        for (const auto& miss : misses)
            if (starts_with(miss.key, "own:kit_leakage:" + inputs.library + "/" + kind + "/")) of_kind.push_back(miss);
        std::vector<std::string> shipped;
        for (const auto& corner : read_shipped_corners(inputs.library)) shipped.push_back(corner.name);
        const auto found = compare_kit_misses(pending, of_kind, inputs.library, kind, corners, shipped);
        problems.insert(problems.end(), found.begin(), found.end());
    }

    // A written library may carry a cell's leakage only while that cell passes at the nearest shipped corner
    if (!args.get_or("lib", "").empty()) {
        const std::string lib_kind = args.get("lib-kind");
        if (std::find(inputs.kinds.begin(), inputs.kinds.end(), lib_kind) == inputs.kinds.end())
            throw UsageError("--lib-kind " + lib_kind + " is not one of --kinds");
        for (const auto& lib : args.list("lib")) {
            const LibertyFacts facts = read_liberty_facts(read_file(lib), lib, false);
            const auto shipped = read_shipped_corners(inputs.library);
            const std::string nearest = nearest_shipped(shipped, inputs.library, parse_corner_name(facts.corner)).name;
            // A library at a shipped corner whose pooled median misses carries no leakage at all
            const bool carries = std::any_of(facts.cells.begin(), facts.cells.end(),
                                             [](const LibertyCell& cell) { return !cell.leakage.empty(); });
            if (carries && facts.corner == nearest && !pooled_leakage_passes(results, lib_kind, nearest, kit_bound(lib_kind)))
                problems.push_back(lib + " carries leakage although the pooled median of " + nearest + " on " +
                                   lib_kind + " netlists misses");
            for (const auto& cell : facts.cells) {
                if (cell.leakage.empty()) continue;
                const auto found = std::find_if(results.begin(), results.end(), [&](const KitResult& r) {
                    return r.kind == lib_kind && r.cell == cell.name && r.corner == nearest &&
                           r.family == "leakage_corner";
                });
                if (found == results.end())
                    problems.push_back(lib + ": " + cell.name + " carries leakage that no kit comparison of this run "
                                       "covers (its nearest shipped corner is " + nearest + ")");
                else if (!leakage_may_be_written(*found, kit_bound(lib_kind)))
                    problems.push_back(lib + ": " + cell.name + " carries leakage although it misses at " + nearest +
                                       " on " + lib_kind + " netlists");
            }
        }
    }

    for (const auto& problem : problems) std::cout << "kit: " << problem << "\n";
    std::cout << summary << (problems.empty() ? "all listed" : "FAIL") << "\n";
    return problems.empty() ? 0 : 1;
}

}  // namespace omber::check
