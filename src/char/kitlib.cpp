// Cell and corner facts from the kit's Liberty
#include "kitlib.hpp"

#include <stdexcept>

namespace chalk::characterise {

Thresholds kit_thresholds(const liberty::Header& header)
{
    const auto& pct = header.thresholds;
    Thresholds thresholds;
    thresholds.input_rise = pct.input_threshold_pct_rise / 100;
    thresholds.input_fall = pct.input_threshold_pct_fall / 100;
    thresholds.output_rise = pct.output_threshold_pct_rise / 100;
    thresholds.output_fall = pct.output_threshold_pct_fall / 100;
    thresholds.slew_lower_rise = pct.slew_lower_threshold_pct_rise / 100;
    thresholds.slew_lower_fall = pct.slew_lower_threshold_pct_fall / 100;
    thresholds.slew_upper_rise = pct.slew_upper_threshold_pct_rise / 100;
    thresholds.slew_upper_fall = pct.slew_upper_threshold_pct_fall / 100;
    thresholds.derate = header.slew_derate_from_library;

    // Refuse thresholds that cannot describe an edge
    if (!(thresholds.slew_upper_rise > thresholds.slew_lower_rise) ||
        !(thresholds.slew_upper_fall > thresholds.slew_lower_fall))
        throw std::runtime_error(header.library_name + ": slew thresholds are not ordered lower < upper");
    if (!(thresholds.derate > 0))
        throw std::runtime_error(header.library_name + ": slew_derate_from_library must be positive");
    return thresholds;
}

Condition kit_condition(const liberty::Header& header, const std::string& corner, const std::string& section,
                        const std::string& models)
{
    if (header.default_operating_conditions.empty())
        throw std::runtime_error(header.library_name + " names no default_operating_conditions");
    const auto* conditions = header.find_operating_conditions(header.default_operating_conditions);
    if (!conditions || !conditions->voltage || !conditions->temperature)
        throw std::runtime_error(header.library_name + ": operating_conditions " +
                                 header.default_operating_conditions + " lacks a voltage or a temperature");
    Condition condition;
    condition.corner = corner;
    condition.section = section;
    condition.vdd = *conditions->voltage * header.units.voltage_unit;
    condition.temperature = *conditions->temperature;
    condition.models = models;
    return condition;
}

std::vector<std::string> CellSpec::input_names() const
{
    std::vector<std::string> names;
    for (const auto& pin : inputs)
        names.push_back(pin.name);
    return names;
}

double CellSpec::input_max_transition() const
{
    if (inputs.empty())
        throw std::runtime_error(name + " has no input pin");
    for (const auto& pin : inputs)
        if (pin.max_transition != inputs.front().max_transition)
            throw std::runtime_error(name + ": inputs " + inputs.front().name + " and " + pin.name +
                                     " differ in max_transition, and the cell's one template needs one slew axis");
    return inputs.front().max_transition;
}

CellSpec kit_cell(const liberty::Node& library, const std::string& cell_name)
{
    const liberty::Node* cell = library.find_group("cell", cell_name);
    if (!cell)
        throw std::runtime_error("the kit's library has no cell " + cell_name);
    liberty::Header header = liberty::read_header(library);
    double time_unit = header.units.time_unit;

    CellSpec spec;
    spec.name = cell_name;
    for (const auto* pg : cell->groups("pg_pin"))
        spec.pg_pins.push_back({pg->first_name(), pg->text("pg_type")});

    // Take a pin's limit, or the library's default
    auto max_transition = [&](const liberty::Node& pin) {
        if (pin.find_attribute("max_transition"))
            return pin.number("max_transition") * time_unit;
        if (library.find_attribute("default_max_transition"))
            return library.number("default_max_transition") * time_unit;
        throw std::runtime_error(cell_name + " pin " + pin.first_name() + " has no max_transition");
    };

    // Sort the pins by direction
    std::vector<const liberty::Node*> outputs;
    for (const auto* pin : cell->groups("pin")) {
        if (!pin->find_attribute("direction"))
            throw std::runtime_error(cell_name + " pin " + pin->first_name() + " has no direction");
        const std::string& direction = pin->text("direction");
        if (direction == "input")
            spec.inputs.push_back({pin->first_name(), max_transition(*pin)});
        else if (direction == "output")
            outputs.push_back(pin);
        else
            throw std::runtime_error(cell_name + " pin " + pin->first_name() + " has direction " + direction +
                                     ", which is not characterised yet");
    }
    if (spec.inputs.empty())
        throw std::runtime_error(cell_name + " has no input pin");
    spec.input_max_transition();
    if (outputs.size() != 1)
        throw std::runtime_error(cell_name + " has " + std::to_string(outputs.size()) +
                                 " output pins; only cells with one output are characterised so far");
    const liberty::Node& output = *outputs.front();
    if (!output.find_attribute("function"))
        throw std::runtime_error(cell_name + ": output " + output.first_name() + " has no function");

    spec.output = output.first_name();
    spec.function = output.text("function");
    if (output.find_attribute("three_state"))
        spec.three_state = output.text("three_state");
    spec.output_max_transition = max_transition(output);

    // Take the arcs from the function
    spec.arcs = enumerate_arcs(*cell);
    if (spec.arcs.arcs.empty())
        throw std::runtime_error(cell_name + ": function " + spec.function + " gives no arc");
    return spec;
}

}  // namespace chalk::characterise
