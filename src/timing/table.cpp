// Two-dimensional lookup tables
#include "timing/table.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::timing {

namespace {

void check_axis(const std::vector<double>& axis, const char* name)
{
    if (axis.size() < 2) throw Error(std::string("table ") + name + " needs two points");
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1])) throw Error(std::string("table ") + name + " must rise");
}

// Interval holding x, with the last interval closed at its top
size_t interval(const std::vector<double>& axis, double x, const char* name)
{
    const double span = axis.back() - axis.front();
    const double slack = 1e-12 * span;
    if (!(x >= axis.front() - slack && x <= axis.back() + slack))
        throw Error(std::string("lookup outside ") + name + ": " + format_number(x) + " not in [" +
                    format_number(axis.front()) + ", " + format_number(axis.back()) + "]");
    for (size_t i = 0; i + 2 < axis.size(); ++i)
        if (x < axis[i + 1]) return i;
    return axis.size() - 2;
}

}  // namespace

void Table2D::check() const
{
    check_axis(index_1, "index_1");
    check_axis(index_2, "index_2");
    if (values.size() != index_1.size()) throw Error("table rows do not match index_1");
    for (const auto& row : values)
        if (row.size() != index_2.size()) throw Error("table columns do not match index_2");
}

double Table2D::interpolate(double x, double y) const
{
    check();
    const size_t i = interval(index_1, x, "index_1");
    const size_t j = interval(index_2, y, "index_2");
    const double u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    const double v = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
           u * v * values[i + 1][j + 1];
}

size_t greatest(const std::vector<double>& values)
{
    if (values.empty()) throw Error("greatest of no values");
    size_t best = 0;
    for (size_t i = 1; i < values.size(); ++i)
        if (values[i] > values[best]) best = i;
    return best;
}

std::vector<size_t> slowest_first(const std::vector<double>& values)
{
    std::vector<size_t> order(values.size());
    for (size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return values[a] > values[b]; });
    return order;
}

double snap(double value)
{
    return parse_number(format_general(value, 10), "snapped value");
}

std::vector<double> with_midpoints(const std::vector<double>& grid)
{
    std::vector<double> out;
    for (size_t i = 0; i < grid.size(); ++i) {
        out.push_back(grid[i]);
        if (i + 1 < grid.size()) out.push_back(snap(0.5 * (grid[i] + grid[i + 1])));
    }
    return out;
}

bool near_rail(double level, double rail, double vdd, double fraction)
{
    return std::fabs(level - rail) <= fraction * vdd;
}

bool within(double model, double reference, double pct, double absolute)
{
    const double allowed = std::max(std::fabs(reference) * pct / 100.0, absolute);
    return std::fabs(model - reference) <= allowed;
}

}  // namespace omber::timing
