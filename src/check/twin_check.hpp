// Hand calculation of one twin ratio in the written report
#pragma once

#include <string>

#include "common/args.hpp"

namespace omber::check {

struct TwinRow {
    std::string state;
    std::string corner;
    double hd = 0;     // nW, as printed
    double hdll = 0;   // nW, as printed
    double ratio = 0;  // as printed
};

// The row of one state and corner in a cell's table of the twin report, the state matched as an input vector.
// A missing cell, a missing or repeated row, or a row that does not read fails
TwinRow find_twin_row(const std::string& report, const std::string& source, const std::string& cell,
                      const std::string& state, const std::string& corner);

// The printed ratio over hd/hdll recomputed from the printed values, less 1
double ratio_deviation(const TwinRow& row);

// The printed ratio may differ from the recomputed one by 0.5%, which leaves room for printing four digits
constexpr double twin_ratio_limit = 0.005;
bool ratio_within(double deviation);

int twins_command(const Args& args);

}  // namespace omber::check
