// Evidence for figures that sign-off does not simulate again
#include "char/arcs.hpp"
#include "char/checks.hpp"
#include "char/jobs.hpp"
#include "char/kit.hpp"
#include "char/template.hpp"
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

// Fields of the result line that a capacitance row names, read from the session log
std::map<std::string, double> printed_line(const std::string& kit, const Row& row)
{
    std::smatch match;
    static const std::regex run_pattern(R"((\S+) (\S+) point (\d+))");
    if (!std::regex_match(row.run, match, run_pattern))
        throw std::runtime_error("garbled run reference: " + row.run);
    std::string log = char_folder(kit) + "/" + match[1].str();
    std::string label = match[2];
    std::string prefix = "R " + row.kind + " " + match[3].str() + " ";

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

    std::vector<double> slews(const std::string& name) const { return axis(name, "index_1"); }
    std::vector<double> loads(const std::string& name) const { return axis(name, "index_2"); }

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

    std::vector<double> axis(const std::string& name, const std::string& index) const
    {
        const auto& lut = document_.library().group("lu_table_template", "delay_" + name);
        const liberty::Node* attribute = lut.find_attribute(index);
        if (!attribute)
            throw std::runtime_error(path_ + ": template delay_" + name + " has no " + index);
        auto values = numbers(*attribute);
        if (values.size() < 2)
            throw std::runtime_error(path_ + ": template delay_" + name + " has a short " + index);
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

// One instance of the direct deck: a cell with its own ramp, load and side levels. A clamped
// output is held at its rail by a source that flips between the edges; a still output is left
// free on a tiny load, for a side state in which it does not follow the pin.
struct Instance {
    std::string name;
    std::string cell;
    std::string pin = "A";
    characterise::State sides;
    double slew_ns = 0;
    double load_pf = 0;
    bool clamped = false;
    bool still = false;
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
    double start1() const { return 20e-12; }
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
            if (instance.clamped) {
                double flip = start1() + rise + (window_ - rise) / 2;
                std::string first = characterise::spice_number(instance.starts_high ? kit_.vdd : 0);
                std::string second = characterise::spice_number(instance.starts_high ? 0 : kit_.vdd);
                instances += "Vclamp_" + name + " " + out + " 0 pwl(0 " + first + " " + time(flip) + " " + first + " " +
                             time(flip + 10e-12) + " " + second + " 1 " + second + ")\n";
            } else {
                instances += "Cl_" + name + " " + out + " 0 " + characterise::spice_number(instance.load_pf * 1e-12) +
                             "\n";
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
            if (instance.clamped)
                continue;
            auto level = [&](double fraction) { return characterise::spice_number(fraction * kit_.vdd); };
            if (instance.still) {
                measures += ".meas tran settle1_" + name + " find v(" + out + ") at=" + time(start2()) + "\n";
                measures += ".meas tran settle2_" + name + " find v(" + out + ") at=" + time(stop() - 2 * step) + "\n";
                continue;
            }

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
        std::string log = folder + "/direct.log";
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
                throw std::runtime_error("ngspice on " + cells() + ": " + line);
        }

        // Check that every free output settled on a rail, and that a still one stayed on it
        for (const auto& instance : instances_) {
            if (instance.clamped)
                continue;
            double first = need(values, "settle1_" + instance.name);
            double second = need(values, "settle2_" + instance.name);
            auto railed = [&](double volts) {
                return std::min(std::fabs(volts), std::fabs(volts - kit_.vdd)) <= 0.01 * kit_.vdd;
            };
            if (instance.still) {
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

// Run ngspice on each deck, two at a time, and read each run's measures
std::vector<std::map<std::string, double>> simulate(const std::vector<DirectRun>& runs,
                                                    const test::ScratchFolder& scratch)
{
    std::vector<std::string> folders;
    for (size_t index = 0; index < runs.size(); ++index) {
        folders.push_back(scratch.file("run" + std::to_string(index)));
        fs::create_directories(folders.back());
        runs[index].write(folders.back());
    }

    std::vector<int> statuses(runs.size(), -1);
    std::atomic<size_t> next{0};
    auto worker = [&]() {
        for (size_t index = next++; index < runs.size(); index = next++) {
            size_t count = runs[index].instances().size();
            std::string what = std::to_string(count) + " instance" + (count == 1 ? "" : "s") + " of " +
                               runs[index].cells();
            test::progress("ngspice -b on " + what);
            auto started = std::chrono::steady_clock::now();
            std::string command = "cd '" + folders[index] +
                                  "' && OMP_NUM_THREADS=1 timeout 600 ngspice -b direct.cir > direct.log 2>&1";
            statuses[index] = std::system(command.c_str());
            std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - started;
            test::progress("ngspice done in " + show(seconds.count()) + " s on " + what);
        }
    };
    std::vector<std::thread> threads;
    for (size_t count = 0; count < std::min<size_t>(2, runs.size()); ++count)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();

    std::vector<std::map<std::string, double>> values;
    for (size_t index = 0; index < runs.size(); ++index) {
        std::string log = folders[index] + "/direct.log";
        if (statuses[index] != 0)
            throw std::runtime_error("ngspice failed on " + runs[index].cells() + ":" + log_tail(log));
        values.push_back(runs[index].read(folders[index]));
    }
    return values;
}

std::map<std::string, double> simulate(const DirectRun& run)
{
    test::ScratchFolder scratch;
    return simulate(std::vector<DirectRun>{run}, scratch).front();
}

// Settling window, sized as the characteriser sizes its own
double settle_window(const Kit& kit, const Library& library, const std::string& cell, double slew_ns, double load_pf)
{
    auto slews = library.slews(cell);
    auto loads = library.loads(cell);
    double transition = 0;
    for (const auto& pin : library.pins(cell, "input"))
        for (const auto* timing : library.timings(cell, pin))
            for (const std::string kind : {"rise_transition", "fall_transition"})
                transition = std::max(transition,
                                      liberty::bilinear(slews, loads, Library::table(*timing, kind), slew_ns, load_pf));
    double ramp = std::max(kit.ramp(slew_ns, true), kit.ramp(slew_ns, false));
    return ramp + 0.2e-9 + 6 * transition * 1e-9 * kit.derate;
}

// Index of the middle point, taken from above for an even count
size_t middle(size_t count)
{
    return count / 2;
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
        size_t slew = middle(slews.size());
        size_t load = middle(loads.size());
        for (const auto& pin : library.pins(cell, "input")) {
            auto timings = library.timings(cell, pin);
            if (timings.size() < 2)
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
    Instance free{"free", cell, "A", {}, slew, load, false};
    Instance clamped{"clamped", cell, "A", {}, slew, 0, true};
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
    double slew = slews[middle(slews.size())];
    double load = library.pin(cell, "Y", "max_capacitance");
    double limit = library.pin(cell, "Y", "max_transition");

    Instance instance{"limit", cell, "A", {}, slew, load, false};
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

// One kind of capacitance case of a pin in one side state
struct SideCase {
    PinState state;
    characterise::State sides;
    std::string kind;
    bool starts_high = true;
};

// Every case that capacitance.csv must hold for a cell, from the kit's function and the screen:
// switching in each sensitizing state the screen kept, held in every sensitizing state, and
// insensitive in every other state
std::vector<SideCase> side_cases(const Kit& kit, const std::string& cell,
                                 const std::map<std::pair<std::string, std::string>, Screen>& screens,
                                 std::vector<PinState>& dropped)
{
    const liberty::Node& kit_cell = kit.document->library().group("cell", cell);
    auto arcs = characterise::enumerate_arcs(kit_cell);
    std::vector<SideCase> cases;
    for (const auto& states : arcs.pins) {
        if (states.enable)
            throw std::runtime_error(cell + " " + states.input + " switches three_state, which this gate does not plan");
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
                cases.push_back({pin_state, state.sides, "switching", high});
            else
                dropped.push_back(pin_state);
            cases.push_back({pin_state, state.sides, "held", high});
        }
        for (const auto& sides : states.insensitive) {
            characterise::State levels = sides;
            levels[states.input] = false;
            cases.push_back({{cell, states.input, when(sides)}, sides, "insensitive", function.evaluate(levels)});
        }
    }
    return cases;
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
    out << "# Input capacitance off the grid\n\n"
        << "Generated by chalk_evidence in full mode from `make libs` (Evidence.CapacitanceOffTheGridEveryPin); "
           "rerun it rather than edit.\n"
        << "Run of " << stamp << ".\n\n"
        << "Every capacitance case of every side state in the full characterisation (switching over slew and load, "
           "held and insensitive over slew) is compared with a direct ngspice run of its own at the middle of the "
           "first, the middle and the last grid interval. A case passes within "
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
        planned[cell] = side_cases(kit, cell, screens, dropped);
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
                         " switching, " + std::to_string(kinds["held"]) + " held and " +
                         std::to_string(kinds["insensitive"]) + " insensitive cases, each judged for both edges at " +
                         "three points. The screen dropped " + std::to_string(dropped.size()) + " states.";
    test::progress(counts);

    // Plan one deck an interval, every cell side by side. A deck a cell would run the first
    // interval's fine time step over the last interval's long window, which took twice as long.
    std::vector<DirectRun> runs;
    std::vector<OffGridCase> comparisons;
    for (size_t point = 0; point < 3; ++point) {
        std::vector<Instance> instances;
        double window = 0;
        for (const auto& bench : benches) {
            const std::string& cell = bench.cell;
            auto slews = library.slews(cell);
            auto loads = library.loads(cell);
            size_t slew = std::vector<size_t>{0, (slews.size() - 1) / 2, slews.size() - 2}[point];
            size_t load = std::vector<size_t>{0, (loads.size() - 1) / 2, loads.size() - 2}[point];
            double slew_ns = (slews[slew] + slews[slew + 1]) / 2;
            double load_pf = (loads[load] + loads[load + 1]) / 2;
            std::map<std::string, int> numbers;
            for (const auto& entry : planned.at(cell)) {
                Instance instance;
                std::string stem = lower(cell.substr(kit.prefix.size()) + "_" + entry.state.pin);
                instance.name = stem + "_" + entry.kind.substr(0, 1) + std::to_string(numbers[stem + entry.kind]++);
                instance.cell = cell;
                instance.pin = entry.state.pin;
                instance.sides = entry.sides;
                instance.slew_ns = slew_ns;
                instance.clamped = entry.kind == "held";
                instance.still = entry.kind == "insensitive";
                instance.starts_high = entry.starts_high;

                // Load only the switching output; the characteriser leaves 1 aF on a still one
                instance.load_pf = entry.kind == "switching" ? load_pf : entry.kind == "insensitive" ? 1e-6 : 0;
                instances.push_back(instance);
                window = std::max(window, settle_window(kit, library, cell, slew_ns, std::max(instance.load_pf,
                                                                                                 loads.front())));
                for (const std::string edge : {"rise", "fall"})
                    comparisons.push_back({entry, edge, runs.size(), instance.name, slew_ns, instance.load_pf});
            }
        }
        runs.emplace_back(kit, benches, instances, window);
    }
    test::ScratchFolder scratch;
    auto values = simulate(runs, scratch);

    // Compare each direct value with the interpolated case
    std::map<std::string, std::vector<characterise::Pair>> pairs;
    std::map<std::string, std::vector<characterise::Pair>> by_kind;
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
        test::progress(what + ": delay window table " + show(delay_table) + " fF, direct " + show(delay_direct) +
                       " fF; slew window table " + show(slew_table) + " fF, direct " + show(slew_direct) + " fF");
    }
    for (const auto& [kind, list] : by_kind) {
        auto worst = characterise::worst_error(list, off_grid_fraction, off_grid_floor);
        test::progress(kit.name + " " + kind + " cases, both windows, worst " + worst.what + ": " +
                       show(worst.error * 1e15) + " fF of " + show(worst.allowed * 1e15) + " fF allowed");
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
           << "# Measured input pin capacitance against " << shown(kit.liberty) << ", relative error, bins of 5 %\n";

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
                for (const auto& pin : library.pins(cell, "input")) {
                    double measured = library.pin(cell, pin, attribute) * 1e-12;
                    double reference = kit_cell->group("pin", pin).number(attribute) * kit_unit;
                    pairs.push_back({cell + "/" + pin, measured, reference});
                    report << "  " << cell << "/" << pin << " " << attribute << " " << show(measured * 1e15)
                           << " fF, kit " << show(reference * 1e15) << " fF, "
                           << percent(measured / reference - 1) << "\n";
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
