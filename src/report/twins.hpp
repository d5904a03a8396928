// Leakage ratio of the hd and hdll twins
#pragma once

#include <string>
#include <vector>

#include "kit/leakage.hpp"

namespace omber::report {

struct TwinRatio {
    std::string when;  // as the hd run names it
    double hd = 0;     // watts
    double hdll = 0;   // watts
    double ratio = 0;  // hd / hdll
};

// hd over hdll for one state. A zero, negative or non-finite value of either library fails, naming the cell,
// the state and the corner
double twin_ratio(double hd, double hdll, const std::string& cell, const std::string& when, const std::string& corner);

// Pair the states of the two libraries as input vectors over pins, in the hd order. A state that only one
// library has, or that one library lists twice, fails
std::vector<TwinRatio> pair_twins(const std::vector<kit::OurState>& hd, const std::vector<kit::OurState>& hdll,
                                  const std::vector<std::string>& pins, const std::string& cell,
                                  const std::string& corner);

struct RatioSummary {
    double median = 0;
    TwinRatio least;
    TwinRatio greatest;
};

// Median, least and greatest ratio; the first of equal ones
RatioSummary summarise_ratios(const std::vector<TwinRatio>& ratios, const std::string& where);

}  // namespace omber::report
