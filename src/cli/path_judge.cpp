// path-judge subcommand
#include "cli/command.hpp"
#include "cli/options.hpp"
#include "liberty/reader.hpp"
#include "ops/twins.hpp"
#include "path/judge.hpp"

#include <boost/program_options.hpp>

#include <iostream>
#include <optional>

namespace {

namespace options = boost::program_options;

const std::string& required(const options::variables_map& values, const std::string& name, const std::string& what)
{
    if (!values.count(name))
        throw chalk::cli::UsageError("give " + what + " with --" + name);
    return values[name].as<std::string>();
}

int run(const std::vector<std::string>& arguments)
{
    options::options_description visible(
        "usage: chalk-table path-judge --path FILE --lib VIEW --kit NAME --sta STA --sdf SDFRUN --spice SPICE\n"
        "                              [--kit-sta KITSTA] -o SECTION.md\n\n"
        "Judges a timed path against ngspice and writes a Markdown section for the kit. The path delay\n"
        "from OpenSTA must be within 10 % of ngspice's for a rising and a falling launch, and the run\n"
        "that reads the SDF must repeat every arrival of the SPEF run within 0.1 ps. Stage outputs whose\n"
        "OpenSTA slew is more than 5 % off the slew of the arc that the ties enable are listed with the\n"
        "effect on the next stage's delay. Exits with 0 when both checks pass, 1 when one misses (the\n"
        "section names the miss) and 2 for bad input, which writes nothing");
    visible.add_options()
        ("path", options::value<std::string>(), "path file, such as cells/path.txt")
        ("lib", options::value<std::string>(), "Liberty timing view that OpenSTA timed the path on")
        ("kit", options::value<std::string>(), "kit name, such as hd; the view's cells are KIT__CELL or *_KIT__CELL")
        ("sta", options::value<std::string>(), "pin table of the OpenSTA run with SPEF")
        ("sdf", options::value<std::string>(), "pin table of the OpenSTA run that reads the written SDF")
        ("spice", options::value<std::string>(), "pin table of the ngspice run")
        ("kit-sta", options::value<std::string>(), "pin table of OpenSTA on the kit's own library")
        ("output,o", options::value<std::string>(), "Markdown section to write")
        ("help,h", "show this help");
    options::variables_map values;
    if (!chalk::cli::parse_command_line(arguments, visible, values))
        return 0;

    // Check the arguments
    if (values.count("input"))
        throw chalk::cli::UsageError("path-judge takes no positional arguments");
    const auto& path_file = required(values, "path", "a path file");
    const auto& library_file = required(values, "lib", "the timing view");
    const auto& kit = required(values, "kit", "the kit name");
    const auto& sta_file = required(values, "sta", "the OpenSTA pin table");
    const auto& sdf_file = required(values, "sdf", "the pin table of the SDF run");
    const auto& spice_file = required(values, "spice", "the ngspice pin table");
    const auto& output = required(values, "output", "an output file");

    // Read every input before judging
    using chalk::path::Producer;
    auto path = chalk::path::read_path_file(path_file);
    auto document = chalk::liberty::read_file(library_file);
    auto sta = chalk::path::read_pin_table(sta_file, Producer::opensta);
    auto sdf = chalk::path::read_pin_table(sdf_file, Producer::opensta);
    auto spice = chalk::path::read_pin_table(spice_file, Producer::ngspice);
    std::optional<chalk::path::PinTable> kit_sta;
    if (values.count("kit-sta"))
        kit_sta = chalk::path::read_pin_table(values["kit-sta"].as<std::string>(), Producer::opensta);

    chalk::path::JudgeRequest request;
    request.path = &path;
    request.kit = kit;
    request.library = &document.library();
    request.library_file = library_file;
    request.opensta = &sta;
    request.sdf = &sdf;
    request.ngspice = &spice;
    request.kit_opensta = kit_sta ? &*kit_sta : nullptr;

    // Judge each launch, printing its verdict
    chalk::path::check_request(request);
    chalk::path::Judgement judgement;
    for (auto launch : {chalk::path::Edge::rise, chalk::path::Edge::fall}) {
        judgement.launches.push_back(chalk::path::judge_launch(request, launch));
        std::cout << chalk::path::launch_verdict(kit, judgement.launches.back()) << std::endl;
    }

    // Print the SDF and slew findings
    std::cout << chalk::path::sdf_verdict(kit, judgement) << "\n" << chalk::path::slew_verdict(kit, judgement) << "\n";

    chalk::ops::write_text_file(chalk::path::judgement_section(request, judgement), output);
    std::cout << "path-judge: " << kit << " " << (judgement.passed() ? "passed" : "failed") << ", wrote " << output
              << "\n";
    return judgement.passed() ? 0 : 1;
}

const chalk::cli::Registration registration{"path-judge", "judge a timed path against ngspice", run};

} // namespace
