// Decks and Liberty cells of one cell and corner
#include "flow/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "corners/report.hpp"
#include "deck/decks.hpp"
#include "logic/function.hpp"

namespace omber::flow {

timing::Limits refinement_limits()
{
    return {2.5, 1e-12};
}

timing::Limits signoff_limits()
{
    return {5.0, 2e-12};
}

std::string leakage_deck_text(const CellContext& context, const std::string& deck_dir,
                              const std::vector<double>& temperatures)
{
    deck::LeakageDeck deck;
    deck.setup = cell_setup(context, deck_dir,
                            "omber leakage " + context.cell + " " + context.corner_name.process + " " +
                                format_number(context.corner_name.voltage) + " V");
    deck.temperatures = temperatures;
    deck.states = logic::all_states(context.kit.inputs);
    return deck::leakage_deck(deck);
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
    deck.setup = cell_setup(context, deck_dir, "omber timing " + context.cell + " " + context.corner + " round " +
                                                   std::to_string(round));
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

std::vector<LeakageRow> read_leakage(const CellContext& context, const std::string& run_dir)
{
    const std::string path = run_dir + "/OMBER_LEAK.tsv";
    if (!file_exists(path)) throw Error("leakage results " + path + " are missing");
    const Tsv table = read_tsv(path);
    const auto function = logic::Expression::parse(context.function);
    const double vdd = context.corner_name.voltage;
    std::vector<LeakageRow> rows;
    for (size_t r = 0; r < table.rows.size(); ++r) {
        if (table.at(r, "grid") != "0" || table.at(r, "sample") != "0") continue;
        LeakageRow row;
        row.temperature = table.at(r, "temp");
        row.when = table.at(r, "state");
        row.vpwr = -table.number(r, "i_vpwr") * vdd;
        row.vpb = -table.number(r, "i_vpb") * vdd;
        const auto state = logic::parse_when(row.when, context.kit.inputs);
        const double rail = function->evaluate(state) ? vdd : 0.0;
        const double level = table.number(r, "v_" + context.output);
        if (!timing::near_rail(level, rail, vdd, 0.1))
            throw Error(path + ": state " + row.when + " at " + row.temperature + " C leaves " + context.output + " at " +
                        format_number(level) + " V, not within 10% of " + format_number(rail) + " V");
        rows.push_back(row);
    }
    if (rows.empty()) throw Error(path + ": no nominal leakage rows");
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
    return "The VPB part is the n-well current times the supply, printed in fW. A value within 1 fW of zero, of "
           "either sign, is rounding noise of the solver and no current. The models give every pfet 50 ohm body "
           "resistors, so the VPB source current is the difference of terms near 0.036 A, which double precision "
           "resolves only in steps of 2^-57 A (0.0125 fW at 1.8 V). A probe of this cell at 125 and 150 C, on tt_mm "
           "nominal and on tt_leak, found every such value an exact multiple of that step. abstol (1e-22 to 1e-18) "
           "and reltol left it unchanged to the last digit, while gmin and the KLU solver moved it to other multiples. "
           "With 1 Gohm body resistors the same states drew 0.3 to 3 aW from VPB, positive, because Y and the "
           "internal nodes sit 0.06 to 1.5 uV below the well and no p+ node lies above it.";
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

CellResult build_cell(const CellContext& context, const std::string& leakage_dir,
                      const std::vector<std::string>& timing_dirs)
{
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

    // Leakage at the corner, with both parts kept for the report
    const auto leakage = read_leakage(context, leakage_dir);
    bool extrapolated = context.corner_name.temperature > model_temperature_limit;
    for (const auto& row : leakage) {
        extrapolated = extrapolated || parse_number(row.temperature, "leakage temperature") > model_temperature_limit;
        if (row.temperature == corner_temperature) model.leakage.push_back({row.when, row.vpwr, row.vpb});
    }
    if (model.leakage.size() != logic::all_states(context.kit.inputs).size())
        throw Error("leakage run has " + std::to_string(model.leakage.size()) + " states at " + corner_temperature +
                    " C");

    report += "## Leakage\n\n";
    report += "Each state is one operating point of the nominal device (sample 0, mismatch off) with static inputs. "
              "The Liberty value of a state is the sum of the VPWR and VPB parts, written under related_pg_pin VPWR.\n\n";
    report += "| state | temperature (C) | VPWR (nW) | VPB (fW) | sum (nW) |\n|---|---|---|---|---|\n";
    for (const auto& row : leakage)
        report += "| " + row.when + " | " + row.temperature + " | " + nw(row.vpwr) + " | " + fw(row.vpb) + " | " +
                  nw(row.vpwr + row.vpb) + " |\n";
    report += "\n" + vpb_note() + "\n\n";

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
        // Pick the error that uses most of its allowance
        const timing::BetweenError* worst = nullptr;
        double worst_excess = 0;
        if (!errors.empty()) {
            std::vector<double> excesses;
            for (const auto& error : errors) {
                const double allowed = std::max(std::fabs(error.simulated) * signoff_limits().pct / 100.0,
                                                signoff_limits().absolute);
                excesses.push_back(std::fabs(error.model - error.simulated) / allowed);
            }
            const size_t index = timing::greatest(excesses);
            worst = &errors[index];
            worst_excess = excesses[index];
        }
        const std::string name = arc.pin + " to " + context.output + (arc.only_state ? "" : " when " + arc.side_text);
        std::string worst_text = "-", worst_at = "-";
        bool missed = false;
        if (worst) {
            worst_text = ps(worst->model - worst->simulated) + " ps (" +
                         format_fixed(100.0 * (worst->model - worst->simulated) / worst->simulated, 2) + "%)";
            worst_at = worst->table + " at " + format_general(worst->slew * 1e9, 4) + " ns, " +
                       format_general(worst->load * 1e15, 4) + " fF";
            missed = worst_excess > 1.0;
        }
        report += "| " + name + " | " + written.sense + " | " + list_ns(grid.slews) + " | " + list_ff(grid.loads) +
                  " | " + added(arc.slews, grid.slews, 1e9) + " | " + added(arc.loads, grid.loads, 1e15) + " | " +
                  worst_text + " | " + worst_at + (missed ? ", left out" : "") + " |\n";
        // An arc that misses the sign-off bound after the last round is left out and listed
        if (missed) {
            const std::string key = "missed:" + context.cell + "/" + context.corner + "/" + arc.pin + "-" +
                                    context.output + (arc.only_state ? "" : "@" + arc.side_text);
            result.misses.push_back({key, worst_text + " " + worst_at});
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
    if (extrapolated)
        report = extrapolation_note() + "\n\n" + report;
    return result;
}

}  // namespace omber::flow
