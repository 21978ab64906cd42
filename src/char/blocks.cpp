// Fields of the control blocks
#include "blocks.hpp"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace chalk::characterise {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Escape '!' for the echo lines, since ngspice reads its input through
// readline, whose history expansion drops a line with a bare '!'
std::string escape_bang(const std::string& text)
{
    std::string out;
    for (char c : text) {
        if (c == '!')
            out += '\\';
        out += c;
    }
    return out;
}

std::string levels(const State& sides)
{
    if (sides.empty())
        return "none";
    std::string text;
    for (const auto& [name, level] : sides)
        text += (text.empty() ? "" : " ") + name + (level ? "=1" : "=0");
    return text;
}

std::string hold_line(const std::string& pin, bool high, double vdd)
{
    std::string level = spice_number(high ? vdd : 0);
    return "alter @" + input_source(pin) + "[pulse] = [ " + level + " " + level + " 0 1p 1p 1 2 ]\n";
}

// Crossings of a ramp on the pin under test: delay threshold, then the slew
// thresholds in the order the edge meets them
void add_input_crossings(Fields& fields, const Thresholds& thresholds, double vdd)
{
    fields["in_v1"] = spice_number(thresholds.input_rise * vdd);
    fields["in_dir1"] = "rise";
    fields["in_early_v1"] = spice_number(thresholds.slew_lower_rise * vdd);
    fields["in_late_v1"] = spice_number(thresholds.slew_upper_rise * vdd);
    fields["in_v2"] = spice_number(thresholds.input_fall * vdd);
    fields["in_dir2"] = "fall";
    fields["in_early_v2"] = spice_number(thresholds.slew_upper_fall * vdd);
    fields["in_late_v2"] = spice_number(thresholds.slew_lower_fall * vdd);
}

}  // namespace

std::string input_node(const std::string& pin)
{
    return "in_" + lower(pin);
}

std::string input_source(const std::string& pin)
{
    return "vin_" + lower(pin);
}

std::string input_sources(const std::vector<std::string>& inputs)
{
    // Refuse pins that ngspice, which folds case, would take for one
    std::string text;
    for (size_t index = 0; index < inputs.size(); ++index) {
        for (size_t other = 0; other < index; ++other)
            if (input_node(inputs[other]) == input_node(inputs[index]))
                throw std::runtime_error("inputs " + inputs[other] + " and " + inputs[index] +
                                         " share one bench net " + input_node(inputs[index]));
        text += input_source(inputs[index]) + " " + input_node(inputs[index]) + " 0 pulse(0 0 0 1p 1p 1 2)\n";
    }
    return text;
}

std::string side_alters(const std::vector<std::string>& inputs, const std::string& pin, const State& sides,
                        double vdd)
{
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
        throw std::runtime_error("pin " + pin + " is not an input of the cell");
    for (const auto& [name, level] : sides) {
        if (name == pin)
            throw std::runtime_error("the side state sets " + pin + ", the pin under test");
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error("the side state sets " + name + ", which is not an input of the cell");
    }

    std::string text;
    for (const auto& name : inputs) {
        if (name == pin)
            continue;
        auto found = sides.find(name);
        if (found == sides.end())
            throw std::runtime_error("the side state of " + pin + " gives no level for " + name);
        text += hold_line(name, found->second, vdd);
    }
    return text.empty() ? "* no side input\n" : text;
}

std::string state_alters(const std::vector<std::string>& inputs, const State& state, double vdd)
{
    for (const auto& [name, level] : state)
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error("the state sets " + name + ", which is not an input of the cell");

    std::string text;
    for (const auto& name : inputs) {
        auto found = state.find(name);
        if (found == state.end())
            throw std::runtime_error("the state gives no level for " + name);
        text += hold_line(name, found->second, vdd);
    }
    return text;
}

Fields block_fields(const BlockSetup& setup)
{
    const Thresholds& thresholds = setup.thresholds;
    double vdd = setup.vdd;
    bool first_rises = setup.output_rises;

    Fields fields;
    fields["cell"] = setup.cell;
    fields["input"] = setup.pin;
    fields["output"] = setup.output;
    fields["node"] = input_node(setup.pin);
    fields["source"] = input_source(setup.pin);
    fields["sides"] = side_alters(setup.inputs, setup.pin, setup.sides, setup.vdd);
    fields["pin"] = setup.pin;
    fields["when"] = escape_bang(setup.when);
    fields["state"] = levels(setup.sides);
    fields["lead"] = spice_number(setup.lead);
    fields["in_initial"] = "0";
    fields["in_final"] = spice_number(vdd);
    fields["out_initial"] = spice_number(first_rises ? 0 : vdd);
    fields["out_final"] = spice_number(first_rises ? vdd : 0);

    add_input_crossings(fields, thresholds, vdd);

    // Output crossings of each edge in the same way
    for (int edge = 0; edge < 2; ++edge) {
        std::string suffix = std::to_string(edge + 1);
        bool rising = (edge == 0) == first_rises;
        fields["out_v" + suffix] = spice_number((rising ? thresholds.output_rise : thresholds.output_fall) * vdd);
        fields["out_dir" + suffix] = rising ? "rise" : "fall";
        fields["early_v" + suffix] =
            spice_number((rising ? thresholds.slew_lower_rise : thresholds.slew_upper_fall) * vdd);
        fields["late_v" + suffix] =
            spice_number((rising ? thresholds.slew_upper_rise : thresholds.slew_lower_fall) * vdd);
    }
    return fields;
}

Fields output_fields(const BlockSetup& setup)
{
    Fields fields;
    fields["cell"] = setup.cell;
    fields["output"] = setup.output;
    fields["pin"] = setup.pin;
    fields["node"] = "hold";
    fields["source"] = "vhold";
    fields["sides"] = state_alters(setup.inputs, setup.sides, setup.vdd);
    fields["when"] = escape_bang(setup.when);
    fields["state"] = levels(setup.sides);
    fields["lead"] = spice_number(setup.lead);
    fields["in_initial"] = "0";
    fields["in_final"] = spice_number(setup.vdd);
    add_input_crossings(fields, setup.thresholds, setup.vdd);
    return fields;
}

}  // namespace chalk::characterise
