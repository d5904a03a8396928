// Yosys mapping check of a written Liberty
#pragma once

#include <string>
#include <vector>

#include "common/args.hpp"

namespace omber::check {

// One of Yosys's fine-grained gate types, with its function in Liberty syntax over its pins
struct GateType {
    std::string cell;      // $_AOI3_
    std::string abc_name;  // AOI3, the name abc -g takes; empty for the buffer and the inverter, which abc always adds
    std::vector<std::string> pins;
    std::string function;
};

const std::vector<GateType>& gate_types();

struct MappingCell {
    std::string name;
    double area = 0;
    std::vector<std::string> inputs;  // in the order of the cell group
    std::string output;
    std::string function;
};

struct MappingLibrary {
    std::string name;
    std::vector<MappingCell> logic;   // one output with a function and no three_state
    std::vector<std::string> flops;   // cells with an ff group, for dfflibmap
    std::vector<std::string> skipped; // "CELL: reason" for every other cell
};

MappingLibrary read_mapping_library(const std::string& text, const std::string& source);

// Every assignment of the cell's inputs to the pins under which the cell computes the function, each as the cell
// input of every pin in pin order; the cell's inputs are permuted from their own order, so the first is stable.
// A garbled function, or one that names a pin that is not an input, fails
std::vector<std::vector<std::string>> pin_matches(const MappingCell& cell, const std::vector<std::string>& pins,
                                                  const std::string& function);

struct GateRule {
    std::string gate;                    // $_AOI3_
    std::string cell;
    std::vector<std::string> cell_pins;  // the cell input on each gate pin
};

struct LutRule {
    size_t width = 0;
    std::string mask;                    // 2^width bits, the highest input vector first, as Verilog writes it
    std::string cell;
    std::vector<std::string> cell_pins;  // the cell input on A[0], A[1], ...
};

struct TechmapPlan {
    std::vector<GateRule> gates;
    std::vector<LutRule> luts;
    size_t lut_size = 0;                 // the most inputs of any logic cell
    std::vector<std::string> abc_gates;  // the abc -g names of the gate types that some cell implements
    std::vector<std::string> flops;
};

// Where two cells implement a gate type or LUT mask, the one of least area takes it, the first of equals
TechmapPlan plan_techmap(const MappingLibrary& library);

std::string techmap_verilog(const TechmapPlan& plan, const MappingLibrary& library, const std::string& source);
std::string techmap_settings(const TechmapPlan& plan, const std::string& source);

struct StatRow {
    std::string cell;
    long count = 0;
    double area = 0;  // stat's area of all instances, in the Liberty's area unit
    int decimals = 0;
};

struct MappingResult {
    std::string module;
    std::vector<StatRow> rows;
    bool areas = false;  // stat -liberty prints no area column where it knows no cell's area
    double chip_area = 0;
    int chip_decimals = 0;
    std::string yosys_version;
    std::vector<std::string> problems;  // empty on a pass
};

// Judge a Yosys log of the mapping script: its exit status, every warning or error line, the equivalence proof and
// the last stat -liberty section against the Liberty's cells and areas. A missing or unreadable statistics section
// is a problem, never a pass
MappingResult judge_mapping_log(const std::string& log, const std::string& source, int status,
                                const std::string& liberty_text, const std::string& liberty_source);

std::string mapping_report(const MappingResult& result, const std::string& library_name, const std::string& made);

int mapping_techmap_command(const Args& args);
int mapping_compare_command(const Args& args);

}  // namespace omber::check
