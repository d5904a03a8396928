// Timed-path check
#include "check/paths.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <set>

#include "check/checks.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "corners/corners.hpp"
#include "corners/report.hpp"
#include "deck/template.hpp"
#include "flow/characterise.hpp"
#include "flow/context.hpp"
#include "liberty/header.hpp"

namespace omber::check {

std::vector<PathStage> parse_path_stages(const std::string& text)
{
    std::vector<PathStage> stages;
    for (const auto& word : split_whitespace(text)) {
        const auto fields = split(word, ':');
        if (fields.size() != 3 || fields[0].empty() || fields[1].empty() || fields[2].empty())
            throw Error("path stage '" + word + "' must be CELL:PIN:SIDE, with - where the cell has no side input");
        stages.push_back({fields[0], fields[1], fields[2]});
    }
    if (stages.empty()) throw Error("the path has no stages");
    return stages;
}

std::string stage_text(const PathStage& stage)
{
    return stage.cell + ":" + stage.pin + ":" + stage.side_text;
}

timing::Table2D read_table(const liberty::Group& library, const liberty::Group& timing, const std::string& kind,
                           const std::string& where)
{
    const auto tables = timing.children(kind);
    if (tables.size() != 1) throw Error(where + ": expected one " + kind + " table, found " + std::to_string(tables.size()));
    const liberty::Group& table = *tables.front();
    const std::string at = where + " " + kind + " at line " + std::to_string(table.line);

    // Refuse a template indexed by load first, which would swap the axes of the lookup
    const liberty::Group* shape = library.child("lu_table_template", table.name());
    if (!shape) throw Error(at + ": no lu_table_template " + table.name());
    if (shape->simple("variable_1") != "input_net_transition" ||
        shape->simple("variable_2") != "total_output_net_capacitance")
        throw Error(at + ": template " + table.name() +
                    " is not indexed by input_net_transition and then total_output_net_capacitance");

    const auto index_of = [&](const std::string& name) {
        const liberty::Attribute* own = table.find(name);
        const liberty::Attribute* shared = shape->find(name);
        if (!own && !shared) throw Error(at + ": no " + name);
        return liberty::numbers_of(own ? *own : *shared);
    };
    timing::Table2D result;
    result.index_1 = index_of("index_1");
    result.index_2 = index_of("index_2");
    const liberty::Attribute* values = table.find("values");
    if (!values) throw Error(at + ": no values");
    if (values->values.size() != result.index_1.size())
        throw Error(at + ": " + std::to_string(values->values.size()) + " rows of values for " +
                    std::to_string(result.index_1.size()) + " input transitions");
    for (const auto& row : values->values) {
        std::vector<double> numbers;
        for (const auto& part : split(row, ','))
            numbers.push_back(parse_number(part, at + " values"));
        if (numbers.size() != result.index_2.size())
            throw Error(at + ": a row of " + std::to_string(numbers.size()) + " values for " +
                        std::to_string(result.index_2.size()) + " loads");
        result.values.push_back(numbers);
    }
    try {
        result.check();
    } catch (const Error& error) {
        throw Error(at + ": " + error.what());
    }
    return result;
}

namespace {

bool within_pct(double value, double reference, double pct)
{
    return std::isfinite(value) && std::isfinite(reference) && reference != 0 &&
           std::fabs(value - reference) <= pct / 100.0 * std::fabs(reference);
}

double error_pct(double value, double reference)
{
    return reference != 0 ? 100.0 * (value - reference) / reference : NAN;
}

std::vector<std::string> pins_of(const liberty::Group& cell, const std::string& direction)
{
    std::vector<std::string> names;
    for (const auto* pin : cell.children("pin"))
        if (pin->has("direction") && pin->simple("direction") == direction) names.push_back(pin->name());
    return names;
}

double pin_capacitance(const liberty::Group& pin, const std::string& edge)
{
    const std::string name = edge + "_capacitance";
    return pin.has(name) ? pin.number(name) : pin.number("capacitance");
}

ResolvedStage resolve_stage(const liberty::Group& library, const std::string& prefix, const PathStage& stage,
                            const std::string& where)
{
    ResolvedStage resolved;
    resolved.stage = stage;

    // Find the cell, with the library's prefix if need be
    const liberty::Group* cell = library.child("cell", stage.cell);
    resolved.cell = stage.cell;
    if (!cell && !prefix.empty()) {
        resolved.cell = prefix + "__" + stage.cell;
        cell = library.child("cell", resolved.cell);
    }
    if (!cell) throw Error(where + ": the library has no cell " + stage.cell);
    resolved.inputs = pins_of(*cell, "input");
    const auto outputs = pins_of(*cell, "output");
    if (outputs.size() != 1) throw Error(where + ": " + resolved.cell + " must have one output");
    resolved.output = outputs.front();
    if (std::find(resolved.inputs.begin(), resolved.inputs.end(), stage.pin) == resolved.inputs.end())
        throw Error(where + ": " + stage.pin + " is not an input of " + resolved.cell);

    // Read the side state
    std::vector<std::string> others;
    for (const auto& input : resolved.inputs)
        if (input != stage.pin) others.push_back(input);
    if (others.empty()) {
        if (stage.side_text != "-") throw Error(where + ": " + resolved.cell + " has no side input, so the side is -");
    } else {
        try {
            resolved.side = logic::parse_when(stage.side_text, others);
        } catch (const Error& error) {
            throw Error(where + ": side inputs: " + error.what());
        }
    }

    // Check that the side state sensitises the pin
    const liberty::Group& output = *cell->child("pin", resolved.output);
    const auto function = logic::Expression::parse(output.simple("function"));
    auto low = resolved.side, high = resolved.side;
    low[stage.pin] = false;
    high[stage.pin] = true;
    const bool out_low = function->evaluate(low), out_high = function->evaluate(high);
    if (out_low == out_high)
        throw Error(where + ": " + stage.pin + " does not toggle " + resolved.output + " with the side inputs " +
                    stage.side_text);
    resolved.positive = out_high;

    // Pick the side state's timing group, or the pin's only one
    std::vector<const liberty::Group*> groups;
    for (const auto* timing : output.children("timing"))
        if (timing->has("related_pin") && timing->simple("related_pin") == stage.pin) groups.push_back(timing);
    if (groups.empty()) throw Error(where + ": " + resolved.cell + " has no timing group of " + stage.pin);
    const liberty::Group* chosen = nullptr;
    for (const auto* timing : groups) {
        const std::string at = where + ": timing group at line " + std::to_string(timing->line);
        ArcTables tables;
        if (timing->has("when")) {
            tables.when = timing->simple("when");
        } else if (groups.size() != 1) {
            throw Error(at + " has no when beside other groups of " + stage.pin);
        }
        tables.cell_rise = read_table(library, *timing, "cell_rise", at);
        tables.cell_fall = read_table(library, *timing, "cell_fall", at);
        bool mine = tables.when.empty();
        if (!mine) {
            try {
                mine = logic::parse_when(tables.when, others) == resolved.side;
            } catch (const Error& error) {
                throw Error(at + ": " + error.what());
            }
        }
        if (!mine) {
            resolved.other_arcs.push_back(tables);
            continue;
        }
        if (chosen) throw Error(at + " repeats the when of the group at line " + std::to_string(chosen->line));
        if (timing->has("timing_type") && timing->simple("timing_type") != "combinational")
            throw Error(at + " is not combinational");
        const std::string sense = resolved.positive ? "positive_unate" : "negative_unate";
        if (timing->simple("timing_sense") != sense)
            throw Error(at + " is " + timing->simple("timing_sense") + ", but the function makes it " + sense);
        chosen = timing;
        resolved.arc = tables;
    }
    if (!chosen)
        throw Error(where + ": " + resolved.cell + " has no timing group of " + stage.pin + " with when " +
                    stage.side_text);

    const liberty::Group& entered = *cell->child("pin", stage.pin);
    resolved.rise_capacitance = pin_capacitance(entered, "rise");
    resolved.fall_capacitance = pin_capacitance(entered, "fall");
    if (!(resolved.rise_capacitance > 0) || !(resolved.fall_capacitance > 0))
        throw Error(where + ": " + stage.pin + " has no positive capacitance");
    return resolved;
}

void require_inside(const std::vector<double>& axis, double value, const std::string& what)
{
    if (!(value >= axis.front() && value <= axis.back()))
        throw Error(what + " " + format_number(value) + " lies outside the table's " + format_number(axis.front()) +
                    " to " + format_number(axis.back()));
}

}  // namespace

TimedPath resolve_path(const liberty::Group& library, const std::string& source, const std::vector<PathStage>& stages,
                       double slew, double load)
{
    if (stages.empty()) throw Error("the path has no stages");
    if (!(slew > 0) || !(load > 0)) throw Error("the path's slew and load must be positive");
    const auto facts = liberty::header_facts(library, source);
    TimedPath path;
    path.library_name = facts.library_name;
    path.seconds_per_time_unit = facts.seconds_per_time_unit();
    path.farads_per_capacitance_unit = facts.farads_per_capacitance_unit();
    path.vdd = facts.nom_voltage;
    path.slew = slew;
    path.load = load;
    const size_t split_at = facts.library_name.find("__");
    const std::string prefix = split_at == std::string::npos ? "" : facts.library_name.substr(0, split_at);
    for (size_t k = 0; k < stages.size(); ++k)
        path.stages.push_back(resolve_stage(library, prefix, stages[k],
                                            source + ": stage " + std::to_string(k + 1) + " (" +
                                                stage_text(stages[k]) + ")"));

    // Keep the slew and load inside their tables
    for (const auto* table : {&path.stages.front().arc.cell_rise, &path.stages.front().arc.cell_fall})
        require_inside(table->index_1, slew, "the path's slew");
    for (const auto* table : {&path.stages.back().arc.cell_rise, &path.stages.back().arc.cell_fall})
        require_inside(table->index_2, load, "the path's load");
    return path;
}

bool output_rises(const TimedPath& path, size_t stage, bool input_rises)
{
    bool edge = input_rises;
    for (size_t k = 0; k <= stage && k < path.stages.size(); ++k) edge = path.stages[k].positive ? edge : !edge;
    return edge;
}

bool input_rises_at(const TimedPath& path, size_t stage, bool input_rises)
{
    return stage == 0 ? input_rises : output_rises(path, stage - 1, input_rises);
}

double stage_load(const TimedPath& path, size_t stage, bool output_rising)
{
    if (stage + 1 >= path.stages.size()) return path.load;
    const auto& next = path.stages[stage + 1];
    return output_rising ? next.rise_capacitance : next.fall_capacitance;
}

std::string stage_input_net(const TimedPath& /*path*/, size_t stage)
{
    return stage == 0 ? "path_in" : "node" + std::to_string(stage);
}

std::string stage_output_net(const TimedPath& path, size_t stage)
{
    return stage + 1 == path.stages.size() ? "path_out" : "node" + std::to_string(stage + 1);
}

std::string path_description(const std::vector<PathStage>& stages, double slew, double load)
{
    std::vector<std::string> words;
    for (const auto& stage : stages) words.push_back(stage_text(stage));
    return join(words, " ") + ", input slew " + format_number(slew) + ", load " + format_number(load) +
           " in the library's units";
}

std::string path_verilog(const TimedPath& path, const std::string& module)
{
    std::string text = "// Timed path of " + std::to_string(path.stages.size()) + " stages of " + path.library_name +
                       ", written by omber check paths design\n";
    text += "module " + module + " (path_in, path_out);\n  input path_in;\n  output path_out;\n";
    for (size_t k = 0; k + 1 < path.stages.size(); ++k) text += "  wire " + stage_output_net(path, k) + ";\n";
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const auto& stage = path.stages[k];
        std::vector<std::string> connections;
        for (const auto& input : stage.inputs) {
            const std::string net = input == stage.stage.pin ? stage_input_net(path, k)
                                                              : (stage.side.at(input) ? "1'b1" : "1'b0");
            connections.push_back("." + input + "(" + net + ")");
        }
        connections.push_back("." + stage.output + "(" + stage_output_net(path, k) + ")");
        text += "  " + stage.cell + " stage" + std::to_string(k + 1) + " (" + join(connections, ", ") + ");\n";
    }
    return text + "endmodule\n";
}

namespace {

// Ten digits are far below any tolerance, and keep decks readable
std::string spice_number(double value)
{
    return format_general(value, 10);
}

std::string level(double vdd, double pct)
{
    return spice_number(vdd * pct / 100.0);
}

const std::vector<std::string>& supply_ports()
{
    static const std::vector<std::string> ports = {"VPWR", "VPB", "VGND", "VNB"};
    return ports;
}

}  // namespace

std::string path_deck(const PathDeck& deck)
{
    const TimedPath& path = deck.path;
    const size_t count = path.stages.size();
    if (count == 0) throw Error("path deck: no stages");
    if (deck.setups.size() != count || deck.netlists.size() != count)
        throw Error("path deck: one setup and netlist a stage");
    const double vdd = deck.setups.front().vdd;
    if (!(vdd > 0)) throw Error("path deck: supply must be positive");
    const deck::Thresholds& th = deck.thresholds;

    // Wire each stage to the next
    std::string includes, stages;
    std::vector<std::string> included, named;
    for (size_t k = 0; k < count; ++k) {
        const auto& stage = path.stages[k];
        const auto& setup = deck.setups[k];
        const std::string where = "path deck: stage " + std::to_string(k + 1) + " (" + stage.cell + ")";
        if (setup.cell != stage.cell) throw Error(where + ": the setup is of " + setup.cell);
        if (setup.models != deck.setups.front().models) throw Error(where + ": other device models than stage 1");
        if (setup.vdd != vdd) throw Error(where + ": another supply than stage 1");
        std::vector<std::string> inputs = setup.inputs, liberty_inputs = stage.inputs;
        std::sort(inputs.begin(), inputs.end());
        std::sort(liberty_inputs.begin(), liberty_inputs.end());
        if (inputs != liberty_inputs) throw Error(where + ": the netlist's inputs differ from the library's");
        if (std::find(included.begin(), included.end(), setup.netlist) == included.end()) {
            included.push_back(setup.netlist);
            includes += ".include \"" + setup.netlist + "\"\n";
        }
        if (std::find(named.begin(), named.end(), deck.netlists[k]) == named.end()) named.push_back(deck.netlists[k]);

        std::vector<std::string> nets;
        for (const auto& port : setup.ports) {
            if (port == stage.stage.pin)
                nets.push_back(stage_input_net(path, k));
            else if (port == stage.output)
                nets.push_back(stage_output_net(path, k));
            else if (stage.side.count(port))
                nets.push_back(stage.side.at(port) ? "side_high" : "side_low");
            else if (std::find(supply_ports().begin(), supply_ports().end(), port) != supply_ports().end())
                nets.push_back(port);
            else
                throw Error(where + ": port " + port + " is neither an input, the output nor a supply");
        }
        for (const auto& required : supply_ports())
            if (std::find(setup.ports.begin(), setup.ports.end(), required) == setup.ports.end())
                throw Error(where + ": no supply port " + required);
        stages += "Xstage" + std::to_string(k + 1) + " " + join(nets, " ") + " " + stage.cell + "\n";
    }
    includes.pop_back();
    stages.pop_back();

    // Declare the result fields
    std::vector<std::string> fields = {"delay"};
    for (size_t k = 0; k + 1 < count; ++k) fields.push_back("arrival_" + stage_output_net(path, k));
    fields.push_back("v_end");
    const std::string expect = std::string("*@ ") + path_tag + " keys=edge values=" + join(fields, ",") + "\n*@ " +
                               path_tag + " edge=rise,fall";

    const std::string edge_template = deck::load_template("timed_path_edge.sp");
    const std::string out = "v(path_out)";
    std::string edges;
    for (const bool rising : {true, false}) {
        const std::string edge = rising ? "rise" : "fall";
        const double slew = path.slew * path.seconds_per_time_unit;
        const double ramp = rising ? deck::ramp_time(slew, th.lower_rise, th.upper_rise, th.slew_derate)
                                   : deck::ramp_time(slew, th.lower_fall, th.upper_fall, th.slew_derate);

        // Cap the transient by each stage's settling on its heavier load
        const double start = 0.1e-9, end = start + ramp;
        double stop = end;
        for (size_t k = 0; k < count; ++k)
            stop += deck::settle_time(ramp, std::max(stage_load(path, k, true), stage_load(path, k, false)) *
                                                path.farads_per_capacitance_unit);
        const std::string waveform = rising ? "[ 0 0 " + spice_number(start) + " 0 " + spice_number(end) + " " +
                                                  spice_number(vdd) + " ]"
                                            : "[ 0 " + spice_number(vdd) + " " + spice_number(start) + " " +
                                                  spice_number(vdd) + " " + spice_number(end) + " 0 ]";
        const bool last_rises = output_rises(path, count - 1, rising);
        const std::string settled_when = last_rises ? out + " > " + level(vdd, 99) : out + " < " + level(vdd, 1);

        // Measure each node from the input's crossing
        const std::string trigger = "trig v(path_in) val=" + level(vdd, rising ? th.input_rise : th.input_fall) + " " +
                                    edge + "=1";
        const auto target = [&](const std::string& net, bool node_rises) {
            return "targ v(" + net + ") val=" + level(vdd, node_rises ? th.output_rise : th.output_fall) + " " +
                   (node_rises ? "rise" : "fall") + "=1";
        };
        std::string measures = "meas tran delay " + trigger + " " + target("path_out", last_rises) + "\n";
        std::vector<std::string> values = {"$&delay"};
        for (size_t k = 0; k + 1 < count; ++k) {
            const std::string net = stage_output_net(path, k);
            measures += "meas tran arrival_" + net + " " + trigger + " " + target(net, output_rises(path, k, rising)) + "\n";
            values.push_back("$&arrival_" + net);
        }
        measures += "let settled = " + out + "[length(" + out + ") - 1]";
        values.push_back("$&settled");
        edges += deck::fill(edge_template,
                            {{"edge", edge}, {"waveform", waveform}, {"settled_when", settled_when}, {"step", "5e-12"},
                             {"stop", spice_number(stop)}, {"measures", measures}, {"tag", path_tag},
                             {"values", join(values, " ")}},
                            "timed_path_edge.sp");
    }
    if (!edges.empty() && edges.back() == '\n') edges.pop_back();

    return deck::fill(deck::load_template("timed_path.sp"),
                      {{"title", deck.setups.front().title},
                       {"description", deck.description},
                       {"netlists", join(named, ", ")},
                       {"expect", expect},
                       {"models", deck.setups.front().models},
                       {"includes", includes},
                       {"stages", stages},
                       {"output", "path_out"},
                       {"load", spice_number(path.load * path.farads_per_capacitance_unit)},
                       {"vdd", format_number(vdd)},
                       {"input", "path_in"},
                       {"temperature", format_number(deck.temperature)},
                       {"edges", edges}},
                      "timed_path.sp");
}

namespace {

bool read_edge(const std::string& text, const std::string& where)
{
    if (text == "rise") return true;
    if (text == "fall") return false;
    throw Error(where + ": edge '" + text + "' is neither rise nor fall");
}

size_t read_index(const std::string& text, const std::string& where)
{
    const long value = parse_integer(text, where + " stage");
    if (value < 1) throw Error(where + ": stage " + text + " is not a positive count");
    return static_cast<size_t>(value);
}

}  // namespace

StaPath read_sta_path(const std::string& text, const std::string& source)
{
    StaPath path;
    bool units = false;
    std::map<std::string, std::map<size_t, StaStage>> stages;
    std::map<std::string, std::vector<std::pair<size_t, StaArc>>> arcs;
    std::map<std::string, std::pair<double, size_t>> totals;
    int number = 0;
    for (const std::string& line : split_lines(text)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        const std::string body = trim(line);
        if (starts_with(body, "Error") || starts_with(body, "Warning") ||
            body.find("timed_path: error") != std::string::npos)
            throw Error(where + ": OpenSTA reports: " + body);
        if (!starts_with(body, "OMBER_STA_")) continue;
        const auto fields = split_whitespace(body);
        const std::string& tag = fields[0];
        const auto need = [&](size_t count) {
            if (fields.size() != count)
                throw Error(where + ": " + std::to_string(fields.size()) + " fields where " + std::to_string(count) +
                            " belong: " + body);
        };
        if (tag == "OMBER_STA_UNITS") {
            need(3);
            if (units) throw Error(where + ": units given twice");
            units = true;
            path.seconds_per_time_unit = parse_number(fields[1], where + " time unit");
            path.farads_per_capacitance_unit = parse_number(fields[2], where + " capacitance unit");
        } else if (tag == "OMBER_STA_STAGE") {
            need(11);
            read_edge(fields[1], where);
            StaStage stage;
            const size_t index = read_index(fields[2], where);
            stage.instance = fields[3];
            stage.cell = fields[4];
            stage.from = fields[5];
            stage.to = fields[6];
            stage.from_rises = read_edge(fields[7], where);
            stage.to_rises = read_edge(fields[8], where);
            stage.slew = parse_number(fields[9], where + " slew");
            stage.increment = parse_number(fields[10], where + " increment");
            if (!stages[fields[1]].emplace(index, stage).second)
                throw Error(where + ": stage " + fields[2] + " of the " + fields[1] + " edge given twice");
        } else if (tag == "OMBER_STA_ARC") {
            need(5);
            read_edge(fields[1], where);
            StaArc arc;
            arc.when = fields[3];
            if (fields[4] != "enabled" && fields[4] != "disabled")
                throw Error(where + ": '" + fields[4] + "' is neither enabled nor disabled");
            arc.enabled = fields[4] == "enabled";
            arcs[fields[1]].push_back({read_index(fields[2], where), arc});
        } else if (tag == "OMBER_STA_PATH") {
            need(4);
            read_edge(fields[1], where);
            const double arrival = parse_number(fields[2], where + " arrival");
            const long count = parse_integer(fields[3], where + " stage count");
            if (count < 1) throw Error(where + ": a path of no stages");
            if (!totals.emplace(fields[1], std::make_pair(arrival, static_cast<size_t>(count))).second)
                throw Error(where + ": the " + fields[1] + " edge's path given twice");
        } else {
            throw Error(where + ": unknown line " + body);
        }
    }

    // Check that both edges are complete
    if (!units) throw Error(source + ": no OMBER_STA_UNITS line");
    if (!(path.seconds_per_time_unit > 0) || !(path.farads_per_capacitance_unit > 0))
        throw Error(source + ": units must be positive");
    for (const std::string edge : {"rise", "fall"}) {
        const auto total = totals.find(edge);
        if (total == totals.end()) throw Error(source + ": no OMBER_STA_PATH line of the " + edge + " edge");
        StaEdge result;
        result.arrival = total->second.first;
        const size_t count = total->second.second;
        const auto& found = stages[edge];
        if (found.size() != count || (!found.empty() && found.rbegin()->first != count))
            throw Error(source + ": the " + edge + " edge's path has " + std::to_string(count) + " stages, but " +
                        std::to_string(found.size()) + " OMBER_STA_STAGE lines numbered 1 to " + std::to_string(count) +
                        " were expected");
        for (const auto& [index, stage] : found) result.stages.push_back(stage);
        for (const auto& [index, arc] : arcs[edge]) {
            if (index > count) throw Error(source + ": an arc of stage " + std::to_string(index) + " of the " + edge +
                                           " edge, which has " + std::to_string(count) + " stages");
            result.stages[index - 1].arcs.push_back(arc);
        }
        for (size_t k = 0; k < count; ++k)
            if (result.stages[k].arcs.empty())
                throw Error(source + ": no OMBER_STA_ARC line of stage " + std::to_string(k + 1) + " of the " + edge +
                            " edge");
        path.edges[edge] = result;
    }
    for (const auto& [edge, found] : stages)
        if (edge != "rise" && edge != "fall") throw Error(source + ": stages of an unknown edge " + edge);
    return path;
}

std::map<std::string, SpiceEdge> read_spice_path(const Tsv& table, const std::string& source, size_t stages)
{
    std::vector<std::string> header = {"edge", "delay"};
    for (size_t k = 1; k < stages; ++k) header.push_back("arrival_node" + std::to_string(k));
    header.push_back("v_end");
    if (table.header != header) throw Error(source + ": header must be " + join(header, ", "));
    std::map<std::string, SpiceEdge> edges;
    for (size_t r = 0; r < table.rows.size(); ++r) {
        const std::string edge = table.at(r, "edge");
        read_edge(edge, source + " row " + std::to_string(r + 1));
        SpiceEdge result;
        result.delay = table.number(r, "delay");
        for (size_t k = 1; k < stages; ++k) result.arrivals.push_back(table.number(r, "arrival_node" + std::to_string(k)));
        result.settled = table.number(r, "v_end");
        if (!edges.emplace(edge, result).second) throw Error(source + ": the " + edge + " edge given twice");
    }
    for (const std::string edge : {"rise", "fall"})
        if (!edges.count(edge)) throw Error(source + ": no " + edge + " edge");
    return edges;
}

DelayRow judge_path_delay(const std::string& edge, double sta, double spice)
{
    DelayRow row;
    row.edge = edge;
    row.sta = sta;
    row.spice = spice;
    row.error_pct = spice > 0 ? error_pct(sta, spice) : NAN;
    row.passes = sta > 0 && spice > 0 && std::isfinite(row.error_pct) && std::fabs(row.error_pct) <= path_bound_pct;
    return row;
}

namespace {

std::string edge_name(bool rises)
{
    return rises ? "rise" : "fall";
}

// The when string that OpenSTA prints, A1*!A2, as a side state
logic::Assignment sta_when(const std::string& when, const std::vector<std::string>& others, const std::string& where)
{
    try {
        return logic::parse_when(replace_all(when, "*", "&"), others);
    } catch (const Error& error) {
        throw Error(where + ": OpenSTA's when '" + when + "' cannot be read: " + error.what());
    }
}

// OpenSTA's path must be the chain, edge for edge, with the stage's own arc enabled and no other
void check_structure(const TimedPath& path, const StaPath& sta, const std::string& source)
{
    if (!within_pct(sta.seconds_per_time_unit, path.seconds_per_time_unit, 1e-4) ||
        !within_pct(sta.farads_per_capacitance_unit, path.farads_per_capacitance_unit, 1e-4))
        throw Error(source + ": OpenSTA's units (" + format_number(sta.seconds_per_time_unit) + " s, " +
                    format_number(sta.farads_per_capacitance_unit) + " F) are not the library's");
    for (const bool rising : {true, false}) {
        const std::string edge = edge_name(rising);
        const StaEdge& found = sta.edges.at(edge);
        const std::string at = source + ": " + edge + " edge";
        if (found.stages.size() != path.stages.size())
            throw Error(at + ": OpenSTA's path has " + std::to_string(found.stages.size()) + " stages, the chain " +
                        std::to_string(path.stages.size()));
        double sum = 0;
        for (size_t k = 0; k < path.stages.size(); ++k) {
            const auto& want = path.stages[k];
            const auto& got = found.stages[k];
            const std::string where = at + ", stage " + std::to_string(k + 1);
            const std::string instance = "stage" + std::to_string(k + 1);
            if (got.instance != instance || got.cell != want.cell || got.from != want.stage.pin || got.to != want.output)
                throw Error(where + ": OpenSTA times " + got.instance + " (" + got.cell + ") " + got.from + " to " +
                            got.to + ", not " + instance + " (" + want.cell + ") " + want.stage.pin + " to " + want.output);
            if (got.from_rises != input_rises_at(path, k, rising) || got.to_rises != output_rises(path, k, rising))
                throw Error(where + ": OpenSTA's edges " + edge_name(got.from_rises) + " to " + edge_name(got.to_rises) +
                            " are not the chain's");

            // Require the stage's own arc alone enabled
            std::vector<std::string> others;
            for (const auto& input : want.inputs)
                if (input != want.stage.pin) others.push_back(input);
            size_t enabled = 0;
            for (const auto& arc : got.arcs) {
                if (!arc.enabled) continue;
                ++enabled;
                const bool mine = want.arc.when.empty() ? arc.when == "-"
                                                        : arc.when != "-" && sta_when(arc.when, others, where) == want.side;
                if (!mine)
                    throw Error(where + ": OpenSTA left the arc with when " + arc.when + " enabled, not " +
                                (want.arc.when.empty() ? "the pin's only arc" : want.arc.when));
            }
            if (enabled != 1)
                throw Error(where + ": OpenSTA left " + std::to_string(enabled) + " arcs of " + want.stage.pin +
                            " enabled, where the constant side inputs must leave one");
            if (!(got.increment > 0) || !(got.slew > 0))
                throw Error(where + ": OpenSTA's slew and increment must be positive");
            sum += got.increment;
        }
        if (!within_pct(found.stages.front().slew, path.slew * path.seconds_per_time_unit, 1e-4))
            throw Error(at + ": OpenSTA's input slew " + format_number(found.stages.front().slew) +
                        " s is not the chain's");
        if (!(std::fabs(sum - found.arrival) <= 1e-6 * std::fabs(found.arrival) + 1e-16))
            throw Error(at + ": the increments sum to " + format_number(sum) + " s, not to the arrival " +
                        format_number(found.arrival) + " s");
    }
}

}  // namespace

HandRow hand_stage_one(const TimedPath& path, const StaPath& sta, bool input_rises)
{
    const auto& stage = path.stages.front();
    const bool rises = output_rises(path, 0, input_rises);
    HandRow row;
    row.edge = edge_name(input_rises);
    row.table = rises ? "cell_rise" : "cell_fall";
    row.other_table = rises ? "cell_fall" : "cell_rise";
    row.load = stage_load(path, 0, rises);
    row.other_load = stage_load(path, 0, !rises);
    const auto& table = rises ? stage.arc.cell_rise : stage.arc.cell_fall;
    const auto& other = rises ? stage.arc.cell_fall : stage.arc.cell_rise;
    row.hand = table.interpolate(path.slew, row.load) * path.seconds_per_time_unit;
    row.other = other.interpolate(path.slew, row.other_load) * path.seconds_per_time_unit;
    row.sta = sta.edges.at(row.edge).stages.front().increment;
    row.error_pct = error_pct(row.hand, row.sta);
    row.other_error_pct = error_pct(row.other, row.sta);
    const bool hand_meets = within_pct(row.hand, row.sta, table_bound_pct);
    const bool other_meets = within_pct(row.other, row.sta, table_bound_pct);
    row.passes = hand_meets && !other_meets;
    if (!hand_meets)
        row.problem = row.table + " misses OpenSTA's increment by more than " + format_number(table_bound_pct) + "%";
    else if (other_meets)
        row.problem = row.other_table + " also lies within " + format_number(table_bound_pct) +
                      "%, so the check cannot tell a swapped edge";
    return row;
}

std::vector<StageRow> judge_stages(const TimedPath& path, const StaPath& sta,
                                   const std::map<std::string, SpiceEdge>& spice)
{
    std::vector<StageRow> rows;
    for (const bool rising : {true, false}) {
        const std::string edge = edge_name(rising);
        const SpiceEdge& simulated = spice.at(edge);
        for (size_t k = 0; k < path.stages.size(); ++k) {
            const auto& stage = path.stages[k];
            const auto& got = sta.edges.at(edge).stages.at(k);
            StageRow row;
            row.edge = edge;
            row.stage = k + 1;
            row.arc = stage.stage.pin + (stage.arc.when.empty() ? "" : " when " + stage.arc.when);
            row.output_rises = output_rises(path, k, rising);
            row.slew = got.slew / path.seconds_per_time_unit;
            row.load = stage_load(path, k, row.output_rises);
            const auto value_of = [&](const ArcTables& arc) {
                const auto& table = row.output_rises ? arc.cell_rise : arc.cell_fall;
                return table.interpolate(snap_to_axis(row.slew, table.index_1), row.load) * path.seconds_per_time_unit;
            };
            row.table = value_of(stage.arc);
            row.sta = got.increment;
            row.error_pct = error_pct(row.sta, row.table);
            row.table_passes = within_pct(row.sta, row.table, table_bound_pct);

            // Find the nearest other arc of the pin
            double nearest = NAN;
            std::string nearest_when;
            for (const auto& other : stage.other_arcs) {
                const double value = value_of(other);
                if (std::isnan(nearest) || std::fabs(value - row.sta) < std::fabs(nearest - row.sta)) {
                    nearest = value;
                    nearest_when = other.when;
                }
            }
            row.nearest_other = std::isnan(nearest) ? "-"
                                                    : nearest_when + " " + format_general(nearest * 1e12, 5) + " ps (" +
                                                          format_fixed(error_pct(row.sta, nearest), 2) + "%)";

            const double before = k == 0 ? 0.0 : simulated.arrivals.at(k - 1);
            const double after = k + 1 == path.stages.size() ? simulated.delay : simulated.arrivals.at(k);
            row.spice = after - before;
            row.spice_error_pct = error_pct(row.sta, row.spice);
            row.spice_passes = within_pct(row.sta, row.spice, stage_bound_pct);
            row.passes = row.table_passes && row.spice_passes;
            rows.push_back(row);
        }
    }
    return rows;
}

double snap_to_axis(double value, const std::vector<double>& axis)
{
    if (axis.empty()) throw Error("an empty table index");
    for (const double end : {axis.front(), axis.back()})
        if (value != end && std::fabs(value - end) <= axis_end_share * std::fabs(end)) return end;
    return value;
}

PathVerdict judge_path(const TimedPath& path, const StaPath& sta, const std::map<std::string, SpiceEdge>& spice)
{
    check_structure(path, sta, "OpenSTA's path");
    PathVerdict verdict;
    verdict.passes = true;
    for (const bool rising : {true, false}) {
        const std::string edge = edge_name(rising);
        const SpiceEdge& simulated = spice.at(edge);

        // Check that the output settled within 2% of its rail
        const double rail = output_rises(path, path.stages.size() - 1, rising) ? path.vdd : 0.0;
        if (!timing::near_rail(simulated.settled, rail, path.vdd, 0.02))
            throw Error("ngspice's " + edge + " edge left path_out at " + format_number(simulated.settled) +
                        " V, not within 2% of " + format_number(rail) + " V");
        verdict.delays.push_back(judge_path_delay(edge, sta.edges.at(edge).arrival, simulated.delay));
        verdict.hand.push_back(hand_stage_one(path, sta, rising));
    }
    verdict.stages = judge_stages(path, sta, spice);
    for (const auto& row : verdict.delays) verdict.passes = verdict.passes && row.passes;
    for (const auto& row : verdict.stages) verdict.passes = verdict.passes && row.passes;
    for (const auto& row : verdict.hand) verdict.passes = verdict.passes && row.passes;
    return verdict;
}

namespace {

std::string picoseconds(double seconds)
{
    return format_general(seconds * 1e12, 5);
}

std::string percent(double value)
{
    return std::isfinite(value) ? format_fixed(value, 2) + "%" : "-";
}

std::string verdict_word(bool passes)
{
    return passes ? "pass" : "FAIL";
}

// The deck's line that starts with the marker, without it; a deck without one fails
std::string deck_line(const std::string& deck_text, const std::string& marker, const std::string& source)
{
    for (const std::string& line : split_lines(deck_text))
        if (starts_with(line, marker)) return line.substr(marker.size());
    throw Error(source + " has no line starting '" + marker + "'");
}

struct RunFacts {
    std::string title;     // models and section, from the deck's title line
    std::string netlists;  // as the deck names them
    std::string temperature;
};

std::string path_report(const TimedPath& path, const PathVerdict& verdict, const RunFacts& run,
                        const std::string& lib, const std::string& sta_log, const std::string& run_dir)
{
    std::string text = "# Timed path of " + path.library_name + "\n\nGenerated by `make check-paths` (omber check "
                       "paths compare).\n\n";
    if (parse_number(run.temperature, "temperature") > model_temperature_limit) text += extrapolation_note() + "\n\n";
    text += "A chain of " + std::to_string(path.stages.size()) + " stages of " +
            std::filesystem::path(lib).filename().string() + " is timed by OpenSTA from the library (" + sta_log +
            ", written by sta/timed_path.tcl) and simulated as one ngspice transient (" + run_dir + ") on " +
            run.netlists + ", with " + run.title + " and mismatch off, at " + run.temperature + " C. Each stage drives only the next "
            "stage's pin, and the last drives the load. The side inputs are tied to constants, 1'b0 and 1'b1 in the "
            "netlist for OpenSTA and the rails in the deck. The path input is a straight ramp whose slew is " +
            picoseconds(path.slew * path.seconds_per_time_unit) + " ps at the library's slew thresholds and "
            "derate, and the output drives " + format_general(path.load * path.farads_per_capacitance_unit * 1e15, 5) +
            " fF. Each input edge is a transient of its own from the DC operating point, and the path delay runs "
            "from the input's threshold crossing to the output's.\n\n";

    text += "| stage | cell | pin | side inputs | arc |\n|---|---|---|---|---|\n";
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const auto& stage = path.stages[k];
        text += "| " + std::to_string(k + 1) + " | " + stage.cell + " | " + stage.stage.pin + " | " +
                stage.stage.side_text + " | " + (stage.arc.when.empty() ? "the pin's only arc" : "when " + stage.arc.when) +
                " (" + (stage.positive ? "positive" : "negative") + " unate) |\n";
    }

    text += "\n## Path delay\n\nThe error is OpenSTA's path delay less ngspice's, relative to ngspice's. Bound: " +
            format_number(path_bound_pct) + "%.\n\n";
    text += "| input edge | OpenSTA (ps) | ngspice (ps) | error | bound | result |\n|---|---|---|---|---|---|\n";
    for (const auto& row : verdict.delays)
        text += "| " + row.edge + " | " + picoseconds(row.sta) + " | " + picoseconds(row.spice) + " | " +
                percent(row.error_pct) + " | " + format_number(path_bound_pct) + "% | " + verdict_word(row.passes) +
                " |\n";

    text += "\n## Stage increments\n\nOpenSTA must take each stage's arc by its when from the constant side "
            "inputs. The log names the one arc of the entered pin that OpenSTA left enabled, which must be the "
            "stage's own, and each increment must lie within " + format_number(table_bound_pct) + "% of that arc's "
            "table at OpenSTA's slew and the load of the stage's output edge. The nearest other arc of the pin is "
            "shown at the same point, with OpenSTA's error against it. Each increment must also lie within " +
            format_number(stage_bound_pct) + "% of ngspice's increment between the same threshold crossings, so that "
            "errors of opposite sign in two stages cannot hide in the path delay.\n\n";
    text += "| input edge | stage | arc | output edge | slew (ps) | load (fF) | table (ps) | OpenSTA (ps) | error | "
            "nearest other arc | ngspice (ps) | against ngspice | result |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : verdict.stages)
        text += "| " + row.edge + " | " + std::to_string(row.stage) + " | " + row.arc + " | " +
                edge_name(row.output_rises) + " | " + picoseconds(row.slew * path.seconds_per_time_unit) + " | " +
                format_general(row.load * path.farads_per_capacitance_unit * 1e15, 5) + " | " + picoseconds(row.table) +
                " | " + picoseconds(row.sta) + " | " + percent(row.error_pct) + " | " + row.nearest_other + " | " +
                picoseconds(row.spice) + " | " + percent(row.spice_error_pct) + " | " + verdict_word(row.passes) +
                " |\n";

    text += "\n## Stage 1 from its table\n\nStage 1 is recomputed from the library by bilinear interpolation of "
            "the table that its output edge takes, at the chain's slew and the load that OpenSTA sees (the next "
            "stage pin's rise_capacitance or fall_capacitance for that edge, or the path load). The value must lie "
            "within " + format_number(table_bound_pct) + "% of OpenSTA's increment, and the other edge's table, "
            "at its own load, must not, or a swapped edge would pass unseen.\n\n";
    text += "| input edge | table | load (fF) | from the table (ps) | OpenSTA (ps) | error | other table | its load "
            "(fF) | its value (ps) | its error | result |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : verdict.hand)
        text += "| " + row.edge + " | " + row.table + " | " +
                format_general(row.load * path.farads_per_capacitance_unit * 1e15, 5) + " | " + picoseconds(row.hand) +
                " | " + picoseconds(row.sta) + " | " + percent(row.error_pct) + " | " + row.other_table + " | " +
                format_general(row.other_load * path.farads_per_capacitance_unit * 1e15, 5) + " | " +
                picoseconds(row.other) + " | " + percent(row.other_error_pct) + " | " + verdict_word(row.passes) +
                (row.problem.empty() ? "" : ": " + row.problem) + " |\n";

    text += "\n" + std::string(verdict.passes ? "The timed path passes.\n" : "The timed path FAILS.\n");
    return text;
}

}  // namespace

CaseResult judge_case(const PathVerdict& verdict, const CaseListing& listing)
{
    bool delays = true, tables = true, stages = true;
    for (const auto& row : verdict.delays) delays = delays && row.passes;
    for (const auto& row : verdict.hand) tables = tables && row.passes;
    for (const auto& row : verdict.stages) {
        tables = tables && row.table_passes;
        stages = stages && row.spice_passes;
    }
    const auto fail = [](const std::string& problem) { return CaseResult{false, "FAIL", problem}; };
    const CaseResult listed{true, "listed miss", ""};

    // The characterised model of arcs that the written library leaves out; the report requires that some case of
    // the key still misses
    if (!listing.path_key.empty()) {
        if (!listing.path_listed)
            return fail(listing.path_key + " times arcs left out of the written library, but it is not listed in "
                        "signoff/pending");
        if (!tables) return fail("OpenSTA's increments or stage 1 do not follow the library's tables");
        return delays ? CaseResult{true, "pass", ""} : listed;
    }

    // A path that the written library times is the gate, and never a listed miss
    if (!delays) return fail("the path delay misses the " + format_number(path_bound_pct) + "% bound");
    if (!tables) return fail("OpenSTA's increments or stage 1 do not follow the library's tables");
    if (stages) {
        if (listing.stage_listed)
            return fail(listing.stage_key + " is listed in signoff/pending, but every stage lies within " +
                        format_number(stage_bound_pct) + "% of ngspice now; remove the row");
        return {true, "pass", ""};
    }
    if (!listing.stage_listed)
        return fail("a stage misses ngspice's increment by more than " + format_number(stage_bound_pct) + "%");
    return listed;
}

CaseRow case_row(const std::string& name, const std::string& library, const TimedPath& path,
                 const std::vector<PathStage>& stages, const PathVerdict& verdict, const std::string& key,
                 const CaseResult& result)
{
    CaseRow row;
    row.name = name;
    row.library = library;
    std::vector<std::string> words;
    for (const auto& stage : stages) words.push_back(stage_text(stage));
    row.stages = join(words, " ");
    row.key = key.empty() ? "-" : key;
    row.result = result.result;
    row.slew = path.slew * path.seconds_per_time_unit;
    row.load = path.load * path.farads_per_capacitance_unit;
    const auto& first = path.stages.front().arc;
    row.first_slew = std::max(first.cell_rise.index_1.front(), first.cell_fall.index_1.front()) *
                     path.seconds_per_time_unit;
    row.last_slew = std::min(first.cell_rise.index_1.back(), first.cell_fall.index_1.back()) *
                    path.seconds_per_time_unit;
    for (const auto& delay : verdict.delays) {
        if (delay.edge == "rise") {
            row.rise_sta = delay.sta;
            row.rise_spice = delay.spice;
        } else {
            row.fall_sta = delay.sta;
            row.fall_spice = delay.spice;
        }
    }
    const StageRow* worst = nullptr;
    for (const auto& stage : verdict.stages)
        if (!worst || std::fabs(stage.spice_error_pct) > std::fabs(worst->spice_error_pct)) worst = &stage;
    row.worst_stage = worst ? worst->edge + " " + std::to_string(worst->stage) + " " +
                                  format_fixed(worst->spice_error_pct, 2) + "%"
                            : "-";
    return row;
}

namespace {

const std::vector<std::string>& case_header()
{
    static const std::vector<std::string> header = {"case", "library", "stages", "slew_s", "load_f", "first_slew_s", "last_slew_s", "rise_sta_s",
                                                    "rise_spice_s", "fall_sta_s", "fall_spice_s", "worst_stage",
                                                    "key", "result"};
    return header;
}

std::string full_number(double value)
{
    return format_general(value, 10);
}

}  // namespace

Tsv case_rows_table(const std::vector<CaseRow>& rows)
{
    Tsv table;
    table.header = case_header();
    for (const auto& row : rows)
        table.rows.push_back({row.name, row.library, row.stages, full_number(row.slew), full_number(row.load),
                              full_number(row.first_slew), full_number(row.last_slew), full_number(row.rise_sta), full_number(row.rise_spice), full_number(row.fall_sta),
                              full_number(row.fall_spice), row.worst_stage, row.key, row.result});
    return table;
}

std::vector<CaseRow> read_case_rows(const Tsv& table, const std::string& source)
{
    if (table.header != case_header()) throw Error(source + ": header must be " + join(case_header(), ", "));
    std::vector<CaseRow> rows;
    for (size_t r = 0; r < table.rows.size(); ++r) {
        CaseRow row;
        row.name = table.at(r, "case");
        row.library = table.at(r, "library");
        row.stages = table.at(r, "stages");
        row.slew = table.number(r, "slew_s");
        row.load = table.number(r, "load_f");
        row.first_slew = table.number(r, "first_slew_s");
        row.last_slew = table.number(r, "last_slew_s");
        row.rise_sta = table.number(r, "rise_sta_s");
        row.rise_spice = table.number(r, "rise_spice_s");
        row.fall_sta = table.number(r, "fall_sta_s");
        row.fall_spice = table.number(r, "fall_spice_s");
        row.worst_stage = table.at(r, "worst_stage");
        row.key = table.at(r, "key");
        row.result = table.at(r, "result");
        const std::string where = source + " row " + std::to_string(r + 1);
        if (row.name.empty() || row.stages.empty()) throw Error(where + ": no case name or stages");
        if (row.result != "pass" && row.result != "listed miss" && row.result != "FAIL")
            throw Error(where + ": result '" + row.result + "' is neither pass, listed miss nor FAIL");
        if (row.result == "listed miss" && row.key == "-") throw Error(where + ": a listed miss names no key");
        for (const double value : {row.slew, row.load, row.first_slew, row.last_slew, row.rise_sta, row.rise_spice,
                                   row.fall_sta, row.fall_spice})
            if (!(value > 0)) throw Error(where + ": slews, loads and delays must be positive");
        if (!(row.first_slew < row.last_slew)) throw Error(where + ": the table's first slew is not below its last");
        rows.push_back(row);
    }
    if (rows.empty()) throw Error(source + ": no cases");
    return rows;
}

std::string cases_report(const std::vector<CaseRow>& rows, const std::vector<std::string>& corner_keys,
                         const std::string& title, const std::string& made)
{
    // Every path miss that leaves arcs out must be shown by a case that still misses
    for (const auto& key : corner_keys) {
        const bool shown = std::any_of(rows.begin(), rows.end(), [&](const CaseRow& row) {
            return row.key == key && row.result == "listed miss";
        });
        if (!shown) throw Error(key + " is listed in signoff/pending, but no case of this corner shows the miss");
    }
    // Each chain must span its first stage's slews, from the first index value to the last
    std::map<std::string, std::pair<bool, bool>> spans;
    for (const auto& row : rows) {
        auto& span = spans[row.stages];
        span.first = span.first || std::fabs(row.slew - row.first_slew) <= axis_end_share * row.first_slew;
        span.second = span.second || std::fabs(row.slew - row.last_slew) <= axis_end_share * row.last_slew;
    }
    for (const auto& [stages, span] : spans)
        if (!span.first || !span.second)
            throw Error("the cases of " + stages + " do not run at the " +
                        std::string(!span.first ? "first" : "last") + " slew of its first stage's tables");
    std::string text = "# " + title + "\n\n" + made + "\n\n";
    text += "Each case is a chain of cells timed by OpenSTA (sta/timed_path.tcl) and simulated as one ngspice "
            "transient, each input edge from its own operating point, with a straight-ramp input at the library's "
            "slew thresholds and derate, the side inputs tied to constants and the load on the last output. A case "
            "times the written library, which is the gate: its path delay must lie within " +
            format_number(path_bound_pct) + "% of ngspice's on both edges, each stage's increment within " +
            format_number(table_bound_pct) + "% of its own arc's table, stage 1 within " +
            format_number(table_bound_pct) + "% of its table and the other edge's table not, and each stage's "
            "increment within " + format_number(stage_bound_pct) + "% of ngspice's. A case whose stages miss "
            "the last bound while the rest passes is a listed miss of that bound under its key in signoff/pending. "
            "A case on the check copy times arcs that the written library leaves out, and is judged by its tables "
            "and path delay alone: its key stands in signoff/pending, and some case of the key must still miss the "
            "path bound, as a listed miss, or the arcs go back into the written library. The error is OpenSTA's delay less ngspice's, "
            "relative to ngspice's, and the worst stage is the stage increment farthest from ngspice's.\n\n";
    text += "| case | library | stages | slew (ps) | load (fF) | rise: OpenSTA (ps) | ngspice (ps) | error | fall: "
            "OpenSTA (ps) | ngspice (ps) | error | worst stage against ngspice | key | result |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    size_t failed = 0, listed = 0;
    for (const auto& row : rows) {
        if (row.result == "FAIL") ++failed;
        if (row.result == "listed miss") ++listed;
        text += "| " + row.name + " | " + row.library + " | " + row.stages + " | " +
                picoseconds(row.slew) + " | " + format_general(row.load * 1e15, 5) + " | " +
                picoseconds(row.rise_sta) + " | " + picoseconds(row.rise_spice) + " | " +
                percent(error_pct(row.rise_sta, row.rise_spice)) + " | " + picoseconds(row.fall_sta) + " | " +
                picoseconds(row.fall_spice) + " | " + percent(error_pct(row.fall_sta, row.fall_spice)) + " | " +
                row.worst_stage + " | " + (row.key == "-" ? "-" : "`" + row.key + "`") + " | " + row.result + " |\n";
    }
    text += "\n" + std::to_string(rows.size()) + " cases: " + std::to_string(rows.size() - failed - listed) +
            " pass, " + std::to_string(listed) + " listed misses, " + std::to_string(failed) + " fail.\n";
    return text;
}

int paths_design_command(const Args& args)
{
    const std::string lib = args.get("lib");
    const liberty::Group library = liberty::parse_library(read_file(lib), lib);
    const auto stages = parse_path_stages(args.get("stages"));
    const double slew = parse_number(args.get("slew"), "--slew");
    const double load = parse_number(args.get("load"), "--load");
    const TimedPath path = resolve_path(library, lib, stages, slew, load);
    const std::string corner = args.get("corner");
    const auto facts = liberty::header_facts(library, lib);
    if (facts.default_operating_conditions != corner)
        throw Error(lib + " is a library of " + facts.default_operating_conditions + ", not of " + corner);

    // Set each cell up as omber deck timing does
    const std::string out = args.get("out");
    const std::string dir = std::filesystem::path(out).parent_path().string();
    make_directories(dir);
    PathDeck deck;
    deck.path = path;
    for (const auto& stage : path.stages) {
        const auto context = flow::load_cell(args.get("library"), args.get("kind"), stage.cell, corner);
        if (context.cell != stage.cell)
            throw Error("stage cell " + stage.cell + " is " + context.cell + " in library " + args.get("library"));
        deck.setups.push_back(flow::timing_setup(context, dir,
                                                 "omber timed path of " + std::to_string(path.stages.size()) +
                                                     " stages at " + corner));
        deck.netlists.push_back(context.timing_netlist_path);
        deck.temperature = context.corner_name.temperature;
    }
    deck.thresholds = flow::thresholds_of(facts);
    deck.description = path_description(stages, slew, load);

    write_file_atomic(args.get("verilog"), path_verilog(path, path_module));
    std::cerr << "omber: wrote " << args.get("verilog") << "\n";
    write_file_atomic(out, path_deck(deck));
    std::cerr << "omber: wrote " << out << "\n";
    return 0;
}

int paths_compare_command(const Args& args)
{
    const std::string lib = args.get("lib");
    const liberty::Group library = liberty::parse_library(read_file(lib), lib);
    const auto stages = parse_path_stages(args.get("stages"));
    const double slew = parse_number(args.get("slew"), "--slew");
    const double load = parse_number(args.get("load"), "--load");
    const TimedPath path = resolve_path(library, lib, stages, slew, load);

    // Check that the run is of this chain
    const std::string run_dir = args.get("run");
    const std::string deck_path = run_dir + "/deck.sp";
    const std::string deck_text = read_file(deck_path);
    const std::string described = deck_line(deck_text, "* path ", deck_path);
    if (described != path_description(stages, slew, load))
        throw Error(deck_path + " is a run of " + described + ", not of " + path_description(stages, slew, load));
    RunFacts run;
    run.title = deck_line(deck_text, "* ", deck_path);
    const size_t on = run.title.find(" on ");
    if (on == std::string::npos) throw Error(deck_path + ": the title names no models");
    run.title = run.title.substr(on + 4);
    run.netlists = deck_line(deck_text, "* netlists ", deck_path);
    run.temperature = deck_line(deck_text, "option temp=", deck_path);

    const std::string table_path = run_dir + "/" + path_tag + ".tsv";
    if (!file_exists(table_path)) throw Error(table_path + " is missing; the run has no parsed result");
    const auto spice = read_spice_path(read_tsv(table_path), table_path, path.stages.size());
    const std::string sta_log = args.get("sta-log");
    const StaPath sta = read_sta_path(read_file(sta_log), sta_log);
    const PathVerdict verdict = judge_path(path, sta, spice);

    for (const auto& row : verdict.delays)
        std::cout << "paths: " << row.edge << " input edge: OpenSTA " << picoseconds(row.sta) << " ps, ngspice "
                  << picoseconds(row.spice) << " ps, error " << percent(row.error_pct) << ", "
                  << verdict_word(row.passes) << "\n";
    for (const auto& row : verdict.stages)
        if (!row.passes)
            std::cout << "paths: " << row.edge << " input edge, stage " << row.stage << ": OpenSTA's increment "
                      << picoseconds(row.sta) << " ps against its arc's table " << picoseconds(row.table)
                      << " ps and ngspice's increment " << picoseconds(row.spice) << " ps, FAIL\n";
    for (const auto& row : verdict.hand)
        std::cout << "paths: stage 1 from " << row.table << " on the " << row.edge << " input edge: "
                  << picoseconds(row.hand) << " ps against OpenSTA's " << picoseconds(row.sta) << " ps, "
                  << row.other_table << " " << picoseconds(row.other) << " ps, " << verdict_word(row.passes)
                  << (row.problem.empty() ? "" : ": " + row.problem) << "\n";
    if (!args.get_or("report", "").empty()) {
        write_file_atomic(args.get("report"), path_report(path, verdict, run, lib, sta_log, run_dir));
        std::cerr << "omber: wrote " << args.get("report") << "\n";
    }

    // Judge the case: a gate, a listed miss of the stage bound, or arcs left out of the written library
    CaseListing listing;
    listing.path_key = args.get_or("listed-path", "");
    listing.stage_key = args.get_or("stage-key", "");
    if (!listing.path_key.empty() && !listing.stage_key.empty())
        throw UsageError("give --listed-path or --stage-key, not both");
    if (!listing.path_key.empty() || !listing.stage_key.empty()) {
        const std::string pending_path = args.get("pending");
        const auto pending = parse_pending(read_file(pending_path), pending_path);
        const auto listed = [&](const std::string& key) {
            return std::any_of(pending.begin(), pending.end(), [&](const PendingRow& row) { return row.key == key; });
        };
        listing.path_listed = !listing.path_key.empty() && listed(listing.path_key);
        listing.stage_listed = !listing.stage_key.empty() && listed(listing.stage_key);
    }
    const CaseResult result = judge_case(verdict, listing);
    const std::string key = !listing.path_key.empty() ? listing.path_key
                                                      : (listing.stage_listed ? listing.stage_key : "");
    if (!args.get_or("row", "").empty()) {
        const CaseRow row = case_row(args.get("case"), args.get("label"), path, stages, verdict, key, result);
        write_file_atomic(args.get("row"), format_tsv(case_rows_table({row}),
                                                      "One case of the timed-path check, written by omber check paths "
                                                      "compare"));
        std::cerr << "omber: wrote " << args.get("row") << "\n";
    }
    if (result.result == "listed miss") std::cout << "paths: listed miss under " << key << "\n";
    if (!result.problem.empty()) std::cout << "paths: " << result.problem << "\n";
    std::cout << "paths: " << (result.ok ? result.result : "FAIL") << "\n";
    return result.ok ? 0 : 1;
}

int paths_report_command(const Args& args)
{
    std::vector<CaseRow> rows;
    for (const auto& file : args.positional()) {
        if (!file_exists(file)) throw Error(file + " is missing; the case did not run");
        for (auto& row : read_case_rows(read_tsv(file), file)) rows.push_back(row);
    }
    if (rows.empty()) throw Error("check paths report needs the row files of the cases");
    const std::string pending_path = args.get("pending");
    const auto pending = parse_pending(read_file(pending_path), pending_path);
    const std::string corner = args.get("corner");
    std::vector<std::string> corner_keys;
    for (const auto& row : missed_paths(pending, corner)) corner_keys.push_back(row.key);
    std::string made = args.get("made");
    if (parse_corner_name(corner).temperature > model_temperature_limit)
        made += "\n\n" + extrapolation_note();
    write_file_atomic(args.get("report"), cases_report(rows, corner_keys, args.get("title"), made));
    std::cerr << "omber: wrote " << args.get("report") << "\n";
    size_t failed = 0;
    for (const auto& row : rows)
        if (row.result == "FAIL") ++failed;
    std::cout << "paths: " << rows.size() << " cases, " << (failed ? std::to_string(failed) + " FAIL" : "none fails")
              << "\n";
    return failed ? 1 : 0;
}

}  // namespace omber::check
