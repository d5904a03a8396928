// Command line, exit statuses and small cases from the fault draw
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers.hpp>

#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

#include "cli/cli.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "corners/corners.hpp"
#include "helpers.hpp"
#include "liberty/parser.hpp"
#include "twins/twins.hpp"

using namespace omber;

namespace {

struct Outcome {
    int status = -1;
    std::string out, err;
};

Outcome run_omber(const std::vector<std::string>& words)
{
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = cli::run(words, out, err);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

std::set<std::string> printed_options(const std::string& text)
{
    std::set<std::string> names;
    const std::regex option("--([a-z][a-z0-9-]*)");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), option); it != std::sregex_iterator(); ++it)
        if ((*it)[1] != "help") names.insert((*it)[1]);
    return names;
}

}  // namespace

TEST_CASE("every subcommand answers --help with exactly the options it accepts", "[cli]")
{
    for (const auto& command : cli::commands()) {
        const std::string name = join(command.words, " ");
        INFO(name);
        auto words = command.words;
        words.push_back("--help");
        const Outcome help = run_omber(words);
        CHECK(help.status == cli::exit_done);
        const auto printed = printed_options(help.out);

        std::set<std::string> declared;
        for (const auto& option : command.options) declared.insert(option.name);
        CHECK(printed == declared);

        // Every printed option is accepted, and one it does not print is refused
        for (const auto& option : command.options) {
            std::vector<std::string> rest = {"--" + option.name};
            if (!option.value.empty()) rest.push_back("x");
            try {
                cli::parse_arguments(command, rest);
            } catch (const UsageError& error) {
                CHECK(std::string(error.what()).find("unknown option") == std::string::npos);
            }
        }
        CHECK_THROWS_WITH(cli::parse_arguments(command, {"--nokit-option", "1"}), "unknown option --nokit-option");
    }
}

TEST_CASE("the full usage lists every subcommand and each exit status", "[cli]")
{
    const Outcome help = run_omber({"--help"});
    CHECK(help.status == cli::exit_done);
    for (const auto& command : cli::commands()) CHECK(help.out.find(cli::usage_line(command)) != std::string::npos);
    for (const char* status : {"  0  ", "  1  ", "  2  ", "  3  ", "  4  "}) CHECK(help.out.find(status) != std::string::npos);
}

TEST_CASE("a usage error exits 2 and never with the status that means nothing to run", "[cli]")
{
    const std::vector<std::vector<std::string>> mistakes = {
        {},
        {"nokit"},
        {"check"},
        {"check", "playback"},
        {"parse"},
        {"parse", "a", "b"},
        {"cache", "fetch"},
        {"corners", "stray"},
        {"deck", "leakage", "--nokit", "1"},
        {"deck", "timing", "--library"},
        {"liberty", "merge", "--library", "hd", "--corner", "tt_150C_1v80", "--out", "x.lib"},
    };
    for (const auto& words : mistakes) {
        INFO(join(words, " "));
        const Outcome outcome = run_omber(words);
        CHECK(outcome.status == cli::exit_usage);
        CHECK(outcome.status != cli::exit_nothing_to_run);
        CHECK(outcome.err.find("usage") != std::string::npos);
    }
}

TEST_CASE("an incomplete command names the commands that complete it", "[cli]")
{
    const Outcome outcome = run_omber({"check"});
    CHECK(outcome.err.find("capacitance compare") != std::string::npos);
    CHECK(outcome.err.find("playback deck") != std::string::npos);
}

TEST_CASE("a corner that is neither shipped nor a target is refused, naming the known ones", "[cli][kit]")
{
    pdk_root_for_tests();
    CHECK(require_known_corner("hd", "tt_150C_1v80").temperature == 150);
    CHECK(require_known_corner("hd", "tt_100C_1v80").temperature == 100);
    CHECK(require_known_corner("hdll", "ss_150C_1v44").voltage == 1.44);

    // A made-up supply, a section the library does not ship, and an hd supply that hdll lacks
    for (const auto& [library, corner] : std::vector<std::pair<std::string, std::string>>{
             {"hd", "tt_150C_9v99"}, {"hd", "sf_150C_1v80"}, {"hd", "ff_150C_1v95"}, {"hdll", "ss_150C_1v60"}}) {
        INFO(library + " " + corner);
        try {
            require_known_corner(library, corner);
            FAIL("accepted");
        } catch (const Error& error) {
            const std::string message = error.what();
            CHECK(message.find("known corners") != std::string::npos);
            CHECK(message.find(library == "hd" ? "tt_100C_1v80" : "tt_025C_1v80") != std::string::npos);
        }
    }
}

TEST_CASE("a deck for an unknown corner fails before any file is written", "[cli][kit]")
{
    pdk_root_for_tests();
    const auto dir = scratch_path("omber_test_unknown_corner");
    std::filesystem::remove_all(dir);
    const std::string deck = (dir / "deck.sp").string();
    for (const std::string kind : {"leakage", "timing"}) {
        std::vector<std::string> words = {"deck", kind, "--library", "hd", "--kind", "plain", "--cell", "a21oi_2",
                                          "--corner", "tt_150C_9v99", "--out", deck};
        if (kind == "leakage") words.insert(words.end(), {"--temps", "125,150", "--models", "leakage_corner"});
        else words.insert(words.end(), {"--round", "0"});
        const Outcome outcome = run_omber(words);
        CHECK(outcome.status == cli::exit_failed);
        CHECK(outcome.err.find("known corners") != std::string::npos);
        CHECK_FALSE(std::filesystem::exists(dir));
    }
}

TEST_CASE("a group named like a cell is not a cell group", "[liberty]")
{
    const std::string text = "library (x) {\n  test_cell (X) {\n  }\n  cell (Y) {\n  }\n}\n";
    CHECK(liberty::list_cells(text) == std::vector<std::string>{"Y"});
    CHECK_THROWS_AS(liberty::extract_cell_text(text, "X"), Error);
    CHECK(liberty::list_cells("cell (A) {\n}\n") == std::vector<std::string>{"A"});
}

TEST_CASE("a subcircuit without ports is still a netlist cell", "[twins]")
{
    const auto names = netlist_cell_names(".subckt nokit__fill_1\n.ends\n.SUBCKT nokit__inv_1 A Y\n.ends\n* .subckt nokit__comment\n");
    CHECK(names == std::set<std::string>{"nokit__fill_1", "nokit__inv_1"});
}

TEST_CASE("a table column that is not there is an error", "[tsv]")
{
    const Tsv table = parse_tsv("a\tb\n1\t2\n", "case");
    CHECK(table.at(0, "b") == "2");
    CHECK_THROWS_WITH(table.at(0, "c"), "table has no column 'c'");
    CHECK_THROWS_WITH(parse_tsv("a\tb\n1\t2\n", "case").at(0, "ab"), "table has no column 'ab'");
}

TEST_CASE("the device deck gives each sa:sb pair its own instance, and a garbled pair fails", "[cli][check]")
{
    const auto dir = scratch_path("omber_device_deck");
    std::filesystem::create_directories(dir);
    const std::string deck = (dir / "deck.sp").string();
    const std::vector<std::string> base = {"check", "device", "deck", "--lib", case_path("sta/test_cell.lib"),
                                           "--model", "sky130_fd_pr__pfet_01v8_hvt", "--w", "1", "--l", "0.15",
                                           "--polarity", "p", "--out", deck};
    auto with = [&](const std::string& lengths) {
        auto words = base;
        words.push_back("--lengths");
        words.push_back(lengths);
        return run_omber(words);
    };

    REQUIRE(with("2.4:0.36,1.98:0.78").status == cli::exit_done);
    const std::string text = read_file(deck);
    CHECK(text.find("XDEVICE0 drain source source bulk sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=2.4 sb=0.36") !=
          std::string::npos);
    CHECK(text.find("XDEVICE1 drain source source bulk sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=1.98 sb=0.78") !=
          std::string::npos);

    for (const std::string garbled : {"2.4", "2.4:x", "0:0.36", "-1:0.36", ""}) {
        INFO(garbled);
        CHECK(with(garbled).status != cli::exit_done);
    }

    REQUIRE(run_omber(base).status == cli::exit_done);
    CHECK(read_file(deck).find("XDEVICE drain source source bulk sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n") !=
          std::string::npos);
}
