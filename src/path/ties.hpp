// Tie check of the path stages
#pragma once

#include "char/arcs.hpp"
#include "liberty/tree.hpp"
#include "path/path_file.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace chalk::path {

using State = characterise::State;

// A stage whose pins, ties or entry arc do not fit the library
class TieError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Ties that sensitize the entry pin of an arc without when, when the library
// does not say which of several such states its table holds
class UnlistedState : public TieError {
public:
    using TieError::TieError;
};

// The first line of a timing group that lists its side states
extern const std::string side_states_lead;

// A stage found in the library, with the way its output follows the entry pin
struct StageCell {
    std::string instance;
    std::string cell;
    const liberty::Node* group = nullptr;
    const liberty::Node* output = nullptr;
    std::vector<std::string> inputs;
    bool inverting = false;
};

// Look up stage INDEX and check that the ties cover every other input and
// hold the output on the entry pin. Nothing about the timing arcs is checked.
StageCell stage_cell(const liberty::Node& library, const std::string& prefix, const Stage& stage, std::size_t index);

// Timing groups of the output from the entry pin, combinational only
std::vector<const liberty::Node*> entry_arcs(const StageCell& cell, const Stage& stage);

// Check that the ties are the state that the entry arc's table holds, and
// return that arc. The arc's when decides, else its side-state comment, else
// the one sensitizing state of the function. Several states and no comment
// throw UnlistedState.
const liberty::Node& entry_arc(const StageCell& cell, const Stage& stage);

// Both checks of one stage
StageCell check_stage(const liberty::Node& library, const std::string& prefix, const Stage& stage,
                      std::size_t index);

// Side states that the comment of a timing group lists, empty without one
std::vector<State> listed_states(const liberty::Node& timing);

// A when string or a listed state as pin levels: "A1_N&!A2_N" is A1_N=1, A2_N=0
State parse_state(const std::string& text);

// Pin levels as a when string, pins in the given order
std::string state_text(const State& state, const std::vector<std::string>& order);

State tie_state(const std::vector<Tie>& ties);

}  // namespace chalk::path
