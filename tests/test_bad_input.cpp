// Bad input and content check tests
#include "liberty/reader.hpp"
#include "liberty/validate.hpp"
#include "support.hpp"

#include <zlib.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <set>
#include <vector>

using namespace chalk::liberty;
using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::syntax_error_of;
using chalk::test::read_text;
using chalk::test::ScratchFolder;
using namespace std::string_literals;

namespace fs = std::filesystem;

namespace {

struct Expected {
    std::string name;
    int line = 0;
    int column = 0;
    std::string fragment;
};

// Rows of tests/cases/bad/expected.txt, where an unreadable row fails the test
std::vector<Expected> expected_rows()
{
    std::vector<Expected> rows;
    std::istringstream text(read_text(case_path("bad/expected.txt")));
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        Expected row;
        bool read = static_cast<bool>(fields >> row.name >> row.line >> row.column >> std::ws);
        std::getline(fields, row.fragment);
        if (!read || row.line <= 0 || row.column <= 0 || row.fragment.empty()) {
            ADD_FAILURE() << "expected.txt line " << number << " is not NAME LINE COLUMN FRAGMENT: " << line;
            continue;
        }
        rows.push_back(row);
    }
    return rows;
}

// Run chalk-table fmt into the scratch folder, which then holds only what fmt leaves
chalk::test::CommandResult run_fmt(const std::string& input, const ScratchFolder& scratch)
{
    return chalk::test::run_chalk("fmt '" + input + "' -o '" + scratch.file("out.lib") + "'");
}

// Validate Liberty text, returning the message or empty when it passes
std::string check(const std::string& text)
{
    auto document = read_string(text, "check.lib");
    try {
        validate(document);
    } catch (const SyntaxError& error) {
        return error.what();
    }
    return {};
}

// Library with a 2 x 3 template and one timing arc holding TABLE
std::string with_table(const std::string& table)
{
    return "library (t) {\n"
           "  lu_table_template (del_2_3) {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"1, 2\");\n"
           "    index_2 (\"1, 2, 3\");\n"
           "  }\n"
           "  cell (inv) {\n"
           "    pin (Y) {\n"
           "      timing () {\n"
           + table
           + "      }\n"
             "    }\n"
             "  }\n"
             "}\n";
}

std::string gzip(const std::string& text)
{
    uLongf size = compressBound(static_cast<uLong>(text.size())) + 64;
    std::string out(size, '\0');
    z_stream stream{};
    deflateInit2(&stream, 9, Z_DEFLATED, 16 + MAX_WBITS, 8, Z_DEFAULT_STRATEGY);
    stream.next_in = reinterpret_cast<Bytef*>(const_cast<char*>(text.data()));
    stream.avail_in = static_cast<uInt>(text.size());
    stream.next_out = reinterpret_cast<Bytef*>(out.data());
    stream.avail_out = static_cast<uInt>(out.size());
    deflate(&stream, Z_FINISH);
    out.resize(stream.total_out);
    deflateEnd(&stream);
    return out;
}

const char* const kit_files[] = {
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v65.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v56.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v65.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v76.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v35.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v76.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib",
    "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz",
    "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz",
    "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz",
};

} // namespace

// The binary and gzip cases of tests/cases/bad were made once, from the
// repository root, with:
//   printf '/* NUL byte inside an area value */\nlibrary ("nul") {\n    cell ("inv") {\n        area : 3.7\0005;\n    }\n}\n' > tests/cases/bad/binary_nul.lib
//   printf '/* Terminal escape bytes pasted into a cell_footprint string */\nlibrary ("escape") {\n    cell ("inv") {\n        cell_footprint : "\033[1minv\033[0m";\n    }\n}\n' > tests/cases/bad/binary_escape.lib
//   printf '\177ELF\002\001\001\000\000\000\000\000\000\000\000\000' > tests/cases/bad/binary_elf.lib
//   printf '\000\377' > tests/cases/bad/fuzz_nul_ff.lib
//   : > tests/cases/bad/empty.lib
//   gzip -n -9 -c tests/cases/small.lib | head -c 600 > tests/cases/bad/truncated.lib.gz
//   gzip -n -9 -c tests/cases/small.lib > tests/cases/bad/corrupt_crc.lib.gz
//   printf '\000\000\000\000' | dd of=tests/cases/bad/corrupt_crc.lib.gz bs=1 seek=1228 conv=notrunc
TEST(BadInput, EveryCaseFailsWhereExpected)
{
    auto rows = expected_rows();
    ASSERT_GE(rows.size(), 20u);

    // Check that every case has a row and every row a case
    std::set<std::string> files;
    for (const auto& entry : fs::directory_iterator(case_path("bad")))
        if (entry.path().filename() != "expected.txt")
            files.insert(entry.path().filename().string());
    std::set<std::string> named;
    for (const auto& row : rows) {
        EXPECT_TRUE(named.insert(row.name).second) << row.name << " has two rows";
        EXPECT_TRUE(files.count(row.name)) << row.name << " has a row but no file";
    }
    for (const auto& file : files)
        EXPECT_TRUE(named.count(file)) << file << " has no row in expected.txt";

    for (const auto& row : rows) {
        progress("fmt bad/" + row.name);
        std::string input = case_path("bad/" + row.name);
        ScratchFolder scratch;
        auto result = run_fmt(input, scratch);

        std::string prefix = input + ":" + std::to_string(row.line) + ":" + std::to_string(row.column) + ": ";
        std::size_t line_end = result.error.find('\n');
        std::string first_line = result.error.substr(0, line_end);
        bool located = first_line.rfind(prefix, 0) == 0;
        bool worded = first_line.find(row.fragment) != std::string::npos;
        bool passed = result.status == 2 && located && worded && scratch.entries() == 0;
        std::string detail = "status " + std::to_string(result.status) + ", " + std::to_string(scratch.entries())
                             + " files left, stderr '" + first_line + "', expected '" + prefix + "..."
                             + row.fragment + "...'";
        chalk::test::expect_or_listed(passed, "chalk:R1:bad-input:" + row.name, detail);
    }
}

TEST(BadInput, HeaderWithoutDeratePassesUnchanged)
{
    ScratchFolder scratch;
    std::string input = case_path("header_no_derate.lib");
    auto result = run_fmt(input, scratch);
    EXPECT_EQ(result.status, 0) << result.error;
    EXPECT_EQ(read_text(scratch.file("out.lib")), read_text(input));
}

TEST(Validate, AcceptsEveryKitLibrary)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
    for (const char* relative : kit_files) {
        std::string path = chalk::test::kit_path(relative);
        if (!fs::exists(path)) {
            ADD_FAILURE() << path << " does not exist";
            continue;
        }
        progress("read and validate " + path);
        try {
            validate(read_file(path));
        } catch (const std::exception& error) {
            ADD_FAILURE() << error.what();
        }
    }
}

// Every case outside bad/ whose name does not begin with error_ is valid
TEST(Validate, AcceptsEveryValidCase)
{
    std::vector<fs::path> cases;
    fs::path folder = case_path("");
    for (auto entry = fs::recursive_directory_iterator(folder); entry != fs::recursive_directory_iterator(); ++entry) {
        if (entry->is_directory() && entry->path().filename() == "bad") {
            entry.disable_recursion_pending();
            continue;
        }
        std::string name = entry->path().filename().string();
        auto ends_with = [&](const std::string& suffix) {
            return name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0;
        };
        bool liberty = ends_with(".lib") || ends_with(".lib.gz");
        if (entry->is_regular_file() && liberty && name.rfind("error_", 0) != 0)
            cases.push_back(entry->path());
    }
    std::sort(cases.begin(), cases.end());
    ASSERT_GE(cases.size(), 5u);

    for (const auto& path : cases) {
        std::string relative = fs::relative(path, folder).string();
        progress("validate " + relative);
        std::string message;
        try {
            validate(read_file(path.string()));
        } catch (const std::exception& error) {
            message = error.what();
        }
        chalk::test::expect_or_listed(message.empty(), "chalk:R1:valid-case:" + relative, message);
    }
}

TEST(Validate, CountsValuesAgainstOwnIndex)
{
    std::string index = "        cell_rise (del_2_3) {\n"
                        "          index_1 (\"0.1, 0.2, 0.3\");\n"
                        "          index_2 (\"1, 2\");\n";
    EXPECT_EQ(check(with_table(index + "          values (\"1, 2\", \"3, 4\", \"5, 6\");\n        }\n")), "");

    std::string many = check(with_table(index + "          values (\"1, 2\", \"3, 4\", \"5, 6, 7\");\n        }\n"));
    EXPECT_EQ(many, "check.lib:14:11: values holds 7 numbers, but the index lengths 3 x 2 make 6");
    std::string few = check(with_table(index + "          values (\"1, 2\", \"3, 4\", \"5\");\n        }\n"));
    EXPECT_EQ(few, "check.lib:14:11: values holds 5 numbers, but the index lengths 3 x 2 make 6");
}

TEST(Validate, CountsValuesAgainstTemplateIndex)
{
    std::string head = "        cell_rise (del_2_3) {\n";
    EXPECT_EQ(check(with_table(head + "          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n")), "");
    EXPECT_NE(check(with_table(head + "          values (\"1, 2, 3\", \"4, 5, 6, 7\");\n        }\n")), "");
    EXPECT_NE(check(with_table(head + "          values (\"1, 2, 3\", \"4, 5\");\n        }\n")), "");

    // Take index_1 from the table and index_2 from the template
    std::string mixed = "        cell_rise (del_2_3) {\n          index_1 (\"0.1\");\n";
    EXPECT_EQ(check(with_table(mixed + "          values (\"1, 2, 3\");\n        }\n")), "");
    EXPECT_NE(check(with_table(mixed + "          values (\"1, 2, 3, 4\");\n        }\n")), "");
    EXPECT_NE(check(with_table(mixed + "          values (\"1, 2\");\n        }\n")), "");
}

TEST(Validate, ChecksTemplates)
{
    std::string values = "          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n";
    // Check a missing template is a warning at the table's head
    std::string unknown_text = with_table("        cell_rise (del_9_9) {\n" + values);
    EXPECT_EQ(check(unknown_text), "");
    auto warnings = validate(read_string(unknown_text, "check.lib"));
    ASSERT_EQ(warnings.size(), 1u);
    EXPECT_EQ(warnings.front().str(), "check.lib:11:9: warning: cell inv, pin Y, table cell_rise names template "
                                      "del_9_9, which the library does not define, so its values are not counted "
                                      "against an index");
    EXPECT_NE(check(with_table("        cell_rise () {\n" + values)).find("names no template"), std::string::npos);

    // Check scalar tables hold exactly one number and no index
    EXPECT_EQ(check(with_table("        cell_rise (scalar) {\n          values (\"0.5\");\n        }\n")), "");
    EXPECT_NE(check(with_table("        cell_rise (scalar) {\n          values (\"0.5, 0.6\");\n        }\n")), "");
    EXPECT_NE(check(with_table("        cell_rise (scalar) {\n          values (\"\");\n        }\n")), "");
    EXPECT_NE(check(with_table("        cell_rise (scalar) {\n          index_1 (\"1\");\n          values (\"0.5\");\n        }\n")),
              "");

    // Check an index past the template's variables and one given nowhere
    EXPECT_NE(check(with_table("        cell_rise (del_2_3) {\n          index_3 (\"1\");\n" + values)), "");
    std::string one_variable = "library (t) {\n  lu_table_template (c3) {\n    variable_1 : related_pin_transition;\n"
                               "    variable_2 : constrained_pin_transition;\n    index_1 (\"1, 2, 3\");\n  }\n"
                               "  cell (f) { pin (D) { timing () { rise_constraint (c3) { values (\"1, 2, 3\"); } } } }\n}\n";
    EXPECT_NE(check(one_variable).find("index_2 is in neither rise_constraint(c3) nor its template"), std::string::npos);

    // Check a template defined after its first use
    std::string late = "library (t) {\n  cell (f) { pin (D) { timing () { rise_constraint (c1) { values (\"1, 2\"); } } } }\n"
                       "  lu_table_template (c1) {\n    variable_1 : related_pin_transition;\n    index_1 (\"1, 2\");\n  }\n}\n";
    EXPECT_EQ(check(late), "");
}

TEST(Validate, ChecksTableShapes)
{
    std::string values = "          values (\"1, 2, 3\", \"4, 5, 6\");\n";
    EXPECT_NE(check(with_table("        cell_rise (del_2_3) {\n          index_1 (\"1, x\");\n" + values + "        }\n")),
              "");
    EXPECT_NE(check(with_table("        cell_rise (del_2_3) {\n          index_1 (\"1, 2\");\n          index_1 (\"1, 2\");\n"
                               + values + "        }\n")),
              "");
    EXPECT_NE(check(with_table("        cell_rise (del_2_3) {\n" + values + values + "        }\n")), "");
    EXPECT_NE(check(with_table("        cell_rise (del_2_3) {\n        }\n")).find("has no values"), std::string::npos);
    EXPECT_EQ(check(with_table("        cell_rise (del_2_3) {\n          values (\"1, 2, \\\n 3\", \"4, 5, 6\");\n        }\n")),
              "");
}

TEST(Validate, ChecksNumbers)
{
    EXPECT_EQ(check("library (x) {\n  cell (c) {\n    pin (A) {\n      capacitance : 1e-3;\n    }\n  }\n}\n"), "");
    EXPECT_EQ(check("library (x) {\n  cell (c) {\n    pin (A) {\n      capacitance : 0.00x2;\n    }\n  }\n}\n"),
              "check.lib:4:7: capacitance is not a number: '0.00x2'");
    EXPECT_NE(check("library (x) {\n  slew_derate_from_library : half;\n}\n"), "");
    EXPECT_NE(check("library (x) {\n  nom_temperature : \"25C\";\n}\n"), "");

    // Check by group where the name holds other things elsewhere
    EXPECT_EQ(check("library (x) {\n  voltage : VDD * 0.9;\n}\n"), "");
    EXPECT_NE(check("library (x) {\n  operating_conditions (tt) {\n    voltage : VDD * 0.9;\n  }\n}\n"), "");
    EXPECT_EQ(check("library (x) {\n  cell (c) {\n    leakage_power () {\n      value : 0.5;\n    }\n  }\n}\n"), "");
    EXPECT_NE(check("library (x) {\n  cell (c) {\n    leakage_power () {\n      value : low;\n    }\n  }\n}\n"), "");
}

TEST(Validate, ChecksCapacitanceRanges)
{
    auto pin = [](const std::string& line) {
        return "library (x) {\n  cell (c) {\n    pin (A) {\n      " + line + "\n    }\n  }\n}\n";
    };
    EXPECT_EQ(check(pin("rise_capacitance_range (0.001, 0.002);")), "");
    EXPECT_EQ(check(pin("fall_capacitance_range (0.001, 0.002);")), "");
    EXPECT_EQ(check(pin("rise_capacitance_range (0.001);")),
              "check.lib:4:7: rise_capacitance_range takes 2 numbers, found 1");
    EXPECT_NE(check(pin("fall_capacitance_range (0.001, 0.002, 0.003);")), "");
    EXPECT_NE(check(pin("fall_capacitance_range (0.001, low);")), "");
}

TEST(Validate, NeedsNoHeaderAttribute)
{
    EXPECT_EQ(check("library (x) {\n}\n"), "");
    EXPECT_EQ(check("comment : \"no library\";\n"), "");
    validate(read_file(case_path("header_no_derate.lib")));
}

TEST(Validate, CountsNumberListsAsTheReaderDoes)
{
    const char* lists[] = {"1, 2",  " 1 ,\\\n 2 ", "",    ",",   "1,",      "1e",   "1e+", ".",  "-.5",   "+1.",
                           "1.2.3", "0x10",       "inf", "nan", "1 2",     "\t3\t", "1e5", "5.", "- 1",   "1,,2",
                           "\\",    "1\f,\v2",    "1e-", "E5",  "1.5E+07", "+",     "-",   "0",  "00.00", "1;2"};
    for (const char* text : lists) {
        auto numbers = parse_number_list(text);
        auto count = count_number_list(text);
        EXPECT_EQ(count.has_value(), numbers.has_value()) << "'" << text << "'";
        if (count && numbers) {
            EXPECT_EQ(*count, numbers->size()) << "'" << text << "'";
        }
    }
    std::string_view bad;
    EXPECT_FALSE(count_number_list("0.1, 0.1.48, 0.3", &bad));
    EXPECT_EQ(bad, "0.1.48");
}

TEST(Scanner, RefusesControlBytes)
{
    struct Case {
        std::string text;
        int line;
        int column;
    };
    const Case cases[] = {
        {"library (x) {\n  a : 1\0002;\n}\n"s, 2, 8},
        {"library (x) {\n  a : \"b\001c\";\n}\n", 2, 9},
        {"library (x) {\n  /* com\x1fment */\n}\n", 2, 9},
        {"library (x) {\n  a : b; // x\x1b[0m\n}\n", 2, 14},
        {"library (x) {\n  a : \"x\\\n y\\\x7f\";\n}\n", 3, 4},
        {"\x7f" "ELF", 1, 1},
        {"library (x) {\v\n}\n", 1, 14},
    };
    for (const auto& item : cases) {
        auto error = syntax_error_of([&] { read_string(item.text, "control.lib"); });
        EXPECT_EQ(error.location().line, item.line) << error.what();
        EXPECT_EQ(error.location().column, item.column) << error.what();
        EXPECT_NE(std::string(error.what()).find("control byte"), std::string::npos) << error.what();
    }

    // Check tab, CR, LF and form feed stay allowed
    auto document = read_string("library (x) {\f\r\n\ta : \"b\tc\f\";\r\n}\n", "blank.lib");
    EXPECT_EQ(document.library().text("a"), "b\tc\f");
}

TEST(Scanner, LimitsNesting)
{
    auto nested = [](int depth) {
        std::string text;
        for (int i = 0; i < depth; ++i)
            text += "g () {\n";
        for (int i = 0; i < depth; ++i)
            text += "}\n";
        return text;
    };
    EXPECT_NO_THROW(read_string(nested(100), "deep.lib"));
    auto error = syntax_error_of([&] { read_string(nested(101), "deep.lib"); });
    EXPECT_EQ(std::string(error.what()), "deep.lib:101:1: groups nest deeper than 100 levels");
}

TEST(Gzip, ReportsBrokenDataWhereItEnds)
{
    progress("read broken gzip files");
    ScratchFolder scratch;
    std::string text = "library (z) {\n  a : 1;\n  b : 2;\n}\n";
    std::string compressed = gzip(text);

    // Check a whole stream and two members in a row
    chalk::test::write_text(scratch.file("whole.lib.gz"), compressed);
    EXPECT_EQ(read_file(scratch.file("whole.lib.gz")).library().text("b"), "2");
    chalk::test::write_text(scratch.file("two.lib.gz"), compressed + compressed);
    EXPECT_EQ(read_file(scratch.file("two.lib.gz")).root.children.size(), 2u);

    // Check data after the stream and a broken check sum, both at the end of the text
    std::string after = scratch.file("after.lib.gz");
    chalk::test::write_text(after, compressed + "trailing");
    auto trailing = syntax_error_of([&] { read_file(after); });
    EXPECT_EQ(trailing.location().line, 5) << trailing.what();
    EXPECT_EQ(trailing.location().column, 1) << trailing.what();
    EXPECT_NE(std::string(trailing.what()).find("broken gzip data"), std::string::npos);

    std::string crc = compressed;
    crc[crc.size() - 8] = static_cast<char>(crc[crc.size() - 8] ^ 0xff);
    chalk::test::write_text(scratch.file("crc.lib.gz"), crc);
    auto sum = syntax_error_of([&] { read_file(scratch.file("crc.lib.gz")); });
    EXPECT_EQ(sum.location().line, 5) << sum.what();

    // Check a stream cut at every length stops where its text stops
    for (std::size_t length = 2; length < compressed.size(); ++length) {
        std::string cut = scratch.file("cut.lib.gz");
        chalk::test::write_text(cut, compressed.substr(0, length));
        auto error = syntax_error_of([&] { read_file(cut); });
        EXPECT_TRUE(error.location().known()) << error.what();
        EXPECT_EQ(error.message().rfind("broken gzip data", 0), 0u) << length << ": " << error.what();
    }
}

TEST(Gzip, RefusesNameWithoutGzipData)
{
    ScratchFolder scratch;
    for (const std::string& text : {std::string(), std::string("\x1f"), std::string("library (x) {\n}\n")}) {
        std::string path = scratch.file("plain.lib.gz");
        chalk::test::write_text(path, text);
        auto error = syntax_error_of([&] { read_file(path); });
        EXPECT_EQ(std::string(error.what()), path + ":1:1: not a gzip file");
    }
}
