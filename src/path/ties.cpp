// Tie check of the path stages
#include "path/ties.hpp"

#include "char/libout.hpp"
#include "liberty/function.hpp"

#include <algorithm>
#include <sstream>

namespace chalk::path {

const std::string side_states_lead = characterise::held_states_label;

namespace {

std::string stage_place(const StageCell& cell, const Stage& stage)
{
    return "stage " + cell.instance + " (" + cell.cell + ", entry " + stage.entry + ")";
}

std::string join_states(const std::vector<State>& states, const std::vector<std::string>& order)
{
    std::string text;
    for (const auto& state : states)
        text += (text.empty() ? "" : ", ") + state_text(state, order);
    return text.empty() ? "none" : text;
}

std::string join_pins(const std::vector<std::string>& pins)
{
    std::string text;
    for (const auto& pin : pins)
        text += (text.empty() ? "" : ", ") + pin;
    return text;
}

// Evaluate a function with the ties and the entry pin at LEVEL
bool evaluate(const liberty::Function& function, const State& ties, const std::string& entry, bool level)
{
    State state = ties;
    state[entry] = level;
    return function.evaluate(state);
}

bool is_combinational(const liberty::Node& timing)
{
    const auto* type = timing.find_attribute("timing_type");
    return !type || type->values.empty() || type->values.front().text() == "combinational";
}

} // namespace

State parse_state(const std::string& text)
{
    liberty::Function function = [&] {
        try {
            return liberty::Function::parse(text);
        } catch (const liberty::Error& error) {
            throw TieError("state '" + text + "' does not parse: " + error.what());
        }
    }();

    // Take the one assignment that makes the state true
    const auto& inputs = function.inputs();
    auto table = function.truth_table();
    if (std::count(table.begin(), table.end(), true) != 1)
        throw TieError("'" + text + "' is not one state of its pins");
    std::size_t row = std::find(table.begin(), table.end(), true) - table.begin();
    State state;
    for (std::size_t bit = 0; bit < inputs.size(); ++bit)
        state[inputs[bit]] = (row >> bit) & 1;
    return state;
}

std::string state_text(const State& state, const std::vector<std::string>& order)
{
    // Put pins outside the order last, so that a foreign pin still prints
    std::vector<std::string> names = order;
    for (const auto& [name, level] : state)
        if (std::find(names.begin(), names.end(), name) == names.end())
            names.push_back(name);
    return state.empty() ? std::string() : characterise::when_text(state, names);
}

State tie_state(const std::vector<Tie>& ties)
{
    State state;
    for (const auto& tie : ties)
        state[tie.pin] = tie.level;
    return state;
}

std::vector<State> listed_states(const liberty::Node& timing)
{
    std::vector<State> states;
    if (timing.children.empty())
        return states;
    for (const auto& comment : timing.children.front()->comments) {
        std::string text = comment.text;
        if (text.rfind("/*", 0) != 0 || text.size() < 4)
            continue;
        text = text.substr(2, text.size() - 4);
        auto begin = text.find_first_not_of(" \t");
        if (begin == std::string::npos || text.compare(begin, side_states_lead.size(), side_states_lead) != 0)
            continue;

        // Split the list on commas
        std::stringstream list(text.substr(begin + side_states_lead.size()));
        std::string item;
        while (std::getline(list, item, ',')) {
            auto first = item.find_first_not_of(" \t");
            auto last = item.find_last_not_of(" \t");
            if (first == std::string::npos)
                throw TieError(liberty::describe(timing) + ": the side-state comment has an empty state");
            states.push_back(parse_state(item.substr(first, last - first + 1)));
        }
        if (states.empty())
            throw TieError(liberty::describe(timing) + ": the side-state comment lists no state");
        return states;
    }
    return states;
}

StageCell stage_cell(const liberty::Node& library, const std::string& prefix, const Stage& stage, std::size_t index)
{
    StageCell cell;
    cell.instance = instance_name(index);
    cell.cell = prefix + stage.cell;
    cell.group = library.find_group("cell", cell.cell);
    if (!cell.group)
        throw TieError(stage_place(cell, stage) + ": the library has no cell " + cell.cell);

    // Sort the pins
    std::vector<std::string> outputs;
    for (const auto* pin : cell.group->groups("pin")) {
        const auto* direction = pin->find_attribute("direction");
        std::string way = direction && !direction->values.empty() ? direction->values.front().text() : "";
        if (way == "input")
            cell.inputs.push_back(pin->first_name());
        else if (way == "output")
            outputs.push_back(pin->first_name());
        else
            throw TieError(stage_place(cell, stage) + ": pin " + pin->first_name() + " has direction '" + way +
                           "', and a path stage has inputs and outputs only");
    }
    if (std::find(cell.inputs.begin(), cell.inputs.end(), stage.entry) == cell.inputs.end())
        throw TieError(stage_place(cell, stage) + ": " + stage.entry + " is not an input of the cell (inputs " +
                       join_pins(cell.inputs) + ")");
    if (std::find(outputs.begin(), outputs.end(), stage.output) == outputs.end())
        throw TieError(stage_place(cell, stage) + ": " + stage.output + " is not an output of the cell");
    cell.output = cell.group->find_group("pin", stage.output);

    // Tie every side input, and nothing else
    std::vector<std::string> missing;
    std::vector<std::string> extra;
    State ties = tie_state(stage.ties);
    for (const auto& input : cell.inputs)
        if (input != stage.entry && !ties.count(input))
            missing.push_back(input);
    for (const auto& tie : stage.ties)
        if (std::find(cell.inputs.begin(), cell.inputs.end(), tie.pin) == cell.inputs.end())
            extra.push_back(tie.pin);
    if (!missing.empty())
        throw TieError(stage_place(cell, stage) + ": side input " + join_pins(missing) + " is not tied");
    if (!extra.empty())
        throw TieError(stage_place(cell, stage) + ": tie " + join_pins(extra) + " is not a side input of the cell");

    // Check that the output follows the entry pin under the ties
    if (!cell.output->find_attribute("function"))
        throw TieError(stage_place(cell, stage) + ": output " + stage.output + " has no function");
    std::string function_text = cell.output->text("function");
    try {
        auto function = liberty::Function::parse(function_text);
        bool low = evaluate(function, ties, stage.entry, false);
        bool high = evaluate(function, ties, stage.entry, true);
        if (low == high)
            throw TieError(stage_place(cell, stage) + ": under " + ties_text(stage.ties) + " the output " +
                           stage.output + " = " + function_text + " stays at " + (low ? "1" : "0"));
        cell.inverting = low;
        if (cell.output->find_attribute("three_state")) {
            auto disable = liberty::Function::parse(cell.output->text("three_state"));
            if (evaluate(disable, ties, stage.entry, false) || evaluate(disable, ties, stage.entry, true))
                throw TieError(stage_place(cell, stage) + ": under " + ties_text(stage.ties) + " the output " +
                               stage.output + " is not driven (three_state " + cell.output->text("three_state") +
                               ")");
        }
    } catch (const liberty::Error& error) {
        throw TieError(stage_place(cell, stage) + ": " + error.what());
    }
    return cell;
}

std::vector<const liberty::Node*> entry_arcs(const StageCell& cell, const Stage& stage)
{
    std::vector<const liberty::Node*> arcs;
    for (const auto* timing : cell.output->groups("timing")) {
        const auto* related = timing->find_attribute("related_pin");
        if (related && !related->values.empty() && related->values.front().text() == stage.entry &&
            is_combinational(*timing))
            arcs.push_back(timing);
    }
    return arcs;
}

const liberty::Node& entry_arc(const StageCell& cell, const Stage& stage)
{
    State ties = tie_state(stage.ties);
    std::string place = stage_place(cell, stage);
    std::string wanted = ties.empty() ? std::string("no side input") : state_text(ties, cell.inputs);
    auto arcs = entry_arcs(cell, stage);
    if (arcs.empty())
        throw TieError(place + ": output " + stage.output + " has no combinational arc from " + stage.entry);

    // Match the ties to a when arc
    std::vector<const liberty::Node*> plain;
    std::vector<State> whens;
    for (const auto* timing : arcs) {
        if (!timing->find_attribute("when")) {
            plain.push_back(timing);
            continue;
        }
        State state = parse_state(timing->text("when"));
        if (state == ties)
            return *timing;
        whens.push_back(state);
    }
    if (plain.empty())
        throw TieError(place + ": ties " + wanted + " match no when of the arcs (" + join_states(whens, cell.inputs) +
                       ")");
    if (plain.size() > 1)
        throw TieError(place + ": output " + stage.output + " has " + std::to_string(plain.size()) +
                       " arcs from " + stage.entry + " without when");
    const liberty::Node& timing = *plain.front();

    // A cell with no side input needs no state
    if (ties.empty())
        return timing;

    // Take the states that the arc's comment lists
    auto listed = listed_states(timing);
    if (!listed.empty()) {
        if (std::find(listed.begin(), listed.end(), ties) == listed.end())
            throw TieError(place + ": ties " + wanted + " are not among the side states of the arc (" +
                           join_states(listed, cell.inputs) + ")");
        return timing;
    }

    // Derive the sensitizing states from the function
    auto arcs_of_cell = characterise::enumerate_arcs(*cell.group);
    std::vector<State> sensitizing;
    for (const auto& side : arcs_of_cell.states_of(stage.output, stage.entry).sensitizing)
        sensitizing.push_back(side.sides);
    if (sensitizing.size() == 1) {
        if (sensitizing.front() != ties)
            throw TieError(place + ": ties " + wanted + " are not the one sensitizing state " +
                           join_states(sensitizing, cell.inputs));
        return timing;
    }
    throw UnlistedState(place + ": the arc has no when and no side-state comment, and the function gives " +
                        std::to_string(sensitizing.size()) + " sensitizing states (" +
                        join_states(sensitizing, cell.inputs) + "), so the library does not say which one its "
                        "table holds; the arc's comment must list " + wanted);
}

StageCell check_stage(const liberty::Node& library, const std::string& prefix, const Stage& stage,
                      std::size_t index)
{
    StageCell cell = stage_cell(library, prefix, stage, index);
    entry_arc(cell, stage);
    return cell;
}

}  // namespace chalk::path
