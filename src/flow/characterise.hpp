// Decks and Liberty cells of one cell and corner
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "flow/context.hpp"
#include "liberty/writer.hpp"
#include "netlist/netlist.hpp"

namespace omber::flow {

// Leakage states of a cell: the when strings of the kit's leakage groups, which must cover every vector of
// the state pins that can occur, each exactly once
std::vector<logic::Assignment> leakage_states(const CellContext& context);

// Supplies and temperatures of every shipped corner of a library's section whose file has leakage groups for
// the cell; empty where none has, as in the kit's hdll ss_n40C_1v44 file
std::vector<deck::Condition> shipped_conditions(const std::string& library, const std::string& section,
                                                const std::string& cell);
// The first such shipped corner of a section, by name
std::string first_shipped(const std::string& library, const std::string& section, const std::string& cell);

// Leakage deck on the named model family (leakage_corner or combined), nominal device, at each condition
std::string leakage_deck_text(const CellContext& context, const std::string& deck_dir,
                              const std::vector<deck::Condition>& conditions, const std::string& family);

// Variability deck on the combined library's _mm section: the named CD grid, samples after the nominal one,
// seeds from seed_base, and the gmin rerun for sample 0 alone unless gmin_every_sample
std::string variability_deck_text(const CellContext& context, const std::string& deck_dir,
                                  const deck::Condition& condition, const std::vector<deck::GridPoint>& grid,
                                  long samples, long seed_base, bool gmin_every_sample);

// Anchor deck on the section's leakage corner at the grid centre, with the same states, samples and seeds as
// the variability deck and no altermod
std::string anchor_deck_text(const CellContext& context, const std::string& deck_dir, const deck::Condition& condition,
                             long samples, long seed_base);

// Model cards of every device of a cell, named as ngspice names them when the cell is instance X1, from the bin
// table of the combined library's continuous FET models and the section's own CD shift
std::vector<deck::CdCard> cd_cards(const netlist::Subckt& cell, const std::string& models_text,
                                   const std::string& models_name, const std::string& parameters_text,
                                   const std::string& parameters_name);

// Setup of a timing deck: the combined library's _mm section and the cell's timing netlist
deck::CellSetup timing_setup(const CellContext& context, const std::string& deck_dir, const std::string& title);

// Deck of one refinement round, or an empty string when the round adds no point
std::string timing_deck_text(const CellContext& context, const std::string& deck_dir, size_t round,
                             const std::vector<std::string>& previous_dirs);

struct LeakageRow {
    double supply = 0;
    std::string temperature;
    std::string when;
    double vpwr = 0, vpb = 0;  // watts
    double hold = 0;           // watts from a source that holds a latch node, part of the state's leakage
    double gmin_shift = 0;     // the state's leakage at a tenth of the gmin, relative; NAN where either is unsolved
    bool solved = true;        // false where ngspice gave no operating point, whose figures are then not used

    double total() const { return vpwr + vpb + hold; }
};

// An output's level in a leakage state must lie within 10% of the rail that its function, or the state's stored
// value, gives; an output that the state floats is not checked
void check_output_level(const liberty::KitCell& kit, const std::string& output, const logic::Assignment& state,
                        double level, double vdd, const std::string& where);

// Whether a result row is an operating point: the currents of every source must sum to within 1% of the
// largest or 2 fA, whichever is larger, and no input may draw more than 1e-20 A, because the gates draw no
// current at DC. ngspice's transient fallback reports a point of its ramp instead, and a stepping recovery
// leaves gmin from every node to ground in the ops after it, which an input at the supply shows as gmin times V.
// Rounding in the models' 50 ohm body resistors left 1.44 fA on VPB in nand4_4 at -40 C (Sparse 1.3, reltol 1e-4)
bool is_operating_point(const std::vector<double>& supply_currents, const std::vector<double>& input_currents);
constexpr double balance_fraction = 0.01;
constexpr double balance_floor = 2e-15;
constexpr double input_limit = 1e-20;

// A state whose leakage moves by more than this when gmin falls tenfold is flagged in the reports
constexpr double gmin_flag = 0.01;

// Leakage states of a run. Each output of an operating point must lie within 10% of the rail that its function,
// or the state's stored value, gives; an output that the state floats is not checked. A row that is no
// operating point fails the read unless unsolved rows are allowed, when it is marked unsolved
std::vector<LeakageRow> read_leakage(const CellContext& context, const std::string& run_dir,
                                     bool allow_unsolved = false);

struct Miss {
    std::string key;    // missed:CELL/CORNER/PIN-OUTPUT[@SIDE]
    std::string error;  // the measured error and where
};

// Worst between-point error of an arc, ranked by the share of its allowance that it uses, and whether it misses
// the bound. An empty list or a figure that is not finite fails, because the arc then has no decided error
struct ArcVerdict {
    double share = 0;    // the worst error over its allowance; above 1 misses
    bool missed = false;
    std::string error;   // the worst error in ps and in percent of the simulated value
    std::string at;      // its table, slew and load
    std::string miss;    // the text that the misses list carries, empty where the arc stays in
};
ArcVerdict judge_arc(const std::vector<timing::BetweenError>& errors, const timing::Limits& limits);

struct CellResult {
    liberty::CellModel model;
    std::string report;          // markdown body for the cell report
    std::vector<Miss> misses;    // arcs left out of the Liberty
};

// Statistics of every leakage state of the cell at the corner's temperature, from an anchor table of omber model
std::map<std::string, liberty::LeakageStatistics> read_anchor(const CellContext& context, const std::string& path);

// Anchor nominal and the leakage run's nominal may differ by this much, relative
constexpr double anchor_nominal_tolerance = 1e-3;

// Cell model: leakage from the leakage corner's run at the corner's supply and temperature, or the anchor's
// statistics where an anchor table is given, timing from the rounds. The report prints the combined library's
// leakage beside it where combined_dir is given, and otherwise the sentence elsewhere. At a shipped corner the run
// may hold other corners of the section, and the report prints the corner's own rows alone
CellResult build_cell(const CellContext& context, const std::string& leakage_dir, const std::string& combined_dir,
                      const std::vector<std::string>& timing_dirs, const std::string& anchor_path = "",
                      const std::string& elsewhere = "");

// Report section of the leakage at every temperature run, with the combined library's figures beside where it was
// run, or a sentence that says where they are
std::string leakage_section(const CellContext& context, const std::vector<LeakageRow>& written,
                            const std::optional<std::vector<LeakageRow>>& combined, const std::string& elsewhere = "");

// Refinement target, tighter than the sign-off bound of 5% or 2 ps
timing::Limits refinement_limits();
timing::Limits signoff_limits();

}  // namespace omber::flow
