// chalk-table command
#include "cli/command.hpp"
#include "liberty/tree.hpp"

#include <boost/program_options/errors.hpp>

#include <algorithm>
#include <iostream>

namespace chalk::cli {

namespace {

constexpr int failure_status = 2;

std::vector<Command>& registry()
{
    static std::vector<Command> list;
    return list;
}

void print_commands(std::ostream& out)
{
    out << "usage: chalk-table COMMAND [OPTIONS]\n\ncommands:\n";
    std::size_t width = 0;
    for (const auto& command : commands())
        width = std::max(width, command.name.size());
    for (const auto& command : commands())
        out << "  " << command.name << std::string(width + 2 - command.name.size(), ' ') << command.summary << "\n";
}

int run_command(const Command& command, const std::vector<std::string>& arguments)
{
    std::string prefix = "chalk-table " + command.name + ": ";
    try {
        return command.run(arguments);
    } catch (const liberty::SyntaxError& error) {
        std::cerr << error.what() << "\n";
    } catch (const UsageError& error) {
        std::cerr << prefix << error.what() << "\nrun 'chalk-table " << command.name << " --help' for usage\n";
    } catch (const boost::program_options::error& error) {
        std::cerr << prefix << error.what() << "\nrun 'chalk-table " << command.name << " --help' for usage\n";
    } catch (const std::exception& error) {
        std::cerr << prefix << error.what() << "\n";
    }
    return failure_status;
}

} // namespace

Registration::Registration(std::string name, std::string summary, Run run)
{
    auto& list = registry();
    list.push_back(Command{std::move(name), std::move(summary), run});
    std::sort(list.begin(), list.end(), [](const Command& a, const Command& b) { return a.name < b.name; });
}

const std::vector<Command>& commands()
{
    return registry();
}

} // namespace chalk::cli

int main(int argc, char** argv)
{
    using namespace chalk::cli;

    // List the commands
    if (argc < 2) {
        print_commands(std::cerr);
        return failure_status;
    }
    std::string name = argv[1];
    if (name == "-h" || name == "--help" || name == "help") {
        print_commands(std::cout);
        return 0;
    }

    // Find and run the subcommand
    const auto& list = commands();
    auto found = std::find_if(list.begin(), list.end(), [&](const Command& command) { return command.name == name; });
    if (found == list.end()) {
        std::cerr << "chalk-table: unknown command '" << name << "'\n";
        print_commands(std::cerr);
        return failure_status;
    }
    return run_command(*found, std::vector<std::string>(argv + 2, argv + argc));
}
