// Library header facts
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/parser.hpp"

namespace omber::liberty {

struct HeaderFacts {
    std::string source;
    std::string library_name;
    std::string time_unit;            // "1ns"
    std::string voltage_unit;         // "1V"
    std::string current_unit;         // "1mA"
    std::string leakage_power_unit;   // "1nW"
    std::string pulling_resistance_unit;
    double capacitive_load_value = 0;  // capacitive_load_unit (1, pf)
    std::string capacitive_load_name;
    std::map<std::string, double> thresholds;  // input_threshold_pct_rise and the rest
    double slew_derate_from_library = 0;
    double nom_process = 0;
    double nom_temperature = 0;
    double nom_voltage = 0;
    std::string operating_conditions;  // the corner name, e.g. tt_100C_1v80
    double operating_temperature = 0;
    double operating_voltage = 0;
    double operating_process = 0;
    std::string default_operating_conditions;
    std::vector<std::pair<std::string, double>> voltage_map;
    bool has_driver_waveform = false;

    // Scale from SI to the library's unit
    double seconds_per_time_unit() const;
    double farads_per_capacitance_unit() const;
    double watts_per_leakage_unit() const;
};

// The eight slew and delay threshold names every library must give
const std::vector<std::string>& threshold_names();

HeaderFacts header_facts(const Group& library, const std::string& source);
// Read a shipped file (plain or gzip) up to its first cell group
HeaderFacts read_header(const std::string& path);

// "1ns" -> 1e-9; "1nW" -> 1e-9; "1mA" -> 1e-3
double unit_scale(const std::string& unit, const std::string& base);

}  // namespace omber::liberty
