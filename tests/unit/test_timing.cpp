// Tables, interpolation, picks and refinement
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>

#include "common/text.hpp"
#include "common/tsv.hpp"
#include "deck/decks.hpp"
#include "helpers.hpp"
#include "timing/model.hpp"
#include "timing/table.hpp"

using namespace omber;
using namespace omber::timing;
using Catch::Approx;

namespace {

// Corners all differ: 1, 2, 4, 8 on the first cell, and the last interval again differs
Table2D three_by_three()
{
    Table2D table;
    table.index_1 = {0.0, 1.0, 3.0};
    table.index_2 = {0.0, 2.0, 6.0};
    table.values = {{1, 2, 5}, {4, 8, 11}, {6, 13, 30}};
    return table;
}

}  // namespace

TEST_CASE("bilinear interpolation off the grid in both axes", "[timing][interpolation]")
{
    const auto table = three_by_three();
    // First cell, at u = 0.25, v = 0.5
    CHECK(table.interpolate(0.25, 1.0) == Approx(0.75 * 0.5 * 1 + 0.25 * 0.5 * 4 + 0.75 * 0.5 * 2 + 0.25 * 0.5 * 8));
    // Last interval of both axes, at u = 0.5, v = 0.75
    CHECK(table.interpolate(2.0, 5.0) == Approx(0.5 * 0.25 * 8 + 0.5 * 0.25 * 13 + 0.5 * 0.75 * 11 + 0.5 * 0.75 * 30));
    // On the grid and on the far corner
    CHECK(table.interpolate(1.0, 2.0) == Approx(8));
    CHECK(table.interpolate(3.0, 6.0) == Approx(30));
    // Off the grid in one axis only
    CHECK(table.interpolate(1.0, 4.0) == Approx(9.5));
    CHECK(table.interpolate(2.0, 2.0) == Approx(10.5));
}

TEST_CASE("lookups outside the table fail", "[timing][interpolation]")
{
    const auto table = three_by_three();
    CHECK_THROWS_AS(table.interpolate(-0.01, 1.0), Error);
    CHECK_THROWS_AS(table.interpolate(3.01, 1.0), Error);
    CHECK_THROWS_AS(table.interpolate(1.0, 6.1), Error);
    auto broken = table;
    broken.index_1 = {0.0, 0.0, 3.0};
    CHECK_THROWS_AS(broken.interpolate(1.0, 1.0), Error);
}

TEST_CASE("greatest and slowest-first pick on unequal values in both orders", "[timing]")
{
    CHECK(greatest({1.0, 2.0}) == 1);
    CHECK(greatest({2.0, 1.0}) == 0);
    CHECK(greatest({3.0, 1.0, 2.0}) == 0);
    CHECK(greatest({2.0, 2.0}) == 0);
    CHECK_THROWS_AS(greatest({}), Error);
    CHECK(slowest_first({1.0, 3.0, 2.0}) == std::vector<size_t>{1, 2, 0});
    CHECK(slowest_first({3.0, 1.0, 2.0}) == std::vector<size_t>{0, 2, 1});
    CHECK(slowest_first({2.0, 2.0}) == std::vector<size_t>{0, 1});
    CHECK(slowest_first({}).empty());
}

TEST_CASE("tolerance is a percentage or an absolute floor", "[timing]")
{
    CHECK(within(104.99, 100.0, 5, 2));
    CHECK_FALSE(within(105.01, 100.0, 5, 2));
    CHECK(within(11.99, 10.0, 5, 2));
    CHECK_FALSE(within(12.01, 10.0, 5, 2));
    CHECK_FALSE(within(94.99, 100.0, 5, 2));
}

TEST_CASE("midpoints are inserted between grid points", "[timing]")
{
    CHECK(with_midpoints({1.0, 3.0, 7.0}) == std::vector<double>{1.0, 2.0, 3.0, 5.0, 7.0});
    CHECK(snap(0.01 * 1e-9) == 1e-11);
}

namespace {

Arc arc_in(const std::string& side_text)
{
    Arc arc;
    arc.pin = "B";
    arc.side = {{"A", side_text == "A"}};
    arc.side_text = side_text;
    arc.sense = logic::Sense::Negative;
    arc.only_state = false;
    return arc;
}

// Delay curved in slew above 2 and linear elsewhere
Sample sample_at(double slew, double load, double offset)
{
    const double curve = slew > 2.0 ? (slew - 2.0) * (slew - 2.0) : 0.0;
    const double delay = (10 + 2 * slew + 3 * load + 20 * curve + offset) * 1e-12;
    return {delay, 2 * delay, delay + 1e-12, 2 * delay + 1e-12};
}

Measured fill(const Arc& arc, const Grid& grid, double offset)
{
    Measured measured;
    for (double slew : with_midpoints(grid.slews))
        for (double load : with_midpoints(grid.loads))
            measured.samples[point_key(arc.pin, arc.side_text, slew, load)] = sample_at(slew, load, offset);
    return measured;
}

}  // namespace

TEST_CASE("arc tables hold each edge of their own side state", "[timing]")
{
    const Grid grid{{0.0, 1.0}, {0.0, 1.0}};
    const auto high = arc_in("A");
    const auto low = arc_in("!A");
    auto measured = fill(high, grid, 5);
    for (const auto& [key, sample] : fill(low, grid, 0).samples) measured.samples[key] = sample;
    const auto tables_high = arc_tables(high, grid.slews, grid.loads, measured);
    const auto tables_low = arc_tables(low, grid.slews, grid.loads, measured);
    CHECK(tables_high.cell_rise.values[0][0] == Approx(15e-12));
    CHECK(tables_high.rise_transition.values[0][0] == Approx(30e-12));
    CHECK(tables_high.cell_fall.values[1][1] == Approx(21e-12));
    CHECK(tables_low.cell_rise.values[0][0] == Approx(10e-12));
    CHECK(tables_low.fall_transition.values[1][0] == Approx(25e-12));
}

TEST_CASE("refinement adds a point only in the curved interval", "[timing]")
{
    const auto arc = arc_in("A");
    const Grid grid{{0.0, 1.0, 2.0, 4.0}, {0.0, 1.0, 2.0}};
    const auto next = refine(arc, grid, fill(arc, grid, 0), Limits{2.5, 1e-12});
    CHECK(next.slews == std::vector<double>{0.0, 1.0, 2.0, 3.0, 4.0});
    CHECK(next.loads == grid.loads);

    // A linear table needs nothing
    const Grid flat{{0.0, 1.0, 2.0}, {0.0, 1.0, 2.0}};
    const auto same = refine(arc, flat, fill(arc, flat, 0), Limits{2.5, 1e-12});
    CHECK(same.slews == flat.slews);
    CHECK(same.loads == flat.loads);
}

TEST_CASE("between-point errors find the curved interval's midpoint", "[timing]")
{
    const auto arc = arc_in("A");
    const Grid grid{{0.0, 2.0, 4.0}, {0.0, 1.0}};
    size_t failing = 0;
    for (const auto& error : between_errors(arc, grid.slews, grid.loads, fill(arc, grid, 0), Limits{5, 2e-12})) {
        if (error.passes) continue;
        ++failing;
        CHECK(error.slew == Approx(3.0));
        // 20 ps of curvature at the midpoint, halved by the linear interpolation
        CHECK(error.model - error.simulated > 0);
    }
    CHECK(failing > 0);
}

TEST_CASE("a missing simulated point fails the table", "[timing]")
{
    const auto arc = arc_in("A");
    const Grid grid{{0.0, 1.0}, {0.0, 1.0}};
    auto measured = fill(arc, grid, 0);
    measured.samples.erase(measured.samples.begin());
    CHECK_THROWS_AS(arc_tables(arc, grid.slews, grid.loads, measured), Error);
}

namespace {

Tsv timing_rows(double v_mid, double v_end)
{
    Tsv rows;
    rows.header = {"pin", "side", "slew", "load", "delay_in_rise", "slew_in_rise", "delay_in_fall", "slew_in_fall",
                   "v_mid", "v_end"};
    rows.rows.push_back({"B", "A", "1e-10", "1e-15", "2e-11", "3e-11", "4e-11", "5e-11", format_number(v_mid),
                         format_number(v_end)});
    return rows;
}

}  // namespace

TEST_CASE("timing rows turn input edges into output edges by the arc's sense", "[timing]")
{
    Measured measured;
    add_timing_rows(measured, timing_rows(0.0, 1.8), {arc_in("A")}, 1.8, 1.0);
    const Sample& sample = measured.samples.at(point_key("B", "A", 1e-10, 1e-15));
    // Negative sense: the input fall makes the output rise
    CHECK(sample.delay_rise == Approx(4e-11));
    CHECK(sample.transition_rise == Approx(5e-11));
    CHECK(sample.delay_fall == Approx(2e-11));

    Measured derated;
    add_timing_rows(derated, timing_rows(0.0, 1.8), {arc_in("A")}, 1.8, 0.75);
    CHECK(derated.samples.at(point_key("B", "A", 1e-10, 1e-15)).transition_fall == Approx(3e-11 / 0.75));
}

TEST_CASE("an output that has not settled within 2% of its rail fails", "[timing]")
{
    Measured inside;
    CHECK_NOTHROW(add_timing_rows(inside, timing_rows(0.0359, 1.7641), {arc_in("A")}, 1.8, 1.0));
    Measured low;
    CHECK_THROWS_AS(add_timing_rows(low, timing_rows(0.0361, 1.8), {arc_in("A")}, 1.8, 1.0), Error);
    Measured high;
    CHECK_THROWS_AS(add_timing_rows(high, timing_rows(0.0, 1.7639), {arc_in("A")}, 1.8, 1.0), Error);
    Measured other;
    CHECK_THROWS_AS(add_timing_rows(other, timing_rows(0.0, 1.8), {arc_in("!A")}, 1.8, 1.0), Error);
    Measured twice;
    auto rows = timing_rows(0.0, 1.8);
    rows.rows.push_back(rows.rows.front());
    CHECK_THROWS_AS(add_timing_rows(twice, rows, {arc_in("A")}, 1.8, 1.0), Error);
}

TEST_CASE("rail check is a fraction of the supply either side", "[timing]")
{
    CHECK(near_rail(0.179, 0.0, 1.8, 0.1));
    CHECK_FALSE(near_rail(0.181, 0.0, 1.8, 0.1));
    CHECK(near_rail(1.621, 1.8, 1.8, 0.1));
    CHECK_FALSE(near_rail(1.619, 1.8, 1.8, 0.1));
}
