// Parenthesised values and missing templates
#include "liberty/compare.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "liberty/table.hpp"
#include "liberty/validate.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"

#include <algorithm>
#include <filesystem>
#include <functional>
#include <regex>

using namespace chalk::liberty;
using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::syntax_error_of;
using chalk::test::read_text;
using chalk::test::run_chalk;
using chalk::test::ScratchFolder;
using chalk::test::write_text;

namespace {

namespace fs = std::filesystem;

std::string readers_case(const std::string& name)
{
    return case_path("readers/" + name);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Library with one output pin whose function is VALUE as written
std::string function_library(const std::string& value)
{
    return "library (x) {\n"
           "    cell (c) {\n"
           "        pin (Y) {\n"
           "            direction : output;\n"
           "            function : "
           + value
           + ";\n"
             "        }\n"
             "    }\n"
             "}\n";
}

const Value& function_of(const Document& document)
{
    return document.library().group("cell", "c").group("pin", "Y").value("function");
}

// Truth table as a string, row 0 first
std::string table_text(const Function& function)
{
    std::string text;
    for (bool level : function.truth_table())
        text += level ? '1' : '0';
    return text;
}

std::string shell_word(const std::string& path)
{
    return "'" + path + "'";
}

// Lines of TEXT that hold PART
std::vector<std::string> lines_with(const std::string& text, const std::string& part)
{
    std::vector<std::string> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (contains(line, part))
            found.push_back(line);
    return found;
}

// Copy of a case with one piece of text replaced, which must be there
std::string variant(const ScratchFolder& scratch, const std::string& name, const std::string& from,
                    const std::string& to, const std::string& as)
{
    std::string text = read_text(readers_case(name));
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error(name + " holds no '" + from + "'");
    text.replace(at, from.size(), to);
    std::string path = scratch.file(as);
    write_text(path, text);
    return path;
}

const std::string derate_one = "slew_derate_from_library : 1.0000000000;";
const std::string derate_075 = "slew_derate_from_library : 0.7500000000;";

// Warning that fmt prints for the cell_rise of inv in cell_rise_no_template.lib
std::string inv_warning(const std::string& path)
{
    return path + ":46:17: warning: cell inv, pin Y, table cell_rise names template del_9_9, which the library "
                  "does not define, so its values are not counted against an index";
}

std::string inv_error(const std::string& path)
{
    return "cell inv, pin Y, table cell_rise at " + path + ":46:17 names template del_9_9, which the library "
           "does not define, so its index is unknown";
}

// Run OpenSTA's cell report on a file, with the file's path taken out
std::string sta_report(const std::string& path)
{
    progress("read " + path + " in OpenSTA");
    std::string script = std::string(CHALK_SOURCE_DIR) + "/sta/report_cells.tcl";
    auto run =
        chalk::test::shell("CHALK_LIB=" + shell_word(path) + " sta -no_init -no_splash -exit " + shell_word(script));
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_TRUE(contains(run.output, "read done")) << run.output;
    std::string text = run.output;
    for (std::size_t at = text.find(path); at != std::string::npos; at = text.find(path, at))
        text.replace(at, path.size(), "FILE");
    return text;
}

} // namespace

// Unquoted values with parentheses

TEST(ParenValues, KeepTheTextAsRead)
{
    progress("read the parenthesised values of paren_functions.lib and paren_negated.lib");
    auto functions = read_file(readers_case("paren_functions.lib"));
    auto negated = read_file(readers_case("paren_negated.lib"));
    const Node& library = functions.library();

    struct Expected {
        const Node& group;
        const char* attribute;
        const char* text;
    };
    const Node& flop = library.group("cell", "dff_reset").group("ff", "IQ");
    const Node& and_or = library.group("cell", "and_or").group("pin", "X");
    const Node& buffer = library.group("cell", "ebuf_enable").group("pin", "Z");
    const Expected expected[] = {
        {flop, "clear", "(RESET_B)'"},
        {flop, "clocked_on", "(CLK)"},
        {flop, "next_state", "(D)"},
        {library.group("cell", "dff_reset").group("pin", "Q"), "function", "(IQ)"},
        {and_or, "function", "A&(B|C)"},
        {*and_or.groups("timing").front(), "when", "(B|C)"},
        {library.group("cell", "and_or_spaced").group("pin", "X"), "function", "A & (B | C)"},
        {library.group("cell", "nand_postfix").group("pin", "Y"), "function", "(A&B)'"},
        {buffer, "function", "(A)"},
        {buffer, "three_state", "(TE_B)"},
        {negated.library().group("cell", "dff_reset").group("ff", "IQ"), "clear", "!(RESET_B)"},
        {negated.library().group("cell", "nand_prefix").group("pin", "Y"), "function", "!(A&B)"},
    };
    for (const auto& item : expected) {
        const Node* attribute = item.group.find_attribute(item.attribute);
        ASSERT_TRUE(attribute) << item.group.label() << " has no " << item.attribute;
        ASSERT_EQ(attribute->values.size(), 1u) << describe(*attribute);
        EXPECT_EQ(attribute->values.front().text(), item.text) << describe(*attribute);
        EXPECT_FALSE(attribute->values.front().quoted()) << describe(*attribute);
    }
}

TEST(ParenValues, FunctionsMatchTheQuotedText)
{
    // Each form with its truth table, row k driving input i with bit i of k
    const std::pair<const char*, const char*> forms[] = {
        {"(CLK)", "01"},           {"A&(B|C)", "00010101"},  {"A & (B | C)", "00010101"},
        {"(A&B)'", "1110"},        {"!(A&B)", "1110"},       {"!(RESET_B)", "10"},
        {"(RESET_B)'", "10"},      {"A&!(B)", "0100"},       {"((A))|B", "0111"},
        {"(A) (B)", "0001"},       {"(A\\\n  &B)", "0001"},  {"(A^B)&C", "00000110"},
    };
    for (const auto& [text, table] : forms) {
        progress(std::string("read function : ") + text + " bare and quoted");
        auto bare = read_string(function_library(text), "bare.lib");
        auto inside_quotes = read_string(function_library(std::string("\"") + text + "\""), "quoted.lib");
        const Value& bare_value = function_of(bare);
        const Value& quoted_value = function_of(inside_quotes);
        EXPECT_FALSE(bare_value.quoted()) << text;
        EXPECT_TRUE(quoted_value.quoted()) << text;
        EXPECT_EQ(bare_value.text(), quoted_value.text());

        auto from_bare = Function::parse(bare_value.text());
        auto from_quotes = Function::parse(quoted_value.text());
        EXPECT_EQ(from_bare.inputs(), from_quotes.inputs()) << text;
        EXPECT_EQ(table_text(from_bare), table_text(from_quotes)) << text;
        EXPECT_EQ(table_text(from_bare), table) << text;

        // Check the comparison takes the two as equal
        EXPECT_FALSE(compare(bare, inside_quotes)) << text;
    }
}

TEST(ParenValues, CaseFunctionsGiveTheirTruthTables)
{
    progress("parse every function of paren_functions.lib and paren_negated.lib");
    auto functions = read_file(readers_case("paren_functions.lib"));
    auto negated = read_file(readers_case("paren_negated.lib"));
    auto table_of = [](const Node& pin) { return table_text(Function::parse(pin.text("function"))); };
    const Node& library = functions.library();
    EXPECT_EQ(table_of(library.group("cell", "and_or").group("pin", "X")), "00010101");
    EXPECT_EQ(table_of(library.group("cell", "and_or_spaced").group("pin", "X")), "00010101");
    EXPECT_EQ(table_of(library.group("cell", "nand_postfix").group("pin", "Y")), "1110");
    EXPECT_EQ(table_of(library.group("cell", "ebuf_enable").group("pin", "Z")), "01");
    EXPECT_EQ(table_of(negated.library().group("cell", "nand_prefix").group("pin", "Y")), "1110");
    EXPECT_EQ(table_text(Function::parse(library.group("cell", "ebuf_enable").group("pin", "Z").text("three_state"))),
              "01");
}

TEST(ParenValues, WriteAndReadBackEqual)
{
    for (const char* name : {"paren_functions.lib", "paren_negated.lib"}) {
        progress(std::string("write ") + name + " and read it back");
        auto source = read_file(readers_case(name));
        std::string text = write_string(source);
        auto again = read_string(text, std::string(name) + " (written)");
        auto difference = compare(source, again);
        EXPECT_FALSE(difference) << difference->str();
        auto written = compare_text(source, again);
        EXPECT_FALSE(written) << written->str();
        EXPECT_EQ(write_string(again), text);
    }

    // Check each value is written bare and with its own text
    std::string text = write_string(read_file(readers_case("paren_functions.lib")));
    for (const char* line : {"            clocked_on : (CLK);\n", "            clear : (RESET_B)';\n",
                             "            function : A&(B|C);\n", "            function : A & (B | C);\n",
                             "            function : (A&B)';\n", "            three_state : (TE_B);\n",
                             "                when : (B|C);\n"})
        EXPECT_TRUE(contains(text, line)) << "written text has no line " << line;
    EXPECT_TRUE(contains(write_string(read_file(readers_case("paren_negated.lib"))), "function : !(A&B);\n"));
}

TEST(ParenValues, BlanksBetweenTokensBecomeOneSpace)
{
    // Tokens before the parentheses are joined by one space, and the text
    // from the first parenthesis on is kept as read
    auto document = read_string(function_library("A  &\t(B  |  C)"), "spaced.lib");
    EXPECT_EQ(function_of(document).text(), "A & (B  |  C)");
    EXPECT_EQ(table_text(Function::parse(function_of(document).text())), "00010101");

    auto joined = read_string(function_library("(A \\\n  & B) \\\n"), "joined.lib");
    EXPECT_EQ(function_of(joined).text(), "(A \\\n  & B)");
    auto again = read_string(write_string(joined), "joined.lib (written)");
    EXPECT_EQ(function_of(again).text(), "(A \\\n  & B)");
}

TEST(ParenValues, OtherStatementsReadAsBefore)
{
    // A value ended by a line end, then group heads and lists with parentheses
    std::string text = "library (x) {\n"
                       "    a : b\n"
                       "    cell(c) {\n"
                       "        pin(A) { direction : input; }\n"
                       "        d : e f\n"
                       "        g(\"1, 2\");\n"
                       "        h :\n"
                       "            (i);\n"
                       "        k : (l) // note\n"
                       "        m : (n)}\n"
                       "}\n";
    auto document = read_string(text, "other.lib");
    const Node& library = document.library();
    EXPECT_EQ(library.text("a"), "b");
    const Node& cell = library.group("cell", "c");
    EXPECT_EQ(cell.group("pin", "A").text("direction"), "input");
    EXPECT_EQ(cell.text("d"), "e f");
    ASSERT_TRUE(cell.find_attribute("g"));
    EXPECT_EQ(cell.find_attribute("g")->kind, Kind::complex_attribute);
    EXPECT_EQ(cell.text("h"), "(i)");
    EXPECT_EQ(cell.text("k"), "(l)");
    EXPECT_EQ(cell.text("m"), "(n)");
}

TEST(ParenValues, UnbalancedParenthesesFail)
{
    struct Case {
        std::string text;
        int line;
        int column;
        std::string message;
    };
    const Case cases[] = {
        {"library (x) {\n    a : (b;\n}\n", 2, 9, "'(' has no matching ')' on its line"},
        {"library (x) {\n    function : A&(B|C;\n}\n", 2, 18, "'(' has no matching ')' on its line"},
        {"library (x) {\n    clocked_on : (CLK));\n}\n", 2, 23, "')' has no matching '('"},
        {"library (x) {\n    function : (A\n      | B);\n}\n", 2, 16, "'(' has no matching ')' on its line"},
        {"library (x) {\n    a : (b}\n", 2, 9, "'(' has no matching ')' on its line"},
        {"library (x) {\n    a : ((b)\n}\n", 2, 9, "'(' has no matching ')' on its line"},
        {"library (x) {\n    a : (b) c)\n}\n", 2, 14, "')' has no matching '('"},
    };
    for (const auto& item : cases) {
        progress("read " + item.text.substr(14, item.text.find('\n', 14) - 14));
        auto error = syntax_error_of([&] { read_string(item.text, "paren.lib"); });
        EXPECT_EQ(std::string(error.what()), "paren.lib:" + std::to_string(item.line) + ":"
                                                 + std::to_string(item.column) + ": " + item.message);
    }

    // Check nesting just inside the balance and one parenthesis past it
    EXPECT_EQ(function_of(read_string(function_library("((((A))))"), "deep.lib")).text(), "((((A))))");
    auto error = syntax_error_of([&] { read_string(function_library("(((((A))))"), "deep.lib"); });
    EXPECT_EQ(std::string(error.what()), "deep.lib:5:24: '(' has no matching ')' on its line");
}

TEST(ParenValues, FmtRefusesAnUnbalancedValue)
{
    ScratchFolder scratch;
    for (const char* value : {"(b", "A&(B|C", "(CLK))"}) {
        std::string input = scratch.file("in.lib");
        write_text(input, function_library(value));
        std::string output = scratch.file("out.lib");
        auto result = run_chalk("fmt " + shell_word(input) + " -o " + shell_word(output));
        EXPECT_EQ(result.status, 2) << result.error;
        EXPECT_EQ(result.error.rfind(input + ":5:", 0), 0u) << result.error;
        EXPECT_FALSE(fs::exists(output)) << "fmt wrote " << output;
        EXPECT_EQ(scratch.entries(), 1u);
    }
}

// Tables that name a template the library does not define

TEST(MissingTemplate, WarnsWithLocationAndName)
{
    std::string path = readers_case("cell_rise_no_template.lib");
    progress("validate " + path);
    auto warnings = validate(read_file(path));
    ASSERT_EQ(warnings.size(), 1u);
    EXPECT_EQ(warnings.front().location.line, 46);
    EXPECT_EQ(warnings.front().location.column, 17);
    EXPECT_EQ(warnings.front().str(), inv_warning(path));

    // Check each setup and hold table in file order
    std::string constraint = readers_case("constraint_no_template.lib");
    progress("validate " + constraint);
    warnings = validate(read_file(constraint));
    ASSERT_EQ(warnings.size(), 4u);
    const std::pair<int, const char*> expected[] = {
        {28, "fall_constraint"}, {35, "rise_constraint"}, {46, "fall_constraint"}, {49, "rise_constraint"}};
    for (std::size_t i = 0; i < warnings.size(); ++i) {
        EXPECT_EQ(warnings[i].str(), constraint + ":" + std::to_string(expected[i].first) + ":17: warning: cell dff, "
                                         + "pin D, table " + expected[i].second + " names template SETUP_HOLD, "
                                         + "which the library does not define, so its values are not counted "
                                           "against an index");
    }

    // Check a library without the template gives none
    EXPECT_TRUE(validate(read_file(readers_case("merge_base.lib"))).empty());
}

TEST(MissingTemplate, ChecksOnlyNumberLists)
{
    auto table = [](const std::string& body) {
        return "library (t) {\n"
               "  cell (inv) {\n"
               "    pin (Y) {\n"
               "      timing () {\n"
               "        cell_rise (del_9_9) {\n"
               + body
               + "        }\n"
                 "      }\n"
                 "    }\n"
                 "  }\n"
                 "}\n";
    };
    auto check = [](const std::string& text) {
        try {
            auto warnings = validate(read_string(text, "check.lib"));
            return warnings.size() == 1 ? std::string() : std::to_string(warnings.size()) + " warnings";
        } catch (const SyntaxError& error) {
            return std::string(error.what());
        }
    };

    // Check counts against the own index are not judged, one value short of 2 x 3 included
    std::string index = "          index_1 (\"1, 2\");\n          index_2 (\"1, 2, 3\");\n";
    EXPECT_EQ(check(table(index + "          values (\"1, 2, 3\", \"4, 5, 6\");\n")), "");
    EXPECT_EQ(check(table(index + "          values (\"1, 2, 3\", \"4, 5\");\n")), "");
    EXPECT_EQ(check(table("          values (\"0.5\");\n")), "");

    // Check number lists, a missing values and repeats stay faults
    EXPECT_EQ(check(table("          index_1 (\"1, x\");\n          values (\"1, 2\");\n")),
              "check.lib:6:11: index_1 has 'x' where a number belongs");
    EXPECT_EQ(check(table(index + "          values (\"1, 2, 3\", \"4, y, 6\");\n")),
              "check.lib:8:11: values string 2 has 'y' where a number belongs");
    EXPECT_EQ(check(table(index)), "check.lib:5:9: cell_rise(del_9_9) has no values");
    EXPECT_EQ(check(table("          values (\"1\");\n          values (\"2\");\n")),
              "check.lib:7:11: values is given twice in cell_rise(del_9_9)");
    EXPECT_EQ(check(table("          index_1 (\"1\");\n          index_1 (\"2\");\n          values (\"1\");\n")),
              "check.lib:7:11: index_1 is given twice in cell_rise(del_9_9)");
}

TEST(MissingTemplate, FmtAndDiffKeepTheFile)
{
    for (const char* name : {"cell_rise_no_template.lib", "constraint_no_template.lib", "unknown_template.lib"}) {
        ScratchFolder scratch;
        std::string input = readers_case(name);
        std::string output = scratch.file("out.lib");
        auto written = run_chalk("fmt " + shell_word(input) + " -o " + shell_word(output));
        EXPECT_EQ(written.status, 0) << written.error;
        // Check every line of stderr is a located warning that names the template
        auto lines = lines_with(written.error, "");
        EXPECT_FALSE(lines.empty()) << written.error;
        for (const auto& line : lines) {
            EXPECT_EQ(line.rfind(input, 0), 0u) << line;
            std::string rest = line.substr(std::min(line.size(), input.size()));
            EXPECT_TRUE(std::regex_match(rest, std::regex(":[0-9]+:[0-9]+: warning: .* names template "
                                                          "(del_7_7|del_9_9|SETUP_HOLD), which the library .*")))
                << line;
        }

        // Compare both ways and write the written file again
        auto same = run_chalk("diff " + shell_word(input) + " " + shell_word(output));
        EXPECT_EQ(same.status, 0) << same.output << same.error;
        EXPECT_EQ(same.output, "0 differences\n");
        auto again = run_chalk("fmt " + shell_word(output) + " -o " + shell_word(scratch.file("again.lib")));
        EXPECT_EQ(again.status, 0) << again.error;
        EXPECT_EQ(read_text(scratch.file("again.lib")), read_text(output)) << name;
    }
}

TEST(MissingTemplate, EveryCommandPrintsTheWarning)
{
    ScratchFolder scratch;
    std::string library = readers_case("cell_rise_no_template.lib");
    std::string warning = inv_warning(library);
    auto expect_warning = [&](const std::string& command, const chalk::test::CommandResult& result) {
        EXPECT_TRUE(contains(result.error, warning + "\n")) << command << ": " << result.error;
    };

    // Commands that take the file as an argument
    write_text(scratch.file("cells.txt"), "inv\n");
    write_text(scratch.file("measured.csv"),
               "cell,pin,attribute,value_ff,value2_ff,run\ninv,A,capacitance,2.5,,run_1\n");
    const std::pair<std::string, std::string> commands[] = {
        {"fmt", "fmt " + shell_word(library) + " -o " + shell_word(scratch.file("fmt.lib"))},
        {"diff", "diff " + shell_word(library) + " " + shell_word(library)},
        {"subset", "subset " + shell_word(library) + " --cells " + shell_word(scratch.file("cells.txt")) + " -o "
                       + shell_word(scratch.file("subset.lib"))},
        {"scale",
         "scale " + shell_word(library) + " --factor cell_fall=1.1 -o " + shell_word(scratch.file("scale.lib"))},
        {"merge", "merge " + shell_word(readers_case("merge_base.lib")) + " " + shell_word(library)
                      + " --name merged -o " + shell_word(scratch.file("merge.lib"))},
        {"annotate", "annotate " + shell_word(library) + " --measurements " + shell_word(scratch.file("measured.csv"))
                         + " -o " + shell_word(scratch.file("annotate.lib"))},
        {"lookup", "lookup " + shell_word(library)
                       + " --cell inv --pin Y --related A --table cell_fall --slew 0.01 --load 0.0005"},
    };
    for (const auto& [name, arguments] : commands) {
        auto result = run_chalk(arguments);
        EXPECT_EQ(result.status, 0) << name << ": " << result.error;
        expect_warning(name, result);
    }

    // Point two kits at a copy with the kit prefix, through $PDK_ROOT as twins asks
    std::string copy = variant(scratch, "cell_rise_no_template.lib", "cell (\"inv\")", "cell (\"kit_inv\")", "kit.lib");
    std::string kit_warning = copy + ":46:17: warning: cell kit_inv, pin Y, table cell_rise names template del_9_9, "
                                     "which the library does not define, so its values are not counted against an "
                                     "index";
    for (const char* kit : {"one", "two"})
        write_text(scratch.file(kit), std::string("[kit]\nname = ") + kit + "\nprefix = kit_\n"
                                          "lef = $PDK_ROOT/none.lef\nmodels = $PDK_ROOT/none.spice\n\n"
                                          "[tt]\nliberty = $PDK_ROOT/kit.lib\nsection = tt\n");
    auto kit_run = [&](const std::string& arguments) {
        return chalk::test::shell("env PDK_ROOT=" + shell_word(scratch.path().string()) + " '" + CHALK_TABLE_BINARY
                                  + "' " + arguments);
    };
    auto twins = kit_run("twins --cells " + shell_word(scratch.file("cells.txt")) + " --kit "
                         + shell_word(scratch.file("one")) + " --kit " + shell_word(scratch.file("two")) + " -o "
                         + shell_word(scratch.file("twins.md")));
    EXPECT_EQ(twins.status, 0) << twins.output;
    EXPECT_EQ(lines_with(twins.output, "warning:").size(), 2u) << twins.output;
    EXPECT_EQ(lines_with(twins.output, kit_warning).size(), 2u) << twins.output;

    // Let char stop after its read, for want of netlists
    auto char_run = kit_run("char --kit " + shell_word(scratch.file("one")) + " --corner tt --cells "
                            + shell_word(scratch.file("cells.txt")) + " --netlists " + shell_word(scratch.file("none"))
                            + " --out " + shell_word(scratch.file("run")) + " --lib "
                            + shell_word(scratch.file("char.lib")));
    EXPECT_NE(char_run.status, 0) << char_run.output;
    EXPECT_EQ(lines_with(char_run.output, kit_warning).size(), 1u) << char_run.output;
    EXPECT_FALSE(fs::exists(scratch.file("char.lib")));
}

TEST(MissingTemplate, LookupStopsOnTheTable)
{
    ScratchFolder scratch;
    std::string library = readers_case("cell_rise_no_template.lib");
    auto result = run_chalk("lookup " + shell_word(library)
                            + " --cell inv --pin Y --related A --table cell_rise --slew 0.01 --load 0.0005");
    EXPECT_EQ(result.status, 2) << result.error;
    EXPECT_EQ(result.output, "");
    EXPECT_TRUE(contains(result.error, "chalk-table lookup: " + inv_error(library) + "\n")) << result.error;
    EXPECT_EQ(scratch.entries(), 0u);

    // Check the same arc still gives its other tables, at a grid point
    auto fall = run_chalk("lookup " + shell_word(library)
                          + " --cell inv --pin Y --related A --table cell_fall --slew 0.01 --load 0.0005");
    EXPECT_EQ(fall.status, 0) << fall.error;
    EXPECT_EQ(fall.output, "0.021\n");

    // Check the library call names the table the same way
    auto document = read_file(library);
    const Node& timing = find_arc(document.library(), "inv", "Y", "A");
    try {
        read_table(document.library(), find_table(timing, "cell_rise"), "inv", "Y");
        ADD_FAILURE() << "read_table read a table without its template";
    } catch (const MissingTemplate& error) {
        EXPECT_EQ(std::string(error.what()), inv_error(library));
    }
}

TEST(MissingTemplate, ScaleNeedsNoIndex)
{
    // Scale multiplies values only, so both kinds of table scale with a warning
    ScratchFolder scratch;
    struct Case {
        const char* name;
        const char* factor;
        const char* before;
        const char* after;
    };
    const Case cases[] = {
        {"cell_rise_no_template.lib", "cell_rise=2", "values(\"0.025, 0.066, 0.271\"", "values(\"0.05, 0.132, 0.542\""},
        {"constraint_no_template.lib", "fall_constraint=2", "values(\"-0.048\")", "values(\"-0.096\")"},
        {"constraint_no_template.lib", "cell_rise=2", "values(\"-0.048\")", "values(\"-0.048\")"},
    };
    for (const auto& item : cases) {
        std::string input = readers_case(item.name);
        std::string output = scratch.file("scaled.lib");
        ASSERT_TRUE(contains(read_text(input), item.before)) << item.name;
        auto result =
            run_chalk("scale " + shell_word(input) + " --factor " + item.factor + " -o " + shell_word(output));
        EXPECT_EQ(result.status, 0) << result.error;
        EXPECT_FALSE(lines_with(result.error, "warning:").empty()) << result.error;
        EXPECT_TRUE(contains(read_text(output), item.after)) << item.name << " " << item.factor;
    }
}

TEST(MissingTemplate, MergeConversionStopsOnTheTable)
{
    ScratchFolder scratch;
    std::string library = readers_case("cell_rise_no_template.lib");
    std::string base = readers_case("merge_base.lib");
    std::string base_075 = variant(scratch, "merge_base.lib", derate_one, derate_075, "base_075.lib");
    std::string library_075 = variant(scratch, "cell_rise_no_template.lib", derate_one, derate_075, "inv_075.lib");
    std::string output = scratch.file("merged.lib");
    auto merge = [&](const std::string& first, const std::string& second) {
        return run_chalk("merge " + shell_word(first) + " " + shell_word(second) + " --name merged -o "
                         + shell_word(output));
    };

    // Convert the library with the table to the base derate
    auto converted = merge(base_075, library);
    EXPECT_EQ(converted.status, 2) << converted.error;
    EXPECT_TRUE(contains(converted.error, "  cell_rise_no_template.lib: " + inv_error(library) + "\n"))
        << converted.error;
    EXPECT_FALSE(fs::exists(output));

    // Check a cell that both libraries hold under two derates
    auto shared = merge(library, library_075);
    EXPECT_EQ(shared.status, 2) << shared.error;
    EXPECT_TRUE(contains(shared.error, "  inv_075.lib: " + inv_error(library_075) + "\n")) << shared.error;
    EXPECT_FALSE(fs::exists(output));

    // Check a merge that leaves the table alone: the table in the base, or equal derates
    for (const auto& [first, second] : {std::pair{library, base_075}, std::pair{base, library}}) {
        auto result = merge(first, second);
        EXPECT_EQ(result.status, 0) << result.error;
        ASSERT_TRUE(fs::exists(output)) << result.error;
        auto merged = read_file(output);
        const Node& table = merged.library().group("cell", "inv").group("pin", "Y").groups("timing").front()->group(
            "cell_rise", "del_9_9");
        EXPECT_EQ(table.values.size(), 1u);
        auto original = read_file(library);
        auto difference = compare(original.library().group("cell", "inv"), merged.library().group("cell", "inv"));
        EXPECT_FALSE(difference) << difference->str();
        fs::remove(output);
    }
}

// OpenSTA and Yosys on the written files

class ReaderCaseTools : public testing::TestWithParam<std::string> {};

TEST_P(ReaderCaseTools, OpenStaReadsTheWrittenFileAsTheOriginal)
{
    ASSERT_EQ(chalk::test::shell("command -v sta").status, 0) << "sta is not on PATH";
    ScratchFolder scratch;
    std::string input = readers_case(GetParam());
    std::string output = scratch.file(GetParam());
    auto written = run_chalk("fmt " + shell_word(input) + " -o " + shell_word(output));
    ASSERT_EQ(written.status, 0) << written.error;

    // Compare the reports, without line numbers where fmt moved a line
    std::string before = sta_report(input);
    std::string after = sta_report(output);
    std::regex line_number("FILE line [0-9]+,");
    EXPECT_EQ(std::regex_replace(after, line_number, "FILE line N,"),
              std::regex_replace(before, line_number, "FILE line N,"));
    if (read_text(input) == read_text(output)) {
        EXPECT_EQ(after, before);
    }

    // Count the warnings, which only the template cases have
    std::size_t warnings = lines_with(before, "Warning").size();
    progress(GetParam() + ": " + std::to_string(warnings) + " OpenSTA warnings before and "
             + std::to_string(lines_with(after, "Warning").size()) + " after");
    std::string name = GetParam();
    if (name.rfind("paren_", 0) == 0 || name == "merge_base.lib") {
        EXPECT_EQ(warnings, 0u) << before;
    } else if (name == "cell_rise_no_template.lib") {
        EXPECT_EQ(lines_with(after, "Warning 1253: FILE line 46, table template del_9_9 not found.").size(), 1u)
            << after;
    } else if (name == "constraint_no_template.lib") {
        EXPECT_EQ(lines_with(after, "table template SETUP_HOLD not found.").size(), 4u) << after;
    }
}

TEST_P(ReaderCaseTools, YosysReadsTheWrittenFileAsTheOriginal)
{
    ASSERT_EQ(chalk::test::shell("command -v yosys").status, 0) << "yosys is not on PATH";
    ScratchFolder scratch;
    std::string input = readers_case(GetParam());
    std::string output = scratch.file(GetParam());
    auto written = run_chalk("fmt " + shell_word(input) + " -o " + shell_word(output));
    ASSERT_EQ(written.status, 0) << written.error;

    auto yosys = [](const std::string& path) {
        return chalk::test::shell("TMPDIR=/tmp yosys -q -p " + shell_word("read_liberty -lib " + path));
    };
    auto before = yosys(input);
    auto after = yosys(output);
    EXPECT_EQ(after.status, before.status) << before.output << after.output;
    EXPECT_EQ(after.output, before.output);

    // Yosys 0.69 stops at a value that starts with '!' before a parenthesis
    if (GetParam() == "paren_negated.lib") {
        EXPECT_NE(after.status, 0) << "Yosys reads !( now, so paren_negated.lib must move to the cases it reads";
        EXPECT_TRUE(contains(after.output, "Syntax error in liberty file on line 14")) << after.output;
        progress("Yosys refuses paren_negated.lib before and after, at line 14");
    } else {
        EXPECT_EQ(after.status, 0) << after.output;
        progress("Yosys reads " + GetParam() + " before and after");
    }
}

INSTANTIATE_TEST_SUITE_P(Readers, ReaderCaseTools,
                         testing::Values("paren_functions.lib", "paren_negated.lib", "cell_rise_no_template.lib",
                                         "constraint_no_template.lib", "unknown_template.lib", "merge_base.lib"),
                         [](const auto& info) {
                             std::string name = info.param.substr(0, info.param.find('.'));
                             return name;
                         });

TEST(ReaderCaseTools, ListNamesEveryReadersCase)
{
    std::vector<std::string> listed = {"cell_rise_no_template.lib", "constraint_no_template.lib",
                                       "merge_base.lib",            "paren_functions.lib",
                                       "paren_negated.lib",         "unknown_template.lib"};
    std::vector<std::string> found;
    for (const auto& entry : fs::directory_iterator(case_path("readers")))
        found.push_back(entry.path().filename().string());
    std::sort(found.begin(), found.end());
    EXPECT_EQ(found, listed);
}
