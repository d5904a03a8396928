// Kit leakage tables, the comparison's statistics and the state coverage
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <sstream>

#include "check/kit_check.hpp"
#include "cli/cli.hpp"
#include "common/error.hpp"
#include "corners/kits.hpp"
#include "flow/characterise.hpp"
#include "flow/sequential.hpp"
#include "flow/target_report.hpp"
#include "helpers.hpp"
#include "kit/leakage.hpp"
#include "liberty/kit_cell.hpp"
#include "liberty/writer.hpp"
#include "logic/function.hpp"

using namespace omber;
using Catch::Approx;

namespace {

const std::vector<std::string> pins = {"A", "B"};

std::vector<kit::KitState> kit_states()
{
    return {{"A&B", 4e-9}, {"!A&B", 1e-9}, {"A&!B", 2e-9}, {"!A&!B", 1e-10}};
}

// Errors of 0.1, 0.2, 0.3 and 0.4 on the four states, in the kit's order
std::vector<kit::OurState> our_states(double scale_last = 1.4)
{
    return {{"B&A", 4.4e-9}, {"!A&B", 1.2e-9}, {"A&!B", 2.6e-9}, {"!A&!B", 1e-10 * scale_last}};
}

std::string cell_text(const std::string& groups)
{
    return "library (nokit) {\n  leakage_power_unit : \"1nW\";\n  cell (\"nokit__nand2_1\") {\n" + groups +
           "    pin (\"Y\") {\n      direction : \"output\";\n    }\n  }\n}\n";
}

}  // namespace

TEST_CASE("kit leakage groups read in watts, and a garbled value fails", "[kit]")
{
    const std::string good = cell_text("    leakage_power () {\n      value : 1.5;\n      when : \"A&B\";\n    }\n"
                                       "    leakage_power () {\n      when : \"!A&B\";\n      value : 0.25;\n    }\n");
    const auto states = kit::kit_leakage(good, "nokit__nand2_1", 1e-9, "case");
    REQUIRE(states.size() == 2);
    CHECK(states[0].when == "A&B");
    CHECK(states[0].watts == Approx(1.5e-9));
    CHECK(states[1].watts == Approx(0.25e-9));

    const std::string garbled = cell_text("    leakage_power () {\n      value : 1.5x;\n      when : \"A&B\";\n    }\n");
    CHECK_THROWS_AS(kit::kit_leakage(garbled, "nokit__nand2_1", 1e-9, "case"), Error);
    CHECK_THROWS_AS(kit::kit_leakage(good, "nokit__nor2_1", 1e-9, "case"), Error);
    CHECK(kit::kit_leakage(cell_text(""), "nokit__nand2_1", 1e-9, "case").empty());
}

TEST_CASE("states pair as input vectors, and a state in one list only fails", "[kit]")
{
    const auto errors = kit::pair_states(kit_states(), our_states(), pins, "case");
    REQUIRE(errors.size() == 4);
    CHECK(errors[0].when == "B&A");
    CHECK(errors[0].kit == Approx(4e-9));
    CHECK(errors[0].error == Approx(0.1));
    CHECK(errors[3].error == Approx(0.4));

    auto missing = our_states();
    missing.pop_back();
    CHECK_THROWS_AS(kit::pair_states(kit_states(), missing, pins, "case"), Error);
    auto extra = kit_states();
    extra.pop_back();
    CHECK_THROWS_AS(kit::pair_states(extra, our_states(), pins, "case"), Error);
    auto twice = our_states();
    twice[1].when = "A&B";
    CHECK_THROWS_AS(kit::pair_states(kit_states(), twice, pins, "case"), Error);
    auto zero = kit_states();
    zero[2].watts = 0;
    CHECK_THROWS_AS(kit::pair_states(zero, our_states(), pins, "case"), Error);
    CHECK_THROWS_AS(kit::pair_states({}, our_states(), pins, "case"), Error);
    CHECK_THROWS_AS(kit::pair_states(kit_states(), {}, pins, "case"), Error);
}

TEST_CASE("median, signed and absolute, and an empty list fails", "[kit]")
{
    CHECK(kit::median({3, 1, 2}) == 2);
    CHECK(kit::median({4, 1, 3, 2}) == 2.5);
    CHECK_THROWS_AS(kit::median({}), Error);
    CHECK_THROWS_AS(kit::summarise({}, "case"), Error);

    const auto summary = kit::summarise(kit::pair_states(kit_states(), our_states(0.2), pins, "case"), "case");
    // Errors 0.1, 0.2, 0.3 and -0.8
    CHECK(summary.count == 4);
    CHECK(summary.signed_median == Approx(0.15));
    CHECK(summary.absolute_median == Approx(0.25));
    CHECK(summary.worst.when == "!A&!B");
}

TEST_CASE("the worst state is the largest absolute error in either order", "[kit]")
{
    std::vector<kit::StateError> errors = {{"A", 1, 1, -0.3}, {"B", 1, 1, 0.2}};
    CHECK(errors[kit::worst_state(errors)].when == "A");
    std::swap(errors[0], errors[1]);
    CHECK(errors[kit::worst_state(errors)].when == "A");
    errors = {{"A", 1, 1, 0.2}, {"B", 1, 1, -0.3}};
    CHECK(errors[kit::worst_state(errors)].when == "B");
    CHECK_THROWS_AS(kit::worst_state({}), Error);
}

TEST_CASE("the gate holds a median just inside 25% and refuses one just past it", "[kit]")
{
    CHECK(kit::within(0.2499, 0.25));
    CHECK(kit::within(0.25, 0.25));
    CHECK_FALSE(kit::within(0.2501, 0.25));
    CHECK_FALSE(kit::within(NAN, 0.25));
}

TEST_CASE("the histogram counts each error once, an edge into the bin above", "[kit]")
{
    const auto bins = kit::histogram({-0.95, -0.25, -0.2, 0, 0.04, 3.0}, kit::histogram_edges());
    REQUIRE(bins.size() == kit::histogram_edges().size() + 1);
    size_t total = 0;
    for (const auto& bin : bins) total += bin.count;
    CHECK(total == 6);
    CHECK(bins.front().count == 1);   // below -90%
    CHECK(bins[3].count == 2);        // -25% to -10%
    CHECK(bins[6].count == 2);        // 0 to 5%
    CHECK(bins.back().count == 1);    // above 100%
    CHECK(std::isinf(bins.front().low));
    CHECK_THROWS_AS(kit::histogram({NAN}, kit::histogram_edges()), Error);
    CHECK_THROWS_AS(kit::histogram({0.1}, {0.2, 0.1}), Error);
}

TEST_CASE("state coverage refuses a missing, repeated or impossible vector", "[kit][logic]")
{
    const auto any = [](const logic::Assignment&) { return true; };
    CHECK(logic::covered_states({"A&B", "!A&B", "A&!B", "!A&!B"}, pins, any, "case").size() == 4);
    CHECK_THROWS_AS(logic::covered_states({"A&B", "!A&B", "A&!B"}, pins, any, "case"), Error);
    CHECK_THROWS_AS(logic::covered_states({"A&B", "!A&B", "A&!B", "!A&!B", "B&A"}, pins, any, "case"), Error);
    CHECK_THROWS_AS(logic::covered_states({}, pins, any, "case"), Error);

    // A flip-flop with a clear: Q is 0 whenever RESET_B is low
    const std::vector<std::string> flop = {"D", "RESET_B", "Q"};
    const auto reachable = [](const logic::Assignment& state) { return state.at("RESET_B") || !state.at("Q"); };
    const std::vector<std::string> whens = {"D&RESET_B&Q", "D&RESET_B&!Q", "!D&RESET_B&Q", "!D&RESET_B&!Q",
                                            "D&!RESET_B&!Q", "!D&!RESET_B&!Q"};
    CHECK(logic::covered_states(whens, flop, reachable, "case").size() == 6);
    auto impossible = whens;
    impossible.push_back("D&!RESET_B&Q");
    CHECK_THROWS_AS(logic::covered_states(impossible, flop, reachable, "case"), Error);
    auto short_of_one = whens;
    short_of_one.pop_back();
    CHECK_THROWS_AS(logic::covered_states(short_of_one, flop, reachable, "case"), Error);
}

TEST_CASE("the leakage corner follows the section, and nokit has none", "[kit]")
{
    pdk_root_for_tests();
    CHECK(leakage_corner_models("tt").name == "tt_leak");
    CHECK(leakage_corner_models("tt").file.find("/corners/tt/leak.spice") != std::string::npos);
    CHECK(leakage_corner_models("ss").name == "leak");
    CHECK(leakage_corner_models("ff").file == leakage_corner_models("ss").file);
    CHECK(leakage_corner_models("ss").file.find("/corners/leak.spice") != std::string::npos);
    CHECK(leakage_corner_models("tt").deck_lines().find(".param mc_mm_switch=0 mc_pr_switch=0") == 0);
    CHECK_THROWS_AS(leakage_corner_models("nokit"), Error);
    CHECK_THROWS_AS(leakage_corner_models("sf"), Error);
    CHECK(combined_models("tt").deck_lines().find("combined/sky130.lib.spice\" tt") != std::string::npos);
    CHECK_THROWS_AS(combined_models("nokit"), Error);
}

namespace {

// A D flip-flop with an active-low clear, in the kit's form
liberty::KitCell flop_cell()
{
    const std::string text = R"lib(cell ("nokit__dfrtp_1") {
  leakage_power () { when : "RESET_B&CLK&D&Q"; value : 1; }
  ff ("IQ","IQ_N") { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
  pin ("CLK") { direction : "input"; }
  pin ("D") { direction : "input"; }
  pin ("RESET_B") { direction : "input"; }
  pin ("Q") { direction : "output"; function : "IQ"; }
})lib";
    return liberty::kit_cell_from_text(text, "case", {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"});
}

liberty::KitCell three_state_cell()
{
    const std::string text = R"lib(cell ("nokit__einvp_1") {
  pin ("A") { direction : "input"; }
  pin ("TE") { direction : "input"; }
  pin ("Z") { direction : "output"; function : "(!A)"; three_state : "!TE"; }
})lib";
    return liberty::kit_cell_from_text(text, "case", {"A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"});
}

}  // namespace

TEST_CASE("a flip-flop's states name Q, and a cleared Q of 1 cannot occur", "[kit][logic]")
{
    const auto cell = flop_cell();
    CHECK(liberty::state_pins(cell) == std::vector<std::string>{"CLK", "D", "RESET_B", "Q"});
    CHECK(cell.leakage_whens == std::vector<std::string>{"RESET_B&CLK&D&Q"});
    CHECK(liberty::state_reachable(cell, {{"CLK", true}, {"D", true}, {"RESET_B", false}, {"Q", false}}));
    CHECK_FALSE(liberty::state_reachable(cell, {{"CLK", true}, {"D", true}, {"RESET_B", false}, {"Q", true}}));
    CHECK(liberty::state_reachable(cell, {{"CLK", false}, {"D", false}, {"RESET_B", true}, {"Q", true}}));
    bool inverted = true;
    CHECK(liberty::stored_output(cell, "Q", inverted));
    CHECK_FALSE(inverted);
}

TEST_CASE("a flip-flop state whose Q reads back flipped fails, a floating output is not judged", "[kit][logic]")
{
    const auto flop = flop_cell();
    const logic::Assignment high = {{"CLK", false}, {"D", false}, {"RESET_B", true}, {"Q", true}};
    CHECK_NOTHROW(flow::check_output_level(flop, "Q", high, 1.79, 1.8, "case"));
    CHECK_THROWS_WITH(flow::check_output_level(flop, "Q", high, 0.01, 1.8, "case"),
                      Catch::Matchers::ContainsSubstring("flipped"));
    const logic::Assignment low = {{"CLK", true}, {"D", true}, {"RESET_B", true}, {"Q", false}};
    CHECK_THROWS_AS(flow::check_output_level(flop, "Q", low, 1.79, 1.8, "case"), Error);
    // Just past 10% of the rail
    CHECK_NOTHROW(flow::check_output_level(flop, "Q", low, 0.179, 1.8, "case"));
    CHECK_THROWS_AS(flow::check_output_level(flop, "Q", low, 0.181, 1.8, "case"), Error);

    const auto einv = three_state_cell();
    CHECK_NOTHROW(flow::check_output_level(einv, "Z", {{"A", true}, {"TE", false}}, 0.9, 1.8, "case"));
    CHECK_NOTHROW(flow::check_output_level(einv, "Z", {{"A", true}, {"TE", true}}, 0.0, 1.8, "case"));
    CHECK_THROWS_AS(flow::check_output_level(einv, "Z", {{"A", true}, {"TE", true}}, 1.8, 1.8, "case"), Error);
}

TEST_CASE("the state walk clears or loads the flip-flop, then sets the clock and D", "[kit][deck]")
{
    const auto cell = flop_cell();
    const std::vector<logic::Assignment> states = {
        {{"CLK", false}, {"D", false}, {"RESET_B", true}, {"Q", true}},
        {{"CLK", true}, {"D", true}, {"RESET_B", false}, {"Q", false}},
    };
    const auto walk = flow::state_walk(cell, states);
    REQUIRE(walk.size() == 2);

    // Load Q = 1 on a rising edge, let the clock fall, then set D low
    const auto& load = walk[0].events;
    REQUIRE(load.size() == 4);
    CHECK(load[0].second == logic::Assignment{{"D", true}, {"CLK", false}, {"RESET_B", true}});
    CHECK(load[1].second == logic::Assignment{{"CLK", true}});
    CHECK(load[2].second == logic::Assignment{{"CLK", false}});
    CHECK(load[3].second == logic::Assignment{{"D", false}});
    for (size_t i = 1; i < load.size(); ++i) CHECK(load[i].first > load[i - 1].first);
    CHECK(load.back().first < flow::walk_read);

    // Clear, then set the clock high and D high
    const auto& clear = walk[1].events;
    REQUIRE(clear.size() == 2);
    CHECK(clear[0].second == logic::Assignment{{"RESET_B", false}});
    CHECK(clear[1].second == logic::Assignment{{"CLK", true}, {"D", true}});
}

TEST_CASE("a row is an operating point only where its currents balance and no input draws current", "[kit]")
{
    CHECK(flow::is_operating_point({-1e-9, 0.5e-9, 0.5e-9}, {0, 0}));
    // 1% of the largest current, on either side
    CHECK(flow::is_operating_point({-1e-9, 0.5e-9, 0.509e-9}, {}));
    CHECK_FALSE(flow::is_operating_point({-1e-9, 0.5e-9, 0.511e-9}, {}));
    CHECK_FALSE(flow::is_operating_point({-1e-9, 0.5e-9, 0.489e-9}, {}));
    // The 2 fA floor where every current is small
    CHECK(flow::is_operating_point({-5e-14, 5.19e-14}, {0}));
    CHECK_FALSE(flow::is_operating_point({-5e-14, 5.21e-14}, {0}));
    // A balanced row whose input draws current, as the transient fallback gave for einvp_8 on the combined ss
    // section at -40 C, 1.76 V
    CHECK_FALSE(flow::is_operating_point({1.73059e-10, -2.80048e-11, -2.12186e-10, 3.05217e-11}, {2.0344e-11, 1.61235e-11}));
    // A row that balances within 1% but whose high input draws gmin times the supply, as nand4_4 on the combined
    // ss section did at -40 C after a state that needed source stepping
    CHECK_FALSE(flow::is_operating_point({-6.265e-14, 1e-16, 6.2476e-14, 0}, {0, 1.76e-16, 0, 0}));
    CHECK(flow::is_operating_point({-6.265e-14, 1e-16, 6.255e-14}, {0, 0.9e-20}));
    CHECK_FALSE(flow::is_operating_point({-6.265e-14, 1e-16, 6.255e-14}, {0, 1.1e-20}));
    // A transient's answer, as the combined ff section gave for nand4_4 at -40 C
    CHECK_FALSE(flow::is_operating_point({-9.37087e-08, -6.81617e-08, 2.22235e-19, 1.67246e-09}, {0, 0, 0, 0}));
    CHECK_FALSE(flow::is_operating_point({1e-9, NAN}, {}));
    CHECK_THROWS_AS(flow::is_operating_point({1e-9}, {}), Error);
}

TEST_CASE("the gate: a cell just past the bound loses its leakage in the product library, not in the check copy",
          "[kit]")
{
    check::KitResult nearest;
    nearest.family = "leakage_corner";
    nearest.compared = true;
    nearest.errors = {{"A", 1.2499e-9, 1e-9, 0.2499}};
    nearest.summary.absolute_median = 0.2499;
    CHECK(check::leakage_may_be_written(nearest, check::kit_bound("plain")));
    // A state without an operating point leaves the cell unjudged
    nearest.unsolved = 1;
    CHECK_FALSE(check::leakage_may_be_written(nearest, check::kit_bound("plain")));
    nearest.unsolved = 0;
    nearest.summary.absolute_median = 0.2501;
    CHECK_FALSE(check::leakage_may_be_written(nearest, check::kit_bound("plain")));
    CHECK_FALSE(check::leakage_may_be_written(nearest, check::kit_bound("extracted")));
    nearest.summary.absolute_median = 0.05;
    nearest.compared = false;
    CHECK_FALSE(check::leakage_may_be_written(nearest, 0.25));
    nearest.compared = true;
    nearest.family = "combined";
    CHECK_THROWS_AS(check::leakage_may_be_written(nearest, 0.25), Error);
    CHECK_THROWS_AS(check::kit_bound("nokit"), Error);

    // The product cell drops its groups, the check copy keeps them
    liberty::CellModel cell;
    cell.name = "nokit__inv_1";
    cell.inputs = {"A"};
    cell.output = "Y";
    cell.function = "!A";
    cell.capacitance["A"] = {1e-15, 1e-15};
    cell.leakage = {{"A", 1e-9, 0, {}}, {"!A", 2e-9, 0, {}}};
    liberty::HeaderFacts units;
    units.time_unit = "1ns";
    units.capacitive_load_value = 1;
    units.capacitive_load_name = "pf";
    units.leakage_power_unit = "1nW";
    const auto count = [](const std::string& text) {
        size_t found = 0;
        for (size_t at = text.find("leakage_power ()"); at != std::string::npos; at = text.find("leakage_power ()", at + 1))
            ++found;
        return found;
    };
    CHECK(count(liberty::write_cell(cell, units)) == 2);
    liberty::CellModel product = cell;
    product.leakage.clear();
    const std::string written = liberty::write_cell(product, units);
    CHECK(count(written) == 0);
    CHECK(written.find("cell_leakage_power") == std::string::npos);
}

TEST_CASE("cells shipped without leakage are counted, and a garbled library fails", "[kit]")
{
    const std::string cells =
        "library (nokit) {\n"
        "  cell (\"nokit__inv_1\") {\n    cell_leakage_power : 0.0;\n  }\n"
        "  cell (\"nokit__inv_2\") {\n    cell_leakage_power : 0.0;\n"
        "    leakage_power () {\n      value : 1.5;\n      when : \"A\";\n    }\n  }\n"
        "  cell (\"nokit__inv_4\") {\n    cell_leakage_power : 0.002;\n  }\n"
        "  cell (\"nokit__inv_8\") {\n    area : 1.0;\n  }\n}\n";
    const auto count = kit::count_untabled(cells, "case");
    CHECK(count.cells == 4);
    CHECK(count.untabled == 1);
    CHECK_THROWS_AS(kit::count_untabled("library (nokit) {\n  cell (\"nokit__inv_1\") {\n", "case"), Error);
    CHECK_THROWS_AS(kit::count_untabled("library (nokit) {\n}\n", "case"), Error);
    CHECK_THROWS_AS(kit::count_untabled(
                        "library (nokit) {\n  cell (\"nokit__inv_1\") {\n    cell_leakage_power : 0.0x;\n  }\n}\n",
                        "case"),
                    Error);
}

TEST_CASE("the kit comparison runs only at shipped corners whose file has the cell's leakage", "[kit][hdll]")
{
    pdk_root_for_tests();
    const std::string cell = "sky130_fd_sc_hdll__a21oi_2";
    CHECK(flow::shipped_conditions("hdll", "ss", cell).empty());
    CHECK_THROWS_AS(flow::first_shipped("hdll", "ss", cell), Error);
    const auto tt = flow::shipped_conditions("hdll", "tt", cell);
    REQUIRE(tt.size() == 1);
    CHECK(tt[0].supply == Approx(1.8));
    CHECK(tt[0].temperatures == std::vector<double>{25});
    CHECK(flow::first_shipped("hdll", "tt", cell) == "tt_025C_1v80");
    CHECK_THROWS_AS(flow::shipped_conditions("hdll", "nokit", cell), Error);
    CHECK(flow::shipped_conditions("hd", "tt", "sky130_fd_sc_hd__a21oi_2").front().temperatures ==
          std::vector<double>{25, 100});
}

TEST_CASE("the hdll flip-flop holds M1 with the clock high and s0 with it low", "[kit][hdll]")
{
    const auto& hold = flow::latch_hold("sky130_fd_sc_hdll__dfrtp_4");
    CHECK(hold.node_clock_high == "M1");
    CHECK(hold.node_clock_low == "s0");
    CHECK_FALSE(hold.inverted);
    CHECK_THROWS_AS(flow::latch_hold("nokit__dfrtp_4"), Error);
}

TEST_CASE("a target's leakage runs lie under its section and supply", "[kit][hdll]")
{
    CHECK(flow::leakage_run_dir("runs", "nokit__inv_1", "tt_150C_1v80", "combined") ==
          "runs/nokit__inv_1/tt_1v80/combined");
    CHECK(flow::leakage_run_dir("runs", "nokit__inv_1", "ss_125C_1v44", "leakage_corner") ==
          "runs/nokit__inv_1/ss_1v44/leakage_corner");
    CHECK_THROWS_AS(flow::leakage_run_dir("runs", "nokit__inv_1", "tt_150C", "combined"), Error);
}

TEST_CASE("pending kit rows are judged at the compared corners only", "[kit][misses]")
{
    const std::vector<check::PendingRow> pending = {
        {"own:kit_leakage:hd/plain/tt_100C_1v80/nokit__inv_1", "median 31.2% against the kit"},
        {"own:kit_leakage:hd/plain/ss_100C_1v60/nokit__inv_1", "median 40.0% against the kit"},
        {"own:kit_leakage:hd/plain/ss_100C_1v60", "median 12.0% against the kit"},
        {"own:kit_leakage:hd/extracted/tt_100C_1v80", "median 11.0% against the kit"}};
    const std::vector<check::KitMiss> tt_miss = {{"own:kit_leakage:hd/plain/tt_100C_1v80/nokit__inv_1", "median 31.2%"}};
    const std::vector<std::string> shipped = {"tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60"};

    // The tt run leaves the ss rows to the run that compares ss
    CHECK(check::compare_kit_misses(pending, tt_miss, "hd", "plain", {"tt_025C_1v80", "tt_100C_1v80"}, shipped).empty());

    // Compared at ss too, the ss rows that no longer miss must go
    const auto both = check::compare_kit_misses(pending, tt_miss, "hd", "plain", {"tt_100C_1v80", "ss_100C_1v60"}, shipped);
    REQUIRE(both.size() == 2);
    CHECK_THAT(both[0], Catch::Matchers::ContainsSubstring("ss_100C_1v60/nokit__inv_1 is listed"));
    CHECK_THAT(both[1], Catch::Matchers::ContainsSubstring("ss_100C_1v60 is listed"));

    // A tt row that passes now, a miss that is not listed, and a row without its figure
    CHECK(check::compare_kit_misses(pending, {}, "hd", "plain", {"tt_100C_1v80"}, shipped).size() == 1);
    CHECK(check::compare_kit_misses({}, tt_miss, "hd", "plain", {"tt_100C_1v80"}, shipped).size() == 1);
    CHECK(check::compare_kit_misses(pending, {{tt_miss[0].key, "median 31.3%"}}, "hd", "plain", {"tt_100C_1v80"},
                                    shipped)
              .size() == 1);

    // The other kind's rows are not this run's
    CHECK(check::compare_kit_misses(pending, tt_miss, "hd", "plain", {"tt_100C_1v80"}, shipped).empty());

    // A row of a corner that the kit does not ship, as a mistyped one, fails whatever the run compares
    auto mistyped = pending;
    mistyped.push_back({"own:kit_leakage:hd/plain/tt_100C_1v8/nokit__inv_1", "median 31.2% against the kit"});
    const auto stray = check::compare_kit_misses(mistyped, tt_miss, "hd", "plain", {"tt_100C_1v80"}, shipped);
    REQUIRE(stray.size() == 1);
    CHECK_THAT(stray[0], Catch::Matchers::ContainsSubstring("names tt_100C_1v8, which is no shipped hd corner"));
}

TEST_CASE("the kit check refuses unknown sections and families, a library gate without the pending list, and an "
          "appended file without a heading",
          "[kit][cli]")
{
    pdk_root_for_tests();
    const std::vector<std::string> base = {"check", "kit", "--library", "hd", "--kinds", "plain", "--cells",
                                           "a21oi_2", "--runs", "nokit_runs", "--report", "nokit.md", "--plots",
                                           "nokit_plots", "--note", "a case"};
    const auto status = [&](const std::vector<std::string>& extra, std::string& err) {
        auto words = base;
        words.insert(words.end(), extra.begin(), extra.end());
        std::ostringstream out, errors;
        const int code = cli::run(words, out, errors);
        err = errors.str();
        return code;
    };
    std::string err;
    CHECK(status({"--sections", "tt,nokit"}, err) == cli::exit_usage);
    CHECK_THAT(err, Catch::Matchers::ContainsSubstring("ships no nokit corner"));
    CHECK(status({"--families", "combined"}, err) == cli::exit_usage);
    CHECK(status({"--families", "leakage_corner,nokit"}, err) == cli::exit_usage);
    CHECK(status({"--lib", "nokit.lib", "--lib-kind", "plain"}, err) == cli::exit_usage);
    CHECK(status({"--append", case_path("leakage_reasons/run_cases.sh")}, err) == cli::exit_failed);
    CHECK_THAT(err, Catch::Matchers::ContainsSubstring("does not begin with a section heading"));
    CHECK(status({"--append", case_path("nokit.md")}, err) == cli::exit_failed);
}

TEST_CASE("the pooled median of a corner gates a library there, just inside and just past the bound", "[kit]")
{
    const auto result = [](const std::string& cell, const std::string& corner, std::vector<double> errors) {
        check::KitResult made;
        made.kind = "extracted";
        made.cell = cell;
        made.corner = corner;
        made.family = "leakage_corner";
        made.compared = true;
        for (double error : errors) made.errors.push_back({"S", 1 + error, 1, error});
        return made;
    };
    // Two cells at one corner: the pooled median of 0.05, 0.0999 and 0.2 is 0.0999, in either order
    std::vector<check::KitResult> results = {result("a", "tt_025C_1v80", {0.05, 0.2}), result("b", "tt_025C_1v80", {-0.0999})};
    CHECK(check::pooled_leakage_passes(results, "extracted", "tt_025C_1v80", 0.10));
    std::swap(results[0], results[1]);
    CHECK(check::pooled_leakage_passes(results, "extracted", "tt_025C_1v80", 0.10));
    results[0].errors[0].error = -0.1001;
    CHECK_FALSE(check::pooled_leakage_passes(results, "extracted", "tt_025C_1v80", 0.10));

    // Another corner, kind or family does not count, and a corner with nothing compared or an unsolved state fails
    results[0].errors[0].error = -0.0999;
    results.push_back(result("c", "tt_100C_1v80", {0.5, 0.5, 0.5}));
    auto other_family = result("d", "tt_025C_1v80", {0.5, 0.5, 0.5});
    other_family.family = "combined";
    results.push_back(other_family);
    CHECK(check::pooled_leakage_passes(results, "extracted", "tt_025C_1v80", 0.10));
    CHECK_FALSE(check::pooled_leakage_passes(results, "extracted", "tt_100C_1v80", 0.10));
    CHECK(check::pooled_leakage_passes({result("a", "tt_025C_1v80", {0.01})}, "extracted", "tt_025C_1v80", 0.10));
    CHECK_FALSE(check::pooled_leakage_passes({result("a", "tt_025C_1v80", {0.01})}, "plain", "tt_025C_1v80", 0.10));
    auto unsolved = result("a", "tt_025C_1v80", {0.01});
    unsolved.unsolved = 1;
    CHECK_FALSE(check::pooled_leakage_passes({unsolved}, "extracted", "tt_025C_1v80", 0.10));
}
