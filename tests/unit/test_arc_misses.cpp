// Arcs at the sign-off bound
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <filesystem>
#include <limits>

#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "corners/corners.hpp"
#include "flow/characterise.hpp"
#include "helpers.hpp"
#include "liberty/kit_cell.hpp"
#include "liberty/writer.hpp"
#include "logic/function.hpp"
#include "netlist/netlist.hpp"

using namespace omber;
using Catch::Approx;
namespace fs = std::filesystem;

namespace {

timing::BetweenError between(const std::string& table, double simulated, double model)
{
    timing::BetweenError error;
    error.table = table;
    error.slew = 0.1e-9;
    error.load = 5e-15;
    error.simulated = simulated;
    error.model = model;
    return error;
}

}  // namespace

TEST_CASE("an arc error just past the sign-off bound misses, and one just inside it stays", "[signoff]")
{
    const auto limits = flow::signoff_limits();

    // Cross 5% of 100 ps on either side of the simulated value
    const auto over = flow::judge_arc({between("cell_rise", 100e-12, 105.01e-12)}, limits);
    CHECK(over.missed);
    CHECK(over.share == Approx(1.002));
    CHECK(over.error == "5.01 ps (5.01%)");
    CHECK(over.at == "cell_rise at 0.1 ns, 5 fF");
    CHECK(over.miss == "5.01 ps (5.01%) cell_rise at 0.1 ns, 5 fF");
    CHECK(flow::judge_arc({between("cell_rise", 100e-12, 94.99e-12)}, limits).missed);
    const auto inside = flow::judge_arc({between("cell_rise", 100e-12, 104.99e-12)}, limits);
    CHECK_FALSE(inside.missed);
    CHECK(inside.error == "4.99 ps (4.99%)");
    CHECK(inside.miss.empty());
    CHECK_FALSE(flow::judge_arc({between("cell_rise", 100e-12, 95.01e-12)}, limits).missed);

    // Cross the 2 ps floor, which is larger than 5% of 10 ps
    CHECK(flow::judge_arc({between("rise_transition", 10e-12, 12.01e-12)}, limits).missed);
    CHECK_FALSE(flow::judge_arc({between("rise_transition", 10e-12, 11.99e-12)}, limits).missed);
    CHECK(flow::judge_arc({between("rise_transition", 10e-12, 7.99e-12)}, limits).missed);
    CHECK_FALSE(flow::judge_arc({between("rise_transition", 10e-12, 8.01e-12)}, limits).missed);
}

TEST_CASE("the worst arc error is the one that uses most of its allowance, in both orders", "[signoff]")
{
    const auto limits = flow::signoff_limits();

    // Rank 4 ps of a 5 ps allowance below 1.9 ps of a 2 ps allowance, both inside
    const auto large = between("cell_rise", 100e-12, 104e-12);
    const auto small = between("fall_transition", 10e-12, 11.9e-12);
    for (const auto& errors : {std::vector<timing::BetweenError>{large, small}, {small, large}}) {
        const auto verdict = flow::judge_arc(errors, limits);
        CHECK_FALSE(verdict.missed);
        CHECK(verdict.share == Approx(0.95));
        CHECK(verdict.at == "fall_transition at 0.1 ns, 5 fF");
        CHECK(verdict.error == "1.90 ps (19.00%)");
    }

    // Name the one further past the bound when both miss
    const auto first = between("cell_fall", 100e-12, 106e-12);
    const auto second = between("rise_transition", 10e-12, 12.6e-12);
    for (const auto& errors : {std::vector<timing::BetweenError>{first, second}, {second, first}}) {
        const auto verdict = flow::judge_arc(errors, limits);
        CHECK(verdict.missed);
        CHECK(verdict.share == Approx(1.3));
        CHECK(verdict.miss == "2.60 ps (26.00%) rise_transition at 0.1 ns, 5 fF");
    }
}

TEST_CASE("an arc without a between-point error, or with a figure that is not finite, fails", "[signoff]")
{
    const auto limits = flow::signoff_limits();
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    CHECK_THROWS_AS(flow::judge_arc({}, limits), Error);
    CHECK_THROWS_AS(flow::judge_arc({between("cell_rise", 100e-12, 101e-12), between("cell_fall", nan, 50e-12)}, limits),
                    Error);
    CHECK_THROWS_AS(flow::judge_arc({between("cell_rise", 100e-12, infinity)}, limits), Error);
    CHECK_THROWS_AS(flow::judge_arc({between("cell_rise", 0.0, 1e-12)}, timing::Limits{5.0, 0.0}), Error);
}

namespace {

const std::string planted_corner = "tt_025C_1v80";

// Context of hd nand2_1 at a shipped corner, read from the kit alone, so no netlist import is needed
flow::CellContext nand_context()
{
    pdk_root_for_tests();
    flow::CellContext context;
    context.library = library_info("hd");
    context.kind = "plain";
    context.cell = full_cell_name(context.library, "nand2_1");
    context.corner = planted_corner;
    context.ports = netlist::subckt_ports(read_file(context.library.netlist), context.cell);
    for (const auto& corner : read_shipped_corners("hd")) {
        if (corner.name != planted_corner) continue;
        context.corner_name = corner.corner;
        context.shipped = corner.facts;
        context.kit_file = context.states_file = corner.file;
        context.shipped_corner = true;
    }
    REQUIRE(context.shipped_corner);
    context.kit = liberty::read_kit_cell(context.kit_file, context.cell, context.ports);
    REQUIRE(context.kit.outputs.size() == 1);
    context.output = context.kit.outputs.front();
    context.function = context.kit.functions.at(context.output);
    return context;
}

fs::path scratch(const std::string& name)
{
    const auto path = scratch_path("omber_test_arc_misses_" + name);
    fs::remove_all(path);
    fs::create_directories(path);
    return path;
}

// Leakage rows that balance, with the output at the rail that the function gives
void write_leakage(const flow::CellContext& context, const fs::path& dir)
{
    const double vdd = context.corner_name.voltage;
    const auto function = logic::Expression::parse(context.function);
    Tsv table;
    table.header = {"grid", "sample", "supply", "temp", "state", "i_vpwr", "i_vpb", "i_vgnd", "i_vnb",
                    "v_" + context.output};
    for (const auto& input : context.kit.inputs) table.header.push_back("i_" + input);
    for (const auto& when : context.kit.leakage_whens) {
        const auto state = logic::parse_when(when, context.kit.inputs);
        std::vector<std::string> row = {"0", "0", format_number(vdd), format_number(context.corner_name.temperature),
                                        when, "-1e-09", "-1e-14", "1.00001e-09", "0",
                                        function->evaluate(state) ? format_number(vdd) : "0"};
        for (size_t i = 0; i < context.kit.inputs.size(); ++i) row.push_back("0");
        table.rows.push_back(row);
    }
    fs::create_directories(dir);
    write_file_atomic((dir / "OMBER_LEAK.tsv").string(), format_tsv(table));
    write_file_atomic((dir / "OMBER_GMIN.tsv").string(), format_tsv(table));
}

// Delays and transitions linear in slew and load, so bilinear interpolation is exact everywhere
double linear_delay(double slew, double load)
{
    return 60e-12 + 0.2 * slew + 4e3 * load;
}

// One timing round over every grid point, midpoint and centre of each arc. The output-rise delay of pin B at
// its first centre is the linear value over factor, so its cell_rise error is (factor - 1) of the simulated value
void write_timing(const flow::CellContext& context, const fs::path& dir, double factor)
{
    const double vdd = context.corner_name.voltage;
    Tsv timing_rows;
    timing_rows.header = {"pin",           "side",         "slew", "load", "delay_in_rise", "slew_in_rise",
                          "delay_in_fall", "slew_in_fall", "v_mid", "v_end"};
    Tsv cap_rows;
    cap_rows.header = {"pin", "side", "charge_in_rise", "charge_in_fall"};
    for (const auto& arc : flow::cell_arcs(context)) {
        REQUIRE(arc.sense == logic::Sense::Negative);
        const auto slews = timing::with_midpoints(arc.slews);
        const auto loads = timing::with_midpoints(arc.loads);
        for (size_t i = 0; i < slews.size(); ++i)
            for (size_t j = 0; j < loads.size(); ++j) {
                const double delay = linear_delay(slews[i], loads[j]);
                const bool planted = arc.pin == "B" && i == 1 && j == 1;
                const double output_rise = planted ? delay / factor : delay;
                timing_rows.rows.push_back({arc.pin, arc.side_text, format_number(slews[i]), format_number(loads[j]),
                                            format_number(delay), format_number(2 * delay),
                                            format_number(output_rise), format_number(2 * delay), "0",
                                            format_number(vdd)});
            }
        cap_rows.rows.push_back({arc.pin, arc.side_text, format_number(-2e-15 * vdd), format_number(2e-15 * vdd)});
    }
    fs::create_directories(dir);
    write_file_atomic((dir / "OMBER_TIM.tsv").string(), format_tsv(timing_rows));
    write_file_atomic((dir / "OMBER_CAP.tsv").string(), format_tsv(cap_rows));
}

struct Planted {
    flow::CellContext context;
    flow::CellResult result;
    std::string written;  // the Liberty cell
    std::string at;       // where the planted error sits, as a miss gives it
};

Planted plant(const std::string& name, double factor)
{
    Planted planted;
    planted.context = nand_context();
    const auto root = scratch(name);
    write_leakage(planted.context, root / "leakage");
    write_timing(planted.context, root / "round0", factor);
    planted.result = flow::build_cell(planted.context, (root / "leakage").string(), (root / "leakage").string(),
                                      {(root / "round0").string()});
    planted.written = liberty::write_cell(planted.result.model, planted.context.shipped);
    for (const auto& arc : flow::cell_arcs(planted.context))
        if (arc.pin == "B") {
            const auto slews = timing::with_midpoints(arc.slews);
            const auto loads = timing::with_midpoints(arc.loads);
            planted.at = "cell_rise at " + format_general(slews[1] * 1e9, 4) + " ns, " +
                         format_general(loads[1] * 1e15, 4) + " fF";
        }
    fs::remove_all(root);
    return planted;
}

size_t arcs_of(const liberty::CellModel& model, const std::string& pin)
{
    size_t count = 0;
    for (const auto& arc : model.arcs) count += arc.related_pin == pin;
    return count;
}

}  // namespace

TEST_CASE("an arc just past the sign-off bound is left out of the written cell and listed as a miss", "[signoff]")
{
    const auto planted = plant("past", 1.0501);
    const auto& result = planted.result;
    REQUIRE(result.misses.size() == 1);
    CHECK(result.misses[0].key == "missed:sky130_fd_sc_hd__nand2_1/" + planted_corner + "/B-Y");
    CHECK(ends_with(result.misses[0].error, "(5.01%) " + planted.at));
    CHECK(arcs_of(result.model, "A") == 1);
    CHECK(arcs_of(result.model, "B") == 0);
    CHECK(planted.written.find("related_pin : \"A\"") != std::string::npos);
    CHECK(planted.written.find("related_pin : \"B\"") == std::string::npos);
    CHECK(result.report.find(planted.at + ", left out |") != std::string::npos);
}

TEST_CASE("an arc just inside the sign-off bound stays in the written cell", "[signoff]")
{
    const auto planted = plant("inside", 1.0499);
    const auto& result = planted.result;
    CHECK(result.misses.empty());
    CHECK(arcs_of(result.model, "A") == 1);
    CHECK(arcs_of(result.model, "B") == 1);
    CHECK(planted.written.find("related_pin : \"B\"") != std::string::npos);
    CHECK(result.report.find("(4.99%) | " + planted.at + " |") != std::string::npos);
    CHECK(result.report.find(", left out |") == std::string::npos);
}
