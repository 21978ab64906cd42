// Measurement file and annotate
#include "support.hpp"

#include "char/jobs.hpp"
#include "char/libout.hpp"
#include "liberty/compare.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "liberty/validate.hpp"
#include "liberty/writer.hpp"
#include "ops/annotate.hpp"
#include "ops/measurements.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::run_chalk;
using chalk::test::ScratchFolder;

namespace {

namespace liberty = chalk::liberty;
namespace ops = chalk::ops;

const std::string hd_library = std::string(CHALK_SOURCE_DIR) + "/lib/hd/tt_025C_1v80.lib";
const std::string inv_8 = "sky130_fd_sc_hd__inv_8";

std::string annotate_case(const std::string& name)
{
    return case_path("annotate/" + name);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string printed(const char* format, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

const liberty::Node& pin_of(const liberty::Document& document, const std::string& cell, const std::string& pin)
{
    return document.library().group("cell", cell).group("pin", pin);
}

std::vector<std::string> child_names(const liberty::Node& group)
{
    std::vector<std::string> names;
    for (const auto& child : group.children)
        names.push_back(child->name);
    return names;
}

std::vector<std::string> capacitance_names(const liberty::Node& pin)
{
    std::vector<std::string> names;
    for (const auto& child : pin.children)
        if (!child->is_group() && ops::is_capacitance_attribute(child->name))
            names.push_back(child->name);
    return names;
}

std::vector<std::string> value_texts(const liberty::Node& pin, const std::string& name)
{
    std::vector<std::string> texts;
    if (const liberty::Node* attribute = pin.find_attribute(name))
        for (const auto& value : attribute->values)
            texts.push_back(value.text());
    return texts;
}

ops::Measurement row(const std::string& cell, const std::string& pin, const std::string& attribute, double value,
                     std::optional<double> value2 = std::nullopt)
{
    ops::Measurement measurement;
    measurement.cell = cell;
    measurement.pin = pin;
    measurement.attribute = attribute;
    measurement.value_ff = value;
    measurement.value2_ff = value2;
    measurement.run = "test";
    measurement.location = "rows:" + cell + "/" + pin + "/" + attribute;
    return measurement;
}

std::string annotate_error(liberty::Document& document, const std::vector<ops::Measurement>& rows, ops::Form form)
{
    try {
        ops::annotate(document, rows, form);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// Run a command in the source folder and keep its stdout and stderr together
using ShellRun = chalk::test::Shell;

ShellRun run_shell(const std::string& command)
{
    return chalk::test::shell("cd '" + std::string(CHALK_SOURCE_DIR) + "' && " + command);
}

} // namespace

// Reading the measurement file

TEST(MeasurementFile, ReadsRowsCommentsAndBlankLines)
{
    auto rows = ops::read_measurements(annotate_case("good.csv"));
    ASSERT_EQ(rows.size(), 4u);

    EXPECT_EQ(rows[0].cell, "cell_a");
    EXPECT_EQ(rows[0].attribute, "capacitance");
    EXPECT_EQ(rows[0].value_ff, 0);
    EXPECT_FALSE(rows[0].value2_ff);
    EXPECT_EQ(rows[0].run, "run_1");
    EXPECT_EQ(rows[0].location, annotate_case("good.csv") + ":4");

    EXPECT_EQ(rows[1].value_ff, 2.5);
    ASSERT_TRUE(rows[1].value2_ff);
    EXPECT_EQ(*rows[1].value2_ff, 2.5);

    EXPECT_EQ(rows[2].pin, "B");
    EXPECT_EQ(rows[2].value_ff, 0.1);
    EXPECT_EQ(*rows[2].value2_ff, 32.5);
    EXPECT_EQ(rows[2].location, annotate_case("good.csv") + ":7");
    EXPECT_EQ(rows[3].cell, "cell_b");
}

TEST(MeasurementFile, ReadsWindowsLineEnds)
{
    auto rows = ops::read_measurements(annotate_case("crlf.csv"));
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].run, "run_1");
    EXPECT_EQ(rows[0].value_ff, 1.5);
}

TEST(MeasurementFile, LocatesEveryFault)
{
    struct Fault {
        const char* file;
        int line;
        const char* message;
    };
    const Fault faults[] = {
        {"empty.csv", 0, "no header line"},
        {"comment_only.csv", 0, "no header line"},
        {"header_only.csv", 0, "no measurement after the header"},
        {"no_header.csv", 1, "expected the header"},
        {"wrong_header.csv", 1, "expected the header"},
        {"too_few_fields.csv", 2, "expected 6 fields, found 5"},
        {"too_many_fields.csv", 2, "expected 6 fields, found 7"},
        {"garbled.csv", 3, "expected 6 fields, found 1"},
        {"not_a_number.csv", 2, "value_ff is not a finite number: '1.5fF'"},
        {"infinite.csv", 2, "value_ff is not a finite number: 'inf'"},
        {"nan.csv", 2, "value_ff is not a finite number: 'nan'"},
        {"overflow.csv", 2, "value_ff is not a finite number: '1e999'"},
        {"empty_value.csv", 2, "value_ff is empty"},
        {"negative.csv", 2, "value_ff is negative: -0.001"},
        {"negative_upper.csv", 2, "value2_ff is negative: -2"},
        {"reversed_range.csv", 2, "fall_capacitance_range bounds are reversed: 15.1217 above 15.1216"},
        {"value2_on_scalar.csv", 2, "fall_capacitance takes no value2_ff"},
        {"range_without_value2.csv", 2, "rise_capacitance_range needs its upper bound"},
        {"unknown_attribute.csv", 2, "'max_capacitance' is not a capacitance attribute"},
        {"duplicate.csv", 4, "cell_a A capacitance is given twice, first on line 2"},
        {"empty_run.csv", 2, "run is empty"},
        {"empty_cell.csv", 2, "cell is empty"},
        {"empty_pin.csv", 2, "pin is empty"},
    };
    for (const auto& fault : faults) {
        std::string path = annotate_case(fault.file);
        progress(std::string("read ") + fault.file);
        std::string where = fault.line ? path + ":" + std::to_string(fault.line) + ": " : path + ": ";
        try {
            ops::read_measurements(path);
            ADD_FAILURE() << fault.file << " was read without an error";
        } catch (const ops::MeasurementError& error) {
            std::string message = error.what();
            EXPECT_EQ(message.rfind(where, 0), 0u) << fault.file << ": " << message;
            EXPECT_TRUE(contains(message, fault.message)) << fault.file << ": " << message;
        }
    }
}

TEST(MeasurementFile, RefusesAMissingFileAndAFolder)
{
    EXPECT_THROW(ops::read_measurements(annotate_case("no_such_file.csv")), ops::MeasurementError);
    EXPECT_THROW(ops::read_measurements(case_path("annotate")), ops::MeasurementError);
}

// The characteriser's measurement file

namespace {

chalk::characterise::JobReport measured_report(const std::string& cell)
{
    chalk::characterise::JobReport report;
    report.cell = cell;
    auto& result = report.result;
    result.spec.name = cell;
    result.spec.inputs = {{"A", 1.5e-9}};
    result.spec.output = "Y";
    result.spec.function = "!A";
    result.spec.area = 1;

    // Values on and near the sixth significant digit, in farads
    auto& pin = result.pins.emplace_back();
    pin.pin = "A";
    pin.rise = 17.3899499e-15;
    pin.fall = 14.94965e-15;
    pin.rise_least = 0.123456789e-15;
    pin.rise_greatest = 2213.3449e-15;
    pin.fall_least = 13.77425e-15;
    pin.fall_greatest = 15.1215500001e-15;
    result.vdd = 1.8;
    return report;
}

} // namespace

TEST(CharacteriserMeasurements, EqualTheWrittenLibrary)
{
    for (const char* unit : {"pf", "ff"}) {
        progress(std::string("capacitive_load_unit in ") + unit);
        auto kit = liberty::read_file(case_path("kit_header.lib"));
        kit.library().find_attribute("capacitive_load_unit")->values[1] = liberty::Value::string(unit);
        double load_unit = liberty::read_header(kit).units.capacitive_load_unit;

        std::vector<chalk::characterise::JobReport> reports = {measured_report("cell_a")};
        chalk::characterise::JobReport failed;
        failed.cell = "cell_failed";
        failed.error = "no measurement";
        reports.push_back(failed);
        auto document = chalk::characterise::build_library(kit.library(), "written", {}, {reports[0].result}, 1.8);

        ScratchFolder folder;
        std::string path = folder.file("measurements.csv");
        chalk::characterise::write_measurements(reports, load_unit, "build/char/test", {"Generated by a test"}, path);
        std::string top = "# Generated by a test\n" + std::string(ops::measurement_header) + "\n";
        EXPECT_EQ(chalk::test::read_text(path).rfind(top, 0), 0u);
        auto rows = ops::read_measurements(path);
        ASSERT_EQ(rows.size(), 5u);

        // Each row against the Liberty value, at the six digits written
        const liberty::Node& pin = pin_of(document, "cell_a", "A");
        for (const auto& measurement : rows) {
            EXPECT_EQ(measurement.cell, "cell_a");
            EXPECT_EQ(measurement.run, "build/char/test");
            auto numbers = pin.find_attribute(measurement.attribute)->values;
            ASSERT_EQ(numbers.size(), measurement.value2_ff ? 2u : 1u) << measurement.attribute;
            EXPECT_EQ(printed("%.6g", *numbers[0].to_number() * load_unit * 1e15),
                      printed("%.6g", measurement.value_ff))
                << measurement.attribute;
            if (measurement.value2_ff) {
                EXPECT_EQ(printed("%.6g", *numbers[1].to_number() * load_unit * 1e15),
                          printed("%.6g", *measurement.value2_ff))
                    << measurement.attribute;
            }
        }

        // Annotating the library with its own file changes no value
        auto copy = liberty::read_string(liberty::write_string(document), "written");
        ops::annotate(copy, rows, ops::Form::every);
        auto difference = liberty::compare(document, copy);
        EXPECT_FALSE(difference) << difference->str();
    }
}

TEST(CharacteriserTiming, WhenArcsCarrySdfCondAndOtherArcsNameTheirStates)
{
    using chalk::characterise::ArcResult;
    using chalk::characterise::Sense;
    auto report = measured_report("cell_two");
    auto& result = report.result;
    result.spec.inputs = {{"A", 1.5e-9}, {"B", 1.5e-9}, {"C", 1.5e-9}};
    result.slews = {1e-11, 1e-10};
    result.loads = {1e-15, 1e-14};
    chalk::characterise::Table table{{{1e-11, 2e-11}, {3e-11, 4e-11}}};

    // An arc under its own when, and one without when over two side states
    ArcResult with_when;
    with_when.plan = {"Y", "A", Sense::negative, chalk::characterise::TimingType::combinational, {0}, "!B&C"};
    ArcResult without_when;
    without_when.plan = {"Y", "B", Sense::positive, chalk::characterise::TimingType::combinational, {0, 1}, ""};
    without_when.held_states = {"A&!C", "A&C"};
    for (auto* arc : {&with_when, &without_when})
        arc->cell_rise = arc->cell_fall = arc->rise_transition = arc->fall_transition = table;
    result.arcs = {with_when, without_when};

    auto kit = liberty::read_file(case_path("kit_header.lib"));
    auto text = liberty::write_string(chalk::characterise::build_library(kit.library(), "written", {}, {result}, 1.8));
    progress("written timing groups:\n" + text.substr(text.find("timing")));
    auto document = liberty::read_string(text, "written");
    auto timings = document.library().find_group("cell", "cell_two")->find_group("pin", "Y")->groups("timing");
    ASSERT_EQ(timings.size(), 2u);

    // Read sdf_cond beside when, and the held states in the other group's first comment
    EXPECT_EQ(timings[0]->find_attribute("sdf_cond")->values[0].text(), "B==1'b0&&C==1'b1");
    EXPECT_EQ(timings[1]->find_attribute("sdf_cond"), nullptr);
    ASSERT_FALSE(timings[1]->children.empty());
    ASSERT_EQ(timings[1]->children.front()->comments.size(), 1u);
    EXPECT_EQ(timings[1]->children.front()->comments[0].text,
              "/* " + std::string(chalk::characterise::held_states_label) + "A&!C, A&C */");
    EXPECT_TRUE(timings[0]->children.front()->comments.empty());
}

TEST(CharacteriserMeasurements, CommittedSampleEqualsItsLibrary)
{
    for (const std::string kit : {"hd", "hdll"}) {
        std::string library_path = std::string(CHALK_SOURCE_DIR) + "/lib/" + kit + "/sample/tt_025C_1v80.lib";
        progress("compare sample_" + kit + "_measurements.csv with " + library_path);
        auto rows = ops::read_measurements(annotate_case("sample_" + kit + "_measurements.csv"));
        auto document = liberty::read_checked(library_path);
        double load_unit = chalk::liberty::capacitive_load_unit(document.library());

        // Every capacitance attribute of the library has its row
        std::size_t attributes = 0;
        for (const auto* cell : document.library().groups("cell"))
            for (const auto* pin : cell->groups("pin"))
                attributes += capacitance_names(*pin).size();
        EXPECT_EQ(rows.size(), attributes);

        for (const auto& measurement : rows) {
            const auto& pin = pin_of(document, measurement.cell, measurement.pin);
            const auto* attribute = pin.find_attribute(measurement.attribute);
            ASSERT_TRUE(attribute) << measurement.location;
            EXPECT_EQ(printed("%.6g", *attribute->values[0].to_number() * load_unit * 1e15),
                      printed("%.6g", measurement.value_ff))
                << measurement.location;
            if (measurement.value2_ff) {
                EXPECT_EQ(printed("%.6g", *attribute->values.at(1).to_number() * load_unit * 1e15),
                          printed("%.6g", *measurement.value2_ff))
                    << measurement.location;
            }
        }
    }
}

// Annotating a tree

TEST(Annotate, ReplacesInPlaceAndPlacesNewAttributes)
{
    auto document = liberty::read_checked(annotate_case("pins.lib"));
    auto counts = ops::annotate(document,
                                {
                                    row("mixed", "A", "capacitance", 2.5),
                                    row("mixed", "A", "rise_capacitance_range", 1.75, 2.25),
                                    row("mixed", "B", "fall_capacitance", 1.1),
                                    row("mixed", "B", "rise_capacitance", 1.2),
                                    row("mixed", "C", "capacitance", 0.8),
                                    row("mixed", "D[0]", "rise_capacitance", 1.4),
                                },
                                ops::Form::every);
    EXPECT_EQ(counts.replaced, 1u);
    EXPECT_EQ(counts.added, 5u);
    EXPECT_EQ(counts.pins, 4u);
    EXPECT_EQ(counts.removed, 0u);

    const auto& cell = document.library().group("cell", "mixed");
    const auto& a = cell.group("pin", "A");
    EXPECT_EQ(child_names(a), (std::vector<std::string>{"capacitance", "direction", "fall_capacitance",
                                                        "rise_capacitance", "rise_capacitance_range",
                                                        "max_transition"}));
    EXPECT_EQ(value_texts(a, "capacitance"), std::vector<std::string>{"2.5"});
    EXPECT_EQ(value_texts(a, "rise_capacitance_range"), (std::vector<std::string>{"1.75", "2.25"}));
    EXPECT_EQ(a.find_attribute("rise_capacitance_range")->kind, liberty::Kind::complex_attribute);
    ASSERT_EQ(a.find_attribute("fall_capacitance")->comments.size(), 1u);

    EXPECT_EQ(child_names(cell.group("pin", "B")),
              (std::vector<std::string>{"direction", "rise_capacitance", "fall_capacitance", "max_transition"}));
    EXPECT_EQ(child_names(cell.group("pin", "C")),
              (std::vector<std::string>{"max_transition", "capacitance", "internal_power"}));
    EXPECT_EQ(child_names(cell.group("bus", "D").group("pin", "D[0]")),
              (std::vector<std::string>{"capacitance", "rise_capacitance"}));

    // The written tree reads back and validates
    auto again = liberty::read_string(liberty::write_string(document), "annotated");
    EXPECT_NO_THROW(liberty::validate(again));
}

TEST(Annotate, ConvertsToTheLibraryUnit)
{
    progress("pF library " + hd_library);
    auto library = liberty::read_checked(hd_library);
    ops::annotate(library,
                  {
                      row(inv_8, "A", "capacitance", 18.25),
                      row(inv_8, "A", "rise_capacitance", 1.23456789012),
                      row(inv_8, "A", "fall_capacitance_range", 0.5, 1234.5),
                  },
                  ops::Form::every);
    const auto& pin = pin_of(library, inv_8, "A");
    EXPECT_EQ(value_texts(pin, "capacitance"), std::vector<std::string>{"0.01825"});
    EXPECT_EQ(value_texts(pin, "rise_capacitance"), std::vector<std::string>{"0.00123456789"});
    EXPECT_EQ(value_texts(pin, "fall_capacitance_range"), (std::vector<std::string>{"0.0005", "1.2345"}));

    progress("fF library and a scale of 10");
    auto femto = liberty::read_checked(annotate_case("pins.lib"));
    ops::annotate(femto, {row("mixed", "A", "capacitance", 2.5)}, ops::Form::every);
    EXPECT_EQ(value_texts(pin_of(femto, "mixed", "A"), "capacitance"), std::vector<std::string>{"2.5"});
    auto scaled = liberty::read_checked(annotate_case("pins.lib"));
    scaled.library().find_attribute("capacitive_load_unit")->values[0] = liberty::Value::word("10");
    ops::annotate(scaled, {row("mixed", "A", "capacitance", 2.5)}, ops::Form::every);
    EXPECT_EQ(value_texts(pin_of(scaled, "mixed", "A"), "capacitance"), std::vector<std::string>{"0.25"});
}

TEST(Annotate, OnlyKeepsExactlyOneForm)
{
    auto document = liberty::read_checked(annotate_case("pins.lib"));
    auto counts = ops::annotate(document, {row("mixed", "A", "capacitance", 2.5)}, ops::Form::capacitance);
    EXPECT_EQ(counts.removed, 2u);

    const auto& cell = document.library().group("cell", "mixed");
    const auto& a = cell.group("pin", "A");
    EXPECT_EQ(child_names(a), (std::vector<std::string>{"capacitance", "direction", "max_transition"}));
    EXPECT_EQ(value_texts(a, "capacitance"), std::vector<std::string>{"2.5"});
    ASSERT_EQ(a.find_attribute("max_transition")->comments.size(), 1u);
    EXPECT_TRUE(contains(a.find_attribute("max_transition")->comments[0].text, "kit order"));

    // Pins without capacitance stay as they were, and max_capacitance is no form
    EXPECT_EQ(child_names(cell.group("pin", "B")), (std::vector<std::string>{"direction", "max_transition"}));
    EXPECT_EQ(child_names(cell.group("pin", "Z")),
              (std::vector<std::string>{"direction", "capacitance", "max_capacitance"}));
    EXPECT_EQ(capacitance_names(cell.group("bus", "D")), std::vector<std::string>{"capacitance"});
}

TEST(Annotate, OnlyNamesThePinLeftWithoutTheForm)
{
    auto document = liberty::read_checked(annotate_case("pins.lib"));
    std::string message = annotate_error(document, {row("mixed", "A", "capacitance", 2.5)}, ops::Form::rise_fall);
    EXPECT_TRUE(contains(message, "cell mixed pin Z has no rise_capacitance, which --only rise_fall keeps"))
        << message;

    // Half a form is not the form
    document = liberty::read_checked(annotate_case("pins.lib"));
    message = annotate_error(document, {row("mixed", "Z", "rise_capacitance", 3.1)}, ops::Form::rise_fall);
    EXPECT_TRUE(contains(message, "cell mixed pin Z has no fall_capacitance")) << message;

    // A bus counts as a pin
    document = liberty::read_checked(annotate_case("pins.lib"));
    message = annotate_error(
        document, {row("mixed", "Z", "rise_capacitance", 3.1), row("mixed", "Z", "fall_capacitance", 2.9)},
        ops::Form::rise_fall);
    EXPECT_TRUE(contains(message, "cell mixed bus D has no rise_capacitance")) << message;

    document = liberty::read_checked(annotate_case("pins.lib"));
    message = annotate_error(document, {row("mixed", "A", "capacitance", 2.5)}, ops::Form::range);
    EXPECT_TRUE(contains(message, "cell mixed pin A has no rise_capacitance_range")) << message;
}

TEST(Annotate, NamesUnknownCellsAndPins)
{
    auto document = liberty::read_checked(annotate_case("pins.lib"));
    std::string message = annotate_error(document, {row("nocell", "A", "capacitance", 1)}, ops::Form::every);
    EXPECT_TRUE(contains(message, "rows:nocell/A/capacitance: no cell nocell in library annotate_pins")) << message;

    message = annotate_error(document, {row("mixed", "Q", "capacitance", 1)}, ops::Form::every);
    EXPECT_TRUE(contains(message, "cell mixed has no pin Q")) << message;

    // Nothing changes when a later row names an unknown pin
    auto before = liberty::write_string(document);
    message = annotate_error(document, {row("mixed", "A", "capacitance", 9), row("mixed", "Q", "capacitance", 1)},
                             ops::Form::every);
    EXPECT_FALSE(message.empty());
    EXPECT_EQ(liberty::write_string(document), before);

    auto shared = liberty::read_checked(annotate_case("shared_pin.lib"));
    message = annotate_error(shared, {row("pair", "B", "capacitance", 1)}, ops::Form::every);
    EXPECT_TRUE(contains(message, "pin B of cell pair shares pin(A,B)")) << message;
}

TEST(Annotate, RefusesRowsOfTheWrongShape)
{
    auto document = liberty::read_checked(annotate_case("pins.lib"));
    auto before = liberty::write_string(document);
    std::string message = annotate_error(document, {row("mixed", "A", "rise_capacitance_range", 1)}, ops::Form::every);
    EXPECT_TRUE(contains(message, "rise_capacitance_range needs two values")) << message;
    message = annotate_error(document, {row("mixed", "A", "capacitance", 1, 2)}, ops::Form::every);
    EXPECT_TRUE(contains(message, "capacitance takes one value")) << message;
    message = annotate_error(document, {row("mixed", "A", "capacitance", 1), row("mixed", "A", "capacitance", 2)},
                             ops::Form::every);
    EXPECT_TRUE(contains(message, "is given twice")) << message;
    EXPECT_EQ(liberty::write_string(document), before);
}

TEST(Annotate, NeedsOnlyTheLoadUnit)
{
    auto document = liberty::read_checked(annotate_case("no_load_unit.lib"));
    std::string message = annotate_error(document, {row("cell_a", "A", "capacitance", 1)}, ops::Form::every);
    EXPECT_TRUE(contains(message, "has no capacitive_load_unit")) << message;
}

TEST(Annotate, ReadsFormNames)
{
    EXPECT_EQ(ops::parse_form("capacitance"), ops::Form::capacitance);
    EXPECT_EQ(ops::parse_form("rise_fall"), ops::Form::rise_fall);
    EXPECT_EQ(ops::parse_form("range"), ops::Form::range);
    for (const char* text : {"", "every", "ranges", "Range", "rise_capacitance"})
        EXPECT_THROW(ops::parse_form(text), liberty::Error) << text;
}

// The command, read back in OpenSTA

namespace {

struct NetReport {
    std::string unit;
    std::string pin_capacitance;
    std::string load_capacitance;
    std::string loads;
    bool done = false;
};

// report_net of net stage, where inv_8 A is the only load
NetReport report_net(const std::string& library, std::string& log)
{
    ShellRun run = run_shell("env CHALK_LIB='" + library + "' CHALK_NETLIST=tests/cases/annotate/report_net.v"
                             " CHALK_TOP=annotate_net CHALK_NET=stage CHALK_DIGITS=6"
                             " sta -no_init -no_splash -exit sta/annotate_report_net.tcl");
    log = run.output;
    NetReport report;
    if (run.status != 0)
        return report;
    std::istringstream lines(run.output);
    std::string line;
    const std::string load_prefix = " load/A input (" + inv_8 + ") ";
    while (std::getline(lines, line)) {
        if (line.rfind("capacitance unit ", 0) == 0)
            report.unit = line.substr(17);
        else if (line.rfind(" Pin capacitance: ", 0) == 0)
            report.pin_capacitance = line.substr(18);
        else if (line.rfind(" Number of loads: ", 0) == 0)
            report.loads = line.substr(18);
        else if (line.rfind(load_prefix, 0) == 0)
            report.load_capacitance = line.substr(load_prefix.size());
        else if (line == "report done")
            report.done = true;
    }
    return report;
}

// Least and greatest as report_net prints them, one number when they agree
std::string printed_range(double least, double greatest, double scale)
{
    std::string low = printed("%.6f", least * 1e-15 / scale);
    std::string high = printed("%.6f", greatest * 1e-15 / scale);
    return low == high ? low : low + "-" + high;
}

} // namespace

TEST(AnnotateCommand, WritesEachFormThatOpenStaReads)
{
    ASSERT_EQ(run_shell("command -v sta").status, 0) << "sta is not on PATH";
    for (const char* set : {"forms_rise_high.csv", "forms_fall_high.csv"}) {
        std::string measurements = annotate_case(set);
        std::map<std::string, ops::Measurement> values;
        for (const auto& measurement : ops::read_measurements(measurements))
            values[measurement.attribute] = measurement;
        ASSERT_EQ(values.size(), 5u);

        for (ops::Form form : {ops::Form::capacitance, ops::Form::rise_fall, ops::Form::range}) {
            std::string name = ops::form_name(form);
            ScratchFolder folder;
            std::string output = folder.file(name + ".lib");
            auto result = run_chalk("annotate " + hd_library + " --measurements " + measurements + " --only " + name +
                                    " -o " + output);
            ASSERT_EQ(result.status, 0) << result.error;

            // The top comment names the measurement file and the form
            std::string text = chalk::test::read_text(output);
            std::string first_line = text.substr(0, text.find('\n'));
            EXPECT_TRUE(contains(first_line, "chalk-table annotate")) << first_line;
            EXPECT_TRUE(contains(first_line, measurements)) << first_line;
            EXPECT_TRUE(contains(first_line, "only " + name + " kept")) << first_line;

            // inv_8 A holds exactly the form, with the file's values in pF
            auto written = liberty::read_checked(output);
            const auto& pin = pin_of(written, inv_8, "A");
            auto kept = ops::form_attributes(form);
            EXPECT_EQ(capacitance_names(pin), kept) << set << " " << name;
            double least = 1e300;
            double greatest = 0;
            for (const auto& attribute : kept) {
                const auto& measurement = values.at(attribute);
                std::vector<std::string> expected = {printed("%.10g", measurement.value_ff * 1e-3)};
                least = std::min(least, measurement.value_ff);
                greatest = std::max(greatest, measurement.value2_ff.value_or(measurement.value_ff));
                if (measurement.value2_ff)
                    expected.push_back(printed("%.10g", *measurement.value2_ff * 1e-3));
                EXPECT_EQ(value_texts(pin, attribute), expected) << set << " " << attribute;
            }

            // OpenSTA reports the least and greatest of the form
            std::string log;
            NetReport report = report_net(output, log);
            ASSERT_TRUE(report.done) << log;
            EXPECT_EQ(log.find("Warning"), std::string::npos) << log;
            ASSERT_EQ(report.unit, "pF") << log;
            std::string expected = printed_range(least, greatest, 1e-12);
            progress(std::string(set) + " " + name + ": report_net prints " + report.load_capacitance + ", expected " +
                     expected);
            EXPECT_EQ(report.loads, "1") << log;
            EXPECT_EQ(report.load_capacitance, expected) << log;
            EXPECT_EQ(report.pin_capacitance, expected) << log;
        }
    }
}

TEST(AnnotateCommand, KeepsEveryFormWithoutOnly)
{
    ScratchFolder folder;
    std::string output = folder.file("every.lib");
    auto result = run_chalk("annotate " + hd_library + " --measurements " + annotate_case("forms_rise_high.csv") +
                            " -o " + output);
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_TRUE(contains(chalk::test::read_text(output), "every form kept"));
    auto written = liberty::read_checked(output);
    EXPECT_EQ(capacitance_names(pin_of(written, inv_8, "A")), ops::capacitance_attributes());
    EXPECT_EQ(value_texts(pin_of(written, inv_8, "A"), "rise_capacitance"), std::vector<std::string>{"0.01942"});
}

TEST(AnnotateCommand, RefusesBadInputAndWritesNothing)
{
    struct Bad {
        std::string library;
        std::string measurements;
        std::string options;
        std::string message;
    };
    const std::vector<Bad> cases = {
        {hd_library, annotate_case("unknown_cell.csv"), "",
         annotate_case("unknown_cell.csv") + ":3: no cell sky130_fd_sc_hd__inv_4"},
        {hd_library, annotate_case("unknown_pin.csv"), "",
         annotate_case("unknown_pin.csv") + ":3: cell sky130_fd_sc_hd__inv_8 has no pin B"},
        {hd_library, annotate_case("negative.csv"), "", annotate_case("negative.csv") + ":2: value_ff is negative"},
        {hd_library, annotate_case("reversed_range.csv"), "",
         annotate_case("reversed_range.csv") + ":2: fall_capacitance_range bounds are reversed"},
        {hd_library, annotate_case("garbled.csv"), "", annotate_case("garbled.csv") + ":3: expected 6 fields"},
        {hd_library, annotate_case("no_such_file.csv"), "", "cannot read measurement file"},
        {hd_library, annotate_case("forms_rise_high.csv"), "--only ranges", "unknown capacitance form 'ranges'"},
        {annotate_case("no_load_unit.lib"), annotate_case("forms_rise_high.csv"), "",
         "has no capacitive_load_unit"},
        {annotate_case("pins.lib"), annotate_case("pins_a.csv"), "--only rise_fall",
         "cell mixed pin Z has no rise_capacitance"},
        {case_path("error_unbalanced_brace.lib"), annotate_case("forms_rise_high.csv"), "",
         "error_unbalanced_brace.lib:"},
    };
    for (const auto& bad : cases) {
        ScratchFolder folder;
        auto result = run_chalk("annotate " + bad.library + " --measurements " + bad.measurements + " " + bad.options +
                                " -o " + folder.file("out.lib"));
        EXPECT_EQ(result.status, 2) << bad.measurements << " " << bad.options;
        EXPECT_TRUE(contains(result.error, bad.message)) << result.error;
        EXPECT_EQ(folder.entries(), 0u) << bad.measurements << " " << bad.options;
    }
}

// scripts/check-annotate

namespace {

// A build folder with the committed sample in place of a fresh one
struct FakeBuild {
    ScratchFolder folder;

    FakeBuild()
    {
        namespace fs = std::filesystem;
        fs::create_symlink(CHALK_TABLE_BINARY, folder.path() / "chalk-table");
        for (const std::string kit : {"hd", "hdll"}) {
            fs::create_directories(folder.path() / "char" / kit / "sample/tt");
            fs::create_directories(folder.path() / "lib" / kit / "sample");
            fs::copy_file(annotate_case("sample_" + kit + "_measurements.csv"), measurements(kit));
            fs::copy_file(std::string(CHALK_SOURCE_DIR) + "/lib/" + kit + "/sample/tt_025C_1v80.lib",
                          folder.path() / "lib" / kit / "sample/tt_025C_1v80.lib");
        }
    }

    std::string measurements(const std::string& kit) const
    {
        return (folder.path() / "char" / kit / "sample/tt/measurements.csv").string();
    }
    std::string path() const { return folder.path().string(); }
};

ShellRun check_annotate(const std::string& arguments, const std::string& environment = "")
{
    progress("check-annotate " + arguments + (environment.empty() ? "" : " with " + environment));
    return run_shell("env " + environment + " scripts/check-annotate " + arguments);
}

// PATH with every entry that holds an sta removed
std::string path_without_sta()
{
    const char* current = std::getenv("PATH");
    std::istringstream entries(current ? current : "");
    std::string entry;
    std::string kept;
    while (std::getline(entries, entry, ':'))
        if (!entry.empty() && !std::filesystem::exists(std::filesystem::path(entry) / "sta"))
            kept += (kept.empty() ? "" : ":") + entry;
    return kept;
}

} // namespace

TEST(CheckAnnotate, PassesWithTheUnfilledVariantsListed)
{
    FakeBuild build;
    auto run = check_annotate(build.path() + " tests/cases/annotate/pending_variants.txt");
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_TRUE(contains(run.output, "hd measurement file equals the sample library")) << run.output;
    EXPECT_TRUE(contains(run.output, "hdll capacitance: check-liberty: PASS 1")) << run.output;
    EXPECT_TRUE(contains(run.output, "hd rise_fall: check-liberty: PASS 1")) << run.output;
    EXPECT_TRUE(contains(run.output, "listed miss chalk:R2:annotate:hdll:range")) << run.output;
}

TEST(CheckAnnotate, FailsOnAnUnlistedMissAndOnAListedPass)
{
    FakeBuild build;
    auto unlisted = check_annotate(build.path() + " tests/cases/annotate/pending_none.txt");
    EXPECT_EQ(unlisted.status, 1) << unlisted.output;
    EXPECT_TRUE(contains(unlisted.output, "FAIL: hd range variant")) << unlisted.output;

    auto listed = check_annotate(build.path() + " tests/cases/annotate/pending_all_variants.txt");
    EXPECT_EQ(listed.status, 1) << listed.output;
    EXPECT_TRUE(contains(listed.output, "chalk:R2:annotate:hd:capacitance passes now")) << listed.output;
    EXPECT_TRUE(contains(listed.output, "chalk:R2:annotate:hd:rise_fall passes now")) << listed.output;
}

TEST(CheckAnnotate, FailsOnMissingOrGarbledInput)
{
    const std::string pending = " tests/cases/annotate/pending_variants.txt";
    EXPECT_EQ(check_annotate("").status, 2);
    EXPECT_EQ(check_annotate("a b c").status, 2);
    EXPECT_EQ(check_annotate("tests/cases/annotate/no_such_build" + pending).status, 1);
    {
        FakeBuild build;
        std::filesystem::remove(build.measurements("hdll"));
        auto run = check_annotate(build.path() + pending);
        EXPECT_EQ(run.status, 1) << run.output;
    }
    {
        FakeBuild build;
        std::filesystem::copy_file(annotate_case("garbled.csv"), build.measurements("hd"),
                                   std::filesystem::copy_options::overwrite_existing);
        auto run = check_annotate(build.path() + pending);
        EXPECT_EQ(run.status, 1) << run.output;
    }
    {
        // A broken file is no listed miss
        FakeBuild build;
        std::ofstream(build.measurements("hd"), std::ios::app)
            << "sky130_fd_sc_hd__inv_8,A,capacitance,1,,build/char/hd/sample/tt\n";
        auto run = check_annotate(build.path() + pending);
        EXPECT_EQ(run.status, 1) << run.output;
        EXPECT_TRUE(contains(run.output, "is given twice")) << run.output;
        EXPECT_FALSE(contains(run.output, "listed miss chalk:R2:annotate:hd:")) << run.output;
    }
    {
        // Measurements that are not the sample's: one value of the sample's own file changed
        FakeBuild build;
        std::string text = chalk::test::read_text(build.measurements("hd"));
        std::string row = "sky130_fd_sc_hd__inv_8,A,rise_capacitance,";
        auto at = text.find(row);
        ASSERT_NE(at, std::string::npos) << "the sample's file has no " << row;
        text.insert(at + row.size(), "1");
        chalk::test::write_text(build.measurements("hd"), text);
        auto run = check_annotate(build.path() + pending);
        EXPECT_EQ(run.status, 1) << run.output;
        EXPECT_TRUE(contains(run.output, "does not equal")) << run.output;
    }
    {
        FakeBuild build;
        auto run = check_annotate(build.path() + pending, "PATH='" + path_without_sta() + "'");
        EXPECT_EQ(run.status, 1) << run.output;
        EXPECT_TRUE(contains(run.output, "sta is not on PATH")) << run.output;
    }
    {
        FakeBuild build;
        auto run = check_annotate(build.path() + pending, "PDK_ROOT=");
        EXPECT_EQ(run.status, 1) << run.output;
    }
}
