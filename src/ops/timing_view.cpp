// Timing view of three-state outputs
#include "ops/timing_view.hpp"

#include "liberty/header.hpp"
#include "liberty/table.hpp"
#include "ops/annotate.hpp"

#include <algorithm>
#include <cmath>
#include <memory>
#include <optional>
#include <string_view>
#include <utility>
#include <vector>

namespace chalk::ops {

namespace {

using liberty::Error;
using liberty::Kind;
using liberty::Node;
using liberty::Value;

const std::string load_variable = "total_output_net_capacitance";
const std::vector<std::string> kept_forms = {"capacitance", "rise_capacitance", "fall_capacitance"};

enum class Edge { none, rise, fall };

// Pin capacitance for each output edge, in capacitive_load_unit
struct Loads {
    double rise = 0;
    double fall = 0;
};

// New index of one table axis, put in place only when every one is good
struct Change {
    Node* table;
    std::size_t number;
    std::string index;
};

struct Output {
    Node* cell;
    Node* pin;
    Node* bus;
};

bool has_attribute(const Node* group, std::string_view name)
{
    return group && group->find_attribute(name);
}

bool owns(const Node& group, const Node* member)
{
    return std::any_of(group.children.begin(), group.children.end(),
                       [&](const auto& child) { return child.get() == member; });
}

Edge edge_of(std::string_view name, Edge outer)
{
    bool rise = name.find("rise") != std::string_view::npos;
    bool fall = name.find("fall") != std::string_view::npos;
    if (rise == fall)
        return outer;
    return rise ? Edge::rise : Edge::fall;
}

std::string place(const Output& output)
{
    return "cell " + output.cell->first_name() + " pin " + output.pin->first_name();
}

// Attribute NAME of the pin, else of its bus, as a number
std::optional<double> pin_number(const Output& output, const std::string& name)
{
    const Node* attribute = output.pin->find_attribute(name);
    if (!attribute && output.bus)
        attribute = output.bus->find_attribute(name);
    if (!attribute)
        return std::nullopt;
    auto number = attribute->values.size() == 1 ? attribute->values.front().to_number() : std::nullopt;
    if (!number || !std::isfinite(*number))
        throw Error(place(output) + ": " + liberty::describe(*attribute) + " is not a number");
    return number;
}

Loads loads_of(const Output& output)
{
    auto capacitance = pin_number(output, "capacitance");
    auto rise = pin_number(output, "rise_capacitance");
    auto fall = pin_number(output, "fall_capacitance");
    if (!capacitance && !rise && !fall)
        throw Error(place(output) + " is a three-state output without capacitance, rise_capacitance or "
                    "fall_capacitance, so its load index cannot be moved by its own capacitance");
    if (!rise && !capacitance)
        throw Error(place(output) + " is a three-state output with neither rise_capacitance nor capacitance");
    if (!fall && !capacitance)
        throw Error(place(output) + " is a three-state output with neither fall_capacitance nor capacitance");
    return Loads{rise ? *rise : *capacitance, fall ? *fall : *capacitance};
}

std::string index_text(const std::vector<double>& index, double shift)
{
    std::string text;
    for (double point : index)
        text += (text.empty() ? "" : ", ") + liberty::format_number(point + shift);
    return text;
}

class Shifter {
public:
    explicit Shifter(const Node& library) : library_(library) {}

    void output(const Output& output)
    {
        Loads loads = loads_of(output);
        groups(output, *output.pin, loads, Edge::none);
    }

    std::size_t apply()
    {
        for (auto& change : changes_)
            set_index(*change.table, change.number, std::move(change.index));
        return changes_.size();
    }

private:
    // Walk the groups below a pin, leaving the pins of a bus to their own turn
    void groups(const Output& output, Node& group, const Loads& loads, Edge outer)
    {
        for (auto& child : group.children) {
            if (!child->is_group() || child->is_group("pin"))
                continue;
            Edge edge = edge_of(child->name, outer);
            if (child->find_attribute("values"))
                table(output, *child, loads, edge);
            else
                groups(output, *child, loads, edge);
        }
    }

    void table(const Output& output, Node& group, const Loads& loads, Edge edge)
    {
        auto view = liberty::read_table(library_, group, output.cell->first_name(), output.pin->first_name());
        for (std::size_t axis = 0; axis < view.indexes.size(); ++axis) {
            std::string number = std::to_string(axis + 1);
            const Node* own = group.find_attribute("variable_" + number);
            const std::string& variable =
                own && !own->values.empty() ? own->values.front().text() : view.variables[axis];
            if (variable != load_variable)
                continue;

            // Pick the edge capacitance, or the one value both edges share
            double shift = edge == Edge::rise ? loads.rise : loads.fall;
            if (edge == Edge::none && loads.rise != loads.fall)
                throw Error(liberty::table_place(output.cell->first_name(), output.pin->first_name(), group) +
                            " varies with the load but names no edge, and rise_capacitance and fall_capacitance "
                            "differ");
            changes_.push_back(Change{&group, axis + 1, index_text(view.indexes[axis], shift)});
        }
    }

    // Replace the table's own index_N, or add one ahead of the values and of
    // any higher index
    static void set_index(Node& table, std::size_t number, std::string text)
    {
        std::string name = "index_" + std::to_string(number);
        if (Node* own = table.find_attribute(name)) {
            own->values = {Value::string(std::move(text))};
            return;
        }
        auto position = std::find_if(table.children.begin(), table.children.end(), [&](const auto& child) {
            if (child->is_group())
                return false;
            if (child->name == "values")
                return true;
            return child->name.rfind("index_", 0) == 0 && child->name > name;
        });
        auto index = std::make_unique<Node>(Kind::complex_attribute, name, std::vector<Value>{Value::string(text)});
        table.children.insert(position, std::move(index));
    }

    const Node& library_;
    std::vector<Change> changes_;
};

} // namespace

TimingViewReport timing_view(liberty::Document& document)
{
    Node& library = document.library();

    // Capacitance attributes and the load index both stand in
    // capacitive_load_unit, so they add without conversion. The unit is read
    // all the same, so that a library without one is refused.
    liberty::capacitive_load_unit(library);

    // Find the three-state outputs, also those that inherit three_state from their bus
    std::vector<Output> outputs;
    for (Node* cell : library.groups("cell")) {
        Node* bus = nullptr;
        for (Node* carrier : carriers_of(*cell)) {
            if (!carrier->is_group("pin")) {
                bus = carrier;
                if (has_attribute(bus, "three_state"))
                    outputs.push_back(Output{cell, bus, nullptr});
                continue;
            }
            if (bus && !owns(*bus, carrier))
                bus = nullptr;
            if (has_attribute(carrier, "three_state") || has_attribute(bus, "three_state"))
                outputs.push_back(Output{cell, carrier, bus});
        }
    }

    // Work out every new index before the tree is touched
    Shifter shifter(library);
    for (const auto& output : outputs)
        shifter.output(output);

    // Write the indexes and drop the ranges
    TimingViewReport report;
    report.outputs = outputs.size();
    report.tables = shifter.apply();
    for (const auto& output : outputs)
        report.ranges += remove_others(*output.pin, kept_forms);
    return report;
}

std::string timing_view_banner(const std::string& source)
{
    return "Timing view written by chalk-table timing-view from " + source +
           ": the load index of each three-state output includes the output's own capacitance, because OpenSTA "
           "adds it to the load of the net, and the output's capacitance ranges are dropped.";
}

} // namespace chalk::ops
