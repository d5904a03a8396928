// Two-dimensional lookup tables
#pragma once

#include <string>
#include <vector>

namespace omber::timing {

struct Table2D {
    std::vector<double> index_1;  // input slew
    std::vector<double> index_2;  // output load
    std::vector<std::vector<double>> values;  // values[i][j] at index_1[i], index_2[j]

    void check() const;
    // Bilinear in the index values, as STA reads NLDM; outside the index is an error
    double interpolate(double x, double y) const;
};

// Position of the greatest value; the first wins a tie
size_t greatest(const std::vector<double>& values);
// Positions from the greatest value down; equal values keep their order
std::vector<size_t> slowest_first(const std::vector<double>& values);

// Round to 10 significant digits, so that unit changes and midpoints give clean keys
double snap(double value);

// Sorted union of a grid and the midpoints of its intervals
std::vector<double> with_midpoints(const std::vector<double>& grid);

// A node voltage within a fraction of the supply of its rail
bool near_rail(double level, double rail, double vdd, double fraction);

// Within pct percent or absolute, whichever is larger
bool within(double model, double reference, double pct, double absolute);

}  // namespace omber::timing
