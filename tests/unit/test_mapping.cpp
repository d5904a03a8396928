// Mapping check: function matching and the Yosys log
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <sstream>

#include "check/mapping_check.hpp"
#include "cli/cli.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "helpers.hpp"

using namespace omber;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

check::MappingCell cell(const std::string& name, double area, const std::vector<std::string>& inputs,
                        const std::string& function)
{
    return {name, area, inputs, "Y", function};
}

const check::GateType& gate(const std::string& name)
{
    for (const auto& type : check::gate_types())
        if (type.cell == name) return type;
    throw Error("no gate type " + name);
}

check::MappingResult judge(const std::string& log_name, int status = 0)
{
    const std::string lib = case_path("mapping/two_cells.lib");
    const std::string log = case_path("mapping/" + log_name + ".txt");
    return check::judge_mapping_log(read_file(log), log, status, read_file(lib), lib);
}

std::string problems_of(const check::MappingResult& result)
{
    std::string text;
    for (const auto& problem : result.problems) text += problem + "\n";
    return text;
}

int run_omber(const std::vector<std::string>& words, std::string& out, std::string& err)
{
    std::ostringstream output, errors;
    const int status = cli::run(words, output, errors);
    out = output.str();
    err = errors.str();
    return status;
}

}  // namespace

TEST_CASE("a cell matches a gate type with its pins in another order", "[mapping]")
{
    // A is the OR input of this AOI, where Yosys's AOI3 takes C
    const auto aoi = cell("test_aoi", 5, {"A", "B", "C"}, "!((B&C)|A)");
    const auto matches = check::pin_matches(aoi, gate("$_AOI3_").pins, gate("$_AOI3_").function);
    REQUIRE(matches.size() == 2);
    CHECK(matches[0] == std::vector<std::string>{"B", "C", "A"});
    CHECK(matches[1] == std::vector<std::string>{"C", "B", "A"});
    CHECK(check::pin_matches(aoi, gate("$_OAI3_").pins, gate("$_OAI3_").function).empty());

    // The kit's a21oi function takes AOI3 in its own pin order
    const auto a21oi = cell("nokit__a21oi_2", 8.7584, {"A1", "A2", "B1"}, "(!A1&!B1) | (!A2&!B1)");
    CHECK(check::pin_matches(a21oi, gate("$_AOI3_").pins, gate("$_AOI3_").function).front() ==
          std::vector<std::string>{"A1", "A2", "B1"});

    check::MappingLibrary library;
    library.name = "test_mapping";
    library.logic = {aoi};
    const auto plan = check::plan_techmap(library);
    REQUIRE(plan.gates.size() == 1);
    CHECK(plan.gates[0].gate == "$_AOI3_");
    CHECK(plan.gates[0].cell_pins == std::vector<std::string>{"B", "C", "A"});
    CHECK(plan.abc_gates == std::vector<std::string>{"AOI3"});
    CHECK(plan.lut_size == 3);

    // B and C are symmetric, so six orders give three masks; A[2] on A is the AOI3 of Yosys's own LUT
    REQUIRE(plan.luts.size() == 3);
    CHECK(plan.luts[0].mask == "00010101");
    CHECK(plan.luts[0].cell_pins == std::vector<std::string>{"A", "B", "C"});
    bool found = false;
    for (const auto& rule : plan.luts)
        if (rule.mask == "00000111") {
            found = true;
            CHECK(rule.cell_pins == std::vector<std::string>{"B", "C", "A"});
        }
    CHECK(found);

    const std::string verilog = check::techmap_verilog(plan, library, "two_cells.lib");
    CHECK_THAT(verilog, ContainsSubstring("module \\$_AOI3_ (A, B, C, Y);"));
    CHECK_THAT(verilog, ContainsSubstring("test_aoi _TECHMAP_REPLACE_ (.A(C), .B(A), .C(B), .Y(Y));"));
    CHECK_THAT(verilog, ContainsSubstring("if (WIDTH == 3 && LUT == 8'b00010101)\n"
                                          "            test_aoi _TECHMAP_REPLACE_ (.A(A[0]), .B(A[1]), .C(A[2]), .Y(Y));"));
    CHECK_THAT(verilog, ContainsSubstring("        else\n            wire _TECHMAP_FAIL_ = 1;"));
    CHECK(check::techmap_settings(plan, "two_cells.lib") ==
          "# Mapping settings written by omber check mapping techmap from two_cells.lib\n"
          "set lut_size 3\nset abc_gates {AOI3}\nset flop_cells {}\n");
}

TEST_CASE("a cell that matches no gate type still maps from its LUT mask", "[mapping]")
{
    const auto nand4 = cell("nokit__nand4_4", 12.5, {"A", "B", "C", "D"}, "!(A&B&C&D)");
    for (const auto& type : check::gate_types())
        CHECK(check::pin_matches(nand4, type.pins, type.function).empty());

    check::MappingLibrary library;
    library.name = "test_mapping";
    library.logic = {nand4};
    const auto plan = check::plan_techmap(library);
    CHECK(plan.gates.empty());
    CHECK(plan.abc_gates.empty());
    CHECK(plan.lut_size == 4);
    REQUIRE(plan.luts.size() == 1);
    CHECK(plan.luts[0].mask == "0111111111111111");
    CHECK_THAT(check::techmap_settings(plan, "x"), ContainsSubstring("set abc_gates {}\n"));

    // A library without logic cells writes a LUT module that refuses every mask
    library.logic.clear();
    const std::string empty = check::techmap_verilog(check::plan_techmap(library), library, "x");
    CHECK_THAT(empty, ContainsSubstring("    wire _TECHMAP_FAIL_ = 1;\nendmodule\n"));
    CHECK(empty.find("generate") == std::string::npos);
}

TEST_CASE("a garbled function or one on a pin that is not an input fails", "[mapping]")
{
    const auto& aoi3 = gate("$_AOI3_");
    for (const std::string function : {"!((A1&A2)|", "(A1&A2))", "A1 && A2 | B1", ""})
        CHECK_THROWS_AS(check::pin_matches(cell("bad", 1, {"A1", "A2", "B1"}, function), aoi3.pins, aoi3.function),
                        Error);
    CHECK_THROWS_WITH(check::pin_matches(cell("bad", 1, {"A1", "A2", "B1"}, "!((A1&A2)|C1)"), aoi3.pins,
                                         aoi3.function),
                      ContainsSubstring("names C1, which is not an input"));

    check::MappingLibrary library;
    library.name = "test_mapping";
    library.logic = {cell("bad", 1, {"A"}, "!(A")};
    CHECK_THROWS_AS(check::plan_techmap(library), Error);
}

TEST_CASE("the least cell takes a gate type and a mask, in either order", "[mapping]")
{
    const auto small = cell("small_aoi", 4, {"A1", "A2", "B1"}, "!((A1&A2)|B1)");
    const auto large = cell("large_aoi", 5, {"A1", "A2", "B1"}, "!((A1&A2)|B1)");
    const auto same = cell("same_aoi", 4, {"A1", "A2", "B1"}, "!((A1&A2)|B1)");
    for (const auto& order : {std::vector<check::MappingCell>{small, large}, std::vector<check::MappingCell>{large, small}}) {
        check::MappingLibrary library;
        library.logic = order;
        const auto plan = check::plan_techmap(library);
        REQUIRE(plan.gates.size() == 1);
        CHECK(plan.gates[0].cell == "small_aoi");
        REQUIRE(plan.luts.size() == 3);
        for (const auto& rule : plan.luts) CHECK(rule.cell == "small_aoi");
    }

    // Of equal areas the first cell keeps it
    check::MappingLibrary library;
    library.logic = {small, same};
    CHECK(check::plan_techmap(library).gates[0].cell == "small_aoi");
    library.logic = {same, small};
    CHECK(check::plan_techmap(library).gates[0].cell == "same_aoi");
    CHECK(check::plan_techmap(library).luts[0].cell == "same_aoi");
}

TEST_CASE("the LUT size is the most inputs of any cell, in either order", "[mapping]")
{
    const auto nand2 = cell("nokit__nand2_1", 3.75, {"A", "B"}, "!(A&B)");
    const auto nand4 = cell("nokit__nand4_4", 12.5, {"A", "B", "C", "D"}, "!(A&B&C&D)");
    check::MappingLibrary library;
    library.logic = {nand2, nand4};
    CHECK(check::plan_techmap(library).lut_size == 4);
    library.logic = {nand4, nand2};
    CHECK(check::plan_techmap(library).lut_size == 4);
    CHECK(check::plan_techmap(library).abc_gates == std::vector<std::string>{"NAND"});
}

TEST_CASE("the library's cells are sorted by what Yosys maps them with", "[mapping]")
{
    const std::string text = R"(library (test_sort) {
  cell (test_inv) { area : 2; pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
  cell (test_einv) { area : 6; pin (A) { direction : input; } pin (TE) { direction : input; }
    pin (Z) { direction : output; function : "!A"; three_state : "!TE"; } }
  cell (test_dff) { area : 20; ff (IQ, IQ_N) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; } pin (D) { direction : input; } pin (Q) { direction : output; function : "IQ"; } }
  cell (test_ha) { area : 9; pin (A) { direction : input; } pin (B) { direction : input; }
    pin (S) { direction : output; function : "A^B"; } pin (C) { direction : output; function : "A&B"; } }
  cell (test_open) { area : 3; pin (A) { direction : input; } pin (Y) { direction : output; } }
}
)";
    const auto library = check::read_mapping_library(text, "sort.lib");
    CHECK(library.name == "test_sort");
    REQUIRE(library.logic.size() == 1);
    CHECK(library.logic[0].name == "test_inv");
    CHECK(library.logic[0].area == 2);
    CHECK(library.flops == std::vector<std::string>{"test_dff"});
    CHECK(library.skipped == std::vector<std::string>{"test_einv: three-state output Z", "test_ha: 2 outputs",
                                                      "test_open: output Y has no function"});

    // The three-state inverter never takes $_NOT_
    const auto plan = check::plan_techmap(library);
    REQUIRE(plan.gates.size() == 1);
    CHECK(plan.gates[0].gate == "$_NOT_");
    CHECK(plan.gates[0].cell == "test_inv");
    CHECK(plan.abc_gates.empty());
    CHECK(plan.flops == std::vector<std::string>{"test_dff"});
    CHECK_THAT(check::techmap_verilog(plan, library, "sort.lib"),
               ContainsSubstring("// Not mapped: test_einv: three-state output Z\n"));
}

TEST_CASE("a clean mapping log passes with its cell counts", "[mapping]")
{
    const auto result = judge("clean");
    CHECK(problems_of(result).empty());
    CHECK(result.module == "flop_tree");
    CHECK(result.yosys_version == "Yosys 0.69+post");
    REQUIRE(result.rows.size() == 2);
    CHECK(result.rows[0].cell == "test_aoi");
    CHECK(result.rows[0].count == 2);
    CHECK(result.rows[0].area == 10);
    CHECK(result.rows[1].cell == "test_dfrtp");
    CHECK(result.chip_area == 30);
    const std::string report = check::mapping_report(result, "test_mapping", "Made by the unit test.");
    CHECK_THAT(report, ContainsSubstring("| test_aoi | 2 | 10 |\n| test_dfrtp | 1 | 20 |\n"
                                         "| total (flop_tree) | 3 | 30.000000 |\n"));
    CHECK_THAT(report, ContainsSubstring("Result: pass."));

    // Areas printed to three places pass where they round to the Liberty's
    CHECK(problems_of(judge("area_rounded")).empty());
}

TEST_CASE("a mapping log fails on each problem, with its reason", "[mapping]")
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"warning", "a warning or error at line 43: Warning: Replacing memory"},
        {"not_left", "1 of $_NOT_, which is not a cell of"},
        {"no_stat", "the log holds no statistics section"},
        {"synth_stat_only", "has no areas, so it is not stat -liberty"},
        {"garbled_stat", "a cell row of stat that does not read: 1       20   test_dfrtp extra"},
        {"no_cells", "the design maps to no cell"},
        {"area_off", "stat gives test_aoi an area of 10.001, not 10"},
        {"no_proof", "no proof that the mapped netlist equals the design"},
        {"two_modules", "the statistics hold 2 modules"},
        {"lut_left", "2 of $lut, which is not a cell of"},
    };
    for (const auto& [name, reason] : cases) {
        INFO(name);
        const auto result = judge(name);
        CHECK_THAT(problems_of(result), ContainsSubstring(reason));
        CHECK_THAT(check::mapping_report(result, "test_mapping", "x"), ContainsSubstring("Result: FAIL."));
    }

    // Where stat knows no cell's area it drops the area column, and the cells still count
    const auto left = judge("lut_left");
    CHECK_THAT(problems_of(left), ContainsSubstring("1 of $_DFF_PN0_, which is not a cell of"));
    CHECK_THAT(check::mapping_report(left, "test_mapping", "x"),
               ContainsSubstring("| $lut | 2 | - |\n| $_DFF_PN0_ | 1 | - |\n| total (flop_tree) | 3 | - |\n"));

    // A clean log fails when Yosys did not exit with 0
    CHECK_THAT(problems_of(judge("clean", 1)), ContainsSubstring("Yosys exited with status 1"));
}

TEST_CASE("omber check mapping compare fails on a missing log and passes a clean one", "[mapping][cli]")
{
    const auto scratch = scratch_path("omber_test_mapping");
    fs::remove_all(scratch);
    fs::create_directories(scratch);
    const std::string lib = case_path("mapping/two_cells.lib");
    std::string out, err;

    CHECK(run_omber({"check", "mapping", "compare", "--lib", lib, "--log", (scratch / "none.txt").string(),
                     "--status", "0", "--report", (scratch / "missing.md").string()},
                    out, err) == cli::exit_failed);
    CHECK_THAT(err, ContainsSubstring("is missing"));
    CHECK_FALSE(fs::exists(scratch / "missing.md"));

    CHECK(run_omber({"check", "mapping", "compare", "--lib", lib, "--log", case_path("mapping/clean.txt"), "--status",
                     "0", "--report", (scratch / "clean.md").string()},
                    out, err) == cli::exit_done);
    CHECK_THAT(read_file((scratch / "clean.md").string()), ContainsSubstring("| test_dfrtp | 1 | 20 |"));

    CHECK(run_omber({"check", "mapping", "compare", "--lib", lib, "--log", case_path("mapping/not_left.txt"),
                     "--status", "0", "--report", (scratch / "not_left.md").string()},
                    out, err) == cli::exit_failed);
    CHECK_THAT(read_file((scratch / "not_left.md").string()), ContainsSubstring("Result: FAIL."));

    // The techmap of the made-up library
    CHECK(run_omber({"check", "mapping", "techmap", "--lib", lib, "--out", (scratch / "techmap.v").string(),
                     "--settings", (scratch / "settings.tcl").string()},
                    out, err) == cli::exit_done);
    CHECK_THAT(read_file((scratch / "techmap.v").string()),
               ContainsSubstring("test_aoi _TECHMAP_REPLACE_ (.A(C), .B(A), .C(B), .Y(Y));"));
    CHECK_THAT(read_file((scratch / "settings.tcl").string()), ContainsSubstring("set flop_cells {test_dfrtp}\n"));
    fs::remove_all(scratch);
}
