// Fields of the control blocks
#pragma once

#include "arcs.hpp"
#include "setup.hpp"
#include "template.hpp"

#include <string>
#include <vector>

namespace chalk::characterise {

// Bench net and source of an input pin, as cell.cir names them
std::string input_node(const std::string& pin);
std::string input_source(const std::string& pin);

// Sources of every input for cell.cir, each at 0 V until a block sets it
std::string input_sources(const std::vector<std::string>& inputs);

// Alter lines that hold every input but PIN at its level in SIDES. A side
// input that SIDES lacks, or a level for PIN or for a pin the cell lacks, is
// an error.
std::string side_alters(const std::vector<std::string>& inputs, const std::string& pin, const State& sides,
                        double vdd);

// Alter lines that hold every input at its level in STATE, for a block in
// which no input ramps. An input that STATE lacks, or a pin the cell lacks, is
// an error.
std::string state_alters(const std::vector<std::string>& inputs, const State& state, double vdd);

// One block: an input under test in one side state. The input rises in the
// first edge and falls in the second; output_rises tells how the output
// follows the first edge, or for an insensitive state, its level.
struct BlockSetup {
    std::string cell;
    std::string output;
    std::vector<std::string> inputs;
    std::string pin;
    State sides;
    std::string when;
    bool output_rises = false;
    double vdd = 0;
    double lead = 0;
    Thresholds thresholds;
};

// Every field of the decks but the sweep lists
Fields block_fields(const BlockSetup& setup);

// Fields of the output deck, in which the clamp source ramps the output pin
// (setup.pin) with every input held at its level in setup.sides
Fields output_fields(const BlockSetup& setup);

}  // namespace chalk::characterise
