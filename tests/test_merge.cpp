// chalk-table merge tests
#include "char/jobs.hpp"
#include "liberty/compare.hpp"
#include "liberty/header.hpp"
#include "liberty/table.hpp"
#include "liberty/validate.hpp"
#include "support.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::shell;
using chalk::test::Shell;
using chalk::test::read_text;
using chalk::test::ScratchFolder;
using chalk::test::lines_of;

namespace {

using chalk::liberty::Node;
using Result = chalk::test::CommandResult;
using Replacements = std::vector<std::pair<std::string, std::string>>;

std::string merge_case(const std::string& name)
{
    return case_path("merge/" + name);
}

// Copy of a case with each replacement made at its one occurrence
std::string variant(const ScratchFolder& folder, const std::string& source, const std::string& name,
                    const Replacements& replacements)
{
    std::string text = read_text(merge_case(source));
    for (const auto& [from, to] : replacements) {
        std::size_t at = text.find(from);
        if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
            throw std::runtime_error("'" + from + "' does not occur exactly once in " + source);
        text.replace(at, from.size(), to);
    }
    std::string path = folder.file(name);
    chalk::test::write_text(path, text);
    return path;
}

Result merge(const std::vector<std::string>& inputs, const std::string& output, const std::string& options = "")
{
    std::string arguments = "merge";
    for (const auto& input : inputs)
        arguments += " '" + input + "'";
    arguments += " --name merged -o '" + output + "'";
    if (!options.empty())
        arguments += " " + options;
    return chalk::test::run_chalk(arguments);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Check a refused run: exit 2, each reason, and nothing left in the folder
void expect_refused(const Result& result, const ScratchFolder& out, const std::vector<std::string>& reasons)
{
    EXPECT_EQ(result.status, 2) << result.output << result.error;
    for (const auto& reason : reasons)
        EXPECT_TRUE(contains(result.error, reason)) << "wanted '" << reason << "' in:\n" << result.error;
    EXPECT_EQ(out.entries(), 0u) << "a refused merge left a file behind";
}

std::vector<std::string> labels(const Node& group)
{
    std::vector<std::string> found;
    for (const auto& child : group.children)
        found.push_back(child->label());
    return found;
}

std::size_t count_label(const Node& group, const std::string& label)
{
    auto all = labels(group);
    return static_cast<std::size_t>(std::count(all.begin(), all.end(), label));
}

std::size_t position(const Node& group, const std::string& label)
{
    auto all = labels(group);
    return static_cast<std::size_t>(std::find(all.begin(), all.end(), label) - all.begin());
}

std::vector<double> numbers(const Node& attribute)
{
    std::vector<double> all;
    for (const auto& value : attribute.values) {
        auto list = value.to_numbers();
        if (!list)
            throw std::runtime_error(chalk::liberty::describe(attribute) + " is not a list of numbers");
        all.insert(all.end(), list->begin(), list->end());
    }
    return all;
}

// True when WRITTEN is EXACT rounded to 10 significant digits, give or take
// the last bits of the two doubles
bool within_rounding(double written, double exact)
{
    if (exact == 0)
        return written == 0;
    double allowance = 0.5 * std::pow(10.0, std::floor(std::log10(std::fabs(exact))) - 9);
    double representation = 2 * std::numeric_limits<double>::epsilon() * std::fabs(exact);
    return std::fabs(written - exact) <= allowance + representation;
}

void expect_numbers(const Node& attribute, const std::vector<double>& expected)
{
    auto written = numbers(attribute);
    ASSERT_EQ(written.size(), expected.size()) << chalk::liberty::describe(attribute);
    for (std::size_t i = 0; i < expected.size(); ++i)
        EXPECT_TRUE(within_rounding(written[i], expected[i]))
            << chalk::liberty::describe(attribute) << " number " << i + 1 << " is "
            << chalk::liberty::format_number(written[i]) << ", not " << chalk::liberty::format_number(expected[i]);
}

const Node& attribute(const Node& group, const std::string& name)
{
    const Node* found = group.find_attribute(name);
    if (!found)
        throw std::runtime_error(chalk::liberty::describe(group) + " has no " + name);
    return *found;
}

const Node& table(const Node& library, const std::string& cell, const std::string& pin, const std::string& related,
                  const std::string& kind)
{
    return chalk::liberty::find_table(chalk::liberty::find_arc(library, cell, pin, related), kind);
}

bool has_line(const std::string& text, const std::string& wanted)
{
    auto lines = lines_of(text);
    return std::find(lines.begin(), lines.end(), wanted) != lines.end();
}

std::vector<std::string> words(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> found;
    std::string word;
    while (in >> word)
        found.push_back(word);
    return found;
}

// Words of the report line that begins with the given words
std::vector<std::string> report_row(const std::string& report, const std::vector<std::string>& start)
{
    for (const auto& line : lines_of(report)) {
        auto found = words(line);
        if (found.size() >= start.size() && std::equal(start.begin(), start.end(), found.begin()))
            return found;
    }
    return {};
}

const Node& first_child(const Node& group)
{
    if (group.children.empty())
        throw std::runtime_error(chalk::liberty::describe(group) + " is empty");
    return *group.children.front();
}

} // namespace

TEST(Merge, EqualHeadersMerge)
{
    ScratchFolder out;
    std::string output = out.file("merged.lib");
    auto result = merge({merge_case("base.lib"), merge_case("other.lib")}, output);
    ASSERT_EQ(result.status, 0) << result.error;

    auto base = chalk::liberty::read_checked(merge_case("base.lib"));
    auto merged = chalk::liberty::read_checked(output);
    const Node& library = merged.library();
    EXPECT_EQ(library.first_name(), "merged");

    // Check that the header is the base's, attribute by attribute
    for (const auto& child : base.library().children) {
        if (child->kind != chalk::liberty::Kind::simple_attribute)
            continue;
        const Node* kept = library.find_attribute(child->name);
        ASSERT_NE(kept, nullptr) << child->name;
        ASSERT_EQ(kept->values.size(), child->values.size()) << child->name;
        for (std::size_t i = 0; i < kept->values.size(); ++i)
            EXPECT_EQ(kept->values[i].text(), child->values[i].text()) << child->name;
    }

    // Check the cells: the base's, then the other's new ones
    std::vector<std::string> cells;
    for (const Node* cell : library.groups("cell"))
        cells.push_back(cell->first_name());
    EXPECT_EQ(cells, (std::vector<std::string>{"shared__tap_1", "base__conb_1", "base__inv_1", "other__inv_1",
                                               "other__dfxtp_1", "other__bufbus_2"}));
    EXPECT_TRUE(has_line(result.output, "base base.lib: library merge_base, 3 cells, slew_derate_from_library 1"))
        << result.output;
    EXPECT_TRUE(has_line(result.output, "other.lib: library merge_other, 3 cells, slew_derate_from_library 1, factor 1"))
        << result.output;

    // Check the banner: sources, factor and command
    auto lines = lines_of(read_text(output));
    ASSERT_GE(lines.size(), 3u);
    EXPECT_EQ(lines[0], "/* Generated by chalk-table merge: library merged from base.lib (library merge_base, base), "
                        "other.lib (library merge_other) */");
    EXPECT_EQ(lines[1], "/* Slews of other.lib are unchanged: slew_derate_from_library 1 as in the base */");
    EXPECT_EQ(lines[2], "/* chalk-table merge " + merge_case("base.lib") + " " + merge_case("other.lib")
                            + " --name merged -o " + output + " */");
}

TEST(Merge, EqualGroupsKeptOnce)
{
    ScratchFolder out;
    std::string output = out.file("merged.lib");
    auto result = merge({merge_case("base.lib"), merge_case("other.lib")}, output);
    ASSERT_EQ(result.status, 0) << result.error;
    auto merged = chalk::liberty::read_checked(output);
    const Node& library = merged.library();

    // Check each shared group stands once
    const std::vector<std::string> shared = {
        "operating_conditions(tt)", "wire_load(small)", "lu_table_template(del_2_2)", "lu_table_template(vio_2_2)",
        "power_lut_template(power_2)", "type(bus2)", "cell(shared__tap_1)"};
    for (const auto& label : shared)
        EXPECT_EQ(count_label(library, label), 1u) << label;
    EXPECT_EQ(count_label(library, "voltage_map"), 3u);
    EXPECT_TRUE(has_line(result.output, "kept once: 9 groups: voltage_map(VPWR), voltage_map(VGND), "
                                        "operating_conditions(tt), wire_load(small), "
                                        "lu_table_template(del_2_2), lu_table_template(vio_2_2), "
                                        "power_lut_template(power_2), type(bus2), cell(shared__tap_1)"))
        << result.output;

    // Check the other's new groups stand ahead of the first cell
    std::size_t first_cell = position(library, "cell(shared__tap_1)");
    for (const auto& label : {"lu_table_template(driver_waveform)", "normalized_driver_waveform(driver_waveform)",
                              "type(bus4)"}) {
        EXPECT_EQ(count_label(library, label), 1u) << label;
        EXPECT_LT(position(library, label), first_cell) << label;
    }
    EXPECT_TRUE(has_line(result.output, "added from other.lib: lu_table_template(driver_waveform), "
                                        "normalized_driver_waveform(driver_waveform), type(bus4)"))
        << result.output;

    // Check the unions: voltage_map by name, define after the base's
    std::vector<std::string> maps;
    for (const auto& child : library.children)
        if (child->name == "voltage_map")
            maps.push_back(child->values.front().text());
    EXPECT_EQ(maps, (std::vector<std::string>{"VPWR", "VGND", "KAPWR"}));
    EXPECT_TRUE(has_line(result.output, "note: voltage_map KAPWR added from other.lib")) << result.output;
    ASSERT_GE(library.children.size(), 3u);
    EXPECT_EQ(library.children[2]->kind, chalk::liberty::Kind::define);
    EXPECT_EQ(library.children[2]->values.front().text(), "cell_note");
    EXPECT_EQ(count_label(library, "library_features"), 1u);
}

TEST(Merge, ThreeLibraries)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string third = variant(in, "other.lib", "third.lib", {});
    std::string output = out.file("merged.lib");
    auto result = merge({merge_case("base.lib"), merge_case("other.lib"), third}, output);
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_TRUE(has_line(result.output, "third.lib: library merge_other, 0 cells, slew_derate_from_library 1, factor 1"))
        << result.output;
    auto merged = chalk::liberty::read_checked(output);
    EXPECT_EQ(merged.library().groups("cell").size(), 6u);
    EXPECT_EQ(count_label(merged.library(), "cell(other__dfxtp_1)"), 1u);
}

// One header difference at a time, with the variant as other and as base
struct HeaderCase {
    std::string name;
    Replacements replacements;
    std::string reason_as_other;
    std::string reason_as_base;
};

void PrintTo(const HeaderCase& item, std::ostream* out)
{
    *out << item.name;
}

class MergeHeader : public ::testing::TestWithParam<HeaderCase> {};

TEST_P(MergeHeader, DifferenceStopsTheMerge)
{
    const auto& item = GetParam();
    ScratchFolder in;
    ScratchFolder out;
    std::string changed = variant(in, "other.lib", item.name + ".lib", item.replacements);

    progress("variant as other");
    auto as_other = merge({merge_case("base.lib"), changed}, out.file("merged.lib"));
    expect_refused(as_other, out, {"cannot merge into merged, 1 problem:", item.reason_as_other});

    progress("variant as base");
    auto as_base = merge({changed, merge_case("base.lib")}, out.file("merged.lib"));
    expect_refused(as_base, out, {"cannot merge into merged, 1 problem:", item.reason_as_base});
}

INSTANTIATE_TEST_SUITE_P(
    Cases, MergeHeader,
    ::testing::Values(
        HeaderCase{"time_unit",
                   {{"time_unit : \"1ns\";", "time_unit : \"1ps\";"}},
                   "time_unit differs: '1ns' in base.lib (base), '1ps' in time_unit.lib",
                   "time_unit differs: '1ps' in time_unit.lib (base), '1ns' in base.lib"},
        HeaderCase{"threshold",
                   {{"input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;"}},
                   "input_threshold_pct_rise differs: '50' in base.lib (base), '40' in threshold.lib",
                   "input_threshold_pct_rise differs: '40' in threshold.lib (base), '50' in base.lib"},
        HeaderCase{"nominal",
                   {{"nom_voltage : 1.8;", "nom_voltage : 1.7;"}},
                   "nom_voltage differs: '1.8' in base.lib (base), '1.7' in nominal.lib",
                   "nom_voltage differs: '1.7' in nominal.lib (base), '1.8' in base.lib"},
        HeaderCase{"conditions",
                   {{"\n        voltage : 1.8;", "\n        voltage : 1.7;"}},
                   "clash: operating_conditions(tt) of conditions.lib differs from base.lib's (first base.lib, "
                   "second conditions.lib): operating_conditions(tt)/voltage: value 1: '1.8' in first, '1.7' in "
                   "second",
                   "clash: operating_conditions(tt) of base.lib differs from conditions.lib's (first conditions.lib, "
                   "second base.lib): operating_conditions(tt)/voltage: value 1: '1.7' in first, '1.8' in second"}),
    [](const auto& info) { return info.param.name; });

TEST(Merge, OperatingConditionsMustShareTheirNames)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string changed = variant(in, "other.lib", "typical.lib",
                                  {{"default_operating_conditions : tt;", "default_operating_conditions : typical;"},
                                   {"operating_conditions (tt)", "operating_conditions (typical)"}});
    expect_refused(merge({merge_case("base.lib"), changed}, out.file("merged.lib")), out,
                   {"cannot merge into merged, 3 problems:",
                    "default_operating_conditions differs: 'tt' in base.lib (base), 'typical' in typical.lib",
                    "operating_conditions(tt) is in base.lib (base) but not in typical.lib",
                    "operating_conditions(typical) is in typical.lib but not in base.lib (base)"});
}

TEST(Merge, EveryHeaderDifferenceListed)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string changed = variant(in, "other.lib", "header.lib",
                                  {{"time_unit : \"1ns\";", "time_unit : \"1ps\";"},
                                   {"capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"},
                                   {"slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 70;"},
                                   {"nom_temperature : 25;", "nom_temperature : 85;"},
                                   {"\n        temperature : 25;", "\n        temperature : 85;"}});
    auto result = merge({merge_case("base.lib"), changed}, out.file("merged.lib"));
    expect_refused(result, out,
                   {"cannot merge into merged, 5 problems:",
                    "time_unit differs: '1ns' in base.lib (base), '1ps' in header.lib",
                    "capacitive_load_unit differs: '1, pf' in base.lib (base), '1, ff' in header.lib",
                    "slew_upper_threshold_pct_fall differs: '80' in base.lib (base), '70' in header.lib",
                    "nom_temperature differs: '25' in base.lib (base), '85' in header.lib",
                    "operating_conditions(tt)/temperature: value 1: '25' in first, '85' in second"});
}

TEST(Merge, ClashesListedTogether)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string changed = variant(
        in, "other.lib", "clash.lib",
        {{"variable_2 : total_output_net_capacitance;\n        index_1 (\"1, 2\");",
          "variable_2 : total_output_net_capacitance;\n        index_1 (\"1, 3\");"},
         {"slope : 8;", "slope : 9;"},
         {"bit_width : 2;", "bit_width : 3;"},
         {"tree_type : balanced_tree;", "tree_type : worst_case_tree;"},
         {"voltage_map (VGND, 0);", "voltage_map (VGND, 0.1);"},
         {"area : 1.25;", "area : 1.5;"}});
    auto result = merge({merge_case("base.lib"), changed}, out.file("merged.lib"));
    expect_refused(result, out,
                   {"cannot merge into merged, 6 problems:",
                    "clash: lu_table_template(del_2_2) of clash.lib differs from base.lib's",
                    "lu_table_template(del_2_2)/index_1: value 1: number 2 is 2 in first, 3 in second",
                    "clash: wire_load(small) of clash.lib differs from base.lib's",
                    "wire_load(small)/slope: value 1: '8' in first, '9' in second",
                    "clash: type(bus2) of clash.lib differs from base.lib's",
                    "clash: operating_conditions(tt) of clash.lib differs from base.lib's",
                    "clash: voltage_map(VGND) is 'VGND, 0' in base.lib, 'VGND, 0.1' in clash.lib",
                    "clash: cell(shared__tap_1) of clash.lib differs from base.lib's",
                    "cell(shared__tap_1)/area: value 1: '1.25' in first, '1.5' in second"});
}

TEST(Merge, DefineTypeKeptWhenEveryUseParses)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string as_float = variant(in, "other.lib", "float_define.lib",
                                   {{"define(violation_delay_degrade_pct, timing, string);",
                                     "define(violation_delay_degrade_pct, timing, float);"}});

    progress("string in the base, float in the other");
    auto forward = merge({merge_case("base.lib"), as_float}, out.file("forward.lib"));
    ASSERT_EQ(forward.status, 0) << forward.error;
    EXPECT_TRUE(has_line(forward.output,
                         "note: define(violation_delay_degrade_pct,timing): type string of base.lib kept; "
                         "float_define.lib declares float, and its 1 use parses as string"))
        << forward.output;

    progress("float in the base, string in the other");
    auto backward = merge({as_float, merge_case("base.lib")}, out.file("backward.lib"));
    ASSERT_EQ(backward.status, 0) << backward.error;
    EXPECT_TRUE(has_line(backward.output,
                         "note: define(violation_delay_degrade_pct,timing): type float of float_define.lib kept; "
                         "base.lib declares string, and its 1 use parses as float"))
        << backward.output;

    // Check that each result declares the base's type once
    for (const auto& [file, type] : {std::pair{"forward.lib", "string"}, std::pair{"backward.lib", "float"}}) {
        auto merged = chalk::liberty::read_checked(out.file(file));
        std::size_t count = 0;
        for (const auto& child : merged.library().children)
            if (child->kind == chalk::liberty::Kind::define
                && child->values.front().text() == "violation_delay_degrade_pct") {
                ++count;
                EXPECT_EQ(child->values[2].text(), type) << file;
            }
        EXPECT_EQ(count, 1u) << file;
    }
}

TEST(Merge, DefineTypeClashWhenAUseDoesNotParse)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string base_float = variant(in, "base.lib", "base_float.lib",
                                     {{"define(violation_delay_degrade_pct, timing, string);",
                                       "define(violation_delay_degrade_pct, timing, float);"}});
    std::string other_word = variant(in, "other.lib", "other_word.lib",
                                     {{"violation_delay_degrade_pct : 10;", "violation_delay_degrade_pct : high;"}});

    progress("float in the base, a word in the other");
    auto refused = merge({base_float, other_word}, out.file("merged.lib"));
    expect_refused(refused, out,
                   {"define(violation_delay_degrade_pct,timing) is float in base_float.lib, string in "
                    "other_word.lib, and violation_delay_degrade_pct at " + other_word + ":",
                    "holds 'high', which is not a float"});

    progress("the same pair the other way round");
    auto kept = merge({other_word, base_float}, out.file("merged.lib"));
    ASSERT_EQ(kept.status, 0) << kept.error;
    EXPECT_TRUE(has_line(kept.output, "note: define(violation_delay_degrade_pct,timing): type string of "
                                      "other_word.lib kept; base_float.lib declares float, and its 1 use parses "
                                      "as string"))
        << kept.output;
}

TEST(Merge, DerateConversionOfEveryKind)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string derated = variant(in, "other.lib", "derated.lib",
                                  {{"slew_derate_from_library : 1;", "slew_derate_from_library : 0.75;"}});
    std::string output = out.file("merged.lib");
    auto result = merge({merge_case("base.lib"), derated}, output);
    ASSERT_EQ(result.status, 0) << result.error;
    auto merged = chalk::liberty::read_checked(output);
    const Node& library = merged.library();

    // derated.lib states slews at 0.75 and the base at 1, so each becomes x * 0.75 / 1
    const double factor = 0.75 / 1.0;
    EXPECT_EQ(chalk::liberty::read_header(library).slew_derate_from_library, 1.0);

    progress("index of each slew axis, own and written from the template");
    const Node& rise_power = chalk::liberty::find_table(
        *library.group("cell", "other__dfxtp_1").group("pin", "D").groups("internal_power").at(0), "rise_power");
    expect_numbers(attribute(rise_power, "index_1"), {0.01 * factor, 1.5 * factor});
    const Node& setup = table(library, "other__dfxtp_1", "D", "CLK", "rise_constraint");
    expect_numbers(attribute(setup, "index_1"), {0.01 * factor, 1.5 * factor});
    expect_numbers(attribute(setup, "index_2"), {0.02 * factor, 1.2 * factor});
    expect_numbers(attribute(setup, "values"), {0.05, 0.1, 0.02, 0.08});
    const Node& inherited = table(library, "other__dfxtp_1", "D", "CLK", "fall_constraint");
    EXPECT_EQ(labels(inherited), (std::vector<std::string>{"index_1", "index_2", "values"}));
    expect_numbers(attribute(inherited, "index_1"), {1 * factor, 2 * factor});
    expect_numbers(attribute(inherited, "index_2"), {1 * factor, 2 * factor});
    const Node& delay = table(library, "other__dfxtp_1", "Q", "CLK", "cell_rise");
    expect_numbers(attribute(delay, "index_1"), {0.01 * factor, 1.5 * factor});
    expect_numbers(attribute(delay, "index_2"), {0.0005, 0.1});
    expect_numbers(attribute(delay, "values"), {0.3, 0.4, 0.35, 0.45});

    progress("transition tables, scalar and with an inherited slew index");
    const Node& rise = table(library, "other__dfxtp_1", "Q", "CLK", "rise_transition");
    EXPECT_EQ(labels(rise), (std::vector<std::string>{"index_1", "index_2", "values"}));
    expect_numbers(attribute(rise, "index_1"), {1 * factor, 2 * factor});
    expect_numbers(attribute(rise, "index_2"), {0.0005, 0.1});
    expect_numbers(attribute(rise, "values"), {0.03 * factor, 0.3 * factor, 0.04 * factor, 0.31 * factor});
    const Node& fall = table(library, "other__dfxtp_1", "Q", "CLK", "fall_transition");
    expect_numbers(attribute(fall, "values"), {0.025 * factor, 0.26 * factor, 0.035 * factor, 0.27 * factor});
    expect_numbers(attribute(table(library, "other__inv_1", "Y", "A", "rise_transition"), "values"),
                   {0.05 * factor});
    expect_numbers(attribute(table(library, "other__inv_1", "Y", "A", "fall_transition"), "values"),
                   {0.02 * factor});

    progress("max_transition, the carried default and the driver waveform");
    const Node& inverter = library.group("cell", "other__inv_1");
    expect_numbers(attribute(inverter.group("pin", "A"), "max_transition"), {1.5 * factor});
    expect_numbers(attribute(inverter.group("pin", "Y"), "max_transition"), {1.2 * factor});
    expect_numbers(attribute(library.group("cell", "other__bufbus_2").group("bus", "Z"), "max_transition"),
                   {1.4 * factor});
    const Node& flop = library.group("cell", "other__dfxtp_1");
    for (const Node* group : {&flop.group("pin", "D"), &flop.group("pin", "Q"),
                              &library.group("cell", "other__bufbus_2").group("bus", "D")}) {
        EXPECT_EQ(first_child(*group).name, "max_transition") << chalk::liberty::describe(*group);
        expect_numbers(first_child(*group), {1.5 * factor});
    }
    const Node& waveform = library.group("normalized_driver_waveform", "driver_waveform");
    expect_numbers(attribute(waveform, "index_1"), {0.01 * factor, 1.5 * factor});
    expect_numbers(attribute(waveform, "index_2"), {0, 0.5, 1});
    expect_numbers(attribute(waveform, "values"), {0, 0.008333, 0.01667, 0, 1.25, 2.5});

    progress("template placeholders and the base's cells unchanged");
    for (const auto& name : {"del_2_2", "vio_2_2", "power_2", "driver_waveform"}) {
        const Node* shape = chalk::liberty::find_template(library, name);
        ASSERT_NE(shape, nullptr) << name;
        EXPECT_EQ(attribute(*shape, "index_1").values.front().text(), "1, 2") << name;
    }
    auto base = chalk::liberty::read_checked(merge_case("base.lib"));
    for (const auto& name : {"base__inv_1", "base__conb_1", "shared__tap_1"}) {
        auto difference = chalk::liberty::compare(base.library().group("cell", name), library.group("cell", name));
        EXPECT_FALSE(difference) << difference->str();
    }

    progress("report of each kind");
    const std::vector<std::pair<std::string, std::string>> counts = {
        {"input_net_transition index", "8"},       {"related_pin_transition index", "4"},
        {"constrained_pin_transition index", "4"}, {"input_transition_time index", "4"},
        {"rise_transition values", "5"},           {"fall_transition values", "5"},
        {"max_transition", "4"},                   {"default_max_transition", "3"},
        {"normalized_driver_waveform index", "2"}, {"indexes written from templates", "3"},
    };
    EXPECT_TRUE(has_line(result.output, "converted in derated.lib by 0.75:")) << result.output;
    for (const auto& [kind, count] : counts) {
        auto row = report_row(result.output, words(kind));
        ASSERT_FALSE(row.empty()) << "no report line for " << kind << " in:\n" << result.output;
        EXPECT_EQ(row.back(), count) << kind;
    }
    EXPECT_EQ(lines_of(read_text(output)).at(1),
              "/* Slews of derated.lib converted by the factor 0.75 (slew_derate_from_library 0.75 to the base's 1) */");
}

TEST(Merge, DerateConversionTheOtherWay)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string derated = variant(in, "other.lib", "derated.lib",
                                  {{"slew_derate_from_library : 1;", "slew_derate_from_library : 0.75;"}});
    std::string output = out.file("merged.lib");
    auto result = merge({derated, merge_case("base.lib")}, output);
    ASSERT_EQ(result.status, 0) << result.error;
    auto merged = chalk::liberty::read_checked(output);
    const Node& library = merged.library();

    // base.lib states slews at 1 and the base at 0.75, so each becomes x * 1 / 0.75
    const double factor = 1.0 / 0.75;
    EXPECT_EQ(chalk::liberty::read_header(library).slew_derate_from_library, 0.75);
    const Node& rise = table(library, "base__inv_1", "Y", "A", "rise_transition");
    expect_numbers(attribute(rise, "index_1"), {0.01 * factor, 1.5 * factor});
    expect_numbers(attribute(rise, "values"),
                   {0.0145424 * factor, 0.69 * factor, 0.07 * factor, 0.72 * factor});
    expect_numbers(attribute(table(library, "base__inv_1", "Y", "A", "cell_rise"), "values"),
                   {0.021, 0.35, 0.15, 0.62});
    const Node& inverter = library.group("cell", "base__inv_1");
    expect_numbers(attribute(inverter.group("pin", "A"), "max_transition"), {1.5 * factor});

    // The base's own default is 1.5, base.lib's is 1.5 / 0.75 = 2 in the base derate
    for (const Node* pin : {&inverter.group("pin", "Y"), &library.group("cell", "base__conb_1").group("pin", "HI")}) {
        EXPECT_EQ(first_child(*pin).name, "max_transition");
        expect_numbers(first_child(*pin), {2.0});
    }
    auto row = report_row(result.output, {"default_max_transition"});
    ASSERT_FALSE(row.empty()) << result.output;
    EXPECT_EQ(row.back(), "2");

    // The base's cells keep their numbers as written
    auto source = chalk::liberty::read_checked(derated);
    auto difference = chalk::liberty::compare(source.library().group("cell", "other__dfxtp_1"),
                                              library.group("cell", "other__dfxtp_1"));
    EXPECT_FALSE(difference) << difference->str();
}

TEST(Merge, SameCellWithSlewsAcrossDeratesIsAClash)
{
    ScratchFolder in;
    ScratchFolder out;
    const std::string tap = "        dont_touch : true;\n";
    const std::string tap_with_pin = tap + "        pin (A) {\n            direction : input;\n"
                                           "            max_transition : 1.5;\n        }\n";
    std::string base = variant(in, "base.lib", "base_pin.lib", {{tap, tap_with_pin}});
    std::string derated = variant(in, "other.lib", "derated_pin.lib",
                                  {{tap, tap_with_pin},
                                   {"slew_derate_from_library : 1;", "slew_derate_from_library : 0.75;"}});
    expect_refused(merge({base, derated}, out.file("merged.lib")), out,
                   {"clash: cell(shared__tap_1) reads the same in base_pin.lib and derated_pin.lib, but "
                    "slew_derate_from_library differs, so its slew numbers (1) mean different slews"});

    // Check that the same pair merges when the derates agree
    std::string same = variant(in, "other.lib", "same_pin.lib", {{tap, tap_with_pin}});
    auto result = merge({base, same}, out.file("merged.lib"));
    EXPECT_EQ(result.status, 0) << result.error;
}

TEST(Merge, SlewOutsideTheListStops)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string derated = variant(in, "other.lib", "min_transition.lib",
                                  {{"slew_derate_from_library : 1;", "slew_derate_from_library : 0.75;"},
                                   {"            max_transition : 1.2;\n",
                                    "            max_transition : 1.2;\n            min_transition : 0.01;\n"}});
    expect_refused(merge({merge_case("base.lib"), derated}, out.file("merged.lib")), out,
                   {"min_transition at " + derated + ":", "is a slew that merge does not convert between derates"});
}

TEST(Merge, CellDefaultCarriedIntoTheOtherCells)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string changed = variant(in, "other.lib", "fanout.lib",
                                  {{"default_fanout_load : 1;", "default_fanout_load : 2;"}});

    progress("the other's default 2 against the base's 1");
    auto forward = merge({merge_case("base.lib"), changed}, out.file("forward.lib"));
    ASSERT_EQ(forward.status, 0) << forward.error;
    EXPECT_TRUE(has_line(forward.output, "note: default_fanout_load '2' of fanout.lib differs from the base's '1', "
                                         "so it is written as fanout_load into 3 pins or buses that lack it"))
        << forward.output;
    auto merged = chalk::liberty::read_checked(out.file("forward.lib"));
    const Node& library = merged.library();
    EXPECT_EQ(library.text("default_fanout_load"), "1");
    for (const Node* group : {&library.group("cell", "other__dfxtp_1").group("pin", "CLK"),
                              &library.group("cell", "other__dfxtp_1").group("pin", "D"),
                              &library.group("cell", "other__bufbus_2").group("bus", "D")}) {
        EXPECT_EQ(first_child(*group).name, "fanout_load") << chalk::liberty::describe(*group);
        EXPECT_EQ(first_child(*group).values.front().text(), "2");
    }
    EXPECT_EQ(library.group("cell", "other__inv_1").group("pin", "A").text("fanout_load"), "1");
    EXPECT_EQ(library.group("cell", "base__inv_1").group("pin", "A").find_attribute("fanout_load"), nullptr);

    progress("the base's default 2 against the other's 1");
    auto backward = merge({changed, merge_case("base.lib")}, out.file("backward.lib"));
    ASSERT_EQ(backward.status, 0) << backward.error;
    EXPECT_TRUE(has_line(backward.output, "note: default_fanout_load '1' of base.lib differs from the base's '2', "
                                          "so it is written as fanout_load into 1 pin or bus that lacks it"))
        << backward.output;
    auto reverse = chalk::liberty::read_checked(out.file("backward.lib"));
    EXPECT_EQ(reverse.library().group("cell", "base__inv_1").group("pin", "A").text("fanout_load"), "1");
}

TEST(Merge, BaseDefaultTakenWhereTheOtherHasNone)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string changed = variant(in, "other.lib", "no_default.lib", {{"    default_max_transition : 1.5;\n", ""}});
    auto result = merge({merge_case("base.lib"), changed}, out.file("merged.lib"));
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_TRUE(has_line(result.output, "note: 3 pins or cells of no_default.lib without max_transition now take "
                                        "the base's default_max_transition '1.5'"))
        << result.output;
}

TEST(Merge, DefaultThatNoCellCarriesStops)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string density = variant(in, "other.lib", "density.lib",
                                  {{"    default_fanout_load : 1;\n",
                                    "    default_fanout_load : 1;\n    default_leakage_power_density : 0.5;\n"}});
    std::string unknown = variant(in, "other.lib", "utilization.lib",
                                  {{"    default_fanout_load : 1;\n",
                                    "    default_fanout_load : 1;\n    default_max_utilization : 0.8;\n"}});

    progress("leakage density in the other only");
    expect_refused(merge({merge_case("base.lib"), density}, out.file("merged.lib")), out,
                   {"default_leakage_power_density differs: (none) in base.lib (base), '0.5' in density.lib",
                    "no cell attribute can carry it"});

    progress("leakage density in the base only");
    expect_refused(merge({density, merge_case("base.lib")}, out.file("merged.lib")), out,
                   {"default_leakage_power_density differs: '0.5' in density.lib (base), (none) in base.lib"});

    progress("a default the merge does not know");
    expect_refused(merge({merge_case("base.lib"), unknown}, out.file("merged.lib")), out,
                   {"default_max_utilization differs: (none) in base.lib (base), '0.8' in utilization.lib"});
}

TEST(Merge, LibraryAttributesKeptFromTheBaseWithANote)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string changed = variant(in, "other.lib", "driver.lib",
                                  {{"driver_model : \"ramp\";", "driver_model : \"snps_predriver\";"},
                                   {"revision : 1;", "revision : 2;"},
                                   {"library_features (report_delay_calculation);",
                                    "library_features (report_delay_calculation, report_power_calculation);"},
                                   {"default_wire_load_mode : top;", "default_wire_load_mode : enclosed;"}});

    progress("base.lib as base");
    auto forward = merge({merge_case("base.lib"), changed}, out.file("forward.lib"));
    ASSERT_EQ(forward.status, 0) << forward.error;
    for (const auto& note : {"note: driver_model: 'ramp' of the base kept, driver.lib has 'snps_predriver'",
                             "note: revision: '1' of the base kept, driver.lib has '2'",
                             "note: default_wire_load_mode: 'top' of the base kept, driver.lib has 'enclosed'"})
        EXPECT_TRUE(has_line(forward.output, note)) << note << " not in:\n" << forward.output;
    EXPECT_TRUE(has_line(forward.output, "note: library_features gains report_power_calculation from driver.lib"))
        << forward.output;
    auto merged = chalk::liberty::read_checked(out.file("forward.lib"));
    EXPECT_EQ(merged.library().text("driver_model"), "ramp");
    const Node& features = attribute(merged.library(), "library_features");
    ASSERT_EQ(features.values.size(), 2u);
    EXPECT_EQ(features.values[1].text(), "report_power_calculation");

    progress("driver.lib as base");
    auto backward = merge({changed, merge_case("base.lib")}, out.file("backward.lib"));
    ASSERT_EQ(backward.status, 0) << backward.error;
    EXPECT_TRUE(has_line(backward.output, "note: driver_model: 'snps_predriver' of the base kept, base.lib has 'ramp'"))
        << backward.output;
    EXPECT_EQ(chalk::liberty::read_checked(out.file("backward.lib")).library().text("driver_model"), "snps_predriver");
}

TEST(Merge, TwinReport)
{
    ScratchFolder out;
    auto result = merge({merge_case("base.lib"), merge_case("other.lib")}, out.file("merged.lib"),
                        "--twins '" + merge_case("twins.txt") + "' --prefix base__ --prefix other__");
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_EQ(report_row(result.output, {"twin"}), (std::vector<std::string>{"twin", "base.lib", "other.lib"}));
    EXPECT_EQ(report_row(result.output, {"inv_1"}), (std::vector<std::string>{"inv_1", "yes", "yes"}));
    EXPECT_EQ(report_row(result.output, {"dfxtp_1"}), (std::vector<std::string>{"dfxtp_1", "no", "yes"}));
    EXPECT_EQ(report_row(result.output, {"conb_1"}), (std::vector<std::string>{"conb_1", "yes", "no"}));
    EXPECT_TRUE(has_line(result.output, "twins missing from base.lib: dfxtp_1")) << result.output;
    EXPECT_TRUE(has_line(result.output, "twins missing from other.lib: conb_1")) << result.output;
}

TEST(Merge, TwinInNoSourceIsAnError)
{
    ScratchFolder out;
    auto result = merge({merge_case("base.lib"), merge_case("other.lib")}, out.file("merged.lib"),
                        "--twins '" + merge_case("twins_unknown.txt") + "' --prefix base__ --prefix other__");
    expect_refused(result, out,
                   {"cannot merge into merged, 2 problems:",
                    "twin xor2_1 is in no source (looked for base__xor2_1 in base.lib, other__xor2_1 in other.lib)",
                    "twin nand3_1 is in no source"});
}

TEST(Merge, RefusesBadCommandLine)
{
    ScratchFolder out;
    std::string base = "'" + merge_case("base.lib") + "'";
    std::string other = "'" + merge_case("other.lib") + "'";
    std::string output = "'" + out.file("merged.lib") + "'";
    std::string twins = "--twins '" + merge_case("twins.txt") + "'";

    expect_refused(chalk::test::run_chalk("merge " + base + " " + other + " -o " + output), out, {"--name"});
    expect_refused(chalk::test::run_chalk("merge " + base + " " + other + " --name m"), out, {"-o"});
    expect_refused(chalk::test::run_chalk("merge " + base + " --name m -o " + output), out,
                   {"give a base Liberty file and at least one other"});
    expect_refused(chalk::test::run_chalk("merge " + base + " " + other + " --name m -o " + output + " --prefix a"),
                   out, {"--prefix belongs to the twin report"});
    expect_refused(chalk::test::run_chalk("merge " + base + " " + other + " --name m -o " + output + " " + twins
                                          + " --prefix base__"),
                   out, {"give one --prefix for each of the 2 Liberty files"});
    expect_refused(chalk::test::run_chalk("merge " + base + " " + other + " --name m -o " + output
                                          + " --twins '" + out.file("none.txt") + "' --prefix a --prefix b"),
                   out, {"cannot read cell list"});
}

TEST(Merge, RefusesBadLibraries)
{
    ScratchFolder out;
    std::string output = out.file("merged.lib");

    progress("garbled library");
    expect_refused(merge({merge_case("base.lib"), case_path("bad/missing_colon.lib")}, output), out,
                   {"missing_colon.lib:"});

    progress("missing library");
    expect_refused(merge({merge_case("base.lib"), out.file("none.lib")}, output), out, {"none.lib"});

    progress("header without slew_derate_from_library");
    expect_refused(merge({merge_case("base.lib"), case_path("header_no_derate.lib")}, output), out,
                   {"cannot merge, a header cannot be read:", "header_no_derate.lib: ",
                    "has no slew_derate_from_library"});
}

TEST(Merge, RefusedRunLeavesAnOldOutputAlone)
{
    ScratchFolder in;
    ScratchFolder out;
    std::string output = out.file("merged.lib");
    chalk::test::write_text(output, "earlier\n");
    std::string changed = variant(in, "other.lib", "time_unit.lib", {{"time_unit : \"1ns\";", "time_unit : \"1ps\";"}});
    auto result = merge({merge_case("base.lib"), changed}, output);
    EXPECT_EQ(result.status, 2) << result.error;
    EXPECT_EQ(read_text(output), "earlier\n");
    EXPECT_EQ(out.entries(), 1u);
}

// Kit merges, read back in OpenSTA and Yosys

namespace {

bool on_path(const std::string& tool)
{
    return std::system(("command -v " + tool + " > /dev/null 2>&1").c_str()) == 0;
}

std::size_t lines_starting(const std::string& text, const std::vector<std::string>& starts)
{
    std::size_t count = 0;
    for (const auto& line : lines_of(text))
        for (const auto& start : starts)
            if (line.compare(0, start.size(), start) == 0) {
                ++count;
                break;
            }
    return count;
}

// Warning and Error lines of OpenSTA reading FILE, failing when it stops early
std::size_t sta_complaints(const std::string& file)
{
    progress("OpenSTA reads " + file);
    std::string script = std::string(CHALK_SOURCE_DIR) + "/sta/read_liberty.tcl";
    Shell sta = shell("CHALK_LIB='" + file + "' sta -no_init -no_splash -exit '" + script + "'");
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_TRUE(has_line(sta.output, "read done")) << "OpenSTA stopped early on " << file << ":\n" << sta.output;
    return lines_starting(sta.output, {"Warning", "Error"});
}

struct KitOrder {
    std::string name;
    std::string base;
    std::string other;
    std::string base_prefix;
    std::string other_prefix;
};

void PrintTo(const KitOrder& order, std::ostream* out)
{
    *out << order.name;
}

const KitOrder hdll_base{"hdll_base", chalk::test::hdll_tt, chalk::test::hd_tt, "sky130_fd_sc_hdll__",
                         "sky130_fd_sc_hd__"};
const KitOrder hd_base{"hd_base", chalk::test::hd_tt, chalk::test::hdll_tt, "sky130_fd_sc_hd__",
                       "sky130_fd_sc_hdll__"};

std::string kit_file(const std::string& relative)
{
    std::string path = chalk::test::kit_path(relative);
    if (path.empty())
        throw std::runtime_error("PDK_ROOT is not set");
    if (!std::filesystem::exists(path))
        throw std::runtime_error(path + " does not exist");
    return path;
}

} // namespace

class MergeKit : public ::testing::TestWithParam<KitOrder> {};

TEST_P(MergeKit, MergesAndReadsInOpenStaAndYosys)
{
    const auto& order = GetParam();
    std::string base = kit_file(order.base);
    std::string other = kit_file(order.other);
    for (const char* tool : {"sta", "yosys"})
        ASSERT_TRUE(on_path(tool)) << tool << " is not on PATH";

    // Merge with the study's twins
    ScratchFolder out;
    std::string output = out.file("merged.lib");
    auto result = chalk::test::run_chalk("merge '" + base + "' '" + other + "' --name merged -o '" + output
                                         + "' --twins '" + CHALK_SOURCE_DIR + "/cells/twins.txt' --prefix "
                                         + order.base_prefix + " --prefix " + order.other_prefix);
    ASSERT_EQ(result.status, 0) << result.error;
    std::printf("%s", result.output.c_str());

    // Check the cell counts and the derate against the sources
    auto base_library = chalk::liberty::read_checked(base);
    auto other_library = chalk::liberty::read_checked(other);
    auto merged = chalk::liberty::read_checked(output);
    std::size_t cells = base_library.library().groups("cell").size() + other_library.library().groups("cell").size();
    EXPECT_EQ(merged.library().groups("cell").size(), cells);
    EXPECT_EQ(chalk::liberty::read_header(merged).slew_derate_from_library,
              chalk::liberty::read_header(base_library).slew_derate_from_library);
    for (const auto& name : chalk::characterise::read_cell_list(std::string(CHALK_SOURCE_DIR) + "/cells/twins.txt"))
        EXPECT_EQ(report_row(result.output, {name}), (std::vector<std::string>{name, "yes", "yes"}));

    // Read the sources and the result in OpenSTA
    std::size_t sources = sta_complaints(base) + sta_complaints(other);
    std::size_t complaints = sta_complaints(output);
    progress("OpenSTA complaints: sources " + std::to_string(sources) + ", merged " + std::to_string(complaints));
    EXPECT_LE(complaints, sources) << "the merged library draws more complaints than its sources";

    // Read the result in Yosys, whose abc hangs on a long TMPDIR. Yosys
    // keeps quotes as part of a file name, so the path goes in bare.
    ASSERT_EQ(output.find_first_of(" '\"$\\"), std::string::npos) << "Yosys cannot take the path " << output;
    progress("Yosys reads " + output);
    Shell yosys = shell("TMPDIR=/tmp yosys -p \"read_liberty -lib " + output + "\"");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_EQ(lines_starting(yosys.output, {"Warning", "ERROR"}), 0u) << yosys.output;
    EXPECT_TRUE(has_line(yosys.output, "Imported " + std::to_string(cells) + " cell types from liberty file."))
        << yosys.output;
}

INSTANTIATE_TEST_SUITE_P(Orders, MergeKit, ::testing::Values(hdll_base, hd_base),
                         [](const auto& info) { return info.param.name; });

TEST(MergeKitTwins, RowForACellOnlyHdShips)
{
    std::string hdll = kit_file(chalk::test::hdll_tt);
    std::string hd = kit_file(chalk::test::hd_tt);

    // Check the kits themselves first
    auto hdll_library = chalk::liberty::read_checked(hdll);
    auto hd_library = chalk::liberty::read_checked(hd);
    ASSERT_EQ(hdll_library.library().find_group("cell", "sky130_fd_sc_hdll__a2111o_1"), nullptr);
    ASSERT_NE(hd_library.library().find_group("cell", "sky130_fd_sc_hd__a2111o_1"), nullptr);

    ScratchFolder out;
    auto result = chalk::test::run_chalk("merge '" + hdll + "' '" + hd + "' --name merged -o '"
                                         + out.file("merged.lib") + "' --twins '" + merge_case("twins_kit.txt")
                                         + "' --prefix sky130_fd_sc_hdll__ --prefix sky130_fd_sc_hd__");
    ASSERT_EQ(result.status, 0) << result.error;
    std::printf("%s", result.output.c_str());
    EXPECT_EQ(report_row(result.output, {"a2111o_1"}), (std::vector<std::string>{"a2111o_1", "no", "yes"}));
    EXPECT_EQ(report_row(result.output, {"inv_8"}), (std::vector<std::string>{"inv_8", "yes", "yes"}));
    EXPECT_TRUE(has_line(result.output, "twins missing from sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: a2111o_1"))
        << result.output;
}

TEST(MergeKitTwins, HandCalculationOfTwoHdSlews)
{
    std::string hdll = kit_file(chalk::test::hdll_tt);
    std::string hd = kit_file(chalk::test::hd_tt);
    ScratchFolder out;
    std::string output = out.file("merged.lib");
    auto result = chalk::test::run_chalk("merge '" + hdll + "' '" + hd + "' --name merged -o '" + output + "'");
    ASSERT_EQ(result.status, 0) << result.error;

    // Read the two hd numbers from the kit: inv_1, pin Y from A
    auto source = chalk::liberty::read_checked(hd);
    const Node& kit_table = table(source.library(), "sky130_fd_sc_hd__inv_1", "Y", "A", "rise_transition");
    ASSERT_EQ(numbers(attribute(kit_table, "values")).at(0), 0.0145424);
    ASSERT_EQ(numbers(attribute(kit_table, "index_1")).at(1), 0.0230506);

    // hd states slews at derate 1.0 and hdll at 0.75:
    //   rise_transition entry   0.0145424 * 1.0 / 0.75 = 0.019389866...  ->  0.01938986667
    //   input_net_transition    0.0230506 * 1.0 / 0.75 = 0.030734133...  ->  0.03073413333
    auto merged = chalk::liberty::read_checked(output);
    const Node& merged_table = table(merged.library(), "sky130_fd_sc_hd__inv_1", "Y", "A", "rise_transition");
    auto values = numbers(attribute(merged_table, "values"));
    auto index = numbers(attribute(merged_table, "index_1"));
    EXPECT_EQ(values.at(0), 0.01938986667);
    EXPECT_EQ(index.at(1), 0.03073413333);
    EXPECT_TRUE(within_rounding(values.at(0), 0.0145424 * 1.0 / 0.75));
    EXPECT_TRUE(within_rounding(index.at(1), 0.0230506 * 1.0 / 0.75));
}
