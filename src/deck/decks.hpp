// Leakage and timing deck generators
#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/function.hpp"

namespace omber::deck {

// Cell and setting shared by every deck of one cell
struct CellSetup {
    std::string title;
    std::string model_library;
    std::string section;   // tt, ss
    std::string netlist;   // as written in the .include line
    std::string cell;
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    double vdd = 0;
};

std::string source_name(const std::string& pin);
std::string side_key(const logic::Assignment& side, const std::vector<std::string>& inputs);

struct LeakageDeck {
    CellSetup setup;
    std::vector<double> temperatures;
    std::vector<logic::Assignment> states;
};

std::string leakage_deck(const LeakageDeck& deck);

enum class PointKind { Timing, Capacitance };

struct TimingPoint {
    PointKind kind = PointKind::Timing;
    std::string pin;
    logic::Assignment side;  // the other inputs
    logic::Sense sense = logic::Sense::None;
    double slew = 0;  // library slew index value, seconds
    double load = 0;  // farads
};

struct Thresholds {
    double input_rise = 50, input_fall = 50;
    double output_rise = 50, output_fall = 50;
    double lower_rise = 20, upper_rise = 80;
    double lower_fall = 20, upper_fall = 80;
    double slew_derate = 1;
};

struct TimingDeck {
    CellSetup setup;
    std::string output;
    double temperature = 0;
    Thresholds thresholds;
    std::vector<TimingPoint> points;
};

// Full 0 to 100% time of a straight ramp whose library slew is slew
double ramp_time(double slew, double lower_pct, double upper_pct, double derate);
// Time allowed for the output to settle after an edge
double settle_time(double ramp, double load);

std::string timing_deck(const TimingDeck& deck);

constexpr const char* leak_tag = "OMBER_LEAK";
constexpr const char* timing_tag = "OMBER_TIM";
constexpr const char* capacitance_tag = "OMBER_CAP";

}  // namespace omber::deck
