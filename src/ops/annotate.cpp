// Capacitance annotation
#include "ops/annotate.hpp"

#include "liberty/header.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <iterator>

namespace chalk::ops {

namespace {

using liberty::Error;
using liberty::Kind;
using liberty::Node;
using liberty::Value;

constexpr std::size_t attribute_count = 5;

std::size_t attribute_index(const std::string& name)
{
    const auto& names = capacitance_attributes();
    return static_cast<std::size_t>(std::find(names.begin(), names.end(), name) - names.begin());
}

bool is_capacitance_node(const Node& node)
{
    return !node.is_group() && is_capacitance_attribute(node.name);
}

// Pin groups of a cell, with those inside bus and bundle groups
std::vector<Node*> pins_of(Node& cell)
{
    std::vector<Node*> pins;
    for (auto& child : cell.children) {
        if (child->is_group("pin"))
            pins.push_back(child.get());
        if (child->is_group("bus") || child->is_group("bundle"))
            for (auto* pin : child->groups("pin"))
                pins.push_back(pin);
    }
    return pins;
}

Node& find_pin(Node& cell, const Measurement& measurement)
{
    for (Node* pin : pins_of(cell)) {
        for (const auto& value : pin->values) {
            if (value.text() != measurement.pin)
                continue;
            if (pin->values.size() > 1)
                throw Error(measurement.location + ": pin " + measurement.pin + " of cell " + measurement.cell +
                            " shares " + describe(*pin) + " with other pins, so it cannot be set alone");
            return *pin;
        }
    }
    throw Error(measurement.location + ": cell " + measurement.cell + " has no pin " + measurement.pin);
}

// Position for a new attribute: after the last capacitance attribute, else
// after direction, else ahead of the first group
std::size_t insertion_point(const Node& pin)
{
    const auto& children = pin.children;
    for (std::size_t index = children.size(); index-- > 0;)
        if (is_capacitance_node(*children[index]))
            return index + 1;
    for (std::size_t index = 0; index < children.size(); ++index)
        if (!children[index]->is_group() && children[index]->name == "direction")
            return index + 1;
    for (std::size_t index = 0; index < children.size(); ++index)
        if (children[index]->is_group())
            return index;
    return children.size();
}

void set_values(Node& attribute, const Measurement& measurement, double scale)
{
    attribute.values.clear();
    attribute.values.push_back(Value::number(measurement.value_ff * scale));
    if (measurement.value2_ff) {
        attribute.values.push_back(Value::number(*measurement.value2_ff * scale));
        attribute.kind = Kind::complex_attribute;
    } else {
        attribute.kind = Kind::simple_attribute;
    }
}

// Replace every copy of the attribute, or add one
bool set_attribute(Node& pin, const Measurement& measurement, double scale)
{
    bool replaced = false;
    for (auto& child : pin.children) {
        if (child->is_group() || child->name != measurement.attribute)
            continue;
        set_values(*child, measurement, scale);
        replaced = true;
    }
    if (replaced)
        return true;

    auto attribute = std::make_unique<Node>(Kind::simple_attribute, measurement.attribute);
    set_values(*attribute, measurement, scale);
    pin.children.insert(pin.children.begin() + static_cast<std::ptrdiff_t>(insertion_point(pin)),
                        std::move(attribute));
    return false;
}

} // namespace

std::vector<Node*> carriers_of(Node& cell)
{
    std::vector<Node*> carriers;
    for (auto& child : cell.children) {
        if (child->is_group("pin"))
            carriers.push_back(child.get());
        if (child->is_group("bus") || child->is_group("bundle")) {
            carriers.push_back(child.get());
            for (auto* pin : child->groups("pin"))
                carriers.push_back(pin);
        }
    }
    return carriers;
}

std::size_t remove_others(Node& carrier, const std::vector<std::string>& keep)
{
    std::size_t removed = 0;
    std::vector<liberty::Comment> waiting;
    std::vector<std::unique_ptr<Node>> kept;
    for (auto& child : carrier.children) {
        bool drop = is_capacitance_node(*child) && std::find(keep.begin(), keep.end(), child->name) == keep.end();
        if (drop) {
            waiting.insert(waiting.end(), std::make_move_iterator(child->comments.begin()),
                           std::make_move_iterator(child->comments.end()));
            ++removed;
            continue;
        }
        if (!waiting.empty()) {
            child->comments.insert(child->comments.begin(), std::make_move_iterator(waiting.begin()),
                                   std::make_move_iterator(waiting.end()));
            waiting.clear();
        }
        kept.push_back(std::move(child));
    }
    carrier.trailing_comments.insert(carrier.trailing_comments.begin(), std::make_move_iterator(waiting.begin()),
                                 std::make_move_iterator(waiting.end()));
    carrier.children = std::move(kept);
    return removed;
}

Form parse_form(const std::string& text)
{
    for (Form form : {Form::capacitance, Form::rise_fall, Form::range})
        if (text == form_name(form))
            return form;
    throw Error("unknown capacitance form '" + text + "'; give capacitance, rise_fall or range");
}

const char* form_name(Form form)
{
    switch (form) {
    case Form::every:
        return "every";
    case Form::capacitance:
        return "capacitance";
    case Form::rise_fall:
        return "rise_fall";
    case Form::range:
        return "range";
    }
    return "unknown";
}

std::vector<std::string> form_attributes(Form form)
{
    switch (form) {
    case Form::every:
        return {};
    case Form::capacitance:
        return {"capacitance"};
    case Form::rise_fall:
        return {"rise_capacitance", "fall_capacitance"};
    case Form::range:
        return {"rise_capacitance_range", "fall_capacitance_range"};
    }
    return {};
}

AnnotateCounts annotate(liberty::Document& document, const std::vector<Measurement>& measurements, Form form)
{
    Node& library = document.library();
    double scale = 1e-15 / liberty::capacitive_load_unit(library);

    // Look up every cell and pin before anything changes
    std::vector<std::pair<Node*, std::array<const Measurement*, attribute_count>>> targets;
    for (const auto& measurement : measurements) {
        Node* cell = library.find_group("cell", measurement.cell);
        if (!cell)
            throw Error(measurement.location + ": no cell " + measurement.cell + " in library " +
                        library.first_name());
        Node* pin = &find_pin(*cell, measurement);
        auto target =
            std::find_if(targets.begin(), targets.end(), [&](const auto& entry) { return entry.first == pin; });
        if (target == targets.end()) {
            targets.push_back({pin, {}});
            target = std::prev(targets.end());
        }
        std::size_t index = attribute_index(measurement.attribute);
        if (index >= attribute_count)
            throw Error(measurement.location + ": '" + measurement.attribute + "' is not a capacitance attribute");
        if (is_range_attribute(measurement.attribute) != measurement.value2_ff.has_value())
            throw Error(measurement.location + ": " + measurement.attribute +
                        (measurement.value2_ff ? " takes one value" : " needs two values"));
        if (target->second[index])
            throw Error(measurement.location + ": " + measurement.attribute + " of cell " + measurement.cell +
                        " pin " + measurement.pin + " is given twice, first at " + target->second[index]->location);
        target->second[index] = &measurement;
    }

    // Set the values, new attributes in Liberty's order
    AnnotateCounts counts;
    counts.pins = targets.size();
    for (auto& [pin, row] : targets) {
        for (const Measurement* measurement : row) {
            if (!measurement)
                continue;
            if (set_attribute(*pin, *measurement, scale))
                ++counts.replaced;
            else
                ++counts.added;
        }
    }
    if (form == Form::every)
        return counts;

    // Keep exactly the chosen form on every pin that has capacitance
    auto keep = form_attributes(form);
    for (Node* cell : library.groups("cell")) {
        for (Node* carrier : carriers_of(*cell)) {
            const auto& children = carrier->children;
            auto has_capacitance = [](const auto& child) { return is_capacitance_node(*child); };
            if (std::none_of(children.begin(), children.end(), has_capacitance))
                continue;
            for (const auto& name : keep) {
                if (!carrier->find_attribute(name))
                    throw Error("cell " + cell->first_name() + " " + carrier->name + " " + carrier->first_name() +
                                " has no " + name + ", which --only " + form_name(form) + " keeps (" +
                                describe(*carrier) + ")");
            }
            counts.removed += remove_others(*carrier, keep);
        }
    }
    return counts;
}

} // namespace chalk::ops
