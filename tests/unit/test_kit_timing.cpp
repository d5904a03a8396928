// Kit timing report from signoff's reference tables
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <sstream>

#include "cli/cli.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "helpers.hpp"
#include "report/kit_timing.hpp"

using namespace omber;
using Catch::Approx;
namespace fs = std::filesystem;

namespace {

const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

std::string row(const std::string& cell, const std::string& table, double own, double kit)
{
    std::ostringstream out;
    out << cell << ",A-Y,combinational," << table << ",0 1," << own << "," << kit << "\n";
    return out.str();
}

// A signoff folder with one corner's reference table and a report.json that records the given median
fs::path signoff_folder(const std::string& name, const std::string& table, double figure_pct)
{
    const auto dir = scratch_path(name);
    fs::remove_all(dir);
    fs::create_directories(dir / "models");
    write_file_atomic((dir / "models" / "reference.tt_025C_1v80.csv").string(), table);
    std::ostringstream json;
    json << "{\"figures\": {\"kit_median_error_tt_025C_1v80_extracted_pct\": " << figure_pct << "}}\n";
    write_file_atomic((dir / "report.json").string(), json.str());
    write_file_atomic((dir / "pending").string(), "hd-kit:liberty:cellB/tt_025C_1v80/present  median 12%\n"
                                                  "hd-kit:liberty:cellC/ss_100C_1v60/present  median 25%\n");
    return dir;
}

int run_report(const fs::path& dir, std::string& output)
{
    std::ostringstream out, err;
    const int status = cli::run({"report", "kit-timing", "--signoff", dir.string(), "--corners", "tt_025C_1v80",
                                 "--library", "hd", "--kind", "extracted", "--config", "hd-kit", "--pending",
                                 (dir / "pending").string(), "--made", "Made here.", "--elsewhere", "Nowhere else.",
                                 "--report", (dir / "kit_timing.md").string()},
                                out, err);
    output = out.str() + err.str();
    return status;
}

}  // namespace

TEST_CASE("the reference table is read entry by entry, and a garbled one fails", "[kit_timing]")
{
    const auto entries = report::read_reference(header + row("cellA", "cell_rise", 110, 100) +
                                                     row("cellA", "cell_fall", -9, -10),
                                                 "good.csv");
    REQUIRE(entries.size() == 2);
    CHECK(entries[0].error() == Approx(0.10));
    // A negative kit value keeps the sign of own less kit
    CHECK(entries[1].error() == Approx(0.10));

    CHECK_THROWS_AS(report::read_reference("cell,arc,table\n" + row("cellA", "cell_rise", 1, 1), "header.csv"), Error);
    CHECK_THROWS_AS(report::read_reference(header + "cellA,A-Y,combinational,cell_rise,0 1,110\n", "short.csv"), Error);
    CHECK_THROWS_AS(report::read_reference(header + "cellA,A-Y,combinational,cell_rise,0 1,1x0,100\n", "bad.csv"),
                    Error);
    CHECK_THROWS_AS(report::read_reference(header + row("cellA", "cell_rise", 1, 0), "zero.csv"), Error);
    CHECK_THROWS_AS(report::read_reference(header, "empty.csv"), Error);
    CHECK_THROWS_AS(report::read_reference("", "nothing.csv"), Error);
}

TEST_CASE("the worst entry is the largest absolute error in either order", "[kit_timing]")
{
    const auto small = report::read_reference(header + row("c", "cell_rise", 101, 100), "a.csv").front();
    const auto large = report::read_reference(header + row("c", "cell_rise", 80, 100), "b.csv").front();
    CHECK(report::worst_entry({small, large}) == 1);
    CHECK(report::worst_entry({large, small}) == 0);
    // The first of equal errors
    CHECK(report::worst_entry({small, small}) == 0);
    CHECK_THROWS_AS(report::worst_entry({}), Error);
}

TEST_CASE("each cell's median and worst entries come from its own entries", "[kit_timing]")
{
    const auto entries = report::read_reference(header + row("cellA", "cell_rise", 102, 100) +
                                                     row("cellA", "cell_rise", 90, 100) +
                                                     row("cellA", "cell_fall", 104, 100) +
                                                     row("cellB", "cell_rise", 150, 100),
                                                 "cells.csv");
    const auto cells = report::summarise_cells(entries);
    REQUIRE(cells.size() == 2);
    CHECK(cells[0].cell == "cellA");
    CHECK(cells[0].count == 3);
    CHECK(cells[0].absolute_median == Approx(0.04));
    CHECK(cells[0].signed_median == Approx(0.02));
    REQUIRE(cells[0].worst.size() == 2);
    CHECK(cells[0].worst[0].own_ps == Approx(90));
    CHECK(cells[0].worst[1].own_ps == Approx(104));
    CHECK(cells[1].absolute_median == Approx(0.5));
}

TEST_CASE("signoff's median figure is found by corner and kind, and a missing one fails", "[kit_timing]")
{
    const std::string json = "{\"kit_median_error_tt_025C_1v80_extracted_pct\": 5.7072, "
                             "\"kit_median_error_ss_100C_1v60_extracted_pct\": 1.5e1}";
    CHECK(report::signoff_median_pct(json, "tt_025C_1v80", "extracted", "r.json") == Approx(5.7072));
    CHECK(report::signoff_median_pct(json, "ss_100C_1v60", "extracted", "r.json") == Approx(15));
    CHECK_THROWS_AS(report::signoff_median_pct(json, "tt_025C_1v80", "plain", "r.json"), Error);
    CHECK_THROWS_AS(report::signoff_median_pct("{}", "tt_025C_1v80", "extracted", "r.json"), Error);
}

TEST_CASE("the report agrees with signoff's figure, and fails just past the rounding allowance", "[kit_timing]")
{
    const std::string table =
        header + row("cellA", "cell_rise", 104, 100) + row("cellA", "cell_fall", 106, 100) + row("cellA", "cell_rise", 95, 100);
    std::string output;

    // The median of 4%, 6% and 5% is 5%, and the allowance is 0.01 points
    const auto good = signoff_folder("kit_timing_good", table, 5.009);
    CHECK(run_report(good, output) == 0);
    const std::string text = read_file((good / "kit_timing.md").string());
    CHECK(text.find("| tt_025C_1v80 | every cell | 3 | 5.00% | +4.00% | 10.00% | yes | 5.01% |") != std::string::npos);
    CHECK(text.find("hd-kit:liberty:cellB/tt_025C_1v80/present") != std::string::npos);
    // Rows of corners that the report does not hold are not its cells left out
    CHECK(text.find("cellC") == std::string::npos);
    // Three entries: +4% and +6% in the bin from 0% to 5% and from 5% to 10%, -5% in the bin from -5% to 0%
    CHECK(text.find("| tt_025C_1v80 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |") != std::string::npos);

    const auto off = signoff_folder("kit_timing_off", table, 5.011);
    CHECK(run_report(off, output) == 1);

    // A missing table or report.json fails
    const auto missing = signoff_folder("kit_timing_missing", table, 5.0);
    fs::remove(missing / "models" / "reference.tt_025C_1v80.csv");
    CHECK(run_report(missing, output) == 1);
    const auto no_json = signoff_folder("kit_timing_no_json", table, 5.0);
    fs::remove(no_json / "report.json");
    CHECK(run_report(no_json, output) == 1);
    for (const auto& dir : {good, off, missing, no_json}) fs::remove_all(dir);
}

TEST_CASE("a written cell that misses the kit fails the report, though the corner's median passes", "[kit_timing]")
{
    // cellA has five entries at 3% and cellB three at 12%, so the corner's median is 3%
    std::string table = header;
    for (int i = 0; i < 5; ++i) table += row("cellA", "cell_rise", 103, 100);
    for (int i = 0; i < 3; ++i) table += row("cellB", "cell_rise", 112, 100);
    std::string output;
    const auto dir = signoff_folder("kit_timing_cell_miss", table, 3.0);
    CHECK(run_report(dir, output) == 1);

    // Just inside the bound passes
    std::string inside = header;
    for (int i = 0; i < 5; ++i) inside += row("cellA", "cell_rise", 103, 100);
    for (int i = 0; i < 3; ++i) inside += row("cellB", "cell_rise", 109.99, 100);
    const auto good = signoff_folder("kit_timing_cell_inside", inside, 3.0);
    CHECK(run_report(good, output) == 0);
    fs::remove_all(dir);
    fs::remove_all(good);
}
