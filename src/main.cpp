// omber command line
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "check/checks.hpp"
#include "common/args.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/tsv.hpp"
#include "common/text.hpp"
#include "corners/corners.hpp"
#include "corners/kits.hpp"
#include "corners/report.hpp"
#include "flow/characterise.hpp"
#include "flow/context.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"
#include "netlist/netlist.hpp"
#include "run/cache.hpp"
#include "run/parse.hpp"
#include "twins/twins.hpp"

using namespace omber;

namespace {

const char* usage = R"(usage: omber COMMAND ...

  corners [--out build/corners.tsv] [--report reports/corners.md]
  twins [--out build/twins.tsv] [--report reports/twins.md]
  netlist --library hd --kind plain --cells a21oi_2,... --out-dir DIR
  deck leakage --library hd --kind plain --cell a21oi_2 --corner tt_150C_1v80 --temps 125,150 --out DIR/deck.sp
  deck timing --library hd --kind plain --cell a21oi_2 --corner tt_150C_1v80 --round N [--previous DIR,...] --out DIR/deck.sp
  cache fetch RUN_DIR
  parse RUN_DIR [--exit-status N] [--store]
  liberty cell --library hd --kind plain --cell a21oi_2 --corner tt_150C_1v80 --leakage DIR --timing DIR,... --out FILE --misses FILE [--report FILE]
  liberty merge --library hd --corner tt_150C_1v80 --out FILE CELL_FILE...
  check playback deck --lib FILE --library hd --out DIR/deck.sp
  check playback compare --lib FILE --run DIR [--report FILE]
  check device deck --library hd --cell a21oi_2 --corner tt_150C_1v80 --out DIR/deck.sp
  check device compare --library hd --cell a21oi_2 --corner tt_150C_1v80 --leakage DIR --run DIR [--report FILE]
  check sta design --lib FILE --cell NAME --out-dir DIR
  check sta compare --lib FILE --cell NAME --duties "A1 0.2 ..." --sta-log FILE [--report FILE]
  check misses --pending signoff/pending MISSES_FILE...
)";

std::vector<std::string> tail(const std::vector<std::string>& words, size_t from)
{
    return std::vector<std::string>(words.begin() + static_cast<long>(std::min(from, words.size())), words.end());
}

void write_out(const std::string& path, const std::string& text)
{
    write_file_atomic(path, text);
    std::cerr << "omber: wrote " << path << "\n";
}

int command_corners(const std::vector<std::string>& words)
{
    const Args args(words, {"out", "report"}, {});
    std::vector<ShippedCorner> shipped;
    for (const auto& key : library_keys()) {
        const auto corners = read_shipped_corners(key);
        shipped.insert(shipped.end(), corners.begin(), corners.end());
        std::cerr << "omber: read " << corners.size() << " shipped " << key << " corners\n";
    }
    const auto targets = plan_targets(shipped, {"tt", "ss"}, {125, 150});
    write_out(args.get_or("out", "build/corners.tsv"), corners_tsv(shipped, targets));
    if (!args.get_or("report", "").empty())
        write_out(args.get("report"), corners_report(shipped, targets, "omber corners --report " + args.get("report")));
    return 0;
}

int command_twins(const std::vector<std::string>& words)
{
    const Args args(words, {"out", "report"}, {});
    const auto rows = confirm_twins(twin_cells(), library_keys());
    write_out(args.get_or("out", "build/twins.tsv"), twins_tsv(rows));
    if (!args.get_or("report", "").empty())
        write_out(args.get("report"), twins_report(rows, "omber twins --report " + args.get("report")));
    return 0;
}

int command_netlist(const std::vector<std::string>& words)
{
    const Args args(words, {"library", "kind", "cells", "out-dir"}, {});
    const LibraryInfo library = library_info(args.get("library"));
    if (args.get("kind") != "plain") throw Error("netlist kind '" + args.get("kind") + "' is not built yet");
    if (library.netlist_format != "spice") throw Error("library " + library.key + ": CDL import is not built yet");
    std::vector<std::string> cells;
    for (const auto& cell : args.list("cells")) cells.push_back(full_cell_name(library, cell));
    const auto subckts = netlist::parse_spice(read_file(library.netlist), library.netlist, cells);
    for (const auto& cell : cells)
        write_out(args.get("out-dir") + "/" + cell + ".spice",
                  netlist::write_subckt(subckts.at(cell), std::filesystem::path(library.netlist).filename().string()));
    return 0;
}

int command_deck(const std::vector<std::string>& words)
{
    if (words.empty()) throw Error("deck needs leakage or timing");
    const Args args(tail(words, 1), {"library", "kind", "cell", "corner", "temps", "out", "round", "previous"}, {});
    const auto context = flow::load_cell(args.get("library"), args.get("kind"), args.get("cell"), args.get("corner"));
    const std::string out = args.get("out");
    const std::string dir = std::filesystem::path(out).parent_path().string();
    make_directories(dir);
    if (words[0] == "leakage") {
        write_out(out, flow::leakage_deck_text(context, dir, args.numbers("temps")));
        return 0;
    }
    if (words[0] == "timing") {
        const size_t round = static_cast<size_t>(parse_integer(args.get("round"), "--round"));
        std::vector<std::string> previous;
        if (!args.get_or("previous", "").empty()) previous = args.list("previous");
        const std::string text = flow::timing_deck_text(context, dir, round, previous);
        std::filesystem::remove(out);
        if (text.empty()) {
            // Nothing to simulate: leave an empty result table in place of a run
            write_out(dir + "/OMBER_TIM.tsv", "pin\tside\tslew\tload\tdelay_in_rise\tslew_in_rise\tdelay_in_fall\tslew_in_fall\tv_mid\tv_end\n");
            write_out(dir + "/no_points", "round " + std::to_string(round) + " adds no point\n");
            return 0;
        }
        std::filesystem::remove(dir + "/no_points");
        write_out(out, text);
        return 0;
    }
    throw Error("unknown deck kind " + words[0]);
}

int command_cache(const std::vector<std::string>& words)
{
    if (words.size() != 2 || words[0] != "fetch") throw Error("usage: omber cache fetch RUN_DIR");
    const std::string dir = words[1];
    if (run::run_has_no_points(dir)) {
        std::cerr << "omber: " << dir << " has no points to run\n";
        return 4;
    }
    const std::string key = run::cache_key(dir + "/deck.sp");
    if (run::fetch(dir, key)) {
        write_file_atomic(dir + "/key", key + "\n");
        std::cerr << "omber: " << dir << " log taken from cache " << key.substr(0, 12) << "\n";
        return 0;
    }
    return 3;
}

int command_parse(const std::vector<std::string>& words)
{
    const Args args(words, {"exit-status"}, {"store"});
    if (args.positional().size() != 1) throw Error("usage: omber parse RUN_DIR [--exit-status N] [--store]");
    const std::string dir = args.positional()[0];
    const std::string deck_path = dir + "/deck.sp";
    const std::string log_path = dir + "/run.log";

    // Drop old tables first, so a failed parse leaves nothing to read
    for (const auto& file : std::filesystem::directory_iterator(dir))
        if (file.path().extension() == ".tsv") std::filesystem::remove(file.path());

    const long status = parse_integer(args.get_or("exit-status", "0"), "--exit-status");
    if (!file_exists(log_path)) throw Error(log_path + " is missing");
    const std::string deck = read_file(deck_path);
    const auto tables = run::parse_log(run::read_expectations(deck), read_file(log_path), log_path);
    if (status != 0) throw Error(dir + ": ngspice exited with status " + std::to_string(status));

    for (const auto& [tag, table] : tables) write_out(dir + "/" + tag + ".tsv", format_tsv(table));
    if (args.flag("store")) {
        const std::string key = run::cache_key(deck_path);
        run::store(key, dir, run::key_material(deck_path, run::ngspice_version(), run::ngspice_spinit()));
        write_file_atomic(dir + "/key", key + "\n");
        std::cerr << "omber: stored " << dir << " as " << key.substr(0, 12) << "\n";
    }
    return 0;
}

std::string corner_comment_150(double temperature)
{
    return temperature > model_temperature_limit ? extrapolation_note() : "";
}

int command_liberty(const std::vector<std::string>& words)
{
    if (words.empty()) throw Error("liberty needs cell or merge");
    if (words[0] == "cell") {
        const Args args(tail(words, 1),
                        {"library", "kind", "cell", "corner", "leakage", "timing", "out", "report", "misses"}, {});
        const auto context = flow::load_cell(args.get("library"), args.get("kind"), args.get("cell"), args.get("corner"));
        const auto result = flow::build_cell(context, args.get("leakage"), args.list("timing"));
        write_out(args.get("out"), liberty::write_cell(result.model, context.shipped));
        Tsv misses;
        misses.header = {"key", "error"};
        for (const auto& miss : result.misses) {
            misses.rows.push_back({miss.key, miss.error});
            std::cerr << "omber: " << miss.key << " left out: " << miss.error << "\n";
        }
        write_out(args.get("misses"), format_tsv(misses, "Arcs left out of the Liberty, written by omber liberty cell"));
        if (!args.get_or("report", "").empty()) {
            const std::string title = "# " + context.cell + " at " + context.corner + "\n\n";
            const std::string made = "Generated by `omber liberty cell` (make liberty) from the leakage run in " +
                                     args.get("leakage") + " and the timing rounds in " + args.get("timing") +
                                     " (hd, plain netlist).\n\n";
            write_out(args.get("report"), title + made + result.report);
        }
        return 0;
    }
    if (words[0] == "merge") {
        const Args args(tail(words, 1), {"library", "corner", "out"}, {});
        const std::string library_key = args.get("library");
        const LibraryInfo library = library_info(library_key);
        const CornerName corner = parse_corner_name(args.get("corner"));
        const auto shipped = read_shipped_corners(library_key);
        std::vector<std::string> cells;
        for (const auto& path : args.positional()) cells.push_back(read_file(path));
        if (cells.empty()) throw Error("liberty merge needs cell files");

        liberty::HeaderSpec spec;
        spec.shipped = header_for(shipped, library_key, corner).facts;
        spec.corner = format_corner_name(corner);
        spec.library_name = library.prefix + "__" + spec.corner;
        spec.temperature = corner.temperature;
        spec.voltage = corner.voltage;
        spec.template_sizes = liberty::template_sizes_in(cells);
        spec.comments = {
            "Generated by omber liberty merge (make liberty) from omber's own ngspice runs on the kit's combined "
            "device models; units, thresholds and slew derate are those of " +
                std::filesystem::path(header_for(shipped, library_key, corner).file).filename().string() + ".",
            "Each leakage_power value is the sum of the VPWR and VPB parts, written under related_pg_pin VPWR.",
        };
        if (!corner_comment_150(corner.temperature).empty()) spec.comments.push_back(corner_comment_150(corner.temperature));
        const std::string text = liberty::merge(spec, cells);
        liberty::parse_library(text, args.get("out"));
        write_out(args.get("out"), text);
        return 0;
    }
    throw Error("unknown liberty command " + words[0]);
}

int run_command(const std::vector<std::string>& words)
{
    if (words.empty()) {
        std::cerr << usage;
        return 2;
    }
    const std::string command = words[0];
    const auto rest = tail(words, 1);
    if (command == "corners") return command_corners(rest);
    if (command == "twins") return command_twins(rest);
    if (command == "netlist") return command_netlist(rest);
    if (command == "deck") return command_deck(rest);
    if (command == "cache") return command_cache(rest);
    if (command == "parse") return command_parse(rest);
    if (command == "liberty") return command_liberty(rest);
    if (command == "check") return check::command_check(rest);
    if (command == "help" || command == "--help") {
        std::cout << usage;
        return 0;
    }
    throw Error("unknown command " + command);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run_command(std::vector<std::string>(argv + 1, argv + argc));
    } catch (const std::exception& error) {
        std::cerr << "omber: error: " << error.what() << "\n";
        return 1;
    }
}
