// chalk-table subset tests
#include "char/jobs.hpp"
#include "liberty/compare.hpp"
#include "liberty/validate.hpp"
#include "support.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::shell;
using chalk::test::Shell;
using chalk::test::read_text;
using chalk::test::ScratchFolder;

namespace {

using Result = chalk::test::CommandResult;

std::string subset_case(const std::string& name)
{
    return case_path("subset/" + name);
}

Result subset(const std::string& list, const std::string& output, const std::string& options = "")
{
    return chalk::test::run_chalk("subset '" + subset_case("library.lib") + "' --cells '" + subset_case(list)
                                  + "' -o '" + output + "'" + (options.empty() ? "" : " " + options));
}

std::vector<std::string> labels(const chalk::liberty::Node& group)
{
    std::vector<std::string> found;
    for (const auto& child : group.children)
        found.push_back(child->label());
    return found;
}

std::vector<std::string> cell_names(const chalk::liberty::Node& library)
{
    std::vector<std::string> found;
    for (const auto* cell : library.groups("cell"))
        found.push_back(cell->first_name());
    return found;
}

// Comment texts in front of the named child of GROUP
std::vector<std::string> comments_before(const chalk::liberty::Node& group, const std::string& label)
{
    std::vector<std::string> found;
    for (const auto& child : group.children)
        if (child->label() == label)
            for (const auto& comment : child->comments)
                found.push_back(comment.text);
    return found;
}

// Check a refused run: exit 2, a reason, and nothing left in the folder
void expect_refused(const Result& result, const ScratchFolder& scratch, const std::string& reason)
{
    EXPECT_EQ(result.status, 2) << result.error;
    EXPECT_NE(result.error.find(reason), std::string::npos) << "wanted '" << reason << "' in: " << result.error;
    EXPECT_EQ(scratch.entries(), 0u) << "a refused run left a file behind";
}

bool on_path(const std::string& tool)
{
    return std::system(("command -v " + tool + " > /dev/null 2>&1").c_str()) == 0;
}

// Lines that begin with one of the given words
std::vector<std::string> lines_starting(const std::string& text, const std::vector<std::string>& words)
{
    std::vector<std::string> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        for (const auto& word : words)
            if (line.compare(0, word.size(), word) == 0) {
                found.push_back(line);
                break;
            }
    return found;
}

bool has_line(const std::string& text, const std::string& wanted)
{
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line == wanted)
            return true;
    return false;
}

} // namespace

TEST(Subset, KeepsHeaderGroupsAndListedCellsInLibraryOrder)
{
    ScratchFolder scratch;
    std::string output = scratch.file("two.lib");
    auto result = subset("two.txt", output);
    ASSERT_EQ(result.status, 0) << result.error;

    auto source = chalk::liberty::read_checked(subset_case("library.lib"));
    auto written = chalk::liberty::read_checked(output);
    const auto& library = written.library();

    // Check every node of the library level, in order
    const std::vector<std::string> expected = {
        "define",
        "define",
        "technology",
        "delay_model",
        "time_unit",
        "voltage_unit",
        "capacitive_load_unit",
        "nom_voltage",
        "default_operating_conditions",
        "operating_conditions(typical)",
        "wire_load(small)",
        "default_wire_load",
        "lu_table_template(delay_2_2)",
        "lu_table_template(driver_waveform)",
        "normalized_driver_waveform(driver_waveform)",
        "type(bus2)",
        "cell(lib__inv_1)",
        "default_max_transition",
        "cell(lib__nand2_1)",
        "wire_load(large)",
    };
    EXPECT_EQ(labels(library), expected);

    // Check that each kept node is the source's own, value for value
    const auto& original = source.library();
    for (const auto& child : library.children) {
        const chalk::liberty::Node* match = nullptr;
        for (const auto& candidate : original.children)
            if (candidate->label() == child->label() && !chalk::liberty::compare(*candidate, *child))
                match = candidate.get();
        EXPECT_NE(match, nullptr) << child->label() << " differs from the source";
    }
    EXPECT_EQ(library.first_name(), "subset_cases");

    // Check the comments of the kept nodes and of the library's end
    EXPECT_EQ(comments_before(library, "wire_load(small)"), std::vector<std::string>{"/* Wire load tables */"});
    EXPECT_EQ(comments_before(library, "cell(lib__inv_1)"), std::vector<std::string>{"/* First inverter */"});
    ASSERT_EQ(library.trailing_comments.size(), 1u);
    EXPECT_EQ(library.trailing_comments[0].text, "/* End of the cases */");
    EXPECT_EQ(read_text(output).find("Second inverter"), std::string::npos)
        << "the comment of a dropped cell was kept";
}

TEST(Subset, BannerNamesSourceAndCommand)
{
    ScratchFolder scratch;
    std::string output = scratch.file("two.lib");
    auto result = subset("two.txt", output);
    ASSERT_EQ(result.status, 0) << result.error;

    std::istringstream lines(read_text(output));
    std::string first;
    std::string second;
    std::string third;
    std::getline(lines, first);
    std::getline(lines, second);
    std::getline(lines, third);
    EXPECT_EQ(first, "/* Generated by chalk-table subset from library subset_cases (library.lib), 2 cells */");
    EXPECT_EQ(second, "/* chalk-table subset " + subset_case("library.lib") + " --cells " + subset_case("two.txt")
                          + " -o " + output + " */");
    EXPECT_EQ(third, "/* Header, library groups and four cells, with an attribute and a group after the cells */");
}

TEST(Subset, PrefixGoesBeforeEveryName)
{
    ScratchFolder scratch;
    std::string output = scratch.file("short.lib");
    auto result = subset("short.txt", output, "--prefix lib__");
    ASSERT_EQ(result.status, 0) << result.error;
    auto written = chalk::liberty::read_checked(output);
    EXPECT_EQ(cell_names(written.library()), (std::vector<std::string>{"lib__buf_1", "lib__inv_2"}));
}

TEST(Subset, ShortNamesWithoutPrefixAreUnknown)
{
    ScratchFolder scratch;
    auto result = subset("short.txt", scratch.file("short.lib"));
    expect_refused(result, scratch, "has no cell inv_2, buf_1");
}

TEST(Subset, EveryCellGivesTheSameLibrary)
{
    ScratchFolder scratch;
    std::string output = scratch.file("every.lib");
    auto result = subset("every.txt", output);
    ASSERT_EQ(result.status, 0) << result.error;
    auto difference = chalk::liberty::compare_text(chalk::liberty::read_checked(subset_case("library.lib")),
                                                   chalk::liberty::read_checked(output));
    EXPECT_FALSE(difference) << difference->str();
}

TEST(Subset, WritesGzip)
{
    ScratchFolder scratch;
    std::string output = scratch.file("two.lib.gz");
    auto result = subset("two.txt", output);
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_EQ(read_text(output).substr(0, 2), "\x1f\x8b");
    auto written = chalk::liberty::read_checked(output);
    EXPECT_EQ(cell_names(written.library()), (std::vector<std::string>{"lib__inv_1", "lib__nand2_1"}));
}

TEST(Subset, RefusesUnknownNamesAllInOneMessage)
{
    ScratchFolder scratch;
    auto result = subset("unknown.txt", scratch.file("out.lib"));
    expect_refused(result, scratch, "library subset_cases has no cell lib__xor2_1, lib__mux2_1\n");
    EXPECT_EQ(result.output, "");
}

TEST(Subset, RefusedRunLeavesAnOldOutputAlone)
{
    ScratchFolder scratch;
    std::string output = scratch.file("out.lib");
    chalk::test::write_text(output, "earlier\n");
    auto result = subset("unknown.txt", output);
    EXPECT_EQ(result.status, 2) << result.error;
    EXPECT_EQ(read_text(output), "earlier\n");
    EXPECT_EQ(scratch.entries(), 1u);
}

TEST(Subset, RefusesNameListedTwice)
{
    ScratchFolder scratch;
    expect_refused(subset("twice.txt", scratch.file("out.lib")), scratch, "names lib__inv_1 more than once");
}

TEST(Subset, RefusesEmptyList)
{
    ScratchFolder scratch;
    expect_refused(subset("empty.txt", scratch.file("out.lib")), scratch, "lists no cell");
}

TEST(Subset, RefusesTwoNamesOnALine)
{
    ScratchFolder scratch;
    expect_refused(subset("two_on_a_line.txt", scratch.file("out.lib")), scratch, "one cell a line");
}

TEST(Subset, RefusesMissingList)
{
    ScratchFolder scratch;
    expect_refused(subset("no_such_list.txt", scratch.file("out.lib")), scratch, "cannot read cell list");
}

TEST(Subset, RefusesBadLibrary)
{
    ScratchFolder scratch;
    std::string list = subset_case("two.txt");
    std::string output = scratch.file("out.lib");

    progress("garbled library");
    auto garbled = chalk::test::run_chalk("subset '" + case_path("bad/missing_colon.lib") + "' --cells '" + list
                                          + "' -o '" + output + "'");
    expect_refused(garbled, scratch, "missing_colon.lib:");

    progress("missing library");
    auto missing = chalk::test::run_chalk("subset '" + scratch.file("none.lib") + "' --cells '" + list + "' -o '"
                                          + output + "'");
    expect_refused(missing, scratch, "none.lib");
}

TEST(Subset, RefusesIncompleteCommandLine)
{
    ScratchFolder scratch;
    std::string library = "'" + subset_case("library.lib") + "'";
    std::string list = "'" + subset_case("two.txt") + "'";
    std::string output = "'" + scratch.file("out.lib") + "'";

    expect_refused(chalk::test::run_chalk("subset " + library + " -o " + output), scratch, "--cells");
    expect_refused(chalk::test::run_chalk("subset " + library + " --cells " + list), scratch, "-o");
    expect_refused(chalk::test::run_chalk("subset --cells " + list + " -o " + output), scratch, "one Liberty file");
    expect_refused(chalk::test::run_chalk("subset " + library + " " + library + " --cells " + list + " -o " + output),
                   scratch, "one Liberty file");
}

// Subset each kit's tt library with the study's twins, then read the
// result in OpenSTA and Yosys
class SubsetKit : public ::testing::TestWithParam<std::pair<std::string, std::string>> {};

TEST_P(SubsetKit, TwinsReadByOpenStaAndYosys)
{
    const auto& [relative, prefix] = GetParam();
    std::string library = chalk::test::kit_path(relative);
    ASSERT_FALSE(library.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(std::filesystem::exists(library)) << library << " does not exist";
    for (const char* tool : {"sta", "yosys"})
        ASSERT_TRUE(on_path(tool)) << tool << " is not on PATH";
    std::string source_dir = CHALK_SOURCE_DIR;
    std::string list = source_dir + "/cells/twins.txt";

    // Cut the library down to the twins
    ScratchFolder scratch;
    std::string output = scratch.file("twins.lib");
    auto result = chalk::test::run_chalk("subset '" + library + "' --cells '" + list + "' --prefix " + prefix
                                         + " -o '" + output + "'");
    ASSERT_EQ(result.status, 0) << result.error;

    // Check the cells against the source's order and content
    progress("compare the subset with " + library);
    auto source = chalk::liberty::read_checked(library);
    auto written = chalk::liberty::read_checked(output);
    std::vector<std::string> wanted;
    for (const auto& name : chalk::characterise::read_cell_list(list))
        wanted.push_back(prefix + name);
    ASSERT_EQ(wanted.size(), 6u);
    std::vector<std::string> in_source_order;
    std::size_t others = 0;
    for (const auto& child : source.library().children) {
        if (!child->is_group("cell"))
            ++others;
        else if (std::find(wanted.begin(), wanted.end(), child->first_name()) != wanted.end())
            in_source_order.push_back(child->first_name());
    }
    EXPECT_EQ(cell_names(written.library()), in_source_order);
    EXPECT_EQ(written.library().children.size(), others + wanted.size());
    for (const auto& name : wanted) {
        const auto* kept = written.library().find_group("cell", name);
        ASSERT_NE(kept, nullptr) << name;
        auto difference = chalk::liberty::compare(source.library().group("cell", name), *kept);
        EXPECT_FALSE(difference) << difference->str();
    }

    // Read the original and the subset in OpenSTA
    std::string script = source_dir + "/sta/read_liberty.tcl";
    std::vector<std::size_t> complaints;
    for (const auto& file : {library, output}) {
        progress("OpenSTA reads " + file);
        Shell sta = shell("CHALK_LIB='" + file + "' sta -no_init -no_splash -exit '" + script + "'");
        EXPECT_EQ(sta.status, 0) << sta.output;
        EXPECT_TRUE(has_line(sta.output, "read done")) << "OpenSTA stopped early on " << file << ":\n" << sta.output;
        complaints.push_back(lines_starting(sta.output, {"Warning", "Error"}).size());
    }
    progress("OpenSTA complaints: original " + std::to_string(complaints[0]) + ", subset "
             + std::to_string(complaints[1]));
    EXPECT_LE(complaints[1], complaints[0]) << "the subset draws more complaints than its original";

    // Read the subset in Yosys, whose abc hangs on a long TMPDIR. Yosys
    // keeps quotes as part of a file name, so the path goes in bare.
    ASSERT_EQ(output.find_first_of(" '\"$\\"), std::string::npos) << "Yosys cannot take the path " << output;
    progress("Yosys reads " + output);
    Shell yosys = shell("TMPDIR=/tmp yosys -p \"read_liberty -lib " + output + "\"");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    auto bad = lines_starting(yosys.output, {"Warning", "ERROR"});
    EXPECT_TRUE(bad.empty()) << bad.size() << " complaints, the first: " << (bad.empty() ? "" : bad.front());
    EXPECT_TRUE(has_line(yosys.output, "Imported 6 cell types from liberty file.")) << yosys.output;
}

INSTANTIATE_TEST_SUITE_P(Kits, SubsetKit,
                         ::testing::Values(std::pair{chalk::test::hd_tt, std::string("sky130_fd_sc_hd__")},
                                           std::pair{chalk::test::hdll_tt, std::string("sky130_fd_sc_hdll__")}),
                         [](const auto& info) { return info.index == 0 ? std::string("hd") : std::string("hdll"); });
