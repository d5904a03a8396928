// Command table and dispatch
#include "cli/cli.hpp"

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>
#include <set>

#include "check/checks.hpp"
#include "check/kit_check.hpp"
#include "check/kit_timing_check.hpp"
#include "check/mapping_check.hpp"
#include "check/paths.hpp"
#include "check/sigma_check.hpp"
#include "check/twin_check.hpp"
#include "check/unseen_check.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "corners/corners.hpp"
#include "corners/kits.hpp"
#include "corners/report.hpp"
#include "deck/decks.hpp"
#include "flow/characterise.hpp"
#include "flow/context.hpp"
#include "flow/target_report.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"
#include "model/commands.hpp"
#include "netlist/lod.hpp"
#include "netlist/netlist.hpp"
#include "report/kit_timing.hpp"
#include "report/twins_report.hpp"
#include "report/variability_report.hpp"
#include "run/cache.hpp"
#include "run/parse.hpp"
#include "twins/twins.hpp"

namespace omber::cli {

namespace {

void write_out(const std::string& path, const std::string& text)
{
    write_file_atomic(path, text);
    std::cerr << "omber: wrote " << path << "\n";
}

int corners(const Args& args)
{
    std::vector<ShippedCorner> shipped;
    for (const auto& key : library_keys()) {
        const auto corners = read_shipped_corners(key);
        shipped.insert(shipped.end(), corners.begin(), corners.end());
        std::cerr << "omber: read " << corners.size() << " shipped " << key << " corners\n";
    }
    const auto targets = plan_targets(shipped, target_sections(), target_temperatures());
    write_out(args.get_or("out", "build/corners.tsv"), corners_tsv(shipped, targets));
    if (!args.get_or("report", "").empty())
        write_out(args.get("report"), corners_report(shipped, targets, "omber corners --report " + args.get("report")));
    if (!args.get_or("make", "").empty()) write_out(args.get("make"), corners_make(shipped, targets));
    return exit_done;
}

int twins(const Args& args)
{
    const auto rows = confirm_twins(twin_cells(), library_keys());
    write_out(args.get_or("out", "build/twins.tsv"), twins_tsv(rows));
    if (!args.get_or("report", "").empty())
        write_out(args.get("report"), twins_report(rows, "omber twins --report " + args.get("report")));
    return exit_done;
}

int netlist_import(const Args& args)
{
    const LibraryInfo library = library_info(args.get("library"));
    const std::string kind = args.get("kind");
    if (kind != "plain" && kind != "extracted")
        throw UsageError("unknown netlist kind '" + kind + "' (known: plain, extracted)");
    std::vector<std::string> cells;
    for (const auto& cell : args.list("cells")) cells.push_back(full_cell_name(library, cell));
    const std::string text = read_file(library.netlist);
    std::map<std::string, netlist::Subckt> kit;
    if (library.netlist_format == "spice")
        kit = netlist::parse_spice(text, library.netlist, cells);
    else if (library.netlist_format == "cdl")
        kit = netlist::parse_cdl(text, library.netlist, cells);
    else
        throw Error("library " + library.key + ": unknown netlist format '" + library.netlist_format + "'");
    const std::string kit_name = std::filesystem::path(library.netlist).filename().string();

    // A plain netlist is the kit's own; an extracted one must match it port for port and device for device
    for (const auto& cell : cells) {
        if (kind == "plain") {
            write_out(args.get("out-dir") + "/" + cell + ".spice", netlist::write_subckt(kit.at(cell), kit_name));
            continue;
        }
        if (args.get_or("extraction", "").empty()) throw UsageError("an extracted netlist needs --extraction DIR");
        const std::string source = args.get("extraction") + "/" + cell + ".spice";
        if (!file_exists(source)) throw Error("no Magic extraction " + source + "; run extract/magic_extract.tcl first");
        const auto extracted = netlist::parse_spice(read_file(source), source, {cell});
        auto checked = netlist::check_extraction(extracted.at(cell), kit.at(cell), source);
        const std::string origin = "the Magic extraction " + source + ", checked against " + kit_name;

        // Timing takes the extraction as signoff simulates it, without lengths of diffusion
        if (args.get_or("timing-out-dir", "").empty()) throw UsageError("an extracted netlist needs --timing-out-dir DIR");
        write_out(args.get("timing-out-dir") + "/" + cell + ".spice", netlist::write_subckt(checked, origin));

        // Measure each device's length of diffusion on the layout, which the extraction does not give
        if (library.layout_dir.empty()) throw Error("library " + library.key + " has no layouts to measure");
        const std::string layout = library.layout_dir + "/" + cell + ".mag";
        const std::string ext = args.get("extraction") + "/" + cell + ".ext";
        for (const auto& path : {layout, ext})
            if (!file_exists(path)) throw Error(path + " is missing");
        netlist::add_diffusion_lengths(checked, netlist::read_layout_rects(read_file(layout), layout),
                                       netlist::read_ext_devices(read_file(ext), ext), source);
        write_out(args.get("out-dir") + "/" + cell + ".spice",
                  netlist::write_subckt(checked, origin + ", with sa and sb measured on " + layout));
    }
    return exit_done;
}

flow::CellContext deck_context(const Args& args)
{
    return flow::load_cell(args.get("library"), args.get("kind"), args.get("cell"), args.get("corner"));
}

std::string deck_folder(const Args& args)
{
    const std::string dir = std::filesystem::path(args.get("out")).parent_path().string();
    make_directories(dir);
    return dir;
}

int deck_leakage(const Args& args)
{
    const auto context = deck_context(args);
    deck::Condition condition;
    condition.supply = context.corner_name.voltage;
    condition.temperatures =
        args.get_or("temps", "").empty() ? std::vector<double>{context.corner_name.temperature} : args.numbers("temps");
    const std::string text = flow::leakage_deck_text(context, deck_folder(args), {condition}, args.get("models"));
    write_out(args.get("out"), text);
    return exit_done;
}

int deck_variability(const Args& args)
{
    const auto context = deck_context(args);
    deck::Condition condition;
    condition.supply = context.corner_name.voltage;
    condition.temperatures = args.numbers("temps");
    const long samples = parse_integer(args.get("samples"), "--samples");
    const long seed_base = parse_integer(args.get_or("seed-base", "1000"), "--seed-base");
    const std::string rerun = args.get_or("gmin-rerun", "nominal");
    if (rerun != "nominal" && rerun != "every") throw UsageError("--gmin-rerun is nominal or every, not '" + rerun + "'");
    // A grid name, or one point given as DPOLY:DACTIVE in nm
    const std::string grid_name = args.get("grid");
    std::vector<deck::GridPoint> grid;
    if (grid_name.find(':') != std::string::npos) {
        const auto offsets = split(grid_name, ':');
        if (offsets.size() != 2) throw UsageError("--grid takes full, centre or DPOLY:DACTIVE, not '" + grid_name + "'");
        grid = {{parse_number(offsets[0], "--grid dpoly"), parse_number(offsets[1], "--grid dactive")}};
    } else {
        grid = deck::cd_grid(grid_name);
    }
    const std::string dir = deck_folder(args);
    const std::string models = args.get("models");
    std::string text;
    if (models == "combined") {
        text = flow::variability_deck_text(context, dir, condition, grid, samples, seed_base, rerun == "every");
    } else if (models == "leakage_corner") {
        if (args.get("grid") != "centre")
            throw UsageError("--models leakage_corner runs the grid centre alone, so --grid must be centre");
        if (rerun != "nominal") throw UsageError("--models leakage_corner takes the gmin rerun for sample 0 alone");
        text = flow::anchor_deck_text(context, dir, condition, samples, seed_base);
    } else {
        throw UsageError("--models is combined or leakage_corner, not '" + models + "'");
    }
    write_out(dir + "/" + deck::grid_file, deck::grid_table(grid));
    write_out(args.get("out"), text);
    return exit_done;
}

int deck_kit(const Args& args)
{
    const std::string library = args.get("library");
    const std::string section = args.get("section");
    const std::string cell = full_cell_name(library_info(library), args.get("cell"));
    const std::string dir = deck_folder(args);
    const auto conditions = flow::shipped_conditions(library, section, cell);

    // Leave a marker instead of a deck where no shipped file of the section has the cell's leakage
    if (conditions.empty()) {
        std::filesystem::remove(args.get("out"));
        write_out(dir + "/no_points", "no shipped " + library + " " + section + " file has a leakage group for " +
                                          cell + "\n");
        return exit_done;
    }
    std::filesystem::remove(dir + "/no_points");
    const auto context = flow::load_cell(library, args.get("kind"), cell, flow::first_shipped(library, section, cell));
    write_out(args.get("out"), flow::leakage_deck_text(context, dir, conditions, args.get("models")));
    return exit_done;
}

int deck_timing(const Args& args)
{
    const auto context = deck_context(args);
    const std::string out = args.get("out");
    const std::string dir = deck_folder(args);
    const size_t round = static_cast<size_t>(parse_integer(args.get("round"), "--round"));
    std::vector<std::string> previous;
    if (!args.get_or("previous", "").empty()) previous = args.list("previous");
    const std::string text = flow::timing_deck_text(context, dir, round, previous);
    std::filesystem::remove(out);
    if (text.empty()) {
        // Nothing to simulate: leave an empty result table in place of a run
        write_out(dir + "/OMBER_TIM.tsv", "pin\tside\tslew\tload\tdelay_in_rise\tslew_in_rise\tdelay_in_fall\tslew_in_fall\tv_mid\tv_end\n");
        write_out(dir + "/no_points", "round " + std::to_string(round) + " adds no point\n");
        return exit_done;
    }
    std::filesystem::remove(dir + "/no_points");
    write_out(out, text);
    return exit_done;
}

int cache_fetch(const Args& args)
{
    const std::string dir = args.positional().front();
    if (run::run_has_no_points(dir)) {
        std::cerr << "omber: " << dir << " has no points to run\n";
        return exit_nothing_to_run;
    }
    const std::string key = run::cache_key(dir + "/deck.sp");
    if (run::fetch(dir, key)) {
        write_file_atomic(dir + "/key", key + "\n");
        std::cerr << "omber: " << dir << " log taken from cache " << key.substr(0, 12) << "\n";
        return exit_done;
    }
    return exit_cache_miss;
}

int parse(const Args& args)
{
    const std::string dir = args.positional().front();
    const std::string deck_path = dir + "/deck.sp";
    const std::string log_path = dir + "/run.log";

    // Drop old tables first, so a failed parse leaves nothing to read
    for (const auto& file : std::filesystem::directory_iterator(dir))
        if (file.path().extension() == ".tsv" && file.path().filename() != deck::grid_file)
            std::filesystem::remove(file.path());

    const long status = parse_integer(args.get_or("exit-status", "0"), "--exit-status");
    if (!file_exists(log_path)) throw Error(log_path + " is missing");
    const std::string deck = read_file(deck_path);
    std::map<std::string, int> accepted;
    const auto tables = run::parse_log(run::read_expectations(deck), read_file(log_path), log_path, &accepted,
                                       run::direct_ops_of(deck));
    if (status != 0) throw Error(dir + ": ngspice exited with status " + std::to_string(status));

    // A grid deck's results must cover its grid table exactly
    const std::string grid_name = run::grid_file_of(deck);
    if (!grid_name.empty()) {
        const std::string grid_path = dir + "/" + grid_name;
        if (!file_exists(grid_path)) throw Error(grid_path + " is missing");
        const auto found = tables.find(deck::leak_tag);
        if (found == tables.end()) throw Error(deck_path + " names a grid file but expects no " + deck::leak_tag + " lines");
        run::check_grid(read_tsv(grid_path), grid_path, found->second, log_path);
    }

    for (const auto& [tag, table] : tables) write_out(dir + "/" + tag + ".tsv", format_tsv(table));
    Tsv warnings;
    warnings.header = {"warning", "count"};
    for (const auto& [text, count] : accepted) warnings.rows.push_back({text, std::to_string(count)});
    write_out(dir + "/" + run::accepted_file, format_tsv(warnings, "Model warnings that the parser accepted, counted"));
    if (args.flag("store")) {
        const std::string key = run::cache_key(deck_path);
        run::store(key, dir, run::key_material(deck_path, run::ngspice_version(), run::ngspice_spinit()));
        write_file_atomic(dir + "/key", key + "\n");
        std::cerr << "omber: stored " << dir << " as " << key.substr(0, 12) << "\n";
    }
    return exit_done;
}

std::string cell_report_head(const flow::CellContext& context, const std::string& made)
{
    std::string text = "# " + context.cell + " at " + context.corner + "\n\n" + made + "\n\n";
    if (context.corner_name.temperature > model_temperature_limit) text += extrapolation_note() + "\n\n";
    return text;
}

int liberty_cell(const Args& args)
{
    const auto context = flow::load_cell(args.get("library"), args.get("kind"), args.get("cell"), args.get("corner"));

    // The kit comparison at the nearest shipped corner decides whether the product library carries leakage
    const auto gate = check::compare_with_kit(context.library.key, context.kind, context.cell, args.get("gate-corner"),
                                              "leakage_corner", args.get("gate-run"));
    const double bound = check::kit_bound(context.kind);
    // A corner whose pooled median misses the kit carries no leakage groups, whatever the cell's own median
    const std::string pooled_miss = args.get_or("no-leakage", "");
    const bool written = check::leakage_may_be_written(gate, bound) && pooled_miss.empty();

    if (args.given("combined") == args.given("combined-elsewhere"))
        throw UsageError("give either --combined or --combined-elsewhere");
    const auto result = flow::build_cell(context, args.get("leakage"), args.get_or("combined", ""),
                                         args.list("timing"), args.get_or("anchor", ""),
                                         args.get_or("combined-elsewhere", ""));
    write_out(args.get("check-out"), liberty::write_cell(result.model, context.shipped));
    liberty::CellModel product = result.model;
    if (!written) product.leakage.clear();

    // Arcs whose timed paths miss stand in the pending list and are left out of the written library only
    const auto left_out = args.given("left-out-pins") ? args.list("left-out-pins") : std::vector<std::string>{};
    std::string left_out_text;
    const auto removed = liberty::leave_out_arcs(product, left_out);
    for (size_t k = 0; k < left_out.size(); ++k)
        left_out_text += "- " + left_out[k] + " to " + context.output + ": " + std::to_string(removed[k]) +
                         " timing group" + (removed[k] == 1 ? "" : "s") + "\n";
    write_out(args.get("out"), liberty::write_cell(product, context.shipped));

    Tsv misses;
    misses.header = {"key", "error"};
    for (const auto& miss : result.misses) {
        misses.rows.push_back({miss.key, miss.error});
        std::cerr << "omber: " << miss.key << " left out: " << miss.error << "\n";
    }
    write_out(args.get("misses"), format_tsv(misses, "Arcs left out of the Liberty, written by omber liberty cell"));

    std::string verdict = "## Kit comparison\n\nAt " + gate.corner + ", the nearest shipped corner of the same section, ";
    if (!gate.compared)
        verdict += "the kit ships no leakage group for the cell, so nothing could be compared. ";
    else
        verdict += "the median absolute error of the cell's " + std::to_string(gate.summary.count) +
                   " states against the kit is " + check::percent(gate.summary.absolute_median) + " on " + gate.models +
                   " (bound " + check::percent(bound) + ", " + context.kind + " netlist). ";
    if (!pooled_miss.empty()) verdict += pooled_miss + " ";
    verdict += written ? "The product library carries the cell's leakage groups.\n\n"
                       : "The product library carries no leakage groups for the cell, and the check copy under "
                         "build/checks/ holds them for the own checks.\n\n";
    if (!args.get_or("report", "").empty()) {
        const std::string made = "Generated by `omber liberty cell` (" +
                                 std::string(context.shipped_corner ? "make validation" : "make liberty") +
                                 ") from the leakage runs in " + args.get("leakage") +
                                 (args.given("combined") ? " and " + args.get("combined") : std::string()) +
                                 ", the kit comparison in " +
                                 args.get("gate-run") + " and the timing rounds in " + args.get("timing") + " (" +
                                 context.library.key + ", " + context.kind + " netlist). Timing and pin capacitance "
                                 "come from " + combined_models(context.corner_name.process + "_mm").description() +
                                 " with mismatch off.";
        std::string paths;
        if (!left_out_text.empty())
            paths = "## Arcs left out for timed paths\n\nThe written Liberty leaves out the timing groups below, "
                    "because timed paths through them miss the specification's 10% bound on whole paths. Each stands "
                    "in signoff/pending as a missed-path row with its measured error, and a case of `make "
                    "check-paths` times it on the check copy, which keeps the groups, and must still miss.\n\n" +
                    left_out_text + "\n";
        write_out(args.get("report"), cell_report_head(context, made) + verdict + result.report + paths);
    }
    return exit_done;
}

int report_leakage(const Args& args)
{
    const auto context = flow::load_cell(args.get("library"), args.get("kind"), args.get("cell"), args.get("corner"));
    const auto written = flow::read_leakage(context, args.get("leakage"));
    if (args.given("combined") == args.given("combined-elsewhere"))
        throw UsageError("give either --combined or --combined-elsewhere");
    std::optional<std::vector<flow::LeakageRow>> combined;
    if (args.given("combined")) combined = flow::read_leakage(context, args.get("combined"));
    const std::string made = "Generated by `omber report leakage` (make reports) from the leakage runs in " +
                             args.get("leakage") + (combined ? " and " + args.get("combined") : std::string()) +
                             " (" + context.library.key + ", " + context.kind + " netlist). The cell's timing is not "
                             "characterised yet, so no Liberty carries it; signoff/pending says so.";
    write_out(args.get("report"), cell_report_head(context, made) +
                                      flow::leakage_section(context, written, combined,
                                                            args.get_or("combined-elsewhere", "")));
    return exit_done;
}

int report_targets(const Args& args)
{
    const std::string library = args.get("library");
    const std::string runs = args.get("runs");
    flow::TargetReportOptions options;
    if (args.given("families")) options.families = args.list("families");
    if (args.given("conditions")) options.conditions = args.list("conditions");
    options.as_section = args.flag("as-section");
    options.elsewhere = args.get_or("elsewhere", "");
    if (options.families.size() == 1 && options.elsewhere.empty())
        throw UsageError("--elsewhere must say where the combined library's figures are when it is not run");
    const std::string made = args.get_or("made", "Generated by `omber report targets` (make hdll-leakage)") +
                             " from the leakage runs under " + runs + "/CELL/SECTION_SUPPLY/FAMILY, one script per "
                             "cell, section, supply and model family.";
    write_out(args.get("report"),
              flow::target_leakage_report(library, args.get("kind"), args.list("cells"), runs, made, options));
    return exit_done;
}

int liberty_merge(const Args& args)
{
    const std::string library_key = args.get("library");
    const LibraryInfo library = library_info(library_key);
    const CornerName corner = require_known_corner(library_key, args.get("corner"));
    const auto shipped = read_shipped_corners(library_key);
    std::vector<std::string> cells;
    for (const auto& path : args.positional()) cells.push_back(read_file(path));

    // A shipped corner takes its own file's header, a target the header of its section
    liberty::HeaderSpec spec;
    spec.corner = format_corner_name(corner);
    const auto own = std::find_if(shipped.begin(), shipped.end(), [&](const ShippedCorner& candidate) {
        return candidate.library == library_key && candidate.name == spec.corner;
    });
    const ShippedCorner& header = own != shipped.end() ? *own : header_for(shipped, library_key, corner);
    spec.shipped = header.facts;
    spec.library_name = library.prefix + "__" + spec.corner;
    spec.temperature = corner.temperature;
    spec.voltage = corner.voltage;
    spec.template_sizes = liberty::template_sizes_in(cells);
    spec.statistics = liberty::statistics_in(cells);
    if (spec.statistics && !args.given("anchor"))
        throw UsageError("the cell groups carry anchor statistics, so --anchor must name the table they came from");
    const bool validation = args.flag("validation");
    if (validation != (own != shipped.end()))
        throw UsageError(validation ? spec.corner + " is not a shipped corner, so it takes no validation library"
                                    : spec.corner + " is a shipped corner, where only a validation library is "
                                                    "written (--validation)");
    spec.comments = {
        "Generated by omber liberty merge (" + std::string(validation ? "make validation" : "make liberty") +
        ") from omber's own ngspice runs; units, thresholds and slew derate are those of " +
        std::filesystem::path(header.file).filename().string() + ".",
        "Leakage comes from " + leakage_corner_models(corner.process).description() +
            (spec.statistics ? "." : ", nominal device.") + " Timing and pin capacitance come from " + combined_models(corner.process + "_mm").description() +
            " with mismatch off.",
        "Each leakage_power value is the sum of the VPWR and VPB parts, written under related_pg_pin VPWR.",
    };
    if (spec.statistics)
        spec.comments.push_back(
            "Where a leakage_power group carries nominal_value, its value is mean_w of the anchor table " +
            args.get("anchor") + ": the mean leakage over local mismatch (samples 1 to N, the mismatch terms of " +
            leakage_corner_models(corner.process).description() + ") at the grid centre and " +
            format_number(corner.temperature) + " C, which is what a chip of many instances draws. nominal_value is "
            "sample 0 (mismatch off) in the leakage unit, and sigma_log10 and skewness_log10 are the sample standard "
            "deviation and adjusted skewness of log10 leakage over the same samples. Other groups carry the nominal "
            "device.");
    if (validation)
        spec.comments.push_back(
            "This is a validation library at a shipped corner: the product's flow, netlist kind and model families, "
            "written so that its timing can be compared with the kit's own tables. It is not a product library. A "
            "cell carries leakage groups only while it passes the kit comparison at this corner.");
    if (args.flag("check-copy"))
        spec.comments.push_back(
            "This is the check copy: it holds every characterised leakage group and timing group, including those "
            "that the written library leaves out, for the own checks.");
    else if (!validation)
        spec.comments.push_back(
            "A cell carries leakage groups only while it passes the kit comparison at the nearest shipped corner of "
            "the same section; reports/" + library_key + "/kit_leakage.md gives each cell's figure.");
    if (corner.temperature > model_temperature_limit) spec.comments.push_back(extrapolation_note());
    const std::string text = liberty::merge(spec, cells);
    liberty::parse_library(text, args.get("out"));
    write_out(args.get("out"), text);
    return exit_done;
}

Option required(const std::string& name, const std::string& value)
{
    return {name, value, true};
}

Option optional(const std::string& name, const std::string& value)
{
    return {name, value, false};
}

Option flag(const std::string& name)
{
    return {name, "", false};
}

std::vector<Command> build_commands()
{
    return {
        {{"corners"},
         {optional("out", "build/corners.tsv"), optional("report", "reports/corners.md"),
          optional("make", "build/corners.mk")},
         "",
         "Read the header of every shipped hd and hdll Liberty file and plan the target corners.", corners},
        {{"twins"}, {optional("out", "build/twins.tsv"), optional("report", "reports/twins.md")}, "",
         "Confirm that each twin has a Liberty cell, a netlist and, in hd, a layout.", twins},
        {{"netlist"},
         {required("library", "hd"), required("kind", "plain|extracted"), required("cells", "a21oi_2,..."),
          optional("extraction", "DIR"), required("out-dir", "DIR"), optional("timing-out-dir", "DIR")},
         "", "Import cell subcircuits from the kit's netlist, or Magic extractions checked against it.", netlist_import},
        {{"deck", "leakage"},
         {required("library", "hd"), required("kind", "plain"), required("cell", "a21oi_2"),
          required("corner", "tt_150C_1v80"), required("models", "leakage_corner|combined"),
          optional("temps", "125,150"), required("out", "DIR/deck.sp")},
         "",
         "Write the nominal leakage deck of one cell at a corner's section and supply, at the corner's temperature "
         "or the ones given.",
         deck_leakage},
        {{"deck", "variability"},
         {required("library", "hd"), required("kind", "extracted"), required("cell", "a21oi_2"),
          required("corner", "tt_150C_1v80"), required("models", "combined|leakage_corner"),
          required("grid", "full|centre|DPOLY:DACTIVE"), required("samples", "N"), required("temps", "125,137.5,150"),
          optional("seed-base", "1000"), optional("gmin-rerun", "nominal|every"), required("out", "DIR/deck.sp")},
         "",
         "Write the variability deck of one cell on the combined library's _mm section: the CD grid by altermod of "
         "every device's card, and local Monte Carlo with the nominal device as sample 0, beside its grid table. "
         "With --models leakage_corner, write the anchor deck instead: the section's leakage corner at the grid "
         "centre, with its own mismatch terms and no altermod. A grid of DPOLY:DACTIVE (nm) runs that one point.",
         deck_variability},
        {{"deck", "kit"},
         {required("library", "hd"), required("kind", "plain"), required("cell", "a21oi_2"), required("section", "tt"),
          required("models", "leakage_corner|combined"), required("out", "DIR/deck.sp")},
         "",
         "Write the nominal leakage deck of one cell at every shipped corner of a section, for the kit comparison, "
         "or a no_points marker where no file of the section has the cell's leakage groups.",
         deck_kit},
        {{"deck", "timing"},
         {required("library", "hd"), required("kind", "plain"), required("cell", "a21oi_2"),
          required("corner", "tt_150C_1v80"), required("round", "N"), optional("previous", "DIR,..."),
          required("out", "DIR/deck.sp")},
         "", "Write the timing deck of one refinement round, or a no_points marker.", deck_timing},
        {{"cache", "fetch"}, {}, "RUN_DIR", "Take a run's log from the result cache.", cache_fetch},
        {{"parse"}, {optional("exit-status", "N"), flag("store")}, "RUN_DIR",
         "Parse a run's log into result tables, and store the log in the cache with --store.", parse},
        {{"model"},
         {required("library", "hd"), required("kind", "plain|extracted"), required("cell", "a21oi_2"),
          required("corner", "tt_1v80"), optional("runs", "DIR,..."), optional("anchor", "DIR,..."),
          optional("anchor-out", "FILE"), optional("out", "FILE"), required("plots", "DIR")},
         "",
         "Write the variability model of one cell from its grid runs: per state, temperature and grid point the "
         "nominal leakage and the statistics of log10 leakage, with normal quantile plots and histograms. The "
         "anchor runs on the leakage corner give the same table at the grid centre, alone or beside the model.",
         model::model_command},
        {{"leakage"},
         {required("library", "hd"), optional("kind", "plain|extracted"), required("cell", "a21oi_2"),
          required("corner", "tt_1v80"), required("temp", "C"), required("dl", "M"), required("dw", "M"),
          required("state", "WHEN"), required("model", "FILE"), required("anchor", "FILE")},
         "",
         "Interpolate a state's leakage statistics at any offset and temperature inside the model's ranges, "
         "anchored on the leakage corner: the anchor table's figures at the grid centre, moved by the model's "
         "change from its grid centre to the point. The raw model figures at the point and at the centre and the "
         "anchor's are printed below.",
         model::leakage_command},
        {{"liberty", "cell"},

         {required("library", "hd"), required("kind", "plain"), required("cell", "a21oi_2"),
          required("corner", "tt_150C_1v80"), required("leakage", "DIR"), optional("combined", "DIR"),
          optional("combined-elsewhere", "TEXT"), required("gate-run", "DIR"), required("gate-corner", "tt_100C_1v80"),
          required("timing", "DIR,..."), optional("anchor", "FILE"), optional("no-leakage", "REASON"),
          required("out", "FILE"), required("check-out", "FILE"), required("misses", "FILE"),
          optional("left-out-pins", "PIN,..."), optional("report", "FILE")},
         "",
         "Write the Liberty cell group of one cell and corner, for the product library and for the check copy. "
         "With --anchor, each leakage value is the anchor's mean_w at the corner's temperature, and the group "
         "carries nominal_value, sigma_log10 and skewness_log10. The report prints the combined library's leakage "
         "run beside the leakage corner's, or with --combined-elsewhere a sentence that says where it is. "
         "--no-leakage leaves the leakage groups out of the product library for the reason given, and "
         "--left-out-pins the timing groups of the pins given, whose timed paths miss; the check copy keeps both.",
         liberty_cell},
        {{"liberty", "merge"},
         {required("library", "hd"), required("corner", "tt_150C_1v80"), optional("anchor", "FILE"),
          required("out", "FILE"), flag("check-copy"), flag("validation")},
         "CELL_FILE...",
         "Join a corner's header with its cell groups. A shipped corner takes --validation, which writes the "
         "validation library, and a target corner refuses it.",
         liberty_merge},
        {{"report", "leakage"},
         {required("library", "hd"), required("kind", "plain"), required("cell", "mux2i_1"),
          required("corner", "tt_150C_1v80"), required("leakage", "DIR"), optional("combined", "DIR"),
          optional("combined-elsewhere", "TEXT"), required("report", "FILE")},
         "",
         "Write the leakage report of a cell whose timing is not characterised yet, with the combined library's run "
         "beside the leakage corner's, or a sentence that says where its figures are.",
         report_leakage},
        {{"report", "variability"},
         {required("model", "FILE"), required("anchor", "FILE"), required("plots", "DIR"),
          required("unseen-report", "FILE"), required("report", "FILE"), required("images", "DIR")},
         "",
         "Write the variability report of the model cell: the grid centre and corners, the anchor beside the "
         "combined library, the worst state and the grid's extremes, and one small quantile plot a state.",
         report::variability_command},
        {{"report", "kit-timing"},
         {required("signoff", "DIR"), required("corners", "tt_025C_1v80,..."), required("library", "hd"),
          required("kind", "extracted"), required("config", "hd-kit"), required("pending", "signoff/pending"),
          required("made", "TEXT"), required("elsewhere", "TEXT"), optional("wider", "CORNER:PCT,..."),
          optional("note", "TEXT"), required("report", "FILE")},
         "",
         "Write the kit timing report of a validation library from signoff's reference tables: the median and "
         "worst entries of each cell and corner, an error histogram and the cells left out. It fails where its "
         "median disagrees with signoff's figure.",
         report::kit_timing_command},
        {{"report", "twins"},
         {required("hd-runs", "DIR"), required("hdll-runs", "DIR"), required("cells", "a21oi_2,..."),
          required("conditions", "tt_1v80,ss_1v44"), required("hd-errors", "FILE"), required("hdll-errors", "FILE"),
          required("kit-sections", "tt"), required("kit-elsewhere", "TEXT"), required("plots", "DIR"),
          required("report", "FILE")},
         "",
         "Write the hd/hdll leakage ratio of every state of the twins at the target corners both libraries have, "
         "with each library's error histograms against the kit.",
         report::twins_command},
        {{"report", "targets"},
         {required("library", "hdll"), required("kind", "plain"), required("cells", "a21oi_2,..."),
          required("runs", "DIR"), required("report", "FILE"), optional("families", "leakage_corner,combined"),
          optional("conditions", "tt_1v80,ss_1v44"), optional("elsewhere", "TEXT"), optional("made", "TEXT"),
          flag("as-section")},
         "",
         "Write the leakage of every state of the cells at the target corners of a library (of the given section "
         "and supply pairs, or all), on the leakage corner and, with --families, the combined library beside it.",
         report_targets},
        {{"check", "playback", "deck"},
         {required("lib", "FILE"), required("library", "hd"), optional("netlists", "FILE,..."), required("samples", "N"),
          optional("seed-base", "1000"), required("out", "DIR/deck.sp")},
         "",
         "Write the deck that plays every leakage state of a library back, on the kit's netlist or the given ones: "
         "the nominal device in every state, and samples 1 to N of one state a cell that carries nominal_value.",
         check::playback_deck},
        {{"check", "playback", "compare"},
         {required("lib", "FILE"), required("run", "DIR"), required("netlist-origin", "TEXT"), optional("report", "FILE")},
         "", "Compare the played-back leakage with the library.", check::playback_compare_command},
        {{"check", "device", "deck"},
         {required("lib", "FILE"), required("model", "NAME"), required("w", "UM"), required("l", "UM"),
          required("polarity", "n|p"), optional("lengths", "SA:SB,..."), required("out", "DIR/deck.sp")},
         "", "Write the single-device deck of the hand calculation, one instance for each sa:sb pair given.",
         check::device_deck},
        {{"check", "device", "compare"},
         {required("lib", "FILE"), required("cell", "NAME"), required("state", "WHEN"), required("count", "N"),
          required("polarity", "n|p"), required("model", "NAME"), required("w", "UM"), required("l", "UM"),
          required("run", "DIR"), optional("instances", "N"), optional("report", "FILE"), flag("listed-miss")},
         "", "Compare one state's leakage with a count of single devices, or with a run of the cell's off devices.", check::device_compare_command},
        {{"check", "sigma", "deck"},
         {required("library", "hd"), required("kind", "extracted"), required("cell", "a21oi_2"),
          required("corner", "tt_150C_1v80"), required("state", "WHEN"), required("copies", "N"),
          required("seed", "N"), required("out", "DIR/deck.sp")},
         "",
         "Write the deck of copies of one cell on the combined library's _mm section, each copy on its own supplies "
         "and drawing its own mismatch under one seed, at one state and the corner's temperature.",
         check::sigma_deck_command},
        {{"check", "sigma", "compare"},
         {required("model", "FILE"), required("run", "DIR"), required("library", "hd"), required("kind", "extracted"),
          required("cell", "a21oi_2"), required("corner", "tt_150C_1v80"), required("state", "WHEN"),
          required("copies", "N")},
         "", "Compare the model's sigma_log10 at the grid centre with the sigma over the copies.",
         check::sigma_compare_command},
        {{"check", "unseen"},
         {required("model", "FILE"), required("points", "NAME:DPOLY:DACTIVE:TEMP,..."), required("runs", "DIR"),
          required("grid-run", "DIR"), required("anchor", "FILE"), optional("anchor-points", "NAME:TEMP,..."),
          required("anchor-runs", "DIR"), required("anchor-run", "DIR"),
          required("library", "hd"), required("kind", "extracted"), required("cell", "a21oi_2"),
          required("corner", "tt_1v80"), optional("report", "FILE")},
         "",
         "Compare the interpolated model with direct runs at points it never held, one run folder DIR/NAME a point: "
         "nominal and mean leakage within 5% or 1 pA, whichever is larger, and sigma_log10 within 0.02 decades. "
         "The anchored points compare the anchored model at the grid centre, at temperatures the anchor never held, "
         "with direct runs of the anchor script, one folder a point under --anchor-runs; a list without them fails.",
         check::unseen_command},
        {{"check", "sta", "design"}, {required("lib", "FILE"), required("cell", "NAME"), required("out-dir", "DIR")},
         "", "Write the one-instance design of the OpenSTA leakage check.", check::sta_design},
        {{"check", "sta", "compare"},
         {required("lib", "FILE"), required("cell", "NAME"), required("duties", "\"A1 0.2 ...\""),
          required("sta-log", "FILE"), optional("report", "FILE")},
         "", "Compare OpenSTA's report_power with the state-weighted sum.", check::sta_compare_command},
        {{"check", "paths", "design"},
         {required("lib", "FILE"), required("library", "hd"), required("kind", "extracted"),
          required("corner", "tt_150C_1v80"), required("stages", "\"CELL:PIN:SIDE ...\""), required("slew", "T"),
          required("load", "C"), required("verilog", "FILE"), required("out", "DIR/deck.sp")},
         "",
         "Write the timed path's gate-level netlist for OpenSTA, with the side inputs tied to constants, and its "
         "ngspice deck on the cells' timing netlists: one transient for each input edge, from the input's threshold "
         "crossing to the output's. Each stage is CELL:PIN:SIDE (SIDE - where the cell has no other input), and "
         "the slew and load are in the library's units.",
         check::paths_design_command},
        {{"check", "paths", "compare"},
         {required("lib", "FILE"), required("stages", "\"CELL:PIN:SIDE ...\""), required("slew", "T"),
          required("load", "C"), required("sta-log", "FILE"), required("run", "DIR"), optional("report", "FILE"),
          optional("listed-path", "KEY"), optional("stage-key", "KEY"), optional("pending", "signoff/pending"),
          optional("row", "FILE"), optional("case", "NAME"), optional("label", "TEXT")},
         "",
         "Compare OpenSTA's path delay with ngspice's, rise and fall, within 10%, check that OpenSTA took each "
         "stage's arc by its when, recompute stage 1 from its table within 1%, and hold each stage within 10% of "
         "ngspice. With --stage-key, a key that stands in --pending makes a stage miss a listed miss, while the "
         "rest must pass and some stage must still miss. With --listed-path the library is the check copy of arcs "
         "that the written library leaves out: the key must stand in --pending and the path delay must miss. "
         "--row writes the case's summary line for check paths report, named by --case and --label.",
         check::paths_compare_command},
        {{"check", "paths", "report"},
         {required("pending", "signoff/pending"), required("corner", "tt_150C_1v80"), required("title", "TEXT"),
          required("made", "TEXT"), required("report", "FILE")},
         "ROW_FILE...",
         "Write one corner's summary of the timed-path cases from their row files. It fails on a case that failed, "
         "on a missing or garbled row file, and on a missed-path row of the corner in --pending that no listed "
         "case shows.",
         check::paths_report_command},
        {{"check", "capacitance", "compare"},
         {required("lib", "FILE"), required("cell", "NAME"), required("netlist", "FILE"), required("tox-n", "M"),
          required("tox-p", "M"), optional("report", "FILE")},
         "", "Compare pin capacitance with the gate-oxide estimate.", check::capacitance_command},
        {{"check", "kit"},
         {required("library", "hd"), required("kinds", "plain,extracted"), required("cells", "a21oi_2,..."),
          required("runs", "DIR"), required("report", "FILE"), required("plots", "DIR"), required("note", "TEXT"),
          optional("sections", "tt,ss,ff"), optional("families", "leakage_corner,combined"),
          optional("pending", "signoff/pending"), optional("lib", "FILE,..."), optional("lib-kind", "extracted"),
          optional("append", "FILE,..."), optional("errors", "DIR")},
         "",
         "Compare every state of every cell at the shipped corners of the given sections (default every section) "
         "with the kit's tables, on each netlist kind and model family (default the leakage corner). With --pending "
         "the misses are held to the pending list and --lib to the gate; without it nothing is judged. --note is "
         "written under the title, and each --append file, which must begin with a ## heading, after the report.",
         check::kit_command},
        {{"check", "kit-timing"},
         {required("lib", "FILE"), required("kit-lib", "FILE"), required("cells", "CELL,..."),
          required("corner", "tt_025C_1v80"), required("kind", "plain|extracted"), required("bound", "PCT"),
          required("report", "FILE"), optional("reference-csv", "FILE"), optional("made", "TEXT"),
          optional("note", "TEXT"), optional("pending", "signoff/pending")},
         "",
         "Compare the delay and slew tables of a validation library with the kit's Liberty of the same corner, as "
         "signoff's reference check does: every grid point of the validation tables against the kit's table of the "
         "matching group interpolated there. It fails when the median of the absolute errors exceeds --bound, when "
         "a validation group has no counterpart, when a validation point lies outside the kit's table and when the "
         "units differ. With --reference-csv it pairs the entries one to one with signoff's reference table and "
         "also fails when a row or entry is unpaired, when an own or kit value differs by more than 0.5% and "
         "0.05 ps, or when the medians lie more than 0.05 points apart. With --pending, the kit's groups of a pin "
         "that a missed-path row of the corner leaves out are not compared, and a validation group of one fails.",
         check::kit_timing_command},
        {{"check", "twins"},
         {required("report", "FILE"), required("cell", "a21oi_2"), required("state", "WHEN"),
          required("corner", "tt_150C_1v80"), optional("device-hd", "DIR"), optional("device-hdll", "DIR"),
          optional("count-hd", "N"), optional("count-hdll", "N")},
         "",
         "Recompute one printed hd/hdll ratio of the twin report from its two printed values, and set it against "
         "single off devices of each library.",
         check::twins_command},
        {{"check", "mapping", "techmap"},
         {required("lib", "FILE"), required("out", "FILE"), required("settings", "FILE")},
         "",
         "Write the Yosys techmap of a Liberty's cells from their functions: each of Yosys's gate types and LUT "
         "masks onto a cell that computes it, pin for pin, and the settings of the mapping script (LUT size, the "
         "abc -g gate types and the flops for dfflibmap).",
         check::mapping_techmap_command},
        {{"check", "mapping", "compare"},
         {required("lib", "FILE"), required("log", "FILE"), required("status", "N"), optional("made", "TEXT"),
          optional("report", "FILE")},
         "",
         "Judge the log of the Yosys mapping script: it fails on a non-zero status, any warning or error line, a "
         "missing equivalence proof, a missing or unreadable stat -liberty section, a cell that is not a cell of "
         "the Liberty, and a design mapped to no cell.",
         check::mapping_compare_command},
        {{"check", "misses"}, {required("pending", "signoff/pending")}, "MISSES_FILE...",
         "Check that every arc left out stands in the pending list.", check::misses_command},
    };
}

bool starts_with_words(const std::vector<std::string>& words, const std::vector<std::string>& prefix)
{
    return words.size() >= prefix.size() && std::equal(prefix.begin(), prefix.end(), words.begin());
}

// Commands that continue the longest known start of the words, for the message about an incomplete command
std::vector<std::string> continuations(const std::vector<std::string>& words, std::string& start)
{
    std::vector<std::string> lines;
    for (size_t length = words.size(); length > 0; --length) {
        const std::vector<std::string> prefix(words.begin(), words.begin() + static_cast<long>(length));
        for (const auto& command : commands())
            if (starts_with_words(command.words, prefix)) lines.push_back(join(command.words, " "));
        if (!lines.empty()) {
            start = join(prefix, " ");
            break;
        }
    }
    return lines;
}

void check_positionals(const Command& command, const Args& args)
{
    const size_t count = args.positional().size();
    if (command.positional.empty() && count > 0)
        throw UsageError("unexpected argument '" + args.positional().front() + "'");
    if (command.positional.empty()) return;
    const bool many = ends_with(command.positional, "...");
    if (count == 0) throw UsageError("missing " + command.positional);
    if (!many && count > 1) throw UsageError("one " + command.positional + " only");
}

}  // namespace

const std::vector<Command>& commands()
{
    static const std::vector<Command> table = build_commands();
    return table;
}

std::string usage_line(const Command& command)
{
    std::string line = "omber " + join(command.words, " ");
    for (const auto& option : command.options) {
        const std::string text = "--" + option.name + (option.value.empty() ? "" : " " + option.value);
        line += " " + (option.required ? text : "[" + text + "]");
    }
    if (!command.positional.empty()) line += " " + command.positional;
    return line;
}

std::string usage()
{
    std::string text = "usage: omber COMMAND [OPTIONS]\n       omber COMMAND --help\n\n";
    for (const auto& command : commands()) text += "  " + usage_line(command) + "\n      " + command.summary + "\n";
    text += "\nexit status:\n"
            "  0  done\n"
            "  1  failed: bad input, a failed run or a failed check\n"
            "  2  usage error: an unknown command or option, or a missing one\n"
            "  3  cache fetch only: the cache holds no log for the deck\n"
            "  4  cache fetch only: the run folder has nothing to run\n";
    return text;
}

Args parse_arguments(const Command& command, const std::vector<std::string>& rest)
{
    std::set<std::string> options, flags;
    for (const auto& option : command.options) (option.value.empty() ? flags : options).insert(option.name);
    const Args args(rest, options, flags);
    for (const auto& option : command.options)
        if (option.required && args.get_or(option.name, "").empty())
            throw UsageError("option --" + option.name + " is required");
    check_positionals(command, args);
    return args;
}

int run(const std::vector<std::string>& words, std::ostream& out, std::ostream& err)
{
    const Command* match = nullptr;
    try {
        if (words.empty()) throw UsageError("no command given");
        if (words.size() == 1 && (words[0] == "help" || words[0] == "--help" || words[0] == "-h")) {
            out << usage();
            return exit_done;
        }
        for (const auto& command : commands())
            if (starts_with_words(words, command.words) && (!match || command.words.size() > match->words.size()))
                match = &command;
        if (!match) {
            std::string start;
            const auto known = continuations(words, start);
            if (known.empty()) throw UsageError("unknown command '" + words[0] + "'");
            throw UsageError("'" + start + "' needs one of: " + join(known, "; "));
        }
        const std::vector<std::string> rest(words.begin() + static_cast<long>(match->words.size()), words.end());
        if (std::find(rest.begin(), rest.end(), "--help") != rest.end()) {
            out << "usage: " << usage_line(*match) << "\n" << match->summary << "\n";
            return exit_done;
        }
        return match->run(parse_arguments(*match, rest));
    } catch (const UsageError& error) {
        err << "omber: usage error: " << error.what() << "\n";
        if (match)
            err << "usage: " << usage_line(*match) << "\n";
        else
            err << usage();
        return exit_usage;
    } catch (const std::exception& error) {
        err << "omber: error: " << error.what() << "\n";
        return exit_failed;
    }
}

}  // namespace omber::cli
