// Leakage states of flip-flops
#include "flow/sequential.hpp"

#include <algorithm>
#include <set>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "netlist/netlist.hpp"

namespace omber::flow {

const LatchHold& latch_hold(const std::string& cell)
{
    // Storage nodes of the kit's netlists: a_761_289# (hd) and M1 (hdll) follow D through the master, a_1108_47#
    // (hd) and s0 (hdll) drive Q
    static const std::vector<LatchHold> holds = {
        {"sky130_fd_sc_hd__dfrtp_4", "CLK", "a_761_289#", "a_1108_47#", false},
        {"sky130_fd_sc_hdll__dfrtp_4", "CLK", "M1", "s0", false},
    };
    for (const auto& hold : holds)
        if (hold.cell == cell) return hold;
    throw Error(cell + ": no latch storage node is known, so its leakage states cannot be held");
}

namespace {

struct FlopPins {
    std::string clock, data, clear, output;
    bool clear_low = false;
};

// The one kind of flip-flop characterised so far: rising clock, a D pin, an optional clear pin
FlopPins flop_pins(const liberty::KitCell& cell)
{
    if (cell.flops.size() != 1) throw Error(cell.name + ": only cells with one flip-flop are characterised");
    const auto& flop = cell.flops.front();
    const auto is_input = [&](const std::string& pin) {
        return std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end();
    };
    FlopPins pins;
    pins.clock = trim(flop.clocked_on);
    pins.data = trim(flop.next_state);
    if (!is_input(pins.clock) || !is_input(pins.data) || !flop.preset.empty())
        throw Error(cell.name + ": only a rising-edge D flip-flop with at most a clear is characterised");
    std::string clear = trim(flop.clear);
    if (!clear.empty()) {
        pins.clear_low = clear[0] == '!';
        pins.clear = trim(pins.clear_low ? clear.substr(1) : clear);
        if (!is_input(pins.clear)) throw Error(cell.name + ": clear '" + flop.clear + "' is not one input");
    }
    for (const auto& output : cell.outputs) {
        bool inverted = false;
        if (liberty::stored_output(cell, output, inverted) && !inverted) pins.output = output;
    }
    if (pins.output.empty()) throw Error(cell.name + ": no output shows the flip-flop's state");
    std::set<std::string> named = {pins.clock, pins.data};
    if (!pins.clear.empty()) named.insert(pins.clear);
    if (named.size() != cell.inputs.size()) throw Error(cell.name + ": an input is neither clock, data nor clear");
    return pins;
}

std::string spice_number(double value)
{
    return format_general(value, 10);
}

// Hold resistors. Closed at 1 kohm, a held node sits within 0.1 uV of its source at 1e-10 A, while the rounding
// of a 1.8 V node (2.2e-16 V) moves the current by 2.2e-19 A only; at 1 mohm it moved it by 2.2e-13 A. Open, the
// source leaves under 2e-18 A on the node
constexpr double closed_ohms = 1e3;
constexpr double open_ohms = 1e18;

}  // namespace

std::vector<WalkSegment> state_walk(const liberty::KitCell& cell, const std::vector<logic::Assignment>& states)
{
    const FlopPins pins = flop_pins(cell);
    std::vector<WalkSegment> segments;
    for (const auto& state : states) {
        WalkSegment segment;
        const auto level = [&](const std::string& pin) { return state.at(pin); };
        const bool cleared = !pins.clear.empty() && level(pins.clear) != pins.clear_low;
        if (cleared) {
            // Clear first, then set the clock and D
            segment.events.push_back({0.0, {{pins.clear, !pins.clear_low}}});
            segment.events.push_back({2e-9, {{pins.clock, level(pins.clock)}, {pins.data, level(pins.data)}}});
        } else {
            // Load the stored value on a rising edge, then set the clock and D
            logic::Assignment start = {{pins.data, level(pins.output)}, {pins.clock, false}};
            if (!pins.clear.empty()) start[pins.clear] = pins.clear_low;
            segment.events.push_back({0.0, start});
            segment.events.push_back({5e-9, {{pins.clock, true}}});
            if (!level(pins.clock)) segment.events.push_back({10e-9, {{pins.clock, false}}});
            segment.events.push_back({12e-9, {{pins.data, level(pins.data)}}});
        }
        segments.push_back(segment);
    }
    return segments;
}

double hold_level(const CellContext& context, const logic::Assignment& state, double supply)
{
    const LatchHold& hold = latch_hold(context.cell);
    const FlopPins pins = flop_pins(context.kit);
    return state.at(pins.output) != hold.inverted ? supply : 0.0;
}

void sequential_leakage(const CellContext& context, const std::vector<logic::Assignment>& states,
                        const std::vector<std::string>& names, deck::LeakageDeck& deck)
{
    const LatchHold& hold = latch_hold(context.cell);
    const FlopPins pins = flop_pins(context.kit);
    if (hold.clock != pins.clock) throw Error(context.cell + ": the held nodes follow " + hold.clock);
    const std::string volts = "{supply}";

    // Internal nets of the imported netlist, each with a .nodeset parameter
    const auto subckt = netlist::parse_spice(read_file(context.netlist_path), context.netlist_path, {context.cell})
                            .at(context.cell);
    std::set<std::string> nets;
    for (const auto& device : subckt.devices)
        for (const auto& node : device.nodes)
            if (std::find(subckt.ports.begin(), subckt.ports.end(), node) == subckt.ports.end()) nets.insert(node);
    for (const auto& node : {hold.node_clock_high, hold.node_clock_low})
        if (!nets.count(node)) throw Error(context.netlist_path + ": no internal net " + node + " to hold");
    std::vector<std::string> probes;
    for (const auto& net : nets) probes.push_back("x1." + net);
    probes.push_back(pins.output);

    // Parameters: input levels, the held node and its level, and one nodeset value per probed net
    deck.parameters = ".param hold_q=0";
    for (const auto& pin : context.kit.inputs) deck.parameters += " in_" + pin + "=0";
    for (size_t k = 0; k < probes.size(); ++k) deck.parameters += " ns_" + std::to_string(k) + "=0";

    // Inputs: DC levels for each operating point, the walk for the transient
    const auto segments = state_walk(context.kit, states);
    for (const auto& pin : context.kit.inputs) {
        std::string pwl = "0 0";
        bool current = false;
        for (size_t i = 0; i < segments.size(); ++i)
            for (const auto& [offset, levels] : segments[i].events) {
                const auto found = levels.find(pin);
                if (found == levels.end() || found->second == current) continue;
                const double time = static_cast<double>(i) * walk_segment + 1e-9 + offset;
                pwl += " " + spice_number(time) + " " + (current ? volts : "0") + " " + spice_number(time + 50e-12) +
                       " " + (found->second ? volts : "0");
                current = found->second;
            }
        deck.input_sources += deck::source_name(pin) + " " + pin + " 0 DC {in_" + pin + "*supply} PWL(" + pwl + ")\n";
    }

    // Tie each storage node to its hold source through a resistor that a state closes. ngspice's .if would
    // switch the source itself, but with the combined library it leaves the model parameters undefined
    deck.parameters += " hold_r_high=" + spice_number(open_ohms) + " hold_r_low=" + spice_number(open_ohms);
    deck.fixtures = "* latch storage nodes, each held at the stored level while its resistor is closed\n"
                    "VHOLD_HIGH hold_high 0 {hold_q*supply}\nRHOLD_HIGH x1." + hold.node_clock_high +
                    " hold_high {hold_r_high}\nVHOLD_LOW hold_low 0 {hold_q*supply}\nRHOLD_LOW x1." +
                    hold.node_clock_low + " hold_low {hold_r_low}\nCQ " + pins.output +
                    " 0 5f\n\n* node voltages from the state walk\n.nodeset";
    for (size_t k = 0; k < probes.size(); ++k)
        deck.fixtures += " v(" + probes[k] + ")={ns_" + std::to_string(k) + "}";

    // Walk the states at each temperature and keep each net's voltage at the end of each segment
    // The walk needs node voltages only, and the leakage solver's tight abstol stalled it (1e-20 A did)
    std::string walk = "* state walk\nalterparam hold_r_high=" + spice_number(open_ohms) + "\nalterparam hold_r_low=" +
                       spice_number(open_ohms) + "\nreset\noption gmin=1e-15 reltol=1e-4\n"
                       "option temp=$temperature\ntran 20p " + spice_number(segments.size() * walk_segment + 1e-9) +
                       " 0 100p";
    for (size_t i = 0; i < states.size(); ++i) {
        const double at = static_cast<double>(i) * walk_segment + 1e-9 + walk_read;
        for (size_t k = 0; k < probes.size(); ++k) {
            const std::string name = "walk_" + std::to_string(i) + "_" + std::to_string(k);
            walk += "\nmeas tran " + name + " find v(" + probes[k] + ") at=" + spice_number(at);
            walk += "\nset " + name + " = \"$&" + name + "\"";
        }
    }
    walk += "\ndestroy all";
    deck.before_states = walk;

    // Each state: inputs, held node and nodesets, then a reset that brings them into the circuit
    for (size_t i = 0; i < states.size(); ++i) {
        const auto& state = states[i];
        std::string lines;
        for (const auto& pin : context.kit.inputs)
            lines += "alterparam in_" + pin + "=" + (state.at(pin) ? "1" : "0") + "\n";
        const bool clock_high = state.at(pins.clock);
        lines += "alterparam hold_r_high=" + spice_number(clock_high ? closed_ohms : open_ohms) + "\n";
        lines += "alterparam hold_r_low=" + spice_number(clock_high ? open_ohms : closed_ohms) + "\n";
        lines += std::string("alterparam hold_q=") + (hold_level(context, state, 1.0) > 0 ? "1" : "0") + "\n";
        for (size_t k = 0; k < probes.size(); ++k)
            lines += "alterparam ns_" + std::to_string(k) + "=$walk_" + std::to_string(i) + "_" + std::to_string(k) + "\n";
        lines.pop_back();
        deck.states.push_back({names[i], state, lines});
    }
    deck.extra_values.push_back({"i_hold_high", "i(VHOLD_HIGH)"});
    deck.extra_values.push_back({"i_hold_low", "i(VHOLD_LOW)"});
}

}  // namespace omber::flow
