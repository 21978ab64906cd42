// chalk-table twins tests
#include "liberty/validate.hpp"
#include "ops/twins.hpp"
#include "support.hpp"

#include <sys/stat.h>

#include <cstdlib>
#include <filesystem>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::read_text;
using chalk::test::ScratchFolder;
using chalk::test::lines_of;

namespace {

using Result = chalk::test::CommandResult;

std::string twins_case(const std::string& name)
{
    return case_path("twins/" + name);
}

std::string kit_file(const std::string& name)
{
    return std::string(CHALK_SOURCE_DIR) + "/kits/" + name;
}

bool has_line(const std::string& text, const std::string& wanted)
{
    for (const auto& line : lines_of(text))
        if (line == wanted)
            return true;
    return false;
}

// Check a refused run: exit 2, every reason, and nothing left in the folder
void expect_refused(const Result& result, const ScratchFolder& scratch, const std::vector<std::string>& reasons)
{
    EXPECT_EQ(result.status, 2) << result.error;
    for (const auto& reason : reasons)
        EXPECT_NE(result.error.find(reason), std::string::npos) << "wanted '" << reason << "' in: " << result.error;
    EXPECT_EQ(scratch.entries(), 0u) << "a refused run left a file behind";
}

// Small libraries with prefixes left__ and right__
struct SmallLibraries {
    chalk::liberty::Document left = chalk::liberty::read_file(twins_case("left.lib"));
    chalk::liberty::Document right = chalk::liberty::read_file(twins_case("right.lib"));

    chalk::ops::TwinLibrary left_kit() const { return {&left.library(), "left__", "left"}; }
    chalk::ops::TwinLibrary right_kit() const { return {&right.library(), "right__", "right"}; }
};

chalk::ops::TwinsReportRequest small_request(const std::vector<chalk::ops::TwinLibrary>& kits,
                                             const std::vector<std::string>& names)
{
    chalk::ops::TwinsReportRequest request;
    request.names = names;
    request.kits = kits;
    for (const auto& kit : kits)
        request.sources.push_back("$PDK_ROOT/" + kit.label + ".lib");
    request.corner = "tt";
    request.command = "chalk-table twins --cells small.txt";
    return request;
}

std::string report_error(const chalk::ops::TwinsReportRequest& request)
{
    try {
        chalk::ops::twins_report(request);
    } catch (const chalk::liberty::Error& error) {
        return error.what();
    }
    return {};
}

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

// Set or unset a variable for the life of the guard
class ScopedVariable {
public:
    ScopedVariable(const char* name, const std::optional<std::string>& value) : name_(name)
    {
        if (const char* old = std::getenv(name))
            saved_ = old;
        if (value)
            ::setenv(name, value->c_str(), 1);
        else
            ::unsetenv(name);
    }
    ~ScopedVariable()
    {
        if (saved_)
            ::setenv(name_, saved_->c_str(), 1);
        else
            ::unsetenv(name_);
    }

private:
    const char* name_;
    std::optional<std::string> saved_;
};

// Scratch copy of the small libraries: PDK/ holds both, and PDK2/, a
// sibling whose name starts with the name of PDK/, holds left.lib
struct SmallKitRoot {
    ScratchFolder folder;
    std::string root = folder.file("pdk");
    std::string sibling = folder.file("pdk2");

    SmallKitRoot()
    {
        std::filesystem::create_directory(root);
        std::filesystem::create_directory(sibling);
        std::filesystem::copy_file(twins_case("left.lib"), root + "/left.lib");
        std::filesystem::copy_file(twins_case("right.lib"), root + "/right.lib");
        std::filesystem::copy_file(twins_case("left.lib"), sibling + "/left.lib");
    }
};

} // namespace

TEST(TwinTable, RowsFollowTheLibraryOrder)
{
    SmallLibraries libraries;
    std::vector<std::string> names{"inv_1", "nand2_1", "dfxtp_1"};

    progress("left, then right");
    auto rows = chalk::ops::twin_rows(names, {libraries.left_kit(), libraries.right_kit()});
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].present, (std::vector<bool>{true, true}));
    EXPECT_EQ(rows[1].present, (std::vector<bool>{true, false}));
    EXPECT_EQ(rows[2].present, (std::vector<bool>{false, true}));
    EXPECT_EQ(chalk::ops::missing_twins(rows, 0), (std::vector<std::string>{"dfxtp_1"}));
    EXPECT_EQ(chalk::ops::missing_twins(rows, 1), (std::vector<std::string>{"nand2_1"}));

    progress("right, then left");
    rows = chalk::ops::twin_rows(names, {libraries.right_kit(), libraries.left_kit()});
    EXPECT_EQ(rows[1].present, (std::vector<bool>{false, true}));
    EXPECT_EQ(rows[2].present, (std::vector<bool>{true, false}));
    EXPECT_EQ(chalk::ops::missing_twins(rows, 0), (std::vector<std::string>{"nand2_1"}));
    EXPECT_EQ(chalk::ops::missing_twins(rows, 1), (std::vector<std::string>{"dfxtp_1"}));
}

TEST(TwinTable, AbsentTwinNamesEveryCellLookedFor)
{
    SmallLibraries libraries;
    std::vector<chalk::ops::TwinLibrary> both{libraries.left_kit(), libraries.right_kit()};
    auto rows = chalk::ops::twin_rows({"inv_1", "xor2_1", "nokit_cell_1"}, both);
    EXPECT_EQ(chalk::ops::absent_twins(rows, both, "kit"),
              (std::vector<std::string>{
                  "twin xor2_1 is in no kit (looked for left__xor2_1 in left, right__xor2_1 in right)",
                  "twin nokit_cell_1 is in no kit (looked for left__nokit_cell_1 in left, right__nokit_cell_1 in right)"}));
}

TEST(TwinsReport, TableAndMissingLineInBothKitOrders)
{
    SmallLibraries libraries;
    std::vector<std::string> names{"inv_1", "nand2_1", "dfxtp_1"};

    progress("left, then right");
    std::string text = chalk::ops::twins_report(small_request({libraries.left_kit(), libraries.right_kit()}, names));
    std::printf("%s", text.c_str());
    auto lines = lines_of(text);
    ASSERT_GE(lines.size(), 3u);
    EXPECT_EQ(lines[0], "# Twins of left and right at tt");
    EXPECT_EQ(lines[2], "This file is generated by chalk-table twins with the command "
                        "`chalk-table twins --cells small.txt` from these Liberty files:");
    EXPECT_TRUE(has_line(text, "| left | `left__` | `$PDK_ROOT/left.lib` |")) << text;
    EXPECT_TRUE(has_line(text, "| Cell | left | right |")) << text;
    EXPECT_TRUE(has_line(text, "| `inv_1` | yes | yes |")) << text;
    EXPECT_TRUE(has_line(text, "| `nand2_1` | yes | no |")) << text;
    EXPECT_TRUE(has_line(text, "| `dfxtp_1` | no | yes |")) << text;
    EXPECT_TRUE(has_line(text, "Missing twins: `left__dfxtp_1`, `right__nand2_1`.")) << text;

    progress("right, then left");
    text = chalk::ops::twins_report(small_request({libraries.right_kit(), libraries.left_kit()}, names));
    EXPECT_EQ(lines_of(text).at(0), "# Twins of right and left at tt");
    EXPECT_TRUE(has_line(text, "| Cell | right | left |")) << text;
    EXPECT_TRUE(has_line(text, "| `nand2_1` | no | yes |")) << text;
    EXPECT_TRUE(has_line(text, "| `dfxtp_1` | yes | no |")) << text;
    EXPECT_TRUE(has_line(text, "Missing twins: `right__nand2_1`, `left__dfxtp_1`.")) << text;
}

TEST(TwinsReport, SaysWhenNoTwinIsMissing)
{
    SmallLibraries libraries;
    std::string text =
        chalk::ops::twins_report(small_request({libraries.left_kit(), libraries.right_kit()}, {"inv_1", "buf_1"}));
    EXPECT_TRUE(has_line(text, "No twin is missing from any kit.")) << text;
    EXPECT_EQ(text.find("Missing twins"), std::string::npos) << text;
}

TEST(TwinsReport, RefusesWhatCannotBeTabulated)
{
    SmallLibraries libraries;
    auto left = libraries.left_kit();
    auto right = libraries.right_kit();

    progress("two cells in no kit");
    std::string error = report_error(small_request({left, right}, {"inv_1", "xor2_1", "nokit_cell_1"}));
    EXPECT_NE(error.find("cannot write the twin report, 2 problems:"), std::string::npos) << error;
    EXPECT_NE(error.find("twin xor2_1 is in no kit"), std::string::npos) << error;
    EXPECT_NE(error.find("twin nokit_cell_1 is in no kit"), std::string::npos) << error;

    progress("a cell listed twice");
    error = report_error(small_request({left, right}, {"inv_1", "buf_1", "inv_1"}));
    EXPECT_NE(error.find("cell inv_1 is listed twice"), std::string::npos) << error;

    progress("a kit given twice");
    error = report_error(small_request({left, right, left}, {"inv_1"}));
    EXPECT_NE(error.find("kit left is given twice"), std::string::npos) << error;

    progress("one kit, no cell, a source short");
    EXPECT_NE(report_error(small_request({left}, {"inv_1"})).find("at least two kits"), std::string::npos);
    EXPECT_NE(report_error(small_request({left, right}, {})).find("at least one cell"), std::string::npos);
    auto request = small_request({left, right}, {"inv_1"});
    request.sources.pop_back();
    EXPECT_NE(report_error(request).find("one Liberty file for each of the 2 kits"), std::string::npos);
}

TEST(TwinsReport, QuotesOddNamesForMarkdown)
{
    SmallLibraries libraries;
    auto left = libraries.left_kit();
    left.label = "left|a";
    auto request = small_request({left, libraries.right_kit()}, {"inv_1"});
    request.command = "chalk-table twins --cells 'a`b.txt'";
    std::string text = chalk::ops::twins_report(request);
    EXPECT_NE(text.find("``chalk-table twins --cells 'a`b.txt'``"), std::string::npos) << text;
    EXPECT_TRUE(has_line(text, "| Cell | left\\|a | right |")) << text;
}

TEST(TwinsReport, WritesThroughATemporaryFile)
{
    ScratchFolder out;
    std::string path = out.file("twins.md");

    progress("replace a file and keep its mode");
    chalk::test::write_text(path, "old\n");
    ASSERT_EQ(::chmod(path.c_str(), 0640), 0);
    chalk::ops::write_text_file("new\n", path);
    EXPECT_EQ(read_text(path), "new\n");
    struct stat status;
    ASSERT_EQ(::stat(path.c_str(), &status), 0);
    EXPECT_EQ(status.st_mode & 07777, 0640u);
    EXPECT_EQ(out.entries(), 1u) << "the temporary file was left behind";

    progress("a missing folder");
    EXPECT_THROW(chalk::ops::write_text_file("new\n", out.file("none/twins.md")), chalk::liberty::Error);
    EXPECT_EQ(out.entries(), 1u);
}

TEST(TwinsKit, RowForACellOnlyHdShips)
{
    std::string root = pdk_root();

    // Check the kits themselves first
    auto hd = chalk::test::read_kit(chalk::test::hd_tt);
    auto hdll = chalk::test::read_kit(chalk::test::hdll_tt);
    ASSERT_NE(hd.library().find_group("cell", "sky130_fd_sc_hd__a2111o_1"), nullptr);
    ASSERT_EQ(hdll.library().find_group("cell", "sky130_fd_sc_hdll__a2111o_1"), nullptr);
    for (const char* name : {"inv_8", "xnor2_1"}) {
        ASSERT_NE(hd.library().find_group("cell", std::string("sky130_fd_sc_hd__") + name), nullptr) << name;
        ASSERT_NE(hdll.library().find_group("cell", std::string("sky130_fd_sc_hdll__") + name), nullptr) << name;
    }

    // Write the report
    ScratchFolder out;
    std::string output = out.file("twins.md");
    auto result = chalk::test::run_chalk("twins --cells '" + twins_case("kit_twins.txt") + "' --kit '"
                                         + kit_file("hd") + "' --kit '" + kit_file("hdll") + "' --corner tt -o '"
                                         + output + "'");
    ASSERT_EQ(result.status, 0) << result.error;
    std::printf("%s", result.output.c_str());
    EXPECT_TRUE(has_line(result.output, "wrote " + output + ": 3 cells, 1 missing twin")) << result.output;
    std::string text = read_text(output);
    std::printf("%s", text.c_str());

    // Check the heading, the sources and the rows
    auto lines = lines_of(text);
    ASSERT_GE(lines.size(), 3u);
    EXPECT_EQ(lines[0], "# Twins of hd and hdll at tt");
    EXPECT_EQ(lines[2].rfind("This file is generated by chalk-table twins with the command `chalk-table twins", 0),
              0u)
        << lines[2];
    EXPECT_TRUE(has_line(text, "| hd | `sky130_fd_sc_hd__` | `$PDK_ROOT/" + chalk::test::hd_tt + "` |")) << text;
    EXPECT_TRUE(has_line(text, "| hdll | `sky130_fd_sc_hdll__` | `$PDK_ROOT/" + chalk::test::hdll_tt + "` |"))
        << text;
    EXPECT_EQ(text.find(root + "/"), std::string::npos) << "the report names this machine's kit folder";
    EXPECT_TRUE(has_line(text, "| Cell | hd | hdll |")) << text;
    EXPECT_TRUE(has_line(text, "| `inv_8` | yes | yes |")) << text;
    EXPECT_TRUE(has_line(text, "| `a2111o_1` | yes | no |")) << text;
    EXPECT_TRUE(has_line(text, "| `xnor2_1` | yes | yes |")) << text;
    EXPECT_TRUE(has_line(text, "Missing twins: `sky130_fd_sc_hdll__a2111o_1`.")) << text;
    EXPECT_EQ(out.entries(), 1u) << "the temporary file was left behind";
}

TEST(TwinsKit, CellInNeitherKitWritesNothing)
{
    pdk_root();
    ScratchFolder out;
    auto result = chalk::test::run_chalk("twins --cells '" + twins_case("nokit_cell.txt") + "' --kit '"
                                         + kit_file("hd") + "' --kit '" + kit_file("hdll") + "' -o '"
                                         + out.file("twins.md") + "'");
    expect_refused(result, out,
                   {"cannot write the twin report, 1 problem:",
                    "twin nokit_cell_1 is in no kit (looked for sky130_fd_sc_hd__nokit_cell_1 in hd, "
                    "sky130_fd_sc_hdll__nokit_cell_1 in hdll)"});
}

TEST(TwinsKit, RefusesMissingAndBadInputs)
{
    pdk_root();
    ScratchFolder out;
    std::string cells = "--cells '" + twins_case("kit_twins.txt") + "'";
    std::string both = "--kit '" + kit_file("hd") + "' --kit '" + kit_file("hdll") + "'";
    std::string output = "-o '" + out.file("twins.md") + "'";

    progress("missing cell list");
    expect_refused(chalk::test::run_chalk("twins --cells '" + out.file("none.txt") + "' " + both + " " + output),
                   out, {"cannot read cell list", "none.txt"});

    progress("unknown kit file");
    expect_refused(chalk::test::run_chalk("twins " + cells + " --kit '" + kit_file("hd") + "' --kit '"
                                          + kit_file("nokit") + "' " + output),
                   out, {"kits/nokit"});

    progress("kit file without a prefix");
    expect_refused(chalk::test::run_chalk("twins " + cells + " --kit '" + kit_file("hd") + "' --kit '"
                                          + twins_case("nokit_no_prefix.ini") + "' " + output),
                   out, {"[kit] has no prefix"});

    progress("kit whose Liberty file is missing");
    expect_refused(chalk::test::run_chalk("twins " + cells + " --kit '" + kit_file("hd") + "' --kit '"
                                          + twins_case("nokit_liberty.ini") + "' " + output),
                   out, {"kit nokit names $PDK_ROOT/nokit/lib/nokit__tt_025C_1v80.lib for corner tt"});

    progress("corner that no kit file has");
    expect_refused(chalk::test::run_chalk("twins " + cells + " " + both + " --corner ss " + output), out,
                   {"kit hd has no corner ss"});
}

TEST(TwinsKit, FailsWithoutPdkRoot)
{
    ScratchFolder out;
    ScopedVariable unset("PDK_ROOT", std::nullopt);
    auto result = chalk::test::run_chalk("twins --cells '" + twins_case("kit_twins.txt") + "' --kit '"
                                         + kit_file("hd") + "' --kit '" + kit_file("hdll") + "' -o '"
                                         + out.file("twins.md") + "'");
    expect_refused(result, out, {"$PDK_ROOT is not set"});
}

TEST(TwinsCommand, RefusesBadCommandLine)
{
    ScratchFolder out;
    std::string cells = "--cells '" + twins_case("kit_twins.txt") + "'";
    std::string hd = "--kit '" + kit_file("hd") + "'";
    std::string both = hd + " --kit '" + kit_file("hdll") + "'";
    std::string output = "-o '" + out.file("twins.md") + "'";

    expect_refused(chalk::test::run_chalk("twins " + both + " " + output), out, {"--cells"});
    expect_refused(chalk::test::run_chalk("twins " + cells + " " + both), out, {"-o"});
    expect_refused(chalk::test::run_chalk("twins " + cells + " " + output), out, {"at least two kit files"});
    expect_refused(chalk::test::run_chalk("twins " + cells + " " + hd + " " + output), out,
                   {"at least two kit files"});
    expect_refused(chalk::test::run_chalk("twins some.lib " + cells + " " + both + " " + output), out,
                   {"twins takes no Liberty file"});
}

TEST(TwinsCommand, SmallKitsUnderPdkRoot)
{
    SmallKitRoot kits;
    ScopedVariable root("PDK_ROOT", kits.root);
    std::string output = kits.root + "/twins.md";
    auto result = chalk::test::run_chalk("twins --cells '" + twins_case("small.txt") + "' --kit '"
                                         + twins_case("nokit_left.ini") + "' --kit '"
                                         + twins_case("nokit_right.ini") + "' -o '" + output + "'");
    ASSERT_EQ(result.status, 0) << result.error;
    std::string text = read_text(output);
    std::printf("%s", text.c_str());
    EXPECT_EQ(lines_of(text).at(0), "# Twins of nokit_left and nokit_right at tt");
    EXPECT_NE(text.find("-o $PDK_ROOT/twins.md`"), std::string::npos) << text;
    EXPECT_TRUE(has_line(text, "| nokit_left | `left__` | `$PDK_ROOT/left.lib` |")) << text;
    EXPECT_TRUE(has_line(text, "| nokit_right | `right__` | `$PDK_ROOT/right.lib` |")) << text;
    EXPECT_TRUE(has_line(text, "| `nand2_1` | yes | no |")) << text;
    EXPECT_TRUE(has_line(text, "| `dfxtp_1` | no | yes |")) << text;
    EXPECT_TRUE(has_line(text, "Missing twins: `left__dfxtp_1`, `right__nand2_1`.")) << text;
    EXPECT_EQ(text.find(kits.folder.path().string()), std::string::npos) << "the report names the scratch folder";
}

TEST(TwinsCommand, RefusesLibertyOutsidePdkRoot)
{
    SmallKitRoot kits;
    ScopedVariable root("PDK_ROOT", kits.root);
    ScopedVariable outside("CHALK_TWINS_OUTSIDE", kits.sibling);
    std::string output = kits.root + "/twins.md";
    auto result = chalk::test::run_chalk("twins --cells '" + twins_case("small.txt") + "' --kit '"
                                         + twins_case("nokit_outside.ini") + "' --kit '"
                                         + twins_case("nokit_right.ini") + "' -o '" + output + "'");
    EXPECT_EQ(result.status, 2) << result.error;
    EXPECT_NE(result.error.find("kit nokit_outside names " + kits.sibling + "/left.lib for corner tt, which is not "
                                "under $PDK_ROOT"),
              std::string::npos)
        << result.error;
    EXPECT_FALSE(std::filesystem::exists(output));
}

// A path in a sibling folder whose name starts with $PDK_ROOT's must keep
// its own folder in the command line that the report quotes
TEST(TwinsCommand, CommandNamesASiblingOfPdkRootAsGiven)
{
    SmallKitRoot kits;
    ScopedVariable root("PDK_ROOT", kits.root);
    std::string output = kits.sibling + "/twins.md";
    auto result = chalk::test::run_chalk("twins --cells '" + twins_case("small.txt") + "' --kit '"
                                         + twins_case("nokit_left.ini") + "' --kit '"
                                         + twins_case("nokit_right.ini") + "' -o '" + output + "'");
    ASSERT_EQ(result.status, 0) << result.error;
    std::string text = read_text(output);
    bool passed = text.find("-o " + output + "`") != std::string::npos;
    chalk::test::expect_or_listed(passed, "chalk:cli:portable-path-sibling",
                                  "the report quotes the output " + output + " as: " + lines_of(text).at(2));
}
