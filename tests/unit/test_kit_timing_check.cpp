// Kit timing check of a validation library
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "check/checks.hpp"
#include "check/kit_timing_check.hpp"
#include "cli/cli.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "helpers.hpp"
#include "kit/leakage.hpp"
#include "liberty/parser.hpp"
#include "report/kit_timing.hpp"

using namespace omber;
using namespace omber::check;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const std::string corner = "tt_025C_1v80";

std::string case_file(const std::string& name)
{
    return case_path("kit_timing/" + name);
}

liberty::Group library_of(const std::string& path)
{
    return liberty::parse_library(read_file(path), path);
}

KitTimingComparison compare_files(const std::string& validation, const std::string& kit)
{
    return compare_kit_timing(library_of(validation), validation, library_of(kit), kit, {"aoi21"}, corner);
}

double median_of(const KitTimingComparison& comparison)
{
    std::vector<double> absolute;
    for (const auto& entry : comparison.entries) absolute.push_back(std::fabs(entry.error()));
    return kit::median(absolute);
}

const KitTimingEntry& entry_at(const KitTimingComparison& comparison, const std::string& arc,
                               const std::string& table, size_t row, size_t column)
{
    for (const auto& entry : comparison.entries)
        if (entry.arc == arc && entry.table == table && entry.row == row && entry.column == column) return entry;
    throw Error("no entry " + arc + " " + table);
}

// A scratch folder of its own for each test
fs::path scratch(const std::string& name)
{
    const auto dir = scratch_path("kit_timing_check_" + name);
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// A copy of a case file with one piece of text replaced, which must occur in it exactly once
std::string edited(const std::string& name, const std::string& from, const std::string& to, const fs::path& dir)
{
    const std::string text = read_file(case_file(name));
    const size_t at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
        throw Error(name + " does not hold '" + from + "' exactly once");
    const std::string path = (dir / ("edited_" + name)).string();
    write_file_atomic(path, text.substr(0, at) + to + text.substr(at + from.size()));
    return path;
}

struct Run {
    int status = 0;
    std::string output;
};

Run run_check(const std::string& validation, const std::string& kit, const fs::path& dir,
              const std::string& bound = "10", const std::string& reference = "",
              const std::string& run_corner = corner, const std::string& cells = "aoi21",
              const std::string& pending = "")
{
    std::vector<std::string> words = {"check",  "kit-timing", "--lib",    validation, "--kit-lib", kit,
                                      "--cells", cells,       "--corner", run_corner, "--kind",    "extracted",
                                      "--bound", bound,       "--report", (dir / "kit_timing.md").string()};
    if (!reference.empty()) {
        words.push_back("--reference-csv");
        words.push_back(reference);
    }
    if (!pending.empty()) {
        words.push_back("--pending");
        words.push_back(pending);
    }
    // Catch what the check prints to standard output as well
    std::ostringstream out, err, printed;
    std::streambuf* const saved = std::cout.rdbuf(printed.rdbuf());
    Run run;
    try {
        run.status = cli::run(words, out, err);
    } catch (...) {
        std::cout.rdbuf(saved);
        throw;
    }
    std::cout.rdbuf(saved);
    run.output = printed.str() + out.str() + err.str();
    return run;
}

// The reference table with every absolute error moved by the same amount, so that its median is the one asked
std::string reference_with_median(double median, const fs::path& dir)
{
    const auto rows = report::read_reference(read_file(case_file("reference.csv")), "reference.csv");
    std::vector<double> absolute;
    for (const auto& row : rows) absolute.push_back(std::fabs(row.error()));
    const double shift = median - kit::median(absolute);
    std::ostringstream text;
    text.precision(17);
    text << "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
    for (const auto& row : rows) {
        const double error = row.error() + (row.error() >= 0 ? shift : -shift);
        text << row.cell << "," << row.arc << "," << row.timing_type << "," << row.table << "," << row.index << ","
             << row.own_ps << "," << row.own_ps / (1 + error) << "\n";
    }
    const std::string path = (dir / "reference_median.csv").string();
    write_file_atomic(path, text.str());
    return path;
}

// The reference table with one row's own_ps or kit_ps moved by a factor and an amount in ps
std::string reference_with_row(const std::string& row_start, size_t field, double factor, double add_ps,
                               const fs::path& dir)
{
    const auto lines = split_lines(read_file(case_file("reference.csv")));
    std::ostringstream text;
    text.precision(17);
    size_t found = 0;
    for (const auto& line : lines) {
        if (trim(line).empty()) continue;
        if (!starts_with(line, row_start)) {
            text << line << "\n";
            continue;
        }
        ++found;
        auto fields = split(line, ',');
        for (size_t k = 0; k < fields.size(); ++k) {
            if (k > 0) text << ",";
            if (k == field)
                text << parse_number(fields[k], "value") * factor + add_ps;
            else
                text << fields[k];
        }
        text << "\n";
    }
    if (found != 1) throw Error("reference.csv does not hold one row starting " + row_start);
    const std::string path = (dir / "reference_row.csv").string();
    write_file_atomic(path, text.str());
    return path;
}

constexpr size_t own_field = 5;
constexpr size_t kit_field = 6;

}  // namespace

TEST_CASE("each entry is the kit's table at a validation point, off its grid in both axes and in the last interval",
          "[kit_timing_check]")
{
    std::cout << "kit timing check: entries of the made-up libraries\n";
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit.lib"));
    REQUIRE(comparison.entries.size() == 64);
    CHECK(comparison.outside.empty());
    CHECK(comparison.ps_per_time_unit == Approx(1000));

    // The kit's grid is 0.01, 0.1, 0.5 by 0.001, 0.01, 0.05, and its A1 to Y cell_rise holds
    // 0.02062 0.04411 / 0.04821 0.0726 in the first interval of both axes and 0.0726 0.181 / 0.209 0.335 in the last
    const auto& first = entry_at(comparison, "A1-Y", "cell_rise", 0, 0);
    CHECK(first.slew == Approx(0.04));
    CHECK(first.load == Approx(0.007));
    CHECK(first.timing_type == "combinational");
    const double u = 1.0 / 3, v = 2.0 / 3;
    CHECK(first.kit == Approx((1 - u) * (1 - v) * 0.02062 + u * (1 - v) * 0.04821 + (1 - u) * v * 0.04411 +
                              u * v * 0.0726).epsilon(1e-12));
    CHECK(first.own == Approx(0.05115787));

    const auto& last = entry_at(comparison, "A1-Y", "cell_rise", 1, 1);
    CHECK(last.slew == Approx(0.3));
    CHECK(last.load == Approx(0.04));
    CHECK(last.kit == Approx(0.5 * 0.25 * 0.0726 + 0.5 * 0.25 * 0.209 + 0.5 * 0.75 * 0.181 + 0.5 * 0.75 * 0.335)
                          .epsilon(1e-12));
    CHECK(last.error() == Approx((0.237848 - last.kit) / last.kit).epsilon(1e-12));

    // The errors were set to 64 chosen values, 32 of them at most 5% and the next 6%
    CHECK(median_of(comparison) == Approx(0.055000094791).epsilon(1e-9));
}

TEST_CASE("the median passes just inside the bound and fails just past it", "[kit_timing_check]")
{
    std::cout << "kit timing check: bound\n";
    const auto dir = scratch("bound");
    const auto inside = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "5.501");
    CHECK(inside.status == 0);
    CHECK_THAT(inside.output, ContainsSubstring("64 entries of 1 cell, median 5.500% (signed +2.234%)"));
    CHECK_THAT(inside.output, ContainsSubstring("kit timing: PASS"));
    const std::string report = read_file((dir / "kit_timing.md").string());
    CHECK_THAT(report, ContainsSubstring("| tt_025C_1v80 | 64 | 5.500% | +2.234% | 5.501% | yes |"));

    const auto past = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "5.499");
    CHECK(past.status == 1);
    CHECK_THAT(past.output, ContainsSubstring("the median 5.500% exceeds the bound 5.499%"));
    CHECK_THAT(read_file((dir / "kit_timing.md").string()), ContainsSubstring("FAIL"));
    fs::remove_all(dir);
}

TEST_CASE("each side state of a pin that the kit holds as one group is set against that group, in either order",
          "[kit_timing_check]")
{
    std::cout << "kit timing check: side states against the kit's one group\n";
    const auto dir = scratch("side_states");

    // Take the side states of B1 in the order of validation.lib and then with A1&!A2 first
    for (const std::string validation : {"validation.lib", "validation_reordered.lib"}) {
        const auto comparison = compare_files(case_file(validation), case_file("kit.lib"));
        REQUIRE(comparison.matches.size() == 4);
        CHECK(comparison.matches[0].arc == "A1-Y");
        CHECK(comparison.matches[0].kit_group == "A1-Y");
        CHECK(comparison.matches[0].rule == "neither has a when");
        for (size_t k = 1; k < 4; ++k) {
            CHECK(comparison.matches[k].kit_group == "B1-Y");
            CHECK(comparison.matches[k].rule == "the kit's one group of the pin");
        }
        CHECK(comparison.entries.size() == 64);
        CHECK(median_of(comparison) == Approx(0.055000094791).epsilon(1e-9));
    }

    // A kit when that holds in every side state of the validation library is taken the same way
    const auto covering = edited("kit.lib", "related_pin : \"B1\";", "related_pin : \"B1\";\n        when : \"!A1|!A2\";",
                                 dir);
    const auto covered = compare_files(case_file("validation.lib"), covering);
    REQUIRE(covered.matches.size() == 4);
    CHECK(covered.matches[3].arc == "B1-Y@A1&!A2");
    CHECK(covered.matches[3].kit_group == "B1-Y@!A1|!A2");
    CHECK(covered.matches[3].rule == "the kit's one group of the pin, whose when covers it");
    CHECK(median_of(covered) == Approx(0.055000094791).epsilon(1e-9));

    // A kit when that misses the state A1&!A2 leaves it without counterpart
    const auto narrow = edited("kit.lib", "related_pin : \"B1\";", "related_pin : \"B1\";\n        when : \"!A1\";", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), narrow),
                      ContainsSubstring("B1-Y@A1&!A2 at line") && ContainsSubstring("no counterpart"));
    fs::remove_all(dir);
}

TEST_CASE("a validation group takes the kit group whose when is the same logic function", "[kit_timing_check]")
{
    std::cout << "kit timing check: the same when\n";
    // The kit writes !A2&A1 where the validation library writes A1&!A2, and so on
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit_whens.lib"));
    REQUIRE(comparison.matches.size() == 4);
    CHECK(comparison.matches[1].arc == "B1-Y@!A1&!A2");
    CHECK(comparison.matches[1].kit_group == "B1-Y@!A2&!A1");
    CHECK(comparison.matches[2].arc == "B1-Y@!A1&A2");
    CHECK(comparison.matches[2].kit_group == "B1-Y@A2&!A1");
    CHECK(comparison.matches[3].arc == "B1-Y@A1&!A2");
    CHECK(comparison.matches[3].kit_group == "B1-Y@!A2&A1");
    for (size_t k = 1; k < 4; ++k) CHECK(comparison.matches[k].rule == "the same when");
    CHECK(comparison.entries.size() == 64);

    // The kit's side states run 0.92, 1 and 1.08 times its one B1 table of kit.lib
    const auto& slow = entry_at(comparison, "B1-Y@A1&!A2", "cell_rise", 1, 1);
    const auto& one = entry_at(compare_files(case_file("validation.lib"), case_file("kit.lib")), "B1-Y@A1&!A2",
                               "cell_rise", 1, 1);
    CHECK(slow.kit == Approx(1.08 * one.kit).epsilon(1e-3));
    CHECK(median_of(comparison) == Approx(0.083760385285).epsilon(1e-9));
}

TEST_CASE("the worst entry of each table is the largest absolute error in either order", "[kit_timing_check]")
{
    std::cout << "kit timing check: worst entries\n";
    // A1 to Y's cell_rise is worst at its first entry (+12%), its cell_fall at its last (-15%)
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit.lib"));
    const auto worst = worst_of_each_table(comparison.entries);
    REQUIRE(worst.size() == 16);
    CHECK(worst[0].table == "cell_rise");
    CHECK(worst[0].row == 0);
    CHECK(worst[0].column == 0);
    CHECK(worst[0].error() == Approx(0.12).margin(1e-5));
    CHECK(worst[1].table == "cell_fall");
    CHECK(worst[1].row == 1);
    CHECK(worst[1].column == 1);
    CHECK(worst[1].error() == Approx(-0.15).margin(1e-5));

    KitTimingEntry small, large;
    small.own = 101;
    small.kit = 100;
    large.own = 80;
    large.kit = 100;
    CHECK(worst_kit_entry({small, large}) == 1);
    CHECK(worst_kit_entry({large, small}) == 0);
    CHECK(worst_kit_entry({small, small}) == 0);
    CHECK_THROWS_AS(worst_kit_entry({}), Error);
}

TEST_CASE("a validation group without a counterpart fails, and so does a kit group that none takes",
          "[kit_timing_check]")
{
    std::cout << "kit timing check: counterparts\n";
    const auto dir = scratch("counterpart");

    // A when that no kit group has, and a related pin that none has
    const auto other_when = edited("validation.lib", "when : \"!A1&A2\";", "when : \"A1&A2\";", dir);
    CHECK_THROWS_WITH(compare_files(other_when, case_file("kit_whens.lib")), ContainsSubstring("no counterpart"));
    CHECK(run_check(other_when, case_file("kit_whens.lib"), dir).status == 1);
    const auto other_pin = edited("validation.lib", "related_pin : \"A1\";", "related_pin : \"A2\";", dir);
    CHECK_THROWS_WITH(compare_files(other_pin, case_file("kit.lib")),
                      ContainsSubstring("no counterpart: the kit holds no group of the same related pin"));

    // A kit group that no validation group takes, so that its arc would be missing from the median
    const auto no_a1 = edited("validation.lib", "related_pin : \"A1\";",
                              "related_pin : \"B1\";\n        when : \"A1&A2\";", dir);
    CHECK_THROWS_WITH(compare_files(no_a1, case_file("kit.lib")),
                      ContainsSubstring("A1-Y at line") && ContainsSubstring("is not the counterpart"));

    // A table that only one of the two groups holds
    const auto kit_without = edited("kit.lib", "fall_transition (\"kit_3x3\") {\n          values (\"0.007705",
                                    "fall_power (\"kit_3x3\") {\n          values (\"0.007705", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), kit_without),
                      ContainsSubstring("holds a fall_transition") && ContainsSubstring("lacks"));
    const auto validation_without = edited("validation.lib", "cell_rise (\"validation_2x2\") {\n          values "
                                           "(\"0.05115787", "rise_power (\"validation_2x2\") {\n          values "
                                           "(\"0.05115787", dir);
    CHECK_THROWS_WITH(compare_files(validation_without, case_file("kit.lib")),
                      ContainsSubstring("holds no cell_rise, which"));
    fs::remove_all(dir);
}

TEST_CASE("a pin that the pending list leaves out goes uncompared, and a validation group of it fails",
          "[kit_timing_check]")
{
    std::cout << "kit timing check: pins left out\n";
    const auto dir = scratch("left_out");
    const std::string kit = case_file("kit.lib");
    // The made-up validation library without its A1 group, as a library that leaves A1 out
    const auto no_a1 = edited("validation.lib", "related_pin : \"A1\";", "related_pin : \"B1\";\n        when : \"A1&A2\";", dir);
    const auto pending = parse_pending("missed-path:nokit__aoi21/tt_025C_1v80/A1-Y   made up for the case\n"
                                       "missed-path:nokit__aoi21/tt_100C_1v80/A2-Y   another corner\n", "pending");
    const auto left_out = left_out_pins(pending, corner);
    REQUIRE(left_out.size() == 1);
    CHECK(left_out.count({"nokit__aoi21", "A1"}) == 1);
    CHECK_THROWS_WITH(compare_files(no_a1, kit), ContainsSubstring("is not the counterpart"));
    const auto compared = compare_kit_timing(library_of(no_a1), no_a1, library_of(kit), kit, {"aoi21"}, corner,
                                             left_out);
    for (const auto& entry : compared.entries) CHECK(entry.arc.rfind("A1-", 0) != 0);
    CHECK_FALSE(compared.entries.empty());

    // A validation group of a left-out pin fails
    const auto full = case_file("validation.lib");
    CHECK_THROWS_WITH(compare_kit_timing(library_of(full), full, library_of(kit), kit, {"aoi21"}, corner, left_out),
                      ContainsSubstring("whose groups the pending list leaves out"));

    // A garbled missed-path key fails
    for (const std::string key : {"missed-path:aoi21/tt_025C_1v80/A1", "missed-path:aoi21/A1-Y",
                                  "missed-path:/tt_025C_1v80/A1-Y"})
        CHECK_THROWS_WITH(left_out_pins(parse_pending(key + "   reason\n", "pending"), corner),
                          ContainsSubstring("is not missed-path:CELL/CORNER/PIN-OUTPUT"));
    fs::remove_all(dir);
}

TEST_CASE("a validation point outside the kit's table fails and is never extrapolated", "[kit_timing_check]")
{
    std::cout << "kit timing check: points outside the kit's table\n";
    const auto dir = scratch("outside");

    // The kit's grid ends at a load of 0.05 and begins at a slew of 0.01
    const auto above = edited("validation.lib", "index_2 (\"0.007, 0.04\");", "index_2 (\"0.007, 0.06\");", dir);
    const auto beyond = compare_files(above, case_file("kit.lib"));
    CHECK(beyond.outside.size() == 32);
    CHECK(beyond.entries.size() == 32);
    for (const auto& entry : beyond.entries) CHECK(entry.column == 0);
    CHECK_THAT(beyond.outside.front(), ContainsSubstring("A1-Y cell_rise (0, 1) at slew 0.04, load 0.06 lies "
                                                         "outside the kit's table of A1-Y"));
    const auto run = run_check(above, case_file("kit.lib"), dir, "50");
    CHECK(run.status == 1);
    CHECK_THAT(run.output, ContainsSubstring("32 grid points of the validation tables lie outside the kit's tables"));
    const std::string report = read_file((dir / "kit_timing.md").string());
    CHECK_THAT(report, ContainsSubstring("## Points outside the kit's tables"));
    CHECK_THAT(report, ContainsSubstring("FAIL"));

    const auto below = edited("validation.lib", "index_1 (\"0.04, 0.3\");", "index_1 (\"0.005, 0.3\");", dir);
    CHECK(compare_files(below, case_file("kit.lib")).outside.size() == 32);
    CHECK(run_check(below, case_file("kit.lib"), dir, "50").status == 1);
    fs::remove_all(dir);
}

TEST_CASE("libraries of other units, slew thresholds or corners fail", "[kit_timing_check]")
{
    std::cout << "kit timing check: units\n";
    const auto dir = scratch("units");
    const auto time = edited("kit.lib", "time_unit : \"1ns\";", "time_unit : \"1ps\";", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), time), ContainsSubstring("time units differ"));
    CHECK(run_check(case_file("validation.lib"), time, dir).status == 1);
    const auto load = edited("kit.lib", "capacitive_load_unit (1, \"pf\");", "capacitive_load_unit (1, \"ff\");", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), load), ContainsSubstring("capacitance units differ"));
    const auto slew = edited("kit.lib", "slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), slew),
                      ContainsSubstring("slew_lower_threshold_pct_rise differs"));
    const auto other_corner = edited("kit.lib", "operating_conditions (\"tt_025C_1v80\")",
                                     "operating_conditions (\"tt_100C_1v80\")", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), other_corner),
                      ContainsSubstring("is of corner tt_100C_1v80"));
    CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", "", "tt_100C_1v80").status == 1);
    fs::remove_all(dir);
}

TEST_CASE("a missing or garbled input fails and leaves no report", "[kit_timing_check]")
{
    std::cout << "kit timing check: missing and garbled inputs\n";
    const auto dir = scratch("garbled");
    const auto report = dir / "kit_timing.md";
    const auto expect_failure = [&](const Run& run, int status) {
        CHECK(run.status == status);
        CHECK_FALSE(fs::exists(report));
        write_file_atomic(report.string(), "an old report\n");
    };
    write_file_atomic(report.string(), "an old report\n");

    // Missing files
    expect_failure(run_check((dir / "none.lib").string(), case_file("kit.lib"), dir), 1);
    expect_failure(run_check(case_file("validation.lib"), (dir / "none.lib").string(), dir), 1);
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                             (dir / "none.csv").string()), 1);

    // Garbled libraries, a kit value of zero at a validation point and a cell that neither library has
    const std::string first_rows = "values (\"0.02062, 0.04411, 0.1486\", \\\n            \"0.04821, 0.0726, 0.181\"";
    expect_failure(run_check(case_file("validation.lib"),
                             edited("kit.lib", first_rows, "values (\"0.02062, 0.044x1, 0.1486\", \\\n            "
                                                           "\"0.04821, 0.0726, 0.181\"", dir), dir), 1);
    expect_failure(run_check(edited("validation.lib", "  cell (\"nokit__aoi21\") {", "  cell (\"nokit__aoi21\") ", dir),
                             case_file("kit.lib"), dir), 1);
    expect_failure(run_check(case_file("validation.lib"),
                             edited("kit.lib", first_rows, "values (\"0, 0, 0.1486\", \\\n            \"0, 0, 0.181\"",
                                    dir), dir), 1);
    expect_failure(run_check(case_file("validation.lib"),
                             edited("kit.lib", first_rows, "values (\"0.02062, 0.04411\", \\\n            "
                                                           "\"0.04821, 0.0726, 0.181\"", dir), dir), 1);
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", "", corner, "nand2"), 1);

    // Garbled reference tables: a short row, an index that is not two numbers and a row given twice
    const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
    const std::string short_row = (dir / "short.csv").string();
    write_file_atomic(short_row, header + "nokit__aoi21,A1-Y,combinational,cell_rise,0 0,51.15787\n");
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", short_row), 1);
    const std::string bad_index = (dir / "bad_index.csv").string();
    write_file_atomic(bad_index, header + "nokit__aoi21,A1-Y,combinational,cell_rise,0 x,51.15787,45.66851158\n");
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", bad_index), 1);
    const std::string one_number = (dir / "one_number.csv").string();
    write_file_atomic(one_number, header + "nokit__aoi21,A1-Y,combinational,cell_rise,0,51.15787,45.66851158\n");
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", one_number), 1);
    const std::string twice = (dir / "twice.csv").string();
    const auto lines = split_lines(read_file(case_file("reference.csv")));
    write_file_atomic(twice, read_file(case_file("reference.csv")) + lines[1] + "\n");
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", twice), 1);

    // Usage errors
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "ten"), 2);
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "0"), 2);
    fs::remove_all(dir);
}

TEST_CASE("signoff's reference table pairs one to one and agrees within 0.05 points and 0.5% or 0.05 ps, and fails "
          "just past either", "[kit_timing_check]")
{
    std::cout << "kit timing check: signoff's reference table\n";
    const auto dir = scratch("reference");
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit.lib"));
    const double median = median_of(comparison);

    // The case's table holds one row for each of the 64 entries, each absolute error 0.0002 larger
    const auto rows = report::read_reference(read_file(case_file("reference.csv")), "reference.csv");
    const auto agreement = compare_reference(comparison, rows);
    CHECK(agreement.rows == 64);
    CHECK(agreement.entries == 64);
    CHECK(agreement.rows_without_entry.empty());
    CHECK(agreement.entries_without_row.empty());
    CHECK(agreement.other_timing_type.empty());
    CHECK(agreement.median == Approx(median + 0.0002).margin(1e-9));
    CHECK(agreement.own_beyond == 0);
    CHECK(agreement.kit_beyond == 0);
    CHECK(agreement.largest_own.ps < 1e-9);
    CHECK(agreement.largest_kit.pct < 0.03);
    const auto agrees = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", case_file("reference.csv"));
    CHECK(agrees.status == 0);
    const std::string report = read_file((dir / "kit_timing.md").string());
    CHECK_THAT(report, ContainsSubstring("| rows | 64 |"));
    CHECK_THAT(report, ContainsSubstring("| entries without row | 0 |"));

    // The medians 0.04 points apart pass, and 0.06 points either way fail
    CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                    reference_with_median(median + 0.0004, dir)).status == 0);
    const auto above = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                                 reference_with_median(median + 0.0006, dir));
    CHECK(above.status == 1);
    CHECK_THAT(above.output, ContainsSubstring("by 0.060 points"));
    CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                    reference_with_median(median - 0.0006, dir)).status == 1);

    // A row of 238 ps passes 0.4% off and fails 0.6% off, in its own value and in the kit's
    const std::string large_row = "nokit__aoi21,A1-Y,combinational,cell_rise,1 1,";
    for (const size_t field : {own_field, kit_field}) {
        const std::string which = field == own_field ? "own" : "kit";
        CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                        reference_with_row(large_row, field, 1.004, 0, dir)).status == 0);
        const auto off = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                                   reference_with_row(large_row, field, 1.006, 0, dir));
        CHECK(off.status == 1);
        CHECK_THAT(off.output, ContainsSubstring("1 " + which + " values differ from the reference table's"));
        CHECK_THAT(off.output, ContainsSubstring("largest " + which + " difference") &&
                                   ContainsSubstring("at nokit__aoi21 A1-Y cell_rise (1, 1)"));
    }

    // A row of 8.5 ps, where 0.5% is below 0.05 ps, passes 0.04 ps off and fails 0.06 ps off, in either value
    const std::string small_row = "nokit__aoi21,B1-Y@!A1&!A2,combinational,fall_transition,0 0,";
    for (const size_t field : {own_field, kit_field}) {
        CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                        reference_with_row(small_row, field, 1, 0.04, dir)).status == 0);
        CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                        reference_with_row(small_row, field, 1, 0.06, dir)).status == 1);
    }
    fs::remove_all(dir);
}

TEST_CASE("a reference row without entry, an entry without row or a count that differs fails", "[kit_timing_check]")
{
    std::cout << "kit timing check: pairing with the reference table\n";
    const auto dir = scratch("pairing");
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit.lib"));
    const auto rows = report::read_reference(read_file(case_file("reference.csv")), "reference.csv");

    // A row of an arc, index or cell that the validation library lacks leaves its entry without row as well
    for (const auto& [field, value] : std::vector<std::pair<std::string, std::string>>{
             {"arc", "B1-Y@A1&A2"}, {"index", "2 0"}, {"cell", "nokit__nand2"}}) {
        auto changed = rows;
        if (field == "arc") changed[0].arc = value;
        if (field == "index") changed[0].index = value;
        if (field == "cell") changed[0].cell = value;
        const auto agreement = compare_reference(comparison, changed);
        INFO(field);
        CHECK(agreement.rows == 64);
        REQUIRE(agreement.rows_without_entry.size() == 1);
        CHECK_THAT(agreement.rows_without_entry.front(), ContainsSubstring(field == "index" ? "(2, 0)" : value));
        REQUIRE(agreement.entries_without_row.size() == 1);
        CHECK(agreement.entries_without_row.front() == "nokit__aoi21 A1-Y cell_rise (0, 0)");
    }

    // A row of another timing type
    auto other_type = rows;
    other_type[0].timing_type = "rising_edge";
    CHECK(compare_reference(comparison, other_type).other_timing_type.size() == 1);

    // A table short of one row
    const std::string short_table = (dir / "short_table.csv").string();
    const auto lines = split_lines(read_file(case_file("reference.csv")));
    write_file_atomic(short_table, join(std::vector<std::string>(lines.begin(), lines.begin() + 64), "\n") + "\n");
    const auto missing = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", short_table);
    CHECK(missing.status == 1);
    CHECK_THAT(missing.output, ContainsSubstring("the reference table holds 63 rows and the check 64 entries"));
    CHECK_THAT(missing.output, ContainsSubstring("1 entries have no row in the reference table"));

    // A renamed row fails although the counts agree
    const std::string renamed = (dir / "renamed.csv").string();
    std::string text = read_file(case_file("reference.csv"));
    const std::string first_row = "nokit__aoi21,A1-Y,combinational,cell_rise,0 0";
    text.replace(text.find(first_row), first_row.size(), "nokit__aoi21,A2-Y,combinational,cell_rise,0 0");
    write_file_atomic(renamed, text);
    const auto unpaired = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", renamed);
    CHECK(unpaired.status == 1);
    CHECK_THAT(unpaired.output, ContainsSubstring("1 rows of the reference table have no entry, the first "
                                                  "nokit__aoi21 A2-Y cell_rise (0, 0)"));
    fs::remove_all(dir);
}

TEST_CASE("the largest difference from the reference table is picked in either order", "[kit_timing_check]")
{
    std::cout << "kit timing check: largest differences\n";
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit.lib"));
    const auto rows = report::read_reference(read_file(case_file("reference.csv")), "reference.csv");

    // A1 to Y's cell_rise at (0, 1) and (1, 1), 137 and 238 ps, 0.5 and 0.4 ps off, the larger first and then last
    for (const auto& [first, second] : std::vector<std::pair<double, double>>{{0.5, 0.4}, {0.4, 0.5}}) {
        auto changed = rows;
        changed[1].own_ps += first;
        changed[3].own_ps += second;
        changed[1].kit_ps -= first;
        changed[3].kit_ps -= second;
        const auto agreement = compare_reference(comparison, changed);
        const std::string larger = first > second ? "cell_rise (0, 1)" : "cell_rise (1, 1)";
        CHECK(agreement.largest_own.ps == Approx(0.5).margin(1e-6));
        CHECK_THAT(agreement.largest_own.at, ContainsSubstring(larger));
        CHECK(agreement.largest_kit.ps == Approx(0.5).margin(0.05));
        CHECK_THAT(agreement.largest_kit.at, ContainsSubstring(larger));
        CHECK(agreement.own_beyond == 0);
        CHECK(agreement.kit_beyond == 0);
    }

    // The first of two equal differences
    auto equal = rows;
    equal[1].own_ps += 0.5;
    equal[3].own_ps += 0.5;
    CHECK_THAT(compare_reference(comparison, equal).largest_own.at, ContainsSubstring("cell_rise (0, 1)"));
}

TEST_CASE("the committed validation library agrees with signoff's own reference table",
          "[kit_timing_check][signoff]")
{
    std::cout << "kit timing check: the committed validation library against signoff's reference table\n";
    const std::string root = OMBER_SOURCE_DIR;
    const std::string kit = pdk_root_for_tests() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" +
                            corner + ".lib";
    const std::string validation = root + "/liberty/hd/validation/omber_sky130_fd_sc_hd__" + corner + ".lib";
    const std::string reference = root + "/tests/fixtures/kit_timing/reference." + corner + ".csv";
    const auto dir = scratch("signoff");

    // Every grid point of a21oi_2's validation tables; the library leaves out B1's groups, so the kit's B1 group is
    // compared with none, and without the pending list's row that fails
    const auto pending = parse_pending(read_file(root + "/signoff/pending"), "signoff/pending");
    const auto left_out = left_out_pins(pending, corner);
    REQUIRE(left_out.count({"sky130_fd_sc_hd__a21oi_2", "B1"}) == 1);
    CHECK_THROWS_WITH(compare_kit_timing(library_of(validation), validation, library_of(kit), kit, {"a21oi_2"}, corner),
                      ContainsSubstring("B1-Y at line") && ContainsSubstring("is not the counterpart"));
    const auto comparison = compare_kit_timing(library_of(validation), validation, library_of(kit), kit,
                                               {"a21oi_2"}, corner, left_out);
    CHECK(comparison.entries.size() == 952);
    CHECK(comparison.outside.empty());
    CHECK(median_of(comparison) == Approx(0.05642220153078).epsilon(1e-10));

    // Each entry pairs with one row of signoff's table, both values agree and so do the medians
    const auto against = run_check(validation, kit, dir, "10", reference, corner, "a21oi_2", root + "/signoff/pending");
    INFO(against.output);
    CHECK(against.status == 0);
    const std::string report = read_file((dir / "kit_timing.md").string());
    CHECK_THAT(report, ContainsSubstring("| rows | 952 |"));
    CHECK_THAT(report, ContainsSubstring("| entries | 952 |"));
    CHECK_THAT(report, ContainsSubstring("| median of absolute errors | 5.642% |"));
    CHECK_THAT(report, ContainsSubstring("leaves out the timing groups of B1 of sky130_fd_sc_hd__a21oi_2"));
    CHECK_THAT(report, ContainsSubstring("| difference from this check's median | 0.000 points |"));

    // The former listed miss of this comparison must not stand in signoff/pending any more
    for (const auto& row : pending) CHECK(row.key != "own:kit_timing:hd/" + corner + "/reference_table");
    fs::remove_all(dir);
}
