// Timed-path check
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "common/args.hpp"
#include "common/tsv.hpp"
#include "deck/decks.hpp"
#include "liberty/parser.hpp"
#include "logic/function.hpp"
#include "timing/table.hpp"

namespace omber::check {

// One stage as the chain names it: cell, the input the path enters, and the side inputs held constant
struct PathStage {
    std::string cell;       // a21oi_2, or the full name
    std::string pin;
    std::string side_text;  // A2&!B1, or - where the cell has no other input
};

// Stages written CELL:PIN:SIDE and separated by spaces
std::vector<PathStage> parse_path_stages(const std::string& text);
std::string stage_text(const PathStage& stage);

// The tables of one timing group, in library units
struct ArcTables {
    std::string when;  // empty for a pin's only group without one
    timing::Table2D cell_rise, cell_fall;
};

// A stage read against the library
struct ResolvedStage {
    PathStage stage;
    std::string cell;  // full name
    std::vector<std::string> inputs;
    std::string output;
    logic::Assignment side;
    bool positive = false;  // the output follows the entered pin
    ArcTables arc;
    std::vector<ArcTables> other_arcs;  // the pin's groups for other side states
    double rise_capacitance = 0, fall_capacitance = 0;  // of the entered pin, library unit
};

struct TimedPath {
    std::string library_name;
    double seconds_per_time_unit = 0;
    double farads_per_capacitance_unit = 0;
    double vdd = 0;   // the library's nominal supply, volts
    double slew = 0;  // input transition, library unit
    double load = 0;  // on the last output, library unit
    std::vector<ResolvedStage> stages;
};

// A cell's timing table as the library writes it, indexed by input transition and then output load
timing::Table2D read_table(const liberty::Group& library, const liberty::Group& timing, const std::string& kind,
                           const std::string& where);

// Every stage checked against the library: cell, pin, a timing group whose when is the side state (or the
// pin's only group without one), and a side state that sensitises the pin. The slew must lie inside the first
// stage's tables and the load inside the last stage's
TimedPath resolve_path(const liberty::Group& library, const std::string& source, const std::vector<PathStage>& stages,
                       double slew, double load);

// Edges along the path: the output edge of stage k when the path input rises or falls
bool output_rises(const TimedPath& path, size_t stage, bool input_rises);
bool input_rises_at(const TimedPath& path, size_t stage, bool input_rises);
// Load that stage k drives on its output edge: the next stage pin's rise or fall capacitance, or the path load
double stage_load(const TimedPath& path, size_t stage, bool output_rising);

// Net names: path_in, node1 ..., path_out
std::string stage_input_net(const TimedPath& path, size_t stage);
std::string stage_output_net(const TimedPath& path, size_t stage);

// The chain, slew and load as one line, which the deck carries and the comparison checks
std::string path_description(const std::vector<PathStage>& stages, double slew, double load);

// Gate-level netlist for OpenSTA, with the side inputs tied to 1'b0 and 1'b1
std::string path_verilog(const TimedPath& path, const std::string& module);

struct PathDeck {
    TimedPath path;
    std::vector<deck::CellSetup> setups;  // one a stage, with its timing netlist and models
    std::vector<std::string> netlists;    // as named in the report, one a stage
    deck::Thresholds thresholds;
    double temperature = 0;
    std::string description;
};

// One transient deck: both input edges, each from its own operating point
std::string path_deck(const PathDeck& deck);

constexpr const char* path_tag = "OMBER_PATH";
constexpr const char* path_module = "timed_path";

// OpenSTA's report of the path, from the lines of sta/timed_path.tcl
struct StaArc {
    std::string when;  // as OpenSTA prints it, - for none
    bool enabled = false;
};

struct StaStage {
    std::string instance, cell, from, to;
    bool from_rises = false, to_rises = false;
    double slew = 0;       // seconds, at the entered pin
    double increment = 0;  // seconds
    std::vector<StaArc> arcs;
};

struct StaEdge {
    double arrival = 0;  // seconds
    std::vector<StaStage> stages;
};

struct StaPath {
    double seconds_per_time_unit = 0;
    double farads_per_capacitance_unit = 0;
    std::map<std::string, StaEdge> edges;  // rise, fall
};

// Every OMBER_STA_ line must parse, and both edges must be complete; an error or warning line fails
StaPath read_sta_path(const std::string& text, const std::string& source);

// ngspice's path delay of one input edge, and the arrival at every inner node
struct SpiceEdge {
    double delay = 0;  // seconds
    std::vector<double> arrivals;
    double settled = 0;  // volts at the end of the transient
};

std::map<std::string, SpiceEdge> read_spice_path(const Tsv& table, const std::string& source, size_t stages);

// Bounds of the path delay against ngspice and of a table value against OpenSTA's increment
constexpr double path_bound_pct = 10.0;
// Each stage's increment against ngspice's between the same threshold crossings, so that an error in one stage
// cannot hide behind another of opposite sign
constexpr double stage_bound_pct = 10.0;
constexpr double table_bound_pct = 1.0;

struct DelayRow {
    std::string edge;
    double sta = 0, spice = 0;  // seconds
    double error_pct = 0;
    bool passes = false;
};

// OpenSTA's path delay against ngspice's: the error is relative to ngspice and must lie within the bound
DelayRow judge_path_delay(const std::string& edge, double sta, double spice);

// Stage 1 from its own table at the chain's slew and the load that OpenSTA sees, set against OpenSTA's
// increment, with the other edge's table beside it
struct HandRow {
    std::string edge;  // of the path input
    std::string table, other_table;
    double load = 0, other_load = 0;  // library unit
    double hand = 0, other = 0, sta = 0;  // seconds
    double error_pct = 0, other_error_pct = 0;
    bool passes = false;
    std::string problem;
};

HandRow hand_stage_one(const TimedPath& path, const StaPath& sta, bool input_rises);

// Each stage's increment against its own arc's table at OpenSTA's slew, and the arc OpenSTA left enabled
struct StageRow {
    std::string edge;
    size_t stage = 0;
    std::string arc;  // pin and when
    bool output_rises = false;
    double slew = 0, load = 0;        // library units
    double table = 0, sta = 0;        // seconds
    double error_pct = 0;
    std::string nearest_other;        // the closest other arc of the pin and its value, or -
    double spice = 0;                 // ngspice's increment, seconds
    double spice_error_pct = 0;       // OpenSTA's increment against ngspice's
    bool table_passes = false;        // OpenSTA's increment within the table bound of its own arc's table
    bool spice_passes = false;        // OpenSTA's increment within the stage bound of ngspice's
    bool passes = false;              // both
};

std::vector<StageRow> judge_stages(const TimedPath& path, const StaPath& sta,
                                   const std::map<std::string, SpiceEdge>& spice);

struct PathVerdict {
    std::vector<DelayRow> delays;
    std::vector<StageRow> stages;
    std::vector<HandRow> hand;
    bool passes = false;
};

PathVerdict judge_path(const TimedPath& path, const StaPath& sta, const std::map<std::string, SpiceEdge>& spice);

// OpenSTA prints a slew at the end of a table's index with a rounding error in the last digits, 0.00999999996 for
// 0.01; a value within this share of an end of the axis is taken as that end, and one further out stays outside
constexpr double axis_end_share = 1e-6;
double snap_to_axis(double value, const std::vector<double>& axis);

// How a case of the path check is judged. A gate case must pass every item. A case whose stage_key stands in the
// pending list is a listed miss of the stage bound: its path delay, tables and stage 1 must still pass, and at least
// one stage must miss ngspice by more than the stage bound, or the row must go. A case with a path_key times the
// characterised model of arcs that the written library leaves out: the key must stand in the pending list, the
// tables must be followed, and a path delay that misses makes it a listed miss; the report requires one such
// case for each key
struct CaseListing {
    std::string path_key;
    bool path_listed = false;
    std::string stage_key;
    bool stage_listed = false;
};

struct CaseResult {
    bool ok = false;
    std::string result;   // pass, listed miss, FAIL
    std::string problem;  // why it failed, or empty
};

CaseResult judge_case(const PathVerdict& verdict, const CaseListing& listing);

// One case's line of the summary: the path delays of both edges and the worst stage against ngspice
struct CaseRow {
    std::string name, library, stages, key, result;
    double slew = 0, load = 0;  // seconds and farads
    double first_slew = 0, last_slew = 0;  // seconds, the first and last index value of stage 1's tables
    double rise_sta = 0, rise_spice = 0, fall_sta = 0, fall_spice = 0;  // seconds
    std::string worst_stage;  // edge, stage and error of the stage farthest from ngspice
};

CaseRow case_row(const std::string& name, const std::string& library, const TimedPath& path,
                 const std::vector<PathStage>& stages, const PathVerdict& verdict, const std::string& key,
                 const CaseResult& result);
Tsv case_rows_table(const std::vector<CaseRow>& rows);
std::vector<CaseRow> read_case_rows(const Tsv& table, const std::string& source);

// The summary of one corner's cases; every missed-path row of the corner must be the key of a listed case, and
// the cases of each chain must run at the first and at the last index value of its first stage's tables
std::string cases_report(const std::vector<CaseRow>& rows, const std::vector<std::string>& corner_keys,
                         const std::string& title, const std::string& made);

// Subcommands of omber check paths
int paths_design_command(const Args& args);
int paths_compare_command(const Args& args);
int paths_report_command(const Args& args);

}  // namespace omber::check
