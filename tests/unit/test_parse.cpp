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

TEST_CASE("markers are whole words and the echoed title is no failure", "[parse]")
{
    CHECK(run::failure_in_line("Circuit: * omber leakage sky130_fd_sc_hd__nand4_4 tt 1.8 v").empty());
    CHECK(run::failure_in_line("Reset re-loads circuit * omber timing sky130_fd_sc_hd__nand4_4").empty());
    CHECK(run::failure_in_line("Doing analysis at TEMP = 150.000000 and TNOM = 27.000000").empty());
    CHECK(run::failure_in_line("d1 = nan") == "nan");
    CHECK(run::failure_in_line("value is -inf here") == "inf");
    CHECK(run::failure_in_line("x nand4_4 y").empty());
    CHECK(run::failure_in_line("Error: unknown subckt: x1 nand4_4") == "error");
}

TEST_CASE("the transient operating point fallback counts as a recovery", "[parse]")
{
    const std::string recovered =
        "Warning: Dynamic gmin stepping failed\n"
        "Warning: True gmin stepping failed\n"
        "Warning: source stepping failed\n"
        "Note: Transient op started\n"
        "Note: Transient op finished successfully\n";
    CHECK(parse(recovered + "OMBER_LEAK 0 A 1 0\nOMBER_LEAK 0 !A 1 1.8\n").at("OMBER_LEAK").rows.size() == 2);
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
    const auto path = scratch_path("omber_test_" + name);
    std::filesystem::remove_all(path);
    std::filesystem::create_directories(path / "models" / "inner");
    write_file_atomic((path / "models/top.lib").string(), "* models\n.lib tt\n.include \"inner/fet.spice\"\n.endl tt\n");
    write_file_atomic((path / "models/inner/fet.spice").string(), ".param vth0=0.40\n");
    write_file_atomic((path / "spinit").string(), "set x11lineararcs\n");
    write_file_atomic((path / "cell.spice").string(), ".subckt nokit__x A\n.ends\n");
    write_file_atomic((path / "deck.sp").string(),
                      "* key\n.lib \"models/top.lib\" tt_mm\n.include \"cell.spice\"\n.end\n");
    return path;
}

std::string key_of(const std::filesystem::path& dir, const std::string& version)
{
    const std::string deck = (dir / "deck.sp").string();
    return sha256_hex(read_file(deck) + run::key_material(deck, version, (dir / "spinit").string()));
}

}  // namespace

TEST_CASE("cache key covers the deck, its includes to any depth, spinit and the ngspice version", "[cache]")
{
    const auto dir = scratch("key");
    const std::string base = key_of(dir, "ngspice-45");
    CHECK(key_of(dir, "ngspice-45") == base);
    CHECK(key_of(dir, "ngspice-46") != base);

    // A model parameter two includes deep, edited to the same size
    write_file_atomic((dir / "models/inner/fet.spice").string(), ".param vth0=0.41\n");
    const std::string model = key_of(dir, "ngspice-45");
    CHECK(model != base);

    write_file_atomic((dir / "spinit").string(), "set x11lineararcs\nset ngbehavior=hsa\n");
    const std::string spinit = key_of(dir, "ngspice-45");
    CHECK(spinit != model);

    write_file_atomic((dir / "cell.spice").string(), ".subckt nokit__x A B\n.ends\n");
    const std::string included = key_of(dir, "ngspice-45");
    CHECK(included != spinit);

    write_file_atomic((dir / "deck.sp").string(), "* key\n.lib \"models/top.lib\" tt_mm\n.include \"cell.spice\"\n.end\n* changed\n");
    CHECK(key_of(dir, "ngspice-45") != included);

    write_file_atomic((dir / "deck.sp").string(), "* key\n.include \"gone.spice\"\n.end\n");
    CHECK_THROWS_AS(key_of(dir, "ngspice-45"), Error);
    std::filesystem::remove_all(dir);
}

TEST_CASE("a cached log is fetched whole, and a miss leaves the run folder alone", "[cache]")
{
    const auto dir = scratch("store");
    setenv("OMBER_CACHE", (dir / "cache").c_str(), 1);
    write_file_atomic((dir / "run.log").string(), "OMBER_LEAK 0 A 1 0\n");
    CHECK_FALSE(run::fetch(dir.string(), "k1"));
    run::store("k1", dir.string(), "material");
    std::filesystem::remove(dir / "run.log");
    CHECK(run::fetch(dir.string(), "k1"));
    CHECK(read_file((dir / "run.log").string()) == "OMBER_LEAK 0 A 1 0\n");
    // A half-written entry is never fetched
    std::filesystem::create_directories(dir / "cache" / "k2");
    write_file_atomic((dir / "cache" / "k2" / "run.log").string(), "partial\n");
    CHECK_FALSE(run::fetch(dir.string(), "k2"));
    unsetenv("OMBER_CACHE");
    std::filesystem::remove_all(dir);
}

TEST_CASE("a round without points needs no run, and a folder must hold one or the other", "[cache]")
{
    const auto dir = scratch("points");
    CHECK_FALSE(run::run_has_no_points(dir.string()));
    write_file_atomic((dir / "no_points").string(), "round 3 adds no point\n");
    CHECK_THROWS_AS(run::run_has_no_points(dir.string()), Error);
    std::filesystem::remove(dir / "deck.sp");
    CHECK(run::run_has_no_points(dir.string()));
    std::filesystem::remove(dir / "no_points");
    CHECK_THROWS_AS(run::run_has_no_points(dir.string()), Error);
    std::filesystem::remove_all(dir);
}

TEST_CASE("the one accepted model warning is counted, any other warning still fails", "[parse]")
{
    const std::string warned = "Checking parameters for BSIM 4.5 model x1.x33:nshort_model.40\n"
                               "Warning: Eta0 = -0.0328129 is negative.\n";
    std::map<std::string, int> accepted;
    const auto tables = run::parse_log(run::read_expectations(deck_text), warned + good_log + warned, "run.log", &accepted);
    CHECK(tables.at("OMBER_LEAK").rows.size() == 2);
    REQUIRE(accepted.size() == 1);
    CHECK(accepted.begin()->second == 2);

    // Without a place to count it, a positive value, a garbled value or another parameter, the warning fails
    CHECK_THROWS_AS(parse(warned + good_log), Error);
    std::map<std::string, int> unused;
    for (const std::string line : {"Warning: Eta0 = 0.03 is negative.", "Warning: Eta0 = -0.03x is negative.",
                                   "Warning: Nfactor = -0.03 is negative.", "Warning: Eta0 = -0.03 is negative"})
        CHECK_THROWS_AS(run::parse_log(run::read_expectations(deck_text), line + "\n" + good_log, "run.log", &unused),
                        Error);
    CHECK(unused.empty());
}

TEST_CASE("a deck whose ops share a reset fails on any convergence aid, even a completed one", "[parse]")
{
    const std::string direct_deck = deck_text + "*@direct\n";
    REQUIRE(run::direct_ops_of(direct_deck));
    CHECK_FALSE(run::direct_ops_of(deck_text));
    const auto parse_direct = [&](const std::string& log) {
        return run::parse_log(run::read_expectations(direct_deck), log, "run.log", nullptr,
                              run::direct_ops_of(direct_deck));
    };
    CHECK(parse_direct(good_log).at("OMBER_LEAK").rows.size() == 2);

    // Each aid, completed or not, fails at its own line
    for (const std::string aid : {"Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
                                  "Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
                                  "Note: Transient op started", "Note: Transient op finished successfully"}) {
        try {
            parse_direct("OMBER_LEAK 0 A 1 0\n" + aid + "\nOMBER_LEAK 0 !A 1 1.8\n");
            FAIL("parser accepted '" + aid + "' in a deck whose ops share a reset");
        } catch (const Error& error) {
            CHECK(std::string(error.what()).find("run.log:2: ngspice needed a convergence aid") != std::string::npos);
        }
    }

    // A garbled or repeated flag fails when the deck is read
    CHECK_THROWS_AS(run::direct_ops_of(deck_text + "*@direct yes\n"), Error);
    CHECK_THROWS_AS(run::direct_ops_of(direct_deck + "*@direct\n"), Error);
}
