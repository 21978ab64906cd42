// Evidence for figures that sign-off does not simulate again
#include "char/arcs.hpp"
#include "char/checks.hpp"
#include "char/grid.hpp"
#include "char/jobs.hpp"
#include "char/kit.hpp"
#include "char/template.hpp"
#include "char/three_state.hpp"
#include "char/views.hpp"
#include "liberty/function.hpp"
#include "liberty/header.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "liberty/tree.hpp"

#include "../support.hpp"

#include <atomic>
#include <cctype>
#include <chrono>
#include <cmath>
#include <ctime>
#include <deque>
#include <map>
#include <memory>
#include <regex>
#include <set>
#include <thread>
#include <tuple>

namespace {

namespace fs = std::filesystem;
using namespace chalk;

const std::string root = CHALK_SOURCE_DIR;

// Bounds of the capacitance gates
constexpr double off_grid_fraction = 0.05;
constexpr double off_grid_floor = 0.1e-15;
constexpr double kit_median_limit = 0.25;

// Written values carry six digits, so a value read back from two files agrees to this fraction
constexpr double digits_fraction = 2e-5;

// Read the characterisation under CHALK_EVIDENCE_BUILD when it is set, so that
// a run of your own can be judged without touching the repository's build/
std::string build_folder()
{
    const char* chosen = std::getenv("CHALK_EVIDENCE_BUILD");
    return chosen && *chosen ? std::string(chosen) : root + "/build";
}

// Judge the full characterisation instead of the CI sample when CHALK_EVIDENCE_RUN is full.
// Any other value stops the run, so that a misspelt mode never judges the sample unseen.
bool full_run()
{
    const char* chosen = std::getenv("CHALK_EVIDENCE_RUN");
    std::string mode = chosen ? chosen : "";
    if (mode.empty())
        return false;
    if (mode != "full")
        throw std::runtime_error("CHALK_EVIDENCE_RUN is '" + mode + "'; the only mode is full");
    return true;
}

std::string run_name()
{
    return full_run() ? "full" : "sample";
}

std::string char_folder(const std::string& kit)
{
    return build_folder() + "/char/" + kit + (full_run() ? "" : "/sample") + "/tt";
}

// Library written by the characterisation under judgement
std::string characterised_library(const std::string& kit)
{
    return build_folder() + "/lib/" + kit + (full_run() ? "" : "/sample") + "/tt_025C_1v80.lib";
}

std::string full_library(const std::string& kit)
{
    return root + "/lib/" + kit + "/tt_025C_1v80.lib";
}

// Path as a report prints it
std::string shown(const std::string& path)
{
    const char* kits = std::getenv("PDK_ROOT");
    std::string prefix = kits ? kits : "";
    if (!prefix.empty() && path.rfind(prefix + "/", 0) == 0)
        return "$PDK_ROOT" + path.substr(prefix.size());
    if (path.rfind(root + "/", 0) == 0)
        return path.substr(root.size() + 1);
    return path;
}

std::string show(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string percent(double fraction)
{
    char text[32];
    std::snprintf(text, sizeof text, "%+.2f %%", fraction * 100);
    return text;
}

bool same(double a, double b)
{
    return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b));
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double number(const std::string& text, const std::string& where)
{
    auto value = liberty::parse_number(text);
    if (!value)
        throw std::runtime_error("not a number: '" + text + "' in " + where);
    return *value;
}

std::vector<std::string> split(const std::string& line, char separator)
{
    std::vector<std::string> fields;
    std::string field;
    std::stringstream stream(line);
    while (std::getline(stream, field, separator))
        fields.push_back(field);
    if (!line.empty() && line.back() == separator)
        fields.emplace_back();
    return fields;
}

// Kit facts at tt, all from the kit's Liberty header
struct Kit {
    std::string name;
    std::string prefix;
    std::string models;
    std::string section;
    std::string liberty;
    double vdd = 0;
    double temperature = 0;
    double derate = 0;
    double input_rise = 0;
    double input_fall = 0;
    double output_rise = 0;
    double output_fall = 0;
    double slew_lower_rise = 0;
    double slew_upper_rise = 0;
    double slew_lower_fall = 0;
    double slew_upper_fall = 0;
    std::shared_ptr<const liberty::Document> document;

    std::string cell(const std::string& short_name) const { return prefix + short_name; }

    // Voltage the input moves in each window
    double delay_swing(bool rising) const { return rising ? input_rise * vdd : vdd - input_fall * vdd; }
    double slew_swing(bool rising) const
    {
        return rising ? (slew_upper_rise - slew_lower_rise) * vdd : (slew_upper_fall - slew_lower_fall) * vdd;
    }

    // Full ramp of a linear edge
    double ramp(double slew_ns, bool rising) const { return slew_ns * 1e-9 * derate / (slew_swing(rising) / vdd); }
};

const Kit& kit_facts(const std::string& name)
{
    static std::map<std::string, Kit> cache;
    auto found = cache.find(name);
    if (found != cache.end())
        return found->second;

    auto description = characterise::read_kit(root + "/kits/" + name);
    const auto& corner = description.corner("tt");
    Kit kit;
    kit.name = name;
    kit.prefix = description.prefix;
    kit.models = description.models;
    kit.section = corner.section;
    kit.liberty = corner.liberty;
    test::progress("parse " + corner.liberty);
    kit.document = std::make_shared<liberty::Document>(liberty::read_file(corner.liberty));

    auto header = liberty::read_header(*kit.document);
    const auto* conditions = header.find_operating_conditions(header.default_operating_conditions);
    if (!conditions || !conditions->voltage || !conditions->temperature)
        throw std::runtime_error(corner.liberty + ": the default operating conditions lack a voltage or a temperature");
    kit.vdd = *conditions->voltage * header.units.voltage_unit;
    kit.temperature = *conditions->temperature;
    kit.derate = header.slew_derate_from_library;
    const auto& pct = header.thresholds;
    kit.input_rise = pct.input_threshold_pct_rise / 100;
    kit.input_fall = pct.input_threshold_pct_fall / 100;
    kit.output_rise = pct.output_threshold_pct_rise / 100;
    kit.output_fall = pct.output_threshold_pct_fall / 100;
    kit.slew_lower_rise = pct.slew_lower_threshold_pct_rise / 100;
    kit.slew_upper_rise = pct.slew_upper_threshold_pct_rise / 100;
    kit.slew_lower_fall = pct.slew_lower_threshold_pct_fall / 100;
    kit.slew_upper_fall = pct.slew_upper_threshold_pct_fall / 100;
    test::progress(name + ": " + show(kit.vdd) + " V, " + show(kit.temperature) + " C, derate " + show(kit.derate) +
                   ", input thresholds " + show(kit.input_rise) + "/" + show(kit.input_fall) + ", output " +
                   show(kit.output_rise) + "/" + show(kit.output_fall) + ", slew " +
                   show(kit.slew_lower_rise) + "-" + show(kit.slew_upper_rise) + " rise, " +
                   show(kit.slew_lower_fall) + "-" + show(kit.slew_upper_fall) + " fall");
    return cache.emplace(name, std::move(kit)).first->second;
}

// Full names of the characterised cells, in list order
std::vector<std::string> characterised_cells(const std::string& kit)
{
    std::string prefix = characterise::read_kit(root + "/kits/" + kit).prefix;
    std::string list = root + (full_run() ? "/cells/study.txt" : "/cells/ci-sample.txt");
    std::vector<std::string> cells;
    for (const auto& name : characterise::read_cell_list(list))
        cells.push_back(prefix + name);
    return cells;
}

// One row of capacitance.csv
struct Row {
    std::string cell;
    std::string pin;
    std::string when;
    std::string edge;
    std::string kind;
    double slew_ns = 0;
    double load_pf = 0;
    double charge_fc = 0;
    double window_v = 0;
    double capacitance_ff = 0;
    double slew_charge_fc = 0;
    double slew_window_v = 0;
    double slew_capacitance_ff = 0;
    std::string run;
};

std::vector<Row> read_capacitance(const std::string& kit)
{
    std::string path = char_folder(kit) + "/capacitance.csv";
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("no " + path + "; run the characterisation first");
    std::string line;
    std::getline(in, line);
    if (line != "cell,pin,when,edge,case,slew_ns,load_pf,charge_fc,window_v,capacitance_ff,slew_charge_fc,"
                "slew_window_v,slew_capacitance_ff,run")
        throw std::runtime_error(path + " has an unknown header: " + line);

    std::vector<Row> rows;
    while (std::getline(in, line)) {
        auto fields = split(line, ',');
        if (fields.size() != 14)
            throw std::runtime_error(path + ": garbled row " + line);
        rows.push_back({fields[0], fields[1], fields[2], fields[3], fields[4], number(fields[5], path),
                        number(fields[6], path), number(fields[7], path), number(fields[8], path),
                        number(fields[9], path), number(fields[10], path), number(fields[11], path),
                        number(fields[12], path), fields[13]});
    }
    if (rows.empty())
        throw std::runtime_error(path + " holds no case");
    return rows;
}

// A pin of a cell in one side state; when is empty for a cell with one input
struct PinState {
    std::string cell;
    std::string pin;
    std::string when;
};

std::string describe(const PinState& state)
{
    return state.cell + " " + state.pin + (state.when.empty() ? "" : " when " + state.when);
}

const Row& find_row(const std::vector<Row>& rows, const PinState& state, const std::string& kind,
                    const std::string& edge, double slew_ns, double load_pf)
{
    const Row* found = nullptr;
    for (const auto& row : rows) {
        if (row.cell != state.cell || row.pin != state.pin || row.when != state.when || row.kind != kind ||
            row.edge != edge || !same(row.slew_ns, slew_ns) || (kind == "switching" && !same(row.load_pf, load_pf)))
            continue;
        if (found)
            throw std::runtime_error("two " + kind + " " + edge + " cases of " + describe(state) + " at slew " +
                                     show(slew_ns) + " ns, load " + show(load_pf) + " pF");
        found = &row;
    }
    if (!found)
        throw std::runtime_error("no " + kind + " " + edge + " case of " + describe(state) + " at slew " +
                                 show(slew_ns) + " ns, load " + show(load_pf) + " pF");
    return *found;
}

// States that hold each pin's Liberty values, from pins.csv
struct LibertyStates {
    std::string rise_when;
    std::string fall_when;
};

std::map<std::pair<std::string, std::string>, LibertyStates> read_pin_states(const std::string& kit)
{
    std::string path = char_folder(kit) + "/pins.csv";
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("no " + path + "; run the characterisation first");
    std::string line;
    std::getline(in, line);
    if (line != "cell,pin,edge,when,switching_ff,held_ff,miller_ff,least_ff,greatest_ff")
        throw std::runtime_error(path + " has an unknown header: " + line);

    std::map<std::pair<std::string, std::string>, std::map<std::string, std::string>> seen;
    while (std::getline(in, line)) {
        auto fields = split(line, ',');
        if (fields.size() != 9 || (fields[2] != "rise" && fields[2] != "fall"))
            throw std::runtime_error(path + ": garbled row " + line);
        if (!seen[{fields[0], fields[1]}].emplace(fields[2], fields[3]).second)
            throw std::runtime_error(path + ": two " + fields[2] + " rows of " + fields[0] + " " + fields[1]);
    }
    std::map<std::pair<std::string, std::string>, LibertyStates> states;
    for (const auto& [key, edges] : seen) {
        if (edges.size() != 2)
            throw std::runtime_error(path + ": " + key.first + " " + key.second + " lacks a rise or a fall row");
        states[key] = {edges.at("rise"), edges.at("fall")};
    }
    if (states.empty())
        throw std::runtime_error(path + " names no pin");
    return states;
}

const LibertyStates& states_of(const std::map<std::pair<std::string, std::string>, LibertyStates>& states,
                               const std::string& cell, const std::string& pin)
{
    auto found = states.find({cell, pin});
    if (found == states.end())
        throw std::runtime_error("pins.csv has no row for " + cell + " " + pin);
    return found->second;
}

// Name of the result lines of a block, from its label, checked against the kind of case it
// gives. An enable pin's switching case comes from an enable block and a disabled output's
// case from an output block.
std::string record_name(const std::string& kind, const std::string& label)
{
    std::string record = label.substr(0, label.find('-'));
    static const std::set<std::pair<std::string, std::string>> allowed = {
        {"switching", "switching"}, {"switching", "enable"}, {"held", "held"},
        {"insensitive", "insensitive"}, {"disabled", "output"}};
    if (record == label || !allowed.count({kind, record}))
        throw std::runtime_error("a " + kind + " case names block " + label + ", which gives no such case");
    return record;
}

// Fields of the result line that a capacitance row names, read from the session log
std::map<std::string, double> printed_line(const std::string& kit, const Row& row)
{
    std::smatch match;
    static const std::regex run_pattern(R"((\S+) (\S+) point (\d+))");
    if (!std::regex_match(row.run, match, run_pattern))
        throw std::runtime_error("garbled run reference: " + row.run);
    std::string log = char_folder(kit) + "/" + match[1].str();
    std::string label = match[2];

    std::string prefix = "R " + record_name(row.kind, label) + " " + match[3].str() + " ";

    std::ifstream in(log);
    if (!in)
        throw std::runtime_error("no session log " + log);
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        if (line.rfind("* block ", 0) == 0) {
            inside = line.size() > label.size() && line.compare(line.size() - label.size(), label.size(), label) == 0 &&
                     line[line.size() - label.size() - 1] == ' ';
            continue;
        }
        if (!inside || line.rfind(prefix, 0) != 0)
            continue;

        // Check the pin and state against the row
        std::map<std::string, double> fields;
        std::map<std::string, std::string> names;
        std::istringstream words(line.substr(prefix.size()));
        std::string word;
        while (words >> word) {
            auto equals = word.find('=');
            if (equals == std::string::npos)
                throw std::runtime_error("garbled field " + word + " in " + log);
            std::string key = word.substr(0, equals);
            if (key == "pin" || key == "when")
                names[key] = word.substr(equals + 1);
            else
                fields[key] = number(word.substr(equals + 1), log);
        }
        if (names["pin"] != row.pin || names["when"] != row.when)
            throw std::runtime_error(log + ": block " + label + " point " + match[3].str() + " is pin " +
                                     names["pin"] + " when '" + names["when"] + "', not " + row.pin + " when '" +
                                     row.when + "'");
        return fields;
    }
    throw std::runtime_error("no line '" + prefix + "' in block " + label + " of " + log);
}

// Liberty timing_type of a timing group, combinational when it names none
std::string timing_type(const liberty::Node& timing)
{
    return timing.find_attribute("timing_type") ? timing.text("timing_type") : "combinational";
}

// A written library, in ns and pF
class Library {
public:
    explicit Library(const std::string& path) : path_(path)
    {
        if (!fs::exists(path))
            throw std::runtime_error("no " + path + "; run the characterisation first");
        document_ = liberty::read_file(path);
        auto header = liberty::read_header(document_);
        if (!same(header.units.time_unit, 1e-9) || !same(header.units.capacitive_load_unit, 1e-12))
            throw std::runtime_error(path + " is not in ns and pF");
    }

    const std::string& path() const { return path_; }

    const liberty::Node& cell(const std::string& name) const { return document_.library().group("cell", name); }

    std::vector<std::string> cells() const
    {
        std::vector<std::string> names;
        for (const auto* cell : document_.library().groups("cell"))
            names.push_back(cell->first_name());
        return names;
    }

    std::vector<double> slews(const std::string& name) const { return axis("delay_" + name, "index_1"); }
    std::vector<double> loads(const std::string& name) const { return axis("delay_" + name, "index_2"); }

    // Slews of a cell's disable template, the one axis of its disable tables
    std::vector<double> disable_slews(const std::string& name) const
    {
        std::string template_name = "disable_" + name;
        const auto& lut = document_.library().group("lu_table_template", template_name);
        if (!lut.find_attribute("variable_1") || lut.text("variable_1") != "input_net_transition" ||
            lut.find_attribute("variable_2") || lut.find_attribute("index_2"))
            throw std::runtime_error(path_ + ": template " + template_name +
                                     " is not over input_net_transition alone");
        return axis(template_name, "index_1");
    }

    std::vector<std::string> pins(const std::string& name, const std::string& direction) const
    {
        std::vector<std::string> names;
        for (const auto* pin : cell(name).groups("pin"))
            if (pin->text("direction") == direction)
                names.push_back(pin->first_name());
        if (names.empty())
            throw std::runtime_error(path_ + ": " + name + " has no " + direction + " pin");
        return names;
    }

    std::string output(const std::string& name) const
    {
        auto outputs = pins(name, "output");
        if (outputs.size() != 1)
            throw std::runtime_error(path_ + ": " + name + " has more than one output");
        return outputs.front();
    }

    double pin(const std::string& cell_name, const std::string& pin, const std::string& attribute) const
    {
        return cell(cell_name).group("pin", pin).number(attribute);
    }

    // Timing groups of the output from one input pin
    std::vector<const liberty::Node*> timings(const std::string& cell_name, const std::string& pin) const
    {
        std::vector<const liberty::Node*> found;
        for (const auto* timing : cell(cell_name).group("pin", output(cell_name)).groups("timing"))
            if (timing->text("related_pin") == pin)
                found.push_back(timing);
        if (found.empty())
            throw std::runtime_error(path_ + ": " + cell_name + " has no arc from " + pin);
        return found;
    }

    static std::vector<std::vector<double>> table(const liberty::Node& timing, const std::string& kind)
    {
        auto groups = timing.groups(kind);
        if (groups.size() != 1)
            throw std::runtime_error(describe(timing) + " holds " + std::to_string(groups.size()) + " " + kind);
        const liberty::Node* values = groups.front()->find_attribute("values");
        if (!values)
            throw std::runtime_error(describe(*groups.front()) + " has no values");
        std::vector<std::vector<double>> rows;
        for (size_t row = 0; row < values->values.size(); ++row)
            rows.push_back(numbers(*values, row));
        return rows;
    }

    // Table of a disable arc, one value a slew of the cell's disable template
    std::vector<double> disable_table(const std::string& cell_name, const liberty::Node& timing,
                                      const std::string& kind) const
    {
        auto groups = timing.groups(kind);
        if (groups.size() != 1)
            throw std::runtime_error(describe(timing) + " holds " + std::to_string(groups.size()) + " " + kind);
        const liberty::Node& group = *groups.front();
        if (group.first_name() != "disable_" + cell_name)
            throw std::runtime_error(describe(group) + " names template '" + group.first_name() + "', not disable_" +
                                     cell_name);
        const liberty::Node* values = group.find_attribute("values");
        if (!values || values->values.size() != 1)
            throw std::runtime_error(describe(group) + " does not hold one row of values");
        auto row = numbers(*values);
        size_t count = disable_slews(cell_name).size();
        if (row.size() != count)
            throw std::runtime_error(describe(group) + " holds " + std::to_string(row.size()) + " values for " +
                                     std::to_string(count) + " slews");
        return row;
    }

    // Entry of the first arc's table of an inverter
    double entry(const std::string& cell_name, const std::string& kind, size_t slew, size_t load) const
    {
        return table(*timings(cell_name, "A").at(0), kind).at(slew).at(load);
    }

private:
    static std::vector<double> numbers(const liberty::Node& attribute, size_t row = 0)
    {
        auto list = attribute.values.at(row).to_numbers();
        if (!list)
            throw std::runtime_error("garbled list in " + describe(attribute));
        return *list;
    }

    std::vector<double> axis(const std::string& template_name, const std::string& index) const
    {
        const auto& lut = document_.library().group("lu_table_template", template_name);
        const liberty::Node* attribute = lut.find_attribute(index);
        if (!attribute)
            throw std::runtime_error(path_ + ": template " + template_name + " has no " + index);
        auto values = numbers(*attribute);
        if (values.size() < 2)
            throw std::runtime_error(path_ + ": template " + template_name + " has a short " + index);
        return values;
    }

    std::string path_;
    liberty::Document document_;
};

// Netlist that the characteriser's deck of a cell included
std::string included_netlist(const std::string& kit, const std::string& cell)
{
    std::string deck = char_folder(kit) + "/" + cell + "/cell.cir";
    std::ifstream in(deck);
    if (!in)
        throw std::runtime_error("no " + deck);
    std::string line;
    std::string included;
    int count = 0;
    while (std::getline(in, line)) {
        if (line.rfind(".include \"", 0) == 0 && line.size() > 11 && line.back() == '"') {
            included = line.substr(10, line.size() - 11);
            ++count;
        }
    }
    if (count != 1)
        throw std::runtime_error(deck + " includes " + std::to_string(count) + " netlists, not one");
    return included;
}

// A cell as the direct deck wires it
struct Bench {
    std::string cell;
    std::string netlist;
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::string output;
    std::map<std::string, std::string> supplies;
};

// Netlist of a cell that the characterisation did not run, from the folder of those it included
std::string extracted_netlist(const std::string& kit, const std::string& cell)
{
    fs::path first = included_netlist(kit, characterised_cells(kit).front());
    std::string path = (first.parent_path() / (cell + ".spice")).string();
    if (!fs::exists(path))
        throw std::runtime_error("no " + path + "; run make extract first");
    return path;
}

Bench make_bench(const Kit& kit, const Library& library, const std::string& cell, const std::string& netlist = "")
{
    Bench bench;
    bench.cell = cell;
    bench.netlist = netlist.empty() ? included_netlist(kit.name, cell) : netlist;
    bench.ports = characterise::subckt_ports(bench.netlist, cell);
    bench.inputs = library.pins(cell, "input");
    bench.output = library.output(cell);
    for (const auto* pg : library.cell(cell).groups("pg_pin"))
        bench.supplies[pg->first_name()] = pg->text("pg_type");
    return bench;
}

// What the direct deck does with the output of an instance. A free output drives its load. A
// clamped output is held at its rail by a source that flips between the edges. A still output
// is left free on a tiny load, for a side state in which it does not follow the pin. A released
// output is the enable bench of a three-state cell: driven at its level with its load while the
// enable pin disables it, then held at the far rail by a switch, and let go just before the pin
// enables it again. A ramped output is the pin itself, driven by the source while the cell's
// sides disable it.
enum class Output { free, clamped, still, released, ramped };

// Every measure that ngspice printed in a log; a failed measure or an error line fails the run
std::map<std::string, double> read_measures(const std::string& log, const std::string& what)
{
    std::ifstream in(log);
    if (!in)
        throw std::runtime_error("no " + log);
    std::map<std::string, double> values;
    std::string line;
    static const std::regex measure(R"(^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$))");
    while (std::getline(in, line)) {
        std::smatch match;
        if (std::regex_search(line, match, measure))
            values[match[1]] = number(match[2], log);
        if (line.find("failed") != std::string::npos || line.rfind("Error", 0) == 0)
            throw std::runtime_error("ngspice on " + what + ": " + line);
    }
    return values;
}

// Time before the first edge of a direct deck, as long as the characteriser's lead
constexpr double direct_lead = 20e-12;

// One instance of the direct deck: a cell with its own ramp, load and side levels
struct Instance {
    std::string name;
    std::string cell;
    std::string pin = "A";
    characterise::State sides;
    double slew_ns = 0;
    double load_pf = 0;
    Output output = Output::free;
    bool starts_high = true;
};

// Instances side by side in one batch deck, independent of the characteriser's session
class DirectRun {
public:
    DirectRun(const Kit& kit, std::vector<Bench> benches, std::vector<Instance> instances, double window)
        : kit_(kit), benches_(std::move(benches)), instances_(std::move(instances)), window_(window)
    {
        for (const auto& instance : instances_)
            bench(instance.cell);
    }

    const std::vector<Instance>& instances() const { return instances_; }
    double start1() const { return direct_lead; }
    double start2() const { return start1() + window_; }
    double stop() const { return start2() + window_; }

    std::string cells() const
    {
        std::string names;
        for (const auto& bench : benches_)
            names += (names.empty() ? "" : ", ") + bench.cell;
        return names;
    }

    void write(const std::string& folder) const
    {
        std::string netlists;
        for (const auto& bench : benches_)
            netlists += ".include \"" + bench.netlist + "\"\n";

        std::string instances;
        std::string measures;
        auto time = [](double value) { return characterise::spice_number(value); };
        double step = window_ / 100;
        for (const auto& instance : instances_)
            step = std::min({step, kit_.ramp(instance.slew_ns, true) / 20, kit_.ramp(instance.slew_ns, false) / 20});

        for (const auto& instance : instances_) {
            const Bench& cell = bench(instance.cell);
            const std::string& name = instance.name;
            double rise = kit_.ramp(instance.slew_ns, true);
            double fall = kit_.ramp(instance.slew_ns, false);
            std::string in = "in_" + name;
            std::string out = "out_" + name;

            // Wire the pin, output, side inputs and supplies
            std::string nets;
            for (const auto& port : cell.ports) {
                std::string net;
                auto side = instance.sides.find(port);
                auto supply = cell.supplies.find(port);
                if (port == instance.pin)
                    net = in;
                else if (port == cell.output)
                    net = out;
                else if (side != instance.sides.end())
                    net = side->second ? "vpwr" : "vgnd";
                else if (supply != cell.supplies.end())
                    net = supply->second == "primary_power" || supply->second == "nwell" ? "vpwr" : "vgnd";
                else
                    throw std::runtime_error(cell.cell + ": port " + port + " of " + cell.netlist +
                                             " is neither the pin, a side input, the output nor a supply");
                nets += net + " ";
            }
            instances += "Vin_" + name + " " + in + " 0 pulse(0 " + characterise::spice_number(kit_.vdd) + " " +
                         time(start1()) + " " + time(rise) + " " + time(fall) + " " + time(window_ - rise) + " 1)\n";
            instances += "X_" + name + " " + nets + cell.cell + "\n";
            std::string driven = characterise::spice_number(instance.starts_high ? kit_.vdd : 0);
            std::string far = characterise::spice_number(instance.starts_high ? 0 : kit_.vdd);
            if (instance.output == Output::clamped) {
                double flip = start1() + rise + (window_ - rise) / 2;
                instances += "Vclamp_" + name + " " + out + " 0 pwl(0 " + driven + " " + time(flip) + " " + driven +
                             " " + time(flip + 10e-12) + " " + far + " 1 " + far + ")\n";
            } else if (instance.output != Output::ramped) {
                instances += "Cl_" + name + " " + out + " 0 " + characterise::spice_number(instance.load_pf * 1e-12) +
                             "\n";
            }

            // Hold a released output at the far rail through a switch, which opens half a lead before the
            // enabling edge. The hold lasts exactly as long as the characteriser's, because the enable
            // depends on how long the output sat at the far rail.
            if (instance.output == Output::released) {
                double open = start2() - start1() / 2;
                double close = open - characterise::hold_time;
                if (close < start1() + rise + characterise::off_time)
                    throw std::runtime_error(cell.cell + " instance " + name + ": a window of " + show(window_) +
                                             " s leaves no room to hold the released output for " +
                                             show(characterise::hold_time) + " s");
                instances += "Vfar_" + name + " far_" + name + " 0 " + far + "\n";
                instances += "Vrelease_" + name + " release_" + name + " 0 pwl(0 0 " + time(close) + " 0 " +
                             time(close + 1e-12) + " 1 " + time(open - 1e-12) + " 1 " + time(open) + " 0)\n";
                instances += "Srelease_" + name + " " + out + " far_" + name + " release_" + name + " 0 switch_" +
                             name + "\n";
                instances += ".model switch_" + name + " sw vt=0.5 vh=0.2 ron=1 roff=1e11\n";
            }

            // Integrate the charge in each window
            auto integral = [&](const std::string& label, double from, double to) {
                measures += ".meas tran " + label + "_" + name + " integ i(vin_" + name + ") from=" + time(from) +
                            " to=" + time(to) + "\n";
            };
            integral("q1", start1(), start1() + kit_.input_rise * rise);
            integral("q2", start2(), start2() + (1 - kit_.input_fall) * fall);
            integral("s1", start1() + kit_.slew_lower_rise * rise, start1() + kit_.slew_upper_rise * rise);
            integral("s2", start2() + (1 - kit_.slew_upper_fall) * fall, start2() + (1 - kit_.slew_lower_fall) * fall);
            if (instance.output == Output::clamped || instance.output == Output::ramped)
                continue;
            auto level = [&](double fraction) { return characterise::spice_number(fraction * kit_.vdd); };
            if (instance.output == Output::still || instance.output == Output::released) {
                measures += ".meas tran settle1_" + name + " find v(" + out + ") at=" + time(start2()) + "\n";
                measures += ".meas tran settle2_" + name + " find v(" + out + ") at=" + time(stop() - 2 * step) + "\n";
            }
            if (instance.output == Output::released)
                measures += ".meas tran driven_" + name + " find v(" + out + ") at=" + time(start1()) + "\n";
            if (instance.output != Output::free)
                continue;

            // Measure the delay crossings, the output's edge direction set by its starting level
            std::string first = instance.starts_high ? "fall" : "rise";
            std::string second = instance.starts_high ? "rise" : "fall";
            auto output_level = [&](const std::string& edge) {
                return level(edge == "rise" ? kit_.output_rise : kit_.output_fall);
            };
            measures += ".meas tran inat1_" + name + " when v(" + in + ")=" + level(kit_.input_rise) + " rise=1\n";
            measures += ".meas tran inat2_" + name + " when v(" + in + ")=" + level(kit_.input_fall) +
                        " fall=1 td=" + time(start2()) + "\n";
            measures += ".meas tran outat1_" + name + " when v(" + out + ")=" + output_level(first) + " " + first +
                        "=1\n";
            measures += ".meas tran outat2_" + name + " when v(" + out + ")=" + output_level(second) + " " + second +
                        "=1 td=" + time(start2()) + "\n";

            // Measure the output crossings and settling
            measures += ".meas tran fallupper_" + name + " when v(" + out + ")=" + level(kit_.slew_upper_fall) +
                        " fall=1\n";
            measures += ".meas tran falllower_" + name + " when v(" + out + ")=" + level(kit_.slew_lower_fall) +
                        " fall=1\n";
            measures += ".meas tran riselower_" + name + " when v(" + out + ")=" + level(kit_.slew_lower_rise) +
                        " rise=1\n";
            measures += ".meas tran riseupper_" + name + " when v(" + out + ")=" + level(kit_.slew_upper_rise) +
                        " rise=1\n";
            measures += ".meas tran settle1_" + name + " find v(" + out + ") at=" + time(start2()) + "\n";
            measures += ".meas tran settle2_" + name + " find v(" + out + ") at=" + time(stop() - 2 * step) + "\n";
        }

        characterise::Fields fields = {
            {"cell", cells()},
            {"corner", "tt"},
            {"vdd", characterise::spice_number(kit_.vdd)},
            {"temp", characterise::spice_number(kit_.temperature)},
            {"models", kit_.models},
            {"section", kit_.section},
            {"netlists", netlists},
            {"instances", instances},
            {"measures", measures},
            {"step", time(step)},
            {"stop", time(stop())},
        };
        test::write_text(folder + "/direct.cir", characterise::fill_file(root + "/decks/direct.cir", fields));
    }

    // Every measure that ngspice printed; a failed measure or an error line fails the run
    std::map<std::string, double> read(const std::string& folder) const
    {
        auto values = read_measures(folder + "/direct.log", cells());

        // Check that every free output settled on a rail, that a still one stayed on it, and that a
        // released one was driven, held at the far rail and driven again
        for (const auto& instance : instances_) {
            if (instance.output == Output::clamped || instance.output == Output::ramped)
                continue;
            double first = need(values, "settle1_" + instance.name);
            double second = need(values, "settle2_" + instance.name);
            auto railed = [&](double volts) {
                return std::min(std::fabs(volts), std::fabs(volts - kit_.vdd)) <= 0.01 * kit_.vdd;
            };
            if (instance.output == Output::released) {
                double driven = need(values, "driven_" + instance.name);
                double rail = instance.starts_high ? kit_.vdd : 0;
                double far = kit_.vdd - rail;
                if (std::fabs(driven - rail) > 0.01 * kit_.vdd || std::fabs(first - far) > 0.01 * kit_.vdd ||
                    std::fabs(second - rail) > 0.01 * kit_.vdd)
                    throw std::runtime_error(instance.cell + " instance " + instance.name +
                                             ": the released output sat at " + show(driven) + ", " + show(first) +
                                             " and " + show(second) + " V, not at " + show(rail) + ", " + show(far) +
                                             " and " + show(rail) + " V");
                continue;
            }
            if (instance.output == Output::still) {
                double rail = instance.starts_high ? kit_.vdd : 0;
                if (std::fabs(first - rail) > 0.01 * kit_.vdd || std::fabs(second - rail) > 0.01 * kit_.vdd)
                    throw std::runtime_error(instance.cell + " instance " + instance.name + ": the output sat at " +
                                             show(first) + " and " + show(second) + " V, not still at " + show(rail) +
                                             " V in a state it should not follow");
                continue;
            }
            if (!railed(first) || !railed(second) || std::fabs(first - second) < 0.98 * kit_.vdd)
                throw std::runtime_error(instance.cell + " instance " + instance.name + ": the output sat at " +
                                         show(first) + " and " + show(second) + " V, not settled to both rails");
        }
        return values;
    }

    static double need(const std::map<std::string, double>& values, const std::string& name)
    {
        auto found = values.find(name);
        if (found == values.end())
            throw std::runtime_error("the direct run printed no " + name);
        return found->second;
    }

private:
    const Bench& bench(const std::string& cell) const
    {
        for (const auto& bench : benches_)
            if (bench.cell == cell)
                return bench;
        throw std::runtime_error("the direct run has no bench for " + cell);
    }

    const Kit& kit_;
    std::vector<Bench> benches_;
    std::vector<Instance> instances_;
    double window_;
};

// Last lines of a log, for a failure message
std::string log_tail(const std::string& path)
{
    std::ifstream in(path);
    std::deque<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        lines.push_back(line);
        if (lines.size() > 15)
            lines.pop_front();
    }
    std::string text;
    for (const auto& kept : lines)
        text += "\n    " + kept;
    return text;
}

// Run ngspice on the deck in each folder, two at a time; a run that fails throws with its log's tail
void run_decks(const std::vector<std::string>& folders, const std::vector<std::string>& names)
{
    std::vector<int> statuses(folders.size(), -1);
    std::atomic<size_t> next{0};
    auto worker = [&]() {
        for (size_t index = next++; index < folders.size(); index = next++) {
            test::progress("ngspice -b on " + names[index]);
            auto started = std::chrono::steady_clock::now();
            std::string command = "cd '" + folders[index] +
                                  "' && OMP_NUM_THREADS=1 timeout 600 ngspice -b direct.cir > direct.log 2>&1";
            statuses[index] = std::system(command.c_str());
            std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - started;
            test::progress("ngspice done in " + show(seconds.count()) + " s on " + names[index]);
        }
    };
    std::vector<std::thread> threads;
    for (size_t count = 0; count < std::min<size_t>(2, folders.size()); ++count)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();

    for (size_t index = 0; index < folders.size(); ++index)
        if (statuses[index] != 0)
            throw std::runtime_error("ngspice failed on " + names[index] + ":" +
                                     log_tail(folders[index] + "/direct.log"));
}

// Run ngspice on each deck, two at a time, and read each run's measures
std::vector<std::map<std::string, double>> simulate(const std::vector<DirectRun>& runs,
                                                    const test::ScratchFolder& scratch)
{
    std::vector<std::string> folders;
    std::vector<std::string> names;
    for (size_t index = 0; index < runs.size(); ++index) {
        folders.push_back(scratch.file("run" + std::to_string(index)));
        fs::create_directories(folders.back());
        runs[index].write(folders.back());
        size_t count = runs[index].instances().size();
        names.push_back(std::to_string(count) + " instance" + (count == 1 ? "" : "s") + " of " + runs[index].cells());
    }
    run_decks(folders, names);

    std::vector<std::map<std::string, double>> values;
    for (size_t index = 0; index < runs.size(); ++index)
        values.push_back(runs[index].read(folders[index]));
    return values;
}

std::map<std::string, double> simulate(const DirectRun& run)
{
    test::ScratchFolder scratch;
    return simulate(std::vector<DirectRun>{run}, scratch).front();
}

// Nets of a cell's ports: the named pins as given, the supplies by their type
std::string port_nets(const Bench& bench, const std::map<std::string, std::string>& pins)
{
    std::string nets;
    for (const auto& port : bench.ports) {
        auto pin = pins.find(port);
        auto supply = bench.supplies.find(port);
        if (pin != pins.end())
            nets += pin->second + " ";
        else if (supply != bench.supplies.end())
            nets += supply->second == "primary_power" || supply->second == "nwell" ? "vpwr " : "vgnd ";
        else
            throw std::runtime_error(bench.cell + ": port " + port + " of " + bench.netlist +
                                     " is given no net and is no supply");
    }
    for (const auto& [pin, net] : pins)
        if (std::find(bench.ports.begin(), bench.ports.end(), pin) == bench.ports.end())
            throw std::runtime_error(bench.cell + ": " + bench.netlist + " has no port " + pin);
    return nets;
}

// A deck of the evidence's own, with instances and measures written out by its test
struct OwnDeck {
    std::string name;
    std::vector<Bench> benches;
    std::string instances;
    std::string measures;
    double step = 0;
    double stop = 0;

    void write(const Kit& kit, const std::string& folder) const
    {
        std::string netlists;
        std::string cells;
        for (const auto& bench : benches) {
            netlists += ".include \"" + bench.netlist + "\"\n";
            cells += (cells.empty() ? "" : ", ") + bench.cell;
        }
        characterise::Fields fields = {
            {"cell", cells},
            {"corner", "tt"},
            {"vdd", characterise::spice_number(kit.vdd)},
            {"temp", characterise::spice_number(kit.temperature)},
            {"models", kit.models},
            {"section", kit.section},
            {"netlists", netlists},
            {"instances", instances},
            {"measures", measures},
            {"step", characterise::spice_number(step)},
            {"stop", characterise::spice_number(stop)},
        };
        test::write_text(folder + "/direct.cir", characterise::fill_file(root + "/decks/direct.cir", fields));
    }
};

std::map<std::string, double> simulate(const Kit& kit, const OwnDeck& deck)
{
    test::ScratchFolder scratch;
    std::string folder = scratch.file("own");
    fs::create_directories(folder);
    deck.write(kit, folder);
    run_decks({folder}, {deck.name});
    return read_measures(folder + "/direct.log", deck.name);
}

// Settling window, sized as the characteriser sizes its own
double settle_window(const Kit& kit, const Library& library, const std::string& cell, double slew_ns, double load_pf)
{
    auto slews = library.slews(cell);
    auto loads = library.loads(cell);
    double transition = 0;
    for (const auto& pin : library.pins(cell, "input")) {
        for (const auto* timing : library.timings(cell, pin)) {
            // Skip a disable, whose tables are over slew alone and whose transitions are scalar zeros
            if (timing_type(*timing) == "three_state_disable")
                continue;
            for (const std::string kind : {"rise_transition", "fall_transition"})
                transition = std::max(transition,
                                      liberty::bilinear(slews, loads, Library::table(*timing, kind), slew_ns, load_pf));
        }
    }
    double ramp = std::max(kit.ramp(slew_ns, true), kit.ramp(slew_ns, false));
    return ramp + 0.2e-9 + 6 * transition * 1e-9 * kit.derate;
}

// Shortest window of a released output: the disabling ramp, the characteriser's wait for the
// driver to turn off, its hold at the far rail and half the lead before the enabling edge
double release_window(const Kit& kit, double slew_ns)
{
    return kit.ramp(slew_ns, true) + characterise::off_time + characterise::hold_time + direct_lead / 2 + 1e-12;
}

// Index of the middle point, taken from above for an even count
size_t middle(size_t count)
{
    return count / 2;
}

// Slew of the pin values and of max_capacitance: the middle of the geometric grid from the
// first slew to the last, which slews added between grid points leave in place
size_t middle_slew(const std::vector<double>& slews)
{
    auto base = characterise::geometric(slews.front(), slews.back(), characterise::slew_count);
    double wanted = base[middle(base.size())];
    for (size_t index = 0; index < slews.size(); ++index)
        if (std::fabs(slews[index] - wanted) <= digits_fraction * wanted)
            return index;
    throw std::runtime_error("no slew of the grid lies at the middle of its geometric grid, " + show(wanted) + " ns");
}

// Disable as the project defines it: a source holds the output this fraction of the swing off
// the rail it is driven to, and the disable ends when the driver's current into it has fallen
// to off_fraction of its value before the edge. The driver gets disable_tail after the ramp.
constexpr double hold_offset = 0.1;
constexpr double off_fraction = 0.1;
constexpr double disable_tail = 1e-9;

// Bounds of the disable against a second simulation, in ns, and of the output capacitance
// against an RC charge
constexpr double disable_fraction = 0.03;
constexpr double disable_floor = 0.002;
constexpr double charge_fraction = 0.05;

// Allowed error against a reference: a fraction of it, and never less than the floor
double allowed_error(double reference, double fraction, double floor)
{
    if (!std::isfinite(reference))
        throw std::invalid_argument("the reference is not a number");
    return std::max(fraction * std::fabs(reference), floor);
}

bool within(double value, double reference, double fraction, double floor)
{
    if (!std::isfinite(value))
        throw std::invalid_argument("the value is not a number");
    return std::fabs(value - reference) <= allowed_error(reference, fraction, floor);
}

// Two values lie apart when each misses the other's bound, so that a swap of them shows
bool apart(double first, double second, double fraction, double floor)
{
    return !within(first, second, fraction, floor) && !within(second, first, fraction, floor);
}

// Fraction of the swing between a level and its rail
double rail_offset(double level, bool high, double vdd)
{
    if (!std::isfinite(level) || !(vdd > 0))
        throw std::invalid_argument("no level or no supply to judge");
    return std::fabs(level - (high ? vdd : 0)) / vdd;
}

// Waveforms that ngspice wrote with wrdata on one time scale, a column a vector
struct Trace {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const
    {
        auto found = columns.find(name);
        if (found == columns.end())
            throw std::runtime_error("the waveform has no column " + name);
        return found->second;
    }
};

// Read a wrdata file whose header names time and then NAMES in order. A missing header or
// column, a field that is not a number, time that does not advance or fewer than two rows fail.
Trace read_trace(const std::string& text, const std::vector<std::string>& names, const std::string& where)
{
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line))
        throw std::runtime_error(where + " is empty");

    // Check the header against the names asked for
    std::istringstream header(line);
    std::vector<std::string> heads;
    for (std::string word; header >> word;)
        heads.push_back(word);
    std::vector<std::string> wanted = {"time"};
    wanted.insert(wanted.end(), names.begin(), names.end());
    if (heads != wanted)
        throw std::runtime_error(where + " has the header '" + line + "', not the vectors asked for");

    // Read the rows, time first
    Trace trace;
    for (const auto& name : names)
        trace.columns[name];
    while (std::getline(lines, line)) {
        std::istringstream row(line);
        std::vector<std::string> fields;
        for (std::string field; row >> field;)
            fields.push_back(field);
        if (fields.empty())
            continue;
        if (fields.size() != wanted.size())
            throw std::runtime_error(where + ": garbled row '" + line + "'");
        double time = number(fields[0], where);
        if (!trace.time.empty() && !(time > trace.time.back()))
            throw std::runtime_error(where + ": time " + fields[0] + " does not advance");
        trace.time.push_back(time);
        for (size_t index = 0; index < names.size(); ++index)
            trace.columns[names[index]].push_back(number(fields[index + 1], where));
    }
    if (trace.time.size() < 2)
        throw std::runtime_error(where + " holds " + std::to_string(trace.time.size()) + " rows");
    return trace;
}

// Value of a waveform at a time, linear between samples
double sample(const std::vector<double>& time, const std::vector<double>& values, double at)
{
    if (time.size() < 2 || values.size() != time.size() || !(at >= time.front() && at <= time.back()))
        throw std::invalid_argument("time " + show(at) + " s lies outside the waveform");
    size_t next = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    if (next == time.size())
        return values.back();
    size_t last = next - 1;
    return values[last] + (values[next] - values[last]) * (at - time[last]) / (time[next] - time[last]);
}

// First time a waveform rises through a level, linear between samples
double first_rise(const std::vector<double>& time, const std::vector<double>& values, double level)
{
    if (values.size() != time.size())
        throw std::invalid_argument("the waveform's columns differ in length");
    for (size_t next = 1; next < time.size(); ++next)
        if (values[next - 1] < level && values[next] >= level)
            return time[next - 1] +
                   (level - values[next - 1]) / (values[next] - values[next - 1]) * (time[next] - time[next - 1]);
    throw std::runtime_error("the waveform never rises through " + show(level));
}

// Turn-off of a driver into a held output: its current at the start of the edge, the last time
// after the start that the current falls through FRACTION of that value, and the fraction left
// at the end. The current before the edge must be positive for a driver held below the high
// rail (it sources) and negative for one held above the low rail (it sinks).
struct TurnOff {
    double before = 0;
    double off = 0;
    double left = 0;
};

TurnOff turn_off(const std::vector<double>& time, const std::vector<double>& current, double start, bool driven_high,
                 double fraction)
{
    TurnOff result;
    result.before = sample(time, current, start);
    if (driven_high ? !(result.before > 0) : !(result.before < 0))
        throw std::runtime_error("the driver delivered " + show(result.before * 1e6) +
                                 " uA into the held output before the edge, where a driver held " +
                                 (driven_high ? "high sources" : "low sinks") + " current");

    // Take the last fall through the fraction, in the ratio to the current before the edge
    bool found = false;
    for (size_t next = 1; next < time.size(); ++next) {
        double early = current[next - 1] / result.before;
        double late = current[next] / result.before;
        if (!(early > fraction && late <= fraction))
            continue;
        double crossing = time[next - 1] + (early - fraction) / (early - late) * (time[next] - time[next - 1]);
        if (crossing < start)
            continue;
        result.off = crossing;
        found = true;
    }
    if (!found)
        throw std::runtime_error("the current never fell through " + show(fraction * 100) + " % of its " +
                                 show(result.before * 1e6) + " uA before the edge");

    // Check that the current stayed down to the end
    result.left = current.back() / result.before;
    if (!(std::fabs(result.left) <= fraction))
        throw std::runtime_error("the current was " + show(result.left * 100) + " % of its value before the edge " +
                                 "at the end of the window, more than " + show(fraction * 100) + " %");
    return result;
}

// Run a deck of the evidence's own that writes a waveform file, and read the file
Trace simulate_trace(const Kit& kit, const OwnDeck& deck, const std::string& file,
                     const std::vector<std::string>& names)
{
    test::ScratchFolder scratch;
    std::string folder = scratch.file("own");
    fs::create_directories(folder);
    deck.write(kit, folder);
    run_decks({folder}, {deck.name});
    read_measures(folder + "/direct.log", deck.name);
    std::string path = folder + "/" + file;
    if (!fs::exists(path))
        throw std::runtime_error("ngspice wrote no " + file + " for " + deck.name + log_tail(folder + "/direct.log"));
    return read_trace(test::read_text(path), names, deck.name + " " + file);
}

// Values of a three-state output worked from its disabled cases: each edge takes the state with
// the larger value, and capacitance is the mean of the two edges
struct OutputValues {
    double rise = 0;
    double fall = 0;
    double mean = 0;
    std::string rise_when;
    std::string fall_when;
};

OutputValues larger_states(const std::vector<characterise::Named>& rises, const std::vector<characterise::Named>& falls)
{
    OutputValues values;
    values.rise_when = characterise::greatest_named(rises);
    values.fall_when = characterise::greatest_named(falls);
    auto value = [](const std::vector<characterise::Named>& list, const std::string& name) {
        for (const auto& entry : list)
            if (entry.name == name)
                return entry.value;
        throw std::runtime_error("no value named " + name);
    };
    values.rise = value(rises, values.rise_when);
    values.fall = value(falls, values.fall_when);
    values.mean = (values.rise + values.fall) / 2;
    return values;
}

// Verdict of an RC charge: the capacitor of the written value must reach the threshold within
// the bound of the pin's time, and a halved and a doubled capacitor must miss it
struct ChargeVerdict {
    double error = 0;
    double half_error = 0;
    double double_error = 0;
    bool matches = false;
    bool half_misses = false;
    bool double_misses = false;
};

ChargeVerdict judge_charge(double pin, double written, double halved, double doubled, double fraction)
{
    if (!(pin > 0))
        throw std::invalid_argument("the pin's time is not positive");
    ChargeVerdict verdict;
    verdict.error = written / pin - 1;
    verdict.half_error = halved / pin - 1;
    verdict.double_error = doubled / pin - 1;
    verdict.matches = within(written, pin, fraction, 0);
    verdict.half_misses = !within(halved, pin, fraction, 0);
    verdict.double_misses = !within(doubled, pin, fraction, 0);
    return verdict;
}

// A kit's value of one capacitance form of a pin, from capacitance when the kit gives the pin
// no rise_capacitance or fall_capacitance
struct KitCapacitance {
    double value = 0;
    std::string attribute;
};

KitCapacitance kit_capacitance(const liberty::Node& pin, const std::string& attribute)
{
    for (const std::string& name : {attribute, std::string("capacitance")})
        if (pin.find_attribute(name))
            return {pin.number(name), name};
    throw std::runtime_error(describe(pin) + " has neither " + attribute + " nor capacitance");
}

TEST(ThreeStateChecks, BlockOfEachCaseKind)
{
    EXPECT_EQ(record_name("switching", "switching-22-A-!TE_B-grid"), "switching");
    EXPECT_EQ(record_name("switching", "enable-24-TE_B-A-grid"), "enable");
    EXPECT_EQ(record_name("held", "held-33-TE_B-!A-slews"), "held");
    EXPECT_EQ(record_name("insensitive", "insensitive-9-B1-!A1&!A2&C1-slews"), "insensitive");
    EXPECT_EQ(record_name("disabled", "output-35-Z-!A&TE_B-slews"), "output");
    EXPECT_ANY_THROW(record_name("held", "enable-24-TE_B-A-grid"));
    EXPECT_ANY_THROW(record_name("disabled", "disable-25-TE_B-!A-grid"));
    EXPECT_ANY_THROW(record_name("switching", "output-35-Z-!A&TE_B-slews"));
    EXPECT_ANY_THROW(record_name("switching", "switching"));
}

TEST(ThreeStateChecks, PortWithoutANetFails)
{
    Bench bench;
    bench.cell = "small_ebufn";
    bench.netlist = "three_state_cells.spice";
    bench.ports = {"A", "TE_B", "VGND", "VPWR", "Z"};
    bench.supplies = {{"VGND", "primary_ground"}, {"VPWR", "primary_power"}};
    EXPECT_EQ(port_nets(bench, {{"A", "vgnd"}, {"TE_B", "te"}, {"Z", "z"}}), "vgnd te vgnd vpwr z ");
    EXPECT_ANY_THROW(port_nets(bench, {{"A", "vgnd"}, {"TE_B", "te"}}));
    EXPECT_ANY_THROW(port_nets(bench, {{"A", "vgnd"}, {"TE_B", "te"}, {"Z", "z"}, {"EN", "en"}}));
}

TEST(ThreeStateChecks, ReleasedOutputOffItsRailsFails)
{
    Kit kit;
    kit.vdd = 1.8;
    Bench bench;
    bench.cell = "small_ebufn";
    Instance released{"te_b_s0", "small_ebufn", "TE_B", {{"A", true}}, 0.1, 0.01, Output::released, true};
    DirectRun run(kit, {bench}, {released}, 2e-9);
    test::ScratchFolder scratch;
    auto judged = [&](double driven, double far, double again) {
        test::write_text(scratch.file("direct.log"), "driven_te_b_s0 = " + show(driven) + "\nsettle1_te_b_s0 = " +
                                                         show(far) + "\nsettle2_te_b_s0 = " + show(again) + "\n");
        try {
            run.read(scratch.path().string());
        } catch (const std::exception& error) {
            test::progress(error.what());
            return false;
        }
        return true;
    };
    EXPECT_TRUE(judged(1.8, 0, 1.8));
    EXPECT_TRUE(judged(1.8 - 0.0179, 0.0179, 1.8 - 0.0179));
    EXPECT_FALSE(judged(1.8 - 0.0181, 0, 1.8));
    EXPECT_FALSE(judged(1.8, 0.0181, 1.8));
    EXPECT_FALSE(judged(1.8, 0, 1.8 - 0.0181));
    EXPECT_FALSE(judged(0, 1.8, 0));

    // Refuse a log that lacks the driven level
    test::write_text(scratch.file("direct.log"), "settle1_te_b_s0 = 0\nsettle2_te_b_s0 = 1.8\n");
    EXPECT_ANY_THROW(run.read(scratch.path().string()));
}

TEST(ThreeStateChecks, ValueJustPastEachBoundFails)
{
    EXPECT_TRUE(within(1.0299, 1.0, disable_fraction, disable_floor));
    EXPECT_FALSE(within(1.0301, 1.0, disable_fraction, disable_floor));
    EXPECT_TRUE(within(0.9701, 1.0, disable_fraction, disable_floor));
    EXPECT_FALSE(within(0.9699, 1.0, disable_fraction, disable_floor));

    // Check the floor where 3 % of the value is under 2 ps
    EXPECT_TRUE(within(0.0519, 0.05, disable_fraction, disable_floor));
    EXPECT_FALSE(within(0.0521, 0.05, disable_fraction, disable_floor));
    EXPECT_FALSE(within(0.0479, 0.05, disable_fraction, disable_floor));

    // Check a factor of 2 both ways
    EXPECT_FALSE(within(2.0, 1.0, disable_fraction, disable_floor));
    EXPECT_FALSE(within(0.5, 1.0, disable_fraction, disable_floor));
}

TEST(ThreeStateChecks, MissingValueFails)
{
    EXPECT_ANY_THROW(within(std::nan(""), 1.0, disable_fraction, disable_floor));
    EXPECT_ANY_THROW(within(1.0, std::nan(""), disable_fraction, disable_floor));
    EXPECT_ANY_THROW(rail_offset(std::nan(""), true, 1.8));
    EXPECT_ANY_THROW(rail_offset(1.8, true, 0));
}

TEST(ThreeStateChecks, LevelJustOffItsRail)
{
    EXPECT_LE(rail_offset(1.8 - 0.0099 * 1.8, true, 1.8), 0.01);
    EXPECT_GT(rail_offset(1.8 - 0.0101 * 1.8, true, 1.8), 0.01);
    EXPECT_LE(rail_offset(0.0099 * 1.8, false, 1.8), 0.01);
    EXPECT_GT(rail_offset(0.0101 * 1.8, false, 1.8), 0.01);
    EXPECT_GT(rail_offset(1.8, false, 1.8), 0.01);
}

TEST(ThreeStateChecks, SwappedEdgesShowInEitherOrder)
{
    EXPECT_TRUE(apart(0.101, 0.018, disable_fraction, disable_floor));
    EXPECT_TRUE(apart(0.018, 0.101, disable_fraction, disable_floor));
    EXPECT_TRUE(apart(0.018, -0.011, disable_fraction, disable_floor));
    EXPECT_TRUE(apart(-0.011, 0.018, disable_fraction, disable_floor));

    // Refuse edges within the floor or within 3 % of each other, in either order
    EXPECT_FALSE(apart(0.100, 0.102, disable_fraction, disable_floor));
    EXPECT_FALSE(apart(0.102, 0.100, disable_fraction, disable_floor));
    EXPECT_FALSE(apart(0.500, 0.514, disable_fraction, disable_floor));
    EXPECT_FALSE(apart(0.514, 0.500, disable_fraction, disable_floor));
}

// Current of a driver that sources 40 uA until 20 ps, falls to the given fraction by 120 ps and
// holds it to 200 ps, in steps of 10 ps
std::vector<double> falling_current(double end_fraction)
{
    std::vector<double> current;
    for (int step = 0; step <= 20; ++step) {
        double ratio = step <= 2 ? 1 : step >= 12 ? end_fraction : 1 + (end_fraction - 1) * (step - 2) / 10;
        current.push_back(40e-6 * ratio);
    }
    return current;
}

std::vector<double> ten_picoseconds()
{
    std::vector<double> time;
    for (int step = 0; step <= 20; ++step)
        time.push_back(step * 10e-12);
    return time;
}

TEST(ThreeStateChecks, CurrentJustPastTheEndBoundFails)
{
    auto time = ten_picoseconds();
    TurnOff inside = turn_off(time, falling_current(0.099), 20e-12, true, off_fraction);
    EXPECT_DOUBLE_EQ(inside.before, 40e-6);
    EXPECT_NEAR(inside.left, 0.099, 1e-12);

    // Check the interpolated crossing: the ratio falls from 1 at 20 ps to 0.099 at 120 ps
    EXPECT_NEAR(inside.off, 20e-12 + (1 - off_fraction) / (1 - 0.099) * 100e-12, 1e-18);
    EXPECT_ANY_THROW(turn_off(time, falling_current(0.101), 20e-12, true, off_fraction));

    // Judge the end in magnitude, so that a current that reverses past the bound fails
    auto reversed = falling_current(-0.099);
    EXPECT_NO_THROW(turn_off(time, reversed, 20e-12, true, off_fraction));
    reversed.back() = -0.101 * 40e-6;
    EXPECT_ANY_THROW(turn_off(time, reversed, 20e-12, true, off_fraction));
}

TEST(ThreeStateChecks, LastFallOfTheCurrentIsTaken)
{
    auto time = ten_picoseconds();
    auto current = falling_current(0.05);

    // Dip under the fraction at 60 ps, come back to half the current at 70 ps and fall again by 100 ps
    current[6] = 0.05 * 40e-6;
    current[7] = 0.5 * 40e-6;
    current[8] = 0.5 * 40e-6;
    current[9] = 0.2 * 40e-6;
    current[10] = 0.0;
    current[11] = 0.05 * 40e-6;
    TurnOff result = turn_off(time, current, 20e-12, true, off_fraction);
    EXPECT_NEAR(result.off, 90e-12 + (0.2 - off_fraction) / 0.2 * 10e-12, 1e-18);
    EXPECT_GT(result.off, 60e-12);
}

TEST(ThreeStateChecks, SinkingDriverNeedsTheOtherSign)
{
    auto time = ten_picoseconds();
    auto current = falling_current(0.05);
    for (double& value : current)
        value = -value;
    TurnOff sinking = turn_off(time, current, 20e-12, false, off_fraction);
    TurnOff sourcing = turn_off(time, falling_current(0.05), 20e-12, true, off_fraction);
    EXPECT_DOUBLE_EQ(sinking.before, -40e-6);
    EXPECT_NEAR(sinking.off, sourcing.off, 1e-18);
    EXPECT_NEAR(sinking.left, 0.05, 1e-12);

    // Refuse a current of the wrong sign, or none, before the edge
    EXPECT_ANY_THROW(turn_off(time, current, 20e-12, true, off_fraction));
    EXPECT_ANY_THROW(turn_off(time, falling_current(0.05), 20e-12, false, off_fraction));
    EXPECT_ANY_THROW(turn_off(time, std::vector<double>(time.size(), 0.0), 20e-12, true, off_fraction));
    EXPECT_ANY_THROW(turn_off(time, falling_current(0.05), 300e-12, true, off_fraction));
}

TEST(ThreeStateChecks, InputCrossingIsInterpolated)
{
    std::vector<double> time = {0, 10e-12, 20e-12, 30e-12};
    EXPECT_NEAR(first_rise(time, {0, 0, 1.8, 1.8}, 0.9), 15e-12, 1e-18);
    EXPECT_ANY_THROW(first_rise(time, {0, 0, 0.8, 0.8}, 0.9));
    EXPECT_ANY_THROW(first_rise(time, {0, 0, 1.8}, 0.9));
}

TEST(ThreeStateChecks, GarbledWaveformFails)
{
    std::vector<std::string> names = {"v(te_low)", "i(vhold_low)"};
    std::string header = " time                v(te_low)           i(vhold_low)\n";
    std::string rows = " 0.0e+00  0.0e+00 -1.2e-04\n 1.0e-12  0.0e+00 -1.2e-04\n";
    Trace trace = read_trace(header + rows, names, "good");
    EXPECT_EQ(trace.time.size(), 2u);
    EXPECT_DOUBLE_EQ(trace.column("i(vhold_low)")[1], -1.2e-4);
    EXPECT_ANY_THROW(trace.column("i(vhold_high)"));

    // Refuse a missing file, header or column, a short or garbled row and time that stands still
    EXPECT_ANY_THROW(read_trace("", names, "empty"));
    EXPECT_ANY_THROW(read_trace(rows, names, "no header"));
    EXPECT_ANY_THROW(read_trace(" time v(te_low)\n 0 0\n 1e-12 0\n", names, "one column"));
    EXPECT_ANY_THROW(read_trace(header + " 0.0e+00  0.0e+00 -1.2e-04\n", names, "one row"));
    EXPECT_ANY_THROW(read_trace(header + rows + " 2.0e-12  0.0e+00\n", names, "short row"));
    EXPECT_ANY_THROW(read_trace(header + rows + " 2.0e-12  0.0e+00 nan\n", names, "not a number"));
    EXPECT_ANY_THROW(read_trace(header + rows + " 1.0e-12  0.0e+00 -1.2e-04\n", names, "time stands"));
}

TEST(ThreeStateChecks, LargerStateInEitherOrder)
{
    for (bool reversed : {false, true}) {
        std::vector<characterise::Named> rises = {{"!A&TE_B", 5.5}, {"A&TE_B", 2.1}};
        std::vector<characterise::Named> falls = {{"!A&TE_B", 2.2}, {"A&TE_B", 6.4}};
        if (reversed) {
            std::reverse(rises.begin(), rises.end());
            std::reverse(falls.begin(), falls.end());
        }
        OutputValues values = larger_states(rises, falls);
        EXPECT_EQ(values.rise_when, "!A&TE_B");
        EXPECT_EQ(values.fall_when, "A&TE_B");
        EXPECT_DOUBLE_EQ(values.rise, 5.5);
        EXPECT_DOUBLE_EQ(values.fall, 6.4);
        EXPECT_DOUBLE_EQ(values.mean, 5.95);
    }
    EXPECT_ANY_THROW(larger_states({}, {{"A&TE_B", 6.4}}));
    EXPECT_ANY_THROW(larger_states({{"A&TE_B", std::nan("")}}, {{"A&TE_B", 6.4}}));
}

TEST(ThreeStateChecks, ChargeJustPastTheBoundFails)
{
    ChargeVerdict inside = judge_charge(100, 104.9, 52, 200, charge_fraction);
    EXPECT_TRUE(inside.matches);
    EXPECT_TRUE(inside.half_misses);
    EXPECT_TRUE(inside.double_misses);
    EXPECT_FALSE(judge_charge(100, 105.1, 52, 200, charge_fraction).matches);
    EXPECT_FALSE(judge_charge(100, 94.9, 52, 200, charge_fraction).matches);
    EXPECT_TRUE(judge_charge(100, 95.1, 52, 200, charge_fraction).matches);

    // Flag a bench that cannot tell a halved or doubled capacitor
    EXPECT_FALSE(judge_charge(100, 100, 95.5, 200, charge_fraction).half_misses);
    EXPECT_FALSE(judge_charge(100, 100, 52, 104.5, charge_fraction).double_misses);
    EXPECT_ANY_THROW(judge_charge(0, 100, 52, 200, charge_fraction));
    EXPECT_ANY_THROW(judge_charge(100, std::nan(""), 52, 200, charge_fraction));
}

TEST(ThreeStateChecks, KitCapacitanceFallsBackToCapacitance)
{
    auto document = liberty::read_file(test::case_path("evidence/output-pins.lib"));
    const liberty::Node& cell = document.library().group("cell", "three_state_cell");
    KitCapacitance edge = kit_capacitance(cell.group("pin", "A"), "rise_capacitance");
    EXPECT_EQ(edge.attribute, "rise_capacitance");
    EXPECT_DOUBLE_EQ(edge.value, 0.0018);
    KitCapacitance single = kit_capacitance(cell.group("pin", "Z"), "fall_capacitance");
    EXPECT_EQ(single.attribute, "capacitance");
    EXPECT_DOUBLE_EQ(single.value, 0.0027);
    EXPECT_ANY_THROW(kit_capacitance(cell.group("pin", "TE_B"), "rise_capacitance"));
}

class Evidence : public ::testing::TestWithParam<std::string> {};

TEST_P(Evidence, CapacitanceFromPrintedCharge)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    std::string cell = kit.cell("inv_8");
    auto rows = read_capacitance(kit.name);
    auto slews = library.slews(cell);
    auto loads = library.loads(cell);
    double slew = slews[middle(slews.size())];
    double load = loads[middle(loads.size())];
    const Row& rise = find_row(rows, {cell, "A", ""}, "switching", "rise", slew, load);
    const Row& fall = find_row(rows, {cell, "A", ""}, "switching", "fall", slew, load);
    auto rise_line = printed_line(kit.name, rise);
    auto fall_line = printed_line(kit.name, fall);

    // Work charge over swing: the rising input moves up to its delay threshold, the falling one down to its own
    double rise_ff = std::fabs(rise_line.at("charge1")) / kit.delay_swing(true) * 1e15;
    double fall_ff = std::fabs(fall_line.at("charge2")) / kit.delay_swing(false) * 1e15;
    test::progress("printed charges " + show(rise_line.at("charge1")) + " and " + show(fall_line.at("charge2")) +
                   " C over " + show(kit.delay_swing(true)) + " and " + show(kit.delay_swing(false)) + " V give " +
                   show(rise_ff) + " and " + show(fall_ff) + " fF");

    EXPECT_NEAR(library.pin(cell, "A", "rise_capacitance") * 1e3, rise_ff, 1e-4 * rise_ff);
    EXPECT_NEAR(library.pin(cell, "A", "fall_capacitance") * 1e3, fall_ff, 1e-4 * fall_ff);
    EXPECT_NEAR(library.pin(cell, "A", "capacitance") * 1e3, (rise_ff + fall_ff) / 2, 1e-4 * rise_ff);

    // Keep the two edges apart, so that a swap shows
    EXPECT_GT(std::fabs(rise_ff - fall_ff), 0.05 * fall_ff);
}

TEST_P(Evidence, TransitionFromPrintedCrossings)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    std::string cell = kit.cell("inv_8");
    auto rows = read_capacitance(kit.name);
    auto slews = library.slews(cell);
    auto loads = library.loads(cell);
    size_t slew = middle(slews.size());
    size_t load = middle(loads.size());
    auto line = printed_line(kit.name, find_row(rows, {cell, "A", ""}, "switching", "rise", slews[slew], loads[load]));

    // Work the transitions: time between the output's slew crossings, over the derate
    double fall_ns = (line.at("late1") - line.at("early1")) / kit.derate * 1e9;
    double rise_ns = (line.at("late2") - line.at("early2")) / kit.derate * 1e9;
    test::progress("crossings " + show(line.at("early1")) + " to " + show(line.at("late1")) + " s over derate " +
                   show(kit.derate) + " give " + show(fall_ns) + " ns");

    EXPECT_NEAR(library.entry(cell, "fall_transition", slew, load), fall_ns, 1e-4 * fall_ns);
    EXPECT_NEAR(library.entry(cell, "rise_transition", slew, load), rise_ns, 1e-4 * rise_ns);
}

TEST_P(Evidence, SlewWindowFromPrintedCharge)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    std::string cell = kit.cell("nand2_1");
    auto rows = read_capacitance(kit.name);
    auto pin_states = read_pin_states(kit.name);
    const auto& states = states_of(pin_states, cell, "A");
    auto slews = library.slews(cell);
    auto loads = library.loads(cell);
    double slew = slews[middle(slews.size())];
    double load = loads[middle(loads.size())];

    for (const std::string edge : {"rise", "fall"}) {
        bool rising = edge == "rise";
        std::string suffix = rising ? "1" : "2";
        PinState state{cell, "A", rising ? states.rise_when : states.fall_when};
        const Row& row = find_row(rows, state, "switching", edge, slew, load);
        auto line = printed_line(kit.name, row);
        test::progress(describe(state) + " " + edge + " at " + show(slew) + " ns, " + show(load) + " pF: " + row.run);

        // Check the printed input crossings against the kit's slew thresholds
        double start = line.at("start" + suffix);
        double ramp = line.at("ramp" + suffix);
        double early = (line.at("inearly" + suffix) - start) / ramp;
        double late = (line.at("inlate" + suffix) - start) / ramp;
        double want_early = rising ? kit.slew_lower_rise : 1 - kit.slew_upper_fall;
        double want_late = rising ? kit.slew_upper_rise : 1 - kit.slew_lower_fall;
        test::progress("input crosses at " + show(early) + " and " + show(late) + " of its ramp, thresholds give " +
                       show(want_early) + " and " + show(want_late));
        EXPECT_NEAR(early, want_early, 1e-3);
        EXPECT_NEAR(late, want_late, 1e-3);

        // Work charge over the voltage between the slew thresholds
        double charge = line.at("slewcharge" + suffix);
        double swing = rising ? (kit.slew_upper_rise - kit.slew_lower_rise) * kit.vdd
                              : (kit.slew_upper_fall - kit.slew_lower_fall) * kit.vdd;
        double hand_ff = std::fabs(charge) / swing * 1e15;
        double delay_ff = std::fabs(line.at("charge" + suffix)) / kit.delay_swing(rising) * 1e15;
        test::progress("printed slew charge " + show(charge) + " C over " + show(swing) + " V gives " +
                       show(hand_ff) + " fF; capacitance.csv " + show(row.slew_capacitance_ff) +
                       " fF; delay window " + show(delay_ff) + " fF (" + percent(hand_ff / delay_ff - 1) + ")");
        EXPECT_NEAR(row.slew_charge_fc, charge * 1e15, 1e-4 * std::fabs(charge * 1e15));
        EXPECT_NEAR(row.slew_window_v, swing, 1e-6 * swing);
        EXPECT_NEAR(row.slew_capacitance_ff, hand_ff, 1e-4 * hand_ff);
        EXPECT_NEAR(row.capacitance_ff, delay_ff, 1e-4 * delay_ff);

        // Keep the two windows apart by more than the tolerance, so that a swap shows
        EXPECT_GT(std::fabs(hand_ff - delay_ff), 10 * 1e-4 * hand_ff);
    }
}

TEST_P(Evidence, PinCapacitanceFromSlowestState)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    auto rows = read_capacitance(kit.name);
    auto pin_states = read_pin_states(kit.name);
    int judged = 0;

    for (const auto& cell : characterised_cells(kit.name)) {
        auto slews = library.slews(cell);
        auto loads = library.loads(cell);
        size_t slew = middle_slew(slews);
        size_t load = middle(loads.size());
        for (const auto& pin : library.pins(cell, "input")) {
            auto timings = library.timings(cell, pin);
            if (timings.size() < 2 || timing_type(*timings.front()) != "combinational")
                continue;
            ++judged;

            for (const std::string edge : {"rise", "fall"}) {
                bool rising = edge == "rise";

                // Read each state's delay at the middle point
                std::vector<characterise::Named> delays;
                for (const auto* timing : timings) {
                    if (!timing->find_attribute("when"))
                        throw std::runtime_error(cell + " " + pin + " has an arc with no when among its states");
                    bool positive = timing->text("timing_sense") == "positive_unate";
                    if (!positive && timing->text("timing_sense") != "negative_unate")
                        throw std::runtime_error(cell + " " + pin + ": an arc is neither positive nor negative unate");
                    std::string kind = positive == rising ? "cell_rise" : "cell_fall";
                    delays.push_back({timing->text("when"), Library::table(*timing, kind).at(slew).at(load)});
                }
                std::string slowest = characterise::greatest_named(delays);

                // Compare the Liberty value with each state's case
                std::string attribute = edge + "_capacitance";
                double written = library.pin(cell, pin, attribute) * 1e3;
                const auto& chosen = states_of(pin_states, cell, pin);
                EXPECT_EQ(rising ? chosen.rise_when : chosen.fall_when, slowest) << cell << " " << pin << " " << edge;
                for (const auto& [when, delay] : delays) {
                    double value = find_row(rows, {cell, pin, when}, "switching", edge, slews[slew], loads[load])
                                       .capacitance_ff;
                    test::progress(cell + " " + pin + " " + edge + " when " + when + ": delay " + show(delay) +
                                   " ns, case " + show(value) + " fF" +
                                   (when == slowest ? ", slowest; Liberty " + show(written) + " fF"
                                                    : " (" + percent(value / written - 1) + " off Liberty)"));
                    if (when == slowest)
                        EXPECT_NEAR(written, value, digits_fraction * value) << cell << " " << pin << " " << edge;
                    else
                        EXPECT_GT(std::fabs(written - value), 10 * digits_fraction * value)
                            << cell << " " << pin << " " << edge << " when " << when;
                }
            }

            // Check the mean of the two edges
            double rise = library.pin(cell, pin, "rise_capacitance");
            double fall = library.pin(cell, pin, "fall_capacitance");
            EXPECT_NEAR(library.pin(cell, pin, "capacitance"), (rise + fall) / 2, digits_fraction * rise)
                << cell << " " << pin;
        }
    }
    EXPECT_GT(judged, 0) << "no pin of the sample has two states";
}

TEST_P(Evidence, EnableCapacitanceFromLargerState)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    auto rows = read_capacitance(kit.name);
    auto pin_states = read_pin_states(kit.name);
    int judged = 0;

    for (const auto& cell : characterised_cells(kit.name)) {
        auto arcs = characterise::enumerate_arcs(kit.document->library().group("cell", cell));
        auto slews = library.slews(cell);
        auto loads = library.loads(cell);
        double slew = slews[middle_slew(slews)];
        double load = loads[middle(loads.size())];
        for (const auto& states : arcs.pins) {
            if (!states.enable)
                continue;
            ++judged;

            // Take each edge from the state with the larger switching case at the middle point
            const auto& chosen = states_of(pin_states, cell, states.input);
            for (const std::string edge : {"rise", "fall"}) {
                std::vector<characterise::Named> values;
                for (const auto& state : states.sensitizing) {
                    std::string when = characterise::when_text(state.sides, states.sides);
                    const Row& row = find_row(rows, {cell, states.input, when}, "switching", edge, slew, load);
                    values.push_back({when, row.capacitance_ff});
                }
                std::string larger = characterise::greatest_named(values);
                double written = library.pin(cell, states.input, edge + "_capacitance") * 1e3;
                EXPECT_EQ(edge == "rise" ? chosen.rise_when : chosen.fall_when, larger)
                    << cell << " " << states.input << " " << edge;
                for (const auto& [when, value] : values) {
                    test::progress(cell + " " + states.input + " " + edge + " when " + when + ": case " + show(value) +
                                   " fF" + (when == larger ? ", larger; Liberty " + show(written) + " fF"
                                                           : " (" + percent(value / written - 1) + " off Liberty)"));
                    if (when == larger)
                        EXPECT_NEAR(written, value, digits_fraction * value)
                            << cell << " " << states.input << " " << edge;
                    else
                        EXPECT_GT(std::fabs(written - value), 10 * digits_fraction * value)
                            << cell << " " << states.input << " " << edge << " when " << when;
                }
            }
        }
    }
    EXPECT_GT(judged, 0) << "no cell of the " << run_name() << " run has an enable pin";
}

TEST_P(Evidence, MillerPartAgainstSecondSimulation)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    std::string cell = kit.cell("inv_8");
    PinState state{cell, "A", ""};
    auto rows = read_capacitance(kit.name);
    double slew = library.slews(cell).back();
    double load = library.loads(cell).front();

    // Take the characteriser's switching and held values where the Miller part is largest
    std::map<std::string, double> characterised;
    for (const std::string edge : {"rise", "fall"}) {
        characterised["switching_" + edge] = find_row(rows, state, "switching", edge, slew, load).capacitance_ff;
        characterised["held_" + edge] = find_row(rows, state, "held", edge, slew, 0).capacitance_ff;
    }

    // Simulate a free and an ideally clamped output beside each other
    Instance free{"free", cell, "A", {}, slew, load, Output::free};
    Instance clamped{"clamped", cell, "A", {}, slew, 0, Output::clamped};
    auto values = simulate(DirectRun(kit, {make_bench(kit, library, cell)}, {free, clamped}, 4e-9));
    auto need = DirectRun::need;
    std::map<std::string, double> direct = {
        {"switching_rise", std::fabs(need(values, "q1_free")) / kit.delay_swing(true) * 1e15},
        {"switching_fall", std::fabs(need(values, "q2_free")) / kit.delay_swing(false) * 1e15},
        {"held_rise", std::fabs(need(values, "q1_clamped")) / kit.delay_swing(true) * 1e15},
        {"held_fall", std::fabs(need(values, "q2_clamped")) / kit.delay_swing(false) * 1e15},
    };

    for (const std::string edge : {"rise", "fall"}) {
        double miller = characterised["switching_" + edge] - characterised["held_" + edge];
        double second = direct["switching_" + edge] - direct["held_" + edge];
        test::progress(edge + " Miller part " + show(miller) + " fF, second simulation " + show(second) + " fF");
        EXPECT_NEAR(characterised["switching_" + edge], direct["switching_" + edge],
                    0.005 * direct["switching_" + edge]);
        EXPECT_NEAR(characterised["held_" + edge], direct["held_" + edge], 0.005 * direct["held_" + edge]);
        EXPECT_NEAR(miller, second, std::max(0.03 * std::fabs(second), 0.05));
    }

    // Keep the edges apart, so that a swap or a factor of 2 shows
    double rise = direct["switching_rise"] - direct["held_rise"];
    double fall = direct["switching_fall"] - direct["held_fall"];
    EXPECT_GT(std::fabs(rise - fall), 0.5 * std::max(std::fabs(rise), std::fabs(fall)));
}

TEST_P(Evidence, MaxCapacitanceAgainstDirectRun)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    std::string cell = kit.cell("inv_8");
    auto slews = library.slews(cell);
    double slew = slews[middle_slew(slews)];
    double load = library.pin(cell, "Y", "max_capacitance");
    double limit = library.pin(cell, "Y", "max_transition");

    Instance instance{"limit", cell, "A", {}, slew, load, Output::free};
    auto values = simulate(DirectRun(kit, {make_bench(kit, library, cell)}, {instance}, 12e-9));
    auto need = DirectRun::need;
    double fall_ns = (need(values, "falllower_limit") - need(values, "fallupper_limit")) / kit.derate * 1e9;
    double rise_ns = (need(values, "riseupper_limit") - need(values, "riselower_limit")) / kit.derate * 1e9;
    test::progress("at max_capacitance " + show(load) + " pF: rise " + show(rise_ns) + " ns, fall " + show(fall_ns) +
                   " ns, max_transition " + show(limit) + " ns");
    EXPECT_NEAR(std::max(rise_ns, fall_ns), limit, 0.005 * limit);
}

TEST_P(Evidence, OneModelLoadPerSession)
{
    const Kit& kit = kit_facts(GetParam());
    auto count = [](const std::string& path, const std::regex& pattern) {
        std::ifstream in(path);
        if (!in)
            throw std::runtime_error("no " + path);
        int lines = 0;
        std::string line;
        while (std::getline(in, line))
            lines += std::regex_search(line, pattern);
        return lines;
    };

    auto cells = characterised_cells(kit.name);
    std::string runs = char_folder(kit.name) + "/runs.log";
    EXPECT_EQ(count(runs, std::regex("^[^ ]+ wall_s=")), static_cast<int>(cells.size())) << runs << " holds other cells";
    for (const auto& cell : cells) {
        std::string folder = char_folder(kit.name) + "/" + cell;
        int sources = count(folder + "/session.ctl", std::regex("^source "));
        int models = count(folder + "/cell.cir", std::regex("^\\.lib ", std::regex::icase));
        int netlists = count(folder + "/cell.cir", std::regex("^\\.include ", std::regex::icase));
        int loads = count(runs, std::regex("^" + cell + " .* model_loads=1$"));
        test::progress(cell + ": " + std::to_string(sources) + " source, " + std::to_string(models) + " .lib, " +
                       std::to_string(netlists) + " .include, " + std::to_string(loads) +
                       " runs.log line with model_loads=1");
        EXPECT_EQ(sources, 1) << cell;
        EXPECT_EQ(models, 1) << cell;
        EXPECT_EQ(netlists, 1) << cell;
        EXPECT_EQ(loads, 1) << cell;
    }
}

// Verdicts of the side state screen, by cell and pin, as runs.log gives them
struct Screen {
    std::vector<std::string> kept;
    std::vector<std::string> dropped;
};

// Names of a dropped list: "B&C (largest shortfall ...; least ...), !B&C (...)"
std::vector<std::string> dropped_names(const std::string& text, const std::string& where)
{
    std::vector<std::string> names;
    size_t position = 0;
    while (position < text.size()) {
        size_t open = text.find(" (", position);
        if (open == std::string::npos || open == position)
            throw std::runtime_error(where + ": garbled dropped list '" + text + "'");
        names.push_back(text.substr(position, open - position));
        int depth = 0;
        size_t close = open + 1;
        for (; close < text.size(); ++close) {
            depth += text[close] == '(' ? 1 : text[close] == ')' ? -1 : 0;
            if (depth == 0)
                break;
        }
        if (close == text.size())
            throw std::runtime_error(where + ": unclosed reason in dropped list '" + text + "'");
        position = close + 1;
        if (position == text.size())
            break;
        if (text.compare(position, 2, ", ") != 0)
            throw std::runtime_error(where + ": garbled dropped list '" + text + "'");
        position += 2;
    }
    return names;
}

std::map<std::pair<std::string, std::string>, Screen> read_screens(const std::string& kit)
{
    std::string path = char_folder(kit) + "/runs.log";
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("no " + path + "; run the characterisation first");
    static const std::regex pattern(R"(^(\S+) screen (\S+) from (\S+): kept (.+?); dropped (.+)$)");
    std::map<std::pair<std::string, std::string>, Screen> screens;
    std::string line;
    while (std::getline(in, line)) {
        size_t space = line.find(' ');
        if (space == std::string::npos || line.compare(space, 8, " screen ") != 0)
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, pattern))
            throw std::runtime_error(path + ": garbled screen line " + line);
        Screen screen;
        std::string kept = match[4];
        for (size_t start = 0;;) {
            size_t comma = kept.find(", ", start);
            screen.kept.push_back(kept.substr(start, comma - start));
            if (comma == std::string::npos)
                break;
            start = comma + 2;
        }
        if (match[5] != "none")
            screen.dropped = dropped_names(match[5], path);
        if (!screens.emplace(std::make_pair(match[1].str(), match[3].str()), screen).second)
            throw std::runtime_error(path + ": two screen lines for " + match[1].str() + " " + match[3].str());
    }
    return screens;
}

// One kind of capacitance case of a pin in one side state, and what the direct deck does with
// the output to give it
struct SideCase {
    PinState state;
    characterise::State sides;
    std::string kind;
    bool starts_high = true;
    Output output = Output::free;
};

// Every case that capacitance.csv must hold for a cell, from the kit's functions and the screen:
// switching in each sensitizing state the screen kept, held in every sensitizing state, and
// insensitive in every other state. An enable pin is switching, from the enable transients, and
// held in each of its states; a three-state output is disabled in every state that floats it.
std::vector<SideCase> side_cases(const liberty::Node& kit_cell,
                                 const std::map<std::pair<std::string, std::string>, Screen>& screens,
                                 std::vector<PinState>& dropped)
{
    std::string cell = kit_cell.first_name();
    auto arcs = characterise::enumerate_arcs(kit_cell);
    std::vector<SideCase> cases;
    for (const auto& states : arcs.pins) {
        const characterise::OutputPin* output = nullptr;
        for (const auto& pin : arcs.outputs)
            if (pin.name == states.output)
                output = &pin;
        if (!output)
            throw std::runtime_error(cell + " has no output " + states.output);
        auto function = liberty::Function::parse(output->function);
        auto when = [&](const characterise::State& sides) {
            return sides.empty() ? std::string() : characterise::when_text(sides, states.sides);
        };

        // Plan an enable pin, whose bench disables the output on the first edge
        if (states.enable) {
            if (screens.count({cell, states.input}))
                throw std::runtime_error("runs.log screens " + cell + " " + states.input +
                                         ", an enable pin, which has no state to drop");
            for (const auto& state : states.sensitizing) {
                if (state.sense != characterise::Sense::negative)
                    throw std::runtime_error(cell + " " + states.input + " enables " + states.output +
                                             " as it rises, which the enable bench cannot run");
                PinState pin_state{cell, states.input, when(state.sides)};
                cases.push_back({pin_state, state.sides, "switching", state.level, Output::released});
                cases.push_back({pin_state, state.sides, "held", state.level, Output::clamped});
            }
            if (!states.insensitive.empty())
                throw std::runtime_error(cell + " " + states.input + " is an enable pin with states that neither "
                                         "enable nor drive " + states.output + ", which this gate does not plan");
            continue;
        }

        // Take the screen's verdict, which must name exactly the function's states
        std::vector<std::string> sensitizing;
        for (const auto& state : states.sensitizing)
            sensitizing.push_back(when(state.sides));
        std::vector<std::string> screened;
        auto screen = screens.find({cell, states.input});
        if (screen != screens.end()) {
            std::vector<std::string> named = screen->second.kept;
            named.insert(named.end(), screen->second.dropped.begin(), screen->second.dropped.end());
            std::sort(named.begin(), named.end());
            std::vector<std::string> expected = sensitizing;
            std::sort(expected.begin(), expected.end());
            if (named != expected)
                throw std::runtime_error("runs.log screens other states of " + cell + " " + states.input +
                                         " than its function gives");
            screened = screen->second.dropped;
        }

        for (size_t index = 0; index < states.sensitizing.size(); ++index) {
            const auto& state = states.sensitizing[index];
            PinState pin_state{cell, states.input, sensitizing[index]};
            bool high = state.sense == characterise::Sense::negative;
            if (std::find(screened.begin(), screened.end(), pin_state.when) == screened.end())
                cases.push_back({pin_state, state.sides, "switching", high, Output::free});
            else
                dropped.push_back(pin_state);
            cases.push_back({pin_state, state.sides, "held", high, Output::clamped});
        }
        for (const auto& sides : states.insensitive) {
            characterise::State levels = sides;
            levels[states.input] = false;
            cases.push_back({{cell, states.input, when(sides)}, sides, "insensitive", function.evaluate(levels),
                             Output::still});
        }
    }

    // Ramp each three-state output in every state that floats it
    for (const auto& output : arcs.outputs) {
        if (output.three_state.empty())
            continue;
        auto floating = characterise::disabled_states(arcs, output.name);
        if (floating.empty())
            throw std::runtime_error(cell + " " + output.name + " has three_state '" + output.three_state +
                                     "' and no state that floats it");
        for (const auto& state : floating)
            cases.push_back({{cell, output.name, characterise::when_text(state, arcs.inputs)}, state, "disabled", true,
                             Output::ramped});
    }
    return cases;
}

TEST(CapacitanceRows, ThreeStateCellPlansEveryCase)
{
    auto document = liberty::read_file(test::case_path("char/three_state_cells.lib"));
    std::vector<PinState> dropped;
    auto cases = side_cases(document.library().group("cell", "small_ebufn"), {}, dropped);
    std::vector<std::string> planned;
    for (const auto& entry : cases) {
        std::string output = entry.output == Output::free       ? "free"
                             : entry.output == Output::clamped  ? "clamped"
                             : entry.output == Output::released ? "released"
                             : entry.output == Output::ramped   ? "ramped"
                                                                : "still";
        planned.push_back(entry.state.pin + " " + entry.state.when + " " + entry.kind + " " + output +
                          (entry.starts_high ? " high" : " low"));
    }
    EXPECT_EQ(planned, (std::vector<std::string>{
                           "A !TE_B switching free low", "A !TE_B held clamped low",
                           "TE_B !A switching released low", "TE_B !A held clamped low",
                           "TE_B A switching released high", "TE_B A held clamped high",
                           "Z !A&TE_B disabled ramped high", "Z A&TE_B disabled ramped high"}));
    EXPECT_TRUE(dropped.empty());
}

TEST(CapacitanceRows, ThreeStateCaseTheGateCannotRunFails)
{
    auto refusal = [](const liberty::Node& cell, const std::map<std::pair<std::string, std::string>, Screen>& screens) {
        std::vector<PinState> dropped;
        try {
            side_cases(cell, screens, dropped);
        } catch (const std::exception& error) {
            test::progress(error.what());
            return std::string(error.what());
        }
        return std::string();
    };
    auto document = liberty::read_file(test::case_path("evidence/output-pins.lib"));
    EXPECT_NE(refusal(document.library().group("cell", "rising_enable"), {}).find("as it rises"), std::string::npos);

    // Refuse a screen line for an enable pin, whose states the characteriser never screens
    auto small = liberty::read_file(test::case_path("char/three_state_cells.lib"));
    std::map<std::pair<std::string, std::string>, Screen> screens;
    screens[{"small_ebufn", "TE_B"}] = Screen{{"!A", "A"}, {}};
    EXPECT_NE(refusal(small.library().group("cell", "small_ebufn"), screens).find("an enable pin"), std::string::npos);
}

// Rows of capacitance.csv by cell, pin, state, kind and edge
using CaseKey = std::tuple<std::string, std::string, std::string, std::string, std::string>;
using RowIndex = std::map<CaseKey, std::vector<const Row*>>;

RowIndex index_rows(const std::vector<Row>& rows)
{
    RowIndex index;
    for (const auto& row : rows)
        index[{row.cell, row.pin, row.when, row.kind, row.edge}].push_back(&row);
    return index;
}

// Row of a case at one grid point; held and insensitive rows carry no load
const Row& row_at(const RowIndex& index, const SideCase& entry, const std::string& edge, double slew_ns,
                  double load_pf)
{
    std::string what = entry.kind + " " + edge + " case of " + describe(entry.state) + " at slew " + show(slew_ns) +
                       " ns" + (entry.kind == "switching" ? ", load " + show(load_pf) + " pF" : "");
    auto found = index.find({entry.state.cell, entry.state.pin, entry.state.when, entry.kind, edge});
    const Row* chosen = nullptr;
    if (found != index.end()) {
        for (const Row* row : found->second) {
            if (!same(row->slew_ns, slew_ns) || (entry.kind == "switching" && !same(row->load_pf, load_pf)))
                continue;
            if (chosen)
                throw std::runtime_error("two " + what);
            chosen = row;
        }
    }
    if (!chosen)
        throw std::runtime_error("no " + what);
    return *chosen;
}

// Values of a case over its grid: [slew][load] for switching, one column over the slews otherwise
struct CaseTables {
    std::vector<std::vector<double>> delay_window;
    std::vector<std::vector<double>> slew_window;
};

CaseTables case_tables(const RowIndex& index, const SideCase& entry, const std::string& edge,
                       const std::vector<double>& slews, const std::vector<double>& loads)
{
    std::vector<double> columns = entry.kind == "switching" ? loads : std::vector<double>{0};
    CaseTables tables;
    for (double slew : slews) {
        tables.delay_window.emplace_back();
        tables.slew_window.emplace_back();
        for (double load : columns) {
            const Row& row = row_at(index, entry, edge, slew, load);
            tables.delay_window.back().push_back(row.capacitance_ff);
            tables.slew_window.back().push_back(row.slew_capacitance_ff);
        }
    }
    return tables;
}

double case_value(const std::vector<std::vector<double>>& table, const std::vector<double>& slews,
                  const std::vector<double>& loads, double slew_ns, double load_pf)
{
    if (table.front().size() == 1) {
        std::vector<double> column;
        for (const auto& row : table)
            column.push_back(row.front());
        return liberty::linear(slews, column, slew_ns);
    }
    return liberty::bilinear(slews, loads, table, slew_ns, load_pf);
}

TEST(CapacitanceRows, ScreenDroppedListReads)
{
    EXPECT_EQ(dropped_names("B&C (largest shortfall 9 % at 10 ps, 1 fF, rise output; least 3 % at 1 ns, 5 fF, fall "
                            "output), !B&C (largest shortfall 4 % (slow); least 2.5 %)",
                            "case"),
              (std::vector<std::string>{"B&C", "!B&C"}));
    EXPECT_ANY_THROW(dropped_names("B&C", "case"));
    EXPECT_ANY_THROW(dropped_names("B&C (largest shortfall 9 %", "case"));
    EXPECT_ANY_THROW(dropped_names("B&C (largest) !B&C (least)", "case"));
}

TEST(CapacitanceRows, MissingOrRepeatedPointFails)
{
    auto row = [](const std::string& when, const std::string& kind, double slew, double load) {
        Row made;
        made.cell = "cell";
        made.pin = "A";
        made.when = when;
        made.edge = "rise";
        made.kind = kind;
        made.slew_ns = slew;
        made.load_pf = load;
        return made;
    };
    std::vector<Row> rows = {row("B", "held", 0.1, 0), row("B", "held", 0.2, 0), row("B", "switching", 0.1, 0.01),
                             row("B", "switching", 0.1, 0.01), row("!B", "insensitive", 0.1, 0)};
    auto index = index_rows(rows);
    SideCase held{{"cell", "A", "B"}, {{"B", true}}, "held", true};
    SideCase switching{{"cell", "A", "B"}, {{"B", true}}, "switching", true};
    SideCase insensitive{{"cell", "A", "!B"}, {{"B", false}}, "insensitive", true};
    EXPECT_NO_THROW(case_tables(index, held, "rise", {0.1, 0.2}, {0.01}));
    EXPECT_ANY_THROW(case_tables(index, held, "rise", {0.1, 0.2, 0.4}, {0.01}));
    EXPECT_ANY_THROW(case_tables(index, held, "fall", {0.1, 0.2}, {0.01}));
    EXPECT_ANY_THROW(case_tables(index, switching, "rise", {0.1}, {0.01}));
    EXPECT_ANY_THROW(case_tables(index, insensitive, "rise", {0.1, 0.2}, {0.01}));
}

// Result of the gate in one window of one kit
struct WindowGate {
    std::string window;
    size_t cases = 0;
    size_t misses = 0;
    characterise::Worst worst;
};

// Result of the gate on one kit, with the files it judged
struct KitGate {
    std::string kit;
    std::string committed;
    std::string committed_sha;
    std::string judged;
    std::string judged_sha;
    std::string counts;
    std::vector<WindowGate> windows;
};

// SHA-256 of a file, by sha256sum
std::string sha256_of(const std::string& path)
{
    if (!fs::is_regular_file(path))
        throw std::runtime_error("no " + path + " to hash");
    std::string command = "sha256sum -- '" + path + "' 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run sha256sum");
    std::string output;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = ::pclose(pipe);
    static const std::regex digest("^([0-9a-f]{64}) ");
    std::smatch match;
    if (status != 0 || !std::regex_search(output, match, digest))
        throw std::runtime_error("sha256sum failed on " + path + ": " + output);
    return match[1];
}

// Report of the full run; CHALK_EVIDENCE_REPORT moves it, for a run that must not touch reports/
std::string report_path()
{
    const char* chosen = std::getenv("CHALK_EVIDENCE_REPORT");
    return chosen && *chosen ? std::string(chosen) : root + "/reports/capacitance.md";
}

const std::vector<std::string> report_kits = {"hd", "hdll"};
const std::vector<std::string> report_windows = {"delay window", "slew window"};

std::string utc_now()
{
    std::time_t now = std::time(nullptr);
    char text[32];
    std::strftime(text, sizeof text, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));
    return text;
}

std::string capacitance_report(const std::vector<KitGate>& kits, const std::string& stamp)
{
    std::ostringstream out;
    out << "# Pin capacitance off the grid\n\n"
        << "Generated by chalk_evidence in full mode from `make libs` (Evidence.CapacitanceOffTheGridEveryPin); "
           "rerun it rather than edit.\n"
        << "Run of " << stamp << ".\n\n"
        << "Every capacitance case of every side state in the full characterisation (switching over slew and load, "
           "held, insensitive and disabled over slew) is compared with a direct ngspice run of its own at the middle "
           "of the first, the middle and the last grid interval. A case passes within "
        << show(off_grid_fraction * 100) << " % of the direct value or " << show(off_grid_floor * 1e15)
        << " fF, whichever is larger. The library written by the characterisation is judged, and it must be the "
           "committed one byte for byte.\n\n"
        << "| Kit | Role | Library | sha256 |\n| --- | --- | --- | --- |\n";
    for (const auto& kit : kits) {
        out << "| " << kit.kit << " | committed | " << kit.committed << " | " << kit.committed_sha << " |\n";
        out << "| " << kit.kit << " | judged | " << kit.judged << " | " << kit.judged_sha << " |\n";
    }
    for (const auto& kit : kits) {
        out << "\n## " << kit.kit << "\n\n" << kit.counts << "\n\n"
            << "| Window | Cases | Misses | Worst case | Error (fF) | Allowed (fF) | Result |\n"
            << "| --- | --- | --- | --- | --- | --- | --- |\n";
        for (const auto& window : kit.windows)
            out << "| " << window.window << " | " << window.cases << " | " << window.misses << " | "
                << window.worst.what << " | " << show(window.worst.error * 1e15) << " | "
                << show(window.worst.allowed * 1e15) << " | " << (window.worst.passed ? "pass" : "miss") << " |\n";
    }
    return out.str();
}

// Cells of a table row, or none when the line is not one
std::vector<std::string> table_cells(const std::string& line)
{
    if (line.size() < 2 || line.front() != '|' || line.back() != '|')
        return {};
    std::vector<std::string> cells;
    for (const auto& field : split(line.substr(1, line.size() - 2), '|')) {
        size_t first = field.find_first_not_of(' ');
        size_t last = field.find_last_not_of(' ');
        cells.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
    }
    return cells;
}

// Everything wrong with a report against the committed libraries, by kit; empty when it stands
std::vector<std::string> report_problems(const std::string& path, const std::map<std::string, std::string>& committed)
{
    std::ifstream in(path);
    if (!in)
        return {"no " + path + "; run make libs, which writes it"};
    std::vector<std::string> problems;
    std::map<std::string, std::map<std::string, std::pair<std::string, std::string>>> libraries;
    std::map<std::string, std::map<std::string, std::string>> results;
    std::string section;
    std::string line;
    bool generated = false;
    for (int number = 1; std::getline(in, line); ++number) {
        std::string where = path + ":" + std::to_string(number);
        if (number <= 4 && line.rfind("Generated by chalk_evidence in full mode", 0) == 0)
            generated = true;
        if (line.rfind("## ", 0) == 0) {
            section = line.substr(3);
            if (!committed.count(section))
                problems.push_back(where + ": section of unknown kit " + section);
            else if (results.count(section))
                problems.push_back(where + ": second section for " + section);
            results[section];
            continue;
        }
        auto cells = table_cells(line);
        if (cells.empty() || cells.front().rfind("---", 0) == 0 || cells.front() == "Kit" || cells.front() == "Window")
            continue;

        // Take a library row before the first section and a window row inside one
        if (section.empty()) {
            if (cells.size() != 4 || (cells[1] != "committed" && cells[1] != "judged")) {
                problems.push_back(where + ": garbled library row " + line);
                continue;
            }
            if (!libraries[cells[0]].emplace(cells[1], std::make_pair(cells[2], cells[3])).second)
                problems.push_back(where + ": second " + cells[1] + " library of " + cells[0]);
            continue;
        }
        if (cells.size() != 7 || (cells[6] != "pass" && cells[6] != "miss")) {
            problems.push_back(where + ": garbled window row " + line);
            continue;
        }
        if (!results[section].emplace(cells[0], cells[6]).second)
            problems.push_back(where + ": second " + cells[0] + " row of " + section);
        if (cells[6] == "miss")
            problems.push_back(where + ": " + section + " " + cells[0] + " names a miss, worst " + cells[3] + " at " +
                               cells[4] + " fF of " + cells[5] + " fF allowed");
    }
    if (!generated)
        problems.push_back(path + " does not say that chalk_evidence generated it in full mode");

    // Check each kit's libraries and windows
    for (const auto& [kit, library] : committed) {
        auto named = libraries.find(kit);
        if (named == libraries.end() || !named->second.count("committed") || !named->second.count("judged")) {
            problems.push_back(path + " names no committed and judged library for " + kit);
        } else {
            const auto& [shown_path, sha] = named->second.at("committed");
            if (shown_path != shown(library))
                problems.push_back(path + " names " + shown_path + " for " + kit + ", not " + shown(library));
            std::string actual;
            try {
                actual = sha256_of(library);
            } catch (const std::exception& error) {
                problems.push_back(error.what());
            }
            if (!actual.empty() && sha != actual)
                problems.push_back(path + " names sha256 " + sha + " for " + shown(library) + ", which now has " +
                                   actual + "; rerun make libs");
            if (named->second.at("judged").second != sha)
                problems.push_back(path + ": the gate judged " + named->second.at("judged").first + " for " + kit +
                                   ", which is not the committed library");
        }
        auto result = results.find(kit);
        if (result == results.end()) {
            problems.push_back(path + " has no section for " + kit);
            continue;
        }
        for (const auto& window : report_windows)
            if (!result->second.count(window))
                problems.push_back(path + " has no " + window + " row for " + kit);
    }
    return problems;
}

// Committed libraries of the report cases, stand-ins whose digests the cases name
std::map<std::string, std::string> case_libraries()
{
    return {{"hd", test::case_path("evidence/hd-library.txt")}, {"hdll", test::case_path("evidence/hdll-library.txt")}};
}

// Problems of a report case after one edit of its text, in a scratch file
std::vector<std::string> edited_problems(const std::string& from, const std::string& to)
{
    std::string text = test::read_text(test::case_path("evidence/capacitance-pass.md"));
    size_t found = text.find(from);
    if (found == std::string::npos)
        throw std::runtime_error("the report case has no '" + from + "'");
    text.replace(found, from.size(), to);
    test::ScratchFolder scratch;
    std::string path = scratch.file("capacitance.md");
    test::write_text(path, text);
    return report_problems(path, case_libraries());
}

bool names(const std::vector<std::string>& problems, const std::string& text)
{
    for (const auto& problem : problems) {
        test::progress(problem);
        if (problem.find(text) != std::string::npos)
            return true;
    }
    return false;
}

TEST(CapacitanceReport, PassingReportStands)
{
    auto problems = report_problems(test::case_path("evidence/capacitance-pass.md"), case_libraries());
    for (const auto& problem : problems)
        ADD_FAILURE() << problem;
}

TEST(CapacitanceReport, MissFails)
{
    auto problems = report_problems(test::case_path("evidence/capacitance-miss.md"), case_libraries());
    EXPECT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems, "hdll slew window names a miss"));
}

TEST(CapacitanceReport, StaleDigestFails)
{
    std::string digest = sha256_of(test::case_path("evidence/hdll-library.txt"));
    std::string stale = digest.substr(0, 63) + (digest.back() == '0' ? "1" : "0");
    EXPECT_TRUE(names(edited_problems("committed | tests/cases/evidence/hdll-library.txt | " + digest,
                                      "committed | tests/cases/evidence/hdll-library.txt | " + stale),
                      "rerun make libs"));
}

TEST(CapacitanceReport, OtherJudgedLibraryFails)
{
    std::string digest = sha256_of(test::case_path("evidence/hd-library.txt"));
    std::string other = sha256_of(test::case_path("evidence/hdll-library.txt"));
    EXPECT_TRUE(names(edited_problems("judged | build/lib/hd/tt_025C_1v80.lib | " + digest,
                                      "judged | build/lib/hd/tt_025C_1v80.lib | " + other),
                      "which is not the committed library"));
}

TEST(CapacitanceReport, MissingReportFails)
{
    test::ScratchFolder scratch;
    EXPECT_TRUE(names(report_problems(scratch.file("capacitance.md"), case_libraries()), "run make libs"));
}

TEST(CapacitanceReport, MissingLibraryFails)
{
    auto libraries = case_libraries();
    test::ScratchFolder scratch;
    libraries["hdll"] = scratch.file("hdll-library.txt");
    EXPECT_TRUE(names(report_problems(test::case_path("evidence/capacitance-pass.md"), libraries), "to hash"));
}

TEST(CapacitanceReport, MissingSectionOrRowFails)
{
    EXPECT_TRUE(names(edited_problems("## hdll", "## hdll2"), "has no section for hdll"));
    EXPECT_TRUE(names(edited_problems("| slew window | 720 |", "| slope window | 720 |"), "no slew window row for hd"));
    EXPECT_TRUE(names(edited_problems("| hdll | judged |", "| hdll | checked |"), "garbled library row"));
    EXPECT_TRUE(names(edited_problems("Generated by chalk_evidence in full mode", "Written"), "full mode"));
}

TEST(CapacitanceReport, GarbledRowFails)
{
    EXPECT_TRUE(names(edited_problems(" | pass |\n\n## hdll", " | passed |\n\n## hdll"), "garbled window row"));
    EXPECT_TRUE(names(edited_problems("| delay window | 720 | 0 |", "| delay window | 720 |"), "garbled window row"));
}

TEST(CapacitanceReport, WrittenReportReadsBack)
{
    std::vector<KitGate> gates;
    for (const auto& [kit, library] : case_libraries()) {
        KitGate gate;
        gate.kit = kit;
        gate.committed = shown(library);
        gate.committed_sha = sha256_of(library);
        gate.judged = "build/lib/" + kit + "/tt_025C_1v80.lib";
        gate.judged_sha = gate.committed_sha;
        gate.counts = "7 cells.";
        for (const auto& window : report_windows)
            gate.windows.push_back({window, 10, 0, {"cell A rise", 0.02e-15, 0.1e-15, true}});
        gates.push_back(gate);
    }
    test::ScratchFolder scratch;
    std::string path = scratch.file("capacitance.md");
    test::write_text(path, capacitance_report(gates, "2026-01-01 00:00 UTC"));
    for (const auto& problem : report_problems(path, case_libraries()))
        ADD_FAILURE() << problem;

    // Write a miss and read it back as one
    gates.back().windows.back().worst = {"cell A fall", 0.2e-15, 0.1e-15, false};
    test::write_text(path, capacitance_report(gates, "2026-01-01 00:00 UTC"));
    EXPECT_TRUE(names(report_problems(path, case_libraries()), "names a miss"));
}

TEST(CapacitanceReport, CommittedReportNamesTheCommittedLibraries)
{
    std::map<std::string, std::string> committed;
    for (const auto& kit : report_kits)
        committed[kit] = full_library(kit);
    auto problems = report_problems(report_path(), committed);
    test::progress("read " + report_path() + ": " + std::to_string(problems.size()) + " problems");
    for (const auto& problem : problems)
        ADD_FAILURE() << problem;
}

// Results gathered over the kits of this process, for the report
std::vector<KitGate>& gathered_gates()
{
    static std::vector<KitGate> gates;
    return gates;
}

// One off-grid comparison: one edge of a case, at an off-grid point of one deck
struct OffGridCase {
    SideCase entry;
    std::string edge;
    size_t run = 0;
    std::string instance;
    double slew_ns = 0;
    double load_pf = 0;
};

TEST_P(Evidence, CapacitanceOffTheGridEveryPin)
{
    auto started = std::chrono::steady_clock::now();
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    auto rows = read_capacitance(kit.name);
    auto index = index_rows(rows);
    auto screens = read_screens(kit.name);
    auto cells = characterised_cells(kit.name);
    test::progress(kit.name + " " + run_name() + ": " + std::to_string(rows.size()) + " rows of " +
                   char_folder(kit.name) + "/capacitance.csv, library " + shown(library.path()));

    // Plan every case of every pin from the kit's functions and the screen
    std::vector<Bench> benches;
    std::map<std::string, std::vector<SideCase>> planned;
    std::vector<PinState> dropped;
    for (const auto& cell : cells) {
        benches.push_back(make_bench(kit, library, cell));
        planned[cell] = side_cases(kit.document->library().group("cell", cell), screens, dropped);
    }
    for (const auto& state : dropped)
        test::progress(describe(state) + " was dropped by the screen, so only its held case is judged off the grid");

    // Check that capacitance.csv holds each case over its whole grid, and nothing else
    std::map<std::string, size_t> kinds;
    std::set<CaseKey> expected;
    for (auto& [cell, cases] : planned) {
        auto slews = library.slews(cell);
        auto loads = library.loads(cell);
        std::vector<SideCase> complete;
        for (const auto& entry : cases) {
            bool whole = true;
            for (const std::string edge : {"rise", "fall"}) {
                expected.insert({cell, entry.state.pin, entry.state.when, entry.kind, edge});
                try {
                    case_tables(index, entry, edge, slews, loads);
                } catch (const std::exception& error) {
                    ADD_FAILURE() << kit.name << " " << char_folder(kit.name) << "/capacitance.csv: " << error.what();
                    whole = false;
                }
            }
            if (whole) {
                complete.push_back(entry);
                ++kinds[entry.kind];
            }
        }
        cases = complete;
    }
    for (const auto& state : dropped)
        for (const std::string edge : {"rise", "fall"})
            expected.insert({state.cell, state.pin, state.when, "switching", edge});
    for (const auto& [key, found] : index)
        if (!expected.count(key))
            ADD_FAILURE() << kit.name << " capacitance.csv holds a " << std::get<3>(key) << " " << std::get<4>(key)
                          << " case of " << std::get<0>(key) << " " << std::get<1>(key) << " when '"
                          << std::get<2>(key) << "', which the kit's function and the screen do not give";
    std::string counts = std::to_string(cells.size()) + " cells with " + std::to_string(kinds["switching"]) +
                         " switching, " + std::to_string(kinds["held"]) + " held, " +
                         std::to_string(kinds["insensitive"]) + " insensitive and " +
                         std::to_string(kinds["disabled"]) + " disabled cases, each judged for both edges at " +
                         "three points. The screen dropped " + std::to_string(dropped.size()) + " states.";
    test::progress(counts);

    // Plan one deck an interval, every cell side by side. A deck a cell would run the first
    // interval's fine time step over the last interval's long window, which took twice as long.
    // Cells with a released output get a deck of their own, because the hold at the far rail
    // stretches the window of every instance beside them.
    std::vector<DirectRun> runs;
    std::vector<OffGridCase> comparisons;
    for (size_t point = 0; point < 3; ++point) {
        std::vector<Bench> group_benches[2];
        std::vector<Instance> group_instances[2];
        std::vector<OffGridCase> group_comparisons[2];
        double windows[2] = {0, 0};
        for (const auto& bench : benches) {
            const std::string& cell = bench.cell;
            const auto& cases = planned.at(cell);
            size_t group = std::any_of(cases.begin(), cases.end(),
                                       [](const SideCase& entry) { return entry.output == Output::released; });
            group_benches[group].push_back(bench);
            auto slews = library.slews(cell);
            auto loads = library.loads(cell);
            // Take the middle interval below the middle slew, where an added slew leaves it
            size_t slew = std::vector<size_t>{0, middle_slew(slews) - 1, slews.size() - 2}[point];
            size_t load = std::vector<size_t>{0, (loads.size() - 1) / 2, loads.size() - 2}[point];
            double slew_ns = (slews[slew] + slews[slew + 1]) / 2;
            double load_pf = (loads[load] + loads[load + 1]) / 2;
            std::map<std::string, int> numbers;
            for (const auto& entry : cases) {
                Instance instance;
                std::string stem = lower(cell.substr(kit.prefix.size()) + "_" + entry.state.pin);
                instance.name = stem + "_" + entry.kind.substr(0, 1) + std::to_string(numbers[stem + entry.kind]++);
                instance.cell = cell;
                instance.pin = entry.state.pin;
                instance.sides = entry.sides;
                instance.slew_ns = slew_ns;
                instance.output = entry.output;
                instance.starts_high = entry.starts_high;

                // Load only the switching output; the characteriser leaves 1 aF on a still one
                instance.load_pf = entry.kind == "switching" ? load_pf : entry.kind == "insensitive" ? 1e-6 : 0;
                group_instances[group].push_back(instance);
                double& window = windows[group];
                window = std::max(window, settle_window(kit, library, cell, slew_ns, std::max(instance.load_pf,
                                                                                                 loads.front())));
                if (instance.output == Output::released)
                    window = std::max(window, release_window(kit, slew_ns));
                for (const std::string edge : {"rise", "fall"})
                    group_comparisons[group].push_back({entry, edge, 0, instance.name, slew_ns, instance.load_pf});
            }
        }
        for (size_t group = 0; group < 2; ++group) {
            if (group_instances[group].empty())
                continue;
            for (auto& comparison : group_comparisons[group]) {
                comparison.run = runs.size();
                comparisons.push_back(comparison);
            }
            runs.emplace_back(kit, group_benches[group], group_instances[group], windows[group]);
        }
    }
    test::ScratchFolder scratch;
    auto values = simulate(runs, scratch);

    // Compare each direct value with the interpolated case
    std::map<std::string, std::vector<characterise::Pair>> pairs;
    std::map<std::string, std::vector<characterise::Pair>> by_kind;
    std::map<std::string, std::vector<characterise::Pair>> by_pin;
    for (const auto& comparison : comparisons) {
        const SideCase& entry = comparison.entry;
        const std::string& cell = entry.state.cell;
        auto slews = library.slews(cell);
        auto loads = library.loads(cell);
        bool rising = comparison.edge == "rise";
        CaseTables tables = case_tables(index, entry, comparison.edge, slews, loads);
        const auto& printed = values[comparison.run];
        std::string suffix = (rising ? "1_" : "2_") + comparison.instance;
        double delay_direct = std::fabs(DirectRun::need(printed, "q" + suffix)) / kit.delay_swing(rising) * 1e15;
        double slew_direct = std::fabs(DirectRun::need(printed, "s" + suffix)) / kit.slew_swing(rising) * 1e15;
        double delay_table = case_value(tables.delay_window, slews, loads, comparison.slew_ns, comparison.load_pf);
        double slew_table = case_value(tables.slew_window, slews, loads, comparison.slew_ns, comparison.load_pf);

        std::string what = describe(entry.state) + " " + entry.kind + " " + comparison.edge + " at " +
                           show(comparison.slew_ns) + " ns" +
                           (entry.kind == "switching" ? ", " + show(comparison.load_pf) + " pF" : "");
        pairs["delay window"].push_back({what, delay_table * 1e-15, delay_direct * 1e-15});
        pairs["slew window"].push_back({what, slew_table * 1e-15, slew_direct * 1e-15});
        by_kind[entry.kind].push_back(pairs["delay window"].back());
        by_kind[entry.kind].push_back(pairs["slew window"].back());
        by_pin[cell + " " + entry.state.pin].push_back(pairs["delay window"].back());
        by_pin[cell + " " + entry.state.pin].push_back(pairs["slew window"].back());
        test::progress(what + ": delay window table " + show(delay_table) + " fF, direct " + show(delay_direct) +
                       " fF; slew window table " + show(slew_table) + " fF, direct " + show(slew_direct) + " fF");
    }
    for (const auto& [kind, list] : by_kind) {
        auto worst = characterise::worst_error(list, off_grid_fraction, off_grid_floor);
        test::progress(kit.name + " " + kind + " cases, both windows, worst " + worst.what + ": " +
                       show(worst.error * 1e15) + " fF of " + show(worst.allowed * 1e15) + " fF allowed");
    }
    for (const auto& [pin, list] : by_pin) {
        auto worst = characterise::worst_error(list, off_grid_fraction, off_grid_floor);
        test::progress(kit.name + " " + pin + ", " + std::to_string(list.size()) + " values, worst " + worst.what +
                       ": " + show(worst.error * 1e15) + " fF of " + show(worst.allowed * 1e15) + " fF allowed");
    }

    // Judge each window over every case
    KitGate gate;
    gate.kit = kit.name;
    gate.counts = counts;
    for (const auto& window : report_windows) {
        const auto& list = pairs[window];
        WindowGate result;
        result.window = window;
        result.cases = list.size();
        result.worst = characterise::worst_error(list, off_grid_fraction, off_grid_floor);
        for (const auto& pair : list)
            result.misses += std::fabs(pair.measured - pair.reference) >
                             std::max(off_grid_fraction * std::fabs(pair.reference), off_grid_floor);
        gate.windows.push_back(result);
        const auto& worst = result.worst;
        test::progress(kit.name + " " + window + ", " + std::to_string(list.size()) + " cases, " +
                       std::to_string(result.misses) + " past the bound, worst " + worst.what + ": " +
                       show(worst.error * 1e15) + " fF of " + show(worst.allowed * 1e15) + " fF allowed");
        EXPECT_TRUE(worst.passed) << kit.name << " " << window << ": " << worst.what << " misses by "
                                  << worst.error * 1e15 << " fF, " << worst.allowed * 1e15 << " fF allowed";
    }
    std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - started;
    test::progress(kit.name + " gate took " + show(seconds.count()) + " s");

    // Write the report of a full run, with every kit judged so far in this process
    if (!full_run())
        return;
    gate.committed = shown(full_library(kit.name));
    gate.committed_sha = sha256_of(full_library(kit.name));
    gate.judged = shown(library.path());
    gate.judged_sha = sha256_of(library.path());
    auto& gates = gathered_gates();
    gates.erase(std::remove_if(gates.begin(), gates.end(), [&](const KitGate& kept) { return kept.kit == kit.name; }),
                gates.end());
    gates.push_back(gate);
    std::string path = report_path();
    test::write_text(path, capacitance_report(gates, utc_now()));
    if (!fs::exists(path))
        throw std::runtime_error("cannot write " + path);
    test::progress("wrote " + path);
    EXPECT_EQ(gate.judged_sha, gate.committed_sha)
        << shown(library.path()) << " is not the committed " << gate.committed << "; copy it or rerun make libs";
}

// Names of the states that share the greatest (or least) value, joined by " = ". States that
// print equal delays are one electrical path, so a tie is named whole rather than refused.
std::string extreme_named(const std::vector<characterise::Named>& values, bool greatest)
{
    if (values.empty())
        throw std::invalid_argument("no state to choose from");
    std::set<std::string> seen;
    double extreme = values.front().value;
    for (const auto& value : values) {
        if (!std::isfinite(value.value))
            throw std::invalid_argument(value.name + ": the value is not a number");
        if (!seen.insert(value.name).second)
            throw std::invalid_argument(value.name + " is named twice");
        extreme = greatest ? std::max(extreme, value.value) : std::min(extreme, value.value);
    }
    std::string names;
    for (const auto& value : values)
        if (value.value == extreme)
            names += (names.empty() ? "" : " = ") + value.name;
    return names;
}

double named_value(const std::vector<characterise::Named>& values, const std::string& names)
{
    std::string first = names.substr(0, names.find(" = "));
    for (const auto& value : values)
        if (value.name == first)
            return value.value;
    throw std::runtime_error("no value named " + first);
}

// Judge a table entry against the states' values: equal to the slowest within the tolerance,
// and nearer the slowest than the fastest where the two lie further apart than that
struct SlowestVerdict {
    std::string slowest;
    std::string fastest;
    bool matches = false;
    bool apart = false;
    bool nearer_slowest = false;
};

SlowestVerdict judge_slowest(const std::vector<characterise::Named>& delays, double table, double fraction)
{
    SlowestVerdict verdict;
    verdict.slowest = extreme_named(delays, true);
    verdict.fastest = extreme_named(delays, false);
    double slowest = named_value(delays, verdict.slowest);
    double fastest = named_value(delays, verdict.fastest);
    double tolerance = fraction * std::fabs(slowest);
    verdict.matches = std::fabs(table - slowest) <= tolerance;
    verdict.apart = slowest - fastest > tolerance;
    verdict.nearer_slowest = std::fabs(table - slowest) < std::fabs(table - fastest);
    return verdict;
}

TEST(SlowestState, TablePastTheToleranceFails)
{
    std::vector<characterise::Named> delays = {{"B1", 0.100}, {"!B1", 0.120}};
    EXPECT_TRUE(judge_slowest(delays, 0.1223, 0.02).matches);
    EXPECT_FALSE(judge_slowest(delays, 0.1226, 0.02).matches);
    EXPECT_FALSE(judge_slowest(delays, 0.1174, 0.02).matches);
}

TEST(SlowestState, FastestValueFailsInEitherOrder)
{
    for (auto delays : {std::vector<characterise::Named>{{"B1", 0.100}, {"!B1", 0.120}},
                        std::vector<characterise::Named>{{"!B1", 0.120}, {"B1", 0.100}}}) {
        auto verdict = judge_slowest(delays, 0.100, 0.02);
        EXPECT_EQ(verdict.slowest, "!B1");
        EXPECT_EQ(verdict.fastest, "B1");
        EXPECT_TRUE(verdict.apart);
        EXPECT_FALSE(verdict.matches);
        EXPECT_FALSE(verdict.nearer_slowest);
    }
}

TEST(SlowestState, CloseStatesAreNotApart)
{
    auto verdict = judge_slowest({{"B1", 0.1190}, {"!B1", 0.1200}}, 0.1195, 0.02);
    EXPECT_TRUE(verdict.matches);
    EXPECT_FALSE(verdict.apart);
}

TEST(SlowestState, TieIsNamedWhole)
{
    auto verdict = judge_slowest({{"B1", 0.12}, {"!B1", 0.1}, {"B2", 0.12}}, 0.12, 0.02);
    EXPECT_EQ(verdict.slowest, "B1 = B2");
    EXPECT_EQ(verdict.fastest, "!B1");
    EXPECT_TRUE(verdict.matches);
}

TEST(SlowestState, MissingOrRepeatedValueFails)
{
    EXPECT_ANY_THROW(judge_slowest({}, 0.1, 0.02));
    EXPECT_ANY_THROW(judge_slowest({{"B1", std::nan("")}, {"!B1", 0.1}}, 0.1, 0.02));
    EXPECT_ANY_THROW(judge_slowest({{"B1", 0.1}, {"B1", 0.12}}, 0.1, 0.02));
}

// Tolerance of the second simulation against the characteriser's own deck
constexpr double slowest_fraction = 0.02;

TEST_P(Evidence, TableHoldsTheSlowestState)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(full_library(kit.name));
    std::string cell = kit.cell("a2bb2o_1");
    auto slews = library.slews(cell);
    auto loads = library.loads(cell);
    size_t slew = middle(slews.size());
    size_t load = middle(loads.size());
    test::progress(shown(library.path()) + " " + cell + " at slew index " + std::to_string(slew) + " (" +
                   show(slews[slew]) + " ns) and load index " + std::to_string(load) + " (" + show(loads[load]) +
                   " pF)");

    // Run every sensitizing state of every input side by side, states from the kit's function
    Bench bench = make_bench(kit, library, cell, extracted_netlist(kit.name, cell));
    auto arcs = characterise::enumerate_arcs(kit.document->library().group("cell", cell));
    std::vector<Instance> instances;
    std::map<std::string, std::vector<std::pair<std::string, std::string>>> states;
    std::map<std::string, std::set<bool>> senses;
    for (const auto& pin : arcs.pins) {
        for (size_t index = 0; index < pin.sensitizing.size(); ++index) {
            const auto& state = pin.sensitizing[index];
            Instance instance;
            instance.name = lower(pin.input) + "_s" + std::to_string(index);
            instance.cell = cell;
            instance.pin = pin.input;
            instance.sides = state.sides;
            instance.slew_ns = slews[slew];
            instance.load_pf = loads[load];
            instance.starts_high = state.sense == characterise::Sense::negative;
            senses[pin.input].insert(instance.starts_high);
            instances.push_back(instance);
            states[pin.input].push_back({characterise::when_text(state.sides, pin.sides), instance.name});
        }
    }
    test::progress(std::to_string(instances.size()) + " sensitizing states over " + std::to_string(states.size()) +
                   " inputs");
    EXPECT_EQ(instances.size(), 12u) << cell << " sensitizing states";
    DirectRun run(kit, {bench}, instances, settle_window(kit, library, cell, slews[slew], loads[load]));
    auto values = simulate(run);
    auto need = DirectRun::need;

    for (const auto& [pin, named] : states) {
        auto timings = library.timings(cell, pin);
        ASSERT_EQ(timings.size(), 1u) << cell << " " << pin << " has more than one arc";
        ASSERT_FALSE(timings.front()->find_attribute("when")) << cell << " " << pin << " has a when arc";
        bool negative = timings.front()->text("timing_sense") == "negative_unate";
        ASSERT_EQ(senses[pin], std::set<bool>{negative}) << cell << " " << pin << ": the function's sense is not the arc's";

        for (const std::string edge : {"rise", "fall"}) {
            bool rising = edge == "rise";

            // Read each state's delay and transition for this output edge
            std::vector<characterise::Named> delays;
            std::vector<characterise::Named> transitions;
            for (const auto& [when, name] : named) {
                std::string order = negative == rising ? "2_" : "1_";
                double delay = need(values, "outat" + order + name) - need(values, "inat" + order + name);
                double transition = rising ? need(values, "riseupper_" + name) - need(values, "riselower_" + name)
                                           : need(values, "falllower_" + name) - need(values, "fallupper_" + name);
                delays.push_back({when, delay * 1e9});
                transitions.push_back({when, transition / kit.derate * 1e9});
            }

            double table = Library::table(*timings.front(), "cell_" + edge).at(slew).at(load);
            double table_transition = Library::table(*timings.front(), edge + "_transition").at(slew).at(load);
            auto verdict = judge_slowest(delays, table, slowest_fraction);
            double slowest = named_value(delays, verdict.slowest);
            for (size_t index = 0; index < delays.size(); ++index)
                test::progress(pin + " cell_" + edge + " when " + delays[index].name + ": " +
                               show(delays[index].value) + " ns, transition " + show(transitions[index].value) +
                               " ns" + (delays[index].value == slowest ? ", slowest" : "") +
                               (delays[index].value == named_value(delays, verdict.fastest) ? ", fastest" : ""));
            test::progress(pin + " cell_" + edge + " table " + show(table) + " ns, slowest " + verdict.slowest + " " +
                           show(slowest) + " ns (" + percent(table / slowest - 1) + "), fastest " + verdict.fastest +
                           " " + show(named_value(delays, verdict.fastest)) + " ns, " +
                           (verdict.apart ? "apart" : "not apart") + " by " +
                           percent(1 - named_value(delays, verdict.fastest) / slowest) + "; " + edge +
                           "_transition table " + show(table_transition) + " ns");

            EXPECT_TRUE(verdict.matches) << cell << " " << pin << " cell_" << edge << " " << table
                                         << " ns is not the slowest state's " << slowest << " ns";
            if (verdict.apart) {
                EXPECT_TRUE(verdict.nearer_slowest) << cell << " " << pin << " cell_" << edge << " " << table
                                                    << " ns lies nearer the fastest state " << verdict.fastest;
            }

            // Check the transition against that of a state within the tolerance of the slowest
            bool transition_held = false;
            for (size_t index = 0; index < delays.size(); ++index)
                if (std::fabs(delays[index].value - slowest) <= slowest_fraction * std::fabs(slowest))
                    transition_held = transition_held || std::fabs(table_transition - transitions[index].value) <=
                                                             slowest_fraction * transitions[index].value;
            EXPECT_TRUE(transition_held) << cell << " " << pin << " " << edge << "_transition " << table_transition
                                         << " ns is not the slowest state's "
                                         << named_value(transitions, verdict.slowest) << " ns";
        }
    }
}

// Bound of a delay or transition table against ngspice, in ns: 5 % or 2 ps, whichever is larger
constexpr double table_fraction = 0.05;
constexpr double table_floor = 0.002;

// One output edge of an arc at one point between grid points: the table's interpolated values
// and the direct runs of every state that the arc holds
struct BetweenPoint {
    std::string what;
    double table_delay = 0;
    double table_transition = 0;
    std::vector<characterise::Named> delays;
    std::vector<characterise::Named> transitions;
};

struct BetweenVerdict {
    std::string slowest;
    characterise::Pair delay;
    characterise::Pair transition;
};

// Hold the table to the slowest state's delay and to that state's transition, as the characteriser
// writes them. A missing, repeated or unnamed state fails.
BetweenVerdict judge_between(const BetweenPoint& point)
{
    if (point.delays.size() != point.transitions.size())
        throw std::invalid_argument(point.what + ": " + std::to_string(point.delays.size()) + " delays and " +
                                    std::to_string(point.transitions.size()) + " transitions");
    if (!std::isfinite(point.table_delay) || !std::isfinite(point.table_transition))
        throw std::invalid_argument(point.what + ": the table gives no number");
    BetweenVerdict verdict;
    verdict.slowest = extreme_named(point.delays, true);
    std::string first = verdict.slowest.substr(0, verdict.slowest.find(" = "));
    extreme_named(point.transitions, true);
    verdict.delay = {point.what, point.table_delay, named_value(point.delays, first)};
    verdict.transition = {point.what, point.table_transition, named_value(point.transitions, first)};
    return verdict;
}

bool table_misses(const characterise::Pair& pair)
{
    return std::fabs(pair.measured - pair.reference) > allowed_error(pair.reference, table_fraction, table_floor);
}

TEST(BetweenPoints, DelayJustPastTheBoundFails)
{
    // Allow 2 ps on a 30 ps delay, and 5 % of 100 ps
    BetweenPoint point{"inv fall", 0.030, 0.050, {{"", 0.032}}, {{"", 0.050}}};
    point.table_delay = 0.032 - 0.001999;
    EXPECT_FALSE(table_misses(judge_between(point).delay));
    point.table_delay = 0.032 - 0.002001;
    EXPECT_TRUE(table_misses(judge_between(point).delay));
    point.delays = {{"", 0.100}};
    point.table_delay = 0.100 + 0.004999;
    EXPECT_FALSE(table_misses(judge_between(point).delay));
    point.table_delay = 0.100 + 0.005001;
    EXPECT_TRUE(table_misses(judge_between(point).delay));
}

TEST(BetweenPoints, TransitionJustPastTheBoundFails)
{
    BetweenPoint point{"inv rise", 0.030, 0.2 * 1.04999, {{"", 0.030}}, {{"", 0.2}}};
    EXPECT_FALSE(table_misses(judge_between(point).transition));
    point.table_transition = 0.2 * 0.94999;
    EXPECT_TRUE(table_misses(judge_between(point).transition));
}

TEST(BetweenPoints, SlowestStateInEitherOrder)
{
    // Take the slower state's delay and its own transition, whichever comes first
    BetweenPoint point{"nand2 A fall", 0.050, 0.080, {{"B", 0.050}, {"!B", 0.040}}, {{"B", 0.080}, {"!B", 0.120}}};
    auto verdict = judge_between(point);
    EXPECT_EQ(verdict.slowest, "B");
    EXPECT_EQ(verdict.delay.reference, 0.050);
    EXPECT_EQ(verdict.transition.reference, 0.080);
    std::swap(point.delays[0], point.delays[1]);
    std::swap(point.transitions[0], point.transitions[1]);
    verdict = judge_between(point);
    EXPECT_EQ(verdict.slowest, "B");
    EXPECT_EQ(verdict.transition.reference, 0.080);
    EXPECT_FALSE(table_misses(verdict.transition));

    // Give the faster state's transition to the table, which must miss
    point.table_transition = 0.120;
    EXPECT_TRUE(table_misses(judge_between(point).transition));
}

TEST(BetweenPoints, MissingOrGarbledValueFails)
{
    BetweenPoint point{"nand2 A fall", 0.050, 0.080, {{"B", 0.050}, {"!B", 0.040}}, {{"B", 0.080}}};
    EXPECT_THROW(judge_between(point), std::invalid_argument);
    point.transitions = {{"B", 0.080}, {"B", 0.120}};
    EXPECT_THROW(judge_between(point), std::invalid_argument);
    point.transitions = {{"B", 0.080}, {"!B", NAN}};
    EXPECT_THROW(judge_between(point), std::invalid_argument);
    point.transitions = {{"B", 0.080}, {"!B", 0.120}};
    point.delays = {{"B", NAN}, {"!B", 0.040}};
    EXPECT_THROW(judge_between(point), std::invalid_argument);
    point.delays = {};
    point.transitions = {};
    EXPECT_THROW(judge_between(point), std::invalid_argument);
    point.delays = {{"B", 0.050}};
    point.transitions = {{"B", 0.080}};
    point.table_delay = NAN;
    EXPECT_THROW(judge_between(point), std::invalid_argument);
}

// One state of one combinational arc of a cell, an instance of the cell's bench
struct ArcState {
    const liberty::Node* timing = nullptr;
    std::string pin;
    std::string when;
    std::string state;
    characterise::State sides;
    bool negative = false;
    std::string name;
};

// Where a point of the bench lies in its grid cell
enum class Placing {
    grid,
    geometric_middle,
    low_load_middle,
};

// A point of the bench: slew in ns, load in pF, and its place
struct BenchPoint {
    double slew_ns = 0;
    double load_pf = 0;
    Placing placing = Placing::grid;
};

// Measured delay and transition of each output edge of one instance at one point, in ns
struct EdgeTimes {
    double delay[2] = {0, 0};
    double transition[2] = {0, 0};
};

// Longest time step of the bench, as the characteriser's. At a 1.05 ns slew into hdll nand2_1,
// 5 ps holds the crossings within 0.03 ps of a 0.5 ps step.
constexpr double bench_step = 5e-12;

// One ngspice session a cell: every state of every combinational arc side by side on one ramp,
// each output on its own load, stepped through the points by alter. The windows are the
// characteriser's own, sized from the library's tables.
class BetweenDeck {
public:
    BetweenDeck(const Kit& kit, const Library& library, Bench bench, std::vector<ArcState> states,
                std::vector<BenchPoint> points)
        : kit_(kit), library_(library), bench_(std::move(bench)), states_(std::move(states)),
          points_(std::move(points))
    {
    }

    const std::string& cell() const { return bench_.cell; }
    size_t runs() const { return states_.size() * points_.size(); }

    void write(const std::string& folder) const
    {
        std::string instances;
        for (const auto& state : states_) {
            std::map<std::string, std::string> pins = {{state.pin, "in"}, {bench_.output, "out_" + state.name}};
            for (const auto& [side, high] : state.sides)
                pins[side] = high ? "vpwr" : "vgnd";
            std::string nets = port_nets(bench_, pins);
            instances += "X_" + state.name + " " + nets + bench_.cell + "\n";
            instances += "Cl_" + state.name + " out_" + state.name + " 0 1f\n";
        }

        auto time = [](double value) { return characterise::spice_number(value); };
        auto level = [&](double fraction) { return characterise::spice_number(fraction * kit_.vdd); };
        std::string points;
        for (size_t index = 0; index < points_.size(); ++index) {
            const BenchPoint& point = points_[index];
            double rise = kit_.ramp(point.slew_ns, true);
            double fall = kit_.ramp(point.slew_ns, false);
            double window = settle_window(kit_, library_, bench_.cell, point.slew_ns, point.load_pf);
            double start2 = direct_lead + window;
            double step = std::min({rise / 20, fall / 20, window / 100, bench_step});
            std::string id = std::to_string(index);

            points += "* point " + id + ": " + show(point.slew_ns) + " ns, " + show(point.load_pf) + " pF\n";
            points += "alter @vin[pulse] = [ 0 " + time(kit_.vdd) + " " + time(direct_lead) + " " + time(rise) + " " +
                      time(fall) + " " + time(window - rise) + " 1 ]\n";
            for (const auto& state : states_)
                points += "alter cl_" + state.name + " = " + time(point.load_pf * 1e-12) + "\n";
            points += "tran " + time(step) + " " + time(start2 + window) + " 0 " + time(step) + "\n";
            points += "meas tran in1 when v(in)=" + level(kit_.input_rise) + " rise=1\n";
            points += "meas tran in2 when v(in)=" + level(kit_.input_fall) + " fall=1 td=" + time(start2) + "\n";
            points += "echo \"R " + id + " input in1=$&in1 in2=$&in2 start2=" + time(start2) + "\"\n";
            for (const auto& state : states_) {
                std::string out = "v(out_" + state.name + ")";
                std::string first = state.negative ? "fall" : "rise";
                std::string second = state.negative ? "rise" : "fall";
                auto output_level = [&](const std::string& edge) {
                    return level(edge == "rise" ? kit_.output_rise : kit_.output_fall);
                };
                auto early = [&](const std::string& edge) {
                    return level(edge == "rise" ? kit_.slew_lower_rise : kit_.slew_upper_fall);
                };
                auto late = [&](const std::string& edge) {
                    return level(edge == "rise" ? kit_.slew_upper_rise : kit_.slew_lower_fall);
                };
                std::string td = " td=" + time(start2);
                points += "meas tran out1 when " + out + "=" + output_level(first) + " " + first + "=1\n";
                points += "meas tran early1 when " + out + "=" + early(first) + " " + first + "=1\n";
                points += "meas tran late1 when " + out + "=" + late(first) + " " + first + "=1\n";
                points += "meas tran settle1 find " + out + " at=" + time(start2) + "\n";
                points += "meas tran out2 when " + out + "=" + output_level(second) + " " + second + "=1" + td + "\n";
                points += "meas tran early2 when " + out + "=" + early(second) + " " + second + "=1" + td + "\n";
                points += "meas tran late2 when " + out + "=" + late(second) + " " + second + "=1" + td + "\n";
                points += "let settle2 = " + out + "[length(time) - 1]\n";
                points += "echo \"R " + id + " " + state.name +
                          " out1=$&out1 early1=$&early1 late1=$&late1 settle1=$&settle1"
                          " out2=$&out2 early2=$&early2 late2=$&late2 settle2=$&settle2\"\n";
            }
            points += "destroy all\n";
        }

        characterise::Fields fields = {
            {"cell", bench_.cell},
            {"corner", "tt"},
            {"vdd", characterise::spice_number(kit_.vdd)},
            {"temp", characterise::spice_number(kit_.temperature)},
            {"models", kit_.models},
            {"section", kit_.section},
            {"netlist", bench_.netlist},
            {"instances", instances},
            {"points", points},
        };
        test::write_text(folder + "/direct.cir", characterise::fill_file(root + "/decks/between.cir", fields));
    }

    // Times of every state at every point, [point][state]. An error line, a missing or garbled
    // result, or an output that did not settle on both rails fails the run.
    std::vector<std::vector<EdgeTimes>> read(const std::string& folder) const
    {
        std::string log = folder + "/direct.log";
        std::ifstream in(log);
        if (!in)
            throw std::runtime_error("no " + log);
        std::map<std::pair<size_t, std::string>, std::map<std::string, double>> printed;
        std::string line;
        while (std::getline(in, line)) {
            if (line.rfind("Error", 0) == 0 || line.find("failed") != std::string::npos)
                throw std::runtime_error("ngspice on " + bench_.cell + ": " + line);
            if (line.rfind("R ", 0) != 0)
                continue;
            std::istringstream words(line.substr(2));
            size_t point = 0;
            std::string name;
            if (!(words >> point >> name))
                throw std::runtime_error(log + ": garbled result line " + line);
            auto& fields = printed[{point, name}];
            if (!fields.empty())
                throw std::runtime_error(log + ": second result line of point " + std::to_string(point) + " " +
                                         name);
            std::string word;
            while (words >> word) {
                auto equals = word.find('=');
                if (equals == std::string::npos)
                    throw std::runtime_error(log + ": garbled field " + word);
                fields[word.substr(0, equals)] = number(word.substr(equals + 1), log);
            }
        }

        auto field = [&](size_t point, const std::string& name, const std::string& key) {
            auto found = printed.find({point, name});
            if (found == printed.end() || !found->second.count(key))
                throw std::runtime_error(log + ": point " + std::to_string(point) + " " + name + " printed no " +
                                         key);
            return found->second.at(key);
        };
        std::vector<std::vector<EdgeTimes>> times(points_.size());
        for (size_t point = 0; point < points_.size(); ++point) {
            double input[2] = {field(point, "input", "in1"), field(point, "input", "in2")};
            for (const auto& state : states_) {
                double settled[2] = {field(point, state.name, "settle1"), field(point, state.name, "settle2")};
                double rail[2] = {state.negative ? 0 : kit_.vdd, state.negative ? kit_.vdd : 0};
                for (int edge = 0; edge < 2; ++edge)
                    if (std::fabs(settled[edge] - rail[edge]) > 0.01 * kit_.vdd)
                        throw std::runtime_error(bench_.cell + " " + state.name + " at point " +
                                                 std::to_string(point) + ": the output sat at " +
                                                 show(settled[edge]) + " V after edge " + std::to_string(edge + 1) +
                                                 ", not at " + show(rail[edge]) + " V");
                EdgeTimes edges;
                for (int edge = 0; edge < 2; ++edge) {
                    std::string suffix = std::to_string(edge + 1);
                    bool rising = (edge == 0) != state.negative;
                    int index = rising ? 0 : 1;
                    edges.delay[index] = (field(point, state.name, "out" + suffix) - input[edge]) * 1e9;
                    edges.transition[index] = (field(point, state.name, "late" + suffix) -
                                               field(point, state.name, "early" + suffix)) /
                                              kit_.derate * 1e9;
                }
                times[point].push_back(edges);
            }
        }
        return times;
    }

private:
    const Kit& kit_;
    const Library& library_;
    Bench bench_;
    std::vector<ArcState> states_;
    std::vector<BenchPoint> points_;
};

// Read a canned bench log of one negative state at one point, after one edit of its text
std::vector<std::vector<EdgeTimes>> read_canned(const std::string& from = "", const std::string& to = "")
{
    const Kit& kit = kit_facts("hd");
    Library library(full_library("hd"));
    Bench bench;
    bench.cell = kit.cell("inv_8");
    ArcState state;
    state.pin = "A";
    state.negative = true;
    state.name = "a_1_s0";
    BetweenDeck deck(kit, library, bench, {state}, {{0.1, 0.01, Placing::grid}});
    std::string log = "R 0 input in1=1.0e-10 in2=2.1e-09 start2=2e-09\n"
                      "R 0 a_1_s0 out1=1.3e-10 early1=1.2e-10 late1=1.5e-10 settle1=1e-05 "
                      "out2=2.15e-09 early2=2.13e-09 late2=2.17e-09 settle2=1.8\n";
    if (!from.empty()) {
        size_t found = log.find(from);
        if (found == std::string::npos)
            throw std::runtime_error("the canned log has no '" + from + "'");
        log.replace(found, from.size(), to);
    }
    test::ScratchFolder scratch;
    test::write_text(scratch.file("direct.log"), log);
    return deck.read(scratch.path().string());
}

TEST(BetweenDeck, ReadsEachEdgeOfANegativeState)
{
    // Take the falling output from the first edge and the rising one from the second
    auto times = read_canned();
    ASSERT_EQ(times.size(), 1u);
    ASSERT_EQ(times[0].size(), 1u);
    EXPECT_NEAR(times[0][0].delay[1], 0.030, 1e-12);
    EXPECT_NEAR(times[0][0].transition[1], 0.030, 1e-12);
    EXPECT_NEAR(times[0][0].delay[0], 0.050, 1e-12);
    EXPECT_NEAR(times[0][0].transition[0], 0.040, 1e-12);
}

TEST(BetweenDeck, MissingOrGarbledResultFails)
{
    EXPECT_THROW(read_canned(" out2=2.15e-09", ""), std::runtime_error);
    EXPECT_THROW(read_canned("R 0 input", "R x input"), std::runtime_error);
    EXPECT_THROW(read_canned("early1=1.2e-10", "early1=1.2e-10x"), std::runtime_error);
    EXPECT_THROW(read_canned("R 0 a_1_s0", "Error: &out1: no such variable.\nR 0 a_1_s0"), std::runtime_error);
    EXPECT_THROW(read_canned("R 0 input in1=1.0e-10 in2=2.1e-09 start2=2e-09\n", ""), std::runtime_error);
    EXPECT_THROW(read_canned("R 0 input", "R 0 input in1=1e-10\nR 0 input"), std::runtime_error);
}

TEST(BetweenDeck, OutputOffItsRailFails)
{
    // Let the output end 1 % of the supply short of its rail, then just within it
    EXPECT_THROW(read_canned("settle2=1.8", "settle2=1.78199"), std::runtime_error);
    EXPECT_NO_THROW(read_canned("settle2=1.8", "settle2=1.78201"));
    EXPECT_THROW(read_canned("settle1=1e-05", "settle1=0.01801"), std::runtime_error);
}

// Point a fraction of the way through each interval of an axis, in log terms
std::vector<double> interval_points(const std::vector<double>& axis, double fraction)
{
    std::vector<double> points;
    for (size_t index = 0; index + 1 < axis.size(); ++index)
        points.push_back(axis[index] * std::pow(axis[index + 1] / axis[index], fraction));
    return points;
}

// Arithmetic middle of each interval of an axis
std::vector<double> arithmetic_middles(const std::vector<double>& axis)
{
    std::vector<double> middles;
    for (size_t index = 0; index + 1 < axis.size(); ++index)
        middles.push_back((axis[index] + axis[index + 1]) / 2);
    return middles;
}

// Name of the place of a bench point in its grid cell
std::string placing_name(Placing placing)
{
    switch (placing) {
    case Placing::grid:
        return "on the grid";
    case Placing::geometric_middle:
        return "at geometric middles";
    case Placing::low_load_middle:
        return "at slew middles, 0.4 through the loads";
    }
    throw std::invalid_argument("unknown place of a bench point");
}

TEST_P(Evidence, TablesBetweenGridPoints)
{
    auto started = std::chrono::steady_clock::now();
    const Kit& kit = kit_facts(GetParam());
    Library library(full_library(kit.name));
    test::progress("judge every combinational arc of " + shown(library.path()) +
                   " inside every grid cell, at the geometric middle of both intervals and at the arithmetic"
                   " middle of the slews 0.4 of the way through the loads");

    // Plan one bench a cell: every state of every combinational arc, at two points inside every
    // grid cell and at the four corners of the last slew interval around the middle load. The
    // second point lies where the errors of both axes add up against the least allowance.
    std::vector<BetweenDeck> decks;
    std::vector<std::vector<ArcState>> cell_states;
    std::vector<std::vector<BenchPoint>> cell_points;
    size_t total = 0;
    for (const auto& cell : library.cells()) {
        auto arcs = characterise::enumerate_arcs(kit.document->library().group("cell", cell));
        std::vector<ArcState> states;
        size_t arc_number = 0;
        for (const auto* timing : library.cell(cell).group("pin", library.output(cell)).groups("timing")) {
            if (timing_type(*timing) != "combinational")
                continue;
            std::string pin = timing->text("related_pin");
            std::string when = timing->find_attribute("when") ? timing->text("when") : "";
            const characterise::ArcPlan* plan = nullptr;
            for (const auto& candidate : arcs.arcs)
                if (candidate.input == pin && candidate.when == when &&
                    candidate.type == characterise::TimingType::combinational)
                    plan = &candidate;
            ASSERT_TRUE(plan) << cell << " " << pin << " when '" << when << "' is not an arc of the kit's function";
            const auto& pin_states = arcs.states_of(plan->output, pin);
            bool negative = timing->text("timing_sense") == "negative_unate";
            ASSERT_EQ(negative, plan->sense == characterise::Sense::negative) << cell << " " << pin << " sense";
            ++arc_number;
            for (size_t index : plan->states) {
                const auto& side = pin_states.sensitizing.at(index);
                ArcState state;
                state.timing = timing;
                state.pin = pin;
                state.when = when;
                state.state = side.sides.empty() ? "" : characterise::when_text(side.sides, pin_states.sides);
                state.sides = side.sides;
                state.negative = negative;
                state.name = lower(pin) + "_" + std::to_string(arc_number) + "_s" + std::to_string(index);
                states.push_back(state);
            }
        }
        auto slews = library.slews(cell);
        auto loads = library.loads(cell);
        std::vector<BenchPoint> points;
        for (double slew : interval_points(slews, 0.5))
            for (double load : interval_points(loads, 0.5))
                points.push_back({slew, load, Placing::geometric_middle});
        for (double slew : arithmetic_middles(slews))
            for (double load : interval_points(loads, 0.4))
                points.push_back({slew, load, Placing::low_load_middle});
        size_t load = middle(loads.size());
        for (size_t slew : {slews.size() - 2, slews.size() - 1})
            for (size_t at : {load - 1, load})
                points.push_back({slews[slew], loads[at], Placing::grid});
        total += states.size() * points.size();
        decks.emplace_back(kit, library, make_bench(kit, library, cell, extracted_netlist(kit.name, cell)), states,
                           points);
        cell_states.push_back(states);
        cell_points.push_back(points);
    }
    test::progress(std::to_string(total) + " runs over " + std::to_string(decks.size()) + " cells");

    // Run the cells two at a time, largest first
    test::ScratchFolder scratch;
    std::vector<size_t> order(decks.size());
    for (size_t index = 0; index < order.size(); ++index)
        order[index] = index;
    std::stable_sort(order.begin(), order.end(),
                     [&](size_t a, size_t b) { return decks[a].runs() > decks[b].runs(); });
    std::vector<std::string> folders(decks.size());
    std::vector<std::string> names;
    std::vector<std::string> ordered;
    for (size_t index : order) {
        folders[index] = scratch.file("cell" + std::to_string(index));
        fs::create_directories(folders[index]);
        decks[index].write(folders[index]);
        ordered.push_back(folders[index]);
        names.push_back(decks[index].cell() + ", " + std::to_string(decks[index].runs()) + " runs");
    }
    run_decks(ordered, names);

    // Gather each arc's states at each point and output edge
    using Key = std::tuple<std::string, std::string, std::string, size_t, bool>;
    std::map<Key, BetweenPoint> judged;
    std::map<Key, Placing> placings;
    for (size_t index = 0; index < decks.size(); ++index) {
        auto times = decks[index].read(folders[index]);
        const std::string& cell = decks[index].cell();
        auto slews = library.slews(cell);
        auto loads = library.loads(cell);
        for (size_t point = 0; point < cell_points[index].size(); ++point) {
            const BenchPoint& at = cell_points[index][point];
            for (size_t number = 0; number < cell_states[index].size(); ++number) {
                const ArcState& state = cell_states[index][number];
                for (bool rising : {true, false}) {
                    Key key{cell, state.pin, state.when, point, rising};
                    auto& entry = judged[key];
                    if (entry.what.empty()) {
                        std::string edge = rising ? "rise" : "fall";
                        entry.what = cell + " " + state.pin + (state.when.empty() ? "" : " when " + state.when) +
                                     " " + edge + " at " + show(at.slew_ns) + " ns, " + show(at.load_pf * 1e3) +
                                     " fF" + (at.placing == Placing::grid ? " (grid point)" : "");
                        entry.table_delay = liberty::bilinear(
                            slews, loads, Library::table(*state.timing, "cell_" + edge), at.slew_ns, at.load_pf);
                        entry.table_transition = liberty::bilinear(
                            slews, loads, Library::table(*state.timing, edge + "_transition"), at.slew_ns,
                            at.load_pf);
                        placings[key] = at.placing;
                    }
                    const EdgeTimes& measured = times[point][number];
                    entry.delays.push_back({state.state, measured.delay[rising ? 0 : 1]});
                    entry.transitions.push_back({state.state, measured.transition[rising ? 0 : 1]});
                }
            }
        }
    }

    // Judge every point, and give each table's worst
    std::map<Placing, std::vector<characterise::Pair>> placed;
    std::map<std::string, std::vector<characterise::Pair>> by_table;
    std::vector<std::string> misses;
    for (const auto& [key, point] : judged) {
        auto verdict = judge_between(point);
        std::string edge = std::get<4>(key) ? "rise" : "fall";
        std::string arc = std::get<0>(key) + " " + std::get<1>(key) +
                          (std::get<2>(key).empty() ? "" : " when " + std::get<2>(key));
        for (const auto& [kind, pair] : {std::make_pair("cell_" + edge, verdict.delay),
                                         std::make_pair(edge + "_transition", verdict.transition)}) {
            placed[placings.at(key)].push_back(pair);
            if (placings.at(key) != Placing::grid)
                by_table[arc + " " + kind].push_back(pair);
            if (table_misses(pair))
                misses.push_back(kind + " of " + point.what + ": table " + show(pair.measured * 1e3) +
                                 " ps, ngspice " + show(pair.reference * 1e3) + " ps (state '" + verdict.slowest +
                                 "'), error " + show((pair.measured - pair.reference) * 1e3) + " ps, allowed " +
                                 show(allowed_error(pair.reference, table_fraction, table_floor) * 1e3) + " ps");
        }
    }
    for (const auto& [table, pairs] : by_table) {
        auto worst = characterise::worst_error(pairs, table_fraction, table_floor);
        test::progress(table + ", " + std::to_string(pairs.size()) + " points, worst " + worst.what + ": " +
                       show(worst.error * 1e3) + " ps of " + show(worst.allowed * 1e3) + " ps allowed" +
                       (worst.passed ? "" : ", MISS"));
    }
    for (const auto& miss : misses)
        test::progress("miss: " + miss);
    std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - started;
    for (const auto& [placing, pairs] : placed) {
        auto worst = characterise::worst_error(pairs, table_fraction, table_floor);
        test::progress(kit.name + " " + placing_name(placing) + ": " + std::to_string(pairs.size()) +
                       " values, worst " + worst.what + ": " + show(worst.error * 1e3) + " ps of " +
                       show(worst.allowed * 1e3) + " ps allowed");
    }
    test::progress(kit.name + ": " + std::to_string(misses.size()) + " misses in all, " + show(seconds.count()) +
                   " s");
    EXPECT_TRUE(misses.empty()) << kit.name << ": " << misses.size() << " table values miss 5 % or 2 ps, the first "
                                << misses.front();
}

// Enable pins of a characterised cell, with the kit's output function of each
struct EnablePin {
    std::string cell;
    characterise::InputStates states;
    std::string function;
};

std::vector<EnablePin> enable_pins(const Kit& kit)
{
    std::vector<EnablePin> pins;
    for (const auto& cell : characterised_cells(kit.name)) {
        auto arcs = characterise::enumerate_arcs(kit.document->library().group("cell", cell));
        for (const auto& states : arcs.pins) {
            if (!states.enable)
                continue;
            for (const auto& output : arcs.outputs)
                if (output.name == states.output)
                    pins.push_back({cell, states, output.function});
        }
    }
    if (pins.empty())
        throw std::runtime_error("no cell of the " + run_name() + " run of " + kit.name + " has an enable pin");
    return pins;
}

// Level that the output is driven to in a state of an enable pin, from the kit's function with
// the pin low, since the gate refuses an enable that acts as it rises
bool driven_level(const EnablePin& pin, const characterise::SideState& state)
{
    if (state.sense != characterise::Sense::negative)
        throw std::runtime_error(pin.cell + " " + pin.states.input +
                                 " enables as it rises, which this check cannot run");
    characterise::State levels = state.sides;
    levels[pin.states.input] = false;
    return liberty::Function::parse(pin.function).evaluate(levels);
}

const liberty::Node& disable_timing(const Library& library, const std::string& cell, const std::string& pin)
{
    const liberty::Node* found = nullptr;
    for (const auto* timing : library.timings(cell, pin)) {
        if (timing_type(*timing) != "three_state_disable")
            continue;
        if (found)
            throw std::runtime_error(library.path() + ": " + cell + " has two disable arcs from " + pin);
        found = timing;
    }
    if (!found)
        throw std::runtime_error(library.path() + ": " + cell + " has no three_state_disable arc from " + pin);
    return *found;
}

TEST_P(Evidence, DisableAgainstSecondSimulation)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    for (const auto& pin : enable_pins(kit)) {
        const std::string& cell = pin.cell;
        const std::string& input = pin.states.input;
        const liberty::Node& timing = disable_timing(library, cell, input);
        auto slews = library.disable_slews(cell);
        size_t point = middle(slews.size());
        double slew = slews[point];

        // Check that the transitions are scalar zeros
        for (const std::string kind : {"rise_transition", "fall_transition"})
            EXPECT_EQ(Library::table(timing, kind), std::vector<std::vector<double>>{{0.0}})
                << cell << " " << input << " disable " << kind;

        // Take Liberty's convention: cell_rise is 0 to Z, from an output driven low, and cell_fall 1 to Z
        std::map<std::string, double> written;
        std::map<std::string, const characterise::SideState*> states;
        for (const auto& state : pin.states.sensitizing) {
            std::string kind = driven_level(pin, state) ? "cell_fall" : "cell_rise";
            if (states.count(kind))
                throw std::runtime_error(cell + " " + input + " has two states that give the disable's " + kind +
                                         ", and this check runs one");
            states[kind] = &state;
            written[kind] = library.disable_table(cell, timing, kind).at(point);
        }
        if (states.size() != 2)
            throw std::runtime_error(cell + " " + input + " lacks a state for the disable's cell_rise or cell_fall");

        // Judge the middle slew, where the written edges must lie apart
        bool written_apart = apart(written["cell_rise"], written["cell_fall"], disable_fraction, disable_floor);
        test::progress(cell + " " + input + " disable at slew index " + std::to_string(point) + " (" + show(slew) +
                       " ns): written cell_rise " + show(written["cell_rise"]) + " ns, cell_fall " +
                       show(written["cell_fall"]) + " ns, apart by " +
                       show(std::fabs(written["cell_rise"] - written["cell_fall"])) + " ns against a bound of " +
                       percent(disable_fraction) + " or " + show(disable_floor) + " ns, " +
                       (written_apart ? "apart" : "not apart"));
        EXPECT_TRUE(written_apart) << cell << " " << input << ": the written disable edges at " << slew
                                   << " ns lie within the bound of each other, so a swap cannot show";

        // Hold each output with a source off its driven rail and ramp the enable pin once, straight
        Bench bench = make_bench(kit, library, cell);
        double start = direct_lead;
        double ramp = kit.ramp(slew, true);
        OwnDeck deck;
        deck.name = cell + " " + input + " disable at " + show(slew) + " ns";
        deck.benches = {bench};
        deck.step = std::min(ramp / 50, 1e-12);
        deck.stop = start + ramp + disable_tail;
        auto level = [&](double fraction) { return characterise::spice_number(fraction * kit.vdd); };
        auto time = [](double value) { return characterise::spice_number(value); };
        std::vector<std::string> vectors;
        for (const auto& [kind, state] : states) {
            bool high = driven_level(pin, *state);
            std::string name = kind == "cell_rise" ? "low" : "high";
            std::map<std::string, std::string> nets = {{input, "te_" + name}, {pin.states.output, "z_" + name}};
            for (const auto& [side, side_level] : state->sides)
                nets[side] = side_level ? "vpwr" : "vgnd";
            deck.instances += "Vte_" + name + " te_" + name + " 0 pwl(0 0 " + time(start) + " 0 " +
                              time(start + ramp) + " " + level(1) + ")\n";
            deck.instances += "X_" + name + " " + port_nets(bench, nets) + cell + "\n";
            deck.instances += "Vhold_" + name + " z_" + name + " 0 " + level(high ? 1 - hold_offset : hold_offset) +
                              "\n";
            vectors.push_back("v(te_" + name + ")");
            vectors.push_back("i(vhold_" + name + ")");
        }

        // Write every time point of the run, since the crossings are found here and not by meas
        std::string columns;
        for (const auto& vector : vectors)
            columns += " " + vector;
        deck.measures = ".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata disable.txt" +
                        columns + "\n.endc\n";
        Trace trace = simulate_trace(kit, deck, "disable.txt", vectors);

        // Time each edge from the input's threshold to the driver's turn-off
        std::map<std::string, double> measured;
        for (const auto& [kind, state] : states) {
            bool high = driven_level(pin, *state);
            std::string name = kind == "cell_rise" ? "low" : "high";
            std::string what = cell + " " + input + " " + kind;
            double input_at = 0;
            TurnOff off;
            try {
                input_at = first_rise(trace.time, trace.column("v(te_" + name + ")"), kit.input_rise * kit.vdd);
                off = turn_off(trace.time, trace.column("i(vhold_" + name + ")"), start, high, off_fraction);
            } catch (const std::exception& error) {
                throw std::runtime_error(what + ": " + error.what());
            }
            if (!(input_at > start && input_at < start + ramp))
                throw std::runtime_error(what + ": the input crossed its threshold at " + show(input_at) +
                                         " s, outside its ramp");
            double delay = (off.off - input_at) * 1e9;
            double allowed = allowed_error(written[kind], disable_fraction, disable_floor);
            bool passed = within(delay, written[kind], disable_fraction, disable_floor);
            measured[kind] = delay;
            PinState shown_state{cell, input, characterise::when_text(state->sides, pin.states.sides)};
            test::progress(kind + " (" + (high ? "1 to Z" : "0 to Z") + ", " + describe(shown_state) + "): held at " +
                           level(high ? 1 - hold_offset : hold_offset) + " V, " + show(off.before * 1e6) +
                           " uA before the edge and " + show(off.left * 100) + " % of it at the end; " +
                           "second simulation " + show(delay) + " ns, table " + show(written[kind]) + " ns, error " +
                           show(delay - written[kind]) + " ns of " + show(allowed) + " ns allowed, " +
                           (passed ? "pass" : "miss"));
            EXPECT_TRUE(passed) << what << ": second simulation " << delay << " ns, table " << written[kind] << " ns";
        }

        // Keep the two edges apart in the second simulation too, so that a swap shows
        bool measured_apart = apart(measured["cell_rise"], measured["cell_fall"], disable_fraction, disable_floor);
        test::progress("second simulation: cell_rise " + show(measured["cell_rise"]) + " ns, cell_fall " +
                       show(measured["cell_fall"]) + " ns, apart by " +
                       show(std::fabs(measured["cell_rise"] - measured["cell_fall"])) + " ns, " +
                       (measured_apart ? "apart" : "not apart"));
        EXPECT_TRUE(measured_apart) << cell << " " << input
                                    << ": the simulated disable edges lie within the bound of each other";
    }
}

// States that float a three-state output, with their when strings
std::vector<std::pair<characterise::State, std::string>> disabled_whens(const Kit& kit, const std::string& cell,
                                                                        const std::string& output)
{
    auto arcs = characterise::enumerate_arcs(kit.document->library().group("cell", cell));
    std::vector<std::pair<characterise::State, std::string>> whens;
    for (const auto& state : characterise::disabled_states(arcs, output))
        whens.push_back({state, characterise::when_text(state, arcs.inputs)});
    if (whens.empty())
        throw std::runtime_error(cell + " " + output + " has no state that floats it");
    return whens;
}

// Three-state outputs of the characterised cells, by cell
std::vector<std::pair<std::string, std::string>> three_state_outputs(const Kit& kit)
{
    std::vector<std::pair<std::string, std::string>> outputs;
    for (const auto& cell : characterised_cells(kit.name)) {
        const liberty::Node& kit_cell = kit.document->library().group("cell", cell);
        for (const auto* pin : kit_cell.groups("pin"))
            if (pin->find_attribute("three_state"))
                outputs.push_back({cell, pin->first_name()});
    }
    if (outputs.empty())
        throw std::runtime_error("no cell of the " + run_name() + " run of " + kit.name + " has a three-state output");
    return outputs;
}

TEST_P(Evidence, OutputCapacitanceFromPrintedCharge)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    auto rows = read_capacitance(kit.name);
    for (const auto& [cell, output] : three_state_outputs(kit)) {
        auto slews = library.slews(cell);
        double slew = slews[middle_slew(slews)];

        // Work charge over window voltage for each state that floats the output
        std::vector<characterise::Named> rises;
        std::vector<characterise::Named> falls;
        for (const auto& [state, when] : disabled_whens(kit, cell, output)) {
            const Row& rise = find_row(rows, {cell, output, when}, "disabled", "rise", slew, 0);
            const Row& fall = find_row(rows, {cell, output, when}, "disabled", "fall", slew, 0);
            auto line = printed_line(kit.name, rise);
            if (fall.run != rise.run)
                throw std::runtime_error(cell + " " + output + " when " + when + ": the two edges name other runs");
            double charge1 = line.at("charge1");
            double charge2 = line.at("charge2");
            double rise_ff = std::fabs(charge1) / kit.delay_swing(true) * 1e15;
            double fall_ff = std::fabs(charge2) / kit.delay_swing(false) * 1e15;
            test::progress(cell + " " + output + " when " + when + " at " + show(slew) + " ns (" + rise.run +
                           "): printed charges " + show(charge1) + " and " + show(charge2) + " C over " +
                           show(kit.delay_swing(true)) + " and " + show(kit.delay_swing(false)) + " V give " +
                           show(rise_ff) + " and " + show(fall_ff) + " fF; capacitance.csv " +
                           show(rise.capacitance_ff) + " and " + show(fall.capacitance_ff) + " fF");
            EXPECT_NEAR(rise.charge_fc, charge1 * 1e15, 1e-4 * std::fabs(charge1 * 1e15)) << cell << " " << when;
            EXPECT_NEAR(fall.charge_fc, charge2 * 1e15, 1e-4 * std::fabs(charge2 * 1e15)) << cell << " " << when;
            EXPECT_NEAR(rise.capacitance_ff, rise_ff, 1e-4 * rise_ff) << cell << " " << when;
            EXPECT_NEAR(fall.capacitance_ff, fall_ff, 1e-4 * fall_ff) << cell << " " << when;
            rises.push_back({when, rise_ff});
            falls.push_back({when, fall_ff});
        }

        // Work out the larger state of each edge and compare with the written values
        OutputValues hand = larger_states(rises, falls);
        double rise = library.pin(cell, output, "rise_capacitance") * 1e3;
        double fall = library.pin(cell, output, "fall_capacitance") * 1e3;
        double mean = library.pin(cell, output, "capacitance") * 1e3;
        test::progress("worked rise " + show(hand.rise) + " fF when " + hand.rise_when + ", fall " + show(hand.fall) +
                       " fF when " + hand.fall_when + ", mean " + show(hand.mean) + " fF; Liberty " + show(rise) +
                       ", " + show(fall) + " and " + show(mean) + " fF");
        EXPECT_NEAR(rise, hand.rise, 1e-4 * hand.rise) << cell << " " << output << " rise_capacitance";
        EXPECT_NEAR(fall, hand.fall, 1e-4 * hand.fall) << cell << " " << output << " fall_capacitance";
        EXPECT_NEAR(mean, hand.mean, 1e-4 * hand.mean) << cell << " " << output << " capacitance";

        // Keep the states apart, so that the smaller one taken by mistake shows
        for (const auto& entry : rises) {
            if (entry.name != hand.rise_when) {
                EXPECT_GT(std::fabs(entry.value - rise), 10 * 1e-4 * rise) << cell << " rise when " << entry.name;
            }
        }
        for (const auto& entry : falls) {
            if (entry.name != hand.fall_when) {
                EXPECT_GT(std::fabs(entry.value - fall), 10 * 1e-4 * fall) << cell << " fall when " << entry.name;
            }
        }
    }
}

TEST_P(Evidence, OutputCapacitanceAgainstRcCharge)
{
    const Kit& kit = kit_facts(GetParam());
    Library library(characterised_library(kit.name));
    auto rows = read_capacitance(kit.name);
    for (const auto& [cell, output] : three_state_outputs(kit)) {
        auto slews = library.slews(cell);
        double slew = slews[middle_slew(slews)];

        // Find the state Liberty took for each edge, the larger at the middle slew
        std::vector<characterise::Named> rises;
        std::vector<characterise::Named> falls;
        std::map<std::string, characterise::State> levels;
        for (const auto& [state, when] : disabled_whens(kit, cell, output)) {
            rises.push_back({when, find_row(rows, {cell, output, when}, "disabled", "rise", slew, 0).capacitance_ff});
            falls.push_back({when, find_row(rows, {cell, output, when}, "disabled", "fall", slew, 0).capacitance_ff});
            levels[when] = state;
        }
        OutputValues taken = larger_states(rises, falls);
        double rise_f = library.pin(cell, output, "rise_capacitance") * 1e-12;
        double fall_f = library.pin(cell, output, "fall_capacitance") * 1e-12;

        // Size R so that a capacitor of the written capacitance charges at the middle slew
        double mean_f = (rise_f + fall_f) / 2;
        double span = std::log((1 - kit.slew_lower_rise) / (1 - kit.slew_upper_rise));
        double resistance = slew * 1e-9 * kit.derate / (mean_f * span);
        double shortest = resistance * std::min(rise_f, fall_f) / 2;
        double longest = resistance * std::max(rise_f, fall_f) * 2;
        double start1 = direct_lead;
        double window = 12 * longest;
        double start2 = start1 + window;
        double step = shortest / 200;
        test::progress(cell + " " + output + ": R " + show(resistance) + " ohm, RC " + show(resistance * mean_f) +
                       " s on the mean written capacitance, time step " + show(step) + " s (" +
                       show(shortest / step) + " steps in the shortest RC)");

        // Drive the pin in each state Liberty took, and the written capacitors halved, whole and doubled
        Bench bench = make_bench(kit, library, cell);
        OwnDeck deck;
        deck.name = cell + " " + output + " RC charge";
        deck.benches = {bench};
        deck.step = step;
        deck.stop = start2 + window;
        auto time = [](double value) { return characterise::spice_number(value); };
        auto level = [&](double fraction) { return characterise::spice_number(fraction * kit.vdd); };
        deck.instances += "Vsource source 0 pulse(0 " + level(1) + " " + time(start1) + " 1p 1p " +
                          time(window - 1e-12) + " 1)\n";
        std::vector<std::string> nodes = {"source"};
        std::map<std::string, std::string> pin_node;
        for (const std::string& when : {taken.rise_when, taken.fall_when}) {
            if (pin_node.count(when))
                continue;
            std::string node = "z" + std::to_string(pin_node.size());
            pin_node[when] = node;
            std::map<std::string, std::string> nets = {{output, node}};
            for (const auto& [side, side_level] : levels.at(when))
                nets[side] = side_level ? "vpwr" : "vgnd";
            deck.instances += "R_" + node + " source " + node + " " + characterise::spice_number(resistance) + "\n";
            deck.instances += "X_" + node + " " + port_nets(bench, nets) + cell + "\n";
            nodes.push_back(node);
        }
        const std::vector<std::pair<std::string, double>> factors = {{"half", 0.5}, {"whole", 1}, {"double", 2}};
        const std::vector<std::pair<std::string, double>> written_values = {{"rise", rise_f}, {"fall", fall_f}};
        for (const auto& [edge, farads] : written_values)
            for (const auto& [label, factor] : factors) {
                std::string node = "c_" + edge + "_" + label;
                deck.instances += "R_" + node + " source " + node + " " + characterise::spice_number(resistance) + "\n";
                deck.instances += "C_" + node + " " + node + " 0 " + characterise::spice_number(factor * farads) + "\n";
                nodes.push_back(node);
            }
        for (const auto& node : nodes) {
            deck.measures += ".meas tran up_" + node + " when v(" + node + ")=" + level(kit.input_rise) + " rise=1\n";
            deck.measures += ".meas tran down_" + node + " when v(" + node + ")=" + level(kit.input_fall) +
                             " fall=1 td=" + time(start2) + "\n";
            deck.measures += ".meas tran top_" + node + " find v(" + node + ") at=" + time(start2) + "\n";
            deck.measures += ".meas tran bottom_" + node + " find v(" + node + ") at=" + time(deck.stop - 2 * step) +
                             "\n";
        }
        auto values = simulate(kit, deck);
        auto need = DirectRun::need;

        // Check that every node reached both rails
        for (const auto& node : nodes) {
            double top = need(values, "top_" + node);
            double bottom = need(values, "bottom_" + node);
            if (rail_offset(top, true, kit.vdd) > 0.01 || rail_offset(bottom, false, kit.vdd) > 0.01)
                throw std::runtime_error(deck.name + ": " + node + " sat at " + show(top) + " and " + show(bottom) +
                                         " V, not at both rails");
        }

        // Compare the times to the delay threshold, counted from the source's own crossing
        for (const auto& [edge, when] : {std::make_pair(std::string("rise"), taken.rise_when),
                                         std::make_pair(std::string("fall"), taken.fall_when)}) {
            std::string measure = edge == "rise" ? "up_" : "down_";
            double source = need(values, measure + "source");
            auto delay = [&](const std::string& node) { return need(values, measure + node) - source; };
            double pin_time = delay(pin_node.at(when));
            double halved = delay("c_" + edge + "_half");
            double whole = delay("c_" + edge + "_whole");
            double doubled = delay("c_" + edge + "_double");
            ChargeVerdict verdict = judge_charge(pin_time, whole, halved, doubled, charge_fraction);
            double written = edge == "rise" ? rise_f : fall_f;
            test::progress(cell + " " + output + " " + edge + " when " + when + ": pin " + show(pin_time * 1e12) +
                           " ps; written " + edge + "_capacitance " + show(written * 1e15) + " fF " +
                           show(whole * 1e12) + " ps (" + percent(verdict.error) + ", " +
                           (verdict.matches ? "pass" : "miss") + "), halved " + show(halved * 1e12) + " ps (" +
                           percent(verdict.half_error) + "), doubled " + show(doubled * 1e12) + " ps (" +
                           percent(verdict.double_error) + "); bound " + percent(charge_fraction));
            EXPECT_TRUE(verdict.matches) << cell << " " << output << " " << edge << "_capacitance " << written * 1e15
                                         << " fF charges in " << whole << " s, the pin in " << pin_time << " s";
            EXPECT_TRUE(verdict.half_misses)
                << cell << " " << output << " " << edge << ": a halved capacitor passes";
            EXPECT_TRUE(verdict.double_misses)
                << cell << " " << output << " " << edge << ": a doubled capacitor passes";
        }
    }
}

TEST_P(Evidence, CapacitanceAgainstKitMedian)
{
    const Kit& kit = kit_facts(GetParam());
    const liberty::Node& kit_library = kit.document->library();
    double kit_unit = liberty::capacitive_load_unit(kit_library);

    std::string folder = build_folder() + "/reports";
    fs::create_directories(folder);
    std::string path = folder + "/capacitance-vs-kit-" + kit.name + ".txt";
    std::ofstream report(path);
    report << "# Generated by chalk_evidence (Evidence.CapacitanceAgainstKitMedian); rerun it rather than edit.\n"
           << "# Measured pin capacitance against " << shown(kit.liberty) << ", relative error, bins of 5 %\n";

    for (const auto& [label, library_path] :
         std::vector<std::pair<std::string, std::string>>{{run_name(), characterised_library(kit.name)},
                                                          {"full", full_library(kit.name)}}) {
        Library library(library_path);
        report << "\n" << label << " library " << shown(library_path) << "\n";
        for (const std::string attribute : {"rise_capacitance", "fall_capacitance"}) {
            std::vector<characterise::Pair> pairs;
            for (const auto& cell : library.cells()) {
                const liberty::Node* kit_cell = kit_library.find_group("cell", cell);
                if (!kit_cell)
                    throw std::runtime_error(kit.liberty + " has no cell " + cell);

                // Judge every input, and an output that carries a capacitance of its own
                auto pins = library.pins(cell, "input");
                for (const auto& output : library.pins(cell, "output"))
                    if (library.cell(cell).group("pin", output).find_attribute(attribute))
                        pins.push_back(output);
                for (const auto& pin : pins) {
                    double measured = library.pin(cell, pin, attribute) * 1e-12;
                    KitCapacitance kit_value = kit_capacitance(kit_cell->group("pin", pin), attribute);
                    double reference = kit_value.value * kit_unit;
                    pairs.push_back({cell + "/" + pin, measured, reference});
                    std::string line = cell + "/" + pin + " " + attribute + " " + show(measured * 1e15) + " fF, kit " +
                                       show(reference * 1e15) + " fF" +
                                       (kit_value.attribute == attribute
                                            ? ""
                                            : " (the kit gives " + kit_value.attribute + " only)") +
                                       ", " + percent(measured / reference - 1);
                    report << "  " << line << "\n";
                    if (kit_value.attribute != attribute)
                        test::progress(kit.name + " " + label + " " + line);
                }
            }
            double median = characterise::median_relative_error(pairs);
            std::string histogram = characterise::error_histogram(pairs, 0.05);
            report << attribute << ": " << pairs.size() << " pins, median " << percent(median) << "\n" << histogram;
            test::progress(kit.name + " " + label + " " + attribute + ", " + std::to_string(pairs.size()) +
                           " pins, median error " + percent(median) + "\n" + histogram);
            EXPECT_LE(std::fabs(median), kit_median_limit) << kit.name << " " << label << " " << attribute;
        }
    }
    report.close();
    if (!report)
        throw std::runtime_error("cannot write " + path);
    test::progress("wrote " + path);
}

INSTANTIATE_TEST_SUITE_P(Kits, Evidence, ::testing::Values("hd", "hdll"), [](const auto& info) { return info.param; });

class AfterSignoff : public ::testing::TestWithParam<std::string> {};

TEST_P(AfterSignoff, NetlistIsTheOneSignoffSimulates)
{
    const std::string& kit = GetParam();
    for (const auto& cell : characterised_cells(kit)) {
        std::string included = included_netlist(kit, cell);
        std::string simulated = build_folder() + "/signoff/" + kit + "-sample/netlists/" + cell + ".spice";
        test::progress("comparing " + included + " with " + simulated);
        ASSERT_TRUE(fs::exists(included)) << "no " << included;
        ASSERT_TRUE(fs::exists(simulated)) << "no " << simulated << "; run signoff first";
        EXPECT_EQ(test::read_text(included), test::read_text(simulated)) << cell;
    }
}

INSTANTIATE_TEST_SUITE_P(Kits, AfterSignoff, ::testing::Values("hd", "hdll"),
                         [](const auto& info) { return info.param; });

} // namespace
