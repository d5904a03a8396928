// Unseen-point check of the variability model
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

#include "check/unseen_check.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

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
                             ".control\nsetseed 1000\nreset\nlet seed = 1000 + $sample\nsetseed $&seed\n.endc\n";
    const auto grid = run_setup(deck, "grid");
    CHECK(grid.seed_base == 1000);
    REQUIRE(grid.sources.size() == 2);
    CHECK_NOTHROW(check_same_setup(grid, run_setup(deck, "direct"), "direct"));

    // Another netlist, another seed base, a loop seeded apart from sample 0, no seed, no models
    CHECK_THROWS_AS(check_same_setup(grid, run_setup(replace_all(deck, "cells.spice", "plain.spice"), "d"), "d"), Error);
    CHECK_THROWS_AS(check_same_setup(grid, run_setup(replace_all(deck, "1000", "2000"), "d"), "d"), Error);
    CHECK_THROWS_AS(run_setup(replace_all(deck, "let seed = 1000", "let seed = 1001"), "d"), Error);
    CHECK_THROWS_AS(run_setup(replace_all(deck, "setseed 1000\n", ""), "d"), Error);
    CHECK_THROWS_AS(run_setup("setseed 1000\n", "d"), Error);
}
