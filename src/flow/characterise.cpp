// Decks and Liberty cells of one cell and corner
#include "flow/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "corners/report.hpp"
#include "deck/bins.hpp"
#include "deck/decks.hpp"
#include "flow/sequential.hpp"
#include "kit/leakage.hpp"
#include "logic/function.hpp"
#include "model/table.hpp"

namespace omber::flow {

timing::Limits refinement_limits()
{
    return {2.5, 1e-12};
}

timing::Limits signoff_limits()
{
    return {5.0, 2e-12};
}

std::vector<logic::Assignment> leakage_states(const CellContext& context)
{
    const auto pins = liberty::state_pins(context.kit);
    return logic::covered_states(
        context.kit.leakage_whens, pins,
        [&](const logic::Assignment& state) { return liberty::state_reachable(context.kit, state); },
        context.states_file + " (" + context.cell + " leakage states)");
}

namespace {

// Whether a shipped file has leakage groups for the cell
bool kit_has_leakage(const ShippedCorner& corner, const std::string& cell)
{
    const auto text = read_text_maybe_gz(corner.file);
    return !kit::kit_leakage(text, cell, corner.facts.watts_per_leakage_unit(), corner.file).empty();
}

}  // namespace

std::vector<deck::Condition> shipped_conditions(const std::string& library, const std::string& section,
                                                const std::string& cell)
{
    std::vector<deck::Condition> conditions;
    bool any = false;
    for (const auto& corner : read_shipped_corners(library)) {
        if (corner.corner.process != section) continue;
        any = true;
        if (!kit_has_leakage(corner, cell)) continue;
        auto found = std::find_if(conditions.begin(), conditions.end(), [&](const deck::Condition& condition) {
            return std::fabs(condition.supply - corner.corner.voltage) < 1e-9;
        });
        if (found == conditions.end()) {
            conditions.push_back({corner.corner.voltage, {}});
            found = conditions.end() - 1;
        }
        found->temperatures.push_back(corner.corner.temperature);
    }
    if (!any) throw Error(library + " ships no corner of section '" + section + "'");
    for (auto& condition : conditions) std::sort(condition.temperatures.begin(), condition.temperatures.end());
    std::sort(conditions.begin(), conditions.end(),
              [](const deck::Condition& a, const deck::Condition& b) { return a.supply < b.supply; });
    return conditions;
}

std::string first_shipped(const std::string& library, const std::string& section, const std::string& cell)
{
    for (const auto& corner : read_shipped_corners(library))
        if (corner.corner.process == section && kit_has_leakage(corner, cell)) return corner.name;
    throw Error(library + " ships no corner of section '" + section + "' with a leakage group for " + cell);
}

std::string leakage_deck_text(const CellContext& context, const std::string& deck_dir,
                              const std::vector<deck::Condition>& conditions, const std::string& family)
{
    if (conditions.empty()) throw Error("leakage deck of " + context.cell + ": no supply");
    std::vector<std::string> supplies;
    for (const auto& condition : conditions) supplies.push_back(format_number(condition.supply) + " V");
    deck::LeakageDeck deck;
    deck.setup = cell_setup(context, deck_dir,
                            "omber leakage " + context.cell + " " + context.corner_name.process + " " + join(supplies, ", "),
                            leakage_models(context, family));
    deck.setup.vdd = conditions.front().supply;
    deck.conditions = conditions;


    const auto states = leakage_states(context);
    if (context.kit.flops.empty()) {
        for (size_t i = 0; i < states.size(); ++i)
            deck.states.push_back({context.kit.leakage_whens[i], states[i], ""});
    } else {
        sequential_leakage(context, states, context.kit.leakage_whens, deck);
    }
    return deck::leakage_deck(deck);
}

std::vector<deck::CdCard> cd_cards(const netlist::Subckt& cell, const std::string& models_text,
                                   const std::string& models_name, const std::string& parameters_text,
                                   const std::string& parameters_name)
{
    const auto bins = deck::read_bins(models_text, models_name);
    const double polycd = deck::section_shift(parameters_text, "sw_polycd", parameters_name);
    const double activecd = deck::section_shift(parameters_text, "sw_activecd", parameters_name);
    std::vector<deck::CdCard> cards;
    for (const auto& device : cell.devices) {
        const std::string where = cell.name + " " + device.name;
        const auto found = bins.find(device.model);
        if (found == bins.end()) throw Error(where + ": " + device.model + " has no bins in " + models_name);
        if (device.has_param("nf") && device.param("nf") != 1) throw Error(where + ": nf other than 1 is not binned here");

        // The library's scale is 1 um, so sizes in the netlist are microns
        const auto& bin = deck::pick_bin(found->second, device.param("l") * 1e-6, device.param("w") * 1e-6, where);
        const std::string name = to_lower(device.name);
        cards.push_back({name, "x1." + name + ":" + bin.card, deck::card_lint(bin) - polycd,
                         deck::card_wint(bin) + activecd});
    }
    if (cards.empty()) throw Error(cell.name + " has no devices");
    return cards;
}

std::string variability_deck_text(const CellContext& context, const std::string& deck_dir,
                                  const deck::Condition& condition, const std::vector<deck::GridPoint>& grid,
                                  long samples, long seed_base, bool gmin_every_sample)
{
    const std::string section = context.corner_name.process + "_mm";
    deck::VariabilityDeck deck;
    deck.leakage.setup = cell_setup(context, deck_dir,
                                    "omber variability " + context.cell + " " + context.corner_name.process + " " +
                                        format_number(condition.supply) + " V",
                                    combined_models(section));
    deck.leakage.setup.vdd = condition.supply;
    deck.leakage.conditions = {condition};
    if (!context.kit.flops.empty()) throw Error(context.cell + ": the variability deck takes combinational cells only");
    const auto states = leakage_states(context);
    for (size_t i = 0; i < states.size(); ++i) deck.leakage.states.push_back({context.kit.leakage_whens[i], states[i], ""});

    // Cards from the bin table, because showmod cuts their names
    const std::string continuous = pdk_root() + "/sky130A/libs.tech/combined/continuous/";
    const std::string models = continuous + "models_fet.spice";
    const std::string parameters = continuous + "parameters_fet_" + context.corner_name.process + ".spice";
    const auto cells = netlist::parse_spice(read_file(context.netlist_path), context.netlist_path, {context.cell});
    deck.cards = cd_cards(cells.at(context.cell), read_file(models), models, read_file(parameters), parameters);
    deck.grid = grid;
    deck.samples = samples;
    deck.seed_base = seed_base;
    deck.gmin_every_sample = gmin_every_sample;
    return deck::variability_deck(deck);
}

std::string anchor_deck_text(const CellContext& context, const std::string& deck_dir, const deck::Condition& condition,
                             long samples, long seed_base)
{
    const auto models = leakage_corner_models(context.corner_name.process);
    deck::VariabilityDeck deck;
    deck.leakage.setup = cell_setup(context, deck_dir,
                                    "omber anchor " + context.cell + " " + context.corner_name.process + " " +
                                        format_number(condition.supply) + " V",
                                    models);
    deck.leakage.setup.vdd = condition.supply;
    deck.leakage.conditions = {condition};
    if (!context.kit.flops.empty()) throw Error(context.cell + ": the anchor deck takes combinational cells only");
    const auto states = leakage_states(context);
    for (size_t i = 0; i < states.size(); ++i) deck.leakage.states.push_back({context.kit.leakage_whens[i], states[i], ""});

    // No cards, because the leakage corner's micro-binned cards must keep their own lint and wint
    deck.grid = deck::cd_grid("centre");
    deck.samples = samples;
    deck.seed_base = seed_base;
    return deck::variability_deck(deck);
}

deck::CellSetup timing_setup(const CellContext& context, const std::string& deck_dir, const std::string& title)
{
    auto setup = cell_setup(context, deck_dir, title, combined_models(context.corner_name.process + "_mm"));
    if (!file_exists(context.timing_netlist_path))
        throw Error("timing netlist " + context.timing_netlist_path + " is missing; run omber netlist first");
    setup.netlist = std::filesystem::relative(std::filesystem::absolute(context.timing_netlist_path),
                                              std::filesystem::absolute(deck_dir))
                        .string();
    return setup;
}

std::string timing_deck_text(const CellContext& context, const std::string& deck_dir, size_t round,
                             const std::vector<std::string>& previous_dirs)
{
    if (previous_dirs.size() != round) throw Error("timing round " + std::to_string(round) + " needs the " +
                                                   std::to_string(round) + " earlier rounds");
    const auto arcs = cell_arcs(context);
    const auto measured = read_measured(context, arcs, previous_dirs);
    const auto grids = grids_after(arcs, measured, round, refinement_limits());

    deck::TimingDeck deck;
    deck.setup = timing_setup(context, deck_dir,
                              "omber timing " + context.cell + " " + context.corner + " round " + std::to_string(round));
    deck.output = context.output;
    deck.temperature = context.corner_name.temperature;
    deck.thresholds = thresholds_of(context.shipped);

    for (size_t a = 0; a < arcs.size(); ++a) {
        const auto& arc = arcs[a];
        for (double slew : timing::with_midpoints(grids[a].slews))
            for (double load : timing::with_midpoints(grids[a].loads)) {
                if (measured.samples.count(timing::point_key(arc.pin, arc.side_text, slew, load))) continue;
                deck.points.push_back({deck::PointKind::Timing, arc.pin, arc.side, arc.sense, slew, load});
            }
        // Pin capacitance once, in the first round, at a middle slew and the lightest load
        if (round == 0)
            deck.points.push_back({deck::PointKind::Capacitance, arc.pin, arc.side, arc.sense,
                                   arc.slews[arc.slews.size() / 2], arc.loads.front()});
    }
    if (deck.points.empty()) return "";
    return deck::timing_deck(deck);
}

void check_output_level(const liberty::KitCell& kit, const std::string& output, const logic::Assignment& state,
                        double level, double vdd, const std::string& where)
{
    // A floating output has no level to check
    const auto three_state = kit.three_state.find(output);
    if (three_state != kit.three_state.end() && logic::Expression::parse(three_state->second)->evaluate(state)) return;
    bool inverted = false;
    const bool stored = liberty::stored_output(kit, output, inverted);
    const auto function = kit.functions.find(output);
    if (!stored && function == kit.functions.end()) throw Error(where + ": " + output + " has no function");
    const bool high = stored ? state.at(output) != inverted : logic::Expression::parse(function->second)->evaluate(state);
    const double rail = high ? vdd : 0.0;
    if (!timing::near_rail(level, rail, vdd, 0.1))
        throw Error(where + " leaves " + output + " at " + format_number(level) + " V, not within 10% of " +
                    format_number(rail) + " V" + (stored ? ": the stored state flipped" : ""));
}

bool is_operating_point(const std::vector<double>& supply_currents, const std::vector<double>& input_currents)
{
    if (supply_currents.size() < 2) throw Error("too few supply currents to balance");
    double sum = 0, largest = 0;
    for (const auto* currents : {&supply_currents, &input_currents})
        for (double current : *currents) {
            if (!std::isfinite(current)) return false;
            sum += current;
            largest = std::max(largest, std::fabs(current));
        }
    const double allowed = std::max(balance_fraction * largest, balance_floor);
    if (std::fabs(sum) > allowed) return false;
    for (double current : input_currents)
        if (std::fabs(current) > input_limit) return false;
    return true;
}

namespace {

// Rows of one result table, each checked to be an operating point with its outputs at their levels
std::vector<LeakageRow> leakage_rows(const CellContext& context, const Tsv& table, const std::string& path,
                                     bool allow_unsolved)
{
    const auto pins = liberty::state_pins(context.kit);
    std::vector<LeakageRow> rows;
    for (size_t r = 0; r < table.rows.size(); ++r) {
        if (table.at(r, "grid") != "0" || table.at(r, "sample") != "0") continue;
        LeakageRow row;
        row.supply = table.number(r, "supply");
        const double vdd = row.supply;
        row.temperature = table.at(r, "temp");
        row.when = table.at(r, "state");
        row.vpwr = -table.number(r, "i_vpwr") * vdd;
        row.vpb = -table.number(r, "i_vpb") * vdd;
        const auto state = logic::parse_when(row.when, pins);
        if (!context.kit.flops.empty())
            row.hold = -(table.number(r, "i_hold_high") + table.number(r, "i_hold_low")) * hold_level(context, state, vdd);
        const std::string where = path + ": state " + row.when + " at " + table.at(r, "supply") + " V, " +
                                  row.temperature + " C";
        std::vector<double> supplies, inputs;
        for (const auto& column : table.header) {
            if (!starts_with(column, "i_")) continue;
            const bool input = std::find(context.kit.inputs.begin(), context.kit.inputs.end(), column.substr(2)) !=
                               context.kit.inputs.end();
            (input ? inputs : supplies).push_back(table.number(r, column));
        }
        row.solved = is_operating_point(supplies, inputs);
        if (!row.solved && !allow_unsolved)
            throw Error(where + ": ngspice gave no operating point (the source currents do not balance, or an "
                        "input draws current)");
        if (row.solved)
            check_output_level(context.kit, context.output, state, table.number(r, "v_" + context.output), vdd, where);
        rows.push_back(row);
    }
    if (rows.empty()) throw Error(path + ": no nominal leakage rows");
    return rows;
}

}  // namespace

std::vector<LeakageRow> read_leakage(const CellContext& context, const std::string& run_dir, bool allow_unsolved)
{
    const std::string path = run_dir + "/" + deck::leak_tag + ".tsv";
    const std::string low_path = run_dir + "/" + deck::gmin_tag + ".tsv";
    for (const auto& file : {path, low_path})
        if (!file_exists(file)) throw Error("leakage results " + file + " are missing");
    auto rows = leakage_rows(context, read_tsv(path), path, allow_unsolved);
    const auto low = leakage_rows(context, read_tsv(low_path), low_path, allow_unsolved);
    if (low.size() != rows.size()) throw Error(low_path + ": not one row for each of " + path);
    for (size_t i = 0; i < rows.size(); ++i) {
        if (low[i].when != rows[i].when || low[i].temperature != rows[i].temperature || low[i].supply != rows[i].supply)
            throw Error(low_path + ": rows out of step with " + path);
        rows[i].gmin_shift = rows[i].solved && low[i].solved ? low[i].total() / rows[i].total() - 1 : NAN;
    }
    return rows;
}

namespace {

std::string nw(double watts)
{
    return format_general(watts * 1e9, 4);
}

// Measured by a probe of a21oi_2 at 125 and 150 C on tt_mm (nominal) and tt_leak; its decks are not committed
std::string vpb_note()
{
    return "The VPB part is the n-well current times the supply, printed in fW. A part of a few fW or less, of "
           "either sign, can be rounding noise of the solver rather than current. The models give every pfet 50 ohm "
           "body resistors, so the VPB source current is the difference of terms near 0.036 A, which double "
           "precision resolves only in steps of 2^-57 A (0.0125 fW at 1.8 V). A probe of a21oi_2 at 125 and 150 C, "
           "on tt_mm nominal and on tt_leak with Sparse 1.3 at abstol 1e-20 A and reltol 1e-6, found every negative "
           "or near-zero part an exact multiple of that step. abstol (1e-22 to 1e-18 A) and reltol left it unchanged "
           "to the last digit, while gmin and the KLU solver moved it to other multiples. With 1 Gohm body resistors "
           "the same states drew 0.3 to 3 aW from VPB, positive, because Y and the internal nodes sit 0.06 to 1.5 uV "
           "below the well and no p+ node lies above it.";
}

std::string fw(double watts)
{
    return format_fixed(watts * 1e15, 3);
}

std::string ps(double seconds)
{
    return format_fixed(seconds * 1e12, 2);
}

std::string list_ns(const std::vector<double>& values)
{
    std::vector<std::string> parts;
    for (double value : values) parts.push_back(format_general(value * 1e9, 4));
    return join(parts, ", ");
}

std::string list_ff(const std::vector<double>& values)
{
    std::vector<std::string> parts;
    for (double value : values) parts.push_back(format_general(value * 1e15, 4));
    return join(parts, ", ");
}

std::string added(const std::vector<double>& start, const std::vector<double>& final, double scale)
{
    std::vector<std::string> parts;
    for (double value : final)
        if (std::find(start.begin(), start.end(), value) == start.end())
            parts.push_back(format_general(value * scale, 4));
    return parts.empty() ? "none" : join(parts, ", ");
}

std::string sense_name(logic::Sense sense)
{
    switch (sense) {
    case logic::Sense::Positive: return "positive_unate";
    case logic::Sense::Negative: return "negative_unate";
    case logic::Sense::None: return "non_unate";
    }
    return "non_unate";
}

}  // namespace

std::string leakage_section(const CellContext& context, const std::vector<LeakageRow>& written,
                            const std::optional<std::vector<LeakageRow>>& combined, const std::string& elsewhere)
{
    const bool held = !context.kit.flops.empty();
    const std::string written_models = leakage_models(context, "leakage_corner").description();
    const std::string combined_models = leakage_models(context, "combined").description();
    std::string out = "## Leakage\n\n";
    out += "Each state is one operating point of the nominal device (sample 0, mismatch off) with static inputs, one "
           "script per model family. The leakage corner (" + written_models + ") gives the figures that the Liberty "
           "carries";
    out += combined ? ", and the combined library (" + combined_models + ") is printed beside it."
                    : ". The combined library (" + combined_models + ") is not run for this report; " + elsewhere + ".";
    out += " The Liberty value of a state is the sum of the VPWR and VPB parts" +
           std::string(held ? " and the held latch node's part" : "") + ", written under related_pg_pin VPWR.";
    if (held)
        out += " In each state of the flip-flop one latch storage node is held at its stored level by an ideal source, "
               "whose power stands in for the latch's own pull-up and is added to the state; Q is read back in every "
               "state.";
    out += " The gmin column gives how far the state's leakage moves when gmin falls from 1e-15 to 1e-16 S; a move "
           "beyond " + format_fixed(100 * gmin_flag, 0) + "% is flagged, because the solver's own conductance then "
           "carries that share of the figure.";
    out += "\n\n| state | temperature (C) | VPWR (nW) | VPB (fW) |" + std::string(held ? " held node (nW) |" : "") +
           " sum (nW) | gmin |" + (combined ? " combined library (nW) | leakage corner over combined |" : "") +
           "\n|---|---|---|---|" + (held ? "---|" : "") + "---|---|" + (combined ? "---|---|" : "") + "\n";
    for (const auto& row : written) {
        out += "| " + row.when + " | " + row.temperature + " | " + nw(row.vpwr) + " | " + fw(row.vpb) + " | " +
               (held ? nw(row.hold) + " | " : "") + nw(row.total()) + " | " + format_fixed(100 * row.gmin_shift, 2) +
               "%" + (std::fabs(row.gmin_shift) > gmin_flag ? " flagged" : "") + " |";
        if (combined) {
            const auto twin = std::find_if(combined->begin(), combined->end(), [&](const LeakageRow& other) {
                return other.when == row.when && other.temperature == row.temperature;
            });
            if (twin == combined->end())
                throw Error(context.cell + ": the combined library's run lacks " + row.when + " at " + row.temperature +
                            " C");
            out += " " + nw(twin->total()) + " | " + format_general(row.total() / twin->total(), 3) + " |";
        }
        out += "\n";
    }
    out += "\n" + vpb_note() + "\n\n";
    return out;
}

std::map<std::string, liberty::LeakageStatistics> read_anchor(const CellContext& context, const std::string& path)
{
    if (!file_exists(path)) throw Error("anchor table " + path + " is missing");
    const auto rows = model::read_model_table(read_tsv(path), path);
    const double temperature = context.corner_name.temperature;

    // Take the cell's rows at the corner's section, supply and temperature
    std::map<std::string, liberty::LeakageStatistics> figures;
    std::set<double> temperatures;
    for (const auto& row : rows) {
        const auto& identity = row.identity;
        if (identity.library != context.library.key || identity.kind != context.kind || identity.cell != context.cell ||
            identity.section != context.corner_name.process ||
            std::fabs(identity.supply - context.corner_name.voltage) > 1e-9)
            continue;
        if (row.dpoly_nm != 0 || row.dactive_nm != 0)
            throw Error(path + ": the anchor holds grid point dpoly " + format_number(row.dpoly_nm) + " nm, dactive " +
                        format_number(row.dactive_nm) + " nm; it must hold the centre alone");
        temperatures.insert(row.temp);
        if (std::fabs(row.temp - temperature) > 1e-9) continue;
        const auto known = std::find(context.kit.leakage_whens.begin(), context.kit.leakage_whens.end(), row.state);
        if (known == context.kit.leakage_whens.end())
            throw Error(path + ": state " + row.state + " is not a leakage state of " + context.cell);
        if (!figures.emplace(row.state, liberty::LeakageStatistics{row.mean_watts, row.nominal_watts, row.sigma_log10,
                                                                   row.skewness_log10})
                 .second)
            throw Error(path + ": state " + row.state + " of " + context.cell + " at " + format_number(temperature) +
                        " C is listed twice");
    }
    if (temperatures.empty())
        throw Error(path + " has no row of " + context.cell + " (" + context.library.key + ", " + context.kind +
                    " netlist) at " + context.corner_name.process + " " + format_number(context.corner_name.voltage) +
                    " V");
    if (figures.empty()) {
        std::vector<std::string> held;
        for (double value : temperatures) held.push_back(format_number(value));
        throw Error(path + " has no row of " + context.cell + " at " + format_number(temperature) + " C (it holds " +
                    join(held, ", ") + " C)");
    }
    for (const auto& when : context.kit.leakage_whens)
        if (!figures.count(when))
            throw Error(path + ": state " + when + " of " + context.cell + " at " + format_number(temperature) +
                        " C is missing");
    return figures;
}

ArcVerdict judge_arc(const std::vector<timing::BetweenError>& errors, const timing::Limits& limits)
{
    if (errors.empty()) throw Error("no between-point error to judge the arc by");
    if (!(limits.absolute > 0)) throw Error("the sign-off bound needs a positive floor in seconds");

    // Rank each error by the share of its allowance that it uses
    std::vector<double> shares;
    for (const auto& error : errors) {
        if (!std::isfinite(error.model) || !std::isfinite(error.simulated))
            throw Error(error.table + " at " + format_number(error.slew) + " s, " + format_number(error.load) +
                        " F has no finite between-point error");
        const double allowed = std::max(std::fabs(error.simulated) * limits.pct / 100.0, limits.absolute);
        shares.push_back(std::fabs(error.model - error.simulated) / allowed);
    }
    const size_t index = timing::greatest(shares);
    const auto& worst = errors[index];

    ArcVerdict verdict;
    verdict.share = shares[index];
    verdict.missed = verdict.share > 1.0;
    verdict.error = ps(worst.model - worst.simulated) + " ps (" +
                    format_fixed(100.0 * (worst.model - worst.simulated) / worst.simulated, 2) + "%)";
    verdict.at = worst.table + " at " + format_general(worst.slew * 1e9, 4) + " ns, " +
                 format_general(worst.load * 1e15, 4) + " fF";
    if (verdict.missed) verdict.miss = verdict.error + " " + verdict.at;
    return verdict;
}

CellResult build_cell(const CellContext& context, const std::string& leakage_dir, const std::string& combined_dir,
                      const std::vector<std::string>& timing_dirs, const std::string& anchor_path,
                      const std::string& elsewhere)
{
    if (combined_dir.empty() == elsewhere.empty())
        throw Error("give either the combined library's leakage run or where its figures are");
    if (timing_dirs.empty()) throw Error("no timing rounds given");
    CellResult result;
    liberty::CellModel& model = result.model;
    model.name = context.cell;
    model.area = liberty::lef_area(read_file(context.library.lef), context.cell);
    model.inputs = context.kit.inputs;
    model.output = context.output;
    model.function = context.function;
    const std::string corner_temperature = format_number(context.corner_name.temperature);
    std::string& report = result.report;

    // Leakage at the corner from the leakage corner, the combined library's beside it in the report
    const double corner_supply = context.corner_name.voltage;
    const auto reported = [&](const std::vector<LeakageRow>& rows) {
        std::vector<LeakageRow> kept;
        for (const auto& row : rows)
            if (std::fabs(row.supply - corner_supply) < 1e-9 &&
                (!context.shipped_corner || row.temperature == corner_temperature))
                kept.push_back(row);
        return kept;
    };
    const auto leakage = reported(read_leakage(context, leakage_dir));
    std::optional<std::vector<LeakageRow>> combined;
    if (!combined_dir.empty()) combined = reported(read_leakage(context, combined_dir));
    bool extrapolated = context.corner_name.temperature > model_temperature_limit;
    for (const auto& row : leakage) {
        extrapolated = extrapolated || parse_number(row.temperature, "leakage temperature") > model_temperature_limit;
        // The held node's source stands in for a latch pull-up on VPWR
        if (row.temperature == corner_temperature) model.leakage.push_back({row.when, row.vpwr + row.hold, row.vpb, {}});
    }
    if (model.leakage.size() != context.kit.leakage_whens.size())
        throw Error("leakage run has " + std::to_string(model.leakage.size()) + " states at " + corner_temperature +
                    " C, the kit " + std::to_string(context.kit.leakage_whens.size()));

    // Attach the anchor's statistics; its sample 0 must repeat the leakage run's nominal device
    if (!anchor_path.empty()) {
        const auto anchor = read_anchor(context, anchor_path);
        for (auto& group : model.leakage) {
            const auto& figures = anchor.at(group.when);
            const double nominal = group.vpwr + group.vpb;
            if (std::fabs(figures.nominal_watts / nominal - 1) > anchor_nominal_tolerance)
                throw Error(anchor_path + ": sample 0 of " + context.cell + " " + group.when + " at " +
                            corner_temperature + " C is " + format_general(figures.nominal_watts, 6) +
                            " W, the leakage run " + leakage_dir + " gives " + format_general(nominal, 6) +
                            " W; the two differ by more than " + format_number(100 * anchor_nominal_tolerance) + "%");
            group.statistics = figures;
        }
    }
    report += leakage_section(context, leakage, combined, elsewhere);
    if (!anchor_path.empty()) {
        report += "### Anchor\n\nThe Liberty value of each state is mean_w of the anchor table " + anchor_path +
                  ", the mean over local mismatch on " + leakage_models(context, "leakage_corner").description() +
                  " at the grid centre and " + corner_temperature + " C, and the group carries the figures below "
                  "as nominal_value, sigma_log10 and skewness_log10. The anchor's sample 0 agrees with the nominal "
                  "run above within " + format_number(100 * anchor_nominal_tolerance) + "%.\n\n";
        report += "| state | nominal_value (nW) | value, mean_w (nW) | mean over nominal | sigma_log10 | "
                  "skewness_log10 |\n|---|---|---|---|---|---|\n";
        for (const auto& group : model.leakage) {
            const auto& figures = *group.statistics;
            report += "| " + group.when + " | " + nw(figures.nominal_watts) + " | " + nw(figures.mean_watts) + " | " +
                      format_fixed(figures.mean_watts / figures.nominal_watts, 3) + " | " +
                      format_fixed(figures.sigma_log10, 4) + " | " + format_fixed(figures.skewness_log10, 3) + " |\n";
        }
        report += "\n";
    }

    // Timing tables on the last grid that every round completed
    const auto arcs = cell_arcs(context);
    const auto measured = read_measured(context, arcs, timing_dirs);
    const auto grids = grids_after(arcs, measured, timing_dirs.size() - 1, refinement_limits());
    report += "## Timing\n\n";
    report += "Each arc is one related pin in one side state. A pin with more than one sensitising side state gets "
              "one timing group per state, with that state as its when string. Index values start from the kit's "
              "template for the cell. Each round simulates the midpoint of every interval and every centre, and adds "
              "a point where bilinear interpolation misses 2.5% or 1 ps, whichever is larger. " +
              std::to_string(timing_dirs.size()) + " rounds ran.\n\n";
    report += "| arc | sense | slews (ns) | loads (fF) | slews added (ns) | loads added (fF) | "
              "worst between-point error | at |\n|---|---|---|---|---|---|---|---|\n";
    double max_slew = 0, max_load = 0;
    struct Ranked {
        std::string pin;
        double delay;
        liberty::TimingArc arc;
    };
    std::vector<Ranked> ranked;
    for (size_t a = 0; a < arcs.size(); ++a) {
        const auto& arc = arcs[a];
        const auto& grid = grids[a];
        const auto tables = timing::arc_tables(arc, grid.slews, grid.loads, measured);
        liberty::TimingArc written;
        written.related_pin = arc.pin;
        written.when = arc.only_state ? "" : arc.side_text;
        written.sdf_cond = arc.only_state ? "" : logic::format_sdf_cond(arc.side, context.kit.inputs);
        written.sense = sense_name(arc.sense);
        written.cell_rise = tables.cell_rise;
        written.cell_fall = tables.cell_fall;
        written.rise_transition = tables.rise_transition;
        written.fall_transition = tables.fall_transition;

        const auto errors = timing::between_errors(arc, grid.slews, grid.loads, measured, signoff_limits());
        const auto verdict = judge_arc(errors, signoff_limits());
        const std::string name = arc.pin + " to " + context.output + (arc.only_state ? "" : " when " + arc.side_text);
        report += "| " + name + " | " + written.sense + " | " + list_ns(grid.slews) + " | " + list_ff(grid.loads) +
                  " | " + added(arc.slews, grid.slews, 1e9) + " | " + added(arc.loads, grid.loads, 1e15) + " | " +
                  verdict.error + " | " + verdict.at + (verdict.missed ? ", left out" : "") + " |\n";
        // An arc that misses the sign-off bound after the last round is left out and listed
        if (verdict.missed) {
            const std::string key = "missed:" + context.cell + "/" + context.corner + "/" + arc.pin + "-" +
                                    context.output + (arc.only_state ? "" : "@" + arc.side_text);
            result.misses.push_back({key, verdict.miss});
            continue;
        }
        // Rank the side states of a pin by their delay at the middle of the kit's index
        const double middle_slew = arc.slews[arc.slews.size() / 2];
        const double middle_load = arc.loads[arc.loads.size() / 2];
        const double rank = tables.cell_rise.interpolate(middle_slew, middle_load) +
                            tables.cell_fall.interpolate(middle_slew, middle_load);
        ranked.push_back({arc.pin, rank, written});
        max_slew = std::max(max_slew, grid.slews.back());
        max_load = std::max(max_load, grid.loads.back());
    }
    // Write a pin's slowest side state first, because ABC reads only the first group of a pin
    for (const auto& pin : context.kit.inputs) {
        std::vector<const Ranked*> groups;
        std::vector<double> delays;
        for (const auto& entry : ranked)
            if (entry.pin == pin) {
                groups.push_back(&entry);
                delays.push_back(entry.delay);
            }
        for (size_t index : timing::slowest_first(delays)) model.arcs.push_back(groups[index]->arc);
    }
    model.max_transition = max_slew;
    model.max_capacitance = max_load;
    report += "\nThe between-point error is the interpolated table less a direct simulation, over every midpoint and "
              "centre of the final grid. An arc that misses the sign-off bound of 5% or 2 ps is left out of the Liberty "
              "and listed in signoff/pending.\n\n";

    // Pin capacitance, charge over swing, averaged over the sensitising side states
    const std::string cap_path = timing_dirs.front() + "/OMBER_CAP.tsv";
    if (!file_exists(cap_path)) throw Error("capacitance results " + cap_path + " are missing");
    const Tsv caps = read_tsv(cap_path);
    const double vdd = context.corner_name.voltage;
    std::map<std::string, std::vector<double>> rises, falls;
    for (size_t r = 0; r < caps.rows.size(); ++r) {
        const std::string& pin = caps.at(r, "pin");
        rises[pin].push_back(-caps.number(r, "charge_in_rise") / vdd);
        falls[pin].push_back(caps.number(r, "charge_in_fall") / vdd);
    }
    report += "## Pin capacitance\n\nCharge drawn from the input source over a full edge, divided by the swing, "
              "averaged over the side states that sensitise the pin.\n\n";
    report += "| pin | rise (fF) | fall (fF) | side states |\n|---|---|---|---|\n";
    for (const auto& pin : context.kit.inputs) {
        if (!rises.count(pin)) throw Error(cap_path + ": no capacitance rows for " + pin);
        liberty::PinCapacitance cap;
        for (double value : rises[pin]) cap.rise += value / rises[pin].size();
        for (double value : falls[pin]) cap.fall += value / falls[pin].size();
        if (cap.rise <= 0 || cap.fall <= 0) throw Error(context.cell + ": capacitance of " + pin + " is not positive");
        model.capacitance[pin] = cap;
        report += "| " + pin + " | " + format_general(cap.rise * 1e15, 4) + " | " + format_general(cap.fall * 1e15, 4) +
                  " | " + std::to_string(rises[pin].size()) + " |\n";
    }
    report += "\n";
    if (extrapolated && context.corner_name.temperature <= model_temperature_limit)
        report = extrapolation_note() + "\n\n" + report;
    return result;
}

}  // namespace omber::flow
