// Leakage states of flip-flops
#pragma once

#include <string>
#include <vector>

#include "deck/decks.hpp"
#include "flow/context.hpp"
#include "logic/function.hpp"

namespace omber::flow {

// A latch storage node that a source holds at the stored level, chosen by the clock's level
struct LatchHold {
    std::string cell;
    std::string clock;
    std::string node_clock_high;  // master storage, which holds while the clock is high
    std::string node_clock_low;   // slave storage, which holds while the clock is low
    bool inverted = false;        // the nodes sit at the complement of the stored output
};

const LatchHold& latch_hold(const std::string& cell);

// A D flip-flop's inputs over time that leave it in each state in turn, one segment a state: clear where the
// state clears, else load the stored value on a rising clock edge, then set the clock and D to their levels
struct WalkSegment {
    std::vector<std::pair<double, logic::Assignment>> events;  // time from the segment start, input levels
};
std::vector<WalkSegment> state_walk(const liberty::KitCell& cell, const std::vector<logic::Assignment>& states);

// Fill a flip-flop's leakage deck: a state-walk transient at each temperature, whose node voltages at the end
// of each segment become that state's .nodeset values, and in each state one storage node held by VHOLD
void sequential_leakage(const CellContext& context, const std::vector<logic::Assignment>& states,
                        const std::vector<std::string>& names, deck::LeakageDeck& deck);

// Level of the held storage node in a state at a supply, volts
double hold_level(const CellContext& context, const logic::Assignment& state, double supply);

// Time from the start of a walk segment at which its node voltages are read
constexpr double walk_segment = 20e-9;
constexpr double walk_read = 19.5e-9;

}  // namespace omber::flow
