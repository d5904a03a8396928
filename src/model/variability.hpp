// Local variability statistics
#pragma once

#include <string>
#include <vector>

#include "common/tsv.hpp"

namespace omber::model {

struct ResultRow {
    double dpoly_nm = 0;
    double dactive_nm = 0;
    long sample = 0;
    double supply = 0;
    double temp = 0;  // degrees C
    std::string state;
    double watts = 0;  // -(i_vpwr + i_vpb) x supply
};

// Rows of OMBER_LEAK.tsv with each grid number replaced by its offsets from grid.tsv
std::vector<ResultRow> read_results(const Tsv& results, const Tsv& grid, const std::string& source);
std::vector<ResultRow> read_run(const std::string& dir);

// Figures of one state, temperature and grid point, as the model table holds them
struct LeakageFigures {
    std::string state;
    double temp = 0;
    double dpoly_nm = 0;
    double dactive_nm = 0;
    double nominal_watts = 0;
    double mean_log10 = 0;
    double sigma_log10 = 0;
    double skewness_log10 = 0;
    double mean_watts = 0;
    size_t samples = 0;
};

struct Statistics : LeakageFigures {
    std::vector<double> sorted_log10;
    std::vector<double> normal_quantiles;
};

// Sample standard deviation with n - 1; needs at least 2 values
double sample_sigma(const std::vector<double>& values);
// Adjusted Fisher-Pearson skewness G1; needs at least 3 values and some spread
double adjusted_skewness(const std::vector<double>& values);
// Inverse of the standard normal distribution for 0 < p < 1
double normal_quantile(double p);
// Blom plotting positions of n sorted values
std::vector<double> blom_quantiles(size_t count);

// One entry per state, temperature and grid point. Every combination needs sample 0 and the same
// samples 1..N with N of at least 3, each exactly once, and every leakage must be positive and finite
std::vector<Statistics> summarise(const std::vector<ResultRow>& rows, double supply, const std::string& source);

}  // namespace omber::model
