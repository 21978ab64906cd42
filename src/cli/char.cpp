// char subcommand
#include "char/jobs.hpp"
#include "char/libout.hpp"
#include "cli/command.hpp"
#include "liberty/header.hpp"
#include "liberty/validate.hpp"
#include "liberty/writer.hpp"

#include <boost/program_options.hpp>

#include <filesystem>
#include <fstream>
#include <iostream>

namespace {

namespace options = boost::program_options;
namespace characterise = chalk::characterise;

int run(const std::vector<std::string>& arguments)
{
    options::options_description visible(
        "usage: chalk-table char --kit FILE --corner NAME --cells FILE --lib OUT [options]\n\n"
        "Characterises the listed cells of one kit at one corner with ngspice and writes a Liberty file");
    visible.add_options()
        ("kit", options::value<std::string>(), "kit file, such as kits/hd")
        ("corner", options::value<std::string>(), "corner named in the kit file")
        ("cells", options::value<std::string>(), "cell list, one short name a line")
        ("lib", options::value<std::string>(), "Liberty file to write")
        ("netlists", options::value<std::string>()->default_value("build/extracted"), "folder of CELL.spice")
        ("decks", options::value<std::string>()->default_value("decks"), "folder of deck templates")
        ("out", options::value<std::string>(), "run folder (default build/char/KIT/CORNER)")
        ("jobs,j", options::value<int>()->default_value(1), "ngspice sessions at once")
        ("help,h", "show this help");

    options::variables_map values;
    auto parsed = options::command_line_parser(arguments).options(visible).run();
    options::store(parsed, values);
    options::notify(values);
    if (values.count("help")) {
        std::cout << visible << "\n";
        return 0;
    }
    for (const char* required : {"kit", "corner", "cells", "lib"})
        if (!values.count(required))
            throw chalk::cli::UsageError(std::string("give --") + required);
    if (values["jobs"].as<int>() < 1)
        throw chalk::cli::UsageError("--jobs must be 1 or more");

    // Read the kit, its Liberty header and the cell list
    characterise::CornerRequest request;
    request.kit = characterise::read_kit(values["kit"].as<std::string>());
    request.corner = values["corner"].as<std::string>();
    for (const auto& name : characterise::read_cell_list(values["cells"].as<std::string>()))
        request.cells.push_back(request.kit.prefix + name);
    request.netlists = values["netlists"].as<std::string>();
    request.decks = values["decks"].as<std::string>();
    request.out = values.count("out") ? values["out"].as<std::string>()
                                      : "build/char/" + request.kit.name + "/" + request.corner;
    request.workers = values["jobs"].as<int>();
    const auto& kit_corner = request.kit.corner(request.corner);
    std::cout << "chalk-table char: " << request.kit.name << " " << request.corner << ", " << request.cells.size()
              << " cells, " << request.workers << " at a time, reading " << kit_corner.liberty << "\n";
    auto kit_library = chalk::liberty::read_checked(kit_corner.liberty);
    std::filesystem::create_directories(request.out);

    // Run the sessions
    auto reports = characterise::run_corner(request, kit_library, std::cout);

    // Record the run, with the screen of each input and every cell, arc and pin capacitance that failed
    std::ofstream runs(request.out + "/runs.log");
    std::vector<characterise::CellResult> passed;
    int failed_cells = 0;
    int failed_parts = 0;
    auto report_failure = [&](const std::string& line) {
        runs << line << "\n";
        std::cerr << "chalk-table char: " << line << "\n";
    };
    for (const auto& report : reports) {
        runs << report.cell << " wall_s=" << report.wall_seconds;
        if (!report.passed()) {
            runs << " failed: " << report.error << "\n";
            std::cerr << "chalk-table char: " << report.cell << " failed: " << report.error << "\n";
            ++failed_cells;
            continue;
        }
        const auto& result = report.result;
        runs << " analysis_s=" << result.analysis_seconds << " model_loads=" << result.model_loads << "\n";
        for (const auto& screen : result.screens)
            runs << report.cell << " screen " << characterise::screen_text(screen) << "\n";
        passed.push_back(result);
        for (const auto& failure : result.failures) {
            report_failure("arc " + failure.name() + " left out: " + failure.reason + "; deck " + failure.deck +
                           ", log " + failure.log);
            ++failed_parts;
        }
        for (const auto& failure : result.capacitance_failures) {
            report_failure("capacitance of " + report.cell + " pin " + failure.pin + " left out: " + failure.reason +
                           "; deck " + result.folder + "/session.ctl, log " + result.folder + "/ngspice.log");
            ++failed_parts;
        }
    }
    characterise::write_capacitance(reports, request.out + "/capacitance.csv");
    characterise::write_pin_summary(reports, request.out + "/pins.csv");

    // Write the measurement file for annotate
    double load_unit = chalk::liberty::read_header(kit_library.library()).units.capacitive_load_unit;
    characterise::write_measurements(
        reports, load_unit, request.out,
        {"Generated by chalk-table char from its own ngspice runs; edit the method, not this file.",
         "Pin capacitance as written to " + values["lib"].as<std::string>() +
             ", in fF; a three-state output's with its driver disabled"},
        request.out + "/measurements.csv");

    // Write the cells that passed; failed ones are named above and left out.
    // The command in the header leaves out --jobs, because the worker count
    // changes no number and the same run must give the same file.
    std::string command = "chalk-table char";
    for (const auto& option : parsed.options)
        if (option.string_key != "jobs")
            for (const auto& token : option.original_tokens)
                command += " " + token;
    const auto& library = kit_library.library();
    std::string name = "chalk_" + library.first_name();
    std::vector<std::string> banner = {
        "Generated by chalk-table char from its own ngspice runs; edit the method, not this file.",
        "Command: " + command,
        "Kit header (units, thresholds, derate, operating conditions): " + library.first_name(),
    };
    if (!passed.empty()) {
        auto document = characterise::build_library(library, name, banner, passed, passed.front().vdd);
        const auto& path = values["lib"].as<std::string>();
        auto parent = std::filesystem::path(path).parent_path();
        if (!parent.empty())
            std::filesystem::create_directories(parent);
        chalk::liberty::write_file(document, path);
        std::cout << "wrote " << path << " with " << passed.size() << " cells\n";
    }
    if (failed_cells || failed_parts) {
        std::cerr << "chalk-table char: " << failed_cells << " of " << reports.size() << " cells and "
                  << failed_parts << " arcs or pin capacitances failed; see " << request.out << "/runs.log\n";
        return 1;
    }
    return 0;
}

const chalk::cli::Registration registration{"char", "characterise cells with ngspice and write Liberty", run};

} // namespace
