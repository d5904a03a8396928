// Netlist import
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "common/files.hpp"
#include "corners/kits.hpp"
#include "helpers.hpp"
#include "netlist/lod.hpp"
#include "netlist/netlist.hpp"
#include "twins/twins.hpp"

using namespace omber;
using Catch::Approx;

TEST_CASE("import keeps nodes, models and sizes in microns", "[netlist]")
{
    const auto path = case_path("netlist/two_cells.spice");
    const auto subckts = netlist::parse_spice(read_file(path), path, {"nokit__inv_1"});
    REQUIRE(subckts.size() == 1);
    const auto& inv = subckts.at("nokit__inv_1");
    CHECK(inv.ports == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    REQUIRE(inv.devices.size() == 2);
    CHECK(inv.devices[0].nodes == std::vector<std::string>{"Y", "A", "VGND", "VNB"});
    CHECK(inv.devices[0].param("w") == Approx(0.65));
    CHECK(inv.devices[1].param("l") == Approx(0.15));
    CHECK(inv.devices[1].model == "sky130_fd_pr__pfet_01v8_hvt");

    // Written text reads back the same
    const auto again = netlist::parse_spice(netlist::write_subckt(inv, "test"), "written", {"nokit__inv_1"});
    CHECK(again.at("nokit__inv_1").devices[1].param("w") == Approx(1.0));
}

TEST_CASE("import fails on a garbled size, an unknown model, a missing .ends or a missing cell", "[netlist]")
{
    for (const std::string name : {"garbled_size.spice", "unknown_model.spice", "missing_ends.spice"}) {
        const auto path = case_path("netlist/" + name);
        CHECK_THROWS_AS(netlist::parse_spice(read_file(path), path, {"nokit__inv_1"}), Error);
    }
    const auto path = case_path("netlist/two_cells.spice");
    CHECK_THROWS_AS(netlist::parse_spice(read_file(path), path, {"nokit__inv_2"}), Error);
    CHECK_THROWS_AS(netlist::parse_spice(read_file(path), path, {"nokit__other_1"}), Error);
}

TEST_CASE("all six hd twins import from the kit netlist", "[netlist][kit]")
{
    pdk_root_for_tests();
    const auto library = library_info("hd");
    std::vector<std::string> cells;
    for (const auto& twin : twin_cells()) cells.push_back(full_cell_name(library, twin));
    const auto subckts = netlist::parse_spice(read_file(library.netlist), library.netlist, cells);
    REQUIRE(subckts.size() == 6);
    CHECK(subckts.at("sky130_fd_sc_hd__a21oi_2").devices.size() == 12);
    size_t special = 0;
    for (const auto& device : subckts.at("sky130_fd_sc_hd__dfrtp_4").devices)
        special += device.model == "sky130_fd_pr__special_nfet_01v8";
    CHECK(special == 4);
}

TEST_CASE("ports come from the subcircuit line alone", "[netlist]")
{
    const std::string text = read_file(case_path("netlist/two_cells.spice"));
    CHECK(netlist::subckt_ports(text, "nokit__other_1") == std::vector<std::string>{"A", "B"});
    CHECK_THROWS_AS(netlist::subckt_ports(text, "nokit__inv_9"), Error);
}

TEST_CASE("a missing twin is replaced by the nearest drive of its function", "[twins]")
{
    CHECK(choose_substitute("a21oi_2", {"a21oi_1", "a21oi_4", "a21o_2"}) == "a21oi_1");
    CHECK(choose_substitute("a21oi_2", {"a21oi_4", "a21oi_1"}) == "a21oi_1");
    CHECK(choose_substitute("einvp_8", {"einvp_1", "einvp_4"}) == "einvp_4");
    CHECK(choose_substitute("einvp_8", {"einvp_4", "einvp_1"}) == "einvp_4");
    CHECK(choose_substitute("nand4_4", {"nand3_4", "nand2_4"}).empty());
    CHECK_THROWS_AS(choose_substitute("nodrive", {"nodrive_1"}), Error);
}

namespace {

netlist::Subckt case_subckt(const std::string& name)
{
    const auto path = case_path("netlist/" + name);
    return netlist::parse_spice(read_file(path), path, {"nokit__inv_1"}).at("nokit__inv_1");
}

}  // namespace

TEST_CASE("an extraction that matches the netlist keeps its junction areas and capacitors", "[netlist][extract]")
{
    const auto kit = case_subckt("two_cells.spice");
    const auto checked = netlist::check_extraction(case_subckt("extraction_inv.spice"), kit, "extraction_inv.spice");
    REQUIRE(checked.devices.size() == 2);
    CHECK(checked.devices[0].param("ad") == Approx(0.169));
    REQUIRE(checked.capacitors.size() == 2);
    CHECK(checked.capacitors[1].farads == Approx(0.33e-15));

    // Written text reads back with the capacitors
    const auto again = netlist::parse_spice(netlist::write_subckt(checked, "test"), "written", {"nokit__inv_1"});
    CHECK(again.at("nokit__inv_1").capacitors[0].farads == Approx(0.21e-15));
}

TEST_CASE("an extraction may write drain and source the other way round", "[netlist][extract]")
{
    const auto kit = case_subckt("two_cells.spice");
    CHECK_NOTHROW(netlist::check_extraction(case_subckt("extraction_swapped_drain.spice"), kit, "swapped"));
}

TEST_CASE("an extraction takes the kit's port order", "[netlist][extract]")
{
    const auto kit = case_subckt("two_cells.spice");
    const auto checked = netlist::check_extraction(case_subckt("extraction_ports_reordered.spice"), kit, "reordered");
    CHECK(checked.ports == kit.ports);
}

TEST_CASE("an extraction with another port, device count, size or connection fails", "[netlist][extract]")
{
    const auto kit = case_subckt("two_cells.spice");
    for (const std::string name : {"extraction_port_renamed.spice", "extraction_extra_device.spice",
                                   "extraction_long_nfet.spice", "extraction_rewired.spice"}) {
        INFO(name);
        CHECK_THROWS_AS(netlist::check_extraction(case_subckt(name), kit, name), Error);
    }

    // The same files the other way round: the netlist checked against the extraction
    CHECK_THROWS_AS(netlist::check_extraction(kit, case_subckt("extraction_extra_device.spice"), "reversed"), Error);
    CHECK_THROWS_AS(netlist::check_extraction(kit, case_subckt("extraction_rewired.spice"), "reversed"), Error);
    CHECK_THROWS_AS(netlist::check_extraction(kit, case_subckt("extraction_long_nfet.spice"), "reversed"), Error);
}

TEST_CASE("an extraction with a garbled capacitor fails", "[netlist][extract]")
{
    CHECK_THROWS_AS(case_subckt("extraction_garbled_capacitor.spice"), Error);
}

namespace {

std::string lod_case(const std::string& name)
{
    return case_path("leakage_reasons/" + name);
}

}  // namespace

TEST_CASE("sa and sb measured on the layout: a ragged strip, a strip through another gate, a lone gate",
          "[netlist][lod]")
{
    auto subckt = netlist::parse_spice(read_file(lod_case("lod_cell.spice")), "lod_cell.spice", {"lod_cell"}).at("lod_cell");
    const auto rects = netlist::read_layout_rects(read_file(lod_case("lod_cell.mag")), "lod_cell.mag");
    const auto devices = netlist::read_ext_devices(read_file(lod_case("lod_cell.ext")), "lod_cell.ext");
    netlist::add_diffusion_lengths(subckt, rects, devices, "lod_cell");

    // X2: 50 and 70 units of 5 nm on either side of its gate
    CHECK(subckt.devices[2].param("sa") == Approx(0.25));
    CHECK(subckt.devices[2].param("sb") == Approx(0.35));

    // X1: on one side the strip runs through X0's gate to an edge 110 units away over half the width and 160
    // over the other half, so 100 / (50 / 125 + 50 / 175) - 15 units
    CHECK(subckt.devices[1].param("sa") == Approx((100 / (50.0 / 125 + 50.0 / 175) - 15) * 0.005).margin(1e-4));
    CHECK(subckt.devices[1].param("sb") == Approx(0.15));
    CHECK(subckt.devices[0].param("sa") == Approx(0.3403).margin(1e-4));
    CHECK(subckt.devices[0].param("sb") == Approx(0.45));
}

TEST_CASE("length of diffusion fails on a ragged gate, an unmatched or stray device and a garbled file",
          "[netlist][lod]")
{
    const auto netlist_text = read_file(lod_case("lod_cell.spice"));
    const auto rects = netlist::read_layout_rects(read_file(lod_case("lod_cell.mag")), "lod_cell.mag");
    const auto devices = netlist::read_ext_devices(read_file(lod_case("lod_cell.ext")), "lod_cell.ext");
    auto fresh = [&] { return netlist::parse_spice(netlist_text, "lod_cell.spice", {"lod_cell"}).at("lod_cell"); };

    auto subckt = fresh();
    const auto ragged = netlist::read_layout_rects(read_file(lod_case("lod_ragged_gate.mag")), "ragged");
    CHECK_THROWS_AS(netlist::add_diffusion_lengths(subckt, ragged, devices, "ragged"), Error);

    subckt = fresh();
    const auto unmatched = netlist::read_ext_devices(read_file(lod_case("lod_unmatched.ext")), "unmatched");
    CHECK_THROWS_AS(netlist::add_diffusion_lengths(subckt, rects, unmatched, "unmatched"), Error);

    subckt = fresh();
    const auto off_gate = netlist::read_ext_devices(read_file(lod_case("lod_no_gate.ext")), "no_gate");
    CHECK_THROWS_AS(netlist::add_diffusion_lengths(subckt, rects, off_gate, "no_gate"), Error);

    // One netlist device fewer than the extraction holds
    subckt = fresh();
    subckt.devices.pop_back();
    CHECK_THROWS_AS(netlist::add_diffusion_lengths(subckt, rects, devices, "stray"), Error);

    CHECK_THROWS_AS(netlist::read_layout_rects(read_file(case_path("netlist/lod_garbled.mag")), "garbled"), Error);
    CHECK_THROWS_AS(netlist::read_ext_devices(read_file(case_path("netlist/lod_garbled.ext")), "garbled"), Error);
    CHECK_THROWS_AS(netlist::read_ext_devices("tech sky130A\n", "empty"), Error);
}

TEST_CASE("a square gate takes its channel direction from where the diffusion touches it", "[netlist][lod]")
{
    auto subckt = netlist::parse_spice(read_file(case_path("netlist/lod_square.spice")), "lod_square.spice",
                                       {"lod_square"})
                      .at("lod_square");
    const auto rects = netlist::read_layout_rects(read_file(case_path("netlist/lod_square.mag")), "lod_square.mag");
    const auto devices = netlist::read_ext_devices(read_file(case_path("netlist/lod_square.ext")), "lod_square.ext");
    netlist::add_diffusion_lengths(subckt, rects, devices, "lod_square");

    // Expected: 100 units of 5 nm below the gate and 66 above
    CHECK(subckt.devices[0].param("sa") == Approx(0.5));
    CHECK(subckt.devices[0].param("sb") == Approx(0.33));
}
