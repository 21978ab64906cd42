// Liberty written from measured cells
#include "libout.hpp"

#include "grid.hpp"
#include "liberty/header.hpp"

#include <cmath>
#include <cstdio>
#include <set>

namespace chalk::characterise {

namespace {

using liberty::Node;
using liberty::Value;

const char* header_attributes[] = {
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process",
    "nom_temperature", "nom_voltage", "default_operating_conditions",
};

std::string number_text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", round_significant(value));
    return buffer;
}

std::string number_list(const std::vector<double>& values, double scale)
{
    std::string text;
    for (double value : values) {
        if (!text.empty())
            text += ", ";
        text += number_text(value / scale);
    }
    return text;
}

void copy_attribute(const Node& from, Node& to, const std::string& name)
{
    const Node* attribute = from.find_attribute(name);
    if (!attribute)
        throw liberty::Error(describe(from) + " has no " + name + " to carry into the written library");
    auto copy = attribute->clone();
    copy->comments.clear();
    copy->blank_line_before = false;
    to.append(std::move(copy));
}

void add_table(Node& timing, const std::string& kind, const std::string& template_name, const Table& table,
               double time_unit)
{
    Node& group = timing.add_group(kind, {template_name});
    std::vector<Value> rows;
    for (const auto& row : table.values)
        rows.push_back(Value::string(number_list(row, time_unit)));
    group.add_complex("values", rows);
}

void add_capacitance(Node& pin, const std::vector<PinCapacitance>& measured, double load_unit)
{
    for (const auto& entry : measured) {
        if (entry.pin != pin.first_name())
            continue;
        for (const auto& form : capacitance_forms(entry)) {
            if (form.range)
                pin.add_complex(form.attribute, {Value::word(number_text(form.value / load_unit)),
                                                 Value::word(number_text(form.value2 / load_unit))});
            else
                pin.add_attribute(form.attribute, Value::word(number_text(form.value / load_unit)));
        }
    }
}

// Write a disabled output's transitions as scalar zeros, as both kits do,
// because OpenSTA warns on a disable group without them. The zero marks that
// a floating output drives no edge; it is no measured value.
void add_no_transition(Node& timing, const std::string& kind)
{
    Node& group = timing.add_group(kind, {"scalar"});
    group.add_complex("values", {Value::string("0")});
}

bool has_disable(const CellResult& cell)
{
    for (const auto& arc : cell.arcs)
        if (arc.plan.type == TimingType::three_state_disable)
            return true;
    return false;
}

bool is_power(const std::string& type)
{
    return type == "primary_power" || type == "nwell";
}

}  // namespace

std::vector<CapacitanceForm> capacitance_forms(const PinCapacitance& pin)
{
    return {
        {"capacitance", (pin.rise + pin.fall) / 2, 0, false},
        {"rise_capacitance", pin.rise, 0, false},
        {"fall_capacitance", pin.fall, 0, false},
        {"rise_capacitance_range", pin.rise_least, pin.rise_greatest, true},
        {"fall_capacitance_range", pin.fall_least, pin.fall_greatest, true},
    };
}

liberty::Document build_library(const Node& kit_library, const std::string& name,
                                const std::vector<std::string>& banner, const std::vector<CellResult>& cells,
                                double vdd)
{
    liberty::Header header = liberty::read_header(kit_library);
    double time_unit = header.units.time_unit;
    double load_unit = header.units.capacitive_load_unit;

    liberty::Document document = liberty::make_library(name);
    Node& library = document.library();
    for (const auto& line : banner)
        library.comments.push_back(liberty::Comment{"/* " + line + " */", {}, false});

    // Carry the kit's units, thresholds, derate and conditions
    for (const char* attribute : header_attributes)
        copy_attribute(kit_library, library, attribute);
    const Node& conditions = kit_library.group("operating_conditions", header.default_operating_conditions);
    auto conditions_copy = conditions.clone();
    conditions_copy->comments.clear();
    library.append(std::move(conditions_copy));

    // Declare each supply the cells use
    std::set<std::string> supplies;
    for (const auto& cell : cells)
        for (const auto& pg : cell.spec.pg_pins)
            if (supplies.insert(pg.name).second)
                library.add_complex("voltage_map", {Value::word(pg.name), Value::word(number_text(is_power(pg.type) ? vdd : 0))});

    // Give each cell a template with its own grid
    for (const auto& cell : cells) {
        Node& lut = library.add_group("lu_table_template", {"delay_" + cell.spec.name});
        lut.add_attribute("variable_1", Value::word("input_net_transition"));
        lut.add_attribute("variable_2", Value::word("total_output_net_capacitance"));
        lut.add_complex("index_1", {Value::string(number_list(cell.slews, time_unit))});
        lut.add_complex("index_2", {Value::string(number_list(cell.loads, load_unit))});

        // Index a disable over slew alone, because its held output takes the load out of it
        if (has_disable(cell)) {
            Node& over_slew = library.add_group("lu_table_template", {"disable_" + cell.spec.name});
            over_slew.add_attribute("variable_1", Value::word("input_net_transition"));
            over_slew.add_complex("index_1", {Value::string(number_list(cell.slews, time_unit))});
        }
    }

    for (const auto& cell : cells) {
        const CellSpec& spec = cell.spec;
        Node& group = library.add_group("cell", {spec.name});
        group.add_attribute("area", Value::word(number_text(spec.area)));

        std::string power;
        std::string ground;
        for (const auto& pg : spec.pg_pins) {
            Node& pg_pin = group.add_group("pg_pin", {pg.name});
            pg_pin.add_string("pg_type", pg.type);
            pg_pin.add_string("voltage_name", pg.name);
            if (pg.type == "primary_power")
                power = pg.name;
            if (pg.type == "primary_ground")
                ground = pg.name;
        }

        // Input pins with every capacitance form
        const std::vector<PinCapacitance>& measured = cell.pins;
        for (const auto& pin : spec.inputs) {
            Node& input = group.add_group("pin", {pin.name});
            input.add_word("direction", "input");
            add_capacitance(input, measured, load_unit);
            input.add_attribute("max_transition", Value::word(number_text(pin.max_transition / time_unit)));
            if (!power.empty())
                input.add_string("related_power_pin", power);
            if (!ground.empty())
                input.add_string("related_ground_pin", ground);
        }

        // Output pin, with its capacitance when the driver is disabled, and its arcs
        Node& output = group.add_group("pin", {spec.output});
        output.add_word("direction", "output");
        add_capacitance(output, measured, load_unit);
        output.add_string("function", spec.function);
        if (!spec.three_state.empty())
            output.add_string("three_state", spec.three_state);
        output.add_attribute("max_capacitance", Value::word(number_text(cell.max_capacitance / load_unit)));
        output.add_attribute("max_transition", Value::word(number_text(spec.output_max_transition / time_unit)));
        if (!power.empty())
            output.add_string("related_power_pin", power);
        if (!ground.empty())
            output.add_string("related_ground_pin", ground);

        for (const auto& arc : cell.arcs) {
            Node& timing = output.add_group("timing");

            // Name the side states under an arc without when, so that a path's ties can be checked
            bool combinational = arc.plan.type == TimingType::combinational;
            if (combinational && arc.plan.when.empty() && !arc.held_states.empty()) {
                std::string states;
                for (const auto& state : arc.held_states)
                    states += (states.empty() ? "" : ", ") + state;
                timing.add_comment("/* " + std::string(held_states_label) + states + " */");
            }
            timing.add_string("related_pin", arc.plan.input);
            timing.add_word("timing_sense", timing_sense_name(arc.plan.sense));
            timing.add_word("timing_type", timing_type_name(arc.plan.type));
            if (!arc.plan.when.empty()) {
                timing.add_string("when", arc.plan.when);
                timing.add_string("sdf_cond", sdf_condition(arc.plan.when));
            }
            bool disable = arc.plan.type == TimingType::three_state_disable;
            std::string template_name = (disable ? "disable_" : "delay_") + spec.name;
            add_table(timing, "cell_rise", template_name, arc.cell_rise, time_unit);
            if (disable)
                add_no_transition(timing, "rise_transition");
            else
                add_table(timing, "rise_transition", template_name, arc.rise_transition, time_unit);
            add_table(timing, "cell_fall", template_name, arc.cell_fall, time_unit);
            if (disable)
                add_no_transition(timing, "fall_transition");
            else
                add_table(timing, "fall_transition", template_name, arc.fall_transition, time_unit);
        }
    }
    return document;
}

}  // namespace chalk::characterise
