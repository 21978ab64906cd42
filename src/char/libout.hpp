// Liberty written from measured cells
#pragma once

#include "cellrun.hpp"
#include "liberty/tree.hpp"

#include <string>
#include <vector>

namespace chalk::characterise {

// Capacitance forms of a measured pin, in farads, written to Liberty
// and to the measurement file. value2 is the upper bound of a range and 0 otherwise.
struct CapacitanceForm {
    const char* attribute;
    double value;
    double value2;
    bool range;
};
std::vector<CapacitanceForm> capacitance_forms(const PinCapacitance& pin);

// Comment text before the side states that an arc without when holds
constexpr const char* held_states_label = "Side states in the tables, slowest at each point: ";

// Build a library with the kit's units, thresholds, derate and operating
// conditions, and every table from the measured cells.
liberty::Document build_library(const liberty::Node& kit_library, const std::string& name,
                                const std::vector<std::string>& banner, const std::vector<CellResult>& cells,
                                double vdd);

}  // namespace chalk::characterise
