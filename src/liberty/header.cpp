// Library header facts
#include "liberty/header.hpp"

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace omber::liberty {

const std::vector<std::string>& threshold_names()
{
    static const std::vector<std::string> names = {
        "input_threshold_pct_rise",      "input_threshold_pct_fall",
        "output_threshold_pct_rise",     "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    };
    return names;
}

double unit_scale(const std::string& unit, const std::string& base)
{
    const std::string text = trim(unit);
    if (!ends_with(text, base)) throw Error("unit '" + unit + "' is not in " + base);
    std::string head = text.substr(0, text.size() - base.size());
    double scale = 1;
    if (!head.empty() && std::isalpha(static_cast<unsigned char>(head.back()))) {
        const char prefix = head.back();
        head.pop_back();
        scale = prefix_scale(prefix);
        if (scale == 0) throw Error("unit '" + unit + "' has an unknown prefix");
    }
    const double count = head.empty() ? 1.0 : parse_number(head, "unit " + unit);
    return count * scale;
}

double HeaderFacts::seconds_per_time_unit() const { return unit_scale(time_unit, "s"); }

double HeaderFacts::watts_per_leakage_unit() const { return unit_scale(leakage_power_unit, "W"); }

double HeaderFacts::farads_per_capacitance_unit() const
{
    return capacitive_load_value * unit_scale(to_lower(capacitive_load_name), "f");
}

HeaderFacts header_facts(const Group& library, const std::string& source)
{
    HeaderFacts facts;
    facts.source = source;
    facts.library_name = library.name();
    if (facts.library_name.empty()) throw Error(source + ": library has no name");
    facts.time_unit = library.simple("time_unit");
    facts.voltage_unit = library.simple("voltage_unit");
    facts.current_unit = library.simple("current_unit");
    facts.leakage_power_unit = library.simple("leakage_power_unit");
    facts.pulling_resistance_unit = library.simple("pulling_resistance_unit");

    const Attribute* load = library.find("capacitive_load_unit");
    if (!load || load->values.size() != 2) throw Error(source + ": no capacitive_load_unit");
    facts.capacitive_load_value = parse_number(load->values[0], source + ": capacitive_load_unit");
    facts.capacitive_load_name = load->values[1];

    for (const auto& name : threshold_names()) facts.thresholds[name] = library.number(name);
    facts.slew_derate_from_library = library.number("slew_derate_from_library");
    facts.nom_process = library.number("nom_process");
    facts.nom_temperature = library.number("nom_temperature");
    facts.nom_voltage = library.number("nom_voltage");
    facts.default_operating_conditions = library.simple("default_operating_conditions");

    const auto conditions = library.children("operating_conditions");
    if (conditions.size() != 1) throw Error(source + ": expected one operating_conditions group");
    facts.operating_conditions = conditions.front()->name();
    facts.operating_temperature = conditions.front()->number("temperature");
    facts.operating_voltage = conditions.front()->number("voltage");
    facts.operating_process = conditions.front()->number("process");

    for (const auto& attribute : library.attributes) {
        if (attribute.name != "voltage_map") continue;
        if (attribute.values.size() != 2) throw Error(source + ": garbled voltage_map");
        facts.voltage_map.emplace_back(attribute.values[0],
                                       parse_number(attribute.values[1], source + ": voltage_map"));
    }
    if (facts.voltage_map.empty()) throw Error(source + ": no voltage_map");
    facts.has_driver_waveform = !library.children("normalized_driver_waveform").empty();

    // Check the units can be used
    facts.seconds_per_time_unit();
    facts.watts_per_leakage_unit();
    facts.farads_per_capacitance_unit();
    return facts;
}

HeaderFacts read_header(const std::string& path)
{
    std::string text = read_prefix_maybe_gz(path, "cell (");
    const size_t line_start = text.rfind('\n');
    if (line_start == std::string::npos || text.find("library") == std::string::npos)
        throw Error(path + ": no library group");
    text.resize(line_start);
    // Close the library group that the cut left open
    text += "\n}\n";
    return header_facts(parse_library(text, path), path);
}

}  // namespace omber::liberty
