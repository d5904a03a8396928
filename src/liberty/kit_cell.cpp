// Cell interface from the kit's views
#include "liberty/kit_cell.hpp"

#include <algorithm>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "logic/function.hpp"

namespace omber::liberty {

KitCell kit_cell_from_text(const std::string& cell_text, const std::string& source,
                           const std::vector<std::string>& port_order)
{
    const auto groups = parse(cell_text, source);
    if (groups.size() != 1 || groups.front().type != "cell") throw Error(source + ": not one cell group");
    const Group& cell = groups.front();

    KitCell kit;
    kit.name = cell.name();
    for (const auto* pg : cell.children("pg_pin")) kit.supplies.push_back(pg->name());
    std::vector<std::string> inputs;
    for (const auto* pin : cell.children("pin")) {
        const std::string direction = pin->simple("direction");
        if (direction == "input") {
            inputs.push_back(pin->name());
        } else if (direction == "output") {
            kit.outputs.push_back(pin->name());
            if (pin->has("function")) kit.functions[pin->name()] = pin->simple("function");
            if (pin->has("three_state")) kit.three_state[pin->name()] = pin->simple("three_state");
            for (const auto* timing : pin->children("timing")) {
                const std::string related = timing->simple("related_pin");
                if (kit.index.count(related)) continue;
                for (const auto& group : timing->groups) {
                    if (group.type != "cell_rise" && group.type != "cell_fall") continue;
                    const Attribute* index_1 = group.find("index_1");
                    const Attribute* index_2 = group.find("index_2");
                    if (!index_1 || !index_2) throw Error(source + ": table without index at line " +
                                                          std::to_string(group.line));
                    kit.index[related] = {numbers_of(*index_1), numbers_of(*index_2)};
                    break;
                }
            }
        } else {
            throw Error(source + ": pin " + pin->name() + " has direction " + direction);
        }
    }

    for (const auto* flop : cell.children("ff")) {
        if (flop->args.size() != 2) throw Error(source + ": ff group at line " + std::to_string(flop->line) +
                                                " needs two state names");
        KitFlop entry;
        entry.state = flop->args[0];
        entry.state_inverted = flop->args[1];
        entry.clocked_on = flop->simple("clocked_on");
        entry.next_state = flop->simple("next_state");
        if (flop->has("clear")) entry.clear = flop->simple("clear");
        if (flop->has("preset")) entry.preset = flop->simple("preset");
        kit.flops.push_back(entry);
    }
    if (!cell.children("latch").empty()) throw Error(source + ": latch cells are not characterised");
    for (const auto* group : cell.children("leakage_power")) kit.leakage_whens.push_back(group->simple("when"));

    // Order inputs as the netlist's ports
    for (const auto& port : port_order)
        if (std::find(inputs.begin(), inputs.end(), port) != inputs.end()) kit.inputs.push_back(port);
    if (kit.inputs.size() != inputs.size()) throw Error(source + ": an input of " + kit.name + " is not a netlist port");
    for (const auto& output : kit.outputs)
        if (std::find(port_order.begin(), port_order.end(), output) == port_order.end())
            throw Error(source + ": output " + output + " is not a netlist port");
    return kit;
}

namespace {

const KitFlop* flop_of(const KitCell& cell, const std::string& output, bool& inverted)
{
    const auto function = cell.functions.find(output);
    if (function == cell.functions.end()) return nullptr;
    const std::string text = trim(function->second);
    for (const auto& flop : cell.flops) {
        if (text == flop.state || text == "(" + flop.state + ")") {
            inverted = false;
            return &flop;
        }
        if (text == flop.state_inverted || text == "(" + flop.state_inverted + ")") {
            inverted = true;
            return &flop;
        }
    }
    return nullptr;
}

}  // namespace

bool stored_output(const KitCell& cell, const std::string& output, bool& inverted)
{
    return flop_of(cell, output, inverted) != nullptr;
}

std::vector<std::string> state_pins(const KitCell& cell)
{
    std::vector<std::string> pins = cell.inputs;
    for (const auto& output : cell.outputs) {
        bool inverted = false;
        if (stored_output(cell, output, inverted)) pins.push_back(output);
    }
    return pins;
}

bool state_reachable(const KitCell& cell, const std::map<std::string, bool>& state)
{
    for (const auto& output : cell.outputs) {
        bool inverted = false;
        const KitFlop* flop = flop_of(cell, output, inverted);
        if (!flop) continue;
        const bool cleared = !flop->clear.empty() && logic::Expression::parse(flop->clear)->evaluate(state);
        const bool preset = !flop->preset.empty() && logic::Expression::parse(flop->preset)->evaluate(state);
        if (cleared && preset) return false;
        const bool level = state.at(output) != inverted;
        if (cleared && level) return false;
        if (preset && !level) return false;
    }
    return true;
}

KitCell read_kit_cell(const std::string& liberty_file, const std::string& cell,
                      const std::vector<std::string>& port_order)
{
    const std::string text = read_text_maybe_gz(liberty_file);
    return kit_cell_from_text(extract_cell_text(text, cell), liberty_file + " (" + cell + ")", port_order);
}

double lef_area(const std::string& lef_text, const std::string& cell)
{
    bool inside = false;
    for (const std::string& line : split_lines(lef_text)) {
        const auto fields = split_whitespace(line);
        if (fields.size() >= 2 && fields[0] == "MACRO") inside = fields[1] == cell;
        if (inside && fields.size() >= 4 && fields[0] == "SIZE" && fields[2] == "BY") {
            const double width = parse_number(fields[1], "LEF SIZE of " + cell);
            std::string height = fields[3];
            if (!height.empty() && height.back() == ';') height.pop_back();
            return width * parse_number(height, "LEF SIZE of " + cell);
        }
    }
    throw Error("no SIZE for macro " + cell + " in the LEF");
}

}  // namespace omber::liberty
