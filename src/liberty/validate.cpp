// Liberty content checks
#include "liberty/validate.hpp"

#include "liberty/reader.hpp"

#include <charconv>
#include <limits>
#include <map>
#include <string_view>
#include <unordered_map>
#include <unordered_set>
#include <vector>

namespace chalk::liberty {

namespace {

// Attributes that the Liberty Reference Manual defines as numbers. A row
// with a group applies only inside that group, because names such as value
// and voltage hold other things elsewhere (voltage : VDD * 0.9 at library
// level is an expression).
struct NumberAttribute {
    std::string_view name;
    std::string_view group;
};

const NumberAttribute number_attributes[] = {
    // library
    {"nom_process", ""},
    {"nom_temperature", ""},
    {"nom_voltage", ""},
    {"slew_derate_from_library", ""},
    {"input_threshold_pct_rise", ""},
    {"input_threshold_pct_fall", ""},
    {"output_threshold_pct_rise", ""},
    {"output_threshold_pct_fall", ""},
    {"slew_lower_threshold_pct_rise", ""},
    {"slew_lower_threshold_pct_fall", ""},
    {"slew_upper_threshold_pct_rise", ""},
    {"slew_upper_threshold_pct_fall", ""},
    {"default_cell_leakage_power", ""},
    {"default_fanout_load", ""},
    {"default_inout_pin_cap", ""},
    {"default_input_pin_cap", ""},
    {"default_output_pin_cap", ""},
    {"default_leakage_power_density", ""},
    {"default_max_capacitance", ""},
    {"default_max_fanout", ""},
    {"default_max_transition", ""},
    {"default_wire_load_area", ""},
    {"default_wire_load_capacitance", ""},
    {"default_wire_load_resistance", ""},

    // operating conditions
    {"process", "operating_conditions"},
    {"temperature", "operating_conditions"},
    {"voltage", "operating_conditions"},

    // wire load
    {"resistance", "wire_load"},
    {"slope", "wire_load"},

    // cell
    {"area", ""},
    {"cell_leakage_power", ""},
    {"value", "leakage_power"},

    // pin
    {"capacitance", ""},
    {"rise_capacitance", ""},
    {"fall_capacitance", ""},
    {"max_capacitance", ""},
    {"min_capacitance", ""},
    {"max_transition", ""},
    {"min_transition", ""},
    {"max_fanout", ""},
    {"min_fanout", ""},
    {"fanout_load", ""},
    {"min_period", ""},
    {"min_pulse_width_high", ""},
    {"min_pulse_width_low", ""},

    // ccs noise stage
    {"miller_cap_rise", ""},
    {"miller_cap_fall", ""},

    // bus type
    {"bit_from", ""},
    {"bit_to", ""},
    {"bit_width", ""},
};

// Complex attributes that hold an exact count of numbers
struct NumberList {
    std::string_view name;
    std::size_t count;
};

const NumberList number_lists[] = {
    {"rise_capacitance_range", 2},
    {"fall_capacitance_range", 2},
};

// Groups that are tables even when their values attribute is missing
const std::string_view table_groups[] = {
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
    "rise_power",
    "fall_power",
    "power",
    "retaining_rise",
    "retaining_fall",
    "retain_rise_slew",
    "retain_fall_slew",
    "normalized_driver_waveform",
    "vector",
    "dc_current",
    "receiver_capacitance1_rise",
    "receiver_capacitance1_fall",
    "receiver_capacitance2_rise",
    "receiver_capacitance2_fall",
    "noise_immunity_high",
    "noise_immunity_low",
    "noise_immunity_above_high",
    "noise_immunity_below_low",
    "steady_state_current_high",
    "steady_state_current_low",
    "steady_state_current_tristate",
};

constexpr std::size_t no_number = 0;
constexpr std::size_t huge = std::numeric_limits<std::size_t>::max();

bool ends_with(std::string_view text, std::string_view suffix)
{
    return text.size() >= suffix.size() && text.substr(text.size() - suffix.size()) == suffix;
}

bool is_template(const Node& node)
{
    return node.is_group() && ends_with(node.name, "_template");
}

// N of index_N or variable_N, zero for any other name
std::size_t suffix_number(std::string_view name, std::string_view prefix)
{
    if (name.size() <= prefix.size() || name.substr(0, prefix.size()) != prefix)
        return no_number;
    std::string_view digits = name.substr(prefix.size());
    std::size_t number = 0;
    auto [end, error] = std::from_chars(digits.data(), digits.data() + digits.size(), number);
    if (end != digits.data() + digits.size())
        return no_number;
    return error == std::errc::result_out_of_range ? huge : number;
}

std::size_t index_number(const Node& node)
{
    return node.is_group() ? no_number : suffix_number(node.name, "index_");
}

[[noreturn]] void fail(const Node& node, const std::string& message)
{
    throw SyntaxError(node.location, message);
}

// Same set as isspace in the C locale
bool is_space(char c)
{
    return c == ' ' || (c >= '\t' && c <= '\r');
}

bool is_digit(char c)
{
    return c >= '0' && c <= '9';
}

// Item of a number list without the blanks and backslash joins around it
std::string_view trim_item(std::string_view item)
{
    while (!item.empty() && (item.front() == '\\' || is_space(item.front())))
        item.remove_prefix(1);
    while (!item.empty() && (item.back() == '\\' || is_space(item.back())))
        item.remove_suffix(1);
    return item;
}

// Count the numbers in each string of an index or values attribute
std::vector<std::size_t> row_counts(const Node& attribute)
{
    std::vector<std::size_t> counts;
    counts.reserve(attribute.values.size());
    for (std::size_t i = 0; i < attribute.values.size(); ++i) {
        std::string_view bad;
        auto numbers = count_number_list(attribute.values[i].text(), &bad);
        if (!numbers) {
            std::string where = attribute.values.size() > 1 ? " string " + std::to_string(i + 1) : "";
            fail(attribute, attribute.name + where + " has '" + std::string(bad) + "' where a number belongs");
        }
        counts.push_back(*numbers);
    }
    return counts;
}

std::size_t count_numbers(const Node& attribute)
{
    std::size_t count = 0;
    for (std::size_t numbers : row_counts(attribute))
        count += numbers;
    return count;
}

std::string variables_text(std::size_t count)
{
    return std::to_string(count) + (count == 1 ? " variable" : " variables");
}

class Validator {
public:
    Validator()
    {
        for (const auto& row : number_attributes)
            numbers_[row.name].push_back(row.group);
        for (const auto& row : number_lists)
            lists_[row.name] = row.count;
        tables_.insert(std::begin(table_groups), std::end(table_groups));
    }

    void document(const Document& document)
    {
        for (const auto& child : document.root.children)
            node(*child, document.root);
    }

    std::vector<Warning> warnings;

private:
    using Templates = std::unordered_map<std::string, const Node*>;

    struct Index {
        std::size_t length = 0;
        const Node* node = nullptr;
    };
    using Indexes = std::map<std::size_t, Index>;

    void node(const Node& node, const Node& parent)
    {
        if (!node.is_group()) {
            attribute(node, parent);
            return;
        }

        // Gather the templates of a library before its tables
        const Templates* saved = templates_;
        Templates own;
        if (node.is_group("library")) {
            for (const auto& child : node.children)
                if (is_template(*child))
                    own.emplace(child->first_name(), child.get());
            templates_ = &own;
        }

        // Note the cell and pin for messages
        const Node* saved_cell = cell_;
        const Node* saved_pin = pin_;
        if (node.is_group("cell"))
            cell_ = &node;
        else if (node.is_group("pin") || node.is_group("bus") || node.is_group("bundle"))
            pin_ = &node;

        if (is_template(node))
            shape(node);
        else if (is_table(node))
            table(node);
        for (const auto& child : node.children)
            this->node(*child, node);
        templates_ = saved;
        cell_ = saved_cell;
        pin_ = saved_pin;
    }

    void attribute(const Node& node, const Node& parent)
    {
        // Check index strings
        if (index_number(node) != no_number) {
            if (node.values.size() != 1)
                fail(node, node.name + " takes one string of numbers, found " + std::to_string(node.values.size())
                               + " values");
            count_numbers(node);
            return;
        }

        // Check numbers by name, and by group where the table names one
        if (auto found = numbers_.find(node.name); found != numbers_.end()) {
            bool applies = false;
            for (auto group : found->second)
                applies = applies || group.empty() || group == parent.name;
            if (applies)
                for (const auto& value : node.values)
                    if (!value.to_number())
                        fail(node, node.name + " is not a number: '" + value.text() + "'");
        }

        // Check number pairs such as rise_capacitance_range
        if (auto found = lists_.find(node.name); found != lists_.end()) {
            if (node.values.size() != found->second)
                fail(node, node.name + " takes " + std::to_string(found->second) + " numbers, found "
                               + std::to_string(node.values.size()));
            for (const auto& value : node.values)
                if (!value.to_number())
                    fail(node, node.name + " is not a number: '" + value.text() + "'");
        }
    }

    bool is_table(const Node& node) const
    {
        if (tables_.count(node.name))
            return true;
        for (const auto& child : node.children)
            if (!child->is_group() && child->name == "values")
                return true;
        return false;
    }

    // Index attributes of a group by N, the first of each one
    static Indexes indexes(const Node& group)
    {
        Indexes found;
        for (const auto& child : group.children) {
            std::size_t number = index_number(*child);
            if (number == no_number)
                continue;
            if (found.count(number))
                fail(*child, child->name + " is given twice in " + group.label());
            found[number] = Index{count_numbers(*child), child.get()};
        }
        return found;
    }

    static const Index* find(const Indexes& list, std::size_t number)
    {
        auto found = list.find(number);
        return found == list.end() ? nullptr : &found->second;
    }

    static std::size_t variable_count(const Node& shape)
    {
        std::size_t count = 0;
        for (const auto& child : shape.children)
            if (!child->is_group())
                count = std::max(count, suffix_number(child->name, "variable_"));
        return count;
    }

    // Check a template's own index against its variables
    static void shape(const Node& shape)
    {
        std::size_t variables = variable_count(shape);
        for (const auto& [number, index] : indexes(shape))
            if (variables > 0 && number > variables)
                fail(*index.node, index.node->name + " is beyond the " + variables_text(variables) + " of "
                                      + shape.label());
    }

    void table(const Node& table)
    {
        // Find the template
        if (table.values.empty() || table.first_name().empty())
            fail(table, table.label() + " names no template");
        std::string name = table.first_name();
        const Node* shape = nullptr;
        if (name != "scalar") {
            if (templates_) {
                auto found = templates_->find(name);
                if (found != templates_->end())
                    shape = found->second;
            }
            if (!shape) {
                unresolved(table, name);
                return;
            }
        }

        // Take each index from the table, else from its template
        Indexes own = indexes(table);
        Indexes inherited = shape ? indexes(*shape) : Indexes();
        std::size_t variables = shape ? variable_count(*shape) : 0;
        for (const auto& [number, index] : own) {
            if (!shape)
                fail(*index.node, "scalar table " + table.label() + " takes no " + index.node->name);
            if (variables > 0 && number > variables)
                fail(*index.node, index.node->name + " is beyond the " + variables_text(variables) + " of "
                                      + shape->label());
        }
        std::size_t dimension = variables;
        if (dimension == 0) {
            for (const auto* list : {&own, &inherited})
                if (!list->empty())
                    dimension = std::max(dimension, list->rbegin()->first);
        }

        std::size_t product = 1;
        std::size_t last = 1;
        std::string lengths;
        for (std::size_t number = 1; number <= dimension; ++number) {
            const Index* index = find(own, number);
            if (!index)
                index = find(inherited, number);
            if (!index)
                fail(table, "index_" + std::to_string(number) + " is in neither " + table.label()
                                + " nor its template");
            std::size_t length = index->length;
            last = length;
            product = length != 0 && product > huge / length ? huge : product * length;
            lengths += (lengths.empty() ? "" : " x ") + std::to_string(length);
        }

        // Count the values against the index lengths
        const Node& values = *values_of(table);
        std::vector<std::size_t> counts = row_counts(values);
        std::size_t count = 0;
        for (std::size_t numbers : counts)
            count += numbers;
        if (count != product) {
            std::string expected = dimension == 0 ? "a scalar table holds 1"
                                                  : "the index lengths " + lengths + " make "
                                                        + (product == huge ? "too many" : std::to_string(product));
            fail(values, "values holds " + std::to_string(count) + " numbers, but " + expected);
        }

        // Check the rows, one string for each point of every axis but the last, as OpenSTA reads them
        std::size_t rows = last == 0 ? 0 : product / last;
        if (values.values.size() != rows)
            fail(values, "values holds " + std::to_string(values.values.size())
                             + (values.values.size() == 1 ? " string" : " strings") + ", but the index lengths "
                             + (lengths.empty() ? "of a scalar table" : lengths) + " make "
                             + std::to_string(rows) + (rows == 1 ? " row" : " rows"));
        for (std::size_t row = 0; row < counts.size(); ++row)
            if (counts[row] != last)
                fail(values, "values string " + std::to_string(row + 1) + " holds " + std::to_string(counts[row])
                                 + " numbers, but the last index has " + std::to_string(last));
    }

    // A table whose template is missing has no known dimension or axis
    // variables, so its values cannot be counted against an index. Its own
    // index and values strings must still be number lists, and its values
    // must be given once.
    void unresolved(const Node& table, const std::string& name)
    {
        indexes(table);
        row_counts(*values_of(table));
        std::string cell = cell_ ? cell_->first_name() : std::string();
        std::string pin = pin_ ? pin_->first_name() : std::string();
        warnings.push_back({table.location, table_place(cell, pin, table) + " names template " + name
                                                + ", which the library does not define, so its values are not "
                                                  "counted against an index"});
    }

    static const Node* values_of(const Node& table)
    {
        const Node* values = nullptr;
        for (const auto& child : table.children) {
            if (child->is_group() || child->name != "values")
                continue;
            if (values)
                fail(*child, "values is given twice in " + table.label());
            values = child.get();
        }
        if (!values)
            fail(table, table.label() + " has no values");
        return values;
    }

    std::unordered_map<std::string_view, std::vector<std::string_view>> numbers_;
    std::unordered_map<std::string_view, std::size_t> lists_;
    std::unordered_set<std::string_view> tables_;
    const Templates* templates_ = nullptr;
    const Node* cell_ = nullptr;
    const Node* pin_ = nullptr;
};

} // namespace

std::optional<std::size_t> count_number_list(std::string_view text, std::string_view* bad)
{
    // Walk the text once without converting, because strtod would cost more than the parse
    const char* at = text.data();
    const char* end = at + text.size();
    auto blank = [](char c) { return c == '\\' || is_space(c); };
    std::size_t count = 0;
    while (true) {
        const char* item = at;
        while (at < end && blank(*at))
            ++at;

        // Match [+-] digits [. digits] [e [+-] digits]
        if (at < end && (*at == '+' || *at == '-'))
            ++at;
        const char* digits = at;
        while (at < end && is_digit(*at))
            ++at;
        std::size_t whole = static_cast<std::size_t>(at - digits);
        if (at < end && *at == '.') {
            const char* fraction = ++at;
            while (at < end && is_digit(*at))
                ++at;
            whole += static_cast<std::size_t>(at - fraction);
        }
        bool good = whole > 0;
        if (good && at < end && (*at == 'e' || *at == 'E')) {
            ++at;
            if (at < end && (*at == '+' || *at == '-'))
                ++at;
            const char* exponent = at;
            while (at < end && is_digit(*at))
                ++at;
            good = at > exponent;
        }
        while (good && at < end && blank(*at))
            ++at;
        good = good && (at == end || *at == ',');

        // Name the whole item on a fault
        if (!good) {
            if (bad) {
                std::string_view rest(item, static_cast<std::size_t>(end - item));
                *bad = trim_item(rest.substr(0, rest.find(',')));
            }
            return std::nullopt;
        }
        ++count;
        if (at == end)
            return count;
        ++at;
    }
}

std::string Warning::str() const
{
    return location.known() ? location.str() + ": warning: " + message : "warning: " + message;
}

std::vector<Warning> validate(const Document& document)
{
    Validator validator;
    validator.document(document);
    return std::move(validator.warnings);
}

Document read_checked(const std::string& path, std::ostream& warnings)
{
    Document document = read_file(path);
    for (const auto& warning : validate(document))
        warnings << warning.str() << "\n";
    return document;
}

} // namespace chalk::liberty
