// Corner names and planning
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "corners/corners.hpp"
#include "helpers.hpp"

using namespace omber;
using Catch::Approx;

TEST_CASE("corner names parse and format both ways", "[corners]")
{
    const auto hot = parse_corner_name("tt_100C_1v80");
    CHECK(hot.process == "tt");
    CHECK(hot.temperature == Approx(100));
    CHECK(hot.voltage == Approx(1.8));
    const auto cold = parse_corner_name("ss_n40C_1v28");
    CHECK(cold.temperature == Approx(-40));
    CHECK(cold.voltage == Approx(1.28));
    for (const std::string name : {"tt_025C_1v80", "ss_n40C_1v28", "ss_150C_1v44", "ff_100C_1v95"})
        CHECK(format_corner_name(parse_corner_name(name)) == name);
    CHECK(format_corner_name({"tt", 150, 1.8}) == "tt_150C_1v80");
}

TEST_CASE("garbled corner names fail", "[corners]")
{
    for (const std::string name : {"tt_100_1v80", "tt_100C_1.80", "tt_100C_1v8", "100C_1v80", "", "tt_x00C_1v80"})
        CHECK_THROWS_AS(parse_corner_name(name), Error);
    CHECK_THROWS_AS(format_corner_name({"tt", 137.5, 1.8}), Error);
}

namespace {

ShippedCorner shipped(const std::string& library, const std::string& name)
{
    ShippedCorner corner;
    corner.library = library;
    corner.name = name;
    corner.file = library + "__" + name + ".lib";
    corner.corner = parse_corner_name(name);
    return corner;
}

}  // namespace

TEST_CASE("targets at every shipped supply of a section, without shipped names", "[corners]")
{
    const std::vector<ShippedCorner> list = {
        shipped("nokit", "tt_025C_1v80"), shipped("nokit", "tt_100C_1v80"), shipped("nokit", "ss_n40C_1v28"),
        shipped("nokit", "ss_100C_1v60"), shipped("nokit", "ss_125C_1v60"), shipped("nokit", "ff_n40C_1v95"),
    };
    const auto targets = plan_targets(list, {"tt", "ss"}, {125, 150});
    std::vector<std::string> names;
    for (const auto& target : targets) names.push_back(target.name);
    // ss_125C_1v60 is shipped, so it is not a target; ff is not a target section
    CHECK(names == std::vector<std::string>{"tt_125C_1v80", "tt_150C_1v80", "ss_125C_1v28", "ss_150C_1v28",
                                            "ss_150C_1v60"});
    // Same supply first, then the hottest
    CHECK(header_for(list, "nokit", parse_corner_name("ss_150C_1v60")).name == "ss_125C_1v60");
    CHECK(header_for(list, "nokit", parse_corner_name("tt_150C_1v80")).name == "tt_100C_1v80");
    CHECK_THROWS_AS(header_for(list, "nokit", parse_corner_name("sf_150C_1v80")), Error);
}

TEST_CASE("kit plan gives 14 hd and 4 hdll target corners", "[corners][kit]")
{
    pdk_root_for_tests();
    auto all = read_shipped_corners("hd");
    const auto hdll = read_shipped_corners("hdll");
    all.insert(all.end(), hdll.begin(), hdll.end());
    size_t hd_count = 0, hdll_count = 0;
    for (const auto& target : plan_targets(all, {"tt", "ss"}, {125, 150})) {
        hd_count += target.library == "hd";
        hdll_count += target.library == "hdll";
    }
    CHECK(hd_count == 14);
    CHECK(hdll_count == 4);
}

TEST_CASE("unknown library fails", "[corners]")
{
    CHECK_THROWS_AS(read_shipped_corners("nokit"), Error);
}

TEST_CASE("the nearest shipped corner is nearest in temperature, then in supply, in either order", "[corners]")
{
    const auto make = [](const std::string& name, double temperature, double voltage) {
        ShippedCorner corner;
        corner.library = "nokit";
        corner.name = name;
        corner.corner = {"ss", temperature, voltage};
        return corner;
    };
    const CornerName target{"ss", 150, 1.76};
    std::vector<ShippedCorner> shipped = {make("ss_100C_1v60", 100, 1.60), make("ss_n40C_1v76", -40, 1.76)};
    CHECK(nearest_shipped(shipped, "nokit", target).name == "ss_100C_1v60");
    std::swap(shipped[0], shipped[1]);
    CHECK(nearest_shipped(shipped, "nokit", target).name == "ss_100C_1v60");

    shipped = {make("ss_100C_1v40", 100, 1.40), make("ss_100C_1v60", 100, 1.60)};
    CHECK(nearest_shipped(shipped, "nokit", {"ss", 125, 1.44}).name == "ss_100C_1v40");
    std::swap(shipped[0], shipped[1]);
    CHECK(nearest_shipped(shipped, "nokit", {"ss", 125, 1.44}).name == "ss_100C_1v40");
    CHECK_THROWS_AS(nearest_shipped(shipped, "nokit", {"tt", 125, 1.80}), Error);
}

TEST_CASE("every hd target's nearest shipped corner is a 100 C corner of its section", "[corners][kit]")
{
    pdk_root_for_tests();
    const auto shipped = read_shipped_corners("hd");
    CHECK(nearest_shipped(shipped, "hd", parse_corner_name("tt_150C_1v80")).name == "tt_100C_1v80");
    CHECK(nearest_shipped(shipped, "hd", parse_corner_name("ss_150C_1v76")).name == "ss_100C_1v60");
    CHECK(nearest_shipped(shipped, "hd", parse_corner_name("ss_125C_1v28")).name == "ss_100C_1v40");
    for (const auto& target : plan_targets(shipped, target_sections(), target_temperatures()))
        CHECK(nearest_shipped(shipped, "hd", target.corner).corner.temperature == 100);
}
