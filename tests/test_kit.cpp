// Kit, template, view and error-line tests
#include "char/arcs.hpp"
#include "char/blocks.hpp"
#include "char/kit.hpp"
#include "char/kitlib.hpp"
#include "char/ngspice.hpp"
#include "char/template.hpp"
#include "char/views.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"

#include <cstdlib>
#include <optional>
#include <regex>
#include <set>

using namespace chalk::characterise;
using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::read_text;
using chalk::test::ScratchFolder;

namespace {

// Hold one environment variable and put it back as it was
class SavedVariable {
public:
    explicit SavedVariable(std::string name) : name_(std::move(name))
    {
        if (const char* value = std::getenv(name_.c_str()))
            saved_ = value;
    }
    ~SavedVariable()
    {
        if (saved_)
            ::setenv(name_.c_str(), saved_->c_str(), 1);
        else
            ::unsetenv(name_.c_str());
    }
    SavedVariable(const SavedVariable&) = delete;
    SavedVariable& operator=(const SavedVariable&) = delete;

private:
    std::string name_;
    std::optional<std::string> saved_;
};

const std::string hd_kit = std::string(CHALK_SOURCE_DIR) + "/kits/hd";

std::string starts(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0 ? std::string() : "'" + text + "' does not start with " + prefix;
}

template <typename Action>
std::string error_of(Action action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return {};
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

chalk::liberty::Document cells_library()
{
    return chalk::liberty::read_file(case_path("kit_cells.lib"));
}

} // namespace

// Kit files

TEST(Kit, ReadsHdWithPdkRoot)
{
    SavedVariable saved("PDK_ROOT");
    ScratchFolder root;
    const std::string value = root.path().string();
    ASSERT_EQ(::setenv("PDK_ROOT", value.c_str(), 1), 0);

    progress("read kits/hd with PDK_ROOT at a scratch folder");
    Kit kit = read_kit(hd_kit);
    EXPECT_EQ(kit.name, "hd");
    EXPECT_EQ(kit.prefix, "sky130_fd_sc_hd__");
    EXPECT_EQ(starts(kit.lef, value + "/"), "");
    EXPECT_EQ(starts(kit.models, value + "/"), "");
    EXPECT_FALSE(contains(kit.lef, "$"));

    // Check the tt corner
    ASSERT_EQ(kit.corners.count("tt"), 1u);
    const KitCorner& tt = kit.corner("tt");
    EXPECT_EQ(tt.section, "tt");
    EXPECT_EQ(starts(tt.liberty, value + "/"), "");
    EXPECT_TRUE(contains(tt.liberty, "sky130_fd_sc_hd__tt_025C_1v80.lib")) << tt.liberty;
}

TEST(Kit, HdWithoutPdkRootFails)
{
    SavedVariable saved("PDK_ROOT");
    ASSERT_EQ(::unsetenv("PDK_ROOT"), 0);
    std::string message = error_of([] { read_kit(hd_kit); });
    progress(message);
    EXPECT_TRUE(contains(message, "PDK_ROOT")) << message;
    EXPECT_TRUE(contains(message, "not set")) << message;

    // Treat an empty value as unset
    ASSERT_EQ(::setenv("PDK_ROOT", "", 1), 0);
    message = error_of([] { read_kit(hd_kit); });
    EXPECT_TRUE(contains(message, "PDK_ROOT")) << message;
}

TEST(Kit, NoCornerSectionFails)
{
    SavedVariable saved("PDK_ROOT");
    ScratchFolder root;
    ASSERT_EQ(::setenv("PDK_ROOT", root.path().c_str(), 1), 0);
    std::string message = error_of([] { read_kit(case_path("kit_no_corner.ini")); });
    progress(message);
    EXPECT_TRUE(contains(message, "no corner section")) << message;
    EXPECT_TRUE(contains(message, "kit_no_corner.ini")) << message;
}

TEST(Kit, CornerWithoutSectionFails)
{
    SavedVariable saved("PDK_ROOT");
    ScratchFolder root;
    ASSERT_EQ(::setenv("PDK_ROOT", root.path().c_str(), 1), 0);
    std::string message = error_of([] { read_kit(case_path("kit_no_section.ini")); });
    EXPECT_TRUE(contains(message, "[tt] has no section")) << message;
}

TEST(Kit, UnknownCornerFails)
{
    SavedVariable saved("PDK_ROOT");
    ScratchFolder root;
    ASSERT_EQ(::setenv("PDK_ROOT", root.path().c_str(), 1), 0);
    Kit kit = read_kit(hd_kit);
    std::string message = error_of([&] { kit.corner("nocorner"); });
    EXPECT_TRUE(contains(message, "kit hd has no corner nocorner")) << message;
}

TEST(Kit, MissingKitFileFails)
{
    ScratchFolder scratch;
    std::string message = error_of([&] { read_kit(scratch.file("nokit")); });
    EXPECT_TRUE(contains(message, "nokit")) << message;
}

TEST(Kit, ExpandsVariables)
{
    SavedVariable saved("PDK_ROOT");
    ASSERT_EQ(::setenv("PDK_ROOT", "root", 1), 0);
    EXPECT_EQ(expand("$PDK_ROOT/sky130A"), "root/sky130A");
    EXPECT_EQ(expand("${PDK_ROOT}_x/$PDK_ROOT"), "root_x/root");
    EXPECT_EQ(expand("plain/path"), "plain/path");
    EXPECT_EQ(expand(""), "");
}

TEST(Kit, ExpandRefusesBadVariables)
{
    SavedVariable saved("CHALK_TEST_UNSET");
    ASSERT_EQ(::unsetenv("CHALK_TEST_UNSET"), 0);
    std::string message = error_of([] { expand("a/$CHALK_TEST_UNSET/b"); });
    EXPECT_TRUE(contains(message, "$CHALK_TEST_UNSET is not set")) << message;

    // Refuse a bare dollar and an open brace
    EXPECT_TRUE(contains(error_of([] { expand("a/$/b"); }), "bad variable"));
    EXPECT_TRUE(contains(error_of([] { expand("${PDK_ROOT"); }), "bad variable"));
    EXPECT_TRUE(contains(error_of([] { expand("${}"); }), "bad variable"));
}

// Template filling

TEST(Template, FillsEveryName)
{
    Fields fields = {{"cell", "sky130_fd_sc_hd__inv_1"}, {"vdd", "1.8"}, {"empty", ""}};
    EXPECT_EQ(fill("X1 a y {cell}\nVpwr vpwr 0 {vdd}\n* {cell}{empty}", fields),
              "X1 a y sky130_fd_sc_hd__inv_1\nVpwr vpwr 0 1.8\n* sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(fill("no fields here }", fields), "no fields here }");
    EXPECT_EQ(fill("", fields), "");
}

TEST(Template, FillsTheSwitchingDeck)
{
    // Gather the names the deck uses, give each one a value, and look for holes
    const std::string path = std::string(CHALK_SOURCE_DIR) + "/decks/switching.ctl";
    const std::string text = read_text(path);
    ASSERT_FALSE(text.empty()) << path;
    Fields fields;
    std::regex name(R"(\{([A-Za-z0-9_]+)\})");
    for (std::sregex_iterator match(text.begin(), text.end(), name), end; match != end; ++match)
        fields[(*match)[1]] = "<" + (*match)[1].str() + ">";
    progress("fill " + std::to_string(fields.size()) + " names in decks/switching.ctl");

    std::string deck = fill_file(path, fields);
    EXPECT_FALSE(contains(deck, "{")) << deck;
    for (const auto& [key, value] : fields)
        EXPECT_TRUE(contains(deck, value)) << key;

    // Drop one name and expect the file named
    fields.erase(fields.begin());
    std::string message = error_of([&] { fill_file(path, fields); });
    EXPECT_TRUE(contains(message, "switching.ctl")) << message;
}

TEST(Template, UnknownNameFails)
{
    std::string message = error_of([] { fill("Vin in 0 {vdd} {slew}", {{"vdd", "1.8"}}, "cell.cir"); });
    progress(message);
    EXPECT_TRUE(contains(message, "{slew}")) << message;
    EXPECT_TRUE(contains(message, "cell.cir")) << message;

    // Treat a brace inside a name as part of the name
    message = error_of([] { fill("{a{b}", {{"a", "1"}, {"b", "2"}}); });
    EXPECT_TRUE(contains(message, "{a{b}")) << message;
}

TEST(Template, UnclosedBraceFails)
{
    std::string message = error_of([] { fill("Vin in 0 {vdd", {{"vdd", "1.8"}}); });
    EXPECT_TRUE(contains(message, "unclosed '{'")) << message;
    message = error_of([] { fill("{vdd} {", {{"vdd", "1.8"}}); });
    EXPECT_TRUE(contains(message, "unclosed")) << message;
}

TEST(Template, MissingFileFails)
{
    ScratchFolder scratch;
    std::string message = error_of([&] { fill_file(scratch.file("none.ctl"), {}); });
    EXPECT_TRUE(contains(message, "none.ctl")) << message;
}

TEST(Template, NumbersSurviveTheDeck)
{
    for (double value : {1e-11, 1.1353e-12, 0.5e-15, 1.23457e-15, -2.15e-15, 1.8, 0.0}) {
        std::string text = spice_number(value);
        EXPECT_EQ(std::strtod(text.c_str(), nullptr), value) << text;
    }
}

// LEF and netlist views

TEST(Views, LefAreaOfSecondMacro)
{
    const std::string lef = case_path("views_two_macros.lef");
    double area = lef_area(lef, "small_buf_x2");
    progress("small_buf_x2 area " + std::to_string(area) + " um2");
    EXPECT_DOUBLE_EQ(area, 2.76 * 2.72);
    EXPECT_DOUBLE_EQ(lef_area(lef, "small_inv_x1"), 1.38 * 2.72);
}

TEST(Views, LefWithoutSizeFails)
{
    std::string message = error_of([] { lef_area(case_path("views_no_size.lef"), "small_tap"); });
    EXPECT_TRUE(contains(message, "no SIZE for macro small_tap")) << message;

    // Ask for a macro that the file lacks, or a name that is only a prefix
    message = error_of([] { lef_area(case_path("views_two_macros.lef"), "nocell"); });
    EXPECT_TRUE(contains(message, "no SIZE for macro nocell")) << message;
    message = error_of([] { lef_area(case_path("views_two_macros.lef"), "small_inv"); });
    EXPECT_TRUE(contains(message, "no SIZE")) << message;
    message = error_of([] { lef_area(case_path("views_two_macros.lef"), "unithd"); });
    EXPECT_TRUE(contains(message, "no SIZE")) << message;
}

TEST(Views, SubcktPorts)
{
    const std::string netlist = case_path("views_cells.spice");
    using Ports = std::vector<std::string>;
    EXPECT_EQ(subckt_ports(netlist, "small_inv_x1"), (Ports{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));

    // Follow the continuation line
    EXPECT_EQ(subckt_ports(netlist, "small_buf_x2"), (Ports{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));

    // Stop at the first parameter
    EXPECT_EQ(subckt_ports(netlist, "small_tie"), (Ports{"LO", "VGND", "VPWR"}));
}

TEST(Views, MissingSubcktFails)
{
    const std::string netlist = case_path("views_cells.spice");
    std::string message = error_of([&] { subckt_ports(netlist, "nocell"); });
    progress(message);
    EXPECT_TRUE(contains(message, "no subcircuit nocell")) << message;
    message = error_of([&] { subckt_ports(netlist, "small_inv"); });
    EXPECT_TRUE(contains(message, "no subcircuit small_inv")) << message;

    ScratchFolder scratch;
    message = error_of([&] { subckt_ports(scratch.file("none.spice"), "small_inv_x1"); });
    EXPECT_TRUE(contains(message, "cannot read netlist")) << message;
}

// ngspice error lines

TEST(ErrorLines, FlagsFailures)
{
    for (const char* line : {
             "Error: measure  bad  when(WHEN) : out of interval",
             " meas tran bad when v(y)=5 fall=1 failed!",
             "Error: &bad: no such variable.",
             "doAnalyses: TRAN:  Timestep too small",
             "Error: RHS \"v(nonode)\" invalid",
             "Warning from checkvalid: vector charge1 is not available",
         }) {
        EXPECT_TRUE(is_error_line(line)) << line;
    }
}

TEST(ErrorLines, PassesOrdinaryOutput)
{
    for (const char* line : {
             "R switching 0 ramp1=1.00000E-11 ramp2=1.00000E-11 load=5.00000E-16 window=4.00000E-10 in1=5.00000E-12",
             "R held 3 ramp1=1.00000E-11 charge1=-2.15000E-15",
             "Note: No compatibility mode selected!",
             "Total analysis time (seconds) = 0.6",
             "good                =  1.123543e-10",
             "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1014",
             "",
         }) {
        EXPECT_FALSE(is_error_line(line)) << line;
    }
}

// Thresholds and cells from the kit's Liberty

TEST(KitLibrary, ThresholdsAsFractions)
{
    auto header = chalk::liberty::read_header(chalk::liberty::read_file(case_path("kit_header.lib")));
    Thresholds thresholds = kit_thresholds(header);
    EXPECT_DOUBLE_EQ(thresholds.input_rise, 0.55);
    EXPECT_DOUBLE_EQ(thresholds.input_fall, 0.45);
    EXPECT_DOUBLE_EQ(thresholds.output_rise, 0.60);
    EXPECT_DOUBLE_EQ(thresholds.output_fall, 0.40);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 0.20);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_fall, 0.10);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_rise, 0.80);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 0.90);

    // Keep the hdll derate as it is
    EXPECT_EQ(thresholds.derate, 0.75);
}

TEST(KitLibrary, ReversedSlewThresholdsFail)
{
    const std::string text = read_text(case_path("kit_header.lib"));
    auto edited_error = [&](const std::string& from, const std::string& to) {
        std::string edited = text;
        size_t at = edited.find(from);
        if (at == std::string::npos)
            return "'" + from + "' is not in kit_header.lib";
        edited.replace(at, from.size(), to);
        return error_of([&] { kit_thresholds(chalk::liberty::read_header(chalk::liberty::read_string(edited))); });
    };

    // Put each upper threshold below its lower one, then equal to it
    std::string message = edited_error("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 15");
    progress(message);
    EXPECT_TRUE(contains(message, "not ordered")) << message;
    message = edited_error("slew_upper_threshold_pct_fall : 90", "slew_upper_threshold_pct_fall : 5");
    EXPECT_TRUE(contains(message, "not ordered")) << message;
    message = edited_error("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 20");
    EXPECT_TRUE(contains(message, "not ordered")) << message;

    // Refuse a derate that is not positive
    message = edited_error("slew_derate_from_library : 0.75", "slew_derate_from_library : 0.0");
    EXPECT_TRUE(contains(message, "must be positive")) << message;
}

TEST(KitLibrary, ConditionFromDefaults)
{
    auto header = chalk::liberty::read_header(chalk::liberty::read_file(case_path("kit_header.lib")));
    Condition condition = kit_condition(header, "tt", "tt", "models.spice");
    EXPECT_DOUBLE_EQ(condition.vdd, 1.8);
    EXPECT_DOUBLE_EQ(condition.temperature, 25);
    EXPECT_EQ(condition.section, "tt");
}

TEST(KitLibrary, InverterIsNegative)
{
    auto document = cells_library();
    CellSpec spec = kit_cell(document.library(), "small_inv_x1");
    progress("small_inv_x1: " + std::to_string(spec.inputs.size()) + " input to " + spec.output + ", " +
             spec.function);
    EXPECT_EQ(spec.name, "small_inv_x1");
    ASSERT_EQ(spec.inputs.size(), 1u);
    EXPECT_EQ(spec.inputs[0].name, "A");
    EXPECT_EQ(spec.output, "Y");
    EXPECT_EQ(spec.function, "(!A)");

    // Take one arc without when from the function
    ASSERT_EQ(spec.arcs.arcs.size(), 1u);
    EXPECT_EQ(spec.arcs.arcs[0].input, "A");
    EXPECT_EQ(spec.arcs.arcs[0].sense, Sense::negative);
    EXPECT_EQ(spec.arcs.arcs[0].when, "");

    // Take the output's own limit and the library default for the input
    EXPECT_DOUBLE_EQ(spec.output_max_transition, 1.4e-9);
    EXPECT_DOUBLE_EQ(spec.inputs[0].max_transition, 1.5e-9);
    EXPECT_DOUBLE_EQ(spec.input_max_transition(), 1.5e-9);

    // Keep every supply pin with its type
    std::set<std::string> supplies;
    for (const auto& pin : spec.pg_pins)
        supplies.insert(pin.name + ":" + pin.type);
    EXPECT_EQ(supplies, (std::set<std::string>{"VGND:primary_ground", "VNB:pwell", "VPB:nwell",
                                               "VPWR:primary_power"}));
}

TEST(KitLibrary, BufferIsPositive)
{
    auto document = cells_library();
    CellSpec spec = kit_cell(document.library(), "small_buf_x2");
    ASSERT_EQ(spec.inputs.size(), 1u);
    EXPECT_EQ(spec.inputs[0].name, "A");
    EXPECT_EQ(spec.output, "X");
    ASSERT_EQ(spec.arcs.arcs.size(), 1u);
    EXPECT_EQ(spec.arcs.arcs[0].sense, Sense::positive);
    EXPECT_DOUBLE_EQ(spec.inputs[0].max_transition, 1.2e-9);
    EXPECT_DOUBLE_EQ(spec.output_max_transition, 1.5e-9);
}

TEST(KitLibrary, NandReadsBothInputs)
{
    auto document = cells_library();
    CellSpec spec = kit_cell(document.library(), "small_nand2_x1");
    progress("small_nand2_x1: " + std::to_string(spec.arcs.arcs.size()) + " arcs");
    ASSERT_EQ(spec.inputs.size(), 2u);
    EXPECT_EQ(spec.inputs[0].name, "A");
    EXPECT_EQ(spec.inputs[1].name, "B");
    EXPECT_DOUBLE_EQ(spec.inputs[1].max_transition, 1.5e-9);
    EXPECT_EQ(spec.input_names(), (std::vector<std::string>{"A", "B"}));

    // Expect one negative arc a pin, each with one sensitizing state and one insensitive
    ASSERT_EQ(spec.arcs.arcs.size(), 2u);
    for (const auto& arc : spec.arcs.arcs) {
        EXPECT_EQ(arc.sense, Sense::negative) << arc.input;
        EXPECT_EQ(arc.when, "") << arc.input;
        const InputStates& states = spec.arcs.states_of("Y", arc.input);
        EXPECT_EQ(states.sensitizing.size(), 1u) << arc.input;
        EXPECT_EQ(states.insensitive.size(), 1u) << arc.input;
    }
}

TEST(KitLibrary, XnorGetsWhenArcs)
{
    auto document = chalk::liberty::read_file(case_path("char_cells.lib"));
    CellSpec spec = kit_cell(document.library(), "small_xnor2_x1");
    std::set<std::string> arcs;
    for (const auto& arc : spec.arcs.arcs)
        arcs.insert(arc.input + " when " + arc.when + " " + timing_sense_name(arc.sense));
    for (const auto& arc : arcs)
        progress(arc);
    EXPECT_EQ(arcs, (std::set<std::string>{"A when !B negative_unate", "A when B positive_unate",
                                           "B when !A negative_unate", "B when A positive_unate"}));
}

TEST(KitLibrary, MuxSelectGetsWhenArcsAndDataSingleArcs)
{
    auto document = chalk::liberty::read_file(case_path("char_cells.lib"));
    CellSpec spec = kit_cell(document.library(), "small_mux2i_x1");
    EXPECT_EQ(spec.input_names(), (std::vector<std::string>{"A0", "A1", "S"}));
    EXPECT_DOUBLE_EQ(spec.output_max_transition, 1.45e-9);
    size_t select = 0;
    for (const auto& arc : spec.arcs.arcs) {
        if (arc.input == "S") {
            ++select;
            EXPECT_FALSE(arc.when.empty());
        } else {
            EXPECT_EQ(arc.when, "");
            EXPECT_EQ(arc.states.size(), 2u) << arc.input;
        }
    }
    EXPECT_EQ(select, 2u);
    EXPECT_EQ(spec.arcs.sensitizing_count(), 6u);
}

TEST(KitLibrary, TwoOutputsFail)
{
    auto document = chalk::liberty::read_file(case_path("char_cells.lib"));
    std::string message = error_of([&] { kit_cell(document.library(), "small_ha_x1"); });
    progress(message);
    EXPECT_TRUE(contains(message, "small_ha_x1")) << message;
    EXPECT_TRUE(contains(message, "2 output pins")) << message;
    EXPECT_TRUE(contains(message, "one output")) << message;
}

TEST(KitLibrary, ThreeStateOutputIsRead)
{
    auto document = chalk::liberty::read_file(case_path("char_cells.lib"));
    CellSpec spec = kit_cell(document.library(), "small_ebufn_x2");
    EXPECT_EQ(spec.output, "Z");
    EXPECT_EQ(spec.function, "(A)");
    EXPECT_EQ(spec.three_state, "(TE_B)");
    EXPECT_EQ(spec.input_names(), (std::vector<std::string>{"A", "TE_B"}));

    // Take A's arc, then TE_B's enable and disable
    std::vector<std::string> arcs;
    for (const auto& arc : spec.arcs.arcs)
        arcs.push_back(arc.input + " " + timing_type_name(arc.type) + " " + timing_sense_name(arc.sense));
    for (const auto& arc : arcs)
        progress(arc);
    EXPECT_EQ(arcs, (std::vector<std::string>{"A combinational positive_unate",
                                              "TE_B three_state_enable negative_unate",
                                              "TE_B three_state_disable positive_unate"}));

    // Leave three_state empty on an output that is always driven
    EXPECT_EQ(kit_cell(document.library(), "small_mux2i_x1").three_state, "");
}

TEST(KitLibrary, InputsWithUnequalLimitsFail)
{
    auto document = chalk::liberty::read_file(case_path("char_cells.lib"));
    std::string message = error_of([&] { kit_cell(document.library(), "small_nand2_uneven"); });
    progress(message);
    EXPECT_TRUE(contains(message, "inputs A and B differ in max_transition")) << message;
}

TEST(KitLibrary, MissingCellFails)
{
    auto document = cells_library();
    std::string message = error_of([&] { kit_cell(document.library(), "nocell"); });
    EXPECT_TRUE(contains(message, "no cell nocell")) << message;
}
