// Leakage and timing deck generators
#include "deck/decks.hpp"

#include <algorithm>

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

std::string instance_ports(const CellSetup& setup)
{
    return join(setup.ports, " ");
}

void check_setup(const CellSetup& setup)
{
    if (setup.vdd <= 0) throw Error("deck for " + setup.cell + ": supply must be positive");
    for (const auto& pin : setup.inputs)
        if (std::find(setup.ports.begin(), setup.ports.end(), pin) == setup.ports.end())
            throw Error("deck for " + setup.cell + ": input " + pin + " is not a port");
    for (const auto& supply : {"VPWR", "VPB", "VGND", "VNB"})
        if (std::find(setup.ports.begin(), setup.ports.end(), supply) == setup.ports.end())
            throw Error("deck for " + setup.cell + ": no supply port " + supply);
}

}  // namespace

std::string leakage_deck(const LeakageDeck& deck)
{
    const CellSetup& setup = deck.setup;
    check_setup(setup);
    if (deck.temperatures.empty()) throw Error("leakage deck: no temperatures");
    if (deck.states.empty()) throw Error("leakage deck: no states");

    const std::string vdd = format_number(setup.vdd);
    std::string sources;
    for (const auto& pin : setup.inputs) sources += source_name(pin) + " " + pin + " 0 0\n";

    std::vector<std::string> temperatures, state_names, outputs, output_fields;
    for (double temperature : deck.temperatures) temperatures.push_back(format_number(temperature));
    for (const auto& output : setup.outputs) {
        outputs.push_back("$&v(" + output + ")");
        output_fields.push_back("v_" + output);
    }

    // Write one op per state
    const std::string state_template = load_template("leakage_state.sp");
    std::string states;
    for (const auto& state : deck.states) {
        std::string alters;
        for (const auto& pin : setup.inputs) {
            const auto found = state.find(pin);
            if (found == state.end()) throw Error("leakage deck: state lacks " + pin);
            alters += "alter " + source_name(pin) + " dc=" + (found->second ? vdd : "0") + "\n";
        }
        if (!alters.empty()) alters.pop_back();
        const std::string name = logic::format_when(state, setup.inputs);
        state_names.push_back(name);
        states += fill(state_template,
                       {{"alters", alters}, {"grid", "0"}, {"sample", "0"}, {"state", name},
                        {"outputs", join(outputs, " ")}},
                       "leakage_state.sp");
    }
    if (!states.empty() && states.back() == '\n') states.pop_back();

    // Run the nominal device as sample 0
    const std::string samples = fill(load_template("leakage_sample.sp"),
                                     {{"sample", "0"},
                                      {"mismatch", "alterparam MC_MM_SWITCH=0"},
                                      {"temperatures", join(temperatures, " ")},
                                      {"states", states}},
                                     "leakage_sample.sp");

    std::string expect = std::string("*@ ") + leak_tag + " keys=grid,sample,temp,state values=i_vpwr,i_vpb,i_vgnd,i_vnb";
    if (!output_fields.empty()) expect += "," + join(output_fields, ",");
    expect += std::string("\n*@ ") + leak_tag + " grid=0 sample=0 temp=" + join(temperatures, ",") +
              " state=" + join(state_names, ",");

    return fill(load_template("leakage.sp"),
                {{"title", setup.title},
                 {"expect", expect},
                 {"model_library", setup.model_library},
                 {"section", setup.section},
                 {"netlist", setup.netlist},
                 {"ports", instance_ports(setup)},
                 {"cell", setup.cell},
                 {"vdd", vdd},
                 {"input_sources", sources},
                 {"samples", samples}},
                "leakage.sp");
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
    // Allow for a weak pull-up of about 60 kohm on the largest load
    return 0.3e-9 + 2.0 * ramp + 6.0e4 * load;
}

namespace {

std::string pwl(const std::vector<std::pair<double, double>>& corners)
{
    std::string text;
    for (const auto& [time, level] : corners) text += " " + format_number(time) + " " + format_number(level);
    return "[" + text + " ]";
}

struct Edges {
    double t1, t2, t3, t4, stop;
};

Edges edges_for(const TimingPoint& point, const Thresholds& thresholds)
{
    const double rise = ramp_time(point.slew, thresholds.lower_rise, thresholds.upper_rise, thresholds.slew_derate);
    const double fall = ramp_time(point.slew, thresholds.lower_fall, thresholds.upper_fall, thresholds.slew_derate);
    Edges edges{};
    edges.t1 = 0.1e-9;
    edges.t2 = edges.t1 + rise;
    edges.t3 = edges.t2 + settle_time(std::max(rise, fall), point.load);
    edges.t4 = edges.t3 + fall;
    edges.stop = edges.t4 + settle_time(std::max(rise, fall), point.load);
    return edges;
}

std::string level(double vdd, double pct)
{
    return format_number(vdd * pct / 100.0);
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
        const Edges edges = edges_for(point, th);
        const bool positive = point.sense == logic::Sense::Positive;

        // Drive the related pin up then down, and hold the others
        std::string waveforms = "alter @" + source_name(point.pin) + "[pwl] = " +
                                pwl({{0, 0}, {edges.t1, 0}, {edges.t2, vdd}, {edges.t3, vdd}, {edges.t4, 0}});
        for (const auto& pin : setup.inputs) {
            if (pin == point.pin) continue;
            const auto found = point.side.find(pin);
            if (found == point.side.end()) throw Error("timing point side state lacks " + pin);
            const double held = found->second ? vdd : 0.0;
            waveforms += "\nalter @" + source_name(pin) + "[pwl] = " + pwl({{0, held}, {1, held}});
        }

        const std::string in = "v(" + point.pin + ")";
        const std::string t3 = format_number(edges.t3);
        const std::string stop = format_number(edges.stop);
        std::string measures;
        std::string tag;
        if (point.kind == PointKind::Timing) {
            tag = timing_tag;
            // Output edge after the input rises, then after it falls
            const std::string first_edge = positive ? "rise" : "fall";
            const std::string second_edge = positive ? "fall" : "rise";
            const double out_first_pct = positive ? th.output_rise : th.output_fall;
            const double out_second_pct = positive ? th.output_fall : th.output_rise;
            const auto slew_measure = [&](const std::string& name, const std::string& edge, const std::string& delay) {
                const bool rising = edge == "rise";
                const double start = rising ? th.lower_rise : th.upper_fall;
                const double end = rising ? th.upper_rise : th.lower_fall;
                return "meas tran " + name + " trig " + out + " val=" + level(vdd, start) + delay + " " + edge +
                       "=1 targ " + out + " val=" + level(vdd, end) + delay + " " + edge + "=1\n";
            };
            measures += "meas tran d1 trig " + in + " val=" + level(vdd, th.input_rise) + " rise=1 targ " + out +
                        " val=" + level(vdd, out_first_pct) + " " + first_edge + "=1\n";
            measures += slew_measure("s1", first_edge, "");
            measures += "meas tran d2 trig " + in + " val=" + level(vdd, th.input_fall) + " td=" + t3 +
                        " fall=1 targ " + out + " val=" + level(vdd, out_second_pct) + " td=" + t3 + " " +
                        second_edge + "=1\n";
            measures += slew_measure("s2", second_edge, " td=" + t3);
        } else {
            tag = capacitance_tag;
            measures += "meas tran d1 integ i(" + source_name(point.pin) + ") from=" + format_number(edges.t1) +
                        " to=" + t3 + "\n";
            measures += "meas tran s1 integ i(" + source_name(point.pin) + ") from=" + t3 + " to=" + stop + "\n";
        }
        measures += "meas tran vmid find " + out + " at=" + t3 + "\n";
        measures += "meas tran vend find " + out + " at=" + stop;
        const std::string values =
            point.kind == PointKind::Timing ? "$&d1 $&s1 $&d2 $&s2 $&vmid $&vend" : "$&d1 $&s1 $&vmid $&vend";

        const std::string side = side_key(point.side, setup.inputs);
        const std::string slew = format_number(point.slew);
        const std::string load = format_number(point.load);
        points += fill(point_template,
                       {{"tag", tag}, {"pin", point.pin}, {"side", side}, {"slew", slew}, {"load", load},
                        {"waveforms", waveforms}, {"step", "5e-12"}, {"stop", format_number(edges.stop + 10e-12)},
                        {"measures", measures}, {"values", values}},
                       "timing_point.sp");
        expect += "\n*@ " + tag + " pin=" + point.pin + " side=" + side + " slew=" + slew + " load=" + load;
    }
    if (!points.empty() && points.back() == '\n') points.pop_back();

    return fill(load_template("timing.sp"),
                {{"title", setup.title},
                 {"expect", expect},
                 {"model_library", setup.model_library},
                 {"section", setup.section},
                 {"netlist", setup.netlist},
                 {"ports", instance_ports(setup)},
                 {"cell", setup.cell},
                 {"output", deck.output},
                 {"vdd", format_number(vdd)},
                 {"input_sources", sources},
                 {"temperature", format_number(deck.temperature)},
                 {"points", points}},
                "timing.sp");
}

}  // namespace omber::deck
