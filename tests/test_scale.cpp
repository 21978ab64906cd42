// chalk-table scale tests
#include "liberty/compare.hpp"
#include "liberty/reader.hpp"
#include "liberty/validate.hpp"
#include "liberty/writer.hpp"
#include "ops/scale.hpp"
#include "support.hpp"

#include <fnmatch.h>
#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

using chalk::liberty::Node;
using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::shell;
using chalk::test::Shell;
using chalk::test::read_text;
using chalk::test::ScratchFolder;

namespace {

using Result = chalk::test::CommandResult;

const std::string every_cell = "*";
constexpr std::size_t all_differences = 100000;

std::string library_case()
{
    return case_path("scale/library.lib");
}

Result scale(const std::string& options, const std::string& output, const std::string& input = library_case())
{
    return chalk::test::run_chalk("scale '" + input + "' " + options + " -o '" + output + "'");
}

bool matches(const std::string& pattern, const std::string& name)
{
    return ::fnmatch(pattern.c_str(), name.c_str(), 0) == 0;
}

bool table_kind(const std::string& kind)
{
    return kind.find("capacitance") == std::string::npos;
}

// Count the tables with values, or the attributes, of KIND in the matching cells
void count_in(const Node& node, const std::string& kind, std::size_t& count)
{
    for (const auto& child : node.children) {
        if (child->is_group(kind) && table_kind(kind) && child->find_attribute("values"))
            ++count;
        else if (!child->is_group() && child->name == kind && !table_kind(kind))
            ++count;
        else if (child->is_group())
            count_in(*child, kind, count);
    }
}

std::size_t count_kind(const chalk::liberty::Document& document, const std::string& kind, const std::string& pattern)
{
    std::size_t count = 0;
    for (const auto* cell : document.library().groups("cell"))
        if (matches(pattern, cell->first_name()))
            count_in(*cell, kind, count);
    return count;
}

std::vector<std::string> split_path(const std::string& path)
{
    std::vector<std::string> parts;
    std::size_t start = 0;
    while (true) {
        std::size_t slash = path.find('/', start);
        parts.push_back(path.substr(start, slash - start));
        if (slash == std::string::npos)
            return parts;
        start = slash + 1;
    }
}

// Check that a difference lies in a scaled table or attribute of a matching cell
bool in_scaled_place(const std::string& path, const std::vector<std::string>& kinds, const std::string& pattern)
{
    auto parts = split_path(path);
    if (parts.size() < 3 || parts[0] != "library" || parts[1].rfind("cell(", 0) != 0 || parts[1].back() != ')')
        return false;
    if (!matches(pattern, parts[1].substr(5, parts[1].size() - 6)))
        return false;
    for (const auto& kind : kinds) {
        if (table_kind(kind) && parts.back() == "values" && parts[parts.size() - 2].rfind(kind + "(", 0) == 0)
            return true;
        if (!table_kind(kind) && parts.back() == kind)
            return true;
    }
    return false;
}

// Check the differences of a scaled file against its original
void expect_differences_only_in(const chalk::liberty::Document& original, const chalk::liberty::Document& scaled,
                                const std::vector<std::string>& kinds, const std::string& pattern)
{
    std::size_t expected = 0;
    for (const auto& kind : kinds)
        expected += count_kind(original, kind, pattern);
    auto differences = chalk::liberty::compare_all(original, scaled, all_differences);
    progress(std::to_string(differences.count) + " differences, " + std::to_string(expected) + " tables and attributes");
    EXPECT_GT(expected, 0u) << "the case holds nothing to scale";
    EXPECT_EQ(differences.count, expected);
    EXPECT_EQ(differences.listed.size(), differences.count);
    for (const auto& difference : differences.listed)
        EXPECT_TRUE(in_scaled_place(difference.path, kinds, pattern)) << difference.str();
}

// Numbers of a list replaced by #, so that two lists of one layout match
std::string layout(const std::string& text)
{
    std::string shape;
    for (char c : text) {
        bool number = (c >= '0' && c <= '9') || c == '.' || c == 'e' || c == 'E' || c == '+' || c == '-';
        if (!number)
            shape += c;
        else if (shape.empty() || shape.back() != '#')
            shape += '#';
    }
    return shape;
}

// Put the original values back into every scaled node of SCALED, checking
// the layout of each on the way
void restore(const Node& original, Node& scaled, const std::vector<std::string>& kinds, bool in_cell, bool in_table)
{
    ASSERT_EQ(original.children.size(), scaled.children.size()) << chalk::liberty::describe(original);
    for (std::size_t i = 0; i < original.children.size(); ++i) {
        const Node& from = *original.children[i];
        Node& to = *scaled.children[i];
        bool kind = std::find(kinds.begin(), kinds.end(), from.name) != kinds.end();
        if (from.is_group()) {
            restore(from, to, kinds, in_cell || from.is_group("cell"), in_cell && kind);
            continue;
        }
        if (!(in_table && from.name == "values") && !(in_cell && kind))
            continue;
        ASSERT_EQ(from.values.size(), to.values.size()) << chalk::liberty::describe(to);
        for (std::size_t j = 0; j < from.values.size(); ++j) {
            EXPECT_EQ(from.values[j].quoted(), to.values[j].quoted()) << chalk::liberty::describe(to);
            EXPECT_EQ(layout(from.values[j].text()), layout(to.values[j].text())) << chalk::liberty::describe(to);
        }
        to.values = from.values;
    }
}

const Node& pin_of(const chalk::liberty::Document& document, const std::string& cell, const std::string& pin)
{
    return document.library().group("cell", cell).group("pin", pin);
}

// Check a refused run: exit 2, a reason, and nothing left in the folder
void expect_refused(const Result& result, const ScratchFolder& scratch, const std::string& reason)
{
    EXPECT_EQ(result.status, 2) << result.error;
    EXPECT_NE(result.error.find(reason), std::string::npos) << "wanted '" << reason << "' in: " << result.error;
    EXPECT_EQ(result.output, "");
    EXPECT_EQ(scratch.entries(), 0u) << "a refused run left a file behind";
}

} // namespace

TEST(Scale, HandWorkedValues)
{
    ScratchFolder scratch;
    std::string output = scratch.file("scaled.lib");
    auto result = scale("--factor capacitance=1.25 --factor cell_rise=1.05 --factor rise_capacitance_range=0.8 "
                        "--factor rise_constraint=2 --cells 'lib__*_1'",
                        output);
    ASSERT_EQ(result.status, 0) << result.error;
    auto scaled = chalk::liberty::read_checked(output);

    // 0.0023020 x 1.25: 2302 x 125 = 287750, so 0.0028775
    EXPECT_EQ(pin_of(scaled, "lib__inv_1", "A").text("capacitance"), "0.0028775");

    // 0.03 x 1.05: 3 x 105 = 315, so 0.0315, and 0.4 x 1.05 = 0.42
    const Node& timing = *pin_of(scaled, "lib__inv_1", "Y").groups("timing").front();
    const Node* values = timing.groups("cell_rise").front()->find_attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(values->values.front().text(), "0.0315, 0.42");

    // Both bounds: 0.0021 x 0.8 = 0.00168 (21 x 8 = 168), 0.0023 x 0.8 = 0.00184 (23 x 8 = 184)
    const Node* range = pin_of(scaled, "lib__inv_1", "A").find_attribute("rise_capacitance_range");
    ASSERT_NE(range, nullptr);
    ASSERT_EQ(range->values.size(), 2u);
    EXPECT_EQ(range->values[0].text(), "0.00168");
    EXPECT_EQ(range->values[1].text(), "0.00184");

    // A hold table keeps its sign: -0.041 x 2 = -0.082, -0.02 x 2 = -0.04
    const auto hold = pin_of(scaled, "lib__dfxtp_1", "D").groups("timing").back();
    EXPECT_EQ(hold->groups("rise_constraint").front()->find_attribute("values")->values.front().text(),
              "-0.082, -0.04");

    // lib__inv_2 does not match lib__*_1 and keeps 0.0045000000
    EXPECT_EQ(pin_of(scaled, "lib__inv_2", "A").text("capacitance"), "0.0045000000");
}

TEST(Scale, EachKindChangesOnlyItsOwnTables)
{
    auto original = chalk::liberty::read_checked(library_case());
    for (const auto& kind : chalk::ops::scale_kinds()) {
        ScratchFolder scratch;
        std::string output = scratch.file("scaled.lib");
        auto result = scale("--factor " + kind + "=2", output);
        ASSERT_EQ(result.status, 0) << kind << ": " << result.error;
        std::size_t expected = count_kind(original, kind, every_cell);
        std::string noun = table_kind(kind) ? (expected == 1 ? " table" : " tables")
                                            : (expected == 1 ? " attribute" : " attributes");
        EXPECT_EQ(result.output, kind + " x 2: " + std::to_string(expected) + noun + "\n4 cells matched\n");
        expect_differences_only_in(original, chalk::liberty::read_checked(output), {kind}, every_cell);
    }
}

TEST(Scale, SecondKindAndCellPattern)
{
    ScratchFolder scratch;
    std::string output = scratch.file("scaled.lib");
    auto result = scale("--factor cell_rise=1.05 --factor rise_capacitance_range=0.8 --cells 'lib__inv_*'", output);
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_EQ(result.output, "cell_rise x 1.05: 2 tables\nrise_capacitance_range x 0.8: 2 attributes\n2 cells matched\n");

    auto original = chalk::liberty::read_checked(library_case());
    auto scaled = chalk::liberty::read_checked(output);
    expect_differences_only_in(original, scaled, {"cell_rise", "rise_capacitance_range"}, "lib__inv_*");

    // Check the cells that do not match, table by table
    for (const char* name : {"lib__dfxtp_1", "lib__buf_1"}) {
        auto cell = chalk::liberty::compare(original.library().group("cell", name), scaled.library().group("cell", name));
        EXPECT_FALSE(cell) << cell->str();
    }
}

TEST(Scale, EveryKindAtOnceInMatchingCells)
{
    ScratchFolder scratch;
    std::string output = scratch.file("scaled.lib");
    std::string options;
    for (const auto& kind : chalk::ops::scale_kinds())
        options += " --factor " + kind + "=1.5";
    auto result = scale(options + " --cells 'lib__*_1'", output);
    ASSERT_EQ(result.status, 0) << result.error;

    auto original = chalk::liberty::read_checked(library_case());
    auto scaled = chalk::liberty::read_checked(output);
    expect_differences_only_in(original, scaled, chalk::ops::scale_kinds(), "lib__*_1");
}

TEST(Scale, OtherNumbersKeepTheirText)
{
    ScratchFolder scratch;
    std::string output = scratch.file("scaled.lib");
    std::string options;
    for (const auto& kind : chalk::ops::scale_kinds())
        options += " --factor " + kind + "=3";
    auto result = scale(options, output);
    ASSERT_EQ(result.status, 0) << result.error;

    // Put back every scaled value, after which the text must match throughout
    auto original = chalk::liberty::read_checked(library_case());
    auto scaled = chalk::liberty::read_checked(output);
    restore(original.library(), scaled.library(), chalk::ops::scale_kinds(), false, false);
    auto difference = chalk::liberty::compare_text(original, scaled);
    EXPECT_FALSE(difference) << difference->str();
}

TEST(Scale, KeepsTheRowLayoutOfValues)
{
    ScratchFolder scratch;
    std::string output = scratch.file("scaled.lib");
    auto result = scale("--factor rise_transition=2 --factor cell_rise=2 --cells lib__inv_1", output);
    ASSERT_EQ(result.status, 0) << result.error;
    auto scaled = chalk::liberty::read_checked(output);
    const Node& timing = *pin_of(scaled, "lib__inv_1", "Y").groups("timing").front();

    // 0.02 x 2 = 0.04, 0.5 x 2 = 1, 0.3 x 2 = 0.6, 0.7 x 2 = 1.4
    const auto& rows = timing.groups("rise_transition").front()->find_attribute("values")->values;
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].text(), "0.04,1");
    EXPECT_EQ(rows[1].text(), "  0.6 ,  1.4  ");
}

TEST(Scale, BannerNamesFactorsAndPattern)
{
    ScratchFolder scratch;
    std::string output = scratch.file("scaled.lib");
    auto result = scale("--factor cell_rise=1.05 --factor fall_capacitance=0.90 --cells 'lib__inv_*'", output);
    ASSERT_EQ(result.status, 0) << result.error;
    std::istringstream lines(read_text(output));
    std::string first;
    std::string second;
    std::getline(lines, first);
    std::getline(lines, second);
    EXPECT_EQ(first, "/* Scaled by chalk-table scale: cell_rise x 1.05, fall_capacitance x 0.9, "
                     "in cells matching lib__inv_* */");
    EXPECT_EQ(second, "/* chalk-table scale " + library_case() + " --factor cell_rise=1.05 --factor "
                      "fall_capacitance=0.90 --cells 'lib__inv_*' -o " + output + " */");

    auto every = scale("--factor cell_rise=1.05", scratch.file("every.lib"));
    ASSERT_EQ(every.status, 0) << every.error;
    std::string text = read_text(scratch.file("every.lib"));
    EXPECT_EQ(text.substr(0, text.find('\n')), "/* Scaled by chalk-table scale: cell_rise x 1.05, in every cell */");
}

TEST(Scale, FactorsAtTheEdgeOfTheRange)
{
    ScratchFolder scratch;

    // A tiny factor is still above zero
    auto tiny = scale("--factor cell_fall=1e-300", scratch.file("tiny.lib"));
    EXPECT_EQ(tiny.status, 0) << tiny.error;

    // 2.5 x 7e307 = 1.75e308 stays under the largest double, about 1.798e308
    std::string output = scratch.file("large.lib");
    auto large = scale("--factor cell_rise=7e307 --cells lib__buf_1", output);
    ASSERT_EQ(large.status, 0) << large.error;
    auto scaled = chalk::liberty::read_checked(output);
    const Node& timing = *pin_of(scaled, "lib__buf_1", "X").groups("timing").front();
    EXPECT_EQ(timing.groups("cell_rise").front()->find_attribute("values")->values[1].text(),
              "1.75e+307, 1.75e+308");
}

TEST(Scale, RefusesProductBeyondDouble)
{
    // 2.5 x 1e308 = 2.5e308 is past the largest double
    ScratchFolder scratch;
    expect_refused(scale("--factor cell_rise=1e308 --cells lib__buf_1", scratch.file("out.lib")), scratch,
                   "2.5000000000 x 1e+308 is beyond the range of a double");
}

TEST(Scale, RefusesBadFactors)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"cell_rise=0", "must be greater than zero, not '0'"},
        {"cell_rise=0.0", "must be greater than zero"},
        {"cell_rise=-0", "must be greater than zero"},
        {"cell_rise=-1.05", "must be greater than zero, not '-1.05'"},
        {"cell_rise=1e-999", "must be greater than zero"},
        {"cell_rise=abc", "factor of cell_rise is not a number: 'abc'"},
        {"cell_rise=", "is not a number: ''"},
        {"cell_rise=1.05x", "is not a number: '1.05x'"},
        {"cell_rise=inf", "is not a number: 'inf'"},
        {"cell_rise=nan", "is not a number: 'nan'"},
        {"cell_rise=0x2", "is not a number: '0x2'"},
        {"cell_rise=1e999", "beyond the range of a double: '1e999'"},
        {"cell_rise", "factor 'cell_rise' has no '='"},
        {"1.05", "has no '='"},
        {"=1.05", "scale knows no kind ''"},
    };
    for (const auto& [factor, reason] : cases) {
        ScratchFolder scratch;
        expect_refused(scale("--factor '" + factor + "'", scratch.file("out.lib")), scratch, reason);
    }
}

TEST(Scale, RefusesUnknownKindAndListsTheKnownOnes)
{
    for (const char* kind : {"cell_rize", "max_capacitance", "index_1", "values"}) {
        ScratchFolder scratch;
        auto result = scale("--factor " + std::string(kind) + "=1.05", scratch.file("out.lib"));
        expect_refused(result, scratch, "scale knows no kind '" + std::string(kind) + "'");
        for (const auto& known : chalk::ops::scale_kinds())
            EXPECT_NE(result.error.find(known), std::string::npos) << known << " is not listed: " << result.error;
    }
}

TEST(Scale, RefusesKindGivenTwice)
{
    ScratchFolder scratch;
    expect_refused(scale("--factor cell_rise=1.05 --factor cell_fall=1.1 --factor cell_rise=1.05",
                         scratch.file("out.lib")),
                   scratch, "kind cell_rise is given more than one factor");
}

TEST(Scale, RefusesPatternThatMatchesNoCell)
{
    ScratchFolder scratch;
    expect_refused(scale("--factor cell_rise=1.05 --cells 'lib__xor*'", scratch.file("out.lib")), scratch,
                   "no cell of library scale_cases matches 'lib__xor*'");
    expect_refused(scale("--factor cell_rise=1.05 --cells ''", scratch.file("out.lib")), scratch,
                   "matches ''");

    // A pattern is matched against the whole name
    expect_refused(scale("--factor cell_rise=1.05 --cells inv_1", scratch.file("out.lib")), scratch,
                   "matches 'inv_1'");
}

TEST(Scale, RefusedRunLeavesAnOldOutputAlone)
{
    ScratchFolder scratch;
    std::string output = scratch.file("out.lib");
    chalk::test::write_text(output, "earlier\n");
    auto result = scale("--factor cell_rise=0", output);
    EXPECT_EQ(result.status, 2) << result.error;
    EXPECT_EQ(read_text(output), "earlier\n");
    EXPECT_EQ(scratch.entries(), 1u);
}

TEST(Scale, RefusesIncompleteCommandLineAndBadInput)
{
    ScratchFolder scratch;
    std::string output = scratch.file("out.lib");
    std::string library = "'" + library_case() + "'";

    expect_refused(chalk::test::run_chalk("scale " + library + " -o '" + output + "'"), scratch, "--factor");
    expect_refused(chalk::test::run_chalk("scale " + library + " --factor cell_rise=1.05"), scratch, "-o");
    expect_refused(chalk::test::run_chalk("scale --factor cell_rise=1.05 -o '" + output + "'"), scratch,
                   "one Liberty file");
    expect_refused(scale("--factor cell_rise=1.05", output, case_path("bad/missing_colon.lib")), scratch,
                   "missing_colon.lib:");
    expect_refused(scale("--factor cell_rise=1.05", output, scratch.file("none.lib")), scratch, "none.lib");
}

TEST(Scale, TableWithoutValuesIsLeftAlone)
{
    // Validation refuses such a table, so build it past the reader's checks
    auto document = chalk::liberty::read_string("library (bare) {\n"
                                                "    cell (c) {\n"
                                                "        pin (Y) {\n"
                                                "            timing () {\n"
                                                "                cell_rise (delay) {\n"
                                                "                    index_1(\"0.01, 1.5\");\n"
                                                "                }\n"
                                                "            }\n"
                                                "        }\n"
                                                "    }\n"
                                                "}\n");
    auto before = chalk::liberty::write_string(document);
    auto report = chalk::ops::scale(document, chalk::ops::parse_factors({"cell_rise=2"}), std::nullopt);
    EXPECT_EQ(report.cells, 1u);
    ASSERT_EQ(report.counts.size(), 1u);
    EXPECT_EQ(report.counts[0], 0u);
    EXPECT_EQ(chalk::liberty::write_string(document), before);
}

TEST(Scale, FailedScaleChangesNothing)
{
    // The second cell overflows after the first has been worked out
    auto document = chalk::liberty::read_string("library (two) {\n"
                                                "    cell (a) { pin (A) { capacitance : 0.5; } }\n"
                                                "    cell (b) { pin (A) { capacitance : 5; } }\n"
                                                "}\n");
    auto before = chalk::liberty::write_string(document);
    EXPECT_THROW(chalk::ops::scale(document, chalk::ops::parse_factors({"capacitance=1e308"}), std::nullopt),
                 chalk::liberty::Error);
    EXPECT_EQ(chalk::liberty::write_string(document), before);
}

// Scale the twins of each kit and read the result in OpenSTA
class ScaleKit : public ::testing::TestWithParam<std::pair<std::string, std::string>> {};

TEST_P(ScaleKit, ScaledTwinsReadByOpenSta)
{
    const auto& [relative, prefix] = GetParam();
    std::string library = chalk::test::kit_path(relative);
    ASSERT_FALSE(library.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(std::filesystem::exists(library)) << library << " does not exist";
    ASSERT_EQ(std::system("command -v sta > /dev/null 2>&1"), 0) << "sta is not on PATH";
    std::string source_dir = CHALK_SOURCE_DIR;

    // Cut the twins out, then scale the inverter and the mux
    ScratchFolder scratch;
    std::string twins = scratch.file("twins.lib");
    std::string scaled_path = scratch.file("scaled.lib");
    auto cut = chalk::test::run_chalk("subset '" + library + "' --cells '" + source_dir + "/cells/twins.txt' --prefix "
                                      + prefix + " -o '" + twins + "'");
    ASSERT_EQ(cut.status, 0) << cut.error;
    std::string pattern = "*__[im][nu][vx]*";
    std::vector<std::string> kinds = {"cell_rise", "fall_transition", "rise_power", "capacitance", "rise_capacitance"};
    std::string options;
    for (const auto& kind : kinds)
        options += " --factor " + kind + "=1.1";
    auto result = scale(options + " --cells '" + pattern + "'", scaled_path, twins);
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_NE(result.output.find("\n2 cells matched\n"), std::string::npos) << result.output;

    auto original = chalk::liberty::read_checked(twins);
    auto scaled = chalk::liberty::read_checked(scaled_path);
    expect_differences_only_in(original, scaled, kinds, pattern);

    // Read both in OpenSTA
    std::vector<std::size_t> complaints;
    for (const auto& file : {twins, scaled_path}) {
        progress("OpenSTA reads " + file);
        Shell sta = shell("CHALK_LIB='" + file + "' sta -no_init -no_splash -exit '" + source_dir
                          + "/sta/read_liberty.tcl'");
        EXPECT_EQ(sta.status, 0) << sta.output;
        EXPECT_NE(sta.output.find("read done\n"), std::string::npos) << sta.output;
        std::size_t count = 0;
        std::istringstream lines(sta.output);
        std::string line;
        while (std::getline(lines, line))
            if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0)
                ++count;
        complaints.push_back(count);
    }
    EXPECT_LE(complaints[1], complaints[0]) << "the scaled file draws more complaints than the subset";
}

INSTANTIATE_TEST_SUITE_P(Kits, ScaleKit,
                         ::testing::Values(std::pair{chalk::test::hd_tt, std::string("sky130_fd_sc_hd__")},
                                           std::pair{chalk::test::hdll_tt, std::string("sky130_fd_sc_hdll__")}),
                         [](const auto& info) { return info.index == 0 ? std::string("hd") : std::string("hdll"); });
