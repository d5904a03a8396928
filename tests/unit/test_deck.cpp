// Deck generators
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "common/text.hpp"
#include "deck/decks.hpp"
#include "deck/template.hpp"
#include "helpers.hpp"
#include "run/parse.hpp"

using namespace omber;
using Catch::Approx;

namespace {

deck::CellSetup nand_setup()
{
    deck::CellSetup setup;
    setup.title = "test deck";
    setup.models = ".lib \"/nokit/models.lib\" tt_mm";
    setup.netlist = "cells.spice";
    setup.cell = "nokit__nand2_1";
    setup.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.inputs = {"A", "B"};
    setup.outputs = {"Y"};
    setup.vdd = 1.8;
    return setup;
}

// Every vector of the inputs as a combinational state, named by its when string
std::vector<deck::LeakageState> states_of(const std::vector<std::string>& inputs)
{
    std::vector<deck::LeakageState> states;
    for (const auto& vector : logic::all_states(inputs)) states.push_back({logic::format_when(vector, inputs), vector, ""});
    return states;
}

std::string leakage_text()
{
    deck::LeakageDeck deck;
    deck.setup = nand_setup();
    deck.conditions = {{1.8, {125, 150}}};
    deck.states = states_of({"A", "B"});
    return deck::leakage_deck(deck);
}

}  // namespace

TEST_CASE("every leakage op follows its own reset, with options, temperature and inputs set after it", "[deck]")
{
    const auto lines = split_lines(leakage_text());
    bool reset = false, gmin = false, temperature = false;
    size_t inputs = 0, ops = 0;
    for (const auto& raw : lines) {
        const std::string line = trim(raw);
        if (line == "reset") {
            reset = true;
            gmin = temperature = false;
            inputs = 0;
        }
        gmin = gmin || starts_with(line, "option gmin=");
        temperature = temperature || starts_with(line, "option temp=");
        inputs += starts_with(line, "alter VA dc=") || starts_with(line, "alter VB dc=");
        if (line != "op") continue;
        ++ops;
        CHECK(reset);
        CHECK(gmin);
        CHECK(temperature);
        CHECK(inputs == 2);
        reset = false;
    }
    CHECK(ops == 8);
}

TEST_CASE("leakage deck loads the mismatch section, runs the nominal device and destroys every result", "[deck]")
{
    const std::string text = leakage_text();
    CHECK(text.find(".lib \"/nokit/models.lib\" tt_mm") != std::string::npos);
    CHECK(text.find("alterparam MC_MM_SWITCH=0") < text.find("\nreset\n"));
    CHECK(text.find("set num_threads=1") != std::string::npos);
    size_t ops = 0, destroys = 0;
    for (const auto& line : split_lines(text)) {
        ops += trim(line) == "op";
        destroys += trim(line) == "destroy all";
    }
    // Each state runs at the solver's gmin and again at a tenth of it
    CHECK(ops == 8);
    CHECK(destroys == ops);
    const auto expectations = run::read_expectations(text);
    CHECK(expectations.at("OMBER_LEAK").order.size() == 8);
    CHECK(expectations.at("OMBER_GMIN").order.size() == 8);
    CHECK(text.find("option gmin=1e-16 ") != std::string::npos);
}

TEST_CASE("leakage deck refuses a state without every input and a missing supply port", "[deck]")
{
    deck::LeakageDeck deck;
    deck.setup = nand_setup();
    deck.conditions = {{1.8, {150}}};
    deck.states = {{"A", {{"A", true}}, ""}};
    CHECK_THROWS_AS(deck::leakage_deck(deck), Error);
    deck.states = states_of({"A", "B"});
    deck.setup.ports = {"A", "B", "VGND", "VPB", "VPWR", "Y"};
    CHECK_THROWS_AS(deck::leakage_deck(deck), Error);
}

TEST_CASE("ramp time follows the thresholds and the derate", "[deck]")
{
    CHECK(deck::ramp_time(0.6e-9, 20, 80, 1.0) == Approx(1.0e-9));
    CHECK(deck::ramp_time(0.6e-9, 20, 80, 0.75) == Approx(0.75e-9));
    CHECK(deck::ramp_time(0.8e-9, 10, 90, 1.0) == Approx(1.0e-9));
    CHECK_THROWS_AS(deck::ramp_time(0.0, 20, 80, 1.0), Error);
    CHECK_THROWS_AS(deck::ramp_time(1e-9, 80, 20, 1.0), Error);
}

TEST_CASE("ramp time refuses a slew threshold with one end outside 0 to 100%", "[deck]")
{
    CHECK(deck::ramp_time(0.5e-9, 0, 100, 1.0) == Approx(0.5e-9));
    CHECK(deck::ramp_time(0.3e-9, 30, 90, 1.0) == Approx(0.5e-9));
    CHECK_THROWS_AS(deck::ramp_time(0.6e-9, -10, 50, 1.0), Error);
    CHECK_THROWS_AS(deck::ramp_time(0.6e-9, 50, 110, 1.0), Error);
    CHECK_THROWS_AS(deck::ramp_time(0.6e-9, -0.01, 60, 1.0), Error);
    CHECK_THROWS_AS(deck::ramp_time(0.6e-9, 40, 100.01, 1.0), Error);
}

TEST_CASE("timing deck measures both output edges at the library thresholds", "[deck]")
{
    deck::TimingDeck deck;
    deck.setup = nand_setup();
    deck.output = "Y";
    deck.temperature = 150;
    deck.thresholds.lower_rise = deck.thresholds.lower_fall = 10;
    deck.thresholds.upper_rise = deck.thresholds.upper_fall = 90;
    deck.points.push_back({deck::PointKind::Timing, "A", {{"B", true}}, logic::Sense::Negative, 1e-10, 1e-15});
    const std::string text = deck::timing_deck(deck);
    CHECK(text.find("option temp=150") > text.find("reset"));
    // Negative sense: the input rise gives an output fall, timed from 90% to 10% of the swing
    CHECK(text.find("meas tran delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1") != std::string::npos);
    CHECK(text.find("meas tran transition trig v(Y) val=1.62 fall=1 targ v(Y) val=0.18 fall=1") != std::string::npos);
    CHECK(text.find("meas tran delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1") != std::string::npos);
    CHECK(text.find("alter @VB[pwl] = [ 0 1.8 1 1.8 ]") != std::string::npos);
    CHECK(run::read_expectations(text).at("OMBER_TIM").order.size() == 1);

    // Each edge has a transient of its own that starts at a rail, so no edge inherits another's state
    const auto lines = split_lines(text);
    size_t trans = 0;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (!starts_with(lines[i], "tran ")) continue;
        ++trans;
        REQUIRE(i > 1);
        REQUIRE(i + 1 < lines.size());
        CHECK((starts_with(lines[i - 2], "alter @VA[pwl] = [ 0 0 ") || starts_with(lines[i - 2], "alter @VA[pwl] = [ 0 1.8 ")));
        // Each transient stops once the output settles, and the stop is cleared before the next one
        CHECK(starts_with(lines[i - 1], "stop when v(Y) "));
        CHECK(lines[i + 1] == "delete all");
    }
    CHECK(trans == 2);

    deck.points[0].sense = logic::Sense::None;
    CHECK_THROWS_AS(deck::timing_deck(deck), Error);
}

TEST_CASE("templates are filled strictly", "[deck]")
{
    CHECK(deck::fill("a {{x}} b", {{"x", "1"}}, "t") == "a 1 b");
    CHECK_THROWS_AS(deck::fill("a {{x}} b", {}, "t"), Error);
    CHECK_THROWS_AS(deck::fill("a b", {{"x", "1"}}, "t"), Error);
    CHECK_THROWS_AS(deck::fill("a {{x b", {{"x", "1"}}, "t"), Error);
}

TEST_CASE("capacitance transients run to their stop time", "[deck]")
{
    deck::TimingDeck deck;
    deck.setup = nand_setup();
    deck.output = "Y";
    deck.temperature = 150;
    deck.points.push_back({deck::PointKind::Capacitance, "A", {{"B", true}}, logic::Sense::Negative, 1e-10, 1e-15});
    const std::string text = deck::timing_deck(deck);
    CHECK(text.find("stop when") == std::string::npos);
    CHECK(text.find("meas tran charge integ i(VA)") != std::string::npos);
    CHECK(run::read_expectations(text).at("OMBER_CAP").order.size() == 1);
}
