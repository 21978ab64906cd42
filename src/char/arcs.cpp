// Arcs of a cell from its function
#include "arcs.hpp"

#include "liberty/function.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>
#include <stdexcept>

namespace chalk::characterise {

namespace {

// Every side state of every input is visited, so a cell stops at the truth-table limit
constexpr std::size_t max_inputs = liberty::Function::max_table_inputs;

// An expression of one output pin with each of its names mapped to a cell input
struct BoundFunction {
    liberty::Function function;
    std::vector<std::size_t> slots;

    bool evaluate(const std::vector<bool>& levels) const
    {
        std::vector<bool> values(slots.size());
        for (std::size_t i = 0; i < slots.size(); ++i)
            values[i] = levels[slots[i]];
        return function.evaluate(values);
    }
};

BoundFunction bind(const std::string& cell, const std::string& pin, const char* attribute, const std::string& text,
                   const std::vector<std::string>& inputs)
{
    BoundFunction bound;
    try {
        bound.function = liberty::Function::parse(text);
    } catch (const liberty::Error& error) {
        throw std::runtime_error("cell " + cell + " pin " + pin + ": " + attribute + ": " + error.what());
    }

    for (const auto& name : bound.function.inputs()) {
        auto found = std::find(inputs.begin(), inputs.end(), name);
        if (found == inputs.end())
            throw std::runtime_error("cell " + cell + " pin " + pin + ": " + attribute + " \"" + text + "\" names " +
                                     name + ", which is not an input pin of the cell");
        bound.slots.push_back(static_cast<std::size_t>(found - inputs.begin()));
    }
    return bound;
}

Sense sense_of(bool level_when_input_high)
{
    return level_when_input_high ? Sense::positive : Sense::negative;
}

// Sides and states of one input of one output; the first side is the most
// significant bit, so states come in the order the kits list their when strings
InputStates input_states(const std::string& cell, const OutputPin& output, const BoundFunction& function,
                         const std::optional<BoundFunction>& three_state, const std::vector<std::string>& inputs,
                         std::size_t input)
{
    InputStates states;
    states.output = output.name;
    states.input = inputs[input];
    std::vector<std::size_t> slots;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (i == input)
            continue;
        states.sides.push_back(inputs[i]);
        slots.push_back(i);
    }

    auto enabled = [&](const std::vector<bool>& levels) { return !three_state || !three_state->evaluate(levels); };

    std::vector<SideState> data;
    std::vector<SideState> enable;
    std::vector<bool> levels(inputs.size());
    std::size_t rows = std::size_t{1} << slots.size();
    for (std::size_t row = 0; row < rows; ++row) {
        // Set the side levels
        State sides;
        for (std::size_t k = 0; k < slots.size(); ++k) {
            bool level = (row >> (slots.size() - 1 - k)) & 1;
            levels[slots[k]] = level;
            sides[states.sides[k]] = level;
        }

        // Toggle the input
        levels[input] = false;
        bool low_on = enabled(levels);
        bool low = function.evaluate(levels);
        levels[input] = true;
        bool high_on = enabled(levels);
        bool high = function.evaluate(levels);

        // Sort the state
        if (low_on != high_on)
            enable.push_back({sides, sense_of(high_on), high_on ? high : low});
        else if (low_on && low != high)
            data.push_back({sides, sense_of(high)});
        else if (low_on)
            states.insensitive.push_back(sides);
    }

    if (!data.empty() && !enable.empty())
        throw std::runtime_error("cell " + cell + " pin " + output.name + ": input " + states.input +
                                 " both drives the function and switches three_state, which is not enumerated");
    states.enable = !enable.empty();
    states.sensitizing = states.enable ? std::move(enable) : std::move(data);
    return states;
}

Sense opposite(Sense sense)
{
    return sense == Sense::positive ? Sense::negative : Sense::positive;
}

// Add the plan of a data input, or the enable and disable plans of an enable
// input; the disable takes the sense of three_state in the input
void add_plan(CellArcs& arcs, const ArcPlan& plan, bool enable)
{
    if (!enable) {
        arcs.arcs.push_back(plan);
        return;
    }
    ArcPlan on = plan;
    on.type = TimingType::three_state_enable;
    arcs.arcs.push_back(on);
    ArcPlan off = plan;
    off.type = TimingType::three_state_disable;
    off.sense = opposite(plan.sense);
    arcs.arcs.push_back(off);
}

void plan_arcs(CellArcs& arcs, bool enable)
{
    for (const auto& states : arcs.pins) {
        if (states.enable != enable || states.sensitizing.empty())
            continue;

        ArcPlan plan;
        plan.output = states.output;
        plan.input = states.input;
        if (states.single_sense()) {
            plan.sense = states.sensitizing.front().sense;
            for (std::size_t i = 0; i < states.sensitizing.size(); ++i)
                plan.states.push_back(i);
            add_plan(arcs, plan, enable);
            continue;
        }

        // Give each state its own when arc
        for (std::size_t i = 0; i < states.sensitizing.size(); ++i) {
            ArcPlan single = plan;
            single.sense = states.sensitizing[i].sense;
            single.states.assign(1, i);
            single.when = when_text(states.sensitizing[i].sides, states.sides);
            add_plan(arcs, single, enable);
        }
    }
}

std::string shape_text(const std::vector<std::vector<double>>& table)
{
    std::string text = std::to_string(table.size()) + " rows of";
    for (const auto& row : table)
        text += " " + std::to_string(row.size());
    return text;
}

bool same_shape(const std::vector<std::vector<double>>& table, std::size_t rows, std::size_t columns)
{
    if (table.size() != rows)
        return false;
    return std::all_of(table.begin(), table.end(), [&](const auto& row) { return row.size() == columns; });
}

} // namespace

const char* timing_sense_name(Sense sense)
{
    return sense == Sense::positive ? "positive_unate" : "negative_unate";
}

std::string when_text(const State& state, const std::vector<std::string>& order)
{
    if (state.empty())
        throw std::runtime_error("a when string needs at least one pin");
    for (const auto& [name, level] : state) {
        if (std::find(order.begin(), order.end(), name) == order.end())
            throw std::runtime_error("when string: pin " + name + " is missing from the pin order");
    }

    // Write the pins of the state in the given order, skipping the others
    std::string text;
    for (const auto& name : order) {
        auto found = state.find(name);
        if (found == state.end())
            continue;
        if (!text.empty())
            text += "&";
        text += (found->second ? "" : "!") + name;
    }
    return text;
}

std::string sdf_condition(const std::string& when)
{
    std::string condition;
    std::size_t start = 0;
    while (start <= when.size()) {
        std::size_t end = when.find('&', start);
        if (end == std::string::npos)
            end = when.size();
        std::string term = when.substr(start, end - start);

        // Take one pin, inverted or not
        bool inverted = !term.empty() && term.front() == '!';
        std::string pin = inverted ? term.substr(1) : term;
        bool name = !pin.empty() && (std::isalpha(static_cast<unsigned char>(pin.front())) || pin.front() == '_');
        for (char letter : pin)
            name = name && (std::isalnum(static_cast<unsigned char>(letter)) || letter == '_');
        if (!name)
            throw std::runtime_error("sdf_cond: when '" + when + "' is not a conjunction of pins");
        condition += (condition.empty() ? "" : "&&") + pin + (inverted ? "==1'b0" : "==1'b1");
        start = end + 1;
    }
    return condition;
}

const char* timing_type_name(TimingType type)
{
    switch (type) {
    case TimingType::three_state_enable:
        return "three_state_enable";
    case TimingType::three_state_disable:
        return "three_state_disable";
    default:
        return "combinational";
    }
}

bool gives_edge(const InputStates& states, std::size_t state, TimingType type, bool rising)
{
    if (state >= states.sensitizing.size())
        throw std::runtime_error("input " + states.input + " of " + states.output + " has no state " +
                                 std::to_string(state));
    bool enable = type != TimingType::combinational;
    if (enable != states.enable)
        throw std::runtime_error(std::string("a ") + timing_type_name(type) + " arc cannot hold input " +
                                 states.input + " of " + states.output);
    bool level = states.sensitizing[state].level;
    if (type == TimingType::three_state_enable)
        return rising == level;
    if (type == TimingType::three_state_disable)
        return rising == !level;
    return true;
}

bool InputStates::single_sense() const
{
    return std::all_of(sensitizing.begin(), sensitizing.end(),
                       [&](const SideState& state) { return state.sense == sensitizing.front().sense; });
}

const InputStates& CellArcs::states_of(const std::string& output, const std::string& input) const
{
    for (const auto& states : pins) {
        if (states.output == output && states.input == input)
            return states;
    }
    throw std::runtime_error("cell " + cell + " has no states of input " + input + " to output " + output);
}

std::size_t CellArcs::sensitizing_count() const
{
    std::size_t count = 0;
    for (const auto& states : pins)
        count += states.sensitizing.size();
    return count;
}

CellArcs enumerate_arcs(const std::string& cell, const std::vector<std::string>& inputs,
                        const std::vector<OutputPin>& outputs)
{
    // Check the pin lists
    if (inputs.empty())
        throw std::runtime_error("cell " + cell + " has no input pin");
    if (outputs.empty())
        throw std::runtime_error("cell " + cell + " has no output pin");
    if (inputs.size() > max_inputs)
        throw std::runtime_error("cell " + cell + " has " + std::to_string(inputs.size()) +
                                 " input pins, and arcs are enumerated for at most " + std::to_string(max_inputs));
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (std::find(inputs.begin(), inputs.begin() + static_cast<std::ptrdiff_t>(i), inputs[i]) !=
            inputs.begin() + static_cast<std::ptrdiff_t>(i))
            throw std::runtime_error("cell " + cell + " lists input pin " + inputs[i] + " twice");
    }

    CellArcs arcs;
    arcs.cell = cell;
    arcs.inputs = inputs;
    arcs.outputs = outputs;

    // Sort the states of every input of every output
    for (const auto& output : outputs) {
        BoundFunction function = bind(cell, output.name, "function", output.function, inputs);
        std::optional<BoundFunction> three_state;
        if (!output.three_state.empty())
            three_state = bind(cell, output.name, "three_state", output.three_state, inputs);
        for (std::size_t input = 0; input < inputs.size(); ++input)
            arcs.pins.push_back(input_states(cell, output, function, three_state, inputs, input));
    }

    // Plan data arcs, then enable arcs
    plan_arcs(arcs, false);
    plan_arcs(arcs, true);
    return arcs;
}

CellArcs enumerate_arcs(const liberty::Node& cell)
{
    std::string name = cell.first_name();
    for (const auto* group : cell.groups("bus"))
        throw std::runtime_error("cell " + name + " has bus " + group->first_name() + ", which is not enumerated");
    for (const auto* group : cell.groups("bundle"))
        throw std::runtime_error("cell " + name + " has bundle " + group->first_name() + ", which is not enumerated");

    std::vector<std::string> inputs;
    std::vector<OutputPin> outputs;
    for (const auto* pin : cell.groups("pin")) {
        if (pin->values.size() != 1)
            throw std::runtime_error("cell " + name + " has a pin group with " + std::to_string(pin->values.size()) +
                                     " names, and one is expected");
        std::string pin_name = pin->first_name();
        if (!pin->find_attribute("direction"))
            throw std::runtime_error("cell " + name + " pin " + pin_name + " has no direction");
        const std::string& direction = pin->text("direction");

        if (direction == "input") {
            inputs.push_back(pin_name);
            continue;
        }
        if (direction != "output")
            throw std::runtime_error("cell " + name + " pin " + pin_name + " has direction " + direction +
                                     ", and only input and output pins are enumerated");

        // Take the function and three_state of an output
        if (!pin->find_attribute("function"))
            throw std::runtime_error("cell " + name + " pin " + pin_name + ": output has no function");
        OutputPin output{pin_name, pin->text("function"), {}};
        if (pin->find_attribute("three_state")) {
            output.three_state = pin->text("three_state");

            // An empty three_state would read as none, so refuse it here
            if (output.three_state.find_first_not_of(" \t\r\n") == std::string::npos)
                throw std::runtime_error("cell " + name + " pin " + pin_name + ": three_state is empty");
        }
        outputs.push_back(output);
    }
    return enumerate_arcs(name, inputs, outputs);
}

std::vector<State> disabled_states(const CellArcs& arcs, const std::string& output)
{
    auto pin = std::find_if(arcs.outputs.begin(), arcs.outputs.end(),
                            [&](const OutputPin& entry) { return entry.name == output; });
    if (pin == arcs.outputs.end())
        throw std::runtime_error("cell " + arcs.cell + " has no output " + output);
    std::vector<State> states;
    if (pin->three_state.empty())
        return states;

    BoundFunction three_state = bind(arcs.cell, output, "three_state", pin->three_state, arcs.inputs);
    std::size_t count = arcs.inputs.size();
    std::vector<bool> levels(count);
    for (std::size_t row = 0; row < (std::size_t{1} << count); ++row) {
        State state;
        for (std::size_t k = 0; k < count; ++k) {
            levels[k] = (row >> (count - 1 - k)) & 1;
            state[arcs.inputs[k]] = levels[k];
        }
        if (three_state.evaluate(levels))
            states.push_back(state);
    }
    return states;
}

CombinedTable slowest_state(const std::vector<StateTable>& states)
{
    if (states.empty())
        throw std::runtime_error("slowest state: no state tables");
    const auto& first = states.front().delay;
    if (first.empty() || first.front().empty())
        throw std::runtime_error("slowest state: the delay table of state 0 is empty");
    std::size_t rows = first.size();
    std::size_t columns = first.front().size();

    // Check every table against the first
    bool delays_only = std::all_of(states.begin(), states.end(), [](const StateTable& state) {
        return state.transition.empty();
    });
    for (std::size_t s = 0; s < states.size(); ++s) {
        for (const auto* table : {&states[s].delay, &states[s].transition}) {
            if (delays_only && table == &states[s].transition)
                continue;
            const char* what = table == &states[s].delay ? "delay" : "transition";
            if (!same_shape(*table, rows, columns))
                throw std::runtime_error("slowest state: the " + std::string(what) + " table of state " +
                                         std::to_string(s) + " has " + shape_text(*table) + ", and " +
                                         std::to_string(rows) + " rows of " + std::to_string(columns) +
                                         " are expected");
            for (std::size_t r = 0; r < rows; ++r) {
                for (std::size_t c = 0; c < columns; ++c) {
                    if (!std::isfinite((*table)[r][c]))
                        throw std::runtime_error("slowest state: the " + std::string(what) + " of state " +
                                                 std::to_string(s) + " at point [" + std::to_string(r) + "][" +
                                                 std::to_string(c) + "] is not a number");
                }
            }
        }
    }

    CombinedTable combined;
    combined.delay.assign(rows, std::vector<double>(columns));
    if (!delays_only)
        combined.transition.assign(rows, std::vector<double>(columns));
    combined.state.assign(rows, std::vector<std::size_t>(columns));
    for (std::size_t r = 0; r < rows; ++r) {
        for (std::size_t c = 0; c < columns; ++c) {
            // Pick the slowest state. An exact tie keeps the earlier state, so
            // equal delays always give the first listed state's transition.
            std::size_t slowest = 0;
            for (std::size_t s = 1; s < states.size(); ++s) {
                if (states[s].delay[r][c] > states[slowest].delay[r][c])
                    slowest = s;
            }
            combined.delay[r][c] = states[slowest].delay[r][c];
            if (!delays_only)
                combined.transition[r][c] = states[slowest].transition[r][c];
            combined.state[r][c] = slowest;
        }
    }
    return combined;
}

EdgeTables slowest_states(const std::vector<StateEdges>& states)
{
    EdgeTables tables;
    for (bool rising : {true, false}) {
        // Gather the states that give this edge, keeping their indexes
        std::vector<StateTable> givers;
        std::vector<std::size_t> indexes;
        for (std::size_t s = 0; s < states.size(); ++s) {
            const auto& table = rising ? states[s].rise : states[s].fall;
            if (!table)
                continue;
            givers.push_back(*table);
            indexes.push_back(s);
        }
        const char* edge = rising ? "rising" : "falling";
        if (givers.empty())
            throw std::runtime_error(std::string("slowest state: no state gives the ") + edge + " output edge");

        CombinedTable combined;
        try {
            combined = slowest_state(givers);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(std::string(error.what()) + ", counting the states of the " + edge +
                                     " output edge");
        }
        for (auto& row : combined.state)
            for (auto& index : row)
                index = indexes[index];
        (rising ? tables.rise : tables.fall) = std::move(combined);
    }
    return tables;
}

}  // namespace chalk::characterise
