// CDL import
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "common/files.hpp"
#include "corners/kits.hpp"
#include "helpers.hpp"
#include "netlist/netlist.hpp"
#include "twins/twins.hpp"

using namespace omber;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

netlist::Subckt import_one(const std::string& file, const std::string& cell)
{
    const auto path = case_path("netlist/" + file);
    return netlist::parse_cdl(read_file(path), path, {cell}).at(cell);
}

// The import must fail and name the file and line
void check_fails_at(const std::string& cell, int line)
{
    const auto path = case_path("netlist/cells.cdl");
    CHECK_THROWS_WITH(netlist::parse_cdl(read_file(path), path, {cell}),
                      ContainsSubstring(path + ":" + std::to_string(line) + ":"));
}

}  // namespace

TEST_CASE("a CDL device becomes a kit subcircuit instance with m=N mult=N", "[netlist][cdl]")
{
    const auto inv = import_one("cells.cdl", "nokit__inv_2");
    CHECK(inv.ports == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    REQUIRE(inv.devices.size() == 2);
    const auto& nfet = inv.devices[0];
    CHECK(nfet.name == "XMMN0");
    CHECK(nfet.nodes == std::vector<std::string>{"Y", "A", "VGND", "VNB"});
    CHECK(nfet.model == "sky130_fd_pr__nfet_01v8");
    CHECK(nfet.param("w") == Approx(0.65));
    CHECK(nfet.param("l") == Approx(0.15));
    CHECK(nfet.param("m") == 2);
    CHECK(nfet.param("mult") == 2);
    CHECK(inv.devices[1].model == "sky130_fd_pr__pfet_01v8_hvt");
    CHECK(inv.devices[1].param("m") == 1);
    CHECK(inv.devices[1].param("mult") == 1);

    // Written text carries m and mult and none of the layout parameters
    const std::string text = netlist::write_subckt(inv, "cells.cdl");
    CHECK_THAT(text, ContainsSubstring("XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2\n"));
    for (const std::string key : {"sa=", "sb=", "sd=", "topography", "area", "perim"})
        CHECK_THAT(text, !ContainsSubstring(key));
    const auto again = netlist::parse_spice(text, "written", {"nokit__inv_2"}).at("nokit__inv_2");
    CHECK(again.devices[0].param("m") == 2);
    CHECK(again.devices[0].param("mult") == 2);
}

TEST_CASE("an nfet narrower than 0.42 um becomes special_nfet_01v8", "[netlist][cdl]")
{
    const auto cell = import_one("cells.cdl", "nokit__narrow");
    REQUIRE(cell.devices.size() == 2);
    CHECK(cell.devices[0].model == "sky130_fd_pr__special_nfet_01v8");
    CHECK(cell.devices[1].model == "sky130_fd_pr__nfet_01v8");
}

TEST_CASE("CDL import fails on a bad device line with its file and line", "[netlist][cdl]")
{
    check_fails_at("nokit__mult_2", 21);
    check_fails_at("nokit__unknown_param", 25);
    check_fails_at("nokit__garbled_w", 29);
    check_fails_at("nokit__bare_sa", 33);
    check_fails_at("nokit__garbled_sd", 37);
    check_fails_at("nokit__no_l", 41);
    check_fails_at("nokit__no_m", 45);
    check_fails_at("nokit__m_zero", 49);
    check_fails_at("nokit__m_fraction", 53);
    check_fails_at("nokit__unknown_model", 57);
    check_fails_at("nokit__resistor", 61);
    check_fails_at("nokit__topography", 65);
}

TEST_CASE("CDL import fails on a missing cell, an unclosed or misclosed subcircuit and a stray device",
          "[netlist][cdl]")
{
    const auto path = case_path("netlist/cells.cdl");
    CHECK_THROWS_WITH(netlist::parse_cdl(read_file(path), path, {"nokit__inv_9"}),
                      ContainsSubstring("no subcircuit nokit__inv_9"));
    CHECK_THROWS_AS(netlist::parse_cdl(read_file(path), path, {"nokit__inv_2", "nokit__inv_9"}), Error);
    CHECK_THROWS_AS(netlist::parse_cdl(read_file(path), path, {"nokit__diode_2"}), Error);
    for (const std::string name : {"missing_ends.cdl", "outside.cdl", "ends_other.cdl"}) {
        const auto bad = case_path("netlist/" + name);
        CHECK_THROWS_AS(netlist::parse_cdl(read_file(bad), bad, {"nokit__inv_2"}), Error);
    }
    CHECK_THROWS_AS(netlist::parse_cdl("", "empty", {"nokit__inv_2"}), Error);
}

TEST_CASE("all six hdll twins import from the kit CDL", "[netlist][cdl][kit]")
{
    pdk_root_for_tests();
    const auto library = library_info("hdll");
    std::vector<std::string> cells;
    for (const auto& twin : twin_cells()) cells.push_back(full_cell_name(library, twin));
    const auto subckts = netlist::parse_cdl(read_file(library.netlist), library.netlist, cells);
    REQUIRE(subckts.size() == 6);

    const auto& a21oi = subckts.at("sky130_fd_sc_hdll__a21oi_2");
    REQUIRE(a21oi.devices.size() == 6);
    for (const auto& device : a21oi.devices) {
        CHECK(device.param("m") == 2);
        CHECK(device.param("mult") == 2);
    }
    size_t special = 0, devices = 0;
    for (const auto& device : subckts.at("sky130_fd_sc_hdll__dfrtp_4").devices) {
        special += device.model == "sky130_fd_pr__special_nfet_01v8";
        devices += static_cast<size_t>(device.param("m"));
    }
    CHECK(special == 4);
    CHECK(devices == 34);
}
