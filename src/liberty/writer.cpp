// Liberty writer
#include "liberty/writer.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::liberty {

std::string template_name(size_t slews, size_t loads)
{
    return "omber_delay_" + std::to_string(slews) + "x" + std::to_string(loads);
}

namespace {

std::string number(double value)
{
    if (!std::isfinite(value)) throw Error("Liberty value is not finite");
    return format_general(value, 7);
}

std::string list(const std::vector<double>& values, double scale)
{
    std::vector<std::string> parts;
    for (double value : values) parts.push_back(number(value / scale));
    return "\"" + join(parts, ", ") + "\"";
}

std::string table(const std::string& kind, const timing::Table2D& values, double time_scale, double load_scale,
                  const std::string& indent)
{
    values.check();
    std::string out = indent + kind + " (\"" + template_name(values.index_1.size(), values.index_2.size()) + "\") {\n";
    out += indent + "  index_1 (" + list(values.index_1, time_scale) + ");\n";
    out += indent + "  index_2 (" + list(values.index_2, load_scale) + ");\n";
    out += indent + "  values ( \\\n";
    for (size_t i = 0; i < values.values.size(); ++i) {
        out += indent + "    " + list(values.values[i], time_scale);
        out += i + 1 < values.values.size() ? ", \\\n" : " \\\n";
    }
    out += indent + "  );\n";
    out += indent + "}\n";
    return out;
}

double written_watts(const LeakageGroup& group)
{
    return group.statistics ? group.statistics->mean_watts : group.vpwr + group.vpb;
}

}  // namespace

const std::vector<std::string>& statistics_attributes()
{
    static const std::vector<std::string> names = {"nominal_value", "sigma_log10", "skewness_log10"};
    return names;
}

std::vector<size_t> leave_out_arcs(CellModel& cell, const std::vector<std::string>& pins)
{
    std::vector<size_t> removed;
    for (const auto& pin : pins) {
        if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
            throw Error("cannot leave out the arcs of " + pin + ", which is not an input of " + cell.name);
        const auto before = cell.arcs.size();
        cell.arcs.erase(std::remove_if(cell.arcs.begin(), cell.arcs.end(),
                                       [&](const TimingArc& arc) { return arc.related_pin == pin; }),
                        cell.arcs.end());
        if (cell.arcs.size() == before) throw Error("cannot leave out the arcs of " + pin + ", which has no timing "
                                                    "group in " + cell.name);
        removed.push_back(before - cell.arcs.size());
    }
    if (!pins.empty() && cell.arcs.empty())
        throw Error("leaving out the arcs of " + join(pins, ", ") + " leaves " + cell.name +
                    " with no timing group; leave the cell out instead");
    return removed;
}

std::string write_cell(const CellModel& cell, const HeaderFacts& units)
{
    const double time_scale = units.seconds_per_time_unit();
    const double load_scale = units.farads_per_capacitance_unit();
    const double power_scale = units.watts_per_leakage_unit();
    std::string out = "  cell (\"" + cell.name + "\") {\n";
    out += "    area : " + number(cell.area) + ";\n";

    // Leakage per state, both supply parts under VPWR; a cell left out of the kit gate has none
    double total = 0;
    std::set<std::string> whens;
    for (const auto& group : cell.leakage) {
        if (!whens.insert(group.when).second) throw Error(cell.name + ": state " + group.when + " written twice");
        total += written_watts(group);
    }
    if (!cell.leakage.empty())
        out += "    cell_leakage_power : " + number(total / cell.leakage.size() / power_scale) + ";\n";
    for (const auto& group : cell.leakage) {
        out += "    leakage_power () {\n";
        out += "      when : \"" + group.when + "\";\n";
        out += "      related_pg_pin : \"VPWR\";\n";
        out += "      value : " + number(written_watts(group) / power_scale) + ";\n";
        if (group.statistics) {
            const LeakageStatistics& figures = *group.statistics;
            if (!(figures.mean_watts > 0) || !(figures.nominal_watts > 0) || !(figures.sigma_log10 >= 0))
                throw Error(cell.name + ": state " + group.when + " has a non-positive mean or nominal, or a negative "
                            "sigma");
            out += "      nominal_value : " + number(figures.nominal_watts / power_scale) + ";\n";
            out += "      sigma_log10 : " + number(figures.sigma_log10) + ";\n";
            out += "      skewness_log10 : " + number(figures.skewness_log10) + ";\n";
        }
        out += "    }\n";
    }

    out += "    pg_pin (\"VGND\") {\n      pg_type : \"primary_ground\";\n      related_bias_pin : \"VNB\";\n"
           "      voltage_name : \"VGND\";\n    }\n";
    out += "    pg_pin (\"VNB\") {\n      pg_type : \"pwell\";\n      physical_connection : \"device_layer\";\n"
           "      voltage_name : \"VNB\";\n    }\n";
    out += "    pg_pin (\"VPB\") {\n      pg_type : \"nwell\";\n      physical_connection : \"device_layer\";\n"
           "      voltage_name : \"VPB\";\n    }\n";
    out += "    pg_pin (\"VPWR\") {\n      pg_type : \"primary_power\";\n      related_bias_pin : \"VPB\";\n"
           "      voltage_name : \"VPWR\";\n    }\n";

    for (const auto& input : cell.inputs) {
        const auto found = cell.capacitance.find(input);
        if (found == cell.capacitance.end()) throw Error(cell.name + ": no capacitance for " + input);
        const PinCapacitance& cap = found->second;
        out += "    pin (\"" + input + "\") {\n";
        out += "      direction : \"input\";\n";
        out += "      capacitance : " + number(0.5 * (cap.rise + cap.fall) / load_scale) + ";\n";
        out += "      rise_capacitance : " + number(cap.rise / load_scale) + ";\n";
        out += "      fall_capacitance : " + number(cap.fall / load_scale) + ";\n";
        out += "      max_transition : " + number(cell.max_transition / time_scale) + ";\n";
        out += "      related_ground_pin : \"VGND\";\n";
        out += "      related_power_pin : \"VPWR\";\n";
        out += "    }\n";
    }

    out += "    pin (\"" + cell.output + "\") {\n";
    out += "      direction : \"output\";\n";
    out += "      function : \"" + cell.function + "\";\n";
    out += "      max_capacitance : " + number(cell.max_capacitance / load_scale) + ";\n";
    out += "      power_down_function : \"(!VPWR + VGND)\";\n";
    out += "      related_ground_pin : \"VGND\";\n";
    out += "      related_power_pin : \"VPWR\";\n";
    for (const auto& arc : cell.arcs) {
        out += "      timing () {\n";
        out += "        related_pin : \"" + arc.related_pin + "\";\n";
        if (!arc.when.empty()) {
            if (arc.sdf_cond.empty()) throw Error(cell.name + ": arc with a when string but no sdf_cond");
            out += "        when : \"" + arc.when + "\";\n";
            out += "        sdf_cond : \"" + arc.sdf_cond + "\";\n";
        }
        out += "        timing_sense : \"" + arc.sense + "\";\n";
        out += "        timing_type : \"combinational\";\n";
        out += table("cell_rise", arc.cell_rise, time_scale, load_scale, "        ");
        out += table("cell_fall", arc.cell_fall, time_scale, load_scale, "        ");
        out += table("rise_transition", arc.rise_transition, time_scale, load_scale, "        ");
        out += table("fall_transition", arc.fall_transition, time_scale, load_scale, "        ");
        out += "      }\n";
    }
    out += "    }\n";
    out += "  }\n";
    return out;
}

std::string write_header(const HeaderSpec& spec)
{
    const HeaderFacts& shipped = spec.shipped;
    std::string out;
    for (const auto& comment : spec.comments) out += "/* " + comment + " */\n";
    out += "library (\"" + spec.library_name + "\") {\n";
    out += "  technology (\"cmos\");\n";
    out += "  delay_model : \"table_lookup\";\n";
    out += "  time_unit : \"" + shipped.time_unit + "\";\n";
    out += "  voltage_unit : \"" + shipped.voltage_unit + "\";\n";
    out += "  current_unit : \"" + shipped.current_unit + "\";\n";
    out += "  pulling_resistance_unit : \"" + shipped.pulling_resistance_unit + "\";\n";
    out += "  leakage_power_unit : \"" + shipped.leakage_power_unit + "\";\n";
    out += "  capacitive_load_unit (" + number(shipped.capacitive_load_value) + ", \"" + shipped.capacitive_load_name +
           "\");\n";
    for (const auto& name : threshold_names())
        out += "  " + name + " : " + number(shipped.thresholds.at(name)) + ";\n";
    out += "  slew_derate_from_library : " + number(shipped.slew_derate_from_library) + ";\n";
    out += "  nom_process : " + number(shipped.nom_process) + ";\n";
    out += "  nom_temperature : " + number(spec.temperature) + ";\n";
    out += "  nom_voltage : " + number(spec.voltage) + ";\n";
    out += "  operating_conditions (\"" + spec.corner + "\") {\n";
    out += "    process : " + number(shipped.operating_process) + ";\n";
    out += "    temperature : " + number(spec.temperature) + ";\n";
    out += "    voltage : " + number(spec.voltage) + ";\n";
    out += "    tree_type : \"balanced_tree\";\n";
    out += "  }\n";
    out += "  default_operating_conditions : \"" + spec.corner + "\";\n";
    if (spec.statistics)
        for (const auto& name : statistics_attributes()) out += "  define (" + name + ", leakage_power, float);\n";

    // Supplies at the target voltage
    for (const auto& [name, volts] : shipped.voltage_map) {
        double value = 0;
        if (std::fabs(volts - shipped.nom_voltage) < 1e-9) value = spec.voltage;
        else if (std::fabs(volts) > 1e-9)
            throw Error(shipped.source + ": voltage_map " + name + " is neither the supply nor 0 V");
        out += "  voltage_map (\"" + name + "\", " + number(value) + ");\n";
    }

    for (const auto& [slews, loads] : spec.template_sizes) {
        std::vector<std::string> first, second;
        for (size_t i = 1; i <= slews; ++i) first.push_back(std::to_string(i));
        for (size_t i = 1; i <= loads; ++i) second.push_back(std::to_string(i));
        out += "  lu_table_template (\"" + template_name(slews, loads) + "\") {\n";
        out += "    variable_1 : \"input_net_transition\";\n";
        out += "    variable_2 : \"total_output_net_capacitance\";\n";
        out += "    index_1 (\"" + join(first, ", ") + "\");\n";
        out += "    index_2 (\"" + join(second, ", ") + "\");\n";
        out += "  }\n";
    }
    return out;
}

std::vector<std::pair<size_t, size_t>> template_sizes_in(const std::vector<std::string>& cells)
{
    std::set<std::pair<size_t, size_t>> sizes;
    const std::string marker = "(\"omber_delay_";
    for (const auto& cell : cells) {
        size_t position = 0;
        while ((position = cell.find(marker, position)) != std::string::npos) {
            position += marker.size();
            const size_t cross = cell.find('x', position);
            const size_t end = cell.find('"', position);
            if (cross == std::string::npos || end == std::string::npos || cross > end)
                throw Error("garbled table template name in a cell group");
            sizes.emplace(parse_integer(cell.substr(position, cross - position), "template size"),
                          parse_integer(cell.substr(cross + 1, end - cross - 1), "template size"));
        }
    }
    return {sizes.begin(), sizes.end()};
}

bool statistics_in(const std::vector<std::string>& cells)
{
    for (const auto& cell : cells)
        if (cell.find("\n      " + statistics_attributes().front() + " : ") != std::string::npos) return true;
    return false;
}

std::string merge(const HeaderSpec& spec, const std::vector<std::string>& cells)
{
    std::string out = write_header(spec);
    for (const auto& cell : cells) out += cell;
    out += "}\n";
    return out;
}

}  // namespace omber::liberty
