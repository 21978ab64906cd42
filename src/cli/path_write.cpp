// path-write subcommand
#include "cli/command.hpp"
#include "cli/options.hpp"
#include "path/writer.hpp"

#include <boost/program_options.hpp>

#include <iostream>

namespace {

namespace options = boost::program_options;

int run(const std::vector<std::string>& arguments)
{
    options::options_description visible(
        "usage: chalk-table path-write --path FILE --kit KIT --lib LIB --netlists DIR --out FOLDER\n\n"
        "Writes the timed path of a path file as a Verilog netlist (path.v), constraints\n"
        "(path.sdc), parasitics (path.spef) and an ngspice deck (path.cir) that measures\n"
        "every stage pin. The ties of each stage must be the state that its entry arc's\n"
        "table holds in the library");
    visible.add_options()
        ("path", options::value<std::string>(), "path file, such as cells/path.txt")
        ("kit", options::value<std::string>(), "kit file, such as kits/hd")
        ("lib", options::value<std::string>(), "Liberty file of the kit's cells")
        ("netlists", options::value<std::string>(), "folder of the extracted netlists, CELL.spice")
        ("out", options::value<std::string>(), "folder to write")
        ("corner", options::value<std::string>()->default_value("tt"), "kit corner of the models")
        ("help,h", "show this help");
    options::variables_map values;
    if (!chalk::cli::parse_command_line(arguments, visible, values))
        return 0;

    // Check the arguments
    if (values.count("input"))
        throw chalk::cli::UsageError("path-write takes no positional argument");
    chalk::path::WriteRequest request;
    for (auto [name, field] : {std::pair<const char*, std::string*>{"path", &request.path_file},
                               {"kit", &request.kit_file},
                               {"lib", &request.library},
                               {"netlists", &request.netlists},
                               {"out", &request.folder}}) {
        if (!values.count(name))
            throw chalk::cli::UsageError(std::string("give --") + name);
        *field = values[name].as<std::string>();
    }
    request.corner = values["corner"].as<std::string>();

    auto result = chalk::path::write_path(request);
    std::cout << "chalk-table path-write: rise launch at " << result.rise_launch * 1e9 << " ns, fall launch at "
              << result.fall_launch * 1e9 << " ns, stop at " << result.stop * 1e9 << " ns\n";
    for (const auto& file : result.files)
        std::cout << "chalk-table path-write: wrote " << file << "\n";
    return 0;
}

const chalk::cli::Registration registration{"path-write", "write the timed path's netlist, SDC, SPEF and deck", run};

} // namespace
