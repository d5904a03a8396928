// Variability deck, model bins and grid checks
#include <catch2/catch_test_macros.hpp>

#include <algorithm>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "deck/bins.hpp"
#include "deck/decks.hpp"
#include "flow/characterise.hpp"
#include "helpers.hpp"
#include "model/table.hpp"
#include "netlist/netlist.hpp"
#include "report/variability_report.hpp"
#include "run/parse.hpp"

using namespace omber;

namespace {

deck::VariabilityDeck inverter_deck(const std::string& grid, long samples)
{
    deck::VariabilityDeck deck;
    auto& setup = deck.leakage.setup;
    setup.title = "test deck";
    setup.models = ".lib \"/nokit/models.lib\" tt_mm";
    setup.netlist = "cells.spice";
    setup.cell = "nokit__inv_1";
    setup.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.inputs = {"A"};
    setup.outputs = {"Y"};
    setup.vdd = 1.8;
    deck.leakage.conditions = {{1.8, {125, 150}}};
    deck.leakage.states = {{"A", {{"A", true}}, ""}, {"!A", {{"A", false}}, ""}};
    deck.cards = {{"x0", "x1.x0:nshort_model.40", 1.1932e-8, 2.1859e-8},
                  {"x1", "x1.x1:phighvt_model.40", -1.176e-8, 9.364e-9}};
    deck.grid = deck::cd_grid(grid);
    deck.samples = samples;
    deck.seed_base = 1000;
    return deck;
}

// Lines of the deck from each reset to the first op after it, with the seeding lines before the reset first
std::vector<std::vector<std::string>> run_setups(const std::string& text)
{
    std::vector<std::vector<std::string>> setups;
    std::vector<std::string> current;
    std::string seeding;
    for (const auto& raw : split_lines(text)) {
        const std::string line = trim(raw);
        if (starts_with(line, "setseed") || starts_with(line, "let seed")) seeding += line + "\n";
        if (line == "reset") current = {seeding};
        if (!current.empty()) current.push_back(line);
        if (line == "op" && !current.empty()) {
            setups.push_back(current);
            current.clear();
            seeding.clear();
        }
    }
    return setups;
}

// One read-back line of the test deck at grid point 0, the corner with dpoly -5.5 nm and dactive -22.5 nm
std::string cd_line(const std::string& wint_x1)
{
    return "OMBER_CD 0 0 1.8 leak 1.7432e-08 -6.41e-10 1.7432e-08 -6.41e-10 -6.26e-09 " + wint_x1;
}

const std::string cd_deck =
    "*@ OMBER_CD keys=grid,sample,supply,run values=lint_x0,wint_x0,lint_x1,wint_x1,lint_x2,wint_x2\n"
    "*@ OMBER_CD grid=0 sample=0 supply=1.8 run=leak\n"
    "*@ OMBER_CD want grid=0 lint_x0=1.7432e-08 wint_x0=-6.41e-10 lint_x1=1.7432e-08 wint_x1=-6.41e-10 "
    "lint_x2=-6.26e-09 wint_x2=-1.3136e-08\n";

void parse_cd(const std::string& log, const std::string& deck_text = cd_deck)
{
    run::parse_log(run::read_expectations(deck_text), log, "run.log");
}

std::vector<deck::ModelBin> edge_bins(bool wide_first)
{
    std::string wide = ".model nch.32 nmos\n+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6\n"
                       "+ lint = {1E-8-sw_polycd} wint = {2E-8+sw_activecd}\n";
    std::string narrow = ".model nch.40 nmos\n+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6\n"
                         "+ lint = {3E-8-sw_polycd} wint = {4E-8+sw_activecd}\n";
    const std::string text = ".subckt nokit_nfet d g s b\n" + (wide_first ? wide + narrow : narrow + wide) + ".ends\n";
    return deck::read_bins(text, "bins.spice").at("nokit_nfet");
}

}  // namespace

TEST_CASE("the full grid has six poly and five active offsets, the centre one point", "[variability]")
{
    const auto full = deck::cd_grid("full");
    REQUIRE(full.size() == 30);
    CHECK(full.front().dpoly_nm == -5.5);
    CHECK(full.front().dactive_nm == -22.5);
    CHECK(full.back().dpoly_nm == 5.5);
    CHECK(full.back().dactive_nm == 22.5);
    CHECK(std::count_if(full.begin(), full.end(), [](const deck::GridPoint& p) { return p.dpoly_nm == -4.125; }) == 5);
    CHECK(full[5].dpoly_nm == -4.125);
    CHECK(full[10].dpoly_nm == -2.75);

    // The specification's 5 by 5 in equal steps, and the one offset added with its reason
    const auto& specified = deck::specified_grid();
    CHECK(specified.dpoly_nm == std::vector<double>{-5.5, -2.75, 0, 2.75, 5.5});
    CHECK(specified.dactive_nm == std::vector<double>{-22.5, -11.25, 0, 11.25, 22.5});
    REQUIRE(specified.added.size() == 1);
    CHECK(specified.added[0].axis == "dpoly");
    CHECK(specified.added[0].offset_nm == -4.125);
    CHECK(specified.added[0].reason.find("+7.0%") != std::string::npos);

    const auto centre = deck::cd_grid("centre");
    REQUIRE(centre.size() == 1);
    CHECK(centre.front().dpoly_nm == 0);
    CHECK(centre.front().dactive_nm == 0);
    CHECK_THROWS_AS(deck::cd_grid("nokit"), Error);
    CHECK_THROWS_AS(deck::cd_grid(""), Error);
}

TEST_CASE("sample k of every grid point is seeded with the seed base plus k before its reset", "[variability]")
{
    const std::string text = deck::variability_deck(inverter_deck("full", 3));
    const auto setups = run_setups(text);

    // Per grid point, sample 0, its gmin rerun and the loop each start from one seeded reset
    REQUIRE(setups.size() == 30 * 3);
    for (const auto& setup : setups) CHECK(!setup.front().empty());
    size_t nominal = 0, looped = 0;
    for (const auto& setup : setups) {
        if (setup.front() == "setseed 1000\n") ++nominal;
        if (setup.front() == "let seed = 1000 + $sample\nsetseed $&seed\n") ++looped;
    }
    CHECK(nominal == 30 * 2);
    CHECK(looped == 30);
    CHECK(text.find("foreach sample 1 2 3\n") != std::string::npos);

    // Mismatch off for sample 0 and on again before sample 1, at every grid point
    size_t off = 0, on = 0, position = 0;
    while ((position = text.find("alterparam MC_MM_SWITCH=0\n", position)) != std::string::npos) {
        ++off;
        const size_t back_on = text.find("alterparam MC_MM_SWITCH=1\n", position);
        REQUIRE(back_on != std::string::npos);
        CHECK(back_on < text.find("foreach sample", position));
        position = back_on;
        ++on;
    }
    CHECK(off == 30);
    CHECK(on == 30);

    const auto expectations = run::read_expectations(text);
    CHECK(expectations.at("OMBER_LEAK").order.size() == 30 * 4 * 2 * 2);
    CHECK(expectations.at("OMBER_GMIN").order.size() == 30 * 1 * 2 * 2);
    CHECK(expectations.at("OMBER_CD").order.size() == 30 * 5);
    CHECK(expectations.at("OMBER_SECTION").order.size() == 1);
}

TEST_CASE("each temperature and state follows its run's reset, altermods and read-back with no reset of its own",
          "[variability]")
{
    const std::string text = deck::variability_deck(inverter_deck("full", 1));
    const auto setups = run_setups(text);
    REQUIRE(setups.size() == 30 * 3);
    for (const auto& setup : setups) {
        const auto at = [&](const std::string& line) {
            return std::find(setup.begin(), setup.end(), line) - setup.begin();
        };
        const auto echo = std::find_if(setup.begin(), setup.end(),
                                       [](const std::string& line) { return starts_with(line, "echo \"OMBER_CD "); });
        REQUIRE(echo != setup.end());
        for (const std::string card : {"x1.x0:nshort_model.40", "x1.x1:phighvt_model.40"}) {
            size_t altermods = 0;
            for (const auto& line : setup) {
                if (!starts_with(line, "altermod " + card + " ")) continue;
                ++altermods;
                // One parameter a line, because a second one is dropped without a message
                CHECK(split_whitespace(line).size() == 5);
                CHECK(at(line) > at("reset"));
                CHECK(at(line) < echo - setup.begin());
            }
            CHECK(altermods == 2);
            CHECK(at("let lint_" + card.substr(3, 2) + " = @" + card + "[lint]") < echo - setup.begin());
        }

        // The temperature loop opens after the read-back and sets the temperature before the first op
        const auto loop = at("foreach temperature 125 150");
        CHECK(loop > echo - setup.begin());
        CHECK(at("option temp=$temperature") == loop + 1);
        CHECK(at("op") > loop + 1);
    }

    // Every op between two resets: 2 temperatures loop over the text of 2 states
    size_t ops = 0, resets = 0;
    for (const auto& raw : split_lines(text)) {
        const std::string line = trim(raw);
        if (line == "op") ++ops;
        if (line == "reset") ++resets;
    }
    CHECK(resets == 30 * 3);
    CHECK(ops == 30 * 3 * 2);

    // Grid point 0 is the corner dpoly -5.5 nm, dactive -22.5 nm
    CHECK(text.find("altermod x1.x0:nshort_model.40 lint = 1.7432e-08\n") != std::string::npos);
    CHECK(text.find("altermod x1.x0:nshort_model.40 wint = -6.41e-10\n") != std::string::npos);
    CHECK(text.find("altermod x1.x1:phighvt_model.40 lint = -6.26e-09\n") != std::string::npos);
    CHECK(text.find("altermod x1.x1:phighvt_model.40 wint = -1.3136e-08\n") != std::string::npos);
    CHECK(text.find("*@grid grid.tsv\n") != std::string::npos);
    CHECK(run::direct_ops_of(text));

    // The aids' notes are printed, whatever an spinit sets, because the guard reads them
    REQUIRE(text.find("unset printinfo\n") != std::string::npos);
    CHECK(text.find("unset printinfo\n") < text.find("\nop\n"));
}

TEST_CASE("variability deck refuses bad counts, no cards off the centre and no grid", "[variability]")
{
    auto deck = inverter_deck("centre", -1);
    CHECK_THROWS_AS(deck::variability_deck(deck), Error);
    deck = inverter_deck("centre", 0);
    CHECK_NOTHROW(deck::variability_deck(deck));
    deck.seed_base = 0;
    CHECK_THROWS_AS(deck::variability_deck(deck), Error);
    deck = inverter_deck("full", 1);
    deck.cards.clear();
    CHECK_THROWS_AS(deck::variability_deck(deck), Error);
    deck.grid = {{0, 0}, {0, 0.5}};
    CHECK_THROWS_AS(deck::variability_deck(deck), Error);
    deck.grid = {{0, 0}, {-0.5, 0}};
    CHECK_THROWS_AS(deck::variability_deck(deck), Error);
    deck = inverter_deck("centre", 1);
    deck.grid.clear();
    CHECK_THROWS_AS(deck::variability_deck(deck), Error);

    // A state with its own set-up lines, as a flip-flop's, needs a reset of its own
    deck = inverter_deck("centre", 1);
    deck.leakage.states.back().lines = ".nodeset v(Y)=0";
    CHECK_THROWS_AS(deck::variability_deck(deck), Error);
}

TEST_CASE("the anchor deck has no cards, so it holds no altermod and no read-back", "[variability]")
{
    auto deck = inverter_deck("centre", 2);
    deck.cards.clear();
    deck.leakage.setup.models = ".param mc_mm_switch=0 mc_pr_switch=0\n.include \"/nokit/leak.spice\"";
    const std::string text = deck::variability_deck(deck);
    CHECK(text.find("altermod") == std::string::npos);
    CHECK(text.find("OMBER_CD") == std::string::npos);
    CHECK(text.find("OMBER_SECTION") == std::string::npos);

    // Seeds and the mismatch switch as in the variability deck
    const auto setups = run_setups(text);
    REQUIRE(setups.size() == 3);
    CHECK(setups.front().front() == "setseed 1000\n");
    CHECK(setups.back().front() == "let seed = 1000 + $sample\nsetseed $&seed\n");
    const size_t off = text.find("alterparam MC_MM_SWITCH=0\n");
    const size_t on = text.find("alterparam MC_MM_SWITCH=1\n");
    REQUIRE(off != std::string::npos);
    REQUIRE(on != std::string::npos);
    CHECK(off < on);
    CHECK(on < text.find("foreach sample 1 2\n"));

    const auto expectations = run::read_expectations(text);
    CHECK(expectations.at("OMBER_LEAK").order.size() == 3 * 2 * 2);
    CHECK(expectations.at("OMBER_GMIN").order.size() == 1 * 2 * 2);
    CHECK(expectations.count("OMBER_CD") == 0);
}

TEST_CASE("a lint or wint read back unlike the value set fails the parse", "[variability][parse]")
{
    CHECK_NOTHROW(parse_cd(cd_line("-1.3136e-08\n")));

    // Six printed digits pass, a difference just past the tolerance fails, in either direction
    CHECK_NOTHROW(parse_cd(cd_line("-1.31362e-08\n")));
    CHECK_NOTHROW(parse_cd(cd_line("-1.31358e-08\n")));
    CHECK_THROWS_AS(parse_cd(cd_line("-1.31363e-08\n")), Error);
    CHECK_THROWS_AS(parse_cd(cd_line("-1.31357e-08\n")), Error);

    // The section's own wint, as left by an altermod that was dropped
    try {
        parse_cd(cd_line("9.364e-09\n"));
        FAIL("parser accepted a wint that was not set");
    } catch (const Error& error) {
        CHECK(std::string(error.what()).find("run.log:1: wint_x2 reads 9.364e-09") != std::string::npos);
    }
}

TEST_CASE("garbled or unusable want lines fail when the deck is read", "[variability][parse]")
{
    const std::string head =
        "*@ OMBER_CD keys=grid,run values=lint_x0,wint_x0\n"
        "*@ OMBER_CD grid=0,1 run=leak\n";
    CHECK_NOTHROW(run::read_expectations(head + "*@ OMBER_CD want grid=0 lint_x0=1e-8\n"));
    CHECK_THROWS_AS(run::read_expectations(head + "*@ OMBER_CD want grid=0 lint_x9=1e-8\n"), Error);
    CHECK_THROWS_AS(run::read_expectations(head + "*@ OMBER_CD want sample=0 lint_x0=1e-8\n"), Error);
    CHECK_THROWS_AS(run::read_expectations(head + "*@ OMBER_CD want grid=0 lint_x0=1e-8x\n"), Error);
    CHECK_THROWS_AS(run::read_expectations(head + "*@ OMBER_CD want grid=0 lint_x0\n"), Error);
    CHECK_THROWS_AS(run::read_expectations(head + "*@ OMBER_CD want grid=0\n"), Error);
    CHECK_THROWS_AS(run::read_expectations(head + "*@ OMBER_CD want grid=2 lint_x0=1e-8\n"), Error);
    CHECK_THROWS_AS(run::read_expectations(head + "*@ OMBER_CD want grid=0 lint_x0=1e-8 lint_x0=2e-8\n"), Error);
    CHECK_THROWS_AS(run::read_expectations(head + "*@ OMBER_CD want grid=0 lint_x0=1e-8\n"
                                                  "*@ OMBER_CD want grid=0 wint_x0=1e-8\n"),
                    Error);
    CHECK_THROWS_AS(run::read_expectations("*@ OMBER_CD want grid=0 lint_x0=1e-8\n" + head), Error);
}

TEST_CASE("a device on a shared bin edge takes the later card, whichever comes first", "[variability][bins]")
{
    for (bool wide_first : {true, false}) {
        const auto bins = edge_bins(wide_first);
        const std::string later = wide_first ? "nch.40" : "nch.32";
        // 0.15 um and 1 um as ngspice scales them from microns
        CHECK(deck::pick_bin(bins, 0.15 * 1e-6, 1.0 * 1e-6, "edge").card == later);
        CHECK(deck::pick_bin(bins, 0.15 * 1e-6, 0.999e-6, "inside").card == "nch.40");
        CHECK(deck::pick_bin(bins, 0.15 * 1e-6, 1.001e-6, "inside").card == "nch.32");
        CHECK_THROWS_AS(deck::pick_bin(bins, 0.15 * 1e-6, 3.001e-6, "past wmax"), Error);
        CHECK_THROWS_AS(deck::pick_bin(bins, 0.1499e-6, 1.0e-6, "below lmin"), Error);
    }
    const auto bins = edge_bins(true);
    CHECK(deck::card_lint(bins.front()) == 1e-8);
    CHECK(deck::card_wint(bins.back()) == 4e-8);
}

TEST_CASE("a card without bin limits or with another CD form is refused", "[variability][bins]")
{
    CHECK_THROWS_AS(deck::read_bins(".subckt a d\n.model n.1 nmos\n+ lmin = 1E-7 lmax = 2E-7 wmin = 1E-6\n.ends\n", "x"),
                    Error);
    CHECK_THROWS_AS(deck::read_bins("* nothing\n", "x"), Error);
    const auto bins = deck::read_bins(
        ".subckt a d\n.model n.1 nmos\n+ lmin = 1E-7 lmax = 2E-7 wmin = 1E-6 wmax = 2E-6\n+ lint = {sw_polycd}\n"
        "+ wint = '2E-8+sw_activecd'\n.ends\n",
        "x");
    CHECK_THROWS_AS(deck::card_lint(bins.at("a").front()), Error);
    CHECK(deck::card_wint(bins.at("a").front()) == 2e-8);
}

TEST_CASE("the section's CD shift is read from its parameter file", "[variability][bins]")
{
    const std::string tt = ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n";
    const std::string ss = ".param sw_polycd = {0.0+corner_factor*5.5e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n";
    CHECK(deck::section_shift(tt, "sw_polycd", "tt") == 0);
    CHECK(deck::section_shift(ss, "sw_polycd", "ss") == 5.5e-9);
    CHECK_THROWS_AS(deck::section_shift(ss, "sw_activecd", "ss"), Error);
    CHECK_THROWS_AS(deck::section_shift(ss + ss, "sw_polycd", "ss"), Error);
    CHECK_THROWS_AS(deck::section_shift(".param sw_polycd = {0.0+corner_factor*5.5e-09} + 1e-9\n", "sw_polycd", "x"),
                    Error);
}

TEST_CASE("a21oi_2 devices take bin 40 of the kit's continuous models, the pull-ups on their width edge",
          "[variability][bins][kit]")
{
    const std::string continuous = pdk_root_for_tests() + "/sky130A/libs.tech/combined/continuous/";
    netlist::Subckt cell;
    cell.name = "nokit__a21oi";
    cell.devices = {{"X0", {"VGND", "A1", "Y", "VNB"}, "sky130_fd_pr__nfet_01v8", {{"w", 0.65}, {"l", 0.15}}},
                    {"X4", {"Y", "B1", "VPWR", "VPB"}, "sky130_fd_pr__pfet_01v8_hvt", {{"w", 1.0}, {"l", 0.15}}}};
    const auto cards = flow::cd_cards(cell, read_file(continuous + "models_fet.spice"), "models_fet.spice",
                                      read_file(continuous + "parameters_fet_tt.spice"), "parameters_fet_tt.spice");
    REQUIRE(cards.size() == 2);
    CHECK(cards[0].card == "x1.x0:nshort_model.40");
    CHECK(cards[0].lint == 1.1932e-8);
    CHECK(cards[1].card == "x1.x4:phighvt_model.40");
    CHECK(cards[1].wint == 9.364e-9);

    const auto ss = flow::cd_cards(cell, read_file(continuous + "models_fet.spice"), "models_fet.spice",
                                   read_file(continuous + "parameters_fet_ss.spice"), "parameters_fet_ss.spice");
    CHECK(ss[0].lint == 1.1932e-8 - 5.5e-9);
    CHECK(ss[0].wint == 2.1859e-8 + 2.25e-8);
}

TEST_CASE("a grid table must match the grid points of the results", "[variability]")
{
    const Tsv grid = parse_tsv(deck::grid_table({{0, 0}, {-5.5, 22.5}}), "grid.tsv");
    const auto results = [](std::vector<std::string> indices) {
        Tsv table;
        table.header = {"grid", "sample"};
        for (const auto& index : indices) table.rows.push_back({index, "0"});
        return table;
    };
    CHECK_NOTHROW(run::check_grid(grid, "grid.tsv", results({"0", "1", "1"}), "run.log"));
    CHECK_THROWS_AS(run::check_grid(grid, "grid.tsv", results({"0"}), "run.log"), Error);
    CHECK_THROWS_AS(run::check_grid(grid, "grid.tsv", results({"0", "1", "2"}), "run.log"), Error);
    CHECK_THROWS_AS(run::check_grid(grid, "grid.tsv", results({"0", "x"}), "run.log"), Error);

    Tsv garbled = grid;
    garbled.header = {"grid", "dpoly", "dactive_nm"};
    CHECK_THROWS_AS(run::check_grid(garbled, "grid.tsv", results({"0", "1"}), "run.log"), Error);
    garbled = grid;
    garbled.rows[1][0] = "2";
    CHECK_THROWS_AS(run::check_grid(garbled, "grid.tsv", results({"0", "1"}), "run.log"), Error);
    garbled = grid;
    garbled.rows[1] = garbled.rows[0];
    garbled.rows[1][0] = "1";
    CHECK_THROWS_AS(run::check_grid(garbled, "grid.tsv", results({"0", "1"}), "run.log"), Error);
    garbled = grid;
    garbled.rows[1][1] = "nan";
    CHECK_THROWS_AS(run::check_grid(garbled, "grid.tsv", results({"0", "1"}), "run.log"), Error);
    CHECK_THROWS_AS(run::check_grid(parse_tsv("grid\tdpoly_nm\tdactive_nm\n", "empty"), "empty", results({}), "run.log"),
                    Error);
}

TEST_CASE("the variability report names each offset added to the specification's grid with its reason", "[variability]")
{
    std::vector<model::ModelRow> rows;
    for (double dpoly : {-5.5, -4.125, -2.75, 0.0, 1.0, 2.75, 5.5})
        for (double dactive : {-22.5, -11.25, 0.0, 11.25, 22.5}) {
            model::ModelRow row;
            row.dpoly_nm = dpoly;
            row.dactive_nm = dactive;
            rows.push_back(row);
        }
    const auto added = report::added_grid_points(rows);
    REQUIRE(added.size() == 2);
    CHECK(added[0].rfind("dpoly -4.125 nm, because log10 leakage", 0) == 0);
    CHECK(added[1] == "dpoly 1 nm, for which no reason is recorded");
    CHECK(report::missing_grid_points(rows).empty());

    // The grid without the centre column of dactive
    rows.erase(std::remove_if(rows.begin(), rows.end(), [](const model::ModelRow& row) { return row.dactive_nm == 0; }),
               rows.end());
    CHECK(report::missing_grid_points(rows) == std::vector<std::string>{"dactive 0 nm"});
}
