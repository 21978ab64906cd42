// Slew and load grids
#include "grid.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

namespace chalk::characterise {

std::vector<double> geometric(double first, double last, int count)
{
    if (!(first > 0) || !(last > first) || count < 2)
        throw std::invalid_argument("a geometric grid needs 0 < first < last and two points or more");
    std::vector<double> values(static_cast<size_t>(count));
    double step = std::log(last / first) / (count - 1);
    for (int index = 0; index < count; ++index)
        values[static_cast<size_t>(index)] = first * std::exp(step * index);
    values.front() = first;
    values.back() = last;
    return values;
}

std::vector<double> load_grid(double first, double last, double ratio)
{
    if (!(ratio > 1))
        throw std::invalid_argument("the load ratio must exceed 1");
    if (!(first > 0) || !(last > first) || !std::isfinite(last))
        throw std::invalid_argument("a load grid needs 0 < first < last");
    int count = static_cast<int>(std::ceil(std::log(last / first) / std::log(ratio))) + 1;

    // Add a point where rounding left a step just above the ratio
    for (count = std::max(count, 2);; ++count) {
        std::vector<double> values = geometric(first, last, count);
        for (double& value : values)
            value = round_significant(value);
        if (steps_within(values, ratio))
            return values;
    }
}

bool steps_within(const std::vector<double>& values, double ratio)
{
    if (values.size() < 2)
        return false;
    for (size_t index = 1; index < values.size(); ++index) {
        if (!(values[index - 1] > 0) || !(values[index] > values[index - 1]))
            return false;
        if (values[index] / values[index - 1] > ratio)
            return false;
    }
    return true;
}

double miss_ratio(double interpolated, double simulated)
{
    if (!std::isfinite(interpolated) || !std::isfinite(simulated))
        return INFINITY;
    double allowed = std::max(table_error_fraction * std::fabs(simulated), table_error_seconds);
    return std::fabs(interpolated - simulated) / allowed;
}

bool misses(double interpolated, double simulated)
{
    return miss_ratio(interpolated, simulated) > 1;
}

double round_significant(double value, int digits)
{
    if (value == 0 || !std::isfinite(value))
        return value;
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.*e", digits - 1, value);
    return std::strtod(buffer, nullptr);
}

int middle(int count)
{
    if (count < 1)
        throw std::invalid_argument("an empty axis has no middle");
    return count / 2;
}

}  // namespace chalk::characterise
