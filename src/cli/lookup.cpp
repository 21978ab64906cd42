// lookup subcommand
#include "cli/command.hpp"
#include "cli/options.hpp"
#include "liberty/table.hpp"
#include "liberty/validate.hpp"

#include <boost/program_options.hpp>

#include <cmath>
#include <cstdio>
#include <iostream>
#include <memory>
#include <optional>

namespace {

namespace options = boost::program_options;

std::optional<double> finite_option(const options::variables_map& values, const std::string& name)
{
    if (!values.count(name))
        return std::nullopt;
    double value = values[name].as<double>();
    if (!std::isfinite(value))
        throw chalk::cli::UsageError("--" + name + " must be a finite number");
    return value;
}

std::string required(const options::variables_map& values, const std::string& name)
{
    if (!values.count(name))
        throw chalk::cli::UsageError("give --" + name);
    return values[name].as<std::string>();
}

int run(const std::vector<std::string>& arguments)
{
    options::options_description visible(
        "usage: chalk-table lookup LIB --cell C --pin Y --related A --table KIND --slew S --load L\n"
        "                          [--when W] [--timing-type T] [--timing-sense U]\n\n"
        "Prints the value of one NLDM table of a timing arc at an input slew and an\n"
        "output load, both in the library's units. Each axis is matched by its\n"
        "template variable, and a point beyond the grid extends the end interval.\n"
        "A table over one variable needs only the argument that matches it");
    visible.add_options()
        ("cell", options::value<std::string>(), "cell name")
        ("pin", options::value<std::string>(), "output pin, also a pin inside a bus")
        ("related", options::value<std::string>(), "pin named by the arc's related_pin")
        ("table", options::value<std::string>(), "table group, such as cell_rise or fall_transition")
        ("slew", options::value<double>(), "input slew (input_net_transition)")
        ("load", options::value<double>(), "output load (total_output_net_capacitance)")
        ("when", options::value<std::string>(), "pick the arc whose when is exactly W ('' for none)")
        ("timing-type", options::value<std::string>(), "pick the arc with this timing_type")
        ("timing-sense", options::value<std::string>(), "pick the arc with this timing_sense")
        ("help,h", "show this help");
    options::variables_map values;
    if (!chalk::cli::parse_command_line(arguments, visible, values))
        return 0;

    // Check the arguments
    const auto& input = chalk::cli::input_files(values, 1).front();
    std::string cell = required(values, "cell");
    std::string pin = required(values, "pin");
    std::string related = required(values, "related");
    std::string kind = required(values, "table");
    auto slew = finite_option(values, "slew");
    auto load = finite_option(values, "load");
    chalk::liberty::ArcFilter filter;
    if (values.count("when"))
        filter.when = values["when"].as<std::string>();
    if (values.count("timing-type"))
        filter.timing_type = values["timing-type"].as<std::string>();
    if (values.count("timing-sense"))
        filter.timing_sense = values["timing-sense"].as<std::string>();

    // Read and check the library
    auto document = std::make_unique<chalk::liberty::Document>(chalk::liberty::read_checked(input));
    const auto& library = document->library();

    // Find the arc and its table, and interpolate
    const auto& timing = chalk::liberty::find_arc(library, cell, pin, related, filter);
    auto table = chalk::liberty::read_table(library, chalk::liberty::find_table(timing, kind), cell, pin);
    double value = chalk::liberty::lookup(table, slew, load);
    std::printf("%.10g\n", value);

    // Leave the tree to the operating system at exit, as fmt does, because
    // freeing a full kit library node by node is slow
    document.release();
    return 0;
}

const chalk::cli::Registration registration{"lookup", "interpolate one table of a timing arc", run};

} // namespace
