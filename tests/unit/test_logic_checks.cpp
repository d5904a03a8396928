// Functions, when strings and the own checks' arithmetic
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "check/checks.hpp"
#include "helpers.hpp"
#include "logic/function.hpp"

using namespace omber;
using Catch::Approx;

TEST_CASE("Liberty functions evaluate", "[logic]")
{
    const auto function = logic::Expression::parse("(!A1&!B1) | (!A2&!B1)");
    CHECK(function->evaluate({{"A1", false}, {"A2", true}, {"B1", false}}));
    CHECK_FALSE(function->evaluate({{"A1", true}, {"A2", true}, {"B1", false}}));
    CHECK_FALSE(function->evaluate({{"A1", false}, {"A2", false}, {"B1", true}}));
    const auto xnor = logic::Expression::parse("!(A^B)");
    CHECK(xnor->evaluate({{"A", true}, {"B", true}}));
    const auto quote = logic::Expression::parse("(A B)'");
    CHECK_FALSE(quote->evaluate({{"A", true}, {"B", true}}));
    CHECK_THROWS_AS(logic::Expression::parse("(A&"), Error);
    CHECK_THROWS_AS(logic::Expression::parse(""), Error);
    CHECK_THROWS_AS(function->evaluate({{"A1", true}}), Error);
}

TEST_CASE("side states and senses of a21oi", "[logic]")
{
    const auto function = logic::Expression::parse("(!A1&!B1) | (!A2&!B1)");
    const std::vector<std::string> inputs = {"A1", "A2", "B1"};
    const auto a1 = logic::side_states(*function, inputs, "A1");
    REQUIRE(a1.size() == 1);
    CHECK(a1[0].others == logic::Assignment{{"A2", true}, {"B1", false}});
    CHECK(a1[0].sense == logic::Sense::Negative);
    CHECK(logic::side_states(*function, inputs, "B1").size() == 3);
    const auto xnor = logic::Expression::parse("!(A^B)");
    const auto senses = logic::side_states(*xnor, {"A", "B"}, "A");
    REQUIRE(senses.size() == 2);
    CHECK(senses[0].sense != senses[1].sense);
}

TEST_CASE("when strings turn back into input vectors", "[logic][playback]")
{
    const std::vector<std::string> inputs = {"A1", "A2", "B1"};
    const auto state = logic::parse_when("A1&!A2&B1", inputs);
    CHECK(state == logic::Assignment{{"A1", true}, {"A2", false}, {"B1", true}});
    CHECK(logic::format_when(state, inputs) == "A1&!A2&B1");
    CHECK(logic::parse_when(" !A1 & A2 & !B1 ", inputs).at("A2"));
    for (const std::string bad : {"A1&!A2", "A1&!A2&B1&A1", "A1&!A2&C1", "A1&&A2&B1", "A1|A2&B1", ""})
        CHECK_THROWS_AS(logic::parse_when(bad, inputs), Error);
    CHECK(logic::all_states(inputs).size() == 8);
    CHECK(logic::format_sdf_cond({{"A1", true}, {"A2", false}}, inputs) == "A1 == 1'b1 && A2 == 1'b0");
    CHECK_THROWS_AS(logic::format_sdf_cond({{"C1", true}}, inputs), Error);
    CHECK(logic::format_when(logic::all_states(inputs).front(), inputs) == "!A1&!A2&!B1");
}

TEST_CASE("playback bound is 5% or 1 pA at the supply", "[checks][playback]")
{
    CHECK(check::playback_compare("x", 1.0499e-9, 1.0e-9, 1.8).passes);
    CHECK_FALSE(check::playback_compare("x", 1.0501e-9, 1.0e-9, 1.8).passes);
    CHECK_FALSE(check::playback_compare("x", 0.9499e-9, 1.0e-9, 1.8).passes);
    // Below 36 pW the 1.8 pW floor governs
    CHECK(check::playback_compare("x", 11.79e-12, 10e-12, 1.8).passes);
    CHECK_FALSE(check::playback_compare("x", 11.81e-12, 10e-12, 1.8).passes);
}

TEST_CASE("playback takes the mean of the greatest value among the states with a nominal_value", "[check]")
{
    check::LibertyCell cell;
    cell.name = "nokit__inv_1";
    cell.leakage = {{"A", 2e-9}, {"!A", 3e-9}};
    CHECK(check::mean_state(cell).empty());
    cell.nominal = {{"A", 1e-9}, {"!A", 1e-9}};
    CHECK(check::mean_state(cell) == "!A");
    cell.leakage = {{"A", 3e-9}, {"!A", 2e-9}};
    CHECK(check::mean_state(cell) == "A");

    // Only states with a nominal_value count, and the first of equals wins
    cell.nominal.erase("A");
    CHECK(check::mean_state(cell) == "!A");
    cell.nominal["A"] = 1e-9;
    cell.leakage = {{"A", 2e-9}, {"!A", 2e-9}};
    CHECK(check::mean_state(cell) == "A");
    cell.leakage = {{"!A", 2e-9}, {"A", 2e-9}};
    CHECK(check::mean_state(cell) == "!A");
}

TEST_CASE("single-device bound catches a factor of 2 either way", "[checks]")
{
    CHECK(check::ratio_compare("x", 1.2499, 1.0).passes);
    CHECK_FALSE(check::ratio_compare("x", 1.2501, 1.0).passes);
    CHECK(check::ratio_compare("x", 0.8001, 1.0).passes);
    CHECK_FALSE(check::ratio_compare("x", 0.7999, 1.0).passes);
    CHECK_FALSE(check::ratio_compare("x", 2.0, 1.0).passes);
    CHECK_FALSE(check::ratio_compare("x", 0.5, 1.0).passes);
    CHECK_FALSE(check::ratio_compare("x", 1.0, 0.0).passes);
}

TEST_CASE("state-weighted leakage at set duties", "[checks][sta]")
{
    check::LibertyCell cell;
    cell.name = "nokit__nand2_1";
    cell.inputs = {"A", "B"};
    cell.leakage = {{"!A&!B", 1e-9}, {"!A&B", 2e-9}, {"A&!B", 4e-9}, {"A&B", 8e-9}};
    // 0.24 x 1 + 0.56 x 2 + 0.06 x 4 + 0.14 x 8 = 2.72 nW
    CHECK(check::weighted_leakage(cell, {{"A", 0.2}, {"B", 0.7}}) == Approx(2.72e-9));
    // 0.24 x 1 + 0.06 x 2 + 0.56 x 4 + 0.14 x 8 = 3.72 nW
    CHECK(check::weighted_leakage(cell, {{"A", 0.7}, {"B", 0.2}}) == Approx(3.72e-9));
    CHECK_THROWS_AS(check::weighted_leakage(cell, {{"A", 0.2}}), Error);
    CHECK_THROWS_AS(check::weighted_leakage(cell, {{"A", 1.2}, {"B", 0.5}}), Error);
    cell.leakage.pop_back();
    CHECK_THROWS_AS(check::weighted_leakage(cell, {{"A", 0.2}, {"B", 0.7}}), Error);
}

TEST_CASE("STA bound is 0.1%", "[checks][sta]")
{
    CHECK(check::sta_compare("x", 1.0009e-9, 1e-9).passes);
    CHECK_FALSE(check::sta_compare("x", 1.0011e-9, 1e-9).passes);
    CHECK_FALSE(check::sta_compare("x", 0.92e-9, 1e-9).passes);
}

TEST_CASE("pending rows need a key and a reason", "[checks][misses]")
{
    const auto rows = check::parse_pending("# comment\nspec:a  not built yet\n\nmissed:x/y/A-Y   -3 ps (6.1%)\n", "p");
    REQUIRE(rows.size() == 2);
    CHECK(rows[1].key == "missed:x/y/A-Y");
    CHECK(rows[1].reason == "-3 ps (6.1%)");
    CHECK_THROWS_AS(check::parse_pending("spec:a\n", "p"), Error);
    CHECK_THROWS_AS(check::parse_pending("spec:a   \n", "p"), Error);
}

TEST_CASE("every arc left out must be listed, and a listed arc that passes must go", "[checks][misses]")
{
    const std::vector<check::PendingRow> pending = {{"spec:a", "not built yet"}, {"missed:c/k/A-Y", "6%"}};
    CHECK(check::compare_misses(pending, {{"missed:c/k/A-Y", "6%"}}).empty());
    CHECK(check::compare_misses(pending, {{"missed:c/k/A-Y", "6%"}, {"missed:c/k/B-Y", "7%"}}).size() == 1);
    CHECK(check::compare_misses(pending, {}).size() == 1);
    CHECK(check::compare_misses({{"spec:a", "x"}}, {}).empty());
}

TEST_CASE("gate oxide capacitance of a pin", "[checks]")
{
    // 0.65 x 0.15 um nfet and 1 x 0.15 um pfet, 4.148 and 4.23 nm of oxide
    const double expected = 3.9 * 8.8541878128e-12 * 1e-12 * (0.65 * 0.15 / 4.148e-9 + 1.0 * 0.15 / 4.23e-9);
    const double both = check::gate_oxide_capacitance(
        {{"sky130_fd_pr__nfet_01v8", {0.65, 0.15, 1}}, {"sky130_fd_pr__pfet_01v8_hvt", {1.0, 0.15, 1}}}, 4.148e-9, 4.23e-9);
    CHECK(both == Approx(expected));
    CHECK(both == Approx(2.04e-15).epsilon(0.01));
    const double doubled = check::gate_oxide_capacitance({{"sky130_fd_pr__nfet_01v8", {0.65, 0.15, 2}}}, 4.148e-9, 4.23e-9);
    CHECK(doubled == Approx(2 * 3.9 * 8.8541878128e-12 * 1e-12 * 0.65 * 0.15 / 4.148e-9));
    CHECK_THROWS_AS(check::gate_oxide_capacitance({}, 4.148e-9, 4.23e-9), Error);
    CHECK_THROWS_AS(check::gate_oxide_capacitance({{"nokit_device", {1, 1, 1}}}, 4.148e-9, 4.23e-9), Error);
    CHECK_THROWS_AS(check::gate_oxide_capacitance({{"sky130_fd_pr__nfet_01v8", {0.65, 0.15, 1}}}, 0, 4.23e-9), Error);
}

TEST_CASE("extracted capacitance of a pin counts each capacitor on it once", "[checks]")
{
    const std::vector<netlist::Capacitor> capacitors = {
        {"C0", "A", "VNB", 1e-16}, {"C1", "Y", "A", 2e-16}, {"C2", "B", "Y", 4e-16}, {"C3", "A", "A", 8e-16}};
    CHECK(check::wiring_capacitance(capacitors, "A") == Approx(3e-16));
    CHECK(check::wiring_capacitance(capacitors, "B") == Approx(4e-16));
    CHECK(check::wiring_capacitance(capacitors, "Y") == Approx(6e-16));
    CHECK(check::wiring_capacitance(capacitors, "nokit_node") == 0);
    CHECK(check::wiring_capacitance({}, "A") == 0);
    CHECK_THROWS_AS(check::wiring_capacitance({{"C4", "A", "B", -1e-16}}, "A"), Error);
}
