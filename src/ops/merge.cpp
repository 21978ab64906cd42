// Library merge
#include "ops/merge.hpp"

#include "liberty/compare.hpp"
#include "liberty/header.hpp"
#include "liberty/table.hpp"

#include <algorithm>
#include <cctype>
#include <iomanip>
#include <map>
#include <memory>
#include <set>
#include <string_view>

namespace chalk::ops {

namespace {

using liberty::Document;
using liberty::Error;
using liberty::Kind;
using liberty::Node;
using liberty::Value;

const std::vector<std::string> kinds = {
    "input_net_transition index",  "related_pin_transition index", "constrained_pin_transition index",
    "input_transition_time index", "rise_transition values",       "fall_transition values",
    "max_transition",              "default_max_transition",       "normalized_driver_waveform index",
};

const std::vector<std::string> slew_axes = {
    "input_net_transition", "related_pin_transition", "constrained_pin_transition", "input_transition_time"};

constexpr std::size_t no_kind = static_cast<std::size_t>(-1);

std::size_t kind_number(std::string_view kind)
{
    return static_cast<std::size_t>(std::find(kinds.begin(), kinds.end(), kind) - kinds.begin());
}

// Library attribute policy
//
// Units, thresholds, nominal values, operating conditions, delay_model,
// bus_naming_style and technology fix what every number of a library means,
// so a difference stops the merge. slew_derate_from_library is the one
// header value allowed to differ, and the other library's slews are
// converted to the base's.
//
// A cell or pin default of the other library stays in effect for its cells.
// When its value, in the base derate, is not the base's, it is written into
// every cell or pin of the other library that lacks the attribute, so those
// cells keep the limits and loads they had and the base's cells keep
// theirs. default_max_transition goes into input pins as well as outputs,
// because OpenSTA applies it to outputs only and other tools to every pin,
// and an explicit value reads the same in both. A default that no cell
// attribute can carry (default_leakage_power_density, or a default_* the
// merge does not know) must be equal, or the merge stops.
//
// Everything else describes the library as a whole or how it was
// characterised: driver_model and the other attributes declared by a
// library define, the wire-load defaults, revision and the like. The base's
// value is kept, and a different value, or one that only the other library
// has, is printed as a note. voltage_map is a union by name, and a name with
// two voltages is a clash. library_features is a union of its values.

const std::vector<std::string> fixed_attributes = {
    "delay_model", "bus_naming_style", "default_operating_conditions", "technology"};

const std::vector<std::string> header_numbers = {
    "time_unit",
    "voltage_unit",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
};

double header_number(const liberty::Header& header, std::size_t number)
{
    const double values[] = {
        header.units.time_unit,
        header.units.voltage_unit,
        header.units.capacitive_load_unit,
        header.units.current_unit,
        header.units.leakage_power_unit,
        header.units.pulling_resistance_unit,
        header.thresholds.input_threshold_pct_rise,
        header.thresholds.input_threshold_pct_fall,
        header.thresholds.output_threshold_pct_rise,
        header.thresholds.output_threshold_pct_fall,
        header.thresholds.slew_lower_threshold_pct_rise,
        header.thresholds.slew_lower_threshold_pct_fall,
        header.thresholds.slew_upper_threshold_pct_rise,
        header.thresholds.slew_upper_threshold_pct_fall,
        header.nom_process,
        header.nom_temperature,
        header.nom_voltage,
    };
    return values[number];
}

enum Applies : unsigned { input = 1, output = 2, inout = 4, whole_cell = 8 };

struct CellDefault {
    std::string name;
    std::string attribute;
    unsigned applies;
    bool slew;
};

const std::vector<CellDefault> cell_defaults = {
    {"default_max_transition", "max_transition", input | output | inout, true},
    {"default_max_capacitance", "max_capacitance", output | inout, false},
    {"default_max_fanout", "max_fanout", output | inout, false},
    {"default_fanout_load", "fanout_load", input | inout, false},
    {"default_input_pin_cap", "capacitance", input, false},
    {"default_output_pin_cap", "capacitance", output, false},
    {"default_inout_pin_cap", "capacitance", inout, false},
    {"default_cell_leakage_power", "cell_leakage_power", whole_cell, false},
};

const std::vector<std::string> uncarried_defaults = {"default_leakage_power_density"};

const std::vector<std::string> wire_load_defaults = {
    "default_wire_load",          "default_wire_load_mode",       "default_wire_load_area",
    "default_wire_load_capacitance", "default_wire_load_resistance", "default_wire_load_selection",
};

bool listed(const std::vector<std::string>& list, std::string_view name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

bool is_cell_default(std::string_view name)
{
    for (const auto& item : cell_defaults)
        if (item.name == name)
            return true;
    return false;
}

std::string join(const std::vector<std::string>& items, const std::string& separator = ", ")
{
    std::string text;
    for (const auto& item : items)
        text += (text.empty() ? "" : separator) + item;
    return text;
}

std::string values_text(const Node* node)
{
    if (!node)
        return "(none)";
    std::string text;
    for (const auto& value : node->values)
        text += (text.empty() ? "" : ", ") + value.text();
    return "'" + text + "'";
}

bool same_values(const Node& first, const Node& second)
{
    if (first.values.size() != second.values.size())
        return false;
    for (std::size_t i = 0; i < first.values.size(); ++i)
        if (!liberty::values_equal(first.values[i], second.values[i]))
            return false;
    return true;
}

// Group key: type and every name, as in cell(X)
std::string group_key(const Node& group)
{
    return group.label();
}

std::string define_key(const Node& define)
{
    std::string name = define.values.size() > 0 ? define.values[0].text() : "";
    std::string group = define.values.size() > 1 ? define.values[1].text() : "";
    return name + "," + group;
}

std::size_t first_cell(const Node& library)
{
    for (std::size_t i = 0; i < library.children.size(); ++i)
        if (library.children[i]->is_group("cell"))
            return i;
    return library.children.size();
}

// Position after the last child that matches, or FALLBACK when none does
template <typename Match>
std::size_t after_last(const Node& library, Match match, std::size_t fallback)
{
    for (std::size_t i = library.children.size(); i > 0; --i)
        if (match(*library.children[i - 1]))
            return i;
    return fallback;
}

bool blank(char c)
{
    return c == '\\' || std::isspace(static_cast<unsigned char>(c));
}

// Multiply each number of a comma-separated list, keeping the blanks, line
// joins and commas between the numbers as they were
std::optional<std::string> convert_list(std::string_view text, double factor, std::size_t& count, std::size_t& changed)
{
    std::string result;
    result.reserve(text.size() + 16);
    std::size_t start = 0;
    while (true) {
        std::size_t comma = text.find(',', start);
        std::size_t end = comma == std::string_view::npos ? text.size() : comma;
        std::size_t first = start;
        while (first < end && blank(text[first]))
            ++first;
        std::size_t last = end;
        while (last > first && blank(text[last - 1]))
            --last;

        auto number = liberty::parse_number(text.substr(first, last - first));
        if (!number)
            return std::nullopt;
        double converted = *number * factor;
        ++count;
        if (converted != *number)
            ++changed;

        result.append(text.substr(start, first - start));
        result += liberty::format_number(converted);
        result.append(text.substr(last, end - last));
        if (comma == std::string_view::npos)
            break;
        result += ',';
        start = comma + 1;
    }
    return result;
}

struct Tally {
    std::vector<std::size_t> numbers = std::vector<std::size_t>(kinds.size(), 0);
    std::size_t indexes_written = 0;
    std::size_t changed = 0;
};

// Position for a new index_N: before the values and any later index
std::size_t index_position(const Node& table, std::size_t number)
{
    for (std::size_t i = 0; i < table.children.size(); ++i) {
        const Node& child = *table.children[i];
        if (child.is_group())
            continue;
        if (child.name == "values")
            return i;
        if (child.name.compare(0, 6, "index_") == 0) {
            auto later = liberty::parse_number(child.name.substr(6));
            if (later && *later > static_cast<double>(number))
                return i;
        }
    }
    return table.children.size();
}

// Converts the slew numbers of groups taken from one library to the base
// derate. Templates are resolved in that library. A table whose template
// the library does not define goes to TEMPLATE_PROBLEMS, because its axes
// are unknown and no caller can pass over it.
class SlewConverter {
public:
    SlewConverter(const Node& library, double factor, const std::string& label, Tally& tally,
                  std::vector<std::string>& problems, std::vector<std::string>& template_problems)
        : library_(library),
          factor_(factor),
          label_(label),
          tally_(tally),
          problems_(problems),
          template_problems_(template_problems)
    {
    }

    void cell(Node& cell)
    {
        cell_ = cell.first_name();
        walk(cell);
        cell_.clear();
    }

    void waveform(Node& group) { table(group, kind_number("normalized_driver_waveform index")); }

private:
    void walk(Node& group)
    {
        for (auto& child : group.children) {
            if (child->is_group("pin") || child->is_group("bus") || child->is_group("bundle")) {
                std::string outer = std::move(pin_);
                pin_ = child->first_name();
                walk(*child);
                pin_ = std::move(outer);
            } else if (child->is_group()) {
                if (child->find_attribute("values"))
                    table(*child, no_kind);
                else
                    walk(*child);
            } else if (child->name == "max_transition") {
                convert(*child, kind_number("max_transition"));
            } else if (child->name == "min_transition") {
                // A slew limit outside the conversion list would keep its
                // old derate, so it stops the merge instead
                problems_.push_back(label_ + ": " + liberty::describe(*child)
                                    + " is a slew that merge does not convert between derates");
            }
        }
    }

    void table(Node& group, std::size_t kind_override)
    {
        liberty::Table view;
        try {
            view = liberty::read_table(library_, group, cell_, pin_);
        } catch (const liberty::MissingTemplate& error) {
            template_problems_.push_back(label_ + ": " + error.what());
            return;
        } catch (const Error& error) {
            problems_.push_back(label_ + ": " + error.what());
            return;
        }

        // Convert each slew axis, writing an inherited index into the table
        for (std::size_t axis = 0; axis < view.variables.size(); ++axis) {
            auto slew = std::find(slew_axes.begin(), slew_axes.end(), view.variables[axis]);
            if (slew == slew_axes.end())
                continue;
            std::size_t kind = kind_override != no_kind ? kind_override
                                                        : static_cast<std::size_t>(slew - slew_axes.begin());
            std::string name = "index_" + std::to_string(axis + 1);
            if (Node* own = group.find_attribute(name)) {
                convert(*own, kind);
                continue;
            }
            const Node* inherited = view.shape ? view.shape->find_attribute(name) : nullptr;
            if (!inherited) {
                problems_.push_back(label_ + ": " + liberty::describe(group) + " has no " + name);
                continue;
            }
            auto written = std::make_unique<Node>(Kind::complex_attribute, name, inherited->values);
            written->location = group.location;
            convert(*written, kind);
            std::size_t at = index_position(group, axis + 1);
            group.children.insert(group.children.begin() + static_cast<std::ptrdiff_t>(at), std::move(written));
            ++tally_.indexes_written;
        }

        // Convert the values of a transition table
        if (group.name == "rise_transition" || group.name == "fall_transition")
            if (Node* values = group.find_attribute("values"))
                convert(*values, kind_number(group.name + " values"));
    }

    void convert(Node& node, std::size_t kind)
    {
        std::vector<Value> converted;
        std::size_t count = 0;
        std::size_t changed = 0;
        for (const auto& value : node.values) {
            auto text = convert_list(value.text(), factor_, count, changed);
            if (!text) {
                problems_.push_back(label_ + ": " + liberty::describe(node) + " holds '" + value.text()
                                    + "' where slew numbers belong");
                return;
            }
            converted.emplace_back(std::move(*text), value.quoted());
        }
        node.values = std::move(converted);
        tally_.numbers[kind] += count;
        tally_.changed += changed;
    }

    const Node& library_;
    double factor_;
    const std::string& label_;
    Tally& tally_;
    std::vector<std::string>& problems_;
    std::vector<std::string>& template_problems_;
    std::string cell_;
    std::string pin_;
};

unsigned direction_of(const Node& group)
{
    const Node* direction = group.find_attribute("direction");
    if (!direction || direction->values.empty())
        return 0;
    const std::string& text = direction->values.front().text();
    if (text == "input")
        return input;
    if (text == "output")
        return output;
    if (text == "inout")
        return inout;
    return 0;
}

// Write ATTRIBUTE : VALUE into each cell or pin of CELL that the default
// applies to and that lacks it, first among its attributes so that a
// specific attribute after it still wins. Counts without writing when
// APPLY is false.
std::size_t carry_default(Node& cell, const CellDefault& item, const Value& value, bool apply)
{
    auto put = [&](Node& group) {
        if (apply)
            group.children.insert(group.children.begin(),
                                  std::make_unique<Node>(Kind::simple_attribute, item.attribute,
                                                         std::vector<Value>{value}));
        return std::size_t{1};
    };
    if (item.applies & whole_cell)
        return cell.find_attribute(item.attribute) ? 0 : put(cell);

    std::size_t count = 0;
    for (auto& child : cell.children) {
        if (child->is_group("pin")) {
            if ((direction_of(*child) & item.applies) && !child->find_attribute(item.attribute))
                count += put(*child);
            continue;
        }
        if (!child->is_group("bus") && !child->is_group("bundle"))
            continue;

        // Put it on the bus when the bus as a whole takes it
        if (child->find_attribute(item.attribute))
            continue;
        unsigned bus_direction = direction_of(*child);
        if (bus_direction & item.applies) {
            count += put(*child);
            continue;
        }
        for (auto& member : child->children) {
            if (!member->is_group("pin"))
                continue;
            unsigned direction = direction_of(*member);
            if (direction == 0)
                direction = bus_direction;
            if ((direction & item.applies) && !member->find_attribute(item.attribute))
                count += put(*member);
        }
    }
    return count;
}

bool parses_as(const Value& value, const std::string& type)
{
    const std::string& text = value.text();
    if (type == "string")
        return true;
    if (type == "float")
        return liberty::parse_number(text).has_value();
    if (type == "integer") {
        std::size_t start = !text.empty() && (text[0] == '+' || text[0] == '-') ? 1 : 0;
        return text.size() > start
               && std::all_of(text.begin() + static_cast<std::ptrdiff_t>(start), text.end(),
                              [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
    }
    if (type == "boolean")
        return text == "true" || text == "false";
    return false;
}

// Simple attributes NAME inside every group of type GROUP under NODE
void collect_uses(const Node& node, const std::string& name, const std::string& group,
                  std::vector<const Node*>& uses)
{
    bool inside = node.is_group(group);
    for (const auto& child : node.children) {
        if (child->is_group())
            collect_uses(*child, name, group, uses);
        else if (inside && child->kind == Kind::simple_attribute && child->name == name)
            uses.push_back(child.get());
    }
}

// Every difference of two small groups, paths starting at the group's label
std::string group_differences(const Node& first, const Node& second)
{
    constexpr std::size_t limit = 20;
    Document left;
    Document right;
    left.root.children.push_back(first.clone());
    right.root.children.push_back(second.clone());
    auto differences = liberty::compare_all(left, right, limit);

    std::vector<std::string> lines;
    for (auto& difference : differences.listed) {
        if (difference.path.compare(0, first.name.size(), first.name) == 0)
            difference.path = first.label() + difference.path.substr(first.name.size());
        lines.push_back(difference.str());
    }
    std::string text = join(lines, "; ");
    if (differences.count > differences.listed.size())
        text += "; and " + std::to_string(differences.count - differences.listed.size()) + " more";
    return text;
}

struct Source {
    const Document* document = nullptr;
    const Node* library = nullptr;
    std::string label;
    liberty::Header header;
};

class Merger {
public:
    Merger(const std::vector<MergeInput>& inputs, const std::string& name, const std::optional<TwinRequest>& twins)
        : name_(name), twins_(twins)
    {
        if (inputs.size() < 2)
            throw Error("merge needs a base library and at least one other");
        if (name.empty())
            throw Error("the merged library needs a name");
        if (twins && twins->prefixes.size() != inputs.size())
            throw Error("the twin report needs one prefix for each of the " + std::to_string(inputs.size())
                        + " libraries, not " + std::to_string(twins->prefixes.size()));

        // Read every header, naming each that cannot be read
        std::vector<std::string> unreadable;
        for (const auto& input : inputs) {
            Source source;
            source.document = input.document;
            source.library = &input.document->library();
            source.label = input.label;
            try {
                source.header = liberty::read_header(*source.library);
            } catch (const Error& error) {
                unreadable.push_back(input.label + ": " + error.what());
            }
            sources_.push_back(std::move(source));
        }
        if (!unreadable.empty())
            throw Error("cannot merge, a header cannot be read:\n  " + join(unreadable, "\n  "));
    }

    Merged run()
    {
        start_from_base();
        for (std::size_t other = 1; other < sources_.size(); ++other)
            add(other);
        twin_rows();

        if (!problems_.empty())
            throw Error("cannot merge into " + name_ + ", " + std::to_string(problems_.size())
                        + (problems_.size() == 1 ? " problem" : " problems") + ":\n  " + join(problems_, "\n  "));
        return Merged{std::move(result_), std::move(report_)};
    }

private:
    struct Entry {
        std::size_t source;
        const Node* raw;
        Node* placed;
    };

    void start_from_base()
    {
        const Source& base = sources_.front();
        const Node& library = *base.library;
        result_.root.comments = base.document->root.comments;
        result_.root.trailing_comments = base.document->root.trailing_comments;

        // Copy the base whole, renamed
        for (const auto& top : base.document->root.children) {
            if (top.get() != &library) {
                result_.root.children.push_back(top->clone());
                continue;
            }
            auto copy = top->clone();
            bool word = std::all_of(name_.begin(), name_.end(), [](char c) {
                return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
            });
            bool quoted = !word || copy->values.empty() || copy->values.front().quoted();
            copy->values = {Value(name_, quoted)};
            library_ = copy.get();
            result_.root.children.push_back(std::move(copy));
        }

        // Register what later libraries are matched against
        for (std::size_t i = 0; i < library.children.size(); ++i)
            enter(0, *library.children[i], library_->children[i].get());

        MergeSourceReport source = source_report(0);
        source.cells = library.groups("cell").size();
        report_.sources.push_back(source);
    }

    void enter(std::size_t source, const Node& raw, Node* placed)
    {
        Entry entry{source, &raw, placed};
        if (raw.is_group())
            groups_.emplace(group_key(raw), entry);
        else if (raw.kind == Kind::define)
            defines_.emplace(define_key(raw), entry);
        else if (raw.kind == Kind::complex_attribute && raw.name == "voltage_map" && !raw.values.empty())
            voltages_.emplace(raw.values.front().text(), entry);
    }

    MergeSourceReport source_report(std::size_t index) const
    {
        const Source& source = sources_[index];
        MergeSourceReport report;
        report.label = source.label;
        report.library = source.library->first_name();
        report.derate = source.header.slew_derate_from_library;
        report.factor = source.header.slew_derate_from_library / sources_.front().header.slew_derate_from_library;
        report.converted.assign(kinds.size(), 0);
        return report;
    }

    double factor(std::size_t from, std::size_t to) const
    {
        return sources_[from].header.slew_derate_from_library / sources_[to].header.slew_derate_from_library;
    }

    void add(std::size_t other)
    {
        MergeSourceReport report = source_report(other);
        compare_headers(other);
        add_defines(other);
        add_complex(other);
        compare_attributes(other);

        // Match the groups before any conversion
        std::vector<std::unique_ptr<Node>> groups;
        std::vector<std::unique_ptr<Node>> cells;
        add_groups(other, groups, cells);
        report.cells = cells.size();
        for (const auto& group : groups)
            report.groups_added.push_back(group->label());

        // Convert the new groups to the base derate
        Tally tally;
        if (report.factor != 1) {
            SlewConverter converter(*sources_[other].library, report.factor, sources_[other].label, tally,
                                    problems_, problems_);
            for (auto& cell : cells)
                converter.cell(*cell);
            for (auto& group : groups)
                if (group->is_group("normalized_driver_waveform"))
                    converter.waveform(*group);
        }
        carry_defaults(other, cells, tally);
        report.converted = tally.numbers;
        report.indexes_written = tally.indexes_written;

        // Put groups ahead of the cells, and cells after the last cell
        std::size_t at = first_cell(*library_);
        library_->children.insert(library_->children.begin() + static_cast<std::ptrdiff_t>(at),
                                  std::make_move_iterator(groups.begin()), std::make_move_iterator(groups.end()));
        at = after_last(*library_, [](const Node& node) { return node.is_group("cell"); }, library_->children.size());
        library_->children.insert(library_->children.begin() + static_cast<std::ptrdiff_t>(at),
                                  std::make_move_iterator(cells.begin()), std::make_move_iterator(cells.end()));
        report_.sources.push_back(report);
    }

    void compare_headers(std::size_t other)
    {
        const Source& base = sources_.front();
        const Source& source = sources_[other];
        auto differ = [&](const std::string& name) {
            problems_.push_back(name + " differs: " + values_text(base.library->find_attribute(name)) + " in "
                                + base.label + " (base), " + values_text(source.library->find_attribute(name))
                                + " in " + source.label);
        };

        // Compare units, thresholds and nominal values as numbers
        for (std::size_t i = 0; i < header_numbers.size(); ++i)
            if (header_number(base.header, i) != header_number(source.header, i))
                differ(header_numbers[i]);

        // Compare the attributes that must read the same
        for (const auto& name : fixed_attributes) {
            const Node* first = base.library->find_attribute(name);
            const Node* second = source.library->find_attribute(name);
            if (!first && !second)
                continue;
            if (!first || !second || !same_values(*first, *second))
                differ(name);
        }

        // Match operating conditions by name, their content is compared as a group
        for (const auto& conditions : base.header.operating_conditions)
            if (!source.header.find_operating_conditions(conditions.name))
                problems_.push_back("operating_conditions(" + conditions.name + ") is in " + base.label
                                    + " (base) but not in " + source.label);
        for (const auto& conditions : source.header.operating_conditions)
            if (!base.header.find_operating_conditions(conditions.name))
                problems_.push_back("operating_conditions(" + conditions.name + ") is in " + source.label
                                    + " but not in " + base.label + " (base)");
    }

    void add_defines(std::size_t other)
    {
        const Source& source = sources_[other];
        for (const auto& child : source.library->children) {
            if (child->kind != Kind::define)
                continue;
            if (child->values.size() != 3) {
                problems_.push_back(source.label + ": " + liberty::describe(*child)
                                    + " needs a name, a group and a type");
                continue;
            }
            auto found = defines_.find(define_key(*child));
            if (found == defines_.end()) {
                auto copy = child->clone();
                Node* placed = copy.get();
                std::size_t at = after_last(*library_, [](const Node& node) { return node.kind == Kind::define; }, 0);
                library_->children.insert(library_->children.begin() + static_cast<std::ptrdiff_t>(at),
                                          std::move(copy));
                enter(other, *child, placed);
                continue;
            }
            const std::string& kept = found->second.placed->values[2].text();
            const std::string& offered = child->values[2].text();
            if (kept != offered)
                define_type(other, *child, kept, sources_[found->second.source].label);
        }
    }

    // Keep the earlier type when every use in the other library parses under it
    void define_type(std::size_t other, const Node& define, const std::string& kept, const std::string& owner)
    {
        const Source& source = sources_[other];
        const std::string& name = define.values[0].text();
        const std::string& group = define.values[1].text();
        const std::string& offered = define.values[2].text();
        std::string label = "define(" + name + "," + group + ")";

        std::vector<const Node*> uses;
        collect_uses(*source.library, name, group, uses);
        for (const Node* use : uses) {
            if (use->values.size() == 1 && parses_as(use->values.front(), kept))
                continue;
            problems_.push_back(label + " is " + kept + " in " + owner + ", " + offered + " in " + source.label
                                + ", and " + liberty::describe(*use) + " holds " + values_text(use)
                                + ", which is not a " + kept);
            return;
        }
        report_.notes.push_back(label + ": type " + kept + " of " + owner + " kept; " + source.label + " declares "
                                + offered + ", and its " + std::to_string(uses.size())
                                + (uses.size() == 1 ? " use parses" : " uses parse") + " as " + kept);
    }

    void add_complex(std::size_t other)
    {
        const Source& source = sources_[other];
        std::vector<std::unique_ptr<Node>> voltages;
        std::vector<std::string> added;
        for (const auto& child : source.library->children) {
            if (child->kind != Kind::complex_attribute)
                continue;
            const std::string& name = child->name;
            if (name == "technology" || name == "capacitive_load_unit")
                continue;

            // Join voltage_map entries by name
            if (name == "voltage_map" && !child->values.empty()) {
                auto found = voltages_.find(child->values.front().text());
                if (found == voltages_.end()) {
                    voltages.push_back(child->clone());
                    enter(other, *child, voltages.back().get());
                    added.push_back(child->values.front().text());
                } else if (!same_values(*found->second.raw, *child)) {
                    problems_.push_back("clash: voltage_map(" + child->values.front().text() + ") is "
                                        + values_text(found->second.raw) + " in "
                                        + sources_[found->second.source].label + ", " + values_text(child.get())
                                        + " in " + source.label);
                } else if (!listed(report_.kept_once, "voltage_map(" + child->values.front().text() + ")")) {
                    report_.kept_once.push_back("voltage_map(" + child->values.front().text() + ")");
                }
                continue;
            }

            // Join library_features by value
            if (name == "library_features") {
                Node* kept = library_->find_attribute(name);
                if (!kept) {
                    auto copy = child->clone();
                    std::size_t at = first_cell(*library_);
                    library_->children.insert(library_->children.begin() + static_cast<std::ptrdiff_t>(at),
                                              std::move(copy));
                    report_.notes.push_back("library_features of " + source.label + " added");
                    continue;
                }
                std::vector<std::string> gained;
                for (const auto& value : child->values) {
                    bool present = std::any_of(kept->values.begin(), kept->values.end(),
                                               [&](const Value& mine) { return mine.text() == value.text(); });
                    if (!present) {
                        kept->values.push_back(value);
                        gained.push_back(value.text());
                    }
                }
                if (!gained.empty())
                    report_.notes.push_back("library_features gains " + join(gained) + " from " + source.label);
                continue;
            }

            // Keep anything else as the base has it
            const Node* kept = library_->find_attribute(name);
            if (!kept)
                report_.notes.push_back(name + " " + values_text(child.get()) + " of " + source.label
                                        + " is not kept, the merged library has none");
            else if (!same_values(*kept, *child))
                report_.notes.push_back(name + ": " + values_text(kept) + " of the base kept, " + source.label
                                        + " has " + values_text(child.get()));
        }

        // Place new voltage_map entries after the last one
        if (!voltages.empty()) {
            std::size_t at = after_last(*library_, [](const Node& node) { return node.name == "voltage_map"; },
                                        first_cell(*library_));
            library_->children.insert(library_->children.begin() + static_cast<std::ptrdiff_t>(at),
                                      std::make_move_iterator(voltages.begin()),
                                      std::make_move_iterator(voltages.end()));
            report_.notes.push_back("voltage_map " + join(added) + " added from " + source.label);
        }
    }

    // Names declared by a library-level define in the base or in OTHER
    std::set<std::string> defined_names(std::size_t other) const
    {
        std::set<std::string> names;
        for (const Node* library : {sources_.front().library, sources_[other].library})
            for (const auto& child : library->children)
                if (child->kind == Kind::define && child->values.size() == 3 && child->values[1].text() == "library")
                    names.insert(child->values[0].text());
        return names;
    }

    void compare_attributes(std::size_t other)
    {
        const Source& base = sources_.front();
        const Source& source = sources_[other];
        std::set<std::string> defined = defined_names(other);
        std::set<std::string> seen;

        auto must_match = [&](const std::string& name) {
            if (defined.count(name) || listed(wire_load_defaults, name))
                return false;
            return listed(uncarried_defaults, name) || name.compare(0, 8, "default_") == 0;
        };
        auto handled = [&](const std::string& name) {
            return listed(header_numbers, name) || listed(fixed_attributes, name) || is_cell_default(name)
                   || name == "slew_derate_from_library";
        };

        for (const Node* library : {source.library, base.library}) {
            for (const auto& child : library->children) {
                if (child->kind != Kind::simple_attribute || handled(child->name) || !seen.insert(child->name).second)
                    continue;
                const Node* kept = base.library->find_attribute(child->name);
                const Node* offered = source.library->find_attribute(child->name);
                bool equal = kept && offered && same_values(*kept, *offered);
                if (equal)
                    continue;

                // Stop on a default that no cell attribute carries
                if (must_match(child->name)) {
                    problems_.push_back(child->name + " differs: " + values_text(kept) + " in " + base.label
                                        + " (base), " + values_text(offered) + " in " + source.label
                                        + "; it is in effect for the cells of both and no cell attribute can "
                                          "carry it, so make it equal");
                    continue;
                }

                // Keep the base's value of anything else
                if (!offered)
                    continue;
                if (!kept)
                    report_.notes.push_back(child->name + " " + values_text(offered) + " of " + source.label
                                            + " is not kept, the base has none");
                else
                    report_.notes.push_back(child->name + ": " + values_text(kept) + " of the base kept, "
                                            + source.label + " has " + values_text(offered));
            }
        }
    }

    void add_groups(std::size_t other, std::vector<std::unique_ptr<Node>>& groups,
                    std::vector<std::unique_ptr<Node>>& cells)
    {
        const Source& source = sources_[other];
        for (const auto& child : source.library->children) {
            if (!child->is_group())
                continue;
            auto found = groups_.find(group_key(*child));
            if (found == groups_.end()) {
                auto copy = child->clone();
                enter(other, *child, copy.get());
                (child->is_group("cell") ? cells : groups).push_back(std::move(copy));
                continue;
            }

            // Keep a group of the same name once when equal, else list a clash
            const Entry& entry = found->second;
            const std::string& owner = sources_[entry.source].label;
            std::string label = child->label();
            if (child->is_group("cell")) {
                if (auto difference = liberty::compare(*entry.raw, *child)) {
                    problems_.push_back("clash: " + label + " of " + source.label + " differs from " + owner
                                        + "'s (first " + owner + ", second " + source.label + ") at "
                                        + difference->str());
                    continue;
                }
            } else if (liberty::compare(*entry.raw, *child)) {
                problems_.push_back("clash: " + label + " of " + source.label + " differs from " + owner + "'s (first "
                                    + owner + ", second " + source.label + "): "
                                    + group_differences(*entry.raw, *child));
                continue;
            }

            // Refuse equal text that holds slews of two derates
            if (factor(other, entry.source) != 1
                && (child->is_group("cell") || child->is_group("normalized_driver_waveform"))) {
                Tally tally;
                std::vector<std::string> ignored;
                auto copy = child->clone();
                SlewConverter converter(*source.library, factor(other, entry.source), source.label, tally, ignored,
                                        problems_);
                if (copy->is_group("cell"))
                    converter.cell(*copy);
                else
                    converter.waveform(*copy);
                if (tally.changed > 0) {
                    problems_.push_back("clash: " + label + " reads the same in " + owner + " and " + source.label
                                        + ", but slew_derate_from_library differs, so its slew numbers ("
                                        + std::to_string(tally.changed) + ") mean different slews");
                    continue;
                }
            }
            if (!listed(report_.kept_once, label))
                report_.kept_once.push_back(label);
        }
    }

    // Carry the other library's cell defaults into its cells
    void carry_defaults(std::size_t other, std::vector<std::unique_ptr<Node>>& cells, Tally& tally)
    {
        const Source& base = sources_.front();
        const Source& source = sources_[other];
        double factor = this->factor(other, 0);
        for (const auto& item : cell_defaults) {
            const Node* kept = base.library->find_attribute(item.name);
            const Node* offered = source.library->find_attribute(item.name);
            if (!offered && !kept)
                continue;
            auto number = [&](const Node* node) -> std::optional<double> {
                if (!node || node->values.size() != 1)
                    return std::nullopt;
                return liberty::parse_number(node->values.front().text());
            };

            // Note where the base's default now applies
            if (!offered) {
                std::size_t count = 0;
                for (auto& cell : cells)
                    count += carry_default(*cell, item, Value(), false);
                if (count > 0)
                    report_.notes.push_back(std::to_string(count) + " pins or cells of " + source.label + " without "
                                            + item.attribute + " now take the base's " + item.name + " "
                                            + values_text(kept));
                continue;
            }

            // Take the other's value in the base derate
            auto value = number(offered);
            if (!value) {
                problems_.push_back(source.label + ": " + liberty::describe(*offered) + " is not a number");
                continue;
            }
            Value written = offered->values.front();
            if (item.slew && factor != 1)
                written = Value::number(*value * factor);
            auto base_value = number(kept);
            if (base_value && *base_value == *liberty::parse_number(written.text()))
                continue;

            std::size_t count = 0;
            for (auto& cell : cells)
                count += carry_default(*cell, item, written, true);
            if (item.slew)
                tally.numbers[kind_number("default_max_transition")] += count;
            std::string where = item.applies & whole_cell ? (count == 1 ? " cell" : " cells")
                                                          : (count == 1 ? " pin or bus" : " pins or buses");
            report_.notes.push_back(item.name + " " + values_text(offered) + " of " + source.label
                                    + (written.text() != offered->values.front().text()
                                           ? " (" + written.text() + " in the base derate)"
                                           : std::string())
                                    + " differs from the base's " + values_text(kept) + ", so it is written as "
                                    + item.attribute + " into " + std::to_string(count) + where
                                    + (count == 1 ? " that lacks it" : " that lack it"));
        }
    }

    void twin_rows()
    {
        if (!twins_)
            return;
        std::vector<TwinLibrary> libraries;
        for (std::size_t i = 0; i < sources_.size(); ++i)
            libraries.push_back({sources_[i].library, twins_->prefixes[i], sources_[i].label});
        report_.twins = chalk::ops::twin_rows(twins_->names, libraries);
        for (auto& problem : absent_twins(report_.twins, libraries, "source"))
            problems_.push_back(std::move(problem));
    }

    std::string name_;
    std::optional<TwinRequest> twins_;
    std::vector<Source> sources_;
    Document result_;
    Node* library_ = nullptr;
    MergeReport report_;
    std::vector<std::string> problems_;
    std::map<std::string, Entry> groups_;
    std::map<std::string, Entry> defines_;
    std::map<std::string, Entry> voltages_;
};

} // namespace

const std::vector<std::string>& slew_kinds()
{
    return kinds;
}

Merged merge(const std::vector<MergeInput>& inputs, const std::string& name, const std::optional<TwinRequest>& twins)
{
    return Merger(inputs, name, twins).run();
}

std::vector<std::string> merge_banner(const MergeReport& report, const std::string& name)
{
    std::vector<std::string> lines;
    std::vector<std::string> sources;
    for (std::size_t i = 0; i < report.sources.size(); ++i)
        sources.push_back(report.sources[i].label + " (library " + report.sources[i].library
                          + (i == 0 ? ", base)" : ")"));
    lines.push_back("Generated by chalk-table merge: library " + name + " from " + join(sources));

    const auto& base = report.sources.front();
    for (std::size_t i = 1; i < report.sources.size(); ++i) {
        const auto& source = report.sources[i];
        if (source.factor == 1)
            lines.push_back("Slews of " + source.label + " are unchanged: slew_derate_from_library "
                            + liberty::format_number(source.derate) + " as in the base");
        else
            lines.push_back("Slews of " + source.label + " converted by the factor "
                            + liberty::format_number(source.factor) + " (slew_derate_from_library "
                            + liberty::format_number(source.derate) + " to the base's "
                            + liberty::format_number(base.derate) + ")");
    }
    return lines;
}

void print_merge_report(const MergeReport& report, std::ostream& out)
{
    // List the sources and their cells
    for (std::size_t i = 0; i < report.sources.size(); ++i) {
        const auto& source = report.sources[i];
        out << (i == 0 ? "base " : "") << source.label << ": library " << source.library << ", " << source.cells
            << (source.cells == 1 ? " cell" : " cells") << ", slew_derate_from_library "
            << liberty::format_number(source.derate);
        if (i > 0)
            out << ", factor " << liberty::format_number(source.factor);
        out << "\n";
        if (!source.groups_added.empty())
            out << "added from " << source.label << ": " << join(source.groups_added) << "\n";
    }

    // List the groups kept once and the notes
    out << "kept once: " << report.kept_once.size() << (report.kept_once.size() == 1 ? " group" : " groups");
    if (!report.kept_once.empty())
        out << ": " << join(report.kept_once);
    out << "\n";
    for (const auto& note : report.notes)
        out << "note: " << note << "\n";

    // Count the converted slew numbers of each kind
    for (std::size_t i = 1; i < report.sources.size(); ++i) {
        const auto& source = report.sources[i];
        if (source.factor == 1)
            continue;
        out << "converted in " << source.label << " by " << liberty::format_number(source.factor) << ":\n";
        for (std::size_t kind = 0; kind < kinds.size(); ++kind)
            out << "  " << std::left << std::setw(34) << kinds[kind] << source.converted[kind] << "\n";
        out << "  " << std::left << std::setw(34) << "indexes written from templates" << source.indexes_written
            << "\n";
    }

    // Tabulate the twins and where each is missing
    if (report.twins.empty())
        return;
    std::vector<std::string> header{"twin"};
    for (const auto& source : report.sources)
        header.push_back(source.label);
    std::vector<std::vector<std::string>> rows{header};
    for (const auto& row : report.twins) {
        std::vector<std::string> cells{row.name};
        for (bool present : row.present)
            cells.push_back(present ? "yes" : "no");
        rows.push_back(cells);
    }
    std::vector<std::size_t> widths(header.size(), 0);
    for (const auto& row : rows)
        for (std::size_t column = 0; column < row.size(); ++column)
            widths[column] = std::max(widths[column], row[column].size());
    out << "twins:\n";
    for (const auto& row : rows) {
        std::string line = " ";
        for (std::size_t column = 0; column < row.size(); ++column) {
            line += " " + row[column];
            if (column + 1 < row.size())
                line += std::string(widths[column] - row[column].size(), ' ');
        }
        out << line << "\n";
    }
    for (std::size_t i = 0; i < report.sources.size(); ++i) {
        auto missing = missing_twins(report.twins, i);
        if (!missing.empty())
            out << "twins missing from " << report.sources[i].label << ": " << join(missing) << "\n";
    }
}

} // namespace chalk::ops
