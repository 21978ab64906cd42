// Timed path report against its run
#include "../support.hpp"

#include <regex>

using chalk::test::progress;

namespace {

// Run scripts/check-path in a copy of the project, without --report
chalk::test::Shell run_copy(const chalk::test::ScratchFolder& project)
{
    return chalk::test::shell("'" + project.file("scripts/check-path") + "' '" + std::string(CHALK_TABLE_BINARY) +
                              "' '" + project.file("out") + "'");
}

} // namespace

TEST(CheckPathRun, ReportThatDiffersFromTheRunFails)
{
    chalk::test::ScratchFolder project;
    chalk::test::copy_path_project(project.path());

    // Change the first ngspice path delay of the committed report by 0.1 ps
    std::string report = project.file("reports/path.md");
    std::string text = chalk::test::read_text(report);
    std::smatch found;
    std::regex delay("ps from OpenSTA and ([0-9]+)\\.([0-9]) ps from ngspice");
    ASSERT_TRUE(std::regex_search(text, found, delay)) << "no path delay line in reports/path.md";
    std::string was = found[1].str() + "." + found[2].str();
    std::string changed = found[1].str() + "." + std::to_string((found[2].str()[0] - '0' + 1) % 10);
    text.replace(found.position(1), was.size(), changed);
    chalk::test::write_text(report, text);
    progress("ngspice path delay " + was + " ps written as " + changed + " ps");

    // Fail on that one line and on nothing else
    auto run = run_copy(project);
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("reports/path.md differs from this run"), std::string::npos) << run.output;
    EXPECT_NE(run.output.find("check-path: 1 problem(s)"), std::string::npos) << run.output;
}
