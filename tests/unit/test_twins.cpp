// Twin ratios, the kit errors file, the twin report and its hand calculation
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <limits>
#include <sstream>

#include "check/kit_errors.hpp"
#include "check/twin_check.hpp"
#include "cli/cli.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "helpers.hpp"
#include "report/twins.hpp"
#include "report/twins_report.hpp"

using namespace omber;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> pins = {"A", "B"};

std::vector<kit::OurState> hd_states()
{
    return {{"A&B", 4e-9}, {"!A&B", 1e-9}, {"A&!B", 2e-9}, {"!A&!B", 1e-10}};
}

// The same vectors, literals and rows in another order
std::vector<kit::OurState> hdll_states()
{
    return {{"!B&!A", 2e-10}, {"B&A", 2e-9}, {"B&!A", 1e-9}, {"!B&A", 4e-9}};
}

int run_omber(const std::vector<std::string>& words, std::string& err)
{
    std::ostringstream out, errors;
    const int status = cli::run(words, out, errors);
    err = errors.str();
    return status;
}

fs::path scratch(const std::string& name)
{
    const auto path = scratch_path("omber_test_twins_" + name);
    fs::remove_all(path);
    fs::create_directories(path);
    return path;
}

// A copy of the fixture runs and errors that a test may change
fs::path fixture_copy(const std::string& name)
{
    const auto path = scratch(name);
    fs::copy(case_path("twins"), path, fs::copy_options::recursive);
    return path;
}

std::vector<std::string> report_words(const fs::path& root, const fs::path& out)
{
    return {"report",      "twins",
            "--hd-runs",   (root / "runs/hd/extracted").string(),
            "--hdll-runs", (root / "runs/hdll/plain").string(),
            "--cells",     "a21oi_2,xnor2_1",
            "--conditions", "tt_1v80,ss_1v44",
            "--hd-errors", (root / "errors/hd_extracted.tsv").string(),
            "--hdll-errors", (root / "errors/hdll_plain.tsv").string(),
            "--plots",     (out / "plots").string(),
            "--report",    (out / "twins_leakage.md").string(),
            "--kit-sections", "tt,ss",
            "--kit-elsewhere", "make full compares them"};
}

void replace_in_file(const fs::path& path, const std::string& from, const std::string& to)
{
    const std::string text = read_file(path.string());
    REQUIRE(text.find(from) != std::string::npos);
    write_file_atomic(path.string(), replace_all(text, from, to));
}

const std::string hdll_a21oi_tt = "runs/hdll/plain/sky130_fd_sc_hdll__a21oi_2/tt_1v80/leakage_corner";

}  // namespace

TEST_CASE("the twin ratio is hd over hdll, and swapping the values gives the reciprocal", "[twins]")
{
    CHECK(report::twin_ratio(3e-9, 2e-9, "a21oi_2", "A1&A2&!B1", "tt_150C_1v80") == Approx(1.5));
    CHECK(report::twin_ratio(2e-9, 3e-9, "a21oi_2", "A1&A2&!B1", "tt_150C_1v80") == Approx(1 / 1.5));
}

TEST_CASE("a zero, negative or non-finite twin value fails, naming the cell, state and corner", "[twins]")
{
    const double infinity = std::numeric_limits<double>::infinity();
    for (double hdll : {0.0, -1e-9, std::nan(""), infinity}) {
        INFO(hdll);
        CHECK_THROWS_WITH(report::twin_ratio(1e-9, hdll, "a21oi_2", "!A1&!A2&B1", "ss_125C_1v44"),
                          ContainsSubstring("a21oi_2 !A1&!A2&B1 at ss_125C_1v44: the hdll value"));
    }
    for (double hd : {0.0, -1e-9, std::nan("")})
        CHECK_THROWS_WITH(report::twin_ratio(hd, 1e-9, "a21oi_2", "!A1&!A2&B1", "ss_125C_1v44"),
                          ContainsSubstring("the hd value"));
}

TEST_CASE("twin states pair as input vectors in the hd order", "[twins]")
{
    const auto ratios = report::pair_twins(hd_states(), hdll_states(), pins, "xnor2_1", "tt_125C_1v80");
    REQUIRE(ratios.size() == 4);
    CHECK(ratios[0].when == "A&B");
    CHECK(ratios[0].hdll == Approx(2e-9));
    CHECK(ratios[0].ratio == Approx(2.0));
    CHECK(ratios[2].when == "A&!B");
    CHECK(ratios[2].ratio == Approx(0.5));
    CHECK(ratios[3].ratio == Approx(0.5));
}

TEST_CASE("a state missing from either library, or listed twice, fails", "[twins]")
{
    auto hdll = hdll_states();
    hdll.erase(hdll.begin() + 1);
    CHECK_THROWS_WITH(report::pair_twins(hd_states(), hdll, pins, "xnor2_1", "tt_125C_1v80"),
                      "xnor2_1 A&B at tt_125C_1v80: the hdll run has no value");

    auto hd = hd_states();
    hd.pop_back();
    CHECK_THROWS_WITH(report::pair_twins(hd, hdll_states(), pins, "xnor2_1", "tt_125C_1v80"),
                      "xnor2_1 !B&!A at tt_125C_1v80: the hd run has no value");

    CHECK_THROWS_WITH(report::pair_twins({}, hdll_states(), pins, "xnor2_1", "tt_125C_1v80"),
                      ContainsSubstring("the hd run has no value"));

    auto twice = hdll_states();
    twice[0].when = "A&B";
    CHECK_THROWS_WITH(report::pair_twins(hd_states(), twice, pins, "xnor2_1", "tt_125C_1v80"),
                      ContainsSubstring("lists B&A twice"));

    auto zero = hdll_states();
    zero[3].watts = 0;
    CHECK_THROWS_WITH(report::pair_twins(hd_states(), zero, pins, "xnor2_1", "tt_125C_1v80"),
                      "xnor2_1 A&!B at tt_125C_1v80: the hdll value 0 W is not a positive number");
}

TEST_CASE("the ratio summary finds the least and greatest whichever comes first", "[twins]")
{
    const report::TwinRatio low{"A&B", 1, 2, 0.5};
    const report::TwinRatio high{"!A&B", 3, 2, 1.5};
    const report::TwinRatio middle{"A&!B", 1, 1, 1.0};
    for (const auto& ratios : {std::vector<report::TwinRatio>{low, middle, high},
                               std::vector<report::TwinRatio>{high, middle, low}}) {
        const auto summary = report::summarise_ratios(ratios, "case");
        CHECK(summary.least.when == "A&B");
        CHECK(summary.greatest.when == "!A&B");
        CHECK(summary.median == Approx(1.0));
    }
    CHECK_THROWS_AS(report::summarise_ratios({}, "case"), Error);
}

TEST_CASE("kit errors are written one row per compared state and read back", "[twins][kit]")
{
    check::KitResult compared;
    compared.cell = "sky130_fd_sc_hd__xnor2_1";
    compared.corner = "tt_025C_1v80";
    compared.family = "leakage_corner";
    compared.compared = true;
    compared.errors = {{"A&B", 1.2e-11, 1e-11, 0.2}, {"!A&!B", 0.5e-11, 1e-11, -0.5}};
    check::KitResult nothing = compared;
    nothing.corner = "ss_n40C_1v44";
    nothing.compared = false;
    nothing.errors.clear();

    const auto rows = check::kit_error_rows("hd", "plain", {compared, nothing});
    REQUIRE(rows.size() == 2);
    const std::string text = check::kit_errors_tsv(rows);
    CHECK(starts_with(text, "# "));
    CHECK(text.find("library\tkind\tcorner\tfamily\tcell\tstate\tours_watts\tkit_watts\terror\n") != std::string::npos);
    const auto back = check::parse_kit_errors(text, "case");
    REQUIRE(back.size() == 2);
    CHECK(back[1].state == "!A&!B");
    CHECK(back[1].ours == 0.5e-11);
    CHECK(back[1].error == -0.5);
    CHECK(check::kit_errors_tsv(check::kit_error_rows("hd", "plain", {nothing})).find("tt_025C") == std::string::npos);
}

TEST_CASE("a garbled or missing kit errors file fails", "[twins][kit]")
{
    const std::string header = "library\tkind\tcorner\tfamily\tcell\tstate\tours_watts\tkit_watts\terror\n";
    const std::string good =
        "hd\tplain\ttt_025C_1v80\tleakage_corner\tsky130_fd_sc_hd__xnor2_1\tA&B\t1.2e-11\t1e-11\t0.2\n";
    CHECK(check::parse_kit_errors(header + good, "case").size() == 1);
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {"1.2e-11", "1.2e-1x"}, {"\t0.2\n", "\t0.3\n"}, {"\t1e-11\t", "\t0\t"}, {"leakage_corner", "nokit"},
             {"\tA&B\t", "\t\t"}, {"\t0.2\n", "\n"}}) {
        INFO(to);
        CHECK_THROWS_AS(check::parse_kit_errors(header + replace_all(good, from, to), "case"), Error);
    }
    CHECK_THROWS_AS(check::parse_kit_errors(replace_all(header, "kit_watts", "kit") + good, "case"), Error);
    CHECK_THROWS_AS(check::parse_kit_errors("", "case"), Error);
    CHECK_THROWS_WITH(check::read_kit_errors(case_path("twins/errors/nokit.tsv")), ContainsSubstring("missing"));
}

TEST_CASE("a run folder names its library and netlist kind", "[twins][kit]")
{
    pdk_root_for_tests();
    const auto runs = report::twin_runs("hd", case_path("twins/runs/hd/extracted"));
    CHECK(runs.kind == "extracted");
    CHECK(report::twin_runs("hdll", case_path("twins/runs/hdll/plain/")).kind == "plain");
    CHECK_THROWS_WITH(report::twin_runs("hdll", case_path("twins/runs/hd/extracted")),
                      ContainsSubstring("not a folder of hdll runs"));
    CHECK_THROWS_WITH(report::twin_runs("hd", case_path("twins/runs/hd")), ContainsSubstring("not a folder of hd"));
    CHECK_THROWS_WITH(report::twin_runs("hd", case_path("twins/runs/hd/nokit")),
                      ContainsSubstring("unknown netlist kind"));
    CHECK_THROWS_WITH(report::twin_runs("hdll", case_path("twins/runs/hdll/extracted")),
                      ContainsSubstring("no hdll layouts"));
    CHECK_THROWS_WITH(report::twin_runs("hd", case_path("twins/runs/hd/plain")), ContainsSubstring("missing"));
}

TEST_CASE("a condition gives the target corners that hd and hdll share", "[twins][kit]")
{
    pdk_root_for_tests();
    const auto shared = report::shared_targets();
    CHECK(shared == std::vector<std::string>{"tt_125C_1v80", "tt_150C_1v80", "ss_125C_1v44", "ss_150C_1v44"});
    CHECK(report::condition_corners("ss_1v44", shared) == std::vector<std::string>{"ss_125C_1v44", "ss_150C_1v44"});
    CHECK_THROWS_WITH(report::condition_corners("ss_1v28", shared), ContainsSubstring("no target corner"));
    CHECK_THROWS_WITH(report::condition_corners("tt1v80", shared), ContainsSubstring("not SECTION_SUPPLY"));
}

TEST_CASE("the twin report pairs every fixture state and its hand calculation passes", "[twins][kit]")
{
    pdk_root_for_tests();
    const auto out = scratch("report");
    std::string err;
    REQUIRE(run_omber(report_words(fs::path(case_path("twins")), out), err) == cli::exit_done);
    const std::string report = read_file((out / "twins_leakage.md").string());

    // Made-up figures: 2.1 nW and 1.4 nW at 125 C, scaled by 3.5 and 3.2 at 150 C
    CHECK(report.find("| !A1&!A2&B1 | tt_150C_1v80 | 7.35 | 4.48 | 1.641 | - |") != std::string::npos);
    CHECK(report.find("| !A1&!A2&!B1 | tt_150C_1v80 | 0.35 | 0.384 | 0.9115 | hd +3.0% |") != std::string::npos);
    CHECK(report.find("| a21oi_2 | tt_125C_1v80 | 8 | 1.21 | 0.8 (A1&!A2&!B1) | 1.5 (!A1&!A2&B1) |") !=
          std::string::npos);
    CHECK(report.find("| hd | extracted | ") != std::string::npos);
    CHECK(report.find("sky130A/libs.tech/ngspice/corners/leak.spice (leak)") != std::string::npos);
    CHECK(report.find("L = 0.18 um in hdll") != std::string::npos);
    CHECK(report.find("150 C extrapolates the device models") != std::string::npos);
    CHECK(report.find("| tt_025C_1v80 | 3 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 |") != std::string::npos);
    CHECK(report.find("| ss_n40C_1v44 | 0 |") != std::string::npos);
    CHECK(file_exists((out / "plots/tt_025C_1v80.png").string()));
    CHECK(file_exists((out / "plots/tt_100C_1v80.png").string()));
    CHECK(report.find("| ss_100C_1v60 |") != std::string::npos);
    CHECK(report.find("| ff_100C_1v95 |") == std::string::npos);
    CHECK_THAT(report, ContainsSubstring("other shipped corners (hd ff_100C_1v65"));
    CHECK_THAT(report, ContainsSubstring("hdll ff_100C_1v95) is not part of this report's runs; make full compares them."));

    const std::string path = (out / "twins_leakage.md").string();
    CHECK(run_omber({"check", "twins", "--report", path, "--cell", "a21oi_2", "--state", "B1&!A2&!A1", "--corner",
                     "tt_150C_1v80"},
                    err) == cli::exit_done);
    CHECK(run_omber({"check", "twins", "--report", path, "--cell", "xnor2_1", "--state", "A&!B", "--corner",
                     "ss_150C_1v44"},
                    err) == cli::exit_done);
}

TEST_CASE("the twin report counts kit errors at the compared sections only", "[twins][kit]")
{
    pdk_root_for_tests();
    const auto out = scratch("sections");
    std::string err;

    // The tt corners alone, though the file holds an ss row
    auto words = report_words(fs::path(case_path("twins")), out);
    words[words.size() - 3] = "tt";
    REQUIRE(run_omber(words, err) == cli::exit_done);
    const std::string report = read_file((out / "twins_leakage.md").string());
    CHECK(report.find("| tt_025C_1v80 | 3 |") != std::string::npos);
    CHECK(report.find("| ss_100C_1v60 |") == std::string::npos);
    CHECK(report.find("| ss_n40C_1v44 |") == std::string::npos);
    CHECK_THAT(report, ContainsSubstring("at each shipped corner of section tt of the library"));

    // A section that neither library ships
    words[words.size() - 3] = "nokit";
    CHECK(run_omber(words, err) == cli::exit_failed);
    CHECK_THAT(err, ContainsSubstring("holds no shipped hd corner"));
}

TEST_CASE("the twin report fails on a missing, zero or one-sided state, and on mismatched kit errors", "[twins][kit]")
{
    pdk_root_for_tests();
    const auto out = scratch("report_fails");
    std::string err;

    SECTION("a state that only hd has")
    {
        const auto root = fixture_copy("hd_only");
        for (const char* table : {"OMBER_LEAK.tsv", "OMBER_GMIN.tsv"}) {
            const auto path = root / hdll_a21oi_tt / table;
            std::string text;
            for (const auto& line : split_lines(read_file(path.string())))
                if (line.find("\t125\tB1&A1&!A2\t") == std::string::npos) text += line + "\n";
            write_file_atomic(path.string(), text);
        }
        CHECK(run_omber(report_words(root, out), err) == cli::exit_failed);
        CHECK_THAT(err, ContainsSubstring("a21oi_2 A1&!A2&B1 at tt_125C_1v80: the hdll run has no value"));
    }
    SECTION("a zero hdll value")
    {
        const auto root = fixture_copy("zero");
        replace_in_file(root / hdll_a21oi_tt / "OMBER_LEAK.tsv",
                        "-7.777678E-10\t-1.000000E-14\t7.777778E-10", "0\t0\t0");
        CHECK(run_omber(report_words(root, out), err) == cli::exit_failed);
        CHECK_THAT(err, ContainsSubstring("a21oi_2 !A1&!A2&B1 at tt_125C_1v80: the hdll value 0 W"));
    }
    SECTION("a run at a temperature that no shared target has")
    {
        const auto root = fixture_copy("temperature");
        replace_in_file(root / hdll_a21oi_tt / "OMBER_LEAK.tsv", "\t150\tB1&A1&!A2\t", "\t100\tB1&A1&!A2\t");
        replace_in_file(root / hdll_a21oi_tt / "OMBER_GMIN.tsv", "\t150\tB1&A1&!A2\t", "\t100\tB1&A1&!A2\t");
        CHECK(run_omber(report_words(root, out), err) == cli::exit_failed);
        CHECK_THAT(err, ContainsSubstring("not a target corner that hd and hdll share"));
    }
    SECTION("a missing run folder")
    {
        const auto root = fixture_copy("no_run");
        fs::remove_all(root / "runs/hdll/plain/sky130_fd_sc_hdll__xnor2_1/ss_1v44");
        CHECK(run_omber(report_words(root, out), err) == cli::exit_failed);
        CHECK_THAT(err, ContainsSubstring("are missing"));
    }
    SECTION("kit errors of another netlist kind")
    {
        const auto root = fixture_copy("kind");
        replace_in_file(root / "errors/hd_extracted.tsv", "hd\textracted\ttt_100C", "hd\tplain\ttt_100C");
        CHECK(run_omber(report_words(root, out), err) == cli::exit_failed);
        CHECK_THAT(err, ContainsSubstring("holds errors of plain netlists"));
    }
    SECTION("kit errors without a cell of the report")
    {
        const auto root = fixture_copy("no_cell");
        std::string text;
        for (const auto& line : split_lines(read_file((root / "errors/hdll_plain.tsv").string())))
            if (line.find("xnor2_1") == std::string::npos) text += line + "\n";
        write_file_atomic((root / "errors/hdll_plain.tsv").string(), text);
        CHECK(run_omber(report_words(root, out), err) == cli::exit_failed);
        CHECK_THAT(err, ContainsSubstring("has no row of sky130_fd_sc_hdll__xnor2_1"));
    }
    SECTION("a cell that is not a twin")
    {
        auto words = report_words(fs::path(case_path("twins")), out);
        words[7] = "a21oi_2,nokit_1";
        CHECK(run_omber(words, err) == cli::exit_failed);
        CHECK_THAT(err, ContainsSubstring("'nokit_1' is not one of the twins"));
    }
    CHECK_FALSE(file_exists((out / "twins_leakage.md").string()));
}

namespace {

std::string check_report(const std::string& rows)
{
    return "# Leakage of the hd and hdll twins\n\n## a21oi_2\n\n"
           "| state | corner | hd (nW) | hdll (nW) | hd/hdll | gmin moves over 1.0% |\n"
           "|---|---|---|---|---|---|\n"
           "| A1&A2&!B1 | tt_150C_1v80 | 10.5 | 8 | 1.313 | - |\n" +
           rows + "\n## xnor2_1\n\n| state | corner | hd (nW) | hdll (nW) | hd/hdll | gmin moves over 1.0% |\n"
                  "|---|---|---|---|---|---|\n| A&B | tt_150C_1v80 | 2 | 1 | 2 | - |\n";
}

check::TwinRow hand_row(const std::string& rows)
{
    return check::find_twin_row(check_report(rows), "case", "a21oi_2", "!A1&!A2&B1", "tt_150C_1v80");
}

}  // namespace

TEST_CASE("the hand calculation passes within 0.5% and fails just past it on either side", "[twins]")
{
    const auto row = hand_row("| B1&!A1&!A2 | tt_150C_1v80 | 4 | 2.5 | 1.6 | - |\n");
    CHECK(row.hd == 4);
    CHECK(row.hdll == 2.5);
    CHECK(check::ratio_within(check::ratio_deviation(row)));

    for (const auto& [printed, passes] : std::vector<std::pair<std::string, bool>>{
             {"1.004", true}, {"0.996", true}, {"1.006", false}, {"0.994", false}}) {
        INFO(printed);
        const auto near = hand_row("| !A1&!A2&B1 | tt_150C_1v80 | 2 | 2 | " + printed + " | - |\n");
        CHECK(check::ratio_within(check::ratio_deviation(near)) == passes);
    }
}

TEST_CASE("a missing, repeated or garbled row of the hand calculation fails", "[twins]")
{
    const std::string good = "| !A1&!A2&B1 | tt_150C_1v80 | 2 | 2 | 1 | - |\n";
    CHECK_NOTHROW(hand_row(good));
    CHECK_THROWS_WITH(hand_row(""), "case, a21oi_2: no row of state !A1&!A2&B1 at tt_150C_1v80");
    CHECK_THROWS_WITH(hand_row(replace_all(good, "tt_150C", "tt_125C")), ContainsSubstring("no row of state"));
    CHECK_THROWS_WITH(hand_row(good + good), ContainsSubstring("printed twice"));
    CHECK_THROWS_WITH(hand_row(replace_all(good, "| 2 | 1 |", "| 2x | 1 |")), ContainsSubstring("hdll value"));
    CHECK_THROWS_WITH(hand_row(replace_all(good, "| 1 | - |", "| - |")),
                      ContainsSubstring("5 cells, the header has 6"));
    CHECK_THROWS_WITH(hand_row(replace_all(good, "| 2 | 2 |", "| 2 | 0 |")), ContainsSubstring("not positive"));
    CHECK_THROWS_WITH(hand_row(replace_all(good, "!A1&!A2&B1", "!A1&!A2&B1&C")), ContainsSubstring("not an input"));
    CHECK_THROWS_WITH(check::find_twin_row(check_report(good), "case", "mux2i_1", "!A0&!A1&S", "tt_150C_1v80"),
                      "case has no section '## mux2i_1'");
    const std::string no_rule = replace_all(check_report(good), "|---|---|---|---|---|---|\n| A1&A2", "| A1&A2");
    CHECK_THROWS_WITH(check::find_twin_row(no_rule, "case", "a21oi_2", "!A1&!A2&B1", "tt_150C_1v80"),
                      ContainsSubstring("no rule line"));
}

TEST_CASE("omber check twins exits 1 past the limit and on a missing report", "[twins]")
{
    const auto out = scratch("check");
    const std::string path = (out / "twins_leakage.md").string();
    const std::vector<std::string> words = {"check", "twins", "--report", path, "--cell", "a21oi_2", "--state",
                                            "!A1&!A2&B1", "--corner", "tt_150C_1v80"};
    std::string err;
    CHECK(run_omber(words, err) == cli::exit_failed);
    CHECK_THAT(err, ContainsSubstring("is missing"));

    write_file_atomic(path, check_report("| !A1&!A2&B1 | tt_150C_1v80 | 2 | 2 | 1.006 | - |\n"));
    CHECK(run_omber(words, err) == cli::exit_failed);
    write_file_atomic(path, check_report("| !A1&!A2&B1 | tt_150C_1v80 | 2 | 2 | 1.004 | - |\n"));
    CHECK(run_omber(words, err) == cli::exit_done);
}

namespace {

// A device run folder holding one OMBER_DEVICE row whose off pfet draws the given current from its supply side
std::string device_run(const std::filesystem::path& dir, const std::string& name, const std::string& source_current)
{
    const auto run = dir / name;
    write_file_atomic((run / "OMBER_DEVICE.tsv").string(),
                      "name\ti_drain\ti_source\ti_bulk\noff\t1e-09\t" + source_current + "\t0\n");
    return run.string();
}

}  // namespace

TEST_CASE("omber check twins sets the printed ratio against single devices, in both orders", "[twins]")
{
    const auto out = scratch("device");
    const std::string path = (out / "twins_leakage.md").string();
    auto words = [&](const std::string& hd, const std::string& hdll) {
        return std::vector<std::string>{"check", "twins", "--report", path, "--cell", "a21oi_2", "--state",
                                        "!A1&!A2&B1", "--corner", "tt_150C_1v80", "--device-hd", hd,
                                        "--device-hdll", hdll, "--count-hd", "2", "--count-hdll", "2"};
    };
    std::string err;

    // Printed ratio 2.5: devices at 2.0 (ratio 1.25) pass, 1.99 (just past) fails
    write_file_atomic(path, check_report("| !A1&!A2&B1 | tt_150C_1v80 | 5 | 2 | 2.5 | - |\n"));
    const auto four = device_run(out, "four", "-4e-09");
    CHECK(run_omber(words(four, device_run(out, "two", "-2e-09")), err) == cli::exit_done);
    CHECK(run_omber(words(four, device_run(out, "two_past", "-2.01e-09")), err) == cli::exit_failed);
    CHECK(run_omber(words(device_run(out, "ten", "-1e-08"), device_run(out, "four_b", "-4e-09")), err) == cli::exit_done);

    // The devices the other way round give the reciprocal, which a printed 2.5 cannot match
    CHECK(run_omber(words(device_run(out, "two_c", "-2e-09"), four), err) == cli::exit_failed);

    // A missing run, a garbled row and a device that draws nothing fail
    CHECK(run_omber(words((out / "none").string(), four), err) == cli::exit_failed);
    const auto garbled = out / "garbled";
    write_file_atomic((garbled / "OMBER_DEVICE.tsv").string(), "name\ti_drain\ti_source\ti_bulk\noff\t1e-09\tx\t0\n");
    CHECK(run_omber(words(garbled.string(), four), err) == cli::exit_failed);
    CHECK(run_omber(words(device_run(out, "zero", "0"), four), err) == cli::exit_failed);
}

TEST_CASE("the target report prints the families run, at the conditions asked, as a report or a section",
          "[twins][kit]")
{
    pdk_root_for_tests();
    const auto out = scratch("targets");
    const std::string report = (out / "leakage.md").string();

    // Import the two netlists into the scratch folder, where the report reads them
    struct Back {
        fs::path from = fs::current_path();
        ~Back() { fs::current_path(from); }
    } back;
    fs::current_path(out);
    std::string err;
    REQUIRE(run_omber({"netlist", "--library", "hdll", "--kind", "plain", "--cells", "a21oi_2,xnor2_1", "--out-dir",
                       "build/netlist/hdll/plain"},
                      err) == cli::exit_done);
    const std::vector<std::string> base = {"report", "targets", "--library", "hdll", "--kind", "plain", "--cells",
                                           "a21oi_2,xnor2_1", "--runs", case_path("twins/runs/hdll/plain"),
                                           "--report", report};
    const auto with = [&](const std::vector<std::string>& extra) {
        auto words = base;
        words.insert(words.end(), extra.begin(), extra.end());
        return words;
    };

    // The leakage corner alone, at all four hdll targets
    REQUIRE(run_omber(with({"--elsewhere", "the study prints them"}), err) == cli::exit_done);
    std::string text = read_file(report);
    CHECK(starts_with(text, "# Leakage of the hdll twins at the target corners\n"));
    CHECK_THAT(text, ContainsSubstring("The combined library is not run here; the study prints them."));
    CHECK_THAT(text, ContainsSubstring("\n## sky130_fd_sc_hdll__a21oi_2\n"));
    CHECK_THAT(text, ContainsSubstring("| tt_125C_1v80 leakage corner | tt_150C_1v80 leakage corner | ss_125C_1v44 "
                                       "leakage corner | ss_150C_1v44 leakage corner |"));
    CHECK(text.find("combined |") == std::string::npos);

    // One condition as a section of another report
    REQUIRE(run_omber(with({"--elsewhere", "elsewhere", "--conditions", "ss_1v44", "--as-section"}), err) ==
            cli::exit_done);
    text = read_file(report);
    CHECK(starts_with(text, "## Leakage of the hdll twins at the target corners\n"));
    CHECK_THAT(text, ContainsSubstring("\n### sky130_fd_sc_hdll__xnor2_1\n"));
    CHECK(text.find("tt_125C_1v80") == std::string::npos);

    // The combined library asked for but not run, families out of order, no word on where the combined figures are,
    // and a condition with no target
    CHECK(run_omber(with({"--families", "leakage_corner,combined"}), err) == cli::exit_failed);
    CHECK(run_omber(with({"--families", "combined,leakage_corner"}), err) == cli::exit_failed);
    CHECK(run_omber(base, err) == cli::exit_usage);
    CHECK(run_omber(with({"--elsewhere", "x", "--conditions", "tt_1v28"}), err) == cli::exit_failed);
    CHECK_THAT(err, ContainsSubstring("tt_1v28 gives no target corner of hdll"));
}
