// Slew and load grids
#pragma once

#include <vector>

namespace chalk::characterise {

// Largest ratio between neighbouring loads. Ten loads at 2.34 missed the
// 2 ps bound on hd inv_8 between 14.8 and 34.6 fF.
constexpr double max_load_ratio = 1.9;

// Bound for a table against ngspice, on and between grid points
constexpr double table_error_fraction = 0.05;
constexpr double table_error_seconds = 2e-12;

constexpr int slew_count = 8;

// Smallest slew and load of every grid, in seconds and farads
constexpr double first_slew = 10e-12;
constexpr double first_load = 0.5e-15;

std::vector<double> geometric(double first, double last, int count);

// Fewest geometric loads from first to last with no step above the ratio,
// rounded as the tables are written
std::vector<double> load_grid(double first, double last, double ratio = max_load_ratio);

// True when every step between neighbours is at most the ratio
bool steps_within(const std::vector<double>& values, double ratio = max_load_ratio);

// Error of an interpolated value against the simulated one, as a fraction
// of 5 % or 2 ps, whichever is larger; infinite when either is not a number
double miss_ratio(double interpolated, double simulated);

// True when an interpolated value misses the simulated one by more than
// 5 % or 2 ps, whichever is larger
bool misses(double interpolated, double simulated);

// Round to the digits that the written tables and the decks share
double round_significant(double value, int digits = 6);

// Index of the middle point, taken from above for an even count
int middle(int count);

}  // namespace chalk::characterise
