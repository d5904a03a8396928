// Interpolation and picks over the variability model
#pragma once

#include <string>
#include <vector>

#include "model/table.hpp"

namespace omber::model {

// Values on a rectangular grid, values[i][j] at (xs[i], ys[j]), both axes rising
struct Surface {
    std::vector<double> xs, ys;
    std::vector<std::vector<double>> values;
};

// Bilinear within the grid cell that holds (x, y). A point outside either axis fails, naming the axis
double bilinear(const Surface& surface, double x, double y, const std::string& x_name, const std::string& y_name);

// Between two temperatures in C: linear in 1/T with T in kelvin, or linear in T
double linear_in_inverse_kelvin(double temp_low, double value_low, double temp_high, double value_high, double temp);
double linear_in_temperature(double temp_low, double value_low, double temp_high, double value_high, double temp);

struct Query {
    std::string library, kind, cell, section;  // an empty kind accepts the only kind in the model
    double supply = 0;
    std::string state;
    double temp = 0;  // C
    double dl_nm = 0;
    double dw_nm = 0;
};

struct Answer {
    double mean_log10 = 0;
    double sigma_log10 = 0;
    double skewness_log10 = 0;
    double mean_watts = 0;
    double nominal_watts = 0;  // sample 0, the device without mismatch
    double temp_low = 0, temp_high = 0;  // the characterised temperatures on either side
    std::string kind;
};

// log10 leakage and log10 of the mean and nominal leakage go linear in 1/T, sigma and skewness linear in T.
// A query outside the characterised offsets or temperatures fails
Answer interpolate(const std::vector<ModelRow>& rows, const Query& query);

struct AnchoredAnswer {
    Answer anchored;       // the anchor at the grid centre, moved by the model's change from its centre
    Answer raw;            // the model at the queried point
    Answer raw_centre;     // the model at the grid centre at the query temperature
    Answer anchor_centre;  // the anchor at the query temperature
};

// The anchor's figures at the grid centre at any temperature between its own. A held temperature's figures are
// taken as they are, and between them the model's temperature rules apply
Answer anchor_at(const std::vector<ModelRow>& anchor, const Query& query, const std::vector<double>& model_temps,
                 const std::string& source);

// Nominal and mean leakage scale by the model's ratio of the point to the grid centre, and mean_log10, sigma and
// skewness move by its difference. The anchor must hold the state at every temperature the model holds for it
AnchoredAnswer interpolate_anchored(const std::vector<ModelRow>& model, const std::vector<ModelRow>& anchor,
                                    const Query& query, const std::string& anchor_source);

// Rows of one cell: the state with the highest mean_watts at a grid point and temperature, the first of equal ones
const ModelRow& worst_state(const std::vector<ModelRow>& rows, double dpoly_nm, double dactive_nm, double temp);

struct Extremes {
    ModelRow least, greatest;  // by mean_watts, the first of equal ones
};

// Rows of one cell: the grid points of least and greatest mean_watts for a state at a temperature
Extremes grid_extremes(const std::vector<ModelRow>& rows, const std::string& state, double temp);

}  // namespace omber::model
