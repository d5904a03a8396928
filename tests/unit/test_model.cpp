// Variability statistics, interpolation, picks and the model commands
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>

#include "cli/cli.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "helpers.hpp"
#include "model/commands.hpp"
#include "model/interpolate.hpp"
#include "model/table.hpp"
#include "model/variability.hpp"

using namespace omber;
using namespace omber::model;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// Three samples at one grid point and temperature, with the nominal as sample 0
std::vector<ResultRow> three_samples()
{
    std::vector<ResultRow> rows;
    const double watts[] = {2e-9, 1e-9, 3e-9, 5e-9};
    for (long sample = 0; sample < 4; ++sample) {
        ResultRow row;
        row.dpoly_nm = -5.5;
        row.dactive_nm = 22.5;
        row.sample = sample;
        row.supply = 1.8;
        row.temp = 137.5;
        row.state = "A1&!A2&B1";
        row.watts = watts[sample];
        rows.push_back(row);
    }
    return rows;
}

std::string failure(const std::vector<ResultRow>& rows, double supply = 1.8)
{
    try {
        summarise(rows, supply, "case");
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// A 4 by 3 surface on a non-uniform dL axis whose last cell's corners are 1, 2, 4 and 8
Surface uneven_surface()
{
    Surface surface;
    surface.xs = {-11, -8.25, 0, 11};
    surface.ys = {-45, 0, 45};
    surface.values = {{-3, -2, -1}, {0, 0.5, 0.75}, {7, 1, 4}, {5, 2, 8}};
    return surface;
}

ModelRow model_row(const std::string& state, double temp, double dpoly, double dactive, double mean_watts)
{
    ModelRow row;
    row.identity = {"hd", "extracted", "sky130_fd_sc_hd__a21oi_2", "tt", 1.8};
    row.state = state;
    row.temp = temp;
    row.dpoly_nm = dpoly;
    row.dactive_nm = dactive;
    row.nominal_watts = mean_watts * 0.9;
    row.mean_watts = mean_watts;
    row.mean_log10 = std::log10(mean_watts) - 0.01;
    row.sigma_log10 = 0.1;
    row.skewness_log10 = 0.2;
    row.samples = 5;
    return row;
}

// A 2 by 2 grid at 125 and 150 C; corners differ in every figure, and 150 C is a decade above 125 C
std::vector<ModelRow> two_temperatures()
{
    std::vector<ModelRow> rows;
    const double dpoly[] = {-5.5, 5.5}, dactive[] = {-22.5, 22.5};
    const double corner[2][2] = {{1e-9, 2e-9}, {4e-9, 8e-9}};
    for (double temp : {125.0, 150.0})
        for (size_t i = 0; i < 2; ++i)
            for (size_t j = 0; j < 2; ++j) {
                const double scale = temp == 150.0 ? 10.0 : 1.0;
                ModelRow row = model_row("A1&!A2&B1", temp, dpoly[i], dactive[j], corner[i][j] * scale);
                row.mean_log10 = std::log10(corner[i][j] * scale);
                row.sigma_log10 = 0.1 + 0.01 * static_cast<double>(2 * i + j) + (temp == 150.0 ? 0.04 : 0.0);
                row.skewness_log10 = -0.2 + 0.1 * static_cast<double>(2 * i + j);
                rows.push_back(row);
            }
    return rows;
}

Query query_at(double temp, double dl_nm, double dw_nm)
{
    Query query;
    query.library = "hd";
    query.cell = "sky130_fd_sc_hd__a21oi_2";
    query.section = "tt";
    query.supply = 1.8;
    query.state = "A1&!A2&B1";
    query.temp = temp;
    query.dl_nm = dl_nm;
    query.dw_nm = dw_nm;
    return query;
}

int run_omber(const std::vector<std::string>& words, std::string& err)
{
    std::ostringstream out, errors;
    const int status = cli::run(words, out, errors);
    err = errors.str();
    return status;
}

// omber run with its standard output, which the commands write to std::cout
int run_omber_output(const std::vector<std::string>& words, std::string& out, std::string& err)
{
    std::ostringstream captured;
    std::streambuf* const saved = std::cout.rdbuf(captured.rdbuf());
    int status = 0;
    try {
        status = run_omber(words, err);
    } catch (...) {
        std::cout.rdbuf(saved);
        throw;
    }
    std::cout.rdbuf(saved);
    out = captured.str();
    return status;
}

// One figure of a labelled line of omber leakage, as "LABEL: ... NAME VALUE ..."
double printed_figure(const std::string& text, const std::string& label, const std::string& name)
{
    for (const auto& line : split_lines(text)) {
        if (!starts_with(line, label + ": ")) continue;
        const auto words = split_whitespace(replace_all(line.substr(label.size() + 2), ",", " "));
        for (size_t i = 0; i + 1 < words.size(); ++i)
            if (words[i] == name) return parse_number(words[i + 1], label + " " + name);
        throw Error("line '" + line + "' has no " + name);
    }
    throw Error("no line labelled " + label + " in:\n" + text);
}

// The anchor of two_temperatures at three temperatures, every figure different at each
std::vector<ModelRow> three_anchor_temperatures()
{
    std::vector<ModelRow> rows;
    const double temps[] = {125, 137.5, 150};
    const double mean_watts[] = {3e-9, 5e-9, 9e-9}, nominal_watts[] = {2.5e-9, 4e-9, 7e-9};
    const double mean_log10[] = {-8.6, -8.4, -8.1}, sigma[] = {0.12, 0.13, 0.15}, skewness[] = {0.3, 0.25, 0.1};
    for (size_t t = 0; t < 3; ++t) {
        ModelRow row = model_row("A1&!A2&B1", temps[t], 0, 0, mean_watts[t]);
        row.nominal_watts = nominal_watts[t];
        row.mean_log10 = mean_log10[t];
        row.sigma_log10 = sigma[t];
        row.skewness_log10 = skewness[t];
        rows.push_back(row);
    }
    return rows;
}

// omber model on the made-up runs and anchor, into a fresh folder of that name under the temporary folder
std::string model_of_fixture(const std::string& folder, const std::string& model_name)
{
    const std::string out = scratch_path(folder).string();
    std::filesystem::remove_all(out);
    const std::string runs = case_path("model/runs/low") + "," + case_path("model/runs/high");
    std::string err;
    const int status =
        run_omber({"model", "--library", "hd", "--kind", "extracted", "--cell", "a21oi_2", "--corner", "tt_1v80",
                   "--runs", runs, "--anchor", case_path("model/anchor"), "--anchor-out", out + "/anchor.tsv",
                   "--out", out + "/" + model_name, "--plots", out + "/plots"},
                  err);
    if (status != 0) throw Error("omber model failed on the made-up runs: " + err);
    return out;
}

}  // namespace

TEST_CASE("skewness of five values matches the hand calculation", "[model]")
{
    // Deviations -3, -2, -1, 0, 6 give m2 = 10 and m3 = 36, so G1 = sqrt(20) / 3 x 36 / 10^1.5 = 1.2 sqrt(2)
    CHECK(adjusted_skewness({1, 2, 3, 4, 10}) == Approx(1.2 * std::sqrt(2.0)));
    CHECK(adjusted_skewness({10, 4, 3, 2, 1}) == Approx(1.2 * std::sqrt(2.0)));
    CHECK(adjusted_skewness({-1, -2, -3, -4, -10}) == Approx(-1.2 * std::sqrt(2.0)));
    CHECK_THROWS_AS(adjusted_skewness({1, 2}), Error);
    CHECK_THROWS_AS(adjusted_skewness({3, 3, 3}), Error);
}

TEST_CASE("sigma divides by n - 1", "[model]")
{
    // The squared deviations sum to 50, and 50 / 4 = 12.5
    CHECK(sample_sigma({1, 2, 3, 4, 10}) == Approx(std::sqrt(12.5)));
    CHECK(sample_sigma({10, 1}) == Approx(std::sqrt(40.5)));
    CHECK_THROWS_AS(sample_sigma({1}), Error);
}

TEST_CASE("normal quantiles are the inverse distribution", "[model]")
{
    CHECK(normal_quantile(0.975) == Approx(1.959964).epsilon(1e-6));
    CHECK(normal_quantile(0.5) == Approx(0).margin(1e-12));
    CHECK(normal_quantile(0.025) == Approx(-1.959964).epsilon(1e-6));
    CHECK_THROWS_AS(normal_quantile(0), Error);
    CHECK_THROWS_AS(normal_quantile(1), Error);
    const auto blom = blom_quantiles(5);
    REQUIRE(blom.size() == 5);
    CHECK(blom[0] == Approx(-blom[4]));
    CHECK(blom[2] == Approx(0).margin(1e-12));
    CHECK(blom[4] == Approx(normal_quantile(4.625 / 5.25)));
}

TEST_CASE("statistics of one grid point come from samples 1 to N", "[model]")
{
    const auto table = summarise(three_samples(), 1.8, "case");
    REQUIRE(table.size() == 1);
    const auto& figures = table[0];
    CHECK(figures.nominal_watts == Approx(2e-9));
    CHECK(figures.samples == 3);
    const double logs[] = {-9, std::log10(3e-9), std::log10(5e-9)};
    CHECK(figures.mean_log10 == Approx((logs[0] + logs[1] + logs[2]) / 3));
    CHECK(figures.sigma_log10 == Approx(sample_sigma({logs[0], logs[1], logs[2]})));
    CHECK(figures.skewness_log10 == Approx(adjusted_skewness({logs[0], logs[1], logs[2]})));
    CHECK(figures.mean_watts == Approx(3e-9));
    CHECK(figures.sorted_log10.front() == Approx(-9));
    CHECK(figures.normal_quantiles.front() < 0);
}

TEST_CASE("a missing sample fails, naming the state, grid point and temperature", "[model]")
{
    auto rows = three_samples();
    rows.erase(rows.begin() + 2);
    const std::string message = failure(rows);
    CHECK_THAT(message, ContainsSubstring("A1&!A2&B1"));
    CHECK_THAT(message, ContainsSubstring("dpoly -5.5 nm, dactive 22.5 nm"));
    CHECK_THAT(message, ContainsSubstring("137.5 C"));
    CHECK_THAT(message, ContainsSubstring("sample 2 is missing"));

    auto nominal = three_samples();
    nominal.erase(nominal.begin());
    CHECK_THAT(failure(nominal), ContainsSubstring("sample 0 is missing"));

    // A second state that stops one sample short of the first
    auto short_state = three_samples();
    for (auto row : three_samples()) {
        row.state = "!A1&!A2&!B1";
        if (row.sample < 3) short_state.push_back(row);
    }
    CHECK_THAT(failure(short_state), ContainsSubstring("!A1&!A2&!B1"));
}

TEST_CASE("a repeated row, bad leakage, too few samples or another supply fail", "[model]")
{
    auto repeated = three_samples();
    repeated.push_back(repeated[1]);
    CHECK_THAT(failure(repeated), ContainsSubstring("sample 1 is repeated"));

    for (double watts : {0.0, -1e-12, std::numeric_limits<double>::infinity(), std::nan("")}) {
        auto bad = three_samples();
        bad[2].watts = watts;
        const std::string message = failure(bad);
        CHECK_THAT(message, ContainsSubstring("not positive and finite"));
        CHECK_THAT(message, ContainsSubstring("137.5 C"));
    }

    // Three samples pass; two fail
    auto two = three_samples();
    two.pop_back();
    const std::string message = failure(two);
    CHECK_THAT(message, ContainsSubstring("at least 3"));
    CHECK_THAT(message, ContainsSubstring("A1&!A2&B1"));
    CHECK(failure(three_samples()).empty());

    CHECK_THAT(failure(three_samples(), 1.6), ContainsSubstring("supply"));
}

TEST_CASE("result tables map grid numbers to offsets, and a garbled or missing input fails", "[model]")
{
    const Tsv grid = parse_tsv("grid\tdpoly_nm\tdactive_nm\n7\t-4.125\t11.25\n", "grid");
    const Tsv results = parse_tsv("grid\tsample\tsupply\ttemp\tstate\ti_vpwr\ti_vpb\ti_vgnd\ti_vnb\n"
                                  "7\t0\t1.8\t125\tA\t-2e-9\t-1e-9\t2.5e-9\t0.5e-9\n",
                                  "results");
    const auto rows = read_results(results, grid, "case");
    REQUIRE(rows.size() == 1);
    CHECK(rows[0].dpoly_nm == -4.125);
    CHECK(rows[0].dactive_nm == 11.25);
    CHECK(rows[0].watts == Approx(3e-9 * 1.8));

    const Tsv garbled = parse_tsv("grid\tsample\tsupply\ttemp\tstate\ti_vpwr\ti_vpb\ti_vgnd\ti_vnb\n"
                                  "7\t0\t1.8\t125\tA\t-2e-9x\t-1e-9\t2.5e-9\t0.5e-9\n",
                                  "garbled");
    CHECK_THROWS_AS(read_results(garbled, grid, "case"), Error);
    const Tsv no_column = parse_tsv("grid\tsample\tsupply\ttemp\tstate\ti_vpwr\ti_vgnd\ti_vnb\n"
                                    "7\t0\t1.8\t125\tA\t-2e-9\t2.5e-9\t0.5e-9\n",
                                    "no column");
    CHECK_THROWS_AS(read_results(no_column, grid, "case"), Error);
    const Tsv other_grid = parse_tsv("grid\tdpoly_nm\tdactive_nm\n8\t0\t0\n", "grid");
    CHECK_THROWS_AS(read_results(results, other_grid, "case"), Error);
    const Tsv twice = parse_tsv("grid\tdpoly_nm\tdactive_nm\n7\t0\t0\n7\t1\t0\n", "grid");
    CHECK_THROWS_AS(read_results(results, twice, "case"), Error);
    CHECK_THROWS_AS(read_run(case_path("model/nokit")), Error);
}

TEST_CASE("bilinear interpolation off the grid and in the last interval", "[model]")
{
    const Surface surface = uneven_surface();

    // Last interval of both axes: u = 5 / 11, v = 30 / 45, so (6 x 1 + 5 x 2 + 12 x 4 + 10 x 8) / 33
    CHECK(bilinear(surface, 5, 30, "dL", "dW") == Approx(144.0 / 33.0));

    // First dL interval, which is narrower: u = 1.375 / 2.75 = 0.5, v = 0.5
    CHECK(bilinear(surface, -9.625, -22.5, "dL", "dW") == Approx((-3 - 2 + 0 + 0.5) / 4));

    // Grid points themselves, the far corner included
    CHECK(bilinear(surface, 11, 45, "dL", "dW") == Approx(8));
    CHECK(bilinear(surface, -11, -45, "dL", "dW") == Approx(-3));
    CHECK(bilinear(surface, 0, 0, "dL", "dW") == Approx(1));
}

TEST_CASE("a query just past any end of either axis fails", "[model]")
{
    const Surface surface = uneven_surface();
    CHECK_THROWS_WITH(bilinear(surface, 11.001, 0, "dL", "dW"), ContainsSubstring("dL"));
    CHECK_THROWS_WITH(bilinear(surface, -11.001, 0, "dL", "dW"), ContainsSubstring("dL"));
    CHECK_THROWS_WITH(bilinear(surface, 0, 45.001, "dL", "dW"), ContainsSubstring("dW"));
    CHECK_THROWS_WITH(bilinear(surface, 0, -45.001, "dL", "dW"), ContainsSubstring("dW"));
    CHECK_THROWS_AS(bilinear(surface, NAN, 0, "dL", "dW"), Error);
}

TEST_CASE("log10 leakage goes linear in 1/T and sigma linear in T", "[model]")
{
    // 125, 137.5 and 150 C are 398.15, 410.65 and 423.15 K, so the weight is 423.15 / (2 x 410.65)
    CHECK(linear_in_inverse_kelvin(125, -9, 150, -8, 137.5) == Approx(-9 + 423.15 / 821.3));
    CHECK(linear_in_inverse_kelvin(125, -9, 150, -8, 137.5) != Approx(-8.5));
    CHECK(linear_in_temperature(125, 0.1, 150, 0.2, 137.5) == Approx(0.15));
    CHECK(linear_in_inverse_kelvin(125, -9, 150, -8, 150) == Approx(-8));
}

TEST_CASE("a model query combines the grid and the temperature rules", "[model]")
{
    const auto rows = two_temperatures();

    // Grid centre at 125 C: the mean of the four corners in each figure
    const auto centre = interpolate(rows, query_at(125, 0, 0));
    CHECK(centre.mean_log10 == Approx((std::log10(1e-9) + std::log10(2e-9) + std::log10(4e-9) + std::log10(8e-9)) / 4));
    CHECK(centre.sigma_log10 == Approx(0.115));
    CHECK(centre.skewness_log10 == Approx(-0.05));
    CHECK(centre.kind == "extracted");
    CHECK(centre.nominal_watts == Approx(0.9 * std::pow(1e-9 * 2e-9 * 4e-9 * 8e-9, 0.25)));

    // 137.5 C at dL 11 nm, dW -45 nm, which is dpoly 5.5 nm and dactive 22.5 nm: a decade split by 1/T
    const auto warm = interpolate(rows, query_at(137.5, 11, -45));
    CHECK(warm.mean_log10 == Approx(std::log10(8e-9) + 423.15 / 821.3));
    CHECK(warm.mean_watts == Approx(std::pow(10.0, std::log10(8e-9) + 423.15 / 821.3)));
    CHECK(warm.nominal_watts == Approx(0.9 * std::pow(10.0, std::log10(8e-9) + 423.15 / 821.3)));
    CHECK(warm.sigma_log10 == Approx(0.15));
    CHECK(warm.skewness_log10 == Approx(0.1));
    CHECK(warm.temp_low == 125);
    CHECK(warm.temp_high == 150);
}

TEST_CASE("a model query outside the characterised ranges fails on each axis", "[model]")
{
    const auto rows = two_temperatures();
    CHECK_NOTHROW(interpolate(rows, query_at(150, 11, 45)));
    CHECK_NOTHROW(interpolate(rows, query_at(125, -11, -45)));
    CHECK_THROWS_WITH(interpolate(rows, query_at(150.01, 0, 0)), ContainsSubstring("temperature"));
    CHECK_THROWS_WITH(interpolate(rows, query_at(124.99, 0, 0)), ContainsSubstring("temperature"));
    CHECK_THROWS_WITH(interpolate(rows, query_at(130, 11.01, 0)), ContainsSubstring("dL"));
    CHECK_THROWS_WITH(interpolate(rows, query_at(130, -11.01, 0)), ContainsSubstring("dL"));
    CHECK_THROWS_WITH(interpolate(rows, query_at(130, 0, 45.01)), ContainsSubstring("dW"));
    CHECK_THROWS_WITH(interpolate(rows, query_at(130, 0, -45.01)), ContainsSubstring("dW"));

    auto other_state = query_at(130, 0, 0);
    other_state.state = "!A1&!A2&!B1";
    CHECK_THROWS_AS(interpolate(rows, other_state), Error);
    auto other_cell = query_at(130, 0, 0);
    other_cell.cell = "nokit__a21oi_2";
    CHECK_THROWS_AS(interpolate(rows, other_cell), Error);

    // A grid with a hole, and two netlist kinds without a kind named
    auto holed = rows;
    holed.erase(holed.begin() + 1);
    CHECK_THROWS_WITH(interpolate(holed, query_at(130, 0, 0)), ContainsSubstring("no point"));
    auto kinds = rows;
    for (auto row : rows) {
        row.identity.kind = "plain";
        kinds.push_back(row);
    }
    CHECK_THROWS_WITH(interpolate(kinds, query_at(130, 0, 0)), ContainsSubstring("name the kind"));
    auto named = query_at(130, 0, 0);
    named.kind = "plain";
    CHECK(interpolate(kinds, named).kind == "plain");
}

TEST_CASE("the worst state is the one of highest mean_watts, in either order", "[model]")
{
    const ModelRow low = model_row("!A1&!A2&!B1", 150, 0, 0, 1e-10);
    const ModelRow high = model_row("A1&!A2&B1", 150, 0, 0, 3e-9);
    const ModelRow elsewhere = model_row("A1&A2&B1", 150, 5.5, 0, 9e-9);
    const ModelRow colder = model_row("A1&A2&!B1", 125, 0, 0, 9e-9);
    CHECK(worst_state({low, high, elsewhere, colder}, 0, 0, 150).state == "A1&!A2&B1");
    CHECK(worst_state({colder, elsewhere, high, low}, 0, 0, 150).state == "A1&!A2&B1");
    CHECK_THROWS_AS(worst_state({low, high}, 0, 0, 137.5), Error);
}

TEST_CASE("the grid's least and greatest points for a state, in either order", "[model]")
{
    const ModelRow least = model_row("A1&!A2&B1", 150, 5.5, 22.5, 2e-10);
    const ModelRow middle = model_row("A1&!A2&B1", 150, 0, 0, 1e-9);
    const ModelRow greatest = model_row("A1&!A2&B1", 150, -5.5, -22.5, 6e-9);
    const ModelRow other_state = model_row("!A1&!A2&!B1", 150, 0, 22.5, 1e-7);
    for (const auto& rows : {std::vector<ModelRow>{least, middle, greatest, other_state},
                             std::vector<ModelRow>{other_state, greatest, middle, least}}) {
        const auto extremes = grid_extremes(rows, "A1&!A2&B1", 150);
        CHECK(extremes.least.dpoly_nm == 5.5);
        CHECK(extremes.greatest.dpoly_nm == -5.5);
    }
    CHECK_THROWS_AS(grid_extremes({least}, "A1&!A2&B1", 125), Error);
}

TEST_CASE("the model table reads back, and a garbled or short table fails", "[model]")
{
    const auto rows = two_temperatures();
    const std::string text = format_tsv(model_table(rows));
    const auto back = read_model_table(parse_tsv(text, "case"), "case");
    REQUIRE(back.size() == rows.size());
    CHECK(back[3].mean_log10 == rows[3].mean_log10);
    CHECK(back[3].dw_nm() == -45);
    CHECK(model_table(rows).at(0, "dw_nm") == "45");

    const std::string garbled = replace_all(text, "\t0.1\t", "\t0.1x\t");
    REQUIRE(garbled != text);
    CHECK_THROWS_AS(read_model_table(parse_tsv(garbled, "case"), "case"), Error);
    const std::string no_skewness = replace_all(text, "skewness_log10", "skew");
    CHECK_THROWS_AS(read_model_table(parse_tsv(no_skewness, "case"), "case"), Error);
    CHECK_THROWS_AS(read_model_table(parse_tsv(model_columns().front() + "\n", "case"), "case"), Error);
}

TEST_CASE("omber model and omber leakage run on the made-up runs", "[model][cli]")
{
    const std::string out = model_of_fixture("omber_model_case", "hd__tt_1v80.leakvar.tsv");
    std::string err;

    // Check the tables and the pictures
    const Tsv table = read_tsv(out + "/hd__tt_1v80.leakvar.tsv");
    CHECK(table.header == model_columns());
    CHECK(table.rows.size() == 2 * 3 * 12);
    CHECK(read_tsv(out + "/anchor.tsv").rows.size() == 2 * 3);
    for (const std::string name : {"A1_and_not_A2_and_B1", "anchor_not_A1_and_not_A2_and_not_B1"}) {
        CHECK(file_exists(out + "/plots/" + name + "_quantiles.png"));
        CHECK(file_exists(out + "/plots/" + name + "_histogram.png"));
    }

    // Query inside and just outside
    const std::vector<std::string> query = {"leakage", "--library", "hd", "--cell", "sky130_fd_sc_hd__a21oi_2",
                                            "--corner", "tt_1v80", "--dl", "3e-9", "--dw", "-1e-8", "--state",
                                            "A1&!A2&B1", "--model", out + "/hd__tt_1v80.leakvar.tsv", "--anchor",
                                            out + "/anchor.tsv", "--temp"};
    auto inside = query;
    inside.push_back("140");
    CHECK(run_omber(inside, err) == 0);
    auto outside = query;
    outside.push_back("150.01");
    CHECK(run_omber(outside, err) == 1);
    CHECK_THAT(err, ContainsSubstring("temperature"));

    // A run without its grid table fails
    make_directories(out + "/no_grid");
    std::filesystem::copy_file(case_path("model/anchor/OMBER_LEAK.tsv"), out + "/no_grid/OMBER_LEAK.tsv");
    CHECK(run_omber({"model", "--library", "hd", "--kind", "extracted", "--cell", "a21oi_2", "--corner", "tt_1v80",
                     "--runs", out + "/no_grid", "--out", out + "/none.tsv", "--plots", out + "/plots"},
                    err) == 1);
    CHECK_THAT(err, ContainsSubstring("grid.tsv is missing"));

    // The anchor alone, and options without their partner
    const std::vector<std::string> base = {"model", "--library", "hd", "--kind", "extracted", "--cell", "a21oi_2",
                                           "--corner", "tt_1v80", "--plots", out + "/plots"};
    auto alone = base;
    alone.insert(alone.end(), {"--anchor", case_path("model/anchor"), "--anchor-out", out + "/alone.tsv"});
    REQUIRE(run_omber(alone, err) == 0);
    CHECK(read_tsv(out + "/alone.tsv").rows.size() == 2 * 3);
    CHECK_FALSE(file_exists(out + "/none.tsv"));
    for (const std::vector<std::string>& extra :
         std::vector<std::vector<std::string>>{{},
                                               {"--anchor", case_path("model/anchor")},
                                               {"--runs", case_path("model/runs/low")},
                                               {"--out", out + "/none.tsv", "--anchor", case_path("model/anchor"),
                                                "--anchor-out", out + "/alone.tsv"}}) {
        auto refused = base;
        refused.insert(refused.end(), extra.begin(), extra.end());
        CHECK(run_omber(refused, err) == 2);
    }
    std::filesystem::remove_all(out);
}

TEST_CASE("the leakage answer prints the anchored, raw, raw centre and anchor lines and names both files", "[model]")
{
    AnchoredAnswer answer;
    answer.anchored.nominal_watts = 4.5904e-9;
    answer.anchored.mean_watts = 4.8123456e-9;
    answer.anchored.sigma_log10 = 0.09;
    answer.raw.kind = "extracted";
    answer.raw.temp_low = 137.5;
    answer.raw.temp_high = 150;
    answer.raw.mean_log10 = -9.123456789;
    answer.raw_centre.skewness_log10 = 0.1;
    answer.anchor_centre.mean_watts = 1.23456789e-8;
    const std::string text =
        answer_text(query_at(140, 3, -10), answer, "build/model/nokit.tsv", "build/model/nokit.anchor.tsv");
    CHECK_THAT(text, ContainsSubstring("model: build/model/nokit.tsv"));
    CHECK_THAT(text, ContainsSubstring("anchor: build/model/nokit.anchor.tsv"));
    CHECK_THAT(text, ContainsSubstring("between the model's 137.5 C and 150 C"));
    CHECK_THAT(text, ContainsSubstring("\nanchored: nominal_w 4.5904e-09 W, mean_w 4.812346e-09 W, mean_log10 0, "
                                       "sigma_log10 0.09, skewness_log10 0\n"));
    CHECK_THAT(text, ContainsSubstring("\nraw: nominal_w 0 W, mean_w 0 W, mean_log10 -9.123457,"));
    CHECK_THAT(text, ContainsSubstring("\nraw at centre: nominal_w 0 W,"));
    CHECK_THAT(text, ContainsSubstring("skewness_log10 0.1\n"));
    CHECK_THAT(text, ContainsSubstring("\nanchor at centre: nominal_w 0 W, mean_w 1.234568e-08 W,"));
    CHECK(printed_figure(text, "anchor at centre", "mean_w") == 1.234568e-08);
}

TEST_CASE("the anchored answer moves the anchor by the model's change, off the grid and in the last interval",
          "[model]")
{
    const auto model = two_temperatures();
    const auto anchor = three_anchor_temperatures();

    // 140 C lies in the anchor's last interval, 137.5 to 150 C, and dL 9 nm, dW -40 nm off both axes of the model
    const Query query = query_at(140, 9, -40);
    const auto answer = interpolate_anchored(model, anchor, query, "case");
    const auto raw = interpolate(model, query);
    const auto centre = interpolate(model, query_at(140, 0, 0));
    const double weight = (1 / 413.15 - 1 / 410.65) / (1 / 423.15 - 1 / 410.65);
    const auto between = [&](double low, double high) { return low + weight * (high - low); };
    const double anchor_mean = std::pow(10.0, between(std::log10(5e-9), std::log10(9e-9)));
    const double anchor_nominal = std::pow(10.0, between(std::log10(4e-9), std::log10(7e-9)));
    CHECK(answer.anchor_centre.mean_watts == Approx(anchor_mean));
    CHECK(answer.anchor_centre.nominal_watts == Approx(anchor_nominal));
    CHECK(answer.anchor_centre.mean_log10 == Approx(between(-8.4, -8.1)));
    CHECK(answer.anchor_centre.sigma_log10 == Approx(0.13 + 0.2 * 0.02));
    CHECK(answer.anchor_centre.skewness_log10 == Approx(0.25 - 0.2 * 0.15));
    CHECK(answer.anchor_centre.temp_low == 137.5);

    // The raw figures are the model's own, and the grid's change is large
    CHECK(answer.raw.mean_watts == raw.mean_watts);
    CHECK(answer.raw_centre.sigma_log10 == centre.sigma_log10);
    REQUIRE(raw.mean_watts / centre.mean_watts > 1.5);
    CHECK(answer.anchored.mean_watts == Approx(anchor_mean * raw.mean_watts / centre.mean_watts));
    CHECK(answer.anchored.nominal_watts == Approx(anchor_nominal * raw.nominal_watts / centre.nominal_watts));
    CHECK(answer.anchored.mean_log10 == Approx(between(-8.4, -8.1) + raw.mean_log10 - centre.mean_log10));
    CHECK(answer.anchored.sigma_log10 == Approx(0.134 + raw.sigma_log10 - centre.sigma_log10));
    CHECK(answer.anchored.skewness_log10 == Approx(0.22 + raw.skewness_log10 - centre.skewness_log10));
    CHECK(answer.anchored.skewness_log10 != Approx(0.22));
    CHECK(answer.anchored.temp_low == 125);
    CHECK(answer.anchored.temp_high == 150);

    // At 137.5 C, which the anchor holds and the model does not, the anchor's figure is taken as it is
    const auto held = interpolate_anchored(model, anchor, query_at(137.5, -7, -20), "case");
    CHECK(held.anchor_centre.mean_watts == 5e-9);
    CHECK(held.anchored.mean_watts == Approx(5e-9 * held.raw.mean_watts / held.raw_centre.mean_watts));

    // Outside the model's ranges, and an anchor of another netlist kind
    CHECK_THROWS_WITH(interpolate_anchored(model, anchor, query_at(150.01, 0, 0), "case"), ContainsSubstring("temperature"));
    CHECK_THROWS_WITH(interpolate_anchored(model, anchor, query_at(140, 11.01, 0), "case"), ContainsSubstring("dL"));
    auto plain = anchor;
    for (auto& row : plain) row.identity.kind = "plain";
    CHECK_THROWS_WITH(interpolate_anchored(model, plain, query, "case"), ContainsSubstring("no anchor rows"));

    // An anchor off the grid centre, or with a temperature twice
    auto moved = anchor;
    moved[1].dpoly_nm = 5.5;
    CHECK_THROWS_WITH(interpolate_anchored(model, moved, query, "case"), ContainsSubstring("grid centre alone"));
    auto twice = anchor;
    twice.push_back(anchor[2]);
    CHECK_THROWS_WITH(interpolate_anchored(model, twice, query, "case"), ContainsSubstring("given twice"));

    // The model's sigma falls by 0.015 decades from the centre to dL -11 nm, dW 45 nm at 125 C, so an anchor sigma
    // just above that stays positive and one below it fails
    auto narrow = anchor;
    narrow[0].sigma_log10 = 0.016;
    CHECK(interpolate_anchored(model, narrow, query_at(125, -11, 45), "case").anchored.sigma_log10 == Approx(0.001));
    narrow[0].sigma_log10 = 0.014;
    CHECK_THROWS_WITH(interpolate_anchored(model, narrow, query_at(125, -11, 45), "case"),
                      ContainsSubstring("so no spread can be given there"));
}

TEST_CASE("the anchored figures equal the anchor's exactly at the grid centre at 125, 137.5 and 150 C", "[model]")
{
    const std::string out = model_of_fixture("omber_anchored_centre_case", "model.tsv");
    const auto model = read_model_table(read_tsv(out + "/model.tsv"), "model");
    const auto anchor = read_model_table(read_tsv(out + "/anchor.tsv"), "anchor");
    REQUIRE(anchor.size() == 2 * 3);
    for (const auto& row : anchor) {
        INFO(row.state << " at " << row.temp << " C");
        Query query = query_at(row.temp, 0, 0);
        query.state = row.state;
        const auto answer = interpolate_anchored(model, anchor, query, "anchor");

        // The made-up anchor lies well away from the grid centre, so the raw figures cannot stand in for it
        CHECK(std::fabs(std::log10(answer.raw.mean_watts / row.mean_watts)) > 0.3);
        CHECK(answer.anchored.nominal_watts == row.nominal_watts);
        CHECK(answer.anchored.mean_watts == row.mean_watts);
        CHECK(answer.anchored.mean_log10 == row.mean_log10);
        CHECK(answer.anchored.sigma_log10 == row.sigma_log10);
        CHECK(answer.anchored.skewness_log10 == row.skewness_log10);
    }
    std::filesystem::remove_all(out);
}

TEST_CASE("omber leakage prints an anchored mean_w that recomputes from its own raw and anchor lines", "[model][cli]")
{
    const std::string out = model_of_fixture("omber_anchored_print_case", "model.tsv");
    std::string text, err;

    // dL 3 nm and dW -10 nm lie in the last interval of both axes, and 140 C is no model temperature
    const std::vector<std::string> query = {"leakage", "--library", "hd", "--cell", "a21oi_2", "--corner", "tt_1v80",
                                            "--temp", "140", "--dl", "3e-9", "--dw", "-1e-8", "--state",
                                            "!A1&!A2&!B1", "--model", out + "/model.tsv", "--anchor",
                                            out + "/anchor.tsv"};
    REQUIRE(run_omber_output(query, text, err) == 0);
    INFO(text);
    const double anchored = printed_figure(text, "anchored", "mean_w");
    const double raw = printed_figure(text, "raw", "mean_w");
    const double centre = printed_figure(text, "raw at centre", "mean_w");
    const double anchor = printed_figure(text, "anchor at centre", "mean_w");
    CHECK(raw != Approx(centre).epsilon(0.01));
    CHECK(anchored != Approx(raw).epsilon(0.1));
    CHECK(anchored == Approx(anchor * raw / centre).epsilon(1e-4));
    CHECK(printed_figure(text, "anchored", "sigma_log10") ==
          Approx(printed_figure(text, "anchor at centre", "sigma_log10") + printed_figure(text, "raw", "sigma_log10") -
                 printed_figure(text, "raw at centre", "sigma_log10"))
              .margin(1e-6));
    std::filesystem::remove_all(out);
}

TEST_CASE("omber leakage refuses a missing anchor, and one without the cell, the state or a temperature", "[model][cli]")
{
    const std::string out = model_of_fixture("omber_anchored_refusal_case", "model.tsv");
    const std::string anchor_text = read_file(out + "/anchor.tsv");
    std::string text, err;
    const auto query = [&](const std::string& anchor) {
        return std::vector<std::string>{"leakage", "--library", "hd", "--cell", "a21oi_2", "--corner", "tt_1v80",
                                        "--temp", "131", "--dl", "-2e-9", "--dw", "4e-9", "--state", "A1&!A2&B1",
                                        "--model", out + "/model.tsv", "--anchor", anchor};
    };
    REQUIRE(run_omber_output(query(out + "/anchor.tsv"), text, err) == 0);

    // The anchor option is required, and its file must exist
    auto without = query(out + "/anchor.tsv");
    without.resize(without.size() - 2);
    CHECK(run_omber_output(without, text, err) == 2);
    CHECK(run_omber_output(query(out + "/none.tsv"), text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("anchor " + out + "/none.tsv is missing"));

    // Edited copies: another cell, no rows of the state, no rows at 137.5 C for the state
    const auto edited = [&](const std::string& name, const std::function<bool(const std::string&)>& keep,
                            const std::string& from = "", const std::string& to = "") {
        std::string kept;
        for (const auto& line : split_lines(anchor_text))
            if (keep(line)) kept += (from.empty() ? line : replace_all(line, from, to)) + "\n";
        write_file_atomic(out + "/" + name, kept);
        return out + "/" + name;
    };
    const auto all = [](const std::string&) { return true; };
    CHECK(run_omber_output(query(edited("other_cell.tsv", all, "sky130_fd_sc_hd__a21oi_2", "nokit__a21oi_2")), text,
                           err) == 1);
    CHECK_THAT(err, ContainsSubstring("holds no anchor rows for sky130_fd_sc_hd__a21oi_2"));
    CHECK(run_omber_output(query(edited("no_state.tsv",
                                        [](const std::string& line) {
                                            return line.find("\tA1&!A2&B1\t") == std::string::npos;
                                        })),
                           text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("holds no state A1&!A2&B1"));
    CHECK(run_omber_output(query(edited("no_temperature.tsv",
                                        [](const std::string& line) {
                                            return line.find("\tA1&!A2&B1\t137.5\t") == std::string::npos;
                                        })),
                           text, err) == 1);
    CHECK_THAT(err, ContainsSubstring("lacks state A1&!A2&B1"));
    CHECK_THAT(err, ContainsSubstring("at 137.5 C, which the model holds"));
    std::filesystem::remove_all(out);
}

TEST_CASE("omber report variability writes the centre, corners, anchor and one small plot a state", "[model][cli]")
{
    const std::string out = model_of_fixture("omber_variability_report_case", "model.tsv");
    std::string err;
    const std::vector<std::string> report = {"report", "variability", "--model", out + "/model.tsv", "--anchor",
                                             out + "/anchor.tsv", "--plots", out + "/plots", "--unseen-report",
                                             "reports/hd/nokit_unseen.md", "--report", out + "/report/cell.md",
                                             "--images", out + "/report/cell"};
    REQUIRE(run_omber(report, err) == 0);
    const std::string text = read_file(out + "/report/cell.md");
    CHECK_THAT(text, ContainsSubstring("Generated by `omber report variability`"));
    CHECK_THAT(text, ContainsSubstring("The specification's grid is 5 by 5 in equal steps (25 points). Added to it, "
                                       "where the check between points needed a point: dpoly -4.125 nm, because "
                                       "log10 leakage of the a21oi_2 pull-up-off states bends"));
    CHECK_THAT(text, ContainsSubstring("(design review, finding R10). Missing from the specification's points: dpoly "
                                       "-2.75 nm, dpoly 2.75 nm, dactive -11.25 nm, dactive 11.25 nm."));
    CHECK_THAT(text, ContainsSubstring("| A1&!A2&B1 | corner dpoly 5.5, dactive 22.5 | 11 | -45 |"));
    CHECK_THAT(text, ContainsSubstring("## Anchor and combined library at the grid centre"));
    CHECK_THAT(text, ContainsSubstring("![!A1&!A2&!B1](cell/not_A1_and_not_A2_and_not_B1.png)"));
    for (const std::string name : {"A1_and_not_A2_and_B1", "not_A1_and_not_A2_and_not_B1"}) {
        const std::string picture = out + "/report/cell/" + name + ".png";
        REQUIRE(file_exists(picture));
        CHECK(std::filesystem::file_size(picture) < 30 * 1024);
    }

    // A missing anchor or quantile table fails
    auto no_anchor = report;
    no_anchor[5] = out + "/none.tsv";
    CHECK(run_omber(no_anchor, err) == 1);
    CHECK_THAT(err, ContainsSubstring("none.tsv is missing"));
    std::filesystem::remove(out + "/plots/A1_and_not_A2_and_B1_quantiles.dat");
    CHECK(run_omber(report, err) == 1);
    CHECK_THAT(err, ContainsSubstring("A1_and_not_A2_and_B1_quantiles.dat is missing"));
    std::filesystem::remove_all(out);
}
