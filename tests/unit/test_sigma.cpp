// Second simulation of sigma
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <limits>

#include "check/sigma_check.hpp"
#include "common/error.hpp"
#include "common/tsv.hpp"

using namespace omber;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

deck::CellSetup two_input_cell()
{
    deck::CellSetup setup;
    setup.title = "omber sigma cell";
    setup.models = ".lib \"models.spice\" tt_mm";
    setup.netlist = "cell.spice";
    setup.cell = "cell";
    setup.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.inputs = {"A", "B"};
    setup.outputs = {"Y"};
    setup.vdd = 1.8;
    return setup;
}

check::SigmaDeck three_copies()
{
    check::SigmaDeck deck;
    deck.setup = two_input_cell();
    deck.state_name = "!A&B";
    deck.state = {{"A", false}, {"B", true}};
    deck.temperature = 150;
    deck.copies = 3;
    deck.seed = 5000;
    return deck;
}

Tsv copy_results(const std::vector<std::string>& vpwr)
{
    Tsv table;
    table.header = {"copy", "i_vpwr", "i_vpb", "v_Y"};
    for (size_t i = 0; i < vpwr.size(); ++i) table.rows.push_back({std::to_string(i + 1), vpwr[i], "-1e-10", "0"});
    return table;
}

}  // namespace

TEST_CASE("the sigma deck puts every copy on its own supplies and output under one seed", "[sigma]")
{
    const std::string text = check::sigma_deck(three_copies());

    // Check the copies and their sources
    CHECK_THAT(text, ContainsSubstring("X1 A B VGND VNB VPB_1 VPWR_1 Y_1 cell\n"));
    CHECK_THAT(text, ContainsSubstring("X3 A B VGND VNB VPB_3 VPWR_3 Y_3 cell\n"));
    CHECK_THAT(text, ContainsSubstring("VVPWR_2 VPWR_2 0 1.8\nVVPB_2 VPB_2 0 1.8\n"));
    CHECK_THAT(text, ContainsSubstring("VA A 0 0\nVB B 0 1.8\n"));

    // Check one seed, one reset and one result line for each copy
    CHECK_THAT(text, ContainsSubstring("alterparam MC_MM_SWITCH=1\nsetseed 5000\nreset\n"));
    CHECK_THAT(text, ContainsSubstring("option temp=150\nop\n"));
    CHECK_THAT(text, ContainsSubstring("echo \"OMBER_SIGMA 3 $&i(VVPWR_3) $&i(VVPB_3) $&v(Y_3)\""));
    CHECK_THAT(text, ContainsSubstring("*@ OMBER_SIGMA keys=copy values=i_vpwr,i_vpb,v_Y\n*@ OMBER_SIGMA copy=1,2,3\n"));
}

TEST_CASE("the sigma deck refuses one copy, a missing input and a bad seed", "[sigma]")
{
    auto deck = three_copies();
    deck.copies = 1;
    CHECK_THROWS_WITH(check::sigma_deck(deck), ContainsSubstring("at least 2 copies"));

    deck = three_copies();
    deck.state = {{"A", false}};
    CHECK_THROWS_WITH(check::sigma_deck(deck), ContainsSubstring("lacks B"));

    deck = three_copies();
    deck.seed = 0;
    CHECK_THROWS_WITH(check::sigma_deck(deck), ContainsSubstring("seed must be positive"));
}

TEST_CASE("the sigma bound passes agreement and fails just past either end, in both orders", "[sigma]")
{
    CHECK(check::sigma_ratio_within(check::sigma_ratio(0.1, 0.1)));

    // Model above the copies: 1.41 passes, 1.42 fails
    CHECK(check::sigma_ratio_within(check::sigma_ratio(0.141, 0.1)));
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0.142, 0.1)));

    // Model below the copies: 0.71 passes, 0.70 fails
    CHECK(check::sigma_ratio_within(check::sigma_ratio(0.071, 0.1)));
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0.070, 0.1)));

    // The same pairs the other way round
    CHECK(check::sigma_ratio_within(check::sigma_ratio(0.1, 0.141)));
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0.1, 0.142)));
    CHECK(check::sigma_ratio_within(check::sigma_ratio(0.1, 0.071)));
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0.1, 0.070)));

    // A factor of 2 either way fails
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0.2, 0.1)));
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0.05, 0.1)));
}

TEST_CASE("a collapsed sigma fails on either side, and a sigma that does not read throws", "[sigma]")
{
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0, 0.09)));
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(1e-17, 0.09)));
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0.09, 0)));
    CHECK_FALSE(check::sigma_ratio_within(check::sigma_ratio(0, 0)));
    CHECK_THROWS(check::sigma_ratio(-0.1, 0.1));
    CHECK_THROWS(check::sigma_ratio(std::numeric_limits<double>::quiet_NaN(), 0.1));
    CHECK_THROWS(check::sigma_ratio(0.1, std::numeric_limits<double>::infinity()));
}

TEST_CASE("the standard error of sigma for 100 values is about 7.1%", "[sigma]")
{
    CHECK(check::sigma_standard_error(100) == Approx(1 / std::sqrt(198.0)));
    CHECK(check::sigma_standard_error(100) == Approx(0.0711).margin(1e-4));
    CHECK_THROWS(check::sigma_standard_error(1));
}

TEST_CASE("copy leakage reads every copy and refuses a short, garbled or empty run", "[sigma]")
{
    // Check log10 of the power from both supplies
    const auto values = check::copy_log10_leakage(copy_results({"-9e-10", "-1.9e-9"}), 1.8, 2, "run");
    REQUIRE(values.size() == 2);
    CHECK(values[0] == Approx(std::log10(1e-9 * 1.8)));
    CHECK(values[1] == Approx(std::log10(2e-9 * 1.8)));

    // One copy short of the count, a garbled current and a copy that draws nothing
    CHECK_THROWS_WITH(check::copy_log10_leakage(copy_results({"-9e-10"}), 1.8, 2, "run"),
                      ContainsSubstring("1 copies where 2 were run"));
    CHECK_THROWS(check::copy_log10_leakage(copy_results({"-9e-10", "x"}), 1.8, 2, "run"));
    CHECK_THROWS_WITH(check::copy_log10_leakage(copy_results({"-9e-10", "1e-10"}), 1.8, 2, "run"),
                      ContainsSubstring("copy 2 draws no leakage"));
}
