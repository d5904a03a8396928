// Yosys mapping check of a written Liberty
#include "check/mapping_check.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iostream>
#include <map>
#include <numeric>
#include <set>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "logic/function.hpp"

namespace omber::check {

const std::vector<GateType>& gate_types()
{
    static const std::vector<GateType> types = {
        {"$_BUF_", "", {"A"}, "A"},
        {"$_NOT_", "", {"A"}, "!A"},
        {"$_AND_", "AND", {"A", "B"}, "A&B"},
        {"$_NAND_", "NAND", {"A", "B"}, "!(A&B)"},
        {"$_OR_", "OR", {"A", "B"}, "A|B"},
        {"$_NOR_", "NOR", {"A", "B"}, "!(A|B)"},
        {"$_XOR_", "XOR", {"A", "B"}, "A^B"},
        {"$_XNOR_", "XNOR", {"A", "B"}, "!(A^B)"},
        {"$_ANDNOT_", "ANDNOT", {"A", "B"}, "A&!B"},
        {"$_ORNOT_", "ORNOT", {"A", "B"}, "A|!B"},
        {"$_MUX_", "MUX", {"A", "B", "S"}, "(A&!S)|(B&S)"},
        {"$_NMUX_", "NMUX", {"A", "B", "S"}, "!((A&!S)|(B&S))"},
        {"$_AOI3_", "AOI3", {"A", "B", "C"}, "!((A&B)|C)"},
        {"$_OAI3_", "OAI3", {"A", "B", "C"}, "!((A|B)&C)"},
        {"$_AOI4_", "AOI4", {"A", "B", "C", "D"}, "!((A&B)|(C&D))"},
        {"$_OAI4_", "OAI4", {"A", "B", "C", "D"}, "!((A|B)&(C|D))"},
    };
    return types;
}

MappingLibrary read_mapping_library(const std::string& text, const std::string& source)
{
    const liberty::Group library = liberty::parse_library(text, source);
    MappingLibrary result;
    result.name = library.name();
    for (const auto* cell : library.children("cell")) {
        const std::string name = cell->name();

        // Sort the cell by what Yosys can map it with
        if (!cell->children("ff").empty()) {
            result.flops.push_back(name);
            continue;
        }
        if (!cell->children("latch").empty() || !cell->children("statetable").empty()) {
            result.skipped.push_back(name + ": a latch or state table");
            continue;
        }
        MappingCell entry;
        entry.name = name;
        std::vector<const liberty::Group*> outputs;
        for (const auto* pin : cell->children("pin")) {
            const std::string direction = pin->simple("direction");
            if (direction == "input")
                entry.inputs.push_back(pin->name());
            else if (direction == "output" || direction == "inout")
                outputs.push_back(pin);
        }
        if (outputs.size() != 1) {
            result.skipped.push_back(name + ": " + std::to_string(outputs.size()) + " outputs");
            continue;
        }
        const liberty::Group& output = *outputs.front();
        if (output.has("three_state")) {
            result.skipped.push_back(name + ": three-state output " + output.name());
            continue;
        }
        if (!output.has("function")) {
            result.skipped.push_back(name + ": output " + output.name() + " has no function");
            continue;
        }
        if (entry.inputs.empty()) {
            result.skipped.push_back(name + ": no input");
            continue;
        }
        entry.output = output.name();
        entry.function = output.simple("function");
        entry.area = cell->number("area");
        result.logic.push_back(entry);
    }
    return result;
}

namespace {

void collect_variables(const logic::Expression& expression, std::set<std::string>& names)
{
    if (expression.op == logic::Expression::Op::Variable) names.insert(expression.name);
    for (const auto& operand : expression.operands) collect_variables(*operand, names);
}

// The function of a cell, checked to name its inputs only
std::shared_ptr<logic::Expression> cell_function(const MappingCell& cell)
{
    std::shared_ptr<logic::Expression> function;
    try {
        function = logic::Expression::parse(cell.function);
    } catch (const Error& error) {
        throw Error(cell.name + " pin " + cell.output + ": " + error.what());
    }
    std::set<std::string> names;
    collect_variables(*function, names);
    for (const auto& name : names)
        if (std::find(cell.inputs.begin(), cell.inputs.end(), name) == cell.inputs.end())
            throw Error(cell.name + " pin " + cell.output + ": function '" + cell.function + "' names " + name +
                        ", which is not an input");
    return function;
}

// Every order of the cell's inputs, starting from their own
std::vector<std::vector<std::string>> input_orders(const MappingCell& cell)
{
    std::vector<size_t> order(cell.inputs.size());
    std::iota(order.begin(), order.end(), 0);
    std::vector<std::vector<std::string>> orders;
    do {
        std::vector<std::string> names;
        for (size_t index : order) names.push_back(cell.inputs[index]);
        orders.push_back(names);
    } while (std::next_permutation(order.begin(), order.end()));
    return orders;
}

// The cell's output for the vector code, whose bit k drives the input at position k of the order
bool cell_output(const logic::Expression& function, const std::vector<std::string>& order, size_t code)
{
    logic::Assignment values;
    for (size_t k = 0; k < order.size(); ++k) values[order[k]] = (code >> k) & 1;
    return function.evaluate(values);
}

std::string verilog_connections(const MappingCell& cell, const std::vector<std::string>& cell_pins,
                                const std::vector<std::string>& nets)
{
    std::vector<std::string> connections;
    for (const auto& input : cell.inputs) {
        const auto found = std::find(cell_pins.begin(), cell_pins.end(), input);
        connections.push_back("." + input + "(" + nets.at(static_cast<size_t>(found - cell_pins.begin())) + ")");
    }
    connections.push_back("." + cell.output + "(Y)");
    return join(connections, ", ");
}

const MappingCell& find_logic_cell(const MappingLibrary& library, const std::string& name)
{
    for (const auto& cell : library.logic)
        if (cell.name == name) return cell;
    throw Error("no logic cell " + name);
}

}  // namespace

std::vector<std::vector<std::string>> pin_matches(const MappingCell& cell, const std::vector<std::string>& pins,
                                                  const std::string& function)
{
    const auto own = cell_function(cell);
    const auto gate = logic::Expression::parse(function);
    if (pins.size() != cell.inputs.size()) return {};

    std::vector<std::vector<std::string>> matches;
    for (const auto& order : input_orders(cell)) {
        bool equal = true;
        for (size_t code = 0; equal && code < (size_t{1} << pins.size()); ++code)
            equal = cell_output(*own, order, code) == cell_output(*gate, pins, code);
        if (equal) matches.push_back(order);
    }
    return matches;
}

TechmapPlan plan_techmap(const MappingLibrary& library)
{
    TechmapPlan plan;
    plan.flops = library.flops;
    for (const auto& cell : library.logic) plan.lut_size = std::max(plan.lut_size, cell.inputs.size());

    // Give each gate type to the least cell that implements it
    for (const auto& gate : gate_types()) {
        const MappingCell* best = nullptr;
        std::vector<std::string> best_pins;
        for (const auto& cell : library.logic) {
            const auto matches = pin_matches(cell, gate.pins, gate.function);
            if (matches.empty() || (best && cell.area >= best->area)) continue;
            best = &cell;
            best_pins = matches.front();
        }
        if (!best) continue;
        plan.gates.push_back({gate.cell, best->name, best_pins});
        if (!gate.abc_name.empty()) plan.abc_gates.push_back(gate.abc_name);
    }

    // Give each LUT mask to the least cell that computes it
    std::map<std::pair<size_t, std::string>, size_t> seen;
    for (const auto& cell : library.logic) {
        const auto function = cell_function(cell);
        for (const auto& order : input_orders(cell)) {
            std::string mask;
            for (size_t code = size_t{1} << order.size(); code-- > 0;)
                mask.push_back(cell_output(*function, order, code) ? '1' : '0');
            const auto key = std::make_pair(order.size(), mask);
            const auto found = seen.find(key);
            if (found == seen.end()) {
                seen[key] = plan.luts.size();
                plan.luts.push_back({order.size(), mask, cell.name, order});
            } else if (cell.area < find_logic_cell(library, plan.luts[found->second].cell).area) {
                plan.luts[found->second].cell = cell.name;
                plan.luts[found->second].cell_pins = order;
            }
        }
    }
    return plan;
}

std::string techmap_verilog(const TechmapPlan& plan, const MappingLibrary& library, const std::string& source)
{
    std::string text = "// Yosys gates and LUTs onto the cells of " + library.name + "\n";
    text += "// Written by omber check mapping techmap from " + source + "\n";
    for (const auto& skipped : library.skipped) text += "// Not mapped: " + skipped + "\n";

    // Write one module a gate type
    for (const auto& rule : plan.gates) {
        const GateType& gate = *std::find_if(gate_types().begin(), gate_types().end(),
                                             [&](const GateType& type) { return type.cell == rule.gate; });
        const MappingCell& cell = find_logic_cell(library, rule.cell);
        text += "\nmodule \\" + gate.cell + " (" + join(gate.pins, ", ") + ", Y);\n";
        text += "    input " + join(gate.pins, ", ") + ";\n    output Y;\n\n";
        text += "    " + cell.name + " _TECHMAP_REPLACE_ (" + verilog_connections(cell, rule.cell_pins, gate.pins) +
                ");\nendmodule\n";
    }

    // Write the LUT module, which refuses every mask that no cell computes
    text += "\n(* techmap_celltype = \"$lut\" *)\nmodule omber_lut (A, Y);\n";
    text += "    parameter WIDTH = 0;\n    parameter LUT = 0;\n    input [WIDTH-1:0] A;\n    output Y;\n\n";
    if (plan.luts.empty()) return text + "    wire _TECHMAP_FAIL_ = 1;\nendmodule\n";
    text += "    generate\n";
    for (size_t index = 0; index < plan.luts.size(); ++index) {
        const LutRule& rule = plan.luts[index];
        const MappingCell& cell = find_logic_cell(library, rule.cell);
        std::vector<std::string> nets;
        for (size_t k = 0; k < rule.width; ++k) nets.push_back("A[" + std::to_string(k) + "]");
        text += std::string(index == 0 ? "        if" : "        else if") + " (WIDTH == " +
                std::to_string(rule.width) + " && LUT == " + std::to_string(rule.mask.size()) + "'b" + rule.mask +
                ")\n            " + cell.name + " _TECHMAP_REPLACE_ (" +
                verilog_connections(cell, rule.cell_pins, nets) + ");\n";
    }
    return text + "        else\n            wire _TECHMAP_FAIL_ = 1;\n    endgenerate\nendmodule\n";
}

std::string techmap_settings(const TechmapPlan& plan, const std::string& source)
{
    return "# Mapping settings written by omber check mapping techmap from " + source + "\n" +
           "set lut_size " + std::to_string(plan.lut_size) + "\n" +
           "set abc_gates {" + join(plan.abc_gates, " ") + "}\n" +
           "set flop_cells {" + join(plan.flops, " ") + "}\n";
}

namespace {

bool is_section_head(const std::string& line)
{
    // Yosys numbers its passes as 12. or 3.25.
    size_t position = 0;
    bool digits = false;
    while (position < line.size() && (std::isdigit(static_cast<unsigned char>(line[position])) || line[position] == '.')) {
        digits = digits || std::isdigit(static_cast<unsigned char>(line[position]));
        ++position;
    }
    return digits && position > 0 && line[position - 1] == '.' && position < line.size() && line[position] == ' ';
}

int decimals_of(const std::string& number)
{
    const size_t point = number.find('.');
    return point == std::string::npos ? 0 : static_cast<int>(number.size() - point - 1);
}

bool within_print(double printed, int decimals, double expected)
{
    return std::fabs(printed - expected) <= 0.5 * std::pow(10.0, -decimals) + 1e-9 * std::fabs(expected);
}

// The last statistics section of the log, from its heading to the next pass or the end of the script
std::vector<std::string> last_stat_section(const std::vector<std::string>& lines, size_t& first_line)
{
    size_t start = lines.size();
    for (size_t i = 0; i < lines.size(); ++i)
        if (is_section_head(trim(lines[i])) && ends_with(trim(lines[i]), " Printing statistics.")) start = i;
    if (start == lines.size()) return {};
    first_line = start + 1;
    std::vector<std::string> section;
    for (size_t i = start + 1; i < lines.size(); ++i) {
        const std::string line = trim(lines[i]);
        if (is_section_head(line) || starts_with(line, "End of script.")) break;
        section.push_back(lines[i]);
    }
    return section;
}

void read_stat_section(const std::vector<std::string>& section, size_t first_line, const std::string& source,
                       MappingResult& result)
{
    const std::string where = source + ":" + std::to_string(first_line);
    std::vector<std::string> modules;
    bool unknown_areas = false;
    long total = -1;
    bool have_chip_area = false;
    for (size_t i = 0; i < section.size(); ++i) {
        const std::string line = trim(section[i]);
        if (starts_with(line, "=== ") && ends_with(line, " ===")) modules.push_back(trim(line.substr(4, line.size() - 8)));
        if (line.find("Local Area") != std::string::npos) result.areas = true;
        if (starts_with(line, "Area for cell type ")) unknown_areas = true;
        if (starts_with(line, "Chip area for module")) {
            const size_t colon = line.rfind(':');
            const std::string number = trim(line.substr(colon + 1));
            result.chip_area = parse_number(number, where + " chip area");
            result.chip_decimals = decimals_of(number);
            have_chip_area = true;
        }
        const auto fields = split_whitespace(line);
        if (fields.empty() || fields.back() != "cells" || fields.size() != (result.areas ? 3u : 2u)) continue;

        // Read the cell count and the rows of cell types below it
        total = parse_integer(fields[0], where + " cell count");
        for (size_t j = i + 1; j < section.size() && !trim(section[j]).empty(); ++j) {
            const auto row = split_whitespace(section[j]);
            const std::string at = source + ":" + std::to_string(first_line + j + 1);
            if (row.size() != fields.size())
                throw Error(at + ": a cell row of stat that does not read: " + trim(section[j]));
            StatRow entry;
            entry.count = parse_integer(row.front(), at + " count");
            entry.cell = row.back();
            entry.area = !result.areas || row[1] == "-" ? NAN : parse_number(row[1], at + " area");
            entry.decimals = result.areas ? decimals_of(row[1]) : 0;
            result.rows.push_back(entry);
        }
    }
    if (modules.size() != 1)
        throw Error(where + ": the statistics hold " + std::to_string(modules.size()) +
                    " modules, and the mapping script must flatten the design into one");
    result.module = modules.front();

    // Without a known area, stat -liberty drops the area column and names the cells it knows no area for
    if (!result.areas && !unknown_areas)
        throw Error(where + ": the last statistics section has no areas, so it is not stat -liberty");
    if (total < 0) throw Error(where + ": the statistics have no cell count");
    if (result.areas && !have_chip_area) throw Error(where + ": the statistics have no chip area");
    long sum = 0;
    for (const auto& row : result.rows) sum += row.count;
    if (sum != total)
        throw Error(where + ": the cell rows of stat add up to " + std::to_string(sum) + ", not " + std::to_string(total));
}

}  // namespace

MappingResult judge_mapping_log(const std::string& log, const std::string& source, int status,
                                const std::string& liberty_text, const std::string& liberty_source)
{
    MappingResult result;
    if (status != 0) result.problems.push_back("Yosys exited with status " + std::to_string(status));

    // Any warning or error line fails, even where Yosys carried on
    const auto lines = split_lines(log);
    std::vector<std::string> flagged;
    bool ended = false;
    bool proven = false;
    for (size_t i = 0; i < lines.size(); ++i) {
        const std::string line = trim(lines[i]);
        const std::string lower = to_lower(line);
        if (lower.find("warning") != std::string::npos || lower.find("error") != std::string::npos)
            flagged.push_back("line " + std::to_string(i + 1) + ": " + line);
        if (starts_with(line, "End of script.")) ended = true;
        if (line == "Equivalence successfully proven!") proven = true;
        if (starts_with(line, "Yosys ") && line.find(" (git sha1 ") != std::string::npos)
            result.yosys_version = line.substr(0, line.find(" (git sha1 "));
    }
    const size_t shown = std::min<size_t>(flagged.size(), 5);
    for (size_t i = 0; i < shown; ++i) result.problems.push_back("a warning or error at " + flagged[i]);
    if (flagged.size() > shown)
        result.problems.push_back(std::to_string(flagged.size() - shown) + " more warning or error lines");
    if (!ended) result.problems.push_back("the log never reaches Yosys's end of script");
    if (!proven) result.problems.push_back("the log holds no proof that the mapped netlist equals the design");

    // Read the last statistics section
    size_t first_line = 0;
    const auto section = last_stat_section(lines, first_line);
    if (section.empty()) {
        result.problems.push_back("the log holds no statistics section");
        return result;
    }
    try {
        read_stat_section(section, first_line, source, result);
    } catch (const Error& error) {
        result.problems.push_back(error.what());
        result.rows.clear();
        return result;
    }

    // Every mapped cell must be a cell of the Liberty, at its area
    const liberty::Group library = liberty::parse_library(liberty_text, liberty_source);
    long total = 0;
    double expected_chip = 0;
    for (const auto& row : result.rows) {
        total += row.count;
        const liberty::Group* cell = library.child("cell", row.cell);
        if (!cell) {
            result.problems.push_back(std::to_string(row.count) + " of " + row.cell + ", which is not a cell of " +
                                      liberty_source);
            continue;
        }
        const double expected = row.count * cell->number("area");
        expected_chip += expected;
        if (!within_print(row.area, row.decimals, expected))
            result.problems.push_back("stat gives " + row.cell + " an area of " +
                                      (std::isnan(row.area) ? std::string("-") : format_number(row.area)) + ", not " +
                                      format_number(expected) + " (" + std::to_string(row.count) + " times " +
                                      format_number(cell->number("area")) + ")");
    }
    if (total == 0) result.problems.push_back("the design maps to no cell");
    if (result.areas && !within_print(result.chip_area, result.chip_decimals, expected_chip))
        result.problems.push_back("stat gives a chip area of " + format_number(result.chip_area) + ", not " +
                                  format_number(expected_chip));
    return result;
}

std::string mapping_report(const MappingResult& result, const std::string& library_name, const std::string& made)
{
    std::string text = "# Yosys mapping of " + library_name + "\n\n" + made + "\n\n";
    if (!result.rows.empty()) {
        text += "| cell | count | area |\n|---|---|---|\n";
        long total = 0;
        for (const auto& row : result.rows) {
            text += "| " + row.cell + " | " + std::to_string(row.count) + " | " +
                    (std::isnan(row.area) ? std::string("-") : format_fixed(row.area, row.decimals)) + " |\n";
            total += row.count;
        }
        text += "| total (" + result.module + ") | " + std::to_string(total) + " | " +
                (result.areas ? format_fixed(result.chip_area, result.chip_decimals) : std::string("-")) + " |\n\n";
    }
    if (result.problems.empty())
        return text + "Result: pass. The log holds no warning or error line, Yosys proved the mapped netlist equal "
                      "to the design, and every cell that stat -liberty counts is a cell of the library at its "
                      "area.\n";
    text += "Result: FAIL.\n\n";
    for (const auto& problem : result.problems) text += "- " + problem + "\n";
    return text;
}

int mapping_techmap_command(const Args& args)
{
    const std::string lib = args.get("lib");
    if (!file_exists(lib)) throw Error("Liberty " + lib + " is missing");
    const MappingLibrary library = read_mapping_library(read_file(lib), lib);
    if (library.logic.empty() && library.flops.empty()) throw Error(lib + " holds no cell that Yosys can map");
    const TechmapPlan plan = plan_techmap(library);

    // Say what each cell takes
    for (const auto& rule : plan.gates) {
        std::vector<std::string> pins;
        const GateType& gate = *std::find_if(gate_types().begin(), gate_types().end(),
                                             [&](const GateType& type) { return type.cell == rule.gate; });
        for (size_t k = 0; k < gate.pins.size(); ++k) pins.push_back(gate.pins[k] + "=" + rule.cell_pins[k]);
        std::cout << "mapping: " << rule.gate << " onto " << rule.cell << " (" << join(pins, ", ") << ")\n";
    }
    std::map<std::string, int> masks;
    for (const auto& rule : plan.luts) ++masks[rule.cell];
    for (const auto& [cell, count] : masks)
        std::cout << "mapping: " << count << " LUT mask" << (count == 1 ? "" : "s") << " onto " << cell << "\n";
    for (const auto& flop : plan.flops) std::cout << "mapping: " << flop << " left to dfflibmap\n";
    for (const auto& skipped : library.skipped) std::cout << "mapping: not mapped: " << skipped << "\n";
    std::cout << "mapping: LUT size " << plan.lut_size << ", abc -g "
              << (plan.abc_gates.empty() ? std::string("has no gate type") : join(plan.abc_gates, ",")) << "\n";

    write_file_atomic(args.get("out"), techmap_verilog(plan, library, lib));
    std::cerr << "omber: wrote " << args.get("out") << "\n";
    write_file_atomic(args.get("settings"), techmap_settings(plan, lib));
    std::cerr << "omber: wrote " << args.get("settings") << "\n";
    return 0;
}

int mapping_compare_command(const Args& args)
{
    const std::string log = args.get("log");
    const std::string lib = args.get("lib");
    if (!file_exists(log)) throw Error("Yosys log " + log + " is missing");
    if (!file_exists(lib)) throw Error("Liberty " + lib + " is missing");
    const long status = parse_integer(args.get("status"), "--status");
    const std::string liberty_text = read_file(lib);
    const MappingResult result =
        judge_mapping_log(read_file(log), log, static_cast<int>(status), liberty_text, lib);
    const std::string library_name = liberty::parse_library(liberty_text, lib).name();

    const std::string made = args.get_or("made", "Made by `omber check mapping compare`.") + " " +
                             (result.yosys_version.empty() ? std::string("Yosys (the log names no version)")
                                                           : result.yosys_version) +
                             " ran with " + lib + " (library " + library_name + "), and " +
                             "`omber check mapping compare` read its log " + log + ".";
    const std::string report = mapping_report(result, library_name, made);
    std::cout << report;
    if (!args.get_or("report", "").empty()) {
        write_file_atomic(args.get("report"), report);
        std::cerr << "omber: wrote " << args.get("report") << "\n";
    }
    std::cout << (result.problems.empty() ? "mapping: pass\n" : "mapping: FAIL\n");
    return result.problems.empty() ? 0 : 1;
}

}  // namespace omber::check
