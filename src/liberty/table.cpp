// NLDM table view
#include "liberty/table.hpp"

#include "liberty/lookup.hpp"

#include <charconv>
#include <limits>
#include <map>
#include <sstream>

namespace chalk::liberty {

namespace {

const std::string_view slew_variables[] = {"input_net_transition", "input_transition_time"};
const std::string_view load_variable = "total_output_net_capacitance";
const std::string default_timing_type = "combinational";

bool ends_with(std::string_view text, std::string_view suffix)
{
    return text.size() >= suffix.size() && text.substr(text.size() - suffix.size()) == suffix;
}

// N of index_N or variable_N, zero for any other name
std::size_t axis_number(std::string_view name, std::string_view prefix)
{
    if (name.size() <= prefix.size() || name.substr(0, prefix.size()) != prefix)
        return 0;
    std::string_view digits = name.substr(prefix.size());
    std::size_t number = 0;
    auto [end, error] = std::from_chars(digits.data(), digits.data() + digits.size(), number);
    if (end != digits.data() + digits.size())
        return 0;
    return error == std::errc::result_out_of_range ? std::numeric_limits<std::size_t>::max() : number;
}

// Attributes of GROUP named PREFIX_N, by N
std::map<std::size_t, const Node*> numbered(const Node& group, std::string_view prefix)
{
    std::map<std::size_t, const Node*> found;
    for (const auto& child : group.children) {
        if (child->is_group())
            continue;
        std::size_t number = axis_number(child->name, prefix);
        if (number > 0)
            found.emplace(number, child.get());
    }
    return found;
}

const Node* at(const std::map<std::size_t, const Node*>& list, std::size_t number)
{
    auto found = list.find(number);
    return found == list.end() ? nullptr : found->second;
}

std::vector<double> numbers(const Node& attribute, std::size_t string)
{
    std::optional<std::vector<double>> list;
    if (string < attribute.values.size())
        list = attribute.values[string].to_numbers();
    if (!list) {
        std::string which = attribute.values.size() > 1 ? " string " + std::to_string(string + 1) : "";
        throw Error(describe(attribute) + which + " is not a list of numbers");
    }
    return *list;
}

bool is_slew(std::string_view variable)
{
    for (auto name : slew_variables)
        if (variable == name)
            return true;
    return false;
}

bool names(const Node& group, std::string_view name)
{
    for (const auto& value : group.values)
        if (value.text() == name)
            return true;
    return false;
}

// True when a related_pin string of TIMING lists PIN among its blank-separated names
bool relates(const Node& timing, std::string_view pin)
{
    for (const auto& child : timing.children) {
        if (child->is_group() || child->name != "related_pin")
            continue;
        for (const auto& value : child->values) {
            std::istringstream words(value.text());
            std::string word;
            while (words >> word)
                if (word == pin)
                    return true;
        }
    }
    return false;
}

std::optional<std::string> attribute_text(const Node& group, std::string_view name)
{
    const Node* attribute = group.find_attribute(name);
    if (!attribute || attribute->values.empty())
        return std::nullopt;
    return attribute->values.front().text();
}

std::string timing_type(const Node& timing)
{
    return attribute_text(timing, "timing_type").value_or(default_timing_type);
}

bool passes(const Node& timing, const ArcFilter& filter)
{
    if (filter.when) {
        auto when = attribute_text(timing, "when");
        if (filter.when->empty() ? when.has_value() : when != filter.when)
            return false;
    }
    if (filter.timing_sense && attribute_text(timing, "timing_sense") != filter.timing_sense)
        return false;
    return !filter.timing_type || timing_type(timing) == *filter.timing_type;
}

std::string candidates(const std::vector<const Node*>& timings)
{
    std::string text;
    for (const Node* timing : timings) {
        auto when = attribute_text(*timing, "when");
        auto type = attribute_text(*timing, "timing_type");
        auto sense = attribute_text(*timing, "timing_sense");
        text += "\n  " + describe(*timing) + ": " + (when ? "when \"" + *when + "\"" : std::string("no when")) +
                ", timing_type " + (type ? *type : default_timing_type + " (not given)");
        if (sense)
            text += ", timing_sense " + *sense;
    }
    return text;
}

std::string filter_text(const ArcFilter& filter)
{
    std::vector<std::string> parts;
    if (filter.when)
        parts.push_back(filter.when->empty() ? "without a when" : "with when \"" + *filter.when + "\"");
    if (filter.timing_type)
        parts.push_back("with timing_type " + *filter.timing_type);
    if (filter.timing_sense)
        parts.push_back("with timing_sense " + *filter.timing_sense);
    std::string text;
    for (std::size_t part = 0; part < parts.size(); ++part)
        text += (part == 0 ? " " : " and ") + parts[part];
    return text;
}

} // namespace

const Node* find_template(const Node& library, std::string_view name)
{
    for (const auto& child : library.children)
        if (child->is_group() && ends_with(child->name, "_template") && child->first_name() == name)
            return child.get();
    return nullptr;
}

Table read_table(const Node& library, const Node& group, std::string_view cell, std::string_view pin)
{
    Table table;
    table.group = &group;

    // Find the template
    std::string name = group.first_name();
    if (name.empty())
        throw Error(describe(group) + " names no template");
    if (name != "scalar") {
        table.shape = find_template(library, name);
        if (!table.shape) {
            std::string where = group.location.known() ? " at " + group.location.str() : "";
            throw MissingTemplate(table_place(cell, pin, group) + where + " names template " + name +
                                  ", which the library does not define, so its index is unknown");
        }
    }

    // Count the axes as the validator does
    auto own = numbered(group, "index_");
    std::map<std::size_t, const Node*> inherited, variables;
    if (table.shape) {
        inherited = numbered(*table.shape, "index_");
        variables = numbered(*table.shape, "variable_");
    }
    std::size_t dimension = variables.empty() ? 0 : variables.rbegin()->first;
    if (dimension == 0)
        for (const auto* list : {&own, &inherited})
            if (!list->empty())
                dimension = std::max(dimension, list->rbegin()->first);
    if (!table.shape && !own.empty())
        throw Error(describe(*own.begin()->second) + " is given in scalar table " + describe(group));
    if (!own.empty() && own.rbegin()->first > dimension)
        throw Error(describe(*own.rbegin()->second) + " is beyond the axes of " + describe(*table.shape));

    // Take each index from the table, else from its template
    for (std::size_t number = 1; number <= dimension; ++number) {
        const Node* index = at(own, number);
        if (!index)
            index = at(inherited, number);
        if (!index)
            throw Error(describe(group) + " has index_" + std::to_string(number) +
                        " in neither itself nor its template");
        if (index->values.size() != 1)
            throw Error(describe(*index) + " takes one string of numbers");
        table.indexes.push_back(numbers(*index, 0));

        const Node* variable = at(variables, number);
        table.variables.push_back(variable && !variable->values.empty() ? variable->values.front().text() : "");
    }

    // Read the values, one row for each point of every axis but the last
    const Node* values = group.find_attribute("values");
    if (!values)
        throw Error(describe(group) + " has no values");
    for (std::size_t string = 0; string < values->values.size(); ++string)
        table.rows.push_back(numbers(*values, string));

    std::size_t row_count = 1;
    for (std::size_t axis = 0; axis + 1 < table.indexes.size(); ++axis)
        row_count *= table.indexes[axis].size();
    std::size_t row_length = table.indexes.empty() ? 1 : table.indexes.back().size();
    if (table.rows.size() != row_count)
        throw Error(describe(*values) + " holds " + std::to_string(table.rows.size()) + " strings where " +
                    std::to_string(row_count) + " belong");
    for (std::size_t row = 0; row < table.rows.size(); ++row)
        if (table.rows[row].size() != row_length)
            throw Error(describe(*values) + " string " + std::to_string(row + 1) + " holds " +
                        std::to_string(table.rows[row].size()) + " numbers where " + std::to_string(row_length) +
                        " belong");
    return table;
}

double lookup(const Table& table, std::optional<double> slew, std::optional<double> load)
{
    const Node& group = *table.group;

    // Match each axis to the slew or the load by its variable
    std::vector<double> point;
    bool slew_used = false;
    bool load_used = false;
    for (std::size_t axis = 0; axis < table.variables.size(); ++axis) {
        const std::string& variable = table.variables[axis];
        std::string index = "index_" + std::to_string(axis + 1);
        if (variable.empty())
            throw Error(describe(*table.shape) + " names no variable for " + index + " of " + describe(group));

        bool is_load = variable == load_variable;
        if (!is_load && !is_slew(variable))
            throw Error(describe(group) + " varies with " + variable + " on " + index +
                        ", which is neither the input slew (input_net_transition) nor the load "
                        "(total_output_net_capacitance)");
        bool& used = is_load ? load_used : slew_used;
        if (used)
            throw Error(describe(group) + " has two axes of " + std::string(is_load ? "load" : "slew"));
        used = true;

        const std::optional<double>& value = is_load ? load : slew;
        if (!value)
            throw Error(describe(group) + " varies with " + variable + ", but no " +
                        (is_load ? "load" : "slew") + " was given");
        point.push_back(*value);
    }

    // Interpolate, naming the table when its numbers are at fault
    try {
        switch (point.size()) {
        case 0:
            return table.rows.at(0).at(0);
        case 1:
            return linear(table.indexes[0], table.rows.at(0), point[0]);
        case 2:
            return bilinear(table.indexes[0], table.indexes[1], table.rows, point[0], point[1]);
        default:
            break;
        }
    } catch (const std::out_of_range&) {
        throw Error(describe(group) + " has no values");
    } catch (const Error& error) {
        throw Error(describe(group) + ": " + error.what());
    }
    throw Error(describe(group) + " has " + std::to_string(point.size()) + " axes, and lookup takes at most two");
}

const Node& find_arc(const Node& library, std::string_view cell, std::string_view pin, std::string_view related,
                     const ArcFilter& filter)
{
    const Node* cell_group = library.find_group("cell", cell);
    if (!cell_group)
        throw Error(describe(library) + " has no cell " + std::string(cell));

    // Gather the pins, also those inside a bus or bundle
    std::vector<const Node*> pins;
    for (const auto& child : cell_group->children) {
        if (child->is_group("pin") && names(*child, pin))
            pins.push_back(child.get());
        if (child->is_group("bus") || child->is_group("bundle"))
            for (const auto& member : child->children)
                if (member->is_group("pin") && names(*member, pin))
                    pins.push_back(member.get());
    }
    if (pins.empty())
        throw Error(describe(*cell_group) + " has no pin " + std::string(pin));

    // Gather the timing groups from RELATED
    std::vector<const Node*> timings;
    for (const Node* found : pins)
        for (const auto& child : found->children)
            if (child->is_group("timing") && relates(*child, related))
                timings.push_back(child.get());
    if (timings.empty())
        throw Error(describe(*pins.front()) + " of " + cell_group->label() + " has no timing group with related_pin " +
                    std::string(related));

    // Apply the filters and insist on one arc
    std::vector<const Node*> kept;
    for (const Node* timing : timings)
        if (passes(*timing, filter))
            kept.push_back(timing);
    std::string arc = "pin " + std::string(pin) + " of " + cell_group->label() + " from " + std::string(related);
    if (kept.empty())
        throw Error("no timing group of " + arc + filter_text(filter) + "; the groups from " + std::string(related) +
                    " are:" + candidates(timings));
    if (kept.size() > 1)
        throw Error(std::to_string(kept.size()) + " timing groups of " + arc + filter_text(filter) +
                    " match, so pick one by when, timing_type or timing_sense:" + candidates(kept));
    return *kept.front();
}

const Node& find_table(const Node& timing, std::string_view kind)
{
    const Node* found = nullptr;
    for (const auto& child : timing.children) {
        if (!child->is_group(kind))
            continue;
        if (found)
            throw Error(describe(*child) + " is a second " + std::string(kind) + " in " + describe(timing));
        found = child.get();
    }
    if (!found)
        throw Error(describe(timing) + " has no table " + std::string(kind));
    return *found;
}

} // namespace chalk::liberty
