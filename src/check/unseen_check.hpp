// Unseen-point check of the variability model
#pragma once

#include <string>
#include <vector>

#include "common/args.hpp"
#include "model/interpolate.hpp"
#include "model/table.hpp"
#include "model/variability.hpp"

namespace omber::check {

// Nominal and mean leakage within 5% or 1 pA, whichever is larger, and sigma_log10 within 0.02 decades
constexpr double unseen_relative = 0.05;
constexpr double unseen_floor_amps = 1e-12;
constexpr double unseen_sigma_decades = 0.02;
constexpr size_t unseen_least_points = 6;
// Share of its interval that a coordinate must keep from either end to fill a kind of point
constexpr double unseen_least_fraction = 0.1;

struct UnseenPoint {
    std::string name;
    double dpoly_nm = 0;
    double dactive_nm = 0;
    double temp = 0;  // C
    bool anchored = false;  // the grid centre, compared with the anchored model and a direct anchor run
};

// NAME:DPOLY:DACTIVE:TEMP,... with offsets in nm and the temperature in C
std::vector<UnseenPoint> parse_unseen_points(const std::string& text);

// NAME:TEMP,... in C, each at the grid centre
std::vector<UnseenPoint> parse_anchored_points(const std::string& text);

struct ModelAxes {
    std::vector<double> dpoly_nm, dactive_nm, temps;  // rising
};

ModelAxes model_axes(const std::vector<model::ModelRow>& rows);

// What a point tests, as the report names it; empty where it is in none of the four kinds. A coordinate off an
// axis counts only at 10% to 90% of its interval
std::vector<std::string> point_kinds(const UnseenPoint& point, const ModelAxes& axes);

// At least six points, each inside the model's ranges and none of them a grid point at a model temperature, with
// one point of each kind: the first poly interval at the lowest temperature, the last interval of both axes, a
// temperature the model does not hold, and off both axes in a cell next to a grid corner
void check_unseen_cover(const std::vector<UnseenPoint>& points, const ModelAxes& axes);

// At least one anchored point, none at a temperature the anchor holds or outside its range, each at 10% to 90% of its
// interval, and a point in every interval of the anchor's temperatures
void check_anchored_cover(const std::vector<UnseenPoint>& points, const std::vector<double>& anchor_temps);

// Leakage in amps against the direct run's, and sigma in decades
bool leakage_within(double model_amps, double direct_amps);
bool sigma_within(double model_sigma, double direct_sigma);

struct UnseenRow {
    UnseenPoint point;
    std::string state;
    model::Answer model;
    model::Statistics direct;
    double supply = 0;
    bool nominal_passes = false, mean_passes = false, sigma_passes = false;
    bool passes() const { return nominal_passes && mean_passes && sigma_passes; }
};

// One row per state of a point, from the direct run's statistics (one grid point at one temperature)
std::vector<UnseenRow> compare_point(const UnseenPoint& point, const std::vector<model::ModelRow>& model_rows,
                                     const std::vector<model::Statistics>& direct, const model::Query& base,
                                     const std::string& source);

// The same rows against the anchored model at the grid centre, from a direct run of the anchor script
std::vector<UnseenRow> compare_anchored_point(const UnseenPoint& point, const std::vector<model::ModelRow>& model_rows,
                                              const std::vector<model::ModelRow>& anchor_rows,
                                              const std::vector<model::Statistics>& direct, const model::Query& base,
                                              const std::string& anchor_source, const std::string& source);

// Relative errors of a row, model over direct less 1, and the sigma difference in decades
double nominal_error(const UnseenRow& row);
double mean_error(const UnseenRow& row);
double sigma_difference(const UnseenRow& row);

// Index of the row of largest absolute figure, the first of equal ones
size_t worst_row(const std::vector<UnseenRow>& rows, double (*figure)(const UnseenRow&));

// The device models and netlist that a run's deck loads (its .lib and .include lines), its seed base, and the
// count of mismatch samples in its sample loops (0 without a loop)
struct RunSetup {
    std::vector<std::string> sources;
    long seed_base = 0;
    long samples = 0;
};

RunSetup run_setup(const std::string& deck_text, const std::string& source);

// A direct run must load what its reference run loads, seed as it does and draw as many samples
void check_same_setup(const RunSetup& reference, const RunSetup& direct, const std::string& source,
                      const std::string& reference_name = "the grid run");

int unseen_command(const Args& args);

}  // namespace omber::check
