// timing-view subcommand
#include "cli/command.hpp"
#include "cli/options.hpp"
#include "liberty/validate.hpp"
#include "liberty/writer.hpp"
#include "ops/timing_view.hpp"

#include <boost/program_options.hpp>

#include <iostream>
#include <memory>

namespace {

namespace options = boost::program_options;

int run(const std::vector<std::string>& arguments)
{
    options::options_description visible(
        "usage: chalk-table timing-view LIB -o OUT\n\n"
        "Writes the view of a signed-off library that OpenSTA should time with. OpenSTA\n"
        "adds the capacitance of a three-state output to the load of the net it drives,\n"
        "so each load index under such an output is moved up by the output's own\n"
        "rise_capacitance or fall_capacitance (else capacitance), and the output's\n"
        "capacitance ranges are dropped. Values and every other pin stay as they are");
    visible.add_options()
        ("output,o", options::value<std::string>(), "Liberty file to write, .gz to compress")
        ("help,h", "show this help");
    options::variables_map values;
    if (!chalk::cli::parse_command_line(arguments, visible, values))
        return 0;

    // Check the arguments
    if (!values.count("output"))
        throw chalk::cli::UsageError("give an output file with -o");
    const auto& input = chalk::cli::input_files(values, 1).front();
    const auto& output = values["output"].as<std::string>();

    // Read and rewrite everything before the output is touched
    auto document = std::make_unique<chalk::liberty::Document>(chalk::liberty::read_checked(input));
    auto report = chalk::ops::timing_view(*document);

    // Say how the file was made
    auto& library = document->library();
    std::vector<chalk::liberty::Comment> banner{
        {chalk::cli::block_comment(chalk::ops::timing_view_banner(chalk::cli::portable_path(input))), {}, false},
        {chalk::cli::block_comment(chalk::cli::command_text("timing-view", arguments)), {}, false},
    };
    library.comments.insert(library.comments.begin(), banner.begin(), banner.end());
    chalk::liberty::write_file(*document, output);

    std::cout << "chalk-table timing-view: " << report.outputs
              << (report.outputs == 1 ? " three-state output, " : " three-state outputs, ") << report.tables
              << (report.tables == 1 ? " load index moved, " : " load indexes moved, ") << report.ranges
              << (report.ranges == 1 ? " range dropped" : " ranges dropped") << ", wrote " << output << "\n";

    // Leave the tree to the operating system at exit, as fmt does
    document.release();
    return 0;
}

const chalk::cli::Registration registration{"timing-view", "write the OpenSTA view of three-state outputs", run};

} // namespace
