// Input capacitance cases and the values a pin gets
#pragma once

#include <string>
#include <vector>

namespace chalk::characterise {

// One measured capacitance case of an input edge. The delay window runs from
// the start of the ramp to the input delay threshold, the slew window between
// the input's slew thresholds; each value is the charge over the voltage that
// the input moves in its window.
struct CapacitanceCase {
    std::string pin;
    std::string when;
    std::string edge;
    std::string kind;
    double slew = 0;
    double load = 0;
    double charge = 0;
    double swing = 0;
    double capacitance = 0;
    double slew_charge = 0;
    double slew_swing = 0;
    double slew_capacitance = 0;
    std::string run;
};

// Values of one input pin, in farads. rise and fall are switching cases at
// the middle grid point in the states named by rise_when and fall_when; the
// held values are from the same states at the middle slew. A three-state
// output (output set) has disabled cases only, and no held value.
struct PinCapacitance {
    std::string pin;
    bool output = false;
    double rise = 0;
    double fall = 0;
    double rise_held = 0;
    double fall_held = 0;
    double rise_least = 0;
    double rise_greatest = 0;
    double fall_least = 0;
    double fall_greatest = 0;
    std::string rise_when;
    std::string fall_when;
};

// Delay of one sensitizing state at the middle grid point, for the output
// edge that each input edge causes there
struct StateDelay {
    std::string when;
    double rise_input = 0;
    double fall_input = 0;
};

// Index of the greatest value, the first of equal ones
std::size_t greatest(const std::vector<double>& values);

// Take the pin's values from its cases: rise and fall in the slowest state at
// the middle point, ranges over every case of the pin. A missing or repeated
// case is an error.
PinCapacitance pin_capacitance(const std::string& pin, const std::vector<CapacitanceCase>& cases,
                               const std::vector<StateDelay>& delays, double middle_slew, double middle_load);

// The same for an enable input, whose disabling edge moves no output and so
// has no delay to pick a state by: each input edge takes the state with the
// larger switching value at the middle point, the first of equal ones, and
// its held value from that state
PinCapacitance enable_capacitance(const std::string& pin, const std::vector<CapacitanceCase>& cases,
                                  const std::vector<std::string>& states, double middle_slew, double middle_load);

// Values of a three-state output from its disabled cases: each edge takes
// the larger value at the middle slew over the disabled states, the first of
// equal ones, and the ranges span every case of the pin
PinCapacitance disabled_capacitance(const std::string& pin, const std::vector<CapacitanceCase>& cases,
                                    const std::vector<std::string>& states, double middle_slew);

}  // namespace chalk::characterise
