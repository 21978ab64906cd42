// Test helpers
#pragma once

#include "liberty/reader.hpp"

#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace chalk::test {

// Source folder and chalk-table binary of this build. Only tests/paths.cpp is
// compiled with them, so that no other object names a path and a copy of the
// tree elsewhere takes those objects from ccache.
const char* source_dir();
const char* table_binary();

} // namespace chalk::test

#define CHALK_SOURCE_DIR (::chalk::test::source_dir())
#define CHALK_TABLE_BINARY (::chalk::test::table_binary())

namespace chalk::test {

inline std::string case_path(const std::string& name)
{
    return std::string(CHALK_SOURCE_DIR) + "/tests/cases/" + name;
}

inline void progress(const std::string& message)
{
    std::printf("  ... %s\n", message.c_str());
    std::fflush(stdout);
}

inline std::string read_text(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

inline void write_text(const std::string& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary);
    out << text;
}

inline std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);
    return lines;
}

// Path of a kit file under $PDK_ROOT, empty when the variable is unset
inline std::string kit_path(const std::string& relative)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        return {};
    return std::string(root) + "/" + relative;
}

// Reason of the signoff/pending row for KEY, empty when none stands
inline std::string pending_reason(const std::string& key)
{
    std::istringstream rows(read_text(std::string(CHALK_SOURCE_DIR) + "/signoff/pending"));
    std::string line;
    while (std::getline(rows, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::size_t end = line.find_first_of(" \t");
        if (line.substr(0, end) != key)
            continue;
        std::size_t start = end == std::string::npos ? end : line.find_first_not_of(" \t", end);
        return start == std::string::npos ? std::string("(no reason)") : line.substr(start);
    }
    return {};
}

// Judge a case that may stand on the pending list as a listed miss. A listed
// case that fails is printed and passes; a listed case that passes fails,
// because its row must then be removed.
inline void expect_or_listed(bool passed, const std::string& key, const std::string& detail)
{
    std::string reason = pending_reason(key);
    if (reason.empty()) {
        EXPECT_TRUE(passed) << key << ": " << detail;
        return;
    }
    if (passed)
        ADD_FAILURE() << key << " passes now, so its row on signoff/pending must go";
    else
        progress("listed miss " + key + ": " + detail);
}

// Read a kit library, failing the test when PDK_ROOT or the file is missing
inline liberty::Document read_kit(const std::string& relative)
{
    std::string path = kit_path(relative);
    if (path.empty())
        throw std::runtime_error("PDK_ROOT is not set");
    if (!std::filesystem::exists(path))
        throw std::runtime_error(path + " does not exist");

    progress("parse " + path);
    auto start = std::chrono::steady_clock::now();
    auto document = liberty::read_file(path);
    std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
    progress("parsed " + std::to_string(document.library().groups("cell").size()) + " cells in "
             + std::to_string(seconds.count()) + " s");
    return document;
}

// Syntax error that ACTION throws, a failure when it throws none
inline liberty::SyntaxError syntax_error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const liberty::SyntaxError& error) {
        return error;
    }
    ADD_FAILURE() << "no syntax error";
    return liberty::SyntaxError({}, "none");
}

struct CommandResult {
    int status = -1;
    std::string output;
    std::string error;
};

// Run chalk-table with its stdout and stderr kept in files of their own, so
// that a scratch folder holds only what the command leaves there
inline CommandResult run_chalk(const std::string& arguments)
{
    std::string pattern = (std::filesystem::temp_directory_path() / "chalk-run-XXXXXX").string();
    int descriptor = ::mkstemp(pattern.data());
    if (descriptor < 0)
        throw std::runtime_error("cannot make a file for the command's output");
    ::close(descriptor);
    std::string out = pattern + ".stdout";
    std::string err = pattern + ".stderr";
    std::remove(pattern.c_str());

    progress("run chalk-table " + arguments);
    std::string command = std::string("'") + CHALK_TABLE_BINARY + "' " + arguments + " >'" + out + "' 2>'" + err + "'";
    int raw = std::system(command.c_str());
    CommandResult result;
    result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    result.output = read_text(out);
    result.error = read_text(err);
    std::remove(out.c_str());
    std::remove(err.c_str());
    return result;
}

struct Shell {
    int status = -1;
    std::string output;
};

// Run a shell command with its stderr merged into its stdout
inline Shell shell(const std::string& command)
{
    progress("run " + command);
    Shell run;
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return run;
    char buffer[4096];
    std::size_t count = 0;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        run.output.append(buffer, count);
    int status = ::pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

const std::string hd_tt = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string hdll_tt = "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz";

// Empty folder of its own, removed with everything in it
class ScratchFolder {
public:
    ScratchFolder()
    {
        std::string pattern = (std::filesystem::temp_directory_path() / "chalk-test-XXXXXX").string();
        if (!::mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a scratch folder");
        path_ = pattern;
    }
    ~ScratchFolder()
    {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }

    std::string file(const std::string& name) const { return (path_ / name).string(); }
    const std::filesystem::path& path() const { return path_; }

    std::size_t entries() const
    {
        std::size_t count = 0;
        for ([[maybe_unused]] const auto& entry : std::filesystem::directory_iterator(path_))
            ++count;
        return count;
    }

private:
    std::filesystem::path path_;
};

// Copy of the files that scripts/check-path reads, so that a test can spoil
// one of them; the extracted netlists are linked, not copied
inline void copy_path_project(const std::filesystem::path& to)
{
    namespace fs = std::filesystem;
    fs::path from = CHALK_SOURCE_DIR;
    for (const char* file : {"scripts/check-path", "sta/path.tcl", "cells/path.txt", "kits/hd", "kits/hdll",
                             "lib/hd/tt_025C_1v80.lib", "lib/hd/timing/tt_025C_1v80.lib",
                             "lib/hdll/tt_025C_1v80.lib", "lib/hdll/timing/tt_025C_1v80.lib", "reports/path.md"}) {
        fs::create_directories((to / file).parent_path());
        fs::copy_file(from / file, to / file);
    }
    fs::create_directories(to / "build");
    fs::create_directory_symlink(from / "build" / "extracted", to / "build" / "extracted");
}

} // namespace chalk::test
