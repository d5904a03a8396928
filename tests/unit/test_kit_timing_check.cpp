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
              const std::string& run_corner = corner, const std::string& cells = "aoi21")
{
    std::vector<std::string> words = {"check",  "kit-timing", "--lib",    validation, "--kit-lib", kit,
                                      "--cells", cells,       "--corner", run_corner, "--kind",    "extracted",
                                      "--bound", bound,       "--report", (dir / "kit_timing.md").string()};
    if (!reference.empty()) {
        words.push_back("--reference-csv");
        words.push_back(reference);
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

// The reference table with every kit_ps rewritten so that the absolute errors spread evenly around the median asked
std::string reference_with_median(double median, const fs::path& dir)
{
    const auto lines = split_lines(read_file(case_file("reference.csv")));
    std::vector<std::string> rows;
    for (size_t n = 1; n < lines.size(); ++n)
        if (!trim(lines[n]).empty()) rows.push_back(lines[n]);
    std::ostringstream text;
    text.precision(17);
    text << lines.front() << "\n";
    for (size_t r = 0; r < rows.size(); ++r) {
        auto fields = split(rows[r], ',');
        const double own_ps = parse_number(fields[5], "own_ps");
        const double error = (r % 2 ? -1 : 1) * median * (0.5 + static_cast<double>(r) / (rows.size() - 1));
        text << join(std::vector<std::string>(fields.begin(), fields.begin() + 6), ",") << ","
             << own_ps / (1 + error) << "\n";
    }
    const std::string path = (dir / "reference_median.csv").string();
    write_file_atomic(path, text.str());
    return path;
}

// The reference table with one row's own_ps moved by a factor and an amount in ps
std::string reference_with_own(const std::string& row_start, double factor, double add_ps, const fs::path& dir)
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
        text << join(std::vector<std::string>(fields.begin(), fields.begin() + 5), ",") << ","
             << parse_number(fields[5], "own_ps") * factor + add_ps << "," << fields[6] << "\n";
    }
    if (found != 1) throw Error("reference.csv does not hold one row starting " + row_start);
    const std::string path = (dir / "reference_own.csv").string();
    write_file_atomic(path, text.str());
    return path;
}

}  // namespace

TEST_CASE("each entry is the validation table at the kit's point, off its grid in both axes and in the last interval",
          "[kit_timing_check]")
{
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit.lib"));
    REQUIRE(comparison.entries.size() == 32);
    CHECK(comparison.ps_per_time_unit == Approx(1000));

    // The validation grid is 0.01, 0.1, 0.5 by 0.001, 0.01, 0.05, and A1 to Y's cell_rise holds
    // 0.02062 0.04411 / 0.04821 0.0726 in the first interval of both axes and 0.0726 0.181 / 0.209 0.335 in the last
    const auto& first = entry_at(comparison, "A1-Y", "cell_rise", 0, 0);
    CHECK(first.slew == Approx(0.04));
    CHECK(first.load == Approx(0.007));
    const double u = 1.0 / 3, v = 2.0 / 3;
    CHECK(first.own == Approx((1 - u) * (1 - v) * 0.02062 + u * (1 - v) * 0.04821 + (1 - u) * v * 0.04411 +
                              u * v * 0.0726).epsilon(1e-12));
    CHECK(first.kit == Approx(0.0407827));

    const auto& last = entry_at(comparison, "A1-Y", "cell_rise", 1, 1);
    CHECK(last.slew == Approx(0.3));
    CHECK(last.load == Approx(0.04));
    CHECK(last.own == Approx(0.5 * 0.25 * 0.0726 + 0.5 * 0.25 * 0.209 + 0.5 * 0.75 * 0.181 + 0.5 * 0.75 * 0.335)
                          .epsilon(1e-12));
    CHECK(last.error() == Approx((last.own - 0.226436) / 0.226436).epsilon(1e-12));

    // The errors were set to 32 chosen values, 16 of them at most 5% and the next 6%
    CHECK(median_of(comparison) == Approx(0.0550008245).epsilon(1e-8));
}

TEST_CASE("the median passes just inside the bound and fails just past it", "[kit_timing_check]")
{
    const auto dir = scratch("bound");
    const auto inside = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "5.501");
    CHECK(inside.status == 0);
    CHECK_THAT(inside.output, ContainsSubstring("32 entries of 1 cell, median 5.500% (signed +2.500%)"));
    CHECK_THAT(inside.output, ContainsSubstring("kit timing: PASS"));
    const std::string report = read_file((dir / "kit_timing.md").string());
    CHECK_THAT(report, ContainsSubstring("| tt_025C_1v80 | 32 | 5.500% | +2.500% | 5.501% | yes |"));

    const auto past = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "5.499");
    CHECK(past.status == 1);
    CHECK_THAT(past.output, ContainsSubstring("the median 5.500% exceeds the bound 5.499%"));
    CHECK_THAT(read_file((dir / "kit_timing.md").string()), ContainsSubstring("FAIL"));
    fs::remove_all(dir);
}

TEST_CASE("a pin that the validation library splits by side state is held by its slowest state, in either order",
          "[kit_timing_check]")
{
    // The side states of B1 run 0.8, 0.9 and 1.1 times one table, A1&!A2 the slowest, listed last and then first
    for (const std::string validation : {"validation.lib", "validation_slowest_first.lib"}) {
        const auto comparison = compare_files(case_file(validation), case_file("kit.lib"));
        REQUIRE(comparison.matches.size() == 2);
        CHECK(comparison.matches[0].arc == "A1-Y");
        CHECK(comparison.matches[0].rule == "neither has a when");
        CHECK(comparison.matches[1].kit_group == "B1-Y");
        CHECK(comparison.matches[1].arc == "B1-Y@A1&!A2");
        CHECK(comparison.matches[1].rule == "the slowest of 3 side states");
        CHECK(median_of(comparison) == Approx(0.0550008245).epsilon(1e-8));
    }

    // The greatest sum wins in any position, and the first of equals
    CHECK(slowest_state({3, 1, 2}) == 0);
    CHECK(slowest_state({1, 3, 2}) == 1);
    CHECK(slowest_state({1, 2, 3}) == 2);
    CHECK(slowest_state({2, 3, 3}) == 1);
}

TEST_CASE("a kit group with a when takes the validation group whose when is the same logic function",
          "[kit_timing_check]")
{
    // The kit writes !A2&A1 where the validation library writes A1&!A2, and so on
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit_whens.lib"));
    REQUIRE(comparison.matches.size() == 4);
    CHECK(comparison.matches[1].kit_group == "B1-Y@!A2&A1");
    CHECK(comparison.matches[1].arc == "B1-Y@A1&!A2");
    CHECK(comparison.matches[2].kit_group == "B1-Y@A2&!A1");
    CHECK(comparison.matches[2].arc == "B1-Y@!A1&A2");
    CHECK(comparison.matches[3].kit_group == "B1-Y@!A2&!A1");
    CHECK(comparison.matches[3].arc == "B1-Y@!A1&!A2");
    for (size_t k = 1; k < 4; ++k) CHECK(comparison.matches[k].rule == "the same when");
    CHECK(comparison.entries.size() == 64);
    CHECK(median_of(comparison) == Approx(0.0600006212).epsilon(1e-8));
}

TEST_CASE("the worst entry of each table is the largest absolute error in either order", "[kit_timing_check]")
{
    // A1 to Y's cell_rise is worst at its first entry (+12%), its cell_fall at its last (-15%)
    const auto comparison = compare_files(case_file("validation.lib"), case_file("kit.lib"));
    const auto worst = worst_of_each_table(comparison.entries);
    REQUIRE(worst.size() == 8);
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

TEST_CASE("a kit group without a counterpart fails", "[kit_timing_check]")
{
    const auto dir = scratch("counterpart");

    // A when that no validation group has, and a related pin that none has
    const auto other_when = edited("kit_whens.lib", "when : \"A2&!A1\";", "when : \"A1&A2\";", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), other_when), ContainsSubstring("no counterpart"));
    CHECK(run_check(case_file("validation.lib"), other_when, dir).status == 1);
    const auto other_pin = edited("kit.lib", "related_pin : \"A1\";", "related_pin : \"A2\";", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), other_pin), ContainsSubstring("no counterpart"));

    // A kit table that the validation group lacks
    const auto no_table = edited("validation.lib", "      timing () {\n        related_pin : \"A1\";",
                                 "      timing () {\n        related_pin : \"A1\";\n      }\n      timing () {\n"
                                 "        related_pin : \"A2\";", dir);
    CHECK_THROWS_AS(compare_files(no_table, case_file("kit.lib")), Error);
    fs::remove_all(dir);
}

TEST_CASE("a kit point outside the validation table fails and is never extrapolated", "[kit_timing_check]")
{
    const auto dir = scratch("outside");
    // The validation grid ends at a load of 0.05 and begins at a slew of 0.01
    const auto above = edited("kit.lib", "index_2 (\"0.007, 0.04\");", "index_2 (\"0.007, 0.06\");", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), above),
                      ContainsSubstring("lies outside the validation table"));
    CHECK(run_check(case_file("validation.lib"), above, dir).status == 1);
    const auto below = edited("kit.lib", "index_1 (\"0.04, 0.3\");", "index_1 (\"0.005, 0.3\");", dir);
    CHECK_THROWS_WITH(compare_files(case_file("validation.lib"), below),
                      ContainsSubstring("lies outside the validation table"));
    fs::remove_all(dir);
}

TEST_CASE("libraries of other units, slew thresholds or corners fail", "[kit_timing_check]")
{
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

    // Garbled libraries, a kit value of zero and a cell that neither library has
    expect_failure(run_check(case_file("validation.lib"),
                             edited("kit.lib", "values (\"0.0407827, 0.138491\"", "values (\"0.0407827, 0.1384x1\"", dir),
                             dir), 1);
    expect_failure(run_check(edited("validation.lib", "  cell (\"nokit__aoi21\") {", "  cell (\"nokit__aoi21\") ", dir),
                             case_file("kit.lib"), dir), 1);
    expect_failure(run_check(case_file("validation.lib"),
                             edited("kit.lib", "values (\"0.0407827, 0.138491\"", "values (\"0, 0.138491\"", dir), dir),
                   1);
    expect_failure(run_check(case_file("validation.lib"), edited("kit.lib", "\"0.0407827, 0.138491\", \\\n",
                                                                 "\"0.0407827\", \\\n", dir), dir), 1);
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", "", corner, "nand2"), 1);

    // A garbled reference table
    const std::string short_row = (dir / "short.csv").string();
    write_file_atomic(short_row, "cell,arc,timing_type,table,index,own_ps,kit_ps\nnokit__aoi21,A1-Y,combinational,"
                                 "cell_rise,0 0,20.62\n");
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", short_row), 1);

    // Usage errors
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "ten"), 2);
    expect_failure(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "0"), 2);
    fs::remove_all(dir);
}

TEST_CASE("signoff's reference table agrees within 0.05 points and 0.5% or 0.05 ps, and fails just past either",
          "[kit_timing_check]")
{
    const auto dir = scratch("reference");
    const auto validation = library_of(case_file("validation.lib"));
    const double median = median_of(compare_files(case_file("validation.lib"), case_file("kit.lib")));

    // The case's table holds 144 rows, one at each point of the four validation groups, 0.02 points above
    const auto rows = report::read_reference(read_file(case_file("reference.csv")), "reference.csv");
    const auto agreement = compare_reference(validation, "validation.lib", rows, {"aoi21"});
    CHECK(agreement.count == 144);
    CHECK(agreement.median == Approx(median + 0.0002).margin(1e-5));
    CHECK(agreement.beyond == 0);
    CHECK(agreement.largest_ps < 1e-9);
    const auto agrees = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10", case_file("reference.csv"));
    CHECK(agrees.status == 0);
    CHECK_THAT(read_file((dir / "kit_timing.md").string()), ContainsSubstring("| entries | 144 |"));

    // The medians 0.04 points apart pass, and 0.06 points either way fail
    CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                    reference_with_median(median + 0.0004, dir)).status == 0);
    const auto above = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                                 reference_with_median(median + 0.0006, dir));
    CHECK(above.status == 1);
    CHECK_THAT(above.output, ContainsSubstring("by 0.060 points"));
    CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                    reference_with_median(median - 0.0006, dir)).status == 1);

    // A row of 335 ps passes 0.4% off and fails 0.6% off
    const std::string large_row = "nokit__aoi21,A1-Y,combinational,cell_rise,2 2,";
    CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                    reference_with_own(large_row, 1.004, 0, dir)).status == 0);
    const auto off = run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                               reference_with_own(large_row, 1.006, 0, dir));
    CHECK(off.status == 1);
    CHECK_THAT(off.output, ContainsSubstring("largest own_ps difference 2.01 ps (0.596%)"));
    CHECK_THAT(off.output, ContainsSubstring("1 rows of the reference table differ"));

    // A row of 6.164 ps, where 0.5% is below 0.05 ps, passes 0.04 ps off and fails 0.06 ps off
    const std::string small_row = "nokit__aoi21,B1-Y@!A1&!A2,combinational,fall_transition,0 0,";
    CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                    reference_with_own(small_row, 1, 0.04, dir)).status == 0);
    CHECK(run_check(case_file("validation.lib"), case_file("kit.lib"), dir, "10",
                    reference_with_own(small_row, 1, 0.06, dir)).status == 1);

    // A row of an arc, index or cell that the validation library lacks
    auto other_arc = rows;
    other_arc[0].arc = "B1-Y@A1&A2";
    CHECK_THROWS_WITH(compare_reference(validation, "validation.lib", other_arc, {"aoi21"}),
                      ContainsSubstring("no group of this arc"));
    auto other_index = rows;
    other_index[0].index = "3 0";
    CHECK_THROWS_WITH(compare_reference(validation, "validation.lib", other_index, {"aoi21"}),
                      ContainsSubstring("outside the validation table"));
    auto other_cell = rows;
    other_cell[0].cell = "nokit__nand2";
    CHECK_THROWS_WITH(compare_reference(validation, "validation.lib", other_cell, {"aoi21"}),
                      ContainsSubstring("not one of --cells"));
    fs::remove_all(dir);
}

// Listed miss: signoff's reference check takes the validation library's own grid points and interpolates the kit's
// tables there, each side state of B1 on its own, so its median is taken over other entries than this check's
TEST_CASE("the committed validation library against signoff's own reference table, a listed miss",
          "[kit_timing_check][signoff]")
{
    const std::string root = OMBER_SOURCE_DIR;
    const std::string kit = pdk_root_for_tests() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" +
                            corner + ".lib";
    const std::string validation = root + "/liberty/hd/validation/omber_sky130_fd_sc_hd__" + corner + ".lib";
    const std::string reference = root + "/tests/fixtures/kit_timing/reference." + corner + ".csv";
    const auto dir = scratch("signoff");

    // The median without the reference table, within the extracted bound
    const auto alone = run_check(validation, kit, dir, "10", "", corner, "a21oi_2");
    CHECK(alone.status == 0);

    // Every own_ps of signoff's table is the validation library's, but the medians lie apart
    const auto against = run_check(validation, kit, dir, "10", reference, corner, "a21oi_2");
    const std::string report = read_file((dir / "kit_timing.md").string());
    CHECK_THAT(report, ContainsSubstring("| rows whose own_ps misses | 0 |"));
    INFO(against.output);
    CHECK(against.status == 1);
    if (against.status == 0) FAIL("the listed miss passes now; remove own:kit_timing:hd/" + corner + "/reference_table "
                                  "from signoff/pending");

    // The pending row holds both medians as the check measured them
    const auto pending = parse_pending(read_file(root + "/signoff/pending"), "signoff/pending");
    const auto row = std::find_if(pending.begin(), pending.end(), [](const PendingRow& r) {
        return r.key == "own:kit_timing:hd/" + corner + "/reference_table";
    });
    REQUIRE(row != pending.end());
    const size_t at = against.output.find(" entries of 1 cell, median ");
    REQUIRE(at != std::string::npos);
    const std::string own_median = against.output.substr(at + 27, against.output.find('%', at) - at - 26);
    const size_t table_at = against.output.find("entries, median ");
    REQUIRE(table_at != std::string::npos);
    const std::string table_median =
        against.output.substr(table_at + 16, against.output.find('%', table_at) - table_at - 15);
    CHECK_THAT(row->reason, ContainsSubstring("median " + own_median));
    CHECK_THAT(row->reason, ContainsSubstring(table_median));
    fs::remove_all(dir);
}
