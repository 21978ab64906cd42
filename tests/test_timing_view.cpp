// Timing view of three-state outputs
#include "support.hpp"

#include "liberty/compare.hpp"
#include "liberty/table.hpp"
#include "liberty/validate.hpp"
#include "liberty/writer.hpp"
#include "ops/timing_view.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using chalk::test::case_path;
using chalk::test::lines_of;
using chalk::test::progress;
using chalk::test::read_text;
using chalk::test::run_chalk;
using chalk::test::ScratchFolder;

namespace {

namespace liberty = chalk::liberty;
namespace ops = chalk::ops;

std::string view_case(const std::string& name)
{
    return case_path("timing_view/" + name);
}

std::string shell_word(const std::string& text)
{
    return "'" + text + "'";
}

chalk::test::CommandResult write_view(const std::string& input, const std::string& output)
{
    return run_chalk("timing-view " + shell_word(input) + " -o " + shell_word(output));
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Write the view of INPUT, which must succeed and print SUMMARY
bool wrote_view(const std::string& input, const std::string& output, const std::string& summary)
{
    auto result = write_view(input, output);
    EXPECT_EQ(result.status, 0) << result.error;
    EXPECT_TRUE(contains(result.output, summary)) << result.output;
    return result.status == 0;
}

const liberty::Node& pin_of(const liberty::Document& document, const std::string& cell, const std::string& pin)
{
    return document.library().group("cell", cell).group("pin", pin);
}

// Text of a table's own index_N, "none" when it has none
std::string own_index(const liberty::Node& table, int number)
{
    const liberty::Node* index = table.find_attribute("index_" + std::to_string(number));
    if (!index)
        return "none";
    std::string text;
    for (const auto& value : index->values)
        text += (text.empty() ? "" : " | ") + value.text();
    return text;
}

std::string template_index(const liberty::Document& document, const std::string& name, int number)
{
    return own_index(*liberty::find_template(document.library(), name), number);
}

std::vector<std::string> capacitance_names(const liberty::Node& pin)
{
    std::vector<std::string> names;
    for (const auto& child : pin.children)
        if (!child->is_group() && contains(child->name, "capacitance") && child->name != "max_capacitance")
            names.push_back(child->name);
    return names;
}

// Replace the own index of table KIND of GROUP, or put one in front of the values
void put_index(liberty::Node& group, const std::string& kind, const std::string& name, const std::string& text)
{
    auto& table = *group.groups(kind).front();
    if (liberty::Node* own = table.find_attribute(name)) {
        own->values = {liberty::Value::string(text)};
        return;
    }
    auto values = std::find_if(table.children.begin(), table.children.end(),
                               [](const auto& child) { return child->name == "values"; });
    std::vector<liberty::Value> index{liberty::Value::string(text)};
    table.children.insert(values, std::make_unique<liberty::Node>(liberty::Kind::complex_attribute, name, index));
}

// Remove the entries of GROUP that PICK chooses, and count them
template <typename Pick>
std::size_t erase_entries(liberty::Node& group, Pick pick)
{
    auto& children = group.children;
    auto end = std::remove_if(children.begin(), children.end(), [&](const auto& child) { return pick(*child); });
    auto count = static_cast<std::size_t>(children.end() - end);
    children.erase(end, children.end());
    return count;
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

} // namespace

// Libraries without a three-state output

TEST(TimingView, LibraryWithoutThreeStateOutputComesBackEqual)
{
    ScratchFolder scratch;
    std::string input = view_case("no_three_state.lib");
    std::string output = scratch.file("view.lib");
    ASSERT_TRUE(wrote_view(input, output, "0 three-state outputs, 0 load indexes moved, 0 ranges dropped"));

    progress("compare the view with its source");
    auto diff = run_chalk("diff " + shell_word(input) + " " + shell_word(output));
    EXPECT_EQ(diff.status, 0) << diff.output << diff.error;
}

// Faults

TEST(TimingView, OutputWithoutCapacitanceIsRefused)
{
    for (const char* name : {"no_capacitance.lib", "ranges_only.lib"}) {
        progress(std::string("write the view of ") + name);
        ScratchFolder scratch;
        auto result = write_view(view_case(name), scratch.file("view.lib"));
        EXPECT_NE(result.status, 0) << name;
        EXPECT_TRUE(contains(result.error, "cell tv_bare_ebufn pin Z")) << name << ": " << result.error;
        EXPECT_EQ(scratch.entries(), 0u) << name << " left a file behind";
    }
}

TEST(TimingView, RefusalLeavesTheTreeAlone)
{
    progress("drop the capacitance of the last three-state output");
    auto document = liberty::read_checked(view_case("shift.lib"));
    auto& bus = document.library().group("cell", "tv_ebufn_bus").group("bus", "Z");
    erase_entries(bus, [](const liberty::Node& entry) { return entry.name == "capacitance"; });
    auto before = document.root.clone();

    std::string message = error_of([&] { ops::timing_view(document); });
    EXPECT_TRUE(contains(message, "cell tv_ebufn_bus pin Z")) << message;
    auto difference = liberty::compare(*before, document.root);
    EXPECT_FALSE(difference) << difference->str();

    progress("drop capacitive_load_unit");
    auto unitless = liberty::read_checked(view_case("shift.lib"));
    erase_entries(unitless.library(), [](const liberty::Node& entry) { return entry.name == "capacitive_load_unit"; });
    message = error_of([&] { ops::timing_view(unitless); });
    EXPECT_TRUE(contains(message, "capacitive_load_unit")) << message;
}

TEST(TimingView, GarbledOrMissingInputFails)
{
    ScratchFolder scratch;
    std::string output = scratch.file("view.lib");

    progress("a file that does not exist");
    auto missing = write_view(view_case("absent.lib"), output);
    EXPECT_NE(missing.status, 0);
    EXPECT_TRUE(contains(missing.error, "absent.lib")) << missing.error;

    progress("a file cut off inside a pin");
    auto garbled = write_view(view_case("error_garbled.lib"), output);
    EXPECT_NE(garbled.status, 0);
    EXPECT_TRUE(contains(garbled.error, view_case("error_garbled.lib") + ":")) << garbled.error;

    progress("no output named");
    auto unnamed = run_chalk("timing-view " + shell_word(view_case("shift.lib")));
    EXPECT_NE(unnamed.status, 0);
    EXPECT_TRUE(contains(unnamed.error, "-o")) << unnamed.error;
    EXPECT_EQ(scratch.entries(), 0u);
}

// Shift against figures worked out in the test

TEST(TimingView, ShiftsEachEdgeByItsOwnCapacitance)
{
    ScratchFolder scratch;
    std::string input = view_case("shift.lib");
    std::string output = scratch.file("view.lib");
    ASSERT_TRUE(wrote_view(input, output, "4 three-state outputs, 9 load indexes moved, 2 ranges dropped"));

    progress("read the banner");
    auto lines = lines_of(read_text(output));
    ASSERT_GE(lines.size(), 2u);
    EXPECT_EQ(lines[0], "/* " + ops::timing_view_banner(input) + " */");
    EXPECT_EQ(lines[1], "/* chalk-table timing-view " + input + " -o " + output + " */");
    EXPECT_TRUE(contains(lines[0], "own capacitance")) << lines[0];

    auto source = liberty::read_checked(input);
    auto view = liberty::read_checked(output);
    const auto& library = view.library();

    // Rise by 5.5 fF and fall by 6.4 fF, never the 5.9 fF of capacitance
    progress("tv_ebufn: rise tables by 5.5, fall tables by 6.4");
    const auto& data = liberty::find_arc(library, "tv_ebufn", "Z", "A");
    struct Expected {
        const char* table;
        int number;
        const char* index;
    };
    const Expected shifted[] = {
        {"cell_rise", 1, "none"},
        {"cell_rise", 2, "6.5, 15.5, 105.5"},
        {"rise_transition", 1, "0.02, 0.2, 2"},
        {"rise_transition", 2, "7, 20.5, 155.5"},
        {"cell_fall", 1, "0.02, 0.2, 2"},
        {"cell_fall", 2, "7.4, 16.4, 106.4"},
        {"fall_transition", 1, "8.4, 26.4"},
        {"fall_transition", 2, "none"},
    };
    for (const auto& expected : shifted)
        EXPECT_EQ(own_index(liberty::find_table(data, expected.table), expected.number), expected.index)
            << expected.table << " index_" << expected.number;

    progress("tv_ebufn: the inserted index stands between index_1 and values");
    std::vector<std::string> order;
    for (const auto& child : liberty::find_table(data, "cell_fall").children)
        order.push_back(child->name);
    EXPECT_EQ(order, (std::vector<std::string>{"index_1", "index_2", "values"}));

    progress("tv_ebufn: power tables, and the disable tables over slew alone");
    const auto& power = *pin_of(view, "tv_ebufn", "Z").groups("internal_power").front();
    EXPECT_EQ(own_index(liberty::find_table(power, "rise_power"), 2), "6.5, 105.5");
    EXPECT_EQ(own_index(liberty::find_table(power, "fall_power"), 2), "7.4, 106.4");
    EXPECT_EQ(own_index(liberty::find_table(power, "rise_power"), 1), "none");
    liberty::ArcFilter disable;
    disable.timing_type = "three_state_disable";
    const auto& off = liberty::find_arc(library, "tv_ebufn", "Z", "TE_B", disable);
    for (const char* kind : {"cell_rise", "cell_fall"})
        EXPECT_EQ(own_index(liberty::find_table(off, kind), 1), "none") << kind;

    progress("tv_ebufn: values as they were");
    const auto& signed_off = liberty::find_arc(source.library(), "tv_ebufn", "Z", "A");
    for (const char* kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
        auto before = liberty::read_table(source.library(), liberty::find_table(signed_off, kind));
        auto after = liberty::read_table(library, liberty::find_table(data, kind));
        EXPECT_EQ(before.rows, after.rows) << kind;
    }

    progress("tv_ebufn: Z keeps its three values and drops its ranges, A keeps all five");
    EXPECT_EQ(capacitance_names(pin_of(view, "tv_ebufn", "Z")),
              (std::vector<std::string>{"capacitance", "rise_capacitance", "fall_capacitance"}));
    EXPECT_EQ(pin_of(view, "tv_ebufn", "Z").value("rise_capacitance").text(), "5.5");
    EXPECT_EQ(pin_of(view, "tv_ebufn", "Z").value("fall_capacitance").text(), "6.4");
    EXPECT_EQ(capacitance_names(pin_of(view, "tv_ebufn", "A")),
              (std::vector<std::string>{"capacitance", "rise_capacitance", "fall_capacitance",
                                        "rise_capacitance_range", "fall_capacitance_range"}));
    EXPECT_TRUE(contains(read_text(output), "/* Ranges as sign-off writes them */"));

    progress("tv_ebufn_plain: capacitance moves both edges by 4.25");
    const auto& plain = liberty::find_arc(library, "tv_ebufn_plain", "Z", "A");
    EXPECT_EQ(own_index(liberty::find_table(plain, "cell_rise"), 2), "5.25, 14.25, 104.25");
    EXPECT_EQ(own_index(liberty::find_table(plain, "cell_fall"), 2), "5.25, 14.25, 104.25");

    progress("tv_ebufn_bus: the bus gives three_state and 3 fF to its pin");
    const auto& member = liberty::find_arc(library, "tv_ebufn_bus", "Z[0]", "A");
    EXPECT_EQ(own_index(liberty::find_table(member, "cell_rise"), 2), "4, 13, 103");

    progress("templates and the inverter as they were");
    EXPECT_EQ(template_index(view, "delay_3_3", 2), "1, 10, 100");
    EXPECT_EQ(template_index(view, "load_first", 1), "2, 20");
    EXPECT_EQ(template_index(view, "power_2_2", 2), "1, 100");
    auto inverter = liberty::compare(source.library().group("cell", "tv_inv"), library.group("cell", "tv_inv"));
    EXPECT_FALSE(inverter) << inverter->str();

    // Edit the source into the expected view here and compare every entry
    progress("nothing else differs");
    auto& expected = source.library();
    auto& ebufn = expected.group("cell", "tv_ebufn").group("pin", "Z");
    erase_entries(ebufn, [](const liberty::Node& entry) { return contains(entry.name, "_range"); });
    auto& timing = *ebufn.groups("timing").front();
    put_index(timing, "cell_rise", "index_2", "6.5, 15.5, 105.5");
    put_index(timing, "rise_transition", "index_2", "7, 20.5, 155.5");
    put_index(timing, "cell_fall", "index_2", "7.4, 16.4, 106.4");
    put_index(timing, "fall_transition", "index_1", "8.4, 26.4");
    auto& internal_power = *ebufn.groups("internal_power").front();
    put_index(internal_power, "rise_power", "index_2", "6.5, 105.5");
    put_index(internal_power, "fall_power", "index_2", "7.4, 106.4");
    auto& plain_timing = *expected.group("cell", "tv_ebufn_plain").group("pin", "Z").groups("timing").front();
    put_index(plain_timing, "cell_rise", "index_2", "5.25, 14.25, 104.25");
    put_index(plain_timing, "cell_fall", "index_2", "5.25, 14.25, 104.25");
    auto& bus_timing =
        *expected.group("cell", "tv_ebufn_bus").group("bus", "Z").group("pin", "Z[0]").groups("timing").front();
    put_index(bus_timing, "cell_rise", "index_2", "4, 13, 103");

    auto differences = liberty::compare_all(source, view, 100);
    for (const auto& difference : differences.listed)
        ADD_FAILURE() << difference.str();
    EXPECT_EQ(differences.count, 0u);
}

// Delay calculation of the view in OpenSTA

namespace {

const double sta_slew = 0.1;
const double sta_load = 0.008;
const double tolerance = 0.001;
const char* const edges[] = {"rise", "fall"};
const char* const corners[] = {"min", "max"};

struct Kit {
    std::string name;
    std::string library;
    std::string cell;
    std::string netlist;
};

const Kit hd = {"hd", std::string(CHALK_SOURCE_DIR) + "/lib/hd/tt_025C_1v80.lib", "sky130_fd_sc_hd__ebufn_2",
                view_case("hd_ebufn.v")};
const Kit hdll = {"hdll", std::string(CHALK_SOURCE_DIR) + "/lib/hdll/tt_025C_1v80.lib", "sky130_fd_sc_hdll__ebufn_2",
                  view_case("hdll_ebufn.v")};

// Figures of one run, keyed "max rise delay", "min fall slew", "max rise load" and "min rise input"
struct Dcalc {
    bool done = false;
    std::map<std::string, double> figures;
    std::vector<std::string> faults;
};

double number_after(const std::string& line, const std::string& tag, bool& parsed)
{
    std::size_t at = line.find(tag);
    parsed = at != std::string::npos;
    if (!parsed)
        return 0;
    std::istringstream rest(line.substr(at + tag.size()));
    double value = 0;
    parsed = static_cast<bool>(rest >> value);
    return value;
}

Dcalc run_dcalc(const std::string& library, const Kit& kit)
{
    std::string command = "cd " + shell_word(CHALK_SOURCE_DIR) + " && env CHALK_LIB=" + shell_word(library) +
                          " CHALK_NETLIST=" + shell_word(kit.netlist) + " CHALK_TOP=view_ebufn CHALK_SDC=" +
                          shell_word(view_case("ebufn.sdc")) + " CHALK_SLEW=" + liberty::format_number(sta_slew) +
                          " CHALK_LOAD=" + liberty::format_number(sta_load) +
                          " CHALK_FROM=u1/A CHALK_TO=u1/Z sta -no_init -no_splash -exit sta/timing_view_dcalc.tcl";
    auto run = chalk::test::shell(command);

    Dcalc dcalc;
    if (run.status != 0)
        dcalc.faults.push_back("sta exited with " + std::to_string(run.status) + ":\n" + run.output);
    std::string corner, edge;
    for (const auto& line : lines_of(run.output)) {
        if (contains(line, "Warning") || contains(line, "Error"))
            dcalc.faults.push_back(line);
        std::istringstream words(line);
        std::string first, second, third;
        words >> first >> second >> third;
        bool parsed = true;
        if (first == "input") {
            double slew = 0;
            parsed = static_cast<bool>(words >> slew);
            dcalc.figures[second + " " + third + " input"] = slew;
        } else if (first == "dcalc") {
            if (second == "done")
                dcalc.done = true;
            corner = second;
            edge.clear();
        } else if (contains(line, " -> ")) {
            edge = line.back() == '^' ? "rise" : line.back() == 'v' ? "fall" : "";
            parsed = !edge.empty();
        } else if (contains(line, "total_output_net_capacitance = ")) {
            std::string key = corner + " " + edge + " load";
            double load = number_after(line, "total_output_net_capacitance = ", parsed);
            if (!dcalc.figures.count(key))
                dcalc.figures[key] = load;
        } else if (first == "Delay") {
            dcalc.figures[corner + " " + edge + " delay"] = number_after(line, "Delay = ", parsed);
        } else if (first == "Slew") {
            dcalc.figures[corner + " " + edge + " slew"] = number_after(line, "Slew = ", parsed);
        }
        if (!parsed)
            dcalc.faults.push_back("not understood: " + line);
    }
    if (!dcalc.done)
        dcalc.faults.push_back("no 'dcalc done' line:\n" + run.output);
    for (const char* corner_name : corners)
        for (const char* edge_name : edges)
            for (const char* figure : {"delay", "slew", "load", "input"}) {
                std::string key = std::string(corner_name) + " " + edge_name + " " + figure;
                if (!dcalc.figures.count(key))
                    dcalc.faults.push_back("no figure '" + key + "' in the report");
            }
    return dcalc;
}

// Signed-off table of the A to Z arc at the stated slew and the external capacitor alone
double signed_off(const liberty::Document& document, const Kit& kit, const std::string& kind)
{
    const auto& library = document.library();
    const auto& timing = liberty::find_arc(library, kit.cell, "Z", "A");
    auto table = liberty::read_table(library, liberty::find_table(timing, kind), kit.cell, "Z");
    return liberty::lookup(table, sta_slew, sta_load);
}

std::string figure_text(const std::string& key, double reported, double table)
{
    char text[200];
    std::snprintf(text, sizeof text, "%s: report_dcalc %.8g, table %.8g, %+.6f %%", key.c_str(), reported, table,
                   100 * (reported - table) / table);
    return text;
}

bool within(double value, double reference)
{
    return std::abs(value - reference) <= tolerance * std::abs(reference);
}

// Each delay and slew of a run beside the signed-off table, as "KIT KEY: report_dcalc X, table Y, Z %"
std::vector<std::pair<std::string, bool>> against_signed_off(const Dcalc& dcalc, const Kit& kit)
{
    auto source = liberty::read_checked(kit.library);
    std::vector<std::pair<std::string, bool>> rows;
    for (const char* corner : corners)
        for (const std::string edge : edges)
            for (const auto& [figure, kind] :
                 {std::pair<std::string, std::string>{"delay", "cell_" + edge}, {"slew", edge + "_transition"}}) {
                std::string key = std::string(corner) + " " + edge + " " + figure;
                double reported = dcalc.figures.at(key);
                double table = signed_off(source, kit, kind);
                rows.emplace_back(kit.name + " " + figure_text(key, reported, table), within(reported, table));
                progress(rows.back().first);
            }
    return rows;
}

void expect_signed_off_timing(const Kit& kit)
{
    ScratchFolder scratch;
    std::string view_path = scratch.file(kit.name + "_view.lib");
    ASSERT_TRUE(wrote_view(kit.library, view_path, "1 three-state output, 8 load indexes moved, 2 ranges dropped"));
    auto view = liberty::read_checked(view_path);

    progress("time " + kit.cell + " of the " + kit.name + " view at slew " + liberty::format_number(sta_slew) +
             " ns and " + liberty::format_number(sta_load) + " pF");
    auto dcalc = run_dcalc(view_path, kit);
    for (const auto& fault : dcalc.faults)
        ADD_FAILURE() << fault;
    ASSERT_TRUE(dcalc.faults.empty());

    // Compare with the signed-off table, so that the test fails whatever shift is missing
    for (const auto& [text, close] : against_signed_off(dcalc, kit))
        EXPECT_TRUE(close) << text;

    // The load OpenSTA reports is the capacitor and the output's own capacitance
    for (const char* corner : corners)
        for (const std::string edge : edges) {
            std::string prefix = std::string(corner) + " " + edge;
            double own = pin_of(view, kit.cell, "Z").number(edge + "_capacitance");
            double load = dcalc.figures[prefix + " load"];
            progress(kit.name + " " + prefix + " load " + liberty::format_number(load) + " pF, own " +
                     liberty::format_number(own) + " pF");
            EXPECT_NEAR(load, sta_load + own, 1e-6 * (sta_load + own)) << kit.name << " " << prefix;
        }

    // The slew at A is set, so the ranges that A keeps in the view cannot act
    progress(kit.name + ": A keeps its ranges, and its slew is the one set on both paths");
    auto input_forms = capacitance_names(pin_of(view, kit.cell, "A"));
    EXPECT_EQ(input_forms.size(), 5u);
    for (const char* corner : corners)
        for (const char* edge : edges) {
            std::string key = std::string(corner) + " " + edge + " input";
            EXPECT_NEAR(dcalc.figures[key], sta_slew, 1e-6 * sta_slew) << kit.name << " " << key;
        }
}

} // namespace

TEST(TimingViewSta, HdEbufnTimesAsSignedOff)
{
    expect_signed_off_timing(hd);
}

TEST(TimingViewSta, HdllEbufnTimesAsSignedOff)
{
    expect_signed_off_timing(hdll);
}

TEST(TimingViewSta, UnshiftedHdCopyIsCaught)
{
    ScratchFolder scratch;
    std::string view_path = scratch.file("hd_view.lib");
    ASSERT_TRUE(wrote_view(hd.library, view_path, "1 three-state output, 8 load indexes moved, 2 ranges dropped"));

    // Take the shift back out, so that every table reads its template index again
    progress("drop the moved load indexes of " + hd.cell + " pin Z");
    auto copy = liberty::read_checked(view_path);
    std::size_t dropped = 0;
    for (auto& timing : copy.library().group("cell", hd.cell).group("pin", "Z").children) {
        if (!timing->is_group("timing"))
            continue;
        for (auto& table : timing->children)
            dropped += erase_entries(*table, [](const liberty::Node& entry) { return entry.name == "index_2"; });
    }
    EXPECT_EQ(dropped, 8u);
    std::string unshifted = scratch.file("hd_unshifted.lib");
    liberty::write_file(copy, unshifted);

    progress("time the unshifted copy, which must miss the signed-off table");
    auto dcalc = run_dcalc(unshifted, hd);
    for (const auto& fault : dcalc.faults)
        ADD_FAILURE() << fault;
    ASSERT_TRUE(dcalc.faults.empty());
    for (const auto& [text, close] : against_signed_off(dcalc, hd))
        EXPECT_FALSE(close) << "unshifted " << text;
}
