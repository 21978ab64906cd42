// Reader, writer, tree and comparison tests
#include "liberty/compare.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"

#include <zlib.h>

#include <functional>
#include <thread>

using namespace chalk::liberty;
using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::syntax_error_of;
using chalk::test::read_text;
using chalk::test::ScratchFolder;

namespace {

const Node& cell(const Document& document, const std::string& name)
{
    return document.library().group("cell", name);
}

void expect_same(const Document& first, const Document& second)
{
    auto difference = compare(first, second);
    EXPECT_FALSE(difference) << difference->str();
    auto comments = compare_comments(first, second);
    EXPECT_FALSE(comments) << comments->str();
}

} // namespace

TEST(Writer, GivesBackTheSameBytes)
{
    progress("read and write small.lib");
    std::string text = read_text(case_path("small.lib"));
    auto document = read_string(text, "small.lib");
    EXPECT_EQ(write_string(document), text);
}

TEST(Reader, KeepsNumberText)
{
    auto document = read_file(case_path("small.lib"));
    const Node& flop = cell(document, "dff_x1");
    EXPECT_EQ(flop.group("pin", "CLK").text("capacitance"), "1.8000000000");
    EXPECT_EQ(flop.group("pin", "D").text("capacitance"), "1e-05");
    EXPECT_DOUBLE_EQ(flop.group("pin", "CLK").number("capacitance"), 1.8);

    std::string written = write_string(document);
    EXPECT_NE(written.find("capacitance : 1.8000000000;"), std::string::npos);
    EXPECT_NE(written.find("voltage_map(\"VPWR\", 1.8000000000);"), std::string::npos);
    EXPECT_NE(written.find("temperature : 25.000000000;"), std::string::npos);
}

TEST(Reader, RoundTripIsEqual)
{
    progress("round trip small.lib and loose.lib");
    for (const char* name : {"small.lib", "loose.lib"}) {
        auto first = read_file(case_path(name));
        auto second = read_string(write_string(first), name);
        expect_same(first, second);

        // Check the written layout is stable
        EXPECT_EQ(write_string(second), write_string(first)) << name;
    }
}

TEST(Reader, AttachesComments)
{
    auto document = read_file(case_path("small.lib"));
    const Node& library = document.library();

    ASSERT_EQ(library.comments.size(), 1u);
    EXPECT_EQ(library.comments[0].text.rfind("/* Small library for the reader", 0), 0u);
    EXPECT_EQ(library.comments[0].location.line, 1);

    const Node& templ = library.group("lu_table_template", "del_1_2_3");
    ASSERT_EQ(templ.comments.size(), 1u);
    EXPECT_EQ(templ.comments[0].text, "// Placeholder index, as the kits ship it");

    const Node& inverter = cell(document, "inv_x1");
    ASSERT_EQ(inverter.comments.size(), 1u);
    EXPECT_EQ(inverter.comments[0].text, "/* Inverter with one arc */");
    EXPECT_TRUE(inverter.comments[0].blank_line_before);

    const Node& output = inverter.group("pin", "Y");
    ASSERT_EQ(output.trailing_comments.size(), 1u);
    EXPECT_EQ(output.trailing_comments[0].text, "/* Tables are made up for the tests */");
    EXPECT_TRUE(output.group("timing", "").trailing_comments.empty());

    ASSERT_EQ(document.root.trailing_comments.size(), 1u);
    EXPECT_EQ(document.root.trailing_comments[0].text, "/* End of the small library */");
}

TEST(Reader, KeepsLocations)
{
    auto document = read_file(case_path("small.lib"));
    const Node& pin = cell(document, "inv_x1").group("pin", "A");
    EXPECT_EQ(pin.location.line, 57);
    EXPECT_EQ(pin.location.column, 9);
    EXPECT_EQ(pin.location.file_name(), case_path("small.lib"));
    EXPECT_EQ(pin.find_attribute("direction")->location.line, 59);
}

TEST(Reader, ReadsLooseLayout)
{
    progress("read loose.lib");
    auto document = read_file(case_path("loose.lib"));
    const Node& library = document.library();

    // Check missing semicolons at line end and before a brace
    EXPECT_EQ(library.text("time_unit"), "1ns");
    EXPECT_EQ(library.number("revision"), 1.0);
    EXPECT_EQ(cell(document, "buf_x1").number("area"), 1.5);
    EXPECT_EQ(cell(document, "buf_x2").text("leakage"), "1e-05");
    EXPECT_EQ(library.group("wire_load", "Small").find_attribute("fanout_length")->values.size(), 2u);

    // Check the expression stays text
    EXPECT_EQ(library.text("voltage"), "VDD * 0.9");
    EXPECT_FALSE(library.value("voltage").to_number());
    EXPECT_THROW(library.number("voltage"), Error);

    // Check backslash line joins
    EXPECT_EQ(library.text("nom_voltage"), "1.8000000000");
    const Node& table = library.group("table", "t");
    const Value& index = table.find_attribute("index_2")->values.at(0);
    EXPECT_EQ(index.text(), "1, 2, \\\n3");
    EXPECT_EQ(index.to_numbers(), (std::vector<double>{1, 2, 3}));
    EXPECT_EQ(table.find_attribute("values")->values.size(), 2u);

    // Check the bus range stays one name
    EXPECT_TRUE(cell(document, "memory").find_group("pin", "din0[31:0]"));

    // Check comments next to a missing semicolon and before a brace
    const Node* define = library.find_attribute("define");
    ASSERT_TRUE(define);
    EXPECT_EQ(define->kind, Kind::define);
    ASSERT_EQ(define->comments.size(), 1u);
    EXPECT_EQ(define->comments[0].text, "// note after a value with no semicolon");
    ASSERT_EQ(cell(document, "buf_x2").trailing_comments.size(), 1u);
}

TEST(Reader, SemicolonMayBeMissing)
{
    auto document = read_string("library (x) {\n  a : 1\n  b : \"two\"\n  c (3, 4)\n  d : 5 }");
    const Node& library = document.library();
    EXPECT_EQ(library.number("a"), 1);
    EXPECT_EQ(library.text("b"), "two");
    EXPECT_EQ(library.find_attribute("c")->values.size(), 2u);
    EXPECT_EQ(library.number("d"), 5);

    auto at_end = read_string("library (x) {\n}\nversion : 2");
    EXPECT_EQ(at_end.root.children.size(), 2u);
}

TEST(Reader, ParsesInParallel)
{
    progress("parse small.lib on four threads");
    auto reference = read_file(case_path("small.lib"));
    std::vector<Document> documents(4);
    std::vector<std::thread> threads;
    for (auto& document : documents)
        threads.emplace_back([&document] { document = read_file(case_path("small.lib")); });
    for (auto& thread : threads)
        thread.join();
    for (const auto& document : documents)
        EXPECT_FALSE(compare(reference, document));
}

TEST(SyntaxErrors, UnbalancedBrace)
{
    std::string path = case_path("error_unbalanced_brace.lib");
    auto error = syntax_error_of([&] { read_file(path); });
    EXPECT_EQ(error.location().line, 6);
    EXPECT_EQ(error.location().column, 1);
    EXPECT_EQ(std::string(error.what()).rfind(path + ":6:1: ", 0), 0u) << error.what();
    EXPECT_NE(std::string(error.what()).find("library(broken) opened at line 2"), std::string::npos);
}

TEST(SyntaxErrors, StrayClosingBrace)
{
    auto error = syntax_error_of([] { read_string("library (x) {\n}\n  }\n", "stray.lib"); });
    EXPECT_EQ(std::string(error.what()), "stray.lib:3:3: '}' has no matching '{'");
}

TEST(SyntaxErrors, MissingColon)
{
    std::string path = case_path("error_missing_colon.lib");
    auto error = syntax_error_of([&] { read_file(path); });
    EXPECT_EQ(std::string(error.what()), path + ":4:14: unexpected number 1.0, expecting ':' or '('");
}

TEST(SyntaxErrors, StringWithNoEnd)
{
    std::string path = case_path("error_open_string.lib");
    auto error = syntax_error_of([&] { read_file(path); });
    EXPECT_EQ(std::string(error.what()), path + ":3:22: string has no closing quote");
}

TEST(SyntaxErrors, EmptyFile)
{
    auto error = syntax_error_of([] { read_string("", "empty.lib"); });
    EXPECT_EQ(std::string(error.what()).rfind("empty.lib:1:1: ", 0), 0u) << error.what();

    auto only_comments = syntax_error_of([] { read_string("/* nothing */\n", "comment.lib"); });
    EXPECT_EQ(only_comments.location().line, 2);
}

TEST(SyntaxErrors, CommentWithNoEnd)
{
    auto error = syntax_error_of([] { read_string("library (x) {\n  /* open\n}\n", "open.lib"); });
    EXPECT_EQ(std::string(error.what()), "open.lib:2:3: comment has no closing */");
}

TEST(SyntaxErrors, DefineNeedsThreeArguments)
{
    auto error = syntax_error_of([] { read_string("library (x) {\n  define(a, b);\n}\n", "define.lib"); });
    EXPECT_EQ(error.location().line, 2);
    EXPECT_EQ(error.location().column, 3);
}

TEST(Reader, ReadsGzip)
{
    progress("read small.lib through gzip");
    ScratchFolder scratch;
    std::string text = read_text(case_path("small.lib"));
    std::string path = scratch.file("small.lib.gz");
    gzFile file = gzopen(path.c_str(), "wb");
    ASSERT_TRUE(file);
    gzwrite(file, text.data(), static_cast<unsigned>(text.size()));
    gzclose(file);

    auto compressed = read_file(path);
    expect_same(compressed, read_string(text));
    EXPECT_EQ(compressed.path, path);
}

TEST(Reader, RefusesGzipNameWithoutGzipData)
{
    ScratchFolder scratch;
    std::string path = scratch.file("plain.lib.gz");
    chalk::test::write_text(path, read_text(case_path("small.lib")));
    try {
        read_file(path);
        FAIL() << "read a .gz file that is not gzip";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), path + ":1:1: not a gzip file");
    }
}

TEST(Reader, RefusesTruncatedGzip)
{
    ScratchFolder scratch;
    std::string text = read_text(case_path("small.lib"));
    std::string whole = scratch.file("whole.lib.gz");
    gzFile file = gzopen(whole.c_str(), "wb");
    gzwrite(file, text.data(), static_cast<unsigned>(text.size()));
    gzclose(file);

    std::string compressed = read_text(whole);
    std::string cut = scratch.file("cut.lib.gz");
    chalk::test::write_text(cut, compressed.substr(0, compressed.size() / 2));
    EXPECT_THROW(read_file(cut), Error);
}

TEST(Reader, MissingFileIsAnError)
{
    EXPECT_THROW(read_file(case_path("nokit.lib")), Error);
}

TEST(Writer, ReplacesFileWhole)
{
    progress("write small.lib plain and gzip");
    ScratchFolder scratch;
    auto document = read_file(case_path("small.lib"));

    write_file(document, scratch.file("out.lib"));
    EXPECT_EQ(read_text(scratch.file("out.lib")), read_text(case_path("small.lib")));

    write_file(document, scratch.file("out.lib.gz"));
    expect_same(read_file(scratch.file("out.lib.gz")), document);
    EXPECT_EQ(scratch.entries(), 2u);
}

TEST(Writer, FailedWriteLeavesNothing)
{
    ScratchFolder scratch;
    auto document = read_file(case_path("small.lib"));
    EXPECT_THROW(write_file(document, scratch.file("missing/out.lib")), Error);
    EXPECT_EQ(scratch.entries(), 0u);
}

TEST(Builder, WritesNewLibrary)
{
    progress("build a library from scratch");
    auto document = make_library("built");
    Node& library = document.library();
    library.add_comment("Written by the builder test");
    library.add_define("def_sim_opt", "library", "string");
    library.add_string("time_unit", "1ns");
    library.add_complex("capacitive_load_unit", {Value::number(1), Value::string("pf")});
    library.add_complex("voltage_map", {Value::word("VPWR"), Value::number(1.8)});
    library.add_attribute("nom_voltage", 1.8);
    library.add_word("default_wire_load_mode", "top");

    Node& inverter = library.add_group("cell", {"inv"});
    inverter.add_attribute("area", 1.0 / 3.0);
    Node& pin = inverter.add_group("pin", {"Y"});
    Node& timing = pin.add_group("timing");
    Node& table = timing.add_group("cell_rise", {"del_1_2_2"});
    table.add_complex("index_1", {Value::string("0.01, 1.5")});
    table.add_complex("values", {Value::string("0.1, 0.2"), Value::string("0.3, 0.4")});
    pin.add_comment("pin done");

    const std::string expected = R"(library ("built") {
    /* Written by the builder test */
    define(def_sim_opt,library,string);
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    voltage_map(VPWR, 1.8);
    nom_voltage : 1.8;
    default_wire_load_mode : top;

    cell ("inv") {
        area : 0.3333333333;
        pin ("Y") {
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    values("0.1, 0.2", \
                        "0.3, 0.4");
                }
            }
            /* pin done */
        }
    }
}
)";
    EXPECT_EQ(write_string(document), expected);
    expect_same(read_string(expected), document);
}

TEST(Builder, SetAttributeReplacesValue)
{
    auto document = read_file(case_path("small.lib"));
    Node& pin = document.library().group("cell", "inv_x1").group("pin", "A");
    pin.set_attribute("capacitance", 0.0025);
    pin.set_attribute("max_transition", 1.5);
    EXPECT_EQ(pin.text("capacitance"), "0.0025");
    EXPECT_EQ(pin.children.back()->name, "max_transition");
}

TEST(Lookup, FindsGroupsAndAttributes)
{
    auto document = read_file(case_path("small.lib"));
    const Node& library = document.library();
    EXPECT_EQ(library.groups("cell").size(), 2u);
    EXPECT_TRUE(library.find_group("cell", "inv_x1"));
    EXPECT_FALSE(library.find_group("cell", "nokit_cell"));
    EXPECT_FALSE(library.find_attribute("nokit_attribute"));

    try {
        library.group("cell", "nokit_cell");
        FAIL() << "found a missing cell";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("cell(nokit_cell)"), std::string::npos) << error.what();
    }
    try {
        library.number("nokit_attribute");
        FAIL() << "read a missing attribute";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("has no attribute nokit_attribute"), std::string::npos);
    }
    try {
        library.number("delay_model");
        FAIL() << "read a string as a number";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("is not a number: 'table_lookup'"), std::string::npos);
    }
}

TEST(Numbers, ParseStrictly)
{
    EXPECT_EQ(parse_number("1.8000000000"), 1.8);
    EXPECT_EQ(parse_number("-40"), -40);
    EXPECT_EQ(parse_number("1e-05"), 1e-5);
    EXPECT_EQ(parse_number(".5"), 0.5);
    EXPECT_FALSE(parse_number("inf"));
    EXPECT_FALSE(parse_number("nan"));
    EXPECT_FALSE(parse_number("0x10"));
    EXPECT_FALSE(parse_number("1e"));
    EXPECT_FALSE(parse_number("VDD"));
    EXPECT_EQ(parse_number_list("1, 2.5,3"), (std::vector<double>{1, 2.5, 3}));
    EXPECT_FALSE(parse_number_list("1, , 3"));
    EXPECT_EQ(format_number(0.1), "0.1");
    EXPECT_EQ(format_number(1e-15), "1e-15");
}

TEST(Compare, NumbersAsDoubles)
{
    auto first = read_string("library (x) {\n a : 1.0;\n index_1(\"1, 2.50\");\n b : \"1.8\";\n}\n");
    auto second = read_string("library (x) {\n a : 1;\n index_1(\"1.000,2.5\");\n b : \"1.80\";\n}\n");
    EXPECT_FALSE(compare(first, second));
}

TEST(Compare, NamesFirstDifference)
{
    auto first = read_file(case_path("small.lib"));
    auto second = read_file(case_path("small.lib"));
    second.library().group("cell", "inv_x1").group("pin", "A").set_attribute("capacitance", 0.003);
    auto difference = compare(first, second);
    ASSERT_TRUE(difference);
    EXPECT_EQ(difference->path, "library/cell(inv_x1)/pin(A)/capacitance");
    EXPECT_EQ(difference->message, "value 1: '0.0023020000' in first, '0.003' in second");
}

TEST(Compare, NamesTableElement)
{
    auto first = read_file(case_path("small.lib"));
    std::string text = read_text(case_path("small.lib"));
    text.replace(text.find("0.0663000000"), 12, "0.0664");
    auto second = read_string(text);
    auto difference = compare(first, second);
    ASSERT_TRUE(difference);
    EXPECT_EQ(difference->path, "library/cell(inv_x1)/pin(Y)/timing()/cell_fall(del_1_2_3)/values");
    EXPECT_NE(difference->message.find("number 2 is 0.0663 in first, 0.0664 in second"), std::string::npos)
        << difference->message;
}

TEST(Compare, NumbersRepeatedEntries)
{
    auto first = read_string("library (x) {\n voltage_map(A, 1);\n voltage_map(B, 2);\n}\n");
    auto second = read_string("library (x) {\n voltage_map(A, 1);\n voltage_map(B, 3);\n}\n");
    auto difference = compare(first, second);
    ASSERT_TRUE(difference);
    EXPECT_EQ(difference->path, "library/voltage_map#2");
}

TEST(Compare, ReportsMissingAndReorderedEntries)
{
    auto first = read_string("library (x) {\n a : 1;\n b : 2;\n}\n");
    auto missing = compare(first, read_string("library (x) {\n a : 1;\n}\n"));
    ASSERT_TRUE(missing);
    EXPECT_EQ(missing->str(), "library: only first has b");

    auto swapped = compare(first, read_string("library (x) {\n b : 2;\n a : 1;\n}\n"));
    ASSERT_TRUE(swapped);
    EXPECT_EQ(swapped->path, "library");
}

TEST(Compare, CommentsCountOnlyInCommentComparison)
{
    auto first = read_string("library (x) {\n /* one */\n a : 1;\n cell (c) {\n  /* end */\n }\n}\n");
    auto moved = read_string("library (x) {\n a : 1;\n /* one */\n cell (c) {\n  /* end */\n }\n}\n");
    EXPECT_FALSE(compare(first, moved));

    auto difference = compare_comments(first, moved);
    ASSERT_TRUE(difference);
    EXPECT_EQ(difference->path, "library/a");

    auto changed = read_string("library (x) {\n /* one */\n a : 1;\n cell (c) {\n  /* END */\n }\n}\n");
    auto trailing = compare_comments(first, changed);
    ASSERT_TRUE(trailing);
    EXPECT_EQ(trailing->path, "library/cell(c)");
    EXPECT_NE(trailing->message.find("at the end"), std::string::npos);

    auto file_end = compare_comments(first, read_string(write_string(first) + "// last\n"));
    ASSERT_TRUE(file_end);
    EXPECT_EQ(file_end->path, "(file)");
}

TEST(Reader, AcceptsSpareSemicolons)
{
    auto document = read_string("library (x) {\n  a : 1 ;;\n  index_1(\"1\");\n  cell (y) {\n  };\n};\n");
    const Node& library = document.library();
    ASSERT_EQ(library.children.size(), 3u);
    EXPECT_EQ(library.children[1]->kind, Kind::complex_attribute);
    EXPECT_TRUE(library.find_group("cell", "y"));
}
