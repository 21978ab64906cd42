// Arcs of a cell from its function
#pragma once

#include "liberty/tree.hpp"

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace chalk::characterise {

// Levels of named pins, such as the side inputs of an arc
using State = std::map<std::string, bool>;

enum class Sense { positive, negative };

// positive_unate or negative_unate
const char* timing_sense_name(Sense sense);

enum class TimingType { combinational, three_state_enable, three_state_disable };

// Liberty timing_type
const char* timing_type_name(TimingType type);

// Liberty when string of a state, pins in the given order: "!A1_N&B1&!B2"
std::string when_text(const State& state, const std::vector<std::string>& order);

// SDF condition of a when string of single pins, for sdf_cond:
// "!A0&A1" gives "A0==1'b0&&A1==1'b1"
std::string sdf_condition(const std::string& when);

// For a state of an enable input, level is the output's level while it is
// driven
struct SideState {
    State sides;
    Sense sense = Sense::positive;
    bool level = false;
};

// Every enabled side state of one input of one output. For a data input the
// sensitizing states are those in which the output depends on the input; for
// an input of three_state they are those in which it turns the output on and
// off, and the sense is that of the enable.
struct InputStates {
    std::string output;
    std::string input;
    std::vector<std::string> sides;
    bool enable = false;
    std::vector<SideState> sensitizing;
    std::vector<State> insensitive;

    bool single_sense() const;
};

// One timing group to write: every sensitizing state of its input under one
// arc without when, or one state under its own when. An enable input gets a
// three_state_enable and a three_state_disable group over the same states.
struct ArcPlan {
    std::string output;
    std::string input;
    Sense sense = Sense::positive;
    TimingType type = TimingType::combinational;
    std::vector<std::size_t> states;
    std::string when;
};

// True when state STATE of STATES gives the rising (or falling) output edge
// of an arc of TYPE. A data state gives both edges. An enable state gives one:
// the enable's cell_rise is Z to 1 and the disable's cell_rise is 0 to Z.
bool gives_edge(const InputStates& states, std::size_t state, TimingType type, bool rising);

struct OutputPin {
    std::string name;
    std::string function;
    std::string three_state;
};

struct CellArcs {
    std::string cell;
    std::vector<std::string> inputs;
    std::vector<OutputPin> outputs;
    std::vector<InputStates> pins;
    std::vector<ArcPlan> arcs;

    const InputStates& states_of(const std::string& output, const std::string& input) const;
    std::size_t sensitizing_count() const;
};

// Enumerate from the functions. A garbled or empty function, or one that names
// a pin the cell lacks, is an error that names the cell and the pin.
CellArcs enumerate_arcs(const std::string& cell, const std::vector<std::string>& inputs,
                        const std::vector<OutputPin>& outputs);

// The same from a kit's cell group: inputs in the cell's pin order, outputs
// with their function and three_state
CellArcs enumerate_arcs(const liberty::Node& cell);

// Every input state in which OUTPUT floats, first input most significant;
// empty for an output without three_state
std::vector<State> disabled_states(const CellArcs& arcs, const std::string& output);

// Delay and transition of one state over the grid, [slew][load], for one
// output edge
struct StateTable {
    std::vector<std::vector<double>> delay;
    std::vector<std::vector<double>> transition;
};

struct CombinedTable {
    std::vector<std::vector<double>> delay;
    std::vector<std::vector<double>> transition;
    std::vector<std::vector<std::size_t>> state;
};

// Take at each point the delay of the slowest state and the transition of
// that same state. Every table must have the same shape, else an error. When
// no state has a transition table at all, only the delays are combined.
CombinedTable slowest_state(const std::vector<StateTable>& states);

// Tables of one state for each output edge, absent for an edge it never gives
struct StateEdges {
    std::optional<StateTable> rise;
    std::optional<StateTable> fall;
};

struct EdgeTables {
    CombinedTable rise;
    CombinedTable fall;
};

// Combine each output edge over the states that give it. The state indexes
// of the result count in STATES. An edge that no state gives is an error.
EdgeTables slowest_states(const std::vector<StateEdges>& states);

}  // namespace chalk::characterise
