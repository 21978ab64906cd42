// Parenthesised values and missing templates
#include "liberty/compare.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"

#include <filesystem>
#include <functional>

using namespace chalk::liberty;
using chalk::test::case_path;
using chalk::test::progress;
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

SyntaxError syntax_error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const SyntaxError& error) {
        return error;
    }
    ADD_FAILURE() << "no syntax error";
    return SyntaxError({}, "none");
}

std::string shell_word(const std::string& path)
{
    return "'" + path + "'";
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
