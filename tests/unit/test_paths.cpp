// Timed-path check
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

#include "check/checks.hpp"
#include "check/paths.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "helpers.hpp"
#include "liberty/parser.hpp"
#include "run/parse.hpp"

using namespace omber;
using namespace omber::check;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string chain = "a21oi_1:A1:A2&!B1 a21oi_1:B1:!A1&A2 inv_1:A:-";
const double chain_slew = 0.055;
const double chain_load = 0.0125;

std::string library_text()
{
    return read_file(case_path("paths/nokit_path.lib"));
}

TimedPath path_of(const std::string& text, const std::string& stages = chain, double slew = chain_slew,
                  double load = chain_load)
{
    return resolve_path(liberty::parse_library(text, "nokit_path.lib"), "nokit_path.lib", parse_path_stages(stages),
                        slew, load);
}

std::string sta_when_text(const std::string& when)
{
    return when.empty() ? "-" : replace_all(when, "&", "*");
}

// OpenSTA's report as the script prints it, each increment taken from its own arc's table at the given inner slew
StaPath consistent_sta(const TimedPath& path, double inner_slew = 0.08e-9)
{
    StaPath sta;
    sta.seconds_per_time_unit = 1e-9;
    sta.farads_per_capacitance_unit = 1e-12;
    for (const bool rising : {true, false}) {
        StaEdge edge;
        for (size_t k = 0; k < path.stages.size(); ++k) {
            const auto& stage = path.stages[k];
            StaStage got;
            got.instance = "stage" + std::to_string(k + 1);
            got.cell = stage.cell;
            got.from = stage.stage.pin;
            got.to = stage.output;
            got.from_rises = input_rises_at(path, k, rising);
            got.to_rises = output_rises(path, k, rising);
            got.slew = k == 0 ? path.slew * 1e-9 : inner_slew;
            const auto& table = got.to_rises ? stage.arc.cell_rise : stage.arc.cell_fall;
            got.increment = table.interpolate(got.slew * 1e9, stage_load(path, k, got.to_rises)) * 1e-9;
            got.arcs.push_back({sta_when_text(stage.arc.when), true});
            for (const auto& other : stage.other_arcs) got.arcs.push_back({sta_when_text(other.when), false});
            edge.arrival += got.increment;
            edge.stages.push_back(got);
        }
        sta.edges[rising ? "rise" : "fall"] = edge;
    }
    return sta;
}

// ngspice's results at the given ratio to OpenSTA's arrival, each edge settled at its rail
std::map<std::string, SpiceEdge> spice_at(const StaPath& sta, double rise_ratio, double fall_ratio)
{
    std::map<std::string, SpiceEdge> spice;
    for (const auto& [edge, ratio] : {std::make_pair(std::string("rise"), rise_ratio), std::make_pair(std::string("fall"), fall_ratio)}) {
        SpiceEdge result;
        const auto& found = sta.edges.at(edge);
        result.delay = found.arrival * ratio;
        double sum = 0;
        for (size_t k = 0; k + 1 < found.stages.size(); ++k) {
            sum += found.stages[k].increment;
            result.arrivals.push_back(sum * ratio);
        }
        // The chain inverts three times, so a rising input leaves the output low
        result.settled = edge == "rise" ? 0.0 : 1.8;
        spice[edge] = result;
    }
    return spice;
}

std::string log_text()
{
    return read_file(case_path("paths/sta_nokit.txt"));
}

}  // namespace

TEST_CASE("path stages read as CELL:PIN:SIDE and garbled stages fail", "[paths]")
{
    const auto stages = parse_path_stages("  a21oi_1:A1:A2&!B1   inv_1:A:- ");
    REQUIRE(stages.size() == 2);
    CHECK(stages[0].cell == "a21oi_1");
    CHECK(stages[0].pin == "A1");
    CHECK(stages[0].side_text == "A2&!B1");
    CHECK(stage_text(stages[1]) == "inv_1:A:-");
    CHECK_THROWS_WITH(parse_path_stages("a21oi_1:A1"), ContainsSubstring("CELL:PIN:SIDE"));
    CHECK_THROWS_WITH(parse_path_stages("a21oi_1::A2&!B1"), ContainsSubstring("CELL:PIN:SIDE"));
    CHECK_THROWS_WITH(parse_path_stages("a21oi_1:A1:A2:B1"), ContainsSubstring("CELL:PIN:SIDE"));
    CHECK_THROWS_WITH(parse_path_stages("  "), ContainsSubstring("no stages"));
}

TEST_CASE("stages resolve against the library by cell, pin and when", "[paths]")
{
    const auto path = path_of(library_text());
    REQUIRE(path.stages.size() == 3);
    CHECK(path.library_name == "nokit__tt_150C_1v80");
    CHECK(path.seconds_per_time_unit == Approx(1e-9));
    CHECK(path.farads_per_capacitance_unit == Approx(1e-12));
    CHECK(path.vdd == Approx(1.8));
    CHECK(path.stages[0].cell == "nokit__a21oi_1");
    CHECK(path.stages[0].arc.when.empty());
    CHECK(path.stages[0].other_arcs.empty());
    CHECK_FALSE(path.stages[0].positive);
    CHECK(path.stages[1].arc.when == "!A1&A2");
    CHECK(path.stages[1].other_arcs.size() == 2);
    CHECK(path.stages[1].rise_capacitance == Approx(0.0024));
    CHECK(path.stages[1].fall_capacitance == Approx(0.0025));
    CHECK(path.stages[2].cell == "nokit__inv_1");
    CHECK(path.stages[2].side.empty());

    // The full name resolves as well as the short one
    CHECK(path_of(library_text(), "nokit__inv_1:A:-").stages.front().cell == "nokit__inv_1");
}

TEST_CASE("a stage that the library cannot time fails", "[paths]")
{
    const std::string text = library_text();
    CHECK_THROWS_WITH(path_of(text, "nand2_1:A:B"), ContainsSubstring("no cell nand2_1"));
    CHECK_THROWS_WITH(path_of(text, "a21oi_1:C1:A2&!B1"), ContainsSubstring("C1 is not an input"));
    CHECK_THROWS_WITH(path_of(text, "a21oi_1:A1:A2"), ContainsSubstring("names 1 of 2 inputs"));
    CHECK_THROWS_WITH(path_of(text, "a21oi_1:A1:A1&!B1"), ContainsSubstring("side inputs"));
    CHECK_THROWS_WITH(path_of(text, "inv_1:A:A"), ContainsSubstring("no side input"));

    // B1 high holds the output low, so A1 cannot toggle it
    CHECK_THROWS_WITH(path_of(text, "a21oi_1:A1:A2&B1"), ContainsSubstring("does not toggle"));

    // A library that lost the group of the side state
    const std::string lost = replace_all(text, "when : \"!A1&A2\";", "when : \"A1&A2\";");
    CHECK_THROWS_WITH(path_of(lost, "a21oi_1:B1:!A1&A2"), ContainsSubstring("no timing group of B1 with when !A1&A2"));

    // Two groups of one side state
    const std::string repeated = replace_all(text, "when : \"A1&!A2\";", "when : \"!A1&A2\";");
    REQUIRE(repeated != text);
    CHECK_THROWS_WITH(path_of(repeated, "a21oi_1:B1:!A1&A2"), ContainsSubstring("repeats the when"));

    // A group whose sense disagrees with the function
    const std::string sensed = replace_all(text, "related_pin : \"A\";\n        timing_sense : \"negative_unate\"",
                                           "related_pin : \"A\";\n        timing_sense : \"positive_unate\"");
    REQUIRE(sensed != text);
    CHECK_THROWS_WITH(path_of(sensed, "inv_1:A:-"), ContainsSubstring("positive_unate"));

    // The slew and the load must lie inside the tables that take them
    CHECK_THROWS_WITH(path_of(text, chain, 0.6, chain_load), ContainsSubstring("slew"));
    CHECK_THROWS_WITH(path_of(text, chain, chain_slew, 0.03), ContainsSubstring("load"));
    CHECK_THROWS_WITH(path_of(text, chain, chain_slew, 0), ContainsSubstring("positive"));
}

TEST_CASE("a Liberty table reads by its axes and interpolates off the grid in both axes and in the last interval",
          "[paths][interpolation]")
{
    const std::string text = library_text();
    const auto library = liberty::parse_library(text, "nokit_path.lib");
    const auto* cell = library.child("cell", "nokit__inv_1");
    REQUIRE(cell);
    const auto* timing = cell->child("pin", "Y")->children("timing").front();
    const auto table = read_table(library, *timing, "cell_rise", "inv_1 A");

    // Corners all differ: 0.035, 0.049, 0.056, 0.0728 in the first cell, 0.0728, 0.147, 0.119, 0.203 in the last
    CHECK(table.values[0][0] == Approx(0.035));
    CHECK(table.values[2][1] == Approx(0.119));
    CHECK(table.interpolate(0.055, 0.003) == Approx(0.25 * (0.035 + 0.049 + 0.056 + 0.0728)));
    CHECK(table.interpolate(0.3, 0.0125) == Approx(0.25 * (0.0728 + 0.147 + 0.119 + 0.203)));
    CHECK(table.interpolate(0.3, 0.003) == Approx(0.25 * (0.049 + 0.091 + 0.0728 + 0.119)));
    // u = 0.75 in the last slew interval, v = 0.2 in the last load interval
    CHECK(table.interpolate(0.4, 0.008) ==
          Approx(0.25 * 0.8 * 0.0728 + 0.75 * 0.8 * 0.119 + 0.25 * 0.2 * 0.147 + 0.75 * 0.2 * 0.203));

    // A template indexed by load first would swap the axes, so it fails
    const std::string swapped = replace_all(text, "variable_1 : \"input_net_transition\";\n    variable_2 : "
                                                  "\"total_output_net_capacitance\";",
                                            "variable_1 : \"total_output_net_capacitance\";\n    variable_2 : "
                                            "\"input_net_transition\";");
    REQUIRE(swapped != text);
    const auto other = liberty::parse_library(swapped, "swapped.lib");
    const auto* other_timing = other.child("cell", "nokit__inv_1")->child("pin", "Y")->children("timing").front();
    CHECK_THROWS_WITH(read_table(other, *other_timing, "cell_rise", "inv_1 A"), ContainsSubstring("not indexed"));

    // A row short of its loads fails
    const std::string short_row = replace_all(text, "\"0.035, 0.056, 0.126\"", "\"0.035, 0.056\"");
    REQUIRE(short_row != text);
    const auto shorter = liberty::parse_library(short_row, "short.lib");
    const auto* short_timing = shorter.child("cell", "nokit__inv_1")->child("pin", "Y")->children("timing").front();
    CHECK_THROWS_WITH(read_table(shorter, *short_timing, "cell_rise", "inv_1 A"), ContainsSubstring("2 values for 3"));
}

TEST_CASE("edges and loads follow the chain", "[paths]")
{
    const auto path = path_of(library_text());
    // Three inverting stages
    CHECK_FALSE(output_rises(path, 0, true));
    CHECK(output_rises(path, 1, true));
    CHECK_FALSE(output_rises(path, 2, true));
    CHECK(output_rises(path, 2, false));
    CHECK(input_rises_at(path, 0, true));
    CHECK_FALSE(input_rises_at(path, 1, true));
    // A falling stage 1 output loads B1 by its fall capacitance, a rising one by its rise capacitance
    CHECK(stage_load(path, 0, false) == Approx(0.0025));
    CHECK(stage_load(path, 0, true) == Approx(0.0024));
    CHECK(stage_load(path, 1, true) == Approx(0.0030));
    CHECK(stage_load(path, 2, true) == Approx(chain_load));
    CHECK(stage_input_net(path, 0) == "path_in");
    CHECK(stage_output_net(path, 0) == "node1");
    CHECK(stage_output_net(path, 2) == "path_out");
}

TEST_CASE("the netlist for OpenSTA ties the side inputs to constants", "[paths]")
{
    const auto path = path_of(library_text());
    // The shell cases time this file with OpenSTA
    CHECK(path_verilog(path, path_module) == read_file(case_path("paths/nokit_path.v")));
}

TEST_CASE("the path deck wires each stage to the next and measures both edges", "[paths]")
{
    PathDeck deck;
    deck.path = path_of(library_text());
    for (const auto& stage : deck.path.stages) {
        deck::CellSetup setup;
        setup.title = "omber timed path of 3 stages at tt_150C_1v80 on nokit models";
        setup.models = ".lib \"/nokit/models.lib\" tt_mm";
        setup.netlist = stage.cell + ".spice";
        setup.cell = stage.cell;
        setup.inputs = stage.inputs;
        setup.outputs = {stage.output};
        setup.ports = stage.inputs;
        for (const auto& port : {"VGND", "VNB", "VPB", "VPWR"}) setup.ports.push_back(port);
        setup.ports.push_back(stage.output);
        setup.vdd = 1.8;
        deck.setups.push_back(setup);
        deck.netlists.push_back("build/netlist/" + stage.cell + ".spice");
    }
    deck.temperature = 150;
    deck.description = path_description(parse_path_stages(chain), chain_slew, chain_load);
    const std::string text = path_deck(deck);

    CHECK_THAT(text, ContainsSubstring("Xstage1 path_in side_high side_low VGND VNB VPB VPWR node1 nokit__a21oi_1\n"));
    CHECK_THAT(text, ContainsSubstring("Xstage2 side_low side_high node1 VGND VNB VPB VPWR node2 nokit__a21oi_1\n"));
    CHECK_THAT(text, ContainsSubstring("Xstage3 node2 VGND VNB VPB VPWR path_out nokit__inv_1\n"));
    CHECK_THAT(text, ContainsSubstring("CLOAD path_out 0 1.25e-14\n"));
    CHECK_THAT(text, ContainsSubstring(".include \"nokit__a21oi_1.spice\"\n.include \"nokit__inv_1.spice\"\n"));
    CHECK_THAT(text, ContainsSubstring("alterparam MC_MM_SWITCH=0\n"));
    CHECK_THAT(text, ContainsSubstring("option temp=150\n"));
    CHECK_THAT(text, ContainsSubstring("* path " + deck.description + "\n"));

    // The ramp runs 0 to 100% in the slew over the 20% to 80% span, after 0.1 ns
    const double ramp = chain_slew * 1e-9 / 0.6;
    CHECK_THAT(text, ContainsSubstring("alter @VIN[pwl] = [ 0 0 1e-10 0 " + format_general(1e-10 + ramp, 10) + " 1.8 ]"));
    CHECK_THAT(text, ContainsSubstring("alter @VIN[pwl] = [ 0 1.8 1e-10 1.8 " + format_general(1e-10 + ramp, 10) + " 0 ]"));

    // A rising input crosses 50% up, and the inverting chain's nodes fall, rise and fall
    CHECK_THAT(text, ContainsSubstring("meas tran delay trig v(path_in) val=0.9 rise=1 targ v(path_out) val=0.9 fall=1\n"));
    CHECK_THAT(text, ContainsSubstring("meas tran arrival_node1 trig v(path_in) val=0.9 rise=1 targ v(node1) val=0.9 fall=1\n"));
    CHECK_THAT(text, ContainsSubstring("meas tran arrival_node2 trig v(path_in) val=0.9 rise=1 targ v(node2) val=0.9 rise=1\n"));
    CHECK_THAT(text, ContainsSubstring("meas tran delay trig v(path_in) val=0.9 fall=1 targ v(path_out) val=0.9 rise=1\n"));
    CHECK_THAT(text, ContainsSubstring("stop when v(path_out) < 0.018\n"));
    CHECK_THAT(text, ContainsSubstring("stop when v(path_out) > 1.782\n"));
    CHECK_THAT(text, ContainsSubstring("echo \"OMBER_PATH rise $&delay $&arrival_node1 $&arrival_node2 $&settled\""));

    // The parser expects one line for each edge
    const auto expectations = run::read_expectations(text);
    REQUIRE(expectations.count(path_tag));
    CHECK(expectations.at(path_tag).values ==
          std::vector<std::string>{"delay", "arrival_node1", "arrival_node2", "v_end"});
    CHECK(expectations.at(path_tag).order.size() == 2);

    // A netlist whose inputs differ from the library's fails
    auto wrong = deck;
    wrong.setups[2].inputs = {"B"};
    CHECK_THROWS_WITH(path_deck(wrong), ContainsSubstring("inputs differ"));
    auto extra = deck;
    extra.setups[2].ports.push_back("KAPWR");
    CHECK_THROWS_WITH(path_deck(extra), ContainsSubstring("port KAPWR"));
}

TEST_CASE("OpenSTA's lines read back, and missing or garbled lines fail", "[paths]")
{
    const std::string text = log_text();
    const auto sta = read_sta_path(text, "sta.log");
    CHECK(sta.seconds_per_time_unit == Approx(1e-9));
    REQUIRE(sta.edges.at("rise").stages.size() == 3);
    const auto& stage = sta.edges.at("rise").stages[1];
    CHECK(stage.instance == "stage2");
    CHECK(stage.from == "B1");
    CHECK_FALSE(stage.from_rises);
    CHECK(stage.to_rises);
    CHECK(stage.increment == Approx(1.114791592e-10));
    REQUIRE(stage.arcs.size() == 3);
    CHECK(stage.arcs[1].when == "!A1*A2");
    CHECK(stage.arcs[1].enabled);
    CHECK(sta.edges.at("fall").arrival == Approx(2.149849743e-10));

    const auto drop = [&](const std::string& line) {
        const std::string changed = replace_all(text, line + "\n", "");
        REQUIRE(changed != text);
        return changed;
    };
    const auto swap = [&](const std::string& from, const std::string& to) {
        const std::string changed = replace_all(text, from, to);
        REQUIRE(changed != text);
        return changed;
    };
    CHECK_THROWS_WITH(read_sta_path("", "sta.log"), ContainsSubstring("no OMBER_STA_UNITS"));
    CHECK_THROWS_WITH(read_sta_path(drop("OMBER_STA_PATH fall 2.149849743e-10 3"), "sta.log"),
                      ContainsSubstring("no OMBER_STA_PATH line of the fall edge"));
    CHECK_THROWS_WITH(read_sta_path(drop("OMBER_STA_STAGE rise 2 stage2 nokit__a21oi_1 B1 Y fall rise 4.812499704e-11 "
                                         "1.114791592e-10"),
                                    "sta.log"),
                      ContainsSubstring("3 stages"));
    CHECK_THROWS_WITH(read_sta_path(drop("OMBER_STA_ARC fall 3 - enabled"), "sta.log"),
                      ContainsSubstring("no OMBER_STA_ARC line of stage 3"));
    CHECK_THROWS_WITH(read_sta_path(swap("1.114791592e-10", "1.1147x1592e-10"), "sta.log"), ContainsSubstring("increment"));
    CHECK_THROWS_WITH(read_sta_path(swap("OMBER_STA_PATH rise 2.226649420e-10 3", "OMBER_STA_PATH rise 2.226649420e-10"),
                                    "sta.log"),
                      ContainsSubstring("3 fields where 4 belong"));
    CHECK_THROWS_WITH(read_sta_path(swap("OMBER_STA_ARC rise 2 !A1*A2 enabled", "OMBER_STA_ARC rise 2 !A1*A2 on"),
                                    "sta.log"),
                      ContainsSubstring("neither enabled nor disabled"));
    CHECK_THROWS_WITH(read_sta_path(swap("OMBER_STA_STAGE rise 3 stage3", "OMBER_STA_STAGE up 3 stage3"), "sta.log"),
                      ContainsSubstring("neither rise nor fall"));
    CHECK_THROWS_WITH(read_sta_path(swap("OMBER_STA_PATH rise", "OMBER_STA_PATHS rise"), "sta.log"),
                      ContainsSubstring("unknown line"));
    CHECK_THROWS_WITH(read_sta_path(text + "OMBER_STA_PATH rise 2.226649420e-10 3\n", "sta.log"),
                      ContainsSubstring("given twice"));
    CHECK_THROWS_WITH(read_sta_path(text + "Warning: nokit.lib line 3, unknown attribute\n", "sta.log"),
                      ContainsSubstring("OpenSTA reports"));
    CHECK_THROWS_WITH(read_sta_path(text + "timed_path: error: set_load failed\n", "sta.log"),
                      ContainsSubstring("OpenSTA reports"));
}

TEST_CASE("ngspice's path results read back, and a missing measure fails", "[paths]")
{
    Tsv table;
    table.header = {"edge", "delay", "arrival_node1", "arrival_node2", "v_end"};
    table.rows = {{"rise", "2.2e-10", "4e-11", "1.5e-10", "0.01"}, {"fall", "2.1e-10", "7e-11", "1.1e-10", "1.79"}};
    const auto spice = read_spice_path(table, "OMBER_PATH.tsv", 3);
    CHECK(spice.at("fall").delay == Approx(2.1e-10));
    CHECK(spice.at("rise").arrivals == std::vector<double>{4e-11, 1.5e-10});

    auto one_edge = table;
    one_edge.rows.pop_back();
    CHECK_THROWS_WITH(read_spice_path(one_edge, "OMBER_PATH.tsv", 3), ContainsSubstring("no fall edge"));
    auto no_node = table;
    no_node.header.erase(no_node.header.begin() + 3);
    for (auto& row : no_node.rows) row.erase(row.begin() + 3);
    CHECK_THROWS_WITH(read_spice_path(no_node, "OMBER_PATH.tsv", 3), ContainsSubstring("header"));
    auto garbled = table;
    garbled.rows[0][1] = "2.2e-1O";
    CHECK_THROWS_AS(read_spice_path(garbled, "OMBER_PATH.tsv", 3), Error);
    auto twice = table;
    twice.rows[1][0] = "rise";
    CHECK_THROWS_WITH(read_spice_path(twice, "OMBER_PATH.tsv", 3), ContainsSubstring("given twice"));
    CHECK_THROWS_WITH(parse_tsv("edge\tdelay\nrise\n", "OMBER_PATH.tsv"), ContainsSubstring("OMBER_PATH.tsv"));
}

TEST_CASE("the path delay must lie within 10% of ngspice's, on either side and for both edges", "[paths]")
{
    for (const std::string edge : {"rise", "fall"}) {
        CHECK(judge_path_delay(edge, 109.99e-12, 100e-12).passes);
        CHECK_FALSE(judge_path_delay(edge, 110.01e-12, 100e-12).passes);
        CHECK(judge_path_delay(edge, 90.01e-12, 100e-12).passes);
        CHECK_FALSE(judge_path_delay(edge, 89.99e-12, 100e-12).passes);
        CHECK(judge_path_delay(edge, 110.01e-12, 100e-12).error_pct == Approx(10.01));
        CHECK_FALSE(judge_path_delay(edge, 100e-12, 0).passes);
        CHECK_FALSE(judge_path_delay(edge, 0, 100e-12).passes);
        CHECK_FALSE(judge_path_delay(edge, NAN, 100e-12).passes);
    }

    // The whole check on a consistent OpenSTA report, one edge just past the bound and the other just inside
    const auto path = path_of(library_text());
    const auto sta = consistent_sta(path);
    CHECK(judge_path(path, sta, spice_at(sta, 1.0, 1.0)).passes);
    CHECK(judge_path(path, sta, spice_at(sta, 1 / 1.0999, 1 / 0.9001)).passes);
    CHECK_FALSE(judge_path(path, sta, spice_at(sta, 1 / 1.1001, 1.0)).passes);
    CHECK_FALSE(judge_path(path, sta, spice_at(sta, 1.0, 1 / 1.1001)).passes);
    CHECK_FALSE(judge_path(path, sta, spice_at(sta, 1 / 0.8999, 1.0)).passes);
    CHECK_FALSE(judge_path(path, sta, spice_at(sta, 1.0, 1 / 0.8999)).passes);

    // A chain of one stage, whose load is the path load
    const auto single = path_of(library_text(), "inv_1:A:-");
    const auto single_sta = consistent_sta(single);
    CHECK(stage_load(single, 0, true) == Approx(chain_load));
    CHECK(judge_path(single, single_sta, spice_at(single_sta, 1.0, 1.0)).passes);
    CHECK_FALSE(judge_path(single, single_sta, spice_at(single_sta, 1.0, 1 / 1.1001)).passes);

    // A stage that misses ngspice's increment just past 10% fails, though the path delay is unchanged
    for (const std::string edge : {"rise", "fall"}) {
        for (const double factor : {1.1001, 0.8999}) {
            auto shifted = spice_at(sta, 1.0, 1.0);
            const double first = shifted.at(edge).arrivals.at(0);
            const double moved = sta.edges.at(edge).stages.at(0).increment / factor;
            shifted.at(edge).arrivals.at(0) = moved;
            CHECK(shifted.at(edge).arrivals.at(0) != first);
            CHECK_FALSE(judge_path(path, sta, shifted).passes);
        }
        // Stage 1 just inside, the later arrivals moved with it so that the other stages keep their increments
        auto inside = spice_at(sta, 1.0, 1.0);
        const double shift = sta.edges.at(edge).stages.at(0).increment / 1.0999 - inside.at(edge).arrivals.at(0);
        for (auto& arrival : inside.at(edge).arrivals) arrival += shift;
        inside.at(edge).delay += shift;
        CHECK(judge_path(path, sta, inside).passes);
    }

    // An output that did not settle at its rail fails
    auto unsettled = spice_at(sta, 1.0, 1.0);
    unsettled.at("fall").settled = 1.7;
    CHECK_THROWS_WITH(judge_path(path, sta, unsettled), ContainsSubstring("not within 2%"));
}

TEST_CASE("stage 1 from its table meets OpenSTA, and a swapped edge fails", "[paths]")
{
    const std::string text = library_text();
    const auto path = path_of(text);
    const auto sta = read_sta_path(log_text(), "sta.log");

    // Rising input, stage 1 output falls: cell_fall of A1 at slew 0.055 (u = 0.5) and B1's fall capacitance
    // 0.0025 (v = 0.375); the other edge takes cell_rise at B1's rise capacitance 0.0024 (v = 0.35)
    const auto rise = hand_stage_one(path, sta, true);
    CHECK(rise.table == "cell_fall");
    CHECK(rise.load == Approx(0.0025));
    CHECK(rise.hand == Approx((0.3125 * (0.030 + 0.046) + 0.1875 * (0.052 + 0.071)) * 1e-9));
    CHECK(rise.other == Approx((0.325 * (0.05 + 0.07) + 0.175 * (0.08 + 0.104)) * 1e-9));
    CHECK(rise.passes);
    const auto fall = hand_stage_one(path, sta, false);
    CHECK(fall.table == "cell_rise");
    CHECK(fall.passes);

    // OpenSTA's stage 1 with its edges swapped
    auto swapped = sta;
    std::swap(swapped.edges.at("rise").stages[0].increment, swapped.edges.at("fall").stages[0].increment);
    CHECK_FALSE(hand_stage_one(path, swapped, true).passes);
    CHECK_FALSE(hand_stage_one(path, swapped, false).passes);
    CHECK_THAT(hand_stage_one(path, swapped, true).problem, ContainsSubstring("misses"));

    // A library whose A1 tables agree within 1% cannot tell a swapped edge, so it fails too
    const std::string close = replace_all(text, "\"0.03, 0.052, 0.12\", \\\n            \"0.046, 0.071, 0.141\"",
                                          "\"0.0498, 0.0798, 0.12\", \\\n            \"0.0698, 0.1038, 0.141\"");
    REQUIRE(close != text);
    const auto close_path = path_of(close);
    auto close_sta = sta;
    close_sta.edges.at("rise").stages[0].increment = hand_stage_one(close_path, sta, true).hand;
    const auto untold = hand_stage_one(close_path, close_sta, true);
    CHECK_FALSE(untold.passes);
    CHECK_THAT(untold.problem, ContainsSubstring("cannot tell"));
}

TEST_CASE("OpenSTA's path must be the chain, with each stage's own arc left enabled", "[paths]")
{
    const auto path = path_of(library_text());
    const auto sta = read_sta_path(log_text(), "sta.log");
    const auto spice = spice_at(sta, 1.0, 1.0);
    const auto verdict = judge_path(path, sta, spice);
    CHECK(verdict.passes);
    REQUIRE(verdict.stages.size() == 6);
    CHECK(verdict.stages[1].arc == "B1 when !A1&A2");
    CHECK(verdict.stages[1].passes);
    CHECK_THAT(verdict.stages[1].nearest_other, ContainsSubstring("A1&!A2"));

    // A slower side state enabled in place of the stage's own
    auto other_arc = sta;
    for (auto& arc : other_arc.edges.at("rise").stages[1].arcs) arc.enabled = arc.when == "A1*!A2";
    CHECK_THROWS_WITH(judge_path(path, other_arc, spice), ContainsSubstring("when A1*!A2 enabled"));
    auto two_arcs = sta;
    for (auto& arc : two_arcs.edges.at("fall").stages[1].arcs) arc.enabled = arc.when != "!A1*!A2";
    CHECK_THROWS_WITH(judge_path(path, two_arcs, spice), ContainsSubstring("when A1*!A2 enabled"));
    auto none = sta;
    for (auto& arc : none.edges.at("fall").stages[1].arcs) arc.enabled = false;
    CHECK_THROWS_WITH(judge_path(path, none, spice), ContainsSubstring("left 0 arcs"));
    auto garbled_when = sta;
    garbled_when.edges.at("rise").stages[1].arcs[1].when = "!A1+A2";
    CHECK_THROWS_WITH(judge_path(path, garbled_when, spice), ContainsSubstring("cannot be read"));

    // An increment taken from the wrong arc misses its own table
    auto slower = sta;
    slower.edges.at("rise").stages[1].increment *= 1.3 / 1.5;
    slower.edges.at("rise").arrival = 0;
    for (const auto& stage : slower.edges.at("rise").stages) slower.edges.at("rise").arrival += stage.increment;
    const auto missed = judge_path(path, slower, spice_at(slower, 1.0, 1.0));
    CHECK_FALSE(missed.passes);
    CHECK_FALSE(missed.stages[1].passes);

    // Another stage, edge, unit or slew than the chain's, and increments that do not sum to the arrival
    auto renamed = sta;
    renamed.edges.at("fall").stages[2].instance = "stage4";
    CHECK_THROWS_WITH(judge_path(path, renamed, spice), ContainsSubstring("not stage3"));
    auto flipped = sta;
    flipped.edges.at("rise").stages[0].to_rises = true;
    CHECK_THROWS_WITH(judge_path(path, flipped, spice), ContainsSubstring("edges"));
    auto units = sta;
    units.farads_per_capacitance_unit = 1e-15;
    CHECK_THROWS_WITH(judge_path(path, units, spice), ContainsSubstring("units"));
    auto slew = sta;
    slew.edges.at("rise").stages[0].slew = 0.06e-9;
    CHECK_THROWS_WITH(judge_path(path, slew, spice), ContainsSubstring("input slew"));
    auto sum = sta;
    sum.edges.at("fall").arrival *= 1.01;
    CHECK_THROWS_WITH(judge_path(path, sum, spice), ContainsSubstring("sum"));
    const auto shorter = path_of(library_text(), "a21oi_1:A1:A2&!B1 a21oi_1:B1:!A1&A2");
    CHECK_THROWS_WITH(judge_path(shorter, sta, spice), ContainsSubstring("3 stages, the chain 2"));
}

TEST_CASE("a slew within a millionth of a table's end is taken as the end, and one further out is not", "[paths]")
{
    const std::vector<double> axis = {0.01, 0.1, 1.5};
    // OpenSTA prints 0.01 as 0.00999999996
    CHECK(snap_to_axis(0.00999999996, axis) == 0.01);
    CHECK(snap_to_axis(0.01 * (1 - 0.99e-6), axis) == 0.01);
    CHECK(snap_to_axis(0.01 * (1 - 1.01e-6), axis) == 0.01 * (1 - 1.01e-6));
    CHECK(snap_to_axis(1.5 * (1 + 0.99e-6), axis) == 1.5);
    CHECK(snap_to_axis(1.5 * (1 + 1.01e-6), axis) == 1.5 * (1 + 1.01e-6));
    CHECK(snap_to_axis(0.1 * (1 + 1e-9), axis) == 0.1 * (1 + 1e-9));
    CHECK_THROWS(snap_to_axis(0.01, {}));

    // The stage rows of a chain whose inner slew OpenSTA printed just below the first index value
    const auto path = path_of(library_text());
    const double first = path.stages.at(1).arc.cell_rise.index_1.front();
    REQUIRE(first == path.stages.at(1).arc.cell_fall.index_1.front());
    const auto sta = consistent_sta(path, first * 1e-9);
    const auto spice = spice_at(sta, 1.0, 1.0);
    const auto printed = [&](double share) {
        auto moved = sta;
        for (auto& [edge, found] : moved.edges) found.stages.at(1).slew = first * 1e-9 * (1 - share);
        return moved;
    };
    const auto verdict = judge_path(path, printed(4e-9), spice);
    CHECK(verdict.passes);
    CHECK_THROWS_WITH(judge_path(path, printed(2e-6), spice), ContainsSubstring("outside"));
}

namespace {

// A verdict with one row of each kind, each passing unless told
PathVerdict verdict_of(bool delays, bool tables, bool stages, bool hand = true)
{
    PathVerdict verdict;
    DelayRow delay;
    delay.edge = "rise";
    delay.sta = 110e-12;
    delay.spice = 100e-12;
    delay.passes = delays;
    verdict.delays = {delay};
    StageRow stage;
    stage.edge = "rise";
    stage.stage = 2;
    stage.spice_error_pct = 11.2;
    stage.table_passes = tables;
    stage.spice_passes = stages;
    stage.passes = tables && stages;
    StageRow other = stage;
    other.stage = 1;
    other.spice_error_pct = -3.0;
    other.table_passes = true;
    other.spice_passes = true;
    other.passes = true;
    verdict.stages = {other, stage};
    HandRow row;
    row.passes = hand;
    verdict.hand = {row};
    verdict.passes = delays && tables && stages && hand;
    return verdict;
}

CaseListing stage_listing(bool listed)
{
    CaseListing listing;
    listing.stage_key = "own:paths:hd/nokit/a1a2_1.5";
    listing.stage_listed = listed;
    return listing;
}

CaseListing path_listing(bool listed)
{
    CaseListing listing;
    listing.path_key = "missed-path:nokit__a21oi_1/nokit/B1-Y";
    listing.path_listed = listed;
    return listing;
}

}  // namespace

TEST_CASE("a gate case passes only whole, and a stage miss is a listed miss only while its key stands", "[paths]")
{
    CHECK(judge_case(verdict_of(true, true, true), {}).result == "pass");
    CHECK(judge_case(verdict_of(true, true, true), stage_listing(false)).result == "pass");
    CHECK(judge_case(verdict_of(true, true, false), {}).result == "FAIL");
    CHECK(judge_case(verdict_of(true, true, false), stage_listing(false)).result == "FAIL");
    const auto listed = judge_case(verdict_of(true, true, false), stage_listing(true));
    CHECK(listed.ok);
    CHECK(listed.result == "listed miss");
    // A listed case whose stages all pass now must lose its row
    const auto mended = judge_case(verdict_of(true, true, true), stage_listing(true));
    CHECK_FALSE(mended.ok);
    CHECK_THAT(mended.problem, ContainsSubstring("remove the row"));
    // The path delay, the tables and stage 1 still gate a listed case
    CHECK_FALSE(judge_case(verdict_of(false, true, false), stage_listing(true)).ok);
    CHECK_FALSE(judge_case(verdict_of(false, true, true), stage_listing(true)).ok);
    CHECK_FALSE(judge_case(verdict_of(true, false, false), stage_listing(true)).ok);
    CHECK_FALSE(judge_case(verdict_of(true, true, false, false), stage_listing(true)).ok);
    CHECK_FALSE(judge_case(verdict_of(false, true, true), {}).ok);
}

TEST_CASE("a case on the check copy needs its key listed, follows its tables, and misses as a listed miss",
          "[paths]")
{
    const auto unlisted = judge_case(verdict_of(false, true, true), path_listing(false));
    CHECK_FALSE(unlisted.ok);
    CHECK_THAT(unlisted.problem, ContainsSubstring("not listed"));
    CHECK(judge_case(verdict_of(false, true, false), path_listing(true)).result == "listed miss");
    // Within the path bound, it is a case of the key that passes; the stage bound does not judge it
    const auto within = judge_case(verdict_of(true, true, false), path_listing(true));
    CHECK(within.ok);
    CHECK(within.result == "pass");
    CHECK_FALSE(judge_case(verdict_of(false, false, true), path_listing(true)).ok);
    CHECK_FALSE(judge_case(verdict_of(false, true, true, false), path_listing(true)).ok);
}

namespace {

CaseRow row_of(const std::string& name, const std::string& key, const std::string& result)
{
    CaseRow row;
    row.name = name;
    row.library = "written";
    row.stages = chain;
    row.key = key;
    row.result = result;
    row.slew = 1.5e-9;
    row.load = 10e-15;
    row.first_slew = 0.01e-9;
    row.last_slew = 1.5e-9;
    row.rise_sta = 115e-12;
    row.rise_spice = 100e-12;
    row.fall_sta = 99e-12;
    row.fall_spice = 100e-12;
    row.worst_stage = "rise 2 11.21%";
    return row;
}

}  // namespace

TEST_CASE("case rows read back, garbled rows fail, and each missed-path key needs a case that misses", "[paths]")
{
    const std::string key = "missed-path:nokit__a21oi_1/nokit/B1-Y";
    std::vector<CaseRow> rows = {row_of("a1a2_1.5", "-", "pass"), row_of("b1_0.3", key, "pass"),
                                 row_of("b1_0.9", key, "listed miss"), row_of("a1a2_0.01", "-", "pass")};
    rows.at(1).slew = 0.01e-9 * (1 - 0.99e-6);
    rows.at(2).slew = 1.5e-9;
    rows.at(3).slew = 0.01e-9;
    rows.at(1).stages = rows.at(2).stages = "a21oi_1:B1:!A1&!A2";
    const auto back = read_case_rows(case_rows_table(rows), "rows.tsv");
    REQUIRE(back.size() == 4);
    CHECK(back.at(2).key == key);
    CHECK(back.at(1).last_slew == Approx(1.5e-9));
    CHECK(back.at(2).result == "listed miss");
    CHECK(back.at(0).rise_sta == Approx(115e-12));

    // The report computes each edge's error from the delays, and counts the results
    const std::string text = cases_report(back, {key}, "Timed paths of nokit", "Made by a test.");
    CHECK_THAT(text, ContainsSubstring("| 15.00% |"));
    CHECK_THAT(text, ContainsSubstring("| -1.00% |"));
    CHECK_THAT(text, ContainsSubstring("4 cases: 3 pass, 1 listed misses, 0 fail."));

    // A key whose cases all pass now, and a key with no case at all, fail
    CHECK_THROWS_WITH(cases_report({rows.at(0), rows.at(1), rows.at(3)}, {key}, "t", "m"), ContainsSubstring("no case"));
    CHECK_THROWS_WITH(cases_report({rows.at(0), rows.at(3)}, {key}, "t", "m"), ContainsSubstring("no case"));

    // A chain must run at the first and the last slew of its tables, within a millionth
    CHECK_THROWS_WITH(cases_report({rows.at(0)}, {}, "t", "m"), ContainsSubstring("first slew"));
    CHECK_THROWS_WITH(cases_report({rows.at(3)}, {}, "t", "m"), ContainsSubstring("last slew"));
    CHECK_NOTHROW(cases_report({rows.at(1), rows.at(2)}, {}, "t", "m"));
    auto short_of = rows.at(1);
    short_of.slew = 0.01e-9 * (1 + 1.01e-6);
    CHECK_THROWS_WITH(cases_report({short_of, rows.at(2)}, {}, "t", "m"), ContainsSubstring("first slew"));

    // Garbled rows fail
    auto table = case_rows_table(rows);
    table.rows.at(0).at(13) = "passed";
    CHECK_THROWS_WITH(read_case_rows(table, "rows.tsv"), ContainsSubstring("neither pass"));
    table = case_rows_table(rows);
    table.rows.at(2).at(12) = "-";
    CHECK_THROWS_WITH(read_case_rows(table, "rows.tsv"), ContainsSubstring("names no key"));
    table = case_rows_table(rows);
    table.rows.at(1).at(8) = "0";
    CHECK_THROWS_WITH(read_case_rows(table, "rows.tsv"), ContainsSubstring("positive"));
    table = case_rows_table(rows);
    table.rows.at(1).at(5) = table.rows.at(1).at(6);
    CHECK_THROWS_WITH(read_case_rows(table, "rows.tsv"), ContainsSubstring("not below"));
    table = case_rows_table(rows);
    table.rows.at(1).at(7) = "fast";
    CHECK_THROWS(read_case_rows(table, "rows.tsv"));
    table = case_rows_table(rows);
    table.header.at(3) = "slew";
    CHECK_THROWS_WITH(read_case_rows(table, "rows.tsv"), ContainsSubstring("header"));
    table = case_rows_table(rows);
    table.rows.clear();
    CHECK_THROWS_WITH(read_case_rows(table, "rows.tsv"), ContainsSubstring("no cases"));
}

TEST_CASE("a case row names the stage farthest from ngspice, whichever sign it has", "[paths]")
{
    const auto path = path_of(library_text());
    const auto stages = parse_path_stages(chain);
    for (const double second : {11.2, -11.2}) {
        auto verdict = verdict_of(true, true, false);
        verdict.stages.at(1).spice_error_pct = second;
        // The farther stage first and last
        for (const bool reverse : {false, true}) {
            auto ordered = verdict;
            if (reverse) std::swap(ordered.stages.at(0), ordered.stages.at(1));
            const auto row = case_row("a1a2_1.5", "written", path, stages, ordered, "", {true, "pass", ""});
            CHECK_THAT(row.worst_stage, ContainsSubstring("rise 2 " + format_fixed(second, 2) + "%"));
            CHECK(row.key == "-");
            CHECK(row.slew == Approx(chain_slew * 1e-9));
        }
    }
}

TEST_CASE("missed-path rows are read by cell, corner and pin, and a garbled one fails", "[paths]")
{
    const auto pending = parse_pending("missed-path:nokit__a21oi_1/tt_025C_1v80/B1-Y   made up\n"
                                       "missed-path:nokit__a21oi_1/tt_025C_1v80x/A1-Y   another corner\n"
                                       "own:paths:hd/tt_025C_1v80/a1a2_1.5   a stage row\n",
                                       "pending");
    const auto rows = missed_paths(pending, "tt_025C_1v80");
    REQUIRE(rows.size() == 1);
    CHECK(rows.front().cell == "nokit__a21oi_1");
    CHECK(rows.front().pin == "B1");
    CHECK(rows.front().output == "Y");
    CHECK(missed_paths(pending, "tt_150C_1v80").empty());
    for (const std::string key : {"missed-path:nokit__a21oi_1/tt_025C_1v80/B1", "missed-path:nokit__a21oi_1/B1-Y",
                                  "missed-path:nokit__a21oi_1//B1-Y", "missed-path:nokit__a21oi_1/tt_025C_1v80/-Y"})
        CHECK_THROWS_WITH(missed_paths(parse_pending(key + "   reason\n", "pending"), "tt_025C_1v80"),
                          ContainsSubstring("is not missed-path:CELL/CORNER/PIN-OUTPUT"));
}
