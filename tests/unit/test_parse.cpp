// Run log parser and cache key
#include <catch2/catch_test_macros.hpp>

#include <filesystem>

#include "common/files.hpp"
#include "helpers.hpp"
#include "run/cache.hpp"
#include "run/parse.hpp"

using namespace omber;

namespace {

const std::string deck_text =
    "* test\n"
    "*@ OMBER_LEAK keys=grid,state values=i_vpwr,v_Y\n"
    "*@ OMBER_LEAK grid=0 state=A,!A\n";

const std::string good_log =
    "Circuit: * test\n"
    "Doing analysis at TEMP = 150.000000 and TNOM = 27.000000\n"
    "OMBER_LEAK 0 A -1.5E-10 0.0\n"
    "No. of Data Rows : 1\n"
    "OMBER_LEAK 0 !A -2.5E-10 1.8\n";

std::map<std::string, Tsv> parse(const std::string& log)
{
    return run::parse_log(run::read_expectations(deck_text), log, "run.log");
}

void expect_failure_at_line(const std::string& log, const std::string& line)
{
    try {
        parse(log);
        FAIL("parser accepted a bad log");
    } catch (const Error& error) {
        CHECK(std::string(error.what()).find("run.log:" + line) != std::string::npos);
    }
}

}  // namespace

TEST_CASE("a good log gives one row per expected line, in deck order", "[parse]")
{
    const auto tables = parse(good_log);
    const auto& table = tables.at("OMBER_LEAK");
    REQUIRE(table.rows.size() == 2);
    CHECK(table.at(0, "state") == "A");
    CHECK(table.at(1, "i_vpwr") == "-2.5E-10");
}

TEST_CASE("each malformed result line fails with its line number", "[parse]")
{
    expect_failure_at_line("OMBER_LEAK 0 A -1.5E-10\nOMBER_LEAK 0 !A -2.5E-10 1.8\n", "1");
    expect_failure_at_line("OMBER_LEAK 0 A -1.5E-10 0.0 7\nOMBER_LEAK 0 !A -2.5E-10 1.8\n", "1");
    expect_failure_at_line("OMBER_LEAK 0 A -1.5E-1x0 0.0\nOMBER_LEAK 0 !A -2.5E-10 1.8\n", "1");
    expect_failure_at_line("OMBER_LEAK 0 A nan 0.0\nOMBER_LEAK 0 !A -2.5E-10 1.8\n", "1");
    expect_failure_at_line("OMBER_LEAK 0 A inf 0.0\nOMBER_LEAK 0 !A -2.5E-10 1.8\n", "1");
    expect_failure_at_line("OMBER_LEAK 0 A $&i(VVPWR) 0.0\nOMBER_LEAK 0 !A -2.5E-10 1.8\n", "1");
    expect_failure_at_line("OMBER_LEAK 0 B -1.5E-10 0.0\nOMBER_LEAK 0 !A -2.5E-10 1.8\n", "1");
    expect_failure_at_line("OMBER_LEAK 0 A 1 0\nOMBER_LEAK 0 !A 1 1.8\nOMBER_LEAK 0 A 1 0\n", "3");
    expect_failure_at_line("OMBER_LEAX 0 A 1 0\n", "1");
}

TEST_CASE("a missing result line fails", "[parse]")
{
    CHECK_THROWS_AS(parse("OMBER_LEAK 0 A -1.5E-10 0.0\n"), Error);
    CHECK_THROWS_AS(parse(""), Error);
}

TEST_CASE("ngspice errors, warnings and failed convergence fail the run", "[parse]")
{
    const std::vector<std::string> failures = {
        "Error: no such vector d1",
        "Warning: singular matrix:  check nodes y and y",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node y",
        "Note: gmin stepping failed",
        "run simulation(s) aborted",
        "measure d1 failed",
        "No matching instances or models",
    };
    for (const auto& failure : failures)
        expect_failure_at_line("OMBER_LEAK 0 A 1 0\n" + failure + "\nOMBER_LEAK 0 !A 1 1.8\n", "2");
}

TEST_CASE("a gmin stepping failure passes only when a later step completes", "[parse]")
{
    const std::string recovered =
        "Note: Starting dynamic gmin stepping\n"
        "Warning: Dynamic gmin stepping failed\n"
        "Note: Starting true gmin stepping\n"
        "Note: True gmin stepping completed\n";
    CHECK(parse(recovered + "OMBER_LEAK 0 A 1 0\nOMBER_LEAK 0 !A 1 1.8\n").at("OMBER_LEAK").rows.size() == 2);
    expect_failure_at_line("OMBER_LEAK 0 A 1 0\nWarning: Dynamic gmin stepping failed\nOMBER_LEAK 0 !A 1 1.8\n", "2");
    expect_failure_at_line(
        "OMBER_LEAK 0 A 1 0\nWarning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
        "Note: Starting source stepping\nOMBER_LEAK 0 !A 1 1.8\n",
        "2");
    expect_failure_at_line("OMBER_LEAK 0 A 1 0\nOMBER_LEAK 0 !A 1 1.8\nWarning: source stepping failed\n", "3");
}

TEST_CASE("expectation lines are strict", "[parse]")
{
    CHECK_THROWS_AS(run::read_expectations("* no expectations\n"), Error);
    CHECK_THROWS_AS(run::read_expectations("*@ OMBER_X grid=0\n"), Error);
    CHECK_THROWS_AS(run::read_expectations("*@ OMBER_X keys=a values=b\n*@ OMBER_X a=1,1\n"), Error);
    CHECK_THROWS_AS(run::read_expectations("*@ OMBER_X keys=a values=b\n"), Error);
    CHECK_THROWS_AS(run::read_expectations("*@ OMBER_X keys=a,b values=c\n*@ OMBER_X a=1\n"), Error);
}

namespace {

std::filesystem::path scratch(const std::string& name)
{
    const auto path = std::filesystem::temp_directory_path() / ("omber_test_" + name);
    std::filesystem::remove_all(path);
    std::filesystem::create_directories(path / "models");
    write_file_atomic((path / "models/top.lib").string(), "* models\n");
    write_file_atomic((path / "cell.spice").string(), ".subckt nokit__x A\n.ends\n");
    write_file_atomic((path / "deck.sp").string(),
                      "* key\n.lib \"models/top.lib\" tt_mm\n.include \"cell.spice\"\n.end\n");
    return path;
}

}  // namespace

TEST_CASE("cache key covers the deck, its includes and the ngspice version", "[cache]")
{
    const auto dir = scratch("key");
    const std::string deck = (dir / "deck.sp").string();
    const std::string base = run::cache_key(deck, "ngspice-45");
    CHECK(run::cache_key(deck, "ngspice-45") == base);
    CHECK(run::cache_key(deck, "ngspice-46") != base);

    write_file_atomic((dir / "cell.spice").string(), ".subckt nokit__x A B\n.ends\n");
    const std::string included = run::cache_key(deck, "ngspice-45");
    CHECK(included != base);

    write_file_atomic(deck, "* key\n.lib \"models/top.lib\" tt_mm\n.include \"cell.spice\"\n.end\n* changed\n");
    CHECK(run::cache_key(deck, "ngspice-45") != included);

    write_file_atomic(deck, "* key\n.include \"gone.spice\"\n.end\n");
    CHECK_THROWS_AS(run::cache_key(deck, "ngspice-45"), Error);
    std::filesystem::remove_all(dir);
}

TEST_CASE("a cached result is fetched whole, and a miss leaves the run folder alone", "[cache]")
{
    const auto dir = scratch("store");
    setenv("OMBER_CACHE", (dir / "cache").c_str(), 1);
    Tsv table;
    table.header = {"a", "b"};
    table.rows = {{"1", "2"}};
    CHECK_FALSE(run::fetch(dir.string(), "k1"));
    run::store("k1", {{"OMBER_LEAK", table}}, "material");
    CHECK(run::fetch(dir.string(), "k1"));
    CHECK(read_tsv((dir / "OMBER_LEAK.tsv").string()).rows.size() == 1);
    // A half-written entry is never fetched
    std::filesystem::create_directories(dir / "cache" / "k2");
    write_file_atomic((dir / "cache" / "k2" / "OMBER_LEAK.tsv").string(), "a\tb\n");
    CHECK_FALSE(run::fetch(dir.string(), "k2"));
    unsetenv("OMBER_CACHE");
    std::filesystem::remove_all(dir);
}
