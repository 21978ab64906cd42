// Cell and corner set-up for a characterisation run
#pragma once

#include "arcs.hpp"

#include <string>
#include <vector>

namespace chalk::characterise {

// Thresholds as fractions of the supply, and the slew derate, all from the
// kit's own Liberty header
struct Thresholds {
    double input_rise = 0;
    double input_fall = 0;
    double output_rise = 0;
    double output_fall = 0;
    double slew_lower_rise = 0;
    double slew_lower_fall = 0;
    double slew_upper_rise = 0;
    double slew_upper_fall = 0;
    double derate = 0;
};

struct Condition {
    std::string corner;
    std::string section;
    double vdd = 0;
    double temperature = 0;
    std::string models;
};

struct PgPin {
    std::string name;
    std::string type;
};

struct InputPin {
    std::string name;
    double max_transition = 0;
};

// A cell with one output and the arcs that its function gives. three_state
// is empty for an output that is always driven.
struct CellSpec {
    std::string name;
    std::string netlist;
    std::vector<std::string> ports;
    std::vector<PgPin> pg_pins;
    std::vector<InputPin> inputs;
    std::string output;
    std::string function;
    std::string three_state;
    double output_max_transition = 0;
    double area = 0;
    CellArcs arcs;

    // Names of the inputs, in the cell's pin order
    std::vector<std::string> input_names() const;

    // The inputs' shared max_transition; inputs that differ are an error
    double input_max_transition() const;
};

}  // namespace chalk::characterise
