// Leakage and timing deck generators
#include "deck/decks.hpp"

#include <algorithm>
#include <map>

#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/template.hpp"

namespace omber::deck {

std::string source_name(const std::string& pin)
{
    return "V" + pin;
}

std::string side_key(const logic::Assignment& side, const std::vector<std::string>& inputs)
{
    std::vector<std::string> others;
    for (const auto& input : inputs)
        if (side.count(input)) others.push_back(input);
    if (others.size() != side.size()) throw Error("side state names a pin that is not an input");
    return others.empty() ? "-" : logic::format_when(side, others);
}

namespace {

const std::string solver_gmin = "1e-15";
const std::string low_gmin = "1e-16";

// Template values that every cell deck shares
std::map<std::string, std::string> cell_values(const CellSetup& setup, const std::string& expect)
{
    return {{"title", setup.title},     {"expect", expect},         {"models", setup.models},
            {"netlist", setup.netlist}, {"ports", join(setup.ports, " ")},
            {"cell", setup.cell},       {"vdd", format_number(setup.vdd)}};
}

void check_setup(const CellSetup& setup)
{
    if (setup.vdd <= 0) throw Error("deck for " + setup.cell + ": supply must be positive");
    if (setup.models.empty()) throw Error("deck for " + setup.cell + ": no device models");
    for (const auto& pin : setup.inputs)
        if (std::find(setup.ports.begin(), setup.ports.end(), pin) == setup.ports.end())
            throw Error("deck for " + setup.cell + ": input " + pin + " is not a port");
    for (const auto& supply : {"VPWR", "VPB", "VGND", "VNB"})
        if (std::find(setup.ports.begin(), setup.ports.end(), supply) == setup.ports.end())
            throw Error("deck for " + setup.cell + ": no supply port " + supply);
}

// Result fields of every leakage op after the supply currents: outputs, input currents and any extra values
void result_fields(const CellSetup& setup, const std::vector<std::pair<std::string, std::string>>& extra_values,
                   std::vector<std::string>& values, std::vector<std::string>& value_fields)
{
    for (const auto& output : setup.outputs) {
        values.push_back("$&v(" + output + ")");
        value_fields.push_back("v_" + output);
    }
    for (const auto& pin : setup.inputs) {
        values.push_back("$&i(" + source_name(pin) + ")");
        value_fields.push_back("i_" + pin);
    }
    for (const auto& [field, expression] : extra_values) {
        values.push_back("$&" + expression);
        value_fields.push_back(field);
    }
}

}  // namespace

std::string leakage_deck(const LeakageDeck& deck)
{
    const CellSetup& setup = deck.setup;
    check_setup(setup);
    if (deck.conditions.empty()) throw Error("leakage deck: no supply");
    if (deck.states.empty()) throw Error("leakage deck: no states");

    std::string sources = deck.input_sources;
    if (sources.empty())
        for (const auto& pin : setup.inputs) sources += source_name(pin) + " " + pin + " 0 0\n";

    std::vector<std::string> state_names, values, value_fields;
    result_fields(setup, deck.extra_values, values, value_fields);
    for (const auto& state : deck.states) {
        if (state.name.empty() || state.name.find_first_of(" \t\",") != std::string::npos)
            throw Error("leakage deck: state name '" + state.name + "' must be one word without commas");
        state_names.push_back(state.name);
    }

    std::string fields = "keys=grid,sample,supply,temp,state values=i_vpwr,i_vpb,i_vgnd,i_vnb";
    if (!value_fields.empty()) fields += "," + join(value_fields, ",");
    std::string expect = std::string("*@ ") + leak_tag + " " + fields + "\n*@ " + gmin_tag + " " + fields;

    // Each supply: a reset that brings it into the circuit, then every temperature and state
    const std::string state_template = load_template("leakage_state.sp");
    const std::string condition_template = load_template("leakage_condition.sp");
    std::string conditions;
    std::vector<double> supplies;
    for (const auto& condition : deck.conditions) {
        if (!(condition.supply > 0)) throw Error("leakage deck: supply must be positive");
        if (condition.temperatures.empty()) throw Error("leakage deck: no temperatures");
        if (std::find(supplies.begin(), supplies.end(), condition.supply) != supplies.end())
            throw Error("leakage deck: supply " + format_number(condition.supply) + " given twice");
        supplies.push_back(condition.supply);
        const std::string supply = format_number(condition.supply);
        std::vector<std::string> temperatures;
        for (double temperature : condition.temperatures) temperatures.push_back(format_number(temperature));

        std::string states;
        for (const auto& state : deck.states) {
            // Every op starts from a fresh circuit, because a stepping recovery leaves its gmin on every
            // node in the ops after it until a reset
            std::string inputs;
            if (state.lines.empty()) {
                for (const auto& pin : setup.inputs) {
                    const auto found = state.inputs.find(pin);
                    if (found == state.inputs.end()) throw Error("leakage deck: state " + state.name + " lacks " + pin);
                    inputs += "\nalter " + source_name(pin) + " dc=" + (found->second ? supply : "0");
                }
            }
            const auto fresh = [&](const std::string& gmin) {
                return "reset\n" + solver_options(gmin) + "\noption temp=$temperature" + inputs;
            };
            states += fill(state_template,
                           {{"setup", (state.lines.empty() ? "" : state.lines + "\n") + fresh(solver_gmin)},
                            {"low_gmin_setup", fresh(low_gmin)}, {"grid", "0"}, {"sample", "0"},
                            {"state", state.name}, {"values", join(values, " ")}},
                           "leakage_state.sp");
        }
        if (!states.empty() && states.back() == '\n') states.pop_back();
        if (!deck.before_states.empty()) states = deck.before_states + "\n" + states;
        conditions += fill(condition_template,
                           {{"supply", supply}, {"temperatures", join(temperatures, " ")}, {"states", states}},
                           "leakage_condition.sp");
        for (const std::string tag : {leak_tag, gmin_tag})
            expect += "\n*@ " + tag + " grid=0 sample=0 supply=" + supply + " temp=" + join(temperatures, ",") +
                      " state=" + join(state_names, ",");
    }
    if (!conditions.empty() && conditions.back() == '\n') conditions.pop_back();

    // Run the nominal device as sample 0
    const std::string samples = fill(load_template("leakage_sample.sp"),
                                     {{"sample", "0"}, {"mismatch", "alterparam MC_MM_SWITCH=0"},
                                      {"conditions", conditions}},
                                     "leakage_sample.sp");

    auto template_values = cell_values(setup, expect);
    template_values["vdd"] = format_number(deck.conditions.front().supply);
    template_values["input_sources"] = sources;
    template_values["parameters"] = deck.parameters;
    template_values["fixtures"] = deck.fixtures;
    template_values["samples"] = samples;
    return fill(load_template("leakage.sp"), template_values, "leakage.sp");
}

const SpecifiedGrid& specified_grid()
{
    static const SpecifiedGrid grid = {
        {-5.5, -2.75, 0, 2.75, 5.5},
        {-22.5, -11.25, 0, 11.25, 22.5},
        {{"dpoly", -4.125,
          "log10 leakage of the a21oi_2 pull-up-off states bends at the short-length end, and over the interval from "
          "dpoly -5.5 to -2.75 nm the interpolation gave 0.5068 nW against 0.4736 nW direct at -4.125 nm "
          "(!A1&!A2&B1, tt, 125 C), +7.0% against the bound of 5% (design review, finding R10)"}}};
    return grid;
}

std::vector<GridPoint> cd_grid(const std::string& name)
{
    if (name == "centre") return {{0, 0}};
    if (name != "full") throw Error("unknown grid '" + name + "' (known: full, centre)");

    // Merge the added offsets into the specification's axes
    const auto& specified = specified_grid();
    std::vector<double> poly = specified.dpoly_nm, active = specified.dactive_nm;
    for (const auto& added : specified.added) (added.axis == "dpoly" ? poly : active).push_back(added.offset_nm);
    std::sort(poly.begin(), poly.end());
    std::sort(active.begin(), active.end());
    std::vector<GridPoint> grid;
    for (double dpoly : poly)
        for (double dactive : active) grid.push_back({dpoly, dactive});
    return grid;
}

std::string grid_table(const std::vector<GridPoint>& grid)
{
    std::string text = "grid\tdpoly_nm\tdactive_nm\n";
    for (size_t g = 0; g < grid.size(); ++g)
        text += std::to_string(g) + "\t" + format_number(grid[g].dpoly_nm) + "\t" + format_number(grid[g].dactive_nm) + "\n";
    return text;
}

namespace {

std::string card_value(double metres)
{
    return format_general(metres, 10);
}

// Read lint and wint of every card into vectors, and the fields that print them
std::string read_back(const std::vector<CdCard>& cards, std::string& printed)
{
    std::string lines;
    printed.clear();
    for (const auto& card : cards)
        for (const std::string parameter : {"lint", "wint"}) {
            const std::string vector = parameter + "_" + card.field;
            lines += "let " + vector + " = @" + card.card + "[" + parameter + "]\n";
            printed += " $&" + vector;
        }
    lines.pop_back();
    return lines;
}

std::string comma_list(long first, long last)
{
    std::vector<std::string> values;
    for (long value = first; value <= last; ++value) values.push_back(std::to_string(value));
    return join(values, ",");
}

}  // namespace

std::string variability_deck(const VariabilityDeck& deck)
{
    const LeakageDeck& leakage = deck.leakage;
    const CellSetup& setup = leakage.setup;
    check_setup(setup);
    if (leakage.conditions.empty()) throw Error("variability deck: no supply");
    if (leakage.states.empty()) throw Error("variability deck: no states");
    if (deck.grid.empty()) throw Error("variability deck: no grid points");
    const bool offsets = !deck.cards.empty();
    if (!offsets)
        for (const auto& point : deck.grid)
            if (point.dpoly_nm != 0 || point.dactive_nm != 0)
                throw Error("variability deck: no model cards to offset at dpoly " + format_number(point.dpoly_nm) +
                            " nm, dactive " + format_number(point.dactive_nm) + " nm");
    if (deck.samples < 0) throw Error("variability deck: sample count must not be negative");
    if (deck.seed_base < 1) throw Error("variability deck: seed base must be positive");

    std::string sources = leakage.input_sources;
    if (sources.empty())
        for (const auto& pin : setup.inputs) sources += source_name(pin) + " " + pin + " 0 0\n";

    std::vector<std::string> values, value_fields;
    result_fields(setup, leakage.extra_values, values, value_fields);
    std::vector<std::string> state_names;
    for (const auto& state : leakage.states) {
        if (state.name.empty() || state.name.find_first_of(" \t\",") != std::string::npos)
            throw Error("variability deck: state name '" + state.name + "' must be one word without commas");
        state_names.push_back(state.name);
    }
    std::vector<std::string> card_fields;
    for (const auto& card : deck.cards) {
        if (card.field.empty() || card.field.find_first_of(" \t,") != std::string::npos)
            throw Error("variability deck: card field '" + card.field + "' must be one word without commas");
        card_fields.push_back("lint_" + card.field);
        card_fields.push_back("wint_" + card.field);
    }

    // Result and check lines that the parser expects
    std::string fields = "keys=grid,sample,supply,temp,state values=i_vpwr,i_vpb,i_vgnd,i_vnb";
    if (!value_fields.empty()) fields += "," + join(value_fields, ",");
    std::string expect = std::string("*@ ") + leak_tag + " " + fields + "\n*@ " + gmin_tag + " " + fields;
    if (offsets) {
        expect += std::string("\n*@ ") + cd_tag + " keys=grid,sample,supply,run values=" + join(card_fields, ",");
        expect += std::string("\n*@ ") + section_tag + " keys=run values=" + join(card_fields, ",");
        expect += std::string("\n*@ ") + section_tag + " run=load";
        std::string section_want = std::string("\n*@ ") + section_tag + " want run=load";
        for (const auto& card : deck.cards)
            section_want += " lint_" + card.field + "=" + card_value(card.lint) + " wint_" + card.field + "=" +
                            card_value(card.wint);
        expect += section_want;
    }
    expect += std::string("\n*@grid ") + grid_file + "\n*@direct";

    std::string printed;
    const std::string read_lines = offsets ? read_back(deck.cards, printed) : "";
    const std::string state_template = load_template("variability_state.sp");
    const std::string condition_template = load_template("variability_condition.sp");
    const std::string sample_template = load_template("leakage_sample.sp");
    const std::string loop_template = load_template("variability_samples.sp");
    const std::string grid_template = load_template("variability_grid.sp");

    std::vector<double> supplies;
    for (const auto& condition : leakage.conditions) {
        if (!(condition.supply > 0)) throw Error("variability deck: supply must be positive");
        if (condition.temperatures.empty()) throw Error("variability deck: no temperatures");
        if (std::find(supplies.begin(), supplies.end(), condition.supply) != supplies.end())
            throw Error("variability deck: supply " + format_number(condition.supply) + " given twice");
        supplies.push_back(condition.supply);
    }
    for (const auto& state : leakage.states)
        if (!state.lines.empty())
            throw Error("variability deck: state " + state.name + " needs its own set-up lines, which a sample's "
                        "single reset cannot give");

    std::string grid_blocks;
    for (size_t g = 0; g < deck.grid.size(); ++g) {
        const GridPoint& point = deck.grid[g];
        const std::string grid = std::to_string(g);

        // Altermod lines of the grid point, one parameter a line
        std::string altermods;
        if (offsets) {
            std::string want = std::string("*@ ") + cd_tag + " want grid=" + grid;
            for (const auto& card : deck.cards) {
                const std::string lint = card_value(card.lint - point.dpoly_nm * 1e-9);
                const std::string wint = card_value(card.wint + point.dactive_nm * 1e-9);
                altermods += "altermod " + card.card + " lint = " + lint + "\n";
                altermods += "altermod " + card.card + " wint = " + wint + "\n";
                want += " lint_" + card.field + "=" + lint + " wint_" + card.field + "=" + wint;
            }
            altermods.pop_back();
            expect += "\n" + want;
        }

        // One run of a sample: a single reset with its seed at each supply, then every temperature and state by
        // option and alter, because a reset costs more than the op it precedes
        const auto run_of = [&](const std::string& sample, const std::string& seeding, const std::string& gmin,
                                const std::string& tag, const std::string& run) {
            std::string conditions;
            for (const auto& condition : leakage.conditions) {
                const std::string supply = format_number(condition.supply);
                std::vector<std::string> temperatures;
                for (double temperature : condition.temperatures) temperatures.push_back(format_number(temperature));
                std::string fresh = seeding + "\nreset\n" + solver_options(gmin);
                if (offsets)
                    fresh += "\n" + altermods + "\n" + read_lines + "\necho \"" + cd_tag + " " + grid + " " + sample +
                             " $supply " + run + printed + "\"";
                std::string states;
                for (const auto& state : leakage.states) {
                    std::string inputs;
                    for (const auto& pin : setup.inputs) {
                        const auto found = state.inputs.find(pin);
                        if (found == state.inputs.end())
                            throw Error("variability deck: state " + state.name + " lacks " + pin);
                        inputs += "alter " + source_name(pin) + " dc=" + (found->second ? supply : "0") + "\n";
                    }
                    states += fill(state_template,
                                   {{"inputs", inputs}, {"tag", tag}, {"grid", grid}, {"sample", sample},
                                    {"state", state.name}, {"values", join(values, " ")}},
                                   "variability_state.sp");
                }
                if (!states.empty() && states.back() == '\n') states.pop_back();
                if (!leakage.before_states.empty()) states = leakage.before_states + "\n" + states;
                conditions += fill(condition_template,
                                   {{"supply", supply}, {"run", run}, {"setup", fresh},
                                    {"temperatures", join(temperatures, " ")}, {"states", states}},
                                   "variability_condition.sp");
            }
            if (!conditions.empty() && conditions.back() == '\n') conditions.pop_back();
            return conditions;
        };

        // Sample 0 with its gmin rerun, then the loop of mismatch samples
        const std::string nominal_seed = "setseed " + std::to_string(deck.seed_base);
        std::string samples =
            fill(sample_template,
                 {{"sample", "0"}, {"mismatch", "alterparam MC_MM_SWITCH=0"},
                  {"conditions", run_of("0", nominal_seed, solver_gmin, leak_tag, "leak") + "\n" +
                                     run_of("0", nominal_seed, low_gmin, gmin_tag, "gmin")}},
                 "leakage_sample.sp");
        if (deck.samples > 0) {
            std::vector<std::string> numbers;
            for (long k = 1; k <= deck.samples; ++k) numbers.push_back(std::to_string(k));
            const std::string seeding = "let seed = " + std::to_string(deck.seed_base) + " + $sample\nsetseed $&seed";
            std::string runs = run_of("$sample", seeding, solver_gmin, leak_tag, "leak");
            if (deck.gmin_every_sample) runs += "\n" + run_of("$sample", seeding, low_gmin, gmin_tag, "gmin");
            samples += fill(loop_template,
                            {{"last", std::to_string(deck.samples)}, {"samples", join(numbers, " ")},
                             {"conditions", runs}},
                            "variability_samples.sp");
        }
        if (!samples.empty() && samples.back() == '\n') samples.pop_back();
        grid_blocks += fill(grid_template,
                            {{"grid", grid}, {"dpoly", format_number(point.dpoly_nm)},
                             {"dactive", format_number(point.dactive_nm)}, {"samples", samples}},
                            "variability_grid.sp");

        // Expected lines of the grid point
        for (const auto& condition : leakage.conditions) {
            const std::string supply = format_number(condition.supply);
            std::vector<std::string> temperatures;
            for (double temperature : condition.temperatures) temperatures.push_back(format_number(temperature));
            const std::string every = comma_list(0, deck.samples);
            const std::string rerun = deck.gmin_every_sample ? every : "0";
            const std::string rest = " supply=" + supply + " temp=" + join(temperatures, ",") + " state=" +
                                     join(state_names, ",");
            expect += std::string("\n*@ ") + leak_tag + " grid=" + grid + " sample=" + every + rest;
            expect += std::string("\n*@ ") + gmin_tag + " grid=" + grid + " sample=" + rerun + rest;
            if (!offsets) continue;
            expect += std::string("\n*@ ") + cd_tag + " grid=" + grid + " sample=" + every + " supply=" + supply +
                      " run=leak";
            expect += std::string("\n*@ ") + cd_tag + " grid=" + grid + " sample=" + rerun + " supply=" + supply +
                      " run=gmin";
        }
    }
    if (!grid_blocks.empty() && grid_blocks.back() == '\n') grid_blocks.pop_back();

    // Section values first, read before any altermod
    const std::string section = offsets ? "* lint and wint as the section loads them\n" + read_lines + "\necho \"" +
                                              section_tag + " load" + printed + "\"\n" + grid_blocks
                                        : grid_blocks;

    auto template_values = cell_values(setup, expect);
    template_values["vdd"] = format_number(leakage.conditions.front().supply);
    template_values["input_sources"] = sources;
    template_values["parameters"] = leakage.parameters;
    template_values["fixtures"] = leakage.fixtures;
    template_values["samples"] = section;
    return fill(load_template("leakage.sp"), template_values, "leakage.sp");
}

std::string solver_options(const std::string& gmin)
{
    // At reltol 1e-6, Sparse 1.3 (abstol 1e-20 A) and KLU (1e-19 A) left stacked states at -40 C to the
    // transient fallback, whose answer is no operating point. KLU at abstol 1e-17 A and reltol 1e-4 solved every
    // leakage-corner state of the five combinational twins at the 16 shipped corners, and agreed with KLU at
    // 1e-19 A within 0.9% wherever both solved
    return "option gmin=" + gmin + " abstol=1e-17 reltol=1e-4 klu";
}

double ramp_time(double slew, double lower_pct, double upper_pct, double derate)
{
    if (!(slew > 0)) throw Error("slew must be positive");
    if (!(upper_pct > lower_pct) || lower_pct < 0 || upper_pct > 100)
        throw Error("slew thresholds must rise within 0 to 100%");
    if (!(derate > 0)) throw Error("slew derate must be positive");
    return slew * derate / ((upper_pct - lower_pct) / 100.0);
}

double settle_time(double ramp, double load)
{
    // Cap only: each transient stops once its output has settled, so allow a pull-up as weak as 200 kohm
    return 0.5e-9 + 2.0 * ramp + 2.0e5 * load;
}

namespace {

// Ten digits are far below any tolerance, and keep decks readable
std::string spice_number(double value)
{
    return format_general(value, 10);
}

std::string pwl(const std::vector<std::pair<double, double>>& corners)
{
    std::string text;
    for (const auto& [time, level] : corners) text += " " + spice_number(time) + " " + spice_number(level);
    return "[" + text + " ]";
}

// One input edge from a DC operating point: start, end of the ramp, end of the settling
struct Edge {
    double start, end, stop;
};

Edge edge_for(double ramp, double load)
{
    Edge edge{};
    edge.start = 0.1e-9;
    edge.end = edge.start + ramp;
    edge.stop = edge.end + settle_time(ramp, load);
    return edge;
}

std::string level(double vdd, double pct)
{
    return spice_number(vdd * pct / 100.0);
}

}  // namespace

std::string timing_deck(const TimingDeck& deck)
{
    const CellSetup& setup = deck.setup;
    check_setup(setup);
    if (std::find(setup.ports.begin(), setup.ports.end(), deck.output) == setup.ports.end())
        throw Error("timing deck: output " + deck.output + " is not a port");
    if (deck.points.empty()) throw Error("timing deck: no points");
    const Thresholds& th = deck.thresholds;
    const double vdd = setup.vdd;

    std::string sources;
    for (const auto& pin : setup.inputs) sources += source_name(pin) + " " + pin + " 0 PWL(0 0 1 0)\n";

    const std::string point_template = load_template("timing_point.sp");
    std::string points;
    std::string expect;
    const auto has_kind = [&](PointKind kind) {
        return std::any_of(deck.points.begin(), deck.points.end(), [&](const TimingPoint& p) { return p.kind == kind; });
    };
    if (has_kind(PointKind::Timing))
        expect += std::string("*@ ") + timing_tag +
                  " keys=pin,side,slew,load values=delay_in_rise,slew_in_rise,delay_in_fall,slew_in_fall,v_mid,v_end\n";
    if (has_kind(PointKind::Capacitance))
        expect += std::string("*@ ") + capacitance_tag +
                  " keys=pin,side,slew,load values=charge_in_rise,charge_in_fall,v_mid,v_end\n";
    expect.pop_back();
    const std::string out = "v(" + deck.output + ")";

    for (const auto& point : deck.points) {
        if (std::find(setup.inputs.begin(), setup.inputs.end(), point.pin) == setup.inputs.end())
            throw Error("timing point on " + point.pin + ", which is not an input");
        if (point.sense == logic::Sense::None) throw Error("timing point on " + point.pin + " has no sense");
        if (!(point.load > 0)) throw Error("timing point load must be positive");
        const bool positive = point.sense == logic::Sense::Positive;

        // Each input edge starts from its own operating point, so internal nodes hold no history
        const Edge rise = edge_for(ramp_time(point.slew, th.lower_rise, th.upper_rise, th.slew_derate), point.load);
        const Edge fall = edge_for(ramp_time(point.slew, th.lower_fall, th.upper_fall, th.slew_derate), point.load);
        const std::string rise_waveform = pwl({{0, 0}, {rise.start, 0}, {rise.end, vdd}});
        const std::string fall_waveform = pwl({{0, vdd}, {fall.start, vdd}, {fall.end, 0}});
        std::string side_waveforms;
        for (const auto& pin : setup.inputs) {
            if (pin == point.pin) continue;
            const auto found = point.side.find(pin);
            if (found == point.side.end()) throw Error("timing point side state lacks " + pin);
            const double held = found->second ? vdd : 0.0;
            side_waveforms += "alter @" + source_name(pin) + "[pwl] = " + pwl({{0, held}, {1, held}}) + "\n";
        }
        if (!side_waveforms.empty()) side_waveforms.pop_back();

        const std::string in = "v(" + point.pin + ")";
        const std::string source = source_name(point.pin);
        const std::string last = "let settled = " + out + "[length(" + out + ") - 1]";
        // Stop each transient once the output is within 1% of its final rail; the stop time is only a cap
        const auto settled_when = [&](bool output_rises) {
            return output_rises ? out + " > " + level(vdd, 99) : out + " < " + level(vdd, 1);
        };
        // Charge runs to the end, because the input ramp can outlast the output edge
        const bool watch = point.kind == PointKind::Timing;
        const std::string rise_watch = watch ? "stop when " + settled_when(positive) : "* runs to its stop time";
        const std::string fall_watch = watch ? "stop when " + settled_when(!positive) : "* runs to its stop time";
        std::string rise_measures, fall_measures, values, tag;
        if (point.kind == PointKind::Timing) {
            tag = timing_tag;
            // Output edge after the input rises, and after it falls
            const std::string after_rise = positive ? "rise" : "fall";
            const std::string after_fall = positive ? "fall" : "rise";
            const auto slew_measure = [&](const std::string& name, const std::string& edge) {
                const bool rising = edge == "rise";
                const double start = rising ? th.lower_rise : th.upper_fall;
                const double end = rising ? th.upper_rise : th.lower_fall;
                return "meas tran " + name + " trig " + out + " val=" + level(vdd, start) + " " + edge + "=1 targ " +
                       out + " val=" + level(vdd, end) + " " + edge + "=1\n";
            };
            const auto output_level = [&](const std::string& edge) {
                return level(vdd, edge == "rise" ? th.output_rise : th.output_fall);
            };
            rise_measures += "meas tran delay trig " + in + " val=" + level(vdd, th.input_rise) + " rise=1 targ " + out +
                             " val=" + output_level(after_rise) + " " + after_rise + "=1\n";
            rise_measures += slew_measure("transition", after_rise);
            rise_measures += last + "\n";
            rise_measures += "set rise_delay = \"$&delay\"\nset rise_transition = \"$&transition\"\n"
                             "set rise_settled = \"$&settled\"";
            fall_measures += "meas tran delay trig " + in + " val=" + level(vdd, th.input_fall) + " fall=1 targ " + out +
                             " val=" + output_level(after_fall) + " " + after_fall + "=1\n";
            fall_measures += slew_measure("transition", after_fall);
            fall_measures += last;
            values = "$rise_delay $rise_transition $&delay $&transition $rise_settled $&settled";
        } else {
            tag = capacitance_tag;
            rise_measures += "meas tran charge integ i(" + source + ")\n";
            rise_measures += last + "\n";
            rise_measures += "set rise_charge = \"$&charge\"\nset rise_settled = \"$&settled\"";
            fall_measures += "meas tran charge integ i(" + source + ")\n";
            fall_measures += last;
            values = "$rise_charge $&charge $rise_settled $&settled";
        }

        const std::string side = side_key(point.side, setup.inputs);
        const std::string slew = format_number(point.slew);
        const std::string load = format_number(point.load);
        points += fill(point_template,
                       {{"tag", tag}, {"pin", point.pin}, {"side", side}, {"slew", slew}, {"load", load},
                        {"side_waveforms", side_waveforms}, {"source", source},
                        {"rise_waveform", rise_waveform}, {"fall_waveform", fall_waveform}, {"step", "5e-12"},
                        {"rise_watch", rise_watch}, {"fall_watch", fall_watch},
                        {"rise_stop", spice_number(rise.stop)}, {"fall_stop", spice_number(fall.stop)},
                        {"rise_measures", rise_measures}, {"fall_measures", fall_measures}, {"values", values}},
                       "timing_point.sp");
        expect += "\n*@ " + tag + " pin=" + point.pin + " side=" + side + " slew=" + slew + " load=" + load;
    }
    if (!points.empty() && points.back() == '\n') points.pop_back();

    auto values = cell_values(setup, expect);
    values["output"] = deck.output;
    values["input_sources"] = sources;
    values["temperature"] = format_number(deck.temperature);
    values["points"] = points;
    return fill(load_template("timing.sp"), values, "timing.sp");
}

}  // namespace omber::deck
