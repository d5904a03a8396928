// Liberty reader, header facts and writer
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "check/checks.hpp"
#include "common/files.hpp"
#include "corners/corners.hpp"
#include "helpers.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"
#include "logic/function.hpp"

using namespace omber;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("header facts of a small library", "[liberty]")
{
    const auto facts = liberty::read_header(case_path("liberty/header_good.lib"));
    CHECK(facts.library_name == "nokit_lib__tt_100C_1v80");
    CHECK(facts.time_unit == "1ns");
    CHECK(facts.seconds_per_time_unit() == Approx(1e-9));
    CHECK(facts.farads_per_capacitance_unit() == Approx(1e-12));
    CHECK(facts.watts_per_leakage_unit() == Approx(1e-9));
    CHECK(facts.slew_derate_from_library == Approx(0.75));
    CHECK(facts.thresholds.at("slew_upper_threshold_pct_rise") == Approx(80));
    CHECK(facts.nom_temperature == Approx(100));
    CHECK(facts.operating_conditions == "tt_100C_1v80");
    CHECK(facts.voltage_map.size() == 4);
}

TEST_CASE("header reader fails on a missing, garbled or unclosed header", "[liberty]")
{
    CHECK_THROWS_AS(liberty::read_header(case_path("liberty/header_no_time_unit.lib")), Error);
    CHECK_THROWS_AS(liberty::read_header(case_path("liberty/header_garbled_number.lib")), Error);
    CHECK_THROWS_AS(liberty::read_header(case_path("liberty/header_unclosed.lib")), Error);
    CHECK_THROWS_AS(liberty::read_header(case_path("liberty/no_such_file.lib")), Error);
}

TEST_CASE("unit scales", "[liberty]")
{
    CHECK(liberty::unit_scale("1ns", "s") == Approx(1e-9));
    CHECK(liberty::unit_scale("1nW", "W") == Approx(1e-9));
    CHECK(liberty::unit_scale("100ps", "s") == Approx(1e-10));
    CHECK_THROWS_AS(liberty::unit_scale("1nV", "s"), Error);
    CHECK_THROWS_AS(liberty::unit_scale("1qs", "s"), Error);
}

TEST_CASE("kit headers of both libraries", "[liberty][kit]")
{
    pdk_root_for_tests();
    const auto hd = read_shipped_corners("hd");
    const auto hdll = read_shipped_corners("hdll");
    CHECK(hd.size() == 16);
    CHECK(hdll.size() == 3);
    for (const auto& corner : hdll) CHECK(corner.facts.slew_derate_from_library == Approx(0.75));
    for (const auto& corner : hd) CHECK(corner.facts.slew_derate_from_library == Approx(1.0));
}

namespace {

liberty::CellModel small_cell()
{
    liberty::CellModel cell;
    cell.name = "nokit__nand2_1";
    cell.area = 3.75;
    cell.inputs = {"A", "B"};
    cell.output = "Y";
    cell.function = "!(A&B)";
    int k = 0;
    for (const auto& state : logic::all_states(cell.inputs))
        cell.leakage.push_back({logic::format_when(state, cell.inputs), 1e-9 * (1 + k), 0.1e-9 * (1 + k++), {}});
    cell.capacitance["A"] = {2e-15, 2.2e-15};
    cell.capacitance["B"] = {2.1e-15, 2.3e-15};
    timing::Table2D table;
    table.index_1 = {1e-11, 1e-10};
    table.index_2 = {1e-15, 1e-14};
    table.values = {{1e-11, 2e-11}, {3e-11, 4e-11}};
    cell.arcs.push_back({"A", "", "", "negative_unate", table, table, table, table});
    cell.arcs.push_back({"B", "A", "A == 1'b1", "negative_unate", table, table, table, table});
    cell.arcs.push_back({"B", "!A", "A == 1'b0", "negative_unate", table, table, table, table});
    cell.max_transition = 1e-10;
    cell.max_capacitance = 1e-14;
    return cell;
}

liberty::HeaderSpec target_spec()
{
    liberty::HeaderSpec spec;
    spec.shipped = liberty::read_header(case_path("liberty/header_good.lib"));
    spec.corner = "tt_150C_1v80";
    spec.library_name = "nokit_lib__tt_150C_1v80";
    spec.temperature = 150;
    spec.voltage = 1.8;
    spec.comments = {"test library"};
    return spec;
}

}  // namespace

TEST_CASE("written library reads back with the target corner and every state", "[liberty]")
{
    auto spec = target_spec();
    const auto cell = small_cell();
    const std::string cell_text = liberty::write_cell(cell, spec.shipped);
    spec.template_sizes = liberty::template_sizes_in({cell_text});
    REQUIRE(spec.template_sizes.size() == 1);
    const std::string text = liberty::merge(spec, {cell_text});

    const auto library = liberty::parse_library(text, "written");
    CHECK(library.name() == "nokit_lib__tt_150C_1v80");
    CHECK(library.number("nom_temperature") == Approx(150));
    CHECK(library.number("nom_voltage") == Approx(1.8));
    CHECK(library.simple("default_operating_conditions") == "tt_150C_1v80");
    CHECK(library.children("operating_conditions").front()->number("temperature") == Approx(150));
    // Thresholds and derate come from the shipped header
    CHECK(library.number("slew_derate_from_library") == Approx(0.75));

    const auto facts = check::read_liberty_facts(text, "written");
    REQUIRE(facts.cells.size() == 1);
    REQUIRE(facts.cells[0].leakage.size() == cell.leakage.size());
    for (size_t i = 0; i < cell.leakage.size(); ++i) {
        CHECK(facts.cells[0].leakage[i].first == cell.leakage[i].when);
        // Both supply parts, in watts
        CHECK(facts.cells[0].leakage[i].second == Approx(cell.leakage[i].vpwr + cell.leakage[i].vpb));
    }
    for (const auto* group : library.child("cell", cell.name)->children("leakage_power"))
        CHECK(group->simple("related_pg_pin") == "VPWR");

    // One timing group per side state where a pin has several
    const auto timings = library.child("cell", cell.name)->child("pin", "Y")->children("timing");
    REQUIRE(timings.size() == 3);
    CHECK_FALSE(timings[0]->has("when"));
    CHECK(timings[1]->simple("when") == "A");
    CHECK(timings[2]->simple("when") == "!A");
    CHECK(timings[2]->simple("sdf_cond") == "A == 1'b0");
}

TEST_CASE("a group with anchor statistics writes the mean as its value and the defined attributes", "[liberty]")
{
    auto spec = target_spec();
    auto cell = small_cell();
    for (size_t i = 0; i < cell.leakage.size(); ++i)
        cell.leakage[i].statistics = liberty::LeakageStatistics{3e-9 * (i + 1), 1.1e-9 * (i + 1), 0.09, -0.2};
    const std::string cell_text = liberty::write_cell(cell, spec.shipped);
    const std::string plain_text = liberty::write_cell(small_cell(), spec.shipped);
    CHECK(liberty::statistics_in({cell_text}));
    CHECK_FALSE(liberty::statistics_in({plain_text}));
    CHECK(liberty::statistics_in({plain_text, cell_text}));
    spec.template_sizes = liberty::template_sizes_in({cell_text});
    spec.statistics = true;
    const auto library = liberty::parse_library(liberty::merge(spec, {cell_text}), "written");

    // Each attribute defined once in the library group for leakage_power
    std::vector<std::string> defined;
    for (const auto& attribute : library.attributes)
        if (attribute.name == "define") {
            REQUIRE(attribute.values.size() == 3);
            CHECK(attribute.values[1] == "leakage_power");
            CHECK(attribute.values[2] == "float");
            defined.push_back(attribute.values[0]);
        }
    CHECK(defined == liberty::statistics_attributes());

    // Value is the mean in nW, nominal_value sample 0 in nW
    const auto groups = library.child("cell", cell.name)->children("leakage_power");
    REQUIRE(groups.size() == cell.leakage.size());
    for (size_t i = 0; i < groups.size(); ++i) {
        CHECK(groups[i]->number("value") == Approx(3.0 * (i + 1)));
        CHECK(groups[i]->number("nominal_value") == Approx(1.1 * (i + 1)));
        CHECK(groups[i]->number("sigma_log10") == Approx(0.09));
        CHECK(groups[i]->number("skewness_log10") == Approx(-0.2));
    }
    CHECK(library.child("cell", cell.name)->number("cell_leakage_power") == Approx(7.5));
    const auto facts = check::read_liberty_facts(liberty::merge(spec, {cell_text}), "written");
    REQUIRE(facts.cells.front().nominal.size() == cell.leakage.size());
    CHECK(facts.cells.front().nominal.at(cell.leakage[1].when) == Approx(2.2e-9));
    CHECK(facts.cells.front().leakage[1].second == Approx(6e-9));

    // No define without statistics
    spec.statistics = false;
    const auto plain = liberty::parse_library(liberty::merge(spec, {plain_text}), "written");
    for (const auto& attribute : plain.attributes) CHECK(attribute.name != "define");

    // A mean or nominal that is not positive, or a negative sigma, is refused
    for (int field = 0; field < 3; ++field) {
        auto bad = cell;
        auto& figures = *bad.leakage[1].statistics;
        (field == 0 ? figures.mean_watts : field == 1 ? figures.nominal_watts : figures.sigma_log10) = -1e-9;
        CHECK_THROWS_AS(liberty::write_cell(bad, spec.shipped), Error);
    }
}

TEST_CASE("writer refuses a repeated state, a missing capacitance or a when without sdf_cond", "[liberty]")
{
    const auto spec = target_spec();
    auto no_sdf = small_cell();
    no_sdf.arcs[1].sdf_cond.clear();
    CHECK_THROWS_AS(liberty::write_cell(no_sdf, spec.shipped), Error);
    auto repeated = small_cell();
    repeated.leakage[1].when = repeated.leakage[0].when;
    CHECK_THROWS_AS(liberty::write_cell(repeated, spec.shipped), Error);
    auto missing = small_cell();
    missing.capacitance.erase("B");
    CHECK_THROWS_AS(liberty::write_cell(missing, spec.shipped), Error);
}

TEST_CASE("voltage map takes the target supply", "[liberty]")
{
    auto spec = target_spec();
    spec.voltage = 1.6;
    const auto library = liberty::parse_library(liberty::merge(spec, {liberty::write_cell(small_cell(), spec.shipped)}), "x");
    for (const auto& attribute : library.attributes)
        if (attribute.name == "voltage_map" && (attribute.values[0] == "VPWR" || attribute.values[0] == "VPB"))
            CHECK(attribute.values[1] == "1.6");
}

TEST_CASE("cell text is found without parsing the library", "[liberty]")
{
    const std::string text = read_file(case_path("liberty/header_good.lib"));
    CHECK(liberty::list_cells(text) == std::vector<std::string>{"nokit_lib__inv_1"});
    CHECK(liberty::extract_cell_text(text, "nokit_lib__inv_1").find("area") != std::string::npos);
    CHECK_THROWS_AS(liberty::extract_cell_text(text, "nokit_lib__inv_2"), Error);
}

TEST_CASE("the arcs of a pin are left out of a cell, and a pin that cannot be left out fails", "[liberty]")
{
    liberty::CellModel cell;
    cell.name = "nokit__a21oi_1";
    cell.inputs = {"A1", "A2", "B1"};
    cell.output = "Y";
    for (const auto& [pin, when] : std::vector<std::pair<std::string, std::string>>{
             {"A1", ""}, {"B1", "!A1&!A2"}, {"A2", ""}, {"B1", "A1&!A2"}, {"B1", "!A1&A2"}}) {
        liberty::TimingArc arc;
        arc.related_pin = pin;
        arc.when = when;
        cell.arcs.push_back(arc);
    }
    auto left = cell;
    const auto removed = liberty::leave_out_arcs(left, {"B1"});
    REQUIRE(removed.size() == 1);
    CHECK(removed.front() == 3);
    REQUIRE(left.arcs.size() == 2);
    CHECK(left.arcs.at(0).related_pin == "A1");
    CHECK(left.arcs.at(1).related_pin == "A2");
    CHECK(liberty::leave_out_arcs(left, {}).empty());

    // A pin that is no input, one without arcs, and leaving every arc out fail
    auto copy = cell;
    CHECK_THROWS_WITH(liberty::leave_out_arcs(copy, {"C1"}), ContainsSubstring("not an input"));
    copy = left;
    CHECK_THROWS_WITH(liberty::leave_out_arcs(copy, {"B1"}), ContainsSubstring("no timing group"));
    copy = cell;
    CHECK_THROWS_WITH(liberty::leave_out_arcs(copy, {"A1", "A2", "B1"}), ContainsSubstring("leave the cell out"));
}
