// Unseen-point check of the variability model
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "check/unseen_check.hpp"
#include "cli/cli.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "helpers.hpp"

using namespace omber;
using namespace omber::check;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const char* product_points = "poly_first:-4.8:6:125,last_interval:4.1:16.9:150,temp_131:1.3:-8.4:131,"
                             "near_corner:-5.2:-21.1:137.5,inner_143:-1.9:13.7:143,inner_125:2.2:-17.3:125";

ModelAxes grid_axes()
{
    return {{-5.5, -4.125, -2.75, 0, 2.75, 5.5}, {-22.5, -11.25, 0, 11.25, 22.5}, {125, 137.5, 150}};
}

std::string cover_failure(const std::string& points)
{
    try {
        check_unseen_cover(parse_unseen_points(points), grid_axes());
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// Two states on a 2 by 2 grid at 125 and 150 C, with the same figures at every grid point
std::vector<model::ModelRow> flat_model()
{
    std::vector<model::ModelRow> rows;
    for (const std::string state : {"A", "!A"})
        for (double temp : {125.0, 150.0})
            for (double dpoly : {-5.5, 5.5})
                for (double dactive : {-22.5, 22.5}) {
                    model::ModelRow row;
                    row.identity = {"hd", "extracted", "nokit__inv_1", "tt", 1.8};
                    row.state = state;
                    row.temp = temp;
                    row.dpoly_nm = dpoly;
                    row.dactive_nm = dactive;
                    row.nominal_watts = 1e-9;
                    row.mean_watts = 2e-9;
                    row.mean_log10 = -9;
                    row.sigma_log10 = 0.1;
                    row.skewness_log10 = 0.2;
                    row.samples = 100;
                    rows.push_back(row);
                }
    return rows;
}

model::Statistics direct_figures(const std::string& state, double nominal_watts, double sigma)
{
    model::Statistics figures;
    figures.state = state;
    figures.temp = 140;
    figures.dpoly_nm = 1;
    figures.dactive_nm = -2;
    figures.nominal_watts = nominal_watts;
    figures.mean_watts = 2e-9;
    figures.sigma_log10 = sigma;
    figures.samples = 100;
    return figures;
}

model::Query flat_query()
{
    model::Query query;
    query.library = "hd";
    query.kind = "extracted";
    query.cell = "nokit__inv_1";
    query.section = "tt";
    query.supply = 1.8;
    return query;
}

UnseenRow row_with(double nominal_error_fraction, double sigma_difference_decades)
{
    UnseenRow row;
    row.direct.nominal_watts = 1e-9;
    row.direct.mean_watts = 1e-9;
    row.direct.sigma_log10 = 0.1;
    row.model.nominal_watts = 1e-9 * (1 + nominal_error_fraction);
    row.model.mean_watts = 1e-9;
    row.model.sigma_log10 = 0.1 + sigma_difference_decades;
    return row;
}

const std::vector<double> anchor_temps = {125, 137.5, 150};

std::string anchored_failure(const std::string& points)
{
    try {
        check_anchored_cover(parse_anchored_points(points), anchor_temps);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// The flat model's states at the grid centre, held by the anchor at 125 and 150 C with other figures at each
std::vector<model::ModelRow> anchor_of_flat_model()
{
    std::vector<model::ModelRow> rows;
    for (const auto& row : flat_model())
        if (row.dpoly_nm == -5.5 && row.dactive_nm == -22.5) {
            model::ModelRow anchor = row;
            anchor.dpoly_nm = 0;
            anchor.dactive_nm = 0;
            const double warm = row.temp == 150 ? 1 : 0;
            anchor.nominal_watts = (row.state == "A" ? 3e-9 : 5e-10) * (1 + 4 * warm);
            anchor.mean_watts = anchor.nominal_watts * 1.1;
            anchor.mean_log10 = std::log10(anchor.nominal_watts);
            anchor.sigma_log10 = 0.12 + 0.02 * warm;
            rows.push_back(anchor);
        }
    return rows;
}

model::Statistics centre_figures(const std::string& state, double nominal_watts, double mean_watts, double sigma)
{
    model::Statistics figures = direct_figures(state, nominal_watts, sigma);
    figures.temp = 131;
    figures.dpoly_nm = 0;
    figures.dactive_nm = 0;
    figures.mean_watts = mean_watts;
    return figures;
}

// A made-up cell on the product's grid, whose log10 leakage is linear in dpoly, dactive and 1/T with a constant
// spread, so that the model's interpolation is exact and every direct run passes until it is scaled
const std::vector<std::string> made_states = {"A1&!A2&B1", "!A1&!A2&!B1"};

double made_log10_watts(bool anchor, size_t state, double temp, double dpoly, double dactive, long sample)
{
    const double draws[] = {0.8, -1.1, 0.3, 1.7, -0.6};
    const double inverse = 1 / (temp + 273.15) - 1 / 398.15;
    const double level = anchor ? (state ? -9.6 : -8.5) : (state ? -10.2 : -9.0);
    const double spread = anchor ? 0.12 : 0.08;
    return level - 0.05 * dpoly + 0.004 * dactive + (anchor ? -3500 : -3000) * inverse +
           (sample ? spread * draws[sample - 1] : 0.0);
}

std::vector<model::ResultRow> made_results(bool anchor, const std::vector<std::pair<double, double>>& grid,
                                           const std::vector<double>& temps, double scale)
{
    std::vector<model::ResultRow> rows;
    for (const auto& [dpoly, dactive] : grid)
        for (double temp : temps)
            for (size_t state = 0; state < made_states.size(); ++state)
                for (long sample = 0; sample <= 5; ++sample) {
                    model::ResultRow row;
                    row.dpoly_nm = dpoly;
                    row.dactive_nm = dactive;
                    row.sample = sample;
                    row.supply = 1.8;
                    row.temp = temp;
                    row.state = made_states[state];
                    row.watts = std::pow(10.0, made_log10_watts(anchor, state, temp, dpoly, dactive, sample)) *
                                (state == 0 ? scale : 1.0);
                    rows.push_back(row);
                }
    return rows;
}

void write_made_table(const std::string& path, bool anchor, const std::vector<std::pair<double, double>>& grid)
{
    const model::Identity identity{"hd", "extracted", "sky130_fd_sc_hd__a21oi_2", "tt", 1.8};
    const auto statistics = model::summarise(made_results(anchor, grid, anchor_temps, 1.0), 1.8, path);
    write_file_atomic(path, format_tsv(model::model_table(model::model_rows(identity, statistics))));
}

std::string made_deck(bool anchor, long samples, long seed_base)
{
    std::string loop = "foreach sample";
    for (long k = 1; k <= samples; ++k) loop += " " + std::to_string(k);
    const std::string base = std::to_string(seed_base);
    return std::string("* made-up run\n") +
           (anchor ? ".include \"/nokit/leak.spice\"\n" : ".lib \"/nokit/models.lib\" tt_mm\n") +
           ".include \"../../netlist/cell.spice\"\n.control\nsetseed " + base + "\nreset\n" + loop +
           "\nlet seed = " + base + " + $sample\nsetseed $&seed\nreset\nend\n.endc\n";
}

// One run folder at one point and temperature: its deck, grid table and result table
void write_made_run(const std::string& dir, bool anchor, double dpoly, double dactive, double temp, double scale = 1,
                    long deck_samples = 5)
{
    make_directories(dir);
    write_file_atomic(dir + "/deck.sp", made_deck(anchor, deck_samples, 1000));
    write_file_atomic(dir + "/grid.tsv", "grid\tdpoly_nm\tdactive_nm\n0\t" + format_number(dpoly) + "\t" +
                                             format_number(dactive) + "\n");
    std::string results = "grid\tsample\tsupply\ttemp\tstate\ti_vpwr\ti_vpb\ti_vgnd\ti_vnb\n";
    for (const auto& row : made_results(anchor, {{dpoly, dactive}}, {temp}, scale))
        results += "0\t" + std::to_string(row.sample) + "\t1.8\t" + format_number(temp) + "\t" + row.state + "\t" +
                   format_number(-row.watts / 1.8) + "\t0\t" + format_number(row.watts / 1.8) + "\t0\n";
    write_file_atomic(dir + "/OMBER_LEAK.tsv", results);
}

// The made-up cell's model, anchor, grid and anchor runs, and a direct run of every product point and both
// anchored points, in a fresh folder of that name under the temporary folder
std::string made_check(const std::string& folder)
{
    const std::string out = scratch_path(folder).string();
    std::filesystem::remove_all(out);
    const auto axes = grid_axes();
    std::vector<std::pair<double, double>> grid;
    for (double dpoly : axes.dpoly_nm)
        for (double dactive : axes.dactive_nm) grid.emplace_back(dpoly, dactive);
    write_made_table(out + "/model.tsv", false, grid);
    write_made_table(out + "/anchor.tsv", true, {{0, 0}});
    make_directories(out + "/runs/variability");
    write_file_atomic(out + "/runs/variability/deck.sp", made_deck(false, 5, 1000));
    make_directories(out + "/runs/anchor");
    write_file_atomic(out + "/runs/anchor/deck.sp", made_deck(true, 5, 1000));
    for (const auto& point : parse_unseen_points(product_points))
        write_made_run(out + "/unseen/" + point.name, false, point.dpoly_nm, point.dactive_nm, point.temp);
    for (double temp : {131.0, 143.0})
        write_made_run(out + "/unseen/anchored_" + format_number(temp), true, 0, 0, temp);
    return out;
}

std::vector<std::string> made_check_words(const std::string& out)
{
    return {"check", "unseen", "--model", out + "/model.tsv", "--points", product_points, "--runs", out + "/unseen",
            "--grid-run", out + "/runs/variability", "--anchor", out + "/anchor.tsv", "--anchor-points",
            "anchored_131:131,anchored_143:143", "--anchor-runs", out + "/unseen", "--anchor-run",
            out + "/runs/anchor", "--library", "hd", "--kind", "extracted", "--cell", "a21oi_2", "--corner",
            "tt_1v80", "--report", out + "/report.md"};
}

// omber run with its standard output, which the commands write to std::cout
int run_check(const std::vector<std::string>& words, std::string& out, std::string& err)
{
    std::ostringstream captured, errors, ignored;
    std::streambuf* const saved = std::cout.rdbuf(captured.rdbuf());
    const int status = cli::run(words, ignored, errors);
    std::cout.rdbuf(saved);
    out = captured.str();
    err = errors.str();
    return status;
}

}  // namespace

TEST_CASE("unseen points are read as NAME:DPOLY:DACTIVE:TEMP, and a garbled list fails", "[unseen]")
{
    const auto points = parse_unseen_points(product_points);
    REQUIRE(points.size() == 6);
    CHECK(points[3].name == "near_corner");
    CHECK(points[3].dpoly_nm == -5.2);
    CHECK(points[3].dactive_nm == -21.1);
    CHECK(points[3].temp == 137.5);
    for (const std::string bad : {"", "a:1:2", "a:1:2:3:4", "a:1:x:125", "a b:1:2:125", "a:1:2:125,a:2:2:125",
                                  "a:nan:2:125"})
        CHECK_THROWS_AS(parse_unseen_points(bad), Error);
}

TEST_CASE("the product's points cover every kind, and a list that misses one fails", "[unseen]")
{
    CHECK(cover_failure(product_points).empty());
    const auto axes = grid_axes();
    const auto points = parse_unseen_points(product_points);
    CHECK(point_kinds(points[0], axes) == std::vector<std::string>{"first poly interval at the lowest temperature"});
    CHECK(point_kinds(points[2], axes) == std::vector<std::string>{"temperature the model does not hold"});
    CHECK(point_kinds(points[3], axes) == std::vector<std::string>{"off both axes next to a grid corner"});

    // Five points, a grid point at a model temperature, a point outside each range
    CHECK_THAT(cover_failure("a:-4.8:6:125,b:4.1:16.9:150,c:1.3:-8.4:131,d:-5.2:-21.1:137.5,e:-1.9:13.7:143"),
               ContainsSubstring("5 unseen points where at least 6"));
    CHECK_THAT(cover_failure(std::string(product_points) + ",held:2.75:-11.25:137.5"),
               ContainsSubstring("is a grid point at a temperature the model holds"));
    CHECK(cover_failure(std::string(product_points) + ",grid_warm:2.75:-11.25:140").empty());
    for (const std::string outside : {",far:5.6:0:130", ",far:0:-22.6:130", ",far:0:0:124.9", ",far:0:0:150.1"})
        CHECK_THAT(cover_failure(product_points + outside), ContainsSubstring("outside the model's ranges"));

    // Each kind replaced by an inner point at a held temperature
    const std::string inner = "x1:1:1:137.5,x2:-1:-1:150,x3:-2:2:125";
    CHECK_THAT(cover_failure(inner + ",b:4.1:16.9:150,c:1.3:-8.4:131,d:-5.2:-21.1:137.5"),
               ContainsSubstring("first poly interval"));
    CHECK_THAT(cover_failure(inner + ",a:-4.8:6:125,c:1.3:-8.4:131,d:-5.2:-21.1:137.5"),
               ContainsSubstring("last interval of both axes"));
    CHECK_THAT(cover_failure(inner + ",a:-4.8:6:125,b:4.1:16.9:150,d:-5.2:-21.1:137.5"),
               ContainsSubstring("temperature the model does not hold"));
    CHECK_THAT(cover_failure(inner + ",a:-4.8:0:125,b:4.1:16.9:150,c:1.3:-8.4:131"),
               ContainsSubstring("four different points"));
}

TEST_CASE("leakage passes within 5% or 1 pA, whichever is larger, just inside and fails just past", "[unseen]")
{
    // 5% of 1 nA
    CHECK(leakage_within(1.0499e-9, 1e-9));
    CHECK(leakage_within(0.9501e-9, 1e-9));
    CHECK_FALSE(leakage_within(1.0501e-9, 1e-9));
    CHECK_FALSE(leakage_within(0.9499e-9, 1e-9));

    // 1 pA is larger than 5% of 10 pA
    CHECK(leakage_within(10.99e-12, 10e-12));
    CHECK(leakage_within(9.01e-12, 10e-12));
    CHECK_FALSE(leakage_within(11.01e-12, 10e-12));
    CHECK_FALSE(leakage_within(8.99e-12, 10e-12));

    // Missing or garbled figures
    CHECK_FALSE(leakage_within(NAN, 1e-9));
    CHECK_FALSE(leakage_within(1e-9, NAN));
    CHECK_FALSE(leakage_within(1e-9, 0));
    CHECK_FALSE(leakage_within(0, 1e-13));
}

TEST_CASE("sigma passes within 0.02 decades either way and fails just past", "[unseen]")
{
    CHECK(sigma_within(0.1199, 0.1));
    CHECK(sigma_within(0.0801, 0.1));
    CHECK_FALSE(sigma_within(0.1201, 0.1));
    CHECK_FALSE(sigma_within(0.0799, 0.1));
    CHECK_FALSE(sigma_within(NAN, 0.1));
}

TEST_CASE("the worst row is the largest error by size, in either order, the first of equal ones", "[unseen]")
{
    std::vector<UnseenRow> rows = {row_with(0.01, 0.001), row_with(-0.03, -0.004), row_with(0.02, 0.003)};
    CHECK(worst_row(rows, nominal_error) == 1);
    CHECK(worst_row(rows, sigma_difference) == 1);
    std::swap(rows[0], rows[1]);
    CHECK(worst_row(rows, nominal_error) == 0);
    rows = {row_with(0.02, 0), row_with(-0.02, 0)};
    CHECK(worst_row(rows, nominal_error) == 0);
    CHECK_THROWS_AS(worst_row({}, nominal_error), Error);
}

TEST_CASE("a point's rows set the direct run against the interpolated model, state by state", "[unseen]")
{
    const auto model_rows = flat_model();
    const UnseenPoint point{"inner", 1, -2, 140};

    // Nominal 1 nW in the model: 1.04 nW direct is -3.8%, 1.06 nW is -5.7%; sigma 0.1 against 0.125
    const auto rows = compare_point(point, model_rows,
                                    {direct_figures("A", 1.04e-9, 0.1), direct_figures("!A", 1.06e-9, 0.125)},
                                    flat_query(), "case");
    REQUIRE(rows.size() == 2);
    CHECK(nominal_error(rows[0]) == Approx(1 / 1.04 - 1));
    CHECK(rows[0].passes());
    CHECK_FALSE(rows[1].nominal_passes);
    CHECK(rows[1].mean_passes);
    CHECK_FALSE(rows[1].sigma_passes);
    CHECK(sigma_difference(rows[1]) == Approx(-0.025));

    // A run at other offsets or temperature, a missing state, an empty run
    auto moved = direct_figures("A", 1e-9, 0.1);
    moved.dpoly_nm = 1.5;
    CHECK_THROWS_AS(compare_point(point, model_rows, {moved, direct_figures("!A", 1e-9, 0.1)}, flat_query(), "case"),
                    Error);
    auto warmer = direct_figures("A", 1e-9, 0.1);
    warmer.temp = 141;
    CHECK_THROWS_AS(compare_point(point, model_rows, {warmer, direct_figures("!A", 1e-9, 0.1)}, flat_query(), "case"),
                    Error);
    CHECK_THROWS_AS(compare_point(point, model_rows, {direct_figures("A", 1e-9, 0.1)}, flat_query(), "case"), Error);
    CHECK_THROWS_AS(compare_point(point, model_rows, {}, flat_query(), "case"), Error);
}

TEST_CASE("a coordinate fills a kind only from 10% to 90% of its interval, just past either way", "[unseen]")
{
    const auto axes = grid_axes();
    const auto kinds_of = [&](double dpoly, double dactive, double temp) {
        return point_kinds({"probe", dpoly, dactive, temp}, axes);
    };

    // The first poly interval runs from -5.5 to -4.125 nm, 1.375 nm long
    CHECK(kinds_of(-5.5 + 0.11 * 1.375, 1, 125) == std::vector<std::string>{"first poly interval at the lowest temperature"});
    CHECK(kinds_of(-5.5 + 0.09 * 1.375, 1, 125).empty());
    CHECK(kinds_of(-4.125 - 0.11 * 1.375, 1, 125).size() == 1);
    CHECK(kinds_of(-4.125 - 0.09 * 1.375, 1, 125).empty());

    // An unseen temperature between 125 and 137.5 C, and a cell next to a grid corner on the dactive axis
    CHECK(kinds_of(1, 1, 126.5) == std::vector<std::string>{"temperature the model does not hold"});
    CHECK(kinds_of(1, 1, 126).empty());
    CHECK(kinds_of(-5.2, -22.5 + 0.11 * 11.25, 137.5) == std::vector<std::string>{"off both axes next to a grid corner"});
    CHECK(kinds_of(-5.2, -22.5 + 0.09 * 11.25, 137.5).empty());

    // So a list whose corner point sits next to the grid point fails
    CHECK_THAT(cover_failure("a:-4.8:6:125,b:4.1:16.9:150,c:1.3:-8.4:131,d:-5.4999:-22.4999:137.5,e:-1.9:13.7:143,"
                             "f:2.2:-17.3:125"),
               ContainsSubstring("four different points"));
}

TEST_CASE("a direct run must load the grid run's models and netlist and seed as it does", "[unseen]")
{
    const std::string deck = "* omber variability\n.lib \"/nokit/models.lib\" tt_mm\n.include \"cells.spice\"\n"
                             ".control\nsetseed 1000\nreset\nforeach sample 1 2 3\nlet seed = 1000 + $sample\n"
                             "setseed $&seed\nend\n.endc\n";
    const auto grid = run_setup(deck, "grid");
    CHECK(grid.seed_base == 1000);
    CHECK(grid.samples == 3);
    REQUIRE(grid.sources.size() == 2);
    CHECK_NOTHROW(check_same_setup(grid, run_setup(deck, "direct"), "direct"));

    // Another netlist, another seed base, a loop seeded apart from sample 0, no seed, no models
    CHECK_THROWS_AS(check_same_setup(grid, run_setup(replace_all(deck, "cells.spice", "plain.spice"), "d"), "d"), Error);
    CHECK_THROWS_AS(check_same_setup(grid, run_setup(replace_all(deck, "1000", "2000"), "d"), "d"), Error);
    CHECK_THROWS_AS(run_setup(replace_all(deck, "let seed = 1000", "let seed = 1001"), "d"), Error);
    CHECK_THROWS_AS(run_setup(replace_all(deck, "setseed 1000\n", ""), "d"), Error);
    CHECK_THROWS_AS(run_setup("setseed 1000\n", "d"), Error);
}

TEST_CASE("anchored points are read as NAME:TEMP, and an empty or garbled list fails", "[unseen]")
{
    const auto points = parse_anchored_points("anchored_131:131,anchored_143:143");
    REQUIRE(points.size() == 2);
    CHECK(points[1].name == "anchored_143");
    CHECK(points[1].temp == 143);
    CHECK(points[1].anchored);
    CHECK(points[1].dpoly_nm == 0);
    CHECK(points[1].dactive_nm == 0);
    CHECK_THROWS_WITH(parse_anchored_points(""), ContainsSubstring("no anchored point"));
    CHECK_THROWS_WITH(parse_anchored_points("  "), ContainsSubstring("no anchored point"));
    for (const std::string bad : {"a", "a:131:0", "a:x", "a b:131", "a:131,a:143", "a:inf", ","})
        CHECK_THROWS_AS(parse_anchored_points(bad), Error);
}

TEST_CASE("an anchored point fills its interval only from 10% to 90% of it, just past either end fails", "[unseen]")
{
    // 10% of 12.5 C is 1.25 C, so the first interval takes 126.25 to 136.25 C and the second 138.75 to 148.75 C
    CHECK(anchored_failure("a:131,b:143").empty());
    CHECK(anchored_failure("a:126.3,b:143").empty());
    CHECK(anchored_failure("a:136.2,b:143").empty());
    CHECK(anchored_failure("a:131,b:138.8").empty());
    CHECK(anchored_failure("a:131,b:148.7").empty());
    for (const std::string near : {"a:126.2,b:143", "a:136.3,b:143", "a:131,b:138.7", "a:131,b:148.8"})
        CHECK_THAT(anchored_failure(near), ContainsSubstring("within 10% of its interval's ends"));
}

TEST_CASE("an anchored point at a held temperature or outside the anchor, or a list missing an interval, fails",
          "[unseen]")
{
    for (const std::string held : {"a:131,b:143,c:137.5", "a:131,b:143,c:125", "a:131,b:143,c:150"})
        CHECK_THAT(anchored_failure(held), ContainsSubstring("at a temperature the anchor holds"));
    for (const std::string outside : {"a:131,b:143,c:124", "a:131,b:143,c:151"})
        CHECK_THAT(anchored_failure(outside), ContainsSubstring("outside the anchor's temperatures, 125 to 150 C"));
    CHECK_THAT(anchored_failure("a:131,b:133"), ContainsSubstring("no anchored point lies between 137.5 and 150 C"));
    CHECK_THAT(anchored_failure("a:143,b:145"), ContainsSubstring("no anchored point lies between 125 and 137.5 C"));
    CHECK_THAT(anchored_failure(""), ContainsSubstring("no anchored point given"));
    CHECK_THROWS_WITH(check_anchored_cover({}, anchor_temps), ContainsSubstring("no anchored point given"));
    CHECK_THROWS_WITH(check_anchored_cover(parse_anchored_points("a:131"), {125}), ContainsSubstring("two around it"));
}

TEST_CASE("an anchored row passes just inside the leakage and sigma bounds and fails just past", "[unseen]")
{
    const auto model_rows = flat_model();
    const auto anchor_rows = anchor_of_flat_model();
    const auto point = parse_anchored_points("anchored_131:131").front();

    // The anchored figures at the grid centre, which the flat model leaves at the anchor's
    model::Query query = flat_query();
    query.temp = 131;
    query.state = "A";
    const auto expected = model::interpolate_anchored(model_rows, anchor_rows, query, "anchor").anchored;
    query.state = "!A";
    const auto other = model::interpolate_anchored(model_rows, anchor_rows, query, "anchor").anchored;
    REQUIRE(expected.nominal_watts > 3e-9);
    REQUIRE(expected.nominal_watts < 1.5e-8);
    const auto rows_at = [&](double nominal_ratio, double mean_ratio, double sigma_offset) {
        return compare_anchored_point(
            point, model_rows, anchor_rows,
            {centre_figures("A", expected.nominal_watts / nominal_ratio, expected.mean_watts / mean_ratio,
                            expected.sigma_log10 - sigma_offset),
             centre_figures("!A", other.nominal_watts, other.mean_watts, other.sigma_log10)},
            flat_query(), "anchor", "case");
    };

    // The model 4.99% above or below the direct run passes, 5.01% fails
    for (double ratio : {1.0499, 0.9501}) {
        const auto rows = rows_at(ratio, ratio, 0);
        CHECK(rows[0].passes());
        CHECK(rows[1].passes());
        CHECK(nominal_error(rows[0]) == Approx(ratio - 1));
    }
    for (double ratio : {1.0501, 0.9499}) {
        CHECK_FALSE(rows_at(ratio, 1, 0)[0].nominal_passes);
        CHECK(rows_at(ratio, 1, 0)[0].mean_passes);
        CHECK_FALSE(rows_at(1, ratio, 0)[0].mean_passes);
        CHECK(rows_at(1, ratio, 0)[1].passes());
    }

    // The model's sigma 0.0199 decades from the direct run passes, 0.0201 fails
    for (double offset : {0.0199, -0.0199}) CHECK(rows_at(1, 1, offset)[0].passes());
    for (double offset : {0.0201, -0.0201}) {
        const auto rows = rows_at(1, 1, offset);
        CHECK_FALSE(rows[0].sigma_passes);
        CHECK(rows[0].nominal_passes);
        CHECK(sigma_difference(rows[0]) == Approx(offset));
    }

    // A raw point given as anchored, and a direct run off the grid centre
    CHECK_THROWS_AS(compare_anchored_point({"inner", 1, -2, 131}, model_rows, anchor_rows,
                                           {direct_figures("A", 1e-9, 0.1)}, flat_query(), "anchor", "case"),
                    Error);
    auto moved = centre_figures("A", expected.nominal_watts, expected.mean_watts, expected.sigma_log10);
    moved.dpoly_nm = 0.5;
    CHECK_THROWS_AS(compare_anchored_point(point, model_rows, anchor_rows,
                                           {moved, centre_figures("!A", 1e-9, 1e-9, 0.1)}, flat_query(), "anchor",
                                           "case"),
                    Error);
}

TEST_CASE("a direct anchor run must load the anchor run's models and netlist, seed as it does and draw as many samples",
          "[unseen]")
{
    const auto anchor = run_setup(made_deck(true, 5, 1000), "anchor");
    CHECK(anchor.samples == 5);
    CHECK_NOTHROW(check_same_setup(anchor, run_setup(made_deck(true, 5, 1000), "direct"), "direct", "the anchor run"));

    // Another seed base, the combined library instead of the leakage corner, another sample count
    CHECK_THROWS_WITH(check_same_setup(anchor, run_setup(made_deck(true, 5, 2000), "d"), "d", "the anchor run"),
                      ContainsSubstring("seeded from 2000, the anchor run from 1000"));
    CHECK_THROWS_WITH(check_same_setup(anchor, run_setup(made_deck(false, 5, 1000), "d"), "d", "the anchor run"),
                      ContainsSubstring("where the anchor run loads"));
    CHECK_THROWS_WITH(check_same_setup(anchor, run_setup(made_deck(true, 4, 1000), "d"), "d", "the anchor run"),
                      ContainsSubstring("draws 4 samples, the anchor run 5"));
    CHECK_THROWS_WITH(check_same_setup(anchor, run_setup(made_deck(true, 6, 1000), "d"), "d", "the anchor run"),
                      ContainsSubstring("draws 6 samples"));

    // A sample loop that skips a sample, and two loops of different counts
    CHECK_THROWS_AS(run_setup(replace_all(made_deck(true, 5, 1000), " 3 4 5", " 3 5 6"), "d"), Error);
    CHECK_THROWS_WITH(run_setup(made_deck(true, 5, 1000) + "foreach sample 1 2 3\nend\n", "d"),
                      ContainsSubstring("sample loops of 5 and 3 samples"));
}

TEST_CASE("omber check unseen compares raw and anchored points, and an anchored miss fails it", "[unseen][cli]")
{
    const std::string out = made_check("omber_unseen_anchored_case");
    std::string text, err;

    // Every point passes on the made-up cell
    REQUIRE(run_check(made_check_words(out), text, err) == 0);
    INFO(text << err);
    CHECK_THAT(text, ContainsSubstring("unseen: 16 of 16 rows pass over 6 raw and 2 anchored points (12 of 12 raw "
                                       "rows, 4 of 4 anchored rows)"));
    CHECK_THAT(text, ContainsSubstring("unseen: anchored: 4 of 4 anchored rows pass."));
    CHECK_THAT(text, ContainsSubstring("unseen: pass"));
    const std::string report = read_file(out + "/report.md");
    CHECK_THAT(report, ContainsSubstring("## Anchored points"));
    CHECK_THAT(report, ContainsSubstring("No direct run can test that there"));
    CHECK_THAT(report, ContainsSubstring("| anchored_131 | 131 | 125 to 137.5 | 48.0% |"));
    CHECK_THAT(report, ContainsSubstring("| anchored_143 | A1&!A2&B1 |"));

    // Leakage 6% higher in one state of one anchored run
    write_made_run(out + "/unseen/anchored_143", true, 0, 0, 143, 1.06);
    CHECK(run_check(made_check_words(out), text, err) == 1);
    CHECK_THAT(text, ContainsSubstring("15 of 16 rows pass"));
    CHECK_THAT(text, ContainsSubstring("unseen: miss at anchored_143 (grid centre, 143 C, anchored) A1&!A2&B1: nominal "
                                       "-5.66%, mean -5.66%"));
    CHECK_THAT(text, ContainsSubstring("unseen: FAIL"));

    // A direct anchor run of another sample count, no anchored points, a missing anchor run
    write_made_run(out + "/unseen/anchored_143", true, 0, 0, 143, 1, 4);
    CHECK(run_check(made_check_words(out), text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("draws 4 samples, the anchor run 5"));
    write_made_run(out + "/unseen/anchored_143", true, 0, 0, 143);
    auto words = made_check_words(out);
    words[13] = "";
    CHECK(run_check(words, text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("no anchored point given"));
    words = made_check_words(out);
    words.erase(words.begin() + 12, words.begin() + 14);
    CHECK(run_check(words, text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("no anchored point given"));
    words = made_check_words(out);
    words[17] = out + "/runs/none";
    CHECK(run_check(words, text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("anchor run " + out + "/runs/none/deck.sp is missing"));

    // A missing or garbled anchor table
    words = made_check_words(out);
    words[11] = out + "/none.tsv";
    CHECK(run_check(words, text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("anchor file " + out + "/none.tsv is missing"));
    const std::string anchor_text = read_file(out + "/anchor.tsv");
    write_file_atomic(out + "/anchor.tsv", replace_all(anchor_text, "\t137.5\t", "\t137.5x\t"));
    REQUIRE(read_file(out + "/anchor.tsv") != anchor_text);
    CHECK(run_check(made_check_words(out), text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("137.5x"));
    std::filesystem::remove_all(out);
}
