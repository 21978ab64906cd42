// Three-state output tests
#include "char/arcs.hpp"
#include "char/cellrun.hpp"
#include "char/records.hpp"
#include "char/template.hpp"
#include "char/three_state.hpp"
#include "liberty/validate.hpp"
#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>
#include <sstream>

using namespace chalk::characterise;
using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::shell;
using chalk::test::Shell;
using chalk::test::read_text;
using chalk::test::ScratchFolder;

namespace {

constexpr double vdd = 1.8;

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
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

Thresholds half_way()
{
    Thresholds thresholds;
    thresholds.input_rise = 0.5;
    thresholds.input_fall = 0.5;
    thresholds.output_rise = 0.5;
    thresholds.output_fall = 0.5;
    thresholds.slew_lower_rise = 0.2;
    thresholds.slew_lower_fall = 0.2;
    thresholds.slew_upper_rise = 0.8;
    thresholds.slew_upper_fall = 0.8;
    thresholds.derate = 1;
    return thresholds;
}

Condition test_condition()
{
    Condition condition;
    condition.corner = "tt";
    condition.section = "tt";
    condition.vdd = vdd;
    condition.temperature = 25;
    condition.models = case_path("char_models.spice");
    return condition;
}

// A cell of tests/cases/char/three_state_cells.spice: Z = A, floating when THREE_STATE holds
CellSpec three_state_cell(const std::string& name, const std::string& three_state = "(TE_B)")
{
    CellSpec spec;
    spec.name = name;
    spec.netlist = case_path("char/three_state_cells.spice");
    spec.ports = {"A", "TE_B", "VGND", "VPWR", "Z"};
    spec.pg_pins = {{"VGND", "primary_ground"}, {"VPWR", "primary_power"}};
    spec.inputs = {{"A", 0.1e-9}, {"TE_B", 0.1e-9}};
    spec.output = "Z";
    spec.function = "(A)";
    spec.three_state = three_state;
    spec.output_max_transition = 0.1e-9;
    spec.arcs = enumerate_arcs(name, {"A", "TE_B"}, {{"Z", "(A)", three_state}});
    return spec;
}

std::string decks()
{
    return std::string(CHALK_SOURCE_DIR) + "/decks";
}

// One disable result line of an output driven high: the edge starts at 20 ps
// and crosses the threshold at 70 ps, with 40 uA into the held output before it
std::string disable_line(int point, const std::string& off, double last = 1e-7, double current = 40e-6)
{
    return "R disable " + std::to_string(point) + " pin=TE_B when=A start1=2e-11 ramp1=1e-10 window=1.1e-09 "
           "current1=" + spice_number(current) + " in1=7e-11 off1=" + off + " last1=" + spice_number(last);
}

std::vector<DisablePoint> read_lines(const std::vector<std::string>& lines, bool driven_high = true)
{
    std::vector<double> slews(lines.size(), 0.1e-9);
    auto records = collect(lines, "disable", static_cast<int>(lines.size()), disable_names, "TE_B", "A");
    return read_disable(records, slews, "disable-1-TE_B-A-slews", driven_high);
}

// One enable result line whose enabling edge starts at 300 ps
std::string enable_line(double preset, double settle, const std::string& out)
{
    return "R enable 0 pin=TE_B when=A start1=2e-11 start2=3e-10 ramp1=1e-10 ramp2=1e-10 load=1e-15 window=1e-09 "
           "in1=7e-11 inearly1=4e-11 inlate1=1e-10 charge1=-5e-15 slewcharge1=-3e-15 in2=3.5e-10 "
           "inearly2=3.2e-10 inlate2=3.8e-10 out2=" + out + " early2=3.8e-10 late2=4.4e-10 charge2=5e-15 "
           "slewcharge2=3e-15 preset2=" + spice_number(preset) + " settle2=" + spice_number(settle);
}

Record enable_record(double preset, double settle, const std::string& out = "4.1e-10")
{
    return parse_record(enable_line(preset, settle, out), enable_names);
}

// Lines of TEXT that start with one of STARTS
std::vector<std::string> lines_starting(const std::string& text, const std::vector<std::string>& starts)
{
    std::vector<std::string> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        for (const auto& start : starts)
            if (line.compare(0, start.size(), start) == 0)
                found.push_back(line);
    return found;
}

} // namespace

// Disable records

TEST(DisableRecords, DelayRunsFromTheInputCrossingToTheFallOfTheCurrent)
{
    auto points = read_lines({disable_line(0, "3.2e-10"), disable_line(1, "5.7e-10")});
    ASSERT_EQ(points.size(), 2u);
    EXPECT_NEAR(points[0].delay, 250e-12, 1e-18);
    EXPECT_NEAR(points[1].delay, 500e-12, 1e-18);
    EXPECT_DOUBLE_EQ(points[1].current, 40e-6);
    EXPECT_EQ(points[1].point, 1);
    EXPECT_EQ(points[1].block, "disable-1-TE_B-A-slews");
}

TEST(DisableRecords, DriverOffBeforeTheThresholdKeepsItsSign)
{
    // Fall to a tenth at 50 ps, 20 ps before the input crosses its threshold
    auto points = read_lines({disable_line(0, "5e-11")});
    EXPECT_NEAR(points[0].delay, -20e-12, 1e-18);
}

TEST(DisableRecords, CurrentJustUnderTheFractionAtTheEndPasses)
{
    // End at 9.99 % of the current before the edge, either way round, in both levels
    for (double sign : {1.0, -1.0}) {
        EXPECT_EQ(read_lines({disable_line(0, "3.2e-10", sign * 0.0999 * 40e-6)}).size(), 1u);
        EXPECT_EQ(read_lines({disable_line(0, "3.2e-10", sign * 0.0999 * 40e-6, -40e-6)}, false).size(), 1u);
    }
}

TEST(DisableRecords, CurrentJustOverTheFractionAtTheEndFails)
{
    // End at 10.01 % of the current before the edge, and name the share and the point
    std::string high = error_of([] { read_lines({disable_line(0, "3.2e-10", 0.1001 * 40e-6)}); });
    progress(high);
    EXPECT_TRUE(contains(high, "10.01 %")) << high;
    EXPECT_TRUE(contains(high, "point 0")) << high;
    std::string low = error_of([] { read_lines({disable_line(0, "3.2e-10", 0.1001 * 40e-6, -40e-6)}, false); });
    EXPECT_TRUE(contains(low, "10.01 %")) << low;
    std::string reversed = error_of([] { read_lines({disable_line(0, "3.2e-10", -0.1001 * 40e-6)}); });
    EXPECT_TRUE(contains(reversed, "10.01 %")) << reversed;
}

TEST(DisableRecords, CurrentOfTheWrongSignBeforeTheEdgeFails)
{
    // Refuse a driver that sinks current while driven high, sources it while driven low, or delivers none
    std::string high = error_of([] { read_lines({disable_line(0, "3.2e-10", 1e-7, -40e-6)}); });
    progress(high);
    EXPECT_TRUE(contains(high, "-40 uA")) << high;
    EXPECT_TRUE(contains(high, "driven high")) << high;
    EXPECT_FALSE(error_of([] { read_lines({disable_line(0, "3.2e-10", 1e-7, 40e-6)}, false); }).empty());
    EXPECT_FALSE(error_of([] { read_lines({disable_line(0, "3.2e-10", 0, 0)}); }).empty());
}

TEST(DisableRecords, CurrentThatNeverFallsFails)
{
    // A failed meas leaves its value empty, and a missing line leaves its point out
    std::string empty = error_of([] { read_lines({disable_line(0, "")}); });
    progress(empty);
    EXPECT_TRUE(contains(empty, "no number for off1")) << empty;

    std::string missing = error_of([] {
        auto records = collect({disable_line(0, "3.2e-10")}, "disable", 2, disable_names, "TE_B", "A");
    });
    progress(missing);
    EXPECT_TRUE(contains(missing, "no result line for point 1")) << missing;
}

TEST(DisableRecords, GarbledOrMisplacedCrossingFails)
{
    std::string late = error_of([] { read_lines({disable_line(0, "1.2e-09")}); });
    EXPECT_TRUE(contains(late, "outside the window at point 0")) << late;
    std::string early = error_of([] { read_lines({disable_line(0, "1e-11")}); });
    EXPECT_TRUE(contains(early, "outside the window")) << early;
    std::string garbled = error_of([] { read_lines({disable_line(0, "3.2e-10x")}); });
    progress(garbled);
    EXPECT_TRUE(contains(garbled, "off1")) << garbled;
    std::string current = error_of([] {
        parse_record("R disable 0 pin=TE_B when=A start1=2e-11 ramp1=1e-10 window=1.1e-09 current1=4e-5e in1=7e-11 "
                     "off1=3.2e-10 last1=1e-7",
                     disable_names);
    });
    EXPECT_TRUE(contains(current, "current1")) << current;
}

TEST(DisableWindow, RampAndTurnOffTimeSetTheStopTime)
{
    EXPECT_NEAR(disable_window(0.1e-9), 1.1e-9, 1e-18);
    EXPECT_GT(disable_window(2.5e-9), disable_window(0.1e-9));
}

// Disable tables

TEST(DisableTables, EachEdgeFromItsDrivenLevelInBothOrders)
{
    std::vector<DisableState> states = {{"!A", false, {50e-12, 90e-12, 130e-12}},
                                        {"A", true, {20e-12, 22e-12, -46e-12}}};
    for (bool reversed : {false, true}) {
        if (reversed)
            std::reverse(states.begin(), states.end());
        DisableTables tables = disable_tables(states);
        EXPECT_EQ(tables.rise, (std::vector<double>{50e-12, 90e-12, 130e-12}));
        EXPECT_EQ(tables.fall, (std::vector<double>{20e-12, 22e-12, -46e-12}));
    }
}

TEST(DisableTables, LatestStateOfAnEdgeInBothOrders)
{
    // Take the later delay at each slew from either of two states driven high, negative ones too
    std::vector<DisableState> states = {{"!A", false, {50e-12, 90e-12}},
                                        {"A&B", true, {20e-12, -46e-12}},
                                        {"A&!B", true, {25e-12, -50e-12}}};
    for (bool reversed : {false, true}) {
        if (reversed)
            std::swap(states[1], states[2]);
        DisableTables tables = disable_tables(states);
        EXPECT_EQ(tables.fall, (std::vector<double>{25e-12, -46e-12}));
    }
}

TEST(DisableTables, MissingEdgeOrUnequalListsFail)
{
    EXPECT_THROW(disable_tables({}), std::runtime_error);
    EXPECT_THROW(disable_tables({{"A", true, {20e-12}}}), std::runtime_error);
    EXPECT_THROW(disable_tables({{"!A", false, {50e-12}}}), std::runtime_error);
    EXPECT_THROW(disable_tables({{"!A", false, {50e-12}}, {"A", true, {20e-12, 22e-12}}}), std::runtime_error);
    EXPECT_THROW(disable_tables({{"!A", false, {}}, {"A", true, {}}}), std::runtime_error);
}

// Enable records

TEST(EnableRecords, EdgeFromThePresetRail)
{
    EnableEdge edge = read_enable_edge(enable_record(0.001, 1.799), true, vdd, half_way(), 0.01);
    EXPECT_NEAR(edge.delay, 60e-12, 1e-18);
    EXPECT_NEAR(edge.transition, 60e-12, 1e-18);

    // Divide the transition by the derate
    Thresholds derated = half_way();
    derated.derate = 0.75;
    EXPECT_NEAR(read_enable_edge(enable_record(0.001, 1.799), true, vdd, derated, 0.01).transition, 80e-12,
                1e-18);
}

TEST(EnableRecords, OutputOffTheFarRailFails)
{
    // Start 2 % of the supply off the far rail, or at the driven rail
    std::string off = error_of([] { read_enable_edge(enable_record(0.036, 1.799), true, vdd, half_way(), 0.01); });
    progress(off);
    EXPECT_TRUE(contains(off, "0.036 V")) << off;
    EXPECT_FALSE(
        error_of([] { read_enable_edge(enable_record(0.0, 0.0), false, vdd, half_way(), 0.01); }).empty());
    EXPECT_TRUE(
        error_of([] { read_enable_edge(enable_record(1.8, 0.001), false, vdd, half_way(), 0.01); }).empty());
}

TEST(EnableRecords, UnsettledOrLateOutputFails)
{
    std::string unsettled =
        error_of([] { read_enable_edge(enable_record(0.0, 1.7), true, vdd, half_way(), 0.01); });
    EXPECT_TRUE(contains(unsettled, "not settled")) << unsettled;
    std::string late =
        error_of([] { read_enable_edge(enable_record(0.0, 1.8, "1.4e-09"), true, vdd, half_way(), 0.01); });
    EXPECT_TRUE(contains(late, "outside the window")) << late;
    std::string missing = error_of([] { parse_record(enable_line(0.0, 1.8, ""), enable_names); });
    EXPECT_TRUE(contains(missing, "out2")) << missing;
}

// The bench

TEST(ThreeStateBench, OtherCellsKeepTheirCircuit)
{
    // Keep cell.cir as it was before three-state outputs, which add their part in the cell's own copy
    EXPECT_EQ(read_text(decks() + "/cell.cir"), read_text(case_path("char/cell_two_state.cir")));
    std::string part = fill_file(decks() + "/three_state.cir", {{"output", "Z"}});
    progress(part);
    EXPECT_TRUE(contains(part, "\nSrelease out hold release 0 release_switch\n")) << part;
    EXPECT_FALSE(contains(part, "Rpull")) << part;
    EXPECT_FALSE(contains(part, ".end")) << part;
}

// Runs of small three-state cells

TEST(ThreeStateRun, EnableDisableAndOutputCapacitance)
{
    ScratchFolder folder;
    CellRun run(three_state_cell("small_ebufn"), test_condition(), half_way(), decks(), folder.path().string());
    CellResult result = run.run();
    progress(std::to_string(result.arcs.size()) + " arcs, " + std::to_string(result.slews.size()) + " slews x " +
             std::to_string(result.loads.size()) + " loads up to " + std::to_string(result.max_capacitance * 1e15) +
             " fF, analysis " + std::to_string(result.analysis_seconds) + " s");
    EXPECT_TRUE(result.failures.empty()) << result.failures.front().reason;
    EXPECT_TRUE(result.capacitance_failures.empty());
    EXPECT_EQ(result.model_loads, 1);

    // Write A's arc and the enable of TE_B over the whole grid, and its disable over slew alone
    ASSERT_EQ(result.arcs.size(), 3u);
    EXPECT_EQ(result.arcs[0].plan.type, TimingType::combinational);
    EXPECT_EQ(result.arcs[1].plan.type, TimingType::three_state_enable);
    EXPECT_EQ(result.arcs[1].plan.sense, Sense::negative);
    EXPECT_EQ(result.arcs[2].plan.type, TimingType::three_state_disable);
    EXPECT_EQ(result.arcs[2].plan.sense, Sense::positive);
    for (const auto& arc : result.arcs) {
        bool disable = arc.plan.type == TimingType::three_state_disable;
        ASSERT_EQ(arc.cell_rise.values.size(), disable ? 1u : result.slews.size());
        EXPECT_EQ(arc.cell_fall.values.back().size(), disable ? result.slews.size() : result.loads.size());
    }
    EXPECT_TRUE(result.arcs[2].rise_transition.values.empty());
    EXPECT_TRUE(result.arcs[2].fall_transition.values.empty());

    // Take each edge from the state that gives it: enable rise and disable fall from A high
    const StateResult* enable_high = nullptr;
    const StateResult* disable_low = nullptr;
    for (const auto& state : result.states) {
        if (state.pin != "TE_B")
            continue;
        bool rises = !state.cell_rise.values.empty();
        EXPECT_NE(rises, !state.cell_fall.values.empty()) << state.when;
        if (state.when == "A" && rises && !state.rise_transition.values.empty())
            enable_high = &state;
        if (state.when == "!A" && rises && state.rise_transition.values.empty())
            disable_low = &state;
    }
    ASSERT_TRUE(enable_high && disable_low);
    EXPECT_EQ(result.arcs[1].cell_rise.values, enable_high->cell_rise.values);
    EXPECT_EQ(result.arcs[2].cell_rise.values, disable_low->cell_rise.values);

    // Keep the two edges of this even-handed cell equal, and each a small part of its ramp
    for (size_t index = 0; index < result.slews.size(); ++index) {
        double rise = result.arcs[2].cell_rise.values[0][index];
        double fall = result.arcs[2].cell_fall.values[0][index];
        progress("disable at " + std::to_string(result.slews[index] * 1e12) + " ps: 0 to Z " +
                 std::to_string(rise * 1e12) + " ps, 1 to Z " + std::to_string(fall * 1e12) + " ps");
        EXPECT_DOUBLE_EQ(rise, fall);
        EXPECT_GT(rise, 0);
        EXPECT_LT(rise, 0.1 * result.slews[index] / 0.6);
    }

    // Give Z its own 2 fF, A 2 fF and TE_B 3 fF
    std::set<std::string> pins;
    for (const auto& pin : result.pins) {
        pins.insert(pin.pin);
        double own = pin.pin == "TE_B" ? 3e-15 : 2e-15;
        progress(pin.pin + " rise " + std::to_string(pin.rise * 1e15) + " fF when " + pin.rise_when + ", fall " +
                 std::to_string(pin.fall * 1e15) + " fF when " + pin.fall_when);
        EXPECT_NEAR(pin.rise, own, 0.02 * own) << pin.pin;
        EXPECT_NEAR(pin.fall, own, 0.02 * own) << pin.pin;
        EXPECT_EQ(pin.output, pin.pin == "Z") << pin.pin;
    }
    EXPECT_EQ(pins, (std::set<std::string>{"A", "TE_B", "Z"}));

    // Count Z's disabled cases and TE_B's switching and held cases in both states
    size_t disabled = 0;
    std::set<std::string> enable_cases;
    for (const auto& entry : result.cases) {
        if (entry.pin == "Z") {
            EXPECT_EQ(entry.kind, "disabled");
            EXPECT_TRUE(entry.when == "!A&TE_B" || entry.when == "A&TE_B") << entry.when;
            ++disabled;
        }
        if (entry.pin == "TE_B")
            enable_cases.insert(entry.kind + " " + entry.when + " " + entry.edge);
    }
    EXPECT_EQ(disabled, 2 * 2 * result.slews.size());
    EXPECT_EQ(enable_cases, (std::set<std::string>{"held !A fall", "held !A rise", "held A fall", "held A rise",
                                                   "switching !A fall", "switching !A rise", "switching A fall",
                                                   "switching A rise"}));

    // Keep the blocks in the transcript, and the switch and the pull in the circuit
    std::string session = read_text(folder.file("session.ctl"));
    for (const std::string block : {"-TE_B-A-grid", "enable-", "disable-", "output-", "close switch", "open switch"})
        EXPECT_TRUE(contains(session, block)) << block;
    std::string circuit = read_text(folder.file("cell.cir"));
    EXPECT_TRUE(contains(circuit, "\nSrelease out hold release 0 release_switch\n")) << circuit;
    EXPECT_LT(circuit.find("\nX1 "), circuit.find("* Release switch")) << circuit;
    EXPECT_EQ(circuit.substr(circuit.rfind('\n', circuit.size() - 2)), "\n.end\n") << circuit;
}

TEST(ThreeStateRun, CurrentThatNeverFallsFailsItsDisableAlone)
{
    ScratchFolder folder;
    CellRun run(three_state_cell("small_ebufn_keep"), test_condition(), half_way(), decks(),
                folder.path().string());
    CellResult result = run.run();

    // Name the disable with its deck and log, and keep the other arcs and every capacitance
    ASSERT_EQ(result.failures.size(), 1u);
    const ArcFailure& failure = result.failures.front();
    progress(failure.name() + ": " + failure.reason);
    EXPECT_EQ(failure.name(), "small_ebufn_keep Z from TE_B three_state_disable");
    EXPECT_TRUE(contains(failure.reason, "-TE_B-")) << failure.reason;
    EXPECT_TRUE(contains(failure.reason, "failed meas off1")) << failure.reason;
    EXPECT_EQ(failure.deck, folder.file("session.ctl"));
    EXPECT_EQ(failure.log, folder.file("ngspice.log"));
    ASSERT_EQ(result.arcs.size(), 2u);
    EXPECT_EQ(result.arcs[1].plan.type, TimingType::three_state_enable);
    EXPECT_TRUE(result.capacitance_failures.empty());
    EXPECT_EQ(result.pins.size(), 3u);
}

TEST(ThreeStateRun, DisableEdgesComeFromTheirOwnLevels)
{
    ScratchFolder folder;
    CellRun run(three_state_cell("small_ebufn_skew"), test_condition(), half_way(), decks(),
                folder.path().string());
    CellResult result = run.run();
    EXPECT_TRUE(result.failures.empty()) << result.failures.front().reason;
    ASSERT_EQ(result.arcs.size(), 3u);
    ASSERT_EQ(result.arcs[2].plan.type, TimingType::three_state_disable);

    // Work out both edges. With Z held, the driver's current follows
    // 0.5 (1 - tanh(4 (TE_B - centre))) alone, whose centre is 0.9 V with A
    // high and 1.2 V with A low. It is a tenth of its value at TE_B = 0 where
    // tanh(4 (TE_B - centre)) = 1 - 0.1 (1 - tanh(-4 centre)), and the delay is
    // that level less the 0.9 V threshold, over the swing, times the ramp.
    auto crossing = [](double centre) {
        return centre + std::atanh(1 - current_fraction * (1 - std::tanh(-4 * centre))) / 4;
    };
    for (size_t index = 0; index < result.slews.size(); ++index) {
        double ramp = result.slews[index] / 0.6;
        double low = (crossing(1.2) - 0.9) / vdd * ramp;
        double high = (crossing(0.9) - 0.9) / vdd * ramp;
        double rise = result.arcs[2].cell_rise.values[0][index];
        double fall = result.arcs[2].cell_fall.values[0][index];
        progress("disable at " + std::to_string(result.slews[index] * 1e12) + " ps: 0 to Z " +
                 std::to_string(rise * 1e12) + " ps (worked " + std::to_string(low * 1e12) + "), 1 to Z " +
                 std::to_string(fall * 1e12) + " ps (worked " + std::to_string(high * 1e12) + ")");
        EXPECT_NEAR(rise, low, 0.02 * low);
        EXPECT_NEAR(fall, high, 0.02 * high);
    }
}

TEST(ThreeStateRun, MissingLinesFailTheDisableAndTheOutputCapacitance)
{
    namespace fs = std::filesystem;
    ScratchFolder folder;

    // Copy the decks, and drop the result line of the disable and of the output capacitance
    fs::create_directories(folder.file("decks"));
    for (const auto& entry : fs::directory_iterator(decks()))
        fs::copy_file(entry.path(), folder.file("decks/" + entry.path().filename().string()));
    for (const std::string name : {"disable.ctl", "output.ctl"}) {
        std::string deck = read_text(folder.file("decks/" + name));
        size_t echo = deck.find("  echo \"R ");
        ASSERT_NE(echo, std::string::npos) << name;
        deck.erase(echo, deck.find('\n', echo) + 1 - echo);
        chalk::test::write_text(folder.file("decks/" + name), deck);
    }
    fs::create_directories(folder.file("run"));
    CellRun run(three_state_cell("small_ebufn"), test_condition(), half_way(), folder.file("decks"),
                folder.file("run"));
    CellResult result = run.run();

    // Fail the disable and Z's capacitance alone, each naming its block
    ASSERT_EQ(result.failures.size(), 1u);
    progress(result.failures[0].name() + ": " + result.failures[0].reason);
    EXPECT_EQ(result.failures[0].type, TimingType::three_state_disable);
    EXPECT_TRUE(contains(result.failures[0].reason, "no result line for point 0 of disable"))
        << result.failures[0].reason;
    EXPECT_EQ(result.failures[0].log, folder.file("run/ngspice.log"));
    ASSERT_EQ(result.capacitance_failures.size(), 1u);
    progress("Z: " + result.capacitance_failures[0].reason);
    EXPECT_EQ(result.capacitance_failures[0].pin, "Z");
    EXPECT_TRUE(contains(result.capacitance_failures[0].reason, "block output-")) << result.capacitance_failures[0].reason;
    EXPECT_TRUE(contains(result.capacitance_failures[0].reason, "no result line for point 0 of output"))
        << result.capacitance_failures[0].reason;

    // Keep A's arc, the enable, and the capacitance of both inputs
    ASSERT_EQ(result.arcs.size(), 2u);
    EXPECT_EQ(result.arcs[1].plan.type, TimingType::three_state_enable);
    ASSERT_EQ(result.pins.size(), 2u);
    EXPECT_EQ(result.pins[1].pin, "TE_B");
    for (const auto& entry : result.cases)
        EXPECT_NE(entry.pin, "Z");
}

TEST(ThreeStateRun, EnableThatActsOnItsRiseIsRefused)
{
    ScratchFolder folder;
    std::string message = error_of([&] {
        CellRun run(three_state_cell("small_ebuf", "(!TE_B)"), test_condition(), half_way(), decks(),
                    folder.path().string());
    });
    progress(message);
    EXPECT_TRUE(contains(message, "small_ebuf")) << message;
    EXPECT_TRUE(contains(message, "as it rises")) << message;
}

// The char command on three-state cells

TEST(ThreeStateCommand, WritesEnableDisableAndOutputCapacitance)
{
    namespace fs = std::filesystem;
    ScratchFolder folder;

    // Describe a kit of the three-state test cells, with each netlist under its cell's name
    chalk::test::write_text(folder.file("kit"), "[kit]\nname = small\nprefix = small_\nlef = " +
                                                    case_path("char/three_state_cells.lef") + "\nmodels = " +
                                                    case_path("char_models.spice") + "\n\n[tt]\nliberty = " +
                                                    case_path("char/three_state_cells.lib") + "\nsection = tt\n");
    fs::create_directories(folder.file("netlists"));
    for (const std::string cell : {"small_ebufn", "small_ebufn_keep"})
        fs::copy_file(case_path("char/three_state_cells.spice"), folder.file("netlists/" + cell + ".spice"));
    chalk::test::write_text(folder.file("cells.txt"), "ebufn\nebufn_keep\n");

    auto run = chalk::test::run_chalk("char --kit " + folder.file("kit") + " --corner tt --cells " +
                                      folder.file("cells.txt") + " --netlists " + folder.file("netlists") +
                                      " --decks " + decks() + " --out " + folder.file("run") + " --lib " +
                                      folder.file("small.lib"));
    progress(run.output + run.error);
    EXPECT_EQ(run.status, 1);

    // List the keeper's disable with its deck and log, on stderr and in runs.log
    std::string log = read_text(folder.file("run/runs.log"));
    for (const std::string& text : {run.error, log}) {
        EXPECT_TRUE(contains(text, "arc small_ebufn_keep Z from TE_B three_state_disable left out: block disable-"))
            << text;
        EXPECT_TRUE(contains(text, "; deck " + folder.file("run/small_ebufn_keep/session.ctl") + ", log " +
                                       folder.file("run/small_ebufn_keep/ngspice.log")))
            << text;
    }
    EXPECT_TRUE(contains(run.error, "0 of 2 cells and 1 arcs or pin capacitances failed")) << run.error;

    // Write Z with three_state and its capacitance, and the three groups in order
    auto document = chalk::liberty::read_checked(folder.file("small.lib"));
    const auto& cell = document.library().group("cell", "small_ebufn");
    const auto& z = cell.group("pin", "Z");
    EXPECT_EQ(z.text("three_state"), "(TE_B)");
    for (const char* form : {"capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
                             "fall_capacitance_range"})
        EXPECT_TRUE(z.find_attribute(form)) << form;
    EXPECT_NEAR(z.number("rise_capacitance"), 0.002, 0.00004);
    auto timings = z.groups("timing");
    ASSERT_EQ(timings.size(), 3u);
    std::vector<std::string> groups;
    for (const auto* timing : timings) {
        groups.push_back(timing->text("related_pin") + " " + timing->text("timing_type") + " " +
                         timing->text("timing_sense"));
        EXPECT_FALSE(timing->find_attribute("when"));
    }
    EXPECT_EQ(groups, (std::vector<std::string>{"A combinational positive_unate",
                                                "TE_B three_state_enable negative_unate",
                                                "TE_B three_state_disable positive_unate"}));

    // Give the disable its delays over slew alone, on a template of its own, and scalar zero transitions
    const auto& over_slew = document.library().group("lu_table_template", "disable_small_ebufn");
    EXPECT_EQ(over_slew.text("variable_1"), "input_net_transition");
    EXPECT_FALSE(over_slew.find_attribute("variable_2"));
    EXPECT_FALSE(over_slew.find_attribute("index_2"));
    ASSERT_TRUE(over_slew.find_attribute("index_1"));
    EXPECT_EQ(over_slew.find_attribute("index_1")->values.size(), 1u);
    EXPECT_FALSE(document.library().find_group("lu_table_template", "disable_small_ebufn_keep"));
    const auto& disable = *timings[2];
    for (const char* kind : {"cell_rise", "cell_fall"}) {
        const auto* values = disable.group(kind, "disable_small_ebufn").find_attribute("values");
        ASSERT_TRUE(values) << kind;
        ASSERT_EQ(values->values.size(), 1u) << kind;
        auto numbers = values->values[0].to_numbers();
        ASSERT_TRUE(numbers) << kind;
        EXPECT_EQ(numbers->size(), 8u) << kind;
    }
    EXPECT_EQ(disable.group("rise_transition", "scalar").first_name(), "scalar");
    EXPECT_EQ(disable.group("fall_transition", "scalar").first_name(), "scalar");
    EXPECT_EQ(timings[1]->group("rise_transition", "delay_small_ebufn").first_name(), "delay_small_ebufn");

    // Leave the keeper's disable out
    EXPECT_EQ(document.library().group("cell", "small_ebufn_keep").group("pin", "Z").groups("timing").size(), 2u);

    // Put Z's values in the measurement file and its cases in capacitance.csv, but not in pins.csv
    std::string measurements = read_text(folder.file("run/measurements.csv"));
    EXPECT_TRUE(contains(measurements, "\nsmall_ebufn,Z,rise_capacitance,")) << measurements;
    EXPECT_TRUE(contains(measurements, "\nsmall_ebufn,TE_B,fall_capacitance,")) << measurements;
    std::string cases = read_text(folder.file("run/capacitance.csv"));
    EXPECT_TRUE(contains(cases, "\nsmall_ebufn,Z,!A&TE_B,rise,disabled,")) << cases;
    EXPECT_TRUE(contains(cases, "\nsmall_ebufn,Z,A&TE_B,fall,disabled,")) << cases;
    EXPECT_FALSE(contains(read_text(folder.file("run/pins.csv")), ",Z,"));

    // Read the library in OpenSTA and Yosys with no complaint
    Shell sta = shell("CHALK_LIB='" + folder.file("small.lib") + "' sta -no_init -no_splash -exit '" +
                      CHALK_SOURCE_DIR + "/sta/read_liberty.tcl'");
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_FALSE(lines_starting(sta.output, {"read done"}).empty()) << "OpenSTA stopped early:\n" << sta.output;
    EXPECT_TRUE(lines_starting(sta.output, {"Warning", "Error"}).empty()) << sta.output;
    std::string library = folder.file("small.lib");
    ASSERT_EQ(library.find_first_of(" '\"$\\"), std::string::npos) << "Yosys cannot take the path " << library;
    Shell yosys = shell("TMPDIR=/tmp yosys -p \"read_liberty -lib " + library + "\"");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_TRUE(lines_starting(yosys.output, {"Warning", "ERROR"}).empty()) << yosys.output;
}
