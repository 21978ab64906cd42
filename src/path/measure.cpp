// Path measurements and the pin table
#include "path/measure.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <set>

namespace chalk::path {

const std::string launch_tag = "path_launch";

std::string PathPin::edge(const std::string& launch) const
{
    bool rises = (launch == "rise") != inverted;
    return rises ? "rise" : "fall";
}

std::string driver_node(std::size_t net)
{
    return net_name(net) + "_driver";
}

std::string load_node(std::size_t net)
{
    return net_name(net) + "_load";
}

std::vector<PathPin> path_pins(const PathFile& path, const std::vector<StageCell>& cells)
{
    std::vector<PathPin> pins;
    pins.push_back({"path_in", "path_in", false, false});
    bool inverted = false;
    for (std::size_t index = 0; index < path.stages.size(); ++index) {
        const Stage& stage = path.stages[index];
        std::string instance = instance_name(index);
        pins.push_back({instance + "/" + stage.entry, index == 0 ? "path_in" : load_node(index - 1), false, inverted});
        inverted = inverted != cells.at(index).inverting;
        bool last = index + 1 == path.stages.size();
        pins.push_back({instance + "/" + stage.output, last ? "path_out" : driver_node(index), true, inverted});
    }
    return pins;
}

std::string measure_name(const std::string& launch, std::size_t pin, const std::string& level)
{
    return launch + "_p" + std::to_string(pin) + "_" + level;
}

std::string find_prefix(const liberty::Node& library, const PathFile& path)
{
    // Take each cell name that ends in the first stage's cell as a candidate
    const std::string& first = path.stages.front().cell;
    std::set<std::string> prefixes;
    for (const auto* cell : library.groups("cell")) {
        std::string name = cell->first_name();
        if (name.size() < first.size() || name.compare(name.size() - first.size(), first.size(), first) != 0)
            continue;
        std::string prefix = name.substr(0, name.size() - first.size());
        bool every = true;
        for (const auto& stage : path.stages)
            every = every && library.find_group("cell", prefix + stage.cell);
        if (every)
            prefixes.insert(prefix);
    }
    if (prefixes.size() != 1)
        throw MeasureError("the library has " + std::to_string(prefixes.size()) +
                           " kit prefixes that name every cell of " + path.file + ", and one is needed");
    return *prefixes.begin();
}

std::vector<MeasuredPin> read_pin_rows(const std::string& log, const std::vector<PathPin>& pins, double derate)
{
    std::ifstream in(log);
    if (!in)
        throw MeasureError(log + ": cannot read the ngspice log");
    if (!(derate > 0))
        throw MeasureError("slew_derate_from_library must be positive");

    // Collect results, failures and launch windows
    static const std::regex result(R"(^\s*([A-Za-z0-9_]+)\s+=\s+(\S+))");
    static const std::regex failed(R"(^\s*meas\s+\S+\s+([A-Za-z0-9_]+)\s.*failed!)");
    static const std::regex out_of_interval(R"(^\s*Error: measure\s+([A-Za-z0-9_]+)\s.*out of interval)");
    static const std::regex window(R"(^\s*path_launch\s+(\S+)\s+(\S+)\s+(\S+)\s*$)");
    std::map<std::string, std::string> values;
    std::map<std::string, std::string> failures;
    std::map<std::string, std::pair<double, double>> windows;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::smatch match;
        if (std::regex_search(line, match, window)) {
            auto start = liberty::parse_number(match[2].str());
            auto stop = liberty::parse_number(match[3].str());
            if (!start || !stop || !(*start < *stop))
                throw MeasureError(log + ": garbled launch window '" + line + "'");
            if (!windows.emplace(match[1].str(), std::make_pair(*start, *stop)).second)
                throw MeasureError(log + ": launch " + match[1].str() + " has two windows");
        } else if (std::regex_search(line, match, failed) || std::regex_search(line, match, out_of_interval)) {
            failures.emplace(match[1].str(), line);
        } else if (std::regex_search(line, match, result)) {
            if (!values.emplace(match[1].str(), match[2].str()).second)
                values[match[1].str()] = "(printed twice)";
        }
    }

    std::vector<MeasuredPin> rows;
    for (const auto& launch : launches) {
        auto span = windows.find(launch);
        if (span == windows.end())
            throw MeasureError(log + ": no '" + launch_tag + " " + launch + "' line, so the " + launch +
                               " launch did not run");
        auto [start, stop] = span->second;

        // Read one crossing, refusing anything but a number inside the launch
        auto crossing = [&](std::size_t pin, const std::string& level) {
            std::string name = measure_name(launch, pin, level);
            std::string where = pins[pin].name + " in the " + launch + " launch (" + name + ")";
            auto fault = failures.find(name);
            if (fault != failures.end())
                throw MeasureError(log + ": " + where + " failed: " + fault->second);
            auto found = values.find(name);
            if (found == values.end())
                throw MeasureError(log + ": " + where + " is missing");
            auto value = liberty::parse_number(found->second);
            if (!value)
                throw MeasureError(log + ": " + where + " is not a number: '" + found->second + "'");
            if (*value < 0 || start + *value > stop)
                throw MeasureError(log + ": " + where + " crosses " + found->second +
                                   " s after the launch, outside its window");
            return *value;
        };

        double reference = crossing(0, "delay");
        for (std::size_t pin = 0; pin < pins.size(); ++pin) {
            std::string edge = pins[pin].edge(launch);
            double delay = crossing(pin, "delay");
            double low = crossing(pin, "low");
            double high = crossing(pin, "high");
            double early = edge == "rise" ? low : high;
            double late = edge == "rise" ? high : low;
            if (late < early)
                throw MeasureError(log + ": " + pins[pin].name + " in the " + launch + " launch crosses its late " +
                                   "slew threshold before its early one (" + edge + " edge)");
            rows.push_back({launch, pins[pin].name, edge, (delay - reference) * 1e9, (late - early) / derate * 1e9});
        }
    }
    return rows;
}

std::string pin_table_text(const std::vector<MeasuredPin>& rows, const std::string& generator)
{
    std::string text = "# " + generator + "\n# pin LAUNCH PIN EDGE ARRIVAL_NS SLEW_NS\n";
    char buffer[256];
    for (const auto& row : rows) {
        std::snprintf(buffer, sizeof buffer, "pin %s %s %s %.6f %.6f\n", row.launch.c_str(), row.pin.c_str(),
                      row.edge.c_str(), row.arrival_ns, row.slew_ns);
        text += buffer;
    }
    return text;
}

}  // namespace chalk::path
