// Netlist, constraints, parasitics and deck of the path
#include "path/writer.hpp"

#include "char/kit.hpp"
#include "char/kitlib.hpp"
#include "char/template.hpp"
#include "char/views.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "liberty/table.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace chalk::path {

namespace {

namespace fs = std::filesystem;

// Quiet time before the rise launch
constexpr double lead_time = 1e-9;

// Launches stand this many library path delays apart, and the run ends as
// long after the fall launch
constexpr double settle_factor = 10;

// Largest simulator step
constexpr double max_step = 1e-12;

std::string number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::string lower(std::string text)
{
    for (auto& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

struct SupplyPin {
    std::string pin;
    std::string type;
    std::string node;
    double volts = 0;
};

struct Design {
    PathFile path;
    characterise::Kit kit;
    liberty::Document document;
    liberty::Header header;
    characterise::Thresholds thresholds;
    double vdd = 0;
    std::vector<StageCell> cells;
    std::vector<PathPin> pins;
    std::map<std::string, std::vector<std::string>> ports;
    std::map<std::string, std::vector<SupplyPin>> supplies;
    double path_delay = 0;
};

const liberty::Node& library_of(const Design& design)
{
    return design.document.library();
}

// Net into stage INDEX, at the entry pin
std::string entry_net(std::size_t index)
{
    return index == 0 ? "path_in" : net_name(index - 1);
}

std::string output_net(const Design& design, std::size_t index)
{
    return index + 1 == design.path.stages.size() ? "path_out" : net_name(index);
}

// Supply pins of a cell at the library's voltages
std::vector<SupplyPin> supply_pins(const Design& design, const StageCell& cell)
{
    const auto& library = library_of(design);
    std::map<std::string, double> voltages;
    for (const auto& child : library.children) {
        if (child->kind != liberty::Kind::complex_attribute || child->name != "voltage_map")
            continue;
        auto volts = child->values.size() == 2 ? child->values[1].to_number() : std::nullopt;
        if (!volts)
            throw WriteError(liberty::describe(*child) + " is not voltage_map(NAME, VOLTS)");
        voltages[child->values[0].text()] = *volts * design.header.units.voltage_unit;
    }

    std::vector<SupplyPin> pins;
    for (const auto* pg : cell.group->groups("pg_pin")) {
        SupplyPin pin{pg->first_name(), pg->find_attribute("pg_type") ? pg->text("pg_type") : "", "", 0};
        double expected = 0;
        if (pin.type == "primary_power" || pin.type == "nwell")
            expected = design.vdd;
        else if (pin.type != "primary_ground" && pin.type != "pwell")
            throw WriteError(cell.cell + " pg_pin " + pin.pin + " has pg_type '" + pin.type +
                             "', and only primary_power, primary_ground, nwell and pwell are supplied");

        // Take the voltage_map level when the pin names one
        if (pg->find_attribute("voltage_name")) {
            std::string name = pg->text("voltage_name");
            auto found = voltages.find(name);
            if (found == voltages.end())
                throw WriteError(cell.cell + " pg_pin " + pin.pin + " names voltage " + name +
                                 ", which no voltage_map gives");
            if (std::fabs(found->second - expected) > 1e-9)
                throw WriteError(cell.cell + " pg_pin " + pin.pin + " is " + pin.type + " at " +
                                 number(found->second) + " V, and nom_voltage is " + number(design.vdd) + " V");
            pin.node = lower(name);
        } else {
            pin.node = lower(pin.pin);
        }
        pin.volts = expected;
        pins.push_back(pin);
    }
    return pins;
}

std::string supply_node(const Design& design, const StageCell& cell, const std::string& type)
{
    for (const auto& pin : design.supplies.at(cell.cell))
        if (pin.type == type)
            return pin.node;
    throw WriteError(cell.cell + " has no " + type + " pg_pin to tie to");
}

// Check a netlist's ports against the cell's pins
std::vector<std::string> netlist_ports(const Design& design, const StageCell& cell, const std::string& netlist)
{
    auto ports = characterise::subckt_ports(netlist, cell.cell);
    std::set<std::string> pins;
    for (const auto* pin : cell.group->groups("pin"))
        pins.insert(pin->first_name());
    for (const auto& supply : design.supplies.at(cell.cell))
        pins.insert(supply.pin);

    std::set<std::string> seen;
    for (const auto& port : ports) {
        if (!pins.count(port))
            throw WriteError(netlist + ": port " + port + " of " + cell.cell + " is no pin of the library's cell");
        if (!seen.insert(port).second)
            throw WriteError(netlist + ": port " + port + " of " + cell.cell + " is given twice");
    }
    for (const auto& pin : pins)
        if (!seen.count(pin))
            throw WriteError(netlist + ": " + cell.cell + " lacks port " + pin + " of the library's cell");
    return ports;
}

// Estimate the path delay from the slowest entry arcs of the library
double library_path_delay(const Design& design)
{
    const auto& library = library_of(design);
    const auto& units = design.header.units;
    double slew = design.path.input_slew_ns * 1e-9 / units.time_unit;
    double total = 0;
    for (std::size_t index = 0; index < design.cells.size(); ++index) {
        const StageCell& cell = design.cells[index];
        const Stage& stage = design.path.stages[index];
        double load_ff = design.path.output_load_ff;
        if (stage.net) {
            const StageCell& next = design.cells[index + 1];
            const auto& pin = next.group->group("pin", design.path.stages[index + 1].entry);
            load_ff = stage.net->capacitance_ff + pin.number("capacitance") * units.capacitive_load_unit * 1e15;
        }
        double load = load_ff * 1e-15 / units.capacitive_load_unit;

        double delay = 0;
        double transition = 0;
        for (const auto* timing : entry_arcs(cell, stage)) {
            auto value = [&](const char* kind) {
                auto table = liberty::read_table(library, liberty::find_table(*timing, kind), cell.cell, stage.output);
                return liberty::lookup(table, slew, load);
            };
            delay = std::max({delay, value("cell_rise"), value("cell_fall")});
            transition = std::max({transition, value("rise_transition"), value("fall_transition")});
        }
        total += delay;
        slew = transition;
    }
    if (!(total > 0))
        throw WriteError(design.path.file + ": the library gives the path no delay to space the launches by");
    return total * units.time_unit;
}

Design read_design(const WriteRequest& request)
{
    Design design;
    design.path = read_path_file(request.path_file);
    design.kit = characterise::read_kit(request.kit_file);
    design.document = liberty::read_file(request.library);
    design.header = liberty::read_header(design.document);
    design.thresholds = characterise::kit_thresholds(design.header);
    design.vdd = design.header.nom_voltage * design.header.units.voltage_unit;

    // Refuse a kit without the corner before anything is written
    design.kit.corner(request.corner);

    // Check every stage against the library
    const auto& library = library_of(design);
    for (std::size_t index = 0; index < design.path.stages.size(); ++index) {
        const Stage& stage = design.path.stages[index];
        StageCell cell = stage_cell(library, design.kit.prefix, stage, index);
        entry_arc(cell, stage);
        design.cells.push_back(cell);
    }
    design.pins = path_pins(design.path, design.cells);

    // Take each cell's supplies and netlist ports
    for (const auto& cell : design.cells) {
        if (design.ports.count(cell.cell))
            continue;
        design.supplies[cell.cell] = supply_pins(design, cell);
        std::string netlist = (fs::absolute(request.netlists) / (cell.cell + ".spice")).lexically_normal().string();
        design.ports[cell.cell] = netlist_ports(design, cell, netlist);
    }
    design.path_delay = library_path_delay(design);
    return design;
}

std::string verilog_text(const Design& design)
{
    std::ostringstream out;
    std::size_t count = design.path.stages.size();
    out << "// Timed path of " << count << " " << design.kit.name << " cells, written by chalk-table path-write\n";
    out << "module path (path_in, path_out);\n";
    out << "  input path_in;\n";
    out << "  output path_out;\n";
    out << "  wire";
    for (std::size_t index = 0; index + 1 < count; ++index)
        out << (index ? ", " : " ") << net_name(index);
    out << ";\n\n";

    for (std::size_t index = 0; index < count; ++index) {
        const Stage& stage = design.path.stages[index];
        const StageCell& cell = design.cells[index];
        State ties = tie_state(stage.ties);
        out << "  " << cell.cell << " " << cell.instance << " (";
        bool first = true;
        for (const auto* pin : cell.group->groups("pin")) {
            std::string name = pin->first_name();
            std::string net;
            if (name == stage.entry)
                net = entry_net(index);
            else if (name == stage.output)
                net = output_net(design, index);
            else if (ties.count(name))
                net = ties.at(name) ? "1'b1" : "1'b0";
            else
                continue;
            out << (first ? "" : ", ") << "." << name << "(" << net << ")";
            first = false;
        }
        out << ");\n";
    }
    out << "endmodule\n";
    return out.str();
}

std::string sdc_text(const Design& design)
{
    const auto& units = design.header.units;
    double time = 1e-9 / units.time_unit;
    double capacitance = 1e-15 / units.capacitive_load_unit;
    std::ostringstream out;
    out << "# Path constraints in the library units, time " << number(units.time_unit) << " s and capacitance "
        << number(units.capacitive_load_unit) << " F\n";
    out << "create_clock -name virtual -period " << number(10 * time) << "\n";
    out << "set_input_delay 0 -clock virtual [get_ports path_in]\n";
    out << "set_output_delay 0 -clock virtual [get_ports path_out]\n";
    out << "set_input_transition " << number(design.path.input_slew_ns * time) << " [get_ports path_in]\n";
    out << "set_load " << number(design.path.output_load_ff * capacitance) << " [get_ports path_out]\n";
    return out.str();
}

std::string spef_text(const Design& design)
{
    std::ostringstream out;
    out << "*SPEF \"IEEE 1481-1998\"\n"
        << "*DESIGN \"path\"\n"
        << "*DATE \"\"\n"
        << "*VENDOR \"chalk-table\"\n"
        << "*PROGRAM \"chalk-table path-write\"\n"
        << "*VERSION \"1\"\n"
        << "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n"
        << "*DIVIDER /\n"
        << "*DELIMITER :\n"
        << "*BUS_DELIMITER [ ]\n"
        << "*T_UNIT 1 NS\n"
        << "*C_UNIT 1 FF\n"
        << "*R_UNIT 1 OHM\n"
        << "*L_UNIT 1 HENRY\n";

    for (std::size_t index = 0; index + 1 < design.path.stages.size(); ++index) {
        const Net& net = *design.path.stages[index].net;
        const StageCell& driver = design.cells[index];
        const StageCell& load = design.cells[index + 1];
        std::string from = driver.instance + ":" + design.path.stages[index].output;
        std::string to = load.instance + ":" + design.path.stages[index + 1].entry;
        double half = net.capacitance_ff / 2;
        out << "\n*D_NET " << net_name(index) << " " << number(net.capacitance_ff) << "\n"
            << "*CONN\n"
            << "*I " << from << " O *D " << driver.cell << "\n"
            << "*I " << to << " I *D " << load.cell << "\n"
            << "*CAP\n"
            << "1 " << from << " " << number(half) << "\n"
            << "2 " << to << " " << number(half) << "\n"
            << "*RES\n"
            << "1 " << from << " " << to << " " << number(net.resistance_ohm) << "\n"
            << "*END\n";
    }
    return out.str();
}

// Full ramp of the input source for one edge
double ramp(const Design& design, bool rising)
{
    const auto& thresholds = design.thresholds;
    double span = rising ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                         : thresholds.slew_upper_fall - thresholds.slew_lower_fall;
    return design.path.input_slew_ns * 1e-9 * thresholds.derate / span;
}

std::string deck_text(const Design& design, const WriteRequest& request, WriteResult& result)
{
    using characterise::spice_number;
    const auto& thresholds = design.thresholds;
    std::ostringstream out;
    out << "* chalk-table path: " << design.path.stages.size() << " " << design.kit.name << " cells at "
        << request.corner << ", " << spice_number(design.vdd) << " V, " << spice_number(design.header.nom_temperature)
        << " C\n";
    out << ".lib \"" << design.kit.models << "\" " << design.kit.corner(request.corner).section << "\n";
    std::set<std::string> included;
    for (const auto& cell : design.cells) {
        if (!included.insert(cell.cell).second)
            continue;
        out << ".include \"" << (fs::absolute(request.netlists) / (cell.cell + ".spice")).lexically_normal().string()
            << "\"\n";
    }
    out << ".temp " << spice_number(design.header.nom_temperature) << "\n";
    out << ".option method=gear reltol=1e-4 chgtol=1e-16\n";

    // Supplies
    std::map<std::string, double> nodes;
    for (const auto& [cell, pins] : design.supplies)
        for (const auto& pin : pins)
            nodes[pin.node] = pin.volts;
    out << "\n* Supplies\n";
    for (const auto& [node, volts] : nodes)
        out << "V" << node << " " << node << " 0 " << spice_number(volts) << "\n";

    // Launch times
    double gap = settle_factor * design.path_delay;
    result.rise_launch = lead_time;
    result.fall_launch = result.rise_launch + ramp(design, true) + gap;
    result.stop = result.fall_launch + ramp(design, false) + gap;
    out << "\n* Input ramps, " << spice_number(gap) << " s apart (" << number(settle_factor)
        << " times the library's path delay)\n";
    out << "Vpath_in path_in 0 pwl(0 0 " << spice_number(result.rise_launch) << " 0 "
        << spice_number(result.rise_launch + ramp(design, true)) << " " << spice_number(design.vdd) << " "
        << spice_number(result.fall_launch) << " " << spice_number(design.vdd) << " "
        << spice_number(result.fall_launch + ramp(design, false)) << " 0)\n";

    // Stages
    out << "\n* Stages\n";
    for (std::size_t index = 0; index < design.cells.size(); ++index) {
        const Stage& stage = design.path.stages[index];
        const StageCell& cell = design.cells[index];
        State ties = tie_state(stage.ties);
        out << "X" << index + 1;
        for (const auto& port : design.ports.at(cell.cell)) {
            std::string node;
            if (port == stage.entry)
                node = index == 0 ? "path_in" : load_node(index - 1);
            else if (port == stage.output)
                node = index + 1 == design.cells.size() ? "path_out" : driver_node(index);
            else if (ties.count(port))
                node = supply_node(design, cell, ties.at(port) ? "primary_power" : "primary_ground");
            for (const auto& supply : design.supplies.at(cell.cell))
                if (supply.pin == port)
                    node = supply.node;
            if (node.empty())
                node = lower(cell.instance + "_" + port);
            out << " " << node;
        }
        out << " " << cell.cell << "\n";
    }

    // Nets and the output load
    out << "\n* Nets, half the capacitance at each end\n";
    for (std::size_t index = 0; index + 1 < design.path.stages.size(); ++index) {
        const Net& net = *design.path.stages[index].net;
        std::string name = net_name(index);
        double half = net.capacitance_ff * 1e-15 / 2;
        out << "R" << name << " " << driver_node(index) << " " << load_node(index) << " "
            << spice_number(net.resistance_ohm) << "\n";
        out << "C" << name << "_driver " << driver_node(index) << " 0 " << spice_number(half) << "\n";
        out << "C" << name << "_load " << load_node(index) << " 0 " << spice_number(half) << "\n";
    }
    out << "Cpath_out path_out 0 " << spice_number(design.path.output_load_ff * 1e-15) << "\n";

    // Measure from the launch, because ngspice prints seven digits and the
    // fall launch starts late
    out << "\n* Timed pins\n";
    for (std::size_t pin = 0; pin < design.pins.size(); ++pin)
        out << "* p" << pin << " is " << design.pins[pin].name << " at node " << design.pins[pin].node << "\n";
    out << "\n.control\n";
    out << "set num_threads=1\n";
    out << "tran " << spice_number(max_step) << " " << spice_number(result.stop) << " 0 " << spice_number(max_step)
        << "\n";
    for (const auto& launch : launches) {
        bool first = launch == "rise";
        double start = first ? result.rise_launch : result.fall_launch;
        double stop = first ? result.fall_launch : result.stop;
        out << "echo " << launch_tag << " " << launch << " " << spice_number(start) << " " << spice_number(stop)
            << "\n";
        for (std::size_t index = 0; index < design.pins.size(); ++index) {
            const PathPin& pin = design.pins[index];
            bool rising = pin.edge(launch) == "rise";
            double delay = pin.output ? (rising ? thresholds.output_rise : thresholds.output_fall)
                                      : (rising ? thresholds.input_rise : thresholds.input_fall);
            double low = rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
            double high = rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
            for (auto [level, fraction] : {std::pair<const char*, double>{"delay", delay}, {"low", low}, {"high", high}})
                out << "meas tran " << measure_name(launch, index, level) << " trig at=" << spice_number(start)
                    << " targ v(" << pin.node << ") val=" << spice_number(fraction * design.vdd) << " "
                    << (rising ? "rise" : "fall") << "=1 td=" << spice_number(start) << "\n";
        }
    }
    out << "quit\n.endc\n.end\n";
    return out.str();
}

} // namespace

WriteResult write_path(const WriteRequest& request)
{
    Design design = read_design(request);
    WriteResult result;

    // Compose every file before the folder is touched
    std::vector<std::pair<std::string, std::string>> files = {
        {"path.v", verilog_text(design)},
        {"path.sdc", sdc_text(design)},
        {"path.spef", spef_text(design)},
        {"path.cir", deck_text(design, request, result)},
    };

    fs::create_directories(request.folder);
    for (const auto& [name, text] : files) {
        std::string file = (fs::path(request.folder) / name).string();
        std::ofstream out(file, std::ios::binary);
        out << text;
        out.close();
        if (!out)
            throw WriteError("cannot write " + file);
        result.files.push_back(file);
    }
    return result;
}

}  // namespace chalk::path
